import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import TRACK, Canvas, Row, picture  # noqa: E402

# sizes as in circuit/quad.sp
DEVICES = {
    "m1": {"w": 20.0, "l": 0.13, "ng": 8, "drain": "out_p", "gate": "lo_q_p", "source": "ifx_p"},
    "m2": {"w": 20.0, "l": 0.13, "ng": 8, "drain": "out_p", "gate": "lo_q_n", "source": "ifx_n"},
    "m3": {"w": 20.0, "l": 0.13, "ng": 8, "drain": "out_n", "gate": "lo_q_p", "source": "ifx_n"},
    "m4": {"w": 20.0, "l": 0.13, "ng": 8, "drain": "out_n", "gate": "lo_q_n", "source": "ifx_p"},
}
PORTS = ["ifx_p", "ifx_n", "lo_q_p", "lo_q_n", "out_p", "out_n", "vss"]

# each switch as two halves of ng/2; the pair on out_p common-centroid on the left, the pair on out_n on
# the right, so that each out node is a short track over its own half
ORDER = ["m1", "m2", "m2", "m1", "m4", "m3", "m3", "m4"]
HALVES = 2

# out_n crosses the out_p half on its way to the left edge, well above the out_p track; the lo
# tracks keep apart from each other and from the if tracks
OUT_N_SPACE = 1200
TRACK_SPACE = {"out_n": OUT_N_SPACE, "ifx_n": 600, "lo_q_p": 1000, "lo_q_n": 1000}

output = globals().get("output", "build/layout/quad.gds")
png = globals().get("png")
canvas = Canvas("quad")
main = canvas.top

units = []
for name in ORDER:
    size = DEVICES[name]
    parameters = {"w": f"{size['w'] / HALVES:g}u", "l": f"{size['l']:g}u", "ng": size["ng"] // HALVES}
    units.append(("nmos", parameters, (size["drain"], size["gate"], size["source"]), False))
row = Row(canvas, "switches", "nmos", units, up=["out_p", "out_n"], down=["ifx_p", "ifx_n", "lo_q_p", "lo_q_n"],
          layers={"out_n": 3}, space=TRACK_SPACE, up_margin=300, drain_stubs=True)
canvas.top = main
row.place(main, 0, 0)
ring = row.box(row.outer)

# ports: out nets on the left edge, facing the transconductor, the rest on the right
for way, net in row.tracks:
    centre, first, last, layer = row.tracks[(way, net)]
    if net.startswith("out"):
        canvas.box(f"metal{layer}", ring.left, centre - TRACK // 2, first, centre + TRACK // 2)
        canvas.label(f"metal{layer}", net, ring.left, centre - TRACK // 2, ring.left + TRACK, centre + TRACK // 2)
    else:
        canvas.box(f"metal{layer}", last, centre - TRACK // 2, ring.right, centre + TRACK // 2)
        canvas.label(f"metal{layer}", net, ring.right - TRACK, centre - TRACK // 2, ring.right, centre + TRACK // 2)
canvas.label("metal1", "vss", ring.left, ring.bottom, ring.left + 600, ring.bottom + 600)

canvas.write(output)
if png:
    picture(output, png)
print(f"wrote {output}: {ring.width() / 1000:g} x {ring.height() / 1000:g} um")
