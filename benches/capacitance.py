#!/usr/bin/env python3
"""The capacitance bench on the netlist that the run holds: the deck benches/capacitance.sp, its
probe of the storage capacitor's current renamed to that capacitor's instance there, and the firing
pair's well junction added to the sense core. With ac, the small-signal deck benches/capacitance_ac.sp
on the same netlist and junction."""

import os
import re
import sys
from pathlib import Path

import deck_bench
from deck_bench import BenchError
from tail_well import well_junction

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "capacitance.sp"
AC_DECK = ROOT / "benches" / "capacitance_ac.sp"
SCHEMATIC_NAME = "xcap_cell"
NAMES = ("cell_ff", "bitline_code0_ff", "bitline_full_bank_ff", "bitline_ff", "bitline_selected_ff")
AC_NAMES = ("bl_ff", "blb_ff", "bitline_code0_ff")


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


def deck(netlist, header, extra=()):
    capacitor = storage_capacitor(Path(netlist).read_text())
    probe = lambda line: line.replace(f"xcells.{SCHEMATIC_NAME}.", f"xcells.{capacitor}.")
    return deck_bench.deck(DECK, header, netlist, extra, probe)


def figures(returncode, log):
    return deck_bench.figures(returncode, log, NAMES)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    small_signal = sys.argv[1:] == ["ac"]
    try:
        extra, netlist = well_junction(os.environ["SIGNOFF_NETLIST"], work, os.environ["SIGNOFF_PROCESS"])
        if small_signal:
            text = deck_bench.deck(AC_DECK, os.environ["SIGNOFF_HEADER"], netlist, extra)
            result = deck_bench.figures(*deck_bench.run(work, "capacitance_ac", text), AC_NAMES)
        else:
            result = figures(*deck_bench.run(work, "capacitance", deck(netlist, os.environ["SIGNOFF_HEADER"], extra)))
    except (OSError, ValueError, BenchError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
