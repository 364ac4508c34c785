Column model
============

The model predicts the signal of a read, bl minus blb when iso falls, and the probability that
a read fails after a hold. Its code is ``model/column.py``, and the model bench
(``benches/column_model.py``, bench ``model`` in ``signoff/meabit.toml``) runs the block
simulations that give its parameters at the corner. The same bench also runs the column's own read
of a freshly written one, and the row model_signal holds the model's signal to within 15% of that read.

Equations
---------

A one is written through the transfer gate, whose threshold is raised by the body effect, so
it stores Vs1 below VDD. Over a hold with the wordline and bitline at 0 V, the storage node
droops as dV/dt = -I(V)/Cs. The time to fall to each level is integrated over voltage
(dt = Cs dV/I(V)), which stays stable however large the leak is.

The read shares the cell with its line by equation 2 of High Speed DRAMs for ASIC Memory
Applications, deltaV = (Vs1 - Vbl)/(1 + Cbl/Cs). The signal develops through the transfer gate
as deltaV (1 - exp(-t/tau)), with tau = Ron Cs Cbl/(Cs + Cbl) and t the time from the
wordline's rise to iso's fall. The wordline's rise also puts the channel charge of its gate on
the cell and line, Q/(Cs + Cbl). blb is handled in the same way with the dummy cell, its dwl
charge and the levels where precharge left them. The signal is the difference of the two lines.

Cbl is the line's capacitance with bl driven against blb, as a read drives them. The lines are
coupled through the latch (the floating tail_p and the cross-coupled gates), and this mutual
capacitance counts twice against a differential signal. The line alone gives the figure that the
capacitance bench measures, which is printed as ``bitline_single_ff``.

The trim is made at 27 C and 1.8 V on the same process. With steps s_t there and s_c at the
corner, k = s_c/s_t and systematic offsets o_t and o_c, the residual offset has mean
o_c - k o_t and variance (1 - k)^2 sigma^2 + k^2 s_t^2/12, where sigma is the offset before trim.
The quantisation is then taken as Gaussian, which overstates its tails.

The noise is an estimate. ngspice has no periodic noise analysis, and its devices are silent in
transient, so the differential noise is summed from 2kT/Cbl (each line when precharge ends),
2kT/C of the latch nodes (when iso falls), kT/Cs of the cell through the charge-sharing ratio and
the follower's output noise from .noise, integrated from 1 kHz to 10 GHz and counted in full
although it is common to both lines.

A read fails when the signal and its noise do not exceed the offset. The offset mean is taken
with the sign that hurts, and the worse of a one and a zero gives P = Q((S - abs(mu))/sigma_total).
Where the probability lies below what a double holds, the bench prints its log10 alone, from the
asymptotic expansion of the normal tail.

Parameters
----------

Every parameter comes from a block simulation at the corner, through the corner's header and
netlist, so the sense core and the bitcell column are their extractions and the other blocks are
schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Block simulation
   * - Vs1
     - write: cells, write driver and sense core, the wordline and write enable high for the
       column's write time, read 4 ns after the wordline falls
   * - Vbl, blb and dummy start
     - precharge: cells, write driver, sense core and follower, pre falling through a kit buffer
   * - Cs
     - cell: AC at the storage node with the wordline low
   * - Cbl
     - line: AC at bl against blb in antiphase, with cells, write driver and sense core, iso high,
       trim code 0
   * - latch node capacitance
     - latch: AC at sa with iso low
   * - Ron
     - gate: the transfer gate with its wordline at VDD, drain stepped by 5 mV either side of the
       shared level
   * - wordline charge
     - injection: each gate's terminals held at one level while its wordline rises through a kit
       buffer, the charge integrated from the holding sources
   * - development time
     - the column's read of a one (wordline rise to iso fall, both through VDD/2), and the
       write's wordline time from the same run
   * - leakage I(V)
     - leakage: DC sweep of the storage node, wordline and bitline at 0 V, gmin 1e-15 S
   * - follower noise
     - follower: .noise of precharge_source alone
   * - offset before trim
     - pairs: 40 diode-connected pairs of the firing and of the restoring devices with the kit's
       mismatch (the route of ``sizing/offset_budget.py``), the restoring pair divided by the
       preamplifier's least gain of 3.3 from the decision bench
   * - trim step and systematic offset
     - latch fixture: offset at codes +15 and -15 by bisection, at 27 C and 1.8 V and at the corner

Note that the leakage sweep sets gmin to 1e-15 S, because ngspice's default of 1e-12 S across the
junctions adds about 1.2 pA at 1.2 V, more than the cell's own leak at 27 C. The retention bench
keeps the default, so its droop is the larger of the two.

Figures
-------

Each figure below is from ``signoff sim signoff/meabit.toml model --corner X`` as run by
``make model-plots`` on 2026-12-21. The model's parameters come from block runs and the
transistor read from the column, both with the extracted sense core and bitcell column and the
other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - signal, model (mV)
     - 119.53
     - 85.40
     - 134.56
     - 110.10
     - 129.12
   * - signal, transistors (mV)
     - 115.51
     - 88.68
     - 122.93
     - 105.69
     - 126.79
   * - signal_error_pct (%)
     - 3.5
     - 3.7
     - 9.5
     - 4.2
     - 1.8
   * - signal after 10 us (mV)
     - 119.52
     - 85.40
     - 134.12
     - 109.32
     - 129.12
   * - log10 fail, 10 us refresh
     - -1715
     - -668
     - -898
     - -1065
     - -1578
   * - log10 fail, 50 us refresh
     - -1713
     - -668
     - -875
     - -1006
     - -1578
   * - Vs1 (mV)
     - 1005
     - 806
     - 1219
     - 918
     - 1105
   * - Cs (fF)
     - 21.47
     - 25.14
     - 18.21
     - 21.43
     - 21.51
   * - Cbl, differential (fF)
     - 45.84
     - 46.79
     - 48.63
     - 44.32
     - 47.97
   * - Cbl, single line (fF)
     - 40.37
     - 41.23
     - 41.67
     - 38.70
     - 42.75
   * - tau (ns)
     - 0.48
     - 0.80
     - 0.34
     - 0.61
     - 0.39
   * - development time (ns)
     - 1.26
     - 2.14
     - 0.75
     - 1.41
     - 1.09
   * - leak at Vs1 (pA)
     - 0.0859
     - 0.008
     - 3.56
     - 6.07
     - 0.0042
   * - noise, estimate (mV rms)
     - 0.79
     - 0.74
     - 0.85
     - 0.88
     - 0.74
   * - offset before trim (mV sigma)
     - 10.7
     - 11.1
     - 9.8
     - 10.9
     - 10.4
   * - residual offset (mV sigma)
     - 1.09
     - 1.35
     - 1.90
     - 1.29
     - 1.32

The model reads high by 2.3 mV at fs_cold to 11.6 mV at ff_hot, and low by 3.3 mV at ss_cold.
The rows model_signal (at most 15%) and model_signal_10us (at least 48 mV at ff_hot) were met in
these runs. The fail probabilities are far below anything that a test could see, and they rest
on the Gaussian tails of the offset and the noise estimate.

The planted fault fault_model leaves the storage plates of the active cell and the dummy out of
the drawn column, and the same two capacitors out of its schematic, so that LVS still matches.
The model reads Cs from the extraction, 1.59 fF in place of 18.21 fF, and its signal after a
10 us hold at ff_hot falls from 126.53 mV to 18.23 mV, under the 48 mV of model_signal_10us
(``signoff sim signoff/meabit.toml model --corner ff_hot`` on the extracted column and sense
core, with and without the patch, 2026-12-21). A transfer gate drawn as nfet_01v8_lvt does not
serve as the fault. The row needs about 0.6 nA from the storage node over the hold, and a DC
sweep of the single device on the kit's ff_hot models (85 C, wordline and bitline at 0 V, gmin
1e-15 S, 2026-12-21, a run outside the project's benches) gave 10.5 pA at 1.2 V for the lvt
gate of 0.42/1 um, against 3.4 pA for the nfet_01v8, and 64 pA even at 0.15 um length.

.. image:: model_fail_rate.png

.. image:: model_signal_hold.png
