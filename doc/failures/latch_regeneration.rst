Firing pair that barely regenerates
===================================

The latch was meant to resolve on its PMOS pair, fired through the header limited by vbp, with
the NMOS pair joining at done. In the waveform at tt the PMOS phase barely regenerates. Both
nodes climb together from 0.6 V to about 1.14 V with the pair's common source, while their
difference only grows from 2 to 4 mV. done then rises because both buffers see their nodes
cross threshold, not because the nodes have separated, and the restoring NMOS pair makes the
decision when its footer closes.

Two things follow. The restoring pair's mismatch reaches the offset, so it was made four times
larger (1.68/0.3 um), which took the untrimmed sigma at tt from 12.9 to 11.1 mV. And a trim
unit moves the offset by about 0.23 V times its share of the node capacitance, a figure that
follows the common-mode rise and hardly the header current. The column reads and writes at
every corner and the trim rows are met, but the latch does not work as the design intends.

This is open. A later attempt should make the first phase regenerate (for example a firing
pair with more gain at the VDD/3 common mode, or a done detector that waits for a difference)
and then revisit the trim step and the node capacitors.

Seen in a transient of the trim bench's fixture at tt, schematic, during the second sense-core
attempt; that deck was not kept.
