Trim search deciding on single reads
====================================

Each decision of the first trim search was one trim-mode access, and the residual offset rows
were judged on noiseless transients, so they saw none of the latch's noise. With a step of 3.7 to
5.3 mV at tt and an input-referred noise near 0.8 mV rms, a die whose offset lies near the middle
of two codes can take the far one on a single read and keep up to about 4 mV at 27 C, over the
specification's 3 mV limit there.

Each decision is now the majority of several reads, and the count is a parameter of the search.
The search's testbench adds a seeded Gaussian noise to its column model's decision, at 0, 0.686,
0.8 and 1.0 mV rms, and requires the nearest code for every offset farther than 2.5 rms and the
half unit's own error from a decision point. Run on the RTL in Icarus with the count set to 1, 3
and 5 (2026-12-21), it counted 5, 1 and 0 failures.

A count of five was not enough for the residual row. With five reads and 0.8 mV rms of seeded
noise on each read, the trim bench left two of 20 samples over 3 mV at tt (3.25 mV at sample 7 and
3.63 mV at sample 20, ``signoff sim -j 1 signoff/meabit.toml trim --corner tt``, 2026-12-21, sense
core extracted), where the noiseless search had left at most 2.54 mV. At the largest steps a die
has only 0.35 mV of margin against the limit, and for a die 0.6 mV from a decision point a
majority of five reads still errs with a chance of 8% (computed for Gaussian noise). The count is
now 15, chosen as the trim procedure describes, and the same run then left one sample over 3 mV
(3.25 mV, sample 7).

That sample is not a matter of the count. The half unit does not place the decision point
between +3 and +4 midway. Noiseless bisections of the input offset at tt (the search bench with
its noise and majority off and three bisections added, 2026-12-21, sense core extracted) found
the trim-mode offset at +4 to lie 2.8 to 3.3 mV below the offset at +4 outside trim mode, where
half the step from +3 to +4 (5.0 to 5.5 mV) is 2.5 to 2.7 mV. They were run on the first seven
samples, and four of them (samples 3, 4, 6 and 7) had both offsets within the bisection window. The
decision point therefore sits 0.25 to 0.6 mV below the midpoint, and sample 7 lies 0.26 mV from
it in trim mode though 0.75 mV from the midpoint. Any noise of 0.8 mV rms lets such a die take +4,
which leaves 3.25 mV. The half unit belongs to the sense core and is open.
