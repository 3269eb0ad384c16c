# Slice array layout
import os
import sys

import pya

OUT = "build/gds/slice_array.gds"
SLICES = 8

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "nwell": (31, 0), "tgo": (44, 0), "psd": (14, 0), "m3_pin": (30, 2), "m3_text": (30, 25),
}

# Routing grid: wires 0.2 um wide on a 0.42 um pitch, vias 0.19 um with 0.05 um end caps
WIRE = 0.2
PITCH = 0.42
CAP = 0.145
GAP = 0.4
GATE_Y = -0.43
WELL_SPACE = 1.8

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("slice_array")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def fail(message):
    # KLayout returns 0 for a SystemExit that carries a message, so exit with a number
    print(f"draw_slice_array: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, half):
    rect(cell, name, x - half, y - half, x + half, y + half)


def bbox(cell, name=None):
    if name is None:
        return cell.dbbox()
    return cell.dbbox_per_layer(layer[name])


class Template:
    """A device cell with its gate contacts and Via1 landings, and its terminals in local um"""

    def __init__(self, cell, pins):
        self.cell = cell
        self.pins = pins
        box = bbox(cell, "m1") + bbox(cell, "activ") + bbox(cell, "poly")
        self.left = box.left
        self.right = box.right
        self.width = box.right - box.left
        self.outline = bbox(cell)


templates = {}


def mos(kind, w, l, ng=1):
    key = (kind, w, l, ng)
    if key in templates:
        return templates[key]

    # place the kit's PCell alone, then wrap it
    print(f"  PCell {kind} w={w} l={l} ng={ng}", flush=True)
    device = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
    if device is None:
        fail(f"no PCell {kind} in SG13_dev")
    wrapper = layout.create_cell(f"{kind}_{w}_{l}_{ng}".replace(".", "p"))
    wrapper.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))

    strips = sorted({(b.left, b.bottom, b.right, b.top) for b in shapes_of(device, "m1")})
    fingers = sorted({(b.left, b.bottom, b.right, b.top) for b in shapes_of(device, "poly")})
    active_bottom = bbox(device, "activ").bottom
    if abs(active_bottom) > 1e-6:
        fail(f"{kind}: active does not start at y = 0")
    pins = []

    # land Via1 at the foot of each source and drain strip
    for index, (x1, y1, x2, _) in enumerate(strips):
        x = 0.5 * (x1 + x2)
        y = y1 + CAP
        rect(wrapper, "m1", x - 0.155, y1, x + 0.155, y1 + 0.31)
        square(wrapper, "via1", x, y, 0.095)
        pins.append(("s" if index % 2 == 0 else "d", x, y))

    # contact each gate below the active, beside the drain when the gate is too short for a drop of its own
    strip_x = [p[1] for p in pins]
    for x1, y1, x2, _ in fingers:
        x = 0.5 * (x1 + x2)
        length = x2 - x1
        if min(abs(x - s) for s in strip_x) >= 0.41:
            pad = max(0.3, length)
            rect(wrapper, "poly", x - pad / 2, GATE_Y - 0.15, x + pad / 2, GATE_Y + 0.15)
            rect(wrapper, "poly", x1, GATE_Y, x2, y1)
        else:
            contact = max(strip_x) + 0.42
            rect(wrapper, "poly", x1, GATE_Y - 0.15, x2, y1)
            rect(wrapper, "poly", x1, GATE_Y - 0.15, contact + 0.15, GATE_Y + 0.15)
            x = contact
        square(wrapper, "cont", x, GATE_Y, 0.08)
        square(wrapper, "m1", x, GATE_Y, 0.155)
        square(wrapper, "via1", x, GATE_Y, 0.095)
        pins.append(("g", x, GATE_Y))

    template = Template(wrapper, pins)
    templates[key] = template
    return template


def tap(kind):
    if kind in templates:
        return templates[kind]
    print(f"  PCell {kind}", flush=True)
    params = {"w": "1u", "l": "1u"} if kind == "ntap1" else {}
    device = layout.create_cell(kind, "SG13_dev", params)
    if device is None:
        fail(f"no PCell {kind} in SG13_dev")
    wrapper = layout.create_cell(f"{kind}_wrap")
    wrapper.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    metal = bbox(device, "m1")
    x = metal.center().x
    y = metal.bottom + CAP
    square(wrapper, "via1", x, y, 0.095)
    template = Template(wrapper, [("t", x, y)])
    templates[kind] = template
    return template


def shapes_of(cell, name):
    return [s.dbbox() for s in cell.shapes(layer[name]).each() if s.is_box()]


class Row:
    """Devices on one baseline, whose terminals drop into the channel below"""

    def __init__(self, name):
        self.name = name
        self.items = []
        self.x = 0.0
        self.pins = []
        self.y = 0.0
        self.top = self.bottom = 0.0

    def skip(self, distance):
        self.x += distance

    def add(self, template, nets, mirror=False, gap=GAP):
        x = snap(self.x + gap - template.left if self.items else self.x - template.left)
        self.items.append((template, nets, mirror, x))
        self.x = x + template.left + template.width
        return self.items[-1]

    def place(self, y):
        self.y = y
        for template, nets, mirror, x in self.items:
            trans = placement(template, mirror, x, y)
            top.insert(pya.DCellInstArray(template.cell.cell_index(), trans))
        self.pins = row_pins(self, y)


def placement(template, mirror, x, y):
    if mirror:
        return pya.DTrans(pya.DTrans.M90, x + template.left + template.right, y)
    return pya.DTrans(x, y)


def row_pins(row, y):
    pins = []
    for template, nets, mirror, x in row.items:
        trans = placement(template, mirror, x, y)
        for role, px, py in template.pins:
            point = trans * pya.DPoint(px, py)
            pins.append((nets[role], point.x, point.y))
    return pins


# nets of one slice
def slice_nets(k):
    def net(name):
        return f"s{k}_{name}"
    return {
        "VIP": "VIP", "VIN": "VIN", "VOP": "VOP", "VON": "VON", "VBP": "VBP", "VCP": "VCP",
        "VCN": "VCN", "VDD": "VDD", "VSS": "VSS", "EN": f"EN{k}", "ENB": f"ENB{k}",
        "FLP": f"FLP{k}", "FLPB": f"FLPB{k}",
        **{name: net(name) for name in
           ("gp", "gn", "dn1", "dn2", "dp1", "dp2", "tail", "h1", "h2", "cn", "tg")},
    }


def terminals(drain, gate, source):
    return {"d": drain, "g": gate, "s": source}


print("drawing slice_array", flush=True)
nets = [slice_nets(k) for k in range(SLICES)]

# PMOS input islands: one unit of each input of one slice per well, stacked, with the upper unit
# shifted by 0.5 um so that the two units' Metal2 drops never share a track
def island():
    unit = mos("pmosHV", "3u", "4u")
    well_tap = tap("ntap1")
    wrapper = layout.create_cell("pmos_island")
    pins = []
    centres = {}
    middle = bbox(unit.cell, "activ").center()
    for level, (dx, dy) in (("1", (0.0, 0.0)), ("2", (0.5, 4.0))):
        wrapper.insert(pya.DCellInstArray(unit.cell.cell_index(), pya.DTrans(dx, dy)))
        pins += [(role + level, x + dx, y + dy) for role, x, y in unit.pins]
        centres[level] = pya.DPoint(middle.x + dx, middle.y + dy)
    tap_x = 0.5 + unit.right + 0.7 - well_tap.left
    wrapper.insert(pya.DCellInstArray(well_tap.cell.cell_index(), pya.DTrans(tap_x, 0.0)))
    pins += [(role, x + tap_x, y) for role, x, y in well_tap.pins]
    implant = bbox(unit.cell, "psd")
    rect(wrapper, "psd", implant.left, implant.bottom, implant.right + 0.5, implant.top + 4.0)
    active = bbox(wrapper, "activ")
    for name in ("nwell", "tgo"):
        rect(wrapper, name, active.left - 0.62, active.bottom - 0.62, active.right + 0.62, active.top + 0.62)
    template = Template(wrapper, pins)
    template.centres = centres
    return template


def unit_pins(level, drain, gate, source):
    return {"d" + level: drain, "g" + level: gate, "s" + level: source}


# Slices run 0 to 7 and back between two dummy islands. The right half has its two units
# swapped, so each input's two units are point-symmetric about the array centre. No island is
# mirrored, which keeps every unit in the same orientation.
print("PMOS input islands", flush=True)
pmos_island = island()
row_p = Row("pmos")
order = list(range(SLICES)) + list(reversed(range(SLICES)))
slots = [None] + order + [None]
for position, k in enumerate(slots):
    swapped = position >= len(slots) // 2
    if k is None:
        pins = {role: "VDD" for role in ("d1", "g1", "s1", "d2", "g2", "s2", "t")}
    else:
        n = nets[k]
        first = ("2", "1") if swapped else ("1", "2")
        pins = {"t": n["tail"],
                **unit_pins(first[0], n["dp1"], n["gp"], n["tail"]),
                **unit_pins(first[1], n["dp2"], n["gn"], n["tail"])}
    row_p.add(pmos_island, pins, gap=WELL_SPACE + 2 * 0.62)

# NMOS inputs and flip switches
print("NMOS row", flush=True)
nmos_unit = mos("nmos", "1u", "1u")
nmos_unit.centres = {"": bbox(nmos_unit.cell, "activ").center()}
ptap = tap("ptap1")
row_n = Row("nmos")
row_n.add(ptap, {"t": "VSS"})
core = []
for k in range(SLICES):
    core += [("dn1", k), ("dn2", k)]
# mirror the unit order about the centre, with two dummies at each end and taps every nine units
core = core + list(reversed(core))
units = [None, None] + core + [None, None]
for position, slot in enumerate(units):
    if position and position % 9 == 0:
        row_n.add(ptap, {"t": "VSS"}, gap=0.8)
        gap = 0.8
    else:
        gap = 0.8 if position == 0 else GAP
    if slot is None:
        pins = terminals("VSS", "VSS", "VSS")
    else:
        name, k = slot
        n = nets[k]
        pins = terminals(n[name], n["gp"] if name == "dn1" else n["gn"], "VSS")
    row_n.add(nmos_unit, pins, gap=gap)
row_n.add(ptap, {"t": "VSS"}, gap=0.8)

switch = mos("nmosHV", "1u", "0.45u")
row_n.skip(1.2)
tgo_start = row_n.x
row_n.add(ptap, {"t": "VSS"})
for k in range(SLICES):
    n = nets[k]
    row_n.add(switch, terminals("VIP", n["FLPB"], n["gp"]), gap=0.6)
    row_n.add(switch, terminals("VIN", n["FLPB"], n["gn"]), gap=0.6)
    row_n.add(switch, terminals("VIP", n["FLP"], n["gn"]), gap=0.6)
    row_n.add(switch, terminals("VIN", n["FLP"], n["gp"]), gap=0.6)
    if k % 2 == 1:
        row_n.add(ptap, {"t": "VSS"}, gap=0.8)
tgo_end = row_n.x

# Cascodes, tails and enables in one column per slice, thin NMOS above thin PMOS
print("slice columns", flush=True)
cascode_n = mos("nmos", "1u", "1u")
enable_n = mos("nmos", "0.15u", "0.13u")
output_switch = mos("nmos", "0.3u", "0.13u")
cascode_p = mos("pmos", "4u", "1u")
tail = mos("pmos", "2u", "2u", 4)
enable_p = mos("pmos", "0.15u", "0.13u")
ntap = tap("ntap1")
row_m = Row("nmos_thin")
row_q = Row("pmos_thin")
COLUMN = 22.0
for k in range(SLICES):
    n = nets[k]
    for row in (row_m, row_q):
        if row.x > k * COLUMN:
            fail(f"slice column {k} overlaps in row {row.name}")
        row.x = k * COLUMN
    row_m.add(ptap, {"t": "VSS"})
    row_m.add(cascode_n, terminals(n["h1"], n["cn"], n["dn1"]), gap=0.8)
    row_m.add(cascode_n, terminals(n["h2"], n["cn"], n["dn2"]))
    row_m.add(enable_n, terminals(n["tg"], n["EN"], "VBP"))
    row_m.add(enable_n, terminals(n["cn"], n["EN"], "VCN"))
    row_m.add(enable_n, terminals(n["cn"], n["ENB"], "VSS"))
    row_m.add(output_switch, terminals(n["h2"], n["FLPB"], "VOP"))
    row_m.add(output_switch, terminals(n["h1"], n["FLPB"], "VON"))
    row_m.add(output_switch, terminals(n["h1"], n["FLP"], "VOP"))
    row_m.add(output_switch, terminals(n["h2"], n["FLP"], "VON"))
    row_q.add(ntap, {"t": "VDD"})
    row_q.add(cascode_p, terminals(n["h1"], "VCP", n["dp1"]), gap=0.7)
    row_q.add(cascode_p, terminals(n["h2"], "VCP", n["dp2"]))
    row_q.add(tail, terminals(n["tail"], n["tg"], "VDD"))
    row_q.add(enable_p, terminals(n["tg"], n["ENB"], "VBP"))
    row_q.add(enable_p, terminals(n["tg"], n["EN"], "VDD"))
    row_q.add(enable_p, terminals(n["cn"], n["ENB"], "VCN"))
row_m.add(ptap, {"t": "VSS"}, gap=0.8)
row_q.add(ntap, {"t": "VDD"}, gap=0.7)

rows = [row_p, row_n, row_m, row_q]

# Centre the rows on the widest
width = max(row.x for row in rows)
for row in rows:
    shift = snap((width - row.x) / 2)
    row.items = [(template, nets_, mirror, x + shift) for template, nets_, mirror, x in row.items]
    row.x += shift
    if row is row_n:
        tgo_start += shift
        tgo_end += shift
pmos_items = [item for item in row_q.items if item[0] is not ntap]
psd_groups = [pmos_items[6 * k:6 * k + 6] for k in range(SLICES)]

# Route each row into a channel of Metal3 tracks below it, packed by left edge
print("routing", flush=True)
for row in rows:
    row.top = max(t.outline.top for t, _, _, _ in row.items)
    row.bottom = min(t.outline.bottom for t, _, _, _ in row.items)

# Find the channels of each net from the terminals' x alone
pins_by_row = [row_pins(row, 0.0) for row in rows]
rows_of_net = {}
for index, pins in enumerate(pins_by_row):
    for net, x, _ in pins:
        rows_of_net.setdefault(net, set()).add(index)

# Give each net in more than one channel a Metal4 riser of its own
risers = {}
taken = set()
for net in sorted(rows_of_net, key=lambda n: (-len(rows_of_net[n]), n)):
    if len(rows_of_net[net]) < 2:
        continue
    spans = []
    for pins in pins_by_row:
        xs = [x for n, x, _ in pins if n == net]
        if xs:
            spans.append((min(xs), max(xs)))

    # the riser goes where it stretches the tracks least
    def stretch(x):
        return sum(max(0.0, low - x, x - high) for low, high in spans)
    best = min((x for span in spans for x in span), key=stretch)
    slot = round(best / PITCH)
    nearest = sorted(range(int(width / PITCH) + 1), key=lambda c: (abs(c - slot), -c))
    candidate = next(c for c in nearest if c not in taken)
    taken.add(candidate)
    risers[net] = candidate * PITCH


# The gate tracks of a slice run the length of their row. Packed by left edge alone they sat
# beside other nets of the slice unevenly (in one slice 35 fF from gp to the tail against 4 fF
# from gn), and a chopped array then showed an offset of about 1 mV that no device mismatch
# makes. So each slice's tracks get their own channel tracks in a mirrored order, gp and gn side
# by side, each beside the drain of its own half, and no other net reuses those tracks.
PAIR_TRACKS = {0: ("tail", "dp1", "gp", "gn", "dp2"), 1: ("dn1", "gp", "gn", "dn2")}


def pack(pins, index):
    spans = {}
    for net, x, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, x in risers.items():
        if index in rows_of_net[net]:
            low, high = spans[net]
            spans[net] = (min(low, x), max(high, x))
    # stretch lone landings to the Metal3 minimum area
    for net, (low, high) in spans.items():
        if high - low < 0.6:
            middle = 0.5 * (low + high)
            spans[net] = (middle - 0.3, middle + 0.3)
    rank = {}
    for k in range(SLICES):
        for order, name in enumerate(PAIR_TRACKS.get(index, ())):
            if f"s{k}_{name}" in spans:
                rank[f"s{k}_{name}"] = (k, order)
    group_low = {}
    for net, (k, _) in rank.items():
        group_low[k] = min(group_low.get(k, spans[net][0]), spans[net][0])

    def key(item):
        net, (low, _) = item
        if net in rank:
            k, order = rank[net]
            return (group_low[k], 0, order, net)
        return (low, 1, 0, net)
    tracks = []
    assigned = {}
    for net, (low, high) in sorted(spans.items(), key=key):
        if net in rank:
            tracks.append(float("inf"))
            assigned[net] = len(tracks) - 1
            continue
        for number, end in enumerate(tracks):
            if end + 2 * CAP + 0.25 <= low:
                tracks[number] = high
                assigned[net] = number
                break
        else:
            tracks.append(high)
            assigned[net] = len(tracks) - 1
    return spans, assigned, len(tracks)


track_y = {}
y = 0.0
for index, row in enumerate(rows):
    y -= row.top
    row.place(y)
    spans, assigned, count = pack(row.pins, index)
    first = y + row.bottom - 0.6
    print(f"  row {row.name}: {len(row.items)} cells, {row.x:.1f} um wide, {count} tracks", flush=True)

    # draw the Metal2 drops and Metal3 tracks
    for net, (low, high) in spans.items():
        level = first - assigned[net] * PITCH
        track_y[(index, net)] = level
        rect(top, "m3", low - CAP, level - WIRE / 2, high + CAP, level + WIRE / 2)
    for net, x, py in row.pins:
        level = track_y[(index, net)]
        rect(top, "m2", x - WIRE / 2, level - CAP, x + WIRE / 2, py + CAP)
        square(top, "via2", x, level, 0.095)
    y = first - (count - 1) * PITCH - 0.6

# Check that each input's units share the centre of their array
for row, template in ((row_p, pmos_island), (row_n, nmos_unit)):
    groups = {}
    for item, nets_, mirror, x in row.items:
        if item is template:
            for level, centre in template.centres.items():
                if nets_["g" + level] not in ("VDD", "VSS"):
                    point = placement(item, mirror, x, row.y) * centre
                    groups.setdefault(nets_["g" + level], []).append(point)
    points = [point for group in groups.values() for point in group]
    middle = pya.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
    worst = 0.0
    for group in groups.values():
        centroid = pya.DPoint(sum(p.x for p in group) / len(group), sum(p.y for p in group) / len(group))
        worst = max(worst, centroid.distance(middle))
    print(f"  {row.name} inputs: {len(groups)} in {len(points)} units, centroids within {worst * 1000:.1f} nm",
          flush=True)
    if worst > 0.005:
        fail(f"{row.name} inputs do not share the array centre")

# Join the channels of each net on its riser
for net, x in risers.items():
    levels = [track_y[(index, net)] for index in rows_of_net[net]]
    rect(top, "m4", x - WIRE / 2, min(levels) - CAP, x + WIRE / 2, max(levels) + CAP)
    for level in levels:
        square(top, "via3", x, level, 0.095)

# Cover the flip switches with thick oxide, the thin PMOS with one well on VDD
print("wells", flush=True)
rect(top, "tgo", tgo_start - 0.3, row_n.y - 0.9, tgo_end + 0.3, row_n.y + 1.52)
well = pya.DBox()
for template, _, mirror, x in row_q.items:
    well += placement(template, mirror, x, row_q.y) * template.outline
rect(top, "nwell", well.left, row_q.y + row_q.bottom - 0.3, well.right, row_q.y + row_q.top)
for group in psd_groups:
    implant = pya.DBox()
    for template, _, mirror, x in group:
        implant += placement(template, mirror, x, row_q.y) * bbox(template.cell, "psd")
    rect(top, "psd", implant.left, implant.bottom, implant.right, implant.top)

# Label each port on its Metal3 track
ports = ["VIP", "VIN", "VOP", "VON"] + [f"EN{k}" for k in range(SLICES)] + \
    [f"ENB{k}" for k in range(SLICES)] + [f"FLP{k}" for k in range(SLICES)] + \
    [f"FLPB{k}" for k in range(SLICES)] + ["VBP", "VCP", "VCN", "VDD", "VSS"]
for port in ports:
    index = min(i for i in rows_of_net[port])
    level = track_y[(index, port)]
    x = min(px for n, px, _ in rows[index].pins if n == port)
    rect(top, "m3_pin", x - 0.1, level - 0.1, x + 0.1, level + 0.1)
    top.shapes(layer["m3_text"]).insert(pya.DText(port, pya.DTrans(x, level)))

box = top.dbbox()
print(f"slice_array: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2", flush=True)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}", flush=True)
