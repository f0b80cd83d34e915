import os
import re
import sys

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import TRACK, Canvas, Row, nm, picture  # noqa: E402

# sizes as in circuit/gm_ff.sp: kind, w, l, fingers (bends for resistors), nets (d g s, or top plate first)
# m3s and m4s are entered with drain and source swapped, so that the sense node takes the inner strips;
# a transistor or resistor entered the other way round is not reported
DEVICES = {
    "mtd": ("nmos", 1.0, 0.3, 1, "ib_gm ib_gm vss"),
    "m7": ("nmos", 25.0, 0.3, 10, "a ib_gm vss"),
    "m8": ("nmos", 25.0, 0.3, 10, "b ib_gm vss"),
    "m1": ("nmos", 16.0, 0.13, 8, "out_p rf_p a"),
    "m2": ("nmos", 16.0, 0.13, 8, "out_n rf_n b"),
    "m1s": ("nmos", 8.0, 0.13, 4, "c rf_p a"),
    "m2s": ("nmos", 8.0, 0.13, 4, "d rf_n b"),
    "rdeg": ("rppd", 2.0, 3.45, 0, "a b"),
    "m3s": ("nmos", 8.0, 0.13, 4, "c vdd vdd"),
    "m4s": ("nmos", 8.0, 0.13, 4, "d vdd vdd"),
    "m5r": ("nmos", 1.2, 0.13, 1, "ib_err ib_err vss"),
    "cerr": ("cmim", 26.0, 26.0, 0, "ib_err vss"),
    "cc5": ("cmim", 36.0, 36.0, 0, "c g5"),
    "cc6": ("cmim", 36.0, 36.0, 0, "d g6"),
    "rb5": ("rhigh", 0.5, 338.0, 7, "g5 ib_err"),
    "rb6": ("rhigh", 0.5, 338.0, 7, "g6 ib_err"),
    "mpi": ("pmos", 1.0, 0.13, 1, "preb pre vdd"),
    "mni": ("nmos", 0.5, 0.13, 1, "preb pre vss"),
    "ms5": ("nmos", 2.0, 0.13, 1, "g5 pre ib_err"),
    "ms6": ("nmos", 2.0, 0.13, 1, "g6 pre ib_err"),
    "msp5": ("pmos", 4.0, 0.13, 2, "g5 preb ib_err"),
    "msp6": ("pmos", 4.0, 0.13, 2, "g6 preb ib_err"),
    "m5": ("nmos", 8.4, 0.13, 8, "out_n g5 vss"),
    "m6": ("nmos", 8.4, 0.13, 8, "out_p g6 vss"),
    "mpb": ("pmos", 0.6, 0.13, 1, "ibp_bleed ibp_bleed vdd"),
    "mpt": ("pmos", 1.4, 0.13, 2, "ibp_trim ibp_trim vdd"),
    "m9": ("pmos", 5.4, 0.13, 10, "out_p ibp_bleed vdd"),
    "m10": ("pmos", 5.4, 0.13, 10, "out_n ibp_bleed vdd"),
    "m9t": ("pmos", 9.8, 0.13, 14, "out_p ibp_trim vdd"),
    "m10t": ("pmos", 9.8, 0.13, 14, "out_n ibp_trim vdd"),
    "mpr": ("pmos", 0.6, 0.13, 1, "rf_cm ibp_bleed vdd"),
    "m1r": ("nmos", 1.0, 0.13, 1, "rf_cm rf_cm ar"),
    "rr": ("rppd", 0.5, 21.0, 0, "ar vss"),
    "ccm": ("cmim", 20.0, 20.0, 0, "rf_cm vss"),
}
PORTS = ["vdd", "vss", "rf_p", "rf_n", "rf_cm", "out_p", "out_n", "ib_gm", "ib_err", "ibp_bleed", "ibp_trim", "pre"]


def centroid(first, second, units):
    """ABBA order for two devices of the given unit count each."""
    pattern = [first, second, second, first]
    return [pattern[index % 4] for index in range(2 * units)]


# placement: a row is a list of devices from the left, a device named n times being n equal units.
# The core row holds everything that drains into out_p and out_n from below, with the sense nodes and
# gates leaving downwards; the bleed row is drawn upside down above it, so that the two out tracks
# between them are all that the out nodes carry.
SENSE = ["m1", "m2", "m1", "m2", "m1s", "m2s", "m2s", "m1s", "m2", "m1", "m2", "m1"]
CORE = ["dummy"] + centroid("m5", "m6", 4) + ["dummy"] + centroid("m3s", "m4s", 2) + ["dummy"] + SENSE + ["dummy"]
BLEED = ["dummy"] + centroid("m9t", "m10t", 7)[:8] + centroid("m9", "m10", 5) + centroid("m9t", "m10t", 7)[8:] + ["dummy"]
TAIL = ["dummy"] + centroid("m7", "m8", 5) + ["dummy", "mtd", "m1r", "rdeg", "rr"]
PMISC = ["mpb", "mpt", "mpr"]
SWITCH_N = ["ms5", "mni", "m5r", "ms6"]
SWITCH_P = ["msp5", "mpi", "msp6"]

# nets that never reach a spine: the out nodes and the correction path
CRITICAL = ["out_p", "out_n", "c", "d", "g5", "g6"]

# the out tracks lie between the core and the bleed rows, whose active edges are this far apart
CHANNEL = 2000
ROW_SPACE = 2000
MIM_SPACE = 3000
SPINE, SPINE_PITCH = 400, 900

# the kit draws the bottom plate 0.6 um past the MIM; the sense and gate links run between the
# capacitors and the core's ring
MIM_PLATE = 600
LINKS = 9500

# the extractor counts about 1.18 um for each bend of a 0.5 um rhigh and the model 0.68 um, so the legs
# are shortened to keep both within 0.5% of the netlist's l
BEND_LENGTH = 0.93

output = globals().get("output", "build/layout/gm_ff.gds")
png = globals().get("png")


def check_table(path):
    """Print every device whose size or nets differ from the netlist, so that the table can be brought in line."""
    found = set()
    for line in open(path):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        name, values = fields[0][1:].lower(), dict(re.findall(r"(\w+)=([\d.]+)u?", line))
        found.add(name)
        if name not in DEVICES:
            print(f"warning: {name} of the netlist is not in the table")
            continue
        kind, w, l, count, nets = DEVICES[name]
        fingers = int(values.get("ng", 1)) if kind in ("nmos", "pmos") else count
        table = nets.split()
        netlist = fields[1:1 + len(table)]
        swapped = kind != "cmim" and netlist == table[::-1]
        if (float(values["w"]), float(values["l"]), fingers) != (w, l, count) or (netlist != table and not swapped):
            print(f"warning: {name} differs from the netlist: {line.strip()}")
    for name in sorted(set(DEVICES) - found):
        print(f"warning: {name} of the table is not in the netlist")


netlist = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuit", "gm_ff.sp")
if os.path.exists(netlist):
    check_table(netlist)

canvas = Canvas("gm_ff")
main = canvas.top


def units(sequence, kind):
    """The row's units as Row takes them: PCell kind, parameters, nets and flip."""
    result = []
    for index, name in enumerate(sequence):
        if name == "dummy":
            nearest = sorted(range(len(sequence)), key=lambda other: abs(other - index))
            neighbour = next(sequence[other] for other in nearest if sequence[other] != "dummy" and DEVICES[sequence[other]][0] == kind)
            _, w, l, count, _ = DEVICES[neighbour]
            result.append((kind, {"w": f"{w / count:.4g}u", "l": f"{l:g}u", "ng": 1}, ("vss", "vss", "vss") if kind == "nmos" else ("vdd", "vdd", "vdd"), False))
            continue
        device, w, l, count, nets = DEVICES[name]
        if device in ("nmos", "pmos"):
            pieces = sequence.count(name)
            if count % pieces:
                raise ValueError(f"{name}: {count} fingers do not split into {pieces} units")
            fingers = count // pieces
            result.append((device, {"w": f"{w * fingers / count:.4g}u", "l": f"{l:g}u", "ng": fingers}, tuple(nets.split()), False))
        else:
            leg = (l - count * BEND_LENGTH) / (count + 1)
            result.append((device, {"w": f"{w:g}u", "l": f"{leg:.2f}u", "b": count}, tuple(nets.split()), False))
    return result


# rows
core = Row(canvas, "core", "nmos", units(CORE, "nmos"), up=["out_p", "out_n"],
           down=["d", "c", "g5", "g6", "vss", "a", "b", "vdd", "rf_p", "rf_n"],
           layers={"out_n": 3}, space={"out_n": 300, "c": 700, "g5": 700, "g6": 700, "vss": 300}, open_top=True, up_margin=170, drain_stubs=True)
bleed = Row(canvas, "bleed", "pmos", units(BLEED, "pmos"), down=["vdd", "ibp_bleed", "ibp_trim"], open_top=True)
pmisc = Row(canvas, "pmisc", "pmos", units(PMISC, "pmos"), up=["ibp_bleed", "ibp_trim", "rf_cm"], down=["vdd", "ibp_bleed", "ibp_trim"])
tail = Row(canvas, "tail", "nmos", units(TAIL, "nmos"), up=["a", "b", "ib_gm", "rf_cm", "vss"], down=["vss", "ar", "ib_gm", "a", "rf_cm"])
switch_n = Row(canvas, "switch_n", "nmos", units(SWITCH_N, "nmos"), up=["g5", "g6", "preb", "ib_err"], down=["ib_err", "vss", "pre"],
               space={"g6": 1000})
switch_p = Row(canvas, "switch_p", "pmos", units(SWITCH_P, "pmos"), up=["g5", "g6", "preb"], down=["ib_err", "vdd", "preb", "pre"],
               space={"g6": 1000})
bias5 = Row(canvas, "bias5", "nmos", units(["rb5"], "nmos"), down=["g5", "ib_err"])
bias6 = Row(canvas, "bias6", "nmos", units(["rb6"], "nmos"), down=["g6", "ib_err"])
canvas.top = main


def outer(row):
    return row.box(row.outer)


# core at the origin, the bleed row upside down above the out tracks, the other rows around them
core.place(main, 0, 0)
bleed.place(main, (core.width - bleed.width) // 2, core.active_top + CHANNEL + bleed.active_top, mirror=True)
pmisc.place(main, core.width - pmisc.width, outer(bleed).top + ROW_SPACE + 500 - pmisc.outer.bottom)
tail.place(main, 0, outer(core).bottom - ROW_SPACE - tail.outer.top)


def mim(name, x, y):
    """A MIM with its lower left corner at (x, y); returns its bottom plate."""
    _, w, l, _, _ = DEVICES[name]
    return canvas.device("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)["metal5"][0]


def top_plate(plate, y, side, reach=2600):
    """TopMetal1 from inside the plate to a landing beside it, down to Metal4; returns the landing's x."""
    sign = 1 if side == "right" else -1
    edge = plate.right - MIM_PLATE if side == "right" else plate.left + MIM_PLATE
    landing = edge + sign * reach
    canvas.box("topmetal1", edge - sign * 2000, y - 1000, landing + sign * 1000, y + 1000)
    canvas.box("topvia1", landing - 210, y - 210, landing + 210, y + 210)
    canvas.box("metal5", landing - 600, y - 600, landing + 600, y + 600)
    canvas.via(4, landing, y, 2, 2)
    return landing


def tab(plate, x, y, width=600):
    """A Metal5 strip from the bottom plate out to (x, y), along and then across, with a via to Metal4 there."""
    level = min(max(y, plate.bottom + width), plate.top - width)
    edge = plate.right if x > plate.right else plate.left
    canvas.box("metal5", min(edge - 100, x - width // 2), level - width // 2, max(edge + 100, x + width // 2), level + width // 2)
    canvas.box("metal5", x - width // 2, min(level, y) - width // 2, x + width // 2, max(level, y) + width // 2)
    canvas.via(4, x, y)
    canvas.box("metal4", x - 150, y - 250, x + 150, y + 250)


def down_to(x, y, layer):
    """Vias from Metal4 at (x, y) down to a track on the given layer."""
    canvas.via_stack(x, y, layer, 4)


def extend(y, x_from, x_to, layer=2):
    canvas.box(f"metal{layer}", min(x_from, x_to) - TRACK // 2, y - TRACK // 2, max(x_from, x_to) + TRACK // 2, y + TRACK // 2)


# coupling capacitors left of the core, one above its level and one below, with the links of the
# sense nodes and gates between them and the core's ring
coupling = nm(DEVICES["cc5"][1])
mim_right = outer(core).left - LINKS
cc5 = mim("cc5", mim_right - coupling, core.active_top + 3000)
cc6 = mim("cc6", mim_right - coupling, outer(core).bottom - 2000 - coupling)

# c and g5 rise to cc5, d and g6 fall to cc6, each on a vertical of its own, so that no two nets of
# the pair run side by side
y_c5, y_c6 = cc5.bottom + MIM_PLATE + 1500, cc6.top - MIM_PLATE - 1500
x_c = top_plate(cc5, y_c5, "right")
x_d = top_plate(cc6, y_c6, "right", reach=4400)
x_g5, x_g6 = x_c + 3600, x_c + 5400
for net, x, target in (("c", x_c, y_c5), ("d", x_d, y_c6)):
    y = core.y("down", net)
    extend(y, x, core.span("down", net)[0])
    down_to(x, y, 2)
    canvas.box("metal4", x - 150, min(y, target), x + 150, max(y, target))
for net, x, plate in (("g5", x_g5, cc5), ("g6", x_g6, cc6)):
    y = core.y("down", net)
    extend(y, x, core.span("down", net)[0])
    down_to(x, y, 2)
    tab(plate, x, y)

# bleed drains onto the out tracks, which run on to the cell's right edge
LAYER_OUT = {"out_p": 2, "out_n": 3}
y_out = {net: core.y("up", net) for net in LAYER_OUT}
reach_out = {net: list(core.span("up", net)) for net in LAYER_OUT}
for x, y, net, way, role in bleed.pins():
    landing = y + 145
    canvas.box("metal1", x - 145, y, x + 145, y + 290)
    canvas.via_stack(x, landing, 1, LAYER_OUT[net])
    canvas.box(f"metal{LAYER_OUT[net]}", x - TRACK // 2, y_out[net], x + TRACK // 2, landing)
    reach_out[net] += [x]

# error-pair bias on the far side of the capacitors: switches level with the core, rb5 above them
# and rb6 below, their gate-side pads towards the switches
cluster_right = cc5.left - 5000
switch_n.place(main, cluster_right - switch_n.outer.right, -switch_n.outer.top + 1000)
switch_p.place(main, cluster_right - switch_p.outer.right, outer(switch_n).top + ROW_SPACE + 500 - switch_p.outer.bottom)
bias5.place(main, cluster_right - bias5.outer.right, outer(switch_p).top + ROW_SPACE + 500 - bias5.outer.bottom)
bias6.place(main, cluster_right - bias6.outer.right, outer(switch_n).bottom - ROW_SPACE + bias6.outer.bottom, mirror=True)
for net, x, plate, rows in (("g5", cluster_right + 1500, cc5, (switch_n, switch_p, bias5)), ("g6", cluster_right + 3500, cc6, (switch_n, switch_p, bias6))):
    levels = []
    for row in rows:
        y = row.y("up" if ("up", net) in row.tracks else "down", net)
        extend(y, x, row.span("up" if ("up", net) in row.tracks else "down", net)[1])
        down_to(x, y, 2)
        levels.append(y)
    level = plate.bottom + 1500 if net == "g5" else plate.top - 1500
    tab(plate, x, level)
    canvas.box("metal4", x - 150, min(levels + [level]), x + 150, max(levels + [level]))

# spines for everything else: one Metal4 line a net, right of the rows for the core's nets and left of
# the bias for its own
groups = {"right": (core, bleed, pmisc, tail), "left": (switch_n, switch_p, bias5, bias6)}
reach = {}
spine_x = {}
for group, rows in groups.items():
    nets = []
    for row in rows:
        nets += [net for (_, net) in row.tracks if net not in CRITICAL and net not in nets]
    count = {net: sum((way, net) in row.tracks for row in rows for way in ("up", "down")) for net in nets}
    nets = [net for net in nets if count[net] > 1 or net in PORTS]
    nets = sorted(nets, key=lambda net: (net not in ("vss", "vdd"), net))
    if group == "right":
        start = max(outer(row).right for row in rows) + 2500
    else:
        start = min(outer(row).left for row in rows) - 2500
    for index, net in enumerate(nets):
        x = start + index * SPINE_PITCH if group == "right" else start - index * SPINE_PITCH
        spine_x[(group, net)] = x
        reach[(group, net)] = []
    for row in rows:
        for (way, net), (_, first, last, layer) in row.tracks.items():
            if (group, net) not in spine_x:
                continue
            x, y = spine_x[(group, net)], row.y(way, net)
            low, high = row.span(way, net)
            extend(y, x, high if group == "right" else low, layer)
            down_to(x, y, layer)
            reach[(group, net)].append(y)

    # each ring to its supply, on Metal2 level with the devices, where no track runs
    for row in rows:
        net = "vdd" if row.kind == "pmos" else "vss"
        box, arm = outer(row), 300 if row.kind == "nmos" else 500
        x_ring = box.right - arm if group == "right" else box.left + arm
        y = row.transform * pya.Point(0, row.active_top // 2)
        canvas.via(1, x_ring, y.y)
        extend(y.y, x_ring, spine_x[(group, net)])
        down_to(spine_x[(group, net)], y.y, 2)
        reach[(group, net)].append(y.y)

# capacitors to their spines on Metal5, across the Metal4 spines
ccm = mim("ccm", outer(tail).right - nm(DEVICES["ccm"][1]), outer(tail).bottom - MIM_SPACE - nm(DEVICES["ccm"][2]))
cerr = mim("cerr", cc6.right - MIM_PLATE - nm(DEVICES["cerr"][1]), cc6.bottom - MIM_SPACE - nm(DEVICES["cerr"][2]))
for plate, top_net, bottom_net, group in ((ccm, "rf_cm", "vss", "right"), (cerr, "ib_err", "vss", "left")):
    y_top, y_bottom = plate.top - MIM_PLATE - 1500, plate.bottom + MIM_PLATE + 1500
    landing = top_plate(plate, y_top, group)
    for net, y, x_from in ((top_net, y_top, landing), (bottom_net, y_bottom, plate.right if group == "right" else plate.left)):
        x = spine_x[(group, net)]
        canvas.box("metal5", min(x_from, x) - 300, y - 300, max(x_from, x) + 300, y + 300)
        canvas.via(4, x, y)
        reach[(group, net)].append(y)

# supply rails on Metal5 along the top and bottom edges join the two groups' supplies
bounds = main.bbox()
rails = {"vdd": bounds.top + 2000, "vss": bounds.bottom - 2000}
left_edge = spine_x[("left", "vss")] - 1000
right_edge = max(x for x in spine_x.values()) + 1000
for net, y in rails.items():
    canvas.box("metal5", left_edge, y - 1000, right_edge, y + 1000)
    for group in groups:
        canvas.via(4, spine_x[(group, net)], y, 2, 2)
        reach[(group, net)].append(y)

for (group, net), levels in reach.items():
    x = spine_x[(group, net)]
    canvas.box("metal4", x - SPINE // 2, min(levels) - 400, x + SPINE // 2, max(levels) + 400)
    if net in PORTS and (net not in ("vdd", "vss") or group == "right"):
        canvas.label("metal4", net, x - SPINE // 2, min(levels) - 400, x + SPINE // 2, min(levels) - 400 + SPINE)

# out ports on the right edge, facing the quad
port_x = right_edge + 500
for net, layer in LAYER_OUT.items():
    extend(y_out[net], min(reach_out[net]), port_x, layer)
    canvas.label(f"metal{layer}", net, port_x - TRACK, y_out[net] - TRACK // 2, port_x + TRACK // 2, y_out[net] + TRACK // 2)

canvas.write(output)
if png:
    picture(output, png)
bounds = main.bbox()
print(f"wrote {output}: {bounds.width() / 1000:g} x {bounds.height() / 1000:g} um")
