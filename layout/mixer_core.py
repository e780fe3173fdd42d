# mixer_core layout from the kit's PCells: klayout -zz -r layout/mixer_core.py
import os

import pya

OUTPUT = "build/layout/mixer_core.gds"

# switch size per device, equal to the schematic's (um), drawn as four units each
QUAD_W = 24.0
QUAD_NG = 12
QUAD_L = 0.13

# unit counts and matched arrays
LOAD_UNITS = {"P": 39, "M": 41}
LOAD_NETS = {"P": "OUTP", "M": "OUTM", "T": "OUTM"}
QUAD = {"MP1": ("GP1", "OUTP", "DP"), "MM1": ("GM1", "OUTM", "DP"),
        "MP2": ("GP2", "OUTM", "DM"), "MM2": ("GM2", "OUTP", "DM")}
QUAD_ROWS = [["MP1", "MM1", "MP2", "MM2", "MM2", "MP2", "MM1", "MP1"],
             ["MM2", "MP2", "MM1", "MP1", "MP1", "MM1", "MP2", "MM2"]]
QUAD_SLOTS = len(QUAD_ROWS[0]) + 1
GM_UNITS = {"P": 12, "M": 12}
GM_FINGER = 25.0
GM_REF_FINGER = 25.5     # the mirror's one finger: M_P at about 10.5 times IREF, 1.05 mA at typ
GM = {"P": ("GRF", "DP"), "M": ("GMM", "DM"), "R": ("IREF", "IREF")}
CAP_COLUMNS = 9
GAP_NETS = ["OUTP", "OUTM"]

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": ("via1", 0.19, 0.29, 0.05), "m2": ("via2", 0.19, 0.29, 0.05),
        "m3": ("via3", 0.19, 0.29, 0.05), "m4": ("via4", 0.19, 0.29, 0.05),
        "m5": ("topvia1", 0.42, 0.42, 0.42)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer_core")
pcells = {}


def rect(layer, x1, y1, x2, y2, t=pya.DTrans()):
    info = LAYERS[layer]
    top.shapes(layout.layer(*info)).insert(pya.DBox(x1, y1, x2, y2).transformed(t))


def label(layer, net, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(net, x, y))


def place(name, params, t):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), t))


def cuts(cut, size, space, x1, y1, x2, y2):
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(cut, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    """Metals low..high over the box, joined by cut arrays."""
    low, high = sorted((low, high), key=METALS.index)
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        rect(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cut, size, space, enclosure = CUTS[metal]
        cuts(cut, size, space, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)


def drop(x1, x2, y, track):
    """M1 from y to an M2 track (centre, width) with vias where they cross."""
    centre, width = track
    middle = (x1 + x2) / 2
    x1, x2 = min(x1, middle - 0.15), max(x2, middle + 0.15)
    far = centre + width / 2 if centre > y else centre - width / 2
    rect("m1", x1, min(y, far), x2, max(y, far))
    cuts("via1", 0.19, 0.22, x1 + 0.01, centre - width / 2 + 0.05, x2 - 0.01, centre + width / 2 - 0.05)


def riser(x1, x2, *ends):
    """M3 strap through pads given as (y, metal, height), stacked down or up to each metal."""
    ys = [y for y, _, _ in ends]
    rect("m3", x1, min(ys), x2, max(ys))
    for y, metal, height in ends:
        if metal != "m3":
            stack(x1, y - height / 2, x2, y + height / 2, metal, "m3")


def ring(x1, y1, x2, y2, width=0.6):
    """Substrate tie ring: P+ active under a contact row and Metal1."""
    for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        rect("activ", *box)
        rect("m1", *box)
        rect("psd", box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)
    inset = (width - 0.16) / 2
    for y in (y1 + inset, y2 - width + inset):
        cuts("cont", 0.16, 0.2, x1 + inset, y, x2 - inset, y + 0.16)
    for x in (x1 + inset, x2 - width + inset):
        cuts("cont", 0.16, 0.2, x, y1 + width + 0.2, x + 0.16, y2 - width - 0.2)


def mos(x, y, w, l, ng, orient=pya.DTrans.R0, model="nmos", dummy=False):
    """A PCell transistor with its gate contacted on the left, drains strapped above and
    sources below; returns the gate, drain and source pads."""
    t = pya.DTrans(pya.DVector(x, y)) * orient
    finger = w / ng
    pitch = l + 0.38
    place(model, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, t)
    strips = [(0.07 + k * pitch, 0.23 + k * pitch) for k in range(ng + 1)]
    drains, sources = strips[1::2], strips[0::2]

    rect("poly", -0.68, finger + 0.12, 0.34 + (ng - 1) * pitch + l, finger + 0.48, t)
    rect("cont", -0.57, finger + 0.22, -0.41, finger + 0.38, t)
    gate = (-0.64, finger + 0.22, -0.34, finger + 0.38)
    rect("m1", *gate, t)
    for x1, x2 in drains:
        rect("m1", x1, finger, x2, finger + 1.0, t)
    drain = (drains[0][0], finger + 0.7, drains[-1][1], finger + 1.0)
    for x1, x2 in sources:
        rect("m1", x1, -0.7, x2, 0, t)
    source = (sources[0][0], -0.7, sources[-1][1], -0.4)
    if dummy:
        drain, source = (-0.64,) + drain[1:], (-0.64,) + source[1:]
        rect("m1", -0.64, -0.7, -0.34, finger + 1.0, t)
    rect("m1", *drain, t)
    rect("m1", *source, t)
    return [pya.DBox(*pad).transformed(t) for pad in (gate, drain, source)]


def centroid_row(counts, middle):
    """Unit names in a row where every name shares one centroid. Pairs mirror about the
    middle slot; two odd counts are settled by a seven-slot core around it."""
    counts = dict(counts)
    odd = [name for name in counts if counts[name] % 2]
    if len(odd) == 2:
        a, b = odd
        core = [b, a, a, middle, b, b, a]
        counts[a] -= 3
        counts[b] -= 3
    elif not odd:
        core = [middle]
    else:
        raise ValueError(f"no common-centroid row for {counts}")
    keys = []
    for name, count in counts.items():
        keys += [((i + 0.5) / (count // 2), name) for i in range(count // 2)]
    half = [name for _, name in sorted(keys)]
    return half[::-1] + core + half


# gm pair and mirror: one row of single-finger 25/0.2 um units under five drain and gate tracks,
# the mirror in the middle slot
GM_PITCH = 4.0
gm_row = ["D"] + centroid_row(GM_UNITS, "R") + ["D"]
gm_right = (len(gm_row) - 1) * GM_PITCH + 1.2
gm_tracks = {"DP": (GM_FINGER + 1.6, 0.5), "IREF": (GM_FINGER + 3.0, 0.4), "GRF": (GM_FINGER + 4.0, 0.4),
             "GMM": (GM_FINGER + 5.0, 0.4), "DM": (GM_FINGER + 6.3, 0.5)}
gm_ring = (-2.4, -3.2, gm_right + 1.8, GM_FINGER + 7.6)
# sources on one Vss strap of both metals, joined to the ring along its length
rect("m1", gm_ring[0], gm_ring[1], gm_ring[2], -0.4)
rect("m2", gm_ring[0], gm_ring[1], gm_ring[2], -0.8)
cuts("via1", 0.19, 0.29, gm_ring[0] + 0.1, gm_ring[1] + 0.7, gm_ring[2] - 0.1, -0.9)
for i, name in enumerate(gm_row):
    width = GM_REF_FINGER if name == "R" else GM_FINGER
    gate, drain, source = mos(i * GM_PITCH, 0, width, 0.2, 1, dummy=name == "D")
    if name != "D":
        gate_net, drain_net = GM[name]
        drop(gate.left, gate.right, gate.top, gm_tracks[gate_net])
        drop(drain.center().x - 0.2, drain.center().x + 0.2, drain.top, gm_tracks[drain_net])
for net, (y, width) in gm_tracks.items():
    rect("m2", gm_ring[0] - 1, y - width / 2, gm_ring[2] + 1, y + width / 2)
ring(*gm_ring)
label("m1", "VSS", gm_ring[0] + 0.3, 0)

# switching quad: two rows of units, each pair about one centroid
quad_units = sum(row.count("MP1") for row in QUAD_ROWS)
if QUAD_NG % quad_units:
    raise ValueError(f"QUAD_NG = {QUAD_NG} does not split into {quad_units} units")
if abs(QUAD_W / QUAD_NG * 100 - round(QUAD_W / QUAD_NG * 100)) > 1e-6:
    raise ValueError(f"a finger of {QUAD_W / QUAD_NG:g} um is off the 10 nm grid")
unit_w = QUAD_W / quad_units
unit_ng = QUAD_NG // quad_units
unit_active = unit_ng * (QUAD_L + 0.38) + 0.3
dummy_active = QUAD_L + 0.38 + 0.3
QUAD_PITCH = unit_active + 1.06
quad_x = 66.0
quad_out = {"OUTP": 0, "OUTM": 1, "GP1": 2, "GM1": 3, "GP2": 4, "GM2": 5}
quad_source = {"DP": (-1.4, 0.5), "DM": (-2.6, 0.5)}
quad_flip = 4.0
quad_track = unit_w / unit_ng + 1.7
quad_y = gm_ring[3] + 1.5 + quad_flip + quad_track + 5.0
quad_ring = (quad_x - 1.7, quad_y - quad_flip - quad_track - 5.0,
             quad_x + QUAD_SLOTS * QUAD_PITCH + unit_active + 2.16, quad_y + quad_track + 5.4)
for row, (names, orient) in enumerate(zip(QUAD_ROWS, (pya.DTrans.R0, pya.DTrans.M0))):
    y0 = quad_y - row * quad_flip
    sign = 1 if row == 0 else -1
    tracks = {net: (y0 + sign * (quad_track + 0.8 * k), 0.4) for net, k in quad_out.items()}
    sources = {net: (quad_y + y, width) for net, (y, width) in quad_source.items()}
    # one dummy finger at each end, at the units' own spacing
    for end, x, end_orient in ((0, quad_x + unit_active - dummy_active, orient),
                               (QUAD_SLOTS, quad_x + QUAD_SLOTS * QUAD_PITCH + dummy_active, orient * pya.DTrans.M90)):
        gate, _, _ = mos(x, y0, unit_w / unit_ng, QUAD_L, 1, end_orient, dummy=True)
        edge = quad_ring[0] + 0.6 if end == 0 else quad_ring[2] - 0.6
        rect("m1", min(edge, gate.left), gate.bottom, max(edge, gate.right), gate.top)
    for i, name in enumerate(names):
        gate_net, drain_net, source_net = QUAD[name]
        gate, drain, source = mos(quad_x + (i + 1) * QUAD_PITCH, y0, unit_w, QUAD_L, unit_ng, orient)
        if row == 0:
            drop(gate.left, gate.right, gate.top, tracks[gate_net])
            drop(drain.center().x - 0.2, drain.center().x + 0.2, drain.top, tracks[drain_net])
            drop(source.left + 0.03, source.left + 0.43, source.bottom, sources[source_net])
        else:
            drop(gate.left, gate.right, gate.bottom, tracks[gate_net])
            drop(drain.center().x - 0.2, drain.center().x + 0.2, drain.bottom, tracks[drain_net])
            drop(source.right - 0.43, source.right - 0.03, source.top, sources[source_net])
    for net, (y, width) in tracks.items():
        rect("m2", quad_x - 5.2, y - width / 2, quad_ring[2] + 5.1, y + width / 2)
for net, (y, width) in quad_source.items():
    rect("m2", quad_ring[0] + 0.9, quad_y + y - width / 2, quad_ring[2] - 0.9, quad_y + y + width / 2)
ring(*quad_ring)

# ends of the quad: gate ports and the outputs, which rise to the loads
quad_ends = {"OUTP": quad_x - 2.7, "GP1": quad_x - 3.7, "GP2": quad_x - 4.7,
             "OUTM": quad_ring[2] + 1.0, "GM1": quad_ring[2] + 2.0, "GM2": quad_ring[2] + 3.0}
for net, x in quad_ends.items():
    k = quad_out[net]
    riser(x, x + 0.6, (quad_y + quad_track + 0.8 * k, "m2", 0.4),
          (quad_y - quad_flip - quad_track - 0.8 * k, "m2", 0.4))
    if net.startswith("G"):
        label("m3", net, x + 0.3, quad_y)
for net, x in (("DP", quad_x + 15.0), ("DM", quad_x + 18.4)):
    riser(x, x + 0.6, (quad_y + quad_source[net][0], "m2", 0.6), (gm_tracks[net][0], "m2", 0.8))
rect("m1", quad_x + 16.0, gm_ring[3] - 0.6, quad_x + 17.5, quad_ring[1] + 0.6)

# loads: rppd units, two output buses below, Vdd strap above
RES_PITCH = 2.0
RES_LENGTH = 81.0
res_y = quad_ring[3] + 1.0 + 5.6
res_row = ["D"] + centroid_row(LOAD_UNITS, "D") + ["D"]
res_right = (len(res_row) - 1) * RES_PITCH + 1.0
res_bus = {"OUTP": (res_y - 2.1, 1.0), "OUTM": (res_y - 3.7, 1.0)}
res_ring = (-2.6, res_y - 5.6, res_right + 2.6, res_y + RES_LENGTH + 3.2)
vdd_bar = (res_y + RES_LENGTH + 0.13, res_y + RES_LENGTH + 2.13)
for i, name in enumerate(res_row):
    x = i * RES_PITCH
    place("rppd", {"w": "1u", "l": f"{RES_LENGTH:g}u", "b": "0"}, pya.DTrans(pya.DVector(x, res_y)))
    if name == "D":
        # dummies are shorted over their body, so LVS drops them
        rect("m1", x + 0.3, res_y - 0.43, x + 0.7, res_y + RES_LENGTH + 0.43)
    else:
        drop(x + 0.02, x + 0.98, res_y - 0.13, res_bus[LOAD_NETS[name]])
rect("m1", -0.5, vdd_bar[0], res_right + 0.5, vdd_bar[1])
for net, (y, width) in res_bus.items():
    rect("m2", -0.5, y - width / 2, res_right + 0.5, y + width / 2)
ring(*res_ring)
for net, x in (("OUTP", quad_ends["OUTP"]), ("OUTM", quad_ends["OUTM"])):
    riser(x, x + 0.6, (quad_y + quad_track + 0.8 * quad_out[net], "m2", 0.4), (res_bus[net][0], "m2", 1.0))
rect("m1", quad_x + 16.0, quad_ring[3] - 0.6, quad_x + 17.5, res_ring[1] + 0.6)

# load caps with the trim cap in the middle of one array; Vdd on the top plates
CAP_PITCH = 11.1
cap_x = res_ring[2] + 6.0
cap_row = centroid_row(LOAD_UNITS, "T")
cap_rows = len(cap_row) // CAP_COLUMNS
cap_y = vdd_bar[0] - 0.2 - CAP_PITCH * (cap_rows - 1) - 10.9
cap_width = CAP_PITCH * (CAP_COLUMNS - 1) + 9.5
array_top = cap_y + CAP_PITCH * (cap_rows - 1) + 9.5
for row in range(cap_rows):
    for column in range(CAP_COLUMNS):
        name = cap_row[row * CAP_COLUMNS + column]
        x, y = cap_x + column * CAP_PITCH, cap_y + row * CAP_PITCH
        side = 8.9 if name != "T" else 5.2
        left = x + (8.9 - side) / 2
        place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, pya.DTrans(pya.DVector(left, y + (8.9 - side) / 2)))
        if GAP_NETS[column % 2] == LOAD_NETS[name]:
            x1, x2 = x - 1.4, left + 2.0
        else:
            x1, x2 = left + side - 2.0, x + CAP_PITCH - 0.8
        rect("m4", x1, y + 3.7, x2, y + 5.2)
        cuts("via4", 0.19, 0.29, max(x1, left - 0.6) + 0.1, y + 3.8, min(x2, left + side + 0.6) - 0.1, y + 5.1)

# bottom plates reach Metal4 buses in the gaps between columns, with the outputs alternating,
# so that no bus runs under a plate of the other output
collector = {"OUTP": cap_y - 3.2, "OUTM": cap_y - 1.6}
cap_spine = {"OUTP": cap_x - 4.2, "OUTM": cap_x - 2.6}
for gap in range(CAP_COLUMNS + 1):
    net = GAP_NETS[gap % 2]
    x = cap_x + gap * CAP_PITCH - 1.4
    rect("m4", x, collector[net] - 0.4, x + 0.6, array_top)
    stack(x, collector[net] - 0.4, x + 0.6, collector[net] + 0.4, "m3", "m4")
for net, y in collector.items():
    rect("m3", cap_spine[net], y - 0.4, cap_x + CAP_COLUMNS * CAP_PITCH - 0.8, y + 0.4)
    rect("m3", cap_spine[net], y - 0.4, cap_spine[net] + 1.0, res_bus[net][0] + 0.5)
    rect("m2", res_right, res_bus[net][0] - 0.5, cap_spine[net] + 1.0, res_bus[net][0] + 0.5)
    stack(cap_spine[net], res_bus[net][0] - 0.5, cap_spine[net] + 1.0, res_bus[net][0] + 0.5, "m2", "m3")
    label("m2", net, res_right + 1.5, res_bus[net][0])

# top plates: a TopMetal1 strip down each column
for column in range(CAP_COLUMNS):
    x = cap_x + column * CAP_PITCH
    rect("tm1", x + 2.9, cap_y + 0.5, x + 6.0, vdd_bar[1])
rect("tm1", cap_x - 7.0, vdd_bar[0], cap_x + cap_width, vdd_bar[1])
stack(cap_x - 7.0, vdd_bar[0], cap_x - 4.6, vdd_bar[1], "m2", "tm1")
rect("m2", -6.0, vdd_bar[0], cap_x - 4.6, vdd_bar[1])
cuts("via1", 0.19, 0.29, -0.45, vdd_bar[0] + 0.05, res_right + 0.45, vdd_bar[1] - 0.05)
label("m2", "VDD", -5.0, sum(vdd_bar) / 2)

# RF_EN switch, pull-down, inverter and the two bias resistors, left of the quad
band_x, band_y = 8.0, gm_ring[3] + 7.4
band_up = {"RF_ENB": 3.6, "RF_EN": 4.4, "GRF": 5.2, "IREF": 6.0}
band_down = {"VDD": -2.4, "NB": -3.2}
for net, y in {**band_up, **band_down}.items():
    rect("m2", band_x - 1.5 if net != "VDD" else -5.0, band_y + y - 0.2, band_x + 25.0, band_y + y + 0.2)
devices = [("pmos", 0.0, 1, "RF_EN", "RF_ENB", "VDD"), ("nmos", 5.0, 0.5, "RF_EN", "RF_ENB", "VSS"),
           ("nmos", 9.0, 1, "RF_ENB", "GRF", "VSS"), ("nmos", 13.0, 2, "RF_EN", "IREF", "NB")]
for model, x, w, gate_net, drain_net, source_net in devices:
    gate, drain, source = mos(band_x + x, band_y, w, 0.13, 1, model=model)
    drop(gate.left, gate.right, gate.top, (band_y + band_up[gate_net], 0.4))
    drop(drain.center().x - 0.2, drain.center().x + 0.2, drain.top, (band_y + band_up[drain_net], 0.4))
    if source_net == "VSS":
        rect("m1", source.left, gm_ring[3] - 0.6, source.right, source.bottom)
    else:
        drop(source.left, source.right, source.bottom, (band_y + band_down[source_net], 0.4))
# the inverter's well tie
place("ntap1", {"w": "1u", "l": "1u"}, pya.DTrans(pya.DVector(band_x - 2.6, band_y)))
rect("nwell", band_x - 2.9, band_y - 0.35, band_x + 1.2, band_y + 1.4)
drop(band_x - 2.3, band_x - 1.9, band_y + 0.03, (band_y + band_down["VDD"], 0.4))
riser(-5.0, -4.4, (band_y + band_down["VDD"], "m2", 0.4), (sum(vdd_bar) / 2, "m2", 2.0))

# RB from NB to GRF below the tracks, RBM from IREF to GMM above them
resistor = {"w": "0.5u", "l": "19u", "b": "0"}
place("rppd", resistor, pya.DTrans(pya.DTrans.R90, band_x + 22.0, band_y - 5.5))
drop(band_x + 2.6, band_x + 3.0, band_y - 5.25, (band_y + band_down["NB"], 0.4))
place("rppd", resistor, pya.DTrans(pya.DTrans.R90, band_x + 20.0, band_y + 8.0))
drop(band_x + 0.6, band_x + 1.0, band_y + 8.25, (band_y + band_up["IREF"], 0.4))
riser(band_x + 22.0, band_x + 22.6, (band_y - 5.25, "m1", 0.5), (band_y + band_up["GRF"], "m2", 0.4),
      (gm_tracks["GRF"][0], "m2", 0.4))
riser(band_x + 20.0, band_x + 20.6, (band_y + 8.25, "m1", 0.5), (gm_tracks["GMM"][0], "m2", 0.4))
riser(band_x + 24.0, band_x + 24.6, (band_y + band_up["IREF"], "m2", 0.4), (gm_tracks["IREF"][0], "m2", 0.4))
label("m2", "IREF", band_x - 1.2, band_y + band_up["IREF"])
label("m2", "RF_EN", band_x - 1.2, band_y + band_up["RF_EN"])

# RF coupling cap: RF on the top plate, M_P's gate on the bottom plate
GATE_CAP_SIDE = 72.9
GATE_CAP = {"w": f"{GATE_CAP_SIDE:g}u", "l": f"{GATE_CAP_SIDE:g}u"}
gate_cap_top = gm_ring[1] - 2.1
place("cmim", GATE_CAP, pya.DTrans(pya.DVector(0, gate_cap_top - GATE_CAP_SIDE)))
place("cmim", GATE_CAP, pya.DTrans(pya.DVector(GATE_CAP_SIDE + 6.4, gate_cap_top - GATE_CAP_SIDE)))
rect("tm1", -6.0, gate_cap_top - 30.0, 2.0, gate_cap_top - 27.0)
label("tm1", "RF", -5.0, gate_cap_top - 28.5)
riser(34.0, 35.0, (gm_tracks["GRF"][0], "m2", 0.4), (gate_cap_top + 0.4, "m5", 1.0))

# M_M's cap: top plate up to GMM, bottom plate to the ring
riser(90.0, 91.8, (gm_tracks["GMM"][0], "m2", 0.4), (gate_cap_top + 1.9, "tm1", 1.8))
rect("tm1", 90.0, gate_cap_top - 1.0, 91.8, gate_cap_top + 2.8)
stack(80.0, gm_ring[1] - 0.2, 82.0, gm_ring[1] + 0.6, "m1", "m5")
rect("m5", 80.0, gate_cap_top, 82.0, gm_ring[1] + 0.6)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
