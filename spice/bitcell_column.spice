.subckt bitcell_column bl blb wl dwl pre vpre vss

* bitline wire estimate, the same on both lines
* 72 um of 0.14 um met2 in four segments: 32 rows, 16 on each side of the line, at a 4.0 um
* pitch (3 um mim plate and 0.84 um capm spacing), and 8 um to the sense core. 0.125 ohm/sq
* gives 0.89 ohm/um, and the kit's magic extraction rules give about 0.13 fF/um, mostly area and
* fringe to the grounded met3 bottom plates above (86 aF/um2, 44 aF/um per edge) and fringe to
* substrate between them.
rbl1 bl bl_1 16
cbl1 bl_1 vss 2.34f
rbl2 bl_1 bl_2 16
cbl2 bl_2 vss 2.34f
rbl3 bl_2 bl_3 16
cbl3 bl_3 vss 2.34f
rbl4 bl_3 bl_4 16
cbl4 bl_4 vss 2.34f

rblb1 blb blb_1 16
cblb1 blb_1 vss 2.34f
rblb2 blb_1 blb_2 16
cblb2 blb_2 vss 2.34f
rblb3 blb_2 blb_3 16
cblb3 blb_3 vss 2.34f
rblb4 blb_3 blb_4 16
cblb4 blb_4 vss 2.34f

* active cell, far end of bl
* 1 um length: 4.8 pA off at ff_hot and 1.26 V, far under 0.3 nA
* minimum width, since 32 drains load each line
* rows in pairs share one bitline contact, so each gate carries half the shared drain
* (0.29 um x 0.42 um of diffusion and its perimeter)
xgate_cell bl_4 wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* 3 um square: 19.8 fF at tt, the largest on a 0.1 um step under 20 fF
xcap_cell cell vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* dummy cell, far end of blb
xgate_dummy blb_4 dwl dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_dummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* dummy reset to vpre during precharge
* minimum size: settles the dummy within 2 mV of vpre long before precharge ends
xreset dummy pre vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bl loads, segment 1
xgate_load0 bl_1 vss load0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load0 load0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load1 bl_1 vss load1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load1 load1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load2 bl_1 vss load2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load2 load2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load3 bl_1 vss load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load3 load3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load4 bl_1 vss load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load4 load4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load5 bl_1 vss load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load5 load5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load6 bl_1 vss load6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load6 load6 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load7 bl_1 vss load7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load7 load7 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bl loads, segment 2
xgate_load8 bl_2 vss load8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load8 load8 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load9 bl_2 vss load9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load9 load9 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load10 bl_2 vss load10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load10 load10 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load11 bl_2 vss load11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load11 load11 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load12 bl_2 vss load12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load12 load12 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load13 bl_2 vss load13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load13 load13 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load14 bl_2 vss load14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load14 load14 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load15 bl_2 vss load15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load15 load15 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bl loads, segment 3
xgate_load16 bl_3 vss load16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load16 load16 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load17 bl_3 vss load17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load17 load17 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load18 bl_3 vss load18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load18 load18 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load19 bl_3 vss load19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load19 load19 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load20 bl_3 vss load20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load20 load20 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load21 bl_3 vss load21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load21 load21 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load22 bl_3 vss load22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load22 load22 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load23 bl_3 vss load23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load23 load23 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bl loads, segment 4
xgate_load24 bl_4 vss load24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load24 load24 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load25 bl_4 vss load25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load25 load25 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load26 bl_4 vss load26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load26 load26 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load27 bl_4 vss load27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load27 load27 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load28 bl_4 vss load28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load28 load28 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load29 bl_4 vss load29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load29 load29 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load30 bl_4 vss load30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load30 load30 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* blb loads, segment 1
xgate_loadb0 blb_1 vss loadb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb0 loadb0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb1 blb_1 vss loadb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb1 loadb1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb2 blb_1 vss loadb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb2 loadb2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb3 blb_1 vss loadb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb3 loadb3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb4 blb_1 vss loadb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb4 loadb4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb5 blb_1 vss loadb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb5 loadb5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb6 blb_1 vss loadb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb6 loadb6 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb7 blb_1 vss loadb7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb7 loadb7 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* blb loads, segment 2
xgate_loadb8 blb_2 vss loadb8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb8 loadb8 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb9 blb_2 vss loadb9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb9 loadb9 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb10 blb_2 vss loadb10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb10 loadb10 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb11 blb_2 vss loadb11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb11 loadb11 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb12 blb_2 vss loadb12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb12 loadb12 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb13 blb_2 vss loadb13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb13 loadb13 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb14 blb_2 vss loadb14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb14 loadb14 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb15 blb_2 vss loadb15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb15 loadb15 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* blb loads, segment 3
xgate_loadb16 blb_3 vss loadb16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb16 loadb16 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb17 blb_3 vss loadb17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb17 loadb17 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb18 blb_3 vss loadb18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb18 loadb18 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb19 blb_3 vss loadb19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb19 loadb19 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb20 blb_3 vss loadb20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb20 loadb20 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb21 blb_3 vss loadb21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb21 loadb21 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb22 blb_3 vss loadb22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb22 loadb22 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb23 blb_3 vss loadb23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb23 loadb23 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* blb loads, segment 4
xgate_loadb24 blb_4 vss loadb24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb24 loadb24 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb25 blb_4 vss loadb25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb25 loadb25 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb26 blb_4 vss loadb26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb26 loadb26 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb27 blb_4 vss loadb27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb27 loadb27 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb28 blb_4 vss loadb28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb28 loadb28 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb29 blb_4 vss loadb29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb29 loadb29 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb30 blb_4 vss loadb30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb30 loadb30 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends bitcell_column
