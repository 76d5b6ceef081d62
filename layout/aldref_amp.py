# ======================================================================
# aldref_amp.py  drawn error amplifier with its trim DAC
# ======================================================================
import os

import pya

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
LABEL_PURPOSE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# ---------------------------------------------------------------- rule values
VIA = 0.19
VIA_PAD = 0.40
TRACK = 0.30
PITCH = 0.60
CONT = 0.16


def nm(value):
    return int(round(value * 1000))


class Box:
    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def xc(self):
        return (self.left + self.right) / 2

    @property
    def yc(self):
        return (self.bottom + self.top) / 2

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)


class Device:
    def __init__(self, strips, gates, active):
        self.strips, self.gates, self.active = strips, gates, active


class Drawing:
    def __init__(self, name):
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise SystemExit("the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.variants = {}

    # ------------------------------------------------------------ shapes
    def rect(self, layer, left, bottom, right, top):
        left, right = min(left, right), max(left, right)
        bottom, top = min(bottom, top), max(bottom, top)
        self.top.shapes(self.layer[layer]).insert(pya.Box(nm(left), nm(bottom), nm(right), nm(top)))
        return Box(left, bottom, right, top)

    def label(self, layer, text, x, y):
        index = self.layout.layer(LAYERS[layer][0], LABEL_PURPOSE)
        self.top.shapes(index).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))

    def via(self, x, y, lower, upper, pads=None):
        """A stack of cuts from one metal to another, with pads on each metal named."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            if pads is None or METALS[level] in pads:
                half = VIA_PAD / 2
                self.rect(METALS[level], x - half, y - half, x + half, y + half)
        for level in range(first, last):
            half = VIA / 2
            self.rect(CUTS[level], x - half, y - half, x + half, y + half)

    def hwire(self, layer, x1, x2, y, width=TRACK):
        return self.rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=TRACK):
        return self.rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    # ------------------------------------------------------------ kit cells
    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration.id(), params)
        index = self.variants[key]
        self.top.insert(pya.CellInstArray(index, pya.Trans(nm(x), nm(y))))
        return self.layout.cell(index)

    def boxes(self, cell, layer, x, y):
        region = pya.Region(cell.begin_shapes_rec(self.layer[layer])).merged()
        found = [Box(p.bbox().left / 1000, p.bbox().bottom / 1000, p.bbox().right / 1000, p.bbox().top / 1000).moved(x, y)
                 for p in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def resistor(self, x, y, w, l):
        cell = self.pcell("rppd", x, y, w=w, l=l, b="0")
        return self.boxes(cell, "Metal1", x, y)

    def mos(self, model, x, y, w, l, ng=1):
        cell = self.pcell("pmos" if model == "pmos" else "nmos", x, y, w=w, l=l, ng=str(ng))
        strips = self.boxes(cell, "Metal1", x, y)
        gates = self.boxes(cell, "GatPoly", x, y)
        active = self.boxes(cell, "Activ", x, y)
        outline = Box(min(b.left for b in active), min(b.bottom for b in active), max(b.right for b in active), max(b.top for b in active))
        return Device(strips, gates, outline)


# ---------------------------------------------------------------- device wiring
def gate_bar(drawing, device):
    """Poly bar across every gate finger above the active, contacted, with a Metal1 bar over it."""
    gates = device.gates
    left, right = gates[0].left, gates[-1].right
    edge = device.active.top
    poly = drawing.rect("GatPoly", left, edge + 0.12, right, edge + 0.47)
    cont_bottom = edge + 0.24
    for gate in gates:
        for column in range(max(1, int((gate.right - gate.left - 0.14) // 0.36))):
            x = gate.left + 0.07 + column * 0.36
            if gate.right - gate.left < 0.30:
                x = gate.xc - CONT / 2
            drawing.rect("Cont", x, cont_bottom, x + CONT, cont_bottom + CONT)
    if right - left < 0.30:
        drawing.rect("GatPoly", poly.xc - 0.15, poly.bottom, poly.xc + 0.15, poly.top)
        left, right = poly.xc - 0.15, poly.xc + 0.15
    return drawing.rect("Metal1", left, cont_bottom - 0.05, right, cont_bottom + CONT + 0.05)


# ---------------------------------------------------------------- rows and channel
class Channel:
    """Metal3 trunks, one a net, to the right of every row."""

    def __init__(self, drawing, left):
        self.drawing, self.left = drawing, left
        self.trunks, self.taps = {}, {}

    def x(self, net):
        if net not in self.trunks:
            self.trunks[net] = self.left + len(self.trunks) * PITCH
        return self.trunks[net]

    def join(self, net, y):
        self.taps.setdefault(net, []).append(y)
        self.drawing.via(self.x(net), y, "Metal2", "Metal3", pads=())

    def draw(self, ports):
        for net, ys in self.taps.items():
            x = self.x(net)
            self.drawing.vwire("Metal3", x, min(ys) - 0.2, max(ys) + 0.2)
            name = ports.get(net)
            if name:
                self.drawing.label("Metal3", name, x, min(ys))


class Row:
    """Devices on one line, with Metal2 tracks below and, for gates, above."""

    def __init__(self, drawing, channel, x, y, kind, below, above=()):
        self.drawing, self.channel, self.x, self.y, self.kind = drawing, channel, x, y, kind
        self.start = x
        self.below, self.above = list(below), list(above)
        self.pins, self.height = [], 0.0
        self.supply = "VDD" if kind == "pmos" else "VSS"
        if self.supply not in self.below:
            self.below.append(self.supply)

    def track_y(self, net):
        if net in self.above:
            return self.y + self.height + 1.3 + self.above.index(net) * PITCH
        return self.y - 1.0 - self.below.index(net) * PITCH

    def pin(self, x, y, net, how):
        self.pins.append((x, y, net, how))

    def mos(self, w, l, ng, nets):
        """Place one PCell. nets is (drain, gate, source); strips alternate source and drain."""
        drain, gate, source = nets
        device = self.drawing.mos(self.kind, self.x, self.y, w, l, ng)
        for index, strip in enumerate(device.strips):
            self.pin(strip.xc, strip.bottom, source if index % 2 == 0 else drain, "m1")
        bar = gate_bar(self.drawing, device)
        self.drawing.rect("Metal1", bar.xc - 0.13, bar.yc, bar.xc + 0.13, bar.top + 0.15)
        self.pin(bar.xc, bar.top + 0.15, gate, "m3")
        self.height = max(self.height, device.active.top - self.y)
        self.x = device.active.right + 0.8
        return device

    def resistor(self, w, l, bottom, top, gap=1.2):
        """A vertical rppd with its lower end on a track; the upper end is returned for the caller to wire."""
        heads = self.drawing.resistor(self.x, self.y, w, l)
        low, high = heads
        if bottom:
            self.pin(low.xc, low.top, bottom, "m1")
        if top:
            self.pin(high.xc, high.yc, top, "m3")
        self.height = max(self.height, high.top - self.y)
        self.x = low.right + gap
        return heads

    def finish(self, tap=True, tap_right=None):
        d = self.drawing
        for x, y, net, how in self.pins:
            track = self.track_y(net)
            if how == "m1":
                d.rect("Metal1", x - 0.08, track, x + 0.08, y)
                d.via(x, track, "Metal1", "Metal2", pads=("Metal1",))
            else:
                d.via(x, y, "Metal1", "Metal3")
                d.vwire("Metal3", x, y, track)
                d.via(x, track, "Metal2", "Metal3", pads=())
        left = min(x for x, *_ in self.pins)
        for net in self.below + self.above:
            ys = [self.track_y(net)]
            users = [x for x, _, name, _ in self.pins if name == net]
            start = min(users) if users and net != self.supply else left
            d.hwire("Metal2", start, self.channel.x(net), ys[0])
            self.channel.join(net, ys[0])
        if tap:
            self.tap(left, tap_right or self.channel.left - 1.0)
        return self

    def tap(self, left, right):
        """A tie strip under the supply track, with vias up to it."""
        d, track = self.drawing, self.track_y(self.supply)
        width = round((right - left) / 0.01) * 0.01
        y = track - 0.5
        d.pcell("ntap1" if self.kind == "pmos" else "ptap1", left, y - 0.5, w=f"{width:.2f}u", l="1u")
        d.rect("Metal1", left + 0.16, y - 0.47, left + width - 0.16, track + 0.2)
        taken = [x for x, _, net, how in self.pins if net == self.supply and how == "m1"]
        x = left + 0.5
        while x < left + width - 0.5:
            if all(abs(x - other) > 0.5 for other in taken):
                d.via(x, track, "Metal1", "Metal2", pads=())
            x += 2.0


# ---------------------------------------------------------------- trim DAC array
def dac_map():
    """Net of every unit in the 14 x 14 array; the outer ring is dummies."""
    fold = {}
    for a in range(6):
        for b in range(6):
            if (a + b) % 2 == 0:
                fold[a, b] = "IREF"
    fold[5, 4] = "SPECIAL"
    fold[4, 5] = "D2"
    rest = sorted((slot for slot in ((a, b) for a in range(6) for b in range(6)) if slot not in fold),
                  key=lambda slot: (5 - slot[0]) ** 2 + (5 - slot[1]) ** 2)
    deal = ["D5", "D4", "D5", "D3", "D5", "D4", "D5", "DH"] * 2
    for slot, net in zip(rest, deal):
        fold[slot] = net
    grid = [["DUMMY"] * 14 for _ in range(14)]
    for i in range(12):
        for j in range(12):
            net = fold[min(i, 11 - i), min(j, 11 - j)]
            if net == "SPECIAL":
                net = {(0, 0): "D1", (1, 1): "D1", (0, 1): "D0", (1, 0): "DS"}[i >= 6, j >= 6]
            grid[i + 1][j + 1] = net
    return grid


# ---------------------------------------------------------------- block
PORTS = ["VDD", "VSS", "VG", "INP", "INN", "IBIAS", "N1", "ND", "X", "VOUT",
         "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "SEARCH", "SHIFT", "HOLD", "SINKOFF"]
CHANNEL_X = 172.0
ROW_RIGHT = 167.0
RING_RIGHT = 170.0
ROW_GAP = 2.0


def build(widths=None):
    d = Drawing("aldref_amp")
    channel = Channel(d, CHANNEL_X)
    rows, placed = [], []

    def next_row(kind, below, above=(), x=0.0, lift=0.0, floor=None, flush=True):
        top = max((row.top for row in rows), default=-ROW_GAP) if floor is None else floor
        if widths and flush:
            x = max(x, ROW_RIGHT - widths[len(placed)])
        row = Row(d, channel, x, 0.0, kind, below, above)
        placed.append(row)
        row.y = top + ROW_GAP + 1.5 + len(row.below) * PITCH + lift
        rows.append(row)
        return row

    def close(row, tap=True, tap_right=None):
        row.finish(tap, tap_right)
        row.top = row.y + row.height + (1.5 + len(row.above) * PITCH if row.above else 0.8)
        return row

    # ------------------------------------------------------------ R_D
    # R_D is drawn as eight 75 um strips in series, which LVS merges into the
    # schematic's four 150 um resistors.
    row = next_row("res", ["NSRS", "VDD"], flush=False)
    heads = [row.resistor("0.5u", "75u", None, None) for _ in range(10)]
    dummy_first, dummy_last = heads[0], heads[-1]
    segments = heads[1:-1]
    row.pin(segments[0][0].xc, segments[0][0].top, "VDD", "m1")
    row.pin(segments[-1][0].xc, segments[-1][0].top, "NSRS", "m1")
    for index in range(7):
        end = 1 if index % 2 == 0 else 0
        a, b = segments[index][end], segments[index + 1][end]
        d.rect("Metal1", a.left, a.bottom, b.right, a.top)
    for low, high in (dummy_first, dummy_last):
        d.rect("Metal1", low.xc - 0.08, low.bottom, low.xc + 0.08, high.top)
        row.pin(low.xc, low.top, "VSS", "m1")
    close(row, tap=False)
    resistor_row = rows.pop()
    beside = heads[-1][0].right + 2.0

    # ------------------------------------------------------------ bias and sink, bottoms
    row = next_row("nmos", ["NBM", "NTM", "IBIAS"], x=beside, floor=resistor_row.y - 2.0)
    row.mos("10u", "4u", 10, ("NBM", "IBIAS", "VSS"))
    row.mos("10u", "4u", 10, ("NBM", "IBIAS", "VSS"))
    row.mos("11u", "4u", 11, ("NTM", "IBIAS", "VSS"))
    close(row)
    row = next_row("nmos", ["N7M", "NSR", "NSDM"], x=beside)
    for _ in range(3):
        row.mos("10u", "4u", 10, ("N7M", "NSR", "VSS"))
    close(row)
    row = next_row("nmos", ["N7M", "NSR", "NSDM", "SINKOFF", "NFM", "IBIAS"], x=beside)
    row.mos("3u", "4u", 3, ("NFM", "IBIAS", "VSS"))
    row.mos("10u", "4u", 10, ("N7M", "NSR", "VSS"))
    row.mos("4u", "4u", 4, ("NSDM", "NSR", "VSS"))
    row.mos("0.6u", "0.13u", 1, ("NSR", "SINKOFF", "VSS"))
    close(row)

    # ------------------------------------------------------------ bias and sink, tops
    row = next_row("nmos", ["IBIAS", "NBM", "TAIL", "NTM", "IDAC", "NFM"], x=beside)
    row.mos("160u", "1u", 20, ("IBIAS", "IBIAS", "NBM"))
    row.mos("88u", "1u", 11, ("TAIL", "IBIAS", "NTM"))
    row.mos("24u", "1u", 3, ("IDAC", "IBIAS", "NFM"))
    close(row)
    row = next_row("nmos", ["VOUT", "NSR", "N7M", "NSDM"], x=beside)
    row.mos("160u", "1u", 20, ("VOUT", "NSR", "N7M"))
    row.mos("32u", "1u", 4, ("NSR", "NSR", "NSDM"))
    close(row)
    row = next_row("nmos", ["VOUT", "NSR", "N7M"], x=beside)
    row.mos("160u", "1u", 20, ("VOUT", "NSR", "N7M"))
    close(row)
    rows.append(resistor_row)

    # ------------------------------------------------------------ R_S and R_Z
    # Each R_S is two 41.5 um halves in series, placed R1 R2 R2 R1 so that
    # both share one centroid.
    row = next_row("res", ["S1", "S2", "TAIL", "X", "NZ"])
    dummy_a = row.resistor("1u", "41.5u", "VSS", None)
    r1a = row.resistor("1u", "41.5u", "S1", None)
    r2a = row.resistor("1u", "41.5u", "TAIL", None)
    r2b = row.resistor("1u", "41.5u", "S2", None)
    r1b = row.resistor("1u", "41.5u", "TAIL", None)
    dummy_b = row.resistor("1u", "41.5u", "VSS", None)
    # R_Z is four 38 um strips in series from X to NZ, which LVS merges into
    # the schematic's one 152 um resistor.
    rz = [row.resistor("1u", "38u", "X", None)]
    rz += [row.resistor("1u", "38u", None, None) for _ in range(2)]
    rz += [row.resistor("1u", "38u", "NZ", None)]
    for index in range(3):
        end = 1 if index % 2 == 0 else 0
        a, b = rz[index][end], rz[index + 1][end]
        d.rect("Metal1", a.left, a.bottom, b.right, a.top)
    dummy_c = row.resistor("1u", "38u", "VSS", None)
    for low, high in (dummy_a, dummy_b, dummy_c):
        d.rect("Metal1", low.xc - 0.08, low.bottom, low.xc + 0.08, high.top)
    d.rect("Metal1", r2a[1].left, r2a[1].bottom, r2b[1].right, r2a[1].top)
    join = r1a[1].top + 1.0
    for head in (r1a[1], r1b[1]):
        d.via(head.xc, head.yc, "Metal1", "Metal2")
        d.vwire("Metal2", head.xc, head.yc, join)
    d.hwire("Metal2", r1a[1].xc, r1b[1].xc, join)
    close(row, tap=False)
    row.top = join + 1.0

    # ------------------------------------------------------------ input pair
    pair_bottom = max(row.top for row in rows) + ROW_GAP
    row = next_row("nmos", ["S1", "S2", "P1", "P2", "INP", "INN"], x=2.0, lift=2.0)
    for name in ["DUMMY", "A", "B", "B", "A", "DUMMY"]:
        nets = {"A": ("P1", "INP", "S1"), "B": ("P2", "INN", "S2"), "DUMMY": ("VSS", "VSS", "VSS")}[name]
        row.mos("10u", "2u", 1, nets)
    close(row, tap_right=RING_RIGHT - 1.5)
    pair_rows = [row]
    row = next_row("nmos", ["P1", "P2", "N1", "ND", "INP", "INN"], x=2.0)
    for name in ["DUMMY", "A", "B", "B", "A", "B", "A", "A", "B", "DUMMY"]:
        nets = {"A": ("N1", "INP", "P1"), "B": ("ND", "INN", "P2"), "DUMMY": ("VSS", "VSS", "VSS")}[name]
        row.mos("10u", "2u", 1, nets)
    close(row, tap_right=RING_RIGHT - 1.5)
    pair_rows.append(row)
    pair_top = row.top + 1.0
    guard_ring(d, min(row.start for row in pair_rows) - 2.5, pair_bottom, RING_RIGHT, pair_top)
    for row in pair_rows:
        d.via(RING_RIGHT - 0.3, row.track_y("VSS"), "Metal1", "Metal2", pads=())

    # ------------------------------------------------------------ load, stage 2, sink reference
    # xm3 and xm4 are each drawn as two 4 um halves, which LVS merges, to give
    # the load a common centroid.
    nwell_bottom = pair_top + 2.0
    row = next_row("pmos", ["ND", "N1", "X", "VOUT", "NSR", "NSRS", "VG"], lift=2.0)
    for name in ["DUMMY", "A", "B", "B", "A", "DUMMY"]:
        nets = {"A": ("ND", "ND", "VDD"), "B": ("N1", "ND", "VDD"), "DUMMY": ("VDD", "VDD", "VDD")}[name]
        row.mos("4u", "2u", 1, nets)
    row.mos("40u", "1u", 10, ("VOUT", "X", "VDD"))
    row.mos("6u", "2u", 1, ("NSR", "VG", "NSRS"))
    close(row)
    d.rect("NWell", row.start - 1.0, nwell_bottom, CHANNEL_X - 1.0, row.top)

    # ------------------------------------------------------------ DAC steering and complements
    row = next_row("nmos", ["S1", "S2", "TAIL", "D0", "D1", "D2", "D3", "D4", "D5", "DS", "DH",
                            "TRIM0B", "TRIM1B", "TRIM2B", "TRIM3B", "TRIM4B", "TRIM5B", "SEARCHB", "SHIFTB"],
                   ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "SEARCH", "SHIFT"], lift=1.0)
    for bit in range(6):
        row.mos("0.3u", "0.13u", 1, (f"D{bit}", f"TRIM{bit}B", "S1"))
        row.mos("0.3u", "0.13u", 1, (f"D{bit}", f"TRIM{bit}", "S2"))
        row.mos("0.3u", "0.13u", 1, (f"TRIM{bit}B", f"TRIM{bit}", "VSS"))
    row.mos("0.3u", "0.13u", 1, ("DS", "SEARCH", "S1"))
    row.mos("0.3u", "0.13u", 1, ("DS", "SEARCHB", "TAIL"))
    row.mos("0.3u", "0.13u", 1, ("SEARCHB", "SEARCH", "VSS"))
    row.mos("0.3u", "0.13u", 1, ("DH", "SHIFT", "S1"))
    row.mos("0.3u", "0.13u", 1, ("DH", "SHIFTB", "TAIL"))
    row.mos("0.3u", "0.13u", 1, ("SHIFTB", "SHIFT", "VSS"))
    close(row)

    well = max(r.top for r in rows) + 2.0
    first_pmos = len(rows)
    row = next_row("pmos", ["TRIM0B", "TRIM1B", "TRIM2B", "TRIM3B", "TRIM4B", "TRIM5B", "SEARCHB", "SHIFTB", "IDAC", "UG"],
                   ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "SEARCH", "SHIFT", "HOLD"], lift=2.0)
    for bit in range(6):
        row.mos("0.7u", "0.13u", 1, (f"TRIM{bit}B", f"TRIM{bit}", "VDD"))
    row.mos("0.7u", "0.13u", 1, ("SEARCHB", "SEARCH", "VDD"))
    row.mos("0.7u", "0.13u", 1, ("SHIFTB", "SHIFT", "VDD"))
    row.mos("0.5u", "0.5u", 1, ("IDAC", "HOLD", "UG"))
    close(row)

    # ------------------------------------------------------------ DAC units
    grid = dac_map()
    for line in grid:
        units = [net for net in line if net not in ("IREF", "DUMMY")]
        used = ["IDAC"] * ("IREF" in line) + ["UG"] * bool(units) + sorted(set(units))
        row = next_row("pmos", used)
        for net in line:
            if net == "DUMMY":
                row.mos("1u", "10u", 1, ("VDD", "VDD", "VDD"))
            elif net == "IREF":
                row.mos("1u", "10u", 1, ("IDAC", "IDAC", "VDD"))
            else:
                row.mos("1u", "10u", 1, (net, "UG", "VDD"))
        close(row)
    switches = rows[first_pmos]
    d.rect("NWell", switches.start - 1.0, well, CHANNEL_X - 1.0, switches.top + 1.5)
    d.rect("NWell", min(r.start for r in rows[first_pmos + 1:]) - 1.0, switches.top + 1.0, CHANNEL_X - 1.0, max(r.top for r in rows))

    # ------------------------------------------------------------ capacitors
    top = max(r.top for r in rows) + 6.0
    capacitor(d, channel, 2.0, top, "75u", "NZ", "VOUT", 2.0)
    capacitor(d, channel, 90.0, top, "36.5u", "UG", "VDD", 5.0)

    # ------------------------------------------------------------ ports
    names = {net: net for net in PORTS}
    names["UG"] = "xdac/UG"
    channel.draw(names)
    return d, [row.x - row.start for row in placed]


def guard_ring(d, left, bottom, right, top, width=0.6):
    """Substrate ring of Activ, pSD, contacts and Metal1, tied to VSS by the rows' tracks."""
    for layer, grow in (("Activ", 0.0), ("pSD", 0.03), ("Metal1", 0.0)):
        d.rect(layer, left - grow, bottom - grow, right + grow, bottom + width + grow)
        d.rect(layer, left - grow, top - width - grow, right + grow, top + grow)
        d.rect(layer, left - grow, bottom - grow, left + width + grow, top + grow)
        d.rect(layer, right - width - grow, bottom - grow, right + grow, top + grow)
    step = 0.5
    x = left + 0.3
    while x + 0.3 < right:
        for y in (bottom + 0.22, top - 0.38):
            d.rect("Cont", x, y, x + CONT, y + CONT)
        x += step
    y = bottom + 1.0
    while y + 1.0 < top:
        for x in (left + 0.22, right - 0.38):
            d.rect("Cont", x, y, x + CONT, y + CONT)
        y += step


def capacitor(d, channel, x, y, size, top_net, bottom_net, lead):
    """cap_cmim with its bottom plate dropped to one trunk and its top plate led out to another."""
    cell = d.pcell("cmim", x, y, w=size, l=size)
    plate = d.boxes(cell, "Metal5", x, y)[0]
    top_plate = d.boxes(cell, "TopMetal1", x, y)[0]
    xb = channel.x(bottom_net)
    yb = plate.bottom + lead
    d.via(plate.right - 1.0, yb, "Metal4", "Metal5")
    d.hwire("Metal4", plate.right - 1.0, xb, yb)
    d.via(xb, yb, "Metal3", "Metal4")
    channel.taps.setdefault(bottom_net, []).append(yb)
    xt = channel.x(top_net)
    yt = plate.top + 4.0
    d.rect("TopMetal1", top_plate.left, top_plate.top - 2.0, top_plate.left + 2.0, yt + 1.0)
    d.rect("TopMetal1", top_plate.left, yt - 1.0, xt + 1.0, yt + 1.0)
    d.rect("Metal5", xt - 1.0, yt - 1.0, xt + 1.0, yt + 1.0)
    d.rect("TopVia1", xt - 0.21, yt - 0.21, xt + 0.21, yt + 0.21)
    d.via(xt, yt, "Metal3", "Metal5")
    channel.taps.setdefault(top_net, []).append(yt)


def picture(gds, png):
    """A plain view of the whole cell for the documents."""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, color in (("NWell", 0xd0d0ff), ("Activ", 0x00c000), ("GatPoly", 0xe00000), ("Metal1", 0x4060ff),
                         ("Metal2", 0xa0a0a0), ("Metal3", 0xff8000), ("Metal5", 0xc0a000), ("TopMetal1", 0x806040)):
        properties = pya.LayerPropertiesNode()
        properties.source = "%d/%d@1" % LAYERS[layer]
        properties.fill_color = properties.frame_color = color
        properties.dither_pattern = 0 if layer in ("NWell", "Activ", "GatPoly", "Metal1") else 5
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 700, 900)


def main():
    target = os.environ.get("GDS", "build/gds/aldref_amp.gds")
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    # Rows are drawn twice, the second time flush with the channel, to keep
    # their tracks short.
    d, widths = build()
    d, _ = build(widths)
    d.layout.write(target)
    print(f"wrote {target}")
    if os.environ.get("PNG"):
        picture(target, os.environ["PNG"])
        print(f"wrote {os.environ['PNG']}")


if __name__ == "__main__":
    main()
