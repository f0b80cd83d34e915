import os
import re
import sys

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import TRACK, Canvas, Row, nm, picture, snap  # noqa: E402

# sizes as in circuit/gm_ff.sp: kind, w, l, fingers (bends for resistors), nets (d g s, or top plate first)
# m3s and m4s are entered with drain and source swapped, so that the sense node takes the inner strips;
# a transistor or resistor entered the other way round is not reported
DEVICES = {
    "m1": ("nmos", 38.4, 0.13, 20, "out_p rf_p a"),
    "m2": ("nmos", 38.4, 0.13, 20, "out_n rf_n b"),
    "m1s": ("nmos", 19.2, 0.13, 10, "c rf_p a"),
    "m2s": ("nmos", 19.2, 0.13, 10, "d rf_n b"),
    "m3s": ("nmos", 19.2, 0.13, 10, "c vdd vdd"),
    "m4s": ("nmos", 19.2, 0.13, 10, "d vdd vdd"),
    "rsa": ("rppd", 10.0, 3.58, 0, "a vss"),
    "rsb": ("rppd", 10.0, 3.58, 0, "b vss"),
    "m5r": ("nmos", 1.2, 0.13, 1, "ib_err ib_err vss"),
    "cerr": ("cmim", 26.0, 26.0, 0, "ib_err vss"),
    "cc5": ("cmim", 36.0, 36.0, 0, "c g5"),
    "cc6": ("cmim", 36.0, 36.0, 0, "d g6"),
    "rb5": ("rhigh", 0.5, 33.8, 1, "g5 ib_err"),
    "rb6": ("rhigh", 0.5, 33.8, 1, "g6 ib_err"),
    "mpi": ("pmos", 1.0, 0.13, 1, "preb pre vdd"),
    "mni": ("nmos", 0.5, 0.13, 1, "preb pre vss"),
    "ms5": ("nmos", 2.0, 0.13, 1, "g5 pre ib_err"),
    "ms6": ("nmos", 2.0, 0.13, 1, "g6 pre ib_err"),
    "msp5": ("pmos", 4.0, 0.13, 2, "g5 preb ib_err"),
    "msp6": ("pmos", 4.0, 0.13, 2, "g6 preb ib_err"),
    "m5": ("nmos", 20.16, 0.13, 20, "out_n g5 vss"),
    "m6": ("nmos", 20.16, 0.13, 20, "out_p g6 vss"),
    "mpb": ("pmos", 0.6, 0.13, 1, "ibp_bleed gb sb"),
    "rpb": ("rppd", 1.0, 48.97, 0, "vdd sb"),
    "mfb": ("nmos", 4.0, 0.3, 2, "vdd ibp_bleed gb"),
    "rfb": ("rhigh", 0.5, 15.0, 0, "gb vss"),
    "m9": ("pmos", 22.05, 0.13, 42, "out_p gb s9"),
    "m10": ("pmos", 22.05, 0.13, 42, "out_n gb s10"),
    "rs9": ("rppd", 4.1, 4.7, 0, "vdd s9"),
    "rs10": ("rppd", 4.1, 4.7, 0, "vdd s10"),
    "m9t": ("pmos", 9.408, 0.13, 14, "out_p gb s9t"),
    "m10t": ("pmos", 9.408, 0.13, 14, "out_n gb s10t"),
    "rs9t": ("rppd", 1.92, 4.95, 0, "vdd s9t"),
    "rs10t": ("rppd", 1.92, 4.95, 0, "vdd s10t"),
    "m1r": ("nmos", 1.12, 0.13, 1, "ib_gm ib_gm ar"),
    "rr": ("rppd", 1.0, 19.66, 0, "ar vss"),
    "rcm": ("rppd", 1.0, 4.0, 0, "ib_gm rf_cm"),
    "ccm": ("cmim", 20.0, 20.0, 0, "rf_cm vss"),
}
PORTS = ["vdd", "vss", "rf_p", "rf_n", "rf_cm", "out_p", "out_n", "ib_gm", "ib_err", "ibp_bleed", "pre"]

def centroid(first, second, units):
    """ABBA order for two devices of the given unit count each."""
    pattern = [first, second, second, first]
    return [pattern[index % 4] for index in range(2 * units)]


def swapped(sequence):
    """The same row with each device of a pair exchanged for its partner."""
    partner = {"m1": "m2", "m1s": "m2s", "m3s": "m4s", "m5": "m6", "m9": "m10", "m9t": "m10t"}
    partner.update({second: first for first, second in partner.items()})
    return [partner.get(name, name) for name in sequence]


# placement: a row is a list of devices from the left, a device named n times being n equal units.
# Everything on the out nodes is folded into two channels, each a core row below its out tracks and
# a bleed row drawn upside down above them. The second channel is the first mirrored about the
# middle, with each pair exchanged, so that M1-M2, their sense fingers and M5-M6 are common-centroid
# in both directions.
CORE = ["dummy"] + ["m3s", "m4s"] + ["dummy"] + centroid("m5", "m6", 2) + ["dummy"] + ["m1", "m2", "m1s", "m2s", "m2", "m1"] + ["dummy"]
# the bleeds are 42 and 14 fingers, so each channel takes three 7-finger units of m9 and m10 and
# one of m9t and m10t, and the code bleeds pair up only across the two channels
BLEED = ["dummy", "m9t"] + centroid("m9", "m10", 3) + ["m10t", "dummy"]
ROWS = {"core_a": CORE, "core_b": swapped(CORE), "bleed_a": BLEED, "bleed_b": swapped(BLEED)}
NMISC = ["m1r", "rr", "rcm", "rsa", "rsb", "mfb", "rfb"]
PMISC = ["mpb"]
# the bleeds' and the reference's resistors are single straight units: a chain would add two contact
# heads a unit (35 ohm um each), and LVS holds l to the netlist's
BLEED_RESISTORS = ["rs9", "rs10", "rs9t", "rs10t", "rpb"]
SWITCH_N = ["ms5", "mni", "m5r", "ms6"]
SWITCH_P = ["msp5", "mpi", "msp6"]
PLACED = [name for sequence in list(ROWS.values()) + [NMISC, PMISC, BLEED_RESISTORS, SWITCH_N, SWITCH_P] for name in sequence]

# nets that never reach a spine: the out nodes and the correction path
CRITICAL = ["out_p", "out_n", "c", "d", "g5", "g6"]

# the out tracks lie between a core and a bleed row, whose active edges are this far apart
CHANNEL = 2000
ROW_SPACE = 2000
MIM_SPACE = 3000
SPINE, SPINE_PITCH = 400, 900

# the out nodes join the two channels on verticals between the rows and the spines
OUT_PITCH = 1500

# the kit draws the bottom plate 0.6 um past the MIM; the sense and gate links run between the
# capacitors and the cores' rings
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
            pieces = PLACED.count(name)
            if count % pieces:
                raise ValueError(f"{name}: {count} fingers do not split into {pieces} units")
            fingers = count // pieces
            result.append((device, {"w": f"{w * fingers / count:.4g}u", "l": f"{l:g}u", "ng": fingers}, tuple(nets.split()), False))
        else:
            leg = (l - count * BEND_LENGTH) / (count + 1)
            result.append((device, {"w": f"{w:g}u", "l": f"{leg:.2f}u", "b": count}, tuple(nets.split()), False))
    return result


# rows
CORE_DOWN = ["d", "c", "g5", "g6", "vss", "a", "b", "vdd", "rf_p", "rf_n"]
CORE_SPACE = {"out_n": 300, "c": 700, "g5": 700, "g6": 700, "vss": 300}
BLEED_DOWN = ["s9", "s10", "s9t", "s10t", "vdd", "gb"]


def row_nets(sequence):
    """Every net of the row's resistors, in order."""
    return list(dict.fromkeys(net for name in sequence for net in DEVICES[name][4].split()))


cores = [Row(canvas, name, "nmos", units(ROWS[name], "nmos"), up=["out_p", "out_n"], down=CORE_DOWN, layers={"out_n": 3},
             space=CORE_SPACE, open_top=True, up_margin=170, drain_stubs=True) for name in ("core_a", "core_b")]
bleeds = [Row(canvas, name, "pmos", units(ROWS[name], "pmos"), down=BLEED_DOWN, open_top=True) for name in ("bleed_a", "bleed_b")]
core_a, core_b = cores
bleed_a, bleed_b = bleeds
pmisc = Row(canvas, "pmisc", "pmos", units(PMISC, "pmos"), up=["ibp_bleed"], down=["sb", "gb"])
bleed_res = Row(canvas, "bleed_res", "nmos", units(BLEED_RESISTORS, "nmos"), up=row_nets(BLEED_RESISTORS), down=row_nets(BLEED_RESISTORS))
nmisc = Row(canvas, "nmisc", "nmos", units(NMISC, "nmos"), up=["ib_gm", "rf_cm", "a", "b", "vss"] + row_nets(NMISC), down=["vss", "ar", "ib_gm", "a", "b"] + row_nets(NMISC))
switch_n = Row(canvas, "switch_n", "nmos", units(SWITCH_N, "nmos"), up=["g5", "g6", "preb", "ib_err"], down=["ib_err", "vss", "pre"],
               space={"g6": 1000})
switch_p = Row(canvas, "switch_p", "pmos", units(SWITCH_P, "pmos"), up=["g5", "g6", "preb"], down=["ib_err", "vdd", "preb", "pre"],
               space={"g6": 1000})
bias5 = Row(canvas, "bias5", "nmos", units(["rb5"], "nmos"), down=["g5", "ib_err"])
bias6 = Row(canvas, "bias6", "nmos", units(["rb6"], "nmos"), down=["g6", "ib_err"])
canvas.top = main


def outer(row):
    return row.box(row.outer)


# the two cores back to back at the middle, their gate and sense tracks facing, each bleed row upside
# down across its channel
core_a.place(main, 0, 0)
core_b.place(main, 0, outer(core_a).bottom - ROW_SPACE // 2 + core_b.outer.bottom, mirror=True)
bleed_x = (core_a.width - bleed_a.width) // 2
bleed_a.place(main, bleed_x, core_a.active_top + CHANNEL + bleed_a.active_top, mirror=True)
edge_b = core_b.transform.disp.y - core_b.active_top
bleed_b.place(main, bleed_x, edge_b - CHANNEL - bleed_b.active_top)
middle = (outer(core_a).bottom + outer(core_b).top) // 2
pmisc.place(main, core_a.width - pmisc.width, outer(bleed_a).top + ROW_SPACE + 500 - pmisc.outer.bottom)
bleed_res.place(main, 0, outer(pmisc).top + ROW_SPACE + 500 - bleed_res.outer.bottom)
nmisc.place(main, 0, outer(bleed_b).bottom - ROW_SPACE - 500 - nmisc.outer.top)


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


# coupling capacitors left of the cores, cc5 above the middle and cc6 below, with the links of the
# sense nodes and gates between them and the cores' rings
coupling = nm(DEVICES["cc5"][1])
mim_right = outer(core_a).left - LINKS
cc5 = mim("cc5", mim_right - coupling, core_a.active_top + 3000)
cc6 = mim("cc6", mim_right - coupling, edge_b - 3000 - coupling)

# c and g5 rise to cc5, d and g6 fall to cc6, each on a vertical of its own that takes both cores'
# tracks, so that no two nets of the pair run side by side
y_c5, y_c6 = cc5.bottom + MIM_PLATE + 1500, cc6.top - MIM_PLATE - 1500
x_c = top_plate(cc5, y_c5, "right")
x_d = top_plate(cc6, y_c6, "right", reach=4400)
x_g5, x_g6 = x_c + 3600, x_c + 5400
for net, x, target in (("c", x_c, y_c5), ("d", x_d, y_c6)):
    levels = [target]
    for core in cores:
        y = core.y("down", net)
        extend(y, x, core.span("down", net)[0])
        down_to(x, y, 2)
        levels.append(y)
    canvas.box("metal4", x - 150, min(levels), x + 150, max(levels))
for net, x, plate in (("g5", x_g5, cc5), ("g6", x_g6, cc6)):
    levels = []
    for core in cores:
        y = core.y("down", net)
        extend(y, x, core.span("down", net)[0])
        down_to(x, y, 2)
        levels.append(y)
    tab(plate, x, levels[0] if net == "g5" else levels[1])
    canvas.box("metal4", x - 150, min(levels), x + 150, max(levels))

# bleed drains onto the out tracks of their channel, which end on a vertical a net right of the cores
LAYER_OUT = {"out_p": 2, "out_n": 3}
x_out = {"out_p": max(outer(core).right for core in cores) + 1200}
x_out["out_n"] = x_out["out_p"] + OUT_PITCH
out_levels = {net: [] for net in LAYER_OUT}
for core, bleed in zip(cores, bleeds):
    level = {net: core.y("up", net) for net in LAYER_OUT}
    reach_out = {net: list(core.span("up", net)) for net in LAYER_OUT}
    for x, y, net, way, role in bleed.pins():
        inward = 1 if way == "down" else -1
        landing = y + inward * 145
        canvas.box("metal1", x - 145, y, x + 145, y + inward * 290)
        canvas.via_stack(x, landing, 1, LAYER_OUT[net])
        canvas.box(f"metal{LAYER_OUT[net]}", x - TRACK // 2, level[net], x + TRACK // 2, landing)
        reach_out[net].append(x)
    for net, layer in LAYER_OUT.items():
        extend(level[net], min(reach_out[net]), x_out[net], layer)
        down_to(x_out[net], level[net], layer)
        out_levels[net].append(level[net])
for net in LAYER_OUT:
    canvas.box("metal4", x_out[net] - 150, min(out_levels[net]) - 250, x_out[net] + 150, max(out_levels[net]) + 250)

# error-pair bias on the far side of the capacitors: switches level with the middle, rb5 above them
# and rb6 below, their gate-side pads towards the switches
cluster_right = cc5.left - 5000
switch_n.place(main, cluster_right - switch_n.outer.right, middle - switch_n.outer.top + 1000)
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

# spines for everything else: one Metal4 line a net, right of the out verticals for the cores' nets
# and left of the bias for its own
groups = {"right": (core_a, core_b, bleed_a, bleed_b, pmisc, bleed_res, nmisc), "left": (switch_n, switch_p, bias5, bias6)}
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
        start = max(max(outer(row).right for row in rows) + 2500, x_out["out_n"] + 1500)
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
        y = row.transform * pya.Point(0, snap(row.active_top // 2))
        canvas.via(1, x_ring, y.y)
        extend(y.y, x_ring, spine_x[(group, net)])
        down_to(spine_x[(group, net)], y.y, 2)
        reach[(group, net)].append(y.y)

# capacitors to their spines on Metal5, across the Metal4 spines
ccm = mim("ccm", outer(nmisc).right - nm(DEVICES["ccm"][1]), outer(nmisc).bottom - MIM_SPACE - nm(DEVICES["ccm"][2]))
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

# out ports on the right edge, facing the quad, on Metal5 over the spines from the middle of each vertical
port_x = right_edge + 500
for net, offset in (("out_p", 700), ("out_n", -700)):
    y = middle + offset
    canvas.via(4, x_out[net], y)
    canvas.box("metal5", x_out[net] - 200, y - 200, port_x + TRACK // 2, y + 200)
    canvas.label("metal5", net, port_x - TRACK, y - 200, port_x + TRACK // 2, y + 200)

canvas.write(output)
if png:
    picture(output, png)
bounds = main.bbox()
print(f"wrote {output}: {bounds.width() / 1000:g} x {bounds.height() / 1000:g} um")
