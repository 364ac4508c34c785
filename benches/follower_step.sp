* Meabit precharge follower, settling from the levels an access leaves
.include ../spice/precharge_source.spice
.include ../spice/sense_core.spice
.include ../spice/bitcell_column.spice

.param vdd=1.8
* stored one: vdd less the transfer gate's body-raised threshold, about 0.75 V over the corners
.param stored_one={vdd-0.75}

vsup vdd 0 {vdd}
vbus bus 0 {vdd}

* precharge starts at 2 ns
vpre_src pre_src 0 pwl(0 0 2n 0 2.1n {vdd})
xpre_drive pre_src 0 0 bus bus pre sky130_fd_sc_hd__buf_2

* column after an access: latch and trim off, isolation gates open, wordlines low
.subckt after_access pre vdd
xbias vpre vpre vdd 0 precharge_source
xcells bl blb 0 0 pre vpre 0 bitcell_column
xsense bl blb vpre pre vdd vdd 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 sao sabo vdd 0 sense_core
.ends after_access

* a restored one on bl, with the dummy left at 0 V or at a stored one
xzero pre vdd after_access
xone pre vdd after_access
.ic v(xzero.bl)=1.2 v(xzero.blb)=0 v(xzero.xcells.dummy)=0
.ic v(xone.bl)=1.2 v(xone.blb)=0 v(xone.xcells.dummy)={stored_one}

* after a write of a one and of a zero
* the driver leaves one line at vdd and the latch follows it, so the latch node and the
* firing pair's tail and well must drain through an isolation gate during precharge. the
* dummy holds what the column bench leaves there, 0 v and about a stored one.
xwrite_one pre vdd after_access
xwrite_zero pre vdd after_access
.ic v(xwrite_one.bl)={vdd} v(xwrite_one.blb)=0 v(xwrite_one.xsense.sa)={vdd}
+ v(xwrite_one.xsense.sab)=0 v(xwrite_one.xsense.tail_p)={vdd} v(xwrite_one.xcells.dummy)=0
.ic v(xwrite_zero.bl)=0 v(xwrite_zero.blb)={vdd} v(xwrite_zero.xsense.sa)=0
+ v(xwrite_zero.xsense.sab)={vdd} v(xwrite_zero.xsense.tail_p)={vdd} v(xwrite_zero.xcells.dummy)={stored_one}

vp_vdd p_vdd 0 {vdd}

.tran 10p 60n

.control
save v(pre) v(p_vdd) v(xzero.bl) v(xzero.blb) v(xone.bl) v(xone.blb) v(xwrite_one.bl) v(xwrite_one.blb) v(xwrite_zero.bl) v(xwrite_zero.blb) @m.xzero.xbias.xm_tail.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xzero.xbias.xm_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
run
let supply = v(p_vdd)[0]
let half = supply/2
meas tran pre_rise when v(pre)=$&half rise=1

* last exit from a 10 mV band around each line's final level
let settle_ns = 0
let level_error_mv = 0
foreach line xzero.bl xzero.blb xone.bl xone.blb xwrite_one.bl xwrite_one.blb xwrite_zero.bl xwrite_zero.blb
  let final = v($line)[length(v($line))-1]
  let distance = abs(v($line) - final)
  meas tran leave when distance=0.01 fall=last
  let settle_ns = (settle_ns + 1e9*(leave - pre_rise) + abs(settle_ns - 1e9*(leave - pre_rise)))/2
  let error_mv = 1000*abs(final - supply/3)
  let level_error_mv = (level_error_mv + error_mv + abs(level_error_mv - error_mv))/2
end

* tail headroom, vsd beyond vdsat, at the end of precharge
let tail_vsd = abs(@m.xzero.xbias.xm_tail.msky130_fd_pr__pfet_01v8_lvt[vds])
let tail_vdsat = abs(@m.xzero.xbias.xm_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_headroom_mv = 1000*(tail_vsd[length(tail_vsd)-1] - tail_vdsat[length(tail_vdsat)-1])
print settle_ns level_error_mv tail_headroom_mv
.endc

.end
