Residual offset moved by the access before a read
=================================================

Every read of the trim bench is a fresh transient from an operating point with precharge on, so
its residual is that of the first read after power-up. The ``trim_history`` row reads each trimmed
die again at the edges of its residual's bracket widened by 0.3 mV, in the cycle after an access
of 80 mV of the other sign and after three idle cycles that follow such an access. Fifteen of
the 20 dice at tt failed it (``signoff sim -j 2 signoff/meabit.toml trim trim_history --corner
tt``), and two of three at ff_hot (``signoff sim -j 1 signoff/meabit.toml trim_history --corner
ff_hot --samples 3``), 2026-12-21, sense core and bitcell column extracted, the other blocks as
schematics. Every failing die failed its read in the cycle after the access, and five also after
the idle.

The decision points of the failing reads were then bisected to 0.04 mV at tt on the decks of
those runs, with the history section replaced by a bisection of one read (outside CI,
2026-12-21). The firing pair's tail (tail_p) was probed when acc rose.

.. list-table::
   :header-rows: 1

   * - Die at tt
     - Fresh residual, mV
     - After one access, mV
     - After three idle cycles, mV
   * - Sample 1, code 0
     - -0.82
     - -1.76
     - -1.18
   * - Sample 2, code -4
     - +1.69
     - +3.24
     - +2.24

.. list-table::
   :header-rows: 1

   * - Read at tt
     - tail_p when acc rises, V
   * - Fresh, from the operating point
     - 0.604
   * - In the cycle after an access
     - 0.739 to 0.743
   * - After three idle cycles
     - 0.654 to 0.660

Sample 2 keeps 3.24 mV in the cycle after an access, over the specification's 3 mV limit at
27 C, where its fresh residual was 1.69 mV. In each die at tt the read on one side of the bracket
failed and the read on the other passed, whatever the sign of the access before, so the shift
belongs to the die and not to the earlier decision. In a copy of sample 2's deck whose input held
the read's level from time 0, the first access decided as the fresh die at both edges, and the
access in the next cycle at the same level above the bracket decided zero, as after an access the
other way. Where the code was not 0, the failing read
showed the code taking away less of the offset than in a fresh read: the read below the bracket
failed for codes +1 to +3 and the read above it for codes -2 and -4. At code 0 it went either way.

Between accesses neither header of the firing pair conducts (saeb and doneb are both high), so
tail_p floats. The restore leaves it at VDD, and it falls through the pair only until the pair
cuts off, some 0.14 V above vpre, after which leakage lowers it slowly. At the operating point it
rests at vpre. A pair that fires from a higher tail carries a different share of its mismatch to
the input. A trim unit's shift follows the rise of the latch nodes with the tail, so a code's
shift changes as well, which fits the failing reads at codes other than 0. Together they moved
the offset by up to 1.6 mV.

The fix came in two parts. xhold holds tail_p at vpre while pre is high (the note on the tail
hold), which did not clear the row, because the restoring pair's tail (tail_n) still started each
access from a level that its history set. xhold_n now ties tail_n to tail_p while pre is high as
well (the note on the residual offset in the first read after an idle), and with both holds the
row found no die in error at tt or ff_hot (``signoff sim -j 4 signoff/meabit.toml trim --corner
tt`` and ``--corner ff_hot``, 2026-12-22, sense core and bitcell column extracted).
