.subckt precharge_source vpre fb vdd vss

* divider
* 60 kohm each, 10 uA in all at 1.8 V; one width and length so the three match
xr_top vdd upper vss sky130_fd_pr__res_high_po w=0.69 l=126
xr_middle upper ref vss sky130_fd_pr__res_high_po w=0.69 l=126
xr_bottom ref vss vss sky130_fd_pr__res_high_po w=0.69 l=126

* tap filter
* 900 fF, six times the input pair's gate, holds the 40 kohm tap still against coupling
* from the tail, which otherwise costs some 30 degrees of phase margin. It is split 2:1
* between vss and vdd so the tap still sits at a third of a fast supply step.
xc_ref_low ref vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xc_ref_high vdd ref sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* tail bias leg
* 1 um length, gm/id 12 at 7.5 uA at ss_cold, a quarter of the tail
xm_diode bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
* 122 kohm: 7.5 uA at ss_cold
xr_bias bias vss vss sky130_fd_pr__res_high_po w=0.69 l=258

* ota
* four times the diode: 30 uA at ss_cold
xm_tail tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
* gm/id 14 at ss_cold leaves the tail about 0.28 V of headroom; 1 um length for 31 dB of loop gain
xm_plus mirror ref tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm_minus vpre fb tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* lvt, gm/id 16 at ss_cold: the output settles where its load matches the diode, so the mirror's
* gate is held near vdd/3, level with the output, at every corner. The standard 4.6 um mirror sat
* at 0.78 v at fs, 85 c and 1.62 v, put the input device on its side in triode with 0.12 v across
* it, and left the lines 31 mv above vdd/3; now 2.9 mv (schematic, signoff sim
* signoff/crossings.toml follower_step --corner fs_hot_low)
xm_load_in mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=9.9 l=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
xm_load_out vpre mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=9.9 l=1 ad=2.871 as=2.871 pd=20.38 ps=20.38

* reservoir
* 280 fF, four times both lines, so the output pole stays dominant with the lines on or off
xc_reservoir vpre vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7

* estimated wire loads, met1 and met2 at about 0.1 fF/um
* tap: 30 um to both pair gates and the filter
c_wire_ref ref vss 3f
* tail: 40 um across the pair and the tail device
c_wire_tail tail vss 4f
* mirror: 20 um between the load gates
c_wire_mirror mirror vss 2f
* output: 50 um from the ota to the reservoir and the port
c_wire_vpre vpre vss 5f

.ends precharge_source
