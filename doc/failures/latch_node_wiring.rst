Latch node wiring far above its estimate
========================================

The schematic carried 1.5 fF of met1 on each latch node. The drawn core extracts about 11.3 fF
of wiring on each of sa and sab. Each node reaches one isolation gate, both pairs' drains and
cross-coupled gates, six trim units, the node capacitor and the buffer's two gates, so its net
spans five device rows and two tap rows. The cross-coupling means that every interdigitated
pair row carries a gate track and a drain track of each node across its whole width. The
metal to substrate and to the neighbouring tracks makes up most of the figure, and the gate
poly and the local interconnect to the columns make up the rest.

The first cut had the common-centroid pairs (four fingers each), the output buffers and headers
at the bottom, and the latch node spines outside every row. It extracted 15.7 fF on sa and
18.1 fF on sab. The 2.4 fF between them came from tracks given their levels in whatever order
they were found, and from nets that were drawn on one side only. The present layout:

- interdigitates each pair with two fingers a device and a cut between them, which shortens
  the rows whose tracks cross;
- places the spines over the outermost contact of the pairs, puts the isolation gates in the
  precharge row and the buffer's NMOS beside the second trim row;
- joins each trim strip's columns by local interconnect along the strip instead of a track;
- sets the level order of the tracks in the restoring pair's row so that the two nodes agree.

Those took each node to 11.3 fF, with sa and sab within 0.02 fF of each other, and the cell
from 16.5 x 44.0 um to 11.6 x 33.8 um. Track pitches of 0.5 and 0.6 um changed the figure by
less than 0.3 fF, since the longer rows took back what the wider spacing saved. One long trim
row in place of two gave 0.2 fF more.

With the drawn core in place of the schematic core, the capacitance bench's bitline plus latch
capacitance is 59.9 fF at tt with the trim code at zero, 65.7 fF at tt with the full bank on
sa, and 68.4 fF at ss_cold with the full bank. The same benches on the schematic without the
estimated loads give 47.5 fF, 53.3 fF and 56.0 fF, so the drawn core adds about 12 fF to the
line. The row was already open at 58.2 fF at ss_cold. Single-finger pairs, which give up
interdigitation, bring each node to 8.9 to 9.1 fF. The remaining fixes lie in the schematic: fewer
terminals on the node, or a smaller trim bank and pair.

Figures: wiring from the capacitors of ``signoff extract`` of the draft configuration of the
drawn core (Magic, capacitance only), summed per net; the cell size from ``layout/sense_core.py``;
the bitline figures from ``signoff sim`` of the capacitance bench at tt and ss_cold on a scratch
configuration that gives sense_core its layout, and with ``--schematic`` for the schematic
figures. The single-finger and track-pitch figures come from the same extraction with the
device table or the pitch changed. Nothing else was simulated on the drawn core.
