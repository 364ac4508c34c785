#!/usr/bin/env python3
"""Offset at every code of the sa bank, outside trim mode (normal) or in it (trim), on the latch
fixture; and the table of steps, half-unit shifts and the search's bound from both runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

CODES = range(16)
# each run takes half the codes, to stay near 100 s
HALVES = {"low": range(8), "high": range(8, 16)}
# 0.1 mV brackets: the half unit's shift is compared with steps of a few millivolts
WINDOW = 0.1
BISECTIONS = 11
MODES = ("normal", "trim")


def control(mode, codes, vdd):
    names = " ".join(f"offset_{code}" for code in codes)
    starts = "".join(f"let offset_{code} = 0\n" for code in codes)
    searches = "".join(f"let code = {code}\n{trim.bisection(f'offset_{code}', WINDOW, vdd, BISECTIONS)}" for code in codes)
    return f""".control
save v(sao) v(sabo)

{trim.declarations()}
{starts}let trim_mode = {int(mode == "trim")}
let negative_bank = 0
{searches}
let search_failed = failed
print {names} search_failed
.endc
"""


def offsets(returncode, log, codes):
    found = trim.printed(returncode, log, tuple(f"offset_{code}" for code in codes) + ("search_failed",))
    return [found[f"offset_{code}"] for code in codes]


def table(normal, trimmed):
    """Rows of code, offset, step to the code, half unit's shift there and max(H, S - H).

    Units on sa raise the offset and the half unit opposes them, so a step is a rise and a shift a fall.
    """
    if len(normal) != len(CODES) or len(trimmed) != len(CODES):
        raise ValueError("a run has no offset at some code")
    rows = []
    for code in CODES:
        shift = normal[code] - trimmed[code]
        step = normal[code] - normal[code - 1] if code else None
        bound = max(shift, step - shift) if code else None
        rows.append((code, normal[code], step, shift, bound))
    return rows


def read_offsets(paths):
    values = {}
    for path in paths:
        for line in path.read_text().splitlines():
            if line.startswith("#") or not line.strip():
                continue
            code, offset = line.split()
            values[int(code)] = float(offset)
    if sorted(values) != list(CODES):
        raise ValueError(f"{', '.join(map(str, paths))}: not every code from 0 to 15")
    return [values[code] for code in CODES]


def write_table(folder, corner):
    def runs(mode):
        return [folder / f"{mode}_{half}.{corner}" / "spec" / f"trim_steps_{mode}_{half}" / corner / "trim_steps.txt" for half in HALVES]
    normal = read_offsets(runs("normal"))
    trimmed = read_offsets(runs("trim"))
    rows = table(normal, trimmed)
    lines = [f"# {corner}: code, offset mV, step to the code mV, half-unit shift mV, bound mV"]
    for code, offset, step, shift, bound in rows:
        lines.append(f"{code:2d} {offset:8.3f} {'' if step is None else f'{step:7.3f}':>7} {shift:7.3f} {'' if bound is None else f'{bound:7.3f}':>7}")
    bounds = [row[4] for row in rows[1:]]
    steps = [row[2] for row in rows[1:]]
    lines.append(f"# range on sa {normal[-1] - normal[0]:.2f} mV, steps {min(steps):.2f} to {max(steps):.2f} mV, worst bound {max(bounds):.2f} mV at code {1 + bounds.index(max(bounds))}")
    return "\n".join(lines) + "\n"


def main():
    if sys.argv[1:2] == ["table"]:
        folder = Path(sys.argv[2])
        for corner in sys.argv[3:]:
            sys.stdout.write(write_table(folder, corner))
        return 0
    mode, half = (sys.argv[1:3] + ["", ""])[:2]
    if mode not in MODES or half not in HALVES:
        print(f"trim_steps: use MODE HALF ({' or '.join(MODES)}, {' or '.join(HALVES)}), or table FOLDER CORNER...", file=sys.stderr)
        return 1
    codes = HALVES[half]
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = [f"* Meabit offset at every code of the sa bank, {mode}", f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}", *trim.fixture_lines(), control(mode, codes, vdd), ".end"]
    (work / "trim_steps.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "trim_steps.sp"], cwd=work, capture_output=True, text=True)
    (work / "trim_steps.log").write_text(run.stdout + run.stderr)
    try:
        values = offsets(run.returncode, run.stdout + run.stderr, codes)
    except ValueError as error:
        print(f"trim_steps: {error}, see {work / 'trim_steps.log'}", file=sys.stderr)
        return 1
    (work / "trim_steps.txt").write_text("# code offset_mv\n" + "".join(f"{code} {value:.4f}\n" for code, value in zip(codes, values)))
    print(f"offset_first_mv = {values[0]:.3f}")
    print(f"offset_last_mv = {values[-1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
