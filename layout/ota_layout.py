"""The OTA of amp_core as one cell, amp_core_ota, for layout/amp_core.py."""

import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICE_DIR = ROOT / "build" / "gds" / "devices"

# Device cells, w per finger as Magic's generators take it. Magic snaps a resistor's
# length to 0.01 um, so XRDEG (41.3 um) is split into segments of 10.33 and 10.32.
DEVICES = {
    "ota_nfet_pair": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 10, "l": 0.5, "nf": 1}),
    "ota_nfet_cmfb": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 10, "l": 1, "nf": 1}),
    "ota_nfet_tail": ("sky130_fd_pr__nfet_01v8", {"w": 16, "l": 1, "nf": 1}),
    "ota_nfet_out": ("sky130_fd_pr__nfet_01v8", {"w": 10, "l": 1, "nf": 10}),
    "ota_pfet_load": ("sky130_fd_pr__pfet_01v8_lvt", {"w": 6, "l": 0.5, "nf": 5}),
    "ota_pfet_out": ("sky130_fd_pr__pfet_01v8_lvt", {"w": 10, "l": 0.5, "nf": 6}),
    "ota_pfet_cmfb": ("sky130_fd_pr__pfet_01v8_lvt", {"w": 6, "l": 0.5, "nf": 1}),
    "ota_pfet_bias": ("sky130_fd_pr__pfet_01v8", {"w": 10, "l": 1, "nf": 1}),
    "ota_res_rz": ("sky130_fd_pr__res_high_po_2p85", {"w": 2.85, "l": 7.51}),
    "ota_res_rs": ("sky130_fd_pr__res_high_po_0p69", {"w": 0.69, "l": 12.5}),
    "ota_res_rdeg_a": ("sky130_fd_pr__res_high_po_0p69", {"w": 0.69, "l": 10.33}),
    "ota_res_rdeg_b": ("sky130_fd_pr__res_high_po_0p69", {"w": 0.69, "l": 10.32}),
    "ota_res_filter": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 3.12}),
    "ota_cap_cc": ("sky130_fd_pr__cap_mim_m3_1", {"w": 8.8, "l": 8.8}),
    "ota_cap_cs": ("sky130_fd_pr__cap_mim_m3_1", {"w": 5, "l": 5}),
    "ota_cap_filter": ("sky130_fd_pr__cap_mim_m3_1", {"w": 20, "l": 20}),
}

# Schematic devices as units of the cells above (parallel units, or series segments).
# The nlow mirrors share one 16 um finger so that they interdigitate, and XM7/XM8 use
# 10 um fingers for the latch-up tap distance, so finger counts differ from the
# schematic's nf. LVS compares the total w only.
UNITS = {
    "XM1": {"ota_nfet_pair": 6}, "XM2": {"ota_nfet_pair": 6},
    "XM0": {"ota_nfet_tail": 30}, "XM9": {"ota_nfet_tail": 3}, "XM14": {"ota_nfet_tail": 3},
    "XMB2": {"ota_nfet_tail": 2}, "XMB1": {"ota_pfet_bias": 2},
    "XM3": {"ota_pfet_load": 1}, "XM4": {"ota_pfet_load": 1},
    "XM5": {"ota_pfet_out": 1}, "XM6": {"ota_pfet_out": 1},
    "XM7": {"ota_nfet_out": 1}, "XM8": {"ota_nfet_out": 1},
    "XM10": {"ota_nfet_cmfb": 1}, "XM12": {"ota_nfet_cmfb": 1},
    "XM11": {"ota_pfet_cmfb": 1}, "XM13": {"ota_pfet_cmfb": 1},
    "XRZ1": {"ota_res_rz": 1}, "XRZ2": {"ota_res_rz": 1},
    "XRS1": {"ota_res_rs": 5}, "XRS2": {"ota_res_rs": 5},
    "XRDEG": {"ota_res_rdeg_a": 2, "ota_res_rdeg_b": 2},
    "XCC1": {"ota_cap_cc": 1}, "XCC2": {"ota_cap_cc": 1},
    "XCS1": {"ota_cap_cs": 1}, "XCS2": {"ota_cap_cs": 1},
    "XRF": {"ota_res_filter": 32}, "XCF": {"ota_cap_filter": 5}, "XCN": {"ota_cap_filter": 5},
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "capm": (89, 44), "rbody": (66, 13),
}

# Cut size, spacing, and enclosure by the lower and upper layer
VIAS = {
    "via1": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09, 0.065),
}

TRACK = 0.4     # met2 track width
COLUMN = 0.6    # met3 column width
HALF_WIDTH = 82.0


def tcl():
    """The Magic script that writes the device cells of DEVICES."""
    lines = [
        "# OTA devices for amp_core, one flattened GDS cell each in build/gds/devices/",
        "# Run from the repository root. Written by `python3 layout/ota_layout.py tcl`",
        "# from DEVICES in layout/ota_layout.py.",
        "",
        "# A first gencell call in batch mode fails without a box.",
        "box 0 0 0 0",
        "",
        "proc ota_device {name generator args} {",
        "    load ${name}_gen",
        "    magic::gencell sky130::$generator dev {*}$args",
        "    flatten $name",
        "    load $name",
        "    gds write build/gds/devices/$name.gds",
        "}",
        "",
    ]
    for name, (generator, sizes) in DEVICES.items():
        words = " ".join(f"{key} {value:g}" for key, value in sizes.items())
        if "fet" in generator:
            words += " guard 0 topc 1 botc 0"
        elif "res" in generator:
            words += " guard 0"
        lines.append(f"ota_device {name} {generator} {words}")
    return "\n".join(lines + ["", "quit -noprompt", ""])


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))


class Device:
    """A placed device cell with its terminals in the OTA's coordinates (um)."""

    def __init__(self, shapes, trans):

        def moved(boxes):
            return sorted((b.transformed(trans) for b in boxes), key=lambda b: (b.left, b.bottom))

        self.boxes = {name: moved(boxes) for name, boxes in shapes.items()}

    def all(self, name):
        return [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in self.boxes[name]]


class Ota:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("amp_core_ota")
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.masters = {}
        self.placed = {}       # schematic device: {cell: units}
        self.drops = []        # (net, band, x, y, width): met1 from y to the band's track
        self.columns = []      # (net, x, bands, ends): met3 through the bands' tracks
        self.reaches = []      # (net, band, x): where a track must reach, wired by the caller
        self.keepout = []      # capacitor plates that met3 columns keep clear of
        self.bands = {}        # band: {net: (y, level)}
        self.pins = {}

    # Drawing primitives

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(box(x0, y0, x1, y1))

    def via(self, name, x, y, width=0.0, height=0.0):
        """Cuts of one via type centred at (x, y), filling width by height where given."""
        lower, upper, cut, space, enc_low, enc_high = VIAS[name]
        count_x = max(1, int((width - 2 * max(enc_low, enc_high) + space) // (cut + space)))
        count_y = max(1, int((height - 2 * max(enc_low, enc_high) + space) // (cut + space)))
        span_x = count_x * cut + (count_x - 1) * space
        span_y = count_y * cut + (count_y - 1) * space
        x0, y0 = x - span_x / 2, y - span_y / 2
        for i in range(count_x):
            for j in range(count_y):
                cx, cy = x0 + i * (cut + space), y0 + j * (cut + space)
                self.rect(name, cx, cy, cx + cut, cy + cut)
        self.rect(lower, x0 - enc_low, y0 - enc_low, x0 + span_x + enc_low, y0 + span_y + enc_low)
        self.rect(upper, x0 - enc_high, y0 - enc_high, x0 + span_x + enc_high, y0 + span_y + enc_high)

    def stack(self, x, y, top, width=0.0, height=0.0):
        """Vias from met1 up to metal `top` at one point."""
        for name, upper in (("via1", "met2"), ("via2", "met3"), ("via3", "met4")):
            self.via(name, x, y, width, height)
            if upper == top:
                return

    def tap_strip(self, x0, x1, y, kind, metal_height=0.8, inset=0.0, margin=0.3):
        """A contacted tap strip centred on y; kind p (substrate, vss) or n (n-well, vdd).

        Metal runs from x0 to x1, the tap stops inset short of the ends and the contacts
        margin short of them.
        """
        height = 0.5
        self.rect("tap", x0 + inset, y - height / 2, x1 - inset, y + height / 2)
        self.rect("psdm" if kind == "p" else "nsdm", x0 + inset - 0.125, y - height / 2 - 0.125,
                  x1 - inset + 0.125, y + height / 2 + 0.125)
        self.rect("li", x0 + inset, y - height / 2, x1 - inset, y + height / 2)
        self.rect("met1", x0, y - metal_height / 2, x1, y + metal_height / 2)
        count = int((x1 - x0 - 2 * margin) // 0.51) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.51 / 2
        for n in range(count):
            cx = start + n * 0.51
            self.rect("licon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
            self.rect("mcon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)

    def tap_column(self, x, y0, y1, kind, metal_width, margin):
        """A vertical contacted tap strip of width 0.6 centred on x."""
        self.rect("tap", x - 0.3, y0, x + 0.3, y1)
        self.rect("psdm" if kind == "p" else "nsdm", x - 0.425, y0 - 0.125, x + 0.425, y1 + 0.125)
        self.rect("li", x - 0.3, y0, x + 0.3, y1)
        self.rect("met1", x - metal_width / 2, y0, x + metal_width / 2, y1)
        count = int((y1 - y0 - 2 * margin) // 0.51) + 1
        start = (y0 + y1) / 2 - (count - 1) * 0.51 / 2
        for n in range(count):
            cy = start + n * 0.51
            self.rect("licon", x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)
            self.rect("mcon", x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)

    # Device cells

    def master(self, name):
        if name in self.masters:
            return self.masters[name]
        path = DEVICE_DIR / f"{name}.gds"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run `make devices` first")
        source = db.Layout()
        source.read(str(path))
        top = source.cell(name)
        if top is None:
            raise ValueError(f"{path} holds no cell {name}")
        cell = self.layout.create_cell(name)
        cell.copy_tree(top)
        shapes = {}
        for key, spec in LAYERS.items():
            found = source.find_layer(*spec)
            if found is not None:
                shapes[key] = [s.bbox() for s in top.shapes(found).each() if not s.is_text()]
        self._check(name, shapes)
        self.masters[name] = (cell, shapes)
        return self.masters[name]

    def _check(self, name, shapes):
        """Hold a device cell to DEVICES, so a stale GDS fails here and not at LVS."""
        generator, sizes = DEVICES[name]
        if "fet" in generator:
            gates = [b for b in shapes["poly"]]
            diff = shapes["diff"][0]
            found = {"w": diff.height() / 1000, "l": min(b.width() for b in gates) / 1000, "nf": len(gates)}
        elif "res" in generator:
            body = shapes["rbody"][0]
            found = {"w": body.width() / 1000, "l": body.height() / 1000}
        else:
            plate = shapes["capm"][0]
            found = {"w": plate.width() / 1000, "l": plate.height() / 1000}
        for key, value in found.items():
            if abs(value - sizes[key]) > 1e-6:
                raise ValueError(f"{name}: {key} is {value:g} in its GDS and {sizes[key]:g} in DEVICES; run `make devices`")

    def place(self, name, part, x, y, mirror=False):
        """Place a unit of schematic device part (None for a dummy) with its origin at (x, y),
        or the mirror image about x = 0 of that."""
        cell, shapes = self.master(name)
        if part:
            units = self.placed.setdefault(part, {})
            units[name] = units.get(name, 0) + 1
        if mirror:
            trans = db.Trans(db.Trans.M90, db.Vector(-um(x), um(y)))
        else:
            trans = db.Trans(db.Vector(um(x), um(y)))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return Device(shapes, trans)

    # Routing bookkeeping

    def band(self, name, y_near, step, nets, downward):
        """Track levels of one band; level 0 lies at y_near, the rest step away from the devices."""
        levels = {}
        for level, group in enumerate(nets):
            for net in group.split():
                levels[net] = (y_near - level * step if downward else y_near + level * step, level)
        self.bands[name] = levels

    def track_y(self, band, net):
        return self.bands[band][net][0]

    def drop(self, net, band, x, y, width=0.23):
        self.drops.append((net, band, x, y, width))

    def reach(self, net, band, x):
        self.reaches.append((net, band, x))

    def column(self, net, x, bands, ends=()):
        self.columns.append((net, x, list(bands), list(ends)))

    def mos_terminals(self, device, stripe_nets, gate_net, sd_band, gate_band, tie_y, gate_tie_y=None, rail=None):
        """Drains to their tracks, the rail net's stripes to the tap strip at tie_y, gates up."""
        stripes = [b for b in device.all("met1") if b[3] - b[1] > 2]
        pads = [b for b in device.all("met1") if b[3] - b[1] <= 2]
        if len(stripes) != len(stripe_nets):
            raise ValueError(f"{len(stripes)} stripes, {len(stripe_nets)} nets")
        for (x0, y0, x1, y1), net in zip(stripes, stripe_nets):
            xc = (x0 + x1) / 2
            if net == rail:
                self.rect("met1", x0, tie_y, x1, y0 + 0.5)
            else:
                self.drop(net, sd_band, xc, y0 + 0.5)
        top = max(b[3] for b in pads)
        bottom = min(b[1] for b in pads)
        self.rect("met1", min(b[0] for b in pads), bottom, max(b[2] for b in pads), top)
        centre = (min(b[0] for b in pads) + max(b[2] for b in pads)) / 2
        if gate_net == rail:
            self.rect("met1", centre - 0.13, bottom, centre + 0.13, gate_tie_y)
        else:
            self.drop(gate_net, gate_band, centre, bottom, width=0.26)

    # Routing

    def route(self):
        tracks = {}
        for net, band, x, y, width in self.drops:
            tracks.setdefault((band, net), []).append(x)
        for net, x, bands, ends in self.columns:
            for band in bands:
                tracks.setdefault((band, net), []).append(x)
        for net, band, x in self.reaches:
            tracks.setdefault((band, net), []).append(x)

        spans = {}
        for (band, net), xs in tracks.items():
            if net not in self.bands[band]:
                raise ValueError(f"net {net} has no track in band {band}")
            y, level = self.bands[band][net]
            x0, x1 = min(xs) - 0.35, max(xs) + 0.35
            for (other_band, other_net), (ox0, ox1, oy, olevel) in spans.items():
                if other_band == band and olevel == level and ox0 < x1 + 0.4 and x0 < ox1 + 0.4:
                    raise ValueError(f"tracks {net} and {other_net} overlap in band {band} level {level}")
            spans[(band, net)] = (x0, x1, y, level)
            self.rect("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)

        for net, band, x, y, width in self.drops:
            ty = self.track_y(band, net)
            self.rect("met1", x - width / 2, min(y, ty), x + width / 2, max(y, ty))
            self.via("via1", x, ty)

        for n, (net, x, bands, ends) in enumerate(self.columns):
            ys = [self.track_y(band, net) for band in bands] + list(ends)
            y0, y1 = min(ys) - 0.3, max(ys) + 0.3
            for other, ox, obands, oends in self.columns[:n]:
                oys = [self.track_y(band, other) for band in obands] + list(oends)
                if abs(ox - x) < COLUMN + 0.4 and min(oys) - 0.3 < y1 + 0.4 and y0 < max(oys) + 0.3 + 0.4:
                    raise ValueError(f"columns {net} and {other} overlap at x {x:g}")
            for x0, cy0, x1, cy1 in self.keepout:
                if x0 - 1.4 < x < x1 + 1.4 and cy0 < y1 and y0 < cy1:
                    raise ValueError(f"column {net} at x {x:g} runs too close to a capacitor")
            self.rect("met3", x - COLUMN / 2, y0, x + COLUMN / 2, y1)
            for band in bands:
                self.via("via2", x, self.track_y(band, net))

    def pin(self, net, layer, x0, y0, x1, y1):
        self.pins.setdefault(net, []).append((LAYERS[layer], db.DBox(x0, y0, x1, y1)))


def _draw(ota):
    w = HALF_WIDTH

    # Vertical plan (um)
    y_pin_via = 2.0
    y_passive = 6.0
    y_tap1, y_tap2, y_tap3 = 29.9, 48.8, 74.4
    y_row_b, y_row_a, y_row_c = 34.5, 54.2, 80.6
    y_ntap_low, y_ntap_high = 76.4, 95.2
    y_nwell = (75.4, 96.2)
    y_filter = 97.0
    y_ring = 142.5

    ota.band("bottom", y_passive - 1.2, 0.8, ["op", "on", "x1 x2"], downward=True)
    ota.band("middle", 27.0, 0.8, ["z1 z2", "sp sn", "sense", "pbias"], downward=False)
    ota.band("sd_a", y_row_a - 0.9, 0.8, ["tail", "ctail", "ctref", "nlow", "on op"], downward=True)
    ota.band("gate_a", y_row_a + 17.5, 0.8, ["nlow", "nbias"], downward=False)
    ota.band("sd_b", y_row_b - 0.9, 0.8, ["tail ctail ctref", "x1", "x2", "cmfb cref"], downward=True)
    ota.band("gate_b", y_row_b + 11.5, 0.8, ["sp", "sn", "sense vcm1"], downward=False)
    ota.band("sd_c", y_row_c - 0.6, 0.8, ["on op", "x1 x2", "cmfb cref", "nlow"], downward=True)
    ota.band("gate_c", y_row_c + 11.8, 0.8, ["x1 x2", "cmfb", "pgate cref"], downward=False)

    # Guard ring and tap strips
    ota.tap_strip(-w, w, 0.7, "p", metal_height=1.4, inset=0.4, margin=1.0)
    ota.tap_strip(-w, w, y_ring, "p", metal_height=1.4, inset=0.4, margin=1.0)
    for side in (-1, 1):
        ota.tap_column(side * (w - 0.7), 0.7, y_ring, "p", metal_width=1.4, margin=1.0)
    for y in (y_tap1, y_tap2, y_tap3):
        ota.tap_strip(-w + 0.7, w - 0.7, y, "p", margin=1.0)
    ota.pin("vss", "met1", -w, 0.0, w, 1.4)
    ota.pin("vss", "met1", -w, 0.0, -w + 1.4, y_ring + 0.7)
    ota.pin("vss", "met1", w - 1.4, 0.0, w, y_ring + 0.7)

    # N-well with its taps and the vdd rail
    nwell_half = 24.0
    ota.rect("nwell", -nwell_half, y_nwell[0], nwell_half, y_nwell[1])
    for y in (y_ntap_low, y_ntap_high):
        ota.tap_strip(-nwell_half + 0.6, nwell_half - 0.6, y, "n", inset=0.0)
    for side in (-1, 1):
        x = side * (nwell_half - 1.0)
        ota.rect("met1", x - 0.4, y_ntap_low, x + 0.4, y_ntap_high)
    ota.rect("met2", -w, y_ntap_high - 0.6, w, y_ntap_high + 0.6)
    ota.via("via1", 0, y_ntap_high, 2 * nwell_half - 3.0, 0.8)
    ota.pin("vdd", "met2", -w, y_ntap_high - 0.6, w, y_ntap_high + 0.6)

    # Tail row: XM7, the interdigitated tail and bias units, XM8
    tail_pitch = 2.0
    half = ["MB2", "M0", "M9", "M0", "M0", "M0", "M9", "M0", "M0", "M0", "M9"] + ["M0"] * 8
    slots = ["dummy"] + half[::-1] + [{"M9": "M14"}.get(u, u) for u in half] + ["dummy"]
    drains = {"M0": "tail", "M9": "ctail", "M14": "ctref", "MB2": "nlow"}
    parts = {"M0": "XM0", "M9": "XM9", "M14": "XM14", "MB2": "XMB2"}
    x_first = -len(slots) / 2 * tail_pitch
    for n, unit in enumerate(slots):
        device = ota.place("ota_nfet_tail", parts.get(unit), x_first + n * tail_pitch + 0.21, y_row_a)
        if unit == "dummy":
            ota.mos_terminals(device, ["vss", "vss"], "vss", "sd_a", "gate_a", y_tap2, y_tap3, rail="vss")
        else:
            ota.mos_terminals(device, ["vss", drains[unit]], "nlow", "sd_a", "gate_a", y_tap2, rail="vss")
    ota.rect("nsdm", x_first, y_row_a + 0.005, -x_first, y_row_a + 16.255)
    for mirror, net in ((False, "on"), (True, "op")):
        device = ota.place("ota_nfet_out", "XM8" if mirror else "XM7", -58.0, y_row_a, mirror)
        nets = ["vss" if n % 2 == 0 else net for n in range(11)]
        ota.mos_terminals(device, nets, "nbias", "sd_a", "gate_a", y_tap2, rail="vss")

    # Input row: XM10, the common-centroid pair with dummies, XM12
    pair_pitch = 1.5
    pattern = "ABBAABBAABBA"
    units = ["dummy"] + list(pattern) + ["dummy"]
    x_first = -len(units) / 2 * pair_pitch
    for n, unit in enumerate(units):
        device = ota.place("ota_nfet_pair", {"A": "XM1", "B": "XM2"}.get(unit), x_first + n * pair_pitch + 0.21, y_row_b)
        if unit == "dummy":
            ota.mos_terminals(device, ["vss", "vss"], "vss", "sd_b", "gate_b", y_tap1, y_tap2, rail="vss")
        else:
            drain, gate = ("x1", "sp") if unit == "A" else ("x2", "sn")
            ota.mos_terminals(device, ["tail", drain], gate, "sd_b", "gate_b", y_tap1, rail="vss")
    ota.rect("nsdm", x_first, y_row_b + 0.005, -x_first, y_row_b + 10.255)
    for mirror, source, drain, gate in ((False, "ctail", "cmfb", "sense"), (True, "ctref", "cref", "vcm1")):
        device = ota.place("ota_nfet_cmfb", "XM12" if mirror else "XM10", -14.5, y_row_b, mirror)
        nets = [source, drain] if not mirror else [drain, source]
        ota.mos_terminals(device, nets, gate, "sd_b", "gate_b", y_tap1, rail="vss")

    # PMOS row: XM5, XM3, XM11, the two XMB1 units, XM13, XM4, XM6
    for mirror in (False, True):
        out, first, diode = ("op", "x2", "cref") if mirror else ("on", "x1", "cmfb")
        order = (lambda nets: nets[::-1]) if mirror else (lambda nets: nets)
        device = ota.place("ota_pfet_out", "XM6" if mirror else "XM5", -18.4, y_row_c, mirror)
        nets = order(["vdd" if n % 2 == 0 else out for n in range(7)])
        ota.mos_terminals(device, nets, first, "sd_c", "gate_c", y_ntap_low, rail="vdd")
        device = ota.place("ota_pfet_load", "XM4" if mirror else "XM3", -11.6, y_row_c, mirror)
        nets = order(["vdd" if n % 2 == 0 else first for n in range(6)])
        ota.mos_terminals(device, nets, "cmfb", "sd_c", "gate_c", y_ntap_low, rail="vdd")
        device = ota.place("ota_pfet_cmfb", "XM13" if mirror else "XM11", -6.0, y_row_c, mirror)
        ota.mos_terminals(device, order(["vdd", diode]), diode, "sd_c", "gate_c", y_ntap_low, rail="vdd")
        device = ota.place("ota_pfet_bias", "XMB1", -2.6, y_row_c, mirror)
        ota.mos_terminals(device, order(["vdd", "nlow"]), "pgate", "sd_c", "gate_c", y_ntap_low, rail="vdd")

    # Passives, left half and its mirror image
    def resistor_pads(device):
        pads = sorted(device.all("met1"), key=lambda b: b[1])
        return pads[0], pads[-1]

    def centre(b):
        return (b[0] + b[2]) / 2

    for mirror in (False, True):
        s = 1 if mirror else -1
        n = {"in": "sp", "out": "op", "other": "on", "x": "x1", "z": "z1",
             "rz": "XRZ1", "rs": "XRS1", "cs": "XCS1", "cc": "XCC1"}
        if mirror:
            n = {"in": "sn", "out": "on", "other": "op", "x": "x2", "z": "z2",
                 "rz": "XRZ2", "rs": "XRS2", "cs": "XCS2", "cc": "XCC2"}

        # Miller zero resistor, x at the bottom and z at the top
        rz = ota.place("ota_res_rz", n["rz"], -20.9, y_passive, mirror)
        low, high = resistor_pads(rz)
        ota.drop(n["x"], "bottom", centre(low), low[1] + 0.3, width=0.5)
        ota.drop(n["z"], "middle", centre(high), high[3] - 0.3, width=0.5)

        # Sense resistor as five segments in series, the own output at the outer end
        segments = [ota.place("ota_res_rs", n["rs"], -15.645 + k * 2.2, y_passive, mirror) for k in range(5)]
        pads = [resistor_pads(seg) for seg in segments]
        ota.drop(n["other"], "bottom", centre(pads[0][0]), pads[0][0][1] + 0.3, width=0.5)
        for k in range(4):
            a, b = pads[k][k % 2 == 0], pads[k + 1][k % 2 == 0]
            ota.rect("met1", min(a[0], b[0]), a[1] + 0.3, max(a[2], b[2]), a[1] + 1.2)
        ota.drop("sense", "middle", centre(pads[4][1]), pads[4][1][3] - 0.3, width=0.5)

        # Capacitors: bottom plates down to the bottom band, top plates up to the middle band
        for name, part, x, top_net, bottom_net in (("ota_cap_cs", n["cs"], -34.0, "sense", n["other"]),
                                                   ("ota_cap_cc", n["cc"], -55.2, n["z"], n["other"])):
            cap = ota.place(name, part, x, y_passive, mirror)
            plate = cap.all("met3")[0]
            top = max(cap.all("met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            capm = cap.all("capm")[0]
            ota.keepout.append(capm)
            xb = plate[0] + 2.0 if not mirror else plate[2] - 2.0
            yb = ota.track_y("bottom", bottom_net)
            ota.rect("met3", xb - 0.8, yb - 0.2, xb + 0.8, plate[1] + 0.5)
            ota.via("via2", xb, yb, 1.6, TRACK)
            ota.reach(bottom_net, "bottom", xb)
            xt = centre(top)
            y_via3 = capm[3] + 1.34 + 0.6
            ota.rect("met4", xt - 0.8, top[3] - 0.5, xt + 0.8, y_via3 + 0.5)
            ota.via("via3", xt, y_via3, 1.0, 1.0)
            yt = ota.track_y("middle", top_net)
            ota.rect("met3", xt - 0.5, y_via3 - 0.5, xt + 0.5, yt + 0.2)
            ota.via("via2", xt, yt, 1.0, TRACK)
            ota.reach(top_net, "middle", xt)

        # Pins: output at the outer edge, summing node inside
        x_out, x_in = s * 79.5, s * 23.5
        ota.rect("met2", x_out - 0.5, 0, x_out + 0.5, y_pin_via + 0.4)
        ota.pin(n["out"], "met2", x_out - 0.5, 0, x_out + 0.5, y_pin_via + 0.4)
        ota.column(n["out"], x_out, ["bottom"], [y_pin_via])
        ota.rect("met2", x_in - 0.5, 0, x_in + 0.5, y_pin_via + 0.4)
        ota.pin(n["in"], "met2", x_in - 0.5, 0, x_in + 0.5, y_pin_via + 0.4)
        ota.column(n["in"], x_in, ["middle", "gate_b"], [y_pin_via])
        ota.via("via2", x_in, y_pin_via)
        ota.via("via2", x_out, y_pin_via)

        # Miller node down to the switched capacitor below the cell
        x_z = s * 25.5
        ota.rect("met2", x_z - 0.5, 0, x_z + 0.5, y_pin_via + 0.4)
        ota.pin(n["z"], "met2", x_z - 0.5, 0, x_z + 0.5, y_pin_via + 0.4)
        ota.column(n["z"], x_z, ["middle"], [y_pin_via])
        ota.via("via2", x_z, y_pin_via)

        # Columns between the rows
        ota.column(n["other"], s * 19.5, ["bottom", "sd_a", "sd_c"])
        ota.column(n["x"], s * 18.0, ["bottom", "sd_b", "sd_c", "gate_c"])
        ota.column("cmfb" if not mirror else "cref", s * 16.5, ["sd_b", "sd_c", "gate_c"])
        ota.column("ctail" if not mirror else "ctref", s * 15.3, ["sd_a", "sd_b"], [y_pin_via] if mirror else [])
        ota.column("tail", s * 5.0, ["sd_a", "sd_b"])

    # ctref down to the degeneration switch below the cell
    ota.rect("met2", 15.3 - 0.5, 0, 15.3 + 0.5, y_pin_via + 0.4)
    ota.pin("ctref", "met2", 15.3 - 0.5, 0, 15.3 + 0.5, y_pin_via + 0.4)
    ota.via("via2", 15.3, y_pin_via)

    # Degeneration resistor across the axis, ctail on the left end and cdeg on the right
    segments = [ota.place(f"ota_res_rdeg_{part}", "XRDEG", x - 0.345, y_passive) for x, part in ((-3.3, "a"), (-1.1, "b"), (1.1, "b"), (3.3, "a"))]
    pads = [resistor_pads(seg) for seg in segments]
    for k in range(3):
        a, b = pads[k][k % 2 == 1], pads[k + 1][k % 2 == 1]
        y = a[1] + 0.3 if k % 2 == 0 else a[3] - 1.2
        ota.rect("met1", min(a[0], b[0]), y, max(a[2], b[2]), y + 0.9)
    x, y = centre(pads[0][1]), pads[0][1][3] - 0.6
    ota.stack(x, y, "met3")
    ota.column("ctail", x, ["sd_a"], [y])
    x, y = centre(pads[3][1]), pads[3][1][3] - 0.6
    ota.stack(x, y, "met3")
    ota.column("cdeg", x, [], [y, y_pin_via])
    ota.rect("met2", x - 0.5, 0, x + 0.5, y_pin_via + 0.4)
    ota.pin("cdeg", "met2", x - 0.5, 0, x + 0.5, y_pin_via + 0.4)
    ota.via("via2", x, y_pin_via)

    # Bias filter resistor XRF as two groups of sixteen segments on the left, beside the
    # input and PMOS rows, joined at their outer ends by met2
    x_segments = [-28.6 - 2.2 * k for k in range(16)]
    lower = [resistor_pads(ota.place("ota_res_filter", "XRF", x, 31.0)) for x in x_segments]
    upper = [resistor_pads(ota.place("ota_res_filter", "XRF", x, 76.5)) for x in x_segments]
    for pads, top_when_odd in ((lower, True), (upper, False)):
        for k in range(len(pads) - 1):
            a, b = pads[k][(k % 2 == 1) == top_when_odd], pads[k + 1][(k % 2 == 1) == top_when_odd]
            ota.rect("met1", min(a[0], b[0]), a[1] + 0.3, max(a[2], b[2]), a[1] + 1.2)
    low_end, high_end = lower[-1][1], upper[-1][0]
    x_joint = centre(low_end)
    ota.via("via1", x_joint, low_end[3] - 0.5)
    ota.via("via1", x_joint, high_end[1] + 0.5)
    ota.rect("met2", x_joint - 0.2, low_end[3] - 0.7, x_joint + 0.2, high_end[1] + 0.7)
    for net, pad, top, band in (("pbias", lower[0][1], True, "middle"), ("pgate", upper[0][0], False, "gate_c")):
        x, y = centre(pad), pad[3] - 0.6 if top else pad[1] + 0.6
        ota.stack(x, y, "met3")
        ota.column(net, x, [band], [y])

    # Filter capacitors in two rows above the vdd rail: XCF (bottom plates on vdd), then XCN
    # (bottom plates on the ring). Their top plates meet two met4 straps between the rows.
    pitch = 23.06
    y_rows = (y_filter, y_filter + 23.0)
    y_straps = (y_filter + 20.4 + 0.7, y_filter + 20.4 + 1.9)
    for row, (part, net, x_landing) in enumerate((("XCF", "pgate", -62.0), ("XCN", "nlow", 62.0))):
        y_strap = y_straps[row]
        tops = []
        for k in range(5):
            cap = ota.place("ota_cap_filter", part, -2.5 * pitch + 0.6 + k * pitch, y_rows[row])
            plate, capm = cap.all("met3")[0], cap.all("capm")[0]
            top = max(cap.all("met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            ota.keepout.append(capm)
            tops.append(top)
            x_tab = (capm[2] + plate[2]) / 2 + 0.1
            if row == 0:
                ota.rect("met3", x_tab - 0.6, y_ntap_high - 0.5, x_tab + 0.6, plate[1] + 0.5)
                ota.via("via2", x_tab, y_ntap_high, 1.2, 1.0)
            else:
                ota.rect("met3", x_tab - 0.6, plate[3] - 0.5, x_tab + 0.6, y_ring + 0.5)
                ota.stack(x_tab, y_ring, "met3", 1.2, 1.0)
            xc = centre(top)
            if row == 0:
                ota.rect("met4", xc - 1.0, top[3] - 0.5, xc + 1.0, y_strap + 0.3)
            else:
                ota.rect("met4", xc - 1.0, y_strap - 0.3, xc + 1.0, top[1] + 0.5)
        x0 = min(centre(tops[0]) - 1.0, x_landing)
        x1 = max(centre(tops[-1]) + 1.0, x_landing)
        ota.rect("met4", x0, y_strap - 0.3, x1, y_strap + 0.3)
        ota.rect("met4", x_landing - 0.5, y_strap - 0.5, x_landing + 0.5, y_strap + 0.5)
        ota.via("via3", x_landing, y_strap, 1.0, 1.0)
        ota.column(net, x_landing, ["gate_c" if net == "pgate" else "gate_a"], [y_strap])

    # Centre pins and columns
    for net, x, band in (("nbias", -1.2, "gate_a"), ("vcm1", 0.0, "gate_b"), ("pbias", 1.2, "middle")):
        ota.rect("met2", x - 0.3, 0, x + 0.3, y_pin_via + 0.4)
        ota.via("via2", x, y_pin_via)
        ota.pin(net, "met2", x - 0.3, 0, x + 0.3, y_pin_via + 0.4)
        ota.column(net, x, [band], [y_pin_via])
    ota.column("sense", -8.0, ["middle", "gate_b"])
    ota.column("nlow", 6.5, ["sd_a", "gate_a", "sd_c"])

    ota.route()
    if ota.placed != UNITS:
        wrong = sorted(part for part in UNITS.keys() | ota.placed.keys() if UNITS.get(part) != ota.placed.get(part))
        raise ValueError(f"units placed differ from UNITS for {', '.join(wrong)}")


def draw_ota(layout):
    """Draw amp_core_ota into layout (dbu 0.001 um); returns (cell, pins)."""
    if abs(layout.dbu - 0.001) > 1e-9:
        raise ValueError("the layout's dbu must be 0.001 um")
    ota = Ota(layout)
    _draw(ota)
    return ota.cell, ota.pins


if __name__ == "__main__":
    if sys.argv[1:] == ["tcl"]:
        (ROOT / "layout" / "devices_ota.tcl").write_text(tcl())
    else:
        sys.exit("usage: ota_layout.py tcl")
