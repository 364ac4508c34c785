#!/usr/bin/env python3
"""The capacitance bench on the netlist that the run holds: the deck benches/capacitance.sp, its
probe of the storage capacitor's current renamed to that capacitor's instance there."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "capacitance.sp"
SCHEMATIC_NAME = "xcap_cell"
NAMES = ("cell_ff", "bitline_code0_ff", "bitline_full_bank_ff", "bitline_ff", "bitline_selected_ff")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix")
FAILED_MEASURE = re.compile(r"(?mi)^\s*meas\w*\b.*failed|measure .* failed")


class BenchError(Exception):
    pass


def storage_capacitor(netlist_text, node="cell"):
    """Instance name of the one cap_mim_m3_1 in bitcell_column whose top plate is the node."""
    found = re.search(r"(?ims)^\s*\.subckt\s+bitcell_column\b(.*?)^\s*\.ends", netlist_text)
    if not found:
        raise BenchError("the netlist holds no bitcell_column")
    names = []
    for line in found[1].splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xX" and words[1].lower() == node \
                and any(word.lower() == "sky130_fd_pr__cap_mim_m3_1" for word in words[3:]):
            names.append(words[0].lower())
    if len(names) != 1:
        raise BenchError(f"bitcell_column holds {len(names)} capacitors with their top plate on {node}, not one")
    return names[0]


def deck(netlist, header):
    capacitor = storage_capacitor(Path(netlist).read_text())
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            continue
        # the corner's vdd comes from the header
        if line.startswith(".param"):
            line = re.sub(r"\bvdd=\S+\s*", "", line)
        body.append(line.replace(f"xcells.{SCHEMATIC_NAME}.", f"xcells.{capacitor}."))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def figures(returncode, log):
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}")
    if ERROR.search(log):
        raise BenchError("ngspice reported an error")
    if FAILED_MEASURE.search(log):
        raise BenchError("a measure failed")
    found = dict(re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in NAMES}


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    try:
        text = deck(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"])
        (work / "capacitance.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "capacitance.sp"], cwd=work, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (work / "capacitance.log").write_text(log)
        result = figures(done.returncode, log)
    except (OSError, BenchError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
