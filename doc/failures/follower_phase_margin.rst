Follower phase margin without a tap filter
==========================================

The first follower had 47.7 degrees of phase margin with the lines connected and 46.3
degrees with them open, at tt, against 55 degrees. The divider tap is a 40 kOhm node, and the
input pair's gate capacitance couples the tail's swing back into it, which adds a pole and a
zero inside the loop.

A 900 fF cap_mim_m3_1 now holds the tap, split 2:1 between vss and vdd so that the tap still
follows a third of a fast supply step. The margin became 82.2 and 78.0 degrees at tt.

Figures are from the schematic. The failing ones come from the follower's development deck with
stand-in line loads, which was not kept; the fixed ones from ``signoff sim signoff/meabit.toml
follower_ac --corner tt``.
