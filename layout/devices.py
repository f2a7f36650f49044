"""sky130A device drawing on klayout.db, in nanometres on the 5 nm grid."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "boundary": (235, 4),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "met4_label": (71, 5),
}

# contacts and vias: size, space, least enclosure by the lower and the upper layer
LICON = 170
LICON_SPACE = 170
MCON = 170
MCON_SPACE = 190
VIA = 150
VIA_SPACE = 170
VIA2 = 200
VIA2_SPACE = 200
VIA3 = 200
VIA3_SPACE = 200


def snap(value):
    return int(round(value / 5.0)) * 5


class Canvas:
    """One cell with helpers for rectangles, contact rows and labels."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[f"{layer}_label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def place(self, child, x, y, mirror=False, rotate=0):
        trans = db.Trans(rotate, mirror, snap(x), snap(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))

    def cuts(self, layer, size, space, x1, y1, x2, y2):
        """As many square cuts as fit in the box, centred."""
        count_x = max(1, (x2 - x1 + space) // (size + space))
        count_y = max(1, (y2 - y1 + space) // (size + space))
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        start_x = snap(x1 + (x2 - x1 - span_x) / 2)
        start_y = snap(y1 + (y2 - y1 - span_y) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    # vertical stacks, each drawn over the whole box given

    STACKS = {
        "mcon": ("li", "met1", MCON, MCON_SPACE, 60),
        "via1": ("met1", "met2", VIA, VIA_SPACE, 85),
        "via2": ("met2", "met3", VIA2, VIA2_SPACE, 85),
        "via3": ("met3", "met4", VIA3, VIA3_SPACE, 90),
    }

    def stack(self, kind, x1, y1, x2, y2):
        lower, upper, size, space, margin = self.STACKS[kind]
        self.box(lower, x1, y1, x2, y2)
        self.box(upper, x1, y1, x2, y2)
        cut = {"via1": "via"}.get(kind, kind)
        self.cuts(cut, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def via1(self, *box):
        self.stack("via1", *box)

    def via2(self, *box):
        self.stack("via2", *box)

    def via3(self, *box):
        self.stack("via3", *box)

    def mcon(self, *box):
        """li to met1 over the box; the box is at least 0.29 um each way."""
        self.stack("mcon", *box)


def column(canvas, x_centre, y1, y2, to_met1=True):
    """Contact column on diffusion or tap: licon, li and optionally mcon and met1."""
    half = LICON // 2
    canvas.cuts("licon", LICON, LICON_SPACE, x_centre - half, y1 + 80, x_centre + half, y2 - 80)
    canvas.box("li", x_centre - half, y1, x_centre + half, y2)
    if to_met1:
        canvas.cuts("mcon", MCON, MCON_SPACE, x_centre - half, y1 + 60, x_centre + half, y2 - 60)
        canvas.box("met1", x_centre - 115, y1, x_centre + 115, y2)


SD = 290          # source or drain strip between gates, one licon column
GATE_GAP = 300    # diffusion edge to the poly gate bar
BAR = 330         # poly gate bar, one licon with 0.08 um enclosure


class Mos:
    """Multi-finger MOS: fingers along x, diffusion strips alternate source and drain.

    Terminal met1 columns run from the diffusion outwards: drains up past the gate
    bar, sources down. Pin boxes are kept on the instance for routing.
    """

    def __init__(self, layout, name, kind, w, l, fingers, lvt=False):
        self.canvas = Canvas(layout, name)
        self.cell = self.canvas.cell
        self.kind = kind
        c = self.canvas
        finger_w = snap(w * 1000 / fingers)
        gate_l = snap(l * 1000)
        length = fingers * gate_l + (fingers + 1) * SD
        self.width = length
        self.height = finger_w
        c.box("diff", 0, 0, length, finger_w)
        implant = "nsdm" if kind == "n" else "psdm"
        c.box(implant, -125, -125, length + 125, finger_w + 125)
        if lvt:
            c.box("lvtn", -180, -180, length + 180, finger_w + 180)

        # gates and the bar that joins them above the diffusion
        bar_y1 = finger_w + GATE_GAP
        bar_y2 = bar_y1 + BAR
        self.gate_x = []
        for i in range(fingers):
            x = SD + i * (gate_l + SD)
            c.box("poly", x, -150, x + gate_l, bar_y1)
            self.gate_x.append((x, x + gate_l))
        c.box("poly", 0, bar_y1, length, bar_y2)
        c.cuts("licon", LICON, LICON_SPACE, 80, bar_y1 + 80, length - 80, bar_y2 - 80)
        c.box("npc", -20, bar_y1 - 20, length + 20, bar_y2 + 20)
        c.box("li", 0, bar_y1 + 80, length, bar_y2 - 80)
        self.gate_bar = (0, bar_y1, length, bar_y2)

        # source and drain columns
        self.columns = []
        for i in range(fingers + 1):
            x = i * (gate_l + SD) + SD // 2
            column(c, x, 0, finger_w)
            self.columns.append(x)
        self.bar_top = bar_y2


HEAD = 2080       # resistor head beyond the body: one 2 um licon slot
SLOT_W = 190
SLOT_L = 2000
SLOT_PITCH = 710  # 0.19 um slots at the 0.51 um space of licon.2c


class Resistor:
    """res_high_po strip along y, body centred on the origin, heads on met1."""

    def __init__(self, layout, name, w, l):
        self.canvas = Canvas(layout, name)
        self.cell = self.canvas.cell
        c = self.canvas
        half_w = snap(w * 1000 / 2)
        half_l = snap(l * 1000 / 2)
        top = half_l + HEAD
        c.box("poly", -half_w, -top, half_w, top)
        c.box("polyres", -half_w, -half_l, half_w, half_l)
        c.box("npc", -half_w - 95, -top - 95, half_w + 95, top + 95)
        rpm_half = max(half_w + 200, 635)
        c.box("rpm", -rpm_half, -top - 200, rpm_half, top + 200)
        c.box("psdm", -half_w - 110, -top - 110, half_w + 110, top + 110)
        slots = max(1, (2 * half_w - 160 + 520) // SLOT_PITCH)
        span = slots * SLOT_W + (slots - 1) * 520
        self.heads = []
        for sign in (1, -1):
            y1, y2 = sorted((sign * half_l, sign * (half_l + SLOT_L)))
            for i in range(slots):
                x = snap(-span / 2 + i * SLOT_PITCH)
                c.box("licon", x, y1, x + SLOT_W, y2)
            h1, h2 = sorted((sign * (half_l - 80), sign * top))
            c.box("li", -half_w, h1, half_w, h2)
            m1, m2 = sorted((sign * (half_l - 55), sign * (top - 30)))
            met1_half = max(half_w - 50, 145)
            c.box("met1", -met1_half, m1, met1_half, m2)
            c.cuts("mcon", MCON, MCON_SPACE, -met1_half + 30, m1 + 60, met1_half - 30, m2 - 60)
            self.heads.append((-met1_half, m1, met1_half, m2))
        self.half_w = half_w
        self.top = top


class Mim:
    """cap_mim_m3_1 of w x l um: bottom plate on met3, top plate on met4 over it."""

    def __init__(self, layout, name, w, l):
        self.canvas = Canvas(layout, name)
        self.cell = self.canvas.cell
        c = self.canvas
        cw = snap(w * 1000)
        cl = snap(l * 1000)
        c.box("capm", 0, 0, cw, cl)
        c.box("met3", -200, -200, cw + 200, cl + 200)
        c.box("met4", 195, 195, cw - 195, cl - 195)
        c.cuts("via3", VIA3, VIA3_SPACE, 395, 395, cw - 395, cl - 395)
        self.top_plate = (195, 195, cw - 195, cl - 195)
        self.size = (cw, cl)
