Trim unit too large with a separate switch
==========================================

A trim unit built as an NMOS switch in front of a MOS capacitor carried the switch's own
channel and junction as well as the capacitor, and the smallest unit came to 1.9 fF on a node
of about 18 fF. The first step would have been several times the wanted 3.5 mV.

Each unit is now one MOS capacitor whose gate is the trim bit and whose source and drain are
on the latch node. Selected, its gate is at vdd over a channel near VDD/3 and it is in strong
inversion at every corner; deselected, only its overlap and junctions remain. In the first cut,
with nfet_01v8 units, the smallest unit was 0.46 fF and the first step 5.9 mV at tt. The units
are now nfet_01v8_lvt, weighted by gate length on one strip (see the note on the trimmed
residual).

The junctions of the deselected units still load the latch node (see the bitline capacitance
note). Figures are from the schematic, in the sense core's development decks.
