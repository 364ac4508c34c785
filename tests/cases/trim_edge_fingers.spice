.subckt sense_core bl blb vpre pre iso saeb done doneb vbp trimp3 trimp2 trimp1 trimp0 trimn3 trimn2 trimn1 trimn0 trimhalfp trimhalfn sao sabo vdd vss
X3 vdd vbp header vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X8 tail_p sab sa tail_p sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.35
X9 tail_p doneb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X13 sab sa tail_p tail_p sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.35
X18 sab sa tail_p tail_p sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.35
X21 tail_p sab sa tail_p sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.35
X22 sa sab tail_p tail_p sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.35
X29 tail_p sa sab tail_p sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.35
X32 sa sab tail_p tail_p sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.35
X46 tail_p sa sab tail_p sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.35
Cw54 sa tail_p 2.89401e-15
Cw76 sab tail_p 2.89529e-15
.ends
