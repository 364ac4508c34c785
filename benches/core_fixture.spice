.include ../spice/sense_core.spice

.param dv=0 code=0 half_p=0 half_n=0
.param code_p={max(code, 0)} code_n={max(-code, 0)}

vsupply vdd 0 {vdd}

xsense bl blb vpre pre iso saeb done doneb vbp trimp3 trimp2 trimp1 trimp0 trimn3 trimn2 trimn1 trimn0
+ trimhalfp trimhalfn sao sabo vdd 0 sense_core

* lines
* 3.6 um plates give 28.7 fF by the kit's area and edge terms, the size of a line with its 32 cells
xline_bl bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xline_blb blb 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* precharge level and the follower's reservoir
vlevel_source level_source 0 {vdd/3}
xlevel_drive level_source vpre 0 sky130_fd_pr__res_high_po w=0.69 l=5
xreservoir vpre 0 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7

* bias leg
xbias_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_resistor vbp 0 0 sky130_fd_pr__res_high_po w=0.69 l=300
xbias_filter vbp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* precharge until 0.5 ns, access from 4.5 ns
vpre_source pre_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
xpre_resistor pre_source pre_in 0 sky130_fd_pr__res_high_po w=0.69 l=5
xpre_drive pre_in 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
vacc_source acc_source 0 pwl(0 0 4.5n 0 4.6n {vdd})
xacc_resistor acc_source acc 0 sky130_fd_pr__res_high_po w=0.69 l=5

* sense delay
* kit delay gates stand in for the starved delay and the schmitt trigger. the lines are held
* by the input sources, so the delay sets no signal here
xdelay_first acc 0 0 vdd vdd delayed sky130_fd_sc_hd__dlygate4sd3_1
xdelay_second delayed 0 0 vdd vdd fire sky130_fd_sc_hd__dlygate4sd3_1

* sense enable, three inversions behind fire so iso is off first
xsense_invert fire 0 0 vdd vdd sense_n sky130_fd_sc_hd__inv_1
xsaeb_drive sense_n 0 0 vdd vdd saeb sky130_fd_sc_hd__buf_2

* done: fire and (sao or sabo)
xdone_detect sao sabo fire 0 0 vdd vdd doneb sky130_fd_sc_hd__o21ai_1
xdone_drive doneb 0 0 vdd vdd done sky130_fd_sc_hd__inv_2

* iso: low from fire until done and one buffered node back low
xboth sao sabo 0 0 vdd vdd both_n sky130_fd_sc_hd__nand2_1
xrestore done both_n 0 0 vdd vdd restore_n sky130_fd_sc_hd__nand2_1
xiso_drive fire restore_n 0 0 vdd vdd iso sky130_fd_sc_hd__nand2_1

* data latch on sao, as in the control logic
xdout_latch sao done 0 0 vdd vdd dout sky130_fd_sc_hd__dlxtp_1

* wires to the core's gates, 20 um of met1
c_wire_iso iso 0 2f
c_wire_saeb saeb 0 2f
c_wire_done done 0 2f
c_wire_doneb doneb 0 2f
c_wire_vbp vbp 0 2f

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
