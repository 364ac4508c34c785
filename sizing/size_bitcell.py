"""Sizes of bitcell_column and write_driver."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sizing import gmid  # noqa: E402

KIT, MODELS = gmid.KIT, gmid.MODELS

# cell targets
CELL_CAP_MAX = 20e-15
CELL_CAP_MIN = 18e-15
PLATE_STEP = 0.1
GATE_WIDTH = 0.42
GATE_LENGTHS = (0.15, 0.25, 0.5, 1.0)
GATE_LENGTH = 1.0
HOLD_CORNER = ("ff", 85, 1.98)
STORED_ONE = 1.26
LEAKAGE_BUDGET = 0.3e-9
LEAKAGE_GOAL = 0.06e-9

# write driver targets
LINE_CAP = 35e-15
SWING_FRACTION = 0.8
SWING_TIME = 1.0e-9
ENABLE_TIME = 50e-12
DRIVER_CORNER = "ss_cold"
DRIVER_LENGTH = 0.15
WIDTH_STEP = 0.1
MIN_WIDTH = 0.42


def mim_parameters(corner_file):
    """Area density (F/um2) and edge growth (um) of cap_mim_m3_1 from a kit parameter file."""
    text = (KIT / "continuous" / corner_file).read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(name + r"\s*=\s*\{([-+.\deE]+)\+corner_factor\*([-+.\deE]+)\}", text)
        if not match:
            raise ValueError(f"{name} not found in {corner_file}")
        values[name] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_cap(side, density, growth):
    return density * (side + growth) ** 2


def plate_side(density, growth):
    side = math.sqrt(CELL_CAP_MAX / density) - growth
    side = math.floor(side / PLATE_STEP + 1e-9) * PLATE_STEP
    if mim_cap(side, density, growth) < CELL_CAP_MIN:
        raise ValueError(f"a {side:.2f} um plate gives under {CELL_CAP_MIN * 1e15:.0f} fF")
    return round(side, 2)


def junction(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def off_current_sweep(side):
    """Transfer gate off current against storage node voltage, plus the drawn cell's capacitance."""
    process, temperature, _ = HOLD_CORNER
    lines = [
        "* transfer gate off current and cell capacitance",
        f".lib {MODELS} {process}",
        f".temp {temperature}",
        "vstore store 0 0 ac 1",
        f"xcell store 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}",
    ]
    saves = []

    # gate and bitline at 0 V, body at vss, storage node on the source side
    for index, length in enumerate(GATE_LENGTHS):
        lines.append(f"vmeter{index} store node{index} 0")
        lines.append(f"xgate{index} 0 0 node{index} 0 sky130_fd_pr__nfet_01v8 "
                     f"w={GATE_WIDTH} l={length} {junction(GATE_WIDTH)}")
        saves.append(f"i(vmeter{index})")

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 1 1meg 1meg",
        "let cell = -imag(i(vstore) + " + " + ".join(saves) + ")/(2*pi*frequency)",
        "wrdata cell.txt cell",
        "dc vstore 0 1.3 0.01",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    _, (sweep, cell) = gmid.simulate("\n".join(lines) + "\n", ("sweep.txt", "cell.txt"))
    return sweep[:, 0], np.abs(sweep[:, 1:]), float(cell[0, 1])


def size_cell():
    density, growth = mim_parameters("parameters_cap_nom.spice")
    side = plate_side(density, growth)
    print("cell capacitor, cap_mim_m3_1")
    print(f"  kit nominal density {density * 1e15:.3f} fF/um2, edge growth {growth:.3f} um")
    print(f"  w = l = {side:.2f} um: {mim_cap(side, density, growth) * 1e15:.2f} fF at tt, "
          f"the largest square on a {PLATE_STEP} um step under {CELL_CAP_MAX * 1e15:.0f} fF")
    for label, corner_file in (("cap low", "parameters_cap_low.spice"), ("cap high", "parameters_cap_high.spice")):
        print(f"  {label}: {mim_cap(side, *mim_parameters(corner_file)) * 1e15:.2f} fF")

    voltage, currents, simulated = off_current_sweep(side)
    print(f"  simulated at 1 MHz: {simulated * 1e15:.2f} fF")
    print()

    process, temperature, _ = HOLD_CORNER
    print(f"transfer gate, nfet_01v8 w = {GATE_WIDTH} um, off current at {process} {temperature} C "
          f"(gate, bitline and body at 0 V)")
    at_one = [float(np.interp(STORED_ONE, voltage, column)) for column in currents.T]
    for length, current, column in zip(GATE_LENGTHS, at_one, currents.T):
        print(f"  l = {length:4.2f} um: {current * 1e12:7.2f} pA at {STORED_ONE} V, "
              f"{column.max() * 1e12:7.2f} pA worst from 0 to {voltage[-1]:.1f} V")
    chosen = at_one[GATE_LENGTHS.index(GATE_LENGTH)]
    if chosen > LEAKAGE_BUDGET:
        raise ValueError(f"l = {GATE_LENGTH} um leaks {chosen * 1e12:.1f} pA, over the budget")
    passing = [length for length, current in zip(GATE_LENGTHS, at_one) if current <= LEAKAGE_GOAL]
    if passing and min(passing) == min(GATE_LENGTHS):
        print(f"  every length from {min(GATE_LENGTHS)} um meets the {LEAKAGE_GOAL * 1e9:.2f} nA goal "
              f"and the {LEAKAGE_BUDGET * 1e9:.1f} nA budget, so leakage does not set the length")
    print(f"  l = {GATE_LENGTH} um, as the cell architecture names it: {chosen * 1e12:.2f} pA at {STORED_ONE} V, "
          f"{LEAKAGE_BUDGET / chosen:.0f}x under the budget")
    print(f"  w = {GATE_WIDTH} um, the kit minimum, since 32 drains load each line")
    shared_area, shared_perimeter = 0.29 * GATE_WIDTH / 2, (GATE_WIDTH + 0.29)
    print(f"  rows in pairs share a bitline contact, so each drain is half of one 0.29 um diffusion: "
          f"ad = {shared_area:.4g} um2, pd = {shared_perimeter:.4g} um")
    print()
    return side


def stack_width(device, current):
    """Width of each device in a two-high stack that carries the current at full gate drive."""
    table = gmid.load(device, DRIVER_LENGTH, DRIVER_CORNER)
    return 2 * current / table["id_per_um"][-1], table


def round_up(width):
    return math.ceil(width / WIDTH_STEP - 1e-9) * WIDTH_STEP


def size_driver():
    _, _, supply = gmid.CORNERS[DRIVER_CORNER]
    current = LINE_CAP * SWING_FRACTION * supply / SWING_TIME
    print(f"write driver, tri-state inverter stacks at {DRIVER_CORNER}, l = {DRIVER_LENGTH} um")
    print(f"  {SWING_FRACTION:.0%} of {supply} V on {LINE_CAP * 1e15:.0f} fF in {SWING_TIME * 1e9:.1f} ns "
          f"needs {current * 1e6:.0f} uA")
    print("  a two-high stack carries about half the saturation current of one device of its width")
    widths = {}
    for device in ("nfet_01v8", "pfet_01v8"):
        width, table = stack_width(device, current)
        widths[device] = max(round_up(width), MIN_WIDTH)
        print(f"  {device}: {table['id_per_um'][-1] * 1e6:.0f} uA/um at full drive, "
              f"w = {width:.2f} um, drawn {widths[device]:.2f} um (at least the kit minimum)")

    pfet = gmid.load("pfet_01v8", DRIVER_LENGTH, DRIVER_CORNER)
    nfet = gmid.load("nfet_01v8", DRIVER_LENGTH, DRIVER_CORNER)
    enable_load = 2 * widths["pfet_01v8"] * pfet["cgg_per_um"][-1]
    enable_current = enable_load * supply / 2 / ENABLE_TIME
    enable_width = max(round_up(enable_current / nfet["id_per_um"][-1]), MIN_WIDTH)
    print(f"  enable inverter: {enable_load * 1e15:.1f} fF of pmos enable gates, "
          f"{enable_current * 1e6:.0f} uA for {ENABLE_TIME * 1e12:.0f} ps, "
          f"nmos w = {enable_width:.2f} um (at least the kit minimum), pmos twice that")


def main():
    size_cell()
    size_driver()


if __name__ == "__main__":
    main()
