Residual offset in the first read after an idle
===============================================

The production search decides by back-to-back trim-mode accesses, so the code that it fuses
suits a latch that fires in the cycle after another access. The ``trim_read`` bench trims each
die that way, in closed loop at 27 C and 1.8 V on the corner's process, and then bisects the
offset that the code leaves in reads of the active row at the corner, with wl and dwl raised.
It reads once in back-to-back reads and once from the operating point with the clock low, the
state that an idle in precharge ends in. The offset is bl minus blb at the sense core's pins
when iso falls, at which the read decides one and zero equally, with the active cell held at the
precharge level until the access and the input stepped onto bl through 1 fF.

What was seen
-------------

On the core before the fix (``signoff sim -j 8 signoff/meabit.toml trim_read``, 2026-12-22,
sense core and bitcell column extracted, the other blocks as schematics), two of the 20 dice at
tt kept more than 3 mV, both in the first read after an idle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst residual, mV
     - Worst after an access, mV
     - Worst after an idle, mV
     - Largest move of a die between the two, mV
   * - tt
     - 3.61 (sample 1)
     - 2.69
     - 3.61
     - 3.49
   * - ss_cold
     - 4.66
     - 4.66
     - 4.65
     - 0.49
   * - ff_hot
     - 5.91
     - 5.91
     - 5.19
     - 4.19
   * - sf_hot
     - 3.07
     - 2.75
     - 3.07
     - 2.90
   * - fs_cold
     - 4.94
     - 4.65
     - 4.94
     - 2.01

Sample 1 at tt kept 0.12 mV after an access and 3.61 mV after an idle. Every corner met the 8 mV
limit. A residual of 10.7 mV at ss_cold, which the report of this fault gave for one die, was
not seen on any of the 20 dice there.

Cause
-----

The footer leaves the restoring pair's tail (tail_n) at 0 V after every access. In the next
precharge the pair, its gates at vpre, lifts tail_n to about 0.27 V within a few nanoseconds and
then only in weak inversion, to 0.30 V after 500 ns and some 0.40 V at rest (sample 1 at tt, in
a copy of its deck with tail_n saved). The lower the tail, the more the restoring pair conducts
while the firing pair lifts the nodes before done, and the more of its own mismatch enters the
decision. A die read after an idle therefore fires from another tail than the accesses that set
its code.

Fix
---

A second hold switch, xhold_n, ties tail_n to tail_p while pre is high, and xhold ties tail_p to
vpre, so every access starts with both tails at vpre. The restoring pair then stays off until
done, as the core intends. It is drawn as two lvt fingers of 0.42 um beyond xhold's at the ends
of the precharge strip. The core is now 16.43 um by 31.35 um against 15.55 um by 30.95 um, and
the bitcell column's line pins moved to 3.34 um from the axis so that they stay under the core's.

A hold of tail_n at vpre was tried before, with the header at four times the bias diode, and
left near-balanced accesses at ss_cold unresolved (the note on the tail hold). With the header
at five times, the trim bench resolved every access of 20 dice at ss_cold with the hold added to
the run's netlist at the top level, 18 of them with the switch to tail_p and two with one
straight to vpre (2026-12-22, copies of the decks, not kept), and every access of the CI run
on the drawn core resolved.

On the drawn core the bench gave, over 20 dice at each corner (CI run of 2026-12-22, before the
trim units grew and the isolation gates became lvt):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst residual, mV
     - Largest move of a die between a read after an access and a first read after an idle, mV
   * - tt
     - 2.51
     - 0.40
   * - ss_cold
     - 3.15
     - 0.27
   * - ff_hot
     - 4.17
     - 0.32
   * - sf_hot
     - 3.03
     - 0.16
   * - fs_cold
     - 3.58
     - 0.14

The trim bench's history reads (row trim_history) find no die in error at tt or ff_hot, against
17 of 20 at each before. The restoring pair now stays off until done, and the figures that
depend on the decision before done moved: decision_separation at ff_hot fell from 20.9 to
17.6 mV against its 15 mV, the untrimmed sigma at tt rose from 11.4 to 12.4 mV, and the worst
residual of the trim bench rose from 3.94 mV (fs_cold) to 4.56 mV (ss_cold), in the CI runs of
2026-12-21 and 2026-12-22.
