Bitline capacitance over 40 fF
==============================

The bitline plus latch capacitance is over 40 fF. It is the charge that the line takes for a
slow 100 mV step with iso open, so it holds the line and the latch node behind the isolation
gate, at trim code 0 and with the full bank of 15 units on sa. The worst case is ss_cold with
the full bank, where the MIM plates and the junctions are largest.

Breakdown
---------

``python3 sizing/bitline_breakdown.py`` removes one group of devices at a time and measures the
step again (the line alone with iso held closed, the latch node as the rest). Figures in fF,
schematic, at the design as it stands after the third attempt.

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
     - 4.98
     - 3.99
   * - restoring pair
     - 1.44
     - 1.54
   * - trim bank at code 0
     - 1.68
     - 1.82
   * - half units
     - 0.88
     - 0.95
   * - node plate, 1.6 um
     - 6.12
     - 7.59
   * - output buffer
     - 1.81
     - 1.55
   * - estimated wire
     - 1.50
     - 1.50
   * - isolation gate channel
     - 1.25
     - 1.25
   * - **latch node, code 0**
     - **19.66**
     - **20.19**
   * - full bank on sa, added
     - 5.50
     - 5.69
   * - **bitline plus latch, code 0**
     - **39.24**
     - **40.69**
   * - **bitline plus latch, full bank**
     - **44.73**
     - **46.38**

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
gain, and it shrinks from 1.68/0.3 um to 0.84/0.3 um. The row stands at 46.4 fF at ss_cold with
the full bank, from 58.2 fF, and the line is 20.5 fF.

What 40 fF takes
----------------

The 6.4 fF still to go can come only from the latch node, and only the node plates are that
large. Without them the bitline is about 38.8 fF at ss_cold, but the first trim step grows from
5.1 mV to 8.2 mV at tt, so the half-step search leaves up to about 4.1 mV there against the
3 mV limit on the trimmed offset.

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

Figures are from the schematic. The first and second attempts' figures come from their
``signoff run`` and from ``signoff sim`` of the capacitance and trim_range benches. The breakdown
comes from ``sizing/bitline_breakdown.py`` on 2026-12-20. The steps and variants come from
development decks of the trim fixture with the range bisection at tt, ss_cold and ff_hot,
which were not kept.
