Bitline capacitance over 40 fF
==============================

The bitline plus latch capacitance is over 40 fF. It is the charge that the line takes for a
slow 100 mV step with iso open, so it holds the line and the latch node behind the isolation
gate, at trim code 0 and with the full bank of 15 units on sa. The worst case is ss_cold with
the full bank, where the MIM plates and the junctions are largest.

Breakdown
---------

``python3 sizing/bitline_breakdown.py`` removes one group of devices at a time from the schematic
and measures the step again (the line alone with iso held closed, the latch node as the rest).
The schematic carries no wire on the latch node, so the drawn node's wiring is added below from
the extraction (the capacitors of sa in ``signoff extract signoff/sense_core.toml sense_core``,
summed), and the totals are the capacitance bench's on the extracted core. Figures in fF, at the
design as it stands after the third attempt.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Part
     - tt
     - ss_cold
   * - bitline wire, 72 um of met2
     - 9.36
     - 9.36
   * - 31 load cells (drains and gate overlap)
     - 7.51
     - 8.12
   * - active cell
     - 0.24
     - 0.26
   * - write driver
     - 0.80
     - 0.87
   * - precharge and equalize switches
     - 0.66
     - 0.72
   * - isolation gate, line side
     - 1.00
     - 1.16
   * - **line**
     - **19.58**
     - **20.50**
   * - firing pair (one gate, one drain)
     - 3.77
     - 3.14
   * - restoring pair
     - 1.41
     - 1.51
   * - trim bank at code 0
     - 1.68
     - 1.82
   * - half units
     - 0.88
     - 0.95
   * - output buffer
     - 1.82
     - 1.64
   * - isolation gate channel
     - 1.26
     - 1.18
   * - **latch node's devices, code 0**
     - **10.83**
     - **10.24**
   * - full bank on sa, added
     - 5.49
     - 5.69
   * - schematic, full bank
     - 35.90
     - 36.44
   * - drawn latch node wiring (extracted)
     - 11.63
     - 11.63
   * - **bitline plus latch, full bank, extracted core**
     - **47.42**
     - **47.76**

On the extracted core the row reads 47.4 fF at tt, 47.8 fF at ss_cold, 47.4 fF at ff_hot,
45.5 fF at sf_hot and 51.1 fF at fs_cold. ff_hot reads 47.4 fF at code 0 but 40.5 fF with the
full bank, which a capacitance alone cannot give, so the bench's slow step takes in something
else there (leakage at 85 C is one candidate). This was not analysed, and the worst figure comes
from fs_cold, a cold corner.

Attempts
--------

The first cut had 51.9 fF at tt with the trim code at zero and 62.3 fF at fs_cold. Its line was
32.4 fF and its latch node 19.5 fF, of which 9.4 fF was the deselected trim bank.

The second attempt shared one bitline contact between neighbouring cells, took the precharge
and equalize switches to the minimum and built each trim bank as one strip weighted by gate
length. The trim step then grew to 11.3 mV, so a 1.7 um cap_mim_m3_1 on each latch node was
added to set it, and the row stood at 58.2 fF at ss_cold with the full bank.

The third attempt places the 32 cells 16 on each side of the line, which takes the wire from
136 um to 72 um (17.6 fF to 9.4 fF). It sizes the write driver for 80% of the swing in 1 ns
instead of 0.3 ns, because the latch fires only some 1.5 ns after the wordline (2.3 fF to
0.9 fF). The restoring pair is now the second stage of a deliberate preamplifier and latch
(see the note on the firing pair), so its offset reaches the input divided by the preamplifier's
gain, and it shrinks from 1.68/0.3 um to 0.84/0.3 um. On the schematic, with 1.6 um node plates
and the 1.5 fF wire estimate, the row stood at 46.4 fF at ss_cold with the full bank, from
58.2 fF, and the line at 20.5 fF.

The drawn latch node then carried 11.6 fF of wiring, more than the plate and the estimate
together (7.6 fF at tt), so the plates were removed and the drawn wiring now sets the trim step
(see the note on the latch node wiring). The row stands at 51.1 fF at fs_cold on the extracted
core, which is the figure that counts.

What 40 fF takes
----------------

The 11.1 fF still to go can come only from the latch node. Its devices and the line already
make 36.4 fF at ss_cold with the full bank, so the drawn node could add at most 3.6 fF. A node
that light makes the first trim step grow from about 5 mV to 8.2 mV at tt (the schematic
without plates or wiring), so the half-step search would leave up to about 4.1 mV there
against the 3 mV limit on the trimmed offset. The node's capacitance is what the step needs,
and it is also what the row counts.

A unit shifts the offset by about (dC/C) X, with X near 0.3 V at tt. X is set by how far the
nodes' common mode moves before the preamplifier has gain. In the first 0.3 ns after the header
opens, tail_p jumps and lifts both nodes by about 0.2 V through the pair's gate capacitance
while the pair carries almost no current. Without plates, a fixed 0.43 fF capacitor on sa moved the offset by
9.6 mV against 8.2 mV for a unit of the bank, and neither a wider or shorter firing pair, half or 1.5 times
the header current nor a header with its switch on the supply side changed the step by more
than 10%. A plate-free node therefore needs a smallest unit near 0.25 fF, where the kit's
smallest nfet_01v8_lvt (0.42 by 0.15 um) switches 0.43 fF. One way is a bank that couples to
each node through a series capacitor, whose units shrink by (Cc/(Cc + Cb)) squared at the cost
of a compressed code scale. That is a change of the trim bank and its layout and has not been
tried, so the row stays open with its best figure of 46.4 fF.

The first and second attempts' figures are from the schematic, from their ``signoff run`` and
from ``signoff sim`` of the capacitance and trim_range benches. The breakdown is from the
schematic by ``sizing/bitline_breakdown.py`` on 2026-12-20, the wiring from the extracted core,
and the row's figures from ``signoff sim signoff/meabit.toml capacitance`` at each corner with
the extracted core and the other blocks schematic, on 2026-12-20. The steps and variants come from
development decks of the trim fixture with the range bisection at tt, ss_cold and ff_hot,
which were not kept.
