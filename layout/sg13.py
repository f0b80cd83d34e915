import os

import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "mim": (36, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN, TEXT = 2, 25

# contact and via rules, nm
CONT, CONT_SPACE, CONT_ENCLOSURE = 160, 180, 70
VIA, VIA_SPACE = 190, 220
VIA_END = 50


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def part(self, name):
        """Draw into a new cell from here on; it is placed and flattened by the caller."""
        self.top = self.layout.create_cell(name)
        return self.top

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def box(self, name, left, bottom, right, top):
        box = pya.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def device(self, kind, parameters, x, y, flip=False):
        """Place one kit PCell with its origin at (x, y), or mirrored in place; returns its shapes by layer, moved."""
        cell = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        bounds = cell.bbox()
        move = pya.Trans(pya.Trans.M0, x, y + bounds.top + bounds.bottom) if flip else pya.Trans(x, y)
        self.top.insert(pya.CellInstArray(cell.cell_index(), move))
        shapes = {}
        for name in ("activ", "gatpoly", "metal1", "psd", "mim", "metal5"):
            boxes = [move * shape.box for shape in cell.shapes(self.layer(name)).each() if shape.is_box()]
            shapes[name] = sorted(boxes, key=lambda box: (box.left, box.bottom))
        shapes["bbox"] = move * cell.bbox()
        return shapes

    def contacts(self, left, bottom, right, top):
        """A row or column of contacts centred in the box, which is their landing."""
        for x in spread(left + CONT_ENCLOSURE, right - CONT_ENCLOSURE, CONT, CONT_SPACE):
            for y in spread(bottom + CONT_ENCLOSURE, top - CONT_ENCLOSURE, CONT, CONT_SPACE):
                self.box("cont", x, y, x + CONT, y + CONT)

    def via(self, lower, x, y, count_x=1, count_y=1):
        """Vias from metal lower to the one above, centred on (x, y), with end caps on both metals."""
        cut = f"via{lower}"
        width = count_x * VIA + (count_x - 1) * VIA_SPACE
        height = count_y * VIA + (count_y - 1) * VIA_SPACE
        left, bottom = x - width // 2, y - height // 2
        for column in range(count_x):
            for row in range(count_y):
                x0 = left + column * (VIA + VIA_SPACE)
                y0 = bottom + row * (VIA + VIA_SPACE)
                self.box(cut, x0, y0, x0 + VIA, y0 + VIA)
        for metal in (lower, lower + 1):
            self.box(f"metal{metal}", left - VIA_END, bottom - VIA_END, left + width + VIA_END, bottom + height + VIA_END)

    def label(self, metal, text, left, bottom, right, top):
        number, _ = LAYERS[metal]
        box = pya.Box(left, bottom, right, top)
        self.top.shapes(self.layout.layer(number, PIN)).insert(box)
        for datatype in (PIN, TEXT):
            self.top.shapes(self.layout.layer(number, datatype)).insert(pya.Text(text, pya.Trans(box.center().x, box.center().y)))

    def ptap_ring(self, left, bottom, right, top, width=600, open_top=False):
        """Substrate ties in a ring on Metal1, or a U open at the top; the box is the ring's inner edge."""
        outer = pya.Box(left - width, bottom - width, right + width, top + (0 if open_top else width))
        inner = pya.Box(left, bottom, right, top + (width if open_top else 0))
        ring = pya.Region(outer) - pya.Region(inner)
        self.top.shapes(self.layer("activ")).insert(ring)
        self.top.shapes(self.layer("metal1")).insert(ring)
        self.top.shapes(self.layer("psd")).insert(ring.sized(30))
        # contacts kept off the corners, so each side is a plain row
        if not open_top:
            self.contacts(left, top, right, top + width)
        self.contacts(left, bottom - width, right, bottom)
        self.contacts(left - width, bottom, left, top)
        self.contacts(right, bottom, right + width, top)
        return outer

    def ntap_ring(self, left, bottom, right, top, width=1000, open_top=False):
        """N-well ties in a ring on Metal1, 1 um wide, or a U open at the top, inside a well that covers the box."""
        outer = pya.Box(left - width, bottom - width, right + width, top + (0 if open_top else width))
        inner = pya.Box(left, bottom, right, top + (width if open_top else 0))
        ring = pya.Region(outer) - pya.Region(inner)
        self.top.shapes(self.layer("activ")).insert(ring)
        self.top.shapes(self.layer("metal1")).insert(ring)
        self.box("nwell", outer.left - 500, outer.bottom - 500, outer.right + 500, outer.top + 500)
        if not open_top:
            self.contacts(left, top, right, top + width)
        self.contacts(left, bottom - width, right, bottom)
        self.contacts(left - width, bottom, left, top)
        self.contacts(right, bottom, right + width, top)
        return outer

    def via_stack(self, x, y, lower, upper, count_x=1, count_y=1):
        """Vias from metal lower up to metal upper, all centred on (x, y).

        The metals in between get pads long enough for their minimum area."""
        for metal in range(lower, upper):
            self.via(metal, x, y, count_x, count_y)
        for metal in range(lower + 1, upper):
            self.box(f"metal{metal}", x - 150, y - 250, x + 150, y + 250)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.top.flatten(-1, True)
        self.layout.cleanup()
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


def spread(low, high, size, space):
    """Starts of as many cuts of size as fit between low and high at the given space, centred."""
    count = max(1, (high - low + space) // (size + space))
    used = count * size + (count - 1) * space
    start = snap(low + (high - low - used) // 2)
    return [start + index * (size + space) for index in range(count)]


def snap(value, grid=5):
    return int(round(value / grid)) * grid


def nm(microns):
    return snap(microns * 1000)


def picture(gds, png, size=600):
    """A small PNG of the cell, with the kit's layer colours."""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    tech = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(tech):
        view.load_layer_props(tech)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


GATE_BAR = (-500, -180)
TRACK = 300
TRACK_SPACE = 400
RING_CLEARANCE = 1200
SOURCE_LANDING = 290
# stubs at the least width, since neighbouring stubs run 0.2 um apart
STUB = 200
RESISTOR_SPACE = 1700


class Row:
    """One row of devices in a cell of its own, from x = 0 with the active bottom at y = 0.

    Drains leave upwards, gates and sources downwards: a drain or a resistor pad on a Metal1 strap, a
    gate on a Metal1 strap from its poly bar, a source by a via stack on its strip and a Metal3 stub,
    which may cross the other tracks. A drain whose net is listed only below leaves like a source, and
    with drain_stubs every drain leaves by a via stack and a stub on its track's layer. Each listed
    net gets a track on its side, nearest first, on Metal2 unless layers gives 3. Pins of nets that
    are not listed are left loose for the caller."""

    def __init__(self, canvas, name, kind, units, up=(), down=(), layers=None, space=None, gap=300,
                 open_top=False, up_margin=600, drain_stubs=False):
        self.kind = kind
        self.cell = canvas.part(name)
        layers, space = layers or {}, space or {}
        pins, x, implants, tops, bottom = [], 0, [], [], GATE_BAR[0]

        # transistors stand on a common drain edge, so a short device carries its extra length on the
        # source side
        heights = [nm(float(parameters["w"][:-1]) / int(parameters["ng"])) for device, parameters, _, _ in units if device in ("nmos", "pmos")]
        self.active_top = max(heights) if heights else 0
        for index, (device, parameters, nets, flip) in enumerate(units):
            if device in ("nmos", "pmos"):
                base = self.active_top - nm(float(parameters["w"][:-1]) / int(parameters["ng"]))
                placed = canvas.device(device, parameters, x, base)
                drain, gate, source = nets
                active_top = max(box.top for box in placed["activ"])
                fingers = placed["gatpoly"]
                strips = sorted({(box.left, box.right) for box in placed["metal1"] if box.bottom <= base and box.top >= active_top})
                left, right = fingers[0].left, fingers[-1].right
                if len(strips) < 3:
                    middle = (left + right) // 2
                    left, right = min(left, middle - 150), max(right, middle + 150)
                    columns = [(middle - 80, middle + 80)]
                else:
                    columns = strips[1:-1]
                canvas.box("gatpoly", left, base + GATE_BAR[0], right, base + GATE_BAR[1])
                for column in columns:
                    canvas.contacts(column[0] - 70, base + GATE_BAR[0] + 20, column[1] + 70, base + GATE_BAR[1])

                # a source on the gate's net (a dummy, a diode to the supply) joins the gate bar on Metal1
                # and needs no stub of its own; the gate strap then leaves from the first strip
                tied = [strip for column, strip in enumerate(strips) if gate == (source if column % 2 == 0 else drain)]
                if tied:
                    left, right = min(left, strips[0][0]), max(right, strips[-1][1])
                    for strip_left, strip_right in tied:
                        canvas.box("metal1", strip_left, base + GATE_BAR[1] - 20, strip_right, base)
                    strap = (tied[0][0] + tied[0][1]) // 2
                else:
                    strap = (left + right) // 2
                canvas.box("metal1", left, base + GATE_BAR[0] + 40, right, base + GATE_BAR[1] - 20)
                pins.append((strap, base + GATE_BAR[0] + 40, gate, "down", "gate"))
                for column, (strip_left, strip_right) in enumerate(strips):
                    centre = (strip_left + strip_right) // 2
                    downward = drain in down and drain not in up
                    if (strip_left, strip_right) in tied:
                        continue
                    if column % 2 == 0 or drain == source or downward:
                        net = source if column % 2 == 0 else drain
                        canvas.box("metal1", centre - SOURCE_LANDING // 2, base, centre + SOURCE_LANDING // 2, base + SOURCE_LANDING)
                        pins.append((centre, base + SOURCE_LANDING // 2, net, "down", "source"))
                    else:
                        pins.append((centre, active_top, drain, "up", "drain"))
                tops.append(max(box.top for box in fingers))
                right_edge = max(box.right for box in placed["activ"])
            else:
                placed = canvas.device(device, parameters, x, 0, flip)
                pads = sorted(set((box.left, box.bottom, box.right, box.top) for box in placed["metal1"]), key=lambda box: (box[1] > 0, box[0]))
                middle = placed["bbox"].center().y
                for (left, low, right, high), net in zip(pads, nets):
                    upward = (low + high) // 2 > middle
                    pins.append(((left + right) // 2, high if upward else low, net, "up" if upward else "down", "pad"))
                    bottom = min(bottom, low)
                tops.append(placed["bbox"].top)
                right_edge = placed["bbox"].right
            implants += placed["psd"] if device == "pmos" else []
            following = units[index + 1][0] if index + 1 < len(units) else device
            x = right_edge + (RESISTOR_SPACE if "rppd" in (device, following) or "rhigh" in (device, following) else gap)
        self.width = right_edge
        self.device_top = max(tops)

        # tracks, nearest first
        self.tracks, self.loose = {}, []
        for side, order, start, sign in (("up", up, self.device_top + up_margin, 1), ("down", down, bottom - 600, -1)):
            position = start - sign * (TRACK_SPACE + TRACK // 2)
            for net in order:
                xs = [pin[0] for pin in pins if pin[2] == net and pin[3] == side]
                if xs:
                    position += sign * (TRACK + TRACK_SPACE + space.get(net, 0))
                    self.tracks[(side, net)] = [position, min(xs), max(xs), layers.get(net, 2)]
        for pin_x, pin_y, net, side, role in pins:
            if (side, net) not in self.tracks:
                self.loose.append((pin_x, pin_y, net, side, role))
                continue
            centre, _, _, layer = self.tracks[(side, net)]
            if role == "source":
                canvas.via_stack(pin_x, pin_y, 1, 3)
                canvas.box("metal3", pin_x - STUB // 2, centre, pin_x + STUB // 2, pin_y)
                if layer == 2:
                    canvas.via(2, pin_x, centre)
            elif role == "drain" and drain_stubs:
                landing = pin_y - SOURCE_LANDING // 2
                canvas.box("metal1", pin_x - SOURCE_LANDING // 2, pin_y - SOURCE_LANDING, pin_x + SOURCE_LANDING // 2, pin_y)
                canvas.via_stack(pin_x, landing, 1, layer)
                canvas.box(f"metal{layer}", pin_x - STUB // 2, landing, pin_x + STUB // 2, centre)
            else:
                end = centre + TRACK // 2 if side == "up" else centre - TRACK // 2
                canvas.box("metal1", pin_x - 130, pin_y, pin_x + 130, end)
                canvas.via_stack(pin_x, centre, 1, layer)
        for (side, net), (centre, first, last, layer) in self.tracks.items():
            canvas.box(f"metal{layer}", first - 150, centre - TRACK // 2, last + 150, centre + TRACK // 2)

        if implants:
            canvas.box("psd", min(box.left for box in implants), min(box.bottom for box in implants),
                       max(box.right for box in implants), max(box.top for box in implants))

        centres = [track[0] for track in self.tracks.values()]
        low = min(centres + [bottom - 600]) - TRACK // 2 - 600
        high = max(centres + [self.device_top]) + TRACK // 2 + 600
        if open_top:
            high = self.device_top
        self.inner = pya.Box(-RING_CLEARANCE, low, self.width + RING_CLEARANCE, high)
        if kind == "pmos":
            self.outer = canvas.ntap_ring(self.inner.left, self.inner.bottom, self.inner.right, self.inner.top, open_top=open_top)
        else:
            self.outer = canvas.ptap_ring(self.inner.left, self.inner.bottom, self.inner.right, self.inner.top, open_top=open_top)
        self.transform = pya.Trans()

    def place(self, top_cell, x, y, mirror=False):
        """Insert the row with its origin at (x, y), mirrored about its active bottom if asked."""
        self.transform = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, x, y)
        top_cell.insert(pya.CellInstArray(self.cell.cell_index(), self.transform))
        return self

    def y(self, side, net):
        return self.transform.disp.y + (-1 if self.transform.is_mirror() else 1) * self.tracks[(side, net)][0]

    def span(self, side, net):
        _, first, last, _ = self.tracks[(side, net)]
        return self.transform.disp.x + first, self.transform.disp.x + last

    def box(self, box):
        return self.transform * box

    def pins(self):
        """The loose pins in the top cell's frame."""
        for pin_x, pin_y, net, side, role in self.loose:
            point = self.transform * pya.Point(pin_x, pin_y)
            if self.transform.is_mirror():
                side = {"up": "down", "down": "up"}[side]
            yield point.x, point.y, net, side, role
