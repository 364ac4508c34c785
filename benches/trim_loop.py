#!/usr/bin/env python3
"""The closed-loop trim bench: the synthesised search trims the transistor column at one mismatch
sample, and two trim-mode accesses then show that its code sits at the crossing."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMN = ROOT / "spice" / "column.spice"
CONTROL_LOGIC = ROOT / "build" / "ctrl" / "column_ctrl.spice"
SEARCH_LOGIC = ROOT / "build" / "sar" / "trim_sar.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

PERIOD_NS = 20
START_NS = 200
EDGE_NS = 0.1
RESET_NS = 150
STEP = "100p"
LARGEST = "1n"
# The search's netlist is synthesised with three reads a decision (SAR_BENCH_READS in the
# Makefile), where the product takes 15, to keep a sample within the time budget of one
# simulation.
BENCH_READS = 3
# KLU in place of ngspice's default Sparse 1.3. On this netlist of some 9,800 equations it took
# the factor and solve time from 183 s to 35 s, with the same levels to 1 nV (ngspice on the deck
# of sample 1 at tt that signoff sim wrote, extracted core and column, 2026-12-21). .noise, which
# KLU breaks, is not run here.
SOLVER = ".options klu"
# start rises in the low half before the first clock; three falling edges pass it through the
# synchroniser, the accesses follow, and valid rises on the falling edge after the last
SEARCH_CYCLES = 3 + 5 * BENCH_READS
SEARCH_ACCESSES = range(3, SEARCH_CYCLES)
# The check's two trim-mode accesses follow the search in the same transient. The analysis stops
# in the low half after the last access of the search and after the first check, once the
# registers and dout have settled, the bench sets the next code and the analysis resumes, so that
# each code is in place for most of a precharge, as the search's own codes are.
CHECK_CYCLES = 2
STOP_AFTER_FALL_NS = 2
# a stop must leave at least this much of the low half for the new code
SETUP_NS = 5
# dout and the search's outputs are read just before a clock rise
READ_BEFORE_NS = 0.3
# Steps of up to 1 ns while the supply ramps and the column precharges. A step that large can span
# the latch's regeneration and land it in the wrong state, so a bench source with a vertex every
# 200 ps holds the step down in each judged access from 1 ns after the clock rises until 4.5 ns.
# In this deck at tt without mismatch (2026-12-21) iso fell 1.7 ns and dout crossed mid-supply 2.9
# to 3.4 ns after the clock's rise.
# ngspice cuts the step to a tenth of the vertex spacing after each vertex and grows it again from
# there, which keeps the steps there at about 100 ps with a fifth of the points of a 100 ps grid.
GUARD_STEP_PS = 200
GUARD_FROM_NS = 1.0
GUARD_TO_NS = 4.5
# a level between these fractions of the supply is not a resolved logic level
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8

MAGNITUDE = 15
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
FUSE_PINS = ("fuse4", "fuse3", "fuse2", "fuse1", "fuse0")
LEVELS = ("vsupply", "valid_level") + tuple(f"{pin}_level" for pin in FUSE_PINS) + ("check_level", "check_position", "out_of_range",
                                                                                      "check_separation_mv")
# the latch nodes' separation in the check access, an analog figure that the die's mismatch moves
# even where two samples end on one code
SEPARATION_AFTER_NS = 2.5

STOPS = ("first_stop", "second_stop")

FIGURE = re.compile(r"^(?:[a-z]+\d*\.)?(\w+)\s*=\s*(\S+)$", re.M)
ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small")
FAILED_MEASURE = re.compile(r"(?m)^\s*meas\b.*failed")


def column_lines():
    """The column without its .include lines: the blocks come from the netlist file and the logic from build/."""
    lines = COLUMN.read_text().splitlines()
    return [line for line in lines if not line.lower().startswith(".include")]


def pwl(points):
    return "pwl(" + " ".join(f"{time}n {level}" for time, level in points) + ")"


def step_up(time_ns):
    return pwl([(0, 0), (time_ns, 0), (time_ns + EDGE_NS, "{vdd}")])


def drivers():
    clock = f"pulse(0 {{vdd}} {START_NS}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)"
    sources = [("clk", clock), ("rst_n", step_up(RESET_NS)), ("start", step_up(START_NS - PERIOD_NS / 4))]
    sources += [(name, "dc 0") for name in ("we", "din", "sel")]
    # bench side of the check: select, trim mode and code, set by alter while the analysis is stopped
    sources += [("check", "dc 0"), ("bench_tm", "dc {vdd}")]
    sources += [(f"bench_{pin}", "dc 0") for pin in TRIM_PINS]
    lines = ["* bench drivers, kit buffers on a supply of their own", "vbus bus 0 pwl(0 0 100n {vdd})"]
    for name, wave in sources:
        lines += [f"v{name} {name}_src 0 {wave}", f"x{name}_drive {name}_src 0 0 bus bus {name} sky130_fd_sc_hd__buf_2"]
    return lines


def guard():
    points = [(0, 0)]
    count = round((GUARD_TO_NS - GUARD_FROM_NS) * 1000 / GUARD_STEP_PS)
    for cycle in sorted(set(SEARCH_ACCESSES) | set(range(SEARCH_CYCLES, SEARCH_CYCLES + CHECK_CYCLES))):
        start = START_NS + cycle * PERIOD_NS + GUARD_FROM_NS
        points += [(f"{start + k * GUARD_STEP_PS / 1000:.4g}", f"{(k % 2) * 1e-3:g}") for k in range(count + 1)]
    rows = [" ".join(f"{time}n {level}" for time, level in points[i:i + 8]) for i in range(0, len(points), 8)]
    return ["* step guard through each judged access", "vguard guard 0 pwl(" + "\n+ ".join(rows) + ")"]


def circuit(vdd):
    lines = [f".param vdd={vdd:g}", "", "* macro supply, ramped from 0 V", "vsup vdd 0 pwl(0 0 100n {vdd})", "",
             "xcol clk we din sel tm " + " ".join(TRIM_PINS) + " dout vdd 0 column",
             "xsearch clk rst_n start dout search_tm " + " ".join(f"search_{pin}" for pin in TRIM_PINS) + " "
             + " ".join(FUSE_PINS) + " valid vdd 0 trim_sar", "",
             "* the column's trim mode and code, from the search or from the bench"]
    for pin in ("tm",) + TRIM_PINS:
        lines.append(f"x{pin}_select search_{pin} bench_{pin} check 0 0 vdd vdd {pin} sky130_fd_sc_hd__mux2_1")
    return lines + [""] + drivers() + [""] + guard()


def read_at(cycles):
    return f"{(START_NS + cycles * PERIOD_NS - READ_BEFORE_NS):g}n"


def apply_position(vdd):
    """Bench code sources from position: 0 to 15 are -15 to -0, 16 to 31 are +0 to +15."""
    lines = ["let negative = position lt 16",
             "let magnitude = negative*(15 - position) + (1 - negative)*(position - 16)",
             f"let level = {vdd:g}*negative",
             "alter vbench_trim4 dc = $&level"]
    for bit in range(4):
        weight = 2 ** bit
        lines += [f"let level = {vdd:g}*(floor(magnitude/{weight}) - 2*floor(magnitude/{2 * weight}))",
                  f"alter vbench_trim{bit} dc = $&level"]
    return lines


def stop_at(cycles):
    """Time of the stop in the low half of the access that starts after cycles clock periods."""
    return START_NS + cycles * PERIOD_NS + PERIOD_NS / 2 + STOP_AFTER_FALL_NS


def control(vdd):
    end = START_NS + (SEARCH_CYCLES + CHECK_CYCLES) * PERIOD_NS
    lines = [".control", "save v(vdd) v(dout) v(valid) v(xcol.xsense.sa) v(xcol.xsense.sab) " + " ".join(f"v({pin})" for pin in FUSE_PINS), "",
             "* vectors made before the first analysis live in the const plot and outlast every run"]
    lines += [f"let {name} = 0" for name in ("vsupply", "valid_level", "check_level", "check_position", "next_level",
                                             "next_position", "out_of_range", "position", "negative", "magnitude", "check_sa", "check_sab",
                                             "check_separation_mv",
                                             "level", "threshold", "direction", "last", "first_stop", "second_stop")]
    lines += [f"let {pin}_level = 0" for pin in FUSE_PINS]

    # each stop is deleted once met, or it would stop the resumed analysis again at once
    lines += ["", "* search, stopped after the falling edge on which valid rises", "alter vcheck dc = 0",
              f"stop when time > {stop_at(SEARCH_CYCLES - 1):g}n", f"tran {STEP} {end:g}n 0 {LARGEST}", "delete all",
              "let last = length(time) - 1",
              "let first_stop = time[last]",
              "let threshold = v(vdd)[last]/2",
              "let negative = v(fuse4)[last] gt threshold",
              "let magnitude = 8*(v(fuse3)[last] gt threshold) + 4*(v(fuse2)[last] gt threshold)"
              " + 2*(v(fuse1)[last] gt threshold) + (v(fuse0)[last] gt threshold)",
              "let position = negative*(15 - magnitude) + (1 - negative)*(16 + magnitude)",
              "let check_position = position"]

    lines += ["", "* check at the code on the fuse pins, with the bench driving trim mode and code"]
    lines += apply_position(vdd)
    lines += [f"alter vcheck dc = {vdd:g}", f"stop when time > {stop_at(SEARCH_CYCLES):g}n", "resume", "delete all",
              "let last = length(time) - 1",
              "let second_stop = time[last]"]

    # past the bank the last access repeats the checked code and is not read
    lines += ["", "* check at the next code in the direction that dout points, unless past the bank",
              "let direction = 2*(v(dout)[last] gt threshold) - 1",
              "let next_position = check_position + direction",
              "if next_position < 0",
              "  let out_of_range = 1",
              "end",
              f"if next_position > {2 * MAGNITUDE + 1}",
              "  let out_of_range = 1",
              "end",
              "if out_of_range = 0",
              "  let position = next_position"]
    lines += ["  " + line for line in apply_position(vdd)]
    lines += ["end", "resume"]

    lines += ["", "* levels just before the clock rise after the search and after each check",
              f"meas tran vsupply find v(vdd) at={read_at(SEARCH_CYCLES)}",
              f"meas tran valid_level find v(valid) at={read_at(SEARCH_CYCLES)}"]
    lines += [f"meas tran {pin}_level find v({pin}) at={read_at(SEARCH_CYCLES)}" for pin in FUSE_PINS]
    separation_at = f"{START_NS + SEARCH_CYCLES * PERIOD_NS + SEPARATION_AFTER_NS:g}n"
    lines += [f"meas tran check_sa find v(xcol.xsense.sa) at={separation_at}",
              f"meas tran check_sab find v(xcol.xsense.sab) at={separation_at}",
              "let check_separation_mv = 1000*(check_sa - check_sab)"]
    lines += [f"meas tran check_level find v(dout) at={read_at(SEARCH_CYCLES + 1)}",
              "if out_of_range = 0",
              f"  meas tran next_level find v(dout) at={read_at(SEARCH_CYCLES + 2)}",
              "  print next_level next_position",
              "end",
              "print " + " ".join(LEVELS),
              "print " + " ".join(STOPS),
              ".endc"]
    return lines


def deck(header, netlist, vdd):
    return "\n".join(["* Meabit closed-loop trim, the synthesised search on the column, one mismatch sample",
                      f".include {header}", f".include {KIT_CELLS}", f".include {netlist}", *column_lines(),
                      f".include {CONTROL_LOGIC}", f".include {SEARCH_LOGIC}", "",
                      *circuit(vdd), "", SOLVER, "", *control(vdd), "", ".end"]) + "\n"


def position_code(position):
    """Signed code at a position of the signed order, with the sign of zero kept: -0 is 15, +0 is 16."""
    return f"-{MAGNITUDE - position}" if position <= MAGNITUDE else f"+{position - MAGNITUDE - 1}"


def logic(level, supply):
    """0 or 1 for a resolved level, None between the thresholds."""
    if level <= LOW_LEVEL * supply:
        return 0
    if level >= HIGH_LEVEL * supply:
        return 1
    return None


def figures(returncode, log):
    """errors counts unresolved levels, a valid left low and a check pair that decides the same way."""
    if returncode != 0:
        raise ValueError(f"ngspice exited with {returncode}")
    if ERROR.search(log):
        raise ValueError("ngspice reported an error")
    if FAILED_MEASURE.search(log):
        raise ValueError("a measure failed")
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"ngspice printed {name} as {value}") from None
    if missing := [name for name in LEVELS if name not in found]:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    supply = found["vsupply"]
    if not 0.5 < supply < 2.5:
        raise ValueError(f"the supply read {supply} V")

    pins = [logic(found[name], supply) for name in ("valid_level",) + tuple(f"{pin}_level" for pin in FUSE_PINS)]
    unresolved = pins.count(None)
    valid, sign, *bits = (bit if bit is not None else int(found[name] > supply / 2)
                          for bit, name in zip(pins, ("valid_level",) + tuple(f"{pin}_level" for pin in FUSE_PINS)))
    magnitude = sum(bit << shift for bit, shift in zip(bits, (3, 2, 1, 0)))
    position = MAGNITUDE - magnitude if sign else MAGNITUDE + 1 + magnitude
    if found["check_position"] != position:
        raise ValueError(f"the check ran at position {found['check_position']:g}, the fuse pins give {position}")

    check = logic(found["check_level"], supply)
    unresolved += check is None
    out_of_range = int(found["out_of_range"])
    if out_of_range not in (0, 1):
        raise ValueError(f"out_of_range read {found['out_of_range']}")
    result = {"errors": 0, "code": position_code(position), "out_of_range": out_of_range,
              "check_separation_mv": found["check_separation_mv"],
              "check_decision": check if check is not None else int(found["check_level"] > supply / 2)}
    errors = unresolved + (pins[0] == 0)
    if not out_of_range:
        if "next_level" not in found or "next_position" not in found:
            raise ValueError("ngspice printed no next_level or next_position")
        direction = 1 if result["check_decision"] else -1
        if found["next_position"] != position + direction:
            raise ValueError(f"the second check ran at position {found['next_position']:g}, not {position + direction}")
        following = logic(found["next_level"], supply)
        errors += following is None
        result["next_code"] = position_code(position + direction)
        result["next_decision"] = following if following is not None else int(found["next_level"] > supply / 2)
        errors += result["next_decision"] == result["check_decision"]
    result["errors"] = errors
    return result


def stop_times(log):
    """The times at which the analysis stopped, each checked to lie in its low half with the setup left."""
    found = dict(FIGURE.findall(log))
    times = []
    for name, cycles in zip(STOPS, (SEARCH_CYCLES - 1, SEARCH_CYCLES)):
        if name not in found:
            raise ValueError(f"ngspice printed no {name}")
        try:
            at = float(found[name]) * 1e9
        except ValueError:
            raise ValueError(f"ngspice printed {name} as {found[name]}") from None
        earliest, latest = stop_at(cycles), START_NS + (cycles + 1) * PERIOD_NS - SETUP_NS
        if not earliest <= at <= latest:
            raise ValueError(f"the analysis stopped at {at:g} ns for {name}, outside {earliest:g} to {latest:g} ns")
        times.append(at)
    return times


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    work.mkdir(parents=True, exist_ok=True)
    for logic_netlist in (CONTROL_LOGIC, SEARCH_LOGIC):
        if not logic_netlist.is_file():
            print(f"trim_loop: {logic_netlist} is missing; run make ctrl sar", file=sys.stderr)
            return 1

    (work / "trim_loop.sp").write_text(deck(header, netlist, vdd))
    # the configuration's .spiceinit, one thread among them, reaches ngspice through signoff's environment
    run = subprocess.run(["ngspice", "-b", "trim_loop.sp"], cwd=work, capture_output=True, text=True)
    (work / "trim_loop.log").write_text(run.stdout + run.stderr)
    try:
        result = figures(run.returncode, run.stdout + run.stderr)
        stop_times(run.stdout + run.stderr)
    except ValueError as error:
        print(f"trim_loop: {error}, see {work / 'trim_loop.log'}", file=sys.stderr)
        return 1
    if result["out_of_range"]:
        print(f"trim_loop: the access at {result['code']} still points past the bank", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
