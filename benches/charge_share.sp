* Meabit charge-sharing read of a one, developed to the end
.include ../spice/bitcell_column.spice
.include ../spice/write_driver.spice
.include ../spice/sense_core.spice
.include ../spice/precharge_source.spice

.param vdd=1.8

vsup vdd 0 {vdd}
vbus bus 0 {vdd}

xcells bl blb wl dwl pre vpre 0 bitcell_column
xwrite bl blb wen wd wdb vdd 0 write_driver
xsense bl blb vpre pre iso saeb done doneb vbp trimp3 trimp2 trimp1 trimp0 trimn3 trimn2 trimn1 trimn0
+ trimhalfp trimhalfn sao sabo vdd 0 sense_core
xbias vpre vpre vdd 0 precharge_source

* write a one from 1 ns, precharge, then share with wl and dwl high until iso falls at 40 ns
vwl_src wl_src 0 pwl(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0 26n 0 26.1n {vdd})
xwl_drive wl_src 0 0 bus bus wl sky130_fd_sc_hd__buf_2
vdwl_src dwl_src 0 pwl(0 0 26n 0 26.1n {vdd})
xdwl_drive dwl_src 0 0 bus bus dwl sky130_fd_sc_hd__buf_2
vwen_src wen_src 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0)
xwen_drive wen_src 0 0 bus bus wen sky130_fd_sc_hd__buf_2
vpre_src pre_src 0 pwl(0 0 11n 0 11.1n {vdd} 25n {vdd} 25.1n 0)
xpre_drive pre_src 0 0 bus bus pre sky130_fd_sc_hd__buf_2
viso_src iso_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
xiso_drive iso_src 0 0 bus bus iso sky130_fd_sc_hd__buf_2
vhigh_src high_src 0 {vdd}
xwd_drive high_src 0 0 bus bus wd sky130_fd_sc_hd__buf_2
xsaeb_drive high_src 0 0 bus bus saeb sky130_fd_sc_hd__buf_2
xdoneb_drive high_src 0 0 bus bus doneb sky130_fd_sc_hd__buf_2
xvbp_drive high_src 0 0 bus bus vbp sky130_fd_sc_hd__buf_2
vlow_src low_src 0 0
xwdb_drive low_src 0 0 bus bus wdb sky130_fd_sc_hd__buf_2
xdone_drive low_src 0 0 bus bus done sky130_fd_sc_hd__buf_2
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

.tran 20p 42n

.control
save v(bl) v(blb) v(iso) v(vdd) v(xcells.cell)
run

* stored one and precharge level just before the wordlines rise
meas tran stored_one find v(xcells.cell) at=25.9n
meas tran precharge_level find v(bl) at=25.9n
let vs1_mv = stored_one*1000
let vbl_mv = precharge_level*1000
echo 20e-9 42e-9 > readout_window.txt
wrdata readout_one.txt v(bl) v(blb) v(iso) v(vdd)
print vs1_mv vbl_mv
.endc

.end
