Latch node wiring far above its estimate
========================================

The schematic carries 1.5 fF of met1 on each latch node, and the whole node is about 20 fF. Each
node reaches one isolation gate, both pairs' drains and cross-coupled gates, six trim units, the
node capacitor and the buffer's two gates, so its net spans five device rows and a tap row. The
drawn core is one stack of rows, 11.6 um wide, with a met2 spine on each node that joins the
met1 tracks of those rows. The goal for the drawing is at most 4 fF of wiring on each of sa, sab
and tail_p. It is not met.

Present figures
---------------

The wiring of a net is the sum of the extracted capacitors that touch it.

======  ===========  =============
Net     Wiring (fF)  Goal (fF)
======  ===========  =============
sa      11.63        4
sab     11.62        4
tail_p  8.91         4
tail_n  2.92
bl      0.79
blb     0.83
done    2.13
saeb    0.77
======  ===========  =============

The cell is 11.70 x 35.52 um (415.6 um2). The firing pair's nwell (tail_p) is 5.58 x 2.36 um,
13.17 um2 with a perimeter of 15.88 um. It holds the pair's diffusion and one n tap at each end
of the row, 0.075 um beyond the end dummies, which is the poly to tap minimum, and the well
encloses both by the 0.18 um minimum. The earlier drawing tapped the well with a row above the
pair's gate tracks, which gave a well of 4.85 x 5.35 um (25.95 um2, perimeter 20.4 um).

Figures: wiring from ``signoff extract signoff/sense_core.toml sense_core`` (Magic, capacitance
only), summed per net; cell size printed by ``python3 layout/sense_core.py``; well size measured
on that script's GDS with KLayout's region functions. All are from the extracted or drawn layout.

Where the capacitance is
------------------------

Magic's sky130A technology file uses a fringe halo of 8 um, so every edge of node metal couples
to whatever lies below it within that distance: the substrate, the tail_p well or the shapes of
another net. The figure therefore follows the length of node metal more than its spacing. Track
pitches of 0.5 and 0.6 um changed it by less than 0.3 fF, and a pitch of 0.8 um raised sa from
11.6 fF to 12.6 fF in a trial floorplan, because the longer rows took back what the wider
spacing saved.

The firing pair's row alone, extracted by Magic from a scratch GDS that holds only that row with
its end taps, gives each node 2.09 fF to the tail_p well, 0.66 fF to the substrate and 1.09 fF to
the other node, so about 3.8 fF of each node's figure is in that row. Most of the coupling to the
well is the fringe of the node tracks above and below the pair. It fell only to 1.79 fF when the
fingers were halved in width. The same row extracted with the tap row above it gives 3.98 fF
from the well to the substrate, and 2.88 fF with the end taps, so Magic does extract a
capacitance from this well to the substrate. What junction model it stands for was not checked.

Every row that holds a cross-coupled pair gives each node a gate track and a drain track as
wide as the row, because the interdigitated fingers put a drain and a gate of each node at both
ends. Drawing the restoring pair with one finger a device took each node from 11.6 fF to
10.0 fF in a trial floorplan, but gives up the interdigitation that the core needs.

Even with the spine cut to the height of the latch rows (about 7.5 um), the two cross-coupled
rows leave each node some 15 um of met1 track, 11 um of local interconnect and 7.5 um of met2.
At about 0.1 fF per um, with the gate poly, the coupling to the other node and the 0.8 fF that
the 1.6 um plate's connection adds, that comes to roughly 6.5 fF. This is an estimate from the
area, perimeter and sidewall coefficients of Magic's technology file, not a measurement. A node
of 4 fF therefore needs a change in the schematic as well as in the layout, such as fewer
fingers on the node, shorter firing pair fingers or fewer terminals on the node.

History of the drawing
----------------------

The first cut had the common-centroid pairs (four fingers each), the output buffers and headers
at the bottom, and the latch node spines outside every row. It extracted 15.7 fF on sa and
18.1 fF on sab. Interdigitating each pair with two fingers a device and a cut between them,
placing the spines over the outermost contact of the pairs, and joining each trim strip's
columns by local interconnect took each node to 11.3 fF. The shield tracks that then balanced
the coupling of the two nodes (see Systematic offset from unbalanced coupling in the layout)
added 0.9 fF. Moving the pads of the earlier, longer firing pair below its diffusion, so that
its gates shared the column tracks, took 0.55 fF back. The present 0.35 um gates leave no room
for local interconnect beside the pads, so they are drawn with their tracks above again. One
long trim row in place of two gave 0.2 fF more. Single-finger pairs bring each node to 9.6 fF,
and the four-finger common-centroid pairs take it to 15.6 to 15.7 fF.

The following changes were then made or tried on the stack. The figures before and after are
sa's wiring and the offset at code 0 of the core_range bench at tt.

======================================================  ==============  ==============  ====
Change                                                  sa (fF)         Offset (mV)     Kept
======================================================  ==============  ==============  ====
Buffer and supply spines 0.6 um further from the nodes  12.11 to 11.81  -1.03 to -1.03  yes
Firing pair's well tapped at the ends of its row        11.81 to 11.85  -1.03 to -0.26  yes
Buffer and supply spines another 1.0 um out             11.85 to 11.63  -0.26 to -0.26  yes
Shield tracks of the restoring pair removed             11.85 to 11.68  -0.26 to -2.59  no
Every shield track removed                              11.85 to 11.24  -0.26 to +0.12  no
Vss tap row between trim banks and pair removed         11.85 to 11.55  not run         no
Trial floorplan (below)                                 11.57           not run         no
======================================================  ==============  ==============  ====

The first change lowered the coupling of each node to its buffer output from 1.03 fF to
0.68 fF and the third to 0.41 fF, and the second took tail_p from 10.39 fF to 8.95 fF. The
shield and tap row trials were made on the drawing after the second change. With every shield
removed the offset at tt came out small only because unequal couplings cancelled there: sa
carried 0.47 fF to done against 0.11 fF on sab, 0.21 fF more to tail_n and 0.18 fF less to
tail_p, so the two halves were no longer loaded alike and the change was dropped. On a draft that also lacked the
vss tap row, the same removal gave -6.11 mV. With the vss tap row removed, Magic's full rules
reported LU.2 (an n diffusion more than 15 um from a p tap) on the lower trim row and the
buffers.

The trial floorplan put the headers on top, then the firing pair, the restoring pair sharing
one track region with the pair's drain tracks, one trim strip beside the restoring pair, and
the precharge row with the isolation gates, the other trim strip and the buffer's NMOS. The
buffer's PMOS sat in wells of their own beside the firing pair, and the single-node devices
reached the spine by short met1 straps. Its shorter spine was taken back by the extra track
levels and the wider rows.

Figures: wiring from ``signoff extract`` as above, on the committed script or on a scratch copy
with the change; the trial floorplan's and the pitch trial's figures from the same extraction
of scratch scripts; the firing pair row figures from Magic's ``extract all`` and ``ext2spice``
run directly with the kit's sky130A.magicrc on a scratch GDS; offsets from ``signoff sim
signoff/sense_core.toml core_range --corner tt``. Other corners were not run.

Effect on the column
--------------------

On the drawing before these changes (12.1 fF on each node), the capacitance bench's bitline
plus latch capacitance was 60.4 fF at tt with the trim code at zero, 66.2 fF at tt with the full
bank on sa, and 68.9 fF at ss_cold with the full bank, against 47.5 fF, 53.3 fF and 56.0 fF on
the schematic without the estimated loads. The trim range bench gave 42.2 mV at tt on that
drawing against 67.3 mV on the schematic, and at ss_cold several of its accesses near the
decision threshold did not resolve. These came from ``signoff sim`` of the capacitance and
trim_range benches on a scratch configuration that gives sense_core its layout, and with
``--schematic``. They were not run again on the present drawing, whose nodes differ from that
one by less than 0.3 fF. The core_range bench at tt gives a trim range of 46.85 mV on the
present drawing (``signoff sim signoff/sense_core.toml core_range --corner tt``).

Fix
---

The latch node's capacitance sets the trim step, and the node plates were there only to add it.
The drawn wiring of 11.6 fF is more than the 1.6 um plate and the 1.5 fF estimate together
(7.6 fF at tt), so the plates were removed from the schematic and the layout, and the drawn
wiring now sets the step. On the extracted core without plates the trim range is 66.6 mV at tt
and 59.5 mV at ss_cold, and core_trim_range 67.0 mV and 59.9 mV. The worst trimmed residual over
20 samples is 2.54 mV at tt and 5.19 mV at ff_hot. The bitline plus latch capacitance with the
full bank is 47.4 fF at tt and 51.1 fF at fs_cold, still over 40 fF (see the note on the bitline
capacitance).

These figures are from the extracted core, with the other blocks schematic, from ``signoff sim
signoff/meabit.toml`` (trim_range, trim, capacitance) and ``signoff sim
signoff/sense_core.toml core_range`` at each corner named, on 2026-12-20.
