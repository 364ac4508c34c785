#!/usr/bin/env python3
"""The trim command benches: the production search and its residual offset (search, one mismatch
sample a run) and the trim range without mismatch (range) on the latch fixture, and the trim range
of the sense core alone (core) on the core fixture."""

import os
import re
from functools import partial
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "latch_fixture.spice"
CORE_FIXTURE = ROOT / "benches" / "core_fixture.spice"
# Magic extracts no junction between the firing pair's well (tail_p) and the substrate; the
# core_well bench adds the kit's model of it at the drawn well's size
WELL_SIZE = ROOT / "build" / "layout" / "sense_core_well.txt"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice"
WELL_MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw"

TRIM_TEMP = 27
TRIM_VDD = 1.8
UNTRIMMED_WINDOW = 0.1
RESIDUAL_WINDOW = 0.02
# brackets of 0.78 mV for the untrimmed offset, whose sigma alone is reported, and of 0.16 mV for
# the residual, which the rows judge; the residual window is over three times the largest residual seen
UNTRIMMED_BISECTIONS = 7
RESIDUAL_BISECTIONS = 8
MAGNITUDE_BITS = (8, 4, 2, 1)
# trim range: the offset at codes 0, +15 and -15, without mismatch, bracketed to 0.2 mV
RANGE_WINDOW = 0.1
RANGE_BISECTIONS = 10
RANGE_CODES = (("offset_zero", 0), ("offset_plus", 15), ("offset_minus", -15))
# offset against code for the datasheet, every code at the range's bracket
SWEEP_CODES = tuple((f"offset_{'minus' if code < 0 else 'plus'}{abs(code)}", code) for code in range(-15, 16))
# the core alone gets twice the window at the same 0.2 mV bracket, so that a larger step from a
# smaller latch node still decides at the window edges
CORE_WINDOW = 0.2
CORE_BISECTIONS = 11

FIGURE = re.compile(r"^(?:[a-z]+\d*\.)?(\w+)\s*=\s*(\S+)$", re.M)
ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small")
# the untrimmed offset is measured on the typical process alone, where its sigma is reported
UNTRIMMED_PROCESS = "tt"
NAMES = ("residual", "trim_code", "search_failed")
RANGE_NAMES = ("offset_zero", "range_mv", "search_failed")
# decision: one access each way at code 0, and the separation of sa and sab as done rises
DECISION_INPUT = 5e-3
DECISION_NAMES = ("separation_plus", "separation_minus", "search_failed")
FAILED_MEASURE = re.compile(r"(?m)^\s*meas\b.*failed")


def fixture_lines(fixture=FIXTURE):
    """The fixture without its own .include lines: the cells come from the netlist file."""
    lines = fixture.read_text().splitlines()
    return [line for line in lines if not line.lower().startswith(".include")]


def decide(vdd):
    """One access at the present input and code, leaving decision and margin.

    Sources are altered in place: a reset per access would reparse the netlist.
    """
    lines = [
        "let positive = (code + abs(code))/2",
        "let negative = (abs(code) - code)/2",
    ]
    for bank, magnitude in (("p", "positive"), ("n", "negative")):
        for bit in range(4):
            weight = 2 ** bit
            lines.append(f"let level = {vdd}*(floor({magnitude}/{weight}) - 2*floor({magnitude}/{2 * weight}))")
            lines.append(f"alter vtrim{bank}{bit}_source dc = $&level")
    # the half unit goes on the bank opposite the one in use, and only in trim mode
    lines += [
        f"let level = {vdd}*trim_mode*negative_bank",
        "alter vtrimhalfp_source dc = $&level",
        f"let level = {vdd}*trim_mode*(1 - negative_bank)",
        "alter vtrimhalfn_source dc = $&level",
    ]
    lines += [
        f"let level = {vdd / 3:.6g} + input/2",
        "alter vin_bl dc = $&level",
        f"let level = {vdd / 3:.6g} - input/2",
        "alter vin_blb dc = $&level",
        "tran 50p 12n",
        "let last = length(v(sao)) - 1",
        "let decision = v(sao)[last] - v(sabo)[last]",
        f"let margin = abs(decision) - {vdd / 2:.6g}",
    ]
    return "\n".join(lines) + "\n"


def bisection(name, window, vdd, bisections):
    """Offset in mV by bisection of dv at the present code; the window edges must decide.

    The steps sit 10 uV off the binary grid, so a symmetric latch never starts exactly balanced.
    """
    return f"""let low = -{window}
let high = {window}
let steps = 0
while steps < {bisections + 2}
  if steps = 0
    let input = low
  else
    if steps = 1
      let input = high
    else
      let input = (low + high)/2 + 1e-5
    end
  end
{indent(decide(vdd), 2)}
  if margin < 0
    let failed = failed + 1
    echo {name}: the access at $&input v did not resolve
  end
  if steps < 2
    if decision*(steps - 0.5) < 0
      let failed = failed + 1
      echo {name}: the window edge at $&input v decided the wrong way
    end
  else
    if decision > 0
      let high = input
    else
      let low = input
    end
  end
  let steps = steps + 1
end
let {name} = (low + high)/2*1000
"""


def indent(text, spaces):
    return "\n".join(" " * spaces + line if line else line for line in text.splitlines())


def declarations():
    return """* vectors made before the first analysis live in the const plot and outlast every run
let failed = 0
let code = 0
let input = 0
let low = 0
let high = 0
let steps = 0
let first = 0
let sign = 0
let magnitude = 0
let untrimmed = 0
let residual = 0
let positive = 0
let negative = 0
let level = 0
let last = 0
let decision = 0
let margin = 0
let trim_mode = 0
let negative_bank = 0
"""


def control(corner_temp, corner_vdd, untrimmed):
    sar = []
    for bit in MAGNITUDE_BITS:
        sar.append(f"""let code = sign*(magnitude + {bit})
{decide(TRIM_VDD)}
if decision*first > 0
  let magnitude = magnitude + {bit}
end
""")

    return f""".control
save v(sao) v(sabo)

{declarations()}
* trim conditions
* reset restores the header's .temp, so the temperature is set after it
alterparam vdd = {TRIM_VDD}
reset
option temp = {TRIM_TEMP}
{bisection("untrimmed", UNTRIMMED_WINDOW, TRIM_VDD, UNTRIMMED_BISECTIONS) if untrimmed else ""}
* search: sign from the decision at zero input, then the magnitude bits, in trim mode
let trim_mode = 1
let input = 0
{decide(TRIM_VDD)}
let first = decision
if first = 0
  let first = 1
end
* a one at zero input means a negative offset, which units on sa raise
let sign = first/abs(first)
let negative_bank = (1 - sign)/2
let magnitude = 0
{"".join(sar)}
let code = sign*magnitude
let trim_mode = 0

* residual at the corner with the code kept
alterparam vdd = {corner_vdd}
reset
option temp = {corner_temp}
{bisection("residual", RESIDUAL_WINDOW, corner_vdd, RESIDUAL_BISECTIONS)}
let trim_code = code
let search_failed = failed
print {"untrimmed " if untrimmed else ""}residual trim_code search_failed
.endc
"""


def range_control(vdd, window=RANGE_WINDOW, bisections=RANGE_BISECTIONS):
    """Offset at codes 0, +15 and -15 at the corner, outside trim mode; the range is the lesser shift."""
    searches = "".join(f"let code = {code}\n{bisection(name, window, vdd, bisections)}" for name, code in RANGE_CODES)
    return f""".control
save v(sao) v(sabo)

{declarations()}
let offset_zero = 0
let offset_plus = 0
let offset_minus = 0
{searches}
let shift_plus = abs(offset_plus - offset_zero)
let shift_minus = abs(offset_minus - offset_zero)
let range_mv = (shift_plus + shift_minus - abs(shift_plus - shift_minus))/2
let search_failed = failed
print offset_zero range_mv search_failed
.endc
"""


def sweep_control(vdd):
    """Offset at every code at the corner, outside trim mode."""
    names = " ".join(name for name, _ in SWEEP_CODES)
    searches = "".join(f"let code = {code}\n{bisection(name, RANGE_WINDOW, vdd, RANGE_BISECTIONS)}" for name, code in SWEEP_CODES)
    starts = "".join(f"let {name} = 0\n" for name, _ in SWEEP_CODES)
    return f""".control
save v(sao) v(sabo)

{declarations()}
{starts}{searches}
let search_failed = failed
print {names} search_failed
.endc
"""


def decision_control(vdd):
    """Separation at done, in the direction of the input, for a small input of each sign."""
    accesses = []
    for sign, name in ((1, "plus"), (-1, "minus")):
        accesses.append(f"""let input = {sign * DECISION_INPUT}
{decide(vdd)}
if margin < 0
  let failed = failed + 1
  echo decision: the access at $&input v did not resolve
end
meas tran done_at when v(done)={vdd / 2:.6g} rise=1
meas tran sa_at find v(xsense.sa) at=done_at
meas tran sab_at find v(xsense.sab) at=done_at
let separation_{name} = {sign}*(sa_at - sab_at)*1000
""")
    return f""".control
save v(sao) v(sabo) v(done) v(xsense.sa) v(xsense.sab)

{declarations()}
let separation_plus = 0
let separation_minus = 0
{"".join(accesses)}
let search_failed = failed
print separation_plus separation_minus search_failed
.endc
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    work.mkdir(parents=True, exist_ok=True)

    bench = sys.argv[1] if len(sys.argv) > 1 else "search"
    untrimmed = os.environ["SIGNOFF_PROCESS"] == UNTRIMMED_PROCESS
    fixture = FIXTURE
    if bench == "search":
        title, body, read = "trim search and residual offset, one mismatch sample", control(corner_temp, corner_vdd, untrimmed), partial(figures, untrimmed=untrimmed)
    elif bench == "range":
        title, body, read = "trim range at the corner", range_control(corner_vdd), range_figures
    elif bench == "decision":
        title, body, read = "separation of the latch nodes at done", decision_control(corner_vdd), decision_figures
    elif bench == "sweep":
        title, body, read = "offset at every trim code at the corner", sweep_control(corner_vdd), partial(sweep_figures, work=work)
    elif bench in ("core", "core_well"):
        title, body, read = "trim range of the sense core alone at the corner", range_control(corner_vdd, CORE_WINDOW, CORE_BISECTIONS), core_figures
        fixture = CORE_FIXTURE
    else:
        print(f"trim: no bench named {bench}; use search, range, sweep, decision, core or core_well", file=sys.stderr)
        return 1
    extra = []
    if bench == "core_well":
        try:
            extra, netlist = well_junction(netlist, work, os.environ["SIGNOFF_PROCESS"])
        except (OSError, ValueError) as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1
    deck = [f"* Meabit {title}", f".include {header}", *extra, f".include {netlist}", *fixture_lines(fixture), body, ".end"]
    (work / "trim.sp").write_text("\n".join(deck) + "\n")

    # the configuration's .spiceinit, one thread among them, reaches ngspice through signoff's environment
    run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=work, capture_output=True, text=True)
    (work / "trim.log").write_text(run.stdout + run.stderr)
    try:
        result = read(run.returncode, run.stdout + run.stderr)
    except ValueError as error:
        print(f"trim: {error}, see {work / 'trim.log'}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if name != "trim_code" else f"{name} = {int(value)}")
    return 0


def well_junction(netlist, work, process):
    """Model lines and a copy of the netlist whose sense_core holds the tail_p well's junction."""
    area, perimeter = (float(value) for value in WELL_SIZE.read_text().split())
    corner = (KIT / "corners" / process / "nonfet.spice").read_text()
    scales = []
    for kind in ("ajunction", "pjunction"):
        found = re.search(rf"({WELL_MODEL}__{kind}_mult)\s*=\s*(\S+)", corner)
        if not found:
            raise ValueError(f"no {kind} scale of {WELL_MODEL} in the kit's {process} corner")
        scales.append(f"{found[1]}={found[2]}")
    text = Path(netlist).read_text()
    ends = re.compile(r"(?mi)^\.ends\s+sense_core\s*$")
    if len(ends.findall(text)) != 1:
        raise ValueError("the netlist holds no single sense_core subcircuit")
    junction = f"dtail_well vss tail_p {WELL_MODEL} area={area:g} pj={perimeter:g}\n"
    copy = work / "netlist_well.spice"
    copy.write_text(ends.sub(lambda match: junction + match[0], text))
    return [".param " + " ".join(scales), f".include {KIT / 'parasitics' / (WELL_MODEL + '.model.spice')}"], copy


def printed(returncode, log, names):
    """The named figures of a run that exited cleanly, reported no error and whose searches all decided."""
    if returncode != 0:
        raise ValueError(f"ngspice exited with {returncode}")
    if ERROR.search(log):
        raise ValueError("ngspice reported an error")
    found = {name: float(value) for name, value in FIGURE.findall(log) if name in names}
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    if found["search_failed"] != 0:
        raise ValueError("a search did not decide as expected")
    return found


def figures(returncode, log, untrimmed=True):
    """untrimmed_mv keeps its sign, for its sigma; residual_mv is a magnitude, since the limit bounds both signs."""
    found = printed(returncode, log, ("untrimmed",) * untrimmed + NAMES)
    result = {"untrimmed_mv": found["untrimmed"]} if untrimmed else {}
    return result | {"residual_mv": abs(found["residual"]), "trim_code": found["trim_code"]}


def decision_figures(returncode, log):
    """separation_mv is the lesser of the two, so a latch that decides against its input gives a negative figure."""
    if FAILED_MEASURE.search(log):
        raise ValueError("done did not rise in an access")
    found = printed(returncode, log, DECISION_NAMES)
    separation = min(found["separation_plus"], found["separation_minus"])
    return {"separation_mv": separation, "gain": separation / (DECISION_INPUT * 1000)}


def range_figures(returncode, log):
    found = printed(returncode, log, RANGE_NAMES)
    return {"offset_mv": found["offset_zero"], "range_mv": found["range_mv"]}


def sweep_figures(returncode, log, work):
    """Offset at each code, also written as a table of code and offset for the datasheet's plot."""
    found = printed(returncode, log, tuple(name for name, _ in SWEEP_CODES) + ("search_failed",))
    rows = [f"{code} {found[name]:.4f}" for name, code in SWEEP_CODES]
    (work / "trim_sweep.txt").write_text("# code offset_mv\n" + "\n".join(rows) + "\n")
    offsets = [found[name] for name, _ in SWEEP_CODES]
    steps = [later - earlier for earlier, later in zip(offsets, offsets[1:])]
    return {"offset_zero_mv": found["offset_plus0"], "least_step_mv": min(steps), "greatest_step_mv": max(steps)}


def core_figures(returncode, log):
    """offset_abs_mv is the magnitude of the offset at code 0, since its row bounds both signs."""
    found = range_figures(returncode, log)
    return {"range_mv": found["range_mv"], "offset_mv": found["offset_mv"], "offset_abs_mv": abs(found["offset_mv"])}


if __name__ == "__main__":
    sys.exit(main())
