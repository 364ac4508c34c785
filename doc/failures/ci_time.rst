CI time over its budget
=======================

On a clean clone on 2026-12-20, ``.ci/run`` took 1,307 s of wall time and about 5,020 CPU s
(4,955 s user), against a budget of 3,600 CPU s, and its longest run, the 50 us retention run
at ff_hot, took about 455 s against 300 s. An earlier run of the same design had taken
2,462 CPU s on another machine of 8 cores. The figures are the same in both runs; only the
time differs.

Three causes were found, each by timing one bench at one corner with ``signoff sim`` on this
machine:

- ngspice takes two threads for the kit's MOSFET models unless ``num_threads`` is set, and
  the plain decks ran without it. Two column runs at tt took 400 CPU s; with one thread,
  346 CPU s.
- The retention deck's 1 ns time step held the simulator to 1 ns steps through the whole hold,
  some 50,000 steps in the 50 us run (both retention runs: 547 CPU s).
- The trim command bench ran 27 latch accesses a sample: nine bisections of a 200 mV window for
  the untrimmed offset and nine of an 80 mV window for the residual, each with its two window
  edges (20 samples at tt: 401 CPU s).

Fixes: the configuration sets one thread for every ngspice run; the retention deck lets the
step grow to 10 ns through the hold (both runs: 71 CPU s; the cell's level at the end of the
hold moved by 0.6 mV at most); the trim bench brackets the untrimmed offset to 0.78 mV, whose
sigma alone is reported, and the residual to 0.16 mV in a 40 mV window, 24 accesses a sample
(20 samples at tt: 229 CPU s, every residual within 0.002 mV of the earlier run).

Two cheaper settings were tried and not kept. Steps of up to 100 ps in the trim accesses moved
residuals by up to 0.6 mV and changed one sample's code. Steps of up to 1 ns in the column bench
saved no time and misread three bits at tt, among them the trim-mode access at +15, so the
column keeps its 200 ps step.

The coarse case was run once more on the repaired core (``signoff sim`` at tt of the column deck
with a largest step of 1 ns, and the same deck at 200 ps, both with the nodes of one access
saved). It misread one bit, the second read of the first stored one. In that access the latch
nodes were 157 mV apart in the right direction when saeb fell (sa 0.903 V, sab 0.746 V), and the
next step of the coarse run, which spanned the whole regeneration, landed on the other stable
state. The run at 200 ps resolved the same access correctly, with the nodes at 1.38 V and
0.59 V 0.5 ns later. The latch resolves 5 mV at every corner in the decision bench, so a
157 mV start is some thirty times its margin. The simulator was at fault, not the circuit. A
bistable node that regenerates in about 100 ps needs steps of that order, which the column's
200 ps step and the simulator's own step control give and a 1 ns ceiling does not.

The retention deck's 10 ns ceiling misread the same way in the read after the hold, at two hot
crossings of the ranges (see the crossings record). A bench source with a vertex every 100 ps
from the end of the hold to the end of the read's access half now holds its step down there,
and a 10 us retention run still takes some 12 to 27 s.

A second clean-clone run of the same code, beside the project so that the lock was compared,
took 3,973 CPU s against 3,068 s for the first: this machine's speed moves by some 30% from
run to run, and a column run at tt took 215 s in one and 173 s in the other. For more margin the
trim bench now measures the untrimmed offset only on the typical process, the one corner where
its sigma is reported, which takes nine of the 24 accesses off each sample at the other four
corners.

A clean-clone run of the design before the bitcell column was drawn (the sense core extracted)
took 1,951 s of wall time and 7,705 CPU s on another machine of 8 cores, where the README then
recorded 674 s and 3,071 CPU s for the same code, so machines differ by up to about three times.

The drawn column, the trim search's majority of 15 reads and the row on dice at the edge of the
range added work. The trim bench makes up to 15 reads a decision, and its reads stop once either
side holds the majority, which gives the same codes as every read (eight samples at tt, the
same codes and residuals, 182 against 295 CPU s, 2026-12-21). The closed-loop trim runs a
netlist of three reads a decision, in one ngspice process: the search's 15 accesses in one
transient and each of the two check accesses in a short one of its own. A sample took 193 s in the
first clean-clone run of 2026-12-21 and 219 s in the second, the longest single simulation of
CI, and some 65 s of it is ngspice reading the synthesised netlist before the first analysis. On
a machine three times slower that sample would pass 300 s.

The closed-loop sample was then shortened in two ways. Its two check accesses now resume the
search's transient in the same ngspice run. The analysis stops 2 ns after the falling edge that
ends the search, and again after the first check, while the bench sets the next code, so the
supply ramp, the reset and the operating point are run once and not three times. ngspice's own
count (``rusage all``) gave 3,009 time points a sample against 3,540, and 10 s for loading,
expanding and parsing the netlist. The factor and solve steps of Sparse 1.3, ngspice's default
solver, took 183 s of a 448 s analysis, so the bench now asks for KLU, which took them to 35 s
with the same levels to 1 nV. Run side by side with ngspice on sample 1 at tt, the former deck
took 562 s and the resumed one 457 s, and the resumed one with KLU took 278 s in a later run.
Through ``signoff sim -j 2 signoff/meabit.toml trim_loop --corner tt``, from the first file of a
sample to its last write, the former bench took 424 and 422 s and the resumed bench with KLU 249
and 251 s. Every one of these runs shared the machine with other runs (load average 4 to 10),
and all are of 2026-12-21 on the extracted sense core and bitcell column. Both samples met the
row, at codes +2 and -4. At -4 the check now decides down and -5 up, where the former bench,
whose checks were each the first access after a fresh start, decided up at -4 and down at -3.

The compact core with the bank of gate pairs then ran in a clean-clone CI run on 2026-12-21, on
a machine on which the former design (main at ea00be8) had taken 1,906 s and 9,292 CPU s. It took
1,997 s and 11,043 CPU s there, over the 30 minutes allowed. Of the simulation time, the trim
bench took 5,369 s over its 100 samples, 54 s a sample on average, because each sample now runs
the latch's .noise estimate on its own netlist and, on the tt and ff processes, four reads after a
history following the residual. The closed-loop samples took 155 and 161 s against some 380 s
for the former bench on that machine. The longest single simulation was a column run, 143 to
264 s a corner with every other run sharing the machine. That is under the 300 s budget but not
well under it, and on this machine a column run that had to carry more cycles would pass it. The
figures are the file times of each run's folder in that CI run. No run was made on the machine of
the former figures, so the scaled estimate in the README (about 1,150 s there) was not measured.

In the first sign-off run of the compact core both closed-loop samples ended on code +1 and
printed the same counts, and ``signoff run`` refused the row because nothing showed that mismatch
acted. The bench now also prints the latch nodes' separation 2.5 ns into the check access
(check_separation_mv), an analog figure that the die's mismatch moves even where two samples end
on one code (``signoff run signoff/meabit.toml``, 2026-12-21).

The figures before the drawn column are from the schematic. The CI time after the fixes is in
the README.

The latch nodes' precharge added the ``latch_history`` bench, 20 column runs at ss_cold. Its
clean-clone CI run on 2026-12-21 took 901 s of wall time and 5,385 CPU s on a machine of 8 cores
of the same kind, within the 25 minutes aimed at. Every bench ran about twice as fast as in the
run before it (a closed-loop trim sample 77 and 82 s against 155 and 161 s, a column run 62 to
67 s against 143 to 264 s, a trim sample 17 to 30 s), so the machine was less loaded or faster
that day. The latch_history runs took 36 to 45 s each. No run of this design was made on the
machine of the 1,997 s figure, so its time there is not known.

The residual in a read added the ``trim_read`` bench, 100 column runs a CI run, each a search of
15 trim-mode accesses, ten back-to-back reads and nine reads from the operating point, and the
``read_range`` and ``capacitance_ac`` benches, five runs each. The clean-clone CI run of
2026-12-22 took 4,327 s of wall time and 30,441 CPU s on a machine of 8 cores of the same kind,
far over the 25 minutes aimed at. A trim_read sample took 108 to 189 s from the first file of its
folder to its last write, and a closed-loop trim sample 195 and 200 s against 77 and 82 s in the
run of 2026-12-21, so the machine was also more loaded or slower that day. The first clean-clone
run of the same core, which failed on two bench errors, took 4,737 s and 32,327 CPU s. The bench's
search is made by its own control rather than by the synthesised netlist, which took 111 s a
die at tt in the loop against 27 s for ten reads without it, and nothing else has been cut yet. No run was made on a slower
machine, where the longest runs would come near the 300 s budget.

The clean-clone CI run of the core with lvt isolation gates, later on 2026-12-22, took 1,551 s of
wall time and 10,667 CPU s on a machine of 8 cores of the same kind, with the same benches. A
trim_read sample took at most 68 s and a closed-loop trim sample 104 and 110 s from the first
file of its folder to its last write, so the machine was again less loaded or faster. The run
before it, of the core with the redrawn precharge row and standard isolation gates, took under
34 minutes of wall time, and its CPU time was not kept.
A further clean-clone run of the same design, after a layout script change that leaves the
drawing as it was, gave the same figures in 1,986 s of wall time and 13,486 CPU s.

The clean-clone CI run of the core with tracks of the minimum width between contacts, on
2026-12-23, took 3,878 s of wall time and 27,211 CPU s on a machine of 8 cores of the same kind,
with the same benches, and the meabit configuration's rows alone 3,256 s. A first run of the
same design that day, which failed only because the planted probe rail no longer applied to the
layout script, took 3,510 s and 24,488 CPU s. The cause of the difference from the 1,551 s of
2026-12-22 was not probed.
