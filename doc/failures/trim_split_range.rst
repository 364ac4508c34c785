Trim range lost to the split trim units
=======================================

The trim banks are drawn as mirror images, each unit of the sa bank at -x and its twin of the
sab bank at +x in the same row, so a gradient across the core acts on the two banks apart. A
common-centroid drawing was tried. Units 1 to 3 of each bank were split in two halves of the
same switched capacitance, taken as cox x 0.42 um x (l - 0.03 um): two gates of 0.15 um for
unit 1, 0.27 and 0.275 um for unit 2 and two of 0.515 um for unit 3. The halves were
cross-coupled over the two trim rows, so each split unit shared one centroid with its twin.
Unit 0 and the half units are the kit's smallest lvt device or close to it and cannot be split.
That core passed DRC, LVS, core_trim_range and core_offset, but its range with the well junction
was 44.36 mV at ss_cold, under the 45 mV of core_trim_range_well, and the column's trim_range
fell to 45.14 mV there, under the 49.5 mV (10% over the specification's 45 mV) that the range
must keep. The split was not kept.

Figures
-------

==========================================  ========  ========
Figure                                      Whole     Split
==========================================  ========  ========
core_trim_range at ss_cold (mV)             52.58     45.53
core_trim_range_well at ss_cold (mV)        51.21     44.36
column trim_range at ss_cold (mV)           52.31     45.14
column trim_range at sf_hot (mV)            54.66     49.02
core_offset, largest of five corners (mV)   0.08      1.12
wiring on sa (fF)                           13.77     14.60
wiring on sab (fF)                          13.73     14.48
latch node in the model at ff_hot (fF)      26.25     28.46
==========================================  ========  ========

The core figures are from ``signoff run signoff/sense_core.toml``, the column figures from
``signoff sim signoff/meabit.toml trim_range``, the node from the model bench's latch block
(``signoff sim signoff/meabit.toml model --corner ff_hot``), all on the extracted layout on
2026-12-21. The wiring is the sum of the capacitors of ``signoff extract
signoff/sense_core.toml sense_core`` that touch the node.

Causes
------

Each node carries three gates and three diffusion columns more, with their overlap and junction,
and the crossed row and the gates that join the two rows add wiring. The latch node in the
model grows by 2.2 fF, about 8%.

The shorter halves also leave strong inversion sooner as the firing pair lifts the node. An AC
run of single units at ss_cold (gate at 1.62 V against 0 V, node held at the level given, kit
models, 2026-12-21, outside the project's benches) gave the switched capacitance below.

===============================  ==============  ==============
Unit                             node at 0.6 V   node at 1.0 V
===============================  ==============  ==============
1, one gate of 0.27 um           0.751 fF        0.381 fF
1, two gates of 0.15 um          0.732 fF        0.300 fF
2, one gate of 0.515 um          1.524 fF        0.944 fF
2, gates of 0.27 and 0.275 um    1.517 fF        0.773 fF
3, one gate of 1 um              3.032 fF        2.048 fF
3, two gates of 0.515 um         3.048 fF        1.889 fF
===============================  ==============  ==============

The halves match their whole units within 3% at 0.6 V and lose 8 to 21% at 1.0 V.

Options
-------

Unit 1 kept whole, as a mirror pair in the crossed row beside unit 0 and the half units, with
units 2 and 3 split, gave 46.31 mV for core_trim_range_well at ss_cold and 63.11 mV at ff_hot,
with an offset of 0.92 mV, and a column trim_range of 47.09 mV at ss_cold and 50.40 mV at
sf_hot (``signoff sim`` of core_well on ``signoff/sense_core.toml`` and of trim_range on
``signoff/meabit.toml``, on a copy of the project with that drawing, extracted, 2026-12-21; the
other corners were not run). Neither drawing reaches 49.5 mV of column trim_range at ss_cold,
10% over the specification's 45 mV.

Decision
--------

The banks stay whole, in mirror pairs. A gradient across the core then changes the size of the
units in use, not the untrimmed offset, because only one bank is switched at any code. The trim
at 27 C takes that size in with everything else, and what a gradient moves between 27 C and a
corner is a share of the code's own shift. ``tests/test_layout_matching.py`` checks the mirror
pairs and keeps the common-centroid check of the banks as an expected failure.

The bank of gate pairs on the compact core
------------------------------------------

The bank was redrawn on the compact floorplan with unit 1 and the half unit as pairs of gates on
one node and units 2, 4 and 8 as single gates. Units 8 and 4 were then split into two gates each
(0.49 um and 0.26 um), placed about the axis across the two trim rows so that each unit shared
its centroid with its twin. The split needs sa and sab diffusion on both sides of the axis and
four trim gate nets crossing it, and the crossing tracks and their links added about 1.9 fF to
each node.

=============================  ==============  ==============
Figure                         Whole           Split
=============================  ==============  ==============
core_trim_range at ss_cold     52.58 mV        43.53 mV
core_trim_range at tt          57.85 mV        48.82 mV
core_offset at tt              0.118 mV        0.649 mV
sa wiring                      11.43 fF        13.34 fF
cell                           16.87 x 29.64   19.27 x 31.65
=============================  ==============  ==============

The split fell under the specification's 45 mV at ss_cold, so no unit of this bank is split. The
split drawing also broke Magic's LU.2 rule (n diffusion more than 15 um from a p tap) because the
cell grew taller. That was not mended, since the drawing was not kept. The figures are from
``signoff run signoff/sense_core.toml`` on the whole bank and from ``signoff sim
signoff/sense_core.toml core_range`` at tt and ss_cold on a copy of the script with the split,
both extracted, 2026-12-21, with the output buffer's stacked nmos at 0.5 um. Every unit of both
banks stays whole and side by side in its strip, and ``tests/test_layout_matching.py`` keeps each
one as a listed miss of the common-centroid check.

Drawing the gate-pair bank also met these faults, each mended before the bank was kept:

- sa and sab were put on different track levels in one region, so sa coupled 0.35 fF more to
  done than sab. The track assignment now gives a net and its mirror twin one level.
- The well of the complement inverters' pmos was narrower than the 0.84 um minimum, and was grown.
- A tail_n spine on the axis for the second hold crossed the node tracks and added about 0.2 fF to
  each node. Each finger of the hold now reaches the footer's tail_n track on a spine of its own.
- A separate gate spine for the buffer stack added about 0.3 fF to each node. The stack's gate
  now takes vdd from the inverters' well spine.
