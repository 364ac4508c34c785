Crossings of the ranges
=======================

The five locked corners tie slow transistors to the cold, low-supply end and fast ones to the
hot, high-supply end, with the passives moving the same way. The specification's ranges allow
other combinations, and a block can fail at one of them while every locked corner passes. Before
the corners count as closed, the shortest bench of each block is run once at five such
crossings, outside CI. A block that fails at a crossing is mended, and the case is kept as rows
in ``signoff/crossings.toml``, which CI runs with every other configuration.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_passives_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_low_passives_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_low_passives_high
     - ff
     - 1.62 V
     - 85 C
     - high
   * - sf_cold_high
     - sf
     - 1.98 V
     - 0 C
     - typical
   * - fs_hot_low
     - fs
     - 1.62 V
     - 85 C
     - typical

The sf and fs corners sit at the ends of temperature and supply opposite to sf_hot and fs_cold
in the lock. In this kit fs pairs a slow nfet with a fast pfet, and sf the reverse.

Benches
-------

Each block runs the shortest existing bench that exercises it with its real neighbours.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Reason
   * - bitcell_column
     - capacitance; retention at the three hot crossings
     - The capacitance bench takes the cell and the line with its latch node in one 44 ns
       transient, and both move with the passives. Leakage binds the hold only when hot.
   * - precharge_source
     - follower_ac and follower_step
     - Each runs in seconds. The loop and the level fail separately: at fs_hot_low the level
       was 30 mV out while the phase margin stood at 88 degrees.
   * - sense_core
     - trim_range
     - The latch fixture alone. The range follows the firing pair's I/gm and the MOS units'
       inversion, which both move with process and temperature.
   * - iso_timer, write_driver
     - readout
     - The shortest bench in which the timer's delay and restore and the driver's write act on a
       read. It runs in about a third of the column bench's time.

The column bench itself is not part of the sweep. It runs at fs_hot_low in
``signoff/crossings.toml``.

Running
-------

``make crossings`` runs every bench of ``benches/crossings_sweep.toml`` at every corner above
(retention only at the hot ones), one bench at one corner a run with ``signoff sim``, two runs
at a time and each on one thread. The configuration is kept outside ``signoff/`` so that CI does
not run it. Each run leaves its log and its folder under ``build/crossings/``, and
``build/crossings/table.md`` collects the rows of every run with the specification's limits.
The target fails if a run leaves no table. The 28 runs took 3.6, 12 and 3.1 minutes of wall time in
the three recorded sweeps, on a machine of 8 cores shared with other runs.

Results
-------

Every figure below is made by ``make crossings`` on 2026-12-21, with the extractions of the
sense core and the bitcell column in place of their schematics and the other blocks as
schematics, on the core with the latch nodes' precharge and the header at five times the bias
diode, the drawn column and the follower with its 45 uA tail. The capacitance and follower_step
benches add the firing pair's well junction. The cell capacitance is reported only, because the
specification bounds the drawn capacitor at its typical value. The 28 runs took about 3 minutes
of wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_passives_low
     - ff_hot_low_passives_low
     - ff_hot_low_passives_high
     - sf_cold_high
     - fs_hot_low
   * - capacitance cell_ff (fF)
     - reported
     - 16.61
     - 16.61
     - 23.48
     - 19.84
     - 19.84
   * - capacitance bitline_ff (fF)
     - at most 40
     - 36.86
     - 48.25, missed
     - 47.06, missed
     - 41.52, missed
     - 44.06, missed
   * - retention errors, 10 us (bits)
     - at most 0
     - not run
     - 0
     - 0
     - not run
     - 0
   * - follower_ac pm_lines_deg
     - at least 55
     - 84.44
     - 84.89
     - 86.59
     - 83.83
     - 88.05
   * - follower_ac pm_open_deg
     - at least 55
     - 80.98
     - 82.03
     - 84.32
     - 81.45
     - 84.79
   * - follower_step settle_ns
     - at most 8
     - 3.72
     - 3.20
     - 4.20
     - 3.14
     - 4.22
   * - follower_step level_error_mv
     - at most 20
     - 3.78
     - 0.92
     - 0.60
     - 4.91
     - 6.30
   * - trim_range range_mv
     - at least 45
     - 50.80
     - 58.75
     - 57.00
     - 59.75
     - 66.37
   * - readout data_errors (bits)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - readout access_ns
     - at most 6
     - 3.75
     - 2.28
     - 2.90
     - 2.51
     - 2.91
   * - readout signal_one_mv
     - at least 40
     - 73.23
     - 82.95
     - 95.00
     - 162.37
     - 68.81

Misses
------

The line and latch capacitance misses the specification's 40 fF at four of the five crossings,
as it does at three of the five locked corners, and is met at ss_cold_passives_low (36.86 fF). It
is an open row of the main configuration, and the bench reads it low by the error of its
baseline (the note on the latch node precharge). Its largest figure at a crossing, 48.25 fF at
ff_hot_low_passives_low, is under the largest at a locked corner (50.80 fF at ff_hot). There the
firing pair passes charge to its floating tail and well within the bench's window at 85 C (the
note on the bitline capacitance). The former bench read 61.9 fF at fs_hot_low, because the tail
and the reference line floated for 70 ns and leaked into its 15 ns windows.

Every other figure is met at every crossing. The follower settles from the state a write leaves
in 4.22 ns at most (fs_hot_low), 3.78 ns inside its limit.

Mended
------

The first sweep, on the schematic core with the 10 ns step ceiling of the retention deck, read
the held one as a zero at ff_hot_low_passives_low and at fs_hot_low, while the storage node lost
only 0.9 mV over the hold at fs_hot_low. The read after the hold went wrong, as the column's
coarse-step misread did (see the note on the CI time). The deck now holds its step down with a
bench source that has a vertex every 100 ps from the end of the hold to the end of the read's
access half, and both corners read correctly.

At fs_hot_low the readout bench first read its one as a zero, with 11.1 mV of signal against
40 mV, and follower_step gave a level error of 30.6 mV against 20 mV. The follower's mirror left
one input device in triode there. The design-failure note on the follower mirror gives the
cause, the fix and the figures, and ``signoff/crossings.toml`` keeps that corner with rows on the
column, readout and follower_step benches.
