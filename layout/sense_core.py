#!/usr/bin/env python3
"""Layout of sense_core (spice/sense_core.spice), drawn with gdstk.

Layer numbers follow the kit's KLayout layer map and the cifoutput section of its Magic
technology file; rule values follow the kit's KLayout rule deck and Magic's full rules.
"""

import argparse
import pathlib

import gdstk

from primitives import (CAPM, DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET2, MET3, MET4, NPC, NSDM, POLY,
                        PSDM, TAP, VIA1, VIA2, VIA3, Layout, snap)

# device sizes in um, one line a device: w, l and fingers (w is the total width); the
# node capacitor is a cap_mim_m3_1 of w x l on each latch node, none where w is 0
DEVICES = {
    "node": (0, 0, 1),
    "pre_bl": (0.42, 0.15, 1),
    "pre_blb": (0.42, 0.15, 1),
    "equalize": (0.42, 0.15, 1),
    "hold": (0.84, 0.15, 2),
    "hold_n": (0.84, 0.15, 2),
    "iso_sa": (0.42, 0.15, 1),
    "iso_sab": (0.42, 0.15, 1),
    "pre_sa": (0.42, 0.15, 1),
    "pre_sab": (0.42, 0.15, 1),
    "pair": (4.0, 0.35, 4),
    "pull": (0.84, 0.3, 2),
    "header_source": (10.0, 0.5, 4),
    "header_switch": (2.0, 0.15, 2),
    "header_full": (2.0, 0.15, 2),
    "footer": (2.0, 0.15, 2),
    "trim0_on": (0.42, 0.265, 1),
    "trim0_off": (0.42, 0.15, 1),
    "trim1": (0.42, 0.27, 1),
    "trim2": (0.42, 0.51, 1),
    "trim3": (0.42, 0.99, 1),
    "half_off": (0.42, 0.21, 1),
    "half_on": (0.42, 0.15, 1),
    "invert_p": (0.42, 0.15, 1),
    "invert_n": (0.42, 0.15, 1),
    "buffer_p": (0.42, 0.15, 1),
    "buffer_n": (0.42, 0.5, 1),
    "drive_p": (0.84, 0.15, 2),
    "drive_n": (0.42, 0.15, 1),
}

# trim units of the sa bank, one strip an entry, listed from the outer end inward; the strips sit
# beside the restoring quad's two rows in turn, each further out, and the sab bank mirrors them
TRIM_ROWS = [["trim0_on", "trim0_off", "half_off", "half_on"], ["trim3", "trim2", "trim1"]]

# layers beyond the shared ones
NWELL = (64, 20)
LVTN = (125, 44)

# rules
CONTACT = 0.17
SD = 0.29  # source or drain column, one licon and its gate spacing
ENDCAP = 0.13
PAD_W = 0.27
PAD_H = 0.33
PAD_GAP = 0.2  # diffusion to the first poly pad; a pad licon keeps 0.235 um from p diffusion
TRACK_H = 0.26
NARROW = 0.14  # the minimum width of met1 and met2, for tracks and node spines between their contacts
TRACK_PITCH = 0.40
SPINE_W = 0.3
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18
DUMMY_GAP = 0.075
STRIP_GAP = 0.5

SWAP = {"sa": "sab", "sa_n": "sab_n", "sao": "sabo", "bl": "blb", "trimhalfp": "trimhalfn",
        "trimhalfpb": "trimhalfnb", "trimp0b": "trimn0b", "vdd_sa": "vdd_sab"}
SWAP.update({f"trimp{k}": f"trimn{k}" for k in range(4)})
SWAP.update({value: key for key, value in SWAP.items()})


PORTS = ("bl blb vpre pre iso saeb done doneb vbp trimp3 trimp2 trimp1 trimp0 trimn3 trimn2 "
         "trimn1 trimn0 trimhalfp trimhalfn sao sabo vdd vss").split()


def merge_close(polygons, distance, layer):
    """Union of polygons with gaps under distance filled, so implants stay legal."""
    if not polygons:
        return []
    grown = gdstk.offset(polygons, distance / 2, join="miter")
    return gdstk.offset(grown, -distance / 2, join="miter", layer=layer[0], datatype=layer[1])


# strips

class Strip:
    """Columns and gates on one diffusion: column, (gate net, l), column, ...; None cuts it. A
    column given as (net, width) is that wide."""

    def __init__(self, sequence, width, kind, tie=None, gap=0.0, strap=False, well=None):
        self.sequence = sequence
        self.well = well  # net of a well of its own, in place of the row's
        self.strap = strap  # every column one net, joined by li along the strip
        self.gap = gap  # extra space on its inner side
        self.width = width
        self.kind = kind
        self.tie = tie  # net of the dummy gates at the ends and cuts; None draws none
        self.dummies = tie is not None
        self.dummy = min(item[1] for item in sequence[1::2] if item) if self.dummies else 0
        self.length = self._place(0.0)

    def _place(self, x):
        self.columns, self.gates, self.islands = [], [], []
        if self.dummies:
            self.gates.append((x, self.dummy, self.tie))
            x += DUMMY_GAP + self.dummy
        start = x
        for index, item in enumerate(self.sequence):
            if index % 2 == 0:
                net, column = item if isinstance(item, tuple) else (item, SD)
                self.columns.append((x + column / 2, net))
                x += column
            elif item is None:
                self.islands.append((start, x))
                if self.dummies:
                    self.gates.append((x + DUMMY_GAP, self.dummy, self.tie))
                x += 2 * DUMMY_GAP + self.dummy if self.dummies else 0.27
                start = x
            else:
                net, length = item
                self.gates.append((x, length, net))
                x += length
        self.islands.append((start, x))
        if self.dummies:
            self.gates.append((x + DUMMY_GAP, self.dummy, self.tie))
            x += DUMMY_GAP + self.dummy
        self.gates.sort()
        return x

    def at(self, x):
        self._place(0.0)
        self.x0 = x
        self.columns = [(cx + x, net) for cx, net in self.columns]
        self.gates = [(gx + x, length, net) for gx, length, net in self.gates]
        self.islands = [(a + x, b + x) for a, b in self.islands]
        return self

    def mirrored(self):
        sequence = []
        for item in reversed(self.sequence):
            if item is None:
                sequence.append(None)
            elif isinstance(item, tuple):
                sequence.append((SWAP.get(item[0], item[0]), item[1]))
            else:
                sequence.append(SWAP.get(item, item))
        return Strip(sequence, self.width, self.kind, SWAP.get(self.tie, self.tie), self.gap, self.strap,
                     SWAP.get(self.well, self.well))


def fingers(source, gate, drain, device, halves=False):
    w, l, count = DEVICES[device]
    if halves:
        if count % 2:
            raise ValueError(f"{device}: an even number of fingers, half on each side")
        w, count = w / 2, count // 2
    sequence = [source]
    for index in range(count):
        sequence += [(gate, l), drain if index % 2 == 0 else source]
    return sequence, w / count


def headers():
    """Both tail_p switches on one strip, symmetric about the axis: the full header outside,
    the bias-limited one inside around the shared header node."""
    w_switch, l_switch, count_switch = DEVICES["header_switch"]
    w_full, l_full, count_full = DEVICES["header_full"]
    if (count_switch, count_full) != (2, 2) or w_switch != w_full:
        raise ValueError("header_switch and header_full: two fingers each, of one width")
    sequence = ["vdd", ("doneb", l_full), "tail_p", ("saeb", l_switch), "header",
                ("saeb", l_switch), "tail_p", ("doneb", l_full), "vdd"]
    return sequence, w_switch / 2


def pair_sequence(a_drain, a_gate, b_drain, b_gate, tail, device):
    """Four fingers each in one row, A B B A | B A A B: the devices share one centroid, each has
    fingers facing both ways, and the row is its own mirror image with sa and sab exchanged, so
    the nodes' wiring matches too."""
    w, l, count = DEVICES[device]
    if count != 4:
        raise ValueError(f"{device}: four fingers")
    left = [a_drain, (a_gate, l), tail, (b_gate, l), b_drain, (b_gate, l), tail, (a_gate, l), a_drain]
    right = [b_drain, (b_gate, l), tail, (a_gate, l), a_drain, (a_gate, l), tail, (b_gate, l), b_drain]
    return left + [None] + right, w / 4


def quad_sequences(a_drain, a_gate, b_drain, b_gate, tail, device):
    """Two fingers each over two rows, A B above and B A below (a cross-coupled quad): one row of
    A B B A would put both drains of A at the ends and both of B in the middle."""
    w, l, count = DEVICES[device]
    if count != 2:
        raise ValueError(f"{device}: two fingers")
    upper = [a_drain, (a_gate, l), tail, (b_gate, l), b_drain]
    return upper, upper[::-1], w / 2


TRIM_GATES = {"trim0_on": "trimp0", "trim0_off": "trimp0b", "trim1": "trimp1", "trim2": "trimp2",
              "trim3": "trimp3", "half_off": "trimhalfnb", "half_on": "trimhalfn"}


def trim_sequence(units):
    sequence = ["sa"]
    for device in units:
        w, l, _ = DEVICES[device]
        sequence += [(TRIM_GATES[device], l), "sa"]
    return sequence, DEVICES[units[0]][0]


# rows

class Row:
    def __init__(self, name, strips, well=None, tap=None, gap=0.0, order=(), gate_order=None,
                 gates_down=False, merge=False):
        self.name = name
        self.strips = strips
        self.well = well
        self.tap = tap  # (net, kind) for a tap row
        self.gap = gap
        self.order = list(order)  # nets given their track levels first, in this order
        self.gate_order = self.order if gate_order is None else list(gate_order)
        self.gates_down = gates_down  # pads below the diffusion, one track region for all
        self.merge = merge  # gate tracks shared with the column tracks of the row above


def build(out):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("sense_core")
    lay = Layout(cell)

    # strips, left half drawn and mirrored for the right
    # the tail holds as two mirrored fingers each at the ends of the precharge strip, tail_p's
    # sharing its vpre and tail_n's beyond them sharing their tail_p
    for device in ("hold", "hold_n"):
        w, _, count = DEVICES[device]
        if count != 2 or w / 2 != DEVICES["pre_bl"][0]:
            raise ValueError(f"{device}: two fingers, each as wide as the precharge switches")
    hold_l, hold_n_l = DEVICES["hold"][1], DEVICES["hold_n"][1]
    pre_seq = ["tail_n", ("pre", hold_n_l), "tail_p", ("pre", hold_l), "vpre", ("pre", DEVICES["pre_bl"][1]),
               "bl", ("pre", DEVICES["equalize"][1]), "blb", ("pre", DEVICES["pre_blb"][1]), "vpre",
               ("pre", hold_l), "tail_p", ("pre", hold_n_l), "tail_n"]
    pull_upper_seq, pull_lower_seq, pull_w = quad_sequences("sa", "sab", "sab", "sa", "tail_n", "pull")
    pair_seq, pair_w = pair_sequence("sa", "sab", "sab", "sa", "tail_p", "pair")
    footer_seq, footer_w = fingers("vss", "done", "tail_n", "footer", halves=True)
    source_seq, source_w = fingers("header", "vbp", "vdd", "header_source")
    header_seq, header_w = headers()
    buffer_p_seq, buffer_p_w = fingers("sa_n", "sa", "vdd", "buffer_p")
    drive_p_seq, drive_p_w = fingers("vdd", "sa_n", "sao", "drive_p")
    buffer_n_seq, buffer_w = fingers("vss", "sa", "sa_n", "buffer_n")
    drive_n_seq, drive_n_w = fingers("sao", "sa_n", "vss", "drive_n")

    pull = Strip(pull_upper_seq, pull_w, "n", tie="vss")
    pull_lower = Strip(pull_lower_seq, pull_w, "n", tie="vss")
    # the firing pair's dummies stand on field oxide beside its diffusion and form no device; tied
    # to vss they share the lower quad row's vss track, where a tail_p track and its shield beside
    # the node tracks gave each node 1.1 fF more to tail_p
    pair = Strip(pair_seq, pair_w, "plvt", tie="vss")
    pull.at(-pull.length / 2)
    pull_lower.at(-pull_lower.length / 2)
    pair.at(-pair.length / 2)
    node_w, node_l, _ = DEVICES["node"]

    def around(centre, outer=()):
        """Centre strips side by side on the axis; outer strips, listed outward, on the left
        and mirrored on the right."""
        total = sum(strip.length for strip in centre) + STRIP_GAP * (len(centre) - 1)
        x = -total / 2
        placed = []
        for strip in centre:
            placed.append(strip.at(x))
            x += strip.length + STRIP_GAP
        left = -total / 2 - STRIP_GAP if centre else -STRIP_GAP / 2
        for strip in outer:
            twin = strip.mirrored()
            left -= strip.gap
            placed.append(strip.at(left - strip.length))
            placed.append(twin.at(-left))
            left -= strip.length + STRIP_GAP
        return placed

    # the node's precharge switch beyond each isolation gate, sharing its sa column
    if DEVICES["pre_sa"][0] != DEVICES["iso_sa"][0]:
        raise ValueError("pre_sa: as wide as the isolation gate it shares a strip with")
    iso = Strip(["bl", ("iso", DEVICES["iso_sa"][1]), "sa", ("pre", DEVICES["pre_sa"][1]), "vpre"],
                DEVICES["iso_sa"][0], "nlvt")
    trims = []
    for units in TRIM_ROWS:
        sequence, width = trim_sequence(units)
        trims.append(Strip(sequence, width, "nlvt", tie="vss", strap=True))
    buffer_n = Strip(buffer_n_seq, buffer_w, "n")
    # the footer stands 0.25 um further out, so that its done pad keeps li spacing from the
    # inverter's trimhalfnb column, which would otherwise hold done's track below the latch nodes
    footer = Strip(footer_seq, footer_w, "n", gap=0.25)
    drive_n = Strip(drive_n_seq, drive_n_w, "n")

    # inverters of unit 1 and the half unit, the sa side's on the left, beside the precharge row;
    # the pmos pair sits in a well of its own, tapped at its outer end
    invert_n_w, invert_n_l, _ = DEVICES["invert_n"]
    invert_p_w, invert_p_l, _ = DEVICES["invert_p"]
    invert_n = Strip(["trimhalfnb", ("trimhalfn", invert_n_l), "vss", ("trimp0", invert_n_l), "trimp0b"],
                     invert_n_w, "n")
    invert_p = Strip(["trimhalfnb", ("trimhalfn", invert_p_l), "vdd_sa", ("trimp0", invert_p_l), "trimp0b"],
                     invert_p_w, "p", gap=0.02, well="vdd_sa")
    invert_tap = Strip(["vdd_sa"], 0.42, "ntap", gap=-0.2, well="vdd_sa")
    # the buffer's gate pad shares its track with the firing pair's outermost sa drain: any other
    # column of the pair above the pad would have to reach its own track past the pad's
    header = Strip(header_seq, header_w, "p")
    buffer_p = Strip(buffer_p_seq, buffer_p_w, "p")
    outer_sa = min(cx for cx, net in pair.columns if net == "sa")
    buffer_gate = SD + DEVICES["buffer_p"][1] / 2
    buffer_p.gap = max(0.0, -header.length / 2 - STRIP_GAP - buffer_p.length + buffer_gate - outer_sa)

    # the precharge row and the three latch rows each share a track region with the next, so the
    # latch node spans the isolation gates' track to the buffer's gate track; the headers and the
    # header source sit below it, the vss tap above
    rows = [
        Row("tap_top", [], tap=("vss", "p")),
        # the isolation gate's sa column beside a trimp0b pad, and the inverter's trimp0b column
        # beside a vss dummy pad, hold trimp0b's track between sa's and vss's. tail_n's track lies
        # above sa and a shield of it below sab on trimp0b's level, so both nodes see tail_n alike.
        # done lies above them, clear of the pull quad's gate pads, and trimhalfn below vss, as
        # beside sa's track it would load sa alone
        Row("precharge", around([Strip(pre_seq, DEVICES["pre_bl"][0], "nlvt")],
                                [iso, invert_n, invert_p, invert_tap]),
            order=["tail_p", "vpre", "bl", "blb", "done", "tail_n", "sa", "sab", "tail_n+", "vss", "trimhalfn"],
            gate_order=["pre", "iso"]),
        # sab above sa here and sa above sab below the other rows, so that each node's li passes
        # under the other node's track as often as the other's passes under its own
        Row("restore", around([pull], trims[0::2] + [footer, drive_n]), merge=True,
            order=["tail_n", "vss", "sab", "sa", "vss+"]),
        Row("restore_lower", around([pull_lower], [buffer_n] + trims[1::2]), merge=True,
            order=["tail_n", "vss", "sa", "sab", "vss+"]),
        # the pair's well is tapped at the ends of its row, 0.075 um past the end dummies, so that it
        # holds no node track and stays as small as the rules allow
        Row("pair", around([pair], [Strip(["tail_p"], 0.42, "ntap", gap=-0.425)]), well="tail_p",
            merge=True, order=["tail_p", "sa", "sab", "tail_p+"]),
        Row("header_switch", around([header], [buffer_p, Strip(drive_p_seq, drive_p_w, "p")]),
            well="vdd", merge=True),
        Row("header_source", around([Strip(source_seq, source_w, "plvt")]), well="vdd"),
        Row("tap_vdd", [], tap=("vdd", "n"), well="vdd"),
    ]

    # spines, by net: x positions (met2, vertical)
    # each node's spine stands on the inner column of its first trim strip, inside the span of the
    # firing pair's node tracks; nearer the axis it crowds tail_n and the tail_p riser, further
    # out it lengthens the restoring pair's tracks
    x_sa = min(abs(cx) for cx, net in trims[0].columns if net == "sa")
    if node_w > 0:
        # node capacitors sit over the spines; each plate's vss tab keeps Magic's 1.34 um from the
        # other capm
        x_sa = max(x_sa, (node_w + 1.94) / 2)
    extent = max(max(abs(s.x0), abs(s.x0 + s.length)) for row in rows for s in row.strips)
    pair_extent = max(max(abs(s.x0), abs(s.x0 + s.length)) for row in rows if row.name == "pair" for s in row.strips)
    x_sa_n = pair_extent + WELL + 0.6
    x_sao = x_sa_n + 0.5
    x_island = x_sao + 1.5
    x_rail = max(x_island + 0.5, extent + 0.3)
    half = x_rail + 0.3
    spines = {
        "sa": [-x_sa], "sab": [x_sa],
        "sa_n": [-x_sa_n], "sab_n": [x_sa_n],
        "sao": [-x_sao], "sabo": [x_sao],
        "header": [-1.0],
        "tail_p": [0.0], "tail_n": [0.0],
        "vdd": [-x_rail, x_rail], "vss": [-x_rail, x_rail],
        # vdd of the inverters' well, down to the header's vdd
        "vdd_sa": [-x_island], "vdd_sab": [x_island],
        # the inverters' inputs, from their gates above the precharge row to the bank's below it
        "trimp0": [-(x_sa_n - 0.5)], "trimn0": [x_sa_n - 0.5],
        "trimhalfn": [-x_sao], "trimhalfp": [x_sao],
    }

    vias = {}  # net -> list of (x, y) of via1 on its spines
    landings = []  # (net, x, y) of each mcon on a track
    rails = set()  # (net, y) of the tap rows' tracks
    tracks = []  # (net, level y, x0, x1)
    devices_nmos, devices_pmos, lvt, taps_n, taps_p = [], [], [], [], []
    wells = {}
    npc = []
    y = 0.0

    def assign(needs, top, order=(), above=()):
        """Track levels for nets {net: [x...]}; returns {net: y} and the next free y. Each pair in
        above puts the first net's track on a higher level than the second's."""
        levels = []
        placed = {}

        # a shield ("net+", "net++") is a further track of net with no contacts, as long as the
        # latch node tracks or as the net's own track where that is shorter, so that sa and sab
        # see the same net on their outer sides
        needs = dict(needs)
        for entry in order:
            if entry.endswith("+"):
                net = entry.rstrip("+")
                nodes = needs["sa"] + needs["sab"] + spines["sa"] + spines["sab"]
                own = needs[net] + spines.get(net, []) if net in needs else nodes
                needs[entry] = [min(max(x, min(own)), max(own)) for x in nodes]

        def rank(net):
            first = order.index(net) if net in order else len(order)
            return first, min(net, SWAP.get(net, net)), net

        # nets in order of rank, each preceded by every net that must lie above it
        sequence = []

        def visit(net, path=()):
            if net in sequence:
                return
            if net in path:
                raise ValueError(f"tracks: columns and pads cross both ways among {', '.join(path)}")
            for upper in sorted((upper for upper, lower in above if lower == net), key=rank):
                visit(upper, path + (net,))
            sequence.append(net)

        for net in sorted(needs, key=rank):
            visit(net)

        def span(net):
            xs = list(needs[net]) + spines.get(net.rstrip("+"), [])
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
            if x1 - x0 < 0.45:
                x0, x1 = (x0 + x1) / 2 - 0.225, (x0 + x1) / 2 + 0.225
            return x0, x1

        def free(level, x0, x1):
            return all(x1 + 0.2 < a or x0 > b + 0.2 for a, b in level)

        # the listed nets keep their order from the top, and a net and its mirror twin on the
        # other side share a level, so that the sab half stays the mirror image of the sa half
        last_listed = 0
        for net in sequence:
            if net in placed:
                continue
            lowest = max([placed[upper][0] + 1 for upper, lower in above if lower == net], default=0)
            if net in order:
                lowest = max(lowest, last_listed)
            group = [net]
            twin = SWAP.get(net)
            if twin and twin != net and twin in needs and twin not in placed:
                a, b = span(net), span(twin)
                if b[1] + 0.2 < a[0] or a[1] + 0.2 < b[0]:
                    group.append(twin)
                    lowest = max([lowest] + [placed[upper][0] + 1 for upper, lower in above if lower == twin])
            spans = [span(member) for member in group]
            index = lowest
            while True:
                while len(levels) <= index:
                    levels.append([])
                if all(free(levels[index], *extent) for extent in spans):
                    break
                index += 1
            for member, extent in zip(group, spans):
                levels[index].append(extent)
                placed[member] = (index, *extent)
            if net in order:
                last_listed = index
        result = {}
        for entry, (index, x0, x1) in placed.items():
            net = entry.rstrip("+")
            ty = top - TRACK_H / 2 - index * TRACK_PITCH
            result[entry] = ty
            tracks.append((net, ty, x0, x1))
            for sx in spines.get(net, []):
                vias.setdefault(net, []).append((sx, ty))
        return result, top - len(levels) * TRACK_PITCH

    def gate_needs_of(row):
        needs = {}
        for strip in row.strips:
            for gx, length, net in strip.gates:
                needs.setdefault(net, []).append(gx + length / 2)
                if row.gates_down and length < 0.39:
                    raise ValueError(f"{row.name}: gates under 0.39 um leave no room for li beside the pads")
        return needs

    merged_gate_y, merged_columns = None, {}
    for row_index, row in enumerate(rows):
        y -= row.gap
        row.top = y

        if row.tap:
            net, kind = row.tap
            tap_half = half
            tap_y0, tap_y1 = y - 0.2 - 0.41, y - 0.2
            lay.rect(TAP, -tap_half, tap_y0, tap_half, tap_y1)
            (taps_p if kind == "p" else taps_n).append((-tap_half, tap_y0, tap_half, tap_y1))
            cy = (tap_y0 + tap_y1) / 2
            count = int((2 * tap_half - 0.2) / 0.34)
            first = -(count - 1) * 0.34 / 2
            for index in range(count):
                lay.square(LICON, first + index * 0.34, cy, CONTACT)
            lay.rect(LI, first - 0.085 - 0.08, cy - 0.085, -first + 0.085 + 0.08, cy + 0.085)
            count_m = int((2 * tap_half - 0.4) / 0.36)
            first_m = -(count_m - 1) * 0.36 / 2
            for index in range(count_m):
                lay.square(MCON, first_m + index * 0.36, cy, CONTACT)
            tracks.append((net, cy, -tap_half + 0.05, tap_half - 0.05))
            rails.add((net, cy))
            for sx in spines.get(net, []):
                vias.setdefault(net, []).append((sx, cy))
            if row.well:
                wells.setdefault(row.well, []).append((-tap_half, tap_y0, tap_half, tap_y1))
            y = tap_y0 - 0.2
            continue

        # gate tracks above the pads, shared with the columns of the row above, or shared with the
        # columns' below them
        gate_needs = gate_needs_of(row)
        if row.merge:
            gate_y = merged_gate_y
        elif not row.gates_down:
            gate_y, y = assign(gate_needs, y - 0.1, row.gate_order)

        # pad levels: a second level only where neighbouring pads would be too close
        levels_used = 1
        pad_level = {}
        for strip in row.strips:
            previous = None
            for gx, length, net in strip.gates:
                level = 0
                if previous is not None:
                    px, plength, plevel = previous
                    gap = (gx + length / 2 - max(length, PAD_W) / 2) - (px + plength / 2 + max(plength, PAD_W) / 2)
                    if gap < 0.21 and plevel == 0:
                        level = 1
                        levels_used = 2
                pad_level[(strip, gx)] = level
                previous = (gx, length, level)
        pads_height = PAD_GAP + PAD_H + (levels_used - 1) * (PAD_H + 0.21)
        if row.gates_down:
            diff_top = y - 0.1 - ENDCAP
        else:
            diff_top = y - 0.15 - pads_height
        diff_bottom = diff_top - max(strip.width for strip in row.strips)

        gate_stubs = []
        for strip in row.strips:
            yb = diff_top - strip.width
            for a, b in strip.islands:
                box = (a, yb, b, diff_top)
                if strip.kind == "ntap":
                    lay.rect(TAP, *box)
                    taps_n.append(box)
                else:
                    lay.rect(DIFF, *box)
                    (devices_pmos if strip.kind.startswith("p") else devices_nmos).append(box)
                if strip.kind.endswith("lvt"):
                    lvt.append(box)
                well = strip.well or row.well
                if well and strip.kind in ("p", "plvt", "ntap"):
                    wells.setdefault(well, []).append(box)

            # gates and their pads
            pads = []
            for gx, length, net in strip.gates:
                level = pad_level[(strip, gx)]
                cx = snap(gx + length / 2)
                if row.gates_down:
                    pad_y1 = diff_bottom - PAD_GAP - level * (PAD_H + 0.21)
                    pad_y0 = pad_y1 - PAD_H
                    lay.rect(POLY, gx, pad_y0, gx + length, diff_top + ENDCAP)
                else:
                    pad_y0 = diff_top + PAD_GAP + level * (PAD_H + 0.21)
                    pad_y1 = pad_y0 + PAD_H
                    lay.rect(POLY, gx, yb - ENDCAP, gx + length, pad_y1)
                lay.rect(POLY, cx - max(length, PAD_W) / 2, pad_y0, cx + max(length, PAD_W) / 2, pad_y1)
                cy = (pad_y0 + pad_y1) / 2
                lay.square(LICON, cx, cy, CONTACT)
                pads.append((cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185))
                if row.gates_down:
                    gate_stubs.append((net, cx, cy))
                else:
                    ty = gate_y[net]
                    lay.rect(LI, cx - 0.085, cy - 0.165, cx + 0.085, ty + 0.085)
                    # a column of the same net from the row above within li spacing takes the
                    # pad's li across at the track and carries the only mcon
                    column = [x for x in (merged_columns.get(net, []) if row.merge else []) if abs(x - cx) < 0.345]
                    if column:
                        lay.rect(LI, min(cx, column[0]) - 0.085, ty - 0.085, max(cx, column[0]) + 0.085, ty + 0.085)
                    else:
                        lay.square(MCON, cx, ty, CONTACT)
                        landings.append((net, cx, ty))

            if pads:
                npc.append(gdstk.rectangle((min(p[0] for p in pads), min(p[1] for p in pads)),
                                           (max(p[2] for p in pads), max(p[3] for p in pads))))

        # source and drain columns down to their tracks
        sd_needs = {}
        for strip in row.strips:
            for cx, net in strip.columns:
                if not strip.strap:
                    sd_needs.setdefault(net, []).append(cx)
        if row.gates_down:
            for net, xs in gate_needs.items():
                sd_needs.setdefault(net, []).extend(xs)
            sd_y, y = assign(sd_needs, diff_bottom - pads_height - 0.15, row.order)
        else:
            below = rows[row_index + 1] if row_index + 1 < len(rows) else None
            if below is not None and below.merge:
                # a column's li runs down to its track and a pad's li up to its own, so wherever
                # the two come within li spacing the column's track must lie above the pad's
                crossing = {(net, gate) for strip in row.strips if not strip.strap for cx, net in strip.columns
                            for other in below.strips for gx, length, gate in other.gates
                            if gate != net and abs(gx + length / 2 - cx) < 0.345}
                needs = {net: list(xs) for net, xs in sd_needs.items()}
                for net, xs in gate_needs_of(below).items():
                    needs.setdefault(net, []).extend(xs)
                try:
                    sd_y, y = assign(needs, diff_bottom - ENDCAP - 0.1, row.order, crossing)
                except ValueError as error:
                    print(f"sense_core: {below.name} keeps gate tracks of its own, {error}")
                    below.merge = False
            if below is not None and below.merge:
                merged_gate_y = sd_y
                merged_columns = {}
                for strip in row.strips:
                    if not strip.strap:
                        for cx, net in strip.columns:
                            merged_columns.setdefault(net, []).append(cx)
            else:
                sd_y, y = assign(sd_needs, diff_bottom - ENDCAP - 0.1, row.order)
        for net, cx, cy in gate_stubs:
            ty = sd_y[net]
            lay.rect(LI, cx - 0.085, ty - 0.085, cx + 0.085, cy + 0.165)
            lay.square(MCON, cx, ty, CONTACT)
            landings.append((net, cx, ty))
        for strip in row.strips:
            yb = diff_top - strip.width
            count = max(1, int((strip.width - 0.12 + CONTACT) / 0.34))
            span = count * CONTACT + (count - 1) * CONTACT
            first = yb + (strip.width - span) / 2 + CONTACT / 2
            if strip.strap:
                net = strip.columns[0][1]
                spine = min(spines[net], key=lambda x: abs(x - strip.x0 - strip.length / 2))
                xs = [cx for cx, _ in strip.columns]
                cy = first + (count - 1) * 0.17
                lay.rect(LI, min(xs) - 0.165, cy - 0.085 - 0.08 - (count - 1) * 0.17,
                         max(xs) + 0.165, cy + 0.085 + 0.08 + (count - 1) * 0.17)
                for cx, _ in strip.columns:
                    for index in range(count):
                        lay.square(LICON, cx, first + index * 0.34, CONTACT)
                # met1 from the nearest column where the spine misses the strip
                reach = min(max(spine, min(xs)), max(xs))
                lay.square(MCON, reach, cy, CONTACT)
                lay.rect(MET1, min(reach, spine) - 0.16, cy - TRACK_H / 2, max(reach, spine) + 0.16, cy + TRACK_H / 2)
                vias.setdefault(net, []).append((spine, cy))
                continue
            for cx, net in strip.columns:
                for index in range(count):
                    lay.square(LICON, cx, first + index * 0.34, CONTACT)
                top = first + (count - 1) * 0.34 + 0.085 + 0.08
                ty = sd_y[net]
                lay.rect(LI, cx - 0.085, ty - 0.085, cx + 0.085, top)
                lay.square(MCON, cx, ty, CONTACT)
                landings.append((net, cx, ty))
        y -= 0.1

    # local vdd spines down to the header's first vdd track
    vdd_y = max(ty for net, ty, x0, x1 in tracks if net == "vdd" and x0 < -x_island < x_island < x1)
    for net in ("vdd_sa", "vdd_sab"):
        vias.setdefault(net, []).append((spines[net][0], vdd_y))

    # tracks and vias
    # tracks other than the tap rows' are of the minimum width between their contacts, which
    # leaves 0.26 um between neighbouring tracks in place of 0.14 um, so the latch nodes carry
    # less wiring to the other node, the supplies and the tails. each contact lands on a patch of
    # the full width, and patches closer than 0.2 um are drawn as one
    for net, ty, x0, x1 in tracks:
        width = TRACK_H if (net, ty) in rails else NARROW
        lay.rect(MET1, x0, ty - width / 2, x1, ty + width / 2)
    spots = {}
    for net, x, ty in landings:
        spots.setdefault((net, ty), []).append((x - 0.145, x + 0.145))
    for net, points in vias.items():
        for x, ty in points:
            spots.setdefault((net, ty), []).append((x - 0.16, x + 0.16))
    for (net, ty), spans in spots.items():
        spans.sort()
        merged = [list(spans[0])]
        for a, b in spans[1:]:
            if a - merged[-1][1] < 0.2:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        for a, b in merged:
            lay.rect(MET1, a, ty - TRACK_H / 2, b, ty + TRACK_H / 2)
    for net, points in vias.items():
        for x, ty in points:
            lay.square(VIA1, x, ty, 0.15)
    # tail_p climbs from the firing pair to the hold on met3 along the axis, over tail_n's met2
    # spine in the restore rows
    pair_row = next(row for row in rows if row.name == "pair")
    hold_points = [(x, ty) for x, ty in vias["tail_p"] if ty > pair_row.top]
    vias["tail_p"] = [(x, ty) for x, ty in vias["tail_p"] if ty <= pair_row.top]
    landing = max(ty for x, ty in vias["tail_p"])
    for x, ty in hold_points + [(0.0, landing)]:
        lay.rect(MET2, x - 0.2, ty - 0.2, x + 0.2, ty + 0.2)
        lay.square(VIA2, x, ty, 0.2)
    top = max(ty for x, ty in hold_points)
    lay.rect(MET3, -0.2, landing - 0.25, 0.2, top + 0.25)

    spine_ends = {}
    for net, points in vias.items():
        for x, ty in points:
            low, high = spine_ends.get((net, x), (ty, ty))
            spine_ends[(net, x)] = (min(low, ty), max(high, ty))

    # node capacitors over the latch node spines, plates on the top vss tap
    if node_w > 0:
        tap_row = rows[0]
        vss_y = next(ty for net, ty, x0, x1 in tracks if net == "vss" and tap_row.top - 1 < ty < tap_row.top)
        for sign, net in ((-1, "sa"), (1, "sab")):
            cx, cy = sign * x_sa, vss_y
            lay.rect(CAPM, cx - node_w / 2, cy - node_l / 2, cx + node_w / 2, cy + node_l / 2)
            lay.rect(MET3, cx - node_w / 2 - 0.14, cy - node_l / 2 - 0.14,
                     cx + node_w / 2 + 0.14, cy + node_l / 2 + 0.14)
            across = max(1, int((node_w - 0.2) / 0.4))
            along = max(1, int((node_l - 0.2) / 0.4))
            for i in range(across):
                for j in range(along):
                    lay.square(VIA3, cx + (i - (across - 1) / 2) * 0.4, cy + (j - (along - 1) / 2) * 0.4, 0.2)
            reach_x = (across - 1) * 0.2 + 0.165
            reach_y = (along - 1) * 0.2 + 0.165
            lay.rect(MET4, cx - reach_x, cy - reach_y, cx + reach_x, cy + reach_y)

            # bottom plate down to the vss track through a tab clear of the capm
            vx = cx - sign * (node_w / 2 + 0.35)
            lay.rect(MET3, cx - sign * (node_w / 2 + 0.14), vss_y - 0.25, vx - sign * 0.25, vss_y + 0.25)
            lay.square(VIA1, vx, vss_y, 0.15)
            lay.rect(MET1, vx - 0.16, vss_y - TRACK_H / 2, vx + 0.16, vss_y + TRACK_H / 2)
            lay.rect(MET2, vx - 0.2, vss_y - 0.2, vx + 0.2, vss_y + 0.2)
            lay.square(VIA2, vx, vss_y, 0.2)

            # top plate down to the spine; the landing keeps 1.2 um from the bottom plate and
            # Magic's 1.34 um from the capm
            landing = cy - node_l / 2 - 0.14 - 1.2 - 0.25
            lay.rect(MET4, cx - 0.2, landing - 0.2, cx + 0.2, cy)
            lay.rect(MET3, cx - 0.25, landing - 0.25, cx + 0.25, landing + 0.25)
            lay.square(VIA3, cx, landing, 0.2)
            lay.square(VIA2, cx, landing, 0.2)
            lay.rect(MET4, cx - 0.25, landing - 0.2, cx + 0.25, landing + 0.2)
            low, high = spine_ends[(net, cx)]
            spine_ends[(net, cx)] = (min(low, landing), max(high, landing))

    # the latch nodes' spines are of the minimum width between their vias, each via on a patch
    for (net, x), (low, high) in spine_ends.items():
        if net in ("sa", "sab"):
            lay.rect(MET2, x - NARROW / 2, low - 0.16, x + NARROW / 2, high + 0.16)
            for vx, vy in vias[net]:
                lay.rect(MET2, vx - 0.13, vy - 0.16, vx + 0.13, vy + 0.16)
        else:
            lay.rect(MET2, x - SPINE_W / 2, low - 0.2, x + SPINE_W / 2, high + 0.2)

    # implants and wells
    implant_n = [gdstk.rectangle((a - IMPLANT, b - IMPLANT), (c + IMPLANT, d + IMPLANT)) for a, b, c, d in devices_nmos + taps_n]
    implant_p = [gdstk.rectangle((a - IMPLANT, b - IMPLANT), (c + IMPLANT, d + IMPLANT)) for a, b, c, d in devices_pmos + taps_p]
    cell.add(*merge_close(implant_n, 0.4, NSDM))
    cell.add(*merge_close(implant_p, 0.4, PSDM))
    lvt_boxes = [gdstk.rectangle((a - LVT, b - LVT - 0.1), (c + LVT, d + LVT)) for a, b, c, d in lvt]
    cell.add(*merge_close(lvt_boxes, 0.4, LVTN))
    cell.add(*merge_close(npc, 0.3, NPC))
    well_sizes = {}
    for net, boxes in wells.items():
        x0 = min(b[0] for b in boxes) - WELL
        y0 = min(b[1] for b in boxes) - WELL
        x1 = max(b[2] for b in boxes) + WELL
        y1 = max(b[3] for b in boxes) + WELL
        # the inverters' well is one device high, under the 0.84 um minimum width
        grow = max(0.0, 0.84 - (y1 - y0)) / 2
        y0, y1 = y0 - grow, y1 + grow
        lay.rect(NWELL, x0, y0, x1, y1)
        well_sizes[net] = ((x1 - x0) * (y1 - y0), 2 * (x1 - x0 + y1 - y0))

    # labels of the ports, on their first track
    # bl and blb over the isolation gates' line columns, where the column's lines come down
    line_x = next(x for x, net in iso.columns if net == "bl")
    pins = {"bl": line_x, "blb": -line_x}
    for port in PORTS:
        found = [(ty, x0, x1) for net, ty, x0, x1 in tracks if net == port]
        if not found:
            raise SystemExit(f"port {port} has no metal")
        ty, x0, x1 = found[0]
        x = pins.get(port, (x0 + x1) / 2)
        cell.add(gdstk.Label(port, (snap(x), snap(ty)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    lay.finish()
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"sense_core: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")

    # Magic extracts no junction between the firing pair's well and the substrate, so its area
    # and perimeter go beside the GDS for the bench that adds the kit's model of it
    area, perimeter = well_sizes["tail_p"]
    (out.parent / "sense_core_well.txt").write_text(f"{area:.3f} {perimeter:.3f}\n")
    print(f"tail_p well: {area:.2f} um2, {perimeter:.2f} um of perimeter")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="?", default="build/layout/sense_core.gds", type=pathlib.Path)
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
