Common-centroid pairs with unequal node wiring
==============================================

The firing and restoring pairs were drawn with two fingers a device, the right half of each row
a translated copy of the left, so the devices' centroids stood 0.64 um apart and each device had
its drains on one side. A gradient across the core would then give an offset that the extraction
cannot show.

The first repair turned the right half about the centre, A B | B A, which shares the centroid and
faces each device's fingers both ways. It also puts both drains of one device at the ends of the
row and both of the other in its middle, so the latch nodes' tracks differ in length. The
extraction gave sa 10.99 fF of wiring against 10.49 fF on sab, and the core's systematic offset
rose to 1.62 mV at tt against the 1.5 mV of core_offset.

The firing pair now has four fingers a device in one row, A B B A | B A A B, which is its own
mirror image with sa and sab exchanged, so the nodes' wiring matches as well as the centroids.
The restoring pair, whose 0.84 um could not take four fingers of the kit's smallest width, is a
cross-coupled quad over two rows, A B above and B A below. With a shield track of tail_n in the
lower row, as in the upper one, the short tail_n track on the axis beside one node and the
full-length shield beside the other gave the first 0.26 fF more to tail_n, and the offset was
2.0 mV at ff_hot. The lower row has no shield. The nodes now carry 13.77 and 13.73 fF, and the
offset is 0.08 mV at every corner, the resolution of the bench.

The redrawn pairs cost 2.8 fF more wiring on each node than the first drawing (11.0 fF), because
the four-finger row is 2.5 um wider and the quad adds a row. A quad for the firing pair too gave
12.6 fF but a well of 27.6 um2 against 11.1 um2, whose junction would load tail_p, and was not
kept.

Figures are from ``signoff extract signoff/sense_core.toml sense_core`` (the capacitors on each
node, summed) and ``signoff sim signoff/sense_core.toml core_range --corner CORNER`` on the
extracted core, 2026-12-21.
