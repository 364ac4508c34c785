* Meabit capacitance, one cell and a bitline with its latch node
.include ../spice/bitcell_column.spice
.include ../spice/write_driver.spice
.include ../spice/sense_core.spice
.include ../spice/iso_timer.spice
.include ../spice/precharge_source.spice

.param vdd=1.8 step=0.1

vsup vdd 0 {vdd}
vbus bus 0 {vdd}

xcells bl blb wl dwl pre vpre 0 bitcell_column
xwrite bl blb wen wd wdb vdd 0 write_driver
xsense bl blb vpre pre iso saeb done doneb vbp trimp3 trimp2 trimp1 trimp0 trimn3 trimn2 trimn1 trimn0
+ trimhalfp trimhalfn sao sabo vdd 0 sense_core
xtimer acc sao sabo iso sae saeb done doneb vbp vdd 0 iso_timer
xbias vpre vpre vdd 0 precharge_source

* controls: a precharge before each line step, wl for the cell, the full bank set during the
* second precharge so that both line steps start from the same state
vpre_src pre_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
xpre_drive pre_src 0 0 bus bus pre sky130_fd_sc_hd__buf_2
vwl_src wl_src 0 pwl(0 0 9n 0 9.1n {vdd} 29n {vdd} 29.1n 0)
xwl_drive wl_src 0 0 bus bus wl sky130_fd_sc_hd__buf_2
vtrim_src trim_src 0 pwl(0 0 32n 0 32.1n {vdd})
xtrimp3_drive trim_src 0 0 bus bus trimp3 sky130_fd_sc_hd__buf_2
xtrimp2_drive trim_src 0 0 bus bus trimp2 sky130_fd_sc_hd__buf_2
xtrimp1_drive trim_src 0 0 bus bus trimp1 sky130_fd_sc_hd__buf_2
xtrimp0_drive trim_src 0 0 bus bus trimp0 sky130_fd_sc_hd__buf_2
vlow_src low_src 0 0
xdwl_drive low_src 0 0 bus bus dwl sky130_fd_sc_hd__buf_2
xacc_drive low_src 0 0 bus bus acc sky130_fd_sc_hd__buf_2
xwen_drive low_src 0 0 bus bus wen sky130_fd_sc_hd__buf_2
xwd_drive low_src 0 0 bus bus wd sky130_fd_sc_hd__buf_2
xwdb_drive low_src 0 0 bus bus wdb sky130_fd_sc_hd__buf_2
xtrimn3_drive low_src 0 0 bus bus trimn3 sky130_fd_sc_hd__buf_2
xtrimn2_drive low_src 0 0 bus bus trimn2 sky130_fd_sc_hd__buf_2
xtrimn1_drive low_src 0 0 bus bus trimn1 sky130_fd_sc_hd__buf_2
xtrimn0_drive low_src 0 0 bus bus trimn0 sky130_fd_sc_hd__buf_2
xtrimhalfp_drive low_src 0 0 bus bus trimhalfp sky130_fd_sc_hd__buf_2
xtrimhalfn_drive low_src 0 0 bus bus trimhalfn sky130_fd_sc_hd__buf_2

* probe: a 0.5 ns step on bl 0.9 ns after each precharge, and a slow one while wl is high for the
* cell. The smallest res_high_po, because the probe's own body capacitance is charged through it.
vprobe probe 0 pwl(0 {vdd/3} 3n {vdd/3} 3.5n {vdd/3+step} 8n {vdd/3+step} 8.5n {vdd/3}
+ 17n {vdd/3} 19n {vdd/3+step} 26n {vdd/3+step} 28n {vdd/3}
+ 41n {vdd/3} 41.5n {vdd/3+step})
xprobe probe bl 0 sky130_fd_pr__res_high_po w=0.35 l=1
vp_step p_step 0 {step}

.tran 10p 44n

.control
save i(vprobe) v(p_step) v(xcells.cell) @c.xcells.xcap_cell.c1[i]
run
let step = v(p_step)[0]

* line, charge within 2 ns of each step less the current that flowed before it
* The isolation gates close about 1.5 ns after the wordline, and only the charge taken by then
* divides the signal. Over longer windows the firing pair's floating tail and leakage through it
* keep drawing or returning charge, which no read sees.
meas tran base_code0 avg i(vprobe) from=2.6n to=3n
meas tran charge_code0 integ i(vprobe) from=3n to=5n
meas tran base_full_bank avg i(vprobe) from=40.6n to=41n
meas tran charge_full_bank integ i(vprobe) from=41n to=43n
let bitline_code0_ff = -(charge_code0 - 2e-9*base_code0)/step*1e15
let bitline_full_bank_ff = -(charge_full_bank - 2e-9*base_full_bank)/step*1e15

* storage capacitor, from its own current while wl is high and the cell follows the line
* The line's charge would also count the transfer gate's channel, about 3.6 fF.
meas tran charge_cell integ @c.xcells.xcap_cell.c1[i] from=16n to=25.5n
meas tran cell_before find v(xcells.cell) at=16n
meas tran cell_after find v(xcells.cell) at=25.5n
let cell_ff = charge_cell/(cell_after - cell_before)*1e15

* line as a read sees it, with the active cell's gate open and its storage capacitor left out
meas tran charge_selected integ i(vprobe) from=16n to=25.5n
let bitline_selected_ff = -charge_selected/step*1e15 - cell_ff
let bitline_ff = (bitline_code0_ff + bitline_full_bank_ff + abs(bitline_code0_ff - bitline_full_bank_ff))/2
print cell_ff bitline_code0_ff bitline_full_bank_ff bitline_ff bitline_selected_ff
.endc

.end
