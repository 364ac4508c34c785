Isolation gate overdrive at ss_cold
===================================

While iso is high the latch nodes follow the lines through the isolation gates, and the latch
decides on the node difference that stands when iso falls. The gates were nfet_01v8 devices of
the kit's smallest size. Their gate is at VDD over a source near VDD/3, so at ss_cold (1.62 V,
0 C) the body-raised threshold leaves them some 0.1 V of overdrive, the same shortfall that the
latch nodes' precharge switches were added for (the note on the latch node precharge). A die
whose mismatch weakens one gate then passes the line's movement to its node several times more
slowly than through the other gate.

What was seen
-------------

The trim units' change and the redrawn precharge row reordered the devices of the extracted
sense core, so every mismatch sample drew other values. In the CI run on that core
(2026-12-22), the row read_residual found 9.93 mV at ss_cold (sample 13) against 8 mV, and
6.32 mV (sample 1) and 4.44 mV (sample 14) beside it, where the run before had at most 3.15 mV
at ss_cold. The same die kept 0.20 to 0.85 mV at the other four corners, and the latch fixture's
residual of the offset_trimmed row was 4.19 mV for it at ss_cold. read_residual_typical found
3.35 mV at tt (sample 1) against 3 mV. That run's folders were replaced by the next run before
tt sample 1 was probed.

A copy of the read's deck of ss_cold sample 13, at the step where the read decides one and zero
equally and with the line and node voltages saved, shows the cause. As wl rises, both lines step
up by some 40 mV. At 202.0 ns, about 0.5 ns after wl reached the supply, sab lay 1.2 mV below
blb and sa 19.8 mV below bl. At 203.0 ns, shortly before iso fell, sab was within 0.1 mV of blb
and sa still 8.8 mV below bl. When iso fell, bl led blb by 9.67 mV but sa led sab by only 0.52
mV. On ss_cold sample 12 of the same run, a die that met the row, sa and sab were each within
0.4 mV of their lines at 203.0 ns.

Fix
---

The isolation gates are nfet_01v8_lvt devices of the same size, whose lower threshold leaves
more overdrive at ss_cold. In the same deck of sample 13 with only the two gates' model changed,
sa and sab were each within 0.1 mV of their lines at 203.0 ns, and the nodes' difference was
5.74 mV against the lines' 5.80 mV when iso fell (the change of model may also move the draws,
so that run checks the tracking, not the same die). The isolation gate and the node's precharge
switch now share one lvt strip, whose sa column is 0.29 um wide in place of the 0.42 um that the
step between lvt and standard implants needed, and the core is 16.17 um wide in place of 16.43
um. The bitcell column's line pins moved to 3.21 um from the axis to stay under the core's.

In the CI run of the core with lvt isolation gates (2026-12-22, recorded in the README), which
draws other values again, 20 dice keep at most 2.11 mV in a read at tt, 3.06 mV at ss_cold and
5.23 mV at the worst corner (ff_hot), and every row that was met before is met. Two figures moved
more than the others. bitline_cap at ss_cold rose from 34.26 to 39.03 fF against the run before,
because the node now charges through the faster gate within the bench's window, and its worst
figure, at ff_hot, from 50.81 to 51.84 fF. bitline_cap_code0 fell at every corner, by 0.23 to
0.38 fF. The unit test on the charge sharing, a listed miss, reads 153.6 mV against 204.1 mV from
its equation (24.8% apart) against 154.2 and 202.8 mV (24.0%) before.
