# temtoa comparator slice: level_net and comparator as two leaf cells
import os
import pya

# Device sizes (um), from circuits/comparator.sp and circuits/level_net.sp.
# The pair and the loads are drawn as two units of half the width each.
SIZES = {
    "pair": dict(w=16.0, l=0.5),      # xm1, xm2
    "tail": dict(w=16.0, l=1.0, ng=4),  # xm0
    "diode": dict(w=3.0, l=0.25),     # xm3, xm4
    "cross": dict(w=5.1, l=0.25),     # xm5, xm6
    "xm7": dict(w=4.0, l=0.13),
    "xm8": dict(w=2.0, l=1.0),
    "xm9": dict(w=1.0, l=0.13),
    "xm10": dict(w=0.7, l=0.13),
    "xm11": dict(w=1.0, l=0.13),
    "xm12": dict(w=3.0, l=0.13),
    "cc": dict(w=26.0, l=26.0),       # xcp, xcn
    "rb": dict(w=0.5, l=36.5, b=9),   # xrp, xrn
}

OUT = "build/gds"
PNG = "layout/slice.png"

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
PIN = {"m1": 8, "m2": 10, "m3": 30, "m5": 67, "tm1": 126}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]

TRACK = 0.3    # M2 and M3 wire width
PAD = 0.39     # metal pad of a stacked via (0.144 um2 minimum area)
GATE_PAD = 0.36

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"


def um(value):
    # PCell parameter on the 5 nm grid
    return "%gu" % (round(value / 0.005) * 0.005)


def layer(name):
    return ly.layer(*LAYER[name])


class Block:
    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.tracks = {}

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer(name)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high):
        # stacked vias from metal low to metal high (indices into METALS)
        for level in range(low, high):
            self.square(VIAS[level], x, y, 0.19)
        for level in range(low, high + 1):
            size = 0.29 if level in (low, high) else PAD
            self.square(METALS[level], x, y, size)

    def label(self, metal, text, x, y):
        number = PIN[metal]
        self.cell.shapes(ly.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        for purpose in (2, 25):
            self.cell.shapes(ly.layer(number, purpose)).insert(pya.DText(text, x, y))

    def place(self, pcell, params, x, y):
        cell = ly.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError("PCell %s failed" % pcell)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def mos(self, kind, w, l, ng, x, y, nets):
        """Place a MOS with its active's lower left at (x, y).

        nets: gate net and one net a strip, left to right. The kit's w is the
        total over all fingers."""
        cell = self.place(kind, {"w": um(w), "l": um(l), "ng": ng}, x, y)
        strips = sorted({round(p.bbox().center().x * ly.dbu, 3) for p in
                         pya.Region(cell.begin_shapes_rec(layer("m1"))).merged().each()})
        gates = sorted({(round(p.bbox().left * ly.dbu, 3), round(p.bbox().right * ly.dbu, 3))
                        for p in pya.Region(cell.begin_shapes_rec(layer("poly"))).merged().each()})
        strips = [x + s for s in strips]
        gates = [(x + a, x + b) for a, b in gates]
        assert len(strips) == len(nets) - 1, (kind, strips, nets)

        # gate bar below the active, one contact in its middle
        left = min(g[0] for g in gates)
        right = max(g[1] for g in gates)
        centre = round((left + right) / 2, 3)
        half = max((right - left) / 2, GATE_PAD / 2)
        for a, b in gates:
            self.box("poly", a, y - 0.3, b, y - 0.1)
        self.box("poly", centre - half, y - 0.3 - GATE_PAD, centre + half, y - 0.3)
        gate_y = y - 0.3 - GATE_PAD / 2
        self.square("cont", centre, gate_y, 0.16)
        self.square("m1", centre, gate_y, GATE_PAD)
        return dict(strips=list(zip(strips, nets[1:])), gate=(centre, gate_y, nets[0]),
                    y=y, top=y + w / ng)

    def strip_to(self, x, y_from, y_to, net):
        # M1 strip (or its extension) to a via1 on the M2 track of net
        if abs(y_to - y_from) > 0.01:
            self.box("m1", x - 0.08, y_from, x + 0.08, y_to)
        self.via(x, y_to, 0, 1)
        self.tracks.setdefault((net, round(y_to, 3)), []).append(x)

    def connect(self, device, tracks):
        """Strips to their nets' tracks: tracks maps net to y."""
        for x, net in device["strips"]:
            if net not in tracks:
                continue
            y = tracks[net]
            if device["y"] + 0.2 <= y <= device["top"] - 0.2:
                self.strip_to(x, y, y, net)
            else:
                self.strip_to(x, device["top"] if y > device["top"] else device["y"], y, net)

    def gate_to(self, device, y):
        x, gate_y, net = device["gate"]
        if abs(y - gate_y) > 0.01:
            self.box("m1", x - 0.145, gate_y, x + 0.145, y)
        self.via(x, y, 0, 1)
        self.tracks.setdefault((net, round(y, 3)), []).append(x)

    def tie(self, device, extend_to=None):
        # dummy: gate and both strips joined on Metal1 below the active
        x, gate_y, _ = device["gate"]
        xs = [s[0] for s in device["strips"]]
        for s in xs:
            self.box("m1", s - 0.08, gate_y, s + 0.08, device["y"])
        low = min(xs) - 0.08
        high = max(xs) + 0.08
        if extend_to is not None:
            low, high = min(low, extend_to), max(high, extend_to)
        self.box("m1", low, gate_y - GATE_PAD / 2, high, gate_y + GATE_PAD / 2)

    def vertical(self, net, x, y1=None, y2=None):
        """M3 line of net at x through every M2 track of net."""
        ys = [y for (n, y) in self.tracks if n == net]
        for y in ys:
            self.tracks[(net, y)].append(x)
            self.via(x, y, 1, 2)
        low = min(ys + ([y1] if y1 is not None else []))
        high = max(ys + ([y2] if y2 is not None else []))
        self.box("m3", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)

    def draw_tracks(self):
        spans = []
        for (net, y), xs in self.tracks.items():
            left, right = min(xs) - 0.145, max(xs) + 0.145
            right = max(right, left + 0.6)
            for other, oy, oleft, oright in spans:
                if abs(oy - y) < 0.6 and oleft < right + 0.3 and left < oright + 0.3:
                    raise RuntimeError("tracks %s and %s collide at y=%g" % (net, other, y))
            spans.append((net, y, left, right))
            self.box("m2", left, y - TRACK / 2, right, y + TRACK / 2)


def row(units, pitch):
    """centre x of each unit, the row centred on x = 0"""
    count = len(units)
    return [(i - (count - 1) / 2) * pitch for i in range(count)]


def active_width(l, ng=1):
    # active of the kit's MOS: 0.34 um of diffusion at each end, 0.38 um between fingers
    return ng * (l + 0.38) + 0.3


def comparator():
    block = Block("comparator")
    pair, tail = SIZES["pair"], SIZES["tail"]
    unit_w = pair["w"] / 2
    load_w = max(SIZES["diode"]["w"], SIZES["cross"]["w"]) / 2

    # rows, bottom to top
    y_tail = 2.6
    y_low = y_tail + tail["w"] / tail["ng"] + 2.6
    y_high = y_low + unit_w + 2.0
    y_load = y_high + unit_w + 2.0
    top_pmos = max(load_w, SIZES["xm7"]["w"], SIZES["xm10"]["w"], SIZES["xm12"]["w"])
    y_ntap = y_load + max(top_pmos, load_w + 1.6) + 0.6

    # M2 track heights
    vss_track = y_tail + tail["w"] / tail["ng"] + 0.5
    gate0 = lambda y: y - 0.3 - GATE_PAD / 2
    gate1 = lambda y: gate0(y) - 0.7

    # input pair, cross-quad: (dummy, m1, m2, dummy) over (dummy, m2, m1, dummy)
    pitch = active_width(pair["l"]) + 1.0
    width = active_width(pair["l"])
    xs = [x - width / 2 for x in row(range(4), pitch)]
    quad = {}
    for y, order in ((y_low, ("m2", "m1")), (y_high, ("m1", "m2"))):
        tracks = {"tail": y + unit_w / 2, "a": y + unit_w / 4, "b": y + 3 * unit_w / 4}
        for i, x in enumerate(xs):
            if i in (0, 3):
                dummy = block.mos("nmos", unit_w, pair["l"], 1, x, y, ["vss", "vss", "vss"])
                quad[(y, i)] = dummy
                continue
            name = order[i - 1]
            drain = "a" if name == "m1" else "b"
            gate = "inp" if name == "m1" else "inn"
            device = block.mos("nmos", unit_w, pair["l"], 1, x, y, [gate, "tail", drain])
            block.connect(device, tracks)
            block.gate_to(device, gate0(y) if gate == "inp" else gate1(y))

    # substrate ties: two columns beside the pair and tail, one row along the bottom
    tie_x = xs[-1] + width + 1.2
    columns = []
    for x in (-tie_x - 0.78, tie_x):
        block.place("ptap1", {"w": "0.78u", "l": um(y_high + unit_w - 1.2)}, x, 1.2)
        columns.append(x + 0.39)
    for (y, i), dummy in quad.items():
        block.tie(dummy, columns[0] if i == 0 else columns[1])

    # tail, shared source strips to vss
    tail_width = active_width(tail["l"], tail["ng"])
    nets = ["vbn"] + ["vss" if i % 2 == 0 else "tail" for i in range(tail["ng"] + 1)]
    device = block.mos("nmos", tail["w"], tail["l"], tail["ng"],
                       -tail_width / 2, y_tail, nets)
    block.connect(device, {"vss": vss_track, "tail": y_tail + tail["w"] / tail["ng"] / 2})
    block.gate_to(device, gate0(y_tail))

    # PMOS load row geometry, needed to clear the digital side
    order = ["dummy", "m3", "m5", "m6", "m4", "m4", "m6", "m5", "m3", "dummy"]
    width = active_width(max(SIZES["diode"]["l"], SIZES["cross"]["l"]))
    pitch = width + 0.8
    loads_right = row(order, pitch)[-1] + width / 2

    # output stage and buffer, PMOS over NMOS in three columns on the digital side,
    # each column's drain wire on M3 halfway to the next column
    columns_digital = [("xm7", "xm8", "a", "vbn", "c"), ("xm10", "xm9", "c", "c", "d"),
                       ("xm12", "xm11", "d", "d", "out")]
    column_pitch = max(active_width(SIZES[name]["l"]) for column in columns_digital
                       for name in column[:2]) + 1.2
    x_digital = round(max(tie_x + 5.0, loads_right + 1.5 + column_pitch / 2), 2)
    wires = {column[4]: x_digital + (k + 0.5) * column_pitch
             for k, column in enumerate(columns_digital)}
    for k, (p_name, n_name, p_gate, n_gate, drain) in enumerate(columns_digital):
        centre = x_digital + column_pitch * k
        p, n = SIZES[p_name], SIZES[n_name]
        device = block.mos("pmos", p["w"], p["l"], 1, centre - active_width(p["l"]) / 2, y_load,
                           [p_gate, "vdd", drain])
        block.connect(device, {drain: y_load + 0.35})
        block.box("m1", device["strips"][0][0] - 0.08, device["top"],
                  device["strips"][0][0] + 0.08, y_ntap + 0.5)
        block.gate_to(device, gate0(y_load) if p_gate == "a" else gate1(y_load))
        device = block.mos("nmos", n["w"], n["l"], 1, centre - active_width(n["l"]) / 2, y_tail,
                           [n_gate, "vss", drain])
        block.connect(device, {drain: y_tail + 0.5, "vss": vss_track})
        block.gate_to(device, gate0(y_tail))

    # PMOS loads, the diode and cross units of both sides in common centroid
    roles = {"m3": ("diode", "a", "a"), "m4": ("diode", "b", "b"),
             "m5": ("cross", "b", "a"), "m6": ("cross", "a", "b")}
    for x, name in zip(row(order, pitch), order):
        x -= width / 2
        if name == "dummy":
            device = block.mos("pmos", load_w, SIZES["diode"]["l"], 1, x, y_load, ["vdd"] * 3)
            block.tie(device)
            for s, _ in device["strips"]:
                block.box("m1", s - 0.08, device["top"], s + 0.08, y_ntap + 0.5)
            continue
        size, gate, drain = roles[name]
        device = block.mos("pmos", SIZES[size]["w"] / 2, SIZES[size]["l"], 1, x, y_load,
                           [gate, "vdd", drain])
        block.connect(device, {"a": y_load + load_w + 0.6, "b": y_load + load_w + 1.3})
        block.box("m1", device["strips"][0][0] - 0.08, device["top"],
                  device["strips"][0][0] + 0.08, y_ntap + 0.5)
        block.gate_to(device, gate0(y_load) if gate == "a" else gate1(y_load))

    # n-well with its tie along the top
    left = row(order, pitch)[0] - width / 2
    right = x_digital + 2 * column_pitch + active_width(SIZES["xm12"]["l"]) / 2
    block.place("ntap1", {"w": um(right - left), "l": "1u"}, left, y_ntap)
    block.box("nwell", left - 0.5, y_load - 0.31, right + 0.5, y_ntap + 1.5)

    # bottom tie row, joined to both columns on Metal1
    bottom_right = wires["out"] + 0.8
    block.place("ptap1", {"w": um(bottom_right + tie_x + 0.78), "l": "0.78u"}, -tie_x - 0.78, 0.0)
    for x in columns:
        block.box("m1", x - 0.25, 0.4, x + 0.25, 1.5)
    for x in columns:
        block.strip_to(x, vss_track, vss_track, "vss")

    # M3 lines: pair nets on the axis, inputs and bias from the bottom edge
    block.vertical("tail", 0.0)
    block.vertical("a", -0.75)
    block.vertical("b", 0.75)
    block.vertical("inp", -2.2, y1=0.0)
    block.vertical("inn", 2.2, y1=0.0)
    block.vertical("vbn", -tie_x + 1.0, y1=0.0)
    for net, x in wires.items():
        block.vertical(net, x)
    block.draw_tracks()

    # ports
    block.label("m3", "inp", -2.2, 0.2)
    block.label("m3", "inn", 2.2, 0.2)
    block.label("m3", "vbn", -tie_x + 1.0, 0.2)
    block.label("m3", "out", wires["out"], y_load + 0.35)
    block.label("m1", "vdd", 0.0, y_ntap + 0.5)
    block.label("m1", "vss", 0.0, 0.39)
    return block


def level_net():
    block = Block("level_net")
    cc, rb = SIZES["cc"], SIZES["rb"]
    base = 4.0
    route = base - 2.5
    gap = 1.0

    # resistors on the axis, mirrored, caps outside them
    resistor = ly.create_cell("rhigh", "SG13_dev", {"w": um(rb["w"]), "l": um(rb["l"]),
                                                   "b": str(rb["b"]), "ps": "0.18u"})
    box = resistor.dbbox()
    terminals = sorted((p.bbox().center().x * ly.dbu, p.bbox().center().y * ly.dbu) for p in
                       pya.Region(resistor.begin_shapes_rec(layer("m1"))).merged().each())
    # ends[side] holds the outer terminal (towards its Cc), then the inner one
    ends = {}
    for side in (-1, 1):
        if side < 0:
            x0 = -gap - box.right
            block.cell.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(x0, base)))
            ends[side] = [(x0 + tx, base + ty) for tx, ty in terminals]
        else:
            x0 = gap - box.left
            shift = x0 + box.left + box.right
            block.cell.insert(pya.DCellInstArray(resistor.cell_index(),
                                                 pya.DTrans(pya.DTrans.M90, shift, base)))
            ends[side] = [(shift - tx, base + ty) for tx, ty in terminals]

    # each Cc's Metal5 plate 2 um outside its resistor
    edge = gap + box.width() + 2.0 + 0.6
    caps = {}
    for side in (-1, 1):
        x = -edge - cc["w"] if side < 0 else edge
        block.place("cmim", {"w": um(cc["w"]), "l": um(cc["l"])}, x, base)
        caps[side] = x

    # Rb outer ends to the Cc bottom plates (inp, inn)
    # Both gates sit on a bottom plate, so they carry the same plate parasitics.
    stack_p = -edge - 1.5
    stack_n = edge + 1.5
    for stack in (stack_p, stack_n):
        block.via(stack, route, 0, 4)
        block.box("m5", stack - 0.31, route - 0.31, stack + 0.31, base - 0.6)
    # the reference Cc top plate goes to vss at its outer corner
    stack_s = edge + cc["w"] - 1.5
    block.via(stack_s, route, 1, 4)
    block.square("m5", stack_s, route, 0.62)
    block.square("topvia1", stack_s, route, 0.42)
    block.box("tm1", stack_s - 0.82, route - 0.82, stack_s + 0.82, base + 1.2)

    for side, stack, net in ((-1, stack_p, "inp"), (1, stack_n, "inn")):
        (x, y) = ends[side][0]
        block.box("m1", x - 0.15, route - 0.15, x + 0.15, y)
        block.box("m1", min(x, stack) - 0.15, route - 0.15, max(x, stack) + 0.15, route + 0.15)
        block.label("m1", net, (x + stack) / 2, route)
    for side, net in ((-1, "vset"), (1, "vcm")):
        (x, y) = ends[side][1]
        block.box("m1", x - 0.15, route - 0.15, x + 0.15, y)
        block.label("m1", net, x, route)

    # substrate tie under the resistors, joined to the vss stack on Metal2
    tie_y = route - 2.0
    block.place("ptap1", {"w": "6u", "l": "0.78u"}, -3.0, tie_y)
    block.box("m2", stack_s - 0.15, route, stack_s + 0.15, tie_y + 0.39)
    block.box("m2", 2.5, tie_y + 0.24, stack_s + 0.15, tie_y + 0.54)
    block.via(2.7, tie_y + 0.39, 0, 1)
    block.label("m1", "vss", 0.0, tie_y + 0.39)
    block.label("tm1", "vin", caps[-1] + cc["w"] / 2, base + cc["l"] / 2)
    return block


def main():
    os.makedirs(OUT, exist_ok=True)
    cells = [level_net(), comparator()]
    for block in cells:
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(block.cell.cell_index())
        ly.write(os.path.join(OUT, block.cell.name + ".gds"), options)

    # slice view: comparator above its level network
    view_cell = ly.create_cell("slice")
    net_box = cells[0].cell.dbbox()
    cmp_box = cells[1].cell.dbbox()
    view_cell.insert(pya.DCellInstArray(cells[0].cell.cell_index(), pya.DTrans(0, 0)))
    view_cell.insert(pya.DCellInstArray(cells[1].cell.cell_index(),
                                        pya.DTrans(0, net_box.top - cmp_box.bottom + 3.0)))
    view = pya.LayoutView()
    view.show_layout(ly, False)
    view.active_cellview().cell = view_cell
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, 700)


main()
