#!/usr/bin/env python3
"""Bitline plus latch capacitance taken apart: each group of devices is removed in turn and the
charge that the line takes for a slow 100 mV step is measured again, at code 0 and with the
full bank on sa."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sizing import gmid  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
STEP = 0.1

# what is removed for each entry, by instance name in its block
LINE = {
    "active cell": ("bitcell_column", r"x(gate|cap)_cell"),
    "31 load cells": ("bitcell_column", r"x(gate|cap)_load\d+"),
    "write driver": ("write_driver", r"xbl_(up|down)_\w+"),
    "precharge switch": ("sense_core", r"xpre_bl"),
    "equalize switch": ("sense_core", r"xequalize"),
}
LATCH = {
    "firing pair": ("sense_core", r"xpair_sab?"),
    "restoring pair": ("sense_core", r"xpull_sab?"),
    "trim bank on sa": ("sense_core", r"xtrim_sa\d\w*"),
    "half units on sa": ("sense_core", r"xhalf_sa_\w+"),
    "output buffer": ("sense_core", r"xbuffer_sa_\w+"),
}


def netlists(removed=None):
    """The five blocks, with the instances of one entry taken out of their subcircuit."""
    text = []
    for block in ("bitcell_column", "write_driver", "sense_core", "iso_timer", "precharge_source"):
        lines = (SPICE / f"{block}.spice").read_text().splitlines()
        if removed and removed[0] == block:
            pattern = re.compile(removed[1] + r"$")
            lines = [line for line in lines if not pattern.match(line.split()[0] if line.split() else "")]
        text.append("\n".join(lines))
    return "\n".join(text)


def deck(corner, removed=None, iso_closed=False):
    bench = (ROOT / "benches" / "capacitance.sp").read_text().splitlines()
    body = [line for line in bench[1:] if not line.lower().startswith((".include", ".param vdd"))]
    # the storage capacitor's own figure is left out: one entry removes the cell
    body = [line for line in body if not re.search(r"charge_cell|cell_before|cell_after|cell_ff", line)]
    body = ["save i(vprobe) v(p_step)" if line.startswith("save ") else line for line in body]
    body.insert(body.index(".endc"), "print bitline_code0_ff bitline_full_bank_ff")
    if iso_closed:
        # the iso timer's output replaced by a kit buffer held low, so the line is measured alone
        body = [line.replace("xtimer acc sao sabo iso ", "xtimer acc sao sabo iso_idle ") for line in body]
        body.insert(body.index("vlow_src low_src 0 0"), "xiso_drive low_src 0 0 bus bus iso sky130_fd_sc_hd__buf_2")
    return "\n".join([f"* bitline breakdown, {corner}", gmid.header(corner), netlists(removed),
                      f".include {gmid.KIT.parents[0]}/../libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                      f".param step={STEP}"] + body)


def measure(corner, removed=None, iso_closed=False):
    stdout, _ = gmid.simulate(deck(corner, removed, iso_closed))
    found = dict(re.findall(r"^(bitline_code0_ff|bitline_full_bank_ff)\s*=\s*(\S+)", stdout, re.M))
    if len(found) != 2:
        raise RuntimeError(f"no bitline figures at {corner}:\n{stdout[-1500:]}")
    return float(found["bitline_code0_ff"]), float(found["bitline_full_bank_ff"])


def main():
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner in gmid.SIGNOFF_CORNERS:
            jobs[corner, "total"] = pool.submit(measure, corner)
            jobs[corner, "line alone"] = pool.submit(measure, corner, None, True)
            for name, removed in LINE.items():
                jobs[corner, name] = pool.submit(measure, corner, removed, True)
            for name, removed in LATCH.items():
                jobs[corner, name] = pool.submit(measure, corner, removed)
        results = {key: job.result() for key, job in jobs.items()}

    for corner in gmid.SIGNOFF_CORNERS:
        total, line = results[corner, "total"], results[corner, "line alone"]
        print(f"{corner}: bitline plus latch {total[0]:.2f} fF at code 0, {total[1]:.2f} fF with the full bank on sa")
        print(f"  line with iso closed: {line[0]:.2f} fF")
        for name in LINE:
            print(f"    {name:18s} {line[0] - results[corner, name][0]:6.2f} fF")
        print(f"    {'rest (iso gate)':18s} {line[0] - sum(line[0] - results[corner, name][0] for name in LINE):6.2f} fF")
        print(f"  latch node through iso: {total[0] - line[0]:.2f} fF at code 0, {total[1] - line[1]:.2f} fF with the full bank")
        for name in LATCH:
            share = [total[k] - results[corner, name][k] for k in (0, 1)]
            print(f"    {name:18s} {share[0]:6.2f} fF at code 0, {share[1]:6.2f} fF with the full bank")
        rest = total[0] - line[0] - sum(total[0] - results[corner, name][0] for name in LATCH)
        print(f"    {'rest (iso channel)':18s} {rest:6.2f} fF at code 0")


if __name__ == "__main__":
    main()
