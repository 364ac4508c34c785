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
0.55 fF back: 11.71 fF on sa and 11.71 fF on sab, in a cell of 11.6 x 34.1 um. Track pitches of 0.5 and 0.6 um changed the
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

Single-finger pairs, which give up interdigitation, bring each node to 9.6 fF, and the
four-finger common-centroid pairs take it to 15.6 to 15.7 fF. The remaining fixes lie in the schematic: fewer
terminals on the node, or a smaller trim bank and pair.

Figures: wiring from the capacitors of ``signoff extract`` of a draft configuration of the
drawn core (Magic, capacitance only), summed per net; the cell size from ``layout/sense_core.py``;
the bitline and trim range figures from ``signoff sim`` of the capacitance and trim_range
benches at tt and ss_cold on a scratch configuration that gives sense_core its layout, and with
``--schematic`` for the schematic figures. The finger and track-pitch figures come from the
same extraction with the device table or the pitch changed.
