Follower mirror out of headroom at fs, 85 C and 1.62 V
======================================================

At fs, 85 C and 1.62 V with typical passives, a point inside the specification's ranges that
the five locked corners leave out, the readout bench read its fresh one as a zero. The signal
at isolation was 11.1 mV against the specification's 40 mV, and follower_step gave a level
error of 30.6 mV against 20 mV. The follower's settling, tail headroom and phase margin were
all in order. The column bench still read its pattern without error there, so only the readout
bench showed the fault.

In this kit the fs corner pairs a slow nfet_01v8 with a fast pfet, so the lvt input pair and
tail of the follower sat low (tail at 0.91 V) while the hot, slow nfet_01v8 mirror needed
0.78 V of gate for its 20 uA. The input device on the mirror side was left with 0.12 V from
source to drain against a saturation voltage of 0.18 V. In triode it needed 30 mV more gate
drive than its partner for the same current, and vpre settled that far above the tap.

The raised vpre then took the signal away. The restore leaves one latch node and the firing
pair's tail and well at the supply, and the header gates kick them to about 1.85 V as they turn
off at the start of precharge. That charge reaches the lines only through the isolation gate,
whose gate is at VDD and whose source sits at vpre. At this corner the device had about 0.1 V
over its body-raised threshold (0.95 V at a source of 0.57 V), so the latch node fell at a
nearly constant 0.2 V/ns through the whole precharge and held its line up, with the
equalizer dragging the other line after it. With vpre 48 mV high in the readout bench, the
isolation gate had even less drive, and when the read began blb still stood 36 mV above bl.

The mirror is now nfet_01v8_lvt at gm/ID 16 at ss_cold (9.9/1 um), which puts its gate within
about 60 mV of VDD/3 at every corner. The output settles where its load matches the mirror's
diode, so the systematic level error falls at the other corners too. sizing/size_follower.py
now prints the mirror's gate and the pair's source-drain voltage beside its saturation voltage
at the crossings as well, where the old load shows 0.07 V against 0.20 V at fs_hot_low.

After the fix the latch node at fs_hot_low comes within 10 mV of its line only 0.8 ns before
the read starts, and the lines are then 1.4 mV apart. The isolation gates, in the sense core,
were not changed, so that discharge remains the narrowest margin of the precharge at this
corner.

.. list-table::
   :header-rows: 1

   * - Figure at fs_hot_low
     - Before
     - After
     - Specification
   * - readout data errors
     - 1
     - 0
     - 0
   * - signal_one_mv
     - 11.1
     - 53.9
     - at least 40
   * - access_ns
     - 2.60
     - 2.70
     - at most 6
   * - follower_step level_error_mv
     - 30.6
     - 2.87
     - at most 20
   * - follower_step settle_ns
     - 4.48
     - 4.33
     - at most 8
   * - follower_ac pm_lines_deg, pm_open_deg
     - 88.3, 80.9
     - 84.7, 77.1
     - at least 55
   * - column errors
     - 0
     - 0
     - 0

Every figure is from the schematic. The figures after the fix come from ``signoff sim
signoff/crossings.toml BENCH --corner fs_hot_low`` (column, readout, follower_step) and from
``make crossings`` (follower_ac). The figures before it come from the same benches run with the
previous precharge source at the same corner. The node voltages and slew rates come from the
readout deck of those runs with more nodes saved, which was not kept.
