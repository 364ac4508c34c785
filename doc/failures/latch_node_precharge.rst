Latch node precharge
====================

Every access ends with one latch node at the supply and the other at 0 V. The nodes must be back
at the line's level, with no difference between them, before the next access starts, because
whatever difference is left adds to the read's signal. The sense core had no switch of its own
on sa and sab, so they came back only through the isolation gates, nfet_01v8 devices with their
gates at VDD during precharge. A standard gate over a source near VDD/3 keeps some 0.1 V of
overdrive at ss_cold (body-raised threshold near 0.96 V against 1.08 V of gate drive), so the
node at the supply drained slowly, and a die whose mismatch raised one gate's threshold did not
finish within the 10 ns precharge half.

The failure
-----------

The ``latch_history`` bench reads the whole column after writes of the other data to another
row (another row written with the opposite data, the active row written and read, another row
written, the active row read twice, for data 1, 0, 1 and 0) at 50 MHz, untrimmed at code 0, on
20 mismatch samples at ss_cold. It prints sa minus sab as the clock rises to start each access
after the first, the largest over the run, and the read errors. Two rows of the project's own
hold them: ``latch_start`` to 1 mV, a third of the specification's 3 mV limit on the trimmed
offset, and ``function_history`` to zero errors. On the core before this change
(``signoff sim -j 8 signoff/meabit.toml latch_history --corner ss_cold``, 2026-12-21, sense core
and bitcell column extracted, the other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Samples outside
   * - latch_start
     - 63.75 mV at sample 5
     - 14 of 20 over 1 mV
   * - function_history
     - 4 bits at sample 5, 2 bits at sample 11
     - 2 of 20

Sample 5 started the read after another row's write of zero with sa 60.0 mV under sab, read the
one as zero and restored the zero, so the next read was zero as well. Sample 11 failed in a
different way, with sa and sab within 0.5 mV at every start. A read restores the cell through
the isolation gate, which passes bl up to VDD less its body-raised threshold, about 0.72 V at
ss_cold against the 0.79 V that the write driver leaves in the cell. The one's signal when iso
fell went from 86.9 mV in the read after its write to 51.8 mV in the next read and 42.2 mV in
the one after, and the untrimmed die's offset took the third read. Those figures come from a
copy of the sample's deck run with more nodes saved, which was not kept.

Fix
---

xpre_sa and xpre_sab, nfet_01v8_lvt of 0.42/0.15 um on pre, tie each node straight to vpre
while precharge is on. The precharge and equalize switches of the lines and the tail hold are
lvt as well, for the same lack of overdrive on the lines that a write leaves at the rails. The
node's switch shares the node's column with the isolation gate in its strip. Only the inner part
of the strip is lvt, and the node's column between the two gates is 0.42 um wide, because Magic
requires 0.415 um between a standard gate and an lvt one along the diffusion (lvtn.3b). The
bitcell column's line pins moved to 2.9 um either side of the axis, under the core's. The first
CI run of this change failed offset_trimmed on a near-balanced access at ss_cold, and the
bias-limited header went from four to five times the bias diode (the note on near-balanced
accesses). The core is now 15.55 um by 30.95 um against 15.30 um by 29.64 um, and both blocks
pass DRC and LVS.

In the CI run of 2026-12-21 (``.ci/run`` on a clean clone, extracted core and column), latch_start
is 0.017 mV at most over the 20 samples. function_history reads 19 of the 20 untrimmed dice
without error, and sample 13 misreads 4 bits. That die needs some 48 mV on bl minus blb to
balance at ss_cold, and the one that a read has restored gives 53 mV in the next read, so the
read after another row's write of zero returns zero. Its nodes start each access within
0.006 mV of each other, and with the trim code at -6, -10 or -15 the same die reads without
error (copies of its deck, not kept). The other rows of the run against the core before the
change:

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - Now
   * - follower_settle at ss_cold
     - 7.09 ns
     - 5.01 ns
   * - read_access at ss_cold
     - 4.84 ns
     - 4.65 ns
   * - signal_one at ss_cold
     - 88.55 mV
     - 88.68 mV
   * - trim_range at ss_cold
     - 49.99 mV
     - 49.42 mV
   * - core_trim_range at ss_cold
     - 50.57 mV
     - 50.21 mV
   * - residual, worst at tt and over the corners
     - 2.00 and 4.19 mV
     - 2.00 and 3.94 mV

The settling gains most, because the high node no longer drains into the line.

A read still restores a one through the isolation gate, which passes bl up to VDD less its
body-raised threshold, so a read-restored one at ss_cold stands about 0.1 V under a written one.
That stays well over the trimmed offset, but it is the margin that an untrimmed die with a large
offset lacks, and function_history stands in signoff/pending on that account. A restore that
returns a one to the cell's own limit is the remaining route.

Isolation gates in lvt
----------------------

lvt isolation gates were tried first, in the schematic, the drawing and the extraction. They
mended both rows as well (largest difference 0.05 mV with the line switches also lvt, no error),
and they restore a one to the cell's own limit. They also connect the latch node to the line
fully within the 2 ns of the share at ss_cold, where the standard gate's node still lagged the
line by 10% of a step. bitline_cap then read 42.9 fF at ss_cold against 39.0 fF and signal_one
83.9 mV against 88.5 mV (``signoff sim signoff/meabit.toml capacitance`` and ``readout`` at
ss_cold, 2026-12-21, extracted). The direct switches keep the isolation gates as they were.

The capacitance bench's baseline
--------------------------------

bitline_cap falls with this change, to 41.5 fF at tt, 36.4 fF at ss_cold and 50.8 fF at ff_hot
against 43.1, 39.0 and 51.5 fF, while the line as a read sees it, with the active cell's gate
open, rose from 46.1 to 46.6 fF at ss_cold and from 53.3 to 54.8 fF at ff_hot (before the header
change, which does not touch the line). The bench takes the probe current over the 0.4 ns
before each step as a constant baseline and subtracts it over the 2 ns window. That current,
0.5 ns after pre falls, is still the recovery of the precharge switches and decays within the
window, from -508 to -210 nA before the full-bank step at ss_cold now and from -247 to -105 nA
before the change. The bench therefore corrects by too much, and more with the node's switches
in place. In copies of the CI run's corner decks with the full-bank step 4.9 ns after pre falls,
where the baseline has decayed to tens of picoamperes or less, the line read 46.1 fF at tt,
42.2 fF at ss_cold, 53.4 fF at ff_hot, 44.6 fF at sf_hot and 50.0 fF at fs_cold, against 45.6,
41.9 and 52.5 fF at the first three on the core before the change. The switches add 0.3 to
0.9 fF, and bitline_cap at ss_cold and sf_hot meets its 40 fF only because of the baseline. The
bench is not changed in this repair. The finding stands in signoff/pending as
capacitance_baseline.
