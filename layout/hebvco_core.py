# ==============================================================================
# hebvco_core.py    klayout.db layout of the hebvco core cells
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

# Fixed tank MIM side. circuit/vco_tank.spice carries the same value on xfixp
# and xfixn, so a change is made in both files. The tank's outline and pins
# are drawn for a fixed MIM of FIXED_MIM_ROOM, so a smaller one leaves them
# where they are.
FIXED_MIM_SIDE = 14.85
FIXED_MIM_ROOM = 17.5

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "dnwell":  (64, 18),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "polyres": (66, 13),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "rpm":     (86, 20),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "capm":    (89, 44),
    "subcut":  (81, 53),
    "boundary": (235, 4),
}

# text and pin purposes of each metal
PIN_LAYERS = {
    "li":   ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
    "met5": ((72, 5), (72, 16)),
}

# ------------------------------------------------------------------------------
# Rules used by the helpers (um)
# ------------------------------------------------------------------------------

GRID       = 0.005
STRIPE     = 0.29      # S/D stripe: licon 0.17 with 0.06 either side
GATE_BAR   = 0.35      # poly bar joining the fingers
BAR_GAP    = 0.30      # diff edge to gate bar
IMPLANT    = 0.125     # nsdm / psdm beyond diff and tap
LVTN_ENC   = 0.18
NWELL_ENC  = 0.20

CUT_SIZE  = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.20,
             "via3": 0.20, "via4": 0.80}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via": 0.17, "via2": 0.20,
             "via3": 0.20, "via4": 0.80}

# via stack: metal order, the cut between two metals, its pad and margin
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
STACK_CUT = {
    "li":   ("mcon", 0.33, 0.08),
    "met1": ("via",  0.32, 0.085),
    "met2": ("via2", 0.50, 0.15),
    "met3": ("via3", 0.50, 0.15),
    "met4": ("via4", 1.60, 0.40),
}

# res_high_po: the head holds 0.19 x 2.0 licon slots, 0.08 from the body
# marker, which Magic takes as the drawn length
RES_SLOT   = (0.19, 2.0)
RES_HEAD   = 2.08
RES_RPM    = 0.20
RES_PSDM   = 0.11
RES_NPC    = 0.10

# cap_mim_m3_1
CAPM_M3    = 0.20      # met3 plate beyond capm
CAPM_VIA3  = 0.20      # capm beyond via3
VIA3_PITCH = 0.80


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

class Drawing:

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*number) for key, number in LAYERS.items()}
        self.pin_index = {key: (layout.layer(*text), layout.layer(*pin))
                          for key, (text, pin) in PIN_LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def pin(self, layer, name, x1, y1, x2, y2):
        """Metal, pin shape and label of one port."""
        x1, y1, x2, y2 = self.box(layer, x1, y1, x2, y2)
        text, pin = self.pin_index[layer]
        self.cell.shapes(pin).insert(db.DBox(x1, y1, x2, y2))
        self.cell.shapes(text).insert(
            db.DText(name, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))

    def cuts(self, cut, x1, y1, x2, y2, margin=0.0, pitch=None):
        """Centred array of square cuts inside a box, margin from its edges."""
        size = CUT_SIZE[cut]
        pitch = pitch or size + CUT_SPACE[cut]
        columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        y0 = snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(cut, x, y, x + size, y + size)

    def stack(self, x, y, bottom, top, width=0.0, height=0.0):
        """Via stack centred on (x, y), from metal bottom up to metal top."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for lower, upper in zip(levels, levels[1:]):
            cut, pad, margin = STACK_CUT[lower]
            w, h = max(width, pad), max(height, pad)
            for metal in (lower, upper):
                self.box(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
            self.cuts(cut, x - w / 2, y - h / 2, x + w / 2, y + h / 2, margin)

    # --------------------------------------------------------------------------
    # Transistors
    # --------------------------------------------------------------------------

    def mos(self, x0, y0, kind, finger, length, fingers, bar="bottom", spans=None,
            bar_height=GATE_BAR):
        """Fingers along x with S/D stripes of one contact column.

        Stripe 0 sits at x0. Every stripe carries li, mcon and a met1 strip,
        over the whole finger or, with spans, only over the span (y1, y2)
        given for its parity. The gate bar joins the fingers below or above
        the diff, or both, and carries an li strap."""
        pitch = STRIPE + length
        stripes = [x0 + i * pitch + STRIPE / 2 for i in range(fingers + 1)]
        x1 = x0 + fingers * pitch + STRIPE
        diff = self.box("diff", x0, y0, x1, y0 + finger)

        implant = "psdm" if kind.startswith("pfet") else "nsdm"
        self.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + finger + IMPLANT)
        if kind == "nfet_01v8_lvt":
            self.box("lvtn", x0 - LVTN_ENC, y0 - LVTN_ENC - 0.7,
                     x1 + LVTN_ENC, y0 + finger + LVTN_ENC + 0.7)

        low = (y0 - BAR_GAP - bar_height, y0 - BAR_GAP)
        high = (y0 + finger + BAR_GAP, y0 + finger + BAR_GAP + bar_height)
        bars = {"bottom": [low], "top": [high], "both": [high, low]}[bar]
        poly_y = (min(b[0] for b in bars), max(b[1] for b in bars))
        if bar == "bottom":
            poly_y = (poly_y[0], y0 + finger + 0.13)
        elif bar == "top":
            poly_y = (y0 - 0.13, poly_y[1])
        for i in range(fingers):
            gx = x0 + STRIPE + i * pitch
            self.box("poly", gx, poly_y[0], gx + length, poly_y[1])
        # a single finger gets a bar wide enough for its contact
        bar_x = (x0 + STRIPE, x1 - STRIPE)
        if bar_x[1] - bar_x[0] < 0.37:
            middle = (x0 + x1) / 2
            bar_x = (middle - 0.185, middle + 0.185)
        bar_boxes = []
        for bar_y in bars:
            bar_box = self.box("poly", bar_x[0], bar_y[0], bar_x[1], bar_y[1])
            # a tall bar keeps its contacts in the half next to the diff
            if bar_y[0] > y0:
                row = (bar_y[0], min(bar_y[1], bar_y[0] + GATE_BAR))
            else:
                row = (max(bar_y[0], bar_y[1] - GATE_BAR), bar_y[1])
            self.cuts("licon", bar_box[0], row[0], bar_box[2], row[1], 0.09)
            self.box("li", bar_box[0], bar_y[0], bar_box[2], bar_y[1])
            self.box("npc", bar_box[0] - 0.1, bar_y[0] - 0.1, bar_box[2] + 0.1, bar_y[1] + 0.1)
            bar_boxes.append(bar_box)

        for i, sx in enumerate(stripes):
            self.cuts("licon", sx - 0.085, y0, sx + 0.085, y0 + finger, 0.06)
            self.box("li", sx - 0.085, y0 - 0.05, sx + 0.085, y0 + finger + 0.05)
            m1, m2 = spans[i % 2] if spans else (y0, y0 + finger)
            self.cuts("mcon", sx - 0.085, m1 + 0.02, sx + 0.085, m2 - 0.02)
            self.box("met1", sx - 0.13, m1 - 0.1, sx + 0.13, m2 + 0.1)

        return {"stripes": stripes, "diff": diff, "bar": bar_boxes[0], "bars": bar_boxes}

    def strap_bar(self, bar, near):
        """li to met4 over the whole of a gate bar two contacts high.

        The cuts alternate between the bar's half next to the diff (near is
        +1 when that half is the lower one) and its far half, so that no
        cut sits on the cut below it. Magic's resistance extraction lost
        most licons where an mcon was stacked on them."""
        x1, y1, x2, y2 = bar
        lower = (y1, y1 + GATE_BAR)
        upper = (y2 - GATE_BAR, y2)
        near_row, far_row = (lower, upper) if near > 0 else (upper, lower)
        for metal in ("li", "met1", "met2", "met3", "met4"):
            self.box(metal, x1, y1, x2, y2)
        for cut, row, margin in (("mcon", far_row, 0.09), ("via", near_row, 0.1),
                                 ("via2", far_row, 0.075), ("via3", near_row, 0.075)):
            self.cuts(cut, x1 + 0.05, row[0], x2 - 0.05, row[1], margin)

    def join(self, device, parity, y1, y2):
        """Via1 from every stripe of one parity up to a met2 bus at y1..y2."""
        for i, sx in enumerate(device["stripes"]):
            if i % 2 == parity:
                self.cuts("via", sx - 0.13, y1, sx + 0.13, y2, 0.085)

    def inverter(self, x0, y_n, y_p, wn=0.65, wp=1.0):
        """Upright inverter: nfet below, pfet above, one poly gate.

        The input pad sits in the gap left of the gate and the drain strip on
        the right joins both drains in li. Returns the input and output
        points on met1 and the source stripe x."""
        x1 = x0 + 2 * STRIPE + 0.15
        gate = (x0 + STRIPE, x0 + STRIPE + 0.15)
        y_mid = (y_n + wn + y_p) / 2
        self.box("diff", x0, y_n, x1, y_n + wn)
        self.box("diff", x0, y_p, x1, y_p + wp)
        self.box("nsdm", x0 - IMPLANT, y_n - IMPLANT, x1 + IMPLANT, y_n + wn + IMPLANT)
        self.box("psdm", x0 - IMPLANT, y_p - IMPLANT, x1 + IMPLANT, y_p + wp + IMPLANT)
        self.box("poly", gate[0], y_n - 0.13, gate[1], y_p + wp + 0.13)

        # input pad
        self.box("poly", x0 - 0.05, y_mid - 0.165, gate[1], y_mid + 0.165)
        self.box("licon", x0 + 0.03, y_mid - 0.085, x0 + 0.20, y_mid + 0.085)
        self.box("npc", x0 - 0.07, y_mid - 0.185, x0 + 0.30, y_mid + 0.185)
        self.box("li", x0 - 0.05, y_mid - 0.165, x0 + 0.28, y_mid + 0.165)
        self.box("mcon", x0 + 0.03, y_mid - 0.085, x0 + 0.20, y_mid + 0.085)
        self.box("met1", x0 - 0.035, y_mid - 0.15, x0 + 0.265, y_mid + 0.15)

        # source stripes and the shared drain strip
        source = x0 + STRIPE / 2
        drain = x1 - STRIPE / 2
        for y, w in ((y_n, wn), (y_p, wp)):
            for sx in (source, drain):
                self.cuts("licon", sx - 0.085, y, sx + 0.085, y + w, 0.06)
        self.box("li", source - 0.085, y_n - 0.9, source + 0.085, y_n + wn + 0.05)
        self.box("li", source - 0.085, y_p - 0.05, source + 0.085, y_p + wp + 0.9)
        self.box("li", drain - 0.085, y_n - 0.05, drain + 0.085, y_p + wp + 0.05)
        self.box("mcon", drain - 0.085, y_mid - 0.085, drain + 0.085, y_mid + 0.085)
        self.box("met1", drain - 0.15, y_mid - 0.15, drain + 0.15, y_mid + 0.15)
        return {"input": (x0 + 0.115, y_mid), "output": (drain, y_mid),
                "box": (x0, y_n, x1, y_p + wp)}

    def nand(self, x0, y_n, y_p, wn=0.65, wp=0.84):
        """Upright NAND2: series nfets below, parallel pfets above.

        Gate a is the left gate, next to the nfet source, and its pad sits in
        the gap left of it. Gate b is the right gate, with its pad on a poly
        arm to the right of the cell, higher in the gap. The output joins the
        right nfet stripe and the middle pfet stripe in met1. Returns the
        input points, the output point on the pfet stripe and the box."""
        length = 0.15
        g1 = x0 + STRIPE
        g2 = g1 + length + STRIPE
        x1 = g2 + length + STRIPE
        stripes = [x0 + STRIPE / 2, g1 + length + STRIPE / 2, g2 + length + STRIPE / 2]
        self.box("diff", x0, y_n, x1, y_n + wn)
        self.box("diff", x0, y_p, x1, y_p + wp)
        self.box("nsdm", x0 - IMPLANT, y_n - IMPLANT, x1 + IMPLANT, y_n + wn + IMPLANT)
        self.box("psdm", x0 - IMPLANT, y_p - IMPLANT, x1 + IMPLANT, y_p + wp + IMPLANT)
        for gx in (g1, g2):
            self.box("poly", gx, y_n - 0.13, gx + length, y_p + wp + 0.13)

        # input pads
        y_a = y_n + wn + 0.45
        y_b = y_p - 0.45
        self.box("poly", x0 - 0.05, y_a - 0.165, g1 + length, y_a + 0.165)
        self.box("poly", g2, y_b - 0.165, x1 + 0.48, y_b + 0.165)
        pads = []
        for cx, cy in ((x0 + 0.115, y_a), (x1 + 0.315, y_b)):
            self.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.box("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
            self.box("li", cx - 0.165, cy - 0.165, cx + 0.165, cy + 0.165)
            self.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.box("met1", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
            pads.append((cx, cy))

        # stripes: nfet VSS, (shared, no contact), output; pfet VDDD, output, VDDD
        for sx in (stripes[0], stripes[2]):
            self.cuts("licon", sx - 0.085, y_n, sx + 0.085, y_n + wn, 0.06)
        for sx in stripes:
            self.cuts("licon", sx - 0.085, y_p, sx + 0.085, y_p + wp, 0.06)
        self.box("li", stripes[0] - 0.085, y_n - 0.9, stripes[0] + 0.085, y_n + wn + 0.05)
        self.box("li", stripes[2] - 0.085, y_n - 0.05, stripes[2] + 0.085, y_n + wn + 0.05)
        self.box("li", stripes[1] - 0.085, y_p - 0.05, stripes[1] + 0.085, y_p + wp + 0.05)
        for sx in (stripes[0], stripes[2]):
            self.box("li", sx - 0.085, y_p - 0.05, sx + 0.085, y_p + wp + 0.9)

        # output in met1
        y_out = y_p + wp / 2
        y_jog = y_n + wn + 0.7
        for sx, sy in ((stripes[2], y_n + wn / 2), (stripes[1], y_out)):
            self.box("mcon", sx - 0.085, sy - 0.085, sx + 0.085, sy + 0.085)
        self.box("met1", stripes[2] - 0.13, y_n + wn / 2 - 0.15, stripes[2] + 0.13, y_jog + 0.13)
        self.box("met1", stripes[1] - 0.13, y_jog - 0.13, stripes[2] + 0.13, y_jog + 0.13)
        self.box("met1", stripes[1] - 0.13, y_jog - 0.13, stripes[1] + 0.13, y_out + 0.15)
        return {"a": pads[0], "b": pads[1], "output": (stripes[1], y_out),
                "box": (x0, y_n, x1, y_p + wp)}

    # --------------------------------------------------------------------------
    # Taps, resistors and capacitors
    # --------------------------------------------------------------------------

    def tap(self, x1, y1, x2, y2, kind="p"):
        """Substrate (p) or n-well (n) tap strip with licons and li."""
        self.box("tap", x1, y1, x2, y2)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        self.cuts("licon", x1, y1, x2, y2, 0.12)
        self.box("li", x1, y1, x2, y2)

    def resistor(self, x, y, width, length, implants=True):
        """Upright res_high_po centred on x with its lower end at y.

        Returns the centres of the lower and upper heads."""
        slot_w, slot_l = RES_SLOT
        rows = max(int(0.5 + (width - 0.33) / 0.36), 1)
        total = length + 0.16 + 2 * RES_HEAD
        x1, x2 = x - width / 2, x + width / 2
        self.box("poly", x1, y, x2, y + total)
        self.box("polyres", x1, y + RES_HEAD + 0.08, x2, y + total - RES_HEAD - 0.08)
        if implants:
            self.box("rpm", x1 - RES_RPM, y - RES_RPM, x2 + RES_RPM, y + total + RES_RPM)
            self.box("psdm", x1 - RES_PSDM, y - RES_PSDM, x2 + RES_PSDM, y + total + RES_PSDM)
            self.box("npc", x1 - RES_NPC, y - RES_NPC, x2 + RES_NPC, y + total + RES_NPC)
        span = rows * slot_w + (rows - 1) * 0.17
        heads = []
        for head_y in (y + 0.08, y + total - 0.08 - slot_l):
            for row in range(rows):
                sx = x - span / 2 + row * (slot_w + 0.17)
                self.box("licon", sx, head_y, sx + slot_w, head_y + slot_l)
            self.box("li", x - span / 2 - 0.08, head_y - 0.08,
                     x + span / 2 + 0.08, head_y + slot_l + 0.08)
            heads.append((x, head_y + slot_l / 2))
        return heads

    def mim(self, x1, y1, side, height=None):
        """capm of side x height (square by default) with its via3 array and
        met4 top plate; the caller draws the met3 bottom plate."""
        y2 = y1 + (height or side)
        self.box("capm", x1, y1, x1 + side, y2)
        self.box("met4", x1, y1, x1 + side, y2)
        self.cuts("via3", x1, y1, x1 + side, y2, CAPM_VIA3, VIA3_PITCH)


class Mirror:
    """Draws one half of a cell, with x given as a distance from the axis."""

    def __init__(self, drawing, side):
        self.d = drawing
        self.side = side

    def x(self, a):
        return self.side * a

    def box(self, layer, a1, y1, a2, y2):
        return self.d.box(layer, self.x(a1), y1, self.x(a2), y2)

    def mim(self, a1, y1, side):
        self.d.mim(min(self.x(a1), self.x(a1 + side)), y1, side)


def ring(d, x1, y1, x2, y2, stacks):
    """VSS ring: substrate tap and li, met2 above, joined at the given points."""
    inset, width = 0.3, 0.41
    inner = inset + width
    for (a1, b1, a2, b2) in (
            (x1 + inset, y1 + inset, x2 - inset, y1 + inner),
            (x1 + inset, y2 - inner, x2 - inset, y2 - inset),
            (x1 + inset, y1 + inner, x1 + inner, y2 - inner),
            (x2 - inner, y1 + inner, x2 - inset, y2 - inner)):
        d.tap(a1, b1, a2, b2)
    m = inset + width / 2
    for (a1, b1, a2, b2) in (
            (x1 + m - 0.4, y1 + m - 0.4, x2 - m + 0.4, y1 + m + 0.4),
            (x1 + m - 0.4, y2 - m - 0.4, x2 - m + 0.4, y2 - m + 0.4),
            (x1 + m - 0.4, y1 + m - 0.4, x1 + m + 0.4, y2 - m + 0.4),
            (x2 - m - 0.4, y1 + m - 0.4, x2 - m + 0.4, y2 - m + 0.4)):
        d.box("met2", a1, b1, a2, b2)
    for x, y in stacks:
        d.stack(x, y, "li", "met2")
    return m


# ==============================================================================
# vco_tank
# ==============================================================================
# The left half carries TANKP and the right half, its mirror image, TANKN.

UNIT_SIDE = 5.8        # bank unit, as in the circuit (71 fF)
PLATE_GAP = 1.50       # met3 plates of different nets
UNIT_GAP  = 1.00       # capm to capm on one plate
BANK_RES  = 25.0       # each plate resistor is two segments in series
VARACTOR_BAR = 0.69    # two rows of poly contacts
VARACTOR_FINGERS = 18  # as in the circuit
VARACTOR_FINGER  = 5.8   # finger width, as in the circuit
FIXED_X   = 30.82      # inner edge of the fixed MIM's plate


def draw_tank(layout):
    d = Drawing(layout, "vco_tank")
    plate = UNIT_SIDE + 2 * CAPM_M3
    fixed_plate = FIXED_MIM_SIDE + 2 * CAPM_M3
    room = FIXED_MIM_ROOM + 2 * CAPM_M3

    # ------------------------------------------------------------------
    # Plan
    # ------------------------------------------------------------------
    res_total = BANK_RES + 0.16 + 2 * RES_HEAD
    y_res = 3.9
    y_cap = snap(y_res + res_total + 1.5)
    y_top = snap(y_cap + room + 0.9)

    bit_span = {0: (0.80, 0.80 + plate)}
    bit_span[1] = (bit_span[0][1] + PLATE_GAP, bit_span[0][1] + PLATE_GAP + plate)
    bit_span[2] = (bit_span[1][1] + PLATE_GAP,
                   bit_span[1][1] + PLATE_GAP + 2 * UNIT_SIDE + UNIT_GAP + 2 * CAPM_M3)
    # The fixed MIM, and the varactor under it, stay at FIXED_X: the drivers'
    # met1 columns for bit 0 rise under the varactor's inner end if it moves
    # in. The bank therefore takes a unit of at most 5.83 um.
    assert bit_span[2][1] + PLATE_GAP <= FIXED_X
    fixed = (FIXED_X, FIXED_X + fixed_plate)
    edge = snap(fixed[0] + room + 1.7)

    # resistor columns under each bit's plate: segment a to the plate,
    # segment b to the driver
    res_x = {0: (5.40, 6.60), 1: (9.20, 10.40), 2: (16.90, 18.10)}

    # bank switches on the axis: bit, finger width, fingers, lower diff edge
    switches = [(0, 2.5, 9, y_cap - 4.3),
                (1, 5.0, 9, y_cap - 11.4),
                (2, 5.0, 18, y_cap - 18.5)]
    gate_x = 4.6                      # G stacks, left of the switches

    # channel of the plate bias lines, one track a bit
    nb_y = {0: 2.2, 1: 3.0, 2: 3.8}
    vtune_y = (2.0, 2.6)

    # met5 straps across the cell: VSS between the fixed MIM plates, VTUNE
    # between the varactors
    # The varactor's upper gate bar and its VTUNE wiring are placed from
    # var_ref, and fingers wider than 4 um grow downwards from there.
    var_ref = y_cap - 6.6
    var_y = var_ref - (VARACTOR_FINGER - 4.0)
    vss_pad = (y_cap + 1.0, y_cap + 9.0)
    vss_strap = vss_pad
    vtune_bus = (var_ref + 0.3, var_ref + 3.7)
    vtune_pad = var_ref + 2.36
    var_width = (VARACTOR_FINGERS + 1) * STRIPE + VARACTOR_FINGERS * 0.5
    var_a = fixed[0] + (room - var_width) / 2
    d.box("met5", -edge, vss_strap[0], edge, vss_strap[1])
    d.box("met5", -(var_a - 0.1), vtune_bus[0], var_a - 0.1, vtune_pad + 3.04)

    for side in (-1, 1):
        h = Mirror(d, side)

        # --------------------------------------------------------------
        # Bank and fixed capacitors
        # --------------------------------------------------------------
        units = {
            0: [(0, 0)],
            1: [(0, 0), (0, 1)],
            2: [(0, 0), (0, 1), (1, 0), (1, 1)],
        }
        for bit, places in units.items():
            rows = 1 + max(row for _, row in places)
            h.box("met3", bit_span[bit][0], y_cap, bit_span[bit][1],
                  y_cap + rows * UNIT_SIDE + (rows - 1) * UNIT_GAP + 2 * CAPM_M3)
            for column, row in places:
                h.mim(bit_span[bit][0] + CAPM_M3 + column * (UNIT_SIDE + UNIT_GAP),
                      y_cap + CAPM_M3 + row * (UNIT_SIDE + UNIT_GAP), UNIT_SIDE)

        # fixed MIM, its plate on VSS out over the ring
        h.box("met3", fixed[0], y_cap, edge, y_cap + fixed_plate)
        h.mim(fixed[0] + CAPM_M3, y_cap + CAPM_M3, FIXED_MIM_SIDE)
        d.cuts("via2", h.x(edge - 0.8), y_cap + 1.0, h.x(edge - 0.2), y_cap + fixed_plate - 1.0, 0.1)

        # The two fixed plates are joined on met5 straight across the bank.
        # Their differential current otherwise runs round the VSS ring, whose
        # 17 ohm cost a quarter of the tank's Rp in the RC extraction.
        # The met4 pad keeps 0.4 um from the top plate (met4.5b), so met5 is
        # wider than the pad to meet its own 1.6 um minimum.
        d.stack(h.x(edge - 0.75), (vss_pad[0] + vss_pad[1]) / 2, "met3", "met4", width=1.5,
                height=vss_pad[1] - vss_pad[0])
        pad_x = sorted((h.x(edge - 1.5), h.x(edge)))
        d.cuts("via4", pad_x[0], vss_pad[0], pad_x[1], vss_pad[1], 0.35)
        h.box("met5", edge - 1.6, vss_pad[0], edge, vss_pad[1])

        # top plates joined by met4 straps up each column to a bus above the
        # bank; the met4 is kept to the capacitors because a plate over the
        # whole half added 40 fF to VSS on each tank node
        bus = (y_cap + 13.2, y_cap + 17.0)
        h.box("met4", 1.2, bus[0], fixed[0] + 1.0, bus[1])
        for bit in (0, 1, 2):
            h.box("met4", bit_span[bit][0] + CAPM_M3, y_cap + CAPM_M3,
                  bit_span[bit][1] - CAPM_M3, bus[1])
        h.box("met4", 1.2, bus[0], 6.0, y_top - 1.2)
        d.pin("met4", "TANKP" if side < 0 else "TANKN",
              h.x(1.2), y_top - 1.2, h.x(6.0), y_top)

        # --------------------------------------------------------------
        # Varactor under the fixed MIM
        # --------------------------------------------------------------
        # Each finger is fed from a gate bar at both ends. The bars are two
        # contacts high and strapped from li to met4 over their whole length,
        # under one met4 plate up to the fixed MIM, because poly, licons and
        # the li strap between sparse stacks had made most of the tank
        # nodes' wiring loss.
        var = d.mos(min(h.x(var_a), h.x(var_a + var_width)), var_y,
                    "nfet_01v8", VARACTOR_FINGER, 0.5, VARACTOR_FINGERS, bar="both",
                    bar_height=VARACTOR_BAR)
        for bar, near in zip(var["bars"], (1, -1)):
            d.strap_bar(bar, near)
        low_bar = var["bars"][1]
        d.box("met4", low_bar[0], low_bar[1], low_bar[2], y_cap + 1.0)

        # body tap strapped in met1 out to the ring
        tap_y = (low_bar[1] - 0.9, low_bar[1] - 0.49)
        d.tap(var["diff"][0], tap_y[0], var["diff"][2], tap_y[1])
        d.cuts("mcon", var["diff"][0], tap_y[0], var["diff"][2], tap_y[1], 0.12)
        h.box("met1", var_a, tap_y[0], edge - 0.105, tap_y[1])
        d.cuts("via", h.x(edge - 0.905), tap_y[0], h.x(edge - 0.105), tap_y[1], 0.085)

        # VTUNE bus, and a stack on the inner side up to the met5 strap
        # that joins the two varactors
        d.box("met2", var["diff"][0] - 0.1, vtune_bus[0], var["diff"][2] + 0.1, vtune_bus[1])
        d.join(var, 0, *vtune_bus)
        d.join(var, 1, *vtune_bus)
        # the stack stays 0.4 um from the gate plate (met4.5b) and clear of
        # the G0 line, which passes below it on the TANKP side
        d.stack(h.x(var_a - 2.075), vtune_pad + 1.52, "met2", "met4", width=3.85, height=3.04)
        h.box("met2", var_a - 0.2, vtune_pad, var_a, vtune_pad + 3.04)
        pad_x = sorted((h.x(var_a - 4.0), h.x(var_a - 0.15)))
        d.cuts("via4", pad_x[0], vtune_pad, pad_x[1], vtune_pad + 3.04, 0.3)
        vt_a = fixed[0] + room - 0.2
        h.box("met2", var_a + var_width - 0.2, var_ref + 1.25, vt_a + 0.25, var_ref + 1.75)
        d.stack(h.x(vt_a), var_ref + 1.5, "met2", "met3")
        h.box("met3", vt_a - 0.3, vtune_y[0], vt_a + 0.3, var_ref + 1.75)
        if side > 0:
            d.pin("met3", "VTUNE", -vt_a - 0.3, vtune_y[0], vt_a + 0.3, vtune_y[1])

        # --------------------------------------------------------------
        # Plate bias resistors
        # --------------------------------------------------------------
        for bit, (xa, xb) in res_x.items():
            low_a, high_a = d.resistor(h.x(xa), y_res, 0.35, BANK_RES, implants=False)
            low_b, high_b = d.resistor(h.x(xb), y_res, 0.35, BANK_RES, implants=False)
            h.box("rpm", xa - 0.375, y_res - RES_RPM, xb + 0.375, y_res + res_total + RES_RPM)
            h.box("psdm", xa - 0.285, y_res - RES_PSDM, xb + 0.285, y_res + res_total + RES_PSDM)
            h.box("npc", xa - 0.275, y_res - RES_NPC, xb + 0.275, y_res + res_total + RES_NPC)
            # lower heads joined in li
            h.box("li", xa - 0.175, y_res, xb + 0.175, y_res + 0.45)
            # segment a: up to the bit's plate
            d.stack(high_a[0], high_a[1] + 0.8, "li", "met3")
            h.box("met3", xa - 0.3, high_a[1] + 0.55, xa + 0.3, y_cap + 0.5)
            # segment b: met1 down over the segment to the channel
            d.stack(high_b[0], high_b[1] + 0.5, "li", "met1")
            h.box("met1", xb - 0.13, nb_y[bit], xb + 0.13, high_b[1] + 0.5)
            d.stack(h.x(xb), nb_y[bit], "met1", "met2")

    # ------------------------------------------------------------------
    # Bank switches
    # ------------------------------------------------------------------
    # Odd stripes (drain) go to BP on the left, even stripes (source) to BN
    # on the right, each through a met2 bus and a met3 tab to its plate.
    gate_y = {}
    for bit, finger, fingers, y0 in switches:
        # each stripe's met1 only over its own bus, so that drain and source
        # metal do not run side by side, which added 20 fF across the MSB
        width = (fingers + 1) * STRIPE + fingers * 0.15
        xa = res_x[bit][0]
        upper = (y0 + finger / 2 + 0.1, y0 + finger - 0.15)
        lower = (y0 + 0.15, y0 + finger / 2 - 0.1)
        sw = d.mos(snap(-width / 2), y0, "nfet_01v8", finger, 0.15, fingers, bar="bottom",
                   spans={0: (y0, lower[1]), 1: (upper[0], y0 + finger)})
        d.box("met2", -xa - 1.0, upper[0], sw["diff"][2] + 0.1, upper[1])
        d.box("met2", sw["diff"][0] - 0.1, lower[0], xa + 1.0, lower[1])
        d.join(sw, 1, *upper)
        d.join(sw, 0, *lower)
        # met3 over each bus from the switch out to a 1.6 um tab up to the plate
        for side, (y1, y2) in ((-1, upper), (1, lower)):
            d.box("met3", side * (xa + 1.0), y1, side * width / 2, y2)
            d.cuts("via2", min(side * (xa + 1.0), side * width / 2), y1,
                   max(side * (xa + 1.0), side * width / 2), y2, 0.1)
            d.box("met3", side * (xa - 0.6), y1, side * (xa + 1.0), y_cap + 0.5)
        bar = sw["bar"]
        bar_y = (bar[1] + bar[3]) / 2
        d.box("li", -gate_x, bar[1], bar[0], bar[3])
        d.stack(-gate_x, bar_y, "li", "met2")
        gate_y[bit] = bar_y
        # substrate tap under the gate bar
        d.tap(sw["diff"][0], bar[1] - 0.71, sw["diff"][2], bar[1] - 0.3)

    # ------------------------------------------------------------------
    # Switch drivers, lower left
    # ------------------------------------------------------------------
    # Stage a and b on VDDD give the switch gate G, stage c on VDD gives the
    # plate bias NB.
    y_n = 6.3
    y_p = y_n + 0.65 + 1.4
    x_start = -40.0
    pitch = 1.6
    places = {}
    x0 = x_start
    for stage, bit in [("a", 2), ("b", 2), ("a", 1), ("b", 1), ("a", 0), ("b", 0),
                       ("c", 0), ("c", 1), ("c", 2)]:
        if (stage, bit) == ("c", 0):
            x0 += 2.2
        places[(stage, bit)] = d.inverter(x0, y_n, y_p)
        x0 += pitch
    x_end = x0 - pitch + 0.73

    vddd_end = places[("b", 0)]["box"][2]
    vdd_start = places[("c", 0)]["box"][0]

    # taps, wells and rails
    tap_y = (y_n - 1.1, y_n - 0.69)
    ntap_y = (y_p + 1.0 + 0.69, y_p + 1.0 + 1.1)
    d.tap(x_start - 1.5, tap_y[0], x_end + 1.5, tap_y[1])
    d.tap(x_start - 1.5, ntap_y[0], vddd_end + 0.3, ntap_y[1], kind="n")
    d.tap(vdd_start - 0.3, ntap_y[0], x_end + 1.5, ntap_y[1], kind="n")
    d.box("nwell", x_start - 1.5 - NWELL_ENC, y_p - 0.4, vddd_end + 0.3 + NWELL_ENC,
          ntap_y[1] + NWELL_ENC)
    d.box("nwell", vdd_start - 0.3 - NWELL_ENC, y_p - 0.4, x_end + 1.5 + NWELL_ENC,
          ntap_y[1] + NWELL_ENC)
    rail_vss = (tap_y[0] - 0.15, tap_y[1] + 0.15)
    rail_top = (ntap_y[0] - 0.15, ntap_y[1] + 0.15)
    d.stack(x_start - 1.0, sum(tap_y) / 2, "li", "met2")
    d.stack(x_end + 1.0, sum(tap_y) / 2, "li", "met2")
    d.stack(x_start - 1.0, sum(ntap_y) / 2, "li", "met2")
    d.stack(x_end + 1.0, sum(ntap_y) / 2, "li", "met2")
    d.box("met2", -edge + 0.4, rail_vss[0], x_end + 1.25, rail_vss[1])
    d.pin("met2", "VDDD", x_start - 1.25, rail_top[0], vddd_end, rail_top[1])
    d.pin("met2", "VDD", vdd_start, rail_top[0], x_end + 1.25, rail_top[1])

    # band inputs down to the lower edge
    for bit in (2, 1, 0):
        x, y = places[("a", bit)]["input"]
        d.box("met1", x - 0.13, 1.2, x + 0.13, y)
        d.pin("met1", "B%d" % bit, x - 0.13, 0.0, x + 0.13, 1.2)
        # a to b
        xo, yo = places[("a", bit)]["output"]
        xi, _ = places[("b", bit)]["input"]
        d.box("met1", xo, yo - 0.15, xi, yo + 0.15)

    # G up to its met2 line, which runs to the switch gate and to stage c
    for bit in (2, 1, 0):
        x, y = places[("b", bit)]["output"]
        d.box("met1", x - 0.13, y, x + 0.13, gate_y[bit])
        d.stack(x, gate_y[bit], "met1", "met2")
        xc, yc = places[("c", bit)]["input"]
        d.box("met1", xc - 0.13, yc, xc + 0.13, gate_y[bit])
        d.stack(xc, gate_y[bit], "met1", "met2")
        d.box("met2", x, gate_y[bit] - 0.25, -gate_x, gate_y[bit] + 0.25)

    # NB down to its channel track, which runs to both b segments
    for bit in (2, 1, 0):
        x, y = places[("c", bit)]["output"]
        d.box("met1", x - 0.13, nb_y[bit], x + 0.13, y)
        d.stack(x, nb_y[bit], "met1", "met2")
        d.box("met2", x, nb_y[bit] - 0.25, res_x[bit][1] + 0.2, nb_y[bit] + 0.25)

    # ------------------------------------------------------------------
    # VSS ring
    # ------------------------------------------------------------------
    stacks = [(x, 0.505) for x in (-45.0, -25.0, -5.0, 15.0, 35.0)]
    stacks += [(x, y_top - 0.505) for x in (-45.0, -25.0, -5.0, 15.0, 35.0)]
    stacks += [(s * (edge - 0.505), y) for s in (-1, 1) for y in (8.0, 20.0)]
    ring(d, -edge, 0.0, edge, y_top, stacks)
    d.pin("met2", "VSS", 20.0, 0.105, 24.0, 0.905)
    return d


# ==============================================================================
# vco_buffer
# ==============================================================================

def draw_buffer(layout):
    d = Drawing(layout, "vco_buffer")

    # input pair and enable switch in one row
    y0 = 3.0
    finger = 4.0
    width = 5 * STRIPE + 4 * 0.15
    pair_a = 1.6
    load_a = 5.6
    res_total = 3.0 + 0.16 + 2 * RES_HEAD
    y_res = 4.9
    y_top = 12.6
    tail = (y0 + 0.15, y0 + 1.85)
    out = (y0 + 2.15, y0 + 3.85)
    for side, tank, output in ((-1, "TANKP", "OUTN"), (1, "TANKN", "OUTP")):
        h = Mirror(d, side)
        x0 = min(h.x(pair_a), h.x(pair_a + width))
        device = d.mos(x0, y0, "nfet_01v8", finger, 0.15, 4, bar="top")
        d.join(device, 1, *out)
        d.join(device, 0, *tail)
        # output bus out to the load
        h.box("met2", pair_a - 0.1, out[0], load_a + 0.25, out[1])
        d.pin("met2", output, h.x(pair_a + width + 0.6), out[0], h.x(pair_a + width + 1.4), out[1])
        low, high = d.resistor(h.x(load_a), y_res, 1.0, 3.0)
        d.stack(h.x(load_a), sum(out) / 2, "li", "met2")
        d.stack(h.x(load_a), high[1], "li", "met1")
        # gate bar up to met4 and the pin at the top edge
        bar = device["bar"]
        gx = (bar[0] + bar[2]) / 2
        d.stack(gx, (bar[1] + bar[3]) / 2, "li", "met4")
        d.box("met4", gx - 0.25, bar[1], gx + 0.25, y_top - 1.0)
        d.pin("met4", tank, gx - 0.25, y_top - 1.0, gx + 0.25, y_top)

    # tail bus across both devices and the enable switch's drain
    d.box("met2", -pair_a - width - 0.1, tail[0], pair_a + width + 0.1, tail[1])
    en = d.mos(-STRIPE - 0.075, y0, "nfet_01v8", finger, 0.15, 1, bar="bottom")
    d.join(en, 1, *tail)
    # enable source down to the VSS rail
    sx = en["stripes"][0]
    d.box("met1", sx - 0.13, 1.1, sx + 0.13, y0)
    bar = en["bar"]
    d.box("li", bar[2], bar[1], 1.0, bar[3])
    d.stack(1.0, (bar[1] + bar[3]) / 2, "li", "met2")
    d.pin("met2", "ON", 1.0, (bar[1] + bar[3]) / 2 - 0.16, 2.2, (bar[1] + bar[3]) / 2 + 0.16)

    # VDD rail over the load heads, VSS rail on the substrate tap
    d.pin("met1", "VDD", -load_a - 0.6, y_res + res_total - 1.45, load_a + 0.6,
          y_res + res_total - 0.85)
    d.tap(-load_a - 0.5, 0.6, load_a + 0.5, 1.01)
    d.pin("met1", "VSS", -load_a - 0.5, 0.55, load_a + 0.5, 1.06)
    for x in (-load_a, -1.0, 1.0, load_a):
        d.box("mcon", x - 0.085, 0.72, x + 0.085, 0.89)
    d.box("met1", sx - 0.13, 0.55, sx + 0.13, 1.2)

    # VDDD has no device in the buffer; it is a labelled stub for the level above
    d.pin("met2", "VDDD", load_a - 1.2, 10.6, load_a + 0.4, 11.0)
    return d


# ==============================================================================
# Island of the pair and the segment
# ==============================================================================
# M1/M2 and the segment's M5/M6 are one row of two-finger units, each unit a
# drain stripe between two fingers. Device A (M1, M5) has its gate bar on
# top and its drain on the lower bus, device B (M2, M6) the reverse, so each
# bus carries one drain and the other device's gate. The segment's units
# sit in a bay of the island at vco_pair's own coordinates, so hebvco_core
# places both cells at the same origin.

ISLAND_FINGER = 5.0
ISLAND_LENGTH = 0.5
ROW_MET1      = 0.40      # S/D column width, for up to 0.4 mA a stripe

# ABBA BAAB twice: both centroids on the row's centre, one end stripe each,
# and the row maps onto itself under a half turn with TANKP and TANKN swapped
PAIR_ORDER    = "ABBABAABABBABAAB"
SEGMENT_ORDER = "ABBA"
PAIR_X        = 0.0
SEGMENT_X     = 27.6

# rows of the island (y)
BAR_TOP       = (5.30, 5.65)
BAR_BOTTOM    = (-0.65, -0.30)
STRIP_TOP     = (5.95, 6.36)      # BODY taps
STRIP_BOTTOM  = (-1.36, -0.95)
BUS_TOP       = (6.60, 8.40)      # TANKN
BUS_BOTTOM    = (-3.40, -1.60)    # TANKP
SOURCE_STRAP  = (0.80, 4.20)      # met2 and met3 over the row

# island outlines (x1, y1, x2, y2): the BODY tap ring, its outer edge, then
# the n-well ring and the deep n-well, which the n-well must overlap by
# 0.4 um outside and 1.03 um inside
BODY_RING     = (-2.40, -4.40, 36.61, 9.21)
RING_WIDTH    = 0.41
DNW           = (-4.00, -6.00, 38.21, 10.81)
NWELL_OUT     = 0.50
NWELL_IN      = 1.20
NTAP          = (0.25, 0.75)      # n-well tap, inward from the DNW edge


def unit_row(d, x0, order):
    """Row of two-finger units, its S/D columns, buses and source straps."""
    finger, length = ISLAND_FINGER, ISLAND_LENGTH
    pitch = STRIPE + length
    fingers = 2 * len(order)
    x1 = x0 + fingers * pitch + STRIPE

    d.box("diff", x0, 0, x1, finger)
    d.box("nsdm", x0 - IMPLANT, -IMPLANT, x1 + IMPLANT, finger + IMPLANT)
    d.box("lvtn", x0 - LVTN_ENC, BAR_BOTTOM[0] - 0.2, x1 + LVTN_ENC, BAR_TOP[1] + 0.2)
    for bar in (BAR_TOP, BAR_BOTTOM):
        d.box("npc", x0, bar[0] - 0.1, x1, bar[1] + 0.1)

    # gates and bars
    half = ROW_MET1 / 2
    for unit, device in enumerate(order):
        left = x0 + STRIPE + 2 * unit * pitch
        right = left + 2 * length + STRIPE
        centre = (left + right) / 2
        if device == "A":
            bar, gate_bus, drain_bus = BAR_TOP, BUS_TOP, BUS_BOTTOM
        else:
            bar, gate_bus, drain_bus = BAR_BOTTOM, BUS_BOTTOM, BUS_TOP
        for gx in (left, right - length):
            if device == "A":
                d.box("poly", gx, -0.13, gx + length, bar[1])
            else:
                d.box("poly", gx, bar[0], gx + length, finger + 0.13)
        d.box("poly", left, bar[0], right, bar[1])
        d.cuts("licon", left, bar[0], right, bar[1], 0.09)
        d.box("li", left, bar[0], right, bar[1])
        middle = (bar[0] + bar[1]) / 2
        d.box("mcon", centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)

        # gate column from the bar, drain column from the stripe
        if device == "A":
            d.box("met1", centre - half, middle - 0.145, centre + half, gate_bus[1])
            d.box("met1", centre - half, drain_bus[0], centre + half, finger + 0.03)
        else:
            d.box("met1", centre - half, gate_bus[0], centre + half, middle + 0.145)
            d.box("met1", centre - half, -0.03, centre + half, drain_bus[1])
        for bus in (gate_bus, drain_bus):
            d.cuts("via", centre - half, bus[0], centre + half, bus[1], 0.085)

    # stripes, and the sources up to the met2 strap
    for i in range(fingers + 1):
        sx = x0 + i * pitch + STRIPE / 2
        d.cuts("licon", sx - 0.085, 0, sx + 0.085, finger, 0.06)
        d.box("li", sx - 0.085, -0.05, sx + 0.085, finger + 0.05)
        d.cuts("mcon", sx - 0.085, 0.02, sx + 0.085, finger - 0.02)
        if i % 2 == 0:
            d.box("met1", sx - half, -0.03, sx + half, finger + 0.03)
            d.cuts("via", sx - half, SOURCE_STRAP[0], sx + half, SOURCE_STRAP[1], 0.085)

    d.box("met2", x0 - 0.1, SOURCE_STRAP[0], x1 + 0.1, SOURCE_STRAP[1])
    d.cuts("via2", x0 - 0.1, SOURCE_STRAP[0], x1 + 0.1, SOURCE_STRAP[1], 0.15)
    d.box("met3", x0 - 0.1, SOURCE_STRAP[0], x1 + 0.1, SOURCE_STRAP[1])
    return x1


def strips(d, x1, x2):
    """BODY tap strips above and below the row, between bars and buses."""
    for strip in (STRIP_TOP, STRIP_BOTTOM):
        d.tap(x1, strip[0], x2, strip[1])


def buses(d, x1, x2):
    d.box("met2", x1, BUS_TOP[0], x2, BUS_TOP[1])
    d.box("met2", x1, BUS_BOTTOM[0], x2, BUS_BOTTOM[1])


def frame(d, box, width, kind):
    """Tap ring of one width inside box, with li, met1 and mcons."""
    x1, y1, x2, y2 = box
    for (a1, b1, a2, b2) in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                             (x1, y1 + width, x1 + width, y2 - width),
                             (x2 - width, y1 + width, x2, y2 - width)):
        d.tap(a1, b1, a2, b2, kind)
        d.box("met1", a1, b1, a2, b2)
        d.cuts("mcon", a1, b1, a2, b2, 0.12)


def island(d):
    """Deep n-well, VDD n-well ring and BODY tap ring."""
    frame(d, BODY_RING, RING_WIDTH, "p")
    x1, y1, x2, y2 = DNW
    d.box("dnwell", x1, y1, x2, y2)
    for (a1, b1, a2, b2) in ((x1, y1, x2, y1 + NWELL_IN), (x1, y2 - NWELL_IN, x2, y2),
                             (x1, y1, x1 + NWELL_IN, y2), (x2 - NWELL_IN, y1, x2, y2)):
        d.box("nwell", a1 - (NWELL_OUT if a1 == x1 else 0), b1 - (NWELL_OUT if b1 == y1 else 0),
              a2 + (NWELL_OUT if a2 == x2 else 0), b2 + (NWELL_OUT if b2 == y2 else 0))
    frame(d, (x1 + NTAP[0], y1 + NTAP[0], x2 - NTAP[0], y2 - NTAP[0]),
          NTAP[1] - NTAP[0], "n")


# ==============================================================================
# vco_pair
# ==============================================================================

def draw_pair(layout):
    d = Drawing(layout, "vco_pair")
    x1 = unit_row(d, PAIR_X, PAIR_ORDER)
    segment_end = SEGMENT_X + 2 * len(SEGMENT_ORDER) * (STRIPE + ISLAND_LENGTH) + STRIPE

    # strips meet the ring, and the buses run on over the segment's bay
    strips(d, BODY_RING[0] + RING_WIDTH, BODY_RING[2] - RING_WIDTH)
    buses(d, PAIR_X - 0.3, segment_end + 0.7)
    island(d)

    # SRC leaves on met3 over the left side of the ring
    left = DNW[0] - NWELL_OUT - 1.5
    d.box("met3", left, SOURCE_STRAP[0], PAIR_X, SOURCE_STRAP[1])
    d.pin("met3", "SRC", left, SOURCE_STRAP[0], left + 1.0, SOURCE_STRAP[1])

    middle = (PAIR_X + x1) / 2
    d.pin("met2", "TANKP", middle - 1.0, BUS_BOTTOM[0], middle + 1.0, BUS_BOTTOM[1])
    d.pin("met2", "TANKN", middle - 1.0, BUS_TOP[0], middle + 1.0, BUS_TOP[1])
    d.pin("met1", "BODY", middle - 1.0, BODY_RING[1], middle + 1.0, BODY_RING[1] + RING_WIDTH)
    d.pin("met1", "VDD", middle - 1.0, DNW[1] + NTAP[0], middle + 1.0, DNW[1] + NTAP[1])
    return d


# ==============================================================================
# vco_segment
# ==============================================================================
# M5/M6 lie in the island's bay. The footer and the enable logic lie right
# of the island, under a SUBCUT marker (81/53): their substrate is VSS, and
# in this cell alone the bay's substrate is BODY, which Magic would
# otherwise join to VSS.

def draw_segment(layout):
    d = Drawing(layout, "vco_segment")
    x1 = unit_row(d, SEGMENT_X, SEGMENT_ORDER)
    # strip ends chosen so that its licons fall on those of the pair's
    # strips, which it overlays in hebvco_core
    strips(d, SEGMENT_X - 0.73, x1 + 0.67)
    buses(d, SEGMENT_X - 0.7, x1 + 0.7)
    d.pin("met2", "TANKP", SEGMENT_X, BUS_BOTTOM[0], SEGMENT_X + 1.0, BUS_BOTTOM[1])
    d.pin("met2", "TANKN", SEGMENT_X, BUS_TOP[0], SEGMENT_X + 1.0, BUS_TOP[1])
    # BODY met1 at the strip's end, clear of the columns
    d.pin("met1", "BODY", x1 + 0.2, STRIP_BOTTOM[0], x1 + 0.7, STRIP_BOTTOM[1])
    d.cuts("mcon", x1 + 0.2, STRIP_BOTTOM[0], x1 + 0.7, STRIP_BOTTOM[1], 0.12)

    # ------------------------------------------------------------------
    # Footer, outside the n-well ring
    # ------------------------------------------------------------------
    x_foot = 40.0
    y_n, y_p = -1.0, 1.05
    rail_vss = (-2.10, -1.69)
    rail_vddd = (2.74, 3.15)
    foot = d.mos(x_foot, -0.9, "nfet_01v8", 1.2, 0.15, 1, bar="top")
    source, drain = foot["stripes"]
    d.box("met1", source - 0.13, rail_vss[0], source + 0.13, -0.9)
    d.stack(drain, -0.3, "met1", "met3")
    bar = foot["bar"]
    bar_x, bar_y = (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2
    d.stack(bar_x, bar_y, "li", "met2")

    # SEGSRC on met3 from the row's strap over the ring to the footer
    d.box("met3", x1, SOURCE_STRAP[0], drain + 0.3, SOURCE_STRAP[1])
    d.box("met3", drain - 0.3, -0.55, drain + 0.3, SOURCE_STRAP[1])

    # ------------------------------------------------------------------
    # SEGON = ON and B2 on VDDD
    # ------------------------------------------------------------------
    x_inv, x_nand = 43.6, 45.0
    inverter = d.inverter(x_inv, y_n, y_p)
    gate = d.nand(x_nand, y_n, y_p)

    # SEGON from the inverter to the footer's gate in met2
    xo, yo = inverter["output"]
    d.stack(xo, yo, "met1", "met2")
    d.box("met2", bar_x, yo - 0.15, xo + 0.16, bar_y + 0.2)

    # SEGONB from the NAND to the inverter's input in met2, above the
    # SEGON line
    xi, yi = inverter["input"]
    xg, yg = gate["output"]
    d.box("met1", xi - 0.13, yi, xi + 0.13, yg)
    d.stack(xi, yg, "met1", "met2")
    d.stack(xg, yg, "met1", "met2")
    d.box("met2", xi, yg - 0.2, xg, yg + 0.2)

    for name, point in (("B2", gate["a"]), ("ON", gate["b"])):
        d.stack(point[0], point[1], "met1", "met2")
        d.pin("met2", name, point[0] - 0.25, point[1] - 0.25, point[0] + 0.25, point[1] + 0.25)

    # ------------------------------------------------------------------
    # Rails, well and marker
    # ------------------------------------------------------------------
    end = gate["box"][2] + 0.9
    d.tap(x_foot - 0.4, rail_vss[0], end, rail_vss[1])
    d.pin("met1", "VSS", x_foot - 0.4, rail_vss[0], end, rail_vss[1])
    d.cuts("mcon", x_foot - 0.4, rail_vss[0], end, rail_vss[1], 0.12)
    d.tap(x_inv - 0.3, rail_vddd[0], end - 0.2, rail_vddd[1], kind="n")
    d.pin("met1", "VDDD", x_inv - 0.3, rail_vddd[0], end - 0.2, rail_vddd[1])
    d.cuts("mcon", x_inv - 0.3, rail_vddd[0], end - 0.2, rail_vddd[1], 0.12)
    d.box("nwell", x_inv - 0.5, y_p - 0.4, end, rail_vddd[1] + NWELL_ENC)
    d.box("subcut", x_foot - 0.7, rail_vss[0] - 0.6, end + 0.5, rail_vddd[1] + 0.7)
    return d


# ==============================================================================
# vco_bias
# ==============================================================================

DIVIDER_LENGTH = 7.1
DIVIDER_PITCH  = 1.2


def draw_bias(layout):
    d = Drawing(layout, "vco_bias")
    rail = (-1.20, -0.79)

    # ------------------------------------------------------------------
    # Preset divider, five upright units joined head to head
    # ------------------------------------------------------------------
    # VDD - DIV1 - DIV2 - VPRE - DIV3 - DIVLO, turning at alternate ends
    xs = [0.5 + i * DIVIDER_PITCH for i in range(5)]
    total = DIVIDER_LENGTH + 0.16 + 2 * RES_HEAD
    heads = [d.resistor(x, 0.0, 0.35, DIVIDER_LENGTH, implants=False) for x in xs]
    d.box("rpm", xs[0] - 0.375, -RES_RPM, xs[-1] + 0.375, total + RES_RPM)
    d.box("psdm", xs[0] - 0.285, -RES_PSDM, xs[-1] + 0.285, total + RES_PSDM)
    d.box("npc", xs[0] - 0.275, -RES_NPC, xs[-1] + 0.275, total + RES_NPC)
    for a, b in ((0, 1), (2, 3)):
        d.box("li", xs[a] - 0.175, 0.0, xs[b] + 0.175, 0.45)
    for a, b in ((1, 2), (3, 4)):
        d.box("li", xs[a] - 0.175, total - 0.45, xs[b] + 0.175, total)

    vpre_x = (xs[2] + xs[3]) / 2
    d.stack(vpre_x, 0.225, "li", "met2")
    d.pin("met2", "VPRE", vpre_x - 0.25, -0.025, vpre_x + 0.25, 0.475)
    top = heads[0][1]
    d.stack(xs[0], top[1], "li", "met1")
    d.pin("met1", "VDD", xs[0] - 0.2, top[1] - 0.7, xs[0] + 0.2, top[1] + 0.7)

    # ------------------------------------------------------------------
    # Divider switch
    # ------------------------------------------------------------------
    switch = d.mos(6.6, 0.2, "nfet_01v8", 2.0, 0.15, 1, bar="top")
    low, high = switch["stripes"]
    d.box("li", xs[4], 0.9, low, 1.3)
    d.box("met1", high - 0.13, rail[0], high + 0.13, 0.2)
    bar = switch["bar"]
    bx, by = (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2
    d.stack(bx, by, "li", "met2")
    d.pin("met2", "PRESET", bx - 0.25, by - 0.25, bx + 0.25, by + 0.25)

    # ------------------------------------------------------------------
    # Footer
    # ------------------------------------------------------------------
    # Sources straight down to the rail; the drain stripe carries via1 and
    # via2 columns along its length up to the SRC plate in met3.
    finger = 4.8
    foot = d.mos(8.4, 0.0, "nfet_01v8", finger, 0.15, 2, bar="top")
    first, drain, last = foot["stripes"]
    for sx in (first, last):
        d.box("met1", sx - 0.13, rail[0], sx + 0.13, 0.0)
    d.cuts("via", drain - 0.13, 0.1, drain + 0.13, finger - 0.1, 0.085)
    d.box("met2", drain - 0.25, 0.1, drain + 0.25, finger - 0.1)
    src = (0.0, SOURCE_STRAP[1] - SOURCE_STRAP[0])
    d.cuts("via2", drain - 0.25, 0.1, drain + 0.25, min(finger, src[1]) - 0.1, 0.15)
    edge = last + 1.6
    d.box("met3", drain - 0.35, src[0], edge, src[1])
    d.pin("met3", "SRC", edge - 1.0, src[0], edge, src[1])
    bar = foot["bar"]
    bx, by = (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2
    d.stack(bx, by, "li", "met2")
    d.pin("met2", "ON", bx - 0.25, by - 0.25, bx + 0.25, by + 0.25)

    # ------------------------------------------------------------------
    # VSS rail and VDDD
    # ------------------------------------------------------------------
    d.tap(-0.3, rail[0], edge, rail[1])
    d.pin("met1", "VSS", -0.3, rail[0], edge, rail[1])
    d.cuts("mcon", -0.3, rail[0], edge, rail[1], 0.12)

    # VDDD has no device here; it is a labelled stub for the level above
    d.pin("met2", "VDDD", 8.4, 6.0, 9.6, 6.4)
    return d


# ==============================================================================
# vco_detector
# ==============================================================================
# Channels carry met2 tracks, and nets that join two channels rise in met3.
# The hold capacitor sits over the right part of the upper rows, so nothing
# under it may use met3.

DET_PITCH    = 1.2       # resistor columns
DET_RES_LEN  = 10.0
DET_TRACK    = 0.6       # channel track pitch
DET_EDGE     = 0.45      # channel edge to the outer track centre
DET_GAP      = 0.85      # diff to diff of neighbouring devices
DET_HOLD     = 25.5      # xc1 side


def det_ratio_order(a_units=13, b_units=16):
    """RA (A) and RB (B) units mirror-symmetric about a centre A, each half
    with its A units spread evenly."""
    side = (a_units + b_units - 1) // 2
    a_side = (a_units - 1) // 2
    inner = "".join("A" if (i + 1) * a_side // side > i * a_side // side else "B"
                    for i in range(side))
    return inner[::-1] + "A" + inner


class Channel:
    """met2 tracks between two rows, packed by the constrained left edge."""

    def __init__(self):
        self.pins = []

    def add(self, net, x, side, y=None, layer="met1"):
        self.pins.append({"net": net, "x": snap(x), "side": side, "y": y, "layer": layer})

    def plan(self):
        nets = {}
        for pin in self.pins:
            nets.setdefault(pin["net"], []).append(pin)
        span = {net: (min(p["x"] for p in pins) - 0.35, max(p["x"] for p in pins) + 0.35)
                for net, pins in nets.items()}

        # a pin from below must reach its track under any nearby pin from above
        below = {net: set() for net in nets}
        for low in self.pins:
            for high in self.pins:
                if (low["side"] == "below" and high["side"] == "above"
                        and low["layer"] == high["layer"] and low["net"] != high["net"]
                        and abs(low["x"] - high["x"]) < 0.6):
                    below[high["net"]].add(low["net"])

        self.track = {}
        remaining = set(nets)
        level = 0
        while remaining:
            end = -1e9
            placed = []
            for net in sorted(remaining, key=lambda n: (span[n][0], n)):
                if span[net][0] > end + 0.3 and below[net] <= set(self.track):
                    placed.append(net)
                    end = span[net][1]
            if not placed:
                raise RuntimeError("channel constraint cycle: %s" % sorted(remaining))
            for net in placed:
                self.track[net] = level
            remaining -= set(placed)
            level += 1
        self.levels = level
        self.span = span
        return self.height()

    def height(self):
        return 2 * DET_EDGE + (self.levels - 1) * DET_TRACK

    def draw(self, d, y_low):
        self.y_low = y_low
        for net, level in self.track.items():
            y = self.y(net)
            d.box("met2", self.span[net][0], y - 0.15, self.span[net][1], y + 0.15)
        # pads of one net closer than the met2 spacing are bridged
        pads = {}
        for pin in self.pins:
            if pin["side"] != "edge" or pin["layer"] == "met4":
                half = 0.16 if pin["layer"] == "met1" else 0.25
                pads.setdefault(pin["net"], []).append((pin["x"], half))
        for net, row in pads.items():
            row.sort()
            y = self.y(net)
            for (xa, ha), (xb, hb) in zip(row, row[1:]):
                if xb - hb - (xa + ha) < 0.3:
                    h = min(ha, hb)
                    d.box("met2", xa, y - h, xb, y + h)

        # a pin closer than a cut pitch to the last stacked pin of its net
        # shares that stack
        stacked = {}
        for pin in sorted(self.pins, key=lambda p: p["x"]):
            x, y = pin["x"], self.y(pin["net"])
            layer = pin["layer"]
            if pin["side"] == "edge" and layer != "met4":
                continue
            if pin["y"] is not None:
                half = 0.13 if layer == "met1" else 0.25
                d.box(layer, x - half, pin["y"], x + half, y)
            key = (pin["net"], layer)
            if key in stacked and x - stacked[key] < 0.5:
                # as high as a met1 pad, so that no notch is left beside it
                half = 0.16 if layer == "met1" else 0.13
                d.box(layer, stacked[key], y - half, x, y + half)
                continue
            stacked[key] = x
            if layer == "met1":
                d.stack(x, y, "met1", "met2")
            elif layer == "met3":
                d.stack(x, y, "met2", "met3")
            elif layer == "met4":
                d.stack(x, y, "met2", "met4")

    def y(self, net):
        return snap(self.y_low + DET_EDGE + self.track[net] * DET_TRACK)



def det_place(specs, x_start):
    """x of each device in a row, left to right, with its pins' x, and the
    right diff edge of the device before each "well" gap."""
    placed = []
    wells = []
    x = x_start
    for spec in specs:
        if spec in ("gap", "well"):
            if spec == "well":
                wells.append(placed[-1]["x1"] if placed else x_start)
            x += 0.6 if spec == "gap" else 1.2
            continue
        name, kind, width, length, fingers, nets = spec
        x0 = snap(x + 0.6)
        pitch = STRIPE + length
        x1 = x0 + fingers * pitch + STRIPE
        stripes = [x0 + i * pitch + STRIPE / 2 for i in range(fingers + 1)]
        if kind == "sampler":
            gates = [x0 + STRIPE + i * pitch + length / 2 for i in range(fingers)]
        else:
            gates = [x0 - 0.4]
        placed.append({"name": name, "kind": kind, "w": width, "l": length, "nf": fingers,
                       "nets": nets, "x0": x0, "x1": x1, "stripes": stripes, "gates": gates})
        x = x1 + DET_GAP - 0.6
    return placed, wells


def det_at(spec, x0):
    """One device with the left edge of its diff at x0."""
    return det_place([spec], x0 - 0.6)[0][0]


def det_pins(device):
    """(net, x, role) of every terminal."""
    nets = device["nets"]
    pins = []
    for i, sx in enumerate(device["stripes"]):
        pins.append((nets[i] if isinstance(nets, tuple) else nets["s" if i % 2 == 0 else "d"],
                     sx, "stripe"))
    for i, gx in enumerate(device["gates"]):
        gate = nets["g"] if isinstance(nets, dict) else nets[len(device["stripes"]) + i]
        pins.append((gate, gx, "gate"))
    return pins


def det_draw(d, device, y_edge, face, channel, rail_net, rail_y, skip=()):
    """Draws one device with its diff edge on the channel side at y_edge.

    face "up" puts the gate bar above the diff and sends every pin up to the
    channel, "down" the reverse. Stripes on rail_net run to rail_y instead,
    and pins on a net in skip are left to the caller."""
    finger = device["w"] / device["nf"]
    y0 = y_edge - finger if face == "up" else y_edge
    x0, length = device["x0"], device["l"]
    kind = device["kind"]
    if kind == "sampler":
        bar_y = (y0 + finger + BAR_GAP, y0 + finger + BAR_GAP + GATE_BAR)
        x1 = device["x1"]
        d.box("diff", x0, y0, x1, y0 + finger)
        d.box("nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + finger + IMPLANT)
        for gx in device["gates"]:
            a, b = gx - length / 2, gx + length / 2
            d.box("poly", a, y0 - 0.13, b, bar_y[1])
            d.box("npc", gx - 0.3, bar_y[0] - 0.1, gx + 0.3, bar_y[1] + 0.1)
            d.box("licon", gx - 0.085, bar_y[0] + 0.09, gx + 0.085, bar_y[0] + 0.26)
            d.box("li", gx - 0.2, bar_y[0], gx + 0.2, bar_y[1])
        for sx in device["stripes"]:
            d.cuts("licon", sx - 0.085, y0, sx + 0.085, y0 + finger, 0.06)
            d.box("li", sx - 0.085, y0 - 0.05, sx + 0.085, y0 + finger + 0.05)
            d.cuts("mcon", sx - 0.085, y0 + 0.02, sx + 0.085, y0 + finger - 0.02)
            d.box("met1", sx - 0.13, y0 - 0.1, sx + 0.13, y0 + finger + 0.1)
    else:
        mos = d.mos(x0, y0, kind, finger, length, device["nf"],
                    bar="top" if face == "up" else "bottom")
        bar = mos["bar"]
        bar_y = (bar[1], bar[3])
        gx = device["gates"][0]
        if gx < bar[0]:
            d.box("poly", gx - 0.2, bar_y[0], bar[0], bar_y[1])
            d.box("li", gx - 0.2, bar_y[0], bar[0], bar_y[1])
            d.box("npc", gx - 0.3, bar_y[0] - 0.1, bar[0], bar_y[1] + 0.1)
        else:
            d.box("poly", bar[2], bar_y[0], gx + 0.2, bar_y[1])
            d.box("li", bar[2], bar_y[0], gx + 0.2, bar_y[1])
            d.box("npc", bar[2], bar_y[0] - 0.1, gx + 0.3, bar_y[1] + 0.1)
        d.box("licon", gx - 0.085, bar_y[0] + 0.09, gx + 0.085, bar_y[0] + 0.26)
        if kind == "pfet_01v8_lvt":
            d.box("lvtn", x0 - LVTN_ENC, y0 - LVTN_ENC - 0.7,
                  device["x1"] + LVTN_ENC, y0 + finger + LVTN_ENC + 0.7)

    middle = (bar_y[0] + bar_y[1]) / 2
    for net, x, role in det_pins(device):
        if role == "gate":
            d.box("mcon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
            d.box("met1", x - 0.15, middle - 0.16, x + 0.15, middle + 0.16)
            if net not in skip:
                channel.add(net, x, "below" if face == "up" else "above", middle)
        elif net in skip:
            continue
        elif net == rail_net:
            start = y0 if face == "up" else y0 + finger
            d.box("met1", x - 0.13, start, x + 0.13, rail_y)
        else:
            channel.add(net, x, "below" if face == "up" else "above", y_edge)


def det_rail(d, x1, x2, y, kind="p"):
    d.tap(x1, y, x2, y + RING_WIDTH, kind)
    d.box("met1", x1, y, x2, y + RING_WIDTH)
    d.cuts("mcon", x1, y, x2, y + RING_WIDTH, 0.12)
    return (y, y + RING_WIDTH)


def nfet(name, width, length, drain, gate, source, fingers=1, lvt=False):
    return (name, "nfet_01v8_lvt" if lvt else "nfet_01v8", width, length, fingers,
            {"d": drain, "g": gate, "s": source})


def pfet(name, width, length, drain, gate, source, fingers=1, lvt=False):
    return (name, "pfet_01v8_lvt" if lvt else "pfet_01v8", width, length, fingers,
            {"d": drain, "g": gate, "s": source})


# beta multiplier: four XMB units either side of XMA, one orientation
DET_BETA = [nfet("xmb%d" % i, 80, 0.5, "BDRAIN", "NGATE", "DEGEN", 4, True) for i in (1, 2, 3, 4)]
DET_BETA += [nfet("xma", 80, 0.5, "NGATE", "NGATE", "VSS", 4, True)]
DET_BETA += [nfet("xmb%d" % i, 80, 0.5, "BDRAIN", "NGATE", "DEGEN", 4, True) for i in (5, 6, 7, 8)]
DET_ROW1 = [nfet("xmd1", 63, 0.25, "DIODE", "DIODE", "VSS", 9, True), "gap"] + DET_BETA

# The start-up and release pfets sit in an n-well island in the small nfet
# row, beside their nfets, because the pfet row is full with the mirror.
# "well" leaves room for the island's edge and its VDDD riser.
DET_ROWM = [
    nfet("xkoff", 0.42, 0.15, "KICK", "ONB", "VSS"),
    nfet("xksense", 1, 1, "KICK", "CASBIAS", "VSS"),
    nfet("xkick", 0.42, 0.5, "PGATE", "KICK", "NGATE"),
    nfet("xcoff", 0.42, 0.15, "CASBIAS", "ONB", "VSS"),
    nfet("xnoff", 0.42, 0.15, "NGATE", "ONB", "VSS"),
    "well",
    # drain and source exchanged, so that KICK is the stripe nearer the nfets
    pfet("xkup", 0.42, 8, "ON", "CASBIAS", "KICK"),
    pfet("xpoff", 0.42, 0.15, "PGATE", "ON", "VDDD"),
    pfet("xonbp", 0.84, 0.15, "ONB", "ON", "VDDD"),
    pfet("xnorpa", 1.68, 0.15, "NORMID", "ONB", "VDDD"),
    pfet("xnorpb", 1.68, 0.15, "RELEASE", "PRESET", "NORMID"),
    "well",
    nfet("xonbn", 0.42, 0.15, "ONB", "ON", "VSS"),
    nfet("xnorna", 0.42, 0.15, "RELEASE", "ONB", "VSS"),
    nfet("xnornb", 0.42, 0.15, "RELEASE", "PRESET", "VSS"),
    "gap",
    nfet("xmc2", 1.5, 1, "CASMID", "CASMID", "VSS", 1, True),
    nfet("xmc1", 1.5, 1, "CASBIAS", "CASBIAS", "CASMID", 1, True),
    nfet("xcas", 20, 0.5, "PGATE", "CASBIAS", "BDRAIN", 4, True),
    "gap",
    nfet("xdis", 0.42, 0.15, "BODY", "ONB", "VSS"),
    nfet("xpre", 2, 0.15, "VPRE", "PRESET", "BODY"),
    nfet("xceilsw", 0.42, 0.15, "CEILING", "RELEASE", "BODY"),
    nfet("xrel", 0.42, 0.15, "SAMPLE", "RELEASE", "BODY"),
    # M3 and M4 share the SAMPLE stripe, mirrored about it
    ("xm3_xm4", "sampler", 1.0, 2.0, 2, ("TANKP", "SAMPLE", "TANKN", "TANKN", "TANKP")),
]

# The mirror units are alike, with XPO at the centre of XPA and XPB. XPC
# at the right end keeps CASBIAS off the track order that the left end
# sets, where XKICK, XKUP and XPA1 meet across the channel.
DET_ROWP = [
    pfet("xpa1", 2, 4, "NGATE", "PGATE", "VDDD", 2, True),
    pfet("xpb1", 2, 4, "PGATE", "PGATE", "VDDD", 2, True),
    pfet("xpo", 2, 4, "CEILING", "PFILT", "VDDD", 2, True),
    pfet("xpb2", 2, 4, "PGATE", "PGATE", "VDDD", 2, True),
    pfet("xpa2", 2, 4, "NGATE", "PGATE", "VDDD", 2, True),
    pfet("xpc", 0.5, 4, "CASBIAS", "PGATE", "VDDD", 1, True),
]


# output gate filter and its bypass, above the pfet row
DET_XPR   = nfet("xpr", 0.42, 10, "PFILT", "VDDD", "PGATE", 1, True)
DET_XBYP  = pfet("xbyp", 2, 0.35, "PGATE", "BYPG", "PFILT", 1, True)
DET_XDCLR = nfet("xdclr", 0.42, 0.15, "VSS", "PRESET", "BYPG")
DET_XDR2  = pfet("xdr2", 0.42, 20, "BYPM", "VSS", "BYPG", 1, True)
DET_XDR1  = pfet("xdr1", 0.42, 20, "BYPM", "VSS", "RELEASE", 1, True)
DET_CAP   = 10.0         # side of xcf1, xcf2 and xdc


def det_resistor_nets(order):
    """Top and bottom net of each column of the resistor array.

    RS is two strings of three that start from DEGEN in the two middle
    columns of its six and end on VSS in the outer ones. RA and RB run
    from the right, so that DIODE, the node that must stay light, ends at
    the left beside XMD1."""
    counts = {"A": 13, "B": 16}
    ends = {"A": ("CEILING", "DIODE"), "B": ("CEILING", "VSS")}
    rs = [("DS2", "VSS"), ("DS2", "DS1"), ("DEGEN", "DS1"),
          ("DEGEN", "DS4"), ("DS5", "DS4"), ("DS5", "VSS")]
    number = {}
    for kind in "AB":
        places = [i for i, unit in enumerate(order) if unit == kind]
        places.reverse()
        for k, i in enumerate(places, 1):
            number[i] = k
    columns = []
    for i, kind in enumerate(order):
        if kind == "D":
            columns.append(("VSS", "VSS"))
            continue
        if kind == "S":
            columns.append(rs[order[:i].count("S")])
            continue
        k = number[i]
        node = lambda j: (ends[kind][0] if j == 0 else ends[kind][1] if j == counts[kind]
                          else "D%s%d" % (kind, j))
        if k % 2:
            columns.append((node(k - 1), node(k)))
        else:
            columns.append((node(k), node(k - 1)))
    return columns


def draw_detector(layout):
    d = Drawing(layout, "vco_detector")
    order = "DSSSSSSD" + det_ratio_order() + "D"
    columns = det_resistor_nets(order)
    x_res = 1.6
    xs = [x_res + i * DET_PITCH for i in range(len(order))]
    row1, _ = det_place(DET_ROW1, 0.6)
    rowm, wells = det_place(DET_ROWM, 0.6)
    rowp, _ = det_place(DET_ROWP, 0.8)
    right = snap(max(xs[-1] + 1.4, rowm[-1]["x1"] + 1.0, rowp[-1]["x1"] + 1.0))
    hold_x = snap(right - DET_HOLD - 2 * CAPM_M3)
    island = [device for device in rowm if device["kind"].startswith("pfet")]
    finger = {id(row): max(device["w"] / device["nf"] for device in row)
              for row in (row1, rowm, rowp, island)}

    # Filter row: XPR and XBYP either side of XPO's gate, so that their
    # PFILT stripes straddle it, and XBYP's gate is contacted on its far
    # side, away from PFILT. XPR is an nfet in the substrate left of XBYP's
    # n-well finger, with its gate bar below it, tied down to the pfet
    # row's VDDD rail, and its own substrate tap at its left end. XDCLR takes PRESET from a riser over XPB2 and
    # the XDR pair lies right of it, with RELEASE rising under XDR1.
    gate_x = {device["name"]: device["gates"][0] for device in rowp}
    unit = {device["name"]: device for device in rowp}
    trial = det_at(DET_XPR, 0.0)
    trial_byp = det_at(DET_XBYP, trial["x1"] + DET_GAP)
    xpr = det_at(DET_XPR, snap(gate_x["xpo"] - (trial["stripes"][1] + trial_byp["stripes"][0]) / 2))
    xbyp = det_at(DET_XBYP, xpr["x1"] + DET_GAP)
    xbyp["gates"] = [xbyp["x1"] + 0.4]
    preset_x = snap(unit["xpb2"]["x0"] + 1.25)
    xdclr = det_at(DET_XDCLR, preset_x + 0.4)
    xdr2 = det_at(DET_XDR2, snap(xdclr["x1"] + 0.77))
    xdr1 = det_at(DET_XDR1, xdr2["x0"])
    release_x = xdr1["stripes"][0]
    caps = []
    x = 0.9
    for name, gate in (("xcf1", "PFILT"), ("xcf2", "PFILT"), ("xdc", "BYPG")):
        caps.append(det_at(pfet(name, DET_CAP, DET_CAP, "VDDD", gate, "VDDD", 1, True), x))
        x = caps[-1]["x1"] + DET_GAP
    filter_row = [xpr, xbyp, xdclr, xdr2]

    # ------------------------------------------------------------------
    # Channels
    # ------------------------------------------------------------------
    # low and mid lie below and above the resistor array, one and two above
    # the beta row and the small nfets. The met3 risers run over the RS end
    # of the array, except CEILING's, which rises beside the hold capacitor.
    low, mid, one, two = Channel(), Channel(), Channel(), Channel()
    risers = {"DIODE": (low, one), "DEGEN": (mid, one), "CEILING": (mid, two),
              "NGATE": (one, two), "BDRAIN": (one, two)}
    # CEILING rises clear of the hold capacitor's plate and of BODY's stack
    riser_x = {"DIODE": 2.2, "DEGEN": 3.4, "NGATE": 4.6, "BDRAIN": 5.8, "CEILING": 17.8}
    for net, pair in risers.items():
        for channel in pair:
            channel.add(net, riser_x[net], "riser", layer="met3")
    for channel, devices, side in ((one, row1, "below"), (two, rowm, "below"),
                                   (two, rowp, "above")):
        for device in devices:
            for net, x, role in det_pins(device):
                if net not in ("VSS", "VDDD", "PFILT"):
                    channel.add(net, x, side)
    for x, (top, bottom) in zip(xs, columns):
        mid.add(top, x, "below")
        low.add(bottom, x, "above")
    for x in (x_res - 0.9, right - 0.3):
        mid.add("VSS", x, "above")
        low.add("VSS", x, "below")
    for net in ("VPRE", "PRESET", "ON"):
        two.add(net, 0.35, "edge")
    for net in ("TANKN", "TANKP"):
        two.add(net, right, "edge")
    # the island's VDDD rises from its tap left of XKUP, and meets the pfet
    # row's rail, which drops at the left end of the row
    island_riser = wells[0] + 0.9
    two.add("VDDD", island_riser, "below")
    two.add("VDDD", 0.5, "above")
    # BODY leaves channel two in met4 for the hold capacitor, left of its plate
    two.add("BODY", hold_x - 2.0, "edge", layer="met4")
    # PRESET and RELEASE rise in met3 to the filter row
    for net, x in (("PRESET", preset_x), ("RELEASE", release_x)):
        two.add(net, x, "riser", layer="met3")
    for channel in (low, mid, one, two):
        channel.plan()

    # ------------------------------------------------------------------
    # Heights
    # ------------------------------------------------------------------
    total = DET_RES_LEN + 0.16 + 2 * RES_HEAD
    rail_low = (0.3, 0.3 + RING_WIDTH)
    low_y = rail_low[1] + 0.2
    y_res = low_y + low.height() + 0.2
    mid_y = y_res + total + 0.2
    rail1 = (mid_y + mid.height() + 0.2, mid_y + mid.height() + 0.2 + RING_WIDTH)
    y_top1 = rail1[1] + 1.0 + finger[id(row1)]
    one_y = y_top1 + BAR_GAP + GATE_BAR + 0.35
    railm = (one_y + one.height() + 0.2, one_y + one.height() + 0.2 + RING_WIDTH)
    y_topm = railm[1] + 1.0 + finger[id(rowm)]
    two_y = y_topm + BAR_GAP + GATE_BAR + 0.35
    y_botp = two_y + two.height() + 0.35 + GATE_BAR + BAR_GAP
    # the rail clears the lvtn of the pfet row
    railp = (y_botp + finger[id(rowp)] + 0.9, y_botp + finger[id(rowp)] + 0.9 + RING_WIDTH)
    tap_island = (y_topm - finger[id(island)] - 0.5 - RING_WIDTH, y_topm - finger[id(island)] - 0.5)

    # ------------------------------------------------------------------
    # Resistor array
    # ------------------------------------------------------------------
    heads = [d.resistor(x, y_res, 0.35, DET_RES_LEN, implants=False) for x in xs]
    d.box("rpm", xs[0] - 0.375, y_res - RES_RPM, xs[-1] + 0.375, y_res + total + RES_RPM)
    d.box("psdm", xs[0] - 0.285, y_res - RES_PSDM, xs[-1] + 0.285, y_res + total + RES_PSDM)
    d.box("npc", xs[0] - 0.275, y_res - RES_NPC, xs[-1] + 0.275, y_res + total + RES_NPC)
    for (lower, upper) in heads:
        for x, y in (lower, upper):
            d.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            d.box("met1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)

    # ------------------------------------------------------------------
    # Device rows
    # ------------------------------------------------------------------
    for device in row1:
        det_draw(d, device, y_top1, "up", one, "VSS", rail1[0])
    for device in rowm:
        if device in island:
            det_draw(d, device, y_topm, "up", two, "VDDD", tap_island[0])
        else:
            det_draw(d, device, y_topm, "up", two, "VSS", railm[0])
    for device in rowp:
        det_draw(d, device, y_botp, "down", two, "VDDD", railp[1], skip=("PFILT",))

    # one npc strip along each row's gate bars, since the bars' own npc
    # leaves gaps under the 0.27 um spacing
    for devices, bar_low in ((row1, y_top1 + BAR_GAP), (rowm, y_topm + BAR_GAP),
                             (rowp, y_botp - BAR_GAP - GATE_BAR)):
        d.box("npc", devices[0]["x0"] - 0.7, bar_low - 0.1,
              devices[-1]["x1"], bar_low + GATE_BAR + 0.1)

    # ------------------------------------------------------------------
    # Rails and wells
    # ------------------------------------------------------------------
    p_right = rowp[-1]["x1"] + 0.5
    det_rail(d, 0.3, right, rail_low[0])
    det_rail(d, 0.3, right, rail1[0])
    det_rail(d, 0.3, right, railm[0])
    det_rail(d, 0.3, p_right, railp[0], kind="n")
    d.box("nwell", 0.1, y_botp - BAR_GAP - GATE_BAR - 0.3, p_right + NWELL_ENC + 0.2,
          railp[1] + NWELL_ENC)
    d.box("met1", right - 0.43, rail_low[0], right - 0.17, railm[1])

    # The island's n-well keeps 0.34 um from the nfet diffusions beside it
    # and clears the substrate rail below.
    det_rail(d, wells[0] + 0.6, wells[1] + 0.5, tap_island[0], kind="n")
    d.box("nwell", wells[0] + 0.4, tap_island[0] - 0.2, wells[1] + 0.7, y_topm + 0.2)

    # ------------------------------------------------------------------
    # Channels
    # ------------------------------------------------------------------
    # Each riser is two met3 pieces, one from each channel, which overlap at
    # the foot of the upper channel.
    ends = {"DIODE": one_y + 0.2, "DEGEN": one_y + 0.2, "CEILING": two_y + 0.2}
    for pin in low.pins:
        pin["y"] = {"above": heads[0][0][1], "below": rail_low[0]}.get(pin["side"])
    for pin in mid.pins:
        pin["y"] = {"below": heads[0][1][1], "above": rail1[1]}.get(pin["side"])
    for pin in low.pins + mid.pins:
        if pin["side"] == "riser":
            pin["y"] = ends[pin["net"]]
    for pin in one.pins:
        if pin["side"] == "riser":
            pin["y"] = one_y if pin["net"] in ("DIODE", "DEGEN") else two_y + 0.2
    y_up = y_botp + finger[id(rowp)] / 2
    for pin in two.pins:
        if pin["side"] == "riser":
            pin["y"] = y_up if pin["net"] in ("PRESET", "RELEASE") else two_y
        elif pin["net"] == "VDDD":
            pin["y"] = tap_island[0] if pin["side"] == "below" else railp[1]
    low.draw(d, low_y)
    mid.draw(d, mid_y)
    one.draw(d, one_y)
    two.draw(d, two_y)

    # ------------------------------------------------------------------
    # Output gate filter
    # ------------------------------------------------------------------
    # The filter row faces up into channel three, all but XPR, and the
    # capacitors face down into it from a well of their own. PFILT, PGATE, PRESET and
    # RELEASE come up from the pfet row in met2 and land on their stripes
    # or pads, so that only VSS, BYPG and PFILT's link to the capacitors
    # run in the channel. No met3 is used above the pfet row, because the
    # core's control lines cross there. XDR1 lies under XDR2 with its gate
    # bar between them.
    three = Channel()
    finger_b = max(device["w"] / device["nf"] for device in filter_row)
    y_b = railp[1] + 0.9 + finger_b
    y_dr1 = y_b - 1.5
    det_draw(d, xpr, y_b - DET_XPR[2], "down", three, None, None,
             skip=("PGATE", "PFILT", "VDDD"))
    det_draw(d, xbyp, y_b, "up", three, None, None, skip=("PGATE",))
    det_draw(d, xdclr, y_b, "up", three, None, None, skip=("PRESET",))
    det_draw(d, xdr2, y_b, "up", three, None, None, skip=("BYPM",))
    det_draw(d, xdr1, y_dr1, "up", three, None, None, skip=("VSS", "RELEASE", "BYPM"))
    three.add("VSS", right - 0.3, "below", railm[1])
    pfilt_pin = xpr["stripes"][1]
    three.add("PFILT", pfilt_pin, "below", y_b)
    xpr_tap = snap(xpr["x0"] - 0.95)
    three.add("VSS", xpr_tap, "below", y_b - 0.21)
    bypg_pin = snap(caps[2]["x0"] + 1.0)
    three.add("PFILT", pfilt_pin, "above")
    three.add("BYPG", bypg_pin, "above")
    three.plan()
    three_y = y_b + BAR_GAP + GATE_BAR + 0.35
    y_c = three_y + three.height() + 0.35 + GATE_BAR + BAR_GAP
    rail_top = (y_c + DET_CAP + 0.9, y_c + DET_CAP + 0.9 + RING_WIDTH)

    # rising nets: pads in the pfet row, or the foot of a met3 riser
    y_pad = y_botp - BAR_GAP - GATE_BAR / 2
    y_jumper = y_b - 0.21
    y_release = y_dr1 - 0.21
    y_preset = y_b + BAR_GAP + GATE_BAR / 2
    d.stack(gate_x["xpo"], y_pad, "met1", "met2")
    d.box("met2", gate_x["xpo"] - 0.15, y_pad, gate_x["xpo"] + 0.15, y_jumper)
    # PGATE's jumper from XPB1 crosses XPR's gate in met2 alone
    for x1, x2, stacks in ((gate_x["xpb1"], xpr["stripes"][0], (xpr["stripes"][0],)),
                           (xbyp["stripes"][1], gate_x["xpb2"], (xbyp["stripes"][1], gate_x["xpb2"])),
                           (xpr["stripes"][1], xbyp["stripes"][0], (xpr["stripes"][1], xbyp["stripes"][0]))):
        d.box("met2", x1, y_jumper - 0.15, x2, y_jumper + 0.15)
        for x in stacks:
            d.stack(x, y_jumper, "met1", "met2")
    for x in (gate_x["xpb1"], gate_x["xpb2"]):
        d.stack(x, y_pad, "met1", "met2")
        d.box("met2", x - 0.15, y_pad, x + 0.15, y_jumper)
    for x, y in ((preset_x, y_preset), (release_x, y_release)):
        d.stack(x, y_up, "met2", "met3")
        d.box("met2", x - 0.15, y_up, x + 0.15, y)
        d.stack(x, y, "met1", "met2")

    # npc strip along the filter row's upper bars
    d.box("npc", xbyp["x0"], y_b + BAR_GAP - 0.1, xdr2["x1"], y_b + BAR_GAP + GATE_BAR + 0.1)

    # XPR's gate down to the VDDD rail, and its substrate tap up to VSS in
    # channel three
    x = xpr["gates"][0]
    d.box("met1", x - 0.13, railp[0], x + 0.13, y_b - DET_XPR[2] - BAR_GAP - GATE_BAR / 2)
    x = xpr_tap
    tap = (x - 0.4, y_b - 0.415, x + 0.4, y_b - 0.005)
    d.tap(*tap)
    d.box("mcon", x - 0.085, tap[1] + 0.12, x + 0.085, tap[3] - 0.12)
    d.box("met1", x - 0.15, tap[1] + 0.05, x + 0.15, tap[3] - 0.05)

    # XDR1's gate joins XDR2's at their pads, and BYPM joins their right
    # stripes
    x = xdr2["gates"][0]
    d.box("met1", x - 0.15, y_dr1 + BAR_GAP, x + 0.15, y_b + BAR_GAP + GATE_BAR)
    x = xdr2["stripes"][1]
    d.box("met1", x - 0.13, y_dr1 - DET_XDR1[2] - 0.1, x + 0.13, y_b + 0.1)

    # XDCLR's substrate tap, below it and joined to its VSS stripe in li
    tap = (xdclr["x0"], y_b - 1.56, xdclr["x0"] + 0.7, y_b - 1.56 + RING_WIDTH)
    d.tap(*tap)
    x = xdclr["stripes"][1]
    d.box("li", x - 0.085, tap[1], x + 0.085, y_b - 0.4)

    # The filter row's pfets sit in two n-well fingers that rise from the
    # pfet row's well, and XDCLR and its tap in the substrate between them.
    for device in (xbyp, xdr2):
        d.box("nwell", device["x0"] - 0.2, railp[1] - 0.1, device["x1"] + 0.2, y_b + 0.2)

    # MOS capacitors, facing down, with their VDDD stripes up to the top
    # rail. XCF1's bar is joined to XCF2's, which takes PFILT.
    bars = []
    for cap in caps:
        mos = d.mos(cap["x0"], y_c, cap["kind"], DET_CAP, DET_CAP, 1, bar="bottom")
        d.box("lvtn", cap["x0"] - LVTN_ENC, y_c - LVTN_ENC - 0.7,
              cap["x1"] + LVTN_ENC, y_c + DET_CAP + LVTN_ENC + 0.7)
        for x in mos["stripes"]:
            d.box("met1", x - 0.13, y_c + DET_CAP, x + 0.13, rail_top[1])
        bars.append(mos["bar"])
    bar_y = (bars[0][1], bars[0][3])
    for layer, grow in (("poly", 0.0), ("li", 0.0), ("npc", 0.1)):
        d.box(layer, bars[0][2], bar_y[0] - grow, bars[1][0], bar_y[1] + grow)
    middle = (bar_y[0] + bar_y[1]) / 2
    for x in (pfilt_pin, bypg_pin):
        d.box("mcon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
        d.box("met1", x - 0.15, middle - 0.16, x + 0.15, middle + 0.16)
    for pin in three.pins:
        if pin["side"] == "above":
            pin["y"] = middle
    det_rail(d, 0.3, caps[-1]["x1"] + 0.2, rail_top[0], kind="n")
    d.box("nwell", 0.1, y_c - BAR_GAP - GATE_BAR - 0.35, caps[-1]["x1"] + 0.4,
          rail_top[1] + NWELL_ENC)
    # the top rail meets the pfet row's rail in met1 at the left edge
    d.box("met1", 0.37, railp[0], 0.63, rail_top[1])
    three.draw(d, three_y)

    # ------------------------------------------------------------------
    # Hold capacitor
    # ------------------------------------------------------------------
    # Its met3 plate reaches down over the beta row's tap rail, where via
    # stacks tie it to VSS outside the capm. BODY comes down to the top
    # plate in met4 from its stack in channel two.
    cap_y = rail1[1] + 0.8
    d.box("met3", hold_x, rail1[0] - 0.1, right, cap_y + DET_HOLD + CAPM_M3)
    d.mim(hold_x + CAPM_M3, cap_y, DET_HOLD)
    for i in range(6):
        d.stack(hold_x + 2.0 + i * 4.4, sum(rail1) / 2, "met1", "met3")
    body_y = two.y("BODY")
    d.box("met4", hold_x - 2.25, cap_y + DET_HOLD - 2.0, hold_x + 2.0, body_y + 0.25)
    middle = hold_x + CAPM_M3 + DET_HOLD / 2
    d.pin("met4", "BODY", middle - 2.0, cap_y + 2.0, middle + 2.0, cap_y + DET_HOLD - 2.0)

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------
    for net in ("VPRE", "PRESET", "ON"):
        y = two.y(net)
        d.pin("met2", net, 0.0, y - 0.15, 0.8, y + 0.15)
    for net in ("TANKN", "TANKP"):
        y = two.y(net)
        d.pin("met2", net, right - 0.45, y - 0.15, right + 0.35, y + 0.15)
    d.pin("met1", "VSS", 0.3, rail_low[0], 4.3, rail_low[1])
    d.pin("met1", "VDDD", 0.3, railp[0], 4.3, railp[1])
    # VDD has no device in the detector; it is a labelled stub for the level above
    d.pin("met2", "VDD", 0.5, railp[1] + 0.5, 1.7, railp[1] + 0.9)
    return d


# ==============================================================================
# hebvco_core
# ==============================================================================
# The tank sits at the bottom with its axis on the core's axis (x = 0). The
# pair and segment island is turned a quarter (R270) so that its TANKP and
# TANKN buses run upright under the two trunks, and the bias is turned the
# same way above the island's SRC end. The buffer sits on the axis below
# the top edge. The detector's slot is right of the island.

CORE_HALF    = 75.0               # x -75 .. 75
ISLAND_Y     = 107.6              # vco_pair origin after the turn
ISLAND_X     = -2.5               # row centre on the axis
TRUNK        = (1.2, 6.0)         # |x| of the TANKP / TANKN trunks, met4 + met5
SLOT         = (15.0, 53.55, 75.0, 135.5)   # vco_detector, 6.7 um from the island's DNW
DETECTOR     = (15.25, 53.725)    # lower left corner of the mirrored detector
HOLD         = (51.8, 0.5, 22.5, 52.5)     # xhold capm: x, y, width, height
HOLD_ROUTE   = (39.5, 62.0, 61.5) # BODY to xhold: x of the drop from the top plate, y, x
DETECTOR_JOG = 11.5               # x of TANKP's met3 drop to its pin

# bus lines over the bias (y above ISLAND_Y)
LINE_VDDD    = 11.0
LINE_ON      = 14.6
# left side verticals (x)
LEFT_VDD     = -62.0
LEFT_VDDD    = -58.0
LEFT_B2      = -53.5
LEFT_VSS     = (-69.0, -66.0)
LEFT_ON      = -16.0
LEFT_PRESET  = -18.0
LEFT_VDD_BUF = -20.0
PORT_ORDER   = ("TANKP", "TANKN", "VTUNE", "B2", "B1", "B0", "ON", "PRESET",
                "OUTP", "OUTN", "VDD", "VDDD", "VSS")


def leaf_pin(drawing, name, trans):
    """Layer and placed pin box of one port of a leaf."""
    for layer, (text, pin) in drawing.pin_index.items():
        for shape in drawing.cell.shapes(text).each():
            if not (shape.is_text() and shape.text_string == name):
                continue
            point = shape.dtext.trans.disp
            for candidate in drawing.cell.shapes(pin).each():
                box = candidate.dbox
                if box.contains(db.DPoint(point.x, point.y)):
                    placed = trans * box
                    return layer, (placed.left, placed.bottom, placed.right, placed.top)
    raise KeyError("%s has no pin %s" % (drawing.cell.name, name))


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def draw_core(layout):
    d = Drawing(layout, "hebvco_core")
    ports = {}
    leaves = {name: CELLS[name](layout) for name in
              ("vco_tank", "vco_pair", "vco_segment", "vco_bias", "vco_buffer")}

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------
    turn = db.DTrans.R270
    place = {"vco_tank": db.DTrans(db.DTrans.R0, db.DVector(0, 0)),
             "vco_pair": db.DTrans(turn, db.DVector(ISLAND_X, ISLAND_Y)),
             "vco_segment": db.DTrans(turn, db.DVector(ISLAND_X, ISLAND_Y))}

    # the bias's SRC plate overlaps the end of the pair's SRC strap by 0.5 um
    _, pair_src = leaf_pin(leaves["vco_pair"], "SRC", place["vco_pair"])
    _, bias_src = leaf_pin(leaves["vco_bias"], "SRC", db.DTrans(turn, db.DVector(0, 0)))
    place["vco_bias"] = db.DTrans(turn, db.DVector(pair_src[0] - bias_src[0],
                                                   pair_src[3] - 0.5 - bias_src[1]))
    bias_top = (place["vco_bias"] * leaves["vco_bias"].cell.dbbox()).top
    buffer_y = snap(bias_top + 2.5 - leaves["vco_buffer"].cell.dbbox().bottom)
    place["vco_buffer"] = db.DTrans(db.DTrans.R0, db.DVector(0, buffer_y))
    top = snap(buffer_y + leaves["vco_buffer"].cell.dbbox().top + 0.8)

    for name, trans in place.items():
        d.cell.insert(db.DCellInstArray(leaves[name].cell.cell_index(), trans))

    def pin(cell, name):
        return leaf_pin(leaves[cell], name, place[cell])[1]

    def hline(layer, x1, x2, y, width):
        d.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(layer, x, y1, y2, width):
        d.box(layer, x - width / 2, y1, x + width / 2, y2)

    # ------------------------------------------------------------------
    # TANKP and TANKN trunks
    # ------------------------------------------------------------------
    tank_pin = pin("vco_tank", "TANKP")
    for side, name in ((-1, "TANKP"), (1, "TANKN")):
        x1, x2 = sorted((side * TRUNK[0], side * TRUNK[1]))
        for metal in ("met4", "met5"):
            d.box(metal, x1, tank_pin[1], x2, top)
        d.cuts("via4", x1, tank_pin[1], x2, top, 0.4, 1.6)
        ports[name] = ("met5", x1, top - 1.6, x2, top)

        # drains: met3 over the island's bus, joined down to it and up to
        # the trunk along its whole length
        bus = pin("vco_pair", name)
        strip = (bus[0], ISLAND_Y - 34.9, bus[2], ISLAND_Y + 0.3)
        d.box("met3", *strip)
        d.cuts("via2", *strip, 0.15)
        d.cuts("via3", *strip, 0.15)

    # ------------------------------------------------------------------
    # SRC joint and footer VSS
    # ------------------------------------------------------------------
    d.box("met3", pair_src[0], pair_src[3] - 1.0, pair_src[2], pair_src[3] + 1.0)
    _, rail = leaf_pin(leaves["vco_bias"], "VSS", place["vco_bias"])
    vss_low, vss_high = rail[1], rail[3]
    # met2 and met3 are kept out from under the TANKP trunk, so that the
    # plate loads both tank nodes alike
    plate_x = -13.0
    plate_end = -TRUNK[1] - 0.6
    d.box("met1", plate_x, vss_low, rail[2], vss_high)
    d.box("met2", plate_x, vss_low, plate_end, vss_high)
    d.box("met3", plate_x, vss_low, plate_end, vss_low + 3.0)
    d.cuts("via", plate_x, vss_low, plate_end, vss_high, 0.1)
    d.cuts("via2", plate_x, vss_low, plate_end, vss_low + 3.0, 0.15)
    d.cuts("via3", plate_x, vss_low, plate_end, vss_low + 3.0, 0.15)
    vss_top = vss_high - 0.4
    d.box("met4", -CORE_HALF, vss_low, -TRUNK[1] - 0.6, vss_top)
    ports["VSS"] = ("met4", -CORE_HALF, vss_low, -CORE_HALF + 2.0, vss_top)

    # ------------------------------------------------------------------
    # Bias lines to the left edge and the detector's slot
    # ------------------------------------------------------------------
    slot_x = SLOT[0]
    preset = middle(pin("vco_bias", "PRESET"))
    vpre = middle(pin("vco_bias", "VPRE"))
    on_bias = middle(pin("vco_bias", "ON"))
    vdd_bias = middle(pin("vco_bias", "VDD"))
    vddd_stub = pin("vco_bias", "VDDD")

    # PRESET: met2 from the edge, met3 over the bias
    d.stack(preset[0], preset[1], "met2", "met3")
    hline("met2", -CORE_HALF, LEFT_PRESET, preset[1], 0.5)
    d.stack(LEFT_PRESET, preset[1], "met2", "met3")
    hline("met3", LEFT_PRESET, slot_x, preset[1], 0.5)
    ports["PRESET"] = ("met2", -CORE_HALF, preset[1] - 0.25, -CORE_HALF + 1.0, preset[1] + 0.25)

    # VPRE to the slot
    d.stack(vpre[0], vpre[1], "met2", "met3")
    hline("met3", vpre[0], slot_x, vpre[1], 0.5)

    # VDDD from the left vertical, with the bias's stub
    vddd_y = ISLAND_Y + LINE_VDDD
    hline("met3", LEFT_VDDD - 1.0, slot_x, vddd_y, 1.0)
    vline("met2", middle(vddd_stub)[0], vddd_stub[1], vddd_y + 0.25, 0.4)
    d.stack(middle(vddd_stub)[0], vddd_y, "met2", "met3")

    # ON: met2 from the edge to the left vertical, met3 on to the slot, and
    # met2 up from the bias's pad to the buffer's
    on_y = ISLAND_Y + LINE_ON
    hline("met2", -CORE_HALF, LEFT_ON, on_y, 0.5)
    d.stack(LEFT_ON, on_y, "met2", "met3")
    hline("met3", LEFT_ON, slot_x, on_y, 0.5)
    ports["ON"] = ("met2", -CORE_HALF, on_y - 0.25, -CORE_HALF + 1.0, on_y + 0.25)
    on_buffer = pin("vco_buffer", "ON")
    vline("met2", on_bias[0], on_bias[1], middle(on_buffer)[1] + 0.25, 0.5)
    hline("met2", middle(on_buffer)[0], on_bias[0] + 0.25, middle(on_buffer)[1], 0.5)
    d.stack(on_bias[0], on_y, "met2", "met3")

    # VDD from the edge to the slot, down to the bias's divider and on in
    # met1 to the island's n-well ring
    vdd_y = vdd_bias[1]
    hline("met3", -CORE_HALF, slot_x, vdd_y, 1.0)
    ports["VDD"] = ("met3", -CORE_HALF, vdd_y - 0.5, -CORE_HALF + 1.0, vdd_y + 0.5)
    d.stack(vdd_bias[0], vdd_y, "met1", "met3")
    ring_x = 7.81
    vline("met1", ring_x, ISLAND_Y + 3.25, vdd_y + 0.2, 0.5)

    # ------------------------------------------------------------------
    # Buffer supplies and outputs
    # ------------------------------------------------------------------
    vdd_buffer = pin("vco_buffer", "VDD")
    vdd_buffer_y = middle(vdd_buffer)[1]
    vline("met2", LEFT_VDD_BUF, vdd_y - 0.25, vdd_buffer_y + 0.25, 0.5)
    d.stack(LEFT_VDD_BUF, vdd_y, "met2", "met3")
    hline("met2", LEFT_VDD_BUF, vdd_buffer[0] + 0.4, vdd_buffer_y, 0.5)
    d.stack(vdd_buffer[0] + 0.3, vdd_buffer_y, "met1", "met2")

    vss_buffer = pin("vco_buffer", "VSS")
    vss_buffer_y = middle(vss_buffer)[1]
    d.box("met1", plate_x, vss_buffer[1], vss_buffer[0] + 0.2, vss_buffer[3])
    d.stack(plate_x + 0.5, vss_buffer_y, "met1", "met4")
    d.box("met4", plate_x, vss_top - 1.0, plate_x + 2.0, vss_buffer_y + 0.3)

    vddd_buffer = pin("vco_buffer", "VDDD")
    vddd_buffer_y = middle(vddd_buffer)[1]
    hline("met2", vddd_buffer[0], 10.75, vddd_buffer_y, 0.4)
    vline("met2", 10.5, vddd_y, vddd_buffer_y + 0.2, 0.5)
    d.stack(10.5, vddd_y, "met2", "met3")

    for name in ("OUTN", "OUTP"):
        x, y = middle(pin("vco_buffer", name))
        d.stack(x, y, "met2", "met3")
        vline("met3", x, y - 0.25, top, 0.5)
        ports[name] = ("met3", x - 0.25, top - 1.0, x + 0.25, top)

    # ------------------------------------------------------------------
    # BODY to the slot
    # ------------------------------------------------------------------
    body_y = ISLAND_Y - 17.0
    body_x = 6.505
    d.stack(body_x, body_y, "met1", "met2")
    hline("met2", body_x, slot_x, body_y, 0.5)

    # ------------------------------------------------------------------
    # Segment logic: ON, B2, VDDD and VSS
    # ------------------------------------------------------------------
    on_segment = middle(pin("vco_segment", "ON"))
    b2_segment = middle(pin("vco_segment", "B2"))
    vddd_segment = pin("vco_segment", "VDDD")
    vss_segment = pin("vco_segment", "VSS")

    hline("met2", LEFT_ON, on_segment[0], on_segment[1], 0.5)
    vline("met2", LEFT_ON, on_segment[1] - 0.25, on_y + 0.25, 0.5)

    d.stack(b2_segment[0], b2_segment[1], "met2", "met3")
    hline("met3", LEFT_B2, b2_segment[0], b2_segment[1], 0.5)

    segment_vddd_y = vddd_segment[3] - 0.5
    hline("met3", LEFT_VDDD - 1.0, middle(vddd_segment)[0], segment_vddd_y, 0.6)
    d.stack(middle(vddd_segment)[0], segment_vddd_y, "met1", "met3")

    tank_vss_y = leaves["vco_tank"].cell.dbbox().top - 0.505
    vline("met1", middle(vss_segment)[0], tank_vss_y, vss_segment[1] + 0.5, 0.41)
    d.stack(middle(vss_segment)[0], tank_vss_y, "met1", "met2")

    # ------------------------------------------------------------------
    # Left verticals and the tank's supplies and band bit 2
    # ------------------------------------------------------------------
    vddd_tank = pin("vco_tank", "VDDD")
    vdd_tank = pin("vco_tank", "VDD")
    b2_tank = pin("vco_tank", "B2")
    left_tank = leaves["vco_tank"].cell.dbbox().left

    # VDDD: met4 from the edge into the drivers' rail, met3 up the left side
    y = middle(vddd_tank)[1]
    x = vddd_tank[0] + 0.6
    hline("met4", -CORE_HALF, x + 0.25, y, 1.0)
    d.stack(x, y, "met2", "met4")
    ports["VDDD"] = ("met4", -CORE_HALF, y - 0.5, -CORE_HALF + 1.0, y + 0.5)
    vline("met3", LEFT_VDDD, y - 0.5, vddd_y + 0.5, 2.0)
    d.cuts("via3", LEFT_VDDD - 1.0, y - 0.5, LEFT_VDDD + 1.0, y + 0.5, 0.15)

    # VDD: met4 into the rail, met3 up the left side
    y_vdd = y + 2.7
    x = vdd_tank[0] + 0.6
    hline("met4", LEFT_VDD - 1.0, x + 0.25, y_vdd, 1.0)
    vline("met4", x, middle(vdd_tank)[1], y_vdd + 0.5, 0.5)
    d.stack(x, middle(vdd_tank)[1], "met2", "met4")
    vline("met3", LEFT_VDD, y_vdd - 0.5, vdd_y + 0.5, 2.0)
    d.cuts("via3", LEFT_VDD - 1.0, y_vdd - 0.5, LEFT_VDD + 1.0, y_vdd + 0.5, 0.15)

    # B2: met4 from the tank's input column, met3 up the left side
    x, y = middle(b2_tank)[0], 4.0
    d.stack(x, y, "met1", "met4")
    hline("met4", LEFT_B2 - 0.5, x + 0.25, y, 1.0)
    vline("met3", LEFT_B2, y - 0.5, b2_segment[1] + 0.25, 1.0)
    d.cuts("via3", LEFT_B2 - 0.5, y - 0.5, LEFT_B2 + 0.5, y + 0.5, 0.15)

    # VSS: met4 from the footer's plate down the left side to the tank's ring
    ring_left = left_tank + 0.505
    d.box("met4", LEFT_VSS[0], 19.0, LEFT_VSS[1], vss_low + 1.0)
    d.box("met4", LEFT_VSS[0], 19.0, ring_left + 0.25, 21.0)
    d.stack(ring_left, 20.0, "met2", "met4")

    # ------------------------------------------------------------------
    # Detector
    # ------------------------------------------------------------------
    # Mirrored, so that its tank inputs face the island. Its control pins
    # then face the right edge, where each line from the bias drops to its
    # pin in a met2 column of its own, the lowest pin farthest out. Its
    # lower rail sits just above the tank's ring, as close as the 0.38 um
    # psdm spacing allows.
    leaves["vco_detector"] = CELLS["vco_detector"](layout)
    outline = leaves["vco_detector"].cell.dbbox()
    place["vco_detector"] = db.DTrans(db.DTrans.M90, db.DVector(DETECTOR[0] + outline.right,
                                                                DETECTOR[1] - outline.bottom))
    d.cell.insert(db.DCellInstArray(leaves["vco_detector"].cell.cell_index(),
                                    place["vco_detector"]))

    # TANKN straight from its bus, which is drawn on in met2 up to the pin's
    # line, TANKP over the end of the row and down past the TANKN line in met3
    tankn = middle(pin("vco_detector", "TANKN"))
    tankp = middle(pin("vco_detector", "TANKP"))
    bus_n = pin("vco_pair", "TANKN")
    bus_p = pin("vco_pair", "TANKP")
    d.box("met2", bus_n[0], ISLAND_Y - 1.0, bus_n[2], tankn[1] + 0.15)
    hline("met2", bus_n[0], tankn[0], tankn[1], 0.3)
    over = snap(tankn[1] + 0.7)
    x_bus = middle(bus_p)[0]
    d.box("met3", bus_p[0], ISLAND_Y, bus_p[2], over + 0.3)
    d.stack(x_bus, over, "met2", "met3")
    hline("met2", x_bus, DETECTOR_JOG, over, 0.3)
    d.stack(DETECTOR_JOG, over, "met2", "met3")
    vline("met3", DETECTOR_JOG, tankp[1], over, 0.5)
    d.stack(DETECTOR_JOG, tankp[1], "met2", "met3")
    hline("met2", DETECTOR_JOG, tankp[0], tankp[1], 0.3)

    # BODY up to met4 beside the detector and over to the hold plate
    body = middle(pin("vco_detector", "BODY"))
    d.stack(DETECTOR[0] - 1.75, body_y, "met2", "met4")
    hline("met4", DETECTOR[0] - 2.0, body[0], body_y, 1.0)

    # control lines
    edge = DETECTOR[0] + outline.width()
    lines = {"ON": on_y, "VPRE": vpre[1], "PRESET": preset[1]}
    names = sorted(lines, key=lambda name: -middle(pin("vco_detector", name))[1])
    for i, name in enumerate(names):
        x, y = middle(pin("vco_detector", name))
        line_y = lines[name]
        column = snap(edge + 0.9 * (i + 1))
        hline("met3", slot_x - 0.5, column + 0.25, line_y, 0.5)
        d.stack(column, line_y, "met2", "met3")
        vline("met2", column, y - 0.15, line_y, 0.3)
        hline("met2", x, column + 0.15, y, 0.3)

    # supplies
    x, y = middle(pin("vco_detector", "VDD"))
    hline("met3", slot_x - 0.5, x + 0.5, vdd_y, 1.0)
    d.stack(x, vdd_y, "met2", "met3")
    vline("met2", x, y, vdd_y, 0.4)
    rail = pin("vco_detector", "VDDD")
    x, y = rail[0] + 0.8, middle(rail)[1]
    hline("met3", slot_x - 0.5, x + 0.5, vddd_y, 1.0)
    d.stack(x, vddd_y, "met1", "met3")
    vline("met1", x, y, vddd_y, 0.4)

    # VSS: met1 from the detector's lower rail down to the tank's ring, at
    # x = 35 onto the ring's own stack
    rail = pin("vco_detector", "VSS")
    for x in (25.0, 45.0):
        d.stack(x, tank_vss_y, "met1", "met2")
    for x in (25.0, 35.0, 45.0):
        vline("met1", x, tank_vss_y - 0.16, rail[3], 0.26)

    # ------------------------------------------------------------------
    # Second hold capacitor
    # ------------------------------------------------------------------
    # Right of the tank, under the detector. Its met3 plate rises in tabs to
    # the detector's lower rail, where via stacks tie it to VSS. BODY comes
    # down from the detector's top plate in met4 over the resistor array,
    # clear of the tank and its trunks.
    cap_x, cap_y, cap_w, cap_l = HOLD
    d.box("met3", cap_x - CAPM_M3, cap_y - CAPM_M3, cap_x + cap_w + CAPM_M3,
          cap_y + cap_l + CAPM_M3)
    d.mim(cap_x, cap_y, cap_w, cap_l)
    rail_y = middle(rail)[1]
    for x in (54.0, 58.0, 66.0):
        d.box("met3", x - 0.4, cap_y + cap_l, x + 0.4, rail_y + 0.25)
        d.stack(x, rail_y, "met1", "met3")
    top_plate = pin("vco_detector", "BODY")
    turn_x, turn_y, drop_x = HOLD_ROUTE
    vline("met4", turn_x, turn_y - 0.5, top_plate[1] + 0.5, 1.0)
    hline("met4", turn_x - 0.5, drop_x + 0.5, turn_y, 1.0)
    vline("met4", drop_x, cap_y + cap_l - 1.0, turn_y + 0.5, 1.0)

    # ------------------------------------------------------------------
    # Band inputs and VTUNE
    # ------------------------------------------------------------------
    for name in ("B2", "B1", "B0"):
        box = pin("vco_tank", name)
        ports[name] = ("met1", *box)
    vtune = pin("vco_tank", "VTUNE")
    ports["VTUNE"] = ("met3", -1.0, vtune[1], 1.0, vtune[3])

    # labels in the subcircuit's port order
    for name in PORT_ORDER:
        d.pin(ports[name][0], name, *ports[name][1:])

    # outline, the slot included
    d.box("boundary", -CORE_HALF, 0, CORE_HALF, top)
    return d


# ==============================================================================
# Main
# ==============================================================================

CELLS = {"vco_tank": draw_tank, "vco_buffer": draw_buffer, "vco_pair": draw_pair,
         "vco_segment": draw_segment, "vco_bias": draw_bias, "vco_detector": draw_detector,
         "hebvco_core": draw_core}


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds")
    names = argv[2:] or list(CELLS)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        drawing = CELLS[name](layout)
        layout.write(str(out / (name + ".gds")))
        box = drawing.cell.dbbox()
        print("%s: %.2f x %.2f um" % (name, box.width(), box.height()))


if __name__ == "__main__":
    main(sys.argv)
