#!/usr/bin/env python3
"""Print the README's table of results from a sign-off run's values and the limits."""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def pending_rows():
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        words = line.split(None, 1)
        if words and not words[0].startswith("#") and words[0].startswith("meabit:spec:"):
            rows[words[0].split(":", 2)[2]] = True
    return rows


def table(values_path, run):
    limits = tomllib.loads((ROOT / "signoff" / "meabit.limits.toml").read_text())["spec"]
    measured = {}
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            measured.setdefault(record["row"], []).append((float(record["value"]), record["where"], record["netlist"]))
    pending = pending_rows()
    lines = ["| Row | Limit | Figure | Where | Netlist | Status | Run |", "|---|---|---|---|---|---|---|"]
    for row in limits:
        name, unit = row["name"], row.get("unit", "")
        bounds = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
        limit = " and ".join(bounds) or "reported"
        found = measured.get(name, [])
        if found:
            pick = min if "min" in row else max
            value, where, netlist = pick(found, key=lambda item: item[0])
            if len(found) > 1 and all(item[0] == value for item in found):
                where = f"all {len(found)} runs"
            inside = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
            figure = f"{value:.4g} {unit}"
            status = "reported" if limit == "reported" else "met" if inside else "missed"
        else:
            figure, where, netlist, status = "none", "", "", "not built"
        if row.get("stretch"):
            status += " (stretch)"
        elif name in pending and status != "met":
            status += ", pending"
        lines.append(f"| {name} | {limit} {unit} | {figure} | {where} | {netlist} | {status} | {run if found else ''} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: results.py VALUES.csv RUN")
    print(table(sys.argv[1], sys.argv[2]))
