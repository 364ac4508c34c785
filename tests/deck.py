"""Runs a bench deck at tt with the kit's models and cells, and returns the figures that it prints."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
HEADER = [f".lib {PDK}/libs.tech/combined/sky130.lib.spice tt", ".temp 27",
          f".include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]


def run_deck(name, folder, root=ROOT):
    """The deck benches/name of the tree at root, run in folder with one thread; a failed or erring run fails."""
    lines = (root / "benches" / name).read_text().splitlines()
    body = [re.sub(r"^\.include \.\./", f".include {root}/", line) for line in lines[1:]]
    (folder / name).write_text("\n".join([lines[0]] + HEADER + body) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    assert done.returncode == 0, f"ngspice failed on {name}; see {folder}/{name}.log"
    assert not re.search(r"(?mi)^\s*error|failed", log), f"ngspice reported an error on {name}; see {folder}/{name}.log"
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)$", log)}
