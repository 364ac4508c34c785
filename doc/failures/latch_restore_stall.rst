Latch stalled by an early restore
=================================

Reopening the isolation gates as soon as done rose connected the 30 fF lines to a latch that
had only just begun to separate. With a small input at ss_cold the lines held both nodes near
the middle, and the latch stalled instead of resolving.

iso now rises two gate delays after done, so the full-strength header and footer have taken the
latch to the rails before the lines load it.

Found in the sense core's development decks at ss_cold, schematic; those decks were not kept.
The readout and column benches cover the timing at every corner.
