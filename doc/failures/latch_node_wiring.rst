Latch node wiring far above its estimate
========================================

The schematic carried 1.5 fF of met1 on each latch node. The drawn core extracts about 11.7 fF
of wiring on each of sa and sab. Each node reaches one isolation gate, both pairs' drains and
cross-coupled gates, six trim units, the node capacitor and the buffer's two gates, so its net
spans five device rows and two tap rows. The cross-coupling means that every interdigitated
pair row carries a gate track and a drain track of each node across its whole width. The
metal to substrate and to the neighbouring tracks makes up most of the figure, and the gate
poly and the local interconnect to the columns make up the rest.

The first cut had the common-centroid pairs (four fingers each), the output buffers and headers
at the bottom, and the latch node spines outside every row. It extracted 15.7 fF on sa and
18.1 fF on sab. The present layout:

- interdigitates each pair with two fingers a device and a cut between them, which shortens
  the rows whose tracks cross;
- places the spines over the outermost contact of the pairs, puts the isolation gates in the
  precharge row and the buffer's NMOS beside the second trim row;
- joins each trim strip's columns by local interconnect along the strip instead of a track.

Those took each node to 11.3 fF. The shield tracks that then balanced the coupling of the two
nodes (see the note on the layout's systematic offset) added 0.9 fF. The firing pair's gate
pads were then moved below its diffusion, so that its gates share the column tracks, which took
0.55 fF back. Moving the buffer output, driver output and supply spines 0.6 um further from
the node spines then took the coupling of each node to its buffer output from 1.03 fF to 0.66 fF:
11.81 fF on sa and 11.83 fF on sab, in a cell of 11.6 x 36.3 um. Track pitches of 0.5 and 0.6 um changed the
figure by less than 0.3 fF, since the longer rows took back what the wider spacing saved. One
long trim row in place of two gave 0.2 fF more.

With the drawn core in place of the schematic core, the capacitance bench's bitline plus latch
capacitance is 60.4 fF at tt with the trim code at zero, 66.2 fF at tt with the full bank on
sa, and 68.9 fF at ss_cold with the full bank. The same benches on the schematic without the
estimated loads give 47.5 fF, 53.3 fF and 56.0 fF, so the drawn core adds about 13 fF to the
line. The row was already open at 58.2 fF at ss_cold. The larger node also shrinks the trim
step: the trim range bench gives 42.2 mV at tt on the drawn core against 67.3 mV on the
schematic without the estimated loads, and at ss_cold several of its accesses near the decision
threshold did not resolve on the drawn core, so that corner gives no figure.

The sum of the extracted capacitors of other nets on the present drawing is 10.39 fF on tail_p,
2.93 fF on tail_n, 0.79 fF on bl, 0.83 fF on blb, 2.14 fF on done and 0.77 fF on saeb. The node
plates account for about 0.8 fF of each latch node's figure. The goal is 4 fF on each of sa, sab
and tail_p, which the present floorplan cannot reach.

The largest terms on sa are vss (4.3 fF, mostly metal over the substrate), tail_p (2.4 fF) and
sab (2.3 fF). Magic treats the nwell as a conductor, so any node metal or poly over the tail_p
well is extracted as coupling to tail_p. Three changes to the present floorplan were tried:

- The vss tap row between the trim banks and the firing pair was removed and the node plates
  moved to the top tap. Each node lost only 0.25 fF, and Magic's full rules then reported LU.2
  (an n diffusion over 15 um from a p tap) on the lower trim row and the buffers.
- The shield tracks were removed. Each node lost about 0.5 fF, but the offset at code 0 of the
  core_range bench at tt went from -1.03 mV to -6.11 mV.
- The buffer output spines were moved away from the node spines, which is kept.

A layout that meets 4 fF must shorten the horizontal tracks of the nodes, not only the spines.
Every row that holds a cross-coupled pair gives each node a gate track and a drain track as
wide as the row, and each track of about 4.5 um costs some 0.4 fF to the substrate alone.

Single-finger pairs, which give up interdigitation, bring each node to 9.6 fF, and the
four-finger common-centroid pairs take it to 15.6 to 15.7 fF. The remaining fixes lie in the schematic: fewer
terminals on the node, or a smaller trim bank and pair.

Figures: wiring from the capacitors of ``signoff extract`` of a draft configuration of the
drawn core (Magic, capacitance only), summed per net; the cell size from ``layout/sense_core.py``;
the bitline and trim range figures from ``signoff sim`` of the capacitance and trim_range
benches at tt and ss_cold on a scratch configuration that gives sense_core its layout, and with
``--schematic`` for the schematic figures. The finger and track-pitch figures come from the
same extraction with the device table or the pitch changed. The present drawing's figures and
the three trials come from ``signoff extract signoff/sense_core.toml sense_core``, summed per net,
and the offsets from ``signoff sim signoff/sense_core.toml core_range --corner tt``.
