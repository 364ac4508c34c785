Line capacitance read through the probe resistor
================================================

The line capacitance bench of the drawn column first stepped bl through a res_high_po of 1 by
3 um, the probe of the capacitance bench. On a column replaced by exactly 12 fF on bl
(``tests/cases/line_cap_known.spice``) it read 12.54 fF at tt. The resistor's own capacitance
to the substrate is charged by the same probe current, and about half of it sits on the line
side, so the bench counted it with the line.

The probe is now a res_high_po of 0.35 by 1 um, which reads 12.11 fF on the same 12 fF, within
1% of it. The unit test holds the bench to 0.25 fF of the known capacitor. The capacitance
bench's bitline figure still carries the larger resistor.

Figures are from ``python3 -m pytest -s tests/test_bitcell_column.py`` at tt on 2026-12-21, on
the test's own capacitor, not on a netlist of the column.
