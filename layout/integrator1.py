# First integrator layout
import os

import klayout.db as db

# ota1 transistors: type, drain, gate, source, body, total width (um), length (um), fingers
OTA1_MOS = {
    "xmb0": ("p", "IB1", "IB1", "VDD", "VDD", 7, 1, 1),
    "xmp1": ("p", "vbn", "IB1", "VDD", "VDD", 3.66, 1, 1),
    "xmnr": ("n", "xr", "vbn", "VSS", "VSS", 2.5, 2, 1),
    "xmnrc": ("n", "vbn", "vcn1", "xr", "VSS", 6, 0.5, 1),
    "xmp2": ("p", "vcn1", "IB1", "VDD", "VDD", 1.75, 1, 1),
    "xmnc1d": ("n", "vcn1", "vcn1", "yc1", "VSS", 3.33, 0.5, 1),
    "xmp3": ("p", "vcn2", "IB1", "VDD", "VDD", 1.75, 1, 1),
    "xmnc2d": ("n", "vcn2", "vcn2", "yc2", "VSS", 1.67, 1, 1),
    "xmn4": ("n", "vcp", "vbn", "VSS", "VSS", 1.25, 2, 1),
    "xmpcd": ("p", "vcp", "vcp", "ycp", "VDD", 1.6, 1, 1),
    "xmpcb": ("p", "ycp", "vcp", "VDD", "VDD", 0.5, 4, 1),
    "xmi1": ("n", "INP", "CH", "ga", "VSS", 10, 0.13, 2),
    "xmi2": ("n", "INN", "CH", "gb", "VSS", 10, 0.13, 2),
    "xmi3": ("n", "INP", "CHB", "gb", "VSS", 10, 0.13, 2),
    "xmi4": ("n", "INN", "CHB", "ga", "VSS", 10, 0.13, 2),
    "xmt": ("p", "ps", "IB1", "VDD", "VDD", 210, 1, 30),
    "xma": ("p", "fa", "ga", "ps", "ps", 768, 0.3, 48),
    "xmb": ("p", "fb", "gb", "ps", "ps", 768, 0.3, 48),
    "xmna": ("n", "fa", "cmfb", "VSS", "VSS", 80, 2, 32),
    "xmnb": ("n", "fb", "cmfb", "VSS", "VSS", 80, 2, 32),
    "xmk1": ("n", "fa", "CH", "sa", "VSS", 5, 0.13, 1),
    "xmk2": ("n", "fb", "CH", "sb", "VSS", 5, 0.13, 1),
    "xmk3": ("n", "fa", "CHB", "sb", "VSS", 5, 0.13, 1),
    "xmk4": ("n", "fb", "CHB", "sa", "VSS", 5, 0.13, 1),
    "xmc1a": ("n", "ma", "vcn1", "sa", "VSS", 40, 0.5, 8),
    "xmc1b": ("n", "mb", "vcn1", "sb", "VSS", 40, 0.5, 8),
    "xmc2a": ("n", "OUTN", "vcn2", "ma", "VSS", 20, 1, 4),
    "xmc2b": ("n", "OUTP", "vcn2", "mb", "VSS", 20, 1, 4),
    "xmsa": ("p", "da", "IB1", "VDD", "VDD", 21, 1, 3),
    "xmsb": ("p", "db", "IB1", "VDD", "VDD", 21, 1, 3),
    "xmq1": ("p", "da", "CHB", "qa", "VDD", 10, 0.13, 2),
    "xmq2": ("p", "db", "CHB", "qb", "VDD", 10, 0.13, 2),
    "xmq3": ("p", "da", "CH", "qb", "VDD", 10, 0.13, 2),
    "xmq4": ("p", "db", "CH", "qa", "VDD", 10, 0.13, 2),
    "xmcpa": ("p", "OUTN", "vcp", "qa", "VDD", 20, 1, 4),
    "xmcpb": ("p", "OUTP", "vcp", "qb", "VDD", 20, 1, 4),
    "xmr1n": ("n", "rbp", "P2", "OUTP", "VSS", 1, 1, 1),
    "xmr1p": ("p", "rbp", "P2B", "OUTP", "VDD", 1, 1, 1),
    "xmr2n": ("n", "rbn", "P2", "OUTN", "VSS", 1, 1, 1),
    "xmr2p": ("p", "rbn", "P2B", "OUTN", "VDD", 1, 1, 1),
    "xmr3n": ("n", "rbp", "P1", "VCMO", "VSS", 1, 1, 1),
    "xmr3p": ("p", "rbp", "P1B", "VCMO", "VDD", 1, 1, 1),
    "xmr4n": ("n", "rbn", "P1", "VCMO", "VSS", 1, 1, 1),
    "xmr4p": ("p", "rbn", "P1B", "VCMO", "VDD", 1, 1, 1),
    "xmr5": ("n", "rtp", "P2", "cmfb", "VSS", 0.5, 0.13, 1),
    "xmr6": ("n", "rtn", "P2", "cmfb", "VSS", 0.5, 0.13, 1),
    "xmr7": ("n", "rtp", "P1", "vbn", "VSS", 0.5, 0.13, 1),
    "xmr8": ("n", "rtn", "P1", "vbn", "VSS", 0.5, 0.13, 1),
}

# ota1 rppd resistors: first terminal, second terminal, width, length (um), bends
OTA1_RES = {
    "xrc1": ("yc1", "VSS", 0.5, 24.5, 10),
    "xrc2": ("yc2", "VSS", 0.5, 25.5, 18),
}

# ota1 MIM capacitors: top plate, bottom plate, width, length (um)
OTA1_CAP = {
    "xcdn1": ("vcn1", "VSS", 18.2, 18.2),
    "xcdn2": ("vcn2", "VSS", 18.2, 18.2),
    "xcdp": ("vcp", "VDD", 18.2, 18.2),
    "xcdb": ("IB1", "VDD", 25.8, 25.8),
    "xcsp": ("cmfb", "OUTP", 7.07, 7.07),
    "xcsn": ("cmfb", "OUTN", 7.07, 7.07),
    "xcrp": ("rtp", "rbp", 7.07, 7.07),
    "xcrn": ("rtn", "rbn", 7.07, 7.07),
}

OTA1_PORTS = "INP INN OUTP OUTN IB1 VCMO CH CHB P1 P1B P2 P2B VDD VSS".split()

# switchcap1 transistors, as for ota1
SWITCHCAP1_MOS = {
    "xicalp": ("p", "calb", "CAL", "VDD", "VDD", 1, 0.13, 1),
    "xicaln": ("n", "calb", "CAL", "VSS", "VSS", 0.5, 0.13, 1),
    "xgsp1": ("p", "gs1", "P1DB", "VDD", "VDD", 4, 0.13, 1),
    "xgsp2": ("p", "gsel", "CAL", "gs1", "VDD", 4, 0.13, 1),
    "xgsn1": ("n", "gsel", "P1DB", "VSS", "VSS", 1, 0.13, 1),
    "xgsn2": ("n", "gsel", "CAL", "VSS", "VSS", 1, 0.13, 1),
    "xgcp1": ("p", "gc1", "P1DB", "VDD", "VDD", 4, 0.13, 1),
    "xgcp2": ("p", "gcal", "calb", "gc1", "VDD", 4, 0.13, 1),
    "xgcn1": ("n", "gcal", "P1DB", "VSS", "VSS", 1, 0.13, 1),
    "xgcn2": ("n", "gcal", "calb", "VSS", "VSS", 1, 0.13, 1),
    "xsinp": ("n", "ip", "gsel", "INP", "VSS", 16, 0.13, 2),
    "xsbp": ("n", "bp", "P1D", "ip", "VSS", 16, 0.13, 2),
    "xscal": ("n", "ip", "gcal", "INN", "VSS", 16, 0.13, 2),
    "xsinn": ("n", "in", "P1D", "INN", "VSS", 16, 0.13, 2),
    "xsbn": ("n", "bn", "P1D", "in", "VSS", 16, 0.13, 2),
    "xsgp": ("n", "bp", "P2D", "VSS", "VSS", 24, 0.13, 4),
    "xsgn": ("n", "bn", "P2D", "VSS", "VSS", 24, 0.13, 4),
    "xstp": ("n", "tp", "P1", "VCMI", "VSS", 10, 0.13, 2),
    "xstn": ("n", "tn", "P1", "VCMI", "VSS", 10, 0.13, 2),
    "xsxp": ("n", "tp", "P2", "XN", "VSS", 80, 0.13, 10),
    "xsxn": ("n", "tn", "P2", "XP", "VSS", 80, 0.13, 10),
    "xsdsh": ("n", "dp", "P1D", "dn", "VSS", 10, 0.13, 2),
    "xsdpp": ("n", "dp", "DACP", "VREFP", "VSS", 10, 0.13, 2),
    "xsdpn": ("n", "dp", "DACN", "VREFN", "VSS", 10, 0.13, 2),
    "xsdnp": ("n", "dn", "DACN", "VREFP", "VSS", 10, 0.13, 2),
    "xsdnn": ("n", "dn", "DACP", "VREFN", "VSS", 10, 0.13, 2),
}

# switchcap1 capacitor groups: top plate, bottom plate, units of 0.66 pF
SWITCHCAP1_GROUPS = {
    "S1P": ("tp", "bp", 20),
    "S1N": ("tn", "bn", 20),
    "D1P": ("tp", "dp", 2),
    "D1N": ("tn", "dn", 2),
    "I1P": ("XN", "OUTP", 20),
    "I1N": ("XP", "OUTN", 20),
}
UNIT_CAP = 20.95
UNIT_PITCH = 22.8

SWITCHCAP1_PORTS = ("INP INN VREFP VREFN VCMI CAL XP XN OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB "
                    "DACP DACN VDD VSS").split()

# Top-left quarter of the 10 x 10 core; the other quarters are its mirror images with P and N swapped.
QUARTER = [
    "X   X   S1P I1P S1N",
    "X   X   I1N S1N I1P",
    "S1P I1N S1P I1P S1N",
    "I1P S1N I1N S1P I1N",
    "S1N I1P S1P I1N D1P",
]

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
    "NWell": (31, 0), "Metal2.text": (10, 25),
}

PITCH = 0.52       # routing track pitch on Metal2 and Metal3
WIRE = 0.26        # track and trunk width
CUT = 0.19         # Via1 to Via4
STUB = 0.16        # Metal1 stub width
GAP = 1.2          # diffusion break between segments
CHANNEL = 3.0      # least height between two rows
PAD_Y = -0.5       # gate contact centre below the active area


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """Drawing on one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, x, y, name):
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(db.DText(name, snap(x), snap(y)))

    def place(self, child, x, y, rotation=db.DTrans.R0):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, snap(x), snap(y))))

    def via1(self, x, y):
        self.box("Metal1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
        self.square("Via1", x, y, CUT)

    def via2(self, x, y):
        self.square("Via2", x, y, CUT)
        self.square("Metal3", x, y, 0.29)

    def stack(self, x, y, top):
        """Vias from a Metal2 track up to Metal5, or up to TopMetal2."""
        self.square("Via2", x, y, CUT)
        self.square("Metal3", x, y, 0.4)
        self.square("Via3", x, y, CUT)
        self.square("Metal4", x, y, 0.4)
        self.square("Via4", x, y, CUT)
        self.square("Metal5", x, y, 0.62 if top else 0.29)
        if top:
            self.square("TopVia1", x, y, 0.42)
            self.square("TopMetal1", x, y, 1.9)
            self.square("TopVia2", x, y, 0.9)
            self.square("TopMetal2", x, y, 2.0)


class Kit:
    """PCell variants and their geometry."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYER[layer]))).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    def mos(self, kind, width, length, fingers):
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        return self.cell("nmos" if kind == "n" else "pmos", model=model, w=um(round(width, 4)),
                         l=um(length), ng=str(fingers))


def um(value):
    return f"{value:g}u"


def chain(terminals):
    """Stripe nets for fingers in a row, each finger given as its (drain, source) pair."""
    first = terminals[0]
    for start in (first, first[::-1]):
        stripes = list(start)
        for drain, source in terminals[1:]:
            if stripes[-1] == drain:
                stripes.append(source)
            elif stripes[-1] == source:
                stripes.append(drain)
            else:
                break
        else:
            return stripes
    raise ValueError(f"fingers do not share diffusion: {terminals}")


class Row:
    """One row of transistor segments, resistors and taps, bottom of the active area at y = 0."""

    def __init__(self, kind, segments, well=None):
        self.kind = kind
        self.segments = segments
        self.well = well or ("VDD" if kind == "p" else "VSS")


def centroid(first, second, rows, row, devices):
    """Fingers of two matched devices for one of several rows, in pairs ABBA or BAAB, with end dummies."""
    per_row = devices[first][7] // rows
    unit = "ABBA" if row % 2 == 0 else "BAAB"
    pairs = [unit[index % 4] for index in range(per_row)]
    fingers = []
    for letter in pairs:
        fingers += [first if letter == "A" else second] * 2
    return ["~"] + fingers + ["~"]


def fingers(name, devices):
    return [name] * devices[name][7]


class Block:
    """A cell built from rows with Metal2 tracks in the channels between them and Metal3 trunks at the sides."""

    def __init__(self, layout, kit, name, devices, resistors, ports, capacitors=None):
        self.layout = layout
        self.kit = kit
        self.top = layout.create_cell(name)
        self.sheet = Sheet(layout, self.top)
        self.name = name
        self.devices = devices
        self.resistors = resistors
        self.capacitors = capacitors or {}
        self.ports = ports
        self.placed = {}
        self.rows = []
        self.extra = []
        self.points = {}
        self.trunk_x = {}

    def plan(self, row):
        index = len(self.rows)
        cell = self.layout.create_cell(f"{self.name}_row{index}")
        sheet = Sheet(self.layout, cell)
        pins = []
        x = 0.0
        x = self.tap(sheet, row, x, pins) + GAP
        for segment in row.segments:
            if segment == "tap":
                x = self.tap(sheet, row, x, pins) + GAP
            elif isinstance(segment, str):
                x = self.resistor(sheet, segment, x, pins) + GAP
            else:
                x = self.segment(sheet, row, segment, x, pins) + GAP
        self.tap(sheet, row, x, pins)

        # Cover a PMOS row with one NWell
        if row.kind == "p":
            area = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYER["Activ"]))).bbox()
            area = area.to_dtype(self.layout.dbu)
            # The kit generates nBuLay 1 um inside a wide NWell; the margin keeps each tap's own nBuLay inside it.
            sheet.box("NWell", area.left - 1.3, area.bottom - 1.3, area.right + 1.3, area.top + 1.3)
        self.rows.append({"cell": cell, "pins": pins, "row": row})

    def tap(self, sheet, row, x, pins):
        tap = self.kit.cell("ntap1" if row.kind == "p" else "ptap1", w="1u", l="1u")
        sheet.place(tap, x, 0)
        metal = self.kit.shapes(tap, "Metal1")[0]
        pins.append((x + metal.center().x, metal.center().y, row.well, "up"))
        return x + 1.0

    def segment(self, sheet, row, names, x, pins):
        real = [name for name in names if name != "~"]
        kinds = {self.devices[name][0] for name in real}
        sizes = {(self.devices[name][5] / self.devices[name][7], self.devices[name][6]) for name in real}
        assert kinds == {row.kind} and len(sizes) == 1, names
        (width, length), = sizes
        dummy = (row.well, row.well, row.well)
        terminals = []
        gates = []
        for name in names:
            drain, gate, source = self.devices[name][1:4] if name != "~" else dummy
            body = self.devices[name][4] if name != "~" else row.well
            assert body == row.well, (name, body, row.well)
            terminals.append((drain, source))
            gates.append(gate)
            if name != "~":
                self.placed[name] = self.placed.get(name, 0) + 1
        stripes = chain(terminals)
        cell = self.kit.mos(row.kind, width * len(names), length, len(names))
        sheet.place(cell, x, 0)
        for stripe, net in zip(self.kit.shapes(cell, "Metal1"), stripes):
            pins.append((x + stripe.center().x, stripe.top, net, "up"))
        for poly, net in zip(self.kit.shapes(cell, "GatPoly"), gates):
            centre = x + poly.center().x
            pad = max(length, 0.3)
            sheet.box("GatPoly", centre - length / 2, poly.bottom + 0.05, centre + length / 2, PAD_Y)
            sheet.box("GatPoly", centre - pad / 2, PAD_Y - 0.15, centre + pad / 2, PAD_Y + 0.15)
            sheet.square("Cont", centre, PAD_Y, 0.16)
            sheet.box("Metal1", centre - STUB / 2, PAD_Y - 0.13, centre + STUB / 2, PAD_Y + 0.13)
            pins.append((centre, PAD_Y, net, "down"))
        return x + self.kit.shapes(cell, "Activ")[0].right

    def resistor(self, sheet, name, x, pins):
        first, second, width, length, bends = self.resistors[name]
        cell = self.kit.cell("rppd", w=um(width), l=um(length), b=str(bends))
        frame = cell.dbbox()
        sheet.place(cell, x - frame.left, 0)
        bottom, top = sorted(self.kit.shapes(cell, "Metal1"), key=lambda box: box.bottom)
        pins.append((x - frame.left + bottom.center().x, bottom.center().y, first, "down"))
        pins.append((x - frame.left + top.center().x, top.center().y, second, "up"))
        self.placed[name] = 1
        return x + frame.width()

    def build(self, caps=(), pairs=(), trunks=None, base=0.0):
        """Place the rows, route them and place the capacitors that overlay them."""
        # Reserve track landings for the capacitor stacks
        for name, channel, x in caps:
            top, bottom, width, length = self.capacitors[name]
            self.extra.append((channel, x - width / 2 - 1.6, bottom))
            self.extra.append((channel, x + width / 2 + 2.8, top))

        # Drop pins on nets that go nowhere else, such as a diffusion shared inside one segment
        counts = {}
        for entry in self.rows:
            for pin in entry["pins"]:
                counts[pin[2]] = counts.get(pin[2], 0) + 1
        for _, _, net in self.extra:
            counts[net] = counts.get(net, 0) + 2
        for entry in self.rows:
            entry["pins"] = [pin for pin in entry["pins"] if counts[pin[2]] > 1 or pin[2] in self.ports]

        # List the tracks of each channel: source and drain nets of the row below, then gate nets of the row above
        channels = []
        for index in range(len(self.rows) + 1):
            below = self.rows[index - 1]["pins"] if index > 0 else []
            above = self.rows[index]["pins"] if index < len(self.rows) else []
            up = unique(pin[2] for pin in below if pin[3] == "up")
            down = unique(pin[2] for pin in above if pin[3] == "down")
            landing = unique(net for channel, _, net in self.extra if channel == index)
            middle = [net for net in landing if net not in up and net not in down]
            channels.append([(net, "up") for net in mirrored(up, pairs)]
                            + [(net, "middle") for net in mirrored(middle, pairs)]
                            + [(net, "down") for net in mirrored(down, pairs)])

        # Stack channels and rows from the bottom up
        y = base
        self.tracks = {}
        self.channel_y = []
        for index, channel in enumerate(channels):
            start = y + 0.5
            for k, (net, group) in enumerate(channel):
                self.tracks[(index, net, group)] = start + k * PITCH
                self.tracks.setdefault((index, net, "any"), start + k * PITCH)
            end = start + max(len(channel) - 1, 0) * PITCH + 0.5
            if index < len(self.rows):
                frame = self.rows[index]["cell"].dbbox()
                row_y = max(end - frame.bottom + 0.3, y + CHANNEL - frame.bottom) if index else end - frame.bottom
                self.channel_y.append((y, row_y + frame.bottom))
                self.rows[index]["y"] = row_y
                y = row_y + frame.top
            else:
                self.channel_y.append((y, end))
                y = end
        self.height = y

        # Centre the rows on x = 0
        width = max(entry["cell"].dbbox().width() for entry in self.rows)
        self.left, self.right = -width / 2, width / 2
        for entry in self.rows:
            frame = entry["cell"].dbbox()
            entry["x"] = -frame.width() / 2 - frame.left
            self.sheet.place(entry["cell"], entry["x"], entry["y"])

        # Draw stubs from pins up or down to their tracks
        spans = {}
        for index, entry in enumerate(self.rows):
            for x, y, net, side in entry["pins"]:
                x, y = x + entry["x"], y + entry["y"]
                key = (index + 1 if side == "up" else index, net, side)
                track = self.tracks[key]
                self.sheet.box("Metal1", x - STUB / 2, y - 0.1 if side == "up" else y + 0.1, x + STUB / 2, track)
                self.sheet.via1(x, track)
                spans.setdefault(key, []).append(x)
        for channel, x, net in self.extra:
            group = next(group for group in ("up", "middle", "down") if (channel, net, group) in self.tracks)
            spans.setdefault((channel, net, group), []).append(x)

        # Join the tracks of each net with a Metal3 trunk at the side
        trunk_nets = {}
        for key in spans:
            trunk_nets.setdefault(key[1], []).append(key)
        needs = [net for net, found in trunk_nets.items() if len(found) > 1 or net in self.points]
        self.trunk_x = dict(trunks or {})
        left = [self.left - 0.8 - k * PITCH for k in range(200)]
        right = [self.right + 0.8 + k * PITCH for k in range(200)]
        taken = set(self.trunk_x.values())
        left = [x for x in left if all(abs(x - other) > PITCH / 2 for other in taken)]
        right = [x for x in right if all(abs(x - other) > PITCH / 2 for other in taken)]
        for first, second in pairs:
            if first in needs and first not in self.trunk_x:
                self.trunk_x[first] = left.pop(0)
            if second in needs and second not in self.trunk_x:
                self.trunk_x[second] = right.pop(0)
        for net in needs:
            if net not in self.trunk_x:
                side = left if len(left) >= len(right) else right
                self.trunk_x[net] = side.pop(0)

        # Draw the tracks out to their trunks
        for key, xs in spans.items():
            net = key[1]
            y = self.tracks[key]
            if net in self.trunk_x:
                xs = xs + [self.trunk_x[net]]
                self.sheet.via2(self.trunk_x[net], y)
            low, high = min(xs) - 0.145, max(xs) + 0.145
            if high - low < 0.6:
                low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
            self.sheet.box("Metal2", low, y - WIRE / 2, high, y + WIRE / 2)
        self.spans = spans
        for net, x in self.trunk_x.items():
            ys = [self.tracks[key] for key in trunk_nets.get(net, [])]
            ys += [point[1] for point in self.points.get(net, [])]
            self.sheet.box("Metal3", x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(ys) + 0.145)

        # Label each port on one of its tracks
        labelled = set()
        for key, xs in sorted(spans.items()):
            net = key[1]
            if net in self.ports and net not in labelled:
                self.sheet.text("Metal2.text", min(xs), self.tracks[key], net)
                labelled.add(net)
        # Give ports without a track a stub on their trunk, or a lone stub above the cell
        spare = 0
        for net in self.ports:
            if net in labelled:
                continue
            if net in self.trunk_x:
                x = self.trunk_x[net]
                y = max(self.tracks[key] for key in trunk_nets.get(net, [])) if trunk_nets.get(net) else \
                    max(point[1] for point in self.points[net])
                self.sheet.via2(x, y)
                self.sheet.box("Metal2", x - 0.3, y - WIRE / 2, x + 0.3, y + WIRE / 2)
            else:
                x, y = 0.0, self.height + 1.0 + spare * PITCH * 2
                spare += 1
                self.sheet.box("Metal2", x - 0.3, y - WIRE / 2, x + 0.3, y + WIRE / 2)
            self.sheet.text("Metal2.text", x, y, net)
            labelled.add(net)

        # Place the capacitors over the rows
        plates = []
        for name, channel, x in caps:
            plates.append(self.capacitor(name, channel, x))
        for index, plate in enumerate(plates):
            assert not any(plate.overlaps(other) for other in plates[index + 1:]), "capacitors overlap"

    def capacitor(self, name, channel, x):
        """A MIM capacitor centred on a channel: bottom plate stack at its left, top plate stack at its right."""
        plate_net_top, plate_net_bottom, width, length = self.capacitors[name]
        low, high = self.channel_y[channel]
        y = (low + high) / 2 - length / 2
        cell = self.kit.cell("cmim", model="cap_cmim", w=um(width), l=um(length))
        left = x - width / 2
        self.sheet.place(cell, left, y)
        bottom_track = self.tracks[(channel, plate_net_bottom, "any")]
        top_track = self.tracks[(channel, plate_net_top, "any")]
        metal5 = left - 0.6
        self.sheet.stack(metal5 - 1.0, bottom_track, top=False)
        self.sheet.box("Metal5", metal5 - 1.0, bottom_track - 0.3, metal5 + 0.5, bottom_track + 0.3)
        plate = self.kit.shapes(cell, "TopMetal1")[0]
        via = left + plate.right - 1.0
        stack = left + width + 2.8
        self.sheet.square("TopVia2", via, top_track, 0.9)
        self.sheet.box("TopMetal2", via - 1.0, top_track - 1.0, stack + 1.0, top_track + 1.0)
        self.sheet.stack(stack, top_track, top=True)
        assert self.left < metal5 - 1.5 and stack + 1.0 < self.right, name
        self.placed[name] = 1
        return db.DBox(metal5 - 1.5, y - 0.6, stack + 1.0, y + length + 0.6)


def unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


def mirrored(nets, pairs):
    """Order tracks so that the neighbours of each P net mirror those of its N net, the first pair outermost."""
    first = [p for p, n in pairs if p in nets]
    second = [n for p, n in pairs if n in nets]
    rest = [net for net in nets if net not in first and net not in second]
    return first + rest + second[::-1]


def check_counts(block, devices):
    for name, values in devices.items():
        fingers = values[7] if len(values) > 7 else 1
        assert block.placed.get(name) == fingers, (name, block.placed.get(name), fingers)


def balance(block, clocks, nets):
    """Extend each track of a quiet net in a channel of both clocks to span the cell symmetrically."""
    # A clock track runs out to its own trunk, so a quiet track that runs out to one side lies beside
    # one clock for its whole length and beside the other for a few um only.
    for (channel, net, group), xs in block.spans.items():
        if net not in nets or not all(any(key[:2] == (channel, clock) for key in block.spans) for clock in clocks):
            continue
        y = block.tracks[(channel, net, group)]
        reach = max(abs(x) for x in xs + [block.trunk_x.get(net, 0.0)]) + 0.145
        block.sheet.box("Metal2", -reach, y - WIRE / 2, reach, y + WIRE / 2)


def ota1(layout, kit):
    devices = OTA1_MOS
    block = Block(layout, kit, "ota1", devices, OTA1_RES, OTA1_PORTS, OTA1_CAP)

    # Place the sinks, the cascodes with both choppers, and the input pair, all mirrored about x = 0
    # Split each sink row around a substrate tap, so that the middle of the row still meets LU.b.
    # Each half is its own ABBA or BAAB with end dummies.
    for row in range(4):
        inner = centroid("xmna", "xmnb", 4, row, devices)[1:-1]
        half = len(inner) // 2
        block.plan(Row("n", [["~"] + inner[:half] + ["~"], "tap", ["~"] + inner[half:] + ["~"]]))
    block.plan(Row("n", [fingers("xmc1a", devices), ["xmk4", "xmk1", "xmk3", "xmk2"], fingers("xmc1b", devices)]))
    block.plan(Row("n", [fingers("xmc2a", devices), ["xmi1", "xmi1", "xmi4", "xmi4"],
                         ["xmi3", "xmi3", "xmi2", "xmi2"], fingers("xmc2b", devices)]))
    for row in range(2):
        block.plan(Row("p", [centroid("xma", "xmb", 2, row, devices)], well="ps"))

    # Split the tail around a well tap, so that a longer tail still meets LU.a
    tail = fingers("xmt", devices)
    block.plan(Row("p", [["~"] + tail[:len(tail) // 2], "tap", tail[len(tail) // 2:] + ["~"]]))

    # Place the PMOS sources, source chopper and cascodes, then bias and CMFB rows
    block.plan(Row("p", [["~"] + fingers("xmsa", devices), ["xmb0"], fingers("xmsb", devices) + ["~"]]))
    block.plan(Row("p", [fingers("xmcpa", devices), ["xmq1", "xmq1", "xmq4", "xmq4"],
                         ["xmq2", "xmq2", "xmq3", "xmq3"], fingers("xmcpb", devices)]))
    block.plan(Row("p", [["xmp1"], ["xmp2", "xmp3"], ["xmpcd"], ["xmpcb"]]))
    block.plan(Row("p", [["xmr1p", "xmr3p", "xmr4p", "xmr2p"]]))
    block.plan(Row("n", [["xmr1n", "xmr3n", "xmr4n", "xmr2n"], ["xmr7", "xmr5", "xmr6", "xmr8"]]))
    block.plan(Row("n", ["xrc1", ["xmnr"], ["xmnrc"], ["xmnc1d"], ["xmnc2d"], ["xmn4"], "xrc2"]))

    # Route, with each capacitor centred on a channel: (name, channel, x)
    caps = [("xcdb", 3, 0), ("xcdn1", 6, 0), ("xcdn2", 8, 0), ("xcdp", 10, 0),
            ("xcsp", 12, -9), ("xcsn", 12, 9), ("xcrp", 14, -9), ("xcrn", 14, 9)]
    block.build(caps=caps, pairs=[("fa", "fb"), ("ga", "gb"), ("sa", "sb"), ("ma", "mb"), ("da", "db"),
                                  ("qa", "qb"), ("OUTN", "OUTP"), ("INP", "INN"), ("CH", "CHB"), ("VSS", "VDD")])
    balance(block, ("CH", "CHB"), ("vcn1", "vcn2", "vcp"))
    check_counts(block, devices)
    check_counts(block, OTA1_RES)
    check_counts(block, OTA1_CAP)
    return block


def swap(group):
    return {"P": group[:-1] + "N", "N": group[:-1] + "P"}.get(group[-1], group)


def core_groups():
    quarter = [line.split() for line in QUARTER]
    size = 2 * len(quarter)
    grid = [[None] * size for _ in range(size)]
    for r, line in enumerate(quarter):
        for c, group in enumerate(line):
            grid[r][c] = group
            grid[r][size - 1 - c] = swap(group)
            grid[size - 1 - r][c] = swap(group)
            grid[size - 1 - r][size - 1 - c] = group
    return grid


def switchcap1(layout, kit):
    devices = SWITCHCAP1_MOS
    block = Block(layout, kit, "switchcap1", devices, {}, SWITCHCAP1_PORTS)
    sheet = block.sheet

    # Place the capacitor array below the switches
    grid = core_groups()
    units = len(grid) + 2
    span = (units - 1) * UNIT_PITCH + UNIT_CAP
    x0 = -span / 2
    y0 = -span - 8.0
    nets = {"X": ("VSS", "VSS")}
    nets.update({group: values[:2] for group, values in SWITCHCAP1_GROUPS.items()})
    used = {}
    placement = {}
    for i in range(units):
        for j in range(units):
            inner = 0 < i < units - 1 and 0 < j < units - 1
            group = grid[units - 2 - i][j - 1] if inner else "X"
            placement[(i, j)] = group
            used[group] = used.get(group, 0) + 1
    for group, (_, _, count) in SWITCHCAP1_GROUPS.items():
        assert used[group] == count, (group, used[group], count)

    top_slots = ["tp", "XN", "VSS", "XP", "tn"]
    bottom_slots = ["bp", "dp", "OUTP", "VSS", "OUTN", "dn", "bn"]
    left_nets = {"tp", "XN", "VSS", "bp", "dp", "OUTP"}
    slot = {"bp": 0, "dp": 1, "OUTP": 2, "tp": 4, "XN": 12, "VSS": 20,
            "bn": 0, "dn": 1, "OUTN": 2, "tn": 4, "XP": 12}
    trunks = {}
    for net, k in slot.items():
        trunks[net] = x0 - 1.0 - k * PITCH if net in left_nets else x0 + span + 1.0 + k * PITCH
    stack_y = y0 + span + 0.6 + 2.5
    unit = kit.cell("cmim", model="cap_cmim", w=um(UNIT_CAP), l=um(UNIT_CAP))
    top_reach, bottom_reach = {}, {}
    top_strap = {}
    for (i, j), group in placement.items():
        x, y = x0 + j * UNIT_PITCH, y0 + i * UNIT_PITCH
        sheet.place(unit, x, y)
        top, bottom = nets[group]
        centre_x, centre_y = x + UNIT_CAP / 2, y + UNIT_CAP / 2
        strap = centre_y + (top_slots.index(top) - 2) * 4.0
        for offset in (-4.0, 4.0):
            sheet.square("TopVia2", centre_x + offset, strap, 0.9)
        top_reach.setdefault((i, top), []).append(centre_x)
        strap = centre_y + (bottom_slots.index(bottom) - 3) * 1.5
        for k in range(8):
            sheet.square("Via4", centre_x - 3.5 + k, strap, CUT)
        bottom_reach.setdefault((i, bottom), []).append(centre_x)

    # Join the top plates with TopMetal2 straps and TopMetal1 trunks, then drop to Metal3
    for (i, net), xs in top_reach.items():
        y = y0 + i * UNIT_PITCH + UNIT_CAP / 2 + (top_slots.index(net) - 2) * 4.0
        x = trunks[net]
        low = min(x - 1.0, min(xs) - 5.0)
        high = max(x + 1.0, max(xs) + 5.0)
        sheet.box("TopMetal2", low, y - 1.0, high, y + 1.0)
        sheet.square("TopVia2", x, y, 0.9)
        top_strap.setdefault(net, []).append(y)
    for net, ys in top_strap.items():
        x = trunks[net]
        block.points[net] = [(x, stack_y)]
        sheet.box("TopMetal1", x - 1.0, min(ys) - 1.0, x + 1.0, stack_y + 0.95)
        sheet.square("Metal3", x, stack_y, 0.4)
        sheet.square("Via3", x, stack_y, CUT)
        sheet.square("Metal4", x, stack_y, 0.4)
        sheet.square("Via4", x, stack_y, CUT)
        sheet.square("Metal5", x, stack_y, 0.62)
        sheet.square("TopVia1", x, stack_y, 0.42)
        sheet.square("TopMetal1", x, stack_y, 1.9)

    # Join the bottom plates with Metal4 straps to the Metal3 trunks
    for (i, net), xs in bottom_reach.items():
        y = y0 + i * UNIT_PITCH + UNIT_CAP / 2 + (bottom_slots.index(net) - 3) * 1.5
        x = trunks[net]
        sheet.box("Metal4", min(min(xs) - 4.0, x - 0.2), y - 0.1, max(max(xs) + 4.0, x + 0.2), y + 0.1)
        sheet.square("Via3", x, y, CUT)
        block.points.setdefault(net, []).append((x, y))

    # Place the switch rows, P halves on the left
    block.plan(Row("n", [["xsinp", "xsinp", "xsbp", "xsbp", "xscal", "xscal"], fingers("xsxp", devices),
                         fingers("xsgp", devices), fingers("xsgn", devices), fingers("xsxn", devices),
                         ["xsinn", "xsinn", "xsbn", "xsbn"]]))
    # Keep the calibration gates in the middle, clear of the top-plate tracks that run out to either side
    block.plan(Row("n", [["xstp", "xstp"], ["xsdpp", "xsdpn", "xsdpn", "xsdpp"], ["xgsn1", "xgsn2", "xgcn1", "xgcn2"],
                         ["xicaln"], ["xsdsh", "xsdsh"], ["xsdnp", "xsdnn", "xsdnn", "xsdnp"], ["xstn", "xstn"]]))
    block.plan(Row("p", [["xgsp2", "xgsp1", "xgcp1", "xgcp2"], ["xicalp"]]))
    block.build(trunks=trunks, base=stack_y + 2.0,
                pairs=[("XN", "XP"), ("tp", "tn"), ("bp", "bn"), ("VREFP", "VREFN"), ("ip", "in"), ("INP", "INN"),
                       ("dp", "dn"), ("DACP", "DACN")])
    check_counts(block, devices)
    return block


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    os.makedirs("build/layout", exist_ok=True)
    block = ota1(layout, kit)
    box = block.top.dbbox()
    print(f"ota1: {box.width():.1f} um x {box.height():.1f} um")
    block.top.write("build/layout/ota1.gds")
    block = switchcap1(layout, kit)
    box = block.top.dbbox()
    print(f"switchcap1: {box.width():.1f} um x {box.height():.1f} um")
    block.top.write("build/layout/switchcap1.gds")


main()
