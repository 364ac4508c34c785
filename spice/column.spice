* Meabit column: the five analog blocks and the control logic
.include bitcell_column.spice
.include precharge_source.spice
.include write_driver.spice
.include sense_core.spice
.include iso_timer.spice
.include ../build/ctrl/column_ctrl.spice

.subckt column clk we din sel tm trim4 trim3 trim2 trim1 trim0 dout vdd vss
xctrl clk we din sel tm trim4 trim3 trim2 trim1 trim0 sae done sao pre acc wl dwl wen wd wdb
+ trimp3 trimp2 trimp1 trimp0 trimn3 trimn2 trimn1 trimn0 trimhalfp trimhalfn dout vdd vss column_ctrl
xcells bl blb wl dwl pre vpre vss bitcell_column
xwrite bl blb wen wd wdb vdd vss write_driver
xsense bl blb vpre pre iso saeb done doneb vbp trimp3 trimp2 trimp1 trimp0 trimn3 trimn2 trimn1 trimn0
+ trimhalfp trimhalfn sao sabo vdd vss sense_core
xtimer acc sao sabo iso sae saeb done doneb vbp vdd vss iso_timer

* the follower senses vpre where it meets the lines
xbias vpre vpre vdd vss precharge_source
.ends column
