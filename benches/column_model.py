#!/usr/bin/env python3
"""The model bench: block simulations that give the column model its parameters at the corner, the
column's own read of a freshly written one to compare its signal with, and the model's prediction
of the fail rate against the refresh interval."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import gen_decks  # noqa: E402
import trim  # noqa: E402
from deck_bench import run  # noqa: E402
from bitline_signal import MeasureError, crossing, read_wrdata, signal_at_isolation  # noqa: E402
from model import column as model  # noqa: E402
from sizing import offset_budget  # noqa: E402

COLUMN = ROOT / "spice" / "column.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(?m)^\s*(?:[a-z]+\d*\.)?(\w+)\s*=\s*({NUMBER})\s*$")
ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix")
FAILED_MEASURE = re.compile(r"(?m)^\s*meas\b.*failed|measure .* failed")

# the read of a fresh one, as in the readout deck: a write of a one, a sel-low write of a zero,
# then the read
CYCLES = [gen_decks.Cycle(), gen_decks.Cycle(), gen_decks.Cycle(we=1, din=1, sel=1),
          gen_decks.Cycle(we=1, din=0, sel=0), gen_decks.Cycle(sel=1, expect=1), gen_decks.Cycle()]
WRITE_CYCLE, READ_CYCLE = 2, 4
CLOCK_PERIOD = 20e-9
START = 200e-9
SIGNAL_PRINT = ("signal_one_mv",)

# frequency at which the AC runs read capacitance
AC_HZ = 1e6
# half-width in V of the drain step that reads the transfer gate's on-resistance
ON_STEP = 0.005
LEAK_STEP = 0.01
# latch fixture: offset at the ends of the range, 0.1 V window, 0.4 mV bracket
STEP_CODE = model.TRIM_CODES
STEP_WINDOW = 0.1
STEP_BISECTIONS = 9
HOLDS_US = (10, 50)
BLOCK_NAMES = ("precharge", "bitline_ff", "bitline_single_ff", "latch_ff", "cell_ff", "shared", "on_ohm", "follower_noise",
               "injection_one_fc", "injection_low_fc", "injection_reference_fc", "line_start", "reference_start", "dummy_start")
# the wordline and precharge edges come at 1 ns, and their charge has settled by this time
INJECTION_END = 4e-9
CURVE_HOLDS_US = np.logspace(-1, 3, 41)


class BenchError(Exception):
    pass


# netlist and deck text

def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", text)}


def column_lines(netlist):
    """spice/column.spice without the includes of cells that the netlist already holds."""
    held = subcircuits(Path(netlist).read_text())
    lines = []
    for line in COLUMN.read_text().splitlines():
        found = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if found:
            path = (COLUMN.parent / found[1]).resolve()
            if not path.exists():
                raise BenchError(f"{COLUMN.name} includes {found[1]}, which does not exist")
            if subcircuits(path.read_text()) <= held:
                continue
            line = f".include {path}"
        lines.append(line)
    return lines


def column_deck(header, netlist):
    """The column reading a freshly written one, with the waveforms for the signal and the timing."""
    timeline = gen_decks.Timeline(CYCLES)
    body = gen_decks.read_checks(timeline) + [
        "wrdata column_read.txt v(xcol.bl) v(xcol.blb) v(xcol.iso) v(vdd) v(xcol.wl)",
        "print data_errors"]
    saves = "v(xcol.wl) v(xcol.bl) v(xcol.blb) v(xcol.iso)"
    lines = gen_decks.deck("* Meabit model bench, the column reading a fresh one", timeline, "", saves, body, step="100p")
    out = []
    for line in lines:
        if line.startswith(".include"):
            out += [f".include {header}", f".include {netlist}", *column_lines(netlist)]
        elif line.startswith(".param vdd="):
            # the corner's vdd comes from the header
            out.append(".param clock_mhz=50")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def write_deck(header, netlist, vdd, wordline_s):
    """A write of a one through the transfer gate, the wordline high for the column's write time."""
    rise, fall = 3e-9, 3e-9 + wordline_s
    end = fall + 4e-9
    # read 0.1 ns before the stop: a find at the stop time itself can fall outside the last step
    read = end - 1e-10
    return f"""* Meabit model bench, a write of a one
.include {header}
.include {netlist}

vsup vdd 0 {vdd}
vlevel vpre 0 {vdd / 3:.6g}

xcells bl blb wl dwl pre vpre 0 bitcell_column
xwrite bl blb wen wd wdb vdd 0 write_driver
xsense bl blb vpre pre iso saeb done doneb vbp trimp3 trimp2 trimp1 trimp0 trimn3 trimn2 trimn1 trimn0
+ trimhalfp trimhalfn sao sabo vdd 0 sense_core

* precharge, then the wordline and write enable together
vpre_source pre_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xpre_drive pre_source 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
vwl_source wl_source 0 pwl(0 0 {rise:.6g} 0 {rise + 1e-10:.6g} {vdd} {fall:.6g} {vdd} {fall + 1e-10:.6g} 0)
xwl_drive wl_source 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2
xwen_drive wl_source 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
vhigh high 0 {vdd}
vlow low 0 0
xwd_drive high 0 0 vdd vdd wd sky130_fd_sc_hd__buf_2
xwdb_drive low 0 0 vdd vdd wdb sky130_fd_sc_hd__buf_2
xdwl_drive low 0 0 vdd vdd dwl sky130_fd_sc_hd__buf_2
viso iso 0 {vdd}
vsaeb saeb 0 {vdd}
vdoneb doneb 0 {vdd}
vvbp vbp 0 {vdd}
vdone done 0 0
{trim_sources("", vdd)}
.tran 20p {end:.6g}

.control
save v(xcells.cell) v(wl)
run
meas tran stored_one find v(xcells.cell) at={read:.6g}
meas tran wordline_low find v(wl) at={read:.6g}
print stored_one wordline_low
.endc

.end
"""


def trim_sources(prefix, vdd):
    names = [f"trim{bank}{bit}" for bank in "pn" for bit in range(4)] + ["trimhalfp", "trimhalfn"]
    return "\n".join(f"v{prefix}{name} {prefix}{name} 0 0" for name in names)


def blocks_deck(header, netlist, vdd, stored_one):
    """Operating point, AC, DC and .noise runs of the blocks, each on an instance of its own."""
    level = vdd / 3
    middle = vdd / 2
    return f"""* Meabit model bench, block runs for capacitance, on-resistance, leakage and noise
.include {header}
.include {netlist}

vsup vdd 0 {vdd}

* line block: bl with its latch node behind the open isolation gate, trim code 0, driven against
* blb for the read's differential mode, and alone
xlcells lbl lblb 0 0 0 lvpre 0 bitcell_column
xlwrite lbl lblb 0 0 0 vdd 0 write_driver
xlsense lbl lblb lvpre 0 vdd vdd 0 vdd vdd ltrimp3 ltrimp2 ltrimp1 ltrimp0 ltrimn3 ltrimn2 ltrimn1 ltrimn0
+ ltrimhalfp ltrimhalfn lsao lsabo vdd 0 sense_core
vlbl lbl 0 dc {level:.6g} ac 1
vlblb lblb 0 dc {level:.6g} ac 1 180
vlvpre lvpre 0 {level:.6g}
{trim_sources("l", vdd)}
xscells sbl sblb 0 0 0 svpre 0 bitcell_column
xswrite sbl sblb 0 0 0 vdd 0 write_driver
xssense sbl sblb svpre 0 vdd vdd 0 vdd vdd strimp3 strimp2 strimp1 strimp0 strimn3 strimn2 strimn1 strimn0
+ strimhalfp strimhalfn ssao ssabo vdd 0 sense_core
vsbl sbl 0 dc {level:.6g} ac 1
vsblb sblb 0 {level:.6g}
vsvpre svpre 0 {level:.6g}
{trim_sources("s", vdd)}

* latch block: sa with iso low
xksense kbl kblb kvpre 0 0 vdd 0 vdd vdd ktrimp3 ktrimp2 ktrimp1 ktrimp0 ktrimn3 ktrimn2 ktrimn1 ktrimn0
+ ktrimhalfp ktrimhalfn ksao ksabo vdd 0 sense_core
vksa xksense.sa 0 dc {level:.6g} ac 1
vksab xksense.sab 0 {level:.6g}
vkbl kbl 0 {level:.6g}
vkblb kblb 0 {level:.6g}
vkvpre kvpre 0 {level:.6g}
{trim_sources("k", vdd)}

* cell block: the storage node with wordline and bitline at 0 V, as in a hold
xccells 0 0 0 0 0 cvpre 0 bitcell_column
vcvpre cvpre 0 {level:.6g}
vccell xccells.cell 0 dc {middle:.6g} ac 1

* gate block: the active cell's transfer gate with its wordline at vdd
xgcells gbl 0 vdd 0 0 gvpre 0 bitcell_column
vgvpre gvpre 0 {level:.6g}
vgbl gbl 0 {level:.6g}
vgcell xgcells.cell 0 {level:.6g}

* injection block: a wordline rising over its gate's terminals held at one level, the active
* cell's at the level a one shares and at the precharge level, the dummy's at the precharge level
xione ionebl 0 iwl 0 0 ivpre 0 bitcell_column
xilow ilowbl 0 iwl 0 0 ivpre 0 bitcell_column
xireference 0 irefbl 0 iwl 0 ivpre 0 bitcell_column
vivpre ivpre 0 {level:.6g}
vionecell xione.cell 0 {level:.6g}
vionebl ionebl 0 {level:.6g}
vilowcell xilow.cell 0 {level:.6g}
vilowbl ilowbl 0 {level:.6g}
virefcell xireference.dummy 0 {level:.6g}
virefbl irefbl 0 {level:.6g}
viwl_source iwl_source 0 pwl(0 0 1n 0 1.1n {vdd})
xiwl_drive iwl_source 0 0 vdd vdd iwl sky130_fd_sc_hd__buf_2

* precharge block: the lines and the dummy as precharge ends
xpcells pbl pblb 0 0 ppre pvpre 0 bitcell_column
xpwrite pbl pblb 0 0 0 vdd 0 write_driver
xpsense pbl pblb pvpre ppre vdd vdd 0 vdd vdd ptrimp3 ptrimp2 ptrimp1 ptrimp0 ptrimn3 ptrimn2 ptrimn1 ptrimn0
+ ptrimhalfp ptrimhalfn psao psabo vdd 0 sense_core
xpfollower pvpre pvpre vdd 0 precharge_source
vppre_source ppre_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xppre_drive ppre_source 0 0 vdd vdd ppre sky130_fd_sc_hd__buf_2
{trim_sources("p", vdd)}

* follower block, on a supply of its own for .noise
xfollower fvpre fvpre fsup 0 precharge_source
vfsup fsup 0 dc {vdd} ac 1

.control
* vectors made before the first analysis live in the const plot and outlast every run
{chr(10).join(f"let {name} = 0" for name in BLOCK_NAMES + ("current_up", "current_down", "level"))}
op
let precharge = v(fvpre)
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let bitline_ff = -imag(i(vlbl))/(2*pi*{AC_HZ:g})*1e15
let bitline_single_ff = -imag(i(vsbl))/(2*pi*{AC_HZ:g})*1e15
let latch_ff = -imag(i(vksa))/(2*pi*{AC_HZ:g})*1e15
let cell_ff = -imag(i(vccell))/(2*pi*{AC_HZ:g})*1e15
print precharge bitline_ff bitline_single_ff latch_ff cell_ff

* on-resistance at the level that the cell and the line share
let shared = precharge + ({stored_one:.6g} - precharge)*cell_ff/(cell_ff + bitline_ff)
alter vgbl dc = $&shared
let level = shared + {ON_STEP}
alter vgcell dc = $&level
op
let current_up = -i(vgcell)
let level = shared - {ON_STEP}
alter vgcell dc = $&level
op
let current_down = -i(vgcell)
let on_ohm = {2 * ON_STEP}/(current_up - current_down)
print shared on_ohm

noise v(fvpre) vfsup dec 10 1k 10g
let follower_noise = onoise_total
print follower_noise

* wordline injection and the end of precharge
alter vionecell dc = $&shared
alter vionebl dc = $&shared
alter vilowcell dc = $&precharge
alter vilowbl dc = $&precharge
alter virefcell dc = $&precharge
alter virefbl dc = $&precharge
tran 10p {INJECTION_END:g}
meas tran injection_cell integ i(vionecell) from=0.5n to={INJECTION_END:g}
meas tran injection_line integ i(vionebl) from=0.5n to={INJECTION_END:g}
let injection_one_fc = (injection_cell + injection_line)*1e15
meas tran injection_cell integ i(vilowcell) from=0.5n to={INJECTION_END:g}
meas tran injection_line integ i(vilowbl) from=0.5n to={INJECTION_END:g}
let injection_low_fc = (injection_cell + injection_line)*1e15
meas tran injection_cell integ i(virefcell) from=0.5n to={INJECTION_END:g}
meas tran injection_line integ i(virefbl) from=0.5n to={INJECTION_END:g}
let injection_reference_fc = (injection_cell + injection_line)*1e15
meas tran line_start find v(pbl) at={INJECTION_END:g}
meas tran reference_start find v(pblb) at={INJECTION_END:g}
meas tran dummy_start find v(xpcells.dummy) at={INJECTION_END:g}
print injection_one_fc injection_low_fc injection_reference_fc line_start reference_start dummy_start

* leakage, with gmin far below the junctions' own conductance
option gmin=1e-15
dc vccell 0 {vdd:.6g} {LEAK_STEP}
let leak = -i(vccell)
wrdata leakage.txt leak
.endc

.end
"""


def pair_deck(header_text, device, width, length, current, vdd, pairs, seed):
    """Diode-connected pairs of one device with the kit's mismatch, the route of sizing/offset_budget.py."""
    if not re.search(r"(?m)^\.param MC_MM_SWITCH=0\s*$", header_text):
        raise BenchError("the corner header sets no MC_MM_SWITCH to switch mismatch on")
    header = re.sub(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header_text)
    header = re.sub(r"(?m)^\.option seed=.*$", "", header)
    pmos = "pfet" in device
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    lines = [f"* Meabit model bench, pair matching of {device} {width}/{length}", header, f".option seed={seed}",
             f"vdd vdd 0 {vdd}"]
    for k in range(2 * pairs):
        terminals = f"g{k} g{k} vdd vdd" if pmos else f"g{k} g{k} 0 0"
        lines.append(f"x{k} {terminals} {device} w={width} l={length} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        lines.append(f"i{k} g{k} 0 {current}" if pmos else f"i{k} vdd g{k} {current}")
    lines += [".control", "op", "print " + " ".join(f"v(g{k})" for k in range(2 * pairs)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(header, netlist, corner_vdd, corner_temp):
    """Offset at codes +15 and -15 at the trim condition and at the corner, on the latch fixture."""
    conditions = [("trim", model.TRIM_VDD, model.TRIM_TEMP)]
    if (corner_vdd, corner_temp) != (model.TRIM_VDD, model.TRIM_TEMP):
        conditions.append(("corner", corner_vdd, corner_temp))
    names = [f"{sign}_{label}" for label, _, _ in conditions for sign in ("plus", "minus")]
    body = []
    for label, vdd, temp in conditions:
        body += [f"alterparam vdd = {vdd}", "reset", f"option temp = {temp}"]
        for sign, code in (("plus", STEP_CODE), ("minus", -STEP_CODE)):
            body += [f"let code = {code}", trim.bisection(f"{sign}_{label}", STEP_WINDOW, vdd, STEP_BISECTIONS)]
    control = "\n".join([".control", "save v(sao) v(sabo)", trim.declarations(),
                         *[f"let {name} = 0" for name in names], *body, "let search_failed = failed",
                         "print " + " ".join(names) + " search_failed", ".endc"])
    deck = ["* Meabit model bench, trim step at the trim condition and at the corner", f".include {header}",
            f".include {netlist}", *trim.fixture_lines(), control, ".end"]
    return "\n".join(deck) + "\n", names


# runs and their results

def figures(returncode, log, names):
    """The named figures of a run that exited cleanly and reported no error or failed measure."""
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}")
    if ERROR.search(log):
        raise BenchError("ngspice reported an error")
    if FAILED_MEASURE.search(log):
        raise BenchError("a measure failed")
    found = {}
    for name, value in FIGURE.findall(log):
        if name in names:
            found[name] = float(value)
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    if bad := [name for name in names if not math.isfinite(found[name])]:
        raise BenchError(f"{', '.join(bad)} is not finite")
    return found


def gate_voltages(returncode, log, count):
    if returncode != 0 or ERROR.search(log):
        raise BenchError("the pair run failed")
    found = dict(re.findall(rf"(?m)^v\(g(\d+)\)\s*=\s*({NUMBER})\s*$", log))
    if len(found) != count:
        raise BenchError(f"the pair run printed {len(found)} of {count} gate voltages")
    return np.array([float(found[str(k)]) for k in range(count)])


def pair_sigma(voltages):
    return float(np.std(voltages[0::2] - voltages[1::2], ddof=1))


def column_read(path):
    """Signal at isolation, the write's wordline time and the read's development time."""
    time, bl, blb, iso, vdd, wl = read_wrdata(path, 5)
    half = [supply / 2 for supply in vdd]
    write_start, write_stop = START + WRITE_CYCLE * CLOCK_PERIOD, START + (WRITE_CYCLE + 1) * CLOCK_PERIOD
    read_start, read_stop = START + READ_CYCLE * CLOCK_PERIOD, START + READ_CYCLE * CLOCK_PERIOD + CLOCK_PERIOD / 2
    wordline_up = crossing(time, wl, half, "rise", write_start, write_stop)
    wordline_down = crossing(time, wl, half, "fall", wordline_up, write_stop)
    read_up = crossing(time, wl, half, "rise", read_start, read_stop)
    isolated = crossing(time, iso, half, "fall", read_up, read_stop)
    signal = signal_at_isolation(time, bl, blb, iso, vdd, read_start, read_stop)
    return {"signal": signal, "write_s": wordline_down - wordline_up, "hold_s": read_up - wordline_down,
            "development_s": isolated - read_up}


def leakage(path):
    volts, amps = read_wrdata(path, 1)
    return np.array(volts), np.array(amps)


def trim_steps(found, corner_is_trim):
    """Mean step and systematic offset in V at each condition, from the offsets at +15 and -15 in mV."""
    result = {}
    for label in ("trim", "corner"):
        source = "trim" if corner_is_trim and label == "corner" else label
        plus, minus = found[f"plus_{source}"] / 1000, found[f"minus_{source}"] / 1000
        result[f"step_{label}"] = (plus - minus) / (2 * STEP_CODE)
        result[f"systematic_{label}"] = (plus + minus) / 2
    return result


def curve(parameters, path):
    rows = []
    for hold_us in CURVE_HOLDS_US:
        prediction = model.predict(hold_us * 1e-6, parameters)
        rows.append(f"{hold_us:.6g} {prediction.stored * 1000:.4f} {prediction.signal_one * 1000:.4f} {prediction.fail_log10:.6g}")
    path.write_text("# hold_us stored_mv signal_one_mv fail_log10\n" + "\n".join(rows) + "\n")


def fail_lines(name, log10):
    """The probability itself where a double holds it, and always its log10."""
    lines = [f"{name}_log10 = {log10:.4f}"]
    if log10 > -300:
        lines.insert(0, f"{name} = {10 ** log10:.4e}")
    else:
        lines.insert(0, f"# {name} is below 1e-300, given by its log10 alone")
    return lines


def bench(work, env):
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    out = []

    # transistor read and timing
    code, log = run(work, "column", column_deck(header, netlist))
    read_errors = figures(code, log, ("data_errors",))["data_errors"]
    read = column_read(work / "column_read.txt")

    # write of a one
    code, log = run(work, "write", write_deck(header, netlist, vdd, read["write_s"]))
    write = figures(code, log, ("stored_one", "wordline_low"))
    if write["wordline_low"] > 0.1 * vdd:
        raise BenchError("the wordline was still high when the stored one was read")

    # capacitance, on-resistance, noise and leakage
    code, log = run(work, "blocks", blocks_deck(header, netlist, vdd, write["stored_one"]))
    blocks = figures(code, log, BLOCK_NAMES)
    for name in ("bitline_ff", "bitline_single_ff", "latch_ff", "cell_ff", "on_ohm"):
        if blocks[name] <= 0:
            raise BenchError(f"{name} came out {blocks[name]:g}, not positive")
    volts, amps = leakage(work / "leakage.txt")

    # untrimmed offset, pair by pair
    header_text = Path(header).read_text()
    sigmas = []
    for device, width, length, current in (offset_budget.FIRING, offset_budget.RESTORING):
        code, log = run(work, f"pairs_{device.split('__')[-1]}",
                        pair_deck(header_text, device, width, length, current, vdd, offset_budget.PAIRS, offset_budget.SEED))
        sigmas.append(pair_sigma(gate_voltages(code, log, 2 * offset_budget.PAIRS)))
    untrimmed = math.hypot(sigmas[0], sigmas[1] / offset_budget.LEAST_GAIN)

    # trim step at both conditions
    deck, names = step_deck(header, netlist, vdd, temp)
    code, log = run(work, "steps", deck)
    found = figures(code, log, tuple(names) + ("search_failed",))
    if found["search_failed"] != 0:
        raise BenchError("a bisection of the trim step did not decide as expected")
    steps = trim_steps(found, len(names) == 2)

    parameters = model.Parameters(
        vdd=vdd, temp=temp, stored_one=write["stored_one"], precharge=blocks["precharge"],
        line_start=blocks["line_start"], reference_start=blocks["reference_start"], dummy_start=blocks["dummy_start"],
        injection_levels=(blocks["precharge"], blocks["shared"]),
        injection_fc=(blocks["injection_low_fc"], blocks["injection_one_fc"]),
        injection_reference_fc=blocks["injection_reference_fc"],
        cell_ff=blocks["cell_ff"], bitline_ff=blocks["bitline_ff"], latch_ff=blocks["latch_ff"],
        on_ohm=blocks["on_ohm"], development_s=read["development_s"], leak_volts=volts, leak_amps=amps,
        follower_noise_v=blocks["follower_noise"], untrimmed_sigma_v=untrimmed,
        step_trim_v=steps["step_trim"], step_corner_v=steps["step_corner"],
        systematic_trim_v=steps["systematic_trim"], systematic_corner_v=steps["systematic_corner"])

    fresh = model.predict(read["hold_s"], parameters)
    error = model.signal_error_pct(fresh.signal_one, read["signal"])
    tau = model.time_constant(parameters.on_ohm, parameters.cell_ff, parameters.bitline_ff)
    leak_at_one = float(np.interp(parameters.stored_one, volts, amps))

    out += [f"signal_error_pct = {error:.3f}",
            f"signal_model_mv = {fresh.signal_one * 1000:.3f}",
            f"signal_transistors_mv = {read['signal'] * 1000:.3f}",
            f"read_errors = {read_errors:.0f}"]
    for hold_us in HOLDS_US:
        prediction = model.predict(hold_us * 1e-6, parameters)
        if hold_us == 10:
            out.append(f"signal_10us_mv = {prediction.signal_one * 1000:.3f}")
        out += fail_lines(f"fail_{hold_us}us", prediction.fail_log10)
    out += [f"stored_one_mv = {parameters.stored_one * 1000:.2f}",
            f"precharge_mv = {parameters.precharge * 1000:.2f}",
            f"line_start_mv = {parameters.line_start * 1000:.2f}",
            f"dummy_start_mv = {parameters.dummy_start * 1000:.2f}",
            f"injection_one_fc = {parameters.injection_fc[1]:.4f}",
            f"injection_reference_fc = {parameters.injection_reference_fc:.4f}",
            f"cell_ff = {parameters.cell_ff:.3f}",
            f"bitline_ff = {parameters.bitline_ff:.3f}",
            f"bitline_single_ff = {blocks['bitline_single_ff']:.3f}",
            f"latch_ff = {parameters.latch_ff:.3f}",
            f"on_kohm = {parameters.on_ohm / 1000:.3f}",
            f"tau_ns = {tau * 1e9:.4f}",
            f"development_ns = {parameters.development_s * 1e9:.4f}",
            f"write_ns = {read['write_s'] * 1e9:.4f}",
            f"leak_pa = {leak_at_one * 1e12:.4f}",
            f"noise_mv = {fresh.noise * 1000:.4f}",
            f"follower_noise_mv = {parameters.follower_noise_v * 1000:.4f}",
            f"untrimmed_sigma_mv = {untrimmed * 1000:.3f}",
            f"step_trim_mv = {parameters.step_trim_v * 1000:.4f}",
            f"step_corner_mv = {parameters.step_corner_v * 1000:.4f}",
            f"residual_mean_mv = {fresh.offset_mean * 1000:.4f}",
            f"residual_sigma_mv = {fresh.offset_sigma * 1000:.4f}"]
    curve(parameters, work / "model_curve.txt")
    return out


def main():
    env = os.environ
    try:
        work = Path(env["SIGNOFF_DIR"])
        work.mkdir(parents=True, exist_ok=True)
        lines = bench(work, env)
    except KeyError as error:
        print(f"column_model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"column_model: {error}", file=sys.stderr)
        return 1
    print("# model with parameters from block runs; noise is an estimate from .noise and kT/C, "
          "since ngspice has no periodic noise analysis")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
