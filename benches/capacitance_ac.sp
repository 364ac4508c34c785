* Meabit bitline plus latch capacitance at code 0, small-signal
.include ../spice/bitcell_column.spice
.include ../spice/write_driver.spice
.include ../spice/sense_core.spice
.include ../spice/iso_timer.spice
.include ../spice/precharge_source.spice

.param vdd=1.8

vsup vdd 0 {vdd}
vbus bus 0 {vdd}

xcells bl blb wl dwl pre vpre 0 bitcell_column
xwrite bl blb wen wd wdb vdd 0 write_driver
xsense bl blb vpre pre iso saeb done doneb vbp trimp3 trimp2 trimp1 trimp0 trimn3 trimn2 trimn1 trimn0
+ trimhalfp trimhalfn sao sabo vdd 0 sense_core
xtimer acc sao sabo iso sae saeb done doneb vbp vdd 0 iso_timer
xbias vpre vpre vdd 0 precharge_source

* wordlines, pre, acc and the write enable low, so the isolation gates are open; code 0
vlow_src low_src 0 0
xwl_drive low_src 0 0 bus bus wl sky130_fd_sc_hd__buf_2
xdwl_drive low_src 0 0 bus bus dwl sky130_fd_sc_hd__buf_2
xpre_drive low_src 0 0 bus bus pre sky130_fd_sc_hd__buf_2
xacc_drive low_src 0 0 bus bus acc sky130_fd_sc_hd__buf_2
xwen_drive low_src 0 0 bus bus wen sky130_fd_sc_hd__buf_2
xwd_drive low_src 0 0 bus bus wd sky130_fd_sc_hd__buf_2
xwdb_drive low_src 0 0 bus bus wdb sky130_fd_sc_hd__buf_2
xtrimp3_drive low_src 0 0 bus bus trimp3 sky130_fd_sc_hd__buf_2
xtrimp2_drive low_src 0 0 bus bus trimp2 sky130_fd_sc_hd__buf_2
xtrimp1_drive low_src 0 0 bus bus trimp1 sky130_fd_sc_hd__buf_2
xtrimp0_drive low_src 0 0 bus bus trimp0 sky130_fd_sc_hd__buf_2
xtrimn3_drive low_src 0 0 bus bus trimn3 sky130_fd_sc_hd__buf_2
xtrimn2_drive low_src 0 0 bus bus trimn2 sky130_fd_sc_hd__buf_2
xtrimn1_drive low_src 0 0 bus bus trimn1 sky130_fd_sc_hd__buf_2
xtrimn0_drive low_src 0 0 bus bus trimn0 sky130_fd_sc_hd__buf_2
xtrimhalfp_drive low_src 0 0 bus bus trimhalfp sky130_fd_sc_hd__buf_2
xtrimhalfn_drive low_src 0 0 bus bus trimhalfn sky130_fd_sc_hd__buf_2

* each line held at vdd/3 by a source, which drives the small signal on one line at a time
vbl bl 0 dc {vdd/3} ac 1
vblb blb 0 dc {vdd/3} ac 0

.control
save i(vbl) i(vblb)
* made before the first analysis, so in the const plot that outlasts both
let bl_ff = 0
let blb_ff = 0
let bitline_code0_ff = 0
ac lin 1 10meg 10meg
let bl_ff = -imag(i(vbl))/(2*pi*10e6)*1e15
alter vbl ac = 0
alter vblb ac = 1
ac lin 1 10meg 10meg
let blb_ff = -imag(i(vblb))/(2*pi*10e6)*1e15
let bitline_code0_ff = (bl_ff + blb_ff + abs(bl_ff - blb_ff))/2
print bl_ff blb_ff bitline_code0_ff
.endc

.end
