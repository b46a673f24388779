#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_core.py    layout of the bandgap and the regulator core
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401

NPN_LIBRARY = KIT.parents[2] / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# ---- layers ----------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT_PURPOSE, PIN_PURPOSE = 25, 2

# ---- drawing rules (um) ----------------------------------------------------
GRID   = 0.005
CUT    = 0.19     # Via1 to Via4
PAD    = 0.30     # metal around one cut, and strap width
PITCH  = 0.80     # channel track pitch
RING   = 0.60     # guard ring width
BEND   = 0.70     # poly space at a resistor bend


def snap(value):
    return round(value / GRID) * GRID


# ============================================================================
# kit devices
# ============================================================================
_devices = {}


def _shapes(layout, cell):
    """Polygons of a kit cell by (layer, datatype), text and pin purposes left out.

    Magic reads texts on TEXT (63/0) as net names, so a PCell's own labels
    would rename or join nets of the cell that holds it.
    """
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == PIN_PURPOSE or (info.layer, info.datatype) == (63, 0):
            continue
        polygons = []
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.dpolygon.transformed(shapes.dtrans())
                polygons.append([(point.x, point.y) for point in polygon.each_point_hull()])
            shapes.next()
        if polygons:
            found[(info.layer, info.datatype)] = polygons
    return found


def kit_npn():
    """The kit's npn13G2 cell with its subcells, kept whole.

    KLayout's deck finds the transistor by the cell's texts (npn13G2, E), so
    the cell is placed by reference rather than flattened without them.
    """
    if "npn13G2" not in _devices:
        library = gdstk.read_gds(str(NPN_LIBRARY))
        _devices["npn13G2"] = next(cell for cell in library.cells if cell.name == "npn13G2")
    return _devices["npn13G2"]


def kit_device(name, **params):
    """A PCell of the kit, made once for each set of parameters."""
    key = (name, tuple(sorted(params.items())))
    if key not in _devices:
        layout = pya.Layout()
        cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no device {name} {params}")
        _devices[key] = _shapes(layout, cell)
    return _devices[key]


def boxes(shapes, layer):
    """Bounding boxes of one layer, left to right."""
    result = []
    for points in shapes.get(layer, []):
        xs = [p[0] for p in points]
        ys = [p[1] for p in points]
        result.append((min(xs), min(ys), max(xs), max(ys)))
    return sorted(result)


# ============================================================================
# drawing
# ============================================================================
class Drawing:
    """One cell: devices placed by hand, and wires to horizontal Metal3 tracks."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = {}       # net: track y
        self.reach = {}        # net: [x min, x max] of its track
        self.channel = (0.0, 0.0)
        self.crossing = None   # local y where a flipped band's straps turn to Metal4
        self.columns = []      # x of Metal4 in the channel
        self.shields = []      # (net, y) of shield tracks
        self.buses = {}        # net: [y, x min, x max] of a Metal3 bus inside a row

    # ---- primitives --------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, shapes, x, y):
        for (layer, datatype), polygons in shapes.items():
            for points in polygons:
                moved = [(snap(x + px), snap(y + py)) for px, py in points]
                self.cell.add(gdstk.Polygon(moved, layer=layer, datatype=datatype))

    def via(self, level, x, y, size=(PAD, PAD)):
        """One cut between Metal(level) and Metal(level + 1), with its pads."""
        half = CUT / 2
        self.box(VIA[level], x - half, y - half, x + half, y + half)
        for metal in (level, level + 1):
            self.box(METAL[metal], x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)

    def contacts(self, x0, y0, x1, y1):
        """A row or array of contacts filling a box, 0.07 um inside it."""
        pitch = 0.34
        nx = max(1, int((x1 - x0 - 0.14 - 0.16) / pitch) + 1)
        ny = max(1, int((y1 - y0 - 0.14 - 0.16) / pitch) + 1)
        sx = (x0 + x1) / 2 - ((nx - 1) * pitch) / 2
        sy = (y0 + y1) / 2 - ((ny - 1) * pitch) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(sx) + i * pitch, snap(sy) + j * pitch
                self.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    # ---- channel -----------------------------------------------------------
    def open_channel(self, y, nets):
        """One track for each net from y up. An entry (net,) is a shield track of that net."""
        for index, net in enumerate(nets):
            level = y + PITCH / 2 + index * PITCH
            if isinstance(net, tuple):
                self.shields.append((net[0], level))
            else:
                self.tracks[net] = level
        self.channel = (y, y + len(nets) * PITCH)
        return self.channel[1]

    def flipped(self, base):
        """A band drawn upside down above the channel, its local y = 0 at base.

        Its straps turn to Metal4 just above the channel, so that they never
        meet the Metal2 straps coming up from the band below.
        """
        band = Drawing(self.cell.name + "_upper")
        band.tracks = {net: base - y for net, y in self.tracks.items()}
        band.reach = self.reach
        band.columns = self.columns
        band.crossing = base - self.channel[1] - 1.0
        self.cell.add(gdstk.Reference(band.cell, (0, base), x_reflection=True))
        return band

    def clear(self, x, step=0.1):
        """The nearest x from x on, in the direction of step, with no Metal4 of the channel close by."""
        while any(abs(x - column) < 0.7 for column in self.columns):
            x += step
        return snap(x)

    def touch(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def strap(self, net, x, y, cut=True):
        """Metal2 from a Via1 at (x, y) up to the net's track, or to its bus in the row."""
        track = self.tracks[net]
        if cut:
            self.via(1, x, y)
        if net in self.buses:
            bus = self.buses[net]
            self.box(METAL[2], x - PAD / 2, y - PAD / 2, x + PAD / 2, bus[0] + PAD / 2)
            self.via(2, x, bus[0])
            bus[1:] = min(bus[1], x), max(bus[2], x)
            return
        if self.crossing is None:
            self.box(METAL[2], x - PAD / 2, y - PAD / 2, x + PAD / 2, track + PAD / 2)
            self.via(2, x, track)
        else:
            self.box(METAL[2], x - PAD / 2, y - PAD / 2, x + PAD / 2, self.crossing + PAD / 2)
            self.via(2, x, self.crossing)
            self.via(3, x, self.crossing)
            self.box(METAL[3], x - PAD / 2, self.crossing - PAD / 2, x + PAD / 2, self.crossing - PAD / 2 - 0.25)
            self.box(METAL[4], x - PAD / 2, self.crossing - PAD / 2, x + PAD / 2, track + PAD / 2)
            self.via(3, x, track)
            self.columns.append(x)
        self.touch(net, x)

    def close_bus(self, net, x):
        """The bus of a net drawn on Metal3, and strapped once at x to the net's track."""
        y, low, high = self.buses.pop(net)
        self.box(METAL[3], min(low, x) - PAD / 2, y - PAD / 2, max(high, x) + PAD / 2, y + PAD / 2)
        self.via(2, x, y)
        self.strap(net, x, y, cut=False)

    def drop(self, net, x, y):
        """Metal4 from a Via4 at (x, y) down to the net's track."""
        track = self.tracks[net]
        self.via(4, x, y)
        self.box(METAL[4], x - PAD / 2, track - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.via(3, x, track)
        self.touch(net, x)

    def finish(self, ports):
        # shields over the whole channel, tied to their net's track on Metal4 at the left end
        low = min(reach[0] for reach in self.reach.values())
        high = max(reach[1] for reach in self.reach.values())
        for net, y in self.shields:
            x = self.clear(low)
            self.box(METAL[3], low - 0.6, y - PAD / 2, high + 0.6, y + PAD / 2)
            self.via(3, x, y)
            self.via(3, x, self.tracks[net])
            self.box(METAL[4], x - PAD / 2, y, x + PAD / 2, self.tracks[net])
            self.touch(net, x)

        for net, y in self.tracks.items():
            low, high = self.reach[net]
            self.box(METAL[3], low - 0.6, y - PAD / 2, high + 0.6, y + PAD / 2)
        for net in ports:
            x, y = self.reach[net][0] - 0.3, self.tracks[net]
            self.box((METAL[3][0], PIN_PURPOSE), x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            self.cell.add(gdstk.Label(net, (x, y), layer=METAL[3][0], texttype=TEXT_PURPOSE))

    # ---- devices -----------------------------------------------------------
    def mos(self, model, x, y, w, l, ng, drain, gate, source):
        """A MOS of the kit with its gate bar on top, source bar below, drain on Metal2.

        Returns the x span of the device with its straps.
        """
        pcell = "pmosHV" if model == "pmos" else "nmosHV"
        shapes = kit_device(pcell, w=f"{w}u", l=f"{l}u", ng=ng)
        self.place(shapes, x, y)
        stripes = boxes(shapes, METAL[1])
        gates = boxes(shapes, GATPOLY)
        height = stripes[0][3]
        left = stripes[0][0] - 0.07
        right = stripes[-1][2] + 0.07

        # gate bar
        # A long single gate is contacted over its middle micron only, to keep
        # poly off the well beside its channel.
        g0, g1 = x + gates[0][0], x + gates[-1][2]
        if ng == 1 and l > 1.0:
            g0, g1 = (g0 + g1) / 2 - 0.5, (g0 + g1) / 2 + 0.5
        top = y + height + 0.18
        self.box(GATPOLY, g0, top, g1, top + 0.30)
        self.contacts(g0, top, g1, top + 0.30)
        self.box(METAL[1], g0, top + 0.02, g1, top + 0.28)
        self.strap(gate, (g0 + g1) / 2, top + 0.15)

        # source bar
        for index in range(0, len(stripes), 2):
            sx0, sx1 = x + stripes[index][0], x + stripes[index][2]
            self.box(METAL[1], sx0, y - 0.65, sx1, y)
        self.box(METAL[1], x + left - 0.95, y - 0.65, x + stripes[-1 - (len(stripes) + 1) % 2][2], y - 0.35)
        self.strap(source, x + left - 0.8, y - 0.5)

        # drain bar
        middle = y + height / 2
        for index in range(1, len(stripes), 2):
            self.via(1, x + (stripes[index][0] + stripes[index][2]) / 2, middle)
        first = x + (stripes[1][0] + stripes[1][2]) / 2
        self.box(METAL[2], first - PAD / 2, middle - PAD / 2, x + right + 0.95, middle + PAD / 2)
        self.strap(drain, x + right + 0.8, middle)
        return x + left - 1.2, x + right + 1.2

    def resistor(self, model, x, y, w, l, bends, a, b, segments=1):
        """A kit resistor of bends + 1 stripes of length l, or straight segments joined in Metal1.

        Returns the right edge of the last stripe.
        """
        # The kit's PCell draws broken devices for an even bend count at a
        # poly space of 0.4 um or more, and fills pSD notches wrongly below 0.67 um.
        if bends % 2 == 0 and (bends or segments == 1):
            raise SystemExit(f"draw_core: {model} with {bends} bends needs an odd bend count")
        shapes = kit_device(model, w=f"{w}u", l=f"{l}u", b=bends, ps=f"{BEND}u")
        heads = boxes(shapes, METAL[1])
        low = min(heads, key=lambda head: (head[1], head[0]))
        high = max(heads, key=lambda head: (head[1], head[0]))
        pitch = snap(w + 0.9)
        for index in range(segments):
            self.place(shapes, x + index * pitch, y)
            if index:
                head = high if index % 2 else low
                self.box(METAL[1], x + (index - 1) * pitch + head[0], y + head[1],
                         x + index * pitch + head[2], y + head[3])

        # The first end is brought out to the left, clear of the last end's strap.
        self.box(METAL[1], x - 0.8, y + low[1], x + low[2], y + low[3])
        self.strap(a, x - 0.65, y + (low[1] + low[3]) / 2)
        end = high if segments % 2 else low
        last = x + (segments - 1) * pitch
        self.strap(b, last + (end[0] + end[2]) / 2, y + (end[1] + end[3]) / 2)
        return last + high[2] + 0.02

    def cap(self, x, y, w, l, top, bottom):
        """A MIM capacitor above the channel, both plates dropped to their tracks."""
        shapes = kit_device("cmim", w=f"{w}u", l=f"{l}u")
        self.place(shapes, x, y)
        self.drop(bottom, self.clear(x + 0.6), y - 0.3)

        # top plate through an island of Metal5 below the bottom plate
        tab = self.clear(x + w - 1.68, -0.1) - 0.82
        self.box(METAL[6], tab, y - 3.6, tab + 1.64, y + 1.0)
        self.box(METAL[5], tab, y - 3.6, tab + 1.64, y - 2.0)
        centre = tab + 0.82
        self.box(VIA[5], centre - 0.21, y - 2.76, centre + 0.21, y - 2.34)
        self.drop(top, centre, y - 3.3)
        return x + w + 0.6

    def ring(self, x0, y0, x1, y1, net, kind, strap_x=None):
        """Guard ring of substrate (p) or well (n) ties, its inner edge on the box."""
        outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
        sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                 (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
        for index, side in enumerate(sides):
            self.box(ACTIV, *side)
            self.box(METAL[1], *side)
            sx0, sy0, sx1, sy1 = side
            if kind == "p":
                self.box(PSD, sx0 - 0.1, sy0 - 0.1, sx1 + 0.1, sy1 + 0.1)
            if index >= 2:
                sy0, sy1 = sy0 + 0.3, sy1 - 0.3
            self.contacts(sx0, sy0, sx1, sy1)
        if kind == "n":
            self.box(NWELL, outer[0] - 0.7, outer[1] - 0.7, outer[2] + 0.7, outer[3] + 0.7)
        self.strap(net, outer[0] + RING / 2 if strap_x is None else strap_x, y1 + RING / 2)


# ============================================================================
# cells
# ============================================================================
def mos_row(drawing, x, devices, ring_net, kind, y=0.0):
    """MOS devices side by side in one guard ring, with thick oxide over all.

    Each device is (model, drain, gate, source, w, l, ng). Returns the ring's
    outer right edge.
    """
    start = x
    height = 0.0
    for model, drain, gate, source, w, l, ng in devices:
        low, high = drawing.mos(model, x + 1.2, y, w, l, ng, drain, gate, source)
        height = max(height, w / ng)
        x = high + 0.4
    inner = (start - 0.6, y - 1.6, x + 0.2, y + height + 1.2)
    drawing.ring(*inner, ring_net, kind)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    drawing.box(TGO, outer[0] - 0.8, outer[1] - 0.8, outer[2] + 0.8, outer[3] + 0.8)
    return outer[2]


def resistor_row(drawing, x, resistors, height):
    """rppd or rhigh units in one substrate ring. Each is (model, a, b, w, l, bends, segments)."""
    start = x
    for model, a, b, w, l, bends, segments in resistors:
        right = drawing.resistor(model, x, 0.0, w, l, bends, a, b, segments)
        x = right + 2.1
    inner = (start - 1.2, -1.6, right + 1.2, height + 1.2)
    drawing.ring(*inner, "VSS", "p")
    return inner[2] + RING


def tf_ldo_pass():
    drawing = Drawing("tf_ldo_pass")
    # GATE lies between VRECT and CT, which it must follow, and away from VDD.
    nets = ["VSS", "VDD", "CZ", "CMP", "BGOKH", "VRECT", "GATE", "CT"]
    top = drawing.open_channel(20.0 + 3.5, nets)

    # pass device, dropout clamp and hold in one well on VRECT
    x = mos_row(drawing, 1.0, [("pmos", "VDD", "GATE", "VRECT", 120, 0.5, 12),
                               ("pmos", "GATE", "GATE", "VDD", 160, 0.5, 16),
                               ("pmos", "GATE", "BGOKH", "VRECT", 2, 0.5, 1)], "VRECT", "n")

    # zero, tracking and bleeder resistors
    resistor_row(drawing, x + 3.0, [("rppd", "CZ", "CMP", 0.5, 19.375, 1, 1),
                                    ("rppd", "CT", "VRECT", 0.5, 18.83, 15, 1),
                                    ("rppd", "VDD", "VSS", 0.5, 16.955, 15, 1)], 20.0)

    # Miller and tracking capacitors above the channel
    y = top + 4.5
    x = drawing.cap(1.0, y, 58, 58, "VDD", "CZ")
    drawing.cap(x + 3.0, y, 50, 50, "GATE", "CT")

    drawing.finish(["VRECT", "GATE", "CMP", "VDD", "BGOKH", "VSS"])
    return drawing


def tf_ldo_ea():
    drawing = Drawing("tf_ldo_ea")
    # The cascode bias VCN is a weak node, so its track lies against VSS and
    # away from VPB, which moves with VRECT. GATE lies against VRECT, which it
    # must follow.
    nets = ["VCN", "VSS", "VREF", "FB", "IBEA", "CMP", "TAIL", "RT", "CMPA", "DA",
            "VRF", "VPB", "VRECT", "GATE"]
    top = drawing.open_channel(17.5 + 3.5, nets)

    # The input pair is split into single fingers in the order A B B A, with
    # a dummy at each end, so that a gradient along the row cancels.
    pair = 10, 10, 1
    dummy = ("nmos", "VSS", "VSS", "VSS") + pair
    nmos = [("nmos", "IBEA", "IBEA", "VSS", 4, 4, 1),
            ("nmos", "TAIL", "IBEA", "VSS", 8, 4, 2),
            ("nmos", "RT", "IBEA", "VSS", 2, 4, 1),
            ("nmos", "VPB", "IBEA", "VSS", 1, 4, 1),
            ("nmos", "VRECT", "VREF", "RT", 5, 10, 1),
            ("nmos", "VCN", "VCN", "RT", 1, 6, 1),
            dummy,
            ("nmos", "CMPA", "FB", "TAIL") + pair,
            ("nmos", "CMP", "VRF", "TAIL") + pair,
            ("nmos", "CMP", "VRF", "TAIL") + pair,
            ("nmos", "CMPA", "FB", "TAIL") + pair,
            dummy,
            ("nmos", "DA", "VCN", "CMPA", 10, 1, 1),
            ("nmos", "GATE", "VCN", "CMP", 10, 1, 1),
            ("nmos", "CMPA", "IBEA", "VSS", 2, 20, 1),
            ("nmos", "CMP", "IBEA", "VSS", 2, 20, 1)]
    x = mos_row(drawing, 1.0, nmos, "VSS", "p")

    # bias diodes and the load, in one well on VRECT
    pmos = [("pmos", "VPB", "VPB", "VRECT", 2, 4, 1),
            ("pmos", "VCN", "VPB", "VRECT", 2, 4, 1),
            ("pmos", "DA", "DA", "VRECT", 8, 8, 2),
            ("pmos", "GATE", "DA", "VRECT", 8, 8, 2)]
    x = mos_row(drawing, x + 5.0, pmos, "VRECT", "n")

    # reference filter
    # It stays two straight segments. Folded, the extracted cell draws its
    # mismatch samples in another order, and the offset sigma of 30 samples
    # at ss_cold came out at 1.03 mV, although a DC offset does not depend on it.
    resistor_row(drawing, x + 3.0, [("rhigh", "VREF", "VRF", 0.5, 17.5, 0, 2)], 17.5)

    # filter and dummy compensation capacitors above the channel
    y = top + 4.5
    x = drawing.cap(1.0, y, 73, 73, "VRF", "VSS")
    drawing.cap(x + 3.0, y, 58, 58, "CMPA", "VSS")

    drawing.finish(["VRECT", "VREF", "FB", "IBEA", "CMP", "GATE", "VSS"])
    return drawing


def read_subckt(path, name):
    """Ports and device lines of one subcircuit, each device as (instance, nodes, model, parameters in um)."""
    ports, devices, inside = [], [], False
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = words[2:] if inside else ports
            continue
        if words[0].lower() == ".ends":
            inside = False
        if not inside or not words[0].upper().startswith("X"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=")
                try:
                    params[key.lower()] = float(value[:-1] if value.endswith("u") else value)
                except ValueError:
                    params[key.lower()] = value
        devices.append((words[0], nodes[:-1], nodes[-1], params))
    return ports, devices


def centroid_order(groups):
    """Units of several groups in one row, each group spread evenly along it."""
    units = [((index + 0.5) / len(items), name, item)
             for name, items in groups.items() for index, item in enumerate(items)]
    return [item for _, _, item in sorted(units, key=lambda unit: unit[0])]


def row_pattern(columns, count):
    """Letters of one array row, count A placed symmetrically about its middle."""
    middle = (columns - 1) / 2
    places = {int(middle)} if count % 2 else set()
    for pair in range(count // 2):
        offset = round((pair + 1) * (middle + 0.5) / (count // 2 + 0.5))
        places |= {int(middle - offset), int(middle + offset)}
    return "".join("A" if column in places else "B" for column in range(columns))


def npn_array(drawing, x, units, columns):
    """npn13G2 units in a common-centroid array with a ring of dummies.

    units is a list of (collector-base net, emitter net, group letter). Each
    row is laid out from the letters of one pattern, so that every group's
    centroid falls on the array's centre.
    """
    npn = kit_npn()
    pitch_x, pitch_y = 7.2, 7.6
    by_group = {}
    for unit in units:
        by_group.setdefault(unit[2], []).append(unit)
    rows, rest = divmod(len(units), columns)
    per_row, spare = divmod(len(by_group["A"]), max(rows, 1))
    if rest or spare:
        raise SystemExit(f"draw_core: {len(units)} npn do not fill rows of {columns} "
                         f"with an equal share of group A")
    pattern = row_pattern(columns, per_row)
    (collector_a, emitter_a, _), (collector_b, emitter_b, _) = by_group["A"][0], by_group["B"][0]
    if emitter_a != "VSS":
        raise SystemExit("draw_core: the dummies share the emitter bus of group A, which must be VSS")
    nets = {collector_b: -1.14, "VSS": -0.4, emitter_b: 0.4, collector_a: 1.13}
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            cx = x + (column + 1) * pitch_x + 3.6
            cy = (row + 1) * pitch_y + 3.4
            drawing.cell.add(gdstk.Reference(npn, (cx, cy)))
            drawing.box(METAL[1], cx - 0.925, cy - 1.1, cx - 0.765, cy + 1.1)
            edge = row in (-1, rows) or column in (-1, columns)
            if edge:
                # dummy: collector, base and emitter all on VSS
                drawing.via(1, cx, cy + 1.13, size=(0.29, 0.2))
                drawing.box(METAL[2], cx - 0.15, cy + 0.5, cx + 0.15, cy + 1.23)
                drawing.via(2, cx, cy + nets["VSS"])
                continue
            # The Metal2 pad grows away from the emitter to reach its least area.
            collector, emitter, _ = by_group[pattern[column]].pop()
            base_y = cy + nets[collector]
            outward = 0.4 if base_y > cy else -0.4
            drawing.via(1, cx, base_y, size=(0.29, 0.2))
            drawing.box(METAL[2], cx - 0.15, base_y - 0.1, cx + 0.15, base_y + outward)
            drawing.via(2, cx, base_y, size=(0.29, 0.2))
            drawing.via(2, cx, cy + nets[emitter])
    # row buses out to Metal2 trunks on the right
    right = x + (columns + 2) * pitch_x + 1.5
    trunks = {net: right + 2.0 + index * 0.8 for index, net in enumerate(nets)}
    for row in range(-1, rows + 1):
        cy = (row + 1) * pitch_y + 3.4
        for net, offset in nets.items():
            drawing.box(METAL[3], x + 0.5, cy + offset - 0.15, trunks[net] + 0.15, cy + offset + 0.15)
            drawing.via(2, trunks[net], cy + offset)
    bottom = 3.4 + min(nets.values())
    for net, tx in trunks.items():
        track = drawing.tracks[net]
        drawing.box(METAL[2], tx - PAD / 2, bottom - PAD / 2, tx + PAD / 2, track + PAD / 2)
        drawing.via(2, tx, track)
        drawing.touch(net, tx)
    height = (rows + 2) * pitch_y
    drawing.ring(x - 0.5, -1.0, right + 0.5, height + 0.5, "VSS", "p")
    return trunks["QA"] + 2.0


def tf_bandgap(path="cells/tf_bandgap.spice"):
    drawing = Drawing("tf_bandgap")

    # The loop cell is drawn flat, its ports renamed to the nets of the top.
    ports, wrapper = read_subckt(path, "tf_bandgap")
    inner, devices = read_subckt(path, "tf_bandgap_loop")
    outer = next(nodes for name, nodes, model, params in wrapper if model == "tf_bandgap_loop")
    rename = dict(zip(inner, outer))
    devices = [(name, [rename.get(node, node) for node in nodes], model, params)
               for name, nodes, model, params in devices]

    npn = [(nodes[0], nodes[2], "A" if nodes[0] == "QA" else "B")
           for name, nodes, model, params in devices if model == "npn13G2"]
    resistors = [(name, nodes, params) for name, nodes, model, params in devices if model == "rppd"]
    caps = [(nodes, params) for name, nodes, model, params in devices if model == "cap_cmim"]
    mos = [(name, nodes, model, params) for name, nodes, model, params in devices if "mos" in model]
    rows = [("pmos", "TAIL", "n"), ("pmos", "VRECT", "n"), ("nmos", "VSS", "p")]
    placed = len(npn) + len(resistors) + len(caps) + sum(
        1 for name, nodes, model, params in mos if (model[-4:], nodes[3]) in {row[:2] for row in rows})
    if placed != len(devices):
        raise SystemExit(f"draw_core: {len(devices) - placed} bandgap devices have no place in the layout")

    # GATE lies between the VRECT track and a VRECT shield, over Metal2 on
    # VRECT, and a VSS shield keeps the VRECT shield off the start-up nets.
    # VREF lies against VSS. A VRECT track beside VREF and the start-up latch
    # coupled the VRECT sawtooth into both.
    nets = ["VREF", "VSS"]
    for name, nodes, *rest in devices:
        nets += [node for node in nodes if node not in nets + ["GATE", "VRECT"]]
    nets += [("VSS",), ("VRECT",), "GATE", "VRECT"]
    array = (len(npn) // 9 + 2) * 7.6 + 1.0
    height = max(max(params["l"] for name, nodes, params in resistors) + 3.0, array)
    top = drawing.open_channel(height + 3.5, nets)

    # npn groups
    x = npn_array(drawing, 1.0, npn, 9)

    # Matched units are interleaved along one row, each folded so that the
    # row stays short.
    groups = {}
    for name, nodes, params in resistors:
        groups.setdefault(name.split("_")[0], []).append((nodes, params))
    start = x + 3.0
    x = start
    for nodes, params in centroid_order(groups):
        if params.get("ps") != BEND:
            raise SystemExit(f"draw_core: the bandgap's rppd units must have ps={BEND}u")
        right = drawing.resistor("rppd", x, 0.0, params["w"], params["l"], int(params.get("b", 0)), nodes[0], nodes[1])
        x = right + 2.1
    inner = (start - 1.2, -1.6, right + 1.2, height - 1.5)
    drawing.ring(*inner, "VSS", "p")
    x = inner[2] + RING

    # amplifier pair, fingers in A B B A order in their own well on TAIL
    pair = [(name, nodes, model, params) for name, nodes, model, params in mos if nodes[3] == "TAIL"]
    fingers = {}
    for name, nodes, model, params in pair:
        fingers[name] = [("pmos", nodes[0], nodes[1], nodes[2], params["w"] / params["ng"], params["l"], 1)
                         ] * int(params["ng"])
    first, second = fingers.values()
    if len(pair) != 2 or len(first) != len(second) or len(first) % 2:
        raise SystemExit("draw_core: the bandgap pair must be two devices of one even finger count")
    order = []
    for index in range(len(first) // 2):
        order += [first.pop(), second.pop(), second.pop(), first.pop()]
    dummy = ("pmos", "TAIL", "TAIL", "TAIL") + order[0][4:]
    # The row stands at the top of the band, so that its straps stay short.
    mos_row(drawing, x + 5.0, [dummy] + order + [dummy], "TAIL", "n", height - order[0][4] - 3.0)

    # gate line, mirrors and start-up, upside down above the channel
    # The devices on GATE close ranks where the two rows meet, to keep GATE short.
    bands = []
    for kind, bulk, ring in rows[1:]:
        row = [(kind, nodes[0], nodes[1], nodes[2], params["w"], params["l"], int(params.get("ng", 1)))
               for name, nodes, model, params in mos if model.endswith(kind) and nodes[3] == bulk]
        row.sort(key=lambda device: ("GATE" in device[1:3]) != (bulk == "VSS"))
        bands.append((row, bulk, ring))
    tallest = max(device[4] / device[6] for row, bulk, ring in bands for device in row)
    base = top + 1.0 + 1.0 + tallest + 3.0
    upper = drawing.flipped(base)
    x = 1.0
    for row, bulk, ring in bands:
        # GATE must follow VRECT, and every femtofarad from it to another net
        # moved VREF by about 0.6 mV through the VRECT sawtooth. In the VRECT
        # row its gates and drains join a Metal3 bus over the well, inside
        # the ring, which is strapped once to the channel.
        if bulk == "VRECT":
            upper.buses["GATE"] = [tallest + 0.85, x, x]
        right = mos_row(upper, x, row, bulk, ring, tallest - max(device[4] / device[6] for device in row))
        if bulk == "VRECT":
            upper.close_bus("GATE", right - RING - 0.3)
        x = right + 5.0

    # capacitors above the upper band, each over the devices of its signal nets
    wanted = []
    for (plate, bottom), params in caps:
        signals = [net for net in (plate, bottom) if net not in ("VRECT", "VSS")] or [plate]
        centre = sum(sum(drawing.reach[net]) / 2 for net in signals) / len(signals)
        wanted.append((centre - params["w"] / 2, plate, bottom, params))
    x, y = 1.0, base + 3.5 + 4.5
    for left, plate, bottom, params in sorted(wanted, key=lambda cap: cap[0]):
        x = drawing.cap(max(x, left), y, params["w"], params["l"], plate, bottom) + 3.0

    drawing.finish(ports)

    # Metal2 on VRECT under the GATE track and its VRECT shield
    shield = next(y for net, y in drawing.shields if net == "VRECT")
    low = min(reach[0] for reach in drawing.reach.values()) - 0.6
    high = max(reach[1] for reach in drawing.reach.values()) + 0.6
    drawing.box(METAL[2], low, shield - PAD / 2, high, drawing.tracks["VRECT"] + PAD / 2)
    for index in range(int((high - low) / 20.0) + 1):
        drawing.via(2, min(low + 0.5 + index * 20.0, high - 0.5), shield)
    return drawing


CELLS = {"tf_ldo_pass": tf_ldo_pass, "tf_ldo_ea": tf_ldo_ea, "tf_bandgap": tf_bandgap}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    names = sys.argv[2:] or list(CELLS)
    for name in names:
        drawing = CELLS[name]()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(drawing.cell, *drawing.cell.dependencies(True))
        library.write_gds(folder / f"{name}.gds")
        x0, y0 = drawing.cell.bounding_box()[0]
        x1, y1 = drawing.cell.bounding_box()[1]
        print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
