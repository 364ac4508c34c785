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
       before done, which is open (see the note on the firing pair).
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
       the trim search logic is not built yet and must use the same values.
   * - R5
     - One-sided limits would pass any negative residual, level error or model error.
     - moderate
     - residual_mv, level_error_mv and signal_error_pct are magnitudes; untrimmed_mv keeps its
       sign for its sigma.
     - unit tests of the trim figures, with a residual of -12 mV; a unit test that runs
       follower_step at tt on a copy whose divider taps some 50 mV low (44.0 mV printed, against
       20 mV); the model is not built yet.
