Follower settling after a write
===============================

The precharge follower drives both bitlines to VDD/3 through the precharge and equalize
switches of the sense core. Its settling bench started from a restored one on bl (bl at 1.2 V,
blb at 0 V), which equalizes to about 0.6 V, so the follower saw almost no step. A write leaves
a harder state. The write driver holds one line at the supply and the other at 0 V, the latch
nodes follow their lines through the open isolation gates, and the firing pair's tail and well
(tail_p) stand at the supply. In a cut of the column bench at ss_cold, run with the sense core
extracted, the nodes just before pre rises were:

.. list-table::
   :header-rows: 1

   * - Access before the precharge
     - bl
     - blb
     - sa
     - sab
     - tail_p
     - dummy
   * - write of a one, sel high
     - 1.618 V
     - 0 V
     - 1.620 V
     - 0 V
     - 1.620 V
     - -0.06 V
   * - write of a zero, sel low
     - 0 V
     - 1.620 V
     - 0 V
     - 1.620 V
     - 1.620 V
     - 0.731 V

follower_step now also starts from both of these states, with the high line, its latch node
and tail_p at the supply and the dummy at 0 V after a one and at the bench's stored one (VDD
less 0.75 V, 0.87 V at ss_cold) after a zero. Its settling time and level error are the worst
over every line of all four starts.

Cause
-----

The high latch node and tail_p can only drain into their line through the isolation gate,
whose source sits near VDD/3, so the gate has little overdrive and carries a nearly constant
current of a few microamperes for about 6 ns at ss_cold (sab fell at about 0.2 V/ns). That
current flows through the precharge and equalize switches into vpre. The five-transistor
follower can sink it only by letting vpre rise by the current over its input pair's gm, about
20 mV at ss_cold with the 30 uA tail. The raised vpre holds the line up, which takes more
overdrive from the isolation gate and lengthens the drain, and vpre then needs a further 3 ns
to return to VDD/3. The settling time at ss_cold was 9.85 ns against 8 ns. The start after a
zero is the worse one, because the dummy at a stored one adds its charge to that of the line.
With the dummy at 0 V (the start after a one) it was 8.47 ns.

The sense core alone sets a floor. With the precharge source replaced by an ideal source at
VDD/3 in a diagnostic copy of the bench at ss_cold, the lines settled in 6.26 ns, because the
isolation gate's drain of the latch node takes that long. That copy was a measurement, not a
design, and was not kept.

Fix
---

The follower's tail current is now 90 uA at ss_cold, three times the former value, from a
1:12 mirror of the unchanged 7.5 uA bias leg. The input pair is 60/0.5 um at gm/ID 13 in
place of 50/1 um at gm/ID 14, which keeps the drain and gate capacitance on the mirror node and
the output low enough to hold the phase margin at the higher current, and keeps 0.2 V across
the mirror-side input device at fs, 85 C and 1.62 V. The mirror is 29.6/1 um, the same density
at 45 uA a side. The tap filter follows the smaller pair gate to 540 fF, and the reservoir
stays at 280 fF. A smaller reservoir (140 fF) and a wider pair gained less than 0.1 ns each in
trial runs, because the pair's gm, not the output pole or slewing, limits the rise of vpre.

The power at tt rose from 0.181 mW to 0.325 mW against the specification's 0.4 mW. The settling
time at ss_cold is 7.31 ns, 0.7 ns inside the limit. Trial runs with four times the former
tail reached 7.10 ns at ss_cold, at a power near the limit, so the floor set by the isolation
gate is not reached with this follower within the power limit.

After the tail hold
-------------------

The sense core now holds tail_p at vpre while pre is high (the note on the tail hold). The tail's
charge goes straight to vpre when pre rises, instead of bleeding through the pair into the
nodes and the lines for some 6 ns, so only the latch node drains through the isolation gate.
The follower's tail was taken back to 45 uA at ss_cold (a 1:6 mirror of the bias leg), with a
30/0.5 um pair, a 14.8/1 um mirror and a 270 fF tap filter, all scaled with the current.

.. list-table::
   :header-rows: 1

   * - Tail at ss_cold
     - settle_ns at ss_cold
     - power at tt
   * - 90 uA, no hold
     - 7.44 ns
     - 0.325 mW
   * - 90 uA, tail held
     - 4.32 ns
     - not run
   * - 45 uA, tail held
     - 6.08 ns
     - 0.211 mW
   * - 30 uA, tail held
     - 7.44 ns
     - 0.175 mW

The settling times are from ``signoff sim signoff/meabit.toml follower_step --corner ss_cold``
on the extracted sense core with the hold and the extracted bitcell column, the other blocks
schematic, on 2026-12-21, with the precharge source resized in copies of the project. The 90 uA
figure without the hold is the sign-off run's. The powers are from ``signoff sim
signoff/meabit.toml column --corner tt --schematic`` on the same copies, with every block as a
schematic. 30 uA left 0.56 ns to the 8 ns limit, so 45 uA was taken. With it the worst start
settles in 4.72 ns at fs_hot_low (``signoff sim signoff/crossings.toml follower_step``), and
follower_ac gives at least 84.7 degrees with the lines and 81.2 degrees without them at tt,
ff_hot, sf_hot and fs_cold (ss_cold was not run there).

Figures before the tail hold
----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
     - Specification
   * - follower_step settle_ns
     - tt
     - 5.19
     - 2.98
     - at most 8
   * - follower_step settle_ns
     - ss_cold
     - 9.85
     - 7.31
     - at most 8
   * - follower_step settle_ns
     - ff_hot
     - 4.00
     - 1.99
     - at most 8
   * - follower_step settle_ns
     - sf_hot
     - 5.76
     - 2.98
     - at most 8
   * - follower_step settle_ns
     - fs_cold
     - 4.99
     - 2.99
     - at most 8
   * - follower_step settle_ns
     - fs_hot_low
     - 8.58
     - 6.90
     - at most 8
   * - follower_step level_error_mv
     - tt, ss_cold, ff_hot
     - 0.44, 1.50, 2.47
     - 0.80, 2.98, 5.80
     - at most 20
   * - follower_step level_error_mv
     - sf_hot, fs_cold, fs_hot_low
     - 0.75, 0.52, 3.00
     - 1.42, 0.99, 6.39
     - at most 20
   * - follower_ac pm_lines_deg
     - tt, ss_cold, ff_hot, sf_hot, fs_cold
     - 78.5 at ff_hot
     - 81.3, 84.5, 80.1, 81.0, 81.7
     - at least 55
   * - follower_ac pm_open_deg
     - tt, ss_cold, ff_hot, sf_hot, fs_cold
     - 73.5 at ff_hot
     - 76.5, 78.4, 75.2, 77.1, 75.9
     - at least 55
   * - column power_mw
     - tt
     - 0.181
     - 0.325
     - at most 0.4
   * - column errors
     - tt, fs_hot_low
     - 0, 0
     - 0, 0
     - 0
   * - readout signal_one_mv
     - ss_cold, fs_hot_low
     - 76.42, 59.45
     - 81.06, 60.13
     - at least 40
   * - readout access_ns
     - ss_cold, fs_hot_low
     - 4.40, 2.81
     - 4.40, 2.81
     - at most 6

Every figure comes from the sense core's extraction with the other blocks as schematics, in runs
of 2026-12-21. The figures after the fix are from ``signoff sim signoff/meabit.toml
follower_step --corner CORNER``, likewise follower_ac, column at tt and readout at ss_cold, and
from ``signoff sim signoff/crossings.toml BENCH --corner fs_hot_low`` (follower_step, column,
readout). The readout and column figures before it, and the power, are from the sign-off run of
2026-12-21. The settling and level figures before it come from the same commands on the bench
with the after-write starts and the former precharge source. The phase margins before it are
from follower_ac at ff_hot on the former source, the least of the five corners in the sign-off
run of 2026-12-21. The node voltages after a write come from a copy of the column bench cut to
eight cycles with more nodes saved, run at ss_cold on the extracted sense core, which was not
kept. The trial runs with other tails, pairs and reservoirs were copies of the follower_step
deck at ss_cold with the precharge source resized, and were not kept either.
