#!/usr/bin/env python3
"""The trimmed residual in a read. The column is trimmed in closed loop at 27 C and 1.8 V on the
corner's process, by back-to-back trim-mode accesses whose dout sets each next code as the search
logic does, and the offset that its code leaves is then bisected at the corner in reads of the
active row, with wl and dwl raised, once in reads that each follow an access and once in first
reads after an idle.

The offset is bl minus blb at the sense core's pins when iso falls through half the supply, at
which the read decides one and zero equally. The active cell is held at the precharge level until
each read's clock rises, so that the wordlines' own charge counts in that difference, and the
input is a step of charge onto bl through 1 fF once precharge has ended, with 1 fF on blb.
"""

import math
import os
import re
import sys
from pathlib import Path

import deck_bench
import trim_loop
from deck_bench import ERROR, FAILED_MEASURE
from tail_well import well_junction
from trim import EDGE_DEVICE, firing_fingers

TRIM_VDD = 1.8
TRIM_TEMP = 27
PERIOD_NS = trim_loop.PERIOD_NS
START_NS = trim_loop.START_NS
EDGE_NS = 0.1
# The search: the sign at +0 and then each magnitude bit from the top, as rtl/trim_sar.sv tries
# them, each decided by the majority of this many back-to-back trim-mode accesses, as the closed-loop
# bench's netlist (SAR_BENCH_READS in the Makefile) where the product takes 15. The bench's control
# reads dout after each access and sets the next code in the low half, where the search's registers
# turn on the falling edge: the synthesised netlist in the loop took 111 s a die at tt against 27 s
# for ten reads without it (ngspice on the decks of signoff sim signoff/meabit.toml trim_read
# --corner tt, 2026-12-22), and trim_loop runs that netlist itself
SEARCH_READS = 3
MAGNITUDE_BITS = (8, 4, 2, 1)
SEARCH_CYCLES = SEARCH_READS * (1 + len(MAGNITUDE_BITS))
# the step of charge rises this long after the clock, once pre has fallen at every corner, and is
# held until after the clock falls; the bench checks each read's pre and iso against it
STEP_AT_NS = 0.7
STEP_RAMP_NS = 0.05
STEP_CAP = "1f"
# bisection of the step's source level in volts: through 1 fF onto bl, which a read joins to the
# cell, 1 V of step is some 14 mV on bl, and nine reads bracket the decision to about 0.06 mV
WINDOW = 1.0
BISECTIONS = 9
# the trim range in a read: each bank's shift from code 0 to its full code, with the firing pair's
# well junction added as the core_well bench adds it. The window reaches some 85 mV on bl, twelve
# reads bracket each code to about 0.04 mV, and the line is fitted through the reads within 0.25 V
# of step of the decision, where bl's charge is still linear in the step
RANGE_CODES = (("zero", "+0"), ("plus", "+15"), ("minus", "-15"))
RANGE_WINDOW = 6.0
RANGE_BISECTIONS = 12
RANGE_NEAR = 0.25
# After an access: back-to-back reads in one transient, the first at zero step and each after it a
# bisection, so that every bisected read follows an access of one decision or the other.
# After an idle: each bisected read starts from the operating point with the clock low, which is
# the state that an idle in precharge tends to. The restoring pair's tail, left at 0 V by each
# access, creeps back over microseconds (0.27 V 5 ns after an access and 0.30 V after 500 ns, at
# tt on sample 1 of the same run), so the longest idle is the farthest from back-to-back reads.
IDLE_CLOCK_NS = 5
SERIES = ("access", "idle")
# a bench conductance ties the active cell to vpre from this long after each clock fall until the
# next rise, and is exactly zero from each rise, as in the readout deck's pedestal read
HOLD_AFTER_FALL_NS = 1.0
HOLD_SIEMENS = 1e-3
# dout is read in the low half after each access, where the analysis stops
STOP_AFTER_FALL_NS = 2
STEP = "100p"
LARGEST = "1n"
# each access is held to steps near 100 ps from 0.5 ns after the clock rises to 5.5 ns, as in the
# closed-loop bench: iso fell 2.0 ns after the rise at tt on sample 1 of the same run
GUARD_STEP_PS = 200
GUARD_FROM_NS = 0.5
GUARD_TO_NS = 5.5
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8
# the bisected reads' differences must lie on a line of the step's level to this much, or the
# figure at the decision point is not read off them
FIT_TOLERANCE_MV = 0.5
KIT = trim_loop.KIT_CELLS

FIGURE = re.compile(r"^(?:[a-z]+\d*\.)?(\w+)\s*=\s*(\S+)$", re.M)
ANALYSIS_TEMP = re.compile(r"(?m)^Doing analysis at TEMP = (\S+)")


def probes(netlist_text):
    """Mismatch draws that each run prints, so that the bench can tell that all its runs hold one die:
    the threshold shift of each finger of xpair_sa."""
    fingers = [name for name, _ in firing_fingers(netlist_text)]
    if not fingers:
        raise ValueError("the netlist holds no finger of xpair_sa")
    return [f"@m.xcol.xsense.{finger}.{EDGE_DEVICE}[delvto]" for finger in fingers]


def probe_lines(names):
    lines = [f"let probe{index} = {name}*1e6" for index, name in enumerate(names)]
    return lines + ["print " + " ".join(f"probe{index}" for index in range(len(names)))]


def pwl(points):
    body = [f"{time:.6g}n {level}" for time, level in points]
    rows = [" ".join(body[i:i + 6]) for i in range(0, len(body), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def code_levels(code):
    """trim4..trim0 for a signed code given as text: -0 and +0 differ in trim4 alone."""
    negative = code.startswith("-")
    magnitude = abs(int(code))
    return [int(negative)] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


def deck(header, netlist, mode, vdd, code, probe_names, window=WINDOW, bisections=BISECTIONS):
    """One netlist for every run of a die, so that each draws the same mismatch; the modes differ in
    their sources alone. search: trim-mode accesses from a supply ramp, the code set by the control;
    access: reads from a supply ramp at the fused code; idle: one read from the operating point."""
    half = PERIOD_NS / 2
    if mode == "idle":
        starts = [IDLE_CLOCK_NS]
    else:
        starts = [START_NS + cycle * PERIOD_NS for cycle in range(SEARCH_CYCLES if mode == "search" else bisections + 1)]
    clock, shape, hold, guard = [(0, 0)], [(0, 0)], [(0, 1)], [(0, 0)]
    count = round((GUARD_TO_NS - GUARD_FROM_NS) * 1000 / GUARD_STEP_PS)
    for at in starts:
        clock += [(at, 0), (at + EDGE_NS, "{vdd}"), (at + half, "{vdd}"), (at + half + EDGE_NS, 0)]
        shape += [(at + STEP_AT_NS, 0), (at + STEP_AT_NS + STEP_RAMP_NS, 1), (at + half + HOLD_AFTER_FALL_NS / 2, 1),
                  (at + half + HOLD_AFTER_FALL_NS / 2 + STEP_RAMP_NS, 0)]
        # on before the first read and between reads, and exactly zero through each access half
        hold += [(at - 0.1, 1), (at, 0), (at + half + HOLD_AFTER_FALL_NS, 0), (at + half + HOLD_AFTER_FALL_NS + 0.1, 1)]
        guard += [(at + GUARD_FROM_NS + k * GUARD_STEP_PS / 1000, f"{(k % 2) * 1e-3:g}") for k in range(count + 1)]
    supply = "dc {vdd}" if mode == "idle" else "pwl(0 0 100n {vdd})"
    levels = dict(zip(trim_loop.TRIM_PINS, code_levels(code)))
    sources = [("clk", pwl(clock)), ("we", "dc 0"), ("din", "dc 0"), ("sel", "dc 0" if mode == "search" else "dc {vdd}"),
               ("tm", "dc {vdd}" if mode == "search" else "dc 0")]
    sources += [(pin, "dc {vdd}" if levels[pin] else "dc 0") for pin in trim_loop.TRIM_PINS]
    lines = [f".param vdd={vdd:g}", "", "* macro supply", f"vsup vdd 0 {supply}", "",
             "xcol clk we din sel tm " + " ".join(trim_loop.TRIM_PINS) + " dout vdd 0 column",
             "* dout into a flop's D pin and 5 fF",
             "xdout_load clk dout 0 0 bus bus dout_q sky130_fd_sc_hd__dfxtp_1", "cdout dout 0 5f", "",
             "* bench drivers, kit buffers on a supply of their own", f"vbus bus 0 {supply}"]
    for name, wave in sources:
        lines += [f"v{name} {name}_src 0 {wave}", f"x{name}_drive {name}_src 0 0 bus bus {name} sky130_fd_sc_hd__buf_2"]
    lines += ["", "* the active cell held at the precharge level by 1 mS until each access's clock rises",
              f"vhold hold 0 {pwl(hold)}",
              f"bhold xcol.xcells.cell xcol.vpre i=v(hold)*(v(xcol.xcells.cell)-v(xcol.vpre))*{HOLD_SIEMENS:g}", "",
              "* the input: a step of charge onto bl through 1 fF, its level set by the control, and 1 fF on blb",
              "vlevel level 0 dc 0", f"vshape shape 0 {pwl(shape)}", "bstep step 0 v=v(level)*v(shape)",
              f"cstep_bl step xcol.bl {STEP_CAP}", f"cstep_blb 0 xcol.blb {STEP_CAP}", "",
              "* step guard through each access", f"vguard guard 0 {pwl(guard)}"]
    if mode == "search":
        control = search_control(vdd, starts)
    else:
        control = {"access": access_control, "idle": idle_control}[mode](starts, window, bisections)
    return "\n".join([f"* Meabit trimmed residual in a read, {mode} run, one mismatch sample",
                      f".include {header}", f".include {KIT}", f".include {netlist}", *trim_loop.column_lines(),
                      f".include {trim_loop.CONTROL_LOGIC}", "", *lines, "", trim_loop.SOLVER, "",
                      ".control", *control, *probe_lines(probe_names), ".endc", "", ".end"]) + "\n"


def set_code(vdd):
    """The trim sources from negative and magnitude."""
    lines = [f"let level = {vdd:g}*negative", "alter vtrim4 dc = $&level"]
    for bit in range(4):
        weight = 2 ** bit
        lines += [f"let level = {vdd:g}*(floor(magnitude/{weight}) - 2*floor(magnitude/{2 * weight}))",
                  f"alter vtrim{bit} dc = $&level"]
    return lines


def stop(at, first):
    """Run to the low half after the access at at, and leave the supply's half and dout's level."""
    lines = [f"stop when time > {at + PERIOD_NS / 2 + STOP_AFTER_FALL_NS:g}n"]
    lines += [f"tran {STEP} {first:g}n 0 {LARGEST}"] if first else ["resume"]
    return lines + ["delete all", "let last = length(time) - 1", "let vh = v(vdd)[last]/2",
                    "let dout_level = v(dout)[last]/v(vdd)[last]",
                    f"let unresolved = unresolved + (dout_level gt {LOW_LEVEL})*(dout_level lt {HIGH_LEVEL})"]


def search_control(vdd, starts):
    """Trim-mode accesses at 27 C and 1.8 V, the code after each decision as rtl/trim_sar.sv sets it."""
    lines = ["save v(vdd) v(dout)"]
    lines += [f"let {name} = 0" for name in ("last", "vh", "dout_level", "unresolved", "ones", "decision", "negative",
                                             "magnitude", "keep", "level")]
    lines += [f"option temp = {TRIM_TEMP}", "* code +0 until the sign is decided"]
    end = starts[-1] + PERIOD_NS
    for cycle, at in enumerate(starts):
        lines += stop(at, end if cycle == 0 else None)
        lines += ["let ones = ones + (dout_level gt 0.5)"]
        if cycle % SEARCH_READS != SEARCH_READS - 1:
            continue
        step = cycle // SEARCH_READS
        lines += [f"let decision = ones gt {SEARCH_READS // 2}", "let ones = 0"]
        if step == 0:
            # a one at +0 asks for a higher code: the positive bank, units on sa
            lines += ["let negative = 1 - decision", f"let magnitude = {MAGNITUDE_BITS[0]}"]
        else:
            trial = MAGNITUDE_BITS[step - 1]
            lines += ["let keep = abs(decision - negative)", f"let magnitude = magnitude - {trial}*(1 - keep)"]
            if step < len(MAGNITUDE_BITS):
                lines += [f"let magnitude = magnitude + {MAGNITUDE_BITS[step]}"]
        if step < len(MAGNITUDE_BITS):
            lines += set_code(vdd)
    lines += ["let vsupply = v(vdd)[last]", "print vsupply negative magnitude unresolved"]
    return lines


def access_control(starts, window, bisections):
    """Back-to-back reads at the corner, each bisected read's level set from the reads before it."""
    lines = ["save v(vdd) v(dout) v(xcol.iso) v(xcol.pre) v(xcol.bl) v(xcol.blb)"]
    lines += [f"let {name} = 0" for name in ("low", "high", "level", "last", "vh", "dout_level", "unresolved", "iso_at",
                                             "pre_at", "bl_at", "blb_at")]
    lines += [f"let {name}{k} = 0" for k in range(len(starts)) for name in ("level", "dout", "iso", "pre", "difference")]
    lines += [f"let low = -{window}", f"let high = {window}", "alter vlevel dc = 0"]
    end = starts[-1] + PERIOD_NS
    for k, at in enumerate(starts):
        lines += stop(at, end if k == 0 else None) + read_figures(k, at)
        if k:
            lines += [f"if dout{k} gt 0.5", "  let high = level", "else", "  let low = level", "end"]
        if k + 1 < len(starts):
            # 1 uV off the binary grid, so that a die never starts exactly balanced
            lines += ["let level = (low + high)/2 + 1e-6", "alter vlevel dc = $&level"]
    return lines + [f"print {' '.join(f'level{k} dout{k} iso{k} pre{k} difference{k}' for k in range(len(starts)))}",
                    "print low high unresolved"]


def read_figures(k, at):
    """Level, dout, the times of pre's and iso's falls after the clock, and bl minus blb at iso's fall."""
    return [f"meas tran iso_at when v(xcol.iso)=vh fall=1 td={at:g}n",
            f"meas tran pre_at when v(xcol.pre)=vh fall=1 td={at - 1:g}n",
            "meas tran bl_at find v(xcol.bl) at=iso_at", "meas tran blb_at find v(xcol.blb) at=iso_at",
            f"let level{k} = level", f"let dout{k} = dout_level",
            f"let iso{k} = iso_at*1e9 - {at:g}", f"let pre{k} = pre_at*1e9 - {at:g}",
            f"let difference{k} = (bl_at - blb_at)*1000"]


def idle_control(starts, window, bisections):
    """Reads from the operating point at the corner, one transient each, bisected as the access series."""
    at = starts[0]
    lines = ["save v(vdd) v(dout) v(xcol.iso) v(xcol.pre) v(xcol.bl) v(xcol.blb)"]
    lines += [f"let {name} = 0" for name in ("low", "high", "level", "last", "vh", "dout_level", "unresolved", "iso_at",
                                             "pre_at", "bl_at", "blb_at")]
    lines += [f"let {name}{k} = 0" for k in range(bisections + 1) for name in ("level", "dout", "iso", "pre", "difference")]
    lines += [f"let low = -{window}", f"let high = {window}"]
    for k in range(1, bisections + 1):
        lines += ["let level = (low + high)/2 + 1e-6", "alter vlevel dc = $&level",
                  f"tran {STEP} {at + PERIOD_NS / 2 + STOP_AFTER_FALL_NS:g}n 0 {LARGEST}",
                  "let last = length(time) - 1", "let vh = v(vdd)[last]/2", "let dout_level = v(dout)[last]/v(vdd)[last]",
                  f"let unresolved = unresolved + (dout_level gt {LOW_LEVEL})*(dout_level lt {HIGH_LEVEL})"]
        lines += read_figures(k, at)
        lines += [f"if dout{k} gt 0.5", "  let high = level", "else", "  let low = level", "end"]
    return lines + [f"print {' '.join(f'level{k} dout{k} iso{k} pre{k} difference{k}' for k in range(1, bisections + 1))}",
                    "print low high unresolved"]


def run(work, name, text):
    """The figures and log of ngspice on the deck text, both kept in the run's folder."""
    returncode, log = deck_bench.run(work, name, text)
    if returncode != 0:
        raise ValueError(f"ngspice exited with {returncode} in {name}")
    return figures(log, name), log


def figures(log, name):
    """Every figure that a run printed, once it reported no error and no failed measure."""
    if ERROR.search(log):
        raise ValueError(f"ngspice reported an error in {name}")
    if FAILED_MEASURE.search(log):
        raise ValueError(f"a measure failed in {name}")
    found = {}
    for key, value in FIGURE.findall(log):
        try:
            found[key] = float(value)
        except ValueError:
            raise ValueError(f"ngspice printed {key} as {value} in {name}") from None
    return found


def need(found, names, where):
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"ngspice printed no {', '.join(missing)} in {where}")
    return [found[name] for name in names]


def temps(log, temp, where):
    seen = [float(value) for value in ANALYSIS_TEMP.findall(log)]
    if not seen or any(abs(value - temp) > 1e-6 for value in seen):
        raise ValueError(f"{where} ran at {seen} C, not at {temp:g} C")


def logic(level):
    if level <= LOW_LEVEL:
        return 0
    if level >= HIGH_LEVEL:
        return 1
    return None


def searched_code(found):
    """The code that the search leaves, as text."""
    supply, negative, magnitude, unresolved = need(found, ["vsupply", "negative", "magnitude", "unresolved"], "the search")
    if abs(supply - TRIM_VDD) > 0.01:
        raise ValueError(f"the search ran at {supply} V, not at {TRIM_VDD} V")
    if unresolved:
        raise ValueError("an access of the search left dout unresolved")
    if negative not in (0, 1) or magnitude not in range(16):
        raise ValueError(f"the search ended on sign {negative:g} and magnitude {magnitude:g}")
    return f"{'-' if negative else '+'}{int(magnitude)}"


def residual(found, reads, series, window=WINDOW, near=None):
    """bl minus blb at the decision point, from a line through the bisected reads' differences
    against the step's level, at the middle of the final bracket; and the largest departure of a
    read from that line. With near, the line goes through the reads within that many volts of
    the middle alone."""
    points = []
    for k in reads:
        level, dout, iso, pre, difference = need(found, [f"{name}{k}" for name in ("level", "dout", "iso", "pre", "difference")], series)
        if not all(math.isfinite(value) for value in (level, dout, iso, pre, difference)):
            raise ValueError(f"read {k} of the {series} series gave a figure that is not a number")
        if not pre < STEP_AT_NS:
            raise ValueError(f"pre fell {pre:.2f} ns after the clock in read {k} of the {series} series, after the step")
        if not STEP_AT_NS + STEP_RAMP_NS < iso:
            raise ValueError(f"iso fell {iso:.2f} ns after the clock in read {k} of the {series} series, before the step had risen")
        decision = logic(dout)
        if decision is None:
            raise ValueError(f"read {k} of the {series} series left dout unresolved")
        points.append((level, decision, difference))
    if found.get("unresolved"):
        raise ValueError(f"an access of the {series} series left dout unresolved")
    bisected = [point for point in points if point[0] != 0]
    ones = [level for level, decision, _ in bisected if decision == 1]
    zeros = [level for level, decision, _ in bisected if decision == 0]
    if not ones or not zeros:
        raise ValueError(f"every bisected read of the {series} series decided {'one' if ones else 'zero'}: "
                         f"the offset lies outside the window of {window:g} V of step")
    low, high = max(zeros), min(ones)
    if not low < high:
        raise ValueError(f"the {series} series decided one at {high:.4f} V and zero at {low:.4f} V")
    if abs(low - found["low"]) > 1e-9 or abs(high - found["high"]) > 1e-9:
        raise ValueError(f"the {series} series' bracket is not that of its reads")
    if near is not None:
        bisected = [point for point in bisected if abs(point[0] - (low + high) / 2) <= near]
        if len(bisected) < 3:
            raise ValueError(f"fewer than three reads of the {series} series lie near its decision point")
    count = len(bisected)
    mean_level = sum(level for level, _, _ in bisected) / count
    mean_difference = sum(difference for _, _, difference in bisected) / count
    spread = sum((level - mean_level) ** 2 for level, _, _ in bisected)
    slope = sum((level - mean_level) * (difference - mean_difference) for level, _, difference in bisected) / spread
    if not slope > 0:
        raise ValueError(f"bl minus blb does not rise with the step's level in the {series} series")
    value = mean_difference + slope * ((low + high) / 2 - mean_level)
    departure = max(abs(difference - mean_difference - slope * (level - mean_level)) for level, _, difference in bisected)
    if departure > FIT_TOLERANCE_MV:
        raise ValueError(f"a read of the {series} series lies {departure:.2f} mV off the line through the others")
    return value, slope * (high - low), departure


def trimmed(header, netlist, work, vdd, temp, probe_names):
    """The search's code, and the residual it leaves after an access and after an idle."""
    probe_keys = [f"probe{index}" for index in range(len(probe_names))]
    found, log = run(work, "search", deck(header, netlist, "search", TRIM_VDD, "+0", probe_names))
    temps(log, TRIM_TEMP, "the search")
    code = searched_code(found)
    die = need(found, probe_keys, "the search")
    result = {"code": code}
    for series in SERIES:
        found, log = run(work, series, deck(header, netlist, series, vdd, code, probe_names))
        temps(log, temp, f"the {series} series")
        if need(found, probe_keys, series) != die:
            raise ValueError(f"the {series} series holds another die than the search")
        reads = range(BISECTIONS + 1) if series == "access" else range(1, BISECTIONS + 1)
        value, bracket, departure = residual(found, reads, series)
        result |= {f"{series}_mv": value, f"{series}_bracket_mv": bracket, f"{series}_fit_mv": departure}
    result["residual_mv"] = max(abs(result["access_mv"]), abs(result["idle_mv"]))
    return result


def trim_range(header, netlist, work, temp, vdd, probe_names):
    """Offset in back-to-back reads at codes 0, +15 and -15, and the shift of each bank."""
    result = {}
    for name, code in RANGE_CODES:
        found, log = run(work, f"range_{name}", deck(header, netlist, "access", vdd, code, probe_names, RANGE_WINDOW,
                                                     RANGE_BISECTIONS))
        temps(log, temp, f"the read at {code}")
        value, _, _ = residual(found, range(RANGE_BISECTIONS + 1), f"read at {code}", RANGE_WINDOW, RANGE_NEAR)
        result[f"offset_{name}_mv"] = value
    result["range_sa_mv"] = abs(result["offset_plus_mv"] - result["offset_zero_mv"])
    result["range_sab_mv"] = abs(result["offset_minus_mv"] - result["offset_zero_mv"])
    result["range_mv"] = min(result["range_sa_mv"], result["range_sab_mv"])
    return result


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    work.mkdir(parents=True, exist_ok=True)
    bench = sys.argv[1] if len(sys.argv) > 1 else "residual"
    if bench not in ("residual", "range"):
        print(f"trim_read: no bench named {bench}; use residual or range", file=sys.stderr)
        return 1
    if not trim_loop.CONTROL_LOGIC.is_file():
        print(f"trim_read: {trim_loop.CONTROL_LOGIC} is missing; run make ctrl", file=sys.stderr)
        return 1
    try:
        if bench == "range":
            extra, netlist = well_junction(netlist, work, os.environ["SIGNOFF_PROCESS"])
            header = write_header(work, header, extra)
            result = trim_range(header, netlist, work, temp, vdd, probes(Path(netlist).read_text()))
        else:
            result = trimmed(header, netlist, work, vdd, temp, probes(Path(netlist).read_text()))
    except (OSError, ValueError) as error:
        print(f"trim_read: {error}, see {work}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.3f}")
    return 0


def write_header(work, header, extra):
    """The run's header followed by the well junction's model lines, as one file to include."""
    path = Path(work) / "header_well.spice"
    path.write_text(f".include {header}\n" + "\n".join(extra) + "\n")
    return path


if __name__ == "__main__":
    sys.exit(main())
