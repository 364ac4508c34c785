* Meabit precharge follower, loop gain with the lines connected and open
.include ../spice/precharge_source.spice
.include ../spice/sense_core.spice
.include ../spice/bitcell_column.spice

.param vdd=1.8
.param pre_level={vdd}

vsup vdd 0 {vdd}

* loop broken at the follower's sense input: the inductor closes it at dc only
xsource vpre fb vdd 0 precharge_source
lbreak vpre fb 1e6
cinject inject fb 1
vinject inject 0 dc 0 ac 1

* pre through a kit buffer
vpre_level pre_in 0 {pre_level}
xpre_drive pre_in 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2

* column idle in precharge: isolation gates open, latch and trim off, wordlines low
xcells bl blb 0 0 pre vpre 0 bitcell_column
xsense bl blb vpre pre vdd vdd 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 sao sabo vdd 0 sense_core

.control
save vpre fb

* lines connected
ac dec 100 1k 10G
let loop = -v(vpre)/v(fb)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)

* A failed measure keeps the value set before it, so a missing crossing prints no figure.
let unity = -1
let phase_unity = 0
meas ac unity when magnitude=0 fall=1 > /dev/null
meas ac phase_unity find phase when magnitude=0 fall=1 > /dev/null
if unity > 0
  let margin = 180 + phase_unity
  echo "pm_lines_deg = $&margin"
else
  echo "error: no unity-gain crossing with the lines connected"
end

* lines open
alterparam pre_level=0
reset
ac dec 100 1k 10G
let loop = -v(vpre)/v(fb)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)

let unity = -1
let phase_unity = 0
meas ac unity when magnitude=0 fall=1 > /dev/null
meas ac phase_unity find phase when magnitude=0 fall=1 > /dev/null
if unity > 0
  let margin = 180 + phase_unity
  echo "pm_open_deg = $&margin"
else
  echo "error: no unity-gain crossing with the lines open"
end
.endc

.end
