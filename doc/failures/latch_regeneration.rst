Firing pair that barely regenerates
===================================

The latch was meant to resolve on its PMOS pair, fired through the header limited by vbp, with
the NMOS pair joining at done. In a transient of the trim fixture at tt (one access, 5 mV input,
code 0), sa and sab rose together from 0.60 to 1.08 V while their difference grew only from 5 to
16 mV. done rose because both buffered nodes crossed their threshold, and the restoring NMOS
pair took the decision when its footer closed. A design whose decision came from a phase that
was not sized to take it.

Cause
-----

The capacitive trim works only while the nodes' common mode moves, because a unit on one node
makes that node lag by (dC/C) times the movement. A firing pair fast enough to regenerate before
the nodes rise (deep weak inversion) leaves the shift of a full bank near n kT/q, far under
45 mV. The pair therefore runs at a moderate I/gm, and the nodes rise by some 0.5 V before it
has regenerated much. In the first 0.3 ns after the header opens the pair has almost no gain
and the nodes are lifted by coupling from tail_p. The gain from input to the separation at done
was 3.6 at tt, 5.0 at ss_cold and 3.0 at ff_hot.

Fix
---

The two phases are now a deliberate preamplifier and latch. The firing pair integrates the
input (and the trim bank's imbalance) while the common mode rises to the output buffers'
threshold, which raises done. The restoring pair, with the full-strength header and footer,
then latches the preamplified difference. Its offset reaches the input divided by the
preamplifier's gain, and that share is budgeted.

The firing pair is 4/0.35 um instead of 3/0.5 um, about the same area and matching, with about
1.7 times the gain. The decision bench (``trim.py decision``) prints the separation of sa and
sab as done rises for 5 mV of either sign at code 0, and the project's row decision_separation
requires at least 15 mV at every corner, a gain of 3.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - Separation at done
     - Gain
   * - tt
     - 26.0 mV
     - 5.2
   * - ss_cold
     - 31.4 mV
     - 6.3
   * - ff_hot
     - 16.7 mV
     - 3.3
   * - sf_hot
     - 20.0 mV
     - 4.0
   * - fs_cold
     - 24.5 mV
     - 4.9

``python3 sizing/offset_budget.py`` gives the matching of each pair at its working current over
40 pairs at tt. The firing pair gives 9.8 mV sigma. The restoring pair (0.84/0.3 um) gives
14.3 mV, which reaches the input as 3.7 mV through a gain of 3.9 (the least on the schematic)
and 4.3 mV through the extracted core's least, 3.3 at ff_hot. The two pairs together give
10.5 to 10.7 mV. The gain of 3 that the row requires keeps the restoring pair's share at most half
the firing pair's. The untrimmed sigma measured by the trim bench at tt on the extracted core is
13.2 mV over 20 samples. The part that is not in the two pairs (about 8 mV in quadrature) was not
traced to a device.

The trim rows were measured again on the extracted core (20 samples each). The worst trimmed
residual is 2.54 mV at tt, 2.84 mV at sf_hot and 5.19 mV at ff_hot, with codes from -5 to +5.
The range is 59.5 mV at ss_cold.

The old figures are from the schematic, from a transient of the trim fixture and from
development decks with the range bisection and a separation measure at done (not kept). The new
ones are from the extracted core with the other blocks schematic, by ``signoff sim
signoff/meabit.toml decision``, ``trim`` and ``trim_range`` at each corner named, and the
matching from the schematic by the sizing script named above, all on 2026-12-20. The schematic
with 1.6 um node plates, before the drawn wiring replaced them, gave a least gain of 3.8 at ff_hot
and a worst trimmed residual of 7.54 mV there.
