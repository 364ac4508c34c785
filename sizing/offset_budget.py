#!/usr/bin/env python3
"""Input-referred offset budget of the latch: the sigma of each pair's gate-voltage difference
at its working current, with the kit's mismatch, and the restoring pair's share after the
preamplifier's gain."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sizing import gmid  # noqa: E402

PAIRS = 40
SEED = 7

# device, width, length, drain current while the pair decides
FIRING = ("sky130_fd_pr__pfet_01v8_lvt", 4.0, 0.35, 7.5e-6)
RESTORING = ("sky130_fd_pr__nfet_01v8", 0.84, 0.3, 20e-6)

# least gain of the preamplifier over the corners, from the decision bench on the extracted core:
# separation at done over its 5 mV input
LEAST_GAIN = 3.3


def pair_sigma(device, width, length, current, corner="tt"):
    """Sigma of the gate-voltage difference of diode-connected twins at one current."""
    pmos = "pfet" in device
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    lines = [f"* pair matching, {device} {width}/{length}",
             gmid.header(corner).replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), f".option seed={SEED}", "vdd vdd 0 1.8"]
    for k in range(2 * PAIRS):
        if pmos:
            lines.append(f"x{k} g{k} g{k} vdd vdd {device} w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}")
            lines.append(f"i{k} g{k} 0 {current}")
        else:
            lines.append(f"x{k} g{k} g{k} 0 0 {device} w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}")
            lines.append(f"i{k} vdd g{k} {current}")
    lines += [".control", "op", "print " + " ".join(f"v(g{k})" for k in range(2 * PAIRS)), ".endc", ".end"]
    stdout, _ = gmid.simulate("\n".join(lines))
    found = dict(re.findall(r"^v\(g(\d+)\)\s*=\s*(\S+)", stdout, re.M))
    if len(found) != 2 * PAIRS:
        raise RuntimeError(f"pair deck printed {len(found)} of {2 * PAIRS} gate voltages")
    gates = np.array([float(found[str(k)]) for k in range(2 * PAIRS)])
    return float(np.std(gates[0::2] - gates[1::2], ddof=1))


def main():
    firing = pair_sigma(*FIRING)
    restoring = pair_sigma(*RESTORING)
    referred = restoring / LEAST_GAIN
    print(f"firing pair {FIRING[1]}/{FIRING[2]} um at {FIRING[3] * 1e6:.1f} uA: {firing * 1e3:.1f} mV sigma "
          f"({PAIRS} pairs, tt)")
    print(f"restoring pair {RESTORING[1]}/{RESTORING[2]} um at {RESTORING[3] * 1e6:.0f} uA: {restoring * 1e3:.1f} mV "
          f"sigma, {referred * 1e3:.1f} mV at the input through a gain of {LEAST_GAIN}")
    print(f"both pairs: {np.hypot(firing, referred) * 1e3:.1f} mV sigma at the input")


if __name__ == "__main__":
    main()
