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
     - The capacitance bench takes the cell and the line with its latch node in one 72 ns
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
The target fails if a run leaves no table. The 28 runs take about 3 minutes of wall time on the
shared 8-core machine.

Results
-------

Every figure below is from the schematic netlists and the synthesised control logic, made by
``make crossings`` on 2026-12-20 at the commit that put the lvt follower mirror in. The cell
capacitance is reported only, because the specification bounds the drawn capacitor at its
typical value.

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
     - 16.62
     - 23.49
     - 19.85
     - 19.84
   * - capacitance bitline_ff (fF)
     - at most 40
     - 55.05, missed
     - 49.39, missed
     - 52.67, missed
     - 53.98, missed
     - 59.33, missed
   * - retention errors, 10 us (bits)
     - at most 0
     - not run
     - 1, missed
     - 0
     - not run
     - 1, missed
   * - follower_ac pm_lines_deg
     - at least 55
     - 84.69
     - 80.91
     - 83.04
     - 81.84
     - 84.70
   * - follower_ac pm_open_deg
     - at least 55
     - 76.92
     - 74.92
     - 78.66
     - 77.68
     - 77.09
   * - follower_step settle_ns
     - at most 8
     - 4.58
     - 2.89
     - 3.65
     - 2.46
     - 4.33
   * - follower_step level_error_mv
     - at most 20
     - 1.88
     - 0.51
     - 0.18
     - 2.39
     - 2.87
   * - trim_range range_mv
     - at least 45
     - 58.95
     - 61.49
     - 49.80
     - 55.63
     - 56.61
   * - readout data_errors (bits)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - readout access_ns
     - at most 6
     - 3.20
     - 2.07
     - 2.72
     - 2.18
     - 2.70
   * - readout signal_one_mv
     - at least 40
     - 57.68
     - 73.27
     - 90.77
     - 149.85
     - 53.89

Misses
------

The line and latch capacitance misses the specification's 40 fF at every crossing, as it does at
every locked corner. It is an open row of the main configuration.

The retention bench reads its held one as a zero at ff_hot_low_passives_low and at fs_hot_low.
The cell is not at fault. At fs_hot_low the storage node holds 0.839 V through the 10 us hold
and loses 0.9 mV, and the read that follows the hold is what goes wrong. The retention deck
limits its time step to 10 ns, so that the hold stays cheap in CI. Run again with only that
limit changed, the same deck reads the one correctly at fs_hot_low with 1 ns and with 0.2 ns, and
at ff_hot_low_passives_low with 0.2 ns and 0.1 ns, though not yet with 1 ns. The same deck with the 10 ns
limit also misses at the locked ss_cold corner, which is not a corner of the hold row, and reads
correctly there with 1 ns. These reruns used the decks that ``signoff sim`` wrote for the sweep,
run in ngspice with the maximum step edited, and were not kept. Until the deck bounds its step
around the read, its result at these corners says nothing about the cell, and the two misses
stay listed.

Mended
------

At fs_hot_low the readout bench first read its one as a zero, with 11.1 mV of signal against
40 mV, and follower_step gave a level error of 30.6 mV against 20 mV. The follower's mirror left
one input device in triode there. The design-failure note on the follower mirror gives the
cause, the fix and the figures, and ``signoff/crossings.toml`` keeps that corner with rows on the
column, readout and follower_step benches.
