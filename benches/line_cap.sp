* Meabit line capacitance, the bitcell column alone
.include ../spice/bitcell_column.spice

.param vdd=1.8 step=0.1

* cells off, the other line and the reset source at the precharge level
vwl_low wl 0 0
vdwl_low dwl 0 0
vpre_low pre 0 0
vpre_level vpre 0 {vdd/3}
vblb_level blb 0 {vdd/3}
xcells bl blb wl dwl pre vpre 0 bitcell_column

* probe: a step on bl through a kit resistor, and the charge it delivers
vprobe probe 0 pwl(0 {vdd/3} 5n {vdd/3} 6n {vdd/3+step})
xprobe probe bl 0 sky130_fd_pr__res_high_po w=0.35 l=1
vp_step p_step 0 {step}

.tran 10p 15n

.control
save i(vprobe) v(p_step)
run
let step = v(p_step)[0]
meas tran charge integ i(vprobe) from=4n to=14n
let line_ff = -charge/step*1e15
print line_ff
.endc

.end
