#!/usr/bin/env python3
import argparse
import math
from pathlib import Path

import gdstk

# SIZES
# name: (type, finger width um, length um, fingers)
TRANSISTORS = {
    "bias_leg": ("p", 4, 1, 1),           # vbp leg for Is and Ir
    "bias_cmp": ("p", 4, 0.5, 1),         # vbc leg
    "bias_in": ("n", 2, 1, 1),            # vbn diode
    "bias_mirror": ("n", 2, 1, 1),        # vbc sink
    "level_source": ("p", 4, 1, 1),       # V0 source
    "level_load": ("n", 0.5, 1.1, 1),     # V0 triode load
    "tvc_source": ("p", 4, 1, 4),
    "tvc_steer": ("p", 1, 0.15, 1),       # Cs and dump switches, one each
    "tvc_reset": ("n", 1, 0.15, 1),       # Cs to V0
    "tvc_share": ("n", 2, 0.15, 1),       # Cs to Ch, and Ch to vss
    "ramp_source": ("p", 4, 1, 4),
    "ramp_steer": ("p", 1, 0.15, 1),
    "ramp_reset": ("n", 2, 0.15, 1),
    "cmp_tail": ("p", 4, 0.5, 6),         # 60 uA
    "cmp_pair": ("p", 2, 0.15, 2),        # fingers a side, interdigitated ABBA
    "cmp_mirror": ("n", 2, 0.3, 2),       # fingers a side, interdigitated ABBA
    "cmp_out": ("n", 2, 0.15, 1),
    "cmp_pullup": ("p", 4, 0.5, 1),
    "cmp_release": ("n", 0.42, 0.15, 1),
    "cmp_preset": ("p", 1, 0.15, 1),
}

# MIM side in um, and units of that side for each capacitor
MIM_UNIT = 7
MIM_UNITS = {"cs": 1, "ch": 1, "cr": 2}
MIM_BIAS = 10                             # vbp and vbc decoupling, one square each
MIM_RESERVE = 22                          # V0 reservoir, one square

PORTS = ["vdd", "vss", "vbp", "vbn", "up_s", "up_sb", "dn_s", "dn_sb", "csreset",
         "chreset", "share", "f1", "f2", "kref", "kup", "kdn"]

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# RULES (sky130A, um)
SD = 0.29             # source and drain column, licon plus two gate spacings
GATE_END = 0.13       # poly past diff
STRAP_GAP = 0.34      # gate end to the strap of the other gate net, poly spacing 0.21
STRAP = 0.33          # strap height, licon 0.17 with 0.08 of poly
PAD = 0.37            # stacked mcon, via1 and via2 landing
CONN = 0.37           # met3 connector width
CONN_PITCH = 0.74
BAR = 0.26            # met2 bar, via1 0.15 with 0.055 each side
BAR_PITCH = 0.6
BAR_FIRST = -1.1
TRACK = 0.28          # met2 track, via2 0.2 with 0.04 each side
TRACK_PITCH = 0.5
QUIET_PITCH = 1.5    # around the ramp, hold and Cs tracks
QUIET_GAP = 1.5      # met3 joins beside ramp, hold and Cs columns
IMPLANT = 0.125
WELL = 0.18
TAP_WIDTH = 0.34
GRID = 0.005
UP_FIRST = 0.8        # strap top to the first raised bar

# LOCAL CHANNEL OF THE COMPARATORS, bottom to top, by the role of the net: each comparator's
# own nets share a row with the same nets of the others (their spans do not overlap); d1 and
# d2 lie nearest the top row, which holds most of their taps; vss and f1 leave on two
# columns down to the main channel
LOCAL_ROWS = ["tail", "k", "f1", "vss", "d1", "d2"]
LOCAL_PITCH = {"d2": 1.0}   # the first-stage output keeps a wider gap
EXITS = ["vss", "f1"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, xc, yc, side):
        self.rect(layer, xc - side / 2, yc - side / 2, xc + side / 2, yc + side / 2)

    def stack(self, xc, yc, bottom="li", top=MET3):
        # li or met1 up to met3 at one point, every via centred
        order = ["li", "met1", "met2", "met3"]
        cuts = {"li": (MCON, 0.17), "met1": (VIA1, 0.15), "met2": (VIA2, 0.2)}
        layers = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3}
        start, stop = order.index(bottom), order.index({MET3: "met3", MET2: "met2", MET1: "met1"}[top])
        for level in order[start:stop]:
            cut, side = cuts[level]
            self.square(cut, xc, yc, side)
        for level in order[start:stop + 1]:
            side = 0.33 if level == "li" else PAD
            self.square(layers[level], xc, yc, side)


# TRANSISTOR

def contact_rows(low, high, side, pitch, edge):
    span = high - low - 2 * edge
    count = max(1, int(math.floor((span - side) / pitch + 1e-9)) + 1)
    first = snap(low + (high - low - (count - 1) * pitch - side) / 2)
    return [first + k * pitch for k in range(count)]


def transistor(library, name, kind, width, length, gates, diffs, up=()):
    """One diffusion with len(gates) fingers. Every net leaves on a met3 connector at the bottom,
    except the diffusion nets in up, which leave at the top, over the upper gate strap."""
    if len(gates) != len(diffs) - 1 or not gates:
        raise SystemExit(f"{name}: {len(gates)} gates need {len(gates) + 1} diffusions, not {len(diffs)}")
    cell = library.new_cell(name)
    draw = Drawing(cell)
    fingers = len(gates)
    pitch = SD + length
    right = (fingers + 1) * SD + fingers * length
    draw.rect(DIFF, 0, 0, right, width)
    draw.rect(PSDM if kind == "p" else NSDM, -IMPLANT, -IMPLANT, right + IMPLANT, width + IMPLANT)

    # gates and straps
    top_net = gates[0]
    bottom_net = next((net for net in gates if net != top_net), None)
    top_gates = [k for k, net in enumerate(gates) if net == top_net]
    bottom_gates = [k for k, net in enumerate(gates) if net == bottom_net]
    for k, net in enumerate(gates):
        x0 = k * pitch + SD
        y0 = -STRAP_GAP if net == bottom_net else -GATE_END
        y1 = width + STRAP_GAP if net == top_net else width + GATE_END
        draw.rect(POLY, x0, y0, x0 + length, y1)
    connectors = []
    strap_y = width + STRAP_GAP + STRAP / 2
    contact_x = right + 0.485
    draw.rect(POLY, top_gates[0] * pitch + SD, width + STRAP_GAP, right + 0.7, width + STRAP_GAP + STRAP)
    gate_contact(draw, contact_x, strap_y)
    connectors.append((top_net, contact_x, strap_y))
    if bottom_net is not None:
        strap_y = -STRAP_GAP - STRAP / 2
        contact_x = -0.485
        draw.rect(POLY, -0.7, -STRAP_GAP - STRAP, bottom_gates[-1] * pitch + SD + length, -STRAP_GAP)
        gate_contact(draw, contact_x, strap_y)
        connectors.append((bottom_net, contact_x, strap_y))

    # source and drain columns
    nets = list(dict.fromkeys(net for net in diffs if net not in up))
    raised = list(dict.fromkeys(net for net in diffs if net in up))
    bar_y = {net: BAR_FIRST - BAR_PITCH * k for k, net in enumerate(nets)}
    bar_y.update({net: width + STRAP_GAP + STRAP + UP_FIRST + BAR_PITCH * k for k, net in enumerate(raised)})
    floor = (bar_y[nets[-1]] if nets else BAR_FIRST) - 0.2
    licons = contact_rows(0, width, 0.17, 0.34, 0.06)
    li_low, li_high = licons[0] - 0.08, licons[-1] + 0.17 + 0.08
    mcons = contact_rows(li_low, li_high, 0.17, 0.36, 0)
    column_x = []
    for k, net in enumerate(diffs):
        x0 = k * pitch
        column_x.append(x0 + SD / 2)
        for y in licons:
            draw.rect(LICON, x0 + 0.06, y, x0 + 0.23, y + 0.17)
        draw.rect(LI, x0 + 0.06, li_low, x0 + 0.23, li_high)
        for y in mcons:
            draw.rect(MCON, x0 + 0.06, y, x0 + 0.23, y + 0.17)
        if net in up:
            draw.rect(MET1, x0 + 0.015, mcons[0] - 0.06, x0 + 0.275, bar_y[net] + 0.2)
        else:
            draw.rect(MET1, x0 + 0.015, floor, x0 + 0.275, mcons[-1] + 0.17 + 0.06)
        draw.square(VIA1, x0 + SD / 2, bar_y[net], 0.15)

    # connector places, clear of the gate connectors
    taken = [(net, x) for net, x, _ in connectors]
    places = []
    x = 0.26
    while len(places) < len(nets):
        net = nets[len(places)]
        if all(abs(x - other) >= max(CONN_PITCH, spacing(net, other_net)) - 1e-9
               for other_net, other in taken + list(zip(nets, places))):
            places.append(x)
        x += CONN_PITCH / 2
    for net, x in zip(nets, places):
        xs = [column_x[k] for k, other in enumerate(diffs) if other == net] + [x]
        draw.rect(MET2, min(xs) - 0.16, bar_y[net] - BAR / 2, max(xs) + 0.16, bar_y[net] + BAR / 2)
        draw.stack(x, bar_y[net], bottom="met2")
        connectors.append((net, x, bar_y[net]))

    # raised connectors over the diffusion, clear of each other
    risers = []
    for net in raised:
        xs = [column_x[j] for j, other in enumerate(diffs) if other == net]
        x = xs[0]
        while not all(abs(x - other) >= max(CONN_PITCH, spacing(net, other_net)) - 1e-9
                      for other_net, other in risers):
            x = snap(x + CONN_PITCH / 2)
        risers.append((net, x))
        xs.append(x)
        draw.rect(MET2, min(xs) - 0.16, bar_y[net] - BAR / 2, max(xs) + 0.16, bar_y[net] + BAR / 2)
        draw.stack(x, bar_y[net], bottom="met2")

    bottom = floor - 1.4
    for net, x, y in connectors:
        draw.rect(MET3, x - CONN / 2, bottom, x + CONN / 2, y + PAD / 2)
    top = width + STRAP_GAP + STRAP + 0.1
    if raised:
        top = bar_y[raised[-1]] + PAD / 2 + 0.3
    for net, x in risers:
        draw.rect(MET3, x - CONN / 2, bar_y[net] - PAD / 2, x + CONN / 2, top)
    xs = [x for _, x, _ in connectors] + [x for _, x in risers]
    left = min(-IMPLANT, min(xs) - CONN / 2)
    right_edge = max(right + IMPLANT, max(xs) + CONN / 2)
    return cell, {"connectors": [(net, x) for net, x, _ in connectors], "risers": risers,
                  "box": (left, bottom, right_edge, top), "kind": kind}


def gate_contact(draw, xc, yc):
    draw.square(LICON, xc, yc, 0.17)
    draw.square(NPC, xc, yc, 0.37)
    draw.rect(POLY, xc - 0.215, yc - STRAP / 2, xc + 0.215, yc + STRAP / 2)
    draw.stack(xc, yc, bottom="li")


# TAPS

def tap_strip(draw, x0, y0, x1, y1, kind):
    """Contacted tap rectangle with li and met1 over it; kind 'n' is an ntap."""
    draw.rect(TAP, x0, y0, x1, y1)
    draw.rect(NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        yc = (y0 + y1) / 2
        for x in contact_rows(x0, x1, 0.17, 0.34, 0.12):
            draw.rect(LICON, x, yc - 0.085, x + 0.17, yc + 0.085)
        for x in contact_rows(x0, x1, 0.17, 0.36, 0.12):
            draw.rect(MCON, x, yc - 0.085, x + 0.17, yc + 0.085)
        draw.rect(LI, x0, yc - 0.085, x1, yc + 0.085)
        draw.rect(MET1, x0, yc - 0.13, x1, yc + 0.13)
    else:
        xc = (x0 + x1) / 2
        for y in contact_rows(y0, y1, 0.17, 0.34, 0.12):
            draw.rect(LICON, xc - 0.085, y, xc + 0.085, y + 0.17)
        for y in contact_rows(y0, y1, 0.17, 0.36, 0.12):
            draw.rect(MCON, xc - 0.085, y, xc + 0.085, y + 0.17)
        draw.rect(LI, xc - 0.085, y0, xc + 0.085, y1)
        draw.rect(MET1, xc - 0.13, y0, xc + 0.13, y1)


def guard_ring(draw, x0, y0, x1, y1, kind, open_side):
    # the row's own tap strip closes the ring on open_side
    sides = {"bottom": (x0, y0, x1, y0 + TAP_WIDTH), "top": (x0, y1 - TAP_WIDTH, x1, y1)}
    inner0, inner1 = y0, y1
    for side, box in sides.items():
        if side == open_side:
            continue
        tap_strip(draw, *box, kind)
        if side == "bottom":
            inner0 = y0 + TAP_WIDTH
        else:
            inner1 = y1 - TAP_WIDTH
    tap_strip(draw, x0, inner0, x0 + TAP_WIDTH, inner1, kind)
    tap_strip(draw, x1 - TAP_WIDTH, inner0, x1, inner1, kind)

    # li and met1 of the sides run on to the middle of the strips they meet
    low = y0 + TAP_WIDTH / 2 if open_side != "bottom" else y0 - TAP_WIDTH / 2
    high = y1 - TAP_WIDTH / 2 if open_side != "top" else y1 + TAP_WIDTH / 2
    for xc in (x0 + TAP_WIDTH / 2, x1 - TAP_WIDTH / 2):
        draw.rect(LI, xc - 0.085, low - 0.085, xc + 0.085, high + 0.085)
        draw.rect(MET1, xc - 0.13, low - 0.13, xc + 0.13, high + 0.13)


# NETLIST OF THE DRAWN CORE

def source(kind_name, gate, out):
    """A current source of the table's fingers, drains between vdd columns."""
    fingers = TRANSISTORS[kind_name][3]
    return (kind_name, [gate] * fingers, [("vdd", out)[k % 2] for k in range(fingers + 1)])


def converter_devices(side):
    steer_s, steer_sb = ("vss", "vdd") if side == "ref" else (f"{side}_s", f"{side}_sb")
    src, cs, vh = f"src_{side}", f"cs_{side}", f"vh_{side}"
    return (
        [source("tvc_source", "vbp", src),
         ("tvc_steer", [steer_sb, steer_s], [cs, src, "vss"])],
        [("tvc_reset", ["csreset"], ["v0", cs]),
         ("tvc_share", ["share", "chreset"], [cs, vh, "vss"])],
    )


def comparator_devices(side):
    """The PMOS sit in the lower row and raise the comparator's own nets (tail, d1, d2, out)
    into the local channel above them; the NMOS sit in the top row over that channel."""
    out, inn = {"ref": "kref", "up": "kup", "dn": "kdn"}[side], f"vh_{side}"
    tail, d1, d2 = f"tail_{side}", f"d1_{side}", f"d2_{side}"
    local = (tail, d1, d2, out)
    return (
        [source("cmp_tail", "vbc", tail) + (local,),
         ("cmp_pair", ["ramp", inn, inn, "ramp"], [d1, tail, d2, tail, d1], local),
         ("cmp_pullup", ["vbc"], ["vdd", out], local),
         ("cmp_preset", ["f2"], ["vdd", out], local)],
        [("cmp_mirror", [d1] * 4, [d1, "vss", d2, "vss", d1]),
         ("cmp_out", [d2], ["vss", out]),
         ("cmp_release", ["f1"], ["vss", d2])],
    )


def groups():
    """Groups left to right, each a (name, P devices, N devices, ringed) tuple."""
    found = [("bias",
              [("bias_leg", ["vbp"], ["vdd", "vbp"]), ("bias_cmp", ["vbc"], ["vdd", "vbc"]),
               ("level_source", ["vbp"], ["vdd", "v0"])],
              [("bias_in", ["vbn"], ["vss", "vbn"]), ("bias_mirror", ["vbn"], ["vss", "vbc"]),
               ("level_load", ["vdd"], ["vss", "v0"])], False)]
    for side in ("up", "dn", "ref"):
        found.append((f"tvc_{side}", *converter_devices(side), False))
    found.append(("array", [], [], False))
    found.append(("ramp",
                  [source("ramp_source", "vbp", "rsrc"),
                   ("ramp_steer", ["f1", "f2"], ["ramp", "rsrc", "vss"])],
                  [("ramp_reset", ["f1"], ["ramp", "vss"])], False))
    for side in ("ref", "up", "dn"):
        found.append((f"cmp_{side}", *comparator_devices(side), True))
    return found


# MIM ARRAY
# Core of the common-centroid array. Every converter's Cs and Ch sit on opposite
# sides of the centre, as do the two Cr halves, so each pair's centroid is the
# array's. A ring of dummies tied to vss surrounds it.
CORE = [["cs_up", "ramp", "vh_dn"],
        ["vh_ref", None, "cs_ref"],
        ["cs_dn", "ramp", "vh_up"]]
MIM_GAP = 3.6
LANE_PITCH = 1.0
MIM_PLATE = 1.0       # met3 bottom plate past the outer capm
RAMP_TAIL = 62.0      # p-side ramp track past the last comparator
RAMP_TRACK = 0.6      # ramp track width
ARRAY_WIDTH = (len(CORE) + 2) * (MIM_UNIT + MIM_GAP) - MIM_GAP + 2 * MIM_PLATE


def mim_top_vias(draw, x0, y0, side):
    count = max(1, min(4, int((side - 0.28 - 0.2) / 0.6) + 1))
    span = (count - 1) * 0.6 + 0.2
    start = x0 + (side - span) / 2
    for i in range(count):
        for j in range(count):
            draw.rect(VIA3, start + i * 0.6, y0 + (side - span) / 2 + j * 0.6,
                      start + i * 0.6 + 0.2, y0 + (side - span) / 2 + j * 0.6 + 0.2)
    draw.rect(MET4, start - 0.1, y0 + (side - span) / 2 - 0.1, start + span + 0.1, y0 + (side - span) / 2 + span + 0.1)


def plate_via(draw, xc, yc):
    draw.square(VIA3, xc, yc, 0.2)
    draw.square(MET4, xc, yc, 0.4)


def mim_array(draw, x0, y0):
    """Draws the array with its corner at (x0, y0); returns the met4 drops and the far right edge."""
    counts = {}
    for line in CORE:
        for net in line:
            if net:
                role = "cr" if net == "ramp" else net.split("_")[0].replace("vh", "ch")
                counts[(role, net)] = counts.get((role, net), 0) + 1
    for (role, net), count in counts.items():
        if count != MIM_UNITS[role]:
            raise SystemExit(f"{net}: {count} units in the array, the table asks for {MIM_UNITS[role]}")
    unit, pitch = MIM_UNIT, MIM_UNIT + MIM_GAP
    size = len(CORE) + 2
    drops = []
    plate_right = x0 + size * pitch - MIM_GAP + 2 * MIM_PLATE
    for row in range(size):
        for col in range(size):
            ux = x0 + MIM_PLATE + col * pitch
            uy = y0 + MIM_PLATE + (size - 1 - row) * pitch
            draw.rect(CAPM, ux, uy, ux + unit, uy + unit)
            mim_top_vias(draw, ux, uy, unit)
            core = 0 < row < size - 1 and 0 < col < size - 1
            net = CORE[row - 1][col - 1] if core else None
            center_x, center_y = ux + unit / 2, uy + unit / 2
            if net is None:
                # dummy top plate to the bottom plate, in the row gap above
                via_y = uy + unit + MIM_GAP / 2 if row > 0 else uy + unit + MIM_PLATE / 2
                draw.rect(MET4, center_x - 0.2, center_y, center_x + 0.2, via_y)
                plate_via(draw, center_x, via_y)
                continue
            # lines in the gap right of the column, lowest row nearest
            lane = size - 2 - row
            line_x = ux + unit + 0.6 + lane * LANE_PITCH
            draw.rect(MET4, center_x, center_y - 0.2, line_x + 0.2, center_y + 0.2)
            drops.append((net, line_x, center_y))
    draw.rect(MET3, x0, y0, plate_right, y0 + size * pitch - MIM_GAP + 2 * MIM_PLATE)
    return drops, plate_right


def single_mim(draw, x0, y0, side, top_net, bottom_net, plate):
    """One square MIM with its met3 plate when the plate is its own; drops of both plates."""
    draw.rect(CAPM, x0, y0, x0 + side, y0 + side)
    mim_top_vias(draw, x0, y0, side)
    if plate:
        draw.rect(MET3, x0 - MIM_PLATE, y0 - MIM_PLATE, x0 + side + MIM_PLATE, y0 + side + MIM_PLATE)
    center = x0 + side / 2
    drops = [(top_net, center, y0 + side / 2)]
    draw.rect(MET4, center - 0.2, y0, center + 0.2, y0 + side / 2)
    if plate:
        via_x = x0 - MIM_PLATE / 2
        plate_via(draw, via_x, y0 + 0.5)
        drops.append((bottom_net, via_x, y0 + 0.5))
    return drops


# CHANNEL TRACK ORDER
# Top to bottom. Switching lines sit farthest from the middle of the channel, where
# the ramp, hold and Cs tracks of both halves meet, with the static nets between.
SWITCHING = ["up_s", "up_sb", "dn_s", "dn_sb", "csreset", "chreset", "share", "f1", "f2",
             "kref", "kup", "kdn"]
STATIC = ["vdd", "vss", "vbp", "vbn", "vbc", "v0", "rsrc", "src_up", "src_dn", "src_ref",
          "tail_ref", "tail_up", "tail_dn", "d1_ref", "d1_up", "d1_dn", "d2_ref", "d2_up", "d2_dn"]
SENSITIVE = ["cs_up", "cs_dn", "cs_ref", "vh_up", "vh_dn", "vh_ref", "ramp"]
FIRST_STAGE = ["d2_ref", "d2_up", "d2_dn"]


def order_tracks(nets, upper):
    ranked = SWITCHING + STATIC + SENSITIVE
    chosen = [net for net in ranked if net in nets]
    unknown = sorted(set(nets) - set(ranked))
    if unknown:
        raise SystemExit(f"no track class for {unknown}")
    return chosen if upper else chosen[::-1]


def spacing(net, other):
    # met3 columns keep a quiet gap from the ramp, hold and Cs columns and from the comparators'
    # first-stage outputs of other nets
    quiet = net != other and bool({net, other} & set(SENSITIVE + FIRST_STAGE))
    return CONN + (QUIET_GAP if quiet else 0.3)


def free_column(verticals, track_x, net, low, high):
    """Nearest x to the middle of the net's tracks where a met3 join keeps its spacing to every vertical."""
    spans = [track_x[(half, net)] for half in ("p", "n") if (half, net) in track_x]
    middle = (max(span[0] for span in spans) + min(span[1] for span in spans)) / 2
    for step in range(4000):
        x = snap(middle + (step // 2 + step % 2) * 0.05 * (1 if step % 2 else -1))
        clear = all(abs(x - other) >= spacing(net, other_net) or high < bottom - 0.3 or low > top + 0.3
                    for other, bottom, top, other_net in verticals)
        if clear:
            return x
    raise SystemExit(f"no free column for {net}")


def local_role(net):
    return "k" if net in ("kref", "kup", "kdn") else net.split("_")[0]


def local_rows():
    """Height of each row of the comparators' local channel above its lowest row."""
    rows, at = {}, 0.0
    for k, role in enumerate(LOCAL_ROWS):
        if k:
            at += max(LOCAL_PITCH.get(role, TRACK_PITCH), LOCAL_PITCH.get(LOCAL_ROWS[k - 1], TRACK_PITCH))
        rows[role] = at
    return rows


def local_clash(cells, start, risers):
    """True where a top-row connector would pass a riser of another net: a riser runs up to its
    row, a top-row connector down to its row, so the two meet in height unless the top-row row
    lies a pad and a met3 gap above the riser's."""
    rows = local_rows()
    cursor = start
    for _, info in cells:
        left, _, right, _ = info["box"]
        for net, cx in info["connectors"]:
            gx = cursor - left + cx
            for other, rx in risers:
                meet = rows[local_role(net)] - rows[local_role(other)] < PAD + 0.3
                if net != other and meet and abs(gx - rx) < CONN + 0.3:
                    return True
        cursor += right - left + 1.0
    return False


def build(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("booster_conv")
    draw = Drawing(top)

    # DEVICES
    made = {}

    def device(entry):
        kind_name, gates, diffs, *raised = entry
        up = tuple(raised[0]) if raised else ()
        kind, width, length, fingers = TRANSISTORS[kind_name]
        key = (kind_name, tuple(gates), tuple(diffs), up)
        if key not in made:
            name = f"{kind_name}_{len(made)}"
            made[key] = transistor(library, name, kind, width, length, gates, diffs, up)
        return made[key]

    placed = {"p": [], "n": [], "t": []}
    rings = []
    exit_x = []
    x = 2.0
    for name, p_devices, n_devices, ringed in groups():
        if name == "array":
            cap_x = x + 1.6
            x = cap_x + ARRAY_WIDTH + 3.0
            continue
        if ringed and not exit_x:
            # the local channel's vss and f1 leave here, down to the main channel
            exit_x = [x + k * 1.0 for k in range(len(EXITS))]
            x = exit_x[-1] + 1.5
        start = x + (1.2 if ringed else 0)
        widths = []
        risers = []
        for row, entries in (("p", p_devices), ("t" if ringed else "n", n_devices)):
            cells = [device(entry) for entry in entries]
            shift = 0.0
            while row == "t" and local_clash(cells, start + shift, risers):
                shift = snap(shift + 0.05)
            cursor = start + shift
            for cell, info in cells:
                left, bottom, right, _ = info["box"]
                placed[row].append((cell, info, cursor - left))
                risers += [(net, cursor - left + rx) for net, rx in info["risers"]]
                cursor += right - left + 1.0
            widths.append(cursor - 1.0)
        end = max(widths)
        if ringed:
            rings.append((start - 1.2, end + 1.2))
            end += 1.2
        x = end + 1.4

    # ROWS
    p_heights = [info["box"][3] - info["box"][1] for _, info, _ in placed["p"]]
    n_heights = [info["box"][3] - info["box"][1] for _, info, _ in placed["n"]]
    cap_nets = {net for line in CORE for net in line if net} | {"vdd", "vss", "vbp", "vbc", "v0"}
    p_tracks = order_tracks({net for _, info, _ in placed["p"] for net, _ in info["connectors"]}
                            | cap_nets, True)
    n_tracks = order_tracks({net for _, info, _ in placed["n"] for net, _ in info["connectors"]}
                            | {"vss"}, False)
    middle_gap = 1.0
    def offsets(tracks):
        # wider spacing next to every sensitive track
        place, at = [], 0.0
        for k, net in enumerate(tracks):
            if k:
                quiet = net in SENSITIVE or tracks[k - 1] in SENSITIVE
                at += QUIET_PITCH if quiet else TRACK_PITCH
            place.append(at)
        return place

    upper, lower = offsets(p_tracks), offsets(n_tracks)
    channel_bottom = 0.0
    channel_top = 0.5 + lower[-1] + middle_gap + upper[-1] + 0.5
    track_y = {}
    for net, at in zip(p_tracks, upper):
        track_y[("p", net)] = channel_top - 0.5 - at
    for net, at in zip(n_tracks, lower):
        track_y[("n", net)] = channel_bottom + 0.5 + lower[-1] - at
    p_base = channel_top + 0.6
    n_base = channel_bottom - 0.6
    p_top = p_base + max(p_heights) + 0.6
    local_bottom = p_top + TAP_WIDTH + WELL + 1.0
    rows = local_rows()
    local_nets = ({net for _, info, _ in placed["t"] for net, _ in info["connectors"]}
                  | {net for _, info, _ in placed["p"] for net, _ in info["risers"]} | set(EXITS))
    for net in sorted(local_nets):
        if local_role(net) not in rows:
            raise SystemExit(f"no local row for {net}")
        track_y[("t", net)] = local_bottom + rows[local_role(net)]
    t_base = local_bottom + max(local_rows().values()) + 0.8
    track_x = {}
    verticals = []

    def reach(half, net, x):
        low, high = track_x.get((half, net), (x, x))
        track_x[(half, net)] = (min(low, x), max(high, x))

    vias = {}

    def landing(half, net, gx, ty):
        # a column that lands next to a via of its own track joins that via on met3
        near = [x for x in vias.get((half, net), []) if abs(x - gx) < 0.6]
        if near:
            draw.rect(MET3, min(near[0], gx) - CONN / 2, ty - PAD / 2, max(near[0], gx) + CONN / 2, ty + PAD / 2)
        else:
            draw.square(VIA2, gx, ty, 0.2)
            vias.setdefault((half, net), []).append(gx)
        draw.rect(MET2, gx - 0.185, ty - TRACK / 2, gx + 0.185, ty + TRACK / 2)
        reach(half, net, gx)

    for row, base, sign in (("p", p_base, 1), ("n", n_base, -1), ("t", t_base, 1)):
        for cell, info, offset in placed[row]:
            bottom = info["box"][1]
            origin_y = base - sign * bottom
            top.add(gdstk.Reference(cell, (offset, origin_y), x_reflection=(sign < 0)))
            for net, cx in info["connectors"]:
                gx = offset + cx
                ty = track_y[(row, net)]
                draw.rect(MET3, gx - CONN / 2, base, gx + CONN / 2, ty - sign * (PAD / 2))
                verticals.append((gx, min(base, ty - sign * PAD / 2), max(base, ty - sign * PAD / 2), net))
                landing(row, net, gx, ty)
            for net, rx in info["risers"]:
                # up from the device's top into the local channel
                gx, low, ty = offset + rx, origin_y + info["box"][3], track_y[("t", net)]
                draw.rect(MET3, gx - CONN / 2, low, gx + CONN / 2, ty + PAD / 2)
                verticals.append((gx, low, ty + PAD / 2, net))
                landing("t", net, gx, ty)
    for net, gx in zip(EXITS, exit_x):
        low, high = track_y[("p", net)], track_y[("t", net)]
        draw.rect(MET3, gx - CONN / 2, low - PAD / 2, gx + CONN / 2, high + PAD / 2)
        verticals.append((gx, low - PAD / 2, high + PAD / 2, net))
        landing("p", net, gx, low)
        landing("t", net, gx, high)

    # WELLS AND TAPS
    row_left = 1.0
    row_right = max([offset + info["box"][2] for row in placed for _, info, offset in placed[row]]
                    + [right for _, right in rings]) + 1.0
    n_bottom = n_base - max(n_heights) - 0.6
    t_heights = [info["box"][3] - info["box"][1] for _, info, _ in placed["t"]]
    t_top = t_base + max(t_heights) + 0.6
    ring_left, ring_right = rings[0][0], rings[-1][1]
    tap_strip(draw, row_left, p_top, row_right, p_top + TAP_WIDTH, "n")
    tap_strip(draw, row_left, n_bottom - TAP_WIDTH, row_right, n_bottom, "p")
    tap_strip(draw, ring_left, t_top, ring_right, t_top + TAP_WIDTH, "p")
    for left, right in rings:
        guard_ring(draw, left, p_base + 0.3, right, p_top, "n", "top")
        guard_ring(draw, left, t_base + 0.3, right, t_top, "p", "top")
    draw.rect(NWELL, row_left - WELL - 0.2, p_base - 0.1, row_right + WELL + 0.2, p_top + TAP_WIDTH + WELL + 0.2)
    for row, x, y, net in (("p", row_left + 0.3, p_top + TAP_WIDTH / 2, "vdd"),
                           ("n", row_left + 0.3, n_bottom - TAP_WIDTH / 2, "vss"),
                           ("t", ring_left + 0.3, t_top + TAP_WIDTH / 2, "vss")):
        draw.stack(x, y, bottom="met1")
        ty = track_y[(row, net)]
        draw.rect(MET3, x - CONN / 2, min(y, ty) - PAD / 2, x + CONN / 2, max(y, ty) + PAD / 2)
        verticals.append((x, min(y, ty) - PAD / 2, max(y, ty) + PAD / 2, net))
        landing(row, net, x, ty)

    # CAPACITORS
    cap_y = p_base + 3.0
    drops, _ = mim_array(draw, cap_x, cap_y)
    reserve_x = row_right + 3.0 + MIM_PLATE
    drops += single_mim(draw, reserve_x, cap_y + MIM_PLATE, MIM_RESERVE, "v0", "vss", True)
    bias_x = reserve_x + MIM_RESERVE + MIM_PLATE + 2.5 + MIM_PLATE
    drops += single_mim(draw, bias_x, cap_y + MIM_PLATE, MIM_BIAS, "vdd", "vbp", True)
    drops += single_mim(draw, bias_x + MIM_BIAS + 2 * MIM_PLATE + 2.5, cap_y + MIM_PLATE, MIM_BIAS, "vdd", "vbc", True)
    plate_via(draw, cap_x + MIM_PLATE / 2, cap_y + 0.5)
    drops.append(("vss", cap_x + MIM_PLATE / 2, cap_y + 0.5))
    for net, dx, dy in drops:
        ty = track_y[("p", net)]
        draw.rect(MET4, dx - 0.2, ty - 0.2, dx + 0.2, dy)
        draw.square(VIA3, dx, ty, 0.2)
        draw.rect(MET3, dx - 0.2, ty - 0.35, dx + 0.2, ty + 0.35)
        verticals.append((dx, ty - 0.35, ty + 0.35, net))
        draw.square(VIA2, dx, ty, 0.2)
        draw.rect(MET2, dx - 0.185, ty - TRACK / 2, dx + 0.185, ty + TRACK / 2)
        reach("p", net, dx)

    # TRACKS AND JOINS
    shared = [net for net in p_tracks if net in n_tracks]
    for net in shared:
        upper, lower = track_y[("p", net)], track_y[("n", net)]
        gx = free_column(verticals, track_x, net, lower - PAD / 2, upper + PAD / 2)
        verticals.append((gx, lower - PAD / 2, upper + PAD / 2, net))
        draw.rect(MET3, gx - CONN / 2, lower - PAD / 2, gx + CONN / 2, upper + PAD / 2)
        for half, ty in (("p", upper), ("n", lower)):
            draw.square(VIA2, gx, ty, 0.2)
            reach(half, net, gx)
    # The ramp tracks are wider and run on past their last taps, so the ramp's wiring matches
    # a converter's Cs and hold wiring and the comparator kicks that are not in the schematic.
    _, high = track_x[("p", "ramp")]
    track_x[("p", "ramp")] = (row_left, high + RAMP_TAIL)
    _, high = track_x[("n", "ramp")]
    track_x[("n", "ramp")] = (row_left, high)
    for (half, net), (low, high) in track_x.items():
        ty = track_y[(half, net)]
        width = RAMP_TRACK if net == "ramp" else TRACK
        draw.rect(MET2, low - 0.185, ty - width / 2, high + 0.185, ty + width / 2)

    # PORTS
    for net in PORTS:
        half = next((half for half in ("p", "n", "t") if (half, net) in track_x), None)
        if half is None:
            raise SystemExit(f"port {net} has no track")
        low, _ = track_x[(half, net)]
        ty = track_y[(half, net)]
        top.add(gdstk.Label(net, (low, ty), layer=LABEL[MET2][0], texttype=LABEL[MET2][1]))
        draw.rect(PIN[MET2], low - 0.185, ty - TRACK / 2, low + 0.185, ty + TRACK / 2)

    build.verticals = verticals
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/layout/booster_conv.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
