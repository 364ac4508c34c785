"""The bitline-signal measurement against deltaV = (Vs1 - Vbl)/(1 + Cbl/Cs) on a read simulated at typical.

The read is developed to the end before iso falls, so the equation's full charge sharing applies.
"""

import os
import pathlib
import re
import subprocess

import bitline_signal as signal

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
HEADER = [f".lib {PDK}/libs.tech/combined/sky130.lib.spice tt", ".temp 27",
          f".include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
TOLERANCE_PCT = 10


def run_deck(name, folder):
    """The bench deck at tt with the kit's models and cells, in folder; returns its printed figures."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    body = [re.sub(r"^\.include \.\./", f".include {ROOT}/", line) for line in lines[1:]]
    (folder / name).write_text("\n".join([lines[0]] + HEADER + body) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    assert done.returncode == 0, f"ngspice failed on {name}; see {folder}/{name}.log"
    assert not re.search(r"(?mi)^\s*error|failed", log), f"ngspice reported an error on {name}; see {folder}/{name}.log"
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)$", log)}


def test_signal_follows_charge_sharing(tmp_path):
    capacitance = run_deck("capacitance.sp", tmp_path)
    figures = run_deck("charge_share.sp", tmp_path)
    expected = signal.charge_sharing(figures["vs1_mv"], figures["vbl_mv"], capacitance["cell_ff"], capacitance["bitline_code0_ff"])
    window = (tmp_path / "readout_window.txt").read_text().split()
    time, bl, blb, iso, vdd = signal.read_wrdata(tmp_path / "readout_one.txt", 4)
    measured = 1000 * signal.signal_at_isolation(time, bl, blb, iso, vdd, float(window[0]), float(window[1]))
    error = signal.worst_error_pct([(measured, expected)])
    print(f"signal {measured:.1f} mV, equation {expected:.1f} mV, error {error:.1f}%")
    assert error <= TOLERANCE_PCT
