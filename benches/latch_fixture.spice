.include ../spice/sense_core.spice
.include ../spice/iso_timer.spice
.include ../spice/bitcell_column.spice
.include ../spice/precharge_source.spice

.param dv=0 code=0 half_p=0 half_n=0
.param code_p={max(code, 0)} code_n={max(-code, 0)}

vsupply vdd 0 {vdd}

* blocks
xsense bl blb vpre pre iso saeb done doneb vbp trimp3 trimp2 trimp1 trimp0 trimn3 trimn2 trimn1 trimn0
+ trimhalfp trimhalfn sao sabo vdd 0 sense_core
xtimer acc sao sabo iso sae saeb done doneb vbp vdd 0 iso_timer
xcells bl blb wl dwl pre vpre 0 bitcell_column
xfollower vpre vpre vdd 0 precharge_source

* wordlines held low
xwl_hold wl 0 0 sky130_fd_pr__res_high_po w=0.69 l=5
xdwl_hold dwl 0 0 sky130_fd_pr__res_high_po w=0.69 l=5

* precharge until 0.5 ns, access from 4.5 ns
vpre_source pre_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
xpre_drive pre_source pre 0 sky130_fd_pr__res_high_po w=0.69 l=5
vacc_source acc_source 0 pwl(0 0 4.5n 0 4.6n {vdd})
xacc_drive acc_source acc 0 sky130_fd_pr__res_high_po w=0.69 l=5

* input, dv = bl - blb, through 10 kohm: 0.5 ns with the line and latch, 8 time constants
* before acc
vin_bl in_bl 0 {vdd/3 + dv/2}
vin_blb in_blb 0 {vdd/3 - dv/2}
xin_bl in_bl bl 0 sky130_fd_pr__res_high_po w=0.69 l=20
xin_blb in_blb blb 0 sky130_fd_pr__res_high_po w=0.69 l=20

* trim code, sign and magnitude
vtrimp0_source trimp0_source 0 {vdd*(floor(code_p/1) - 2*floor(code_p/2))}
vtrimp1_source trimp1_source 0 {vdd*(floor(code_p/2) - 2*floor(code_p/4))}
vtrimp2_source trimp2_source 0 {vdd*(floor(code_p/4) - 2*floor(code_p/8))}
vtrimp3_source trimp3_source 0 {vdd*(floor(code_p/8) - 2*floor(code_p/16))}
vtrimn0_source trimn0_source 0 {vdd*(floor(code_n/1) - 2*floor(code_n/2))}
vtrimn1_source trimn1_source 0 {vdd*(floor(code_n/2) - 2*floor(code_n/4))}
vtrimn2_source trimn2_source 0 {vdd*(floor(code_n/4) - 2*floor(code_n/8))}
vtrimn3_source trimn3_source 0 {vdd*(floor(code_n/8) - 2*floor(code_n/16))}
xtrimp0_drive trimp0_source trimp0 0 sky130_fd_pr__res_high_po w=0.69 l=5
xtrimp1_drive trimp1_source trimp1 0 sky130_fd_pr__res_high_po w=0.69 l=5
xtrimp2_drive trimp2_source trimp2 0 sky130_fd_pr__res_high_po w=0.69 l=5
xtrimp3_drive trimp3_source trimp3 0 sky130_fd_pr__res_high_po w=0.69 l=5
xtrimn0_drive trimn0_source trimn0 0 sky130_fd_pr__res_high_po w=0.69 l=5
xtrimn1_drive trimn1_source trimn1 0 sky130_fd_pr__res_high_po w=0.69 l=5
xtrimn2_drive trimn2_source trimn2 0 sky130_fd_pr__res_high_po w=0.69 l=5
xtrimn3_drive trimn3_source trimn3 0 sky130_fd_pr__res_high_po w=0.69 l=5

* half units, off outside trim mode
vtrimhalfp_source trimhalfp_source 0 {vdd*half_p}
vtrimhalfn_source trimhalfn_source 0 {vdd*half_n}
xtrimhalfp_drive trimhalfp_source trimhalfp 0 sky130_fd_pr__res_high_po w=0.69 l=5
xtrimhalfn_drive trimhalfn_source trimhalfn 0 sky130_fd_pr__res_high_po w=0.69 l=5
