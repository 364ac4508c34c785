#!/usr/bin/env python3
"""Layout of bitcell_column (spice/bitcell_column.spice), drawn with gdstk.

Rule values follow the kit's KLayout rule deck and Magic's full rules.
"""

import argparse
import collections
import pathlib

import gdstk

from primitives import (CAPM, DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3,
                        MET4, NPC, NSDM, POLY, PSDM, TAP, VIA1, VIA2, VIA3, Layout)

# floorplan
# Each line runs up a channel with two plates abreast on either side, so its 32 cells take
# eight rows, half the length of a line with one plate a side. Every row holds two transistor
# pairs across the line, one for its inner plates and one for its outer plates, and each pair
# shares one drain contact under the line, so a line carries 16 contacts. The met3 bottom
# plates stop at the channel's edges, so no plate lies over the line, and the storage via
# stacks stand on the source contacts, 1.34 um from every plate (Magic's capm.11) and as far
# from the line as the pair allows. The two arrays sit side by side and both lines turn
# inward below the plates to the x of the sense core's bl and blb labels. The active cell and
# the dummy are the inner cells of row 0 on the outer side of their lines, so wl, dwl, pre and
# vpre leave at the pin end without crossing a line.

ROWS = 8
PLATE = 3.0
PLATE_GAP = 0.84
PITCH = PLATE + PLATE_GAP
CHANNEL = 2.88  # line to the inner plates
STRIP_Y = {"inner": 0.75, "outer": 2.25}  # strip above its row's lower plate edge
ROW0 = 2.0  # lower plate edge of row 0
JOG = 0.4  # level of the run to the pins
PIN_X = {"bl": -3.21, "blb": 3.21}  # the sense core's bl and blb labels
HALF = CHANNEL + 2 * PLATE + PLATE_GAP + PLATE_GAP / 2  # axis to each line
ENCLOSE = 0.14  # met3 around a plate

# transistor pair across the line, x from the line
W = 0.42
L = 1.0
RESET_L = 0.15
SD = 0.29
SOURCE = SD / 2 + L + SD / 2
LANDING = SOURCE  # storage via stacks stand on the source contacts
STRIP_END = SD / 2 + L + SD
RESET_END = STRIP_END + RESET_L + SD
PAD_Y = ROW0 + 0.2  # poly contacts of the row 0 gates
TAP_X = (1.8, 2.6)
TAP_ROWS = (1, 5)  # taps above these rows

TOP_STRIP = ROW0 + (ROWS - 1) * PITCH + STRIP_Y["outer"]
BAR_CONTACT = TOP_STRIP + W / 2 + 0.19 + 0.085
TAP_Y = BAR_CONTACT + 0.165 + 0.315 + W / 2
PLANE_TOP = TAP_Y + 0.49

Cell = collections.namedtuple("Cell", "line row column side node gate")


def floorplan():
    """Every cell of both lines; side -1 is away from the axis."""
    cells = []
    for line, node, gate, prefix in (("bl", "cell", "wl", "load"), ("blb", "dummy", "dwl", "loadb")):
        count = 0
        for row in range(ROWS):
            for column in ("inner", "outer"):
                for side in (-1, 1):
                    if (row, column, side) == (0, "inner", -1):
                        cells.append(Cell(line, row, column, side, node, gate))
                    else:
                        cells.append(Cell(line, row, column, side, f"{prefix}{count}", "vss"))
                        count += 1
    return cells


def strips(cells, line):
    """Transistor pairs of a line: (row, column) -> the two cells, each with one drain."""
    pairs = {}
    for cell in cells:
        if cell.line == line:
            pairs.setdefault((cell.row, cell.column), []).append(cell)
    return pairs


def draw_line(lay, line, cells):
    axis, sign = (-HALF, 1) if line == "bl" else (HALF, -1)

    def box(layer, u0, y0, u1, y1):
        lay.rect(layer, axis + sign * u0, y0, axis + sign * u1, y1)

    def dot(layer, u, y, size):
        lay.square(layer, axis + sign * u, y, size)

    def x(u):
        return axis + sign * u

    pairs = strips(cells, line)
    reset = line == "blb"

    # transistor pairs and their shared drains
    for row, column in pairs:
        y = ROW0 + row * PITCH + STRIP_Y[column]
        left = -RESET_END if reset and (row, column) == (0, "inner") else -STRIP_END
        box(DIFF, left, y - W / 2, STRIP_END, y + W / 2)
        box(NSDM, left - 0.125, y - W / 2 - 0.125, STRIP_END + 0.125, y + W / 2 + 0.125)
        dot(LICON, 0, y, 0.17)
        box(LI, -0.085, y - 0.17, 0.085, y + 0.17)
        dot(MCON, 0, y, 0.17)
        box(MET1, -0.13, y - 0.17, 0.13, y + 0.17)
        dot(VIA1, 0, y, 0.15)
        box(MET2, -0.13, y - 0.16, 0.13, y + 0.16)

    # plates, their contacts and storage via stacks down to the sources
    for cell in cells:
        if cell.line != line:
            continue
        bottom = ROW0 + cell.row * PITCH
        y = bottom + STRIP_Y[cell.column]
        side = cell.side
        edge = CHANNEL if cell.column == "inner" else CHANNEL + PLATE + PLATE_GAP
        box(CAPM, side * edge, bottom, side * (edge + PLATE), bottom + PLATE)
        for index in range(7):
            for offset in (-0.2, 0.2):
                dot(VIA3, side * (edge + 0.3 + 0.4 * index), y + offset, 0.2)
        box(MET4, side * (LANDING - 0.25), y - 0.365, side * (edge + PLATE - 0.135), y + 0.365)
        dot(VIA3, side * LANDING, y, 0.2)
        dot(MET3, side * LANDING, y, 0.5)
        dot(VIA2, side * LANDING, y, 0.2)
        box(MET2, side * (LANDING - 0.15), y - 0.185, side * (LANDING + 0.15), y + 0.185)
        dot(VIA1, side * LANDING, y, 0.15)
        dot(MET1, side * LANDING, y, 0.32)
        dot(MCON, side * LANDING, y, 0.17)
        box(LI, side * (LANDING - 0.085), y - 0.17, side * (LANDING + 0.085), y + 0.17)
        dot(LICON, side * LANDING, y, 0.17)
        if cell.gate != "vss":
            lay.label(MET1_LABEL, cell.node, x(side * LANDING), y)

    # gates tied to vss: one poly bar a side, from its first vss pair to the contacts at the top
    gate_x = SD / 2 + L / 2
    for side in (-1, 1):
        first = min(ROW0 + cell.row * PITCH + STRIP_Y[cell.column] for cell in cells
                    if cell.line == line and cell.side == side and cell.gate == "vss")
        box(POLY, side * SD / 2, first - W / 2 - 0.13, side * (SD / 2 + L), BAR_CONTACT + 0.165)
        dot(LICON, side * gate_x, BAR_CONTACT, 0.17)
        dot(NPC, side * gate_x, BAR_CONTACT, 0.37)
        box(LI, side * (gate_x - 0.085), BAR_CONTACT - 0.165, side * (gate_x + 0.085), TAP_Y + 0.085)

    # substrate taps beside the strips, so that no diffusion is 15 um from one (Magic's LU.2)
    for row in TAP_ROWS:
        y = ROW0 + row * PITCH + PLATE + PLATE_GAP / 2
        for side in (-1, 1):
            box(TAP, side * TAP_X[0], y - W / 2, side * TAP_X[1], y + W / 2)
            box(PSDM, side * (TAP_X[0] - 0.125), y - W / 2 - 0.125, side * (TAP_X[1] + 0.125), y + W / 2 + 0.125)
            tap_x = (TAP_X[0] + TAP_X[1]) / 2
            dot(LICON, side * tap_x, y, 0.17)
            dot(LICON, side * gate_x, y, 0.17)
            dot(NPC, side * gate_x, y, 0.37)
            box(LI, side * (gate_x - 0.165), y - 0.085, side * (tap_x + 0.165), y + 0.085)

    # row 0 gates: the active or dummy cell's, and the reset's, to met1 at the pin end
    special = next(cell for cell in cells if cell.line == line and cell.gate != "vss")
    y = ROW0 + STRIP_Y[special.column]
    side = special.side
    gates = [(special.gate, side * gate_x, side * SD / 2, side * (SD / 2 + L))]
    if reset:
        reset_x = side * (STRIP_END + RESET_L / 2)
        gates.append(("pre", reset_x, side * STRIP_END, side * (STRIP_END + RESET_L)))
    for net, centre, u0, u1 in gates:
        box(POLY, u0, PAD_Y - 0.165, u1, y + W / 2 + 0.13)
        box(POLY, centre - 0.135, PAD_Y - 0.165, centre + 0.135, PAD_Y + 0.165)
        dot(LICON, centre, PAD_Y, 0.17)
        dot(NPC, centre, PAD_Y, 0.37)
        box(LI, centre - 0.085, PAD_Y - 0.165, centre + 0.085, PAD_Y + 0.165)
        dot(MCON, centre, PAD_Y, 0.17)
        box(MET1, centre - 0.13, 0, centre + 0.13, PAD_Y + 0.16)
        lay.label(MET1_LABEL, net, x(centre), 0.13)

    # reset source at vpre, on met2 to the pin end
    if reset:
        vpre_x = side * (STRIP_END + RESET_L + SD / 2)
        dot(LICON, vpre_x, y, 0.17)
        box(LI, vpre_x - 0.085, y - 0.17, vpre_x + 0.085, y + 0.17)
        dot(MCON, vpre_x, y, 0.17)
        box(MET1, vpre_x - 0.13, y - 0.17, vpre_x + 0.13, y + 0.17)
        dot(VIA1, vpre_x, y, 0.15)
        box(MET2, vpre_x - 0.13, 0, vpre_x + 0.13, y + 0.16)
        lay.label(MET2_LABEL, "vpre", x(vpre_x), 0.13)

    # substrate tap at the far end, tied to the poly bars and to the plates
    box(TAP, -1.0, TAP_Y - W / 2, 1.0, TAP_Y + W / 2)
    box(PSDM, -1.125, TAP_Y - W / 2 - 0.125, 1.125, TAP_Y + W / 2 + 0.125)
    for u in (-gate_x, 0, gate_x):
        dot(LICON, u, TAP_Y, 0.17)
        dot(MCON, u, TAP_Y, 0.17)
    box(LI, -gate_x - 0.165, TAP_Y - 0.085, gate_x + 0.165, TAP_Y + 0.085)
    box(MET1, -1.0, TAP_Y - 0.13, 1.0, TAP_Y + 0.13)
    dot(VIA1, 0, TAP_Y, 0.15)
    box(MET2, -0.185, TAP_Y - 0.15, 0.185, TAP_Y + 0.15)
    dot(VIA2, 0, TAP_Y, 0.2)
    if line == "bl":
        lay.label(MET1_LABEL, "vss", axis, TAP_Y)

    # the line: met2 up the channel, and inward to its pin below the plates
    box(MET2, -0.07, JOG - 0.07, 0.07, TOP_STRIP)
    pin = PIN_X[line]
    lay.rect(MET2, axis, JOG - 0.07, pin, JOG + 0.07)
    lay.rect(MET2, pin - 0.07, 0, pin + 0.07, JOG + 0.07)
    lay.label(MET2_LABEL, line, pin, 0.07)

    return TOP_STRIP - JOG + abs(axis - pin) + JOG


def build(out):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("bitcell_column")
    lay = Layout(cell)
    cells = floorplan()

    lengths = {line: draw_line(lay, line, cells) for line in ("bl", "blb")}

    # one met3 bottom plate for all 64 plates, cut back along each line and joined above them
    reach = HALF + CHANNEL + 2 * PLATE + PLATE_GAP + ENCLOSE
    cut = CHANNEL - ENCLOSE
    plates_top = ROW0 + (ROWS - 1) * PITCH + PLATE + ENCLOSE
    for x0, x1 in ((-reach, -HALF - cut), (-HALF + cut, HALF - cut), (HALF + cut, reach)):
        lay.rect(MET3, x0, ROW0 - ENCLOSE, x1, plates_top)
    lay.rect(MET3, -reach, plates_top, reach, PLANE_TOP)

    lay.finish()
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"bitcell_column: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")
    for line, length in lengths.items():
        print(f"{line}: {length:.1f} um of met2")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="?", default="build/layout/bitcell_column.gds", type=pathlib.Path)
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
