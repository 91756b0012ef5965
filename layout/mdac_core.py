import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [root + "/python", root + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ota devices as in circuits/mdac_core.sp: model, drain, gate, source, w, l (um), ng
DEVICES = {
    "tail": ("pmos", "tail", "vbp", "vdd", 240, 0.5, 48),
    "inp": ("pmos", "foldp", "tp", "tail", 240, 0.15, 48),
    "inn": ("pmos", "foldn", "tn", "tail", 240, 0.15, 48),
    "np": ("nmos", "foldp", "cm", "sink", 105, 0.5, 42),
    "ncp": ("nmos", "outp", "gnp", "foldp", 70, 0.7, 14),
    "pcp": ("pmos", "outp", "vbpc", "pcp", 260, 0.5, 52),
    "pp": ("pmos", "pcp", "vbp", "vdd", 130, 0.5, 26),
    "nn": ("nmos", "foldn", "cm", "sink", 105, 0.5, 42),
    "ncn": ("nmos", "outn", "gnn", "foldn", 70, 0.7, 14),
    "pcn": ("pmos", "outn", "vbpc", "pcn", 260, 0.5, 52),
    "pn": ("pmos", "pcn", "vbp", "vdd", 130, 0.5, 26),
    "btp": ("pmos", "btp", "vbp", "vdd", 10, 0.5, 2),
    "bap": ("pmos", "gnp", "foldp", "btp", 10, 2, 1),
    "bbp": ("pmos", "bdp", "vbnc", "btp", 10, 2, 1),
    "bdp": ("nmos", "bdp", "bdp", "vss", 1, 2, 1),
    "bmp": ("nmos", "gnp", "bdp", "vss", 1, 2, 1),
    "btn": ("pmos", "btn", "vbp", "vdd", 10, 0.5, 2),
    "ban": ("pmos", "gnn", "foldn", "btn", 10, 2, 1),
    "bbn": ("pmos", "bdn", "vbnc", "btn", 10, 2, 1),
    "bdn": ("nmos", "bdn", "bdn", "vss", 1, 2, 1),
    "bmn": ("nmos", "gnn", "bdn", "vss", 1, 2, 1),
    "preset": ("nmos", "cm", "p1", "vcmfb", 0.5, 0.3, 1),
    "run_p": ("pmos", "run", "pd", "vdd", 0.5, 0.13, 1),
    "run_n": ("nmos", "run", "pd", "vss", 0.3, 0.13, 1),
    "footer": ("nmos", "sink", "run", "vss", 40, 0.13, 8),
    "off_cmc": ("nmos", "cm", "pd", "vss", 0.15, 0.13, 1),
    "off_tail": ("nmos", "tail", "pd", "vss", 0.3, 0.13, 1),
    "off_gnp": ("nmos", "gnp", "pd", "vss", 0.3, 0.13, 1),
    "off_gnn": ("nmos", "gnn", "pd", "vss", 0.3, 0.13, 1),
    "off_btp": ("nmos", "btp", "pd", "vss", 0.3, 0.13, 1),
    "off_btn": ("nmos", "btn", "pd", "vss", 0.3, 0.13, 1),
}

# cmfb capacitors: top plate, bottom plate, w, l (um)
CMFB = {"cfp": ("outp", "cm", 10, 10), "cfn": ("outn", "cm", 10, 10)}

# mdac_array: unit size (um) and plan from the top row down, Cs (S) and Cf (F) units of sides p and n and a
# dummy (D.). Each of the four groups has its centroid on the centre cell. A ring of dummies is added.
UNIT = 11.5
ARRAY = [
    "Sp Sn Fn Fp Sp Fp Fn Fp Sn",
    "Fp Fn Sp Sn D. Fn Sn Sp Fn",
    "Fn Fp Sn Sp Sn Fp Fn Fp Sp",
]
PLATES = {"Sp": ("tp", "sbp"), "Fp": ("tp", "fbp"), "Sn": ("tn", "sbn"), "Fn": ("tn", "fbn")}

# rows of segments, left to right; a device listed twice is split into two equal segments
ROWS = {
    "n": ["off_cmc", "off_tail", "off_gnp", "off_btp", "bmp", "bdp", "ncp", "ncn", "np", "nn", "footer", "nn", "np",
          "ncn", "ncp", "bdn", "bmn", "off_btn", "off_gnn", "preset", "run_n"],
    "p1": ["run_p", "bap", "bbp", "btp", "tail", "inp", "inn", "inn", "inp", "tail", "btn", "bbn", "ban"],
    "p2": ["pcp", "pcn", "pp", "pn", "pn", "pp", "pcn", "pcp"],
}

PORTS = "tp tn sbp sbn fbp fbn outp outn p1 p1b p2 p2b vcm vcmfb vbp vbpc vbn vbnc pd vdd vss".split()
# metal4 tracks of the routing channel, bottom up
TRACKS = ["vss", "pd", "run", "sink", "cm", "p1", "vcmfb", "bdp", "bdn", "gnp", "gnn", "outp", "outn", "foldp", "foldn",
          "btp", "btn", "tp", "tn", "tail", "vbnc", "vbpc", "pcp", "pcn", "vbp", "sbp", "sbn", "fbp", "fbn", "vdd"]
WIDE = {"vdd": 1.2, "vss": 1.2}

PITCH = 0.6  # vertical metal3 wires
GAP = 1.0  # between segments
TRACK_PITCH = 0.9

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mdac_core")
L = {name: layout.layer(*number) for name, number in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
    "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "m4_label": (50, 25)}.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    top.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# every point that a vertical metal3 wire joins to its net's track, on metal2 or already on metal3
pins = []


def pin(net, x0, x1, y, layer="m2", fixed=None):
    pins.append({"net": net, "x0": x0, "x1": x1, "y": y, "layer": layer, "fixed": fixed})


class Segment:
    def __init__(self, name, share):
        model, self.drain, self.gate, self.source, w, l, ng = DEVICES[name]
        assert ng % share == 0, f"{name}: {ng} fingers can't be split into {share} segments"
        # The kit's PCells draw a finger under 0.3 um without contacts unless it is a multiple of 10 nm.
        finger = w / ng
        assert finger >= 0.3 or abs(finger * 100 - round(finger * 100)) < 1e-6, f"{name}: finger of {finger} um"
        self.probe = layout.create_cell(model, "SG13_dev", {"w": um(w / share), "l": um(l), "ng": str(ng // share)})
        self.cell_width = self.probe.dbbox().right
        self.width = max(self.cell_width, 5 * PITCH)  # room for three wires
        self.height = db.Region(self.probe.begin_shapes_rec(layout.layer(1, 0))).bbox().height() * layout.dbu

    def place(self, x0, y0):
        self.x0, self.x1 = x0, x0 + self.width
        offset = x0 + (self.width - self.cell_width) / 2
        top.insert(db.DCellInstArray(self.probe.cell_index(), db.DTrans(offset, y0)))
        active = shapes(self.probe, (1, 0))
        act_top = max(b.top for b in active) + y0
        act_bottom = min(b.bottom for b in active) + y0
        strips = [b.moved(offset, y0) for b in shapes(self.probe, (8, 0))]
        gates = [b.moved(offset, y0) for b in shapes(self.probe, (5, 0))]

        # gate bar and strap
        poly_top = max(b.top for b in gates)
        bar = max(poly_top - 0.08, act_top + 0.10)
        left, right = gates[0].left - 0.15, gates[-1].right + 0.15
        box("poly", left, bar, right, bar + 0.41)
        count = max(1, int((right - left - 0.2 - 0.16) / 0.4) + 1)
        start = (left + right) / 2 - (count - 1) * 0.2
        for index in range(count):
            square("cont", start + index * 0.4, bar + 0.23, 0.16)
        box("m1", left, bar + 0.10, right, bar + 0.36)
        for index in range(0, count, 3):
            square("v1", start + index * 0.4, bar + 0.23, 0.19)
        box("m2", x0, bar + 0.10, self.x1, bar + 0.40)
        pin(self.gate, x0, self.x1, bar + 0.23)

        # source and drain straps, over the fingers or, for short ones, below them
        height = act_top - act_bottom
        if height >= 1.0:
            tall = min(1.5, (height - 0.4) / 2)
            places = {self.source: act_bottom + 0.05 + tall / 2, self.drain: act_top - 0.05 - tall / 2}
            vias = max(1, int((tall - 0.1 + 0.22) / 0.41))
        else:
            tall, vias = 0.3, 1
            places = {self.source: act_bottom - 0.45, self.drain: act_bottom - 1.15}
        for index, strip in enumerate(strips):
            net = self.source if index % 2 == 0 else self.drain
            centre, x = places[net], strip.center().x
            column = vias * 0.19 + (vias - 1) * 0.22
            if height < 1.0:
                box("m1", strip.left, min(strip.bottom, centre - column / 2 - 0.05), strip.right, strip.bottom + 0.01)
            box("m1", x - 0.125, centre - column / 2 - 0.05, x + 0.125, centre + column / 2 + 0.05)
            for via in range(vias):
                square("v1", x, centre - column / 2 + 0.095 + via * 0.41, 0.19)
        for net, centre in places.items():
            box("m2", x0, centre - tall / 2, self.x1, centre + tall / 2)
            pin(net, x0, self.x1, centre)


def row(names):
    shares = {name: names.count(name) for name in names}
    segments = [Segment(name, shares[name]) for name in names]
    return segments, sum(segment.width for segment in segments) + GAP * (len(segments) - 1)


rows = {key: row(names) for key, names in ROWS.items()}
width = max(total for _, total in rows.values())
tops = {key: max(segment.height for segment in segments) + 0.51 for key, (segments, _) in rows.items()}

# nmos row, channel and two pmos rows
y_n = 0.0
channel = tops["n"] + 1.5
track_y, y = {}, channel + 0.8
for net in TRACKS:
    half = WIDE.get(net, 0.4) / 2
    track_y[net] = y + half
    y += 2 * half + TRACK_PITCH - 0.4
channel_top = y + 0.6
y_p1 = channel_top + 2.0
ntap_y = y_p1 + tops["p1"] + 1.25
y_p2 = ntap_y + 3.3
nwell_top = y_p2 + tops["p2"] + 0.7
for key, y0 in (("n", y_n), ("p1", y_p1), ("p2", y_p2)):
    segments, total = rows[key]
    x = (width - total) / 2
    for segment in segments:
        segment.place(x, y0)
        x += segment.width + GAP

# substrate and well ties
# The ntap1 is 1 um across because a narrower one breaks NBL.a.
tap_length = round(width - 2, 2)
ptap_y = y_n - 1.3 - 1.6
pcell("ptap1", 1.0, ptap_y - 1.0, w=um(tap_length), l="1u")
pcell("ntap1", 1.0, ntap_y, w=um(tap_length), l="1u")
for index in range(6):
    x = 4 + index * (tap_length - 6) / 5
    for y_tap, net in ((ptap_y - 0.5, "vss"), (ntap_y + 0.5, "vdd")):
        for dx in (-2, 0, 2):
            square("v1", x + dx, y_tap, 0.19)
        box("m2", x - 2.5, y_tap - 0.2, x + 2.5, y_tap + 0.2)
        pin(net, x - 2.5, x + 2.5, y_tap)
box("nwell", -0.5, y_p1 - 1.6, width + 0.5, nwell_top)

# cmfb capacitors below the substrate tie
for name, x_cap in (("cfp", width / 2 - 16.0), ("cfn", width / 2 + 4.0)):
    plate, bottom, w, l = CMFB[name]
    y_cap = ptap_y - 3.0 - l
    pcell("cmim", x_cap, y_cap, w=um(w), l=um(l))
    # top plate over an island of metal5 beside the bottom plate
    box("tm1", x_cap + w / 2, y_cap + 1.0, x_cap + w + 3.2, y_cap + 3.0)
    island = x_cap + w + 2.3
    square("tv1", island, y_cap + 2.0, 0.42)
    box("m5", island - 0.6, y_cap + 1.4, island + 0.6, y_cap + 2.6)
    square("v4", island, y_cap + 2.0, 0.19)
    box("m4", island - 0.6, y_cap + 1.6, island + 0.6, y_cap + 2.4)
    square("v3", island, y_cap + 2.0, 0.19)
    pin(plate, island - 0.3, island + 0.3, y_cap + 2.0, "m3", island)
    # bottom plate
    x_bottom = x_cap + w / 2
    square("v4", x_bottom, y_cap + 5.0, 0.19)
    box("m4", x_bottom - 0.6, y_cap + 4.6, x_bottom + 0.6, y_cap + 5.4)
    square("v3", x_bottom, y_cap + 5.0, 0.19)
    pin(bottom, x_bottom - 0.6, x_bottom + 0.6, y_cap + 5.0, "m3", x_bottom)

# capacitor array
# Bottom plates drop onto metal4 lines under each row, p lines leave on the left and n lines on the right.
# Top plates reach topmetal1 straps in the gaps between rows, tp and tn in turn. A dummy ties its top plate
# to its own bottom plate, and so to vss, through a topvia1 where its mim is cut back by 1.6 um.
columns, plan_rows = len(ARRAY[0].split()) + 2, len(ARRAY) + 2
cell_x, cell_y = UNIT + 2.5, UNIT + 5.6
array_width = columns * cell_x - 2.5
array_x = (width - array_width) / 2
array_y = nwell_top + 3.0
plan = [["D."] * columns] + [["D."] + line.split() + ["D."] for line in ARRAY] + [["D."] * columns]
plan.reverse()
lines_at = {"sbp": 1.5, "fbp": 3.75, "vss": 5.75, "fbn": 7.75, "sbn": 10.0}
straps = ["tp", "tn", "tp", "tn"]
strap_y = [array_y + (index + 1) * cell_y - 2.8 for index in range(plan_rows - 1)]
units = {}
for row_index, line in enumerate(plan):
    y0 = array_y + row_index * cell_y
    for column, kind in enumerate(line):
        x0 = array_x + column * cell_x
        centre = x0 + UNIT / 2
        if kind == "D.":
            side = -1 if column == 0 else 1
            shrink = 1.6
            pcell("cmim", x0 + (shrink if side < 0 else 0), y0, w=um(UNIT - shrink), l=um(UNIT))
            box("m5", x0 - 0.6, y0 - 0.6, x0 + UNIT + 0.6, y0 + UNIT + 0.6)
            edge = x0 + UNIT / 2
            outer = x0 + (-0.4 if side < 0 else UNIT + 0.4)
            box("tm1", edge, y0 + 4.75, outer, y0 + 6.75)
            square("tv1", outer - side * 0.7, y0 + 5.75, 0.42)
            bottom = "vss"
        else:
            pcell("cmim", x0, y0, w=um(UNIT), l=um(UNIT))
            plate, bottom = PLATES[kind]
            units[kind] = units.get(kind, 0) + 1
            below = row_index - 1
            channel_index = below if straps[below] == plate else row_index
            strap = strap_y[channel_index]
            box("tm1", centre - 1.5, y0 + UNIT / 2, centre + 1.5, strap)
        for dx in (-0.3, 0.3):
            for dy in (-0.3, 0.3):
                square("v4", centre + dx, y0 + lines_at[bottom] + dy, 0.19)
    for net, offset in lines_at.items():
        if row_index in (0, plan_rows - 1) and net != "vss":
            continue
        left = array_x - 6.5 if net in ("sbp", "fbp", "vss") else array_x
        right = array_x + array_width + 6.5 if net in ("sbn", "fbn", "vss") else array_x + array_width
        box("m4", left, y0 + offset - 0.5, right, y0 + offset + 0.5)
print("units", dict(sorted(units.items())))

# collectors beside the array
collectors = {"vss": -1.0, "fbp": -2.5, "sbp": -4.0, "tp": -6.0}
for net, offset in list(collectors.items()):
    for side, mirror in ((-1, net), (1, {"fbp": "fbn", "sbp": "sbn", "tp": "tn", "vss": "vss"}[net])):
        x = array_x + offset if side < 0 else array_x + array_width - offset
        if mirror in ("tp", "tn"):
            ends = [strap_y[index] for index, strap in enumerate(straps) if strap == mirror]
            for y_strap in ends:
                box("tm1", x - 1.5 if side < 0 else x + 1.5, y_strap - 1.0, array_x + (3 if side < 0 else array_width - 3), y_strap + 1.0)
                square("tv1", x, y_strap, 0.42)
                box("m5", x - 0.6, y_strap - 0.6, x + 0.6, y_strap + 0.6)
                square("v4", x, y_strap, 0.19)
                box("m4", x - 0.4, y_strap - 0.4, x + 0.4, y_strap + 0.4)
        else:
            ends = [array_y + row_index * cell_y + lines_at[mirror] for row_index in range(plan_rows)
                    if mirror == "vss" or 0 < row_index < plan_rows - 1]
        for y_end in ends:
            square("v3", x, y_end, 0.19)
        box("m3", x - 0.3, min(ends) - 0.3, x + 0.3, max(ends) + 0.3)
        pin(mirror, x - 0.3, x + 0.3, min(ends), "m3", x)

# top plate straps
for index, net in enumerate(straps):
    box("tm1", array_x + 3, strap_y[index] - 1.0, array_x + array_width - 3, strap_y[index] + 1.0)

# vertical metal3 wires
# Wires are placed on a 0.3 um grid, fixed ones first and then the narrowest ranges, and two wires share a
# column only where their spans are 0.5 um apart.
missing = {item["net"] for item in pins} - set(TRACKS)
assert not missing, f"no track for {sorted(missing)}"
wires = []


def clear(x, low, high):
    return all(abs(x - other) >= PITCH - 1e-6 or high + 0.5 < bottom or low - 0.5 > top_ for other, bottom, top_ in wires)


spans = {}
for item in sorted(pins, key=lambda item: (item["fixed"] is None, item["x1"] - item["x0"])):
    net, x0, x1, y_pin = item["net"], item["x0"], item["x1"], item["y"]
    y_track = track_y[net]
    low, high = min(y_pin, y_track) - 0.2, max(y_pin, y_track) + 0.2
    if item["fixed"] is not None:
        x = item["fixed"]
        assert clear(x, low, high), f"the {net} wire at {x:.2f} meets another"
    else:
        slots = [slot * PITCH / 2 for slot in range(int(2 * x0 / PITCH) - 2, int(2 * x1 / PITCH) + 3)]
        slots = [x for x in slots if x0 + 0.29 <= x <= x1 - 0.29 and clear(x, low, high)]
        assert slots, f"no room for the {net} wire at {x0:.2f}"
        x = min(slots, key=lambda x: abs(x - (x0 + x1) / 2))
    wires.append((x, low, high))
    if item["layer"] == "m2":
        square("v2", x, y_pin, 0.19)
    box("m3", x - 0.15, low, x + 0.15, high)
    square("v3", x, y_track, 0.19)
    spans.setdefault(net, []).append(x)

# tracks and port labels
for net in TRACKS:
    xs = spans[net]
    half = WIDE.get(net, 0.4) / 2
    left, right = min(xs) - 0.4, max(xs) + 0.4
    box("m4", left, track_y[net] - half, right, track_y[net] + half)
    if net in PORTS:
        top.shapes(L["m4_label"]).insert(db.DText(net, left + 0.3, track_y[net]))
# ports that mdac_core does not use
for index, net in enumerate(port for port in PORTS if port not in TRACKS):
    y_stub = channel + 0.6 + index * 1.2
    box("m4", -24.0, y_stub - 0.2, -21.0, y_stub + 0.2)
    top.shapes(L["m4_label"]).insert(db.DText(net, -23.7, y_stub))

bbox = top.dbbox()
print(f"mdac_core {bbox.width():.1f} x {bbox.height():.1f} um, area {bbox.area():.0f} um2")
out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mdac_core.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
