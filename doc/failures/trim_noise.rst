Trim search deciding on single reads
====================================

Each decision of the first trim search was one trim-mode access, and the residual offset rows
were judged on noiseless transients, so they saw none of the latch's noise. With a step of 3.7 to
5.3 mV at tt and an input-referred noise near 0.8 mV rms, a die whose offset lies near the middle
of two codes can take the far one on a single read and keep up to about 4 mV at 27 C, over the
specification's 3 mV limit there.

Each decision is now the majority of five reads, and the count is a parameter of the search.
The trim procedure gives the noise estimate behind it and the chance of a wrong decision for each
count. The search's testbench now adds a seeded Gaussian noise to its column model's decision, at
0, 0.686, 0.8 and 1.0 mV rms, and requires the nearest code for every offset farther than 2.5 rms
and the half unit's own error from a decision point. Run on the RTL in Icarus with the count set
to 1, 3 and 5 (2026-12-21), the bench counted 5, 1 and 0 failures, so the majority of five is the
least count that it passes. The trim bench behind the offset rows now decides by the same
majority and adds a seeded noise of 0.8 mV rms to each read.
