# ============================================================================
# ramp_integrator.py: gdstk layout of the ramp integrator core
# ============================================================================
import sys
from pathlib import Path

import gdstk

ROOT    = Path(__file__).resolve().parent.parent
OUTPUT  = ROOT / "build" / "gds" / "ramp_integrator.gds"
SPICE   = [ROOT / "spice" / "ramp_integrator.spice", ROOT / "spice" / "ramp_ota.spice"]
CELL    = "ramp_integrator"

# ----------------------------------------------------------------------------
# Kit layers (layer, datatype)
# ----------------------------------------------------------------------------
NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
RPM     = (86, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
LVTN    = (125, 44)
TEXT    = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------
GRID     = 0.005
SD       = 0.30     # source/drain contact region between gates
ENDCAP   = 0.13
BAR_GAP  = 0.35     # diffusion to gate bar
BAR_H    = 0.33
IMPLANT  = 0.13
LVT_EDGE = 0.25
RING_W   = 0.41
TRACK_W  = 0.32
PITCH    = 0.62     # metal2 track pitch
HEAD     = 2.08     # poly resistor head beyond the POLYRES marker
MIM_M3   = 0.30     # metal3 plate beyond capm
MIM_M4   = 0.20     # metal4 plate inside capm
MIM_VIA  = 0.40     # via3 array inside capm


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Device sizes from the schematic
# ----------------------------------------------------------------------------
def read_sizes(paths):
    """W and L (or w and l) of every instance that has them, by name."""
    sizes = {}
    for path in paths:
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            values = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:] if "=" in word)}
            if "w" in values and "l" in values:
                sizes[words[0].lower()] = (float(values["w"]), float(values["l"]))
    return sizes


def one_size(sizes, *names):
    """The common size of instances drawn as equal fingers."""
    found = {sizes[name] for name in names}
    if len(found) != 1:
        raise SystemExit(f"ramp_integrator.py: {', '.join(names)} differ in size ({found}), but are drawn as equal fingers")
    return found.pop()


SIZES = read_sizes(SPICE)

# fingers of the shared PMOS row and of the output driver
TAIL_FINGERS   = 8
OUTPUT_FINGERS = 22
DRIVER_FINGERS = 6

W_PDIODE, L_PDIODE = SIZES["xpb"]
W_TAIL,   L_TAIL   = SIZES["xpt"]
W_PSRC,   L_PSRC   = SIZES["xpo"]
W_PAIR,   L_PAIR   = one_size(SIZES, *(f"xp{side}{index}" for side in "np" for index in range(1, 5)))
W_NBIAS,  L_NBIAS  = one_size(SIZES, "xnb", "xnm")
W_LOAD,   L_LOAD   = one_size(SIZES, "xnd", "xnl")
W_DRIVER, L_DRIVER = SIZES["xno"]
W_SWN,    L_SWN    = SIZES["xsn"]
W_SWP,    L_SWP    = SIZES["xsp"]
W_RZ,     L_RZ     = SIZES["xrz"]
W_CC,     L_CC     = SIZES["xcc"]
W_CF,     L_CF     = SIZES["xcf"]

W_PROW = W_PDIODE
if {L_PDIODE, L_TAIL, L_PSRC} != {L_PDIODE} or abs(W_TAIL / TAIL_FINGERS - W_PROW) > 1e-6 \
        or abs(W_PSRC / OUTPUT_FINGERS - W_PROW) > 1e-6:
    raise SystemExit("ramp_integrator.py: xpb, xpt and xpo no longer share one finger size")


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------
class Row:
    """A row of gate fingers on one diffusion strip."""

    def __init__(self, x0, y0, width, length, nets):
        self.x0, self.y0, self.width, self.length, self.nets = x0, y0, width, length, nets
        count = len(nets) - 1
        self.x1 = snap(x0 + count * length + (count + 1) * SD)
        self.y1 = snap(y0 + width)
        self.sd = [snap(x0 + SD / 2 + index * (SD + length)) for index in range(count + 1)]
        self.gates = [snap(x0 + SD + index * (SD + length)) for index in range(count)]

    def centre(self, gate):
        return snap(self.gates[gate] + self.length / 2)


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=kind[0], texttype=kind[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """A centred array of square cuts inside a box."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    # ------------------------------------------------------------------------
    # Vias, each with its own landing pads
    # ------------------------------------------------------------------------
    def mcon(self, x, y):
        self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via1(self, x, y):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    # ------------------------------------------------------------------------
    # Wires
    # ------------------------------------------------------------------------
    def track(self, y, x0, x1):
        """Horizontal metal2 track, 0.2 um past its end points."""
        self.box(MET2, min(x0, x1) - 0.2, y - TRACK_W / 2, max(x0, x1) + 0.2, y + TRACK_W / 2)

    def riser(self, x, y0, y1, reach=None):
        """Vertical metal3 wire with a via2 at each end, optionally carried on to reach."""
        ends = (y0, y1) if reach is None else (y0, y1, reach)
        self.box(MET3, x - 0.2, min(ends) - 0.25, x + 0.2, max(ends) + 0.25)
        self.via2(x, y0)
        self.via2(x, y1)

    def strip(self, row, index, y, via=True):
        """Carry a source/drain strip on metal1 to height y, with a via1 there."""
        x = row.sd[index]
        middle = (row.y0 + row.y1) / 2
        self.box(MET1, x - 0.115, middle, x + 0.115, y + (0.16 if y > middle else -0.16))
        if via:
            self.via1(x, y)

    def column(self, x, y0, y1):
        """Vertical metal1 from a gate-bar contact at y0 to a via1 at y1."""
        self.box(MET1, x - 0.13, min(y0, y1) - 0.16, x + 0.13, max(y0, y1) + 0.16)
        self.via1(x, y1)

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    def mos(self, row, kind, lvt=False):
        """Diffusion, gates, contacts and implants of a finger row."""
        self.box(DIFF, row.x0, row.y0, row.x1, row.y1)
        self.box(NSDM if kind == "n" else PSDM, row.x0 - IMPLANT, row.y0 - IMPLANT, row.x1 + IMPLANT, row.y1 + IMPLANT)
        if lvt:
            self.box(LVTN, row.x0 - LVT_EDGE, row.y0 - LVT_EDGE, row.x1 + LVT_EDGE, row.y1 + LVT_EDGE)
        for x in row.gates:
            self.box(POLY, x, row.y0 - ENDCAP, x + row.length, row.y1 + ENDCAP)
        for x in row.sd:
            self.contacts(x, row.y0 + 0.06, row.y1 - 0.06)
        return row

    def contacts(self, x, y0, y1):
        """Licon, li, mcon and metal1 strip over one source/drain region."""
        self.cuts(LICON, x - 0.085, y0, x + 0.085, y1, 0.17, 0.17)
        count = max(1, int((y1 - y0 - 0.17) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34 + 0.17
        middle = (y0 + y1) / 2
        self.box(LI, x - 0.085, middle - span / 2 - 0.08, x + 0.085, middle + span / 2 + 0.08)
        count = max(1, int((span + 0.16 - 0.17) / 0.36 + 1e-6) + 1)
        span = (count - 1) * 0.36 + 0.17
        self.cuts(MCON, x - 0.085, middle - span / 2, x + 0.085, middle + span / 2, 0.17, 0.19)
        self.box(MET1, x - 0.115, middle - span / 2 - 0.06, x + 0.115, middle + span / 2 + 0.06)

    def bar(self, row, gates, side, x0=None, x1=None):
        """Poly bar tying gates on one side of a row; returns the bar centre height."""
        if side > 0:
            bottom = row.y1 + BAR_GAP
        else:
            bottom = row.y0 - BAR_GAP - BAR_H
        top = bottom + BAR_H
        middle = snap((bottom + top) / 2)
        for gate in gates:
            x = row.gates[gate]
            self.box(POLY, x, row.y1 if side > 0 else row.y0, x + row.length, top if side > 0 else bottom)
        left = min(row.gates[gate] for gate in gates) if x0 is None else x0
        right = max(row.gates[gate] for gate in gates) + row.length if x1 is None else x1
        self.poly_contacts(left, right, bottom, top)
        return middle

    def poly_contacts(self, left, right, bottom, top):
        """Poly strip with a row of licons under li, inside nitride poly cut."""
        self.box(POLY, left, bottom, right, top)
        middle = (bottom + top) / 2
        count = max(1, int((right - left - 0.2 - 0.17) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34 + 0.17
        centre = (left + right) / 2
        self.cuts(LICON, centre - span / 2, middle - 0.085, centre + span / 2, middle + 0.085, 0.17, 0.17)
        self.box(LI, left, middle - 0.085, right, middle + 0.085)
        self.box(NPC, centre - span / 2 - 0.1, middle - 0.185, centre + span / 2 + 0.1, middle + 0.185)

    def ring(self, x0, y0, x1, y1, kind):
        """Tap ring with full li and metal1, outer edges at the box."""
        sides = [(x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1),
                 (x0, y0 + RING_W, x0 + RING_W, y1 - RING_W), (x1 - RING_W, y0 + RING_W, x1, y1 - RING_W)]
        implant = NSDM if kind == "n" else PSDM
        for a, b, c, d in sides:
            self.box(TAP, a, b, c, d)
            self.box(LI, a, b, c, d)
            self.box(MET1, a, b, c, d)
            self.box(implant, a - IMPLANT, b - IMPLANT, c + IMPLANT, d + IMPLANT)
        inset = (RING_W - 0.17) / 2
        for a, b, c, d in sides[:2]:
            self.cuts(LICON, a + inset, b + inset, c - inset, d - inset, 0.17, 0.17)
            self.cuts(MCON, a + inset, b + inset, c - inset, d - inset, 0.17, 0.19)
        for a, b, c, d in sides[2:]:
            self.cuts(LICON, a + inset, b + 0.2, c - inset, d - 0.2, 0.17, 0.17)
            self.cuts(MCON, a + inset, b + 0.2, c - inset, d - 0.2, 0.17, 0.19)
        if kind == "n":
            self.box(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    def resistor(self, x, y0, width, length):
        """res_high_po along y; returns the centres of the lower and upper heads."""
        left, right = x - width / 2, x + width / 2
        y1 = y0 + 2 * HEAD + length
        self.box(POLY, left, y0, right, y1)
        self.box(POLYRES, left, y0 + HEAD, right, y0 + HEAD + length)
        self.box(RPM, left - 0.2, y0 - 0.2, right + 0.2, y1 + 0.2)
        self.box(PSDM, left - 0.11, y0 - 0.11, right + 0.11, y1 + 0.11)
        self.box(NPC, left - 0.095, y0 - 0.095, right + 0.095, y1 + 0.095)
        heads = []
        for start in (y0 + HEAD - 2.0, y0 + HEAD + length):
            self.box(LICON, x - 0.095, start, x + 0.095, start + 2.0)
            self.box(LI, x - 0.175, start - 0.08, x + 0.175, start + 2.08)
            self.cuts(MCON, x - 0.085, start, x + 0.085, start + 2.0, 0.17, 0.19)
            self.box(MET1, x - 0.16, start - 0.06, x + 0.16, start + 2.06)
            heads.append(snap(start + 1.0))
        return heads

    def mim(self, x0, y0, width, length):
        """cap_mim_m3_1: capm over a metal3 plate, tied up to a metal4 plate."""
        x1, y1 = x0 + width, y0 + length
        self.box(CAPM, x0, y0, x1, y1)
        self.box(MET3, x0 - MIM_M3, y0 - MIM_M3, x1 + MIM_M3, y1 + MIM_M3)
        self.box(MET4, x0 + MIM_M4, y0 + MIM_M4, x1 - MIM_M4, y1 - MIM_M4)
        self.cuts(VIA3, x0 + MIM_VIA, y0 + MIM_VIA, x1 - MIM_VIA, y1 - MIM_VIA, 0.2, 0.2)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
def build():
    top = Layout(CELL)
    ports = {}

    # ------------------------------------------------------------------------
    # NMOS bank in a p+ ring
    # ------------------------------------------------------------------------
    base = 1.2
    bias = top.mos(Row(1.2, base, W_NBIAS, L_NBIAS, ["ibias", "avss", "pbias"]), "n")
    diode = top.mos(Row(bias.x1 + 1.5, base, W_LOAD, L_LOAD, ["avss", "dn"]), "n", lvt=True)
    load = top.mos(Row(diode.x1 + 0.9, base, W_LOAD, L_LOAD, ["avss", "first"]), "n", lvt=True)
    driver_nets = ["avss", "out"] * (DRIVER_FINGERS // 2) + ["avss"]
    driver = top.mos(Row(load.x1 + 1.1, base, W_DRIVER / DRIVER_FINGERS, L_DRIVER, driver_nets), "n", lvt=True)
    reset_n = top.mos(Row(driver.x1 + 1.3, base, W_SWN, L_SWN, ["fb", "isum"]), "n", lvt=True)
    top.box(LVTN, diode.x0 - LVT_EDGE, base - LVT_EDGE, reset_n.x1 + LVT_EDGE,
            max(diode.y1, driver.y1, reset_n.y1) + LVT_EDGE)
    rz_x = snap(reset_n.x1 + 2.3 + W_RZ / 2)
    rz_low, rz_high = top.resistor(rz_x, base, W_RZ, L_RZ)

    bias_bar = top.bar(bias, [0, 1], +1, x0=bias.x0)
    load_bar = top.bar(diode, [0], +1, x1=load.gates[0] + load.length)
    top.box(POLY, load.gates[0], load.y1, load.gates[0] + load.length, load_bar + BAR_H / 2)
    driver_tap = snap(driver.x1 + 0.45)
    driver_bar = top.bar(driver, list(range(DRIVER_FINGERS)), +1, x1=driver_tap + 0.19)
    top.mcon(driver_tap, driver_bar)
    reset_n_tap = snap(reset_n.x1 + 0.45)
    reset_n_bar = top.bar(reset_n, [0], +1, x1=reset_n_tap + 0.19)
    top.mcon(reset_n_tap, reset_n_bar)

    # diode connections through the drain strips
    top.mcon(bias.sd[0], bias_bar)
    top.strip(bias, 0, bias_bar, via=False)
    top.mcon(diode.sd[1], load_bar)
    top.strip(diode, 1, load_bar, via=False)

    bar_top = max(bias.y1, diode.y1, driver.y1, reset_n.y1) + BAR_GAP + BAR_H
    rz_top = base + 2 * HEAD + L_RZ
    n_track = [snap(max(bar_top, rz_top + 0.3) + 0.61 + index * PITCH) for index in range(5)]
    n_ring = (0.0, 0.0, snap(rz_x + W_RZ / 2 + 1.45), snap(n_track[4] + 0.16 + 0.5 + RING_W))
    top.ring(*n_ring, "p")

    # sources to the ring
    for row in (bias, diode, load, driver):
        for index, net in enumerate(row.nets):
            if net == "avss":
                top.strip(row, index, RING_W / 2, via=False)

    # ------------------------------------------------------------------------
    # Input pair in its own well, tied to the tail
    # ------------------------------------------------------------------------
    # ABBA ABBA with a dummy at each end. A dummy shares its outer drain,
    # so its gate is tied to that drain too and LVS drops it.
    pattern = ["dummy"] + list("ABBAABBA") + ["dummy"]
    pair_nets = ["first", "first", "tail", "dn", "tail", "first", "tail", "dn", "tail", "first", "first"]
    p_ring_y0 = snap(n_ring[3] + 0.8 + 0.18)
    p_track = [snap(p_ring_y0 + RING_W + 0.5 + 0.16 + index * PITCH) for index in range(2)]
    pair_y0 = snap(p_track[1] + 0.16 + 0.3 + 0.16 + 0.18 + BAR_GAP + BAR_H)
    pair_x0 = snap(diode.sd[1] - SD / 2 - 3 * (SD + L_PAIR))
    pair = top.mos(Row(pair_x0, pair_y0, W_PAIR, L_PAIR, pair_nets), "p", lvt=True)
    side_a = [index for index, name in enumerate(pattern) if name == "A"]
    side_b = [index for index, name in enumerate(pattern) if name == "B"]
    a_bar = top.bar(pair, side_a, +1)
    b_bar = top.bar(pair, side_b, -1)
    for gate, strip in ((0, 0), (len(pattern) - 1, len(pair_nets) - 1)):
        x = pair.gates[gate]
        bottom = pair.y0 - BAR_GAP - BAR_H
        top.box(POLY, x, bottom, x + pair.length, pair.y0)
        top.poly_contacts(x, x + pair.length, bottom, bottom + BAR_H)
        sd = pair.sd[strip]
        top.box(LI, sd - 0.085, b_bar - 0.085, sd + 0.085, pair.y0 + 0.2)
        top.box(LI, min(sd, pair.centre(gate)) - 0.085, b_bar - 0.085, max(sd, pair.centre(gate)) + 0.085, b_bar + 0.085)

    # gate taps between strips, wired out on metal2 at bar height
    a_tap = pair.centre(side_a[2])
    b_tap = pair.centre(side_b[1] + 1)
    for x, y in ((a_tap, a_bar), (b_tap, b_bar)):
        top.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        top.via1(x, y)

    pair_ring = (snap(pair.x0 - 0.8 - RING_W), p_ring_y0, snap(pair.x1 + 0.8 + RING_W),
                 snap(a_bar + BAR_H / 2 + 0.6 + RING_W))
    top.ring(*pair_ring, "n")
    pair_ring_mid = snap(pair_ring[3] - RING_W / 2)
    for index, net in enumerate(pair_nets):
        if net == "tail":
            top.strip(pair, index, pair_ring_mid, via=False)
        elif net == "first":
            top.strip(pair, index, p_track[0])
        else:
            top.strip(pair, index, p_track[1])

    # ------------------------------------------------------------------------
    # PMOS row: bias diode, tail and output source on one strip
    # ------------------------------------------------------------------------
    prow_nets = ["pbias", "avdd"]
    prow_nets += ["tail", "avdd"] * (TAIL_FINGERS // 2)
    prow_nets += ["out", "avdd"] * (OUTPUT_FINGERS // 2)
    q_ring_y0 = snap(pair_ring[3] + 0.18 + 1.27 + 0.18 + 0.2)
    q_track = [snap(q_ring_y0 + RING_W + 0.5 + 0.16 + index * PITCH) for index in range(6)][::-1]
    prow_y0 = snap(q_track[0] + 0.16 + 0.4 + BAR_GAP + BAR_H)
    prow = top.mos(Row(1.2, prow_y0, W_PROW, L_PSRC, prow_nets), "p")
    reset_p = top.mos(Row(prow.x1 + 1.5, prow_y0, W_SWP, L_SWP, ["fb", "isum"]), "p", lvt=True)
    prow_bar = top.bar(prow, list(range(len(prow.gates))), +1, x0=prow.x0)
    top.mcon(prow.sd[0], prow_bar)
    top.strip(prow, 0, prow_bar, via=False)
    reset_p_tap = snap(reset_p.x1 + 0.45)
    reset_p_bar = top.bar(reset_p, [0], -1, x1=reset_p_tap + 0.19)
    top.mcon(reset_p_tap, reset_p_bar)

    q_ring_top = max(prow_bar + BAR_H / 2 + 0.6, reset_p.y1 + 0.8) + RING_W
    q_ring = (0.0, q_ring_y0, snap(reset_p_tap + 0.8 + RING_W), snap(q_ring_top))
    top.ring(*q_ring, "n")
    q_ring_mid = snap(q_ring[3] - RING_W / 2)

    # ------------------------------------------------------------------------
    # Capacitors, right of the transistors
    # ------------------------------------------------------------------------
    isum_x = snap(q_ring[2] + 1.2)
    fb_x = snap(isum_x + 0.8)
    cap_x0 = snap(fb_x + 2.6)
    cc_y0 = 0.3
    top.mim(cap_x0, cc_y0, W_CC, L_CC)
    cf_y0 = snap(cc_y0 + L_CC + 2 * MIM_M3 + 1.6)
    top.mim(cap_x0, cf_y0, W_CF, L_CF)

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------
    left = -0.6

    # ibias: bias diode to the left edge
    top.strip(bias, 0, n_track[0])
    top.track(n_track[0], left, bias.sd[0])
    ports["ibias"] = (MET2, left, n_track[0])

    # pbias: copy drain up to the PMOS row diode
    top.strip(bias, 2, n_track[0])
    top.strip(prow, 0, q_track[0])
    top.track(q_track[0], prow.sd[0], bias.sd[2])
    top.riser(bias.sd[2], n_track[0], q_track[0])

    # dn: load diode up to the pair
    top.strip(diode, 1, n_track[0])
    top.track(p_track[1], pair.sd[3], pair.sd[7])
    top.riser(diode.sd[1], n_track[0], p_track[1])

    # first: load drain, driver gate, nulling resistor and the pair
    top.strip(load, 1, n_track[0])
    top.column(driver_tap, driver_bar, n_track[0])
    top.box(MET1, rz_x - 0.16, rz_high, rz_x + 0.16, n_track[0])
    top.via1(rz_x, n_track[0])
    top.track(n_track[0], load.sd[1], rz_x)
    top.track(p_track[0], pair.sd[0], pair.sd[-1])
    top.riser(load.sd[1], n_track[0], p_track[0])

    # tail: PMOS drains down to the pair's ring
    tail_strips = [index for index, net in enumerate(prow.nets) if net == "tail"]
    for index in tail_strips:
        top.strip(prow, index, q_track[1])
    top.track(q_track[1], prow.sd[tail_strips[0]], prow.sd[tail_strips[-1]])
    tail_x = snap((prow.sd[tail_strips[-2]] + prow.sd[tail_strips[-1]]) / 2)
    top.riser(tail_x, q_track[1], pair_ring_mid)
    top.via1(tail_x, pair_ring_mid)

    # avdd sources up to the ring
    for index, net in enumerate(prow.nets):
        if net == "avdd":
            top.strip(prow, index, q_ring_mid, via=False)

    # out: driver drains, source drains and the Miller capacitor
    out_strips = [index for index, net in enumerate(driver.nets) if net == "out"]
    for index in out_strips:
        top.strip(driver, index, n_track[1])
    out_p = [index for index, net in enumerate(prow.nets) if net == "out"]
    for index in out_p:
        top.strip(prow, index, q_track[2])
    top.track(q_track[2], prow.sd[out_p[0]], prow.sd[out_p[-1]])
    out_x = snap(reset_n_tap + 0.9)
    top.track(n_track[1], driver.sd[out_strips[0]], cap_x0 - 0.6)
    top.riser(out_x, n_track[1], q_track[2])
    plate_y = snap(min(n_track[1], cc_y0 + L_CC - 0.5))
    top.via2(cap_x0 - 0.6, n_track[1])
    top.box(MET3, cap_x0 - 0.85, plate_y - 0.25, cap_x0 - 0.35, n_track[1] + 0.25)
    top.box(MET3, cap_x0 - 0.85, plate_y - 0.25, cap_x0, plate_y + 0.25)
    ports["out"] = (MET2, snap((n_ring[2] + isum_x) / 2), n_track[1])

    # comp: nulling resistor to the Miller capacitor's top plate
    comp_x = snap(fb_x + 0.8)
    top.via1(rz_x, rz_low)
    top.track(rz_low, rz_x, comp_x)
    top.via2(comp_x, rz_low)
    top.via3(comp_x, rz_low)
    top.box(MET4, comp_x - 0.25, rz_low - 0.25, cap_x0 + MIM_M4 + 0.5, rz_low + 0.25)

    # reset switch and summing node
    top.strip(reset_n, 0, n_track[2])
    top.strip(reset_n, 1, n_track[3])
    top.column(reset_n_tap, reset_n_bar, n_track[4])
    top.track(n_track[2], reset_n.sd[0], fb_x)
    top.track(n_track[3], reset_n.sd[1], isum_x)
    top.track(n_track[4], left, reset_n_tap)
    ports["rst"] = (MET2, left, n_track[4])

    top.strip(reset_p, 0, q_track[3])
    top.strip(reset_p, 1, q_track[4])
    top.column(reset_p_tap, reset_p_bar, q_track[5])
    top.track(q_track[3], reset_p.sd[0], fb_x)
    top.track(q_track[4], reset_p.sd[1], isum_x)
    top.track(q_track[5], left, reset_p_tap)
    ports["rst_b"] = (MET2, left, q_track[5])

    top.track(b_bar, b_tap, isum_x)
    top.track(a_bar, left, a_tap)
    ports["vbot"] = (MET2, left, a_bar)

    # C_f: top plate (isum) by a metal4 tab, bottom plate (fb) by metal2
    cf_top, cf_bottom = isum_x, fb_x
    tab_y = snap(cf_y0 + 4.0)
    stub_y = snap(cf_y0 + 1.0)
    top.riser(isum_x, n_track[3], q_track[4], reach=tab_y)
    top.via2(isum_x, b_bar)
    top.riser(fb_x, n_track[2], q_track[3], reach=tab_y)
    top.via3(cf_top, tab_y)
    top.box(MET4, cf_top - 0.25, tab_y - 0.25, cap_x0 + MIM_M4 + 0.5, tab_y + 0.25)
    top.track(stub_y, cf_bottom, cap_x0 - 0.6)
    top.via2(cf_bottom, stub_y)
    top.via2(cap_x0 - 0.6, stub_y)
    top.box(MET3, cap_x0 - 0.85, stub_y - 0.25, cap_x0, stub_y + 0.25)
    ports["isum"] = (MET3, isum_x, snap((n_track[3] + q_track[4]) / 2))
    ports["fb"] = (MET3, fb_x, snap((n_track[2] + q_track[3]) / 2))

    # supplies on the rings
    ports["avss"] = (MET1, snap(n_ring[2] / 2), RING_W / 2)
    ports["avdd"] = (MET1, snap(q_ring[2] / 2), q_ring_mid)

    for name, (layer, x, y) in ports.items():
        top.label(layer, name, x, y)
    return top.cell


def main(argv):
    output = Path(argv[1]) if len(argv) > 1 else OUTPUT
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv)
