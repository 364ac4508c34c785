Production trim
===============

The sense latch of every die is trimmed once, at wafer or package test, by the
successive-approximation search in ``rtl/trim_sar.sv``. The search takes five decisions (the sign,
then the magnitude bits 8, 4, 2 and 1), each by a majority of 15 trim-mode accesses of the
column, so a search makes 75 accesses. In a trim-mode access no wordline rises and the latch
decides on its own offset at zero input. The search leaves the code on its fuse pins, and the
tester blows that code into the trim fuses. From then on the fuses drive the column's
``trim[4:0]`` pins.

Conditions
----------

The trim is made at 27 C and a supply of 1.8 V. The residual offset limits of the specification
(3 mV there, 8 mV at every corner) hold for a code found under these conditions. The clock is
50 MHz or slower, with a high half of at least 10 ns, because each access runs in the high half
and its decision must be latched before clk falls. The inputs ``we``, ``din`` and ``sel`` are held low.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - The column's clock. The search's registers change on its falling edge, as precharge starts.
   * - rst_n
     - in
     - Asynchronous reset, active low. Clears the search, ``tm``, ``trim``, ``fuse`` and ``valid``.
   * - start
     - in
     - Test pin. A rising edge, seen through two synchronising flip-flops, starts one search. A
       held high level starts no second search.
   * - dout
     - in
     - The column's data output. In trim mode a one asks for a higher code.
   * - tm
     - out
     - To the column's ``tm``. High during the 75 accesses of the search, low otherwise.
   * - trim[4:0]
     - out
     - To the column's ``trim[4:0]`` during the search. Sign and magnitude: ``trim[4]`` low puts
       the units on sa. After the search it holds the code that was found.
   * - fuse[4:0]
     - out
     - The code that the search found, in the same sign-and-magnitude form, for the fuses.
   * - valid
     - out
     - Rises when ``fuse`` holds a new code. Cleared by reset and by the start of a search.

Sequence
--------

1. Power the die at 1.8 V and 27 C, start clk and hold ``we``, ``din`` and ``sel`` low.
2. Hold ``rst_n`` low across at least one falling edge of clk, then release it.
3. Raise ``start`` and keep it high for at least two falling edges of clk.
4. The search starts at the third falling edge after ``start`` rises. It raises ``tm`` and sets
   the code to +0, and each of the next 75 accesses is a trim-mode access. The code is held for
   15 accesses at a time, and the majority of their ``dout`` values is the decision. The first
   decision gives the sign (``trim[4]`` becomes its inverse). The next four try the magnitude
   bits 8, 4, 2 and 1 in turn, and each bit stays where the decision still points away from zero.
5. ``valid`` rises at the 78th falling edge after ``start`` rises. Allow 80 cycles (1.6 us at
   50 MHz) from ``start`` before reading ``fuse[4:0]``.
6. Blow ``fuse[4:0]`` into the trim fuses.

In trim mode the column takes half a unit off the node of the bank in use. A code of +k then
acts as k - 1/2 units and a code of -k as -(k - 1/2) units, so the search ends on the code whose
shift is nearest the die's offset in trim mode rather than on the last code short of it. A read
of a row with wl and dwl raised has another offset and a smaller shift a code, so the code need
not be the nearest in a read, and the section on the residual in a read gives what it leaves.
Note that +0 and -0 differ in trim mode by one whole unit. Outside trim mode the half units rest
and both mean no trim.

Each bank holds units of 1, 2, 4 and 8 on its own latch node. Units 2, 4 and 8 are single lvt
gates whose length sets their weight. Unit 1 and the half unit are each the difference of two
gates on the same node, one switched by its bit and one by the bit's complement, which an
inverter in the sense core makes. The half unit on a node sits with that node's bank, so its
shift shrinks with the steps as the bank fills, and it stays near half a step at every code.

Noise and the count of reads
----------------------------

A single trim-mode access decides on the offset plus the latch's noise. A die whose offset lies
near the middle of two codes can then take the far one and keep up to half a step more than the
nearest code leaves, which at the steps of 3.7 to 5.3 mV at tt of the core as first drawn
exceeds the specification's 3 mV limit at 27 C.

The latch's input-referred noise is 0.655 mV rms at tt, from the ``trim_noise`` bench of the
project's configuration (``signoff sim signoff/meabit.toml trim_noise --corner tt``, 2026-12-21,
sense core and bitcell column extracted, the other blocks as schematics). It is an estimate,
because ngspice has no periodic noise analysis. The bench runs ``.noise`` at two operating points
and integrates each output from 1 kHz to 10 GHz. The first is the column idle with precharge and
equalize on, whose differential noise on the latch nodes (0.464 mV) is frozen there when
precharge ends. The second is the sense core alone behind open isolation gates with its lines
held, whose noise on the latch nodes (0.462 mV) is frozen when iso falls. The two are summed in
power. Neither total changes when the lower limit is taken down to 1 mHz. Above 10 GHz, far
beyond the bandwidth of a decision, the resistance of the wires still adds some 5% up to 100 GHz.

The firing pair's own noise while it preamplifies is not in the figure. The benches first took a
constant 0.8 mV rms, the estimate of 0.686 mV on the core as first drawn rounded up for it. They
now run the same estimate in each of their runs, on the run's netlist and its corner's process at
27 C and 1.8 V where the trim is made, and give every read a noise whose rms is that estimate
summed in power with 0.41 mV for the firing pair, the allowance that the rounding up had left. A
noisier core is then searched with more noise. A run fails when the noise analysis fails, prints
no total or runs at another temperature. On the drawn core the reads take 0.771 to 0.775 mV rms
at tt and 0.759 to 0.763 mV at ff_hot, and the estimate adds about 2 s to a run of 35 to 65 s
(``signoff sim signoff/meabit.toml trim --corner tt --samples 3``, and ``--corner ff_hot
--samples 2``, 2026-12-21, same netlists).

A wrong decision costs at most one code, since the later bits of the search then converge on the
same boundary, and the far code leaves half a step plus the die's distance from the decision
point. At the largest step at tt (5.3 mV) a die within 0.35 mV of a decision point stays within
3 mV on either code, so the count must make a wrong decision rare beyond that distance. The
count was chosen from two figures, computed for a Gaussian noise of 0.8 mV rms and the majority of
N reads: the chance of a wrong decision for a die at 0.15 of the smallest step (0.56 mV) from a
decision point, and the share of dice, spread evenly over a step of 5.3 mV, that the noise pushes
over 3 mV.

.. list-table::
   :header-rows: 1

   * - N
     - Wrong decision at 0.56 mV
     - Dice over 3 mV at a 5.3 mV step
   * - 1
     - 24.4%
     - 6.6%
   * - 5
     - 9.7%
     - 1.9%
   * - 15
     - 1.5%
     - 0.38%
   * - 31
     - 0.10%
     - 0.06%

The majority of 15 reads takes both under 2% and 0.5%, and less at the noise that the benches
draw on the drawn core. A search then lasts 78 cycles, 1.6 us at 50 MHz, which is small beside the
rest of the die's test. The count was chosen on the core as
first drawn. The common-centroid core's heavier latch nodes take the steps at tt to 3.3 to 4.6 mV
(the offset sweep of ``benches/datasheet.toml`` at tt, 2026-12-21, extracted core), so the
figures for a 5.3 mV step err on the safe side.

The ``trim`` bench of the project's configuration, behind the residual offset rows, takes each
decision by a majority of 15 reads and adds to every read its own draw of the noise above,
seeded by the mismatch sample. The residual that it reports is then measured with the code kept,
by noiseless bisection, so that it is the offset that the fused code leaves on the die, on the
latch fixture as the datasheet's section on offset and trim defines it. On the present core,
over its 20 samples, the residual is 0.06 to 2.16 mV at tt and at most 4.81 mV at any corner
(ss_cold, sample 7), within the 3 mV and 8 mV limits (CI run in the README, sense core and
bitcell column extracted). On the compact core before the latch nodes' precharge it was at most
2.00 mV at tt and 4.19 mV at ff_hot, and on the former core at most 2.78 mV at tt and 4.50 mV at
fs_cold. A sample took 17 to 30 s in the CI run of 2026-12-21, with every other run sharing the
machine, of which the noise analysis takes a few seconds and, at tt and ff_hot, the reads after
a history about a quarter.

The half unit's shift H against the step S to each code, and the search's bound max(H, S - H),
come from ``make trim-steps``, which bisects the offset at every code of the sa bank in and out
of trim mode on the latch fixture:

==== ========  ======  ======  ======  ========  ======  ======  ======
Code Offset    S       H       Bound   Offset    S       H       Bound
==== ========  ======  ======  ======  ========  ======  ======  ======
   0    0.176       -   2.127       -     0.279       -   2.034       -
   1    4.597   4.420   2.157   2.264     4.211   3.932   1.960   1.972
   2    8.700   4.104   2.154   2.154     7.434   3.222   1.865   1.865
   3   12.795   4.094   2.039   2.056    11.243   3.809   1.870   1.939
   4   16.912   4.117   1.960   2.158    14.952   3.710   1.858   1.858
   5   20.919   4.007   1.969   2.038    18.564   3.612   1.843   1.843
   6   24.705   3.786   1.943   1.943    21.498   2.934   1.755   1.755
   7   28.628   3.922   1.966   1.966    24.984   3.485   1.634   1.851
   8   32.246   3.618   1.856   1.856    28.528   3.545   1.659   1.885
   9   36.041   3.795   1.845   1.950    31.950   3.422   1.657   1.765
  10   39.567   3.527   1.770   1.770    34.684   2.734   1.658   1.658
  11   43.177   3.610   1.759   1.851    37.895   3.211   1.553   1.658
  12   46.688   3.510   1.753   1.757    41.029   3.134   1.561   1.574
  13   50.074   3.386   1.642   1.745    44.246   3.217   1.555   1.662
  14   53.323   3.250   1.669   1.669    46.781   2.535   1.555   1.555
  15   56.646   3.323   1.557   1.766    49.796   3.015   1.546   1.546
==== ========  ======  ======  ======  ========  ======  ======  ======

The first four columns are at tt and the last four at ss_cold, all in mV: the offset at each
code, the step S to it, the half unit's shift H and the bound. At tt the steps run from 4.42 mV at code 1 to 3.25 mV at code 14 and the bound is at
most 2.26 mV (code 1), against 2.85 mV for the former half unit on the other node. At ss_cold
the steps run from 3.93 to 2.53 mV and the bound is at most 1.97 mV. The figures are from ``make
trim-steps`` on 2026-12-21 on the present core (extracted core and column, the other blocks as
schematics). On the compact core before the latch nodes' precharge and the larger header, the
run at ss_cold did not complete, because its 0.1 mV bisections reached accesses so near balance
that they did not resolve within the 7.5 ns that the fixture allows (the note on near-balanced
accesses).

The ``trim_loop`` bench synthesises the search with three reads a decision in place of 15, so
that its 15 accesses keep one ngspice run within the time budget of a simulation. Its two check
accesses follow the search in the same transient, which stops after the search and after the
first check while the bench sets the next code. Each of its two samples took 249 to 251 s at tt,
with other runs sharing the machine, and met its row (``signoff sim -j 2 signoff/meabit.toml
trim_loop --corner tt``, 2026-12-21, sense core and bitcell column extracted). Its transistor
column is noiseless, and it shows that the synthesised majority logic trims the column to its
crossing.

Check after fusing
------------------

With the fused code on ``trim[4:0]``, make 15 trim-mode accesses (``tm`` high, ``sel`` low) and
take the majority of ``dout``. Then make 15 more at the next code in the direction that the
majority points: the next higher code for a one, the next lower for a zero, in the signed order
..., -1, -0, +0, +1, .... The two majorities must decide opposite ways, which shows that the fused
code lies at the die's crossing. A die whose two majorities agree carries a wrong code. A bench of
this check, in which the synthesised search trims the transistor column at tt on mismatch
samples, is the ``trim_loop`` bench of the project's configuration. Its column is noiseless, so it
makes one access at each of the two codes.

Range limit
-----------

The bank spans codes -15 to +15, at least 45 mV of offset each way at every corner, on the latch
fixture (the specification's trim range row) and in a read of a row with the firing pair's well
junction added (row read_trim_range). A search that ends at +15 or -15 has found either the code
nearest the offset in trim mode or the end of the bank. The check above tells them apart. At +15
a dout of one (or at -15 a zero) points past the bank, so the die's offset lies beyond the trim
range. Its residual offset is then not bounded by the specification's limits, so the die fails
the trim and must be rejected. A die that ends at +15 with a dout of zero, and whose access at
+14 reads one, is in range.

Dice at the edge of the range
-----------------------------

The residual offset rows trim 20 mismatch samples, which reach about two sigma of the untrimmed
offset, and the trim step grows from ss_cold to ff_hot. A die near the edge of the range carries
more of its offset to the corners than any of those samples, so the ``trim_edge`` row of the
project's configuration trims two such dice without mismatch. The threshold of one firing-pair
device (``xpair_sa``, found in the netlist by its nets) is moved in each of its fingers by
adding to the ``delvto`` of the kit's device, which already carries the kit's corner shift, by
-53.5 mV for a die at +45 mV and by +55.3 mV for a die at -45 mV. These shifts were set on the
typical process at 27 C and 1.8 V, where the bench now reads the untrimmed offsets as +44.25 and
-45.78 mV, and they are kept at every corner. Each die is trimmed at 27 C and 1.8 V on its
corner's process by the search of the ``trim`` bench, with its noise and majority reads, and its
residual is then measured at the corner. The row holds the larger residual of the two to the
specification's 8 mV limit on the trimmed offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed at 27 C and 1.8 V on the corner's process (mV)
     - Code
     - Residual at the corner (mV)
     - Larger residual (mV)
   * - tt
     - +44.25, -45.78
     - -11, +11
     - -1.18, -0.21
     - 1.18
   * - ss_cold
     - +46.40, -47.94
     - -11, +12
     - +7.43, -5.76
     - 7.43
   * - ff_hot
     - +41.91, -43.85
     - -9, +10
     - -3.51, +5.67
     - 5.67
   * - sf_hot
     - +46.10, -47.74
     - -11, +12
     - +3.11, -1.27
     - 3.11
   * - fs_cold
     - +42.79, -46.78
     - -10, +11
     - -4.49, +7.43
     - 7.43

The figures come from the CI run recorded in the README, with the sense core and the bitcell
column extracted and the timer and the precharge source as schematics, and each run draws the
latch's noise from its own estimate. Every corner meets the row, and the largest residual
(7.43 mV at ss_cold and at fs_cold) lies 0.57 mV inside the limit.

The residual follows the supply. At 1.98 V (ff_hot, fs_cold) the code takes
away more than the die's offset, and at 1.62 V (ss_cold, sf_hot) it takes away less, in both
dice. The supply alone moves it this far. On the typical process at 27 C, with the code found at
1.8 V, the residuals are -3.90 and +4.31 mV at 1.98 V and +4.89 and -5.37 mV at 1.62 V
(``signoff sim signoff/meabit.toml trim_edge --corner tt --at vdd=1.98``, and ``vdd=1.62``,
2026-12-21, same netlists). The trim range on the same process and temperature is 53.75 mV at
1.62 V, 58.63 mV at 1.8 V and 62.86 mV at 1.98 V (``signoff sim signoff/meabit.toml trim_range
--corner tt``, with and without ``--at vdd=1.62`` and ``vdd=1.98``, 2026-12-21, same netlists).
Scaled to the eleven codes of these dice, a code takes away 3.6 mV less at 1.62 V and 3.1 mV more
at 1.98 V than at 1.8 V, which is most of the residual. The rest is taken to be the change with
the supply of the offset that the fixed threshold shift gives, which no bench measures apart. The
residual of a die therefore grows with its code, and is largest at the edge of the range.

The bench fails on the typical process when either untrimmed offset lies more than 1 mV from
45 mV, so the shifts must be set again after any change to the sense core or its drawing. On the
schematic, whose latch nodes carry no wiring, the shift of the +45 mV die gives 39.76 mV and the
bench fails (``signoff sim signoff/meabit.toml trim_edge --corner tt --schematic``, 2026-12-21).

Reads after an access and after an idle
---------------------------------------

Every read of the ``trim`` bench is a fresh transient from an operating point with precharge on,
so the residual that it reports is that of the first read after power-up. The ``trim_history``
row of the project's configuration reads each die of the residual rows again, at tt and ff_hot on
the same 20 samples. Its bench repeats the search and the residual's bisection of the ``trim``
bench, and then, in the same ngspice run, makes two reads at the corner with the code kept and
outside trim mode, as the residual is measured. They lie 0.3 mV below and 0.3 mV above the
residual's bracket of 0.16 mV. Each is made once in the cycle after an access of 80 mV of the
other sign (opposite), and once after that access and three further cycles of precharge with no
access (idle), in cycles of 20 ns with the fixture's timing of an access. The read below must
decide zero and the read above must decide one, as on the fresh die, and the access before each
must decide the other way or the run fails. A die with any read against the fresh die, or
unresolved, counts as one error, and the row allows none. The 0.3 mV allowance is a tenth of the
smallest trim step at tt (3.31 mV) and under half the rms noise of a read, so that a smaller
shift of the decision point is not counted.

The history reads took 19 s of a deck of tt sample 2 that ran in 69 s with them and in 50 s
without, and every ngspice run of the bench stayed under 100 s (``signoff sim -j 2
signoff/meabit.toml trim trim_history --corner tt``, 2026-12-21, two runs at a time).

With both tails held while pre is high (xhold and xhold_n), the row finds no die in error at tt
or ff_hot (CI run in the README). The notes on the residual offset moved by the access before a
read and on the first read after an idle give the figures before the holds.

Residual in a read
------------------

The ``trim`` bench measures on the latch fixture, with the input held on the line pins, the
wordlines low and every access fresh from the operating point. The ``trim_read`` bench measures
the residual as a user of the column sees it. It trims each of 20 dice in closed loop at 27 C and
1.8 V on the corner's process, by back-to-back trim-mode accesses of the column, three a decision,
whose dout sets the next code in the order of ``rtl/trim_sar.sv``. The bench's control makes the
search's decisions, since the synthesised netlist in the loop took 111 s a die against 27 s for ten
reads without it, and ``trim_loop`` runs that netlist itself. At the corner it then reads the
active row with the fused code, with wl and dwl raised and the active cell held at the precharge
level until each read, and steps charge onto bl through 1 fF (1 fF on blb) once pre has fallen.
The offset is bl minus blb at the sense core's pins when iso falls through half the supply, at
which the read decides one and zero equally, found by nine bisections of the step, each a read.
It is taken once in back-to-back reads, each after an access of one decision or the other, and
once in reads that each start from the operating point with the clock low, which is where an
idle in precharge ends. The rows read_residual_typical (tt, 3 mV) and read_residual (every
corner, 8 mV) judge the larger of the two. Each access is held to steps near 100 ps. One die at ss_cold, run again
with a largest step of 50 ps, ended on the same code and its two residuals moved by 0.07 and
0.14 mV (sample 11, on the core before the restoring pair's tail hold, 2026-12-22).

The same reads, at codes 0, +15 and -15 on nominal devices with the firing pair's well junction
added, give each bank's shift in a read (row read_trim_range). The window of these reads reaches
some 85 mV on bl, and the line through the reads is fitted near each decision alone.

