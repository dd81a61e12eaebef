#!/usr/bin/env python3
import os
import sys

import klayout.db as db

KIT = os.environ["KLAYOUT_PATH"]
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

CIRCUIT = "circuits/detector.sp"
OUT = "build/layout/detector.gds"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("detector")
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
          "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
PITCH = 0.5
GATE_ROOM = 0.55


def box(layer, x0, y0, x1, y1):
    top.shapes(LAYER[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, text):
    number, _ = LAYERS[layer]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))


# netlist, flattened

def read_circuit(path):
    text = open(path).read().replace("\n+", " ")
    circuits, name = {}, None
    for line in text.splitlines():
        words = line.split("*")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            name = words[1]
            circuits[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        elif name:
            params = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            circuits[name][1].append((plain[0], plain[1:-1], plain[-1], params))
    return circuits


circuits = read_circuit(CIRCUIT)
devices = {}
for name, nets, model, params in circuits["detector"][1]:
    if model in circuits:
        ports, body = circuits[model]
        mapping = dict(zip(ports, nets))
        for inner, inner_nets, inner_model, inner_params in body:
            inner_nets = [mapping.get(net, f"{name}.{net}") for net in inner_nets]
            devices[f"{name}.{inner}"] = (inner_nets, inner_model, inner_params)
    elif model.startswith("sg13") or model == "cap_cmim":
        devices[name] = (nets, model, params)
placed = set()


# devices and their pins

pins = []


def pcell(name, x, y, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def mos(name, x, y, channel_below, channel_above, w=None, ng=None, strips=None, gates=None, also=(), jog=None):
    """A transistor at (x, y): its sources and drains go down to the channel below, its gates up to the one above.
    jog moves one strip's wire sideways on Metal1 by (strip, um)."""
    nets, model, params = devices[name]
    placed.update([name, *also])
    w = w or params["w"]
    ng = ng or int(params.get("ng", 1))
    length = float(params["l"][:-1])
    kind = "pmos" if "pmos" in model else "nmos"
    pcell(kind, x, y, {"w": w, "l": params["l"], "ng": str(ng)})
    w = float(w[:-1])
    drain, gate, source = nets[:3]
    strips = strips or [source if n % 2 == 0 else drain for n in range(ng + 1)]
    gates = gates or [gate] * ng
    finger = w / ng
    for n, net in enumerate(strips):
        sx = x + 0.15 + n * (length + 0.38)
        shift = jog[1] if jog and jog[0] == n else 0.0
        box("m1", sx - 0.145, y - 0.025, sx + shift + 0.145, y + 0.315)
        sx += shift
        square("via1", sx, y + 0.145, 0.19)
        pins.append((channel_below, net, sx, y + 0.145, -1))
    for n, net in enumerate(gates):
        gx = x + 0.34 + length / 2 + n * (length + 0.38)
        gy = y + finger + 0.4
        pad = max(length, 0.3) / 2
        box("poly", gx - length / 2, y + finger, gx + length / 2, gy + 0.15)
        box("poly", gx - pad, gy - 0.15, gx + pad, gy + 0.15)
        square("cont", gx, gy, 0.16)
        box("m1", gx - 0.15, gy - 0.16, gx + 0.15, gy + 0.16)
        square("via1", gx, gy, 0.19)
        pins.append((channel_above, net, gx, gy, 1))
    return x + 2 * 0.34 + ng * length + (ng - 1) * 0.38


def row(y, channel_below, channel_above, x, entries):
    """Devices left to right from x, 1 um apart; an entry is a name or (name, options)."""
    for entry in entries:
        name, options = entry if isinstance(entry, tuple) else (entry, {})
        x = mos(name, x, y, channel_below, channel_above, **options) + 1.0
    return x


# ties

taps = []


def tie(x0, y0, x1, y1, ptap=True, net="vss"):
    """A substrate tie or well tie: active, a line of contacts along it, and first metal over all of it."""
    box("activ", x0, y0, x1, y1)
    box("m1", x0, y0, x1, y1)
    if ptap:
        box("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    along = x1 - x0 > y1 - y0
    center = (y0 + y1) / 2 if along else (x0 + x1) / 2
    start, end = (x0, x1) if along else (y0, y1)
    count = int((end - start - 0.4) / 0.36) + 1
    for n in range(count):
        at = start + (end - start - (count - 1) * 0.36) / 2 + n * 0.36
        square("cont", *((at, center) if along else (center, at)), 0.16)
    taps.append((x0, y0, x1, y1, net))


def well(x0, y0, x1, y1, net, tap_y, drop=None, channel=None):
    """An n-well over PMOS from x0 to x1 (their active), with its tie below them."""
    box("nwell", x0 - 0.61, tap_y - 0.31, x1 + 0.61, y1 + 0.31)
    tie(x0 - 0.3, tap_y, x1 + 0.3, tap_y + 0.6, ptap=False, net=net)
    if drop is not None:
        square("via1", drop, tap_y + 0.3, 0.19)
        pins.append((channel, net, drop, tap_y + 0.3, -1))


# channels, tracks and trunks

tracks = {}
trunks = []
ring_ties = []


def channel(index, y, lines):
    """Tracks on Metal3 from y upward, one line a pitch; a line may carry several nets side by side.
    A net written ^net takes only the gates from below, so that no gate's wire crosses a drain's."""
    for n, line in enumerate(lines):
        for net in line.split():
            tracks[index, net] = y + n * PITCH
    return y + (len(lines) - 1) * PITCH


def trunk(net, x, channels, ends=()):
    trunks.append((net, x, channels, ends))


def on_tap(net, x, y0, y1):
    for tx0, ty0, tx1, ty1, tnet in taps:
        if tnet == net and tx0 + 0.2 <= x <= tx1 - 0.2 and min(y0, y1) < (ty0 + ty1) / 2 < max(y0, y1):
            return (ty0 + ty1) / 2
    return None


def wire_up():
    """Metal2 from every pin to its net's track, landing on a tie of the same net on the way; then trunks and tracks."""
    spans, missing = {}, set()
    for index, net, x, y, direction in pins:
        key = (index, "^" + net) if direction > 0 and (index, "^" + net) in tracks else (index, net)
        if key in tracks:
            end = tracks[key]
            square("via2", x, end, 0.19)
            spans.setdefault(key, []).append(x)
            landing = on_tap(net, x, y, end)
        else:
            landing = end = on_tap(net, x, y, y + 10 * direction)
            if landing is None:
                missing.add((index, net, "up" if direction > 0 else "down"))
                continue
        if landing is not None:
            square("via1", x, landing, 0.19)
        box("m2", x - 0.1, min(y, end) - 0.15, x + 0.1, max(y, end) + 0.15)
    if missing:
        lacking = [f"{net} ({way}) in channel {index}" for index, net, way in sorted(missing)]
        raise SystemExit("no track for " + ", ".join(lacking))
    for net, x, channels, ends in trunks:
        ys = list(ends)
        for key in [(index, name) for index in channels for name in (net, "^" + net) if (index, name) in tracks]:
            ys.append(tracks[key])
            square("via3", x, tracks[key], 0.19)
            spans.setdefault(key, []).append(x)
        box("m4", x - 0.1, min(ys) - 0.15, x + 0.1, max(ys) + 0.15)
    for index, net, x in ring_ties:
        stack(x, tracks[index, net], "m1", "m3")
        spans[index, net].append(x)
    for (index, net), xs in spans.items():
        x0, x1 = min(xs) - 0.15, max(xs) + 0.15
        if x1 - x0 < 0.72:
            x0, x1 = (x0 + x1) / 2 - 0.36, (x0 + x1) / 2 + 0.36
        y = tracks[index, net]
        box("m3", x0, y - 0.1, x1, y + 0.1)


def stack(x, y, lowest, highest):
    """Vias from one metal up to another at one point, with a pad on each metal."""
    metals = ["m1", "m2", "m3", "m4", "m5", "tm1"]
    vias = ["via1", "via2", "via3", "via4", "topvia1"]
    first, last = metals.index(lowest), metals.index(highest)
    for n in range(first, last + 1):
        square(metals[n], x, y, 1.64 if n == 5 else 0.62 if n == 4 and last == 5 else 0.4)
    for n in range(first, last):
        square(vias[n], x, y, 0.42 if n == 4 else 0.19)


def cap(name, x, y, tab_x, tab_y):
    """A MIM capacitor with its lower left corner at (x, y), and a tab of its top plate out to a stack at tab_y."""
    nets, _, params = devices[name]
    placed.add(name)
    pcell("cmim", x, y, {"w": params["w"], "l": params["l"]})
    inside = y + 1.0 if tab_y < y else y + float(params["l"][:-1]) - 1.0
    box("tm1", tab_x - 0.82, tab_y, tab_x + 0.82, inside)
    stack(tab_x, tab_y, "m4", "tm1")
    return nets[0]


# floorplan

CHANNELS = ["xchnp", "xchnn", "xchmp", "xchmn", "xchrh", "xchrl"]
FOLLOWERS = ["1p", "1n", "2p", "2n", "rh", "rl"]
COLUMN = 20.3
X = [COLUMN * k for k in range(6)]
RIGHT = 123.0
LEFT_RING, RIGHT_RING = -3.0, 157.5


def each(net):
    return " ".join(f"{name}.{net}" for name in CHANNELS)


# tracks of each channel, bottom line first
OUTS_A, OUTS_B = "hminp hmaxp hrefh", "hminn hmaxn hrefl"
LINES = {
    0: [each("b1"), each("sx"), "nbs"],
    1: ["^nbs", "vdd", f"{each('b1')} ibias", f"{each('sx')} pd1", "ct", "cts", "cd", "co", "nbs"],
    2: [each("h1"), "en", "ibias", "enb", "^cd", "^f2p", "^f2n",
        "vdd", "vss", "pds", "f1p", "f1n", "f2p", "f2n", "frh frl", "pd1", "nbs", "cd", "co"],
    3: ["pd1", "v1p v1n v2p v2n refh refl enb", "cd", "en",
        "f1p cmp", "f1n cmpb", "frh frl sa", f"{each('b1')} sb", "sab", "sbb", f"{OUTS_B} pa", "pb", f"{OUTS_A} d1",
        "d", f"{each('h1')} db"],
    4: ["rst", "enb", "co", "^sa", "^sb", "^sab", "^sbb", "^pa", "^pb", "^cmpb", "^db", "^cmp", "^d", "^d1",
        "nra1", "nra2", "nrb1", "nrb2", "na1", "nb1", "d1", "d",
        "f1p sa", "f1n sb", "frh frl sab", f"{each('b1')} sbb", "pa", f"{OUTS_B} pb", "db", f"{OUTS_A} cmp", "cmpb",
        f"{each('h1')} vdd"],
    5: ["sab", "sbb", "pa", "pb", "rst", "enb", "cmpb", "db", "cmp", "d", "d1", "co"],
}


def next_row(track_top, ptap=True):
    """A tie below the row, and the row's lowest active 0.8 um above it."""
    tap_y = track_top + 0.5
    if ptap:
        tie(LEFT_RING + 0.6, tap_y, RIGHT_RING, tap_y + 0.6)
    return tap_y, tap_y + 1.4


# sinks
top_track = channel(0, 0.5, LINES[0])
_, y = next_row(top_track)
for k, name in enumerate(CHANNELS):
    mos(f"{name}.xfs", X[k] + 0.8, y, 0, 1)
mos("xsd", RIGHT, y, 0, 1)
y += 2.0 + GATE_ROOM

# channel followers, bias and comparator
top_track = channel(1, y + 0.45, LINES[1])
_, y = next_row(top_track)
for k, name in enumerate(CHANNELS):
    mos(f"{name}.xfn", X[k] + 0.8, y, 1, 2)
    mos(f"{name}.xfse", X[k] + 11.0, y, 1, 2)
# The input pair is one PCell of 2u fingers, xcn xcp xcp xcn, with a dummy at each end. The dummies sit on cd
# with all three terminals, so that LVS drops them as shorted.
pair = {"w": "12u", "ng": 6, "strips": ["cd", "cd", "cts", "co", "cts", "cd", "cd"],
        "gates": ["cd", "f2n", "f2p", "f2p", "f2n", "cd"], "also": ["xcn"]}
row(y, 1, 2, RIGHT, ["xnd", "xnc1", "xct", "xcte", ("xcp", pair), "xsdo"])
y += 8.0 + GATE_ROOM

# input followers, each in its own well
top_track = channel(2, y + 0.45, LINES[2])
tap_y, y = next_row(top_track, ptap=False)
for k, name in enumerate(FOLLOWERS):
    mos(f"xs{name}", X[k] + 0.8, y, 2, 3)
    well(X[k] + 0.8, y, X[k] + 5.48, y + 8, "vdd", tap_y, drop=X[k] + 3.14, channel=2)
    mos(f"xf{name}", X[k] + 8.6, y, 2, 3)
    well(X[k] + 8.6, y, X[k] + 13.66, y + 8, f"f{name}", tap_y)
end = row(y, 2, 3, RIGHT, ["xpe1", "xpd1", "xps", "xcld", "xclo", "xcpu"])
well(RIGHT, y, end - 1.0, y + 4, "vdd", tap_y)
y += 8.0 + GATE_ROOM

# switches and their drivers
top_track = channel(3, y + 0.45, LINES[3])
_, y = next_row(top_track)
# jog the track switch's input wire away from its hold node's, since that coupling reads as gain error
for k, name in enumerate(CHANNELS):
    mos(f"{name}.xt1n", X[k] + 1.0, y, 3, 4, jog=(1, 0.8))
    mos(f"{name}.xt2n", X[k] + 12.0, y, 3, 4)
row(y, 3, 4, RIGHT, ["xra6", "xrb6", "xra3", "xra4", "xra7", "xrb3", "xrb4", "xrb7", "xa3", "xa4", "xb3", "xb4",
                     "xd1n", "xd2n", "xd3n", "xi1n", "xi2n"])
y += 0.5 + GATE_ROOM
top_track = channel(4, y + 0.45, LINES[4])
tap_y, y = next_row(top_track, ptap=False)
for k, name in enumerate(CHANNELS):
    mos(f"{name}.xt1p", X[k] + 1.0, y, 4, 5, jog=(1, 0.8))
    mos(f"{name}.xt2p", X[k] + 12.0, y, 4, 5)
end = row(y, 4, 5, RIGHT, ["xra5", "xrb5", "xra1", "xra2", "xra8", "xrb1", "xrb2", "xrb8", "xa1", "xa2", "xb1", "xb2",
                           "xd1p", "xd2p", "xd3p", "xi1p", "xi2p"])
well(X[0] + 1.0, y, end - 1.0, y + 1.0, "vdd", tap_y, drop=RIGHT - 1.0, channel=4)
y += 1.0 + GATE_ROOM
top_track = channel(5, y + 0.45, LINES[5])

# hold capacitors in common-centroid quads
cap_y = top_track + 3.0
upper_y = cap_y + 20.3
for k, name in enumerate(CHANNELS):
    hold = cap(f"{name}.xc1", X[k], cap_y, X[k] + 3.0, cap_y - 1.5)
    trunk(hold, X[k] + 3.0, [2, 3, 4], ends=[cap_y - 1.5])
    copy = cap(f"{CHANNELS[k ^ 1]}.xc2", X[k], upper_y, X[k] + 15.0, upper_y + 19.8)
    trunk(copy, X[k] + 15.0, [3, 4], ends=[upper_y + 19.8])

# bottom plates joined in strips, since Metal5 wider than 30 um would need slits
for y in (cap_y, upper_y):
    box("m5", LEFT_RING, y + 8.0, X[5], y + 10.0)
box("m5", X[5], cap_y + 0.5, RIGHT + 28.0, cap_y + 2.0)

# delay capacitors
for name, x in (("xcd1", RIGHT + 20.0), ("xcd2", RIGHT + 26.0)):
    delay = cap(name, x - 1.8, cap_y, x, cap_y - 1.5)
    trunk(delay, x, [3, 4, 5], ends=[cap_y - 1.5])

# channel trunks
for k, name in enumerate(CHANNELS):
    trunk(f"{name}.b1", X[k] + 5.0, [0, 1, 3, 4])
    trunk(f"{name}.sx", X[k] + 7.0, [0, 1])
    trunk(devices[f"{name}.xt1n"][0][0], X[k] + 9.0, [2, 3, 4])

# bias, comparator and logic trunks
for n, (net, channels) in enumerate([
        ("nbs", [0, 1, 2]), ("ibias", [1, 2]), ("pd1", [1, 2, 3]), ("cd", [1, 2, 3]), ("co", [1, 2, 4, 5]),
        ("en", [2, 3]), ("enb", [2, 3, 4, 5]), ("f2p", [2]), ("f2n", [2]), ("sa", [3, 4]), ("sb", [3, 4]),
        ("sab", [3, 4, 5]), ("sbb", [3, 4, 5]), ("pa", [3, 4, 5]), ("pb", [3, 4, 5]), ("cmp", [3, 4, 5]),
        ("cmpb", [3, 4, 5]), ("db", [3, 4, 5]), ("rst", [4, 5]), ("vdd", [1, 2, 4])]):
    trunk(net, RIGHT + 0.3 + 0.6 * n, channels)

# guard ring
ring_top = upper_y + 22.0
tie(LEFT_RING, -0.6, RIGHT_RING + 0.6, 0.0)
tie(LEFT_RING, ring_top - 0.6, RIGHT_RING + 0.6, ring_top)
tie(LEFT_RING, 0.0, LEFT_RING + 0.6, ring_top - 0.6)
tie(RIGHT_RING, 0.0, RIGHT_RING + 0.6, ring_top - 0.6)
for y in (cap_y + 8.5, cap_y + 9.5, upper_y + 8.5, upper_y + 9.5):
    stack(LEFT_RING + 0.3, y, "m1", "m5")
ring_ties.append((2, "vss", LEFT_RING + 0.3))

missing = set(devices) - placed
if missing:
    raise SystemExit("not placed: " + " ".join(sorted(missing)))
wire_up()

# ports
for port in circuits["detector"][0]:
    at = [(x, min(tracks[index, name] for index in channels for name in (net, "^" + net) if (index, name) in tracks))
          for net, x, channels, _ in trunks if net == port]
    if port == "vss":
        label("m1", LEFT_RING + 0.3, 1.0, port)
    elif at:
        label("m4", *at[0], port)
    else:
        index = min(index for index, net in tracks if net == port)
        x = min(x for pin_index, net, x, _, _ in pins if (pin_index, net) == (index, port))
        label("m3", x, tracks[index, port], port)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
