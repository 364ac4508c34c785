.subckt precharge_source vpre fb vdd vss

* divider
* 60 kohm each, 10 uA in all at 1.8 V; one width and length so the three match
xr_top vdd upper vss sky130_fd_pr__res_high_po w=0.69 l=126
xr_middle upper ref vss sky130_fd_pr__res_high_po w=0.69 l=126
xr_bottom ref vss vss sky130_fd_pr__res_high_po w=0.69 l=126

* tap filter
* 270 fF, six times the input pair's gate, holds the 40 kohm tap still against coupling
* from the tail, which otherwise costs some 30 degrees of phase margin. It is split 2:1
* between vss and vdd so the tap still sits at a third of a fast supply step.
xc_ref_low ref vss sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
xc_ref_high vdd ref sky130_fd_pr__cap_mim_m3_1 w=6.53 l=6.53

* tail bias leg
* 1 um length, gm/id 12 at 7.5 uA at ss_cold, a sixth of the tail
xm_diode bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
* 122 kohm: 7.5 uA at ss_cold
xr_bias bias vss vss sky130_fd_pr__res_high_po w=0.69 l=258

* ota
* six times the diode: 45 uA at ss_cold. after a write the high latch node drains into the
* lines through iso, and the output stands above vdd/3 by that current over the pair's gm, so
* the tail sets the settling from that start. it was 90 ua while the firing pair's tail also
* drained through the lines, before the tail hold took that charge straight to vpre
xm_tail tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81.4 l=1 ad=23.61 as=23.61 pd=163.4 ps=163.4
* gm/id 13 at ss_cold leaves the tail about 0.29 v of headroom and the mirror-side device 0.2 v
* across it at fs, 85 c and 1.62 v. 0.5 um length halves the drain and gate that a 1 um pair at
* this current puts on the mirror node and the output, which holds the phase margin.
xm_plus mirror ref tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm_minus vpre fb tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* lvt, gm/id 16 at ss_cold: the output settles where its load matches the diode, so the mirror's
* gate is held near vdd/3, level with the output, at every corner. The standard 4.6 um mirror sat
* at 0.78 v at fs, 85 c and 1.62 v, put the input device on its side in triode with 0.12 v across
* it, and left the lines 31 mv above vdd/3. 14.8 um keeps that density at 22.5 ua a side.
xm_load_in mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=14.8 l=1 ad=4.292 as=4.292 pd=30.18 ps=30.18
xm_load_out vpre mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=14.8 l=1 ad=4.292 as=4.292 pd=30.18 ps=30.18

* reservoir
* 280 fF, four times both lines, so the output pole stays dominant with the lines on or off
xc_reservoir vpre vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7

* estimated wire loads, met1 and met2 at about 0.1 fF/um
* tap: 30 um to both pair gates and the filter
c_wire_ref ref vss 3f
* tail: 80 um across the pair and the tail device
c_wire_tail tail vss 8f
* mirror: 30 um between the load gates
c_wire_mirror mirror vss 3f
* output: 50 um from the ota to the reservoir and the port
c_wire_vpre vpre vss 5f

.ends precharge_source
