Trimmed residual over 3 mV at 27 C
==================================

The first trim search decided the sign from the latch's decision at zero input and then set
the magnitude bits, so it stopped on the code next to the balance point without knowing which
side was nearer. It could leave a whole step, and the first step was 5.9 mV at tt. Seven of 20
samples ended over 3 mV at 27 C and 1.8 V (worst 4.81 mV), and one of 100 over 8 mV at the
corners (10.11 mV at sf_hot, sample 18).

In trim mode the control logic now switches half a unit onto the node opposite the bank in
use (trimhalfp and trimhalfn), so the search lands on the nearest code. With standard nfet
units the half unit's threshold mismatch moved it by up to 30% of a step and the worst residual
stayed at 3.57 mV; lvt units hold it within 2% of a step. The step is set near 4.6 mV at tt by
the latch node capacitors.

Figures are from the schematic with mismatch, in the trim command bench: the first cut's from
its ``signoff run``, the intermediate ones from ``signoff sim`` of 20 samples at tt, and the
present ones from the ``signoff run`` recorded in the README.
