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
    "cc5": ("cmim", 36.0, 36.0, 0, "g5 c"),
    "cc6": ("cmim", 36.0, 36.0, 0, "g6 d"),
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

def swapped(sequence):
    """The same row with each device of a pair exchanged for its partner."""
    partner = {"m1": "m2", "m1s": "m2s", "m3s": "m4s", "m6": "m5", "m9": "m10", "m9t": "m10t"}
    partner.update({second: first for first, second in partner.items()})
    return [partner.get(name, name) for name in sequence]


# placement: a row is a list of devices from the left, a device named n times being n equal units.
# Four core rows are stacked A-B-B-A: the rows of out_p at the top and bottom, the rows of out_n in the
# middle. Each device of a pair is split in two halves, one in each of its side's two rows at the same
# x, so m1 and m2, m1s and m2s, m3s and m4s and m6 and m5 all have their centroids on the middle line
# at the same x. The bottom half of the cell mirrors the top half about the middle. Each core row has
# its own channel to a bleed row drawn across it, which holds half of that side's bleeds, so the out
# nodes never meet. The two out_n channels face each other across their bleed rows at the middle.
# The sense fingers and cascodes have five fingers a unit, the only drains on an outer strip.
CORE = ["dummy", "m6", "m3s", "m1s", "m1", "dummy"]
BLEED = ["dummy", "m9t", "m9", "dummy"]
ROWS = {"core_p1": CORE, "core_n1": swapped(CORE), "core_n2": swapped(CORE), "core_p2": CORE,
        "bleed_p1": BLEED, "bleed_n1": swapped(BLEED), "bleed_n2": swapped(BLEED), "bleed_p2": BLEED}
NMISC = ["m1r", "rr", "rcm", "rsa", "rsb", "mfb", "rfb"]
PMISC = ["mpb"]
# the bleeds' and the reference's resistors are single straight units: a chain would add two contact
# heads a unit (35 ohm um each), and LVS holds l to the netlist's
BLEED_RESISTORS = ["rs9", "rs10", "rs9t", "rs10t", "rpb"]
# the error-pair bias in three groups: each gate's switches and resistor beside its own capacitor,
# the inverter and the reference between them
GATE5 = (["ms5"], ["msp5"], ["rb5"])
GATE6 = (["ms6"], ["msp6"], ["rb6"])
MIDDLE_N, MIDDLE_P = ["mni", "m5r"], ["mpi"]
PLACED = [name for sequence in list(ROWS.values()) + [NMISC, PMISC, BLEED_RESISTORS, MIDDLE_N, MIDDLE_P] + list(GATE5) + list(GATE6) for name in sequence]

# nets that never reach a spine: the out nodes and the correction path
CRITICAL = ["out_p", "out_n", "c", "d", "g5", "g6"]

# each half's nets, for the track lists
HALF_B = {"c": "d", "out_p": "out_n", "g6": "g5", "a": "b", "rf_p": "rf_n", "s9": "s10", "s9t": "s10t"}

# the channel lies between a core and a bleed row, whose active edges are this far apart
CHANNEL = 2000
ROW_SPACE = 2000
MIM_SPACE = 3000
SPINE, SPINE_PITCH = 400, 900

# the kit draws the bottom plate 0.6 um past the MIM; the sense and gate links run between the
# capacitors and the cores' rings, the two coupling capacitors this far apart at the middle, where
# their plates face each other, and the reference's capacitor this far below
MIM_PLATE = 600
LINKS = 11000
# link verticals from the capacitors' edge, with d 4 um from g5
LINK_X = {"c": 2600, "g5": 2600, "d": 6600, "g6": 9100}
# join verticals from the rows' rings, with out_p 4 um from c
JOIN_X = {"out_n": 1500, "c": 3500, "out_p": 7500}
MIM_GAP = 10000
CERR_SPACE = 9000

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
def half_b(nets):
    return [HALF_B.get(net, net) for net in nets]


def row_nets(sequence):
    """Every net of the row's resistors, in order."""
    return list(dict.fromkeys(net for name in sequence for net in DEVICES[name][4].split()))


# the sense node takes the channel's inner track, on Metal3, so that the error device's drains cross
# it to the out track; the error gate takes the nearest track below, away from the out node
CORE_UP, CORE_DOWN = ["c", "out_p"], ["g6", "a", "rf_p", "vdd", "vss"]
CORE_SPACE = {"out_p": 300, "a": 300}
BLEED_DOWN = ["s9", "s9t", "vdd", "gb"]
cores, bleeds = {}, {}
for side in ("p1", "n1", "n2", "p2"):
    flip = half_b if side.startswith("n") else list
    cores[side] = Row(canvas, f"core_{side}", "nmos", units(ROWS[f"core_{side}"], "nmos"), up=flip(CORE_UP), down=flip(CORE_DOWN),
                      layers={flip(["c"])[0]: 3}, space={flip([net])[0]: value for net, value in CORE_SPACE.items()},
                      open_top=True, up_margin=170, drain_stubs=True)
    bleeds[side] = Row(canvas, f"bleed_{side}", "pmos", units(ROWS[f"bleed_{side}"], "pmos"), down=flip(BLEED_DOWN), open_top=True)
pmisc = Row(canvas, "pmisc", "pmos", units(PMISC, "pmos"), up=["ibp_bleed"], down=["sb", "gb"])
bleed_res = Row(canvas, "bleed_res", "nmos", units(BLEED_RESISTORS, "nmos"), up=row_nets(BLEED_RESISTORS), down=row_nets(BLEED_RESISTORS))
nmisc = Row(canvas, "nmisc", "nmos", units(NMISC, "nmos"), up=["ib_gm", "rf_cm", "a", "b", "vss"] + row_nets(NMISC), down=["vss", "ar", "ib_gm", "a", "b"] + row_nets(NMISC))
gate_rows = {}
for net, (switch_n, switch_p, resistor) in (("g5", GATE5), ("g6", GATE6)):
    gate_rows[net] = (Row(canvas, f"switch_n_{net}", "nmos", units(switch_n, "nmos"), up=[net], down=["ib_err", "pre"]),
                      Row(canvas, f"switch_p_{net}", "pmos", units(switch_p, "pmos"), up=[net], down=["ib_err", "preb"]),
                      Row(canvas, f"bias_{net}", "nmos", units(resistor, "nmos"), down=[net, "ib_err"]))
middle_n = Row(canvas, "middle_n", "nmos", units(MIDDLE_N, "nmos"), up=["preb", "ib_err"], down=["pre", "vss", "ib_err"])
middle_p = Row(canvas, "middle_p", "pmos", units(MIDDLE_P, "pmos"), up=["preb"], down=["pre", "vdd"])
canvas.top = main


def outer(row):
    return row.box(row.outer)


# the top half from the middle up: the out_n bleed row, its channel, the out_n core upside down, the
# out_p core back to back with it, its channel and the out_p bleed row upside down; the bottom half
# is its mirror image
middle = 0
core_p1, core_n1, core_n2, core_p2 = (cores[side] for side in ("p1", "n1", "n2", "p2"))
bleed_x = (core_p1.width - bleeds["p1"].width) // 2


def stack(row, partner, x, y, mirror):
    """The row in the top half and its partner in the mirror image below the middle."""
    row.place(main, x, y, mirror)
    partner.place(main, x, 2 * middle - y, not mirror)


y = middle + ROW_SPACE // 2 - bleeds["n1"].outer.bottom
stack(bleeds["n1"], bleeds["n2"], bleed_x, y, False)
y += bleeds["n1"].active_top + CHANNEL + core_n1.active_top
stack(core_n1, core_n2, 0, y, True)
y += -core_n1.outer.bottom + ROW_SPACE // 2 - core_p1.outer.bottom
stack(core_p1, core_p2, 0, y, False)
y += core_p1.active_top + CHANNEL + bleeds["p1"].active_top
stack(bleeds["p1"], bleeds["p2"], bleed_x, y, True)
pmisc.place(main, core_p1.width - pmisc.width, outer(bleeds["p1"]).top + ROW_SPACE + 500 - pmisc.outer.bottom)
bleed_res.place(main, 0, outer(pmisc).top + ROW_SPACE + 500 - bleed_res.outer.bottom)
nmisc.place(main, 0, outer(bleeds["p2"]).bottom - ROW_SPACE - 500 - nmisc.outer.top)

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


def tab(plate, x, level, width=600):
    """A Metal5 strip from the bottom plate out to x at the given level, with a via to Metal4 there."""
    edge = plate.right if x > plate.right else plate.left
    canvas.box("metal5", min(edge - 100, x - width // 2), level - width // 2, max(edge + 100, x + width // 2), level + width // 2)
    canvas.via(4, x, level)


def down_to(x, y, layer):
    """Vias from Metal4 at (x, y) down to a track on the given layer."""
    canvas.via_stack(x, y, layer, 4)


def extend(y, x_from, x_to, layer=2):
    canvas.box(f"metal{layer}", min(x_from, x_to) - TRACK // 2, y - TRACK // 2, max(x_from, x_to) + TRACK // 2, y + TRACK // 2)


# the nets on the coupling capacitors' top plates
TOP_PLATES = {DEVICES[name][4].split()[0] for name in ("cc5", "cc6")}


def link(plate, net, x, levels):
    """A net from the capacitor's plate to a Metal4 vertical at x that reaches every level."""
    top = net in TOP_PLATES
    margin = MIM_PLATE + 1500 if top else 600
    level = min(max(sorted(levels)[len(levels) // 2], plate.bottom + margin), plate.top - margin)
    if top:
        side = "right" if x > plate.right else "left"
        edge = plate.right - MIM_PLATE if side == "right" else plate.left + MIM_PLATE
        top_plate(plate, level, side, abs(x - edge))
    else:
        tab(plate, x, level)
    span = levels + [level]
    canvas.box("metal4", x - 150, min(span) - 250, x + 150, max(span) + 250)


# coupling capacitors left of the cores, cc5 above the middle and cc6 below, facing each other across
# a gap at the middle
coupling = nm(DEVICES["cc5"][1])
mim_right = outer(core_p1).left - LINKS
cc5 = mim("cc5", mim_right - coupling, middle + MIM_GAP // 2 + MIM_PLATE)
cc6 = mim("cc6", mim_right - coupling, middle - MIM_GAP // 2 - MIM_PLATE - coupling)

# links to the coupling capacitors, each net on a vertical of its own that joins its two rows; the
# upper row's sense node runs straight to cc5, and the lower row's joins it on the right
x_link = {net: mim_right + offset for net, offset in LINK_X.items()}
y_c = core_p1.y("up", "c")
extend(y_c, x_link["c"], core_p1.span("up", "c")[0], 3)
down_to(x_link["c"], y_c, 3)
link(cc5, "c", x_link["c"], [y_c])
for net, way, rows, plate in (("d", "up", (core_n1, core_n2), cc6), ("g5", "down", (core_n1, core_n2), cc5),
                              ("g6", "down", (core_p1, core_p2), cc6)):
    levels = []
    for core in rows:
        y, layer = core.y(way, net), core.tracks[(way, net)][3]
        extend(y, x_link[net], core.span(way, net)[0], layer)
        down_to(x_link[net], y, layer)
        levels.append(y)
    link(plate, net, x_link[net], levels)

# joins right of the rows: out_n across its two bleed rows at the middle, then the sense node and
# out_p of the outer rows over the whole stack, on Metal5 to couple least to the tracks they cross
right = max(outer(row).right for row in list(cores.values()) + list(bleeds.values()))
x_join = {net: right + offset for net, offset in JOIN_X.items()}
joined = {net: [] for net in x_join}
for side, core in cores.items():
    net = "out_p" if side.startswith("p") else "out_n"
    level = core.y("up", net)
    xs = list(core.span("up", net))
    # bleed drains onto the out track of their channel
    for x, y, pin_net, way, role in bleeds[side].pins():
        inward = 1 if way == "down" else -1
        landing = y + inward * 145
        canvas.box("metal1", x - 145, y, x + 145, y + inward * 290)
        canvas.via_stack(x, landing, 1, 2)
        canvas.box("metal2", x - TRACK // 2, level, x + TRACK // 2, landing)
        xs.append(x)
    extend(level, min(xs), x_join[net])
    canvas.via_stack(x_join[net], level, 2, 5)
    joined[net].append(level)
    if net == "out_p":
        level = core.y("up", "c")
        extend(level, core.span("up", "c")[1], x_join["c"], 3)
        canvas.via_stack(x_join["c"], level, 3, 5)
        joined["c"].append(level)
canvas.via_stack(x_join["out_n"], middle, 2, 5)
joined["out_n"].append(middle)
for net, levels in joined.items():
    canvas.box("metal5", x_join[net] - 150, min(levels) - 250, x_join[net] + 150, max(levels) + 250)
out_ports = {"out_p": core_p1.y("up", "out_p"), "out_n": middle}

# error-pair bias on the far side of the capacitors: the inverter and the reference at the middle,
# each gate's rows beside its capacitor, their gate tracks towards it
cluster_right = cc5.left - 5000
middle_p.place(main, cluster_right - middle_p.outer.right, middle + ROW_SPACE // 2 - middle_p.outer.bottom)
middle_n.place(main, cluster_right - middle_n.outer.right, middle - ROW_SPACE // 2 - middle_n.outer.top)
above, below = outer(middle_p).top, outer(middle_n).bottom
for row in gate_rows["g5"]:
    row.place(main, cluster_right - row.outer.right, above + ROW_SPACE + 500 - row.outer.bottom)
    above = outer(row).top
for row in gate_rows["g6"]:
    row.place(main, cluster_right - row.outer.right, below - ROW_SPACE - 500 + row.outer.bottom, mirror=True)
    below = outer(row).bottom
x_bias = cluster_right + 1500
for net, plate in (("g5", cc5), ("g6", cc6)):
    levels = []
    for row in gate_rows[net]:
        way = "up" if ("up", net) in row.tracks else "down"
        y = row.y(way, net)
        extend(y, x_bias, row.span(way, net)[1])
        down_to(x_bias, y, 2)
        levels.append(y)
    link(plate, net, x_bias, levels)

# spines for everything else: one Metal4 line a net, right of the cores for their nets and left of
# the bias for its own
groups = {"right": tuple(cores.values()) + tuple(bleeds.values()) + (pmisc, bleed_res, nmisc),
          "left": (middle_p, middle_n) + gate_rows["g5"] + gate_rows["g6"]}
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
        start = max([outer(row).right + 2500 for row in rows] + [x_join["out_p"] + 2000])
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
cerr = mim("cerr", cc6.right - MIM_PLATE - nm(DEVICES["cerr"][1]), cc6.bottom - CERR_SPACE - nm(DEVICES["cerr"][2]))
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

# out ports on the right edge, facing the quad, each run out from its join under the spines
port_x = right_edge + 500
for net, level in out_ports.items():
    extend(level, x_join[net], port_x)
    canvas.label("metal2", net, port_x - TRACK, level - TRACK // 2, port_x + TRACK // 2, level + TRACK // 2)

canvas.write(output)
if png:
    picture(output, png)
bounds = main.bbox()
print(f"wrote {output}: {bounds.width() / 1000:g} x {bounds.height() / 1000:g} um")
