Bitline capacitance over 40 fF
==============================

The first cut's bitline plus latch capacitance is 51.9 fF at tt with the trim code at zero and
58.7 fF with the full bank on sa, and 62.3 fF at fs_cold, against 40 fF at every corner. The
line itself with its 32 cells, wire and write driver is 30.4 fF. The latch node sa adds
18.3 fF, of which 9.5 fF is the deselected trim bank, whose units put both junctions on sa,
and the full bank adds 6.95 fF more.

This row is open. Figures are from the schematic, in the ``signoff run`` recorded in the
README (capacitance bench) and, for the split, from an AC run of the blocks alone at tt.
