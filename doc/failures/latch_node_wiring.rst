Latch node wiring far above its estimate
========================================

The schematic carries 1.5 fF of met1 on each latch node, and the whole node is about 20 fF. Each
node reaches one isolation gate, both pairs' drains and cross-coupled gates, six trim units and
the buffer's two gates. The drawn core is one stack of rows with a met2 spine on each node that
joins the met1 tracks of the latch rows. The goal for the drawing is at most 4 fF of wiring on
each of sa, sab and tail_p. It is not met, and the compact floorplan below shows that the
firing pair's row alone holds more than that.

Present figures
---------------

The wiring of a net is the sum of the extracted capacitors that touch it.

======  ===========  =============
Net     Wiring (fF)  Goal (fF)
======  ===========  =============
sa      11.46        4
sab     11.45        4
tail_p  9.70         4
tail_n  3.08
bl      0.90
blb     1.07
done    3.77
saeb    0.79
======  ===========  =============

The cell is 15.30 x 29.64 um (453.6 um2). The firing pair's nwell (tail_p) is 8.14 x 1.36 um,
11.07 um2 with a perimeter of 19.00 um. It holds the pair's diffusion and one n tap at each end
of the row, 0.075 um beyond the end dummies, which is the poly to tap minimum, and the well
encloses both by the 0.18 um minimum. An earlier drawing tapped the well with a row above the
pair's gate tracks, which gave a well of 4.85 x 5.35 um (25.95 um2, perimeter 20.4 um).

Figures: wiring from ``signoff extract signoff/sense_core.toml sense_core`` (Magic, capacitance
only), summed per net; cell and well size printed by ``python3 layout/sense_core.py``. All are
from the extracted or drawn layout of 2026-12-21.

Compact floorplan
-----------------

The stack before it ran, from the top, a vss tap, the precharge row with the isolation gates,
the restoring quad's two rows, two trim rows with the buffer's NMOS, a vss tap, the firing pair,
the header row with the buffer's PMOS, the header source and a vdd tap. Each device row had a
track region of its own above and below it, and the node spines ran 25.5 um from the isolation
gates' track to the buffer's gate track.

In the compact floorplan every latch row shares its track regions with its neighbours. The
column tracks of one row and the gate tracks of the row below it are assigned together, so one
sa track and one sab track serve both rows. The trim strips and the buffer's NMOS sit beside the
restoring quad. The first trim strip sits beside the quad's upper row with the footer beyond
it, and the buffer's NMOS, the second trim strip and the output NMOS sit beside the lower row.
Both half units of a bank are in the first strip, so their gate nets need no spine between the
rows. A bank split into more strips puts them beside the two rows in turn, each further out, so
that the node's span does not grow. Three such splits (three strips, four strips and one strip
of all six units) were built and passed both DRC decks and LVS with ``signoff run
signoff/sense_core.toml --only drc,lvs``, 2026-12-21. Their rows were not run. The vss tap between the trim banks and the firing pair is gone, and the top vss tap keeps
every NMOS within Magic's 15 um of a p tap. The precharge and equalize switches and the tail hold
stay in the top row, whose column tracks are shared with the restoring quad's gates, and the
headers and header source stay below the pair. The spines now run 12.4 um, from the isolation
gates' track to the buffer's gate track below the firing pair.

The firing pair's dummy gates stand on field oxide beside its diffusion and form no device.
They were tied to tail_p, which put a tail_p track and a shield of tail_p on either side of the
node tracks above the pair. Tied to vss, they share the vss track that the restoring quad's
lower row already has there, and the nodes' tracks above the pair lie between vss tracks. That
took each node's coupling to tail_p from 2.81 fF to 1.70 fF and tail_p from 12.50 fF to
9.74 fF, with each node's total down by 0.12 fF.

A column of one row and a gate pad of the row below it may stand closer than the li spacing.
The track of the column's net is then placed above the pad's, so that neither li runs past the
other. A column and a pad of the same net share one track and one mcon. Where the two rows'
contacts would need each other's track above their own, the lower row keeps a gate track region
of its own. The buffer's PMOS is placed with its gate under the firing pair's outermost sa
drain, because every other column of the pair there belongs to another net.

The table gives each node's wiring and its largest shares, for the drawing before the tail hold
was added, with the hold, and in the compact floorplan.

========================  ======  ======  ======  ==========
Drawing                   Net     Total   To vss  To tail_p
========================  ======  ======  ======  ==========
before the hold           sa      13.77   5.84    2.89
before the hold           sab     13.73   5.78    2.90
before the hold           tail_p  9.96    2.65
with the hold             sa      13.90   5.82    3.09
with the hold             sab     13.86   5.76    3.09
with the hold             tail_p  13.41   4.47
compact floorplan         sa      11.33   5.33    1.70
compact floorplan         sab     11.33   5.31    1.72
compact floorplan         tail_p  9.74    3.69
gate-pair bank            sa      11.46   5.34    1.70
gate-pair bank            sab     11.45   5.33    1.72
gate-pair bank            tail_p  9.70    3.65
========================  ======  ======  ======  ==========

All figures are in fF. The coupling of sa to sab is 2.69 fF before the hold, 2.69 fF with it and
2.54 fF in the compact floorplan, and tail_p's coupling to each node is the figure in the last
column. The cell was 14.07 x 38.45 um (541.1 um2) before the hold, 14.07 x 38.85 um (546.7 um2)
with it, and 15.09 x 29.43 um (444.0 um2) in the compact floorplan. With the bank of gate pairs,
their four inverters beside the precharge row and the minimum isolation gates it is 15.30 x
29.64 um (453.6 um2), and sa couples 2.55 fF to sab. The tail_p well is 11.07 um2 with a
perimeter of 19.00 um in all four. The last rows and the present figures are from ``signoff
extract signoff/sense_core.toml sense_core`` on the drawing at the end of the fifth attempt on
the bitline, 2026-12-21.

The hold is drawn as two mirrored fingers of 0.42 um at the ends of the precharge strip, each
sharing its vpre diffusion with a precharge switch. tail_p reaches them on a met3 line along the
axis, over tail_n's met2 spine, from the firing pair's top tail_p track. The hold and that line
added 3.4 fF to tail_p and 0.13 fF to each node.

The compact floorplan halved the spine but took only 2.57 fF off each node, because a node's
wiring is mostly the edges of its metal and li, at about 0.04 fF per um of edge for every layer
in Magic's technology file, and the spine is a small part of those edges. Extracting horizontal
slices of the compact floorplan, each with every piece of the node labelled, puts the wiring of
sa as follows.

=====================================================  ==========
Slice                                                  sa (fF)
=====================================================  ==========
precharge row and the restoring quad's gate tracks     1.65
restoring quad's upper row                             1.05
tracks between the quad's rows                         1.30
restoring quad's lower row                             1.14
tracks between the quad and the firing pair            2.38
firing pair's pads and diffusion                       1.65
tracks below the firing pair                           1.86
header rows                                            0.22
=====================================================  ==========

The firing pair and its two track regions carry about 5.9 fF of each node. Its four fingers a
device in one row put four gate pads and three drain columns of each node across 5 um, so each
node has a gate track and a drain track of that length, and li from seven contacts. This part
alone is above the 4 fF goal. The rest of the node comes to about 5.4 fF, so 6.5 fF a node would
leave the firing pair about 1 fF, which its present size and finger count cannot reach. It needs
fewer or narrower fingers or fewer contacts on the node, which are changes to the schematic.

The first compact drawing gave sa 0.05 fF more wiring than sab and a systematic offset of
0.72 mV at tt and 0.92 mV at ff_hot (see Systematic offset from unbalanced coupling in the
layout). Placing sab's track above sa's in the region between the quad's rows balanced it.

Figures: wiring from ``signoff extract signoff/sense_core.toml sense_core`` on each committed
drawing, summed per net, 2026-12-21 (the drawing before the hold against the schematic before
it); slices from Magic's ``extract all`` and ``ext2spice`` run directly with the kit's
sky130A.magicrc on scratch GDS slices of the compact floorplan, whose node pieces were labelled
after a KLayout connectivity pass (the slices sum to 11.25 fF against 11.33 fF for the whole,
the rest being fringe across the cuts); offsets from ``signoff sim signoff/sense_core.toml
core_range`` at the corners named. All are from the extracted layout.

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

An estimate made before the compact floorplan expected about 6.5 fF a node once the spine was
cut to the height of the latch rows. The compact floorplan measured 11.33 fF with a spine of
12.4 um, because the firing pair's row and its track regions hold about 5.9 fF on their own (see
Compact floorplan). A node of 4 fF therefore needs a change in the schematic as well as in the
layout, such as fewer fingers on the node, shorter firing pair fingers or fewer terminals on
the node.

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
``--schematic``. They were not run again on the later drawings, and the column's rows of
``signoff/meabit.toml`` were not run on the compact floorplan.

The core's own rows on the drawing with the tail hold and on the compact floorplan are below.
The lighter node makes the trim steps larger, so the range rises. Before the firing pair's
dummies were moved to vss, the compact floorplan gave 66.46 mV at tt and 77.30 mV at ff_hot,
so the lighter tail_p takes some of that rise back.

==========  =====================  =====================  =====================
Corner      core_offset (mV)       core_trim_range (mV)   core_trim_range_well
            hold / compact         hold / compact         (mV) hold / compact
==========  =====================  =====================  =====================
tt          0.078 / 0.118          59.81 / 61.68          56.99 / 58.25
ss_cold     0.078 / 0.118          54.14 / 55.23          52.72 / 53.29
ff_hot      0.078 / 0.078          70.35 / 74.19          67.14 / 70.65
sf_hot      0.078 / 0.118          57.07 / 59.03          54.92 / 56.60
fs_cold     0.263 / 0.118          64.03 / 66.85          59.73 / 61.88
==========  =====================  =====================  =====================

These are from ``signoff run signoff/sense_core.toml`` on each drawing, on the extracted core,
2026-12-21.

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
