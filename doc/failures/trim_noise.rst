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
which leaves 3.25 mV.

Half unit
---------

The core has since been redrawn, with the firing pair in four common-centroid fingers and the
restoring pair as a cross-coupled quad, and its steps are about 10% smaller. On it the half
unit's shift was measured at codes across the bank, and it is not constant. It grows with the magnitude of
the code in use, while the step between neighbouring codes falls towards the ends of the bank.
The search decides the boundary between codes k - 1 and k by the trim-mode reads at k, so a die
at that decision point keeps the shift H on code k or the step S less H on code k - 1. The
larger of the two bounds the residual at that boundary before noise.

The offsets behind the table were bisected to 12 uV at each code, in and out of trim mode, at tt
without mismatch, on the extracted core (2026-12-21). They come from a copy of the deck of the
offset sweep (``signoff sim benches/datasheet.toml trim_sweep --corner tt``) whose control
section was replaced by these bisections. The sweep itself gives steps of 3.31 to 4.50 mV at its
0.2 mV bracket. The negative codes -1, -4, -8, -12 and -15 gave the same shifts within 0.03 mV.

.. list-table::
   :header-rows: 1

   * - Code k
     - Step S, mV
     - H at 0.215 um, mV
     - Bound at 0.215 um, mV
     - H at 0.2 um, mV
     - Bound at 0.2 um, mV
   * - 1
     - 4.38
     - 2.41
     - 2.41
     - 1.84
     - 2.53
   * - 2
     - 4.38
     - 2.51
     - 2.51
     - 1.94
     - 2.44
   * - 3
     - 4.22
     - 2.61
     - 2.61
     - 2.03
     - 2.19
   * - 4
     - 4.55
     - 2.69
     - 2.69
     - 2.12
     - 2.43
   * - 5
     - 4.05
     - 2.75
     - 2.75
     - 2.18
     - 2.18
   * - 8
     - 4.15
     - 3.09
     - 3.09
     - 2.52
     - 2.52
   * - 12
     - 3.86
     - 3.34
     - 3.34
     - 2.76
     - 2.76
   * - 15
     - 3.31
     - 3.42
     - 3.42
     - 2.85
     - 2.85

With the 0.215 um gate the decision point at code 4 lay 0.42 mV below the midpoint, as on the
former core, and from code 8 up the shift alone was over 3 mV. At code 15 it exceeded the step.
A die whose offset needs code 8 or more (about 30 mV, three times the sigma of the untrimmed
offset at tt) could keep over 3 mV without any noise.

The long gate of the half unit is now 0.2 um (xhalf_sa_long and xhalf_sab_long), which
balances the shift at code 15 against the largest step, at code 4, less the shift there. The
bound is then at most 2.53 mV over codes 1 to 5, where most dice land, 2.76 mV up to code 12,
which the specification's 45 mV trim range reaches, and 2.85 mV over the whole bank. A gate of
0.205 um would lower the bound at the small codes but bring the shift at code 15 to about 3 mV,
and one of 0.195 um would raise the bound at code 1 to about 2.7 mV. Both are estimates by
interpolation between the two measured lengths, not simulated.

The change was run on the extracted core, with the other blocks as schematics (2026-12-21).
The trim bench's residual is judged against the specification's 3 mV limit at tt and its 8 mV
limit at every corner, and the trim range against its 45 mV limit.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
   * - ``signoff sim -j 2 signoff/meabit.toml trim``
     - tt
     - residual 0.10 to 2.78 mV over 20 samples, worst at sample 5
   * - ``signoff sim -j 2 signoff/meabit.toml trim``
     - ss_cold
     - residual 0.06 to 3.25 mV, worst at sample 2
   * - ``signoff sim -j 2 signoff/meabit.toml trim``
     - ff_hot
     - residual 0.36 to 4.09 mV, worst at sample 20
   * - ``signoff sim -j 2 signoff/meabit.toml trim``
     - sf_hot
     - residual 0.06 to 3.00 mV, worst at sample 14
   * - ``signoff sim -j 2 signoff/meabit.toml trim``
     - fs_cold
     - residual 0.06 to 4.50 mV, worst at sample 20
   * - ``signoff sim signoff/meabit.toml trim_range``
     - ss_cold
     - 52.18 mV
   * - ``signoff sim signoff/meabit.toml trim_range``
     - sf_hot
     - 54.66 mV
   * - ``signoff run signoff/sense_core.toml``
     - all five
     - SIGNOFF PASS (DRC, LVS, core_trim_range at least 52.58 mV and core_trim_range_well at
       least 51.21 mV, both at ss_cold, core_offset 0.078 mV)

The same trim run at tt with the 0.215 um gate on the redrawn core left 0.10 to 2.46 mV (worst
at sample 1), with sample 7 at 0.26 mV, so its 20 samples met the limit before the change as
well. The untrimmed offset of each sample differs between the two runs (a sigma of 9.90 and
9.62 mV), because the seeded draws follow the order of the extraction's devices, which the
shorter gate renumbered. The samples before and after the change are therefore different dice. Sample 5 at tt took code -1 where -2 was nearer. Its
residual is the step less the shift at code -2 (2.44 mV without mismatch) plus its distance from
the decision point, about 0.3 mV, where a majority of 15 reads errs with a chance of about 10%
(computed for Gaussian noise of 0.8 mV rms). The half unit is no longer open.
