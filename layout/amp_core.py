"""amp_core layout: the auto-zero capacitor arrays, the gain mode block and the OTA above them (klayout.db)."""

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DEVICES = os.path.join(ROOT, "build", "gds", "devices")
sys.path.insert(0, HERE)

LAYERS = {
    "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20),
    "nwell": (64, 20), "dnwell": (64, 18), "tap": (65, 44), "nsdm": (93, 44),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
GRID = 0.005
METALS = ["met1", "met2", "met3", "met4", "met5"]

# cut, space, enclosure below, enclosure above
VIAS = {
    "via1": (0.15, 0.20, 0.085, 0.085),
    "via2": (0.20, 0.25, 0.085, 0.10),
    "via3": (0.20, 0.25, 0.10, 0.10),
    "via4": (0.80, 0.80, 0.20, 0.31),
}

# floor plan, in um
AXIS = 154.2
CIN_PITCH = (24.0, 22.0)
COUT_PITCH = (22.0, 20.0)
COUT_ORIGIN = (AXIS - 4 * 22.0 - 9.2, 182.4)

# Capacitor arrays by column, left to right: P and N columns of the two sides, D dummy
# columns with both plates on vss. A dummy row runs along the top and the bottom.
# Whole columns keep every met5 line off the plates of the other side. The centre column is
# dummy because 5 + 5 columns cannot share a centroid without a gap on the axis.
CIN_COLUMNS = "DPNPNNDPNPPND"
CIN_ROWS = 7
COUT_COLUMNS = "DPNNDPPND"
COUT_ROWS = 3

# met4 spines beside the arrays, left side (the right side is their mirror)
SPINE = {"gp": (-7.0, -4.0), "vss": (-15.0, -12.0), "vdd": (-19.0, -16.0), "dp": (50.0, 53.0)}
MIRROR_NET = {"gp": "gn", "inp": "inn", "dp": "dn", "op": "on", "vss": "vss", "vdd": "vdd"}

# met4 buses just above each array, (bottom, top) from the array's top edge
# No top plate bus runs beside the other side's bottom plate bus.
CIN_BUSES = {"gp": (1.2, 3.2), "gn": (4.2, 6.2), "inn": (7.2, 9.2), "inp": (10.2, 12.2)}
COUT_BUSES = {"dp": (1.2, 3.2), "dn": (4.2, 6.2), "on": (7.2, 9.2), "op": (10.2, 12.2)}


def mirror_x(x):
    return 2 * AXIS - x


class Canvas:
    """Draws boxes, vias, labels and instances into one cell through a transformation."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DTrans()

    def mirrored(self):
        return Canvas(self.layout, self.cell, db.DTrans(db.DTrans.M90, db.DVector(2 * AXIS, 0)) * self.trans)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(v / GRID) * GRID for v in (x1, y1, x2, y2))
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name)).insert(self.trans * box)

    def cuts(self, name, x1, y1, x2, y2, enclosure=None):
        cut, space, below, above = VIAS[name]
        if enclosure is None:
            enclosure = max(below, above)
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        counts = []
        for low, high in ((x1, x2), (y1, y2)):
            room = high - low - 2 * enclosure
            count = int((room + space + 1e-6) // (cut + space))
            if count < 1:
                raise ValueError(f"{name} does not fit in {x1},{y1},{x2},{y2}")
            counts.append(count)
        width = counts[0] * cut + (counts[0] - 1) * space
        height = counts[1] * cut + (counts[1] - 1) * space
        left = round((x1 + x2 - width) / 2 / 0.005) * 0.005
        bottom = round((y1 + y2 - height) / 2 / 0.005) * 0.005
        for i in range(counts[0]):
            for j in range(counts[1]):
                x = left + i * (cut + space)
                y = bottom + j * (cut + space)
                self.rect(name, x, y, x + cut, y + cut)

    def stack(self, low, high, x1, y1, x2, y2):
        """Metal on every level from low to high over the box, with the vias between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            self.cuts(f"via{level + 1}", x1, y1, x2, y2)

    def label(self, name, text, x, y):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(*LABELS[name])).insert(db.DText(text, point.x, point.y))

    def place(self, device, x, y, flip=False):
        local = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(device.cell.cell_index(), self.trans * local))


# device cells

class Device:
    """A flattened Magic device cell with the boxes of its terminals."""

    def __init__(self, layout, name):
        path = os.path.join(DEVICES, name + ".gds")
        if not os.path.exists(path):
            raise FileNotFoundError(f"{path} is missing: run make devices")
        source = db.Layout()
        source.read(path)
        top = source.top_cell()
        top.flatten(True)
        self.cell = layout.create_cell(name)
        self.boxes = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if (info.layer, info.datatype) == (235, 4):
                continue
            region = db.Region(top.shapes(index))
            if region.is_empty():
                continue
            region = region.merged()
            self.cell.shapes(layout.layer(info.layer, info.datatype)).insert(region)
            self.boxes[(info.layer, info.datatype)] = [p.bbox().to_dtype(source.dbu) for p in region.each()]


class Placed:
    def __init__(self, device, x, y, flip):
        self.device, self.x, self.y, self.flip = device, x, y, flip

    def box(self, local):
        if self.flip:
            return db.DBox(local.left + self.x, self.y - local.top, local.right + self.x, self.y - local.bottom)
        return local.moved(db.DVector(self.x, self.y))

    def met1(self):
        return sorted(self.device.boxes[LAYERS["met1"]], key=lambda b: (b.bottom, b.left))


class Fet(Placed):
    """nf 1 transistor with its gate contact at one end and its ring's met1 at the other."""

    def _parts(self):
        boxes = self.met1()
        ring = boxes[0]
        strips = sorted(boxes[1:3], key=lambda b: b.left)
        gate = boxes[3]
        return ring, strips, gate

    def left(self):
        return self.box(self._parts()[1][0])

    def right(self):
        return self.box(self._parts()[1][1])

    def gate(self):
        return self.box(self._parts()[2])

    def ring(self):
        return self.box(self._parts()[0])

    def outline(self):
        tap = self.device.boxes[(65, 44)][0]
        return self.box(tap)


class Resistor(Placed):
    def terminals(self):
        boxes = [b for b in self.device.boxes[LAYERS["met1"]] if b.width() > 0.4]
        low, high = sorted(boxes, key=lambda b: b.bottom)
        return self.box(low), self.box(high)

    def ring(self):
        boxes = [b for b in self.device.boxes[LAYERS["met1"]] if b.width() < 0.4]
        return self.box(boxes[0])


def load_devices(layout):
    names = ["az_cin_unit", "az_cout_unit", "az_sin_n", "az_sin_p", "az_sout_p",
             "az_small_n", "az_inv_p", "az_rb", "lim_sense_n", "lim_mirror_p", "lim_clamp_n", "lim_res",
             "mode_r2_unit", "mode_sw_n", "mode_sw_p", "mode_sdeg_n", "mode_res_degh", "mode_cap_ccs",
             "mode_cap_c2", "mode_res_r2"]
    return {name: Device(layout, name) for name in names}


def fet(canvas, device, x, bottom, flip=False):
    """Places a transistor with the outer edge of its ring at bottom."""
    ring = device.boxes[(65, 44)][0]
    y = bottom + ring.top if flip else bottom - ring.bottom
    canvas.place(device, x, y, flip)
    return Fet(device, x, y, flip)


# capacitor arrays

def draw_array(canvas, unit, origin, pitch, columns, rows, kinds, buses):
    """One MIM array. Each active column carries a met5 line over its top plates and one
    over its bottom plate contacts, up to the met4 buses above the array. The dummies are
    shorted plate to plate and joined on met3. Returns the x span that each bus must cover
    and the top edge of the array."""
    x0, y0 = origin
    plate = unit.boxes[(71, 20)]
    top_plate = max(plate, key=lambda b: b.width())
    strip = min(plate, key=lambda b: b.width())
    bottom_plate = unit.boxes[(70, 20)][0]
    pad = (strip.left, strip.left + 1.4)
    top_edge = y0 + (rows - 1) * pitch[1] + bottom_plate.top
    spans = {}

    def dummy(column, row):
        return columns[column] == "D" or row in (0, rows - 1)

    for column, kind in enumerate(columns):
        x = x0 + column * pitch[0]
        for row in range(rows):
            y = y0 + row * pitch[1]
            canvas.place(unit, x, y)
            # widen the bottom plate contact so that a via4 fits
            canvas.rect("met4", x + pad[0], y + strip.bottom, x + pad[1], y + strip.top)
            if not dummy(column, row):
                continue

            # short the dummy, and join it to its dummy neighbours on met3
            band = y + bottom_plate.center().y
            canvas.rect("met4", x + top_plate.right - 0.5, band - 2.0, x + pad[0] + 0.5, band + 2.0)
            if column + 1 < len(columns) and dummy(column + 1, row):
                canvas.rect("met3", x + bottom_plate.right - 0.5, band - 2.0, x + pitch[0] + 0.5, band + 2.0)
            if row + 1 < rows and dummy(column, row + 1):
                middle = x + bottom_plate.center().x
                canvas.rect("met3", middle - 2.0, y + bottom_plate.top - 0.5, middle + 2.0, y + pitch[1] + 0.5)

        if kind == "D":
            continue
        top_net, bottom_net = kinds[kind]
        center = x + top_plate.center().x
        lines = {top_net: (center - 2.0, center + 2.0), bottom_net: (x + pad[0] - 0.1, x + pad[1] + 0.1)}
        for net, (left, right) in lines.items():
            low, high = buses[net]
            canvas.rect("met5", left, y0 + pitch[1], right, top_edge + high)
            canvas.cuts("via4", left, top_edge + low, right, top_edge + high)
            spans.setdefault(net, []).extend([left, right])
        for row in range(1, rows - 1):
            y = y0 + row * pitch[1]
            for offset in (0.25, 0.5, 0.75):
                middle = y + top_plate.bottom + offset * top_plate.height()
                canvas.cuts("via4", center - 2.0, middle - 0.8, center + 2.0, middle + 0.8)
                canvas.cuts("via4", x + pad[0], middle - 0.8, x + pad[1], middle + 0.8, 0.3)
    return {net: (min(xs), max(xs)) for net, xs in spans.items()}, top_edge


def draw_bus(canvas, net, buses, top_edge, left, right):
    low, high = buses[net]
    canvas.rect("met4", left, top_edge + low, right, top_edge + high)


def c2_centroids():
    """Centroid of the P and of the N C2 units, in um from the axis and the lower row."""
    places = {"P": [], "N": []}
    for row, parts in enumerate((C2_LOWER, C2_UPPER)):
        for column, part in enumerate(parts):
            if part:
                u = C2_EDGE + column * C2_PITCH + 9.53
                kind = part[0]
                places[kind].append((u, row))
                places["N" if kind == "P" else "P"].append((-u, row))
    return {kind: (round(sum(u for u, _ in found) / len(found), 3) + 0.0, sum(r for _, r in found) / len(found), len(found))
            for kind, found in places.items()}


def centroids(columns, rows, pitch):
    """Centroid of the P and of the N units, in um from the array's centre."""
    result = {}
    for kind in "PN":
        places = [column - (len(columns) - 1) / 2 for column, k in enumerate(columns) if k == kind]
        x = sum(places) / len(places) * pitch[0]
        result[kind] = (round(x, 3), 0.0, len(places) * (rows - 2))
    return result


# switch drivers

def draw_driver(canvas, devices, x, y, nets, lines):
    """Two inverters in a row, each pfet beside its nfet with their gates joined on top.
    nets = (input, middle, output). The middle and output nets rise to their met3 lines
    above, the rings drop to the vdd and vss lines below."""
    gate_bars = []
    for stage in range(2):
        px = x + stage * 12.0
        p = fet(canvas, devices["az_inv_p"], px, y)
        n = fet(canvas, devices["az_small_n"], px + 5.0, y)

        # output between the two, up to its line
        out_y = y + 0.8
        canvas.rect("met1", p.right().left, out_y, n.left().right, out_y + 0.5)
        ox = px + 3.3
        canvas.stack("met1", "met2", ox - 0.3, out_y - 0.05, ox + 0.3, out_y + 0.55)
        low, high = lines[nets[stage + 1]]
        canvas.rect("met2", ox - 0.3, out_y, ox + 0.3, high)
        canvas.stack("met2", "met3", ox - 0.3, low, ox + 0.3, high)

        # gates joined above the rings
        bar = y + 4.4
        for device in (p, n):
            g = device.gate()
            canvas.rect("met1", g.left, g.bottom, g.right, bar + 0.4)
        canvas.rect("met1", p.gate().left, bar, n.gate().right, bar + 0.4)
        gate_bars.append(db.DBox(p.gate().left, bar, n.gate().right, bar + 0.4))

        # sources onto the rings, rings down to the supply lines
        for device, net in ((p, "vdd"), (n, "vss")):
            ring = device.ring()
            if net == "vdd":
                strip = device.left()
                far = strip.left - 0.9
                canvas.rect("met1", far, out_y, strip.right, out_y + 0.4)
                canvas.rect("met1", far, ring.bottom, far + 0.4, out_y + 0.4)
                canvas.rect("met1", far, ring.bottom, ring.left + 0.3, ring.top)
            else:
                strip = device.right()
                far = strip.right + 0.9
                canvas.rect("met1", strip.left, out_y, far, out_y + 0.4)
                canvas.rect("met1", far - 0.4, ring.bottom, far, out_y + 0.4)
                canvas.rect("met1", ring.right - 0.3, ring.bottom, far, ring.top)
            cx = ring.center().x
            low, high = lines[net]
            canvas.stack("met1", "met2", cx - 0.3, ring.bottom - 0.5, cx + 0.3, ring.top)
            canvas.rect("met2", cx - 0.3, low, cx + 0.3, ring.top)
            canvas.stack("met2", "met3", cx - 0.3, low, cx + 0.3, high)

    # the middle net drives the second stage
    bar = gate_bars[1]
    mx = bar.left + 1.4
    low, high = lines[nets[1]]
    canvas.stack("met1", "met2", mx - 0.3, bar.bottom - 0.1, mx + 0.3, bar.top + 0.1)
    canvas.rect("met2", mx - 0.3, bar.bottom, mx + 0.3, high)
    canvas.stack("met2", "met3", mx - 0.3, low, mx + 0.3, high)
    return gate_bars[0]


# S_IN

def draw_sin(canvas, devices, lines):
    """S_IN of one side below the C_IN array: nfet and pfet side by side, drains joined between them."""
    top = -12.0
    n_dev, p_dev = devices["az_sin_n"], devices["az_sin_p"]
    n = fet(canvas, n_dev, -35.0, top - n_dev.boxes[(65, 44)][0].height())
    p = fet(canvas, p_dev, -27.0, top - p_dev.boxes[(65, 44)][0].height())

    # drains to the gp spine
    mid = -19.0
    canvas.rect("met1", n.right().left, mid - 0.3, p.left().right, mid + 0.3)
    hub = (n.right().right + p.left().left) / 2
    canvas.stack("met1", "met2", hub - 0.3, mid - 0.3, hub + 0.3, mid + 0.3)
    sx1, sx2 = SPINE["gp"]
    canvas.rect("met2", hub - 0.3, mid - 0.3, sx2, mid + 0.3)
    canvas.stack("met2", "met4", sx1 + 0.5, mid - 0.3, sx2 - 0.5, mid + 0.3)

    # sources up to the vgb line
    low, high = lines["vgb"]
    for strip, outward in ((n.left(), -1), (p.right(), 1)):
        edge = strip.left if outward < 0 else strip.right
        far = edge + outward * 2.0
        canvas.rect("met1", edge, mid - 0.3, far, mid + 0.3)
        canvas.rect("met1", far - 0.2 * outward, mid - 0.3, far, high)
        canvas.stack("met1", "met3", far - 0.6 * outward, low, far, high)

    # gates up to their lines
    for device, net in ((n, "phi1a_n"), (p, "phi1a_b")):
        gate = device.gate()
        low, high = lines[net]
        canvas.rect("met1", gate.left, gate.bottom, gate.right, high)
        cx = gate.center().x
        canvas.stack("met1", "met3", cx - 0.3, low, cx + 0.3, high)

    # rings down to the power lines
    for device, net in ((n, "vss"), (p, "vdd")):
        ring = device.ring()
        low, high = lines[net]
        cx = ring.center().x
        canvas.stack("met1", "met2", cx - 0.3, ring.bottom - 0.5, cx + 0.3, ring.top)
        canvas.rect("met2", cx - 0.3, low, cx + 0.3, ring.top)
        canvas.stack("met2", "met3", cx - 0.3, low, cx + 0.3, high)


# S_OUT and R_B

def draw_sout(canvas, devices, lines):
    """S_OUT and R_B of one side, left of C_OUT, with the gates facing the phi1 lines below."""
    base = 186.0
    n = fet(canvas, devices["az_small_n"], 24.0, base, flip=True)
    p = fet(canvas, devices["az_sout_p"], 27.0, n.outline().top + 4.0, flip=True)
    canvas.place(devices["az_rb"], 12.0, base)
    rb = Resistor(devices["az_rb"], 12.0, base, False)

    # bp: left strips and the bottom of R_B
    bus = 21.5
    for device in (n, p):
        strip = device.left()
        y = strip.center().y
        canvas.rect("met1", bus, y - 0.25, strip.right, y + 0.25)
    canvas.rect("met1", bus, n.left().center().y - 0.25, bus + 0.4, p.left().center().y + 0.25)
    low_term, high_term = rb.terminals()
    canvas.rect("met1", low_term.left, low_term.center().y - 0.3, bus + 0.4, low_term.center().y + 0.3)
    canvas.rect("met1", bus, low_term.center().y - 0.3, bus + 0.4, n.left().center().y + 0.25)

    # dp: right strips to the dp spine
    bus = 31.0
    for device in (n, p):
        strip = device.right()
        y = strip.center().y
        canvas.rect("met1", strip.left, y - 0.25, bus + 0.4, y + 0.25)
    canvas.rect("met1", bus, n.right().center().y - 0.25, bus + 0.4, p.right().center().y + 0.25)
    y = p.right().center().y
    canvas.stack("met1", "met2", bus - 0.1, y - 0.3, bus + 0.5, y + 0.3)
    sx1, sx2 = SPINE["dp"]
    canvas.rect("met2", bus - 0.1, y - 0.3, sx2, y + 0.3)
    canvas.stack("met2", "met4", sx1 + 0.5, y - 0.3, sx2 - 0.5, y + 0.3)
    dp_y = y

    # gates down to the phi1 lines
    gate = n.gate()
    low, high = lines["phi1_n"]
    canvas.rect("met1", gate.left, low, gate.right, gate.top)
    cx = gate.center().x
    canvas.stack("met1", "met3", cx - 0.3, low, cx + 0.3, high)
    gate = p.gate()
    low, high = lines["phi1_b"]
    cx = gate.center().x
    canvas.stack("met1", "met2", cx - 0.3, gate.bottom - 0.05, cx + 0.3, gate.top + 0.05)
    canvas.rect("met2", cx - 0.3, low, cx + 0.3, gate.top)
    canvas.stack("met2", "met3", cx - 0.3, low, cx + 0.3, high)

    # vref down to its line, clear of the ring's met1 on the left of R_B
    low, high = lines["vref"]
    cx = rb.x + 3.5
    y = high_term.center().y
    canvas.rect("met1", high_term.left, y - 0.3, cx + 0.3, y + 0.3)
    canvas.stack("met1", "met2", cx - 0.3, y - 0.3, cx + 0.3, y + 0.3)
    canvas.rect("met2", cx - 0.3, low, cx + 0.3, y + 0.3)
    canvas.stack("met2", "met3", cx - 0.3, low, cx + 0.3, high)

    # rings to the power spines on met3
    for ring, net in ((n.ring(), "vss"), (p.ring(), "vdd")):
        y = ring.top + 0.2
        cx = ring.center().x
        canvas.stack("met1", "met3", cx - 0.4, ring.bottom, cx + 0.4, y + 0.3)
        sx1, sx2 = SPINE[net]
        canvas.rect("met3", sx1, y - 0.3, cx + 0.4, y + 0.3)
        canvas.stack("met3", "met4", sx1 + 0.5, y - 0.3, sx2 - 0.5, y + 0.3)
    ring = rb.ring()
    y = ring.center().y
    cx = ring.center().x
    canvas.stack("met1", "met3", cx - 0.3, y - 0.5, cx + 0.3, y + 0.5)
    sx1, sx2 = SPINE["vss"]
    canvas.rect("met3", sx1, y - 0.5, cx + 0.3, y + 0.5)
    canvas.stack("met3", "met4", sx1 + 0.5, y - 0.5, sx2 - 0.5, y + 0.5)
    return dp_y


# output limiter

LIMITER_LINES = ["dp", "op", "j", "l", "lref", "vdd", "vss"]
LIMITER_DP = SPINE["dp"]
LIMITER_OP = (56.0, 59.0)


def draw_limiter(canvas, devices, base, reach):
    """The output limiter of one side, left of the OTA: resistor chains, then the transistors,
    all with their bottoms at base, over horizontal met3 lines of their nets below them. Each
    line runs from its leftmost to its rightmost drop and on over its net's x span in reach.
    Returns the lines as {net: (low, high)}."""
    lines = {}
    for k, net in enumerate(LIMITER_LINES):
        high = base - 3.0 - 2.0 * k
        lines[net] = (high - 1.2, high)
    drops = []

    def drop(net, x, y):
        """A met1 landing at (x, y) with met2 down to the net's line."""
        low, high = lines[net]
        canvas.rect("met1", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        canvas.cuts("via1", x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.06)
        canvas.rect("met2", x - 0.3, low, x + 0.3, y + 0.3)
        canvas.cuts("via2", x - 0.3, low, x + 0.3, high, 0.08)
        drops.append((net, x))

    # resistor chains: R_J of six segments, then R_B of two, each from its net to vss
    pads = devices["lim_res"].boxes[LAYERS["met1"]]
    low_pad, high_pad = sorted(pads, key=lambda b: b.bottom)
    x = -17.0
    for net, count in (("j", 6), ("lref", 2)):
        xs = []
        for k in range(count):
            canvas.place(devices["lim_res"], x, base)
            xs.append(x)
            x += 2.2
        x += 1.0
        for k in range(count - 1):
            pad = high_pad if k % 2 == 0 else low_pad
            canvas.rect("met1", xs[k] + pad.left, base + pad.bottom + 0.3, xs[k + 1] + pad.right, base + pad.bottom + 1.2)
        for xr, pad, end in ((xs[0], low_pad, net), (xs[-1], low_pad if count % 2 == 0 else high_pad, "vss")):
            cx = xr + pad.center().x
            cy = base + pad.bottom + 0.45 if pad is low_pad else base + pad.top - 0.45
            drop(end, cx, cy)

    # transistors (cell, left strip, right strip, gate), the rings of each group on a met1 rail
    # XMLS comes last, next to the dp column, because every femtofarad on dp divides the gain.
    groups = [("vdd", [("lim_mirror_p", "l", "vdd", "l"), ("lim_mirror_p", "j", "vdd", "l")]),
              ("vss", [("lim_sense_n", "vdd", "lref", "vdd"), ("lim_sense_n", "vdd", "lref", "vdd"),
                       ("lim_clamp_n", "op", "vss", "j"), ("lim_clamp_n", "op", "vss", "j"),
                       ("lim_sense_n", "l", "lref", "dp")])]
    pitch = 5.3
    x += 2.0
    for ring_net, members in groups:
        rings = []
        for name, left_net, right_net, gate_net in members:
            device = fet(canvas, devices[name], x, base)
            for strip, net, outward in ((device.left(), left_net, -1), (device.right(), right_net, 1)):
                y = strip.center().y
                edge = strip.left if outward < 0 else strip.right
                landing = edge + outward * 1.3
                canvas.rect("met1", min(edge, landing), y - 0.25, max(edge, landing), y + 0.25)
                drop(net, landing, y)
            gate = device.gate()
            top = device.outline().top + 0.7
            canvas.rect("met1", gate.left, gate.bottom, gate.right, top)
            drop(gate_net, gate.center().x, top)
            ring = device.ring()
            canvas.rect("met1", ring.left, base - 1.3, ring.right, ring.top)
            rings.append(ring)
            x += pitch
        rail = (rings[0].left, rings[-1].right + 2.1)
        canvas.rect("met1", rail[0], base - 1.3, rail[1], base - 0.7)
        drop(ring_net, rail[1] - 0.3, base - 1.0)
    if x - pitch > LIMITER_DP[0] - 6.0:
        raise ValueError(f"the limiter reaches x {x - pitch:.1f}, into its dp and op columns")

    for net, (low, high) in lines.items():
        xs = [x for name, x in drops if name == net] + list(reach.get(net, ()))
        canvas.rect("met3", min(xs) - 0.5, low, max(xs) + 0.5, high)
    return lines


# gain mode block between C_OUT and the OTA

# (cut, pad on the lower metal, pad on the upper metal) for one-cut connections
CUT = {"via1": (0.15, 0.32, 0.32), "via2": (0.20, 0.40, 0.40), "via3": (0.20, 0.40, 0.40)}
LOWER = {"via1": "met1", "via2": "met2", "via3": "met3"}
UPPER = {"via1": "met2", "via2": "met3", "via3": "met4"}

# Lines of the two bands, bottom level first. Nets on one level never meet across the axis.
BAND_R2 = ["vss", "vdd", "gain_lo", "op", "on", "r2p1", "r2n1", "r2p2", "r2n2", "r2p3", "r2n3", "sp", "sn"]
BAND_SWITCH = ["vss", "vdd", "gain_lo", "gain_hi_local", "gain_hi", "z1 z2", "ma1 ma2", "mb1 mb2",
               "op", "on", "cdeg", "ctref"]

# R2 units of the left half from the outer end, as (section, side, unit); the right half is
# the mirror image with the sides swapped, so each side has two series pairs a section.
R2_LEFT = [None, None] + [(section, side, unit) for section in (1, 2, 3, 4) for side in "PN" for unit in (0, 1)]
R2_PITCH = 2.8
R2_EDGE = -50.4

# The mode switches sit outside the op and on lanes from C_OUT to the OTA, because a lane
# cannot pass between the drain vias of units 1.58 um apart.
SWITCH_EDGE = -81.0

# C2 units of the left half, outer column first; dummy columns at the ends
C2_UPPER = [None, ("P", 1), ("N", 2)]
C2_LOWER = [None, ("N", 3), ("P", 4)]
C2_PITCH = 23.0
C2_EDGE = -67.03
C2_NODES = {1: ("r2{s}1", "o{s}"), 2: ("r2{s}2", "r2{s}1"), 3: ("r2{s}3", "r2{s}2"), 4: ("s{s}", "r2{s}3")}

SWAP = {"op": "on", "sp": "sn", "z1": "z2", "ma1": "ma2", "mb1": "mb2", "r2p1": "r2n1", "r2p2": "r2n2",
        "r2p3": "r2n3"}
SWAP.update({value: key for key, value in list(SWAP.items())})


def cut(canvas, name, x, y):
    size, low, high = CUT[name]
    x, y = round(x / 0.01) * 0.01, round(y / 0.01) * 0.01
    canvas.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    canvas.rect(LOWER[name], x - low / 2, y - low / 2, x + low / 2, y + low / 2)
    canvas.rect(UPPER[name], x - high / 2, y - high / 2, x + high / 2, y + high / 2)


class Side:
    """One half of the block: a canvas in local um (u from the axis, y as in the cell) and
    the net names of that half."""

    def __init__(self, canvas, sign):
        self.canvas, self.sign = canvas, sign

    def net(self, name):
        return SWAP.get(name, name) if self.sign < 0 else name

    def u(self, x):
        return self.sign * x


class Band:
    """Horizontal met3 lines, one a net, each from its first landing to its last."""

    def __init__(self, levels, bottom, pitch=1.1, height=0.6):
        self.lines = {}
        for level, group in enumerate(levels):
            for net in group.split():
                self.lines[net] = (bottom + level * pitch, bottom + level * pitch + height)
        self.top = bottom + (len(levels) - 1) * pitch + height
        self.spans = {}

    def y(self, net):
        low, high = self.lines[net]
        return (low + high) / 2

    def mark(self, net, u):
        self.spans.setdefault(net, []).append(u)

    def wire(self, side, net, x, y, start="met1"):
        """met2 from (x, y) to the net's line, with via1 at (x, y) when it starts on met1."""
        net = side.net(net)
        c = side.canvas
        if start == "met1":
            cut(c, "via1", x, y)
        c.rect("met2", x - 0.2, min(y, self.y(net)) - 0.2, x + 0.2, max(y, self.y(net)) + 0.2)
        cut(c, "via2", x, self.y(net))
        self.mark(net, side.u(x))

    def riser(self, side, net, x0, x1, y):
        """met4 from y to the net's line, with via3 on the line."""
        net = side.net(net)
        c = side.canvas
        low, high = self.lines[net]
        c.rect("met4", x0, min(y, low), x1, max(y, high))
        cut(c, "via3", (x0 + x1) / 2, (low + high) / 2)
        self.mark(net, side.u((x0 + x1) / 2))

    def draw(self, canvas, reach=None):
        for net, (low, high) in self.lines.items():
            xs = self.spans.get(net, []) + list((reach or {}).get(net, ()))
            if xs:
                canvas.rect("met3", min(xs) - 0.5, low, max(xs) + 0.5, high)


class Mos(Placed):
    """A guard-ring transistor cell of any finger count: ring met1 at the bottom, strips, gate pads on top."""

    def parts(self):
        boxes = [self.box(b) for b in self.met1()]
        ring = min(boxes, key=lambda b: b.bottom)
        rest = [b for b in boxes if b is not ring]
        strips = sorted((b for b in rest if b.height() > 0.8), key=lambda b: b.left)
        pads = [b for b in rest if b.height() <= 0.8]
        return ring, strips, pads

    def tap(self):
        return self.box(self.device.boxes[(65, 44)][0])


def switch(band, side, device, x, y, strip_nets, gate_net):
    """A transistor whose strips alternate between two nets, each gathered on met2 at its own
    height and carried up to the band at the ring's left or right. The gate pads are joined on
    met1 and carried up at the cell's middle. Returns the tap ring box."""
    c = side.canvas
    c.place(device, x, y)
    mos = Mos(device, x, y, False)
    ring, strips, pads = mos.parts()
    tap = mos.tap()
    first = strips[0]
    for k, net in enumerate(strip_nets):
        height = first.bottom + 0.2 + 0.55 * k
        mine = [s for n, s in enumerate(strips) if n % 2 == k]
        for s in mine:
            c.rect("met1", s.center().x - 0.16, height - 0.16, s.center().x + 0.16, height + 0.16)
            cut(c, "via1", s.center().x, height)
        riser = tap.left - 0.7 if k == 0 else tap.right + 0.7
        c.rect("met2", min(riser, mine[0].center().x) - 0.16, height - 0.16,
               max(riser, mine[-1].center().x) + 0.16, height + 0.16)
        band.wire(side, net, riser, height, start="met2")
    left = min(p.left for p in pads)
    right = max(p.right for p in pads)
    c.rect("met1", left, min(p.bottom for p in pads), right, max(p.top for p in pads))
    middle = (left + right) / 2
    landing = tap.top + 0.6
    c.rect("met1", middle - 0.13, pads[0].bottom, middle + 0.13, landing)
    band.wire(side, gate_net, middle, landing)
    return tap


def rail(band, side, taps, net):
    """Joins the rings of a group on a met1 rail under it and carries the rail up at its right end."""
    c = side.canvas
    bottom = min(t.bottom for t in taps)
    for t in taps:
        c.rect("met1", t.left + 0.1, bottom - 0.9, t.right - 0.1, bottom + 0.2)
    end = max(t.right for t in taps) + 1.9
    c.rect("met1", min(t.left for t in taps) + 0.1, bottom - 0.9, end + 0.3, bottom - 0.3)
    band.wire(side, net, end, bottom - 0.6)


def draw_r2_switch(side, devices, x0, y0):
    """The mode switch of one side, twenty abutted units in an isolated p-well, in a deep n-well
    whose n-well ring is tied to vdd. The p-tap rings carry sp, the switch's body and source."""
    c = side.canvas
    unit = devices["mode_r2_unit"]
    pitch = unit.boxes[(65, 44)][0].width() - 0.17
    units = [Mos(unit, x0 + k * pitch, y0, False) for k in range(20)]
    for m in units:
        c.place(unit, m.x, m.y)
    taps = [m.tap() for m in units]
    hole = db.DBox(taps[0].left - 1.0, taps[0].bottom - 1.0, taps[-1].right + 1.0, taps[0].top + 1.0)
    ring_width = 2.5
    outer = hole.enlarged(ring_width, ring_width)
    for x1, y1, x2, y2 in ((outer.left, outer.bottom, outer.right, hole.bottom),
                           (outer.left, hole.top, outer.right, outer.top),
                           (outer.left, outer.bottom, hole.left, outer.top),
                           (hole.right, outer.bottom, outer.right, outer.top)):
        c.rect("nwell", x1, y1, x2, y2)
    deep = outer.enlarged(-0.5, -0.5)
    c.rect("dnwell", deep.left, deep.bottom, deep.right, deep.top)

    # n-tap ring in the middle of the n-well ring
    middle = hole.enlarged(ring_width / 2, ring_width / 2)
    for x1, y1, x2, y2 in ((middle.left, middle.bottom, middle.right, middle.bottom),
                           (middle.left, middle.top, middle.right, middle.top),
                           (middle.left, middle.bottom, middle.left, middle.top),
                           (middle.right, middle.bottom, middle.right, middle.top)):
        c.rect("tap", x1 - 0.25, y1 - 0.25, x2 + 0.25, y2 + 0.25)
        c.rect("nsdm", x1 - 0.375, y1 - 0.375, x2 + 0.375, y2 + 0.375)
        c.rect("li", x1 - 0.25, y1 - 0.25, x2 + 0.25, y2 + 0.25)
        c.rect("met1", x1 - 0.25, y1 - 0.25, x2 + 0.25, y2 + 0.25)
        length = max(x2 - x1, y2 - y1)
        count = int((length - 1.0) // 0.6) + 1
        for n in range(count):
            t = -(count - 1) * 0.3 + n * 0.6
            cx = (x1 + x2) / 2 + (t if x2 > x1 else 0)
            cy = (y1 + y2) / 2 + (t if y2 > y1 else 0)
            c.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            c.rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)

    # sources to the rings, drains onto a met3 bar, gates on a met1 bar
    drain_y = None
    for m in units:
        ring, strips, pads = m.parts()
        source, drain = strips
        c.rect("met1", source.left, ring.bottom, source.right, source.bottom + 0.3)
        drain_y = source.center().y
        c.rect("met1", drain.center().x - 0.16, drain_y - 0.3, drain.center().x + 0.16, drain_y + 0.3)
        cut(c, "via1", drain.center().x, drain_y)
        cut(c, "via2", drain.center().x, drain_y)
    first_ring, first_strips, first_pads = units[0].parts()
    last_ring, last_strips, last_pads = units[-1].parts()
    c.rect("met3", first_strips[1].center().x - 0.2, drain_y - 0.4, last_strips[1].center().x + 0.2, drain_y + 0.4)
    gate_low, gate_high = first_pads[0].bottom, first_pads[0].top
    c.rect("met1", first_pads[0].left, gate_low, last_pads[0].right, gate_high)
    c.rect("met1", first_ring.left, first_ring.bottom - 0.4, last_ring.right, first_ring.top)
    return units, middle, (drain_y, gate_low, gate_high)


def build_mode(layout, top, devices, bottom):
    """C2, R2 and the mode switches from bottom upward; returns (band, base canvas, sides, top edge)."""
    base = Canvas(layout, top, db.DTrans(db.DVector(AXIS, 0)))
    left = Side(base, 1)
    right = Side(Canvas(layout, top, db.DTrans(db.DTrans.M90, db.DVector(AXIS, 0))), -1)
    sides = (left, right)

    # C2 rows, then the R2 band above them
    cap = devices["mode_cap_c2"]
    plate = max(cap.boxes[(71, 20)], key=lambda b: b.width())
    strip = min(cap.boxes[(71, 20)], key=lambda b: b.width())
    y_lower = bottom + 1.0
    y_upper = y_lower + 21.0
    band = Band(BAND_R2, y_upper + cap.boxes[(70, 20)][0].top + 2.0)

    def short(c, x, y):
        c.rect("met4", x + plate.right - 0.5, y + plate.center().y - 2.0, x + strip.right, y + plate.center().y + 2.0)

    for side in sides:
        c = side.canvas
        for row, y in ((C2_UPPER, y_upper), (C2_LOWER, y_lower)):
            for column, part in enumerate(row):
                x = C2_EDGE + column * C2_PITCH
                c.place(cap, x, y)
                top_net, bottom_net = ("vss", "vss")
                if part:
                    kind, section = part
                    top_net, bottom_net = (name.format(s=kind.lower()) for name in C2_NODES[section])
                else:
                    short(c, x, y)
                if row is C2_UPPER:
                    band.riser(side, bottom_net, x + strip.right - 0.84, x + strip.right, y + strip.top - 0.5)
                    if part:
                        band.riser(side, top_net, x + 8.1, x + 9.0, y + plate.top - 0.5)
                    continue
                # lower row: up beside the upper row's plates through the column gaps
                jog = y + strip.top + 0.5
                c.rect("met4", x + strip.left, y + strip.top - 0.5, x + strip.right, jog + 0.6)
                c.rect("met4", x + strip.left, jog, x + strip.right + 1.31, jog + 0.6)
                band.riser(side, bottom_net, x + strip.right + 0.41, x + strip.right + 1.31, jog)
                if part:
                    jog = y + strip.top + 1.9
                    c.rect("met4", x + 1.0, y + plate.top - 0.5, x + 1.9, jog + 0.6)
                    c.rect("met4", x - 2.2, jog, x + 1.9, jog + 0.6)
                    band.riser(side, top_net, x - 2.2, x - 1.3, jog)

    # R2 row: bottoms down to the band, series pairs joined at the top, dummies on vss
    resistor = devices["mode_res_r2"]
    y_r2 = band.top + 1.8
    low_pad, high_pad = sorted((b for b in resistor.boxes[LAYERS["met1"]]), key=lambda b: b.bottom)
    for side in sides:
        c = side.canvas
        for index, part in enumerate(R2_LEFT):
            x = R2_EDGE + index * R2_PITCH
            c.place(resistor, x, y_r2)
            middle = x + low_pad.center().x
            if part is None:
                c.rect("met1", x + low_pad.left, y_r2 + low_pad.bottom, x + low_pad.right, y_r2 + high_pad.top)
                if index == 0:
                    c.rect("met1", x + low_pad.left, y_r2 + low_pad.bottom, x + R2_PITCH + low_pad.right, y_r2 + low_pad.top)
                    band.wire(side, "vss", middle, y_r2 + low_pad.center().y)
                continue
            section, kind, unit = part
            nodes = ["o{s}", "r2{s}1", "r2{s}2", "r2{s}3", "s{s}"]
            net = nodes[section - 1 + unit].format(s=kind.lower())
            band.wire(side, net, middle, y_r2 + low_pad.center().y)
            if unit == 0:
                c.rect("met1", x + high_pad.left, y_r2 + high_pad.bottom, x + R2_PITCH + high_pad.right, y_r2 + high_pad.top)
                # The joint keeps its schematic name in the flat extraction, where the loop
                # probes of the stability benches look for it.
                joint = side.net(f"r2{kind.lower()}{section}") + ("a" if side.sign > 0 else "b")
                c.label("met1", joint, x + R2_PITCH / 2 + high_pad.center().x, y_r2 + high_pad.center().y)

    # mode switches beside the R2 row, at its outer ends
    for side in sides:
        c = side.canvas
        unit = devices["mode_r2_unit"]
        width = 20 * (unit.boxes[(65, 44)][0].width() - 0.17)
        x0 = SWITCH_EDGE - 3.5 - 0.085 - width
        units, tap_ring, (drain_y, gate_low, gate_high) = draw_r2_switch(side, devices, x0, y_r2 + 4.6)
        first_ring = units[0].parts()[0]
        band.wire(side, "sp", units[6].parts()[0].center().x, first_ring.bottom - 0.2)
        x = units[10].parts()[1][1].center().x + 0.8
        cut(c, "via2", x, drain_y)
        c.rect("met3", x - 0.2, drain_y - 0.4, x + 0.2, drain_y + 0.4)
        band.wire(side, "r2p1", x, drain_y, start="met2")
        x = units[-1].tap().right + 0.5
        c.rect("met1", units[-1].parts()[2][0].left, gate_low, x + 0.16, gate_high)
        c.rect("met1", x - 0.16, gate_low, x + 0.16, gate_high + 0.4)
        band.wire(side, "gain_lo", x, gate_high + 0.2)
        band.wire(side, "vdd", tap_ring.right, tap_ring.center().y - 3.0)
    return band, base, sides, y_r2 + resistor.cell.dbbox().top


def build_switches(layout, devices, base, sides, bottom):
    """The Miller switches and ties of each side, the gain inverters and the CMFB degeneration
    switch and resistor, all below one band of lines."""
    band = Band(BAND_SWITCH, bottom + 23.5)
    y = bottom + 1.0

    for side in sides:
        c = side.canvas
        ccs = devices["mode_cap_ccs"]
        x = -92.0
        c.place(ccs, x, y)
        plate = max(ccs.boxes[(71, 20)], key=lambda b: b.width())
        strip = min(ccs.boxes[(71, 20)], key=lambda b: b.width())
        band.riser(side, "ma1", x + 6.0, x + 6.9, y + plate.top - 0.5)
        band.riser(side, "mb1", x + strip.right - 0.84, x + strip.right, y + strip.top - 0.5)

        # NMOS group: ties, then the n halves of both transmission gates
        x = -73.0
        taps = []
        for name, nets, gate in (("az_small_n", ("ma1", "vss"), "gain_hi_local"),
                                 ("az_small_n", ("mb1", "vss"), "gain_hi_local"),
                                 ("mode_sw_n", ("z1", "ma1"), "gain_lo"),
                                 ("mode_sw_n", ("z1", "ma1"), "gain_lo"),
                                 ("mode_sw_n", ("on", "mb1"), "gain_lo"),
                                 ("mode_sw_n", ("on", "mb1"), "gain_lo")):
            taps.append(switch(band, side, devices[name], x, y + 1.0, nets, gate))
            x += taps[-1].width() + 2.8
        rail(band, side, taps, "vss")

        # PMOS group, one four-finger cell a gate
        x = -44.5
        taps = []
        for nets in (("z1", "ma1"), ("on", "mb1")):
            taps.append(switch(band, side, devices["mode_sw_p"], x, y + 1.0, nets, "gain_hi_local"))
            x += taps[-1].width() + 2.8
        rail(band, side, taps, "vdd")

    # gain inverters, left of the axis
    left = sides[0]
    x = -21.8
    taps = []
    for nets, gate in ((("gain_lo", "vss"), "gain_hi"), (("gain_hi_local", "vss"), "gain_lo")):
        taps.append(switch(band, left, devices["az_small_n"], x, y + 1.0, nets, gate))
        x += taps[-1].width() + 2.8
    rail(band, left, taps, "vss")
    x = -11.0
    taps = []
    for nets, gate in ((("gain_lo", "vdd"), "gain_hi"), (("gain_hi_local", "vdd"), "gain_lo")):
        taps.append(switch(band, left, devices["az_inv_p"], x, y + 1.0, nets, gate))
        x += taps[-1].width() + 2.8
    rail(band, left, taps, "vdd")

    # CMFB degeneration switch and resistor, right of the axis
    tap = switch(band, left, devices["mode_sdeg_n"], 11.0, y + 1.0, ("cdeg", "ctref"), "gain_lo")
    rail(band, left, [tap], "vss")
    resistor = devices["mode_res_degh"]
    low_pad, high_pad = sorted((b for b in resistor.boxes[LAYERS["met1"]]), key=lambda b: b.bottom)
    xs = [15.2 + 2.2 * k for k in range(8)]
    for x in xs:
        left.canvas.place(resistor, x, y)
    for k in range(7):
        pad = low_pad if k % 2 == 0 else high_pad
        left.canvas.rect("met1", xs[k] + pad.left, y + pad.bottom, xs[k + 1] + pad.right, y + pad.top)
    band.wire(left, "cdeg", xs[0] + high_pad.center().x, y + high_pad.center().y)
    band.wire(left, "ctref", xs[-1] + high_pad.center().x, y + high_pad.center().y)
    return band


# OTA pins

def pin_boxes(pins, net):
    """The OTA's pin pieces of one net as (metal name, DBox) in the OTA's coordinates."""
    names = {value: name for name, value in LAYERS.items()}
    return [(names[tuple(layer)], box) for layer, box in pins[net]]


def build(layout, ota_cell, ota_pins):
    top = layout.create_cell("amp_core")
    devices = load_devices(layout)
    left = Canvas(layout, top)
    right = left.mirrored()

    # C_IN array and its buses
    spans, cin_top = draw_array(left, devices["az_cin_unit"], (0.0, 0.0), CIN_PITCH, CIN_COLUMNS, CIN_ROWS,
                                {"P": ("gp", "inp"), "N": ("gn", "inn")}, CIN_BUSES)
    draw_bus(left, "gp", CIN_BUSES, cin_top, SPINE["gp"][0], spans["gp"][1])
    draw_bus(left, "gn", CIN_BUSES, cin_top, spans["gn"][0], mirror_x(SPINE["gp"][0]))
    draw_bus(left, "inp", CIN_BUSES, cin_top, 0.0, spans["inp"][1])
    draw_bus(left, "inn", CIN_BUSES, cin_top, spans["inn"][0], mirror_x(0.0))
    for canvas, net in ((left, "inp"), (right, "inn")):
        canvas.label("met4", net, 1.0, cin_top + sum(CIN_BUSES[net]) / 2)

    # C_OUT array and its buses
    spans, cout_top = draw_array(left, devices["az_cout_unit"], COUT_ORIGIN, COUT_PITCH, COUT_COLUMNS, COUT_ROWS,
                                 {"P": ("dp", "op"), "N": ("dn", "on")}, COUT_BUSES)
    draw_bus(left, "dp", COUT_BUSES, cout_top, SPINE["dp"][0], spans["dp"][1])
    draw_bus(left, "dn", COUT_BUSES, cout_top, spans["dn"][0], mirror_x(SPINE["dp"][0]))

    # dummy rings to the vss spines
    sx1, sx2 = SPINE["vss"]
    for canvas in (left, right):
        for row in (0, CIN_ROWS - 1):
            y = row * CIN_PITCH[1] + 10.2
            canvas.rect("met3", sx1, y - 2.0, 0.5, y + 2.0)
            canvas.cuts("via3", sx1, y - 2.0, sx2, y + 2.0)
        y = COUT_ORIGIN[1] + COUT_PITCH[1] * (COUT_ROWS - 1) + 9.2
        canvas.rect("met3", sx1, y - 2.0, COUT_ORIGIN[0] + 0.5, y + 2.0)
        canvas.cuts("via3", sx1, y - 2.0, sx2, y + 2.0)

    # gain mode block above C_OUT, the OTA above it
    mode_bottom = cout_top + max(high for low, high in COUT_BUSES.values()) + 2.0
    band_r2, base, sides, r2_top = build_mode(layout, top, devices, mode_bottom)
    band_switch = build_switches(layout, devices, base, sides, r2_top + 2.0)
    ota_box = ota_cell.dbbox()
    ota_x = AXIS - ota_box.center().x
    ota_y = band_switch.top + 2.0
    if ota_box.width() / 2 > AXIS - SPINE["vss"][1] - 2.0:
        raise ValueError(f"the OTA cell ({ota_box.width():.1f} um) is wider than the space between the supply straps")
    ota_trans = db.DTrans(db.DVector(ota_x, ota_y - ota_box.bottom))
    top.insert(db.DCellInstArray(ota_cell.cell_index(), ota_trans))

    def ota_pin(net):
        return [(metal, ota_trans * box) for metal, box in pin_boxes(ota_pins, net)]

    # op and on: bus under the OTA, met2 up to the pin, and out to its limiter
    for net in ("op", "on"):
        pin = min((box for metal, box in ota_pin(net) if metal == "met2"), key=lambda b: b.bottom)
        x = pin.center().x
        low, high = COUT_BUSES[net]
        reach = (LIMITER_OP[0], 0.0) if net == "op" else (0.0, mirror_x(LIMITER_OP[0]))
        draw_bus(left, net, COUT_BUSES, cout_top, min(spans[net][0], x - 0.3, reach[0] or spans[net][0]),
                 max(spans[net][1], x + 0.3, reach[1]))
        left.stack("met2", "met4", x - 0.3, cout_top + low, x + 0.3, cout_top + high)
        left.rect("met2", pin.left, cout_top + low, pin.right, pin.top)

    # OTA pins down to the mode bands, and the one link between the bands
    for net, band in (("sp", band_r2), ("sn", band_r2), ("z1", band_switch), ("z2", band_switch),
                      ("cdeg", band_switch), ("ctref", band_switch)):
        metal, box = min(ota_pin(net), key=lambda item: item[1].bottom)
        u = box.center().x - AXIS
        base.rect("met2", u - 0.2, band.y(net) - 0.2, u + 0.2, box.top)
        cut(base, "via2", u, band.y(net))
        band.mark(net, u)
    for net in ("op", "on"):
        metal, box = min(ota_pin(net), key=lambda item: item[1].bottom)
        u = box.center().x - AXIS
        for band in (band_r2, band_switch):
            cut(base, "via2", u, band.y(net))
            band.mark(net, u)
    base.rect("met2", -0.2, band_r2.y("gain_lo") - 0.2, 0.2, band_switch.y("gain_lo") + 0.2)
    for band in (band_r2, band_switch):
        cut(base, "via2", 0.0, band.y("gain_lo"))
        band.mark("gain_lo", 0.0)

    # supply lines out to the straps
    reach = {}
    for net in ("vss", "vdd"):
        sx1, sx2 = SPINE[net]
        reach[net] = (sx1 - AXIS, AXIS - sx1)
        for band in (band_r2, band_switch):
            low, high = band.lines[net]
            for canvas in (left, right):
                canvas.cuts("via3", sx1, low, sx2, high)
    band_r2.draw(base, reach)
    band_switch.draw(base, reach)
    base.label("met3", "gain_hi", -20.0, band_switch.y("gain_hi"))

    # OTA ports labelled on a met2 copy of their pins
    for net in ("sp", "sn", "vcm1", "nbias", "pbias"):
        metal, box = min(ota_pin(net), key=lambda item: item[1].bottom)
        top.shapes(layout.layer(*LAYERS[metal])).insert(box)
        top.shapes(layout.layer(*LABELS[metal])).insert(db.DText(net, box.center().x, box.center().y))

    # bottom lines: S_IN gates, vgb, supplies
    bottom_lines = {"vgb": (-5.2, -4.0), "phi1a_b": (-7.4, -6.2), "phi1a_n": (-9.6, -8.4),
                    "vss": (-44.0, -42.0), "vdd": (-47.5, -45.5)}
    for net, (low, high) in bottom_lines.items():
        left.rect("met3", -38.0, low, mirror_x(-38.0), high)
        if net in ("vss", "vdd"):
            for canvas in (left, right):
                sx1, sx2 = SPINE[net]
                canvas.cuts("via3", sx1, low, sx2, high)
    for canvas in (left, right):
        draw_sin(canvas, devices, bottom_lines)
    gate = draw_driver(left, devices, AXIS - 9.3, -32.0, ("phi1a", "phi1a_b", "phi1a_n"), bottom_lines)
    left.label("met1", "phi1a", gate.center().x, gate.center().y)
    left.label("met3", "vgb", AXIS, sum(bottom_lines["vgb"]) / 2)

    # lines between the arrays: vss under both gate buses and vdd in the gap between the
    # input buses, so the supply couples alike into each side, then the phi1 driver, S_OUT
    # gates and vref clear of them
    gap_lines = {"vss": (154.0, 159.4), "vdd": (162.4, 163.0),
                 "phi1_n": (173.0, 174.2), "phi1_b": (175.2, 176.4), "vref": (177.4, 178.6)}
    for net, (low, high) in gap_lines.items():
        x1 = SPINE[net][0] if net in ("vss", "vdd") else 8.0
        left.rect("met3", x1, low, mirror_x(x1), high)
        if net in ("vss", "vdd"):
            for canvas in (left, right):
                sx1, sx2 = SPINE[net]
                canvas.cuts("via3", sx1, low, sx2, high)
    for canvas in (left, right):
        dp_y = draw_sout(canvas, devices, gap_lines)
    gate = draw_driver(left, devices, AXIS - 9.3, 166.0, ("phi1", "phi1_b", "phi1_n"), gap_lines)
    left.label("met1", "phi1", gate.center().x, gate.center().y)
    left.label("met3", "vref", AXIS, sum(gap_lines["vref"]) / 2)

    # gp and dp spines
    for canvas, side in ((left, 0), (right, 1)):
        net = ("gp", "gn")[side]
        sx1, sx2 = SPINE["gp"]
        canvas.rect("met4", sx1, -19.3, sx2, cin_top + CIN_BUSES[net][1])
        canvas.label("met4", net, (sx1 + sx2) / 2, 30.0)
        net = ("dp", "dn")[side]
        sx1, sx2 = SPINE["dp"]
        canvas.rect("met4", sx1, dp_y - 0.3, sx2, cout_top + COUT_BUSES[net][1])
        canvas.label("met4", net, (sx1 + sx2) / 2, dp_y + 5.0)

    # output limiters beside the OTA, joined to the dp spine, the op bus and the supply spines
    base = ota_y + 20.0
    for canvas, side in ((left, 0), (right, 1)):
        lines = draw_limiter(canvas, devices, base, {"dp": LIMITER_DP, "op": LIMITER_OP,
                                                     "vss": SPINE["vss"], "vdd": SPINE["vdd"]})
        net = ("dp", "dn")[side]
        low, high = lines["dp"]
        sx1, sx2 = LIMITER_DP
        canvas.rect("met4", sx1, cout_top + COUT_BUSES[net][1] - 0.5, sx2, high)
        canvas.cuts("via3", sx1, low, sx2, high)
        net = ("op", "on")[side]
        low, high = lines["op"]
        sx1, sx2 = LIMITER_OP
        canvas.rect("met4", sx1, cout_top + COUT_BUSES[net][0], sx2, high)
        canvas.cuts("via3", sx1, low, sx2, high)
        for net in ("vss", "vdd"):
            low, high = lines[net]
            sx1, sx2 = SPINE[net]
            canvas.rect("met4", sx1, ota_y, sx2, high)
            canvas.cuts("via3", sx1, low, sx2, high)

    # supply straps up to the OTA rails
    for net in ("vss", "vdd"):
        pieces = ota_pin(net)
        for canvas in (left, right):
            sx1, sx2 = SPINE[net]
            ends = []
            for metal, box in pieces:
                local = canvas.trans.inverted() * box
                ends.append((local.left, metal, local))
            end, metal, rail = min(ends, key=lambda item: item[0])
            y1 = max(rail.bottom, rail.center().y - 1.5)
            y2 = min(rail.top, rail.center().y + 1.5)
            canvas.rect("met4", sx1, -47.5, sx2, y2)
            canvas.rect(metal, sx1, y1, rail.left + 1.0, y2)
            if metal != "met4":
                canvas.stack(metal, "met4", sx1 + 0.2, y1, sx2 - 0.2, y2)
        left.label("met4", net, (SPINE[net][0] + SPINE[net][1]) / 2, -30.0)
    return top


def render(gds, png):
    """Writes a small picture of the cell with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width = 900
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--png":
        render(sys.argv[2], sys.argv[3])
        return
    if len(sys.argv) != 2:
        sys.exit("usage: amp_core.py OUT.gds | amp_core.py --png IN.gds OUT.png")
    layout = db.Layout()
    layout.dbu = 0.001
    import ota_layout
    ota_cell, ota_pins = ota_layout.draw_ota(layout)
    build(layout, ota_cell, ota_pins)
    for name, columns, rows, pitch in (("C_IN", CIN_COLUMNS, CIN_ROWS, CIN_PITCH),
                                       ("C_OUT", COUT_COLUMNS, COUT_ROWS, COUT_PITCH)):
        found = centroids(columns, rows, pitch)
        print(f"{name}: {found['P'][2]} + {found['N'][2]} units, centroids at {found['P'][:2]} and {found['N'][:2]} um")
    found = c2_centroids()
    print(f"C2: {found['P'][2]} + {found['N'][2]} units, centroids at {found['P'][:2]} and {found['N'][:2]} (um, row)")
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    # no time stamps, so every build of a revision is the same file
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(sys.argv[1], options)


if __name__ == "__main__":
    main()
