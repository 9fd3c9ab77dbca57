import sys

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
PINS = {"met2": (69, 16), "met3": (70, 16)}

# RULES AND PITCHES (nm)
SD = 360  # source and drain strip between gates
STRAP_GAP = 400  # diffusion edge to gate strap
STRAP = 370
RISER = 290
TRACK = 300
TRACK_PITCH = 600
SPINE = 400
SPINE_PITCH = 800
ISLAND_GAP = 1600
TAP_HEIGHT = 410
TAP_TO_DIFF = 1400
CHANNEL_GAP = 1000  # tallest diffusion to the first track
BAND_GAP = 600
CAP = 27400
HEAD = 2080
SEGMENT_PITCH = 1000

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("residue_amp")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_index = {name: layout.layer(*spec) for name, spec in PINS.items()}


def snap(value):
    return int(round(value / 5.0)) * 5


def box(name, x0, y0, x1, y1):
    top.shapes(index[name]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    half = size // 2
    box(name, x - half, y - half, x - half + size, y - half + size)


def spread(start, end, size, space, margin):
    """Centres of a row of cuts that fits between start and end."""
    count = max(1, (end - start - 2 * margin + space) // (size + space))
    used = count * size + (count - 1) * space
    first = snap(start + (end - start - used) / 2) + size // 2
    return [first + i * (size + space) for i in range(count)]


def via_stack(x, y):
    square("via1", x, y, 150)
    square("via2", x, y, 200)
    box("met1", x - 160, y - 160, x + 160, y + 160)
    box("met2", x - 185, y - 160, x + 185, y + 160)
    box("met3", x - 200, y - 200, x + 200, y + 200)


# NETS
# Each net collects the lower ends of its metal1 risers, band by band, and
# the routing section below joins them.
points = {}


def reach(net, band, x, y):
    points.setdefault(net, []).append((band, x, y))


# TRANSISTORS
class Island:
    def __init__(self, kind, length, width, columns, gates, dummies=False):
        self.kind, self.length, self.width = kind, length, width
        self.columns, self.gates, self.dummies = columns, gates, dummies
        self.size = len(columns) * SD + len(gates) * length

    def draw(self, x0, y0, band):
        length, width = self.length, self.width
        x1, y1 = x0 + self.size, y0 + width
        box("diff", x0, y0, x1, y1)
        box("nsdm" if self.kind == "n" else "psdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)

        # source and drain strips
        for j, net in enumerate(self.columns):
            xc = x0 + j * (SD + length) + SD // 2
            for y in spread(y0, y1, 170, 170, 80):
                square("licon", xc, y, 170)
            box("li", xc - 85, y0, xc + 85, y1)
            for y in spread(y0 + 40, y1, 170, 190, 60):
                square("mcon", xc, y, 170)
            reach(net, band, xc, y0 + 40)

        # gates and their straps, first net above and second net below
        nets = list(dict.fromkeys(self.gates))
        finger_x = [x0 + SD + k * (SD + length) for k in range(len(self.gates))]
        for net, xg in zip(self.gates, finger_x):
            if net == nets[0]:
                box("poly", xg, y0 - 130, xg + length, y1 + STRAP_GAP + STRAP)
            else:
                box("poly", xg, y0 - STRAP_GAP - STRAP, xg + length, y1 + 130)
        for side, net in enumerate(nets):
            xs = [xg for n, xg in zip(self.gates, finger_x) if n == net]
            if side == 0:
                riser = x1 + 350
                left, right = xs[0], riser + 200
                bottom = y1 + STRAP_GAP
            else:
                riser = x0 - 350
                left, right = riser - 200, xs[-1] + length
                bottom = y0 - STRAP_GAP - STRAP
            box("poly", left, bottom, right, bottom + STRAP)
            box("npc", left, bottom, right, bottom + STRAP)
            centre = bottom + STRAP // 2
            for x in spread(left, right, 170, 170, 100):
                square("licon", x, centre, 170)
            box("li", left + 15, centre - 85, right - 15, centre + 85)
            square("mcon", riser, centre, 170)
            reach(net, band, riser, centre - 145)

        if self.dummies:
            box("poly", x0 - 200 - length, y0 - 130, x0 - 200, y1 + 130)
            box("poly", x1 + 200, y0 - 130, x1 + 200 + length, y1 + 130)
        return x1


def alternate(count, inner, outer):
    return [outer if j % 2 == 0 else inner for j in range(count + 1)]


def centroid_pair(units, a_drain, b_drain, a_gate, b_gate):
    """Two-finger units in ABBA order with the common source between them."""
    columns, gates = ["tail"], []
    for u in range(units):
        first = (u % 4) in (0, 3)
        columns += [a_drain if first else b_drain, "tail"]
        gates += [a_gate if first else b_gate] * 2
    return columns, gates


pair_columns, pair_gates = centroid_pair(16, "foldp", "foldn", "inp", "inn")

ROWS = [
    ("n", "vss", ISLAND_GAP, [
        Island("n", 1000, 8000, ["vbcm", "vss", "vbcm", "vss"], ["vbcm"] * 3),
        Island("n", 1000, 6000, ["vbpc", "vss"], ["ibias"]),
        Island("n", 1000, 10000, ["vbp", "vss"], ["ibias"]),
        Island("n", 1000, 10000, ["vss", "ibias"], ["ibias"]),
        Island("n", 1000, 10000, ["vss", "vbpo"], ["ibias"]),
        Island("n", 1000, 8750, ["vbl", "vss", "vbl"], ["ibias"] * 2),
        Island("n", 350, 7000, ["nshift", "vbnc"], ["vbnc"]),
        Island("n", 500, 8000, ["srefdeg", "vsink"], ["vsink"]),
        Island("n", 500, 8000, ["baldeg", "vbal"], ["vbal"]),
    ]),
    ("n", "vss", ISLAND_GAP, [
        Island("n", 500, 8000, alternate(5, "foldp", "sinkdegp")[:6], ["vsink"] * 5),
        Island("n", 500, 8000, alternate(5, "foldn", "sinkdegn")[:6][::-1], ["vsink"] * 5),
    ]),
    ("n", "vss", ISLAND_GAP, [
        Island("n", 500, 12000, alternate(4, "outp", "vss"), ["firstp"] * 4),
        Island("n", 350, 12250, ["foldn", "firstn", "foldn"], ["vbnc"] * 2),
        Island("n", 350, 12250, ["firstp", "foldp", "firstp", "foldp", "firstp"], ["vbnc"] * 4),
        Island("n", 350, 12250, ["foldn", "firstn", "foldn"], ["vbnc"] * 2),
        Island("n", 500, 12000, alternate(4, "outn", "vss"), ["firstn"] * 4),
    ]),
    ("p", "vdd", ISLAND_GAP, [
        Island("p", 300, 8000, ["vdd", "pdiode"], ["pdiode"]),
        Island("p", 1000, 10000, ["vdd", "vbnc"], ["vbp"]),
        Island("p", 1000, 10000, ["vbp", "vdd", "vbp"], ["vbp"] * 2),
        Island("p", 1000, 11700, alternate(10, "vdd", "tail"), ["vbp"] * 10),
        Island("p", 1000, 4000, ["vdd", "vbcm"], ["vbp"]),
        Island("p", 500, 10000, ["vbpo", "vdd", "vbpo"], ["vbpo"] * 2),
        Island("p", 1000, 12800, alternate(5, "vdd", "tailc"), ["vbp"] * 5),
        Island("p", 500, 10000, ["lrefdeg", "vbl"], ["vbl"]),
        Island("p", 500, 10000, ["topp", "loaddegp", "topp"], ["vbl"] * 2),
        Island("p", 500, 10000, ["topn", "loaddegn", "topn"], ["vbl"] * 2),
    ]),
    ("p", "vdd", ISLAND_GAP, [
        Island("p", 500, 10000, alternate(16, "outp", "vdd"), ["vbpo"] * 16),
        Island("p", 300, 7500, ["firstn", "topn", "firstn"], ["vbpc"] * 2),
        Island("p", 300, 7500, ["firstp", "topp", "firstp", "topp", "firstp"], ["vbpc"] * 4),
        Island("p", 300, 7500, ["firstn", "topn", "firstn"], ["vbpc"] * 2),
        Island("p", 500, 10000, alternate(16, "outn", "vdd"), ["vbpo"] * 16),
    ]),
    ("p", None, 4000, [
        Island("p", 150, 10500, pair_columns, pair_gates, dummies=True),
        Island("p", 150, 5000, ["vsink", "tailc", "vbal", "tailc", "vsink", "tailc", "vbal", "tailc", "vsink"],
               ["cmc", "vbcm", "vbcm", "cmc", "cmc", "vbcm", "vbcm", "cmc"], dummies=True),
    ]),
]
WELL_TAPS = ["tail", "tailc"]  # one well each in the last row


# RESISTORS
# Each poly resistor is folded into equal segments joined in local
# interconnect, centred on the same axis and stacked. Each extra head adds
# about 0.6 kOhm of contact resistance, under 2% of either long resistor.
# Every riser gets its own x, because the risers of a lower resistor pass
# over the heads of those above it.
risers_used = []


def riser_x(low, high):
    for x in range(snap(low + 200), high - 199, 10):
        if all(abs(x - used) >= 440 for used in risers_used):
            risers_used.append(x)
            return x
    raise SystemExit("no riser position left on a resistor head")


def resistor(first, last, segments, y, length, band):
    xs, xe = -snap(length / 2), snap(length / 2)
    heads = {"left": (xs - HEAD, xs + 80), "right": (xe - 80, xe + HEAD)}
    centres = [y + i * SEGMENT_PITCH for i in range(segments)]
    for yc in centres:
        box("poly", xs - HEAD, yc - 175, xe + HEAD, yc + 175)
        box("polyres", xs, yc - 175, xe, yc + 175)
        box("licon", xs - 2000, yc - 95, xs, yc + 95)
        box("licon", xe, yc - 95, xe + 2000, yc + 95)
        for hx0, hx1 in heads.values():
            box("li", hx0, yc - 175, hx1, yc + 175)
    low, high = centres[0] - 175, centres[-1] + 175
    box("rpm", xs - HEAD - 200, low - 460, xe + HEAD + 200, high + 460)
    box("psdm", xs - HEAD - 200, low - 460, xe + HEAD + 200, high + 460)
    box("npc", xs - HEAD - 95, low - 95, xe + HEAD + 95, high + 95)

    # heads joined in pairs at alternate ends
    for i in range(segments - 1):
        hx0, hx1 = heads["right" if i % 2 == 0 else "left"]
        box("li", hx0, centres[i] + 175, hx1, centres[i + 1] - 175)
    ends = ((0, first, "left"), (segments - 1, last, "left" if segments % 2 == 0 else "right"))
    for i, net, side in ends:
        x = riser_x(*heads[side])
        square("mcon", x, centres[i], 170)
        reach(net, band, x, centres[i] - 145)
    return high + 460


def tap_strip(kind, net, x0, x1, y):
    box("tap", x0, y, x1, y + TAP_HEIGHT)
    box("psdm" if kind == "n" else "nsdm", x0 - 125, y - 125, x1 + 125, y + TAP_HEIGHT + 125)
    centre = y + TAP_HEIGHT // 2
    for x in spread(x0, x1, 170, 170, 100):
        square("licon", x, centre, 170)
    box("li", x0 + 20, centre - 85, x1 - 20, centre + 85)
    for x in spread(x0 + 40, x1 - 40, 170, 190, 60):
        square("mcon", x, centre, 170)
    box("met1", x0 + 40, centre - 160, x1 - 40, centre + 160)
    taps.setdefault(net, []).append((x0 + 40, x1 - 40, centre))


# PLACEMENT
# Every band is a tap strip, a row of islands and a channel of metal2 tracks
# above it. Source, drain and gate wires rise in metal1 to their own track,
# and nets that leave a band run in metal3 spines.
taps = {}
track_y = {}


def channel(band, floor):
    nets = sorted({net for net, found in points.items() for b, x, y in found if b == band})
    for k, net in enumerate(nets):
        track_y[(band, net)] = floor + k * TRACK_PITCH
    return floor + len(nets) * TRACK_PITCH


# first net, last net, segments, total length (nm)
RESISTORS = [
    ("vbpc", "pdiode", 4, 134000),
    ("nshift", "vss", 4, 77000),
    ("srefdeg", "vss", 1, 11250),
    ("baldeg", "vss", 1, 11250),
    ("vdd", "lrefdeg", 1, 12600),
    ("sinkdegp", "vss", 1, 2250),
    ("sinkdegn", "vss", 1, 2250),
    ("vdd", "loaddegp", 1, 6300),
    ("vdd", "loaddegn", 1, 6300),
]
edge = 635
for first, last, segments, length in RESISTORS:
    edge = resistor(first, last, segments, edge, length // segments, 0) + 2000
edge -= 2000
ceiling = channel(0, edge + CHANNEL_GAP)

wells = []
for band, (kind, tap_net, gap, islands) in enumerate(ROWS, start=1):
    total = sum(island.size for island in islands) + gap * (len(islands) - 1)
    x = snap(-total / 2)
    y_tap = ceiling + BAND_GAP
    y0 = y_tap + TAP_TO_DIFF
    spans = []
    for island in islands:
        x1 = island.draw(x, y0, band)
        spans.append((x, x1))
        x = x1 + gap
    highest = max(island.width for island in islands)
    if tap_net:
        tap_strip(kind, tap_net, spans[0][0] - 500, spans[-1][1] + 500, y_tap)
        if kind == "p":
            wells.append([spans[0][0] - 800, y_tap - 300, spans[-1][1] + 800, y0 + highest + 400])
    else:
        for net, (x0, x1) in zip(WELL_TAPS, spans):
            tap_strip(kind, net, x0 - 500, x1 + 500, y_tap)
            wells.append([x0 - 800, y_tap - 300, x1 + 800, y0 + highest + 400])
    ceiling = channel(band, y0 + highest + CHANNEL_GAP)

# WELLS
# one well holds every pfet on vdd
box("nwell", min(wells[0][0], wells[1][0]), wells[0][1], max(wells[0][2], wells[1][2]), wells[1][3])
for well in wells[2:]:
    box("nwell", *well)

# COMPENSATION CAPACITORS
# Cc of each side has its bottom plate on the folding node and its top plate
# on the output, mirrored about the centre line.
CC_BOTTOM = ("foldp", "foldn")
CC_TOP = ("outp", "outn")
cap_bottom = ceiling + 2000
caps = {"p": -1500 - CAP, "n": 1500}
for side, cx in caps.items():
    box("capm", cx, cap_bottom, cx + CAP, cap_bottom + CAP)
    box("met3", cx - 200, cap_bottom - 200, cx + CAP + 200, cap_bottom + CAP + 200)
    box("met4", cx + 200, cap_bottom + 200, cx + CAP - 200, cap_bottom + CAP - 200)
    for x in range(cx + 500, cx + CAP - 400, 400):
        for y in range(cap_bottom + 500, cap_bottom + CAP - 400, 400):
            square("via3", x, y, 200)

# SPINES
# Folding-node spines run into their bottom plates, and output spines stop
# 1.6 um short of the capm, which Magic wants clear of other metal3.
limits = {
    CC_BOTTOM[0]: (caps["p"] + 800, caps["p"] + 5600), CC_TOP[0]: (caps["p"] + 7400, caps["p"] + 12200),
    CC_TOP[1]: (caps["n"] + 800, caps["n"] + 5600), CC_BOTTOM[1]: (caps["n"] + 7400, caps["n"] + 12200),
}
for net, found in taps.items():
    limits[net] = (max(x0 for x0, x1, y in found) + 400, min(x1 for x0, x1, y in found) - 400)

# An n-side net takes the mirror image of its p-side partner where it can.
spines = {}
order = sorted(points, key=lambda net: (net in ("vdd", "vss"), net not in limits,
                                        net.rstrip("pn"), net[-1] == "n", net))
for net in order:
    bands_used = {b for b, x, y in points[net]}
    if len(bands_used) < 2 and net not in taps and net not in CC_TOP + CC_BOTTOM:
        continue
    ys = [track_y[(b, net)] + TRACK // 2 for b in bands_used] + [y for x0, x1, y in taps.get(net, [])]
    low, high = min(ys) - 300, max(ys) + 300
    if net in CC_BOTTOM:
        high = cap_bottom + 1000
    if net in CC_TOP:
        high = cap_bottom - 1600
    xs_found = [x for b, x, y in points[net]]
    preferred = sum(xs_found) / len(xs_found)
    left, right = limits.get(net, (-10 ** 9, 10 ** 9))
    slots = [k * SPINE_PITCH for k in range(-40, 41) if left <= k * SPINE_PITCH <= right]
    slots.sort(key=lambda s: abs(s - preferred))
    if net.endswith("p") and net[:-1] + "n" in points:
        slots = [slot for slot in slots if slot]
    partner = spines.get(net[:-1] + "p") if net.endswith("n") else None
    if partner and -partner[0] in slots:
        slots.insert(0, -partner[0])
    for slot in slots:
        if all(s != slot or high + 800 < lo or hi + 800 < low for s, lo, hi in spines.values()):
            break
    else:
        raise SystemExit(f"no spine slot for {net}")
    spines[net] = (slot, low, high)
    box("met3", slot - SPINE // 2, low, slot + SPINE // 2, high)

for net in CC_TOP:
    x, y = spines[net][0], cap_bottom - 1800
    square("via3", x, y, 200)
    box("met4", x - 300, y - 300, x + 300, cap_bottom + 300)

# TRACKS AND RISERS
for (band, net), ty in track_y.items():
    xs_found = [x for b, x, y in points[net] if b == band]
    if net in spines:
        xs_found.append(spines[net][0])
        square("via2", spines[net][0], ty + TRACK // 2, 200)
    box("met2", min(xs_found) - 300, ty, max(xs_found) + 300, ty + TRACK)
    for b, x, y in points[net]:
        if b == band:
            box("met1", x - RISER // 2, y, x + RISER // 2, ty + TRACK // 2 + 160)
            square("via1", x, ty + TRACK // 2, 150)

for net, found in taps.items():
    for x0, x1, y in found:
        via_stack(spines[net][0], y)

# PORTS
for net in ("inp", "inn", "outp", "outn", "cmc", "vbcm", "ibias", "vdd", "vss"):
    if net in spines:
        x, low, high = spines[net]
        y = low + 300
        top.shapes(pin_index["met3"]).insert(db.Box(x - 150, y - 150, x + 150, y + 150))
        top.shapes(pin_index["met3"]).insert(db.Text(net, db.Trans(db.Vector(x, y))))
    else:
        band = next(b for b, x, y in points[net])
        ty = track_y[(band, net)]
        x = points[net][0][1]
        top.shapes(pin_index["met2"]).insert(db.Box(x - 150, ty, x + 150, ty + TRACK))
        top.shapes(pin_index["met2"]).insert(db.Text(net, db.Trans(db.Vector(x, ty + TRACK // 2))))

layout.write(sys.argv[1])
