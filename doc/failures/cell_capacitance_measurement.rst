Cell capacitance measured through the line
==========================================

The capacitance bench first took the cell as the extra charge that the line delivered with wl
high, and read 23.8 fF at tt, over the 20 fF limit, for a 19.85 fF capacitor. With the
transfer gate on, its channel (0.42 by 1 um, about 3.6 fF) follows the line too, so the line's
charge counted it.

The bench now integrates the current of the storage capacitor itself while the cell follows a
100 mV step, and divides by the storage node's own step. It reads 19.85 fF at tt. The line's
charge is still used for the bitline figure.

Figures are from ``signoff sim signoff/meabit.toml capacitance --corner tt``, schematic.
