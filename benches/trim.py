#!/usr/bin/env python3
"""The trim command benches: the production search and its residual offset (search, one mismatch
sample a run, followed on the typical and fast processes by reads after an access the other way
and after an idle), the same for a die at either edge of the trim range (edge) and the trim range
without mismatch (range) on the latch fixture, and the trim range of the sense core alone (core)
on the core fixture, and the latch's input-referred noise (noise)."""

import math
import os
import random
import re
from functools import partial
import sys
from pathlib import Path

from deck_bench import run as deck_run
from tail_well import well_junction

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "latch_fixture.spice"
CORE_FIXTURE = ROOT / "benches" / "core_fixture.spice"

TRIM_TEMP = 27
TRIM_VDD = 1.8
UNTRIMMED_WINDOW = 0.1
RESIDUAL_WINDOW = 0.02
# brackets of 0.78 mV for the untrimmed offset, whose sigma alone is reported, and of 0.16 mV for
# the residual, which the rows judge; the residual window is over three times the largest residual seen
UNTRIMMED_BISECTIONS = 7
RESIDUAL_BISECTIONS = 8
MAGNITUDE_BITS = (8, 4, 2, 1)
# the search decides the sign and each bit by a majority of this many trim-mode reads, as READS
# in rtl/trim_sar.sv
READS = 15
# Each read of the search gets its own draw of Gaussian noise, seeded by the sample. Its rms is the
# latch's input-referred noise from the noise bench's .noise estimate, run first on the same
# netlist and process at the trim conditions, summed in power with FIRING_PAIR_NOISE for the firing
# pair's own noise while it preamplifies, which .noise at an idle point does not see. That is the
# room that the former constant of 0.8 mV left above the estimate of 0.686 mV that it rounded up.
FIRING_PAIR_NOISE = 0.41e-3
# history: a read at each edge of the residual's bracket, at the corner with the code kept and
# outside trim mode as the residual is measured, in the same transient as an access before it
# that takes a large input of the other sign, about the signal of a one at ss_cold. The read
# follows that access in the next cycle (opposite) or after three idle cycles of precharge
# (idle). Each cycle is 20 ns, at 50 MHz, and each access is the fixture's own: its input settles
# for 4 ns with precharge off before acc rises, and its decision is taken 7.5 ns after.
HISTORY_INPUT = 0.08
# cycles from the access before to the read
HISTORY_CASES = (("opposite", 1), ("idle", 4))
HISTORY_EDGES = (("below", -1), ("above", 1))
CYCLE = 20e-9
ACCESS_AT = 4.5e-9
SETTLE = 4e-9
DECIDED_AT = 7.5e-9
RAMP = 0.1e-9
# the bracket is widened by a tenth of the smallest trim step at tt (3.31 mV), well under the rms
# noise of a read, so that a history which moves the decision point less than that is not counted
HISTORY_ALLOWANCE = 0.3e-3
HISTORY_NAMES = tuple(f"history_{case}_{edge}{part}" for case, _ in HISTORY_CASES for edge, _ in HISTORY_EDGES
                      for part in ("_before", "")) + ("history_below", "history_above")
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
# the reads after a history follow the residual on these processes alone, which carry the
# trim_history row: tt, where the die is trimmed, and ff_hot, where a node leaks most in an idle
HISTORY_PROCESSES = ("tt", "ff")
NAMES = ("residual", "trim_code", "search_failed")
COUNTS = ("trim_code", "history_errors", "history_failed_reads")
RANGE_NAMES = ("offset_zero", "range_mv", "search_failed")
# decision: one access each way at code 0, and the separation of sa and sab as done rises
DECISION_INPUT = 5e-3
DECISION_NAMES = ("separation_plus", "separation_minus", "search_failed")
FAILED_MEASURE = re.compile(r"(?m)^\s*meas\b.*failed")
# noise totals: the same from 1 mHz as from 1 kHz, and cut at 10 GHz, far beyond the decision's bandwidth
NOISE_FROM_HZ = 1e3
NOISE_TO_HZ = 1e10
NOISE_NAMES = ("lines_noise", "latch_noise")
ANALYSIS_TEMP = re.compile(r"(?m)^Doing analysis at TEMP = (\S+)")

# edge of the range: the threshold of xpair_sa (gate sab, drain sa) is moved by a fixed shift that
# gives an untrimmed offset of +45 mV or -45 mV at 27 C and 1.8 V on the typical process, and the
# same shift is kept at every corner
EDGE_OFFSET = 45.0
EDGE_TOLERANCE = 1.0
EDGE_PROCESS = "tt"
# shifts of delvto in volts, set on the core with both tail holds from a line through the offsets
# that -0.0525 and +0.0539 V gave there, +44.15 and -43.85 mV untrimmed (CI run of 2026-12-22,
# sense core extracted)
EDGE_SHIFTS = (("plus", -0.0535), ("minus", 0.0553))
EDGE_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
# the kit's subcircuit holds one BSIM4 device of this name, whose delvto carries the kit's own
# corner and mismatch shift of the threshold, so the bench adds to it rather than setting it
EDGE_DEVICE = "msky130_fd_pr__pfet_01v8_lvt"
SCHEMATIC = ROOT / "spice" / "sense_core.spice"
# brackets of 0.1 mV, the residual's window wide enough for a search that ends a step or two away
EDGE_UNTRIMMED_WINDOW = 0.1
EDGE_UNTRIMMED_BISECTIONS = 11
EDGE_RESIDUAL_WINDOW = 0.05
EDGE_RESIDUAL_BISECTIONS = 10
EDGE_NAMES = tuple(f"{figure}_{name}" for name, _ in EDGE_SHIFTS for figure in ("untrimmed", "residual", "code")) + ("search_failed",)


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
        f"let level = {vdd / 3:.6g} + (input + noise)/2",
        "alter vin_bl dc = $&level",
        f"let level = {vdd / 3:.6g} - (input + noise)/2",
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
let noise = 0
let ones = 0
let taken = 0
"""


def noise_draws(seed, count, rms):
    """Input-referred noise in volts for each read of the search, the same for the same seed and rms."""
    draws = random.Random(f"trim noise {seed}")
    return [draws.gauss(0.0, rms) for _ in range(count)]


def read_noise(noise_mv):
    """rms in volts of the noise drawn for each read, from the .noise estimate in mV."""
    return ((noise_mv * 1e-3) ** 2 + FIRING_PAIR_NOISE ** 2) ** 0.5


def majority(draws):
    """Trim-mode reads at the present code, each with its own noise; ones counts those reading one.

    Reads stop once either side holds a majority of all the draws, which the rest cannot change,
    so the decision is that of every read being made.
    """
    needed = len(draws) // 2 + 1
    reads = ["let ones = 0", "let taken = 0"]
    for draw in draws:
        reads += [f"if ones lt {needed}", f"if taken - ones lt {needed}", f"let noise = {draw:.6e}",
                  decide(TRIM_VDD), "let ones = ones + (decision gt 0)", "let taken = taken + 1", "end", "end"]
    return "\n".join(reads + ["let noise = 0"]) + "\n"


def search(seed, rms):
    """The production search at the present conditions, leaving its code in code."""
    draws = noise_draws(seed, READS * (1 + len(MAGNITUDE_BITS)), rms)
    decisions = [draws[index:index + READS] for index in range(0, len(draws), READS)]
    sar = []
    for bit, reads in zip(MAGNITUDE_BITS, decisions[1:]):
        sar.append(f"""let code = sign*(magnitude + {bit})
{majority(reads)}
if (2*(ones gt {READS // 2}) - 1)*first > 0
  let magnitude = magnitude + {bit}
end
""")

    return f"""* search: sign from the majority at zero input, then the magnitude bits, in trim mode, each
* read with the latch's noise on its input
let trim_mode = 1
let input = 0
{majority(decisions[0])}
let first = 2*(ones gt {READS // 2}) - 1
* a one at zero input means a negative offset, which units on sa raise
let sign = first
let negative_bank = (1 - sign)/2
let magnitude = 0
{"".join(sar)}
let code = sign*magnitude
let trim_mode = 0
"""


def control(corner_temp, corner_vdd, untrimmed, seed, rms, histories=False):
    names = ("untrimmed ",) * untrimmed + ("residual trim_code search_failed",)
    starts = "".join(f"let {name} = 0\n" for name in HISTORY_NAMES) if histories else ""
    return f""".control
save v(sao) v(sabo)

{declarations()}
{starts}
* trim conditions
* reset restores the header's .temp, so the temperature is set after it
alterparam vdd = {TRIM_VDD}
reset
option temp = {TRIM_TEMP}
{bisection("untrimmed", UNTRIMMED_WINDOW, TRIM_VDD, UNTRIMMED_BISECTIONS) if untrimmed else ""}
{search(seed, rms)}
* residual at the corner with the code kept, by noiseless bisection: the row judges the offset
* that the fused code leaves on the die, which noise on the reads of this measurement would blur
alterparam vdd = {corner_vdd}
reset
option temp = {corner_temp}
{bisection("residual", RESIDUAL_WINDOW, corner_vdd, RESIDUAL_BISECTIONS)}
let trim_code = code
let search_failed = failed
print {"".join(names)}
{history(corner_vdd) if histories else ""}
.endc
"""


def pwl(points):
    return "[ " + " ".join(f"{time:.4g} {level}" for time, level in points) + " ]"


def history(vdd):
    """Reads at the residual's bracket, widened, each after a history in the same transient.

    The stimulus sources become piecewise linear here, so no access of the fixture's own may follow.
    """
    cases = [f"""* history: the residual's bracket widened by the allowance
let history_below = (low - {HISTORY_ALLOWANCE})*1000
let history_above = (high + {HISTORY_ALLOWANCE})*1000
"""]
    for case, cycles in HISTORY_CASES:
        read_at = ACCESS_AT + cycles * CYCLE
        first_end = ACCESS_AT + CYCLE / 2
        acc = [(0, 0), (ACCESS_AT, 0), (ACCESS_AT + RAMP, vdd), (first_end, vdd), (first_end + RAMP, 0),
               (read_at, 0), (read_at + RAMP, vdd)]
        pre = [(0, vdd), (ACCESS_AT - SETTLE, vdd), (ACCESS_AT - SETTLE + RAMP, 0), (first_end + RAMP, 0),
               (first_end + 2 * RAMP, vdd), (read_at - SETTLE, vdd), (read_at - SETTLE + RAMP, 0)]
        for edge, sign in HISTORY_EDGES:
            lines = [f"* {case}, {edge} the bracket: an access of {-sign * HISTORY_INPUT * 1000:+g} mV, "
                     f"{'then' if cycles == 1 else f'{cycles - 1} idle cycles, then'} the read",
                     f"alter @vacc_source[pwl] = {pwl(acc)}",
                     f"alter @vpre_source[pwl] = {pwl(pre)}"]
            for source, polarity in (("vin_bl", 1), ("vin_blb", -1)):
                before = vdd / 3 - polarity * sign * HISTORY_INPUT / 2
                # the operating point takes the dc value, so it is set to the level at time 0
                lines += [f"alter {source} dc = {before:.6g}",
                          f"let level = {vdd / 3:.6g} {'+' if polarity > 0 else '-'} history_{edge}/2000",
                          f"alter @{source}[pwl] = {pwl([(0, f'{before:.6g}'), (first_end + RAMP, f'{before:.6g}'), (first_end + 2 * RAMP, '$&level')])}"]
            name = f"history_{case}_{edge}"
            lines += [f"tran 50p {read_at + DECIDED_AT:.4g}",
                      f"meas tran sao_before find v(sao) at={ACCESS_AT + DECIDED_AT:.4g}",
                      f"meas tran sabo_before find v(sabo) at={ACCESS_AT + DECIDED_AT:.4g}",
                      f"let {name}_before = sao_before - sabo_before",
                      "let last = length(v(sao)) - 1",
                      f"let {name} = v(sao)[last] - v(sabo)[last]", ""]
            cases.append("\n".join(lines))
    return "\n".join(cases) + f"\nprint {' '.join(HISTORY_NAMES)}\n"


def edge_control(fingers, corner_temp, corner_vdd, rms, shifts=EDGE_SHIFTS):
    """Both shifts in turn: the untrimmed offset and the search at the trim conditions, then the residual at the corner."""
    cases = []
    for name, shift in shifts:
        shifted = []
        for finger in fingers:
            device = f"@m.xsense.{finger}.{EDGE_DEVICE}[delvto]"
            shifted += [f"let level = {device} + {shift}", f"alter {device} = $&level"]
        shifted = "\n".join(shifted)
        cases.append(f"""* {name}: untrimmed offset and search at the trim conditions
alterparam vdd = {TRIM_VDD}
reset
option temp = {TRIM_TEMP}
{shifted}
let code = 0
let trim_mode = 0
{bisection("untrimmed", EDGE_UNTRIMMED_WINDOW, TRIM_VDD, EDGE_UNTRIMMED_BISECTIONS)}
let untrimmed_{name} = untrimmed
{search(f"edge {name}", rms)}
let code_{name} = code

* {name}: residual at the corner with the code kept
alterparam vdd = {corner_vdd}
reset
option temp = {corner_temp}
{shifted}
{bisection("residual", EDGE_RESIDUAL_WINDOW, corner_vdd, EDGE_RESIDUAL_BISECTIONS)}
let residual_{name} = residual
""")
    names = [figure for figure in EDGE_NAMES if figure != "search_failed"]
    starts = "".join(f"let {figure} = 0\n" for figure in names)
    return f""".control
save v(sao) v(sabo)

{declarations()}
{starts}
{"".join(cases)}
let search_failed = failed
print {" ".join(names)} search_failed
.endc
"""


def sense_core_lines(text):
    """The netlist's lines, and the indices of the .subckt and .ends lines of sense_core."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+sense_core\b", line)]
    if len(starts) != 1:
        raise ValueError("the netlist holds no single sense_core subcircuit")
    ends = [index for index in range(starts[0] + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[index])]
    if not ends:
        raise ValueError("sense_core has no .ends")
    return lines, starts[0], ends[0]


def firing_fingers(text):
    """Names and widths of the devices of xpair_sa, found by their nets since the extraction renumbers them.

    The extraction draws the pair in fingers and may swap drain and source, so a device counts when
    it is an lvt pmos with its gate on sab, its body on tail_p, and sa and tail_p at its ends.
    """
    lines, start, end = sense_core_lines(text)
    fingers = []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX" or words[5].lower() != EDGE_MODEL:
            continue
        drain, gate, source, body = (word.lower() for word in words[1:5])
        if gate != "sab" or body != "tail_p" or {drain, source} != {"sa", "tail_p"}:
            continue
        width = re.search(r"(?i)(?:^|\s)w\s*=\s*(\S+)", line)
        if not width:
            raise ValueError(f"{words[0]} gives no width on its first line")
        fingers.append((words[0].lower(), float(width[1])))
    return fingers


def edge_fingers(netlist_text, schematic_text):
    """The run's fingers of xpair_sa, which must add up to the schematic's width."""
    fingers = firing_fingers(netlist_text)
    drawn = sum(width for _, width in firing_fingers(schematic_text))
    found = sum(width for _, width in fingers)
    if not fingers or drawn <= 0 or abs(found - drawn) > 0.01 * drawn:
        raise ValueError(f"the netlist's xpair_sa is {len(fingers)} devices of {found:g} um in all, not the schematic's {drawn:g} um")
    return [name for name, _ in fingers]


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


def noise_deck(vdd, temp=None):
    """Two instances of the column's analog blocks as a trim-mode access sees them, both idle, at the
    header's temperature or at temp.

    ngspice has no periodic noise analysis, so the decision's noise is taken as the differential
    noise frozen on the latch nodes twice: when precharge ends, on the lines and latch nodes together
    (lines), and when iso falls, on the latch nodes alone behind the isolation gates (latch). Each is
    the total of a .noise run at that operating point, which for the switches and wires is kT/C.
    """
    level = vdd / 3
    trim_nets = " ".join(f"trim{bank}{bit}" for bank in "pn" for bit in (3, 2, 1, 0)) + " trimhalfp trimhalfn"
    lines = [
        f"vsupply vdd 0 dc {vdd} ac 1",
        "",
        "* lines: precharge and equalize on, iso high, the follower on vpre",
        f"xsense bl blb vpre vdd iso saeb done doneb vbp {trim_nets} sao sabo vdd 0 sense_core",
        "xtimer 0 sao sabo iso sae saeb done doneb vbp vdd 0 iso_timer",
        "xcells bl blb 0 0 vdd vpre 0 bitcell_column",
        "xfollower vpre vpre vdd 0 precharge_source",
        "",
        "* latch: the latch nodes behind open isolation gates, lines held, header off",
        f"xlatch lbl lblb lvpre 0 vdd vdd 0 vdd vdd {' '.join('l' + net for net in trim_nets.split())} lsao lsabo vdd 0 sense_core",
        f"vlbl lbl 0 dc {level:.6g} ac 1",
        f"vlblb lblb 0 {level:.6g}",
        f"vlvpre lvpre 0 {level:.6g}",
        "",
        "* trim code 0, half units off",
    ]
    lines += [f"v{prefix}{net} {prefix}{net} 0 0" for prefix in ("", "l") for net in trim_nets.split()]
    lines += ["", ".control"]
    if temp is not None:
        lines.append(f"option temp = {temp}")
    lines += [f"""let lines_noise = 0
let latch_noise = 0
noise v(xsense.sa, xsense.sab) vsupply dec 20 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}
let lines_noise = onoise_total
noise v(xlatch.sa, xlatch.sab) vlbl dec 20 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}
let latch_noise = onoise_total
print lines_noise latch_noise
.endc"""]
    return lines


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
    noise = {}
    if bench in ("search", "edge"):
        try:
            noise = trim_noise(header, netlist, work)
        except ValueError as error:
            print(f"trim: {error}, see {work / 'noise.log'}", file=sys.stderr)
            return 1
        rms = noise["read_noise_mv"] * 1e-3
    if bench == "search":
        histories = os.environ["SIGNOFF_PROCESS"] in HISTORY_PROCESSES
        body = control(corner_temp, corner_vdd, untrimmed, os.environ["SIGNOFF_SEED"], rms, histories)
        title = "trim search and residual offset, one mismatch sample"
        read = partial(search_figures, untrimmed=untrimmed, histories=histories, vdd=corner_vdd)
    elif bench == "range":
        title, body, read = "trim range at the corner", range_control(corner_vdd), range_figures
    elif bench == "decision":
        title, body, read = "separation of the latch nodes at done", decision_control(corner_vdd), decision_figures
    elif bench == "sweep":
        title, body, read = "offset at every trim code at the corner", sweep_control(corner_vdd), partial(sweep_figures, work=work)
    elif bench == "noise":
        title, body, read = "input-referred noise of the latch, from .noise", "", noise_figures
        fixture = None
    elif bench == "edge":
        try:
            fingers = edge_fingers(Path(netlist).read_text(), SCHEMATIC.read_text())
        except (OSError, ValueError) as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1
        title, body = "residual offset of a die at the edge of the trim range", edge_control(fingers, corner_temp, corner_vdd, rms)
        read = partial(edge_figures, calibrated=os.environ["SIGNOFF_PROCESS"] == EDGE_PROCESS)
    elif bench in ("core", "core_well"):
        title, body, read = "trim range of the sense core alone at the corner", range_control(corner_vdd, CORE_WINDOW, CORE_BISECTIONS), core_figures
        fixture = CORE_FIXTURE
    else:
        print(f"trim: no bench named {bench}; use search, range, sweep, decision, noise, edge, core or core_well", file=sys.stderr)
        return 1
    extra = []
    if bench == "core_well":
        try:
            extra, netlist = well_junction(netlist, work, os.environ["SIGNOFF_PROCESS"])
        except (OSError, ValueError) as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1
    circuit = fixture_lines(fixture) if fixture else noise_deck(corner_vdd)
    deck = [f"* Meabit {title}", f".include {header}", *extra, f".include {netlist}", *circuit, body, ".end"]
    try:
        result = noise | read(*run_deck(work, "trim", deck))
    except ValueError as error:
        print(f"trim: {error}, see {work / 'trim.log'}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {int(value)}" if name in COUNTS or name.startswith("code_") else f"{name} = {value:.3f}")
    return 0


def run_deck(work, name, deck):
    """Exit code and output of ngspice on the deck lines, both kept in the run's folder."""
    return deck_run(work, name, "\n".join(deck) + "\n")


def trim_noise(header, netlist, work):
    """The noise bench's estimate at the trim conditions on the run's netlist, and the rms drawn for each read."""
    deck = ["* Meabit input-referred noise of the latch at the trim conditions, from .noise", f".include {header}",
            f".include {netlist}", *noise_deck(TRIM_VDD, TRIM_TEMP), ".end"]
    found = noise_figures(*run_deck(work, "noise", deck), temp=TRIM_TEMP)
    return {"noise_mv": found["noise_mv"], "read_noise_mv": read_noise(found["noise_mv"]) * 1e3}


def edge_figures(returncode, log, calibrated=True):
    """The larger residual magnitude of the two shifts, each residual and untrimmed offset, and each code.

    On the typical process the untrimmed offsets must lie within EDGE_TOLERANCE of +-EDGE_OFFSET,
    or the shifts no longer stand for a die at the edge of the range.
    """
    found = printed(returncode, log, EDGE_NAMES)
    if not all(math.isfinite(value) for value in found.values()):
        raise ValueError("a figure is not a finite number")
    if calibrated:
        for name, sign in (("plus", 1), ("minus", -1)):
            if abs(found[f"untrimmed_{name}"] - sign * EDGE_OFFSET) > EDGE_TOLERANCE:
                raise ValueError(f"the {name} shift gives {found[f'untrimmed_{name}']:.2f} mV untrimmed, not {sign * EDGE_OFFSET:+.0f} mV")
    result = {"edge_residual_mv": max(abs(found["residual_plus"]), abs(found["residual_minus"]))}
    for name, _ in EDGE_SHIFTS:
        result |= {f"residual_{name}_mv": found[f"residual_{name}"], f"untrimmed_{name}_mv": found[f"untrimmed_{name}"],
                   f"code_{name}": found[f"code_{name}"]}
    return result


def printed(returncode, log, names, searched=True):
    """The named figures of a run that exited cleanly, reported no error and, where it searched,
    whose searches all decided."""
    if returncode != 0:
        raise ValueError(f"ngspice exited with {returncode}")
    if ERROR.search(log):
        raise ValueError("ngspice reported an error")
    found = {name: float(value) for name, value in FIGURE.findall(log) if name in names}
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    if searched and found["search_failed"] != 0:
        raise ValueError("a search did not decide as expected")
    return found


def figures(returncode, log, untrimmed=True):
    """untrimmed_mv keeps its sign, for its sigma; residual_mv is a magnitude, since the limit bounds both signs."""
    found = printed(returncode, log, ("untrimmed",) * untrimmed + NAMES)
    result = {"untrimmed_mv": found["untrimmed"]} if untrimmed else {}
    return result | {"residual_mv": abs(found["residual"]), "trim_code": found["trim_code"]}


def search_figures(returncode, log, untrimmed, histories, vdd):
    """The search's figures, and with histories the count of its history errors (history_errors)."""
    result = figures(returncode, log, untrimmed)
    if histories:
        found = history_figures(returncode, log, vdd)
        result |= {"history_errors": found["errors"], "history_failed_reads": found["failed_reads"]}
    return result


def history_figures(returncode, log, vdd):
    """errors is 1 when a read after a history decides against the fresh die at the widened bracket, or
    does not resolve; failed_reads counts those reads.

    An access before a read that did not decide the other way fails the run, since its read then
    shows no history.
    """
    if FAILED_MEASURE.search(log):
        raise ValueError("a measure of the access before a read failed")
    found = printed(returncode, log, NAMES + HISTORY_NAMES)
    if not all(math.isfinite(value) for value in found.values()):
        raise ValueError("a figure is not a finite number")
    if not found["history_below"] < found["history_above"]:
        raise ValueError("the widened bracket is empty")
    failed_reads = 0
    for case, _ in HISTORY_CASES:
        for edge, sign in HISTORY_EDGES:
            name = f"history_{case}_{edge}"
            if -sign * found[f"{name}_before"] < vdd / 2:
                raise ValueError(f"the access before the {case} read {edge} the bracket did not decide the other way")
            failed_reads += sign * found[name] < vdd / 2
    return {"errors": int(failed_reads > 0), "failed_reads": failed_reads, "residual_mv": abs(found["residual"]),
            "trim_code": found["trim_code"], "below_mv": found["history_below"], "above_mv": found["history_above"]}


def noise_figures(returncode, log, temp=None):
    """The two frozen noises in mV rms and their sum in power, which the decision sees.

    With temp, every analysis of the run must have been made at that temperature.
    """
    found = printed(returncode, log, NOISE_NAMES, searched=False)
    if not all(0 < found[name] < 0.1 for name in NOISE_NAMES):
        raise ValueError("a noise total is not a small positive voltage")
    if temp is not None:
        temps = [float(value) for value in ANALYSIS_TEMP.findall(log)]
        if len(temps) != len(NOISE_NAMES) or any(abs(value - temp) > 1e-6 for value in temps):
            raise ValueError(f"the noise analyses ran at {temps} C, not at {temp} C")
    lines, latch = found["lines_noise"] * 1000, found["latch_noise"] * 1000
    return {"lines_noise_mv": lines, "latch_noise_mv": latch, "noise_mv": (lines ** 2 + latch ** 2) ** 0.5}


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
