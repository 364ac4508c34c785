.subckt bitcell_column bl blb wl dwl pre vpre vss

* active cell, row 0 beside the pin end of bl
* 1 um length: 4.8 pA off at ff_hot and 1.26 V, far under 0.3 nA
* minimum width, since 32 drains load each line
* the cells on either side of the line share one drain contact, so each gate carries half of
* it (0.29 um x 0.42 um of diffusion and its perimeter)
xgate_cell bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* 3 um square: 19.8 fF at tt, the largest on a 0.1 um step under 20 fF
xcap_cell cell vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* dummy cell, row 0 beside the pin end of blb
* its source diffusion is shared with the reset switch's drain
xgate_dummy blb dwl dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xcap_dummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* dummy reset to vpre during precharge
* minimum size: settles the dummy within 2 mV of vpre long before precharge ends
xreset dummy pre vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* bl loads, gates at vss: the active cell's transistor and plate, so that the line sees 32 like drains
xgate_load0 bl vss load0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load0 load0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load1 bl vss load1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load1 load1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load2 bl vss load2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load2 load2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load3 bl vss load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load3 load3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load4 bl vss load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load4 load4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load5 bl vss load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load5 load5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load6 bl vss load6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load6 load6 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load7 bl vss load7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load7 load7 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load8 bl vss load8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load8 load8 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load9 bl vss load9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load9 load9 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load10 bl vss load10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load10 load10 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load11 bl vss load11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load11 load11 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load12 bl vss load12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load12 load12 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load13 bl vss load13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load13 load13 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load14 bl vss load14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load14 load14 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load15 bl vss load15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load15 load15 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load16 bl vss load16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load16 load16 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load17 bl vss load17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load17 load17 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load18 bl vss load18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load18 load18 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load19 bl vss load19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load19 load19 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load20 bl vss load20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load20 load20 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load21 bl vss load21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load21 load21 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load22 bl vss load22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load22 load22 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load23 bl vss load23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load23 load23 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load24 bl vss load24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load24 load24 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load25 bl vss load25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load25 load25 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load26 bl vss load26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load26 load26 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load27 bl vss load27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load27 load27 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load28 bl vss load28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load28 load28 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load29 bl vss load29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load29 load29 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_load30 bl vss load30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_load30 load30 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* blb loads, gates at vss: as on bl, so that both lines carry the same drains
xgate_loadb0 blb vss loadb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb0 loadb0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb1 blb vss loadb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb1 loadb1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb2 blb vss loadb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb2 loadb2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb3 blb vss loadb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb3 loadb3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb4 blb vss loadb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb4 loadb4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb5 blb vss loadb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb5 loadb5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb6 blb vss loadb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb6 loadb6 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb7 blb vss loadb7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb7 loadb7 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb8 blb vss loadb8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb8 loadb8 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb9 blb vss loadb9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb9 loadb9 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb10 blb vss loadb10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb10 loadb10 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb11 blb vss loadb11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb11 loadb11 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb12 blb vss loadb12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb12 loadb12 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb13 blb vss loadb13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb13 loadb13 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb14 blb vss loadb14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb14 loadb14 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb15 blb vss loadb15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb15 loadb15 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb16 blb vss loadb16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb16 loadb16 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb17 blb vss loadb17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb17 loadb17 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb18 blb vss loadb18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb18 loadb18 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb19 blb vss loadb19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb19 loadb19 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb20 blb vss loadb20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb20 loadb20 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb21 blb vss loadb21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb21 loadb21 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb22 blb vss loadb22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb22 loadb22 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb23 blb vss loadb23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb23 loadb23 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb24 blb vss loadb24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb24 loadb24 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb25 blb vss loadb25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb25 loadb25 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb26 blb vss loadb26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb26 loadb26 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb27 blb vss loadb27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb27 loadb27 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb28 blb vss loadb28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb28 loadb28 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb29 blb vss loadb29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb29 loadb29 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_loadb30 blb vss loadb30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xcap_loadb30 loadb30 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends bitcell_column
