import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Magic extracts no junction between the firing pair's well (tail_p) and the substrate, so the
# benches that need it add the kit's model of it at the drawn well's size, which layout/sense_core.py
# writes beside the GDS
WELL_SIZE = ROOT / "build" / "layout" / "sense_core_well.txt"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice"
WELL_MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw"
CORE = re.compile(r"(?ims)^\s*\.subckt\s+sense_core\b.*?^\s*\.ends\b[^\n]*$")


def well_junction(netlist, work, process):
    """Model lines and a copy of the netlist whose sense_core holds the tail_p well's junction.

    The junction goes on whichever sense_core the run holds, schematic or extraction, at the drawn
    well's size. Without that size, or with a junction already on the well, it raises.
    """
    area, perimeter = (float(value) for value in WELL_SIZE.read_text().split())
    if not (area > 0 and perimeter > 0):
        raise ValueError(f"{WELL_SIZE} gives no positive area and perimeter")
    corner = (KIT / "corners" / process / "nonfet.spice").read_text()
    scales = []
    for kind in ("ajunction", "pjunction"):
        found = re.search(rf"({WELL_MODEL}__{kind}_mult)\s*=\s*(\S+)", corner)
        if not found:
            raise ValueError(f"no {kind} scale of {WELL_MODEL} in the kit's {process} corner")
        scales.append(f"{found[1]}={found[2]}")
    text = Path(netlist).read_text()
    cores = CORE.findall(text)
    if len(cores) != 1:
        raise ValueError("the netlist holds no single sense_core subcircuit")
    if re.search(rf"(?i)\b{WELL_MODEL}\b", cores[0]):
        raise ValueError("the netlist's sense_core already holds a well junction")
    ends = re.compile(r"(?mi)^\.ends\s+sense_core\s*$")
    if len(ends.findall(text)) != 1:
        raise ValueError("the netlist's sense_core does not end with .ends sense_core")
    junction = f"dtail_well vss tail_p {WELL_MODEL} area={area:g} pj={perimeter:g}\n"
    copy = Path(work) / "netlist_well.spice"
    copy.write_text(ends.sub(lambda match: junction + match[0], text))
    return [".param " + " ".join(scales), f".include {KIT / 'parasitics' / (WELL_MODEL + '.model.spice')}"], copy
