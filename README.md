# Meabit

Meabit is a 1T1C embedded DRAM column macro for SKY130, made for the register banks of an
accelerator. One column holds 32 rows. Each cell is a cap_mim_m3_1 of 19.85 fF behind an
nfet_01v8 transfer gate of 0.42/1 um, with its wordline at VDD. The bitlines are precharged to
VDD/3, which lies between ground and the degraded one that the transfer gate can store, so a
one and a zero both give a signal of useful size against a matched reference half-line. A
cross-coupled latch behind NMOS isolation gates resolves that signal, and a signed 5-bit bank
of MOS capacitors on the latch nodes cancels its offset once in production. The column is read
and written at 50 MHz from 1.62 to 1.98 V over 0 to 85 C. The sense core and the bitcell column
are drawn by gdstk scripts, and every row of the column is signed off with their extractions in
place of their schematics.

## Block diagram

```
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
```

Each analog block is one hand-written SPICE subcircuit under `spice/`, with the reason for each
size beside the device. `spice/column.spice` connects them with the control logic, which is
synthesised by Yosys from `rtl/column_ctrl.sv` to sky130_fd_sc_hd cells.

| Block | Contents |
|---|---|
| bitcell_column | bl: the active cell and 31 load cells; blb: a dummy cell on dwl and 31 loads; a switch on pre resets the dummy's storage node to vpre; drawn in `layout/bitcell_column.py` |
| precharge_source | three matched res_high_po segments give VDD/3; a five-transistor OTA with a pfet_01v8_lvt pair and a 45 uA tail (at ss_cold) and an nfet_01v8_lvt mirror follows it into a 280 fF reservoir |
| write_driver | tri-state inverters drive bl and blb from the write data while wen is high |
| sense_core | lvt precharge and equalize switches for the lines and lvt switches that precharge the latch nodes to vpre, NMOS isolation gates, a preamplifier pair (pfet_01v8_lvt in a well of its own) fired through a header limited by vbp, a restoring NMOS pair that latches the preamplified difference when the full-strength header and footer close at done, switches that hold the firing pair's tail at vpre and the restoring pair's tail with it while pre is high, two trim banks of lvt MOS capacitors (units 2, 4 and 8 single gates, unit 1 and the trim-mode half unit each a pair of gates on one node switched by a bit and its complement), identical output buffers with one minimum gate of each type on the node; drawn in `layout/sense_core.py`, both pairs common-centroid |
| iso_timer | current-starved delay and Schmitt trigger from acc, iso, sae and saeb, the done detector, and the bias leg that gives vbp |

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | High half: access. Low half: precharge. |
| we | in | Write enable. Sampled when clk rises by a latch that is transparent while clk is low, and held through the access half. |
| din | in | Write data, sampled as we is. |
| sel | in | Row select of the active row, sampled as we is. |
| tm | in | Trim mode, sampled as we is: an access with no wordline, in which the latch decides on its own offset. Half a trim unit is taken off the node of the bank in use, so that a search ends on the code nearest to zero offset in trim mode. A read's offset differs, and the code need not be the nearest in a read. |
| trim[4:0] | in | Sign and magnitude of the trim code. trim[4] low puts trim[3:0] units on sa (the bl side), which raises the input offset; trim[4] high puts them on sab, which lowers it. Static, from fuses. |
| dout | out | Data of the last access, read or write, taken when done rises and held until the next access. In trim mode a one means that the latch favours a one at zero input, so the code must rise. |
| vdd, vss | supply | 1.62 to 1.98 V. |

## Trim search

The latch's offset is trimmed once in production by `rtl/trim_sar.sv`, a successive-approximation
search that takes each of its five decisions by a majority of 15 trim-mode accesses of the
column, against the latch's noise, and leaves the code on its fuse pins. It runs beside the
column during test and drives the column's `tm` and `trim[4:0]`. `doc/trim_procedure.rst` gives
the production sequence, the reason for the count of reads and the check after fusing.

| Pin | Direction | Function |
|---|---|---|
| clk | in | The column's clock. Registers change on its falling edge, as precharge starts. |
| rst_n | in | Asynchronous reset, active low. |
| start | in | Test pin. A rising edge, through two synchronising flip-flops, starts one search. |
| dout | in | From the column's dout. In trim mode a one asks for a higher code. |
| tm | out | To the column's tm. High during the 75 accesses of the search. |
| trim[4:0] | out | To the column's trim[4:0] during the search, and the code found afterwards. |
| fuse[4:0] | out | The code found, sign and magnitude as on trim[4:0]. |
| valid | out | High once fuse holds the code of the last search. Cleared by reset and at each start. |

The search is checked three ways. A self-checking Icarus testbench (`tb/trim_sar_tb.sv`) runs it
on the RTL and on a netlist of kit cells against a behavioural model of the column's decision in
trim mode, over trim steps 25% beyond the range of the column's corners, offsets beyond the bank
in both signs and a seeded noise on each decision of up to 1 mV rms, and a reset test fails on
any unknown output. `flow/` takes it through the
stock OpenROAD flow for sky130hd at a slow and a fast Liberty corner with a 5% derate. The
`trim_loop` bench synthesises it to kit cells, with three reads a decision, and lets it trim the
transistor column at tt, on two mismatch samples, in one ngspice process. After the search, a
trim-mode access at the code found and one at the next code in the direction that the first
points must decide opposite ways.

## Results

The rows of `signoff/meabit.toml` run the five blocks and the synthesised control logic in
ngspice at the specification's corners, with the extractions of the sense core and the bitcell
column in place of their schematics and the other three blocks as schematics. The Netlist column
says which, per row. Two
rows judge the column model of `model/` (described in `doc/model.rst`): model_signal holds its
bitline signal within 15% of the column's own read at each corner, and model_signal_10us, a row of
the project's own, holds its signal of a one after a 10 us hold at ff_hot to at least 48 mV, the
specification's 40 mV signal limit plus its 8 mV limit on trimmed offset. The trim search's rows
run its testbenches in Icarus and its OpenROAD flow, and trim_loop_crossing, also the project's
own, lets the synthesised search trim the transistor column at tt. trim_edge, the project's own,
trims two dice whose firing pair carries a fixed threshold shift worth +45 mV and -45 mV at
27 C and 1.8 V, and holds what they keep at every corner to the 8 mV limit. trim_history, the
project's own, reads each trimmed die of the offset rows at tt and ff_hot just outside its
residual, in the cycle after an access that decided the other way and after an idle, and counts
the dice that then decide otherwise than when fresh. read_residual_typical and read_residual,
the project's own, trim 20 dice of the column in closed loop at 27 C and 1.8 V on each corner's
process, by back-to-back trim-mode accesses, and hold the offset that the code leaves in a read
of the active row at the corner, after an access and in the first read after an idle, to 3 mV at
tt and 8 mV at every corner. read_trim_range, the project's own, holds each bank's shift of that
offset from code 0 to its full code to the specification's 45 mV, with the firing pair's well
junction added, and bitline_cap_code0 holds the line and latch capacitance at code 0, a
small-signal figure at 10 MHz with the same junction, to its 40 fF. latch_start and function_history, the
project's own, run the column on 20 untrimmed dice at ss_cold through reads that follow writes of
the other data to another row: the first holds the difference of sa and sab as each access
starts to 1 mV, and the second counts read errors. latch_noise reports
the latch's input-referred noise from .noise. The trim and trim_edge benches run the same estimate
on their own netlist at 27 C and 1.8 V, and add it to each of their reads with an allowance for
the firing pair. read_pedestal reports the difference that a read develops on its own, with wl
and dwl raised and the active cell held at the precharge level until the access starts. Trim mode
raises neither wordline, so the trim does not cancel it, and a positive figure favours a one.
The corners are those of the specification (tt, ss_cold, ff_hot,
sf_hot, fs_cold), and the offset rows use 20 mismatch samples at each. The run that made each
table is named in its last column.

<!-- results: made by doc/results.py from signoff/meabit.toml and build/signoff/meabit/spec/values.csv -->
| Row | Limit | Figure | Where | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| function_typical | at most 0 bits | 0 bits | tt | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| function | at most 0 bits | 0 bits | all 5 runs | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| read_access | at most 6 ns | 4.546 ns | ss_cold | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| signal_one | at least 40 mV | 85.27 mV | ss_cold | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| power | at most 0.4 mW | 0.2196 mW | tt | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| hold_10us | at most 0 bits | 0 bits | ff_hot hold_us=10 | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| offset_trimmed_typical | at most 3 mV | 2.223 mV | tt sample 9 | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| offset_trimmed | at most 8 mV | 4.497 mV | ss_cold sample 17 | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| offset_untrimmed_sigma | reported mV | 11.96 mV | tt, sigma of 20 samples | bitcell column and sense core extracted, the rest schematic | reported (stretch) | CI, 2026-12-23, signoff run |
| trim_range | at least 45 mV | 54.28 mV | ss_cold | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| cell_cap | at most 20 fF | 19.85 fF | tt | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| bitline_cap | at most 40 fF | 51.29 fF | ff_hot | bitcell column and sense core extracted, the rest schematic | missed, pending | CI, 2026-12-23, signoff run |
| follower_pm_lines | at least 55 deg | 84.23 deg | ff_hot | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| follower_pm_open | at least 55 deg | 81.24 deg | ff_hot | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| follower_settle | at most 8 ns | 4.916 ns | ss_cold | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| follower_level | at most 20 mV | 5.815 mV | ff_hot | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| model_signal | at most 15 % | 13.1 % | ff_hot | model, from block runs (bitcell column and sense core extracted, the rest schematic) | met | CI, 2026-12-23, signoff run |
| trim_logic_bench | at most 0 cases | 0 cases | one run, no analog corner | RTL and kit-cell netlist in Icarus | met | CI, 2026-12-23, signoff run |
| trim_logic_reset | at most 0 bits | 0 bits | one run, no analog corner | RTL and kit-cell netlist in Icarus | met | CI, 2026-12-23, signoff run |
| trim_setup_slow | at least 0 ns | 0.3198 ns | one run, no analog corner | routed layout, OpenROAD | met | CI, 2026-12-23, signoff run |
| trim_setup_fast | at least 0 ns | 2.37 ns | one run, no analog corner | routed layout, OpenROAD | met | CI, 2026-12-23, signoff run |
| trim_hold_slow | at least 0 ns | 0.5239 ns | one run, no analog corner | routed layout, OpenROAD | met | CI, 2026-12-23, signoff run |
| trim_hold_fast | at least 0 ns | 0.1247 ns | one run, no analog corner | routed layout, OpenROAD | met | CI, 2026-12-23, signoff run |
| trim_route | at most 0 markers | 0 markers | one run, no analog corner | routed layout, OpenROAD | met | CI, 2026-12-23, signoff run |
| hold_50us | at most 0 bits | 0 bits | ff_hot hold_us=50 | bitcell column and sense core extracted, the rest schematic | met (stretch) | CI, 2026-12-23, signoff run |
| function_100mhz | at most 0 bits | 0 bits | tt clock_mhz=100 | bitcell column and sense core extracted, the rest schematic | met (stretch) | CI, 2026-12-23, signoff run |
| decision_separation | at least 15 mV | 16.63 mV | ff_hot | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| latch_noise | reported mV | 0.659 mV | tt | bitcell column and sense core extracted, the rest schematic | reported (stretch) | CI, 2026-12-23, signoff run |
| read_pedestal | reported mV | 5.229 mV | tt | bitcell column and sense core extracted, the rest schematic | reported (stretch) | CI, 2026-12-23, signoff run |
| trim_edge | at most 8 mV | 5.67 mV | ss_cold | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| trim_history | at most 0 errors | 0 errors | all 40 runs | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| latch_start | at most 1 mV | 0.0237 mV | ss_cold sample 19 | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| function_history | at most 0 bits | 0 bits | all 20 runs | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| trim_loop_crossing | at most 0 errors | 0 errors | all 2 runs | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| read_residual_typical | at most 3 mV | 1.9 mV | tt sample 4 | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| read_residual | at most 8 mV | 5.025 mV | ff_hot sample 2 | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| read_trim_range | at least 45 mV | 50.19 mV | ss_cold | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| bitline_cap_code0 | at most 40 fF | 42.87 fF | ff_hot | bitcell column and sense core extracted, the rest schematic | missed, pending | CI, 2026-12-23, signoff run |
| model_signal_10us | at least 48 mV | 137.1 mV | ff_hot | model, from block runs (bitcell column and sense core extracted, the rest schematic) | met | CI, 2026-12-23, signoff run |
<!-- end of results -->

Each drawn block is judged alone by a configuration of its own: DRC in the kit's KLayout deck
and in Magic, an LVS match from netgen, and a row on its extraction at every corner. For the
sense core (`signoff/sense_core.toml`) that is the trim range of the core on a fixture of kit
cells, its systematic offset and its range with the well junction that Magic leaves out.

<!-- results: made by doc/results.py from signoff/sense_core.toml and build/signoff/sense_core/spec/values.csv -->
| Row | Limit | Figure | Where | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| core_trim_range | at least 45 mV | 54.86 mV | ss_cold | extracted | met | CI, 2026-12-23, signoff run |
| core_offset | at most 1.5 mV | 0.649 mV | ff_hot | extracted | met | CI, 2026-12-23, signoff run |
| core_trim_range_well | at least 45 mV | 52.72 mV | ss_cold | extracted | met | CI, 2026-12-23, signoff run |
<!-- end of results -->

![The drawn sense core](doc/sense_core_layout.png)

The bitcell column (`signoff/bitcell_column.toml`) is judged on the capacitance of one line with
its 32 cells. Each line runs up a channel with two plates abreast on either side, so its cells
take eight rows and the line 38 um of met2, clear of the grounded bottom plates.

<!-- results: made by doc/results.py from signoff/bitcell_column.toml and build/signoff/bitcell_column/spec/values.csv -->
| Row | Limit | Figure | Where | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| line_cap | at most 16 fF | 14.02 fF | fs_cold | extracted | met | CI, 2026-12-23, signoff run |
<!-- end of results -->

![The drawn bitcell column](doc/bitcell_column_layout.png)

`signoff/crossings.toml` keeps the crossing of the specification's ranges where a block once
failed (fs at 85 C and 1.62 V), on the extracted core and column. The whole sweep of crossings runs outside
CI and is recorded in `doc/crossings.rst`.

<!-- results: made by doc/results.py from signoff/crossings.toml and build/signoff/crossings/spec/values.csv -->
| Row | Limit | Figure | Where | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| fs_hot_low_function | at most 0 bits | 0 bits | fs_hot_low | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| fs_hot_low_read_errors | at most 0 bits | 0 bits | fs_hot_low | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| fs_hot_low_signal_one | at least 40 mV | 58.81 mV | fs_hot_low | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| fs_hot_low_read_access | at most 6 ns | 2.897 ns | fs_hot_low | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| fs_hot_low_follower_settle | at most 8 ns | 4.155 ns | fs_hot_low | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
| fs_hot_low_follower_level | at most 20 mV | 6.308 mV | fs_hot_low | bitcell column and sense core extracted, the rest schematic | met | CI, 2026-12-23, signoff run |
<!-- end of results -->

The bitline-signal measurement (`benches/bitline_signal.py`) is checked against
deltaV = (Vs1 - Vbl)/(1 + Cbl/Cs), equation 2 of High Speed DRAMs for ASIC Memory Applications,
on a read of a one at tt that is left to develop fully before iso falls, with Cs and Cbl taken
as the capacitance bench takes them, Cbl with the active cell's transfer gate open as a read
has it (`tests/test_charge_sharing.py`, on the schematics, which carry no wiring). Before the
firing pair's tail was held during precharge it read 184.8 mV against 198.8 mV from the
equation, 7.0% apart, where the test allows 10%. It now reads 164.2 mV against 200.5 mV, 18.1%
apart, because the tail enters the share at vpre and the high latch node charges it through the
pair over the 14 ns that this read develops, and the test stands as a listed miss (the note on
the tail hold). Unit tests run on 2026-12-21. The planted faults on the measurement are caught by
`tests/test_bitline_signal.py`, whose signals have known answers.

Rows still open are listed, with their reasons, in `signoff/pending`, which CI prints. The
design failures met on the way are described in `doc/failures/`, and the design review with
its covering runs in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines (`signoff help`). It
runs every bench of a configuration at every corner of its rows and holds each figure to the
limits, which for `signoff/meabit.toml` and `signoff/sense_core.toml` are locked in
`signoff/*.limits.toml`. For each drawn block it also requires zero DRC errors and an LVS
match, and simulates the extraction. It plants the faults under `tests/faults/`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a
run that misses nothing else ends SIGNOFF OPEN.

| Configuration | What it judges |
|---|---|
| `signoff/meabit.toml` | every row of the specification on the whole column, the model and the trim search, and the project's rows on the latch's decision, the model's held signal, the closed-loop trim, the residual of a die at the edge of the trim range, the reads of a trimmed die after an access and after an idle on the latch fixture and in reads of the column, and the latch nodes' precharge and the reads after writes of the other data on 20 untrimmed dice |
| `signoff/sense_core.toml` | the drawn sense core alone: DRC, LVS, extraction, its trim range, its systematic offset and its range with the well junction that Magic leaves out |
| `signoff/bitcell_column.toml` | the drawn bitcell column alone: DRC, LVS, extraction and the capacitance of one line with its cells |
| `signoff/crossings.toml` | the rows kept from the crossings of the ranges |

## Building and testing

| Command | What it does |
|---|---|
| `make` | synthesises the control logic, writes the gm/ID tables, draws the sense core and the bitcell column and runs the whole column at the typical corner |
| `make test` | what CI runs: the unit tests and sizing scripts, then `signoff run` on every configuration in `signoff/`, then prints the open items |
| `make layout` | writes `build/layout/sense_core.gds` and `build/layout/bitcell_column.gds` from their scripts in `layout/` |
| `make layout-png` | writes `doc/sense_core_layout.png` and `doc/bitcell_column_layout.png` from the GDS |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI, into `build/crossings/table.md` |
| `make decks` | writes the column, readout, retention and latch history decks from `benches/gen_decks.py` |
| `make sar` | synthesises the trim search to kit cells for the closed-loop trim bench |
| `make logic` | runs the trim search's testbench and reset test in Icarus |
| `make flow` | places and routes the trim search with the stock OpenROAD flow into `build/flow` |
| `make model-plots` | runs the model bench at the five corners and writes the model's plots of fail rate against refresh interval and of signal against hold time |
| `make trim-steps` | bisects the offset at every code of the sa bank in and out of trim mode at tt and ss_cold and writes the steps, the half unit's shifts and the search's bound into `build/trim-steps/table.txt` |
| `make datasheet-plots` | runs the read and the offset sweep of `benches/datasheet.toml` and writes the datasheet's plots |

The tools are ngspice, Yosys with read_slang, Icarus Verilog, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, the sky130A kit under
`$PDK_ROOT`, Python 3.11 with pytest, NumPy and gdstk, and `signoff`. The plots are made outside
CI with matplotlib, in an environment that `make plotenv` creates under `build/`. `.ci/run` installs the
packages that it can and stops if a tool is missing.

CI time, from a run of `.ci/run` on a clean clone:

<!-- ci time -->
A CI run of this design on 2026-12-23, `.ci/run` on a clean clone beside the project (so that the lock was compared) on this project's machine of 8 cores, took 3,878 s of wall time and 27,211 CPU seconds (26,901 s user and 310 s system) for the build, the unit tests, the sizing scripts and `signoff run` on all four configurations, far over the 25 minutes aimed at; the same benches took 1,551 s and 10,667 CPU seconds on 2026-12-22 on the core before the narrow tracks, and the cause of the difference was not probed. The note on the CI time gives the earlier runs and the fixes.

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top level |
| rtl/ | the control logic, the trim search and the script that writes their netlists |
| tb/ | the trim search's testbench and reset test |
| flow/ | the OpenROAD flow script, configuration and constraints of the trim search |
| benches/ | plain ngspice decks, the deck generator, the wrappers of the capacitance and follower_step benches, which add the firing pair's well junction that the extraction leaves out, the trim command benches (search with its history reads, edge, noise, range, sweep and decision on the latch fixture, the core's range on a fixture of kit cells), the closed-loop trim, the logic and flow benches, and the bitline-signal measurement |
| layout/ | the gdstk scripts of the drawn sense core and bitcell column, their few shared primitives and the PNG writer |
| sizing/ | the gm/ID tables and the sizing scripts of each block |
| signoff/ | the configurations, their limits (two of them locked) and the list of open items |
| tests/ | unit tests, their cases and the planted faults |
| model/ | the column model and its plots' generator |
| doc/ | datasheet, trim procedure, column model, design review, design-failure notes, the crossings record, the plots and the results tables' scripts |
