"""Draws espgmc_biquad1 with its leaf cells into build/layout/espgmc_biquad1.gds.

Device sizes are read from the schematic in circuits/, so the drawing follows
every resize; placement, splitting and matching patterns are fixed here.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import Canvas, Mim, Mos, Resistor, column, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ["espgmc_gm", "espgmc_gmq1", "espgmc_cmfb", "espgmc_trim", "espgmc_biquad1"]

TRACK_W = 500
TRACK_PITCH = 1600
CHANNEL_MARGIN = 600
DROP_W = 300
SPINE_W = 600
SPINE_PITCH = 1200
DEVICE_GAP = 1200
ROW_GAP = 1000


# schematic

def read_subckts(names, folder=ROOT / "circuits"):
    cells = {}
    for name in names:
        current = None
        lines = (Path(folder) / f"{name}.spice").read_text().splitlines()
        joined = []
        for line in lines:
            line = line.split(";")[0].split(" $ ")[0].rstrip()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                joined.append(line.strip())
        for line in joined:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": words[2:], "devices": []}
                cells[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None:
                nets = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                current["devices"].append({
                    "name": words[0], "nets": nets[:-1], "model": nets[-1],
                    "params": {k: float(v) for k, v in params.items()},
                })
    return cells


def device(cell, name):
    for item in cell["devices"]:
        if item["name"] == name:
            return item
    raise KeyError(f"{name} is not in the schematic")


def partners(a, b):
    """Two nets of one differential pair differ in one p/n letter."""
    if len(a) != len(b) or a == b:
        return False
    diff = [(x, y) for x, y in zip(a.lower(), b.lower()) if x != y]
    return len(diff) == 1 and set(diff[0]) == {"p", "n"}


def spread(nets):
    """Order tracks so that the two nets of a pair never run side by side.

    The positive nets go first and their partners last, with the single-ended
    nets between them, or an empty track where there are none.
    """
    nets = sorted(set(nets))
    first, last, middle = [], [], []
    for net in nets:
        partner = next((other for other in nets if partners(net, other)), None)
        if partner is None:
            middle.append(net)
        elif partner in first:
            last.append(net)
        else:
            first.append(net)
    if first and not middle:
        middle = [None]
    return first + middle + last


# one leaf cell: rows of devices, a routing channel above and below each row,
# and a met4 spine a net at the right edge joining its tracks

class CellBuilder:
    def __init__(self, layout, name, schematic, rows, max_finger=15.0):
        self.layout = layout
        self.name = name
        self.schematic = schematic
        self.canvas = Canvas(layout, name)
        self.rows = rows
        self.max_finger = max_finger
        self.tracks = {}     # (channel, net) -> y
        self.drops = []      # (channel, net, x, y_from)
        self.landings = []   # (channel, net, x) reached from above on met4
        self.channels = []   # (y_bottom, nets in order)
        self.width = 0
        self.cache = {}

    def mos_cell(self, model, w, l, fingers):
        key = (model, w, l, fingers)
        if key not in self.cache:
            kind = "p" if "pfet" in model else "n"
            name = f"{self.name}_{kind}{len(self.cache)}"
            self.cache[key] = Mos(self.layout, name, kind, w, l, fingers, lvt="lvt" in model)
        return self.cache[key]

    def mim_cell(self, w, l):
        key = ("mim", w, l)
        if key not in self.cache:
            self.cache[key] = Mim(self.layout, f"{self.name}_c{len(self.cache)}", w, l)
        return self.cache[key]

    def res_cell(self, w, l):
        key = ("res", w, l)
        if key not in self.cache:
            self.cache[key] = Resistor(self.layout, f"{self.name}_r{len(self.cache)}", w, l)
        return self.cache[key]

    def build(self):
        y = 0
        for row in self.rows:
            y = self.build_row(row, y) + ROW_GAP
        self.spines()
        return self

    def build_row(self, row, y0):
        kind, parts = row["kind"], row["parts"]
        placed = []
        if kind in ("n", "p"):
            for name, part, count in parts:
                item = device(self.schematic, name)
                w, l = item["params"]["w"], item["params"]["l"]
                fingers = max(1, math.ceil(w / self.max_finger / count)) * count
                cell = self.mos_cell(item["model"], w / count, l, fingers // count)
                placed.append((item, cell))
            bulk = {item["nets"][3] for item, _ in placed}
            if len(bulk) != 1:
                raise ValueError(f"{self.name}: a row shares one bulk, found {sorted(bulk)}")
            row_bulk = bulk.pop()
            below = spread({item["nets"][2] for item, _ in placed} | {row_bulk})
            above = spread({item["nets"][0] for item, _ in placed} | {item["nets"][1] for item, _ in placed})
            band_bottom, band_top = -1700, max(cell.bar_top for _, cell in placed) + 600
        elif kind == "c":
            for name, part, count in parts:
                item = device(self.schematic, name)
                placed.append((item, self.mim_cell(item["params"]["w"], item["params"]["l"])))
            below = spread({item["nets"][1] for item, _ in placed})
            above = spread({item["nets"][0] for item, _ in placed})
            top = max(cell.size[1] for _, cell in placed) + 2600
            band_bottom, band_top = -1200, top
        else:
            for name, part, count in parts:
                item = device(self.schematic, name)
                placed.append((item, self.res_cell(item["params"]["w"], item["params"]["l"])))
            below = spread({item["nets"][1] for item, _ in placed})
            above = spread({item["nets"][0] for item, _ in placed})
            top = max(cell.top for _, cell in placed)
            band_bottom, band_top = -top, top

        channel_low = len(self.channels)
        self.channels.append((y0, below))
        origin = y0 + len(below) * TRACK_PITCH + 2 * CHANNEL_MARGIN - band_bottom
        channel_high = len(self.channels)
        high_y = origin + band_top + CHANNEL_MARGIN
        self.channels.append((high_y, above))
        for index, (y_bottom, nets) in ((channel_low, self.channels[channel_low]), (channel_high, self.channels[channel_high])):
            for k, net in enumerate(nets):
                if net is not None:
                    self.tracks[(index, net)] = y_bottom + CHANNEL_MARGIN + k * TRACK_PITCH + TRACK_W // 2

        c = self.canvas
        x = 2000
        start = x
        targets = row.get("centres", {})
        spans = []
        for item, cell in placed:
            if kind in ("n", "p"):
                # a device moved right leaves room for a tap column on each side of the gap
                if item["name"] in targets and targets[item["name"]] - cell.width // 2 > x:
                    x = max(x + 1330, targets[item["name"]] - cell.width // 2)
                self.place_mos(item, cell, x, origin, channel_low, channel_high)
                spans.append((x, x + cell.width))
                x += cell.width + DEVICE_GAP
            elif kind == "c":
                self.place_mim(item, cell, x, origin, channel_low, channel_high)
                x += cell.size[0] + 2000
            else:
                x += cell.half_w + 1000
                self.place_res(item, cell, x, origin, channel_low, channel_high)
                x += cell.half_w + 1000
        stop = x - DEVICE_GAP
        if kind in ("n", "p"):
            self.tap_stripe(kind, row_bulk, start - 1500, stop + 1000, origin, channel_low)
            if kind == "p":
                top = max(cell.bar_top for _, cell in placed)
                c.box("nwell", start - 1800, origin - 1320, stop + 1800, origin + top + 200)
            height = max(cell.height for _, cell in placed)
            lefts = sorted({left - DEVICE_GAP for left, _ in spans} | {right for _, right in spans})
            for left in lefts:
                self.tap_column(kind, left, origin, height)
        self.width = max(self.width, x + 1000)
        return high_y + len(above) * TRACK_PITCH + CHANNEL_MARGIN

    def tap_column(self, kind, left, origin, height):
        """Tap between two devices, implant butting both, joined to the stripe below."""
        c = self.canvas
        x1, x2 = left + 455, left + 745
        c.box("tap", x1, origin - 1000, x2, origin + height)
        c.box("psdm" if kind == "n" else "nsdm", left + 125, origin - 1125, left + DEVICE_GAP - 125, origin + height + 125)
        c.box("li", x1 + 60, origin - 710, x2 - 60, origin + height)
        c.cuts("licon", 170, 170, x1 + 60, origin - 560, x2 - 60, origin + height - 150)

    def tap_stripe(self, kind, net, x1, x2, origin, channel):
        c = self.canvas
        y1, y2 = origin - 1120, origin - 710
        c.box("tap", x1, y1, x2, y2)
        c.box("psdm" if kind == "n" else "nsdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
        c.cuts("licon", 170, 170, x1 + 60, y1 + 60, x2 - 60, y2 - 60)
        c.box("li", x1, y1, x2, y2)
        c.mcon(x1, y1, x1 + 400, y2)
        c.box("met1", x1, y1 - 600, x1 + 400, y2)
        c.via1(x1, y1 - 600, x1 + 400, y1 - 200)
        self.drops.append((channel, net, x1 + 200, y1 - 400))

    def place_mos(self, item, cell, x, y, low, high):
        c = self.canvas
        c.place(cell.canvas, x, y)
        drain, gate, source = item["nets"][0], item["nets"][1], item["nets"][2]
        w = cell.height
        cols = [x + col for col in cell.columns]
        sources, drains = cols[0::2], cols[1::2]
        bar_y1 = y + cell.gate_bar[1]
        bar_y2 = y + cell.gate_bar[3]
        # gate: pads over the source columns, joined on met2
        for col in sources:
            c.mcon(col - 165, bar_y1, col + 165, bar_y2)
            c.via1(col - 165, bar_y1, col + 165, bar_y2)
        c.box("met2", x - 550, bar_y1, sources[-1] + 165, bar_y2)
        self.drops.append((high, gate, x - 400, bar_y1))
        # drains up to a met1 bar above the gate bar
        top1, top2 = y + cell.bar_top + 300, y + cell.bar_top + 600
        for col in drains:
            c.box("met1", col - 115, y, col + 115, top2)
        c.box("met1", drains[0] - 115, top1, drains[-1] + 115, top2)
        c.via1(drains[-1] - 165, top1 - 30, drains[-1] + 165, top2)
        self.drops.append((high, drain, drains[-1], top1))
        # sources down to a met1 bar below the tap stripe
        low1, low2 = y - 1700, y - 1400
        for col in sources:
            c.box("met1", col - 115, low2, col + 115, y + w)
        c.box("met1", sources[0] - 115, low1, sources[-1] + 115, low2)
        c.via1(sources[0] - 165, low1, sources[0] + 165, low2 + 30)
        self.drops.append((low, source, sources[0], low2))

    def place_mim(self, item, cell, x, y, low, high):
        """Top plate strapped up on met4 to the channel above, bottom plate down on met3."""
        c = self.canvas
        c.place(cell.canvas, x, y)
        top_net, bottom_net = item["nets"][0], item["nets"][1]
        cw, cl = cell.size
        x1, y1, x2, y2 = cell.top_plate
        mid = x + cw // 2
        # the met3 landing keeps 1.34 um from the capacitor (capm.11)
        c.box("met4", mid - 300, y + y2 - 200, mid + 300, y + cl + 2200)
        c.via3(mid - 300, y + cl + 1600, mid + 300, y + cl + 2200)
        c.via2(mid - 300, y + cl + 1600, mid + 300, y + cl + 2200)
        self.drops.append((high, top_net, mid, y + cl + 1900))
        c.box("met3", mid - 300, y - 1000, mid + 300, y)
        c.via2(mid - 300, y - 1000, mid + 300, y - 400)
        self.drops.append((low, bottom_net, mid, y - 700))

    def place_res(self, item, cell, x, y, low, high):
        c = self.canvas
        c.place(cell.canvas, x, y)
        top_net, bottom_net = item["nets"][0], item["nets"][1]
        (_, t1, _, t2), (_, b1, _, b2) = cell.heads
        c.via1(x - 165, y + t2 - 400, x + 165, y + t2)
        self.drops.append((high, top_net, x, y + t2 - 200))
        c.via1(x - 165, y + b1, x + 165, y + b1 + 400)
        self.drops.append((low, bottom_net, x, y + b1 + 200))

    def spines(self, local=()):
        """Spines at the right edge; a net in `local` stays in one channel and gets none."""
        c = self.canvas
        nets = spread({net for (_, net) in self.tracks if net not in local})
        self.spine_x = {}
        for k, net in enumerate(nets):
            if net is not None:
                self.spine_x[net] = self.width + k * SPINE_PITCH + SPINE_W // 2
        # each track runs from its leftmost drop to its spine, a local one between its drops
        ends = {}
        for channel, net, x, *_ in self.drops + self.landings:
            low, high = ends.get((channel, net), (x, x))
            ends[(channel, net)] = (min(low, x), max(high, x))
        for (channel, net), y in self.tracks.items():
            if net in local:
                if sum(other == net for _, other in self.tracks) != 1:
                    raise ValueError(f"{self.name}: local net {net} spans more than one channel")
                x_start, x_end = ends[(channel, net)]
                x_start, x_end = x_start - 400, x_end + 400
            else:
                x_end = self.spine_x[net] + SPINE_W // 2
                x_start = ends.get((channel, net), (x_end - SPINE_W, 0))[0] - 400
            c.box("met3", x_start, y - TRACK_W // 2, x_end, y + TRACK_W // 2)
        for channel, net, x, y_from in self.drops:
            y = self.tracks[(channel, net)]
            c.box("met2", x - DROP_W // 2, min(y, y_from), x + DROP_W // 2, max(y, y_from))
            c.via2(x - 200, y - 200, x + 200, y + 200)
        heights = {}
        for (channel, net), y in self.tracks.items():
            if net in local:
                continue
            low, high = heights.get(net, (y, y))
            heights[net] = (min(low, y), max(high, y))
        for net, (low, high) in heights.items():
            x = self.spine_x[net]
            c.box("met4", x - SPINE_W // 2, low - 400, x + SPINE_W // 2, high + 400)
            for (channel, other), y in self.tracks.items():
                if other == net:
                    c.via3(x - SPINE_W // 2, y - 250, x + SPINE_W // 2, y + 250)
        self.total_width = self.width + len(nets) * SPINE_PITCH
        self.spine_span = heights

    def label_ports(self):
        for net in self.schematic["ports"]:
            if net not in self.spine_x:
                raise ValueError(f"{self.name}: port {net} has no spine")
            low, high = self.spine_span[net]
            self.canvas.label("met4", net, self.spine_x[net], (low + high) // 2)


class TrimBuilder(CellBuilder):
    """Switch row below a unit-capacitor array, one array row a bit group and side.

    Rows from the switches up: P mixed, N mixed, P bit 3, N bit 3, then P and N bit 4
    twice. Each group reaches its switch track by a met4 drop in a gap between unit
    columns; a full row's bottom plate is one met3 sheet, so the drop lands anywhere
    in it. Top plates join on met5, one strap a row, to the met4 spine of P or N.
    The mixed rows end in a dummy unit whose plates are tied to VSS.
    """

    COLUMNS = 8
    GAP = 2600

    def __init__(self, layout, schematic):
        self.units = [d for d in schematic["devices"] if "cap_mim" in d["model"]]
        # every bit is built of one unit size, the array pitch follows the most common one
        sizes = [(d["params"]["w"], d["params"]["l"]) for d in self.units]
        self.sizes = {}
        for d in self.units:
            size = (d["params"]["w"], d["params"]["l"])
            if self.sizes.setdefault(d["nets"][1], size) != size:
                raise ValueError(f"trim bank bit on {d['nets'][1]} mixes unit sizes")
        common = max(set(sizes), key=sizes.count)
        unit_w = snap(common[0] * 1000)
        # each switch sits under the gap where its bit drops, so its bottom-plate track stays short
        switches = [d for d in schematic["devices"] if "nfet" in d["model"]]
        centres = {}
        for d in switches:
            gap, which = self.DROPS[self.bit_of(schematic, d)]
            centres[d["name"]] = self.slot_x(unit_w, gap, which)
        switches.sort(key=lambda d: centres[d["name"]])
        rows = [{"kind": "n", "parts": [(d["name"], 0, 1) for d in switches], "centres": centres}]
        super().__init__(layout, "espgmc_trim", schematic, rows)
        self.unit = self.mim_cell(*common)
        self.unit_cells = {net: self.mim_cell(*size) for net, size in self.sizes.items()}

    # (side, bit) -> (gap between unit columns, slot in the gap) of its drop
    DROPS = {("p", 4): (2, 1), ("p", 3): (1, 1), ("p", 2): (0, 1), ("p", 1): (4, 1), ("p", 0): (6, 1),
             ("n", 4): (1, 2), ("n", 3): (3, 2), ("n", 2): (5, 2), ("n", 1): (2, 2), ("n", 0): (0, 2)}
    ARRAY_X0 = 3000

    @classmethod
    def slot_x(cls, unit_w, gap, which):
        right_edge = cls.ARRAY_X0 + gap * (unit_w + cls.GAP) + unit_w
        return right_edge + (850 if which == 1 else 1900)

    @staticmethod
    def bit_of(schematic, switch):
        """Side and bit of a bank switch, from the units on its drain."""
        top_p, top_n = schematic["ports"][0], schematic["ports"][1]
        tops = [d["nets"][0] for d in schematic["devices"]
                if "cap_mim" in d["model"] and d["nets"][1] == switch["nets"][0]]
        if not tops or len(set(tops)) != 1 or tops[0] not in (top_p, top_n):
            raise ValueError(f"switch {switch['name']} drives no unit of one side")
        return ("p" if tops[0] == top_p else "n", len(tops).bit_length() - 1)

    def groups(self, side):
        counts = {}
        for d in self.units:
            if d["nets"][0] == side:
                counts[d["nets"][1]] = counts.get(d["nets"][1], 0) + 1
        return sorted(counts.items(), key=lambda item: -item[1])

    def build(self):
        y = 0
        for row in self.rows:
            y = self.build_row(row, y) + ROW_GAP
        ports = self.schematic["ports"]
        top_p, top_n = ports[0], ports[1]
        by_side = {top_p: self.groups(top_p), top_n: self.groups(top_n)}
        for side, groups in by_side.items():
            if [count for _, count in groups] != [16, 8, 4, 2, 1]:
                raise ValueError(f"trim bank side {side} is not binary 16-8-4-2-1: {groups}")
        names = {side: [net for net, _ in groups] for side, groups in by_side.items()}

        cw, cl = self.unit.size
        pitch_x = cw + self.GAP
        pitch_y = cl + self.GAP
        x0 = self.ARRAY_X0
        y0 = y + 2000
        self.array_x0 = x0

        def slot(gap, which):
            return self.slot_x(cw, gap, which)

        # (side, [(net, first column, units)], {net: (gap, slot)})
        p4, p3, p2, p1, p0 = names[top_p]
        n4, n3, n2, n1, n0 = names[top_n]
        layout_rows = [
            (top_p, [(p2, 0, 4), (p1, 4, 2), (p0, 6, 1), (None, 7, 1)]),
            (top_n, [(None, 0, 1), (n0, 1, 1), (n1, 2, 2), (n2, 4, 4)]),
            (top_p, [(p3, 0, 8)]),
            (top_n, [(n3, 0, 8)]),
            (top_p, [(p4, 0, 8)]),
            (top_n, [(n4, 0, 8)]),
            (top_p, [(p4, 0, 8)]),
            (top_n, [(n4, 0, 8)]),
        ]
        drops = {net: self.DROPS[(side, 4 - k)] for side, top in (("p", top_p), ("n", top_n))
                 for k, net in enumerate(names[top])}
        c = self.canvas
        lowest = {}
        straps = []
        for index, (side, groups) in enumerate(layout_rows):
            row_y = y0 + index * pitch_y
            for net, first, count in groups:
                unit = self.unit_cells.get(net, self.unit)
                for k in range(count):
                    c.place(unit.canvas, x0 + (first + k) * pitch_x, row_y)
                sheet_x1 = x0 + first * pitch_x - 200
                sheet_x2 = x0 + (first + count - 1) * pitch_x + unit.size[0] + 200
                c.box("met3", sheet_x1, row_y - 200, sheet_x2, row_y + cl + 200)
                if net is None:
                    self.short_dummy(x0 + first * pitch_x, row_y, at_right=(first == self.COLUMNS - 1))
                    continue
                for k in range(count):
                    ux = x0 + (first + k) * pitch_x + unit.size[0] // 2
                    uy = row_y + cl // 2
                    c.box("via4", ux - 400, uy - 400, ux + 400, uy + 400)
                gap, which = drops[net]
                xd = slot(gap, which)
                # a single unit reaches its slot through a met3 tab
                c.box("met3", min(sheet_x2, xd - 300), row_y + cl // 2 - 300, max(sheet_x1, xd + 300), row_y + cl // 2 + 300)
                c.via3(xd - 300, row_y + cl // 2 - 300, xd + 300, row_y + cl // 2 + 300)
                lowest[net] = max(lowest.get(net, 0), row_y + cl // 2 + 300)
            straps.append((side, row_y + cl // 2))
        for net, top_y in lowest.items():
            gap, which = drops[net]
            xd = slot(gap, which)
            track = self.tracks[(1, net)]
            c.box("met4", xd - 300, track - 300, xd + 300, top_y)
            c.via3(xd - 300, track - 250, xd + 300, track + 250)
            self.landings.append((1, net, xd))
        array_top = y0 + len(layout_rows) * pitch_y
        self.array_right = x0 + self.COLUMNS * pitch_x
        # P and N get tracks above the array, so that their spines exist
        self.channels.append((array_top, [top_n, top_p]))
        channel = len(self.channels) - 1
        for k, net in enumerate([top_n, top_p]):
            self.tracks[(channel, net)] = array_top + CHANNEL_MARGIN + k * TRACK_PITCH + TRACK_W // 2
        self.width = max(self.width, self.array_right + 1000)
        # bottom plates meet only their own switch, so they need no spine
        self.spines(local=set(names[top_p]) | set(names[top_n]))
        for side, strap_y in straps:
            spine = self.spine_x[side]
            c.box("met5", x0 - 800, strap_y - 800, spine + 800, strap_y + 800)
            c.box("met4", spine - SPINE_W // 2, strap_y - 800, spine + SPINE_W // 2, self.tracks[(channel, side)])
            c.box("met4", spine - 600, strap_y - 600, spine + 600, strap_y + 600)
            c.box("via4", spine - 400, strap_y - 400, spine + 400, strap_y + 400)
        for side in (top_p, top_n):
            low, high = self.spine_span[side]
            self.spine_span[side] = (min(strap for s, strap in straps if s == side) - 800, high)
        return self

    def short_dummy(self, ux, row_y, at_right):
        """Top plate out to the array edge on met4, to a met3 tab of its own sheet and down to VSS."""
        c = self.canvas
        cw, cl = self.unit.size
        if at_right:
            x1, x2 = ux + cw - 400, ux + cw + 1400
            tab = (ux + cw, ux + cw + 1400)
        else:
            x1, x2 = ux - 1400, ux + 400
            tab = (ux - 1400, ux)
        c.box("met4", x1, row_y + cl // 2 - 300, x2, row_y + cl // 2 + 300)
        c.box("met3", tab[0], row_y + cl // 2 - 300, tab[1], row_y + cl // 2 + 300)
        via_x = tab[1] - 700 if at_right else tab[0] + 100
        c.via3(via_x, row_y + cl // 2 - 300, via_x + 600, row_y + cl // 2 + 300)
        # a floating dummy leaves a node with no DC path, so its plates go to VSS
        vss = self.tracks[(0, self.schematic["ports"][-1])]
        c.box("met4", via_x, vss - 300, via_x + 600, row_y + cl // 2 + 300)
        c.via3(via_x, vss - 250, via_x + 600, vss + 250)
        self.landings.append((0, self.schematic["ports"][-1], via_x + 300))


# rows of each leaf cell; a part is (instance, index, parts it is split into)

def pair(first, second):
    """Two matched devices split in halves, first-second-second-first."""
    return [(first, 0, 2), (second, 0, 2), (second, 1, 2), (first, 1, 2)]


TRANSCONDUCTOR_ROWS = [
    {"kind": "n", "parts": pair("xtailp", "xtailn")},
    {"kind": "n", "parts": pair("xinp", "xinn")},
    {"kind": "r", "parts": [("xrdeg", 0, 1)]},
    {"kind": "n", "parts": pair("xcasp", "xcasn")},
    {"kind": "p", "parts": pair("xfixp", "xfixn") + [("xcmp", 0, 1), ("xcmn", 0, 1)]},
    {"kind": "r", "parts": [("xrfixp", 0, 1), ("xrcmp", 0, 1), ("xrcmn", 0, 1), ("xrfixn", 0, 1)]},
]

CMFB_ROWS = [
    {"kind": "n", "parts": [("xtaila", 0, 1), ("xtailb", 0, 1), ("xsink", 0, 1), ("xlevel", 0, 1), ("xclampp", 0, 1), ("xclampn", 0, 1),
                            ("xinvn", 0, 1)]},
    {"kind": "n", "parts": [("xsenp", 0, 1), ("xrefp", 0, 1), ("xrefn", 0, 1), ("xsenn", 0, 1), ("xfollow", 0, 1)]},
    {"kind": "p", "parts": [("xinvp", 0, 1), ("xclampc", 0, 1)]},
    {"kind": "r", "parts": [("xrsenp", 0, 1), ("xrrefp", 0, 1), ("xrrefn", 0, 1), ("xrsenn", 0, 1), ("xrgate", 0, 1)]},
]


def fixed_rows(devices):
    mos = [(d["name"], 0, 1) for d in devices if "fet" in d["model"]]
    mim = [(d["name"], 0, 1) for d in devices if "cap_mim" in d["model"]]
    return [row for row in ({"kind": "n", "parts": mos}, {"kind": "c", "parts": mim}) if row["parts"]]


BUS_W = 800
BUS_PITCH = 1600
CELL_GAP = 4000


def assemble(layout, schematic):
    biquad = schematic["espgmc_biquad1"]
    leaves = {}
    leaves["espgmc_gm"] = CellBuilder(layout, "espgmc_gm", schematic["espgmc_gm"], TRANSCONDUCTOR_ROWS).build()
    leaves["espgmc_gmq1"] = CellBuilder(layout, "espgmc_gmq1", schematic["espgmc_gmq1"], TRANSCONDUCTOR_ROWS).build()
    leaves["espgmc_cmfb"] = CellBuilder(layout, "espgmc_cmfb", schematic["espgmc_cmfb"], CMFB_ROWS).build()
    leaves["espgmc_trim"] = TrimBuilder(layout, schematic["espgmc_trim"]).build()
    kit = [d for d in biquad["devices"] if d["model"].startswith("sky130_fd_pr__")]
    ideal = [d for d in biquad["devices"] if d["model"] not in leaves and not d["model"].startswith("sky130_fd_pr__")]
    if ideal:
        raise ValueError("espgmc_biquad1 holds elements that cannot be drawn: " + ", ".join(d["name"] for d in ideal))
    # node capacitors beside the cells of their own node, to keep the node wires short
    fixed = {}
    for node, nets in (("x", {"XP", "XN"}), ("y", {"OUTP", "OUTN"})):
        devices = [d for d in kit if nets & set(d["nets"])]
        ports = sorted({net for d in devices for net in d["nets"]})
        fixed[node] = (CellBuilder(layout, f"espgmc_biquad1_fixed_{node}", {"ports": ports, "devices": devices},
                                   fixed_rows(devices), max_finger=10.0).build(), ports)
    if sum(len(builder.schematic["devices"]) for builder, _ in fixed.values()) != len(kit):
        raise ValueError("a fixed device of espgmc_biquad1 is on neither node")

    top = Canvas(layout, "espgmc_biquad1")
    cells = {d["name"]: (leaves[d["model"]], dict(zip(schematic[d["model"]]["ports"], d["nets"])))
             for d in biquad["devices"] if d["model"] in leaves}
    for node, (builder, ports) in fixed.items():
        cells[f"fixed_{node}"] = (builder, {net: net for net in ports})
    order = ["xgin", "xgq", "xcmx", "xtrimx", "fixed_x", "xgfb", "xgfwd", "fixed_y", "xtrimy", "xcmy"]
    if sorted(order) != sorted(cells):
        raise ValueError(f"placement order {order} does not match the cells {sorted(cells)}")
    placements = [(name, *cells[name]) for name in order]
    connections = {}
    x = 0
    height = 0
    spines = []
    for name, builder, mapping in placements:
        top.place(builder.canvas, x, 0)
        for port, net in mapping.items():
            if port not in builder.spine_x:
                if sum(net in other.values() for _, _, other in placements) > 1 or net in biquad["ports"]:
                    raise ValueError(f"{name}: port {port} on {net} is joined outside the cell but has no spine")
                continue
            spine_x = x + builder.spine_x[port]
            low, high = builder.spine_span[port]
            spines.append((net, spine_x, high + 400))
            connections.setdefault(net, []).append(spine_x)
        height = max(height, max(high for low, high in builder.spine_span.values()) + 400)
        x += builder.total_width + CELL_GAP
    width = x - CELL_GAP

    ports = biquad["ports"]
    bus_nets = spread(net for net, xs in connections.items() if len(xs) > 1 or net in ports)
    bus_y = {net: height + 2000 + k * BUS_PITCH for k, net in enumerate(bus_nets) if net is not None}
    bus_nets = [net for net in bus_nets if net is not None]
    for net in bus_nets:
        xs = connections[net]
        y = bus_y[net]
        top.box("met3", min(xs) - 600, y - BUS_W // 2, max(xs) + 600, y + BUS_W // 2)
    for net, spine_x, spine_top in spines:
        if net not in bus_y:
            continue
        y = bus_y[net]
        top.box("met4", spine_x - SPINE_W // 2, spine_top - 400, spine_x + SPINE_W // 2, y + BUS_W // 2)
        top.via3(spine_x - SPINE_W // 2, y - BUS_W // 2, spine_x + SPINE_W // 2, y + BUS_W // 2)
    for net in ports:
        if net not in bus_y:
            raise ValueError(f"port {net} reaches no cell")
        top.label("met3", net, min(connections[net]), bus_y[net])
    return top


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "espgmc_biquad1.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    folder = argv[2] if len(argv) > 2 else ROOT / "circuits"
    assemble(layout, read_subckts(CIRCUITS, folder))
    layout.write(str(out))


if __name__ == "__main__":
    main(sys.argv)
