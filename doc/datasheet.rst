Meabit datasheet
================

Meabit is a 1T1C embedded DRAM column macro for SKY130, made for the register banks of an
accelerator. One column holds 32 rows. Each cell is a cap_mim_m3_1 of 19.85 fF behind an
nfet_01v8 transfer gate of 0.42/1 um, with its wordline at VDD. The bitlines are precharged to
VDD/3, which lies between ground and the degraded one that the transfer gate stores, so a one and
a zero both give a signal against a matched reference half-line. NMOS isolation gates lead the
signal into a latch, which integrates it in a current-limited PMOS pair and latches it in a
restoring NMOS pair. A signed 5-bit bank of MOS capacitors on the latch nodes cancels the latch's
offset. The bank is set once in production by a successive-approximation search, and the code is
kept in fuses. The column is read and written at 50 MHz from 1.62 to 1.98 V over 0 to 85 C.

Figures in this datasheet come from ngspice runs of the blocks as hand-written schematics with
estimated wire loads, with the extractions of the drawn sense core and bitcell column in place
of their schematics, unless a figure says that it comes from the model. Each table names its
run.

Block diagram
-------------

::

     clk we din sel tm          trim[4:0]                          dout
      |  |   |   |   |              |                               ^
   +--v--v---v---v---v--------------v-------------------------------+---+
   | column_ctrl: input hold latches, interlocks, wordline buffers,     |
   | trim decode, dout latch                                            |
   +--+------+------+------+-------+--------------+-----------------^--+
      |pre   |acc   |wl    |dwl    |wen,wd,wdb    |trimp,trimn      |sao
      |   +--v------+------+--+    |          +---v-----------------+--+
      |   | iso_timer         |-iso,saeb,done>| sense_core             |
      |   | starved delay,    |-----vbp------>| precharge, equalize,   |
      |   | Schmitt, done     |<--sao,sabo----| iso gates, latch, trim |
      |   +-------------------+          |    +--+--------+---------+--+
      |        wl, dwl                   |       |bl      |blb      |vpre
   +--v--------v----------------+  +-----v----+  |        |   +-----+------------+
   | bitcell_column             |  |write_    |--+--------+   | precharge_source |
   | bl: active cell, 31 loads  |--+driver    |  |        |   | 1/3 res_high_po, |
   | blb: dummy, 31 loads       |----------------+--------+   | lvt OTA follower,|
   | dummy reset to vpre on pre |<--------------------- vpre -| reservoir C      |
   +----------------------------+                             +------------------+

The trim search (``trim_sar``) sits beside the column during production test. It drives the
column's ``tm`` and ``trim[4:0]`` and reads ``dout``.

Pins
----

Column
~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - High half: access. Low half: precharge.
   * - we
     - in
     - Write enable. Taken by a latch that is transparent while clk is low, and held through the
       access half.
   * - din
     - in
     - Write data, taken as ``we`` is.
   * - sel
     - in
     - Row select of the active row, taken as ``we`` is.
   * - tm
     - in
     - Trim mode, taken as ``we`` is. No wordline rises, and the latch decides on its own offset.
       Half a trim unit is switched onto the node opposite the bank in use.
   * - trim[4:0]
     - in
     - Sign and magnitude of the trim code. ``trim[4]`` low puts ``trim[3:0]`` units on sa (the
       bl side), which raises the input offset. ``trim[4]`` high puts them on sab, which lowers
       it. Static, from the fuses.
   * - dout
     - out
     - Data of the last access, read or write, taken when done rises and held until the next
       access. In trim mode a one means that the code must rise.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

Trim search
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - The column's clock. Registers change on its falling edge.
   * - rst_n
     - in
     - Asynchronous reset, active low.
   * - start
     - in
     - Test pin. A rising edge starts one search, through two synchronising flip-flops.
   * - dout
     - in
     - From the column's ``dout``.
   * - tm
     - out
     - To the column's ``tm``. High during the 75 accesses of the search.
   * - trim[4:0]
     - out
     - To the column's ``trim[4:0]`` during the search. Holds the code found afterwards.
   * - fuse[4:0]
     - out
     - The code found, for the fuses.
   * - valid
     - out
     - High once ``fuse`` holds the code of the last search.

The production sequence is given in the trim procedure of this manual.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Least
     - Typical
     - Greatest
   * - Supply
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 85 C
   * - Clock
     -
     -
     - 50 MHz, 50% duty
   * - Trim conditions
     -
     - 27 C, 1.8 V
     -

The corners of the runs are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistors and
capacitors), ff_hot (1.98 V, 85 C, low resistors and capacitors), sf_hot (1.62 V, 85 C) and
fs_cold (1.98 V, 0 C).

Cycle
-----

Each clock cycle is one access. While clk is low the lines are precharged and equalized to
VDD/3, the latch nodes are precharged to the same level by switches of their own, the dummy cell
is reset to the precharge level and the inputs pass into their hold latches. When clk rises,
precharge falls, and only then does ``acc`` rise. The wordline of the selected row and the dummy
wordline rise with it, and the cell shares its charge with bl while the dummy holds blb at the
precharge level. The isolation timer lets the signal develop for a fixed delay and then closes
the isolation gates, which cuts the line's capacitance off the latch and fires it. The dummy
wordline falls as the latch fires. Once the latch has decided, done rises, dout takes the
decision, and the isolation gates reopen so that the latch restores the cell (or, in a write,
the write driver sets the line and the latch follows). When clk falls the wordlines fall, and
precharge returns only after wl, dwl and wen are low.

::

              access half                            precharge half
   clk    ___/''''''''''''''''''''''''''''''''''''''\______________________/'''
   pre    ''''\____________________________________________/''''''''''''''''\__
   wl     _____/'''''''''''''''''''''''''''''''''''''''\_________________________
   bl     ====X charge sharing X latch restores the cell   X precharge to VDD/3
   iso    ''''''''''''''''\_______/''''''''''''''''''''''''''''''''''''''''''''
   done   ______________________/'''''''''''''''''''''''''''\____________________
   dout   XXXXXXXXXXXXXXXXXXXXXX> new data, held until the next access
              |<-- read access -->|

At tt the isolation gates close 2.0 ns after clk rises and reopen 1.3 ns later. The read access,
from the wordline at 50% to dout at 50%, is 2.67 ns at tt and 4.65 ns at ss_cold, the slowest
corner, against 6 ns (CI run of 2026-12-21). The read of a one and of a zero at tt are plotted
below (run ``make datasheet-plots``, 2026-12-21, extracted sense core and bitcell column, the
other blocks schematic). bl and blb are the line nodes at the sense core.

.. image:: read_waveforms.png

Electrical characteristics
--------------------------

The table gives every row of the column's configuration with its limit and its worst figure at
each corner. Over mismatch samples the worst sample is given. The offset rows use 20 samples at
each corner, and ``trim_loop_crossing`` uses the samples its row names. A row marked "not run" at a
corner is held at fewer corners by its definition, and "none" marks a figure that the run did not
give. The Source column says whether a figure comes
from the schematic, the extracted core or the model.

.. results: made by doc/results.py from signoff/meabit.toml and build/signoff/meabit/spec/values.csv

.. list-table:: Figures of meabit.toml (CI, 2026-12-23, signoff run)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
     - Source
   * - function_typical
     - at most 0 bits
     - 0
     - not run
     - not run
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - function
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - bitcell column and sense core extracted, the rest schematic
   * - read_access
     - at most 6 ns
     - 2.639
     - 4.546
     - 1.74
     - 3.094
     - 2.255
     - bitcell column and sense core extracted, the rest schematic
   * - signal_one
     - at least 40 mV
     - 116.5
     - 85.27
     - 121.6
     - 107.3
     - 125.2
     - bitcell column and sense core extracted, the rest schematic
   * - power
     - at most 0.4 mW
     - 0.2196
     - not run
     - not run
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - hold_10us
     - at most 0 bits
     - not run
     - not run
     - 0
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - offset_trimmed_typical
     - at most 3 mV
     - 2.223 (20 runs)
     - not run
     - not run
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - offset_trimmed
     - at most 8 mV
     - 2.223 (20 runs)
     - 4.497 (20 runs)
     - 4.251 (20 runs)
     - 4.497 (20 runs)
     - 3.629 (20 runs)
     - bitcell column and sense core extracted, the rest schematic
   * - offset_untrimmed_sigma
     - reported, mV (stretch)
     - 11.96
     - not run
     - not run
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - trim_range
     - at least 45 mV
     - 61.72
     - 54.28
     - 74.23
     - 58.18
     - 67.96
     - bitcell column and sense core extracted, the rest schematic
   * - cell_cap
     - at most 20 fF
     - 19.85
     - not run
     - not run
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - bitline_cap
     - at most 40 fF
     - 41.24
     - 38.46
     - 51.29
     - 38.25
     - 46.96
     - bitcell column and sense core extracted, the rest schematic
   * - follower_pm_lines
     - at least 55 deg
     - 84.52
     - 85.96
     - 84.23
     - 84.42
     - 84.79
     - bitcell column and sense core extracted, the rest schematic
   * - follower_pm_open
     - at least 55 deg
     - 81.82
     - 83.16
     - 81.24
     - 81.98
     - 81.8
     - bitcell column and sense core extracted, the rest schematic
   * - follower_settle
     - at most 8 ns
     - 3.382
     - 4.916
     - 2.799
     - 3.992
     - 3.093
     - bitcell column and sense core extracted, the rest schematic
   * - follower_level
     - at most 20 mV
     - 0.8009
     - 2.963
     - 5.815
     - 1.438
     - 0.9649
     - bitcell column and sense core extracted, the rest schematic
   * - model_signal
     - at most 15 %
     - 5.15
     - 2.417
     - 13.1
     - 5.062
     - 5.582
     - model, from block runs (bitcell column and sense core extracted, the rest schematic)
   * - trim_logic_bench
     - at most 0 cases
     - 0
     - not run
     - not run
     - not run
     - not run
     - RTL and kit-cell netlist in Icarus
   * - trim_logic_reset
     - at most 0 bits
     - 0
     - not run
     - not run
     - not run
     - not run
     - RTL and kit-cell netlist in Icarus
   * - trim_setup_slow
     - at least 0 ns
     - 0.3198
     - not run
     - not run
     - not run
     - not run
     - routed layout, OpenROAD
   * - trim_setup_fast
     - at least 0 ns
     - 2.37
     - not run
     - not run
     - not run
     - not run
     - routed layout, OpenROAD
   * - trim_hold_slow
     - at least 0 ns
     - 0.5239
     - not run
     - not run
     - not run
     - not run
     - routed layout, OpenROAD
   * - trim_hold_fast
     - at least 0 ns
     - 0.1247
     - not run
     - not run
     - not run
     - not run
     - routed layout, OpenROAD
   * - trim_route
     - at most 0 markers
     - 0
     - not run
     - not run
     - not run
     - not run
     - routed layout, OpenROAD
   * - hold_50us
     - at most 0 bits (stretch)
     - not run
     - not run
     - 0
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - function_100mhz
     - at most 0 bits (stretch)
     - 0
     - not run
     - not run
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - decision_separation
     - at least 15 mV
     - 32.16
     - 45.42
     - 16.63
     - 25.98
     - 27.2
     - bitcell column and sense core extracted, the rest schematic
   * - latch_noise
     - reported, mV (stretch)
     - 0.659
     - not run
     - not run
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - read_pedestal
     - reported, mV (stretch)
     - 5.229
     - 3.958
     - 4.454
     - 4.944
     - 5.11
     - bitcell column and sense core extracted, the rest schematic
   * - trim_edge
     - at most 8 mV
     - 1.461
     - 5.67
     - 5.657
     - 3.039
     - 5.284
     - bitcell column and sense core extracted, the rest schematic
   * - trim_history
     - at most 0 errors
     - 0 (20 runs)
     - not run
     - 0 (20 runs)
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - latch_start
     - at most 1 mV
     - not run
     - 0.0237 (20 runs)
     - not run
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - function_history
     - at most 0 bits
     - not run
     - 0 (20 runs)
     - not run
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - trim_loop_crossing
     - at most 0 errors
     - 0 (2 runs)
     - not run
     - not run
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - read_residual_typical
     - at most 3 mV
     - 1.9 (20 runs)
     - not run
     - not run
     - not run
     - not run
     - bitcell column and sense core extracted, the rest schematic
   * - read_residual
     - at most 8 mV
     - 1.9 (20 runs)
     - 3.086 (20 runs)
     - 5.025 (20 runs)
     - 3.538 (20 runs)
     - 3.654 (20 runs)
     - bitcell column and sense core extracted, the rest schematic
   * - read_trim_range
     - at least 45 mV
     - 56.28
     - 50.19
     - 64.29
     - 52.87
     - 59.99
     - bitcell column and sense core extracted, the rest schematic
   * - bitline_cap_code0
     - at most 40 fF
     - 39.68
     - 40.77
     - 42.87
     - 38.13
     - 42.41
     - bitcell column and sense core extracted, the rest schematic
   * - model_signal_10us
     - at least 48 mV
     - not run
     - not run
     - 137.1
     - not run
     - not run
     - model, from block runs (bitcell column and sense core extracted, the rest schematic)

.. end of results

The drawn sense core is also judged alone, on its extraction, by ``signoff/sense_core.toml``.

.. results: made by doc/results.py from signoff/sense_core.toml and build/signoff/sense_core/spec/values.csv

.. list-table:: Figures of sense_core.toml (CI, 2026-12-23, signoff run)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
     - Source
   * - core_trim_range
     - at least 45 mV
     - 62.28
     - 54.86
     - 75.76
     - 58.82
     - 68.72
     - extracted
   * - core_offset
     - at most 1.5 mV
     - 0.453
     - 0.453
     - 0.649
     - 0.453
     - 0.649
     - extracted
   * - core_trim_range_well
     - at least 45 mV
     - 58.96
     - 52.72
     - 72.43
     - 56.42
     - 63.83
     - extracted

.. end of results

The drawn bitcell column is judged alone on its extraction by ``signoff/bitcell_column.toml``.

.. results: made by doc/results.py from signoff/bitcell_column.toml and build/signoff/bitcell_column/spec/values.csv

.. list-table:: Figures of bitcell_column.toml (CI, 2026-12-23, signoff run)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
     - Source
   * - line_cap
     - at most 16 fF
     - 13.22
     - 13.87
     - 12.55
     - 12.32
     - 14.02
     - extracted

.. end of results

Open items
~~~~~~~~~~

Bitline plus latch capacitance is over its limit. The worst figure is 51.3 fF at ff_hot (CI run
in the README) against 40 fF, on the extracted column and compact core with the full trim bank
and the firing pair's well junction added, after five recorded attempts. The firing pair's
floating tail takes charge from the stepped node, the more the larger the tail's own
capacitance, and the well junction adds to that. The design-failure note on the bitline
capacitance gives the breakdown, the budget at 38 fF and what remains. The signal rows and the
offset rows are met with this capacitance. The bench's figure also reads low, by 2.6 to 5.8 fF,
because it subtracts the recovery current of the precharge switches as if it were a constant
leak, so the figures at ss_cold and sf_hot meet 40 fF only through that error (the design-
failure note on the latch node precharge). At code 0, as a small-signal figure at 10 MHz with
the well junction, the line and latch come to 38.1 fF at sf_hot, 39.7 fF at tt and 40.8 to 42.9
fF at the other corners (row bitline_cap_code0, open, the same run).

A read restores a one through the isolation gate. With standard gates it returned to 0.70 V at
ss_cold against 0.80 V from a write, and the next read then gave about 53 mV (the note on the
latch node precharge). The lvt gates of the present core pass a higher level, which has not been
measured. An untrimmed die whose offset exceeds the signal of such a read reads the restored one
as zero. None of the 20 untrimmed dice of row function_history does so at ss_cold (CI run in the
README). Trimmed, as every die is in production, the offset is far under the signal.

Magic extracts no junction between the firing pair's own well and the substrate. The sense core's
rows are therefore also run with the kit's junction model added at the drawn well's size
(``core_trim_range_well``).

Offset and trim
---------------

Unless a figure names a read, the offsets of this section are those of the latch fixture, the
difference of bl and blb, held on the sense core's line pins through 10 kohm, at which the latch
decides one and zero equally, with the wordlines low and every access fresh from the operating
point. The untrimmed sigma, the steps, the trim range and the residual below, and the rows
offset_untrimmed_sigma, trim_range, offset_trimmed_typical, offset_trimmed and trim_edge of the
table above, are taken that way. A read of a row with wl and dwl raised gives other figures,
which the next paragraph gives.

Untrimmed, the latch's input offset has a sigma of 12.0 mV over 20 mismatch samples at tt (CI
run in the README, extracted column and core). The trim bank moves the offset by 3.3 to 4.4 mV a
code at tt and 2.5 to 3.9 mV at ss_cold (``make trim-steps`` on the core before the restoring
pair's tail hold and the present trim units, 2026-12-21), in a slightly compressive curve, and
spans at least 52.3 mV each way at every corner against the specification's 45 mV (ss_cold, the
same run). The search takes each of its decisions by a majority of 15 trim-mode reads, against
the latch's noise of about 0.7 mV rms at its input (an estimate from .noise, 0.65 mV at tt,
which the trim bench runs on its own netlist and adds to every read). After trim at 27 C and 1.8
V the residual is at most 2.16 mV at tt and 4.81 mV at the worst corner (ss_cold), against 3 mV
and 8 mV. Two dice at the edge of the range, with a fixed threshold shift on one firing-pair
device worth +45 and -45 mV at 27 C and 1.8 V, keep at most 7.43 mV at any corner (ss_cold and
fs_cold, the same run). The plot gives the offset at every code without mismatch at three
corners (run ``make datasheet-plots``, 2026-12-21, extracted core and column, on the core before
the restoring pair's tail hold and the present trim units). Because the code is found at 27 C,
the residual at another corner follows from the change of the step between the trim conditions
and that corner.

In use, the offset that the code leaves is that of a read of a row, with wl and dwl raised,
taken as bl minus blb at the sense core's pins when iso falls, at which the read decides one and
zero equally. Trimmed in closed loop by back-to-back trim-mode accesses at 27 C and 1.8 V, as in
production, 20 dice keep at most 2.11 mV in a read at tt and 5.23 mV at the worst corner
(ff_hot), after an access or in the first read after an idle (rows read_residual_typical and
read_residual, CI run in the README). The search decides in trim mode, so the code is the one
nearest zero offset in trim mode, and need not be the nearest in a read. Both of the latch's
tails are held at vpre while pre is high, so a read fires from the same state after an access
and after an idle, and no die moves by more than 0.44 mV between the two (the same runs, 0.32 mV
at tt). In a read, with the firing pair's well junction added, the bank moves the offset 7 to
13% less than on the fixture, and the smaller bank spans at least 48.5 mV at every corner
(ss_cold, row read_trim_range, the same run).

A read also carries its own pedestal, which the trim does not see because trim mode raises
neither wordline: with wl and dwl raised and the active cell held at the precharge level, bl
leads blb by 3.9 to 5.2 mV when iso falls (row read_pedestal, CI run in the README), in the
direction of a one.

The column model estimates the same quantities from block runs (``make model-plots``,
2026-12-21, on the core before the restoring pair's tail hold). Its offset before trim, from the
mismatch of the firing and restoring pairs, has a sigma of 9.8 to 11.1 mV over the corners,
against the 12.0 mV of the transistor samples at tt. Its residual after a trim at 27 C and 1.8 V
has a sigma of 1.1 mV at tt and at most 1.9 mV (ff_hot).

.. image:: trim_offset.png

Retention and refresh
---------------------

Retention and the fail rate against the refresh interval come from the column model
(``model/``, described in the column model chapter of this manual), whose parameters come from
block runs at each corner with the extracted sense core and bitcell column and the other blocks as
schematics. The
model's read signal is held within 15% of the transistors' at every corner (row model_signal).
The figures below are from ``make model-plots``, 2026-12-21, on the present core.

A one is stored at 806 mV (ss_cold) to 1219 mV (ff_hot). With the wordline and bitline at 0 V
its storage node leaks 3.6 pA at ff_hot and 6.1 pA at sf_hot, and less than 0.1 pA at the
other corners. After a 10 us hold the model's signal of a one at ff_hot is 134.1 mV, against the
48 mV of the project's row (the 40 mV signal limit plus the 8 mV trimmed-offset limit). The
transistor run of the same hold (row hold_10us) reads the one correctly, and so does its 50 us
goal. The cell, its stored level and its leakage are those of the former core, on which the signal
at sf_hot, the corner that leaks most, stayed above 48 mV up to about 800 us (``make model-plots``
on the former core, 2026-12-21); that hold was not read off the present run.

A read fails when the signal and its noise do not exceed the residual offset after trim. The
offset is taken as Gaussian, with a sigma of 1.1 to 1.9 mV after trim, and the noise of this
clocked circuit is an estimate from .noise (kT/C of the lines and the latch nodes, the
follower's output noise), about 0.8 mV rms. At a refresh interval of 10 us or of 50 us the
predicted fail probability of a read is below 1e-667 at every corner (least margin at ss_cold,
where the signal of a fresh one is smallest). These figures rest on the Gaussian tails and say
only that the hold is not what limits the column at these intervals. On the former core, after a
50 us hold the model's signal of a one lay within 4 mV of that of a fresh one at every corner.

.. image:: model_fail_rate.png

.. image:: model_signal_hold.png

Power
-----

The column draws 0.220 mW from its supply at tt while it writes and reads the checkerboard and
its inverse at 50 MHz (column bench, CI run of 2026-12-21), against 0.4 mW. The figure includes
the precharge follower's bias, whose tail takes 45 uA at ss_cold so that the lines settle after a
write within the 8 ns of precharge, the isolation timer's bias leg and the control logic.

Area and layout
---------------

The sense core, with its precharge and equalize switches, the latch nodes' precharge switches,
tail holds, isolation gates, latch and trim bank, is drawn by ``layout/sense_core.py``, 16.17 um
by 30.95 um (500 um2). Its firing pair has four fingers a device in one row and its restoring
pair is a cross-coupled quad over two rows, so both share one centroid, and the trim banks are
mirror pairs. The latch rows share their track regions, so each latch node runs from the
isolation gates' track to the output buffer's gate track. The core's tracks, but for the tap rows', and
the latch nodes' met2 spines are of the minimum width between their contacts, which lightens the
nodes. The bitcell column is drawn by ``layout/bitcell_column.py``, 40.0 um by 32.8 um (1,312
um2). Each line runs up a channel with two plates abreast on either side, so its 32 cells take
eight rows and 38 um of met2. Both extractions are clean in DRC (KLayout and Magic) and match
their schematics in LVS. The write driver, isolation timer, precharge source and control logic
are not drawn.

.. image:: sense_core_layout.png

.. image:: bitcell_column_layout.png
