Near-balanced accesses at ss_cold
=================================

The latch fixture judges each access 7.5 ns after acc rises and fails the run when the buffered
nodes have not parted by half the supply by then. On the compact core with the bank of gate
pairs and the tail hold, an access at ss_cold whose input lies within some tenths of a millivolt
of the die's balance can still be unresolved at that time.

What was seen
-------------

- ``make trim-steps`` at ss_cold: accesses at 7.68, 11.49 and 38.44 mV of input, near the
  balance of codes 2, 3 and 11, did not resolve, so the target stopped after its tt runs.
- ``make datasheet-plots``: the offset sweep at ss_cold stopped the same way at code +2
  (7.68 mV), so the datasheet's plots of the offset against code and of the read are still
  those of the former core.
- The residual bisections of the trim bench resolved in all 20 samples at ss_cold in the CI run
  of 2026-12-21, and so did trim_range. Their brackets are 0.16 and 0.2 mV wide, against 0.1 mV in
  ``make trim-steps``, so they come less near the balance.

Two earlier changes made it worse and were taken back: a hold of the restoring pair's tail at
vpre (the note on the tail hold) and a stacked output buffer nmos (the note on the lighter output
buffer). With both gone, 1 of 20 samples still failed at ss_cold with the stacked buffer, and none
with the single nmos.

Cause and state
---------------

The cause was not analysed. A latch near balance regenerates from a small difference, and the
fixture's 7.5 ns leave room for only so many time constants at 1.62 V and 0 C. The present core
starts its firing pair from a tail held at vpre, which leaves the preamplifier less head start
than a tail that floated from the access before. The access half of the column at 50 MHz is 10 ns,
so the fixture's window is not the column's, and no row of the specification is missed, but the
two make targets above do not complete at ss_cold. The figures are from the runs named, on the
extracted core and column with the other blocks as schematics, 2026-12-21.
