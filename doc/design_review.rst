Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked
from the requirements and the plan alone. A second review of the plan followed once the first
cut was under way. Each case below held for the plan as written; the fix is built into the
first cut unless the last column says otherwise. Figures are from the schematic, in the
``signoff run`` of the whole configuration recorded in the README, unless a row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The dummy cell kept the complement of every access, so the reference moved by a full
       signal and a sel-low write between a write and its read left no differential.
     - serious
     - dwl falls when sae rises; a switch on pre resets the dummy's storage node to vpre in
       every precharge.
     - column bench, which puts a sel-low write of the opposite data between each write and
       its two reads (0 errors at every corner); readout (signal 68.8 mV at ss_cold);
       follower_step, started with the dummy at 0 V and at a stored one (5.4 ns, 4.8 mV at
       ss_cold).
   * - 2
     - Fired by plain switches from VDD/3, the latch's I/gm, and with it the trim step, moved
       by a factor of about 2.5 between ss_cold and ff_hot.
     - serious
     - The latch fires through a header limited by vbp; full-strength switches close at done.
     - trim_range at every corner (47.4 to 73.0 mV); trim, 20 seeds at 5 corners (worst 2.61 mV
       at tt and 5.97 mV at ff_hot). The firing pair was later found to barely regenerate
       before done; the two phases are now a deliberate preamplifier and latch (R7).
   * - 3
     - The hold budget assumed the wrong stored level and capacitor, so 1 nA for 10 us at
       ff_hot would have drained a one below the precharge level.
     - serious
     - Transfer gate of 0.42/1 um; off current 4.8 pA at 1.26 V, ff, 85 C (DC sweep in
       sizing/size_bitcell.py), against 0.3 nA.
     - retention at ff_hot, 10 us and 50 us (0 errors in both).
   * - 4
     - A pfet_01v8 input pair left the follower's tail in triode at 1.62 V and 0 C.
     - serious
     - pfet_01v8_lvt pair and tail, sized at ss_cold.
     - follower_step prints the tail's headroom (293 mV at ss_cold, 339 mV at sf_hot);
       follower_ac at every corner (at least 74.6 degrees).
   * - 5
     - The precharge and wordline interlock reduced to acc = clk, leaving non-overlap to a race.
     - moderate
     - pre waits for the driven wl, dwl and wen; acc waits for the driven pre; the interlock
       cells are instantiated and kept through synthesis.
     - column bench, which checks pre against wl, dwl and wen over the whole run (largest
       overlap 0.11 V at ff_hot, against half the supply).
   * - 6
     - The dout latch's input loaded sa alone, a systematic offset of several trim steps.
     - moderate
     - Identical buffers on sa and sab; dout and the done detector read the buffered outputs.
     - trim_range (offset at code 0 near zero without mismatch); trim (untrimmed sigma 11.3 mV
       over 20 seeds at tt).
   * - 7
     - read_access had no edge to time after a write of the same data.
     - moderate
     - Each timed read follows an access that leaves dout opposite; a missing edge fails the
       run.
     - readout (4.2 ns at ss_cold).
   * - 8
     - The run-time estimate left out the extracted-core runs.
     - moderate
     - Budget of 3,600 CPU s and 300 s for the longest run; one ngspice process per trim
       sample.
     - CI time in the README (2,597 CPU s; longest run 164 s); the note on the CI time gives
       earlier overruns and their fixes.
   * - R1
     - we, din, sel and tm were not held, so a controller on the same clock edge could start a
       write into the row being read.
     - serious
     - Kit latches transparent only while clk is low hold the four inputs through the access
       half.
     - column bench, which flips all four inputs 0.4 ns after each rise (0 errors at every
       corner); planted fault hold_latch_phase, which makes the latches transparent in the
       access half and fails function_typical.
   * - R2
     - Firing both latch pairs at once from one bias leg leaves little net node current, so a
       capacitance step moves the offset little, and by an amount set by the current ratio.
     - serious
     - Only the PMOS pair fires, through its limited header; the NMOS pair gets its footer at
       done.
     - trim_range at tt in the first cut: 72.2 mV with PMOS-only firing against 50.0 mV with
       both pairs fired together (a variant simulated once by hand, not kept). The loss was
       real but smaller than the case predicted.
   * - R3
     - A latch that fires in weak inversion cannot give both the 45 mV range and a fine step,
       and a large enough bank would push the bitline past 40 fF.
     - serious
     - The firing pair is current-limited but not in weak inversion; a cap_mim_m3_1 on each latch
       node sets the step near 4.6 mV at tt, and half a unit switched in trim mode centres the
       search.
     - trim_range (47.4 mV at ss_cold); trim (met at every corner); capacitance at code 0 and
       with the full bank (open: 58.2 fF at ss_cold against 40 fF).
   * - R4
     - The trim polarity was undefined, so the control logic and a later search could disagree
       and drive a die to the end of the range.
     - serious
     - trim[4] low puts the units on sa and raises the input offset; in trim mode a dout of one
       means the code must rise. The pin table states both.
     - column bench, which runs trim mode at +15 (dout 0) and -15 (dout 1) at every corner;
       trim_logic, whose behavioural column reads the same values; trim_loop, in which the
       synthesised search trims the transistor column at tt and the code found and the next
       one in the direction its access points decide opposite ways (codes +2 and -2 on two
       mismatch samples, ``signoff sim`` of the bench, 2026-12-21).
   * - R5
     - One-sided limits would pass any negative residual, level error or model error.
     - moderate
     - residual_mv, level_error_mv and signal_error_pct are magnitudes; untrimmed_mv keeps its
       sign for its sigma.
     - unit tests of the trim figures, with a residual of -12 mV; a unit test that runs
       follower_step at tt on a copy whose divider taps some 50 mV low (44.0 mV printed, against
       20 mV); unit tests of the model's signal_error_pct, in which a transistor signal of
       10% under or over the model reads 10% and one of half the model reads 100%.
   * - R6
     - Bitline plus latch capacitance stood at 58.2 fF at ss_cold with the full bank, against
       40 fF, after two attempts.
     - serious
     - Third attempt: cells 16 on each side of the line (wire 17.6 to 9.4 fF), a write driver
       sized for a 1 ns swing, a restoring pair of 0.84/0.3 um behind the preamplifier, and no
       node plates once the drawn latch node carried 11.6 fF of wiring. Not met: the note on
       the bitline capacitance gives the breakdown and what 40 fF takes.
     - capacitance at every corner on the extracted core (51.1 fF at fs_cold, open and listed);
       sizing/bitline_breakdown.py on the schematic (46.4 fF at ss_cold before the drawn wiring).
   * - R7
     - The latch decided on its common mode: in the trim fixture at tt, 5 mV grew only to 16 mV
       while both nodes rose 0.48 V, and the restoring pair took the decision at done.
     - serious
     - The two phases are a deliberate preamplifier (the firing pair, now 4/0.35 um) and latch
       (the restoring pair at done), with the restoring pair's offset budgeted through the
       preamplifier's gain (sizing/offset_budget.py).
     - decision bench and the project's row decision_separation at every corner (16.7 mV at
       ff_hot to 31.4 mV at ss_cold for 5 mV, against 15 mV); trim and trim_range at every
       corner on the extracted core.
   * - R8
     - At fs, 85 C and 1.62 V the readout bench read a one as a zero (11.1 mV at isolation): the
       follower's nfet mirror put an input device in triode, vpre sat 31 mV high and the latch
       node's charge held the lines apart through precharge.
     - serious
     - Follower mirror in nfet_01v8_lvt at gm/ID 16, its gate within about 60 mV of VDD/3 at
       every corner (the note on the follower mirror).
     - signoff/crossings.toml, whose corner fs_hot_low holds readout, column and follower_step
       rows (53.9 mV and 2.9 mV of level error on the schematic core); the crossings sweep in
       doc/crossings.rst.
   * - R9
     - The column misread three bits when its steps could grow to 1 ns, unexplained.
     - moderate
     - Analysed: one step of the coarse run spanned the latch's regeneration from 157 mV of
       separation and landed in the wrong state, so the simulator was at fault. The column keeps
       200 ps steps, and the retention deck holds its step down through the read after the hold.
     - the note on the CI time; retention at the hot crossings (0 errors at fs_hot_low and
       ff_hot_low_passives_low, which misread with 10 ns steps).
   * - R10
     - CI took from 2,597 to about 4,000 CPU s for the same code, and the extracted core adds
       runs.
     - moderate
     - One thread per ngspice run, retention and trim costs cut earlier; the drawn core's own
       configuration runs in about 35 s; wall time held under 30 minutes on 8 cores.
     - CI time recorded in the README: 458 s of wall time and 1,913 CPU s for all three
       configurations on a clean clone, the longest simulation 120 s.

The plan for the drawn core, the model and the trim logic had a review of its own. Its cases
and where they stand:

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Repairs closed on a wire estimate that the drawing would not keep: 1.5 fF on each latch
       node against 11.6 fF drawn.
     - serious
     - The node plates were removed, so the drawn wiring sets the step, and the trim rows were
       measured again on the extracted core.
     - trim_range (59.5 mV at ss_cold, 32% over the limit) and core_trim_range at every corner
       on the extracted core; trim at tt, sf_hot and ff_hot on the extracted core.
   * - 10
     - Rows could not read "extracted" while other blocks stayed schematic.
     - moderate
     - doc/results.py names each row's netlist from the configuration's layout keys.
     - README results tables; tests/test_results.py.
   * - 11
     - The closed-loop trim compared two different dice.
     - serious
     - One command bench and one ngspice process for the search and its check, on two samples.
     - trim_loop_crossing.
   * - 12
     - The logic bench's column model lacked the half unit.
     - moderate
     - The testbench's column model includes the half unit and tells +0 from -0.
     - trim_logic_bench.
   * - 13
     - A circuit fault cannot move model_signal.
     - moderate
     - A row of the project's own on the model's signal of a one after a 10 us hold at ff_hot.
     - model_signal_10us and the fault fault_model, which now leaves the storage plates of the
       active cell and the dummy out of the drawn column.

The landed column was read by one reviewer who had no part in it. Its cases and the runs that
cover them:

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The matched pairs were not common-centroid. The firing pair's two fingers a device were a
       translated copy, its devices' centroids 0.64 um apart and each device's drains on one
       side, and the restoring pair was drawn the same way.
     - serious
     - The firing pair has four fingers a device in one row, A B B A | B A A B, and the
       restoring pair is a cross-coupled quad over two rows. Both share one centroid, each device
       has fingers facing both ways, and the nodes' wiring mirrors (13.77 and 13.73 fF). The trim
       banks stay mirror pairs, because splitting their units cost the range its margin (the notes
       on the split trim units and on the common-centroid pairs' wiring).
     - tests/test_layout_matching.py on both pairs and every bank unit, with the banks' centroid
       as a listed expected failure; core_offset on the new extraction (0.08 mV at every
       corner, ``signoff sim signoff/sense_core.toml core_range``, 2026-12-21).
   * - 15
     - follower_step started from lines that equalize to VDD/3 at tt. From the state a write
       leaves, with the latch nodes and tail_p at the supply, the follower settled in 9.85 ns at
       ss_cold.
     - serious
     - Both after-write starts join the bench, which is judged on the worst of every start. The
       follower's tail is three times larger, at 90 uA at ss_cold, with a 60/0.5 um pair.
     - follower_step at every corner (7.31 ns at ss_cold) and at fs_hot_low (6.90 ns); power at
       tt (0.325 mW); the note on the follower after a write.
   * - 16
     - The trim search decided each bit on one noiseless read, so a die near the middle of two
       codes could keep up to about 4 mV at 27 C.
     - serious
     - Each decision is the majority of 15 reads. The trim bench adds the latch's input-referred
       noise to every read from a seeded source, at first 0.686 mV rms from .noise taken as
       0.8 mV, now the estimate on each run's own netlist with an allowance for the firing pair
       (0.80 mV at tt on the compact core, finding 28). The
       closed-loop bench synthesises the search with three reads a decision, to stay within the
       time of one simulation.
     - trim_noise (reported); the offset rows, whose worst residual at tt is 2.78 mV after the
       half unit was resized (``signoff sim signoff/meabit.toml trim --corner tt``, 2026-12-21);
       trim_logic_bench with seeded noise in its column model; trim_loop_crossing; the trim
       procedure and the note on the trim search deciding on single reads.
   * - 18
     - No sample reached the edge of the trim range, where a die trimmed at 27 C carries the
       most of its offset to the corners.
     - moderate
     - A row of the project's own on the latch fixture, with a fixed threshold shift on one
       firing-pair device that gives +45 mV and -45 mV at 27 C and 1.8 V.
     - trim_edge at every corner (worst 6.06 mV at fs_cold, ``signoff sim signoff/meabit.toml
       trim_edge``, 2026-12-21); the trim procedure's section on dice at the edge of the range.
   * - 23
     - The capacitance bench read 7 fF less at ff_hot with 5.7 fF more capacitance, and fs_cold
       some 4 fF above tt.
     - moderate
     - Leakage through the floating firing pair and 15 ns windows that counted its tail's slow
       charge. Each step now follows its own precharge, and the charge is taken within 2 ns
       less the current before the step.
     - the capacitance bench; the note on the bitline capacitance, with the fourth attempt.


The drawn column and the fourth attempt on the bitline were then read by a reviewer who had no
part in them, and the work order that followed was itself reviewed before work began. Their
cases and where they stand:

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The route to 40 fF was closed on the premise that no trim unit could be smaller than the
       kit's smallest lvt device, while the drawn node carried 13.8 fF of wiring a side.
     - serious
     - A fifth attempt. The latch rows share their track regions, so the node spans 12.4 um in
       place of 25.5 um and carries 11.5 fF a side. Unit 1 and the half unit are each the
       difference of two gates on one node, and the isolation gates are at the minimum width.
       The row stays open: the firing pair's floating tail takes charge from the stepped node in
       proportion to its own capacitance, which the well junction adds.
     - bitline_cap (pending, worst at ff_hot); the note on the bitline capacitance with the
       breakdown at three corners and the budget at 38 fF; the note on the latch node wiring.
   * - 25
     - The firing pair's tail entered each precharge at the supply and bled into the lines, which
       the follower's tripled tail current absorbed.
     - serious
     - tail_p is held at vpre by a switch on pre. The follower's tail is back to 45 uA at ss_cold.
       A hold until saeb fires was tried first and made the line heavier (the note on the tail
       hold).
     - follower_step at every corner (7.09 ns at ss_cold) and fs_hot_low (5.64 ns); power at tt
       (0.219 mW); CI run of 2026-12-21; the notes on the tail hold and on the follower after a
       write.
   * - 26
     - No read of the trim bench followed another access.
     - moderate
     - The trim bench reads each die at tt and ff_hot just outside its residual after an access
       the other way and after an idle (row trim_history), two accesses and no bisection. The
       row is open: the restoring pair's tail carries the history, and holding it at vpre left
       near-balanced accesses unresolved at ss_cold.
     - trim_history (pending); the notes on the residual offset moved by the access before a read
       and on the tail hold.
   * - 27
     - The drawn column is no tile of an array, and the reference's pedestal was never reported.
     - moderate
     - The readout reports the read's own offset with dwl active (read_pedestal, positive
       favours a one). The array tile is drawn with the bank.
     - read_pedestal at every corner (reported).
   * - 28
     - Three open items had no row: the banks' centroid, the trim bench's noise constant and the
       well junction outside the core's own bench.
     - moderate
     - The whole trim units stand in signoff/pending. The trim and edge benches run the latch's
       .noise estimate on their own netlist and add it to every read. capacitance and
       follower_step add the well junction, and the tool row names the benches that still run
       without it.
     - signoff/pending; latch_noise; capacitance and follower_step.
   * - 29
     - A switch on pre leaves tail_p floating through the share.
     - serious
     - Measured: a hold until saeb fires drains the higher node into vpre, 41.6 fF against
       27.4 fF at ff_hot on the schematics and 9 mV less signal, so the hold ends with pre. pre is
       low whenever wen is high, which keeps the tail off vpre during a write.
     - the note on the tail hold; capacitance at every corner.
   * - 30
     - A lighter output buffer moves done.
     - moderate
     - A stacked nmos took some 0.6 fF off each node but moved the trip with the corner and left
       near-balanced accesses unresolved at ss_cold, so the single 0.5 um nmos stays.
     - decision_separation; trim at ss_cold; the note on the lighter output buffer.
   * - 31
     - A half unit made of gates on opposite nodes drifts with the code.
     - serious
     - Unit 1 and the half unit are pairs of gates on one node, one on the bit and one on its
       complement from an inverter in the core. The half unit's shift now shrinks with the
       steps, so max(H, S - H) is largest at code 1.
     - ``make trim-steps`` at tt and ss_cold; trim_range; the residual rows.
   * - 32
     - Splitting the bank cost the range its margin.
     - serious
     - Whole and split banks compared on the compact core: splitting units 8 and 4 took
       core_trim_range at ss_cold from 52.6 to 43.5 mV, so every unit stays whole and is listed.
     - the layout test's listed misses; signoff/pending; the note on the split trim units.
   * - 33
     - The CI aim named no machine, and bisected history cases would multiply the trim bench.
     - moderate
     - The aim is 25 minutes on the machine of the README's figures. The history cases take two
       accesses each at tt and ff_hot only, and the closed-loop trim resumes its transient for
       each check and solves with KLU.
     - the CI time recorded in the README and the note on the CI time.
   * - 34
     - Latch nodes precharged only through the isolation gates. A slow gate left one 60 mV high
       at ss_cold.
     - serious
     - lvt switches on pre tie sa and sab to vpre.
     - latch_start and function_history (20 samples, ss_cold).
   * - 35
     - A first read after an idle kept 3.6 mV, because the restoring pair's tail crept back
       over microseconds.
     - serious
     - xhold_n ties tail_n to tail_p while pre is high.
     - the read_residual rows; trim_history.
   * - 36
     - Read trim range 44.8 mV and a slow isolation gate's 9.9 mV read residual at ss_cold.
       Code-0 capacitance over 40 fF.
     - moderate
     - Units 2, 4, 8 grew 4.3%. Precharge tracks redrawn. lvt isolation gates.
     - read_trim_range, read_residual, bitline_cap_code0 (pending).
   * - 37
     - Code-0 line and latch 40.7 fF at tt: the nodes' precharge switches and xhold_n's wiring.
     - minor
     - Tracks of the minimum width between contacts.
     - bitline_cap_code0 (met at tt and sf_hot, pending elsewhere).
