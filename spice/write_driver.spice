.subckt write_driver bl blb wen wd wdb vdd vss

* enable complement
* kit minimum nmos turns on both pmos enable gates, 6.6 fF, in about 50 ps at ss_cold
xenable_p wenb wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable_n wenb wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tri-state inverters, bl from wdb and blb from wd, with the enable devices on the line side
* so that data edges do not couple into an idle line
* 1 um pmos and minimum nmos stacks: 80% of a 1.62 V swing on 35 fF in 1 ns at ss_cold, before
* the latch fires, and each drain on the line stays small
xbl_up_data bl_up wdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbl_up_enable bl wenb bl_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbl_down_enable bl wen bl_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl_down_data bl_down wdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xblb_up_data blb_up wd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb_up_enable blb wenb blb_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb_down_enable blb wen blb_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb_down_data blb_down wd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends write_driver
