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
TRACK_PITCH = 1000
CHANNEL_MARGIN = 600
DROP_W = 300
SPINE_W = 600
SPINE_PITCH = 1200
DEVICE_GAP = 1200
ROW_GAP = 1000


# schematic

def read_subckts(names):
    cells = {}
    for name in names:
        current = None
        lines = (ROOT / "circuits" / f"{name}.spice").read_text().splitlines()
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
            below = sorted({item["nets"][2] for item, _ in placed} | {row_bulk})
            above = sorted({item["nets"][0] for item, _ in placed} | {item["nets"][1] for item, _ in placed})
            band_bottom, band_top = -1700, max(cell.bar_top for _, cell in placed) + 600
        else:
            for name, part, count in parts:
                item = device(self.schematic, name)
                placed.append((item, self.res_cell(item["params"]["w"], item["params"]["l"])))
            below = sorted({item["nets"][1] for item, _ in placed})
            above = sorted({item["nets"][0] for item, _ in placed})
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
                self.tracks[(index, net)] = y_bottom + CHANNEL_MARGIN + k * TRACK_PITCH + TRACK_W // 2

        c = self.canvas
        x = 2000
        start = x
        for item, cell in placed:
            if kind in ("n", "p"):
                self.place_mos(item, cell, x, origin, channel_low, channel_high)
                x += cell.width + DEVICE_GAP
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
            edges = [start - DEVICE_GAP]
            cursor = start
            for _, cell in placed:
                cursor += cell.width
                edges.append(cursor)
                cursor += DEVICE_GAP
            for left in edges:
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

    def place_res(self, item, cell, x, y, low, high):
        c = self.canvas
        c.place(cell.canvas, x, y)
        top_net, bottom_net = item["nets"][0], item["nets"][1]
        (_, t1, _, t2), (_, b1, _, b2) = cell.heads
        c.via1(x - 165, y + t2 - 400, x + 165, y + t2)
        self.drops.append((high, top_net, x, y + t2 - 200))
        c.via1(x - 165, y + b1, x + 165, y + b1 + 400)
        self.drops.append((low, bottom_net, x, y + b1 + 200))

    def spines(self):
        c = self.canvas
        nets = sorted({net for (_, net) in self.tracks})
        self.spine_x = {}
        for k, net in enumerate(nets):
            self.spine_x[net] = self.width + k * SPINE_PITCH + SPINE_W // 2
        for (channel, net), y in self.tracks.items():
            x_end = self.spine_x[net] + SPINE_W // 2
            c.box("met3", 0, y - TRACK_W // 2, x_end, y + TRACK_W // 2)
        for channel, net, x, y_from in self.drops:
            y = self.tracks[(channel, net)]
            c.box("met2", x - DROP_W // 2, min(y, y_from), x + DROP_W // 2, max(y, y_from))
            c.via2(x - 200, y - 200, x + 200, y + 200)
        heights = {}
        for (channel, net), y in self.tracks.items():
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


def bulk_net(kind):
    return "VSS" if kind == "n" else "VDD"


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "espgmc_biquad1.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    schematic = read_subckts(CIRCUITS)
    layout = db.Layout()
    layout.dbu = 0.001
    gm = schematic["espgmc_gm"]
    rows = [
        {"kind": "n", "parts": [("xtailp", 0, 2), ("xtailn", 0, 2), ("xtailn", 1, 2), ("xtailp", 1, 2)]},
        {"kind": "n", "parts": [("xinp", 0, 2), ("xinn", 0, 2), ("xinn", 1, 2), ("xinp", 1, 2)]},
        {"kind": "r", "parts": [("xrdeg", 0, 1)]},
        {"kind": "n", "parts": [("xcasp", 0, 2), ("xcasn", 0, 2), ("xcasn", 1, 2), ("xcasp", 1, 2)]},
        {"kind": "p", "parts": [("xfixp", 0, 2), ("xfixn", 0, 2), ("xcmp", 0, 1), ("xcmn", 0, 1), ("xfixn", 1, 2), ("xfixp", 1, 2)]},
        {"kind": "r", "parts": [("xrfixp", 0, 1), ("xrcmp", 0, 1), ("xrcmn", 0, 1), ("xrfixn", 0, 1)]},
    ]
    cell = CellBuilder(layout, "espgmc_gm", gm, rows).build()
    cell.label_ports()
    layout.write(str(out))


if __name__ == "__main__":
    main(sys.argv)
