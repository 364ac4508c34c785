#!/usr/bin/env python3
"""Icarus testbenches of the trim search, run on the RTL and on a Yosys netlist of kit cells."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_sar.sv"
TESTBENCHES = {"bench": ROOT / "tb" / "trim_sar_tb.sv", "reset": ROOT / "tb" / "trim_sar_reset_tb.sv"}
SUMMARIES = {"bench": ("failures", "cases", "ambiguous"), "reset": ("unknown_outputs", "samples")}
# the count that the row judges, and the count that must not be zero for the run to mean anything
JUDGED = {"bench": "failures", "reset": "unknown_outputs"}
COUNTED = {"bench": "cases", "reset": "samples"}

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
# the same cell choice as the column's control logic
SYNTHESIS = """read_liberty -lib {liberty}
read_slang {rtl}
synth -top trim_sar -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty} -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__*_0
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
stat
write_verilog -noattr {netlist}
"""

SUMMARY = re.compile(r"(?m)^(\w+) = (.*)$")
FINISHED = re.compile(r"\$finish called")


def summary(log, names):
    """The named counts, each printed exactly once as a whole number."""
    found = {}
    for name, value in SUMMARY.findall(log):
        if name not in names:
            continue
        if name in found:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise ValueError(f"{name} is not a count: {value.strip()!r}")
        found[name] = int(value)
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"the testbench printed no {', '.join(missing)}")
    return found


def checked(log, mode):
    """Counts of one simulation that ran to its end and judged something."""
    if not FINISHED.search(log):
        raise ValueError("the simulation did not reach its end")
    counts = summary(log, SUMMARIES[mode])
    if counts[COUNTED[mode]] == 0:
        raise ValueError(f"the testbench ran no {COUNTED[mode]}")
    return counts


def run(command, work, log_name):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / log_name).write_text(text)
    if result.returncode != 0:
        raise ValueError(f"{command[0]} exited with {result.returncode}, see {work / log_name}")
    return text


def synthesise(work):
    script = work / "trim_sar_synth.ys"
    netlist = work / "trim_sar_gates.v"
    script.write_text(SYNTHESIS.format(liberty=LIBERTY, rtl=RTL, netlist=netlist))
    run(["yosys", "-q", "-l", "trim_sar_synth.log", "-s", str(script)], work, "trim_sar_synth.out")
    if not netlist.is_file():
        raise ValueError("yosys wrote no netlist")
    return netlist


def simulate(mode, netlist, sources, work):
    program = f"{mode}_{netlist}.vvp"
    run(["iverilog", "-g2012", "-o", program, *map(str, sources), str(TESTBENCHES[mode])], work, f"{mode}_{netlist}.compile.log")
    return checked(run(["vvp", "-n", program], work, f"{mode}_{netlist}.log"), mode)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in TESTBENCHES:
        print(f"trim_logic: no mode named {mode!r}; use bench or reset", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    totals = dict.fromkeys(SUMMARIES[mode], 0)
    try:
        gates = synthesise(work)
        # the kit's functional cell models, with a unit delay a cell
        runs = {"rtl": [RTL], "gates": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", *CELL_MODELS, gates]}
        for netlist, sources in runs.items():
            counts = simulate(mode, netlist, sources, work)
            for name, value in counts.items():
                totals[name] += value
            print(f"{JUDGED[mode]}_{netlist} = {counts[JUDGED[mode]]}")
    except (OSError, ValueError) as error:
        print(f"trim_logic: {error}", file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
