import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
MODELS = KIT / "sky130.lib.spice"

DEVICES = {
    "nfet_01v8": (0.15, 0.5, 1.0),
    "pfet_01v8": (0.15, 0.5, 1.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0),
    "nfet_01v8_lvt": (0.15, 0.5, 1.0),
}

# process, temperature, supply
CORNERS = {
    "tt": ("tt", 27, 1.8),
    "ss_cold": ("ss", 0, 1.62),
    "ff_hot": ("ff", 85, 1.98),
    "sf_hot": ("sf", 85, 1.62),
    "fs_cold": ("fs", 0, 1.98),
    # crossings of the ranges
    "fs_hot_low": ("fs", 85, 1.62),
    "ff_hot_low": ("ff", 85, 1.62),
    "sf_cold_high": ("sf", 0, 1.98),
}

# wide enough to sit in the middle of the kit's width bins
WIDTH = 5.0
STEP = 0.005
COLUMNS = ("vgs", "id_per_um", "gm_id", "gds_per_um", "cgg_per_um")


# process, temperature, supply and passives of the corners that the sizing decks take apart
SIGNOFF_CORNERS = {
    "tt": ("tt", 27, 1.8, "typical", "nom"),
    "ss_cold": ("ss", 0, 1.62, "high", "high"),
    "ff_hot": ("ff", 85, 1.98, "low", "low"),
    "fs_cold": ("fs", 0, 1.98, "typical", "nom"),
}


def header(corner):
    """The models of one corner as signoff loads them, for decks that need its passives too."""
    process, temp, vdd, res, cap = SIGNOFF_CORNERS[corner]
    kit = KIT
    rescap = f"res_{res}__cap_{cap if cap != 'nom' else 'typical'}"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {kit}/continuous/{name}.spice" for name in (
        f"parameters_fet_{process}", f"parameters_res_{'nom' if res == 'typical' else res}",
        f"parameters_cap_{cap}", "models_global", "models_fet", "models_bjt", "models_diodes",
        "models_resistors", "models_capacitors")]
    lines += [f".include {kit}/corners/{process}.spice", f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice", f".include {kit}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def path(device, length, corner):
    return TABLES / f"{device}_l{length:g}_{corner}.csv"


def _name(device, length):
    return f"{device}_{round(length * 100)}"


def _deck(corner):
    process, temp, vdd = CORNERS[corner]
    area, perimeter = 0.29 * WIDTH, 2 * (WIDTH + 0.29)
    lines = [
        f"* gm/ID sweep, {corner}",
        f".lib {MODELS} {process}",
        f".temp {temp}",
        "vgs gn 0 0",
        "egp gp 0 gn 0 -1",
    ]
    saves = []

    # pmos devices see the same magnitudes with every voltage negated
    for device, lengths in DEVICES.items():
        sign = -1 if device.startswith("p") else 1
        gate = "gp" if sign < 0 else "gn"
        for length in lengths:
            name = _name(device, length)
            lines.append(f"vd_{name} d_{name} 0 {sign * vdd / 2}")
            lines.append(
                f"x{name} d_{name} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH} l={length}"
                f" ad={area} as={area} pd={perimeter} ps={perimeter}"
            )
            inner = f"@m.x{name}.msky130_fd_pr__{device}"
            saves += [f"i(vd_{name})", f"{inner}[gm]", f"{inner}[gds]", f"{inner}[cgg]"]

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vgs 0 {vdd} {STEP}",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(deck, outputs=()):
    """Runs deck on one thread in a folder of its own; returns ngspice's output and each wrdata file
    named in outputs. A failed run or a missing file fails."""
    with tempfile.TemporaryDirectory(prefix="sizing_") as folder:
        work = Path(folder)
        (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
        (work / "deck.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
        missing = [name for name in outputs if not (work / name).exists()]
        if run.returncode != 0 or missing:
            raise RuntimeError(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
        return run.stdout, [np.loadtxt(work / name, skiprows=1, ndmin=2) for name in outputs]


def generate(corner):
    _, (data,) = simulate(_deck(corner), ("sweep.txt",))

    # columns: vgs, then current, gm, gds, cgg for each device in deck order
    TABLES.mkdir(parents=True, exist_ok=True)
    vgs = data[:, 0]
    column = 1
    for device, lengths in DEVICES.items():
        for length in lengths:
            current, gm, gds, cgg = np.abs(data[:, column:column + 4]).T
            column += 4
            table = np.column_stack([vgs, current / WIDTH, gm / current, gds / WIDTH, cgg / WIDTH])
            np.savetxt(path(device, length, corner), table, delimiter=",",
                       header=",".join(COLUMNS), comments="", fmt="%.6e")


def load(device, length, corner):
    target = path(device, length, corner)
    if not target.exists():
        generate(corner)
    data = np.loadtxt(target, delimiter=",", skiprows=1)
    return dict(zip(COLUMNS, data.T))


def at(table, column, gm_id):
    """Value of a column at a given gm/ID, on the branch above the weak-inversion peak."""
    start = int(np.argmax(table["gm_id"]))
    gm_ids = table["gm_id"][start:]
    if not gm_ids.min() <= gm_id <= gm_ids.max():
        raise ValueError(f"gm/ID {gm_id} outside {gm_ids.min():.2f} to {gm_ids.max():.2f}")
    return float(np.interp(gm_id, gm_ids[::-1], table[column][start:][::-1]))


def width_for(table, gm_id, current):
    """Width in um that carries the current at the given gm/ID."""
    return current / at(table, "id_per_um", gm_id)


def main():
    for corner in CORNERS:
        if all(path(d, l, corner).exists() for d, ls in DEVICES.items() for l in ls):
            continue
        print(f"sweeping {corner}", file=sys.stderr)
        generate(corner)
    print(f"tables in {TABLES}")


if __name__ == "__main__":
    main()
