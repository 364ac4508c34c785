import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix")
FAILED_MEASURE = re.compile(r"(?mi)^\s*meas\w*\b.*failed|measure .* failed")


class BenchError(Exception):
    pass


def deck(template, header, netlist, extra=(), rewrite=str):
    """A plain deck on the run's netlist: its own .include lines dropped, the corner's vdd left to the
    header, and the model lines of extra placed ahead of the netlist."""
    lines = Path(template).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            continue
        if line.startswith(".param"):
            line = re.sub(r"\bvdd=\S+\s*", "", line).rstrip()
            if line == ".param":
                continue
        body.append(rewrite(line))
    return "\n".join([lines[0], f".include {header}", *extra, f".include {netlist}", *body]) + "\n"


def run(work, name, text):
    """Exit code and log of ngspice on the deck text, written to work as name.sp with its log beside it."""
    (work / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    return done.returncode, log


def figures(returncode, log, names):
    """The named figures of a run that exited cleanly with no error and no failed measure."""
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}")
    if ERROR.search(log):
        raise BenchError("ngspice reported an error")
    if FAILED_MEASURE.search(log):
        raise BenchError("a measure failed")
    found = dict(re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}
