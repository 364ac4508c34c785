import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sizing import gmid  # noqa: E402

DESIGN = "ss_cold"
HEADROOM_CORNERS = ("tt", "ss_cold", "sf_hot", "ff_hot", "fs_cold", "fs_hot_low", "ff_hot_low", "sf_cold_high")

# targets
# the tail sets the output's rise while a written latch node drains into the lines
TAIL_CURRENT = 45e-6
MIRROR_RATIO = 6
DIVIDER_CURRENT = 10e-6
LINE_CAP = 35e-15

PAIR_LENGTH, PAIR_GM_ID = 0.5, 13
TAIL_LENGTH, TAIL_GM_ID = 1.0, 12
LOAD_LENGTH, LOAD_GM_ID = 1.0, 16

# tap filter against the pair's gate capacitance, so the tail's swing reaches the tap at 1/7
TAP_FILTER_RATIO = 6

# res_high_po and cap_mim_m3_1, nominal, from the kit's model cards
SHEET, HEAD, TC1, TNOM = 325.0, 345.8, 0.514e-3, 30.0
MIM_AREA, MIM_GROWTH = 2e-15, 0.15
RESISTOR_WIDTH = 0.69


def resistance(width, length, temp=27.0):
    body = SHEET * (length + 0.247) / (width - 0.001)
    return (body * (1 + TC1 * (temp - TNOM))) + HEAD / (width - 0.001 + 0.1558)


def length_for(target, width=RESISTOR_WIDTH):
    head = HEAD / (width - 0.001 + 0.1558)
    return (target - head) * (width - 0.001) / SHEET * (1 - TC1 * (27 - TNOM)) - 0.247


def vgs_at_density(table, density):
    return float(np.interp(density, table["id_per_um"], table["vgs"]))


def gm_id_at_density(table, density):
    return float(np.interp(density, table["id_per_um"], table["gm_id"]))


def bias_current(resistor, diode_width, corner, diode_length=TAIL_LENGTH):
    """Current of a bias leg, vdd through an lvt diode and a res_high_po of the given length to vss."""
    _, temp, vdd = gmid.CORNERS[corner]
    table = gmid.load("pfet_01v8_lvt", diode_length, corner)
    low, high = 0.0, vdd / resistance(RESISTOR_WIDTH, resistor, temp)
    for _ in range(60):
        current = (low + high) / 2
        drop = current * resistance(RESISTOR_WIDTH, resistor, temp)
        if drop + vgs_at_density(table, current / diode_width) > vdd:
            high = current
        else:
            low = current
    return current


def main():
    _, _, vdd = gmid.CORNERS[DESIGN]
    vin = vdd / 3

    pair = gmid.load("pfet_01v8_lvt", PAIR_LENGTH, DESIGN)
    tail = gmid.load("pfet_01v8_lvt", TAIL_LENGTH, DESIGN)
    load = gmid.load("nfet_01v8_lvt", LOAD_LENGTH, DESIGN)

    # widths at the design corner
    pair_width = gmid.width_for(pair, PAIR_GM_ID, TAIL_CURRENT / 2)
    tail_width = gmid.width_for(tail, TAIL_GM_ID, TAIL_CURRENT)
    diode_width = tail_width / MIRROR_RATIO
    load_width = gmid.width_for(load, LOAD_GM_ID, TAIL_CURRENT / 2)
    bias_target = TAIL_CURRENT / MIRROR_RATIO
    bias_resistor = (vdd - gmid.at(tail, "vgs", TAIL_GM_ID)) / bias_target
    bias_length = length_for(bias_resistor)

    divider_segment = 1.8 / DIVIDER_CURRENT / 3
    divider_length = length_for(divider_segment)

    reservoir = 4 * 2 * LINE_CAP
    mim_side = math.sqrt(reservoir / MIM_AREA) - MIM_GROWTH

    # two thirds of the filter to vss and a third to vdd keep the tap at vdd/3 for fast steps
    pair_cap = gmid.at(pair, "cgg_per_um", PAIR_GM_ID) * pair_width
    tap_filter = TAP_FILTER_RATIO * pair_cap
    filter_low = math.sqrt(tap_filter * 2 / 3 / MIM_AREA) - MIM_GROWTH
    filter_high = math.sqrt(tap_filter / 3 / MIM_AREA) - MIM_GROWTH
    tap_resistance = 2 * divider_segment / 3

    print(f"design corner {DESIGN}, tail {TAIL_CURRENT * 1e6:.0f} uA, input {vin:.3f} V")
    print(f"pair    pfet_01v8_lvt w={pair_width:.1f} l={PAIR_LENGTH}"
          f"  gm/ID {PAIR_GM_ID}: low vsg for tail headroom, gm for settling")
    print(f"tail    pfet_01v8_lvt w={tail_width:.1f} l={TAIL_LENGTH}"
          f"  gm/ID {TAIL_GM_ID}: vdsat about {2 / TAIL_GM_ID:.2f} V")
    print(f"diode   pfet_01v8_lvt w={diode_width:.2f} l={TAIL_LENGTH}"
          f"  1:{MIRROR_RATIO} to the tail, {bias_target * 1e6:.1f} uA")
    print(f"load    nfet_01v8_lvt w={load_width:.2f} l={LOAD_LENGTH}"
          f"  gm/ID {LOAD_GM_ID}: gate near vdd/3, level with the output")
    print(f"bias    res_high_po w={RESISTOR_WIDTH} l={bias_length:.1f}"
          f"  {bias_resistor / 1e3:.0f} kOhm for {bias_target * 1e6:.1f} uA at {DESIGN}")
    print(f"divider 3 x res_high_po w={RESISTOR_WIDTH} l={divider_length:.1f}"
          f"  {divider_segment / 1e3:.0f} kOhm each, {DIVIDER_CURRENT * 1e6:.0f} uA at 1.8 V")
    print(f"reservoir cap_mim_m3_1 w=l={mim_side:.2f}  {reservoir * 1e15:.0f} fF, four times both lines")
    print(f"tap filter cap_mim_m3_1 w=l={filter_low:.2f} to vss, w=l={filter_high:.2f} to vdd"
          f"  {tap_filter * 1e15:.0f} fF, {TAP_FILTER_RATIO} times the pair's {pair_cap * 1e15:.0f} fF gate")

    # loop estimates at the design corner
    gm_pair = PAIR_GM_ID * TAIL_CURRENT / 2
    gm_load = LOAD_GM_ID * TAIL_CURRENT / 2
    gds = (gmid.at(pair, "gds_per_um", PAIR_GM_ID) * pair_width
           + gmid.at(load, "gds_per_um", LOAD_GM_ID) * load_width)
    mirror_cap = 2 * gmid.at(load, "cgg_per_um", LOAD_GM_ID) * load_width
    unity = gm_pair / (2 * math.pi * reservoir)
    mirror_pole = gm_load / (2 * math.pi * mirror_cap)
    tap_pole = 1 / (2 * math.pi * tap_resistance * (tap_filter + pair_cap))
    print(f"\nloop gain {20 * math.log10(gm_pair / gds):.0f} dB, unity gain {unity / 1e6:.0f} MHz open,"
          f" mirror pole {mirror_pole / 1e6:.0f} MHz, tap pole {tap_pole / 1e6:.1f} MHz")

    # headroom of tail and pair over corners, with the bias leg solved at each
    print("\ncorner        bias uA  tail uA  vsg pair  tail vsd  vdsat est  tail headroom  mirror  pair vsd  pair vdsat")
    for corner in HEADROOM_CORNERS:
        _, _, supply = gmid.CORNERS[corner]
        current = bias_current(bias_length, diode_width, corner) * MIRROR_RATIO
        pair_table = gmid.load("pfet_01v8_lvt", PAIR_LENGTH, corner)
        tail_table = gmid.load("pfet_01v8_lvt", TAIL_LENGTH, corner)
        load_table = gmid.load("nfet_01v8_lvt", LOAD_LENGTH, corner)
        vsg = vgs_at_density(pair_table, current / 2 / pair_width)
        source = supply / 3 + vsg
        vsd = supply - source
        # square-law estimate, pessimistic in moderate inversion
        vdsat = 2 / gm_id_at_density(tail_table, current / tail_width)
        # the output settles where its load matches the mirror's diode, so a mirror gate far from
        # vdd/3 is an offset divided by the loop gain, and a high one pushes the pair into triode
        mirror = vgs_at_density(load_table, current / 2 / load_width)
        pair_vsd = source - mirror
        pair_vdsat = 2 / gm_id_at_density(pair_table, current / 2 / pair_width)
        print(f"{corner:13} {current / MIRROR_RATIO * 1e6:7.1f}  {current * 1e6:7.1f}  {vsg:8.3f}"
              f"  {vsd:8.3f}  {vdsat:9.3f}  {vsd - vdsat:13.3f}  {mirror:6.3f}  {pair_vsd:8.3f}  {pair_vdsat:10.3f}")


if __name__ == "__main__":
    main()
