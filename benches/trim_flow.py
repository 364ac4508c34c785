#!/usr/bin/env python3
"""The trim search through the stock OpenROAD flow, its routed database then timed one corner at a time."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "trim_sar.sdc"
FLOW_FOLDER = "flow"
RESULTS = Path("results/sky130hd/trim_sar/trim_sar")
REPORTS = Path("reports/sky130hd/trim_sar/trim_sar")
LOGS = Path("logs/sky130hd/trim_sar/trim_sar")
CORNERS = ("slow", "fast")

# the flow's own extraction, and the SDC with its derate, on one Liberty corner a session
TIMING = """read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -group_path_count 5
report_checks -path_delay min -group_path_count 5
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

LIBRARY = re.compile(r"(?m)^(SLOW|FAST)_LIB_FILES:(.*)$")
WORST = re.compile(r"(?m)^worst slack (max|min) (.*)$")
TOOL_ERROR = re.compile(r"(?m)^\[ERROR |^Error: ")
MARKER = re.compile(r"(?m)^\s*violation type:")
ROUTER_COUNT = re.compile(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (.*)$")


def corner_libraries(text):
    """The single Liberty file of each corner, as the flow printed it."""
    found = {}
    for corner, files in LIBRARY.findall(text):
        corner = corner.lower()
        if corner in found:
            raise ValueError(f"the {corner} corner is listed twice")
        files = files.split()
        if len(files) != 1:
            raise ValueError(f"the {corner} corner has {len(files)} Liberty files, where one is timed")
        found[corner] = files[0]
    if missing := [corner for corner in CORNERS if corner not in found]:
        raise ValueError(f"no Liberty for the {', '.join(missing)} corner")
    return found


def slacks(log):
    """Worst setup and hold slack in ns from one session that reported no error."""
    if TOOL_ERROR.search(log):
        raise ValueError("openroad reported an error")
    found = {}
    for kind, value in WORST.findall(log):
        if kind in found:
            raise ValueError(f"worst {kind} slack reported twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise ValueError(f"worst {kind} slack unreadable: {value.strip()!r}") from None
        if found[kind] != found[kind] or abs(found[kind]) == float("inf"):
            raise ValueError(f"worst {kind} slack is {value.strip()}, so nothing was timed")
    if missing := [kind for kind in ("max", "min") if kind not in found]:
        raise ValueError(f"no worst {' or '.join(missing)} slack reported")
    return found["max"], found["min"]


def route_violations(report, log):
    """Markers in the detailed router's DRC report, which must agree with the router's last count."""
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise ValueError("the detailed router's log gives no count of violations")
    if not re.fullmatch(r"\d+\.?", counts[-1].strip()):
        raise ValueError(f"the router's count is unreadable: {counts[-1].strip()!r}")
    markers = len(MARKER.findall(report))
    if markers != int(counts[-1].strip().rstrip(".")):
        raise ValueError(f"the DRC report holds {markers} markers, the router counted {counts[-1].strip()}")
    return markers


def run(command, work, log_name):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / log_name).write_text(text)
    if result.returncode != 0:
        raise ValueError(f"{Path(command[0]).name} exited with {result.returncode}, see {work / log_name}")
    return text


def present(path):
    if not path.is_file():
        raise ValueError(f"the flow left no {path}")
    return path


def read(path):
    return present(path).read_text()


def main():
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow = work / FLOW_FOLDER
    figures = {}
    try:
        run([str(RUN), str(flow)], work, "flow.log")
        libraries = corner_libraries(read(flow / "corners.txt"))
        odb = present(flow / RESULTS / "6_final.odb")
        spef = present(flow / RESULTS / "6_final.spef")
        for corner in CORNERS:
            script = work / f"timing_{corner}.tcl"
            script.write_text(TIMING.format(liberty=libraries[corner], odb=odb, sdc=SDC, spef=spef))
            log = run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], work, f"timing_{corner}.log")
            figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = slacks(log)
        figures["route_violations"] = route_violations(read(flow / REPORTS / "5_route_drc.rpt"), read(flow / LOGS / "5_2_route.log"))
    except (OSError, ValueError) as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        return 1
    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
