import os

import pya

LAYOUT = pya.Layout()
LAYOUT.technology_name = "sg13g2"
TOP = LAYOUT.create_cell("vmix_core")

# LAYERS
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
# via layer, size, space in an array, enclosure kept on every side
CUTS = [("via1", 0.19, 0.29, 0.06), ("via2", 0.19, 0.29, 0.06), ("via3", 0.19, 0.29, 0.06),
        ("via4", 0.19, 0.29, 0.06), ("topvia1", 0.42, 0.42, 0.42)]


# DRAWING PRIMITIVES

def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    TOP.shapes(LAYOUT.layer(*LAYER[layer])).insert(box)
    return box


def label(net, metal, x, y):
    TOP.shapes(LAYOUT.layer(LAYER[metal][0], 25)).insert(pya.DText(net, x, y))


def cuts(level, x1, y1, x2, y2):
    layer, size, space, enclosure = CUTS[level]
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = max(1, int((x2 - x1 - 2 * enclosure + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * enclosure + space) // (size + space)))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(layer, round(x, 3), round(y, 3), round(x + size, 3), round(y + size, 3))


def stack(x1, y1, x2, y2, low, high):
    """Metal boxes from METALS[low] to METALS[high] over one area, joined by via arrays."""
    for level in range(low, high + 1):
        rect(METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        cuts(level, x1, y1, x2, y2)


class Placed:
    def __init__(self, cell, transform):
        self.cell, self.transform = cell, transform

    def boxes(self, layer):
        region = pya.Region(self.cell.begin_shapes_rec(LAYOUT.layer(*LAYER[layer]))).merged()
        scale = LAYOUT.dbu
        found = [self.transform * box.bbox().to_dtype(scale) for box in region.each()]
        return sorted(found, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))

    def bbox(self):
        return self.transform * self.cell.dbbox()


def place(pcell, x, y, mirror=False, rotation=0, **parameters):
    """One kit PCell, placed on its own, with parameters given as strings."""
    cell = LAYOUT.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise SystemExit(f"error: PCell {pcell} of SG13_dev is not available (is KLAYOUT_PATH set?)")
    # mirror flips the cell about its own y axis, before it is turned
    transform = pya.DTrans({0: 0, 90: 1, 180: 2, 270: 3}[rotation], False, pya.DVector(x, y))
    if mirror:
        transform = transform * pya.DTrans(pya.DTrans.M90)
    TOP.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return Placed(cell, transform)


def pair(layer, x1, y1, x2, y2):
    """A box and its mirror image about the RF axis (x = 0)."""
    rect(layer, x1, y1, x2, y2)
    rect(layer, -x1, y1, -x2, y2)


def pair_stack(x1, y1, x2, y2, low, high):
    stack(x1, y1, x2, y2, low, high)
    stack(-x1, y1, -x2, y2, low, high)


# MIXER PAIR
# M2 is drawn right of the RF axis and M1 is its mirror image. Drains face the axis and sources
# face outward, so drain and source are fed from opposite sides of each finger column.
INNER = 4.0  # half the distance between the two transistors
TIE_Y = 14.1  # bottom of the tie MIMs
VSS_BUS = (-7.0, -5.0)  # Metal1 and Metal2 rail along the bottom edge
LABEL_Y = -9.0
# The VSS rail stops short of the pair, so the gate feeds end here and cross nothing. Every femtofarad
# on a gate detunes the balun's resonance with the gates.
LO_FEED = -3.0


def mixer_pair():
    # No guard ring, because it sits 0.3 um from the gate ring and adds about 1 fF to each gate
    # (8.7 against 7.6 fF extracted). Substrate taps under the source buses take its place.
    right = place("rfnmos", INNER, 0, w="20u", l="0.13u", ng="20", guard_ring="No")
    place("rfnmos", -INNER, 0, mirror=True, w="20u", l="0.13u", ng="20", guard_ring="No")
    width = right.bbox().width()
    strips = sorted(right.boxes("metal2"), key=lambda box: box.bottom)
    if len(strips) != 21:
        raise SystemExit(f"error: rfnmos drew {len(strips)} source and drain strips, not 21")

    # drain comb to the inner bus, source comb to the outer bus
    drain_bus = (INNER - 2.4, INNER - 0.4)
    source_bus = (INNER + width + 0.4, INNER + width + 2.4)
    for index, strip in enumerate(strips):
        if index % 2:
            pair("metal2", drain_bus[0], strip.bottom, strip.right, strip.top)
        else:
            pair("metal2", strip.left, strip.bottom, source_bus[1], strip.top)
    bottom, top = strips[0].bottom - 0.1, strips[-1].top + 0.1
    pair_stack(drain_bus[0], strips[1].bottom - 0.1, drain_bus[1], TIE_Y - 0.1, 1, 4)
    pair_stack(source_bus[0], VSS_BUS[1], source_bus[1], top, 0, 1)
    for x in (source_bus[0] + 0.5, -source_bus[1] + 0.5):
        place("ptap1", x, bottom + 0.5, w="1u", l=f"{top - bottom - 1.0:.2f}u")

    # gate ring tapped along its bottom side, straight down to the LO ports
    ring = (INNER + 0.71, 0.71, INNER + width - 0.71, 1.01)
    for x in (ring[0], -ring[0]):
        cuts(0, x, ring[1], x + (ring[2] - ring[0]) * (1 if x > 0 else -1), ring[3])
    pair("metal2", ring[0], ring[3], ring[2], LO_FEED)
    label("lon", "metal2", (ring[0] + ring[2]) / 2, LO_FEED + 0.5)
    label("lop", "metal2", -(ring[0] + ring[2]) / 2, LO_FEED + 0.5)
    label("d2", "metal3", sum(drain_bus) / 2, 6.0)
    label("d1", "metal3", -sum(drain_bus) / 2, 6.0)

    # source buses and bleed resistor joined under the pair
    rect("metal1", -source_bus[1], -0.6, source_bus[1], 0.2)
    bleed = place("rppd", -0.25, 1.6, w="0.5u", l="8u")
    heads = sorted(bleed.boxes("metal1"), key=lambda box: box.bottom)
    rect("metal1", heads[0].left, -0.6, heads[0].right, heads[0].top)
    rect("metal1", heads[1].left, heads[1].bottom, heads[1].right, heads[1].top + 0.5)
    stack(-0.82, heads[1].top + 0.2, 0.82, heads[1].top + 2.2, 0, 5)

    # ties: bottom plates on the drains, top plates joined across the axis
    tie = place("cmim", INNER - 2.5, TIE_Y, w="10u", l="10u")
    place("cmim", -(INNER - 2.5), TIE_Y, mirror=True, w="10u", l="10u")
    return tie


# RF INPUT
CRF_Y = 29.0


def rf_input(tie):
    place("cmim", -9.0, CRF_Y, w="18u", l="18u")
    feed_top = CRF_Y - 0.04 - 1.7
    rect("topmetal1", -2.2, 11.5, 2.2, feed_top)
    top_plate = tie.boxes("topmetal1")[0]
    rect("topmetal1", -top_plate.left, top_plate.bottom, top_plate.left, top_plate.top)
    rect("metal5", -2.2, feed_top - 1.9, 2.2, CRF_Y - 0.5)
    cuts(4, -2.2, feed_top - 1.9, 2.2, feed_top)
    rect("topmetal1", -4.0, CRF_Y + 16.0, 4.0, CRF_Y + 21.0)
    label("rf", "topmetal1", 0, CRF_Y + 20.0)


# LO BUFFER TRANSISTOR AND BALUN COUPLING
Q1_X, Q1_Y = -36.0, -1.0


def lo_buffer():
    q1 = place("npn13G2", Q1_X, Q1_Y, Nx=8)
    collector = max(q1.boxes("metal1"), key=lambda box: box.top)
    base = min(q1.boxes("metal1"), key=lambda box: box.bottom)
    emitter = q1.boxes("metal2")[0]

    # collector strap as wide as the emitter row, up into the Cb top plate
    left, right = collector.left + 0.1, collector.right - 0.1
    cuts(0, left, collector.bottom, right, collector.top)
    rect("metal2", left, collector.bottom, right, Q1_Y + 4.0)
    stack(left, Q1_Y + 3.0, right, Q1_Y + 5.0, 1, 5)
    cb = place("cmim", -40.0, Q1_Y + 7.0, w="26u", l="26u")
    rect("topmetal1", left, Q1_Y + 3.0, right, cb.boxes("topmetal1")[0].bottom + 1.0)
    label("coll", "metal2", (left + right) / 2, Q1_Y + 2.0)

    # balun side of Cb
    plate = cb.boxes("metal5")[0]
    rect("metal5", plate.left - 2.0, plate.bottom + 8.0, plate.left, plate.bottom + 18.0)
    label("balin", "metal5", plate.left - 1.0, plate.bottom + 13.0)

    # base down to its port across the VSS rail, emitter down onto the rail
    cuts(0, base.left + 0.3, base.bottom, base.left + 4.3, base.top)
    rect("metal2", base.left + 0.3, base.bottom - 0.4, base.left + 4.3, base.top - 0.02)
    cuts(1, base.left + 0.3, base.bottom - 0.4, base.left + 4.3, base.bottom)
    rect("metal3", base.left + 0.3, LABEL_Y - 0.5, base.left + 4.3, base.bottom)
    label("base", "metal3", base.left + 2.3, LABEL_Y)
    rect("metal2", emitter.left + 8.0, VSS_BUS[0], emitter.right, emitter.top)
    return q1


# REPLICA AND REFERENCE
REPLICA_X = 12.0


def replica():
    device = place("rfnmos", REPLICA_X, 0, w="4u", l="0.13u", ng="4")
    width = device.bbox().width()
    strips = sorted(device.boxes("metal2"), key=lambda box: box.bottom)

    # sources join the mixer's outer source bus, drains go right
    drain_bus = (REPLICA_X + width + 0.4, REPLICA_X + width + 1.9)
    for index, strip in enumerate(strips):
        if index % 2:
            rect("metal2", strip.left, strip.bottom, drain_bus[1], strip.top)
        else:
            rect("metal2", INNER + 5.0, strip.bottom, strip.right, strip.top)
    rect("metal1", INNER + 5.0, strips[0].bottom, REPLICA_X + 0.3, strips[-1].top)
    stack(drain_bus[0], strips[1].bottom - 0.1, drain_bus[1], strips[-2].top + 0.1, 1, 3)

    # gate ring down to the level-shift resistor
    ring = (REPLICA_X + 0.71, 0.71, REPLICA_X + width - 0.71, 1.01)
    cuts(0, *ring)
    rect("metal2", ring[0], -3.0, ring[2], ring[3])
    shift = place("rppd", REPLICA_X + 9.5, -1.5, w="0.5u", l="19u")
    low, high = sorted(shift.boxes("metal1"), key=lambda box: box.bottom)
    stack(ring[0], -3.0, ring[2], -1.9, 1, 2)
    rect("metal3", ring[0], -3.0, low.right, -1.9)
    stack(low.left, -3.0, low.right, low.top, 0, 2)
    label("ishift", "metal3", ring[0] + 0.5, -2.5)
    rect("metal1", high.left, high.bottom, high.right, high.top + 1.5)
    label("vg", "metal1", (high.left + high.right) / 2, high.top + 1.0)

    # reference beside the replica, bottom head on the VSS rail
    reference = place("rppd", REPLICA_X + 6.0, 1.0, w="2u", l="4.22u")
    foot, head = sorted(reference.boxes("metal1"), key=lambda box: box.bottom)
    rect("metal1", foot.left, VSS_BUS[0], foot.right, foot.top)
    return {"irep": (drain_bus, strips[-2].top + 0.1), "iref": head}


# COMPARATOR ROWS
# Devices stand in two rows that face one channel of Metal3 tracks, one track a net. nMOS pins rise
# to their track on Metal2, pMOS pins drop to theirs on Metal4, so the two never meet.
PITCH = 0.6


def cut(level, x, y):
    size = CUTS[level][1]
    rect(CUTS[level][0], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mos(model, x, edge, drain, gate, source, w, l, ng, pins):
    """A MOS whose channel-side edge is at y = edge, gate bar and pads on that edge."""
    up = model == "nmos"
    sign = 1 if up else -1
    finger = w / ng
    device = place(model, x, edge - finger if up else edge, w=f"{w}u", l=f"{l}u", ng=ng)
    strips = device.boxes("metal1")
    fingers = device.boxes("poly")
    active = device.boxes("activ")[0]
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise SystemExit(f"error: {model} w={w} ng={ng} drew {len(strips)} strips and {len(fingers)} fingers")

    # gate bar beyond the active edge, contacted past the last finger
    rect("poly", fingers[0].left, edge + sign * 0.18, active.right + 0.58, edge + sign * 0.58)
    contact = active.right + 0.43
    rect("cont", contact - 0.08, edge + sign * 0.30, contact + 0.08, edge + sign * 0.46)
    pad = (contact - 0.15, edge + min(sign * 0.225, sign * 0.535), contact + 0.15, edge + max(sign * 0.225, sign * 0.535))
    rect("metal1", *pad)
    pins.append((gate, contact, pad))

    for index, strip in enumerate(strips):
        middle = (strip.left + strip.right) / 2
        pad = (middle - 0.135, min(edge, edge - sign * 0.36), middle + 0.135, max(edge, edge - sign * 0.36))
        rect("metal1", *pad)
        pins.append((drain if index % 2 else source, middle, pad))
    return active.right + 0.58


def tap(model, x, edge, net, pins):
    up = model == "ptap1"
    place(model, x, edge - 0.97 if up else edge - 0.03, w="1u", l="1u")
    pad = (x + 0.365, edge - 0.36, x + 0.635, edge) if up else (x + 0.365, edge, x + 0.635, edge + 0.36)
    pins.append((net, x + 0.5, pad))
    return x + 1.0


RESISTORS = []  # near and far pins of each resistor drawn


def resistor(x, edge, near, far, w, l, pins):
    """An rppd standing up from a pMOS-side edge. The far head reaches the channel beside the body."""
    body = place("rppd", x + 0.2, edge + 0.48, w=f"{w}u", l=f"{l}u")
    foot, head = sorted(body.boxes("metal1"), key=lambda box: box.bottom)
    middle = (foot.left + foot.right) / 2
    pins.append((near, middle, (middle - 0.135, foot.bottom, middle + 0.135, foot.top)))
    side = x + 0.2 + w + 0.6
    rect("metal1", head.left, head.bottom, side + 0.135, head.top)
    pins.append((far, side, (side - 0.135, head.bottom, side + 0.135, head.top)))
    RESISTORS.append(pins[-2:])
    return side + 0.3


def row(model, x, edge, devices, pins, gap=0.9, well_from=None):
    """devices: (drain, gate, source, w, l, ng), ("rppd", near, far, w, l), a net name alone for a
    substrate or well tap, or "|" to start a new well. well_from pulls the first well's left edge
    out to that x."""
    groups, start, tall = [], x, 0.0
    for device in devices + ["|"]:
        if device == "|":
            groups.append((start, x - gap, tall))
            x += 2.5
            start, tall = x, 0.0
        elif isinstance(device, str):
            x = tap("ptap1" if model == "nmos" else "ntap1", x + 0.3, edge, device, pins) + gap
            tall = max(tall, 1.0)
        elif device[0] == "rppd":
            if model == "nmos":
                raise SystemExit("error: resistors stand only in the pMOS row")
            x = resistor(x + 0.4, edge, *device[1:], pins) + gap
        else:
            drain, gate, source, w, l, ng = device
            x = mos(model, x + 0.4, edge, drain, gate, source, w, l, ng, pins) + gap
            tall = max(tall, w / ng)

    # one well for each group that holds a pMOS or a well tap
    if model == "pmos":
        for index, (left, right, height) in enumerate(groups):
            if height:
                left = well_from + 0.2 if index == 0 and well_from is not None else left
                rect("nwell", left - 0.2, edge - 1.0, right + 0.2, edge + height + 0.6)
    return x - 2.5


def channel(nets, bottom, low_pins, high_pins, ends):
    """Tracks from bottom upwards in the order of nets; ends gives x limits that a track must reach."""
    track = {net: bottom + 0.15 + PITCH * index for index, net in enumerate(nets)}
    span = {net: list(ends.get(net, ())) for net in nets}
    for net, x, pad in low_pins:
        y = track[net]
        cut(0, x, (pad[1] + pad[3]) / 2)
        rect("metal2", x - 0.105, pad[1], x + 0.105, y + 0.15)
        cut(1, x, y)
        span[net].append(x)
    for net, x, pad in high_pins:
        y = track[net]
        middle = (pad[1] + pad[3]) / 2
        for level in range(3):
            cut(level, x, middle)
        # Metal2 and Metal3 landings grow away from the track to reach the minimum area
        landing = (pad[0], pad[1], pad[2], pad[1] + 0.54) if pad[2] - pad[0] < 0.28 else (pad[0], pad[1], pad[0] + 0.5, pad[3])
        rect("metal2", *landing)
        rect("metal3", *landing)
        rect("metal4", x - 0.105, y - 0.15, x + 0.105, pad[3])
        cut(2, x, y)
        span[net].append(x)
    for net, y in track.items():
        if span[net]:
            rect("metal3", min(span[net]) - 0.3, y - 0.15, max(span[net]) + 0.3, y + 0.15)
    return track


# COMPARATOR
# One half is drawn right of the axis and mirrored about it, so every net of that half has its
# twin in the other (x1 and x2, pa and pb) and every clock net is its own mirror image. The rows
# list the right half from the axis outwards. Nets that have pins in both halves change tracks
# with their twin at the axis.
AXIS_X = 96.0
AXIS_GAP = 3.0  # from the axis to the first device of each row
PMOS_ROW = [
    "vdd",
    ("tail", "clkb", "vdd", 0.5, 0.5, 1),
    ("x1", "pb", "tail", 4, 1, 2),
    ("outp", "outn", "x1", 2, 0.5, 1),
    ("outpb", "outp", "vdd", 1, 0.13, 1),
    "vdd",
    ("qi", "outpb", "vdd", 1, 0.13, 1),
    ("qi", "qbi", "vdd", 1, 0.13, 1),
    ("qb", "qi", "vdd", 1, 0.13, 1),
    ("clkb", "clk", "vdd", 0.5, 0.13, 1),
    ("clkd", "clkb", "vdd", 0.3, 0.6, 1),
    ("clkr", "clkd", "vdd", 0.5, 0.13, 1),
    "vdd",
    ("ibias", "ibias", "vdd", 5, 1, 1),
    ("ptail", "ibias", "vdd", 5, 1, 1),
    # B A A B here and A B B A in the mirror give both sides one centroid on the axis
    ("pb", "inn", "ptail", 12, 0.5, 2),
    ("pa", "inp", "ptail", 12, 0.5, 2),
    ("pa", "inp", "ptail", 12, 0.5, 2),
    ("pb", "inn", "ptail", 12, 0.5, 2),
    "vdd",
    "|",
    ("rppd", "pa", "vss", 0.5, 37.5),
]
NMOS_ROW = [
    "vss",
    ("x1", "clkr", "vss", 1, 0.13, 1),
    ("outp", "clkr", "vss", 1, 0.13, 1),
    ("outp", "outn", "vss", 1, 0.5, 1),
    ("outpb", "outp", "vss", 0.5, 0.13, 1),
    "vss",
    ("qi", "outpb", "la1", 1, 0.13, 1),
    ("la1", "qbi", "vss", 1, 0.13, 1),
    ("qb", "qi", "vss", 0.5, 0.13, 1),
    ("clkb", "clk", "vss", 0.3, 0.13, 1),
    ("clkd", "clkb", "vss", 0.3, 1, 1),
    ("clkr", "clkd", "vss", 0.3, 0.13, 1),
    "vss",
]
# Tracks from the nMOS row up, named as in the right half. A net alone on its own track stays in
# one half and shares the track with its twin. The clock and bias tracks run across the axis.
TRACKS = ["vss", "clkd", "clk", "clkb", "clkr", "la1", "qbi", "qi", "qb", "outpb", "outn", "vdd", "outp", "x1",
          "tail", "ibias", "pb", "pa", "ptail", "inn", "inp"]
SHARED = ["vss", "vdd", "clk", "clkb", "clkd", "clkr", "tail", "ibias", "ptail"]
# Twins that change tracks, lower track first. VDD runs between outn and outp, because the two
# regeneration nodes side by side coupled by 8.7 fF and slowed the decision.
CROSSING = [("qbi", "qi"), ("outn", "outp"), ("pb", "pa"), ("inn", "inp")]
CROSS_END = 0.3  # from the axis to the end of a crossing track
BALANCED = {"outn": 1.1}  # Metal2 stub in um for the pair named by its lower track, see crossover
# q is the left half's twin of qb, and the inputs are fed from the left on their left-half tracks
PORTS = {"clk": "clk", "ibias": "icmp", "vdd": "vdd"}
CAPACITORS = [("pa", "vss", 11)]  # top plate, bottom plate, side in um
NMOS_EDGE = 7.0
SENSOR_CLEARANCE = 25.0  # the comparator's left end stays right of the replica's shift resistor


def comparator(sensor):
    global TOP
    core, TOP = TOP, LAYOUT.create_cell("comparator_half")
    low, high = [], []
    start = AXIS_X + AXIS_GAP
    nmos_end = row("nmos", start, NMOS_EDGE, NMOS_ROW, low)
    bottom = NMOS_EDGE + 1.0
    pmos_edge = bottom + PITCH * len(TRACKS) + 0.9
    right = max(nmos_end, row("pmos", start, pmos_edge, PMOS_ROW, high, well_from=AXIS_X))
    crossing = {net for pair in CROSSING for net in pair}
    ends = {net: [AXIS_X] for net in SHARED}
    ends.update({net: [AXIS_X + CROSS_END + 0.3] for net in crossing})
    drop = nmos_end + 1.0
    ends["vss"].append(drop)
    track = channel(TRACKS, bottom, low, high, ends)
    capacitors(pmos_edge)

    # VSS track down to the rail beyond the nMOS row
    rect("metal4", drop - 0.25, VSS_BUS[0], drop + 0.25, track["vss"] + 0.15)
    cut(2, drop, track["vss"])
    stack(drop - 0.75, VSS_BUS[0], drop + 0.75, VSS_BUS[1], 1, 3)

    # right half and its mirror image
    half, TOP = TOP, core
    for transform in (pya.DTrans(), pya.DTrans(pya.DTrans.M90, pya.DVector(2 * AXIS_X, 0))):
        TOP.insert(pya.DCellInstArray(half.cell_index(), transform)).flatten(1)
    LAYOUT.delete_cell(half.cell_index())
    left = 2 * AXIS_X - right
    if left < SENSOR_CLEARANCE:
        raise SystemExit(f"error: the comparator reaches x = {left:.2f} um, move AXIS_X right")
    for lower, upper in CROSSING:
        crossover(track[lower], track[upper], BALANCED.get(lower, 0))

    for net, port in PORTS.items():
        label(port, "metal3", AXIS_X, track[net])
    qb = min(x for net, x, pad in low + high if net == "qb")
    label("cmp", "metal3", 2 * AXIS_X - qb, track["qb"])

    # replica drain and reference onto their left-half tracks
    def outer(net):
        return 2 * AXIS_X - max(x for name, x, pad in high if name == net) + 0.3

    (bus_left, bus_right), bus_top = sensor["irep"]
    y = track["inn"]
    rect("metal4", bus_left + 0.5, bus_top - 1.0, bus_left + 1.0, y + 0.15)
    cut(2, bus_left + 0.75, y)
    rect("metal3", bus_left + 0.5, y - 0.15, outer("inn"), y + 0.15)
    label("irep", "metal3", bus_left + 1.5, y)
    head = sensor["iref"]
    y = track["inp"]
    stack(head.left, head.bottom, head.right, head.top + 0.5, 0, 3)
    rect("metal4", head.left + 0.5, head.bottom, head.left + 1.0, y + 0.15)
    cut(2, head.left + 0.75, y)
    rect("metal3", head.left + 0.5, y - 0.15, outer("inp"), y + 0.15)
    label("iref", "metal3", head.left + 1.5, y)
    return right


def crossover(lower, upper, stub):
    """Swap two twin nets between their tracks at the axis. Both jogs have the same outline, one on
    Metal4 and one on Metal2, so the twins see the same track lengths on either side."""
    jog = CROSS_END + 0.2
    middle = (lower + upper) / 2
    for metal, via, start, end in (("metal4", 2, lower, upper), ("metal2", 1, upper, lower)):
        cut(via, AXIS_X - jog, start)
        cut(via, AXIS_X + jog, end)
        rect(metal, AXIS_X - jog - 0.105, start, AXIS_X - jog + 0.105, middle)
        rect(metal, AXIS_X - jog - 0.105, middle - 0.105, AXIS_X + jog + 0.105, middle + 0.105)
        rect(metal, AXIS_X + jog - 0.105, middle, AXIS_X + jog + 0.105, end)
        # ends past the vias
        for x, y in ((AXIS_X - jog, start), (AXIS_X + jog, end)):
            rect(metal, x - 0.105, y - 0.15, x + 0.105, y + 0.15)

    # The Metal2 jog sits nearer the substrate. A stub of Metal2 under the other net's own track
    # gives that net the same capacitance to VSS. Only the regeneration nodes need one, and the
    # stubs of other pairs coupled to them from one side only.
    if stub:
        rect("metal2", AXIS_X - jog - 0.35 - stub, lower - 0.105, AXIS_X - jog - 0.35, lower + 0.105)
        cut(1, AXIS_X - jog - 0.5, lower)


def capacitors(edge):
    """A MIM above the pMOS row over each load resistor. Its top plate rises on Metal4 from the
    resistor's foot, and its bottom plate sits on the far head's Metal4 drop."""
    bottom = edge + 8.0
    for top_net, bottom_net, size in CAPACITORS:
        (near, x, foot), (far, side, head) = next(pins for pins in RESISTORS if pins[0][0] == top_net)
        if far != bottom_net:
            raise SystemExit(f"error: the resistor on {top_net} ends on {far}, not on {bottom_net}")
        place("cmim", side - size, bottom, w=f"{size}u", l=f"{size}u")

        # top plate, landed left of the drop to keep Metal4 clear of it
        rect("metal4", x - 0.105, foot[3], x + 0.105, bottom - 3.0)
        stack(x - 1.4, bottom - 3.5, x + 0.5, bottom - 1.86, 3, 5)
        rect("topmetal1", x - 1.4, bottom - 3.5, x + 0.5, bottom + 2.0)

        # bottom plate onto the drop
        stack(side - 0.25, bottom + 1.0, side + 0.25, bottom + 3.0, 3, 4)


# CORE
def main():
    tie = mixer_pair()
    rf_input(tie)
    lo_buffer()
    right = comparator(replica())

    # VSS rail along the bottom edge
    stack(Q1_X - 3.0, VSS_BUS[0], -INNER - 5.0, VSS_BUS[1], 0, 1)
    stack(INNER + 5.0, VSS_BUS[0], right, VSS_BUS[1], 0, 1)
    label("vss", "metal2", Q1_X, sum(VSS_BUS) / 2)

    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "vmix_core.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    LAYOUT.write(path)
    print(f"wrote {os.path.relpath(path)}")


main()
