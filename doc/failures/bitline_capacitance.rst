Bitline capacitance over 40 fF
==============================

The bitline plus latch capacitance is over the specification's 40 fF. It is the charge that the
line takes for a 100 mV step with iso open, so it holds the line and the latch node behind the
isolation gate, at trim code 0 and with the full bank of 15 units on sa. After five recorded
attempts the row stood at 51.5 fF at ff_hot, 46.9 fF at fs_cold, 43.1 fF at tt, 41.3 fF at
sf_hot and 39.0 fF at ss_cold, on the extracted compact sense core and bitcell column with the
firing pair's well junction added (CI run of 2026-12-21). Without the junction the fourth
attempt read 47.5 fF at ff_hot; with it, 51.3 fF. With the latch nodes' precharge switches it
read 50.8, 45.6, 41.5, 39.5 and 36.4 fF at those corners (CI run of 2026-12-21), but the
bench's baseline makes these figures low by 2.6 to 5.8 fF, so that the figures at sf_hot and
ss_cold meet the limit only through that error (the note on the latch node precharge). With the
core's tracks drawn at the minimum width between their contacts (At code 0, below) it reads
51.3, 47.0, 41.2, 38.3 and 38.5 fF at ff_hot, fs_cold, tt, sf_hot and ss_cold (``signoff sim
signoff/meabit.toml capacitance`` at each corner, 2026-12-23, extracted), low by the same error.

The bench
---------

The capacitance bench first precharged the lines once and then let them float for 70 ns. It
stepped bl by 100 mV through 1 kohm over 2 ns at code 0 and again after the full bank was
switched on, and took the charge over 15 and 17 ns after each step. ff_hot read 47.4 fF at code
0 but 40.5 fF with the full bank, and fs_cold read some 4 fF above tt. Runs of the same deck
with more nodes saved (extracted core, other blocks schematic, 2026-12-21) showed two causes.

- Leakage. The firing pair's tail (tail_p) and the reference line float for the whole run. At
  ff_hot the header's leakage had lifted tail_p to 0.711 V and blb to 0.718 V by the second
  step, and the pair then drove current into sa and out through the probe: 123 nA before the
  full-bank step against 30 nA before the first one. Over a 17 ns window that current took back
  more charge than the bank adds.
- The window. In the 12 ns after each step tail_p follows sa up through the firing pair in weak
  inversion, from 0.655 to 0.744 V at fs_cold against 0.598 to 0.651 V at tt, so the line's
  charge counted part of the tail's capacitance. A read never delivers that charge, because the
  isolation gates close about 1.5 ns after the wordline.

The mended bench precharges before each line step, sets the trim code during the second
precharge so that both steps start from the same state, steps bl 0.9 ns after pre falls with a
0.5 ns ramp, and takes the charge within 2 ns of the step's start less the probe current averaged
over the 0.4 ns before it. The code-0 figure is nearly flat in the window at tt (40.5 to 40.6 fF
for windows of 1 to 4.5 ns) but grows at ff_hot (41.8 to 46.8 fF), where the tail draws charge
fastest. The full bank now reads above code 0 at every corner, by 5.0 to 5.2 fF. The probe is
now the kit's smallest res_high_po (0.35 by 1 um), because the 1 by 3 um resistor added about
0.5 fF of its own body capacitance (the note on the line capacitance probe). The storage
capacitor's current is probed by the instance name that the run's netlist gives it, so the cell
figure comes from the extracted column's capacitor.

The window figures come from copies of the deck run with ngspice on the corner decks that
``signoff sim`` wrote (extracted core, schematic column, 2026-12-21), which were not kept.

Breakdown
---------

``python3 sizing/bitline_breakdown.py`` removes one group of devices at a time from the
schematics, which carry no wiring, and measures the step again with the mended bench (the line
alone with iso held closed, the latch node as the rest). The wiring is the difference to the
capacitance bench on the extracted column and core. Figures in fF at the design as it stands
after the fourth attempt, from the breakdown run and from ``signoff sim signoff/meabit.toml
capacitance --corner CORNER`` on 2026-12-21. The half units' long gate was shortened from 0.215
to 0.2 um after these runs (the note on the trim search deciding on single reads), which takes
a few hundredths of a femtofarad off the node.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Part
     - tt
     - ss_cold
     - fs_cold
     - ff_hot
   * - 31 load cells (drains and gate overlap)
     - 7.51
     - 8.12
     - 8.29
     - 6.88
   * - active cell
     - 0.24
     - 0.26
     - 0.27
     - 0.22
   * - write driver
     - 0.81
     - 0.87
     - 0.79
     - 0.77
   * - precharge and equalize switches
     - 0.66
     - 0.72
     - 0.74
     - 0.60
   * - isolation gate, line side
     - 0.57
     - 0.64
     - 0.63
     - 0.50
   * - **line's devices**
     - **9.79**
     - **10.63**
     - **10.73**
     - **8.97**
   * - firing pair (one gate, drains)
     - 3.01
     - 2.82
     - 3.65
     - 5.51
   * - restoring pair
     - 1.41
     - 1.40
     - 1.44
     - 1.31
   * - trim bank at code 0
     - 1.67
     - 1.71
     - 1.84
     - 1.54
   * - half units
     - 0.87
     - 0.89
     - 0.96
     - 0.80
   * - output buffer
     - 1.82
     - 1.54
     - 1.78
     - 1.99
   * - isolation gate channel
     - 1.27
     - 1.52
     - 1.41
     - 1.29
   * - **latch node's devices, code 0**
     - **10.05**
     - **9.89**
     - **11.07**
     - **12.43**
   * - full bank on sa, added
     - 5.59
     - 5.17
     - 5.44
     - 5.73
   * - **devices, full bank**
     - **25.44**
     - **25.68**
     - **27.24**
     - **27.13**
   * - wiring of the drawn line and node
     - 18.07
     - 17.45
     - 19.02
     - 20.35
   * - **bitline plus latch, full bank, extracted**
     - **43.51**
     - **43.13**
     - **46.26**
     - **47.48**

The drawn line alone, with its 32 cells, reads 12.5 to 14.2 fF over the corners
(``signoff run signoff/bitcell_column.toml``, row line_cap). Of that, 5.55 fF is its wiring,
4.15 fF of it to vss. The latch node carries 13.8 fF of wiring on each side in the extraction of
the common-centroid core (the capacitors on sa in ``signoff extract signoff/sense_core.toml
sense_core``, summed), 5.8 fF of it to vss, 2.9 fF to tail_p and 2.7 fF to sab. The firing pair
grows from 2.8 fF at ss_cold to 5.5 fF at ff_hot because at 85 C it passes charge to its
floating tail within the window.

Budget at 40 fF
---------------

The devices with the full bank already take 25.7 fF at ss_cold and 27.2 fF at fs_cold and
ff_hot, which leaves 14.3 fF and 12.8 fF for all wiring. With the drawn line's 5.55 fF, the
latch node may carry at most 8.8 fF of wiring at ss_cold and 7.2 fF at fs_cold, against the
13.8 fF drawn.

The node's capacitance at the moment the latch fires also sets the trim step. A unit shifts the
offset by about (dC/C) X, with X near 0.3 V at tt, and the isolation gates have closed, so the
line does not count there. At code 0 the node holds about 10 fF of devices and 13.8 fF of
wiring, so cutting the wiring to 7.2 fF makes every step about 1.38 times larger. The largest
step at tt, now 4.55 mV, would grow to about 6.3 mV, and a search that ends on the nearest code
would leave up to 3.1 mV before noise, over the 3 mV limit on the trimmed offset at 27 C. The
noise of the reads adds to that (the trim procedure's section on noise).
The node may only be lightened if the unit shrinks with it, to about 0.72 of the kit's smallest
lvt device (0.42 by 0.15 um, 0.43 fF switched).

A difference of two devices cannot give that unit, because each bit still puts at least one
smallest device on sa and the full bank grows. A bank coupled to each node through a series
capacitor Cc shrinks a unit by (Cc/(Cc + Cb))^2, where Cb is the bank node's own capacitance,
at the cost of a code scale that compresses as units are added and of a reset switch for the
bank node. By a first-order scan it meets 40 fF only where the latch node carries some 4 fF of
wiring or less and Cc is a few tens of fF of MIM a node. Those are the entry conditions for
that route. The drawn common-centroid node carries 13.8 fF, so the route was not taken.

Attempts
--------

The first cut had 51.9 fF at tt with the trim code at zero and 62.3 fF at fs_cold. Its line was
32.4 fF and its latch node 19.5 fF, of which 9.4 fF was the deselected trim bank.

The second attempt shared one bitline contact between neighbouring cells, took the precharge
and equalize switches to the minimum and built each trim bank as one strip weighted by gate
length. The trim step then grew to 11.3 mV, so a 1.7 um cap_mim_m3_1 on each latch node was
added to set it, and the row stood at 58.2 fF at ss_cold with the full bank.

The third attempt placed the 32 cells 16 on each side of the line, which took the estimated wire
from 136 um to 72 um (17.6 fF to 9.4 fF). It sized the write driver for 80% of the swing in
1 ns, and the restoring pair became the second stage of a deliberate preamplifier and latch and
shrank to 0.84/0.3 um. With node plates the schematic stood at 46.4 fF at ss_cold. The drawn
latch node then carried 11.6 fF of wiring, more than the plate and the estimate together, so
the plates were removed and the drawn wiring set the trim step. The row read 51.1 fF at fs_cold
on the first bench, and 49.5 fF at ff_hot, 48.5 fF at fs_cold and 45.9 fF at ss_cold on the
mended one (extracted core, schematic column with the wire estimate, 1 by 3 um probe).

The fourth attempt draws the column and mends the bench. Each line runs up a channel with two
plates abreast on either side, so its 32 cells take eight rows and 40 um of met2, and the line
stays clear of the grounded bottom plates. The line with its cells fell from 17.7 fF (estimated
wire and cells at ss_cold) to 14.1 fF (extracted). The sense core was redrawn common-centroid in
the same step, with the firing pair in four fingers a device and the restoring pair as a
cross-coupled quad over two rows, which added 2.8 fF of wiring to each latch node. The row reads
47.5 fF at ff_hot, 46.3 fF at fs_cold, 43.5 fF at tt, 43.1 fF at ss_cold and 41.7 fF at sf_hot.
The node's heavier wiring lowers the trim range to 52.3 mV at ss_cold, 16% over its limit.

Each line turns inward below the plates to the sense core's pin. The pins now stand over the
isolation gates' bl and blb columns, 2.33 um from the axis, where the core's line tracks end, in
place of 1.055 um, so the run is 7.8 um in place of 9.1 um and each line carries 38.9 um of
met2. line_cap fell from 13.41 fF to 13.30 fF at tt and from 14.22 fF to 14.10 fF at fs_cold
(``signoff run signoff/bitcell_column.toml`` on the extracted column before and after,
2026-12-21). The lines cannot reach the core without this run, because the two arrays put them
20.3 um apart and the core's isolation gates 4.7 um apart.

The firing pair's well
----------------------

Magic extracts the firing pair's nwell (tail_p) with 2.7 fF of wiring to the substrate but no
junction. The capacitance bench now adds the kit's ps2nw diode inside the sense core at the
drawn well's 11.07 um2 and 19.0 um (``benches/tail_well.py``), as the sense core's core_well bench
does. The floating tail then follows sa less closely, and the line's step charges more of the
firing pair.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (fF)
     - tt, without
     - tt, with
     - ff_hot, without
     - ff_hot, with
   * - bitline_code0_ff
     - 38.28
     - 39.56
     - 42.25
     - 46.27
   * - bitline_ff (full bank, the row)
     - 43.50
     - 44.81
     - 47.48
     - 51.32
   * - bitline_selected_ff
     - 44.74
     - 46.41
     - 46.79
     - 51.56
   * - cell_ff
     - 19.85
     - 19.85
     - 16.61
     - 16.61

The figures are from ``signoff sim signoff/meabit.toml capacitance --corner tt`` and ``--corner
ff_hot`` on 2026-12-21, extracted sense core and bitcell column and the other blocks schematic,
before and after the junction was added.

The fifth attempt
-----------------

The fifth attempt redraws the sense core around a short node and lightens the devices on it.

- The latch rows share their track regions, so each node spans 12.4 um in place of 25.5 um and
  carries 11.5 fF of wiring in place of 13.9 fF (the note on the latch node wiring). The firing
  pair's row and its two track regions hold about 5.9 fF of that, so a node of 6.5 fF or less
  needs fewer or narrower pair fingers, which is a change of the schematic.
- The isolation gates are at the minimum width, 0.42 um.
- Unit 1 and the half unit are each the difference of two gates on one node, so the bank's
  smallest step no longer needs a device smaller than the kit's. Units 2, 4 and 8 are single
  gates of 0.26, 0.49 and 0.95 um. The node got no lighter from the bank: the half unit's gate
  that rests on outside trim mode stays on the node.
- tail_p is held at vpre while pre is high. A hold until saeb fires made the line heavier, by
  14 fF at ff_hot on the schematics (the note on the tail hold).
- A stacked output buffer took some 0.6 fF off each node but was taken back (the note on the
  lighter output buffer).
- The line's run from the column to the core's pins is 7.8 um in place of 9.1 um.

Breakdown of the fifth attempt, in fF: each group of devices is removed in turn from the
schematics, which carry no wiring (``python3 sizing/bitline_breakdown.py``, 2026-12-21, the final
schematics), and the extracted totals are those of the CI run of 2026-12-21. The shares are
differences by removal, so they do not add up exactly, and at ss_cold the isolation gate's
channel takes part of what the firing pair gives up.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Part
     - ss_cold
     - fs_cold
     - ff_hot
   * - line's devices with iso closed
     - 10.48
     - 10.58
     - 8.85
   * - firing pair, code 0
     - 1.52
     - 4.50
     - 6.27
   * - restoring pair
     - 0.94
     - 1.30
     - 1.32
   * - trim bank at code 0
     - 1.73
     - 2.50
     - 2.23
   * - half units
     - 0.98
     - 1.43
     - 1.34
   * - output buffer
     - 1.08
     - 1.67
     - 1.94
   * - isolation gate channel and the rest
     - 3.14
     - 1.56
     - 1.13
   * - **latch node's devices, code 0**
     - **9.38**
     - **12.97**
     - **14.22**
   * - full bank on sa, added
     - 3.57
     - 4.78
     - 5.17
   * - **devices, full bank**
     - **23.43**
     - **28.33**
     - **28.25**
   * - wiring, well junction and the tail's share through them
     - 15.58
     - 18.57
     - 23.24
   * - **bitline plus latch, full bank, extracted**
     - **39.01**
     - **46.90**
     - **51.49**

With the tail held during precharge, the firing pair's share is 1.5 fF at ss_cold, 4.5 fF at
fs_cold and 6.3 fF at ff_hot on the schematics, against 2.8, 3.7 and 5.5 fF with the floating tail
of the fourth attempt. On the extraction the tail also carries its wiring (9.7 fF) and the well
junction, and the junction alone added 3.8 fF at ff_hot to the fourth attempt's figure.

Budget at 38 fF
---------------

The target is 38 fF, which leaves 2 fF of the 40 fF for the wordlines that will cross the line
in the drawn array. The line side is the drawn line with its 32 cells (line_cap: 13.95, 14.10
and 12.63 fF at ss_cold, fs_cold and ff_hot, ``signoff run signoff/bitcell_column.toml`` in the
CI run of 2026-12-21) and the write driver, the precharge and equalize switches and the isolation
gate's line side (2.08, 2.01 and 1.75 fF from the breakdown). The node's devices other than the
firing pair take 12.65, 13.83 and 13.46 fF with the full bank. What is left of 38 fF for the
node's wiring and the firing pair's share, through its tail and well, is then:

==========  ==============  ==================  ======================  ==========
Corner      Line side (fF)  Node devices (fF)   Left of 38 fF (fF)      Now (fF)
==========  ==============  ==================  ======================  ==========
ss_cold     16.03           12.65               9.32                    10.33
fs_cold     16.11           13.83               8.06                    16.96
ff_hot      14.38           13.46               10.16                   23.65
==========  ==============  ==================  ======================  ==========

The node's wiring alone is 11.5 fF a side in the drawing, so it must come to about 6 fF, and the
firing pair must then take little more than 2 fF at fs_cold and 4 fF at ff_hot, against the
16.96 and 23.65 fF that wiring and pair take together now.

What remains
------------

The line is drawn as short as the plates allow. What remains is in the sense core's
schematic, not its drawing:

- The node's wiring. The firing pair's row and its track regions hold about 5.9 fF of each
  node's 11.5 fF. A node of about 6 fF needs fewer or narrower pair fingers, which raises the
  pair's mismatch, or a pair with fewer terminals on the node.
- The firing pair's share. Its tail floats through the charge sharing and follows the stepped
  node through the pair, so the line also charges the tail's wiring and the well junction, the
  more at ff_hot where the pair leaks most. A hold of the tail at vpre makes it worse (the note
  on the tail hold). The tail's capacitance must shrink (a smaller well), or the pair's sources
  must be cut from the tail until saeb fires, which costs headroom at 1.62 V.

The row stays pending with its best figure, 51.5 fF at ff_hot, and is met at ss_cold (39.0 fF).

The first and second attempts' figures are from the schematic, from their ``signoff run`` and
from ``signoff sim`` of the capacitance and trim_range benches. The third attempt's figures on
the mended bench and the fourth attempt's are from ``signoff sim signoff/meabit.toml capacitance``
at each corner on 2026-12-21. The fifth attempt's totals are from the CI run of 2026-12-21. The
step figures come from development decks of the trim fixture, which were not kept.

At code 0
---------

The project's row bitline_cap_code0 holds the line and latch at code 0 to 40 fF, as the
small-signal capacitance of one line at VDD/3 at 10 MHz, with the other line held there, the
wordlines, pre, acc and the write enable low, and the firing pair's well junction added
(``capacitance_ac``). On the core with both tail holds it read 41.45 fF at tt, 42.56 fF at
ss_cold, 44.50 fF at ff_hot, 39.87 fF at sf_hot and 44.14 fF at fs_cold, and 40.80 fF at tt
without the junction (``signoff sim signoff/meabit.toml capacitance_ac``, 2026-12-22, sense core
and bitcell column extracted, the other blocks schematic).

Two additions raised it above 40 fF at tt. The drains of xpre_sa and xpre_sab sit on the latch
nodes, which count while the isolation gates are open, and added 0.35 to 0.5 fF at every corner.
The drawing of xhold_n added some 0.45 fF of wiring on sa (0.29 fF to tail_n, 0.13 fF to vss
and 0.07 fF to done, from the summed capacitors of the two extractions). The precharge switches
are of the kit's smallest width, they share one diffusion with the isolation gates on each node,
and they stay, because they mend the misreads at ss_cold (the note on the latch node precharge).

The attempt redraws the precharge row's tracks. Rerouting tail_n alone would win back about
0.05 fF, because most of what xhold_n's drawing added came from the wider precharge strip, which
had pushed an extra vss shield between the latch nodes' tracks and done's track below them. The
footer now stands 0.25 um further out, so that done's track can run above the latch nodes, a
tail_n track above sa and one below sab replace the second vss shield, and trimhalfn's track
moves below vss, where it no longer loads sa alone. Each node carries some 0.34 fF less
(11.80 fF of wiring on sa against 12.15 fF, and 11.81 fF on sab against 12.14 fF), and the core
is 30.95 um tall against 31.35 um. The row reads 41.06 fF at tt against 41.46 fF (``signoff sim
signoff/meabit.toml capacitance_ac --corner tt``, 2026-12-22, extracted), and core_offset at tt
fell from 0.52 to 0.12 mV. Seven other track orders passed DRC and LVS. Each left the nodes
heavier or less alike, and the six that were simulated gave offsets of 0.26 to 1.31 mV at tt.

In the CI run with the redrawn row (2026-12-22) the row read 41.06 fF at tt, 42.17 fF at
ss_cold, 44.10 fF at ff_hot, 39.48 fF at sf_hot and 43.76 fF at fs_cold. With the lvt isolation
gates that followed, whose strip has a narrower sa column (the note on the isolation gate
overdrive), it read 40.70, 41.79, 43.87, 39.15 and 43.40 fF (CI run of 2026-12-22), and again
40.70 fF at tt, 40.68 fF on bl and 40.70 fF on blb, on that drawing before the second attempt
(``signoff sim signoff/meabit.toml capacitance_ac --corner tt``, 2026-12-23, extracted).

The second attempt
~~~~~~~~~~~~~~~~~~

Where 0.70 fF could come from was measured by removal in a copy of that run's deck at tt, on
the extracted core: the output buffer's nmos gate takes 1.24 fF of the figure and its pmos gate
0.44 fF, the devices of xpre_sa and xpre_sab 0.20 fF, the extracted coupling of the nodes to
each other 2.50 fF, to vss 4.95 fF, to tail_p 1.14 fF and to tail_n 0.83 fF (ngspice on the
copy, not kept). The tracks were drawn 0.26 um wide at a pitch of 0.4 um, 0.14 um apart, so each
node track coupled to its neighbours along its whole run.

Every track but the tap rows' is now drawn at the minimum width of 0.14 um between its
contacts, each contact on a patch of the full 0.26 um, so neighbouring tracks stand 0.26 um
apart. The latch nodes' met2 spines are likewise 0.14 um wide between their vias. The schematic,
the floorplan, the track order, the core's size (16.17 by 30.95 um) and the order of the
extracted devices, which the mismatch draws follow, are unchanged. The wiring on sa fell from
11.83 to 10.79 fF, on sab from 11.87 to 10.81 fF, and on tail_p from 10.01 to 9.44 fF (summed
capacitors of the two extractions).

Steps tried at tt, each extracted and run with ``signoff sim signoff/meabit.toml capacitance_ac
--corner tt`` on 2026-12-23, in turn:

==================================================================  ==========
Drawing                                                             Row (fF)
==================================================================  ==========
before the attempt                                                  40.70
an empty level between sa's and sab's tracks in two rows (a)        40.47
(a), and the node tracks 0.14 um between contacts                   40.17
(a), and the node tracks and spines 0.14 um                         39.98
(a), and every track but the tap rows' and the node spines 0.14 um  39.58
every track but the tap rows' and the node spines 0.14 um (kept)    39.68
==================================================================  ==========

The empty levels (a), in the restoring pair's lower row and the firing pair's row, gave 0.10 fF
once the tracks were narrow and cost 0.8 um of height, so they were left out. A thick-oxide nmos
(nfet_g5v0d10v5, 0.42/0.5 um) in the output buffer would carry 0.57 fF of gate at VDD/3 against
1.17 fF, but it raises the buffer's trip by 25 to 145 mV across the corners (DC sweeps of the
inverter alone, scratch decks not kept), which moves done; it was not tried in the circuit.

With the narrow tracks the row reads 39.68 fF at tt, 40.77 fF at ss_cold, 42.87 fF at ff_hot,
38.13 fF at sf_hot and 42.41 fF at fs_cold (CI run of 2026-12-23 recorded in the README,
extracted). The case at tt is met, and the three other corners stay open, 0.8 to 2.9 fF over. At
code 0 the node's trim devices cannot be lighter, since unit 1 and the half unit each keep one
gate selected outside trim mode, and the rest lies in the firing pair's share, the output
buffer's gates and the node's wiring, as above.

What the two repairs mended holds on the narrow tracks in single-bench runs of 2026-12-23
(``signoff sim signoff/meabit.toml BENCH --corner CORNER``, extracted core and column, the other
blocks schematic): latch_start 0.024 mV and function_history 0 bits on the 20 samples at
ss_cold, read_residual 1.90 mV at tt and 5.03 mV at ff_hot, trim_history 0 errors at tt and
ff_hot, and read_trim_range 50.19 mV at ss_cold with the junction. The lighter node also gives
decision_separation 16.63 mV at ff_hot, trim_edge 5.67 mV at ss_cold and 5.28 mV at fs_cold,
core_offset 0.45 and 0.65 mV at ss_cold and ff_hot, and bitline_cap 51.29 fF at ff_hot. The
other corners and rows are in the CI run recorded in the README.
