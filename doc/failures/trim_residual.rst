Trimmed residual over 3 mV at 27 C
==================================

The trim search decides the sign from the latch's decision at zero input and then sets the
magnitude bits, so it stops on the code next to the balance point without knowing which side
is nearer. It can leave a whole step, and the first step is 5.9 mV at tt. Seven of 20 samples
end over 3 mV at 27 C and 1.8 V (worst 4.81 mV), and one of 100 ends over 8 mV at the corners
(10.11 mV at sf_hot, sample 18), where the step grows with the latch's I/gm.

This row is open. Figures are from the trim command bench in the ``signoff run`` recorded in the
README, schematic with mismatch.
