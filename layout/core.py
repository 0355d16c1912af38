# Escalo core layout

import math
import sys
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}

# cut: (layer, size, space, lower short, lower long, upper short, upper long)
CUTS = {
    ("diff", "li1"): ("licon", 0.17, 0.17, 0.04, 0.06, 0.0, 0.08),
    ("tap", "li1"): ("licon", 0.17, 0.17, 0.12, 0.12, 0.0, 0.08),
    ("poly", "li1"): ("licon", 0.17, 0.17, 0.05, 0.08, 0.0, 0.08),
    ("li1", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.0, 0.03, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.055, 0.085, 0.055, 0.085),
    ("met2", "met3"): ("via2", 0.2, 0.2, 0.04, 0.085, 0.065, 0.065),
    ("met3", "met4"): ("via3", 0.2, 0.2, 0.06, 0.09, 0.065, 0.065),
}
STACK = ["li1", "met1", "met2", "met3", "met4"]
MIN_AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

DEVICES = {
    "nfet_01v8": ("nsdm", False, False),
    "nfet_01v8_lvt": ("nsdm", False, True),
    "pfet_01v8": ("psdm", True, False),
    "pfet_01v8_lvt": ("psdm", True, True),
}

STRIP = 0.5              # source or drain strip of a row, contacted
PAD_REACH = 0.57         # gate contact beyond the diffusion

# least distance between the implant boxes of two rows, and between two MIMs (capm.2a)
ROW_SPACE = 0.1
MIM_SPACE = 0.84


class LayoutError(Exception):
    pass


# every row and MIM drawn, by cell, for the overlap check
PLACED = defaultdict(list)


def register(cell, kind, name, box):
    PLACED[cell.name].append((kind, name, tuple(box)))


def check_overlaps(cell):
    """Stop where two rows or two MIMs of the cell overlap or sit closer than their spacing."""
    entries = PLACED[cell.name]
    for index, (kind, name, box) in enumerate(entries):
        space = ROW_SPACE if kind == "mos" else MIM_SPACE
        for other_kind, other, other_box in entries[index + 1:]:
            if other_kind != kind:
                continue
            if (box[0] < other_box[2] + space - 1e-6 and other_box[0] < box[2] + space - 1e-6 and
                    box[1] < other_box[3] + space - 1e-6 and other_box[1] < box[3] + space - 1e-6):
                raise LayoutError(f"{cell.name}: {name} and {other} overlap or sit closer than {space} um "
                                  f"({_text(box)} and {_text(other_box)})")
    return len(entries)


def _text(box):
    return "(" + ", ".join(f"{value:.3f}" for value in box) + ")"


def snap(value):
    return round(value / GRID) * GRID


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def _layer(cell, name, purpose=None):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype if purpose is None else purpose)


def rect(cell, layer, box):
    x1, y1, x2, y2 = (snap(value) for value in box)
    cell.shapes(_layer(cell, layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def wire(cell, layer, points, width):
    points = [db.DPoint(snap(x), snap(y)) for x, y in points]
    half = snap(width / 2)
    path = db.DPath(points, 2 * half, half, half)
    cell.shapes(_layer(cell, layer)).insert(path.polygon())


def label(cell, layer, x, y, net):
    cell.shapes(_layer(cell, layer, 5)).insert(db.DText(net, snap(x), snap(y)))


def _cut_array(cell, layer, box, size, space, short, long):
    """Fill box with cuts; returns the cuts' bounding box."""
    width, height = box[2] - box[0], box[3] - box[1]
    margin_x, margin_y = (long, short) if width >= height else (short, long)
    pitch = size + space
    count_x = max(1, int((width - 2 * margin_x + space + 1e-6) // pitch))
    count_y = max(1, int((height - 2 * margin_y + space + 1e-6) // pitch))
    span_x, span_y = count_x * pitch - space, count_y * pitch - space
    x0 = math.floor((box[0] + (width - span_x) / 2) / GRID + 1e-6) * GRID
    y0 = math.floor((box[1] + (height - span_y) / 2) / GRID + 1e-6) * GRID
    for i in range(count_x):
        for j in range(count_y):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(cell, layer, (x, y, x + size, y + size))
    return (x0, y0, x0 + span_x, y0 + span_y)


def _enclose(cell, layer, box, cuts, short, long):
    """Draw box on layer, widened where the cuts need more enclosure."""
    width, height = box[2] - box[0], box[3] - box[1]
    dx, dy = (long, short) if width >= height else (short, long)
    outer = grow(cuts, dx, dy)
    drawn = (min(box[0], outer[0]), min(box[1], outer[1]), max(box[2], outer[2]), max(box[3], outer[3]))
    if layer in MIN_AREA:
        drawn = _fill_area(drawn, MIN_AREA[layer])
    rect(cell, layer, drawn)
    return drawn


def _fill_area(box, area):
    width, height = box[2] - box[0], box[3] - box[1]
    if width * height >= area:
        return box
    if width >= height:
        extra = snap(area / height - width + 2 * GRID) / 2
        return (box[0] - extra, box[1], box[2] + extra, box[3])
    extra = snap(area / width - height + 2 * GRID) / 2
    return (box[0], box[1] - extra, box[2], box[3] + extra)


def via_stack(cell, box, bottom, top):
    """Cuts and conductors from bottom up to top inside box. Diff and tap are left to the caller."""
    levels = ["li1"] + STACK[STACK.index("li1") + 1:]
    start = "li1" if bottom in ("diff", "tap", "poly") else bottom
    path = ([bottom] if bottom in ("diff", "tap", "poly") else []) + levels[levels.index(start):levels.index(top) + 1]
    drawn = {}
    for lower, upper in zip(path, path[1:]):
        layer, size, space, lower_short, lower_long, upper_short, upper_long = CUTS[(lower, upper)]
        cuts = _cut_array(cell, layer, box, size, space, max(lower_short, upper_short), max(lower_long, upper_long))
        if lower == "poly":
            rect(cell, "npc", grow(cuts, 0.1))
            drawn["poly"] = _enclose(cell, "poly", box, cuts, lower_short, lower_long)
        elif lower not in ("diff", "tap"):
            drawn[lower] = _merge(cell, lower, drawn.get(lower), _enclose(cell, lower, box, cuts, lower_short, lower_long))
        drawn[upper] = _merge(cell, upper, drawn.get(upper), _enclose(cell, upper, box, cuts, upper_short, upper_long))
    return drawn


def _merge(cell, layer, first, second):
    """Square off two enclosures of one layer, so the stack returns one real rectangle per layer."""
    if first is None or first == second:
        return second
    return rect(cell, layer, (min(first[0], second[0]), min(first[1], second[1]),
                              max(first[2], second[2]), max(first[3], second[3])))


def row_length(gates, diffs, l, sd=STRIP):
    return len(diffs) * sd + len(gates) * l


def mos_row(cell, x, y, device, w, l, gates, diffs, gate_side="top", sd=STRIP, well=True, name=None):
    """One row of fingers with shared diffusion, its lower left diffusion corner at (x, y).

    gate_side puts the poly contacts "top" or "bottom", sd is the width of a diffusion strip, and
    well=False leaves a pfet's n-well to the caller. Returns the row's box and the met1 rectangles
    of every diffusion strip ("diffs") and gate contact ("gates"), left to right.
    """
    assert len(diffs) == len(gates) + 1
    implant, is_pfet, is_lvt = DEVICES[device]
    pitch = sd + l
    length = row_length(gates, diffs, l, sd)
    diff = rect(cell, "diff", (x, y, x + length, y + w))

    # source and drain contacts
    strips = []
    for i in range(len(diffs)):
        left = x + i * pitch
        box = (left + 0.05, y, left + sd - 0.05, y + w)
        strips.append(via_stack(cell, box, "diff", "met1")["met1"])

    # gates with their poly contacts
    pads = []
    pad_width = max(l, 0.27)
    for j in range(len(gates)):
        left = x + sd + j * pitch
        middle = left + l / 2
        if gate_side == "top":
            pad = (middle - pad_width / 2, y + w + 0.2, middle + pad_width / 2, y + w + PAD_REACH)
            rect(cell, "poly", (left, y - 0.13, left + l, pad[1]))
        else:
            pad = (middle - pad_width / 2, y - PAD_REACH, middle + pad_width / 2, y - 0.2)
            rect(cell, "poly", (left, pad[3], left + l, y + w + 0.13))
        pads.append(via_stack(cell, pad, "poly", "met1")["met1"])

    # implants and well
    rect(cell, implant, grow(diff, 0.125))
    if is_lvt:
        rect(cell, "lvtn", grow(diff, 0.18))
    well_box = None
    if is_pfet and well:
        well_box = rect(cell, "nwell", grow(diff, 0.3, max(0.3, (0.9 - w) / 2)))

    pad_edge = y + w + PAD_REACH if gate_side == "top" else y - PAD_REACH
    box = (x - 0.125, min(y - 0.125, pad_edge), x + length + 0.125, max(y + w + 0.125, pad_edge))
    register(cell, "mos", name or f"{device} row at ({x:.3f}, {y:.3f})", box)
    if well_box:
        box = (min(box[0], well_box[0]), min(box[1], well_box[1]), max(box[2], well_box[2]), max(box[3], well_box[3]))
    return {"box": box, "diff_box": diff, "diffs": strips, "gates": pads, "well": well_box,
            "diff_nets": list(diffs), "gate_nets": list(gates)}


def guard_ring(cell, box, kind, width=0.41):
    """Tap ring just outside box, contacted up to met1; ntap rings fill their outline with n-well."""
    x1, y1, x2, y2 = box
    sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
             (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
    for side in sides:
        for layer in ("tap", "li1", "met1"):
            rect(cell, layer, side)
    for index, side in enumerate(sides):
        inner = side if index < 2 else (side[0], side[1] + 0.15, side[2], side[3] - 0.15)
        _cut_array(cell, "licon", inner, 0.17, 0.17, 0.12, 0.12)
        _cut_array(cell, "mcon", inner, 0.17, 0.19, 0.12, 0.12)
    outer = grow(box, width)
    implant = "psdm" if kind == "ptap" else "nsdm"
    for side in sides:
        rect(cell, implant, grow(side, 0.125))
    if kind == "ntap":
        rect(cell, "nwell", grow(outer, 0.22))
    return {"outer": outer, "inner": box, "sides": sides}


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 with its lower left capm corner at (x, y)."""
    capm = rect(cell, "capm", (x, y, x + w, y + l))
    register(cell, "mim", f"MIM at ({x:.3f}, {y:.3f})", capm)
    bottom = rect(cell, "met3", grow(capm, 0.14))
    _cut_array(cell, "via3", capm, 0.2, 0.2, 0.14, 0.14)
    top = rect(cell, "met4", capm)
    return {"bottom": bottom, "top": top, "capm": capm}


# OTA

OTA_PORTS = ["snp", "snn", "onp", "onn", "sensep", "sensen", "vcm", "vbn", "ibias", "vdd", "vss"]
OTA_TRACK = 0.3          # met2 track width
OTA_PITCH = 0.6          # met2 track pitch
OTA_CLEAR = 0.45         # row edge to the nearest track edge
OTA_GAP = 1.0            # centre to centre between the two groups of one channel
OTA_STUB = 0.4           # met1 drop from a terminal to its track
OTA_TRUNK = 0.4          # met3 trunk width
OTA_TRUNK_PITCH = 0.9
OTA_RING_MARGIN = 0.8    # device or channel edge to the inside of its guard ring
OTA_BLOCK_GAP = 2.5      # between the rings of two blocks
OTA_MIM_GAP = 1.4        # between the bottom plates of two MIMs
OTA_ROW_GAP = 2.0        # between two rows of one band, diffusion to diffusion
OTA_CASCODE_GAP = 4.5    # between the two PMOS cascode rows, which sit either side of the pair's axis
OTA_TAIL_OFFSET = 20.0   # NMOS tail rows centred this far either side of the pair's axis


def ota_row(name, device, w, l, gates, diffs, place):
    """A row and its place in the band: ("start",), ("centre", offset from the axis),
    ("before_axis", gap), ("after_axis", gap) or ("after", gap from the row before)."""
    return {"name": name, "device": device, "w": w, "l": l, "gates": gates, "diffs": diffs, "place": place}


def ota_pair_row(units, source, drains, inputs, dummy):
    """Strips and gates of one input-pair row: two fingers per unit around a shared drain, a dummy at each end."""
    diffs, gates = [source, source], [dummy]
    for unit in units:
        diffs += [drains[unit], source]
        gates += [inputs[unit], inputs[unit]]
    return gates + [dummy], diffs + [source]


def ota_alternating(first, count, inner, outer):
    """Strips of count fingers between alternating outer and inner strips, with first ahead of them."""
    return ([first] if first else []) + [outer if index % 2 == 0 else inner for index in range(count + 1)]


def ota_floorplan():
    """Blocks top to bottom, each a list of bands; every band's rows share one diffusion baseline."""
    pfet, pfet_lvt, nfet, nfet_lvt = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8", "nfet_01v8_lvt"

    # PMOS pair rows, ABBA then BAAB
    p_drains, p_inputs = {"A": "xp1", "B": "xp2"}, {"A": "snp", "B": "snn"}
    p1_gates, p1_diffs = ota_pair_row("ABBA", "sp", p_drains, p_inputs, "sp")
    p2_gates, p2_diffs = ota_pair_row("BAAB", "sp", p_drains, p_inputs, "sp")

    # NMOS pair rows, ABBAABBA then BAABBAAB
    n_drains, n_inputs = {"A": "xn1", "B": "xn2"}, {"A": "snp", "B": "snn"}
    n1_gates, n1_diffs = ota_pair_row("ABBAABBA", "sn", n_drains, n_inputs, "sn")
    n2_gates, n2_diffs = ota_pair_row("BAABBAAB", "sn", n_drains, n_inputs, "sn")

    # PMOS tail copies around the pair, with the bias reference at the row ends
    tail_top = ["ibias"] + ota_alternating(None, 8, "sp", "vdd") + ["vbn"]
    tail_bottom = ["vbcn"] + ota_alternating(None, 10, "sp", "vdd") + ["vcm"]

    pmos = [
        {"gate_side": "top", "rows": [ota_row("ptail_top", pfet, 2, 2, ["ibias"] * 10, tail_top, ("centre", 0.0))]},
        {"gate_side": "bottom", "rows": [ota_row("ppair_1", pfet_lvt, 4, 4, p1_gates, p1_diffs, ("start",))]},
        {"gate_side": "top", "rows": [ota_row("ppair_2", pfet_lvt, 4, 4, p2_gates, p2_diffs, ("start",))]},
        {"gate_side": "bottom", "rows": [
            ota_row("ptail_bottom", pfet, 2, 2, ["ibias"] * 12, tail_bottom, ("centre", 0.0))]},
        {"gate_side": "top", "rows": [
            ota_row("pcas_1", pfet_lvt, 4, 4, ["ycas"] * 4, ["xp1", "onn", "xp1", "onn", "xp1"],
                    ("before_axis", OTA_CASCODE_GAP / 2)),
            ota_row("pcas_2", pfet_lvt, 4, 4, ["ycas"] * 4, ["xp2", "onp", "xp2", "onp", "xp2"],
                    ("after_axis", OTA_CASCODE_GAP / 2)),
            ota_row("cmfb_load_r", pfet, 1, 2, ["cr"], ["vdd", "cr"], ("after", OTA_ROW_GAP)),
            ota_row("cmfb_mirror", pfet, 1, 2, ["cs", "cs"], ["cs", "vdd", "vcmfb"], ("after", 1.5)),
        ]},
    ]

    # NMOS tails: fixed and CMFB copies crossed above and below the pair
    nmos = [
        {"gate_side": "top", "rows": [
            ota_row("ntail_fixed_top", nfet, 1, 4, ["vbn"] * 7, ota_alternating("vbn", 6, "sn", "vss"),
                    ("centre", -OTA_TAIL_OFFSET)),
            ota_row("ntail_cmfb_top", nfet, 1, 0.5, ["vcmfb"] * 6, ota_alternating(None, 6, "sn", "vss"),
                    ("centre", OTA_TAIL_OFFSET)),
        ]},
        {"gate_side": "bottom", "rows": [ota_row("npair_1", nfet, 4, 4, n1_gates, n1_diffs, ("start",))]},
        {"gate_side": "top", "rows": [ota_row("npair_2", nfet, 4, 4, n2_gates, n2_diffs, ("start",))]},
        {"gate_side": "bottom", "rows": [
            ota_row("ntail_cmfb_bottom", nfet, 1, 0.5, ["vcmfb"] * 7, ota_alternating("vcmfb", 6, "sn", "vss"),
                    ("centre", -OTA_TAIL_OFFSET)),
            ota_row("ntail_fixed_bottom", nfet, 1, 4, ["vbn"] * 6, ota_alternating(None, 6, "sn", "vss"),
                    ("centre", OTA_TAIL_OFFSET)),
        ]},
    ]

    # CMFB sense and tail, vcm replica, cascode bias, clamp and NMOS cascodes
    bias = [
        {"gate_side": "top", "rows": [
            ota_row("cmfb_sense", nfet, 0.5, 12, ["sensep", "vcm", "vcm", "sensen"], ["cs", "tc", "cr", "tc", "cs"],
                    ("start",)),
            ota_row("cmfb_tail", nfet, 0.5, 4, ["vbn", "vbn"], ["tc", "vss", "tc"], ("after", 1.5)),
        ]},
        {"gate_side": "bottom", "rows": [
            ota_row("vcm_replica", nfet, 0.5, 12, ["vcm", "vcm"], ["vcm", "vmid", "vss"], ("start",)),
            ota_row("ycas_cascode", nfet, 0.45, 4, ["vbcn"], ["vbcn", "ycas"], ("after", OTA_ROW_GAP)),
            ota_row("ycas_diode", nfet, 4, 1, ["ycas", "ycas"], ["vss", "ycas", "vss"], ("after", OTA_ROW_GAP)),
            ota_row("clamp", nfet_lvt, 1, 2, ["onp", "onn"], ["onn", "onp", "onn"], ("after", OTA_ROW_GAP)),
            ota_row("ncas_1", nfet, 4, 4, ["vbcn"], ["onn", "xn1"], ("after", OTA_ROW_GAP)),
            ota_row("ncas_2", nfet, 4, 4, ["vbcn"], ["xn2", "onp"], ("after", OTA_ROW_GAP)),
        ]},
    ]

    # each block's axis is the centre of its input pair
    blocks = [("pmos", "ntap", pmos, "ppair_1"), ("nmos", "ptap", nmos, "npair_1"), ("bias", "ptap", bias, None)]
    for _, _, bands, axis_row in blocks:
        ota_place_rows(bands, axis_row)
    return [(name, kind, bands) for name, kind, bands, _ in blocks]


def ota_row_length(row):
    return row_length(row["gates"], row["diffs"], row["l"])


def ota_place_rows(bands, axis_row):
    """Give every row its x, from its band's row before or from the block's axis."""
    rows = {row["name"]: row for band in bands for row in band["rows"]}
    axis = ota_row_length(rows[axis_row]) / 2 if axis_row else None
    for band in bands:
        previous = None
        for row in band["rows"]:
            kind, *value = row["place"]
            length = ota_row_length(row)
            if kind == "start":
                x = 0.0
            elif kind == "after":
                x = previous["x"] + ota_row_length(previous) + value[0]
            elif axis is None:
                raise LayoutError(f"ota: row {row['name']} is placed from an axis, and its block has none")
            elif kind == "centre":
                x = axis + value[0] - length / 2
            elif kind == "before_axis":
                x = axis - value[0] - length
            elif kind == "after_axis":
                x = axis + value[0]
            else:
                raise LayoutError(f"ota: row {row['name']} has an unknown place {kind}")
            row["x"] = snap(x)
            previous = row


def ota_band_extent(band):
    """Heights above and below the diffusion baseline, from the rows' widths and the gate side."""
    high = max(row["w"] for row in band["rows"])
    return (high + PAD_REACH, 0.0) if band["gate_side"] == "top" else (high, PAD_REACH)


def ota_side_nets(band, side, wanted):
    """Nets that a band brings to its top or bottom channel, in the order met."""
    nets = []
    for row in band["rows"]:
        terminals = row["gates"] if side == band["gate_side"] else row["diffs"]
        for net in terminals:
            if net in wanted and net not in nets:
                nets.append(net)
    return nets


def ota_drop(cell, terminal, track_y, upward):
    """met1 drop from a terminal's met1 to a met2 track, and the via onto the track."""
    middle = (terminal[0] + terminal[2]) / 2
    half = min(OTA_STUB, terminal[2] - terminal[0]) / 2
    start = terminal[3] - 0.1 if upward else terminal[1] + 0.1
    rect(cell, "met1", (middle - half, start, middle + half, track_y))
    via_stack(cell, (middle - half, track_y - OTA_TRACK / 2, middle + half, track_y + OTA_TRACK / 2), "met1", "met2")


def ota_channel_height(upper, lower):
    """Height of a channel that holds upper tracks under one band and lower tracks over the next."""
    if upper and lower:
        return 2 * OTA_CLEAR + OTA_TRACK + OTA_PITCH * (upper + lower - 2) + OTA_GAP
    return 2 * OTA_CLEAR + OTA_TRACK + OTA_PITCH * (max(upper, lower) - 1)


def draw_ota(layout):
    cell = layout.create_cell("ota")
    blocks = ota_floorplan()

    # find the nets that need a track: more than one terminal, or a port
    count = Counter(net for _, _, bands in blocks for band in bands for row in band["rows"]
                    for net in row["gates"] + row["diffs"])
    wanted = {net for net, number in count.items() if number > 1} | set(OTA_PORTS)

    # place the bands of each block top down, a channel of met2 tracks above and below every band
    groups, rings, placed = [], {}, {}
    top = 0.0
    for name, kind, bands in blocks:
        cursor = top - OTA_RING_MARGIN
        upper, taps = None, []
        for band in bands:
            above, below = ota_band_extent(band)
            lower = {"nets": ota_side_nets(band, "top", wanted), "upward": True, "terminals": [], "block": name}
            height = ota_channel_height(len(upper["nets"]) if upper else 0, len(lower["nets"]))
            if upper:
                upper["tracks"] = {net: cursor - OTA_CLEAR - OTA_TRACK / 2 - OTA_PITCH * k for k, net in enumerate(upper["nets"])}
            base = snap(cursor - height - above)
            if upper:
                taps.append(snap(base + above + (cursor - base - above) / 2))
            lower["tracks"] = {net: base + above + OTA_CLEAR + OTA_TRACK / 2 + OTA_PITCH * k
                               for k, net in enumerate(reversed(lower["nets"]))}
            upper = {"nets": ota_side_nets(band, "bottom", wanted), "upward": False, "terminals": [], "block": name}
            groups += [lower, upper]

            for row in band["rows"]:
                drawn = mos_row(cell, row["x"], base, row["device"], row["w"], row["l"], row["gates"], row["diffs"],
                                gate_side=band["gate_side"], well=False, name=row["name"])
                placed[row["name"]] = drawn
                for side, nets in (("gates", row["gates"]), ("diffs", row["diffs"])):
                    group = lower if (side == "gates") == (band["gate_side"] == "top") else upper
                    for finger, (net, shape) in enumerate(zip(nets, drawn[side])):
                        if net in wanted:
                            group["terminals"].append((net, shape, (row["name"], side, finger)))
            cursor = base - below
        upper["tracks"] = {net: cursor - OTA_CLEAR - OTA_TRACK / 2 - OTA_PITCH * k for k, net in enumerate(upper["nets"])}
        bottom = cursor - ota_channel_height(len(upper["nets"]), 0) - OTA_RING_MARGIN
        boxes = [placed[row["name"]]["box"] for band in bands for row in band["rows"]]
        inner = (min(box[0] for box in boxes) - OTA_RING_MARGIN, snap(bottom),
                 max(box[2] for box in boxes) + OTA_RING_MARGIN, snap(top))
        rings[name] = {"kind": kind, **guard_ring(cell, inner, kind)}

        # Extra n-tap strips across the well keep every p-diff within 15 um of an n-tap (Magic's LU.3).
        for y in taps if kind == "ntap" else []:
            strip = (inner[0], y - 0.205, inner[2], y + 0.205)
            rect(cell, "tap", strip)
            rect(cell, "nsdm", (strip[0], strip[1] - 0.125, strip[2], strip[3] + 0.125))
            via_stack(cell, strip, "tap", "li1")
        top = rings[name]["outer"][1] - OTA_BLOCK_GAP

    # place the MIMs over the bias devices
    bias = rings["bias"]["outer"]
    sizes = [("onp", 26.3), ("onn", 26.3), ("vcm", 22.0)]
    caps, x = [], bias[0] + 0.14
    for net, size in sizes:
        caps.append((net, mim(cell, x, bias[1] + 0.14, size, size)))
        x += size + 0.28 + OTA_MIM_GAP
    plate_right = max(cap["bottom"][2] for _, cap in caps)

    # give a met3 trunk to every net that spans channels, and to every port
    present = {}
    for index, group in enumerate(groups):
        for net, _, _ in group["terminals"]:
            present.setdefault(net, set()).add(index)
    trunked = sorted({net for net, where in present.items() if len(where) > 1} | set(OTA_PORTS),
                     key=lambda net: (net != "vss", net))
    first = snap(max(max(ring["outer"][2] for ring in rings.values()) + 1.0, plate_right + 1.5))
    trunk_x = {net: first + OTA_TRUNK_PITCH * k for k, net in enumerate(trunked)}
    reach = {net: [] for net in trunked}

    # draw tracks, drops and the vias onto the rings and trunks
    mirror = ("cmfb_mirror", "gates", 1)
    for group in groups:
        if not group["terminals"]:
            continue
        left = min(shape[0] for _, shape, _ in group["terminals"]) - 0.2
        right = max(shape[2] for _, shape, _ in group["terminals"]) + 0.2
        for net, y in group["tracks"].items():
            end = trunk_x[net] + OTA_TRUNK / 2 if net in trunk_x else right
            rect(cell, "met2", (left, y - OTA_TRACK / 2, end, y + OTA_TRACK / 2))
            if net in trunk_x:
                reach[net].append(y)
                via_stack(cell, (trunk_x[net] - OTA_TRUNK / 2, y - 0.3, trunk_x[net] + OTA_TRUNK / 2, y + 0.3), "met2", "met3")
            ring = rings[group["block"]]
            if net == {"ntap": "vdd", "ptap": "vss"}[ring["kind"]]:
                side = ring["sides"][3]
                via_stack(cell, (side[0], y - OTA_TRACK / 2, side[2], y + OTA_TRACK / 2), "met1", "met2")
        for net, shape, where in group["terminals"]:
            if where != mirror:
                ota_drop(cell, shape, group["tracks"][net], group["upward"])
        if any(where == mirror for _, _, where in group["terminals"]):
            cmfb_tracks = group["tracks"]

    # connect the CMFB mirror gate (xmpcm) on its own, so a planted fault can move it to cr
    ota_drop(cell, placed["cmfb_mirror"]["gates"][1], cmfb_tracks["cs"], True)

    # take the MIM top plates down and across to their trunks on met4
    plate_bottom = min(cap["bottom"][1] for _, cap in caps)
    plate_left = min(cap["bottom"][0] for _, cap in caps)
    for index, (net, cap) in enumerate(caps):
        y = plate_bottom - 1.5 - 1.6 * (len(caps) - 1 - index)
        drop_x = cap["capm"][2] - 2.0
        rect(cell, "met4", (drop_x, y - 0.5, drop_x + 1.0, cap["capm"][1] + 1.0))
        rect(cell, "met4", (drop_x, y - 0.5, trunk_x[net] + OTA_TRUNK / 2 + 0.1, y + 0.5))
        via_stack(cell, (trunk_x[net] - OTA_TRUNK / 2, y - 0.4, trunk_x[net] + OTA_TRUNK / 2, y + 0.4), "met3", "met4")
        reach[net].append(y)

    # join the bottom plates into one and tie it to the vss trunk
    rect(cell, "met3", (plate_left, plate_bottom, plate_right, max(cap["bottom"][3] for _, cap in caps)))
    rect(cell, "met3", (plate_right - 1.0, plate_bottom, trunk_x["vss"] + OTA_TRUNK / 2, plate_bottom + 2.0))
    reach["vss"].append(plate_bottom)

    # draw the trunks and label the ports on them
    for net in trunked:
        low, high = min(reach[net]) - 0.2, max(reach[net]) + 0.2
        rect(cell, "met3", (trunk_x[net] - OTA_TRUNK / 2, low, trunk_x[net] + OTA_TRUNK / 2, high))
        if net in OTA_PORTS:
            label(cell, "met3", trunk_x[net], high - 0.2, net)
    return cell


# Demodulator

PORTS = ["onp", "onn", "dp", "dn", "trka", "trkab", "trkb", "trkbb", "rda", "rdab", "rdb", "rdbb",
         "bsta", "bstb", "vdd", "vss"]
UNITS = ["ap", "bp", "an", "bn"]

# Every row and column holds each unit once, and each unit's four fingers share one centroid,
# so bank A matches bank B and plus matches minus. Every row also reads the same from the right
# with plus and minus exchanged, so each unit's surroundings mirror its twin's.
GRID_ROWS = [["ap", "bp", "bn", "an"], ["bp", "ap", "an", "bn"], ["bn", "an", "ap", "bp"], ["an", "bn", "bp", "ap"]]

VARACTOR_W = 5.0
VARACTOR_L = 10.0
FINGER_GAP = 0.7         # diffusion to diffusion in a grid row
# Fingers of odd rows step 2 um toward the grid's middle from both sides, so the boost contacts of
# two rows never meet in the channel between them. Even rows leave twice that in their middle gap.
ROW_SHIFT = 2.0
# gate stubs of the rows under and over a held channel, as a fraction of the gate from its outer
# end (left in the left half of the grid, right in the right half)
STUB_AT = {"top": 0.15, "bottom": 0.7}
STUB = 1.0

MARGIN = 0.6
CLEAR = 0.5
BOOST_TRACK = 0.4
BOOST_PITCH = 0.8

# Held and switch-band tracks each lie between two vss shields.
TRACK = 0.3
SHIELD = 0.2
SPACE = 0.2
LEVEL = TRACK + SHIELD + 2 * SPACE

# Held track order, bottom up, in the lower and the upper held channel. Every unit is an edge
# track once and an inner track once, and every two units are neighbours once.
HELD_ORDERS = [["ap", "bp", "an", "bn"], ["an", "ap", "bn", "bp"]]

# Cgp: two MIMs a unit in two rows over the grid, each unit once in each row and its two plates
# point-symmetric about the grid's centre, so the four share one centroid. Each plate taps down to
# its own held track through a met3 island in the gap beside it. The left and right halves are
# mirror images, plus for minus.
CGP_W = 8.0
CGP_L = 17.5
CGP_ROWS = {"top": ["ap", "bp", "bn", "an"], "bottom": ["an", "bn", "bp", "ap"]}
CGP_TAP = ["right", "left", "right", "left"]
CGP_MIDDLE_GAP = 1.2
CGP_ROW_GAP = 1.2
ISLAND = 0.8
ISLAND_GAP = 1.2
# met4 vss shields in every gap between plates, tied to the plate beyond the array's edge
CGP_SHIELD = 0.4
# capm to an island: the bottom plate overhangs capm by 0.14 and must keep 1.2 um from other met3
ISLAND_CLEAR = 1.4

# held trunks on the right, each between two vss shields
TRUNK = 0.6
TRUNK_SHIELD = 0.4
TRUNK_GAP = 0.6
TRUNK_CLEAR = 1.0
TRUNK_ORDER = ["bn", "bp", "ap", "an"]

# Level shift: two MIMs a unit in one column, in the order below from the grid's middle outward
# on both sides, so the four share one centroid.
SHIFT_W = 7.5
SHIFT_L = 2.3
SHIFT_GAP = 1.6
SHIFT_FROM_MIDDLE = ["an", "bn", "bp", "ap"]

# switch band: two mirror-image halves about a horizontal axis, plus above and minus below
SWITCH_W = 0.42
SWITCH_L = 0.15
GATE_TRACK = 0.3
GATE_PITCH = 0.7
AXIS_CLEAR = 0.8
CONNECTOR = 0.4
CONNECTOR_PITCH = 1.0
# Magic couples shapes up to 8 um apart (sidehalo), so clock tracks keep further than that from
# any shape that only one half of the band sees.
HALO = 8.5
CROSSOVER_PITCH = 1.2
# Each half is one n row and one p row: in1, held of bank A, read line, held of bank B, in2.
# Bank B's track and read switches are bank A's mirrored about the read column.
HALF_DIFFS = ["in1", "held_a", "d", "held_b", "in2"]
HALF_NETS = {"plus": {"in1": "onp", "in2": "onn", "held_a": "ap", "held_b": "bp", "d": "dp"},
             "minus": {"in1": "onn", "in2": "onp", "held_a": "an", "held_b": "bn", "d": "dn"}}
N_GATES = ["trka", "rda", "rdb", "trkb"]
P_GATES = ["trkab", "rdab", "rdbb", "trkbb"]
# gate tracks from the row outward
N_TRACKS = ["trkb", "rdb", "rda", "trka"]
P_TRACKS = ["trkbb", "rdbb", "rdab", "trkab"]
# Channel levels from the n row outward. The inputs are innermost, so their crossover at the axis
# passes no held or read track.
LEVELS = ["in2", "in1", "held_b", "d", "held_a"]


def _tracks(start, order=UNITS, pitch=BOOST_PITCH):
    return {unit: start + pitch * (index + 0.5) for index, unit in enumerate(order)}


def _shielded(start, order):
    """Tracks and the shields between and beside them, from start up."""
    tracks = {unit: start + SHIELD + SPACE + TRACK / 2 + LEVEL * index for index, unit in enumerate(order)}
    shields = [start + SHIELD / 2 + LEVEL * index for index in range(len(order) + 1)]
    return tracks, shields


def _track(cell, y, x1, x2, width=TRACK):
    rect(cell, "met2", (min(x1, x2), y - width / 2, max(x1, x2), y + width / 2))


def _drop(cell, column, y, width=TRACK):
    """Via from a vertical met1 strip onto the met2 track at y."""
    via_stack(cell, (column[0], y - width / 2, column[2], y + width / 2), "met1", "met2")


def grid_columns(row):
    """Left edge of each finger of a grid row."""
    finger = row_length(["held"], ["bst", "bst"], VARACTOR_L)
    column = finger + FINGER_GAP
    edges = []
    for position in range(4):
        x = MARGIN + 0.2 + position * column + (2 * ROW_SHIFT if position >= 2 else 0.0)
        if row % 2:
            x += ROW_SHIFT if position < 2 else -ROW_SHIFT
        edges.append(x)
    return edges, finger


def draw_grid(cell):
    """Varactor rows with their boost and held channels, bottom up. Returns the channels and rows."""
    boost_channels, held_channels, held_shields, rows = [], [], [], []
    y = MARGIN
    for index, units in enumerate(GRID_ROWS):
        if index % 2 == 0:
            boost_channels.append(_tracks(y))
            y += 4 * BOOST_PITCH + CLEAR
            base, side = y, "top"
        else:
            tracks, shields = _shielded(y, HELD_ORDERS[len(held_channels)])
            held_channels.append(tracks)
            held_shields.append(shields)
            y += LEVEL * 4 + SHIELD + CLEAR
            base, side = y + PAD_REACH, "bottom"
        y += VARACTOR_W + PAD_REACH + CLEAR
        edges, finger = grid_columns(index)
        fingers = []
        for position, (unit, x) in enumerate(zip(units, edges)):
            fingers.append((unit, mos_row(cell, x, base, "nfet_01v8", VARACTOR_W, VARACTOR_L, ["held_" + unit],
                                          ["bst_" + unit] * 2, side, name=f"varactor {unit} in grid row {index}")))
        rows.append((side, fingers))
    boost_channels.append(_tracks(y))
    edges, finger = grid_columns(0)
    inner = (0.0, 0.0, edges[-1] + finger + MARGIN + 0.2, y + 4 * BOOST_PITCH + MARGIN)
    return {"boost": boost_channels, "held": held_channels, "shields": held_shields, "rows": rows, "inner": inner}


def draw_cgp(cell, grid, middle):
    """Cgp plates over the grid. Returns the plates, the islands' met3 and the x span of the array."""
    inner = grid["inner"]
    gap = 2 * ISLAND_CLEAR + 2 * ISLAND + ISLAND_GAP
    width = 4 * CGP_W + 2 * gap + CGP_MIDDLE_GAP
    left = (inner[0] + inner[2]) / 2 - width / 2
    columns = [left, left + CGP_W + gap, left + 2 * CGP_W + gap + CGP_MIDDLE_GAP, left + 3 * CGP_W + 2 * gap + CGP_MIDDLE_GAP]
    bottoms = {"top": middle + CGP_ROW_GAP / 2, "bottom": middle - CGP_ROW_GAP / 2 - CGP_L}
    channels = {"top": 1, "bottom": 0}

    # Shields run between the plates, so no two held plates face each other, and beside the outer
    # columns as beside the inner ones, so every plate sees the same.
    top = bottoms["top"] + CGP_L
    bottom = bottoms["bottom"]
    gaps = [left - CGP_MIDDLE_GAP / 2, columns[1] - gap / 2, columns[2] - CGP_MIDDLE_GAP / 2, columns[3] - gap / 2,
            left + width + CGP_MIDDLE_GAP / 2]
    ends = []
    for x in gaps:
        rect(cell, "met4", (x - CGP_SHIELD / 2, bottom - 1.0, x + CGP_SHIELD / 2, top + 1.0))
        ends += [(x, bottom - 0.7), (x, top + 0.7)]
    rect(cell, "met4", (left - 1.0, middle - CGP_SHIELD / 2, left + width + 1.0, middle + CGP_SHIELD / 2))
    ends += [(left - 0.7, middle), (left + width + 0.7, middle)]
    for x, y in ends:
        via_stack(cell, (x - 0.2, y - 0.3, x + 0.2, y + 0.3), "met3", "met4")

    plates, islands = [], []
    for row, units in CGP_ROWS.items():
        for index, unit in enumerate(units):
            cap = mim(cell, columns[index], bottoms[row], CGP_W, CGP_L)
            plates.append((unit, cap))

            # tab on met4 across to an island over the unit's own held track
            track = grid["held"][channels[row]][unit]
            if CGP_TAP[index] == "right":
                island = (cap["capm"][2] + ISLAND_CLEAR, track - TRACK / 2, cap["capm"][2] + ISLAND_CLEAR + ISLAND,
                          track + TRACK / 2)
                tab = (cap["top"][2] - 0.5, track - 0.3, island[2], track + 0.3)
            else:
                island = (cap["capm"][0] - ISLAND_CLEAR - ISLAND, track - TRACK / 2, cap["capm"][0] - ISLAND_CLEAR,
                          track + TRACK / 2)
                tab = (island[0], track - 0.3, cap["top"][0] + 0.5, track + 0.3)
            drawn = via_stack(cell, island, "met2", "met4")
            rect(cell, "met4", tab)
            islands.append(drawn["met3"])
    return {"plates": plates, "islands": islands, "span": (left, left + width)}


def draw_switch_half(layout, held_end, read_end, input_end):
    """One half of the switch band in its own cell, axis at y = 0 and rows from x = 0.

    The minus half is this cell mirrored about the axis, so every clock line meets the plus and
    the minus nets alike. Returns the cell and where its tracks and connectors lie.
    """
    cell = layout.create_cell("switch_half")
    # n gate tracks, then the n row with its gate contacts toward them
    n_tracks = {net: AXIS_CLEAR + GATE_PITCH * index for index, net in enumerate(reversed(N_TRACKS))}
    y = max(n_tracks.values()) + GATE_TRACK / 2 + 0.4 + PAD_REACH
    n_row = mos_row(cell, 0.0, y, "nfet_01v8", SWITCH_W, SWITCH_L, N_GATES, HALF_DIFFS, "bottom",
                    name="switch n row")

    # shielded channel between the rows
    start = n_row["diff_box"][3] + 0.3
    levels, shields = _shielded(start, LEVELS)
    y = max(shields) + SHIELD / 2 + 0.3
    p_row = mos_row(cell, 0.0, y, "pfet_01v8", SWITCH_W, SWITCH_L, P_GATES, HALF_DIFFS, "top", well=False,
                    name="switch p row")

    # p gate tracks, then the n-tap
    first = p_row["diff_box"][3] + PAD_REACH + 0.4 + GATE_TRACK / 2
    p_tracks = {net: first + GATE_PITCH * index for index, net in enumerate(P_TRACKS)}
    tap_y = max(p_tracks.values()) + GATE_TRACK / 2 + 0.4

    # connectors on met3 left of the rows, down to the axis, where the mirrored half meets them
    strap_x = -0.85
    connectors = {net: strap_x - 0.95 - CONNECTOR_PITCH * index for index, net in enumerate(reversed(N_TRACKS))}
    n_left = min(connectors.values())
    connectors.update({net: n_left - CONNECTOR_PITCH * (index + 1) for index, net in enumerate(reversed(P_TRACKS))})
    connectors["vdd"] = min(connectors.values()) - CONNECTOR_PITCH
    row_end = n_row["diff_box"][2]

    # gates onto their tracks, each track from its connector to its gate
    for row, tracks, nets, side in ((n_row, n_tracks, N_GATES, "bottom"), (p_row, p_tracks, P_GATES, "top")):
        for pad, net in zip(row["gates"], nets):
            level = tracks[net]
            stub = (pad[0], level - GATE_TRACK / 2, pad[2], pad[3]) if side == "bottom" else \
                (pad[0], pad[1], pad[2], level + GATE_TRACK / 2)
            rect(cell, "met1", stub)
            _drop(cell, stub, level, GATE_TRACK)
            x = connectors[net]
            _track(cell, level, x - 0.3, pad[2] + 0.05, GATE_TRACK)
            via_stack(cell, (x - 0.3, level - 0.3, x + 0.3, level + 0.3), "met2", "met3")
            rect(cell, "met3", (x - CONNECTOR / 2, 0.0, x + CONNECTOR / 2, level + 0.3))

    # n-tap with its well, and vdd down to the axis
    x = connectors["vdd"]
    tap = rect(cell, "tap", (x - 0.3, tap_y, row_end + 0.5, tap_y + 0.41))
    rect(cell, "nsdm", grow(tap, 0.125))
    via_stack(cell, tap, "tap", "met1")
    via_stack(cell, (x - 0.3, tap_y, x + 0.3, tap_y + 0.41), "met1", "met3")
    rect(cell, "met3", (x - CONNECTOR / 2, 0.0, x + CONNECTOR / 2, tap_y + 0.41))
    rect(cell, "nwell", (tap[0] - 0.4, p_row["diff_box"][1] - 0.8, tap[2] + 0.4, tap[3] + 0.4))

    # source and drain columns joining the rows, each onto its own level
    ends = {"held_a": held_end, "held_b": held_end, "d": read_end, "in1": input_end, "in2": input_end}
    for index, (low, high) in enumerate(zip(n_row["diffs"], p_row["diffs"])):
        column = rect(cell, "met1", (low[0], low[1], low[2], high[3]))
        net = HALF_DIFFS[index]
        _drop(cell, column, levels[net])
        _track(cell, levels[net], column[0] - 0.05, ends[net])

    # shields from the vss strap on the left, which runs down to the axis tap
    strap = rect(cell, "met1", (strap_x - 0.15, 0.0, strap_x + 0.15, max(shields) + SHIELD / 2))
    for y in shields:
        _track(cell, y, strap[0], held_end, SHIELD)
        via_stack(cell, (strap[0], y - SHIELD / 2, strap[2], y + SHIELD / 2), "met1", "met2")
    return cell, {"levels": levels, "shields": shields, "connectors": connectors, "strap": strap,
                  "top": tap[3] + 0.4, "clocks": max(p_tracks.values()) + GATE_TRACK / 2}


def draw_demod(layout):
    cell = layout.create_cell("demod")
    ports = {}
    grid = draw_grid(cell)
    inner = grid["inner"]
    boost_channels, held_channels = grid["boost"], grid["held"]
    middle = (min(boost_channels[1].values()) + max(boost_channels[1].values())) / 2

    # boost contacts onto the channel above or below each row
    boost_reach = {unit: [] for unit in UNITS}
    for index, (side, fingers) in enumerate(grid["rows"]):
        channel = boost_channels[index // 2] if side == "top" else boost_channels[index // 2 + 1]
        for unit, row in fingers:
            track = channel[unit]
            for strip in row["diffs"]:
                low, high = (track - BOOST_TRACK / 2, strip[3]) if side == "top" else (strip[1], track + BOOST_TRACK / 2)
                rect(cell, "met1", (strip[0], low, strip[2], high))
                _drop(cell, strip, track, BOOST_TRACK)
                boost_reach[unit].append((track, strip[2]))

    # gate contacts onto the held channel between each pair of rows
    for index, (side, fingers) in enumerate(grid["rows"]):
        channel = held_channels[index // 2]
        for position, (unit, row) in enumerate(fingers):
            pad = row["gates"][0]
            track = channel[unit]
            reach = STUB_AT[side] * (pad[2] - pad[0])
            left = pad[0] + reach if position < 2 else pad[2] - reach - STUB
            if left < pad[0] or left + STUB > pad[2]:
                raise LayoutError(f"demod: the gate stub of {unit} runs off its contact")
            if side == "top":
                stub = (left, pad[1], left + STUB, track + TRACK / 2)
            else:
                stub = (left, track - TRACK / 2, left + STUB, pad[3])
            rect(cell, "met1", stub)
            _drop(cell, stub, track)

    # substrate ring, the only ground tap of the cell
    ring = guard_ring(cell, inner, "ptap")
    outer = ring["outer"]

    # A tap strip across the middle channel keeps every finger within 15 um of the substrate tie.
    strip = rect(cell, "tap", (inner[0], middle - 0.205, inner[2], middle + 0.205))
    rect(cell, "psdm", grow(strip, 0.125))
    via_stack(cell, strip, "tap", "li1")
    ports["vss"] = ("met1", outer[0] + 0.2, middle)

    # boost trunks on the left, one per unit
    trunk_left = {"bn": -2.6, "an": -4.0, "bp": -5.4, "ap": -6.8}
    tie = {"bn": -1.5, "an": -2.5, "bp": -3.5, "ap": -4.5}
    # Every boost track runs the whole grid, so each finger's gate sees the same boost lines.
    top_track = max(boost_channels[-1].values())
    boost_end = max(edge for reaches in boost_reach.values() for _, edge in reaches) + 0.05
    for unit in UNITS:
        x = trunk_left[unit]
        rect(cell, "met1", (x - 0.3, tie[unit] - 0.3, x + 0.3, top_track + BOOST_TRACK / 2))
        for channel in boost_channels:
            track = channel[unit]
            _track(cell, track, x - 0.3, boost_end, BOOST_TRACK)
            _drop(cell, (x - 0.3, 0, x + 0.3, 0), track, BOOST_TRACK)
        via_stack(cell, (x - 0.3, tie[unit] - 0.3, x + 0.3, tie[unit] + 0.3), "met1", "met3")

    # boost lines: vertical on the left, along the bottom to the level-shift capacitors
    bank_x = {"bsta": -8.4, "bstb": -1.4}
    bank_y = {"bsta": -7.0, "bstb": -5.7}
    for bank in ("bsta", "bstb"):
        wire(cell, "met3", [(bank_x[bank], -1.2), (bank_x[bank], bank_y[bank])], 0.6)
    for bank in ("bsta", "bstb"):
        ports[bank] = ("met3", bank_x[bank], bank_y[bank])

    # tie each unit to its boost line
    # Unit A+ keeps a tie of its own, because the LVS fault check rewires exactly this line to bstb.
    wire(cell, "met3", [(trunk_left["ap"], tie["ap"]), (bank_x["bsta"], tie["ap"])], 0.6)
    wire(cell, "met3", [(trunk_left["an"], tie["an"]), (bank_x["bsta"], tie["an"])], 0.6)
    wire(cell, "met3", [(trunk_left["bp"], tie["bp"]), (bank_x["bstb"], tie["bp"])], 0.6)
    wire(cell, "met3", [(trunk_left["bn"], tie["bn"]), (bank_x["bstb"], tie["bn"])], 0.6)

    # Cgp plates over the grid, on one vss plate with a hole round each island
    cgp = draw_cgp(cell, grid, middle)
    # Holes closer than a met3 width merge into one, so the plate leaves no sliver between them.
    holes = db.Region()
    for island in cgp["islands"]:
        holes.insert(db.DBox(*grow(island, 0.5)).to_itype(layout.dbu))
    close = round(0.2 / layout.dbu)
    plate = db.Region(db.DBox(*outer).to_itype(layout.dbu)) - holes.merged().sized(close).sized(-close)
    cell.shapes(_layer(cell, "met3")).insert(plate)

    # plate to the ring at its four corners, clear of the capacitors
    span = cgp["span"]
    for x1, x2 in ((outer[0], span[0] - 0.6), (span[1] + 0.6, outer[2])):
        if x2 - x1 < 1.0:
            raise LayoutError("demod: the Cgp array leaves no room to tie the plate to the ring")
        for side in (ring["sides"][0], ring["sides"][1]):
            via_stack(cell, (x1 + 0.2, side[1], x2 - 0.2, side[3]), "met1", "met3")

    # held trunks on the right, each between two shields
    shield_x, trunk_right = [], {}
    x = outer[2] + TRUNK_CLEAR
    for unit in TRUNK_ORDER:
        shield_x.append(x)
        x += TRUNK_SHIELD / 2 + TRUNK_GAP + TRUNK / 2
        trunk_right[unit] = x
        x += TRUNK / 2 + TRUNK_GAP + TRUNK_SHIELD / 2
    shield_x.append(x)
    track_end = shield_x[-1] + 1.0
    track_start = inner[0] + 0.3

    # switch band above the ring, plus half over the axis and minus half mirrored under it
    half_width = row_length(N_GATES, HALF_DIFFS, SWITCH_L)
    crossover = {"onp": half_width + HALO, "onn": half_width + HALO + CROSSOVER_PITCH}
    read_end = crossover["onn"] + 1.6
    band_x = shield_x[0] - TRUNK_SHIELD / 2 - 1.0 - read_end
    half, band = draw_switch_half(layout, track_end - band_x, read_end, crossover["onn"] + 0.4)
    plates_top = max(cap["capm"][3] for _, cap in cgp["plates"])
    axis = snap(max(outer[3] + 1.5 + band["top"], plates_top + HALO + band["clocks"]))
    for name, trans in (("plus", db.DTrans(band_x, axis)), ("minus", db.DTrans(db.DTrans.M0, band_x, axis))):
        cell.insert(db.DCellInstArray(half.cell_index(), trans))
        for kind, device, box in PLACED[half.name]:
            moved = db.DBox(*box).transformed(trans)
            register(cell, kind, f"{device} ({name})", (moved.left, moved.bottom, moved.right, moved.top))
    levels = band["levels"]
    band_held = {}
    for name, sign in (("plus", 1), ("minus", -1)):
        nets = HALF_NETS[name]
        for held in ("held_a", "held_b"):
            band_held[nets[held]] = axis + sign * levels[held]
        ports[nets["d"]] = ("met2", band_x + read_end - 0.2, axis + sign * levels["d"])

    # substrate tap on the axis, joined to both halves' vss straps
    tap = rect(cell, "tap", (band_x + band["strap"][0], axis - 0.205, band_x + half_width + 0.5, axis + 0.205))
    rect(cell, "psdm", grow(tap, 0.125))
    via_stack(cell, tap, "tap", "met1")

    # Each input crosses to the other half at the right end: onp joins in1 above to in2 below, and
    # onn the reverse, so the crossover sees no clock track.
    for net, (upper, lower) in (("onp", ("in1", "in2")), ("onn", ("in2", "in1"))):
        x = band_x + crossover[net]
        high, low = axis + levels[upper], axis - levels[lower]
        for y in (high, low):
            via_stack(cell, (x - 0.4, y - TRACK / 2, x + 0.4, y + TRACK / 2), "met2", "met3")
        rect(cell, "met3", (x - CONNECTOR / 2, low - TRACK / 2, x + CONNECTOR / 2, high + TRACK / 2))
        ports[net] = ("met3", x, axis)
    for net in N_TRACKS + P_TRACKS + ["vdd"]:
        ports[net] = ("met3", band_x + band["connectors"][net], axis)

    # trunks reach every held track and every level-shift feed
    slots = shift_slots(held_channels, grid["shields"], middle)
    heights = [y for channel in held_channels for y in channel.values()] + list(band_held.values())
    heights += [y for y, _ in slots]
    low, high = min(heights) - 0.6, max(heights) + 0.6
    if low - 1.4 < outer[1]:
        raise LayoutError("demod: the held trunks reach below the ring that ties their shields")
    for unit in UNITS:
        x = trunk_right[unit]
        trunk = rect(cell, "met1", (x - TRUNK / 2, low, x + TRUNK / 2, high))
        for channel in held_channels:
            _drop(cell, trunk, channel[unit])
        _drop(cell, trunk, band_held[unit])

    # every held track runs the same length, across all trunks
    for channel, shields in zip(held_channels, grid["shields"]):
        for unit in UNITS:
            _track(cell, channel[unit], track_start, track_end)
        for y in shields:
            _track(cell, y, track_start, track_end, SHIELD)
            side = ring["sides"][3]
            via_stack(cell, (side[0], y - SHIELD / 2, side[2], y + SHIELD / 2), "met1", "met2")

    # trunk shields tied to the ring below the trunks, and to every shield track that crosses them
    for x in shield_x:
        rect(cell, "met1", (x - TRUNK_SHIELD / 2, low - 1.4, x + TRUNK_SHIELD / 2, high + 1.0))
        crossing = [y for shields in grid["shields"] for y in shields]
        crossing += [axis + sign * y for y in band["shields"] for sign in (1, -1)]
        for y in crossing:
            via_stack(cell, (x - TRUNK_SHIELD / 2, y - SHIELD / 2, x + TRUNK_SHIELD / 2, y + SHIELD / 2), "met1", "met2")
    # vss strap beside the level-shift column, on the same bar as the trunk shields
    strap_x = track_end + 0.75
    pitch = SHIFT_L + SHIFT_GAP
    shift_shields = sorted({snap(y + sign * pitch / 2) for y, _ in slots for sign in (1, -1)})
    rect(cell, "met1", (strap_x - 0.15, low - 1.4, strap_x + 0.15, max(shift_shields) + 0.3))
    rect(cell, "met1", (outer[2] - 0.41, low - 1.4, strap_x + 0.15, low - 1.0))

    # level-shift capacitors right of the trunks, top plate on held, bottom plate on the other bank
    # A met4 shield runs above and below every plate and its feed, so each plate sees the same.
    other = {"ap": "bstb", "an": "bstb", "bp": "bsta", "bn": "bsta"}
    shift_x = strap_x + 0.3 + ISLAND_CLEAR + 0.1
    for y in shift_shields:
        via_stack(cell, (strap_x - 0.3, y - 0.3, strap_x + 0.3, y + 0.3), "met1", "met4")
        rect(cell, "met4", (shield_x[0] - TRUNK_SHIELD / 2, y - CGP_SHIELD / 2, shift_x + SHIFT_W + 0.5,
                            y + CGP_SHIELD / 2))
    line_x = {"bstb": shift_x + SHIFT_W + 2.5, "bsta": shift_x + SHIFT_W + 4.0}
    drop_x = shift_x + SHIFT_W + 1.2
    for y, unit in slots:
        cap = mim(cell, shift_x, y - SHIFT_L / 2, SHIFT_W, SHIFT_L)
        # Every feed starts left of all trunks, so the feeds are alike whichever trunk they leave.
        x = trunk_right[unit]
        via_stack(cell, (x - TRUNK / 2, y - 0.3, x + TRUNK / 2, y + 0.3), "met1", "met4")
        wire(cell, "met4", [(shield_x[0], y), (cap["top"][0] + 0.3, y)], 0.6)

        # bottom plate out in met3, then under the nearer line in met2
        line = line_x[other[unit]]
        wire(cell, "met3", [(cap["bottom"][2] - 0.3, y), (drop_x + 0.3, y)], 0.6)
        via_stack(cell, (drop_x - 0.3, y - 0.3, drop_x + 0.3, y + 0.3), "met2", "met3")
        wire(cell, "met2", [(drop_x, y), (line, y)], 0.6)
        via_stack(cell, (line - 0.3, y - 0.3, line + 0.3, y + 0.3), "met2", "met3")
    top = max(y for y, _ in slots) + SHIFT_L / 2
    for bank in ("bstb", "bsta"):
        wire(cell, "met3", [(bank_x[bank], bank_y[bank]), (line_x[bank], bank_y[bank]), (line_x[bank], top)], 0.6)

    # port labels, in the schematic's order
    for net in PORTS:
        layer, x, y = ports[net]
        label(cell, layer, x, y, net)
    cell.flatten(True)
    return cell


def shift_slots(held_channels, held_shields, middle):
    """Heights of the level-shift MIMs, in pairs about the grid's middle, each feed clear of the
    held channels' met2 where it lands on its trunk."""
    blocked = [(min(shields) - SHIELD / 2, max(shields) + SHIELD / 2) for shields in held_shields]

    def clear(y):
        return all(y + 0.3 + 0.2 <= low or y - 0.3 - 0.2 >= high for low, high in blocked)

    slots, offset = [], (SHIFT_L + SHIFT_GAP) / 2
    for unit in SHIFT_FROM_MIDDLE:
        while not (clear(middle + offset) and clear(middle - offset)):
            offset += GRID * 10
        slots += [(middle - offset, unit), (middle + offset, unit)]
        offset += SHIFT_L + SHIFT_GAP
    return sorted(slots)


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    targets = {name: folder / f"{name}.gds" for name in ("ota", "demod")}

    # Remove the last run's files first, so a run that stops leaves no GDS behind.
    for target in targets.values():
        target.unlink(missing_ok=True)

    # draw each cell into a layout of its own, and check both before writing either
    drawn = []
    try:
        for name, draw in (("ota", draw_ota), ("demod", draw_demod)):
            layout = db.Layout()
            layout.dbu = 0.001
            cell = draw(layout)
            count = check_overlaps(cell)
            print(f"{name}: {count} rows and MIMs placed, none overlapping")
            drawn.append((name, layout, cell))
    except LayoutError as error:
        print(f"core: error, {error}; no GDS written", file=sys.stderr)
        return 1

    for name, layout, cell in drawn:
        layout.write(str(targets[name]))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, written to {targets[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
