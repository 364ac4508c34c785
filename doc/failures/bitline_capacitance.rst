Bitline capacitance over 40 fF
==============================

The bitline plus latch capacitance is over 40 fF at every corner. The first cut had 51.9 fF at
tt with the trim code at zero, 58.7 fF with the full bank on sa, and 62.3 fF at fs_cold. Its
line side (wire, 31 drains, write driver and precharge switches) was 32.4 fF and its latch
node 19.5 fF, of which 9.4 fF was the deselected trim bank, whose units each put two junctions
on sa.

The second attempt shares one bitline contact between neighbouring cells, narrows the
precharge and equalize switches to the minimum, and builds each trim bank as one strip whose
units are weighted by gate length, so that the deselected bank loads sa with the junctions of
one unit. That took the line side to 28.7 fF at tt, but the trim step then grew to 11.3 mV,
because the shift of a unit falls as the latch node grows. Lowering the header current, a
wider or narrower firing pair and holding the restoring tail high moved the step by 12% at
most. A 1.7 um cap_mim_m3_1 on each latch node now sets the step, which the trim rows need,
and the row stands at 58.2 fF at ss_cold with the full bank.

The row is open after these two attempts. The line side alone uses 28.7 fF of the 40, so a
further attempt must either shorten the line's wire and drains or use a latch whose offset
moves more for a given capacitance step.

Figures are from the schematic: the first cut's from the ``signoff run`` of the first cut, the
breakdown and the second attempt's from ``signoff sim`` of the capacitance and trim_range
benches with devices taken out one at a time, and the final figure from the ``signoff run``
recorded in the README.
