# Escalo core layout

import math
import sys
from collections import Counter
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


def mos_row(cell, x, y, device, w, l, gates, diffs, gate_side="top", sd=0.5, well=True):
    """One row of fingers with shared diffusion, its lower left diffusion corner at (x, y).

    gate_side puts the poly contacts "top" or "bottom", sd is the width of a diffusion strip, and
    well=False leaves a pfet's n-well to the caller. Returns the row's box and the met1 rectangles
    of every diffusion strip ("diffs") and gate contact ("gates"), left to right.
    """
    assert len(diffs) == len(gates) + 1
    implant, is_pfet, is_lvt = DEVICES[device]
    pitch = sd + l
    length = len(diffs) * sd + len(gates) * l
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
            pad = (middle - pad_width / 2, y + w + 0.2, middle + pad_width / 2, y + w + 0.57)
            rect(cell, "poly", (left, y - 0.13, left + l, pad[1]))
        else:
            pad = (middle - pad_width / 2, y - 0.57, middle + pad_width / 2, y - 0.2)
            rect(cell, "poly", (left, pad[3], left + l, y + w + 0.13))
        pads.append(via_stack(cell, pad, "poly", "met1")["met1"])

    # implants and well
    rect(cell, implant, grow(diff, 0.125))
    if is_lvt:
        rect(cell, "lvtn", grow(diff, 0.18))
    well_box = None
    if is_pfet and well:
        well_box = rect(cell, "nwell", grow(diff, 0.3, max(0.3, (0.9 - w) / 2)))

    pad_edge = y + w + 0.57 if gate_side == "top" else y - 0.57
    box = (x - 0.125, min(y - 0.125, pad_edge), x + length + 0.125, max(y + w + 0.125, pad_edge))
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


def ota_row(name, device, w, l, gates, diffs, x):
    return {"name": name, "device": device, "w": w, "l": l, "gates": gates, "diffs": diffs, "x": x}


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
        {"gate_side": "top", "rows": [ota_row("ptail_top", pfet, 2, 2, ["ibias"] * 10, tail_top, 10.0)]},
        {"gate_side": "bottom", "rows": [ota_row("ppair_1", pfet_lvt, 4, 4, p1_gates, p1_diffs, 0.0)]},
        {"gate_side": "top", "rows": [ota_row("ppair_2", pfet_lvt, 4, 4, p2_gates, p2_diffs, 0.0)]},
        {"gate_side": "bottom", "rows": [ota_row("ptail_bottom", pfet, 2, 2, ["ibias"] * 12, tail_bottom, 7.5)]},
        {"gate_side": "top", "rows": [
            ota_row("pcas_1", pfet_lvt, 4, 4, ["ycas"] * 4, ["xp1", "onn", "xp1", "onn", "xp1"], 2.0),
            ota_row("pcas_2", pfet_lvt, 4, 4, ["ycas"] * 4, ["xp2", "onp", "xp2", "onp", "xp2"], 25.0),
            ota_row("cmfb_load_r", pfet, 1, 2, ["cr"], ["vdd", "cr"], 45.5),
            ota_row("cmfb_mirror", pfet, 1, 2, ["cs", "cs"], ["cs", "vdd", "vcmfb"], 50.0),
        ]},
    ]

    # NMOS tails: fixed and CMFB copies crossed above and below the pair
    nmos = [
        {"gate_side": "top", "rows": [
            ota_row("ntail_fixed_top", nfet, 1, 4, ["vbn"] * 7, ota_alternating("vbn", 6, "sn", "vss"), 4.75),
            ota_row("ntail_cmfb_top", nfet, 1, 0.5, ["vcmfb"] * 6, ota_alternating(None, 6, "sn", "vss"), 57.5),
        ]},
        {"gate_side": "bottom", "rows": [ota_row("npair_1", nfet, 4, 4, n1_gates, n1_diffs, 0.0)]},
        {"gate_side": "top", "rows": [ota_row("npair_2", nfet, 4, 4, n2_gates, n2_diffs, 0.0)]},
        {"gate_side": "bottom", "rows": [
            ota_row("ntail_cmfb_bottom", nfet, 1, 0.5, ["vcmfb"] * 7, ota_alternating("vcmfb", 6, "sn", "vss"), 17.0),
            ota_row("ntail_fixed_bottom", nfet, 1, 4, ["vbn"] * 6, ota_alternating(None, 6, "sn", "vss"), 47.0),
        ]},
    ]

    # CMFB sense and tail, vcm replica, cascode bias, clamp and NMOS cascodes
    bias = [
        {"gate_side": "top", "rows": [
            ota_row("cmfb_sense", nfet, 0.5, 12, ["sensep", "vcm", "vcm", "sensen"], ["cs", "tc", "cr", "tc", "cs"], 0.0),
            ota_row("cmfb_tail", nfet, 0.5, 4, ["vbn", "vbn"], ["tc", "vss", "tc"], 52.0),
        ]},
        {"gate_side": "bottom", "rows": [
            ota_row("vcm_replica", nfet, 0.5, 12, ["vcm", "vcm"], ["vcm", "vmid", "vss"], 0.0),
            ota_row("ycas_cascode", nfet, 0.45, 4, ["vbcn"], ["vbcn", "ycas"], 27.5),
            ota_row("ycas_diode", nfet, 4, 1, ["ycas", "ycas"], ["vss", "ycas", "vss"], 34.5),
            ota_row("clamp", nfet_lvt, 1, 2, ["onp", "onn"], ["onn", "onp", "onn"], 40.0),
            ota_row("ncas_1", nfet, 4, 4, ["vbcn"], ["onn", "xn1"], 47.5),
            ota_row("ncas_2", nfet, 4, 4, ["vbcn"], ["xn2", "onp"], 54.5),
        ]},
    ]
    return [("pmos", "ntap", pmos), ("nmos", "ptap", nmos), ("bias", "ptap", bias)]


def ota_band_extent(band):
    """Heights above and below the diffusion baseline, from the rows' widths and the gate side."""
    high = max(row["w"] for row in band["rows"])
    return (high + 0.57, 0.0) if band["gate_side"] == "top" else (high, 0.57)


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
                                gate_side=band["gate_side"], well=False)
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
# so bank A matches bank B and plus matches minus.
GRID_ROWS = [["ap", "an", "bp", "bn"], ["bp", "bn", "ap", "an"], ["an", "ap", "bn", "bp"], ["bn", "bp", "an", "ap"]]

FINGER = 11.0
COLUMN = 11.7
# Odd rows sit 2 um to the right, so the boost contacts of two rows never meet in the channel
# between them. Each unit has two fingers in odd rows, so the centroids still coincide.
ROW_SHIFT = 2.0

# Cgp side, 0.77 pF, because the wiring adds about 73 fF from each held node to vss
CGP_SIDE = 19.5
TRACK_PITCH = 0.8
TRACK = 0.4
CHANNEL = 4 * TRACK_PITCH
CLEAR = 0.5
MARGIN = 0.6

# Held track order, bottom up, in the lower and the upper held channel. Every unit is an edge
# track once and an inner track once, and each plus-minus pair of couplings has equal neighbours.
HELD_ORDERS = [["ap", "bp", "an", "bn"], ["bp", "ap", "bn", "an"]]
# Each Cgp plate reaches its own held track in the channel under it, beside the plate.
CGP_TAP = {"ap": (1, "left"), "bp": (1, "right"), "an": (0, "right"), "bn": (0, "left")}
# Held trunks and the held tracks past the switch band go in pairs, each pair between two vss
# shields, so every unit has one held neighbour and one shield. Bank mates pair on the trunks.
TRUNK_PAIRS = [["bn", "bp"], ["ap", "an"]]
TRUNK = 0.6
TRUNK_GAP = 0.8
SHIELD = 0.4
SHIELD_GAP = 0.6
TRUNK_CLEAR = 1.0
SHIFT_SIDE = 6.0
SHIFT_ORDER = ["an", "bn", "ap", "bp"]
# Shared channel of the switch band, bottom up, as (net, columns) on each level. Columns are
# onp, held_ap, dp, held_bp, onn, held_an, dn, held_bn, onp; moving four columns right maps
# plus onto minus, and the two halves of the channel are each other's mirror image.
SWITCH_LEVELS = [
    [("dp", [2]), ("held_bp", [3])],
    [("onp", [0]), ("held_ap", [1])],
    [],
    [("onn", [4]), ("held_an", [5])],
    [("dn", [6]), ("held_bn", [7])],
]


def _tracks(start, order=UNITS):
    return {unit: start + TRACK_PITCH * (index + 0.5) for index, unit in enumerate(order)}


def _track(cell, y, x1, x2):
    rect(cell, "met2", (min(x1, x2), y - TRACK / 2, max(x1, x2), y + TRACK / 2))


def _drop(cell, column, y):
    """Via from a vertical met1 strip onto the met2 track at y."""
    via_stack(cell, (column[0], y - TRACK / 2, column[2], y + TRACK / 2), "met1", "met2")


def draw_demod(layout):
    cell = layout.create_cell("demod")
    ports = {}

    # varactor rows and their channels, bottom up
    boost_channels, held_channels, rows = [], [], []
    y = MARGIN
    for index, units in enumerate(GRID_ROWS):
        if index % 2 == 0:
            boost_channels.append(_tracks(y))
            y += CHANNEL + CLEAR
            base, side = y, "top"
            y += 5.57 + CLEAR
        else:
            held_channels.append(_tracks(y, HELD_ORDERS[len(held_channels)]))
            y += CHANNEL + CLEAR
            base, side = y + 0.57, "bottom"
            y += 5.57 + CLEAR
        shift = ROW_SHIFT if index % 2 else 0.0
        fingers = []
        for column, unit in enumerate(units):
            x = MARGIN + 0.2 + shift + column * COLUMN
            fingers.append((unit, mos_row(cell, x, base, "nfet_01v8", 5, 10, ["held_" + unit],
                                          ["bst_" + unit] * 2, side)))
        rows.append((side, fingers))
    boost_channels.append(_tracks(y))
    inner = (0.0, 0.0, MARGIN + 0.2 + ROW_SHIFT + 3 * COLUMN + FINGER + 0.8, y + CHANNEL + MARGIN)
    middle = inner[3] / 2

    # boost contacts onto the channel above or below each row
    boost_reach = {unit: [] for unit in UNITS}
    for index, (side, fingers) in enumerate(rows):
        channel = boost_channels[index // 2] if side == "top" else boost_channels[index // 2 + 1]
        for unit, row in fingers:
            track = channel[unit]
            for strip in row["diffs"]:
                low, high = (track - TRACK / 2, strip[3]) if side == "top" else (strip[1], track + TRACK / 2)
                rect(cell, "met1", (strip[0], low, strip[2], high))
                _drop(cell, strip, track)
                boost_reach[unit].append((track, strip[2]))

    # gate contacts onto the held channel between each pair of rows
    for index, (side, fingers) in enumerate(rows):
        channel = held_channels[index // 2]
        for unit, row in fingers:
            pad = row["gates"][0]
            track = channel[unit]
            left = pad[0] + (1.5 if side == "top" else 7.0)
            if side == "top":
                stub = (left, pad[1], left + 1.0, track + TRACK / 2)
            else:
                stub = (left, track - TRACK / 2, left + 1.0, pad[3])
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
    top_track = max(boost_channels[-1].values())
    for unit in UNITS:
        x = trunk_left[unit]
        rect(cell, "met1", (x - 0.3, tie[unit] - 0.3, x + 0.3, top_track + TRACK / 2))
        for channel in boost_channels:
            track = channel[unit]
            reach = max(edge for level, edge in boost_reach[unit] if level == track)
            _track(cell, track, x - 0.3, reach + 0.05)
            _drop(cell, (x - 0.3, 0, x + 0.3, 0), track)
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

    # Cgp capacitors over the grid
    side = CGP_SIDE
    gap_x, gap_y = 1.0, 2.6
    cgp_left = (inner[0] + inner[2]) / 2 - side - gap_x / 2
    cgp_right = cgp_left + 2 * side + gap_x
    cgp_bottom = middle - side - gap_y / 2
    corners = {"ap": (cgp_left, middle + gap_y / 2), "bp": (cgp_left + side + gap_x, middle + gap_y / 2),
               "an": (cgp_left + side + gap_x, cgp_bottom), "bn": (cgp_left, cgp_bottom)}
    cgp = {unit: mim(cell, corner[0], corner[1], side, side) for unit, corner in corners.items()}

    # tap each plate down onto its own held track, left and right plates as mirror images
    # An island of met3 must keep 1.2 um from any MIM bottom plate (capm.2b_a).
    holes = []
    for unit, (channel, edge) in CGP_TAP.items():
        track = held_channels[channel][unit]
        if edge == "left":
            island = (cgp_left - 2.5, track - TRACK / 2, cgp_left - 1.5, track + TRACK / 2)
            tab = (island[0], track - 0.3, cgp[unit]["top"][0] + 0.5, track + 0.3)
        else:
            island = (cgp_right + 1.5, track - TRACK / 2, cgp_right + 2.5, track + TRACK / 2)
            tab = (cgp[unit]["top"][2] - 0.5, track - 0.3, island[2], track + 0.3)
        drawn = via_stack(cell, island, "met2", "met4")
        rect(cell, "met4", tab)
        holes.append(grow(drawn["met3"], 0.5))

    # one vss plate under all four, with a hole round each island
    plate = db.Region(db.DBox(*outer).to_itype(layout.dbu))
    for hole in holes:
        plate -= db.Region(db.DBox(*hole).to_itype(layout.dbu))
    cell.shapes(_layer(cell, "met3")).insert(plate)

    # plate to the ring at its four corners, clear of the capacitors
    for x1, x2 in ((outer[0], cgp_left - 0.6), (cgp_right + 0.6, outer[2])):
        for side in (ring["sides"][0], ring["sides"][1]):
            via_stack(cell, (x1 + 0.2, side[1], x2 - 0.2, side[3]), "met1", "met3")

    # held trunks on the right, in shielded pairs
    shield_x, trunk_right = [], {}
    x = outer[2] + TRUNK_CLEAR
    for pair in TRUNK_PAIRS:
        shield_x.append(x)
        x += SHIELD / 2 + SHIELD_GAP + TRUNK / 2
        for index, unit in enumerate(pair):
            trunk_right[unit] = x + index * (TRUNK + TRUNK_GAP)
        x = trunk_right[pair[-1]] + TRUNK / 2 + SHIELD_GAP + SHIELD / 2
    shield_x.append(x)
    track_end = shield_x[-1] + 1.0
    track_start = cgp_left - 2.55   # just left of the plate islands
    band = draw_switches(cell, outer, track_end, ports)

    # vss tracks past the band, between the lower and the upper pair of held tracks and outside them
    held_levels = sorted(band["held"].values())
    centre = (held_levels[1] + held_levels[2]) / 2
    vss_tracks = [centre - 3 * TRACK_PITCH, centre, centre + 3 * TRACK_PITCH]
    low = min(held_channels[0].values()) - 0.6
    high = max(vss_tracks) + 0.6

    # every held track runs the same length, across all trunks
    for unit in UNITS:
        trunk = rect(cell, "met1", (trunk_right[unit] - TRUNK / 2, low, trunk_right[unit] + TRUNK / 2, high))
        for channel in held_channels:
            _track(cell, channel[unit], track_start, track_end)
            _drop(cell, trunk, channel[unit])
        _drop(cell, trunk, band["held"][unit])

    # shields tied to the ring below the trunks, vss tracks tied to the shields
    for x in shield_x:
        rect(cell, "met1", (x - SHIELD / 2, low - 1.4, x + SHIELD / 2, high + 1.0))
    rect(cell, "met1", (outer[2] - 0.41, low - 1.4, shield_x[-1] + SHIELD / 2, low - 1.0))
    for y in vss_tracks:
        _track(cell, y, band["exit"], track_end)
        for x in shield_x:
            via_stack(cell, (x - SHIELD / 2, y - TRACK / 2, x + SHIELD / 2, y + TRACK / 2), "met1", "met2")

    # level-shift capacitors right of the trunks, top plate on held, bottom plate on the other bank
    other = {"ap": "bstb", "an": "bstb", "bp": "bsta", "bn": "bsta"}
    shift_x = track_end + 1.5
    shift_y = {unit: 16.0 + 9.0 * index for index, unit in enumerate(SHIFT_ORDER)}
    line_x = {"bstb": shift_x + SHIFT_SIDE + 2.5, "bsta": shift_x + SHIFT_SIDE + 4.0}
    drop_x = shift_x + SHIFT_SIDE + 1.2
    for unit in UNITS:
        y = shift_y[unit]
        cap = mim(cell, shift_x, y - SHIFT_SIDE / 2, SHIFT_SIDE, SHIFT_SIDE)
        # Every feed starts left of all trunks, so the four feeds are alike whichever trunk they leave.
        x = trunk_right[unit]
        via_stack(cell, (x - TRUNK / 2, y - 0.3, x + TRUNK / 2, y + 0.3), "met1", "met4")
        wire(cell, "met4", [(shield_x[0], y), (cap["top"][0] + 0.3, y)], 0.6)

        # bottom plate out in met3, then under the nearer line in met2
        line = line_x[other[unit]]
        wire(cell, "met3", [(cap["bottom"][2] - 0.3, y), (drop_x + 0.3, y)], 0.6)
        via_stack(cell, (drop_x - 0.3, y - 0.3, drop_x + 0.3, y + 0.3), "met2", "met3")
        wire(cell, "met2", [(drop_x, y), (line, y)], 0.6)
        via_stack(cell, (line - 0.3, y - 0.3, line + 0.3, y + 0.3), "met2", "met3")
    top = max(shift_y.values()) + SHIFT_SIDE / 2
    for bank in ("bstb", "bsta"):
        wire(cell, "met3", [(bank_x[bank], bank_y[bank]), (line_x[bank], bank_y[bank]), (line_x[bank], top)], 0.6)

    # port labels, in the schematic's order
    for net in PORTS:
        layer, x, y = ports[net]
        label(cell, layer, x, y, net)
    return cell


def draw_switches(cell, outer, track_end, ports):
    """Track and read switches, n row under p row, facing the OTA outputs above.

    Held nets leave the shared channel to the right as far as track_end. Returns their levels and
    the x where the band ends.
    """
    gates_n = ["trka", "rda", "rdb", "trkb"] * 2
    gates_p = ["trkab", "rdab", "rdbb", "trkbb"] * 2
    diffs = ["onp", "held_ap", "dp", "held_bp", "onn", "held_an", "dn", "held_bn", "onp"]
    x = outer[2] - 8.0
    start = x - 2.0

    # n gate tracks, then the n row
    y = outer[3] + 1.0
    n_tracks = {net: y + TRACK_PITCH * (index + 0.5) for index, net in enumerate(gates_n[:4])}
    y += CHANNEL + 0.4
    n_row = mos_row(cell, x, y + 0.57, "nfet_01v8", 0.42, 0.15, gates_n, diffs, "bottom")

    # shared channel between the rows
    y = n_row["diff_box"][3] + 0.6
    levels = [y + TRACK_PITCH * (index + 0.5) for index in range(len(SWITCH_LEVELS))]
    y = levels[-1] + TRACK_PITCH / 2 + 0.6
    p_row = mos_row(cell, x, y, "pfet_01v8", 0.42, 0.15, gates_p, diffs, "top", well=False)

    # p gate tracks and the n-tap above them
    y = p_row["diff_box"][3] + 0.57 + 0.4
    p_tracks = {net: y + TRACK_PITCH * (index + 0.5) for index, net in enumerate(gates_p[:4])}
    y += CHANNEL + 0.3
    end = p_row["diff_box"][2] + 0.5
    tap = rect(cell, "tap", (start, y, end, y + 0.41))
    rect(cell, "nsdm", grow(tap, 0.125))
    via_stack(cell, tap, "tap", "met1")
    ports["vdd"] = ("met1", start + 0.3, y + 0.2)
    rect(cell, "nwell", (start - 0.4, p_row["diff_box"][1] - 0.8, end + 0.4, y + 0.41 + 0.4))

    # gates onto their tracks
    for row, tracks, nets, side in ((n_row, n_tracks, gates_n, "bottom"), (p_row, p_tracks, gates_p, "top")):
        for pad, net in zip(row["gates"], nets):
            level = tracks[net]
            if side == "bottom":
                stub = (pad[0], level - TRACK / 2, pad[2], pad[3])
            else:
                stub = (pad[0], pad[1], pad[2], level + TRACK / 2)
            rect(cell, "met1", stub)
            _drop(cell, stub, level)
        for net, level in tracks.items():
            reach = max(pad[2] for pad, name in zip(row["gates"], nets) if name == net)
            _track(cell, level, start, reach + 0.05)
            ports[net] = ("met2", start + 0.2, level)

    # source and drain columns joining the two rows
    columns = [rect(cell, "met1", (low[0], low[1], low[2], high[3]))
               for low, high in zip(n_row["diffs"], p_row["diffs"])]

    # Port tracks of the left half start four columns further left, so that each is its minus
    # twin moved by four columns.
    held = {}
    shift = columns[4][0] - columns[0][0]
    for level, entries in zip(levels, SWITCH_LEVELS):
        for net, indices in entries:
            for index in indices:
                _drop(cell, columns[index], level)
            if net.startswith("held_"):
                _track(cell, level, columns[min(indices)][0] - 0.05, track_end)
                held[net[5:]] = level
            else:
                left = start - (shift if max(indices) < 4 else 0.0)
                _track(cell, level, left, columns[max(indices)][2] + 0.05)
                ports.setdefault(net, ("met2", start + 0.2, level))

    # The last onp column joins the first in met3 over the p row, which keeps the middle level
    # free. A track of its own there would lie beside held_ap for seven columns and held_an for three.
    bridge = (p_row["diff_box"][1], p_row["diff_box"][3])
    for index in (0, 8):
        via_stack(cell, (columns[index][0], bridge[0], columns[index][2], bridge[1]), "met1", "met3")
    wire(cell, "met3", [(columns[0][0] + 0.2, sum(bridge) / 2), (columns[8][2] - 0.2, sum(bridge) / 2)], 0.42)
    return {"held": held, "exit": end + 0.5}


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    # draw each cell into a layout of its own
    for name, draw in (("ota", draw_ota), ("demod", draw_demod)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        target = folder / f"{name}.gds"
        layout.write(str(target))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, written to {target}")


if __name__ == "__main__":
    main()
