Trim range in a read
====================

The trim bank was sized on the latch fixture, where the input is held on the line pins through
10 kohm, the wordlines are low and every access starts fresh from the operating point. A user
trims the offset of a read of a row, with wl and dwl raised. The project's row read_trim_range
takes each bank's shift in such a read. The ``trim_read`` bench reads the active row at codes 0,
+15 and -15 on nominal devices, with the active cell held at the precharge level until the
access and the input stepped onto bl through 1 fF, and bisects bl minus blb at the sense core's
pins when iso falls, at which the read decides one and zero equally. The firing pair's well
junction is added as the core_trim_range_well row adds it.

What was seen
-------------

On the core with both tail holds (``signoff sim -j 3 signoff/meabit.toml read_range``,
2026-12-22, sense core and bitcell column extracted, the other blocks schematic), the sa bank
moved a read's offset by 44.84 mV at ss_cold against the specification's 45 mV, and the sab bank
by 47.96 mV. The other corners met the row, at 51.22 mV (tt), 59.35 mV (ff_hot), 47.93 mV
(sf_hot) and 55.09 mV (fs_cold). The same core's column trim_range, on the fixture, was 49.2 mV
at ss_cold (CI run of 2026-12-22).

Cause
-----

In a read the bank moves the offset less than on the fixture. In the CI run of 2026-12-22 the
read's range lay 8 to 12% below the column's trim_range at every corner (44.84 against 49.2 mV at
ss_cold, 59.35 against 67.79 mV at ff_hot), part of it from the well junction, which the read adds
and the fixture does not. The runs did not separate the rest of that loss. The range was held
only on the fixture, where its rows passed, so the bank carried too little margin for a read.

Fix
---

Units 2, 4 and 8 of both banks switch 0.24, 0.48 and 0.96 um of gate length in place of 0.23,
0.46 and 0.92 um, drawn as gates of 0.27, 0.51 and 0.99 um, which keeps their binary ratio and
adds 4.3% to each. Unit 1 should switch 0.12 um, but its gate on the bit at 0.27 um put two of
the restore rows' contacts 0.185 um apart, under the 0.19 um of the kit's mcon spacing, and
moving unit 8's gate to 0.995 or 1.0 um or unit 4's to 0.505 or 0.515 um did not clear it
(signoff run of the DRC on each drawing, 2026-12-22). Unit 1 keeps its gate of 0.265 um and
switches 0.115 um, 4% of a unit short. The full bank on a node switches 1.795 um against 1.725
um. At code 0 the bank puts the same gates on the node as before, because every deselected unit
keeps only its overlap and junctions, whose size does not depend on its length.

On the drawn and extracted core, the sa bank moves a read's offset by 46.42 mV at ss_cold, and by
47.50 mV with the precharge row's tracks redrawn for the code-0 capacitance (``signoff sim
signoff/meabit.toml read_range --corner ss_cold``, 2026-12-22, extracted). The untrimmed offsets
of the trim_edge bench's planted dice moved to +44.64 and -45.31 mV at tt (``signoff sim
signoff/meabit.toml trim_edge --corner tt``, 2026-12-22), still within the bench's 1 mV of 45 mV.

Over the five corners, the read's range of the smaller bank is 54.28 mV at tt, 48.46 mV at
ss_cold, 62.07 mV at ff_hot, 50.86 mV at sf_hot and 58.09 mV at fs_cold, 7 to 13% below the
column's trim_range on the fixture (CI run of 2026-12-22 recorded in the README, with the lvt
isolation gates of the note on the isolation gate overdrive). The run before it, with standard
isolation gates, gave 54.07, 47.50, 62.40, 50.44 and 58.15 mV. The full bank adds 4% more
switched gate to the node, and bitline_cap, whose step is taken with the full bank, reads 51.84 fF
at ff_hot in that run.
