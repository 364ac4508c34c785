#!/usr/bin/env python3
"""Print a README table of results from a sign-off run's values and the configuration's rows.

signoff's values.csv calls a row "schematic" while any block of its bench is a schematic, so the
netlist column is named here from the configuration's layout keys and the blocks that each bench
simulates."""

import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def configuration(path):
    """The configuration with its included rows ahead of its own."""
    config = tomllib.loads((ROOT / path).read_text())
    included = tomllib.loads((ROOT / config["include"]).read_text()) if "include" in config else {}
    config["spec"] = included.get("spec", []) + config.get("spec", [])
    config.setdefault("corner", included.get("corner", []))
    return config


def deck_blocks(deck, names, seen=None):
    """Cells of names that a deck instantiates, through its .include files."""
    seen = set() if seen is None else seen
    if deck in seen:
        return set()
    seen.add(deck)
    found = set()
    joined = re.sub(r"\n\+", " ", deck.read_text())
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include":
            found |= deck_blocks((deck.parent / words[1]).resolve(), names, seen)
        elif words[0][0].lower() == "x":
            found |= {word for word in words[1:] if word in names}
    return found


def blocks(config, bench_name):
    names = {cell["name"] for cell in config.get("cell", [])}
    bench = next(bench for bench in config["bench"] if bench["name"] == bench_name)
    if "cell" in bench:
        listed = [bench["cell"]] if isinstance(bench["cell"], str) else bench["cell"]
        return {name for name in listed if name in names}
    return deck_blocks(ROOT / bench["deck"], names)


def netlist(config, used):
    drawn = sorted(cell["name"].replace("_", " ") for cell in config.get("cell", [])
                   if cell.get("layout") and cell["name"] in used)
    if not drawn:
        return "schematic"
    if len(drawn) == len(used):
        return "extracted"
    names = drawn[0] if len(drawn) == 1 else f"{', '.join(drawn[:-1])} and {drawn[-1]}"
    return f"{names} extracted, the rest schematic"


# benches whose figures come from the model, with its parameters from block simulations
MODEL_BENCHES = {"model"}


# benches of the trim search logic, which simulate no analog block
LOGIC_SOURCES = {"trim_logic": "RTL and kit-cell netlist in Icarus", "trim_reset": "RTL and kit-cell netlist in Icarus",
                 "trim_flow": "routed layout, OpenROAD"}


def source(config, bench_name):
    if bench_name in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench_name]
    if not any(bench["name"] == bench_name for bench in config["bench"]):
        return "not built"
    kind = netlist(config, blocks(config, bench_name))
    return f"model, from block runs ({kind})" if bench_name in MODEL_BENCHES else kind


def pending_rows(name):
    rows = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(f"{name}:spec:"):
            rows.add(words[0].split(":", 2)[2])
    return rows


def table(config_path, values_path, run):
    config = configuration(config_path)
    name = config.get("name", pathlib.Path(config_path).stem)
    measured = {}
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            measured.setdefault(record["row"], []).append((float(record["value"]), record["where"]))
    pending = pending_rows(name)
    lines = ["| Row | Limit | Figure | Where | Netlist | Status | Run |", "|---|---|---|---|---|---|---|"]
    for row in config["spec"]:
        row_name, unit = row["name"], row.get("unit", "")
        bounds = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
        limit = " and ".join(bounds) or "reported"
        found = measured.get(row_name, [])
        if found:
            pick = min if "min" in row else max
            value, where = pick(found, key=lambda item: item[0])
            if len(found) > 1 and all(item[0] == value for item in found):
                where = f"all {len(found)} runs"
            if re.sub(r"\..*", "", row["figure"]) in LOGIC_SOURCES:
                where = "one run, no analog corner"
            inside = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
            figure = f"{value:.4g} {unit}"
            status = "reported" if limit == "reported" else "met" if inside else "missed"
            kind = source(config, re.sub(r"\..*", "", row["figure"]))
        else:
            figure, where, kind, status = "none", "", "", "not built"
        if row.get("stretch"):
            status += " (stretch)"
        elif row_name in pending and status != "met":
            status += ", pending"
        lines.append(f"| {row_name} | {limit} {unit} | {figure} | {where} | {kind} | {status} | {run if found else ''} |")
    return "\n".join(lines)


def corner_table(config_path, values_path, run):
    """An RST table of each row's limit and its worst figure at each corner, over samples and sweeps."""
    config = configuration(config_path)
    corners = [corner["name"] for corner in config.get("corner", [])]
    measured = {}
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = re.split(r"[ ,]", record["where"])[0]
            measured.setdefault((record["row"], corner), []).append(float(record["value"]))
    lines = [f".. list-table:: Figures of {pathlib.Path(config_path).name} ({run})", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", *[f"     - {corner}" for corner in corners], "     - Source"]
    for row in config["spec"]:
        unit = row.get("unit", "")
        bounds = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
        limit = " and ".join(bounds) + f" {unit}" if bounds else f"reported, {unit}"
        if row.get("stretch"):
            limit += " (stretch)"
        cells = []
        for corner in corners:
            found = measured.get((row["name"], corner))
            if not found:
                cells.append("none" if corner in row.get("corners", corners) else "not run")
                continue
            value = (min if "min" in row else max)(found)
            cells.append(f"{value:.4g}" + (f" ({len(found)} runs)" if len(found) > 1 else ""))
        kind = source(config, re.sub(r"\..*", "", row["figure"]))
        lines += [f"   * - {row['name']}", f"     - {limit}", *[f"     - {cell}" for cell in cells], f"     - {kind}"]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: results.py CONFIG VALUES.csv RUN")
    print(table(*sys.argv[1:]))
