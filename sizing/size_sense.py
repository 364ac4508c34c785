import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sizing import gmid  # noqa: E402
from sizing.size_follower import MIM_AREA, bias_current as leg_current  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")

# targets
STEP = 4.7e-3
RANGE = 60e-3
PAIR_SIGMA = 12.6e-3
DELAY = 1.5e-9

# drawn values that the targets are checked against
PAIR_LENGTH = 0.35
PAIR_WIDTH = 4.0
DIODE_WIDTH, DIODE_LENGTH = 2.0, 0.5
HEADER_RATIO = 5
DELAY_RATIO = 1.75
BIAS_RESISTOR = 300.0
UNIT_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
UNIT_WIDTH, UNIT_LENGTH = 0.42, 0.15
UNIT_WEIGHTS = (2, 4, 8)
UNIT_LENGTHS = (0.27, 0.515, 1.0)
HALF_LENGTH = 0.2
# wiring of each drawn latch node, the extracted capacitors of sa summed (signoff extract)
DRAWN_WIRING = 11.6e-15

# the delay node's plate side (um), and the lvt pair's threshold matching coefficient (V um)
DELAY_MIM = 2.0
PVT_AVT = 10.89e-3

# schmitt trip at tt from the fixture waveform, the schmitt's gates and the drains on the delay
# node, and the gates from acc to the node and from the trip to iso
SCHMITT_TRIP = 1.14
DELAY_GATES = 5e-15
LOGIC_DELAY = 0.2e-9

# the latch's offset shift follows x ln(1 + dc/c0), with x as the trim_range bench shows it
# at tt: 4.64 mV for the smallest unit on the drawn node of 19.9 fF (ac).
# The nodes rise with the tail before the pair regenerates, so x follows that rise more than
# i/gm, and a quarter of the header current took only 12% off the step.
SHIFT = 0.235


def bias_current(corner):
    """Current of the bias leg: vdd through the lvt diode and the resistor to vss."""
    return leg_current(BIAS_RESISTOR, DIODE_WIDTH, corner, DIODE_LENGTH)


def capacitances():
    """Latch node's devices, and the switched capacitance of a unit at two lengths, by ac at tt.

    The gm/ID tables hold cgg in saturation; a unit with source and drain tied sits at zero
    drain bias, so its channel charge is measured instead.
    """
    core = (ROOT / "spice" / "sense_core.spice").read_text()
    core = core.replace(".subckt sense_core bl blb", ".subckt sense_core_probe sa sab bl blb")
    lengths = (UNIT_LENGTH, 2 * UNIT_LENGTH)
    units = []
    for index, length in enumerate(lengths):
        area, perimeter = 0.29 * UNIT_WIDTH, 2 * (UNIT_WIDTH + 0.29)
        units.append(f"vunit{index} unit{index} 0 dc 0.6 ac 1\n"
                     f"xunit{index} unit{index} unit_gate unit{index} 0 {UNIT_DEVICE} w={UNIT_WIDTH} l={length}\n"
                     f"+ ad={area} as={area} pd={perimeter} ps={perimeter}")
    probes = " ".join(f"imag(-i(vunit{index}))/(2*pi*1e8)" for index in range(len(lengths)))
    deck = f"""* latch node capacitance
.lib {gmid.MODELS} tt
.temp 27
.param bit=0
{core.replace(".ends sense_core", ".ends sense_core_probe")}
vdd vdd 0 1.8
vbp vbp 0 1.15
vsa sa 0 dc 0.6 ac 1
vsab sab 0 0.6
vline line 0 0.6
vlow low 0 0
vhigh high 0 1.8
vbit unit_gate 0 {{bit}}
xcore sa sab line line line low low high low high vbp low low low low low low low low low low
+ sao sabo vdd 0 sense_core_probe
{chr(10).join(units)}
.control
ac lin 1 100meg 100meg
print imag(-i(vsa))/(2*pi*1e8) {probes}
alterparam bit=1.8
reset
ac lin 1 100meg 100meg
print imag(-i(vsa))/(2*pi*1e8) {probes}
.endc
.end
"""
    stdout, _ = gmid.simulate(deck)
    values = [float(v) for v in re.findall(r"^imag\S*\s*=\s*(\S+)", stdout, re.M)]
    if len(values) != 2 * (1 + len(lengths)):
        raise RuntimeError("capacitance deck printed no figures")
    off, on = values[:1 + len(lengths)], values[1 + len(lengths):]
    switched = [on[1 + index] - off[1 + index] for index in range(len(lengths))]
    return off[0], lengths, switched


def main():
    latch, lengths, switched = capacitances()
    print(f"latch node's devices at code 0: {latch * 1e15:.1f} fF (ac, tt)")

    # units weighted by length on one strip: the switched part is cox w (l - offset)
    slope = (switched[1] - switched[0]) / (lengths[1] - lengths[0])
    offset = lengths[0] - switched[0] / slope
    unit = switched[0]
    print(f"smallest unit, {UNIT_DEVICE} {UNIT_WIDTH} x {UNIT_LENGTH} um: {unit * 1e15:.3f} fF switched; "
          f"length offset {offset:.3f} um")
    for weight, drawn in zip(UNIT_WEIGHTS, UNIT_LENGTHS):
        print(f"unit {weight}: {offset + weight * (UNIT_LENGTH - offset):.3f} um long, drawn {drawn}")
    # drawn shorter than half a unit's length: in trim mode its shift grows with the code in
    # use while the steps shrink, and 0.2 um balances the largest step against the highest code
    print(f"half unit: {offset + 1.5 * (UNIT_LENGTH - offset):.3f} um on one node against "
          f"{UNIT_LENGTH} um on the other, drawn {HALF_LENGTH}")

    # node capacitance from the step: set by the shift factor, not by the tables; the drawn
    # wiring supplies what the devices do not, so no plate is drawn while it is enough
    node = SHIFT * unit / STEP
    plate = node - latch - DRAWN_WIRING
    print(f"first step {STEP * 1e3:.1f} mV with x = {SHIFT * 1e3:.0f} mV needs {node * 1e15:.1f} fF on each node: "
          f"the devices give {latch * 1e15:.1f} fF and the drawn wiring {DRAWN_WIRING * 1e15:.1f} fF, "
          + (f"{plate * 1e15:.1f} fF short" if plate > 0 else f"{-plate * 1e15:.1f} fF over, so no plate is drawn"))
    ratio = math.log(1 + 15 * unit / node) / math.log(1 + unit / node)
    print(f"range over first step {ratio:.1f}: range {SHIFT * math.log(1 + 15 * unit / node) * 1e3:.0f} mV at tt")

    # pair area from matching
    area = 2 * (PVT_AVT / PAIR_SIGMA) ** 2
    print(f"pair: {area:.2f} um2 for {PAIR_SIGMA * 1e3:.1f} mV sigma of vt difference; "
          f"drawn {PAIR_WIDTH} x {PAIR_LENGTH} um")

    # bias, tail and delay current at each corner
    for corner in CORNERS:
        leg = bias_current(corner)
        tail = HEADER_RATIO * leg
        table = gmid.load("pfet_01v8_lvt", PAIR_LENGTH, corner)
        density = tail / 2 / PAIR_WIDTH
        gm_id = float(np.interp(density, table["id_per_um"], table["gm_id"]))
        delay = DELAY_RATIO * leg
        node = MIM_AREA * (DELAY_MIM + 0.15) ** 2 + DELAY_GATES
        _, _, vdd = gmid.CORNERS[corner]
        trip = SCHMITT_TRIP * vdd / 1.8
        print(f"{corner}: leg {leg * 1e6:.1f} uA, tail {tail * 1e6:.1f} uA, pair gm/id "
              f"{gm_id:.1f} (i/gm {1e3 / gm_id:.0f} mV), t_d {(node * trip / delay + LOGIC_DELAY) * 1e9:.2f} ns")

    # delay ratio for the wanted t_d at tt
    leg = bias_current("tt")
    node = MIM_AREA * (DELAY_MIM + 0.15) ** 2 + DELAY_GATES
    print(f"delay source: {node * SCHMITT_TRIP / (DELAY - LOGIC_DELAY) / leg:.2f} x the diode for "
          f"{DELAY * 1e9:.1f} ns at tt, drawn {DELAY_RATIO}")


if __name__ == "__main__":
    main()
