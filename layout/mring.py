#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# mring.py    layout of the multiplexed CML ring
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path[:0] = [str(PDK / "libs.tech/klayout/python"),
                str(PDK / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db                                  # noqa: E402
import sg13g2_pycell_lib                                 # noqa: E402,F401  registers SG13_dev

KIT_CELLS = PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
OUTPUT    = Path("build/layout/mring.gds")

# ---- Layers -----------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
NWELL   = (31, 0)
MIM     = (36, 0)
THICK_OX = (44, 0)
METAL   = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}   # 6 is TopMetal1
PIN     = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
VIA     = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# ---- Rules ------------------------------------------------------------------
# Pads are sized for the minimum metal area (0.144 um2 on Metal2 and up), so a
# via stack can end on any level without a separate area fix.

VIA_SIZE  = 0.19
CONT_SIZE = 0.16
PAD       = 0.40                     # square via pad
SLIM_PAD  = (0.76, 0.20)             # via pad along a 0.24 um npn terminal strip
WIRE      = 0.30                     # Metal2 and Metal3 signal width
RAIL      = 0.80                     # supply rails

# ---- Devices ----------------------------------------------------------------
# In the npn13G2 frame the terminal strips are centred on the first emitter,
# and the Nx = 2 device adds its second emitter 1.85 um to the right.

NPN_PITCH    = 1.85
NPN_BASE_Y   = -1.14
NPN_COLL_Y   = {1: 1.13, 2: 1.24}
NPN_HALF     = {1: 0.925, 2: 1.85}   # half width of the terminal strips


class Canvas:
    """One cell, drawn in micrometres."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, level, x1, x2, y, width=WIRE):
        self.box(METAL[level], x1, y - width / 2, x2, y + width / 2)

    def vwire(self, level, x, y1, y2, width=WIRE):
        self.box(METAL[level], x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, bottom, top, pads=None):
        """Stacked vias from Metal bottom to Metal top with a pad on every
        level. pads gives a level its own (width, height)."""
        pads = pads or {}
        for level in range(bottom, top):
            self.box(VIA[level], x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
        for level in range(bottom, top + 1):
            width, height = pads.get(level, (PAD, PAD))
            self.box(METAL[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, level, name, x1, y1, x2, y2):
        self.box(METAL[level], x1, y1, x2, y2)
        self.box(PIN[level], x1, y1, x2, y2)
        index = self.layout.layer(*PIN[level])
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def place(self, child, x, y, mirror=False, upside_down=False):
        rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                    (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[mirror, upside_down]
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, db.DVector(x, y))))


class Kit:
    """Device cells, each drawn once and shared by every instance."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}
        self.library = db.Layout()
        self.library.read(str(KIT_CELLS))

    def _pcell(self, key, name, parameters):
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.cells[key]

    def npn(self, nx):
        # The kit's fixed cell for Nx = 1, the generator for the wider device.
        if nx == 1:
            if "npn1" not in self.cells:
                cell = self.layout.create_cell("npn13G2")
                cell.copy_tree(self.library.cell("npn13G2"))
                self.cells["npn1"] = cell
            return self.cells["npn1"]
        return self._pcell(f"npn{nx}", "npn13G2", {"Nx": nx})

    def nmos(self, w, l, ng):
        return self._pcell(("nmos", w, l, ng), "nmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": ng})

    def pmos(self, w, l, ng):
        return self._pcell(("pmos", w, l, ng), "pmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": ng})

    def rppd(self, w, l):
        return self._pcell(("rppd", w, l), "rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0})

    def ptap(self, w, l):
        return self._pcell(("ptap", w, l), "ptap1", {"w": f"{w}u", "l": f"{l}u"})

    def ntap(self, w, l):
        return self._pcell(("ntap", w, l), "ntap1", {"w": f"{w}u", "l": f"{l}u"})

    def cmim(self, w, l):
        return self._pcell(("cmim", w, l), "cmim", {"w": f"{w}u", "l": f"{l}u"})

    def via_stack(self, bottom, top):
        return self._pcell(("via_stack", bottom, top), "via_stack",
                           {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2})


# ---- Device placement -------------------------------------------------------

class Npn:
    """An npn13G2 placed by the centre of its emitter row."""

    def __init__(self, canvas, kit, nx, x, y, mirror=False):
        offset = (nx - 1) * NPN_PITCH / 2
        origin = x + offset if mirror else x - offset
        canvas.place(kit.npn(nx), origin, y, mirror)
        self.nx, self.x, self.y = nx, x, y
        self.base_y = y + NPN_BASE_Y
        self.collector_y = y + NPN_COLL_Y[nx]
        self.half = NPN_HALF[nx]


class Mos:
    """A multi-finger HV MOS placed by the lower left corner of its Activ,
    with its fingers joined by a poly strap along the top unless strap is
    False. Strips alternate source and drain from the left."""

    STRAP = (0.18, 0.62)             # strap above the Activ, bottom and top

    def __init__(self, canvas, cell, x, y, finger_width, strap=True):
        canvas.place(cell, x, y)
        layout = canvas.layout
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL[1]))).merged()
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))).merged()
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
        self.strips = sorted(x + box.bbox().center().x * layout.dbu for box in metal.each())
        self.gates = sorted((x + box.bbox().left * layout.dbu, x + box.bbox().right * layout.dbu)
                            for box in poly.each())
        self.y, self.height = y, finger_width
        self.left, self.right = x + activ.left * layout.dbu, x + activ.right * layout.dbu
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]

        if not strap:
            return

        # gate strap and its contact over the last finger
        bottom, top = y + finger_width + self.STRAP[0], y + finger_width + self.STRAP[1]
        canvas.box(GATPOLY, self.gates[0][0], bottom, self.gates[-1][1], top)
        self.gate_x = (self.gates[-1][0] + self.gates[-1][1]) / 2
        self.gate_y = (bottom + top) / 2
        canvas.box(CONT, self.gate_x - CONT_SIZE / 2, self.gate_y - CONT_SIZE / 2,
                   self.gate_x + CONT_SIZE / 2, self.gate_y + CONT_SIZE / 2)
        canvas.box(METAL[1], self.gate_x - 0.2, self.gate_y - 0.145, self.gate_x + 0.2, self.gate_y + 0.145)

    def join_sources(self, canvas, y_bottom, y_top):
        """Source strips carried in Metal1 to a bar below or above the device."""
        middle = self.y + self.height / 2
        for x in self.sources:
            canvas.box(METAL[1], x - 0.08, min(y_top, middle), x + 0.08, max(y_bottom, middle))
        canvas.box(METAL[1], self.sources[0] - 0.08, y_bottom, self.sources[-1] + 0.08, y_top)

    def join_drains(self, canvas, y):
        """Drain strips tied by a Metal2 bar across the fingers at height y."""
        for x in self.drains:
            canvas.via(x, y, 1, 2, {1: (0.29, 0.40)})
        canvas.hwire(2, self.drains[0] - 0.2, self.drains[-1] + 0.2, y, 0.40)


# ---- Delay stage ------------------------------------------------------------
# The stage is a mirror image about x = 0, with the op half on the left. The
# tails sit in one row below the pairs and the loads above them.

PAIR_X       = 4.775                 # npn centres, and the op and on trunks
SWITCH_Y     = 15.9                  # switching pair
LATCH_Y      = 24.01                 # regenerative pair
LOAD_Y       = 29.01                 # bottom of the rppd loads
TAIL_Y       = 0.0                   # bottom of the tail Activ
FINGER       = 10.0                  # every tail finger
TAIL_NBIAS_X = -4.29                 # M1, switching tail
TAIL_VTUNE_X = -8.85                 # M2, latch tail
TAIL_VINJ_X  = 5.80                  # M3, latch current return
DRAIN_E_Y    = 8.5                   # Metal2 drain bars
DRAIN_F_Y    = 7.5
SOURCE_BAR   = (-0.9, -0.5)
PTAP_Y       = -2.0
VSS_Y        = -1.5
VTUNE_LANE   = 11.2
VINJ_LANE    = 11.8
NBIAS_LANE   = 12.4
E_DROP_X     = 1.5                   # the two e risers, either side of f
CROSS_A_Y    = -2.0                  # latch base wires, below the latch row
CROSS_B_Y    = -2.6
LATCH_BASE_X = 4.2                   # latch base vias, clear of the trunks
NTAP_X       = 12.6
VCC_RISER_X  = 13.1
VCC_RISER_Y  = 2.0
LEFT_EDGE    = -9.6
RIGHT_EDGE   = 14.2
BOTTOM_EDGE  = -2.6
STAGE_TOP    = 34.6
SLIM         = {1: SLIM_PAD, 2: SLIM_PAD}


def draw_stage(layout, kit):
    canvas = Canvas(layout, "mring_stage")

    # switching and regenerative pairs
    q2 = Npn(canvas, kit, 2, -PAIR_X, SWITCH_Y, mirror=True)
    q1 = Npn(canvas, kit, 2, PAIR_X, SWITCH_Y)
    q4 = Npn(canvas, kit, 1, -PAIR_X, LATCH_Y, mirror=True)
    q3 = Npn(canvas, kit, 1, PAIR_X, LATCH_Y)

    # loads
    r1_x, r2_x = -PAIR_X - 1.0, PAIR_X + 1.0
    canvas.place(kit.rppd(2, 4.44), r1_x, LOAD_Y)
    canvas.place(kit.rppd(2, 4.44), r2_x, LOAD_Y, mirror=True)
    load_bottom, load_top = LOAD_Y - 0.28, LOAD_Y + 4.72

    # tails
    m1 = Mos(canvas, kit.nmos(60, 1, 6), TAIL_NBIAS_X, TAIL_Y, FINGER)
    m2 = Mos(canvas, kit.nmos(20, 1, 2), TAIL_VTUNE_X, TAIL_Y, FINGER)
    m3 = Mos(canvas, kit.pmos(40, 1, 4), TAIL_VINJ_X, TAIL_Y, FINGER)
    # One thick-oxide region covers the row, because the gaps between the
    # devices' own regions are under the 0.86 um TGO.e space.
    canvas.box(THICK_OX, m2.left - 0.27, TAIL_Y - 0.62, m3.right + 0.62, TAIL_Y + FINGER + 0.62)

    # well and taps
    canvas.place(kit.ntap(1, 1), NTAP_X, TAIL_Y + FINGER / 2 - 0.5)
    canvas.box(NWELL, m3.left - 0.62, TAIL_Y - 0.62, NTAP_X + 1.24, TAIL_Y + FINGER + 0.62)
    tap_width = round(m1.right - m2.left, 2)
    canvas.place(kit.ptap(tap_width, 1), m2.left, PTAP_Y)

    # sources
    m1.join_sources(canvas, *SOURCE_BAR)
    m2.join_sources(canvas, *SOURCE_BAR)
    canvas.box(METAL[1], m2.sources[-1], SOURCE_BAR[0], m1.sources[0], SOURCE_BAR[1])
    canvas.box(METAL[1], m2.left + 0.08, PTAP_Y + 0.9, m1.right - 0.08, SOURCE_BAR[0] + 0.01)
    m3.join_sources(canvas, *SOURCE_BAR)
    canvas.box(METAL[1], m3.sources[-1], SOURCE_BAR[0], VCC_RISER_X + 0.2, SOURCE_BAR[1])
    canvas.box(METAL[1], VCC_RISER_X - 0.2, SOURCE_BAR[0], VCC_RISER_X + 0.2, TAIL_Y + FINGER / 2)

    # drains
    m1.join_drains(canvas, DRAIN_E_Y)
    m3.join_drains(canvas, DRAIN_E_Y)
    canvas.hwire(2, m1.drains[-1], m3.drains[0], DRAIN_E_Y, 0.40)
    m2.join_drains(canvas, DRAIN_F_Y)
    canvas.hwire(2, m2.drains[0], 0.0, DRAIN_F_Y, 0.40)

    # emitters
    canvas.box(METAL[2], q2.x - q2.half, SWITCH_Y - 0.5, q1.x + q1.half, SWITCH_Y + 0.5)
    canvas.box(METAL[2], q4.x - q4.half, LATCH_Y - 0.5, q3.x + q3.half, LATCH_Y + 0.5)
    for x in (-E_DROP_X, E_DROP_X):
        canvas.via(x, SWITCH_Y, 2, 3)
        canvas.via(x, DRAIN_E_Y, 2, 3)
        canvas.vwire(3, x, DRAIN_E_Y, SWITCH_Y)
    canvas.via(0.0, LATCH_Y, 2, 3)
    canvas.via(0.0, DRAIN_F_Y, 2, 3)
    canvas.vwire(3, 0.0, DRAIN_F_Y, LATCH_Y)

    # output trunks
    for sign, switch, latch in ((-1, q2, q4), (1, q1, q3)):
        x = sign * PAIR_X
        canvas.via(x, switch.collector_y, 1, 3)
        canvas.via(x, latch.collector_y, 1, 3, SLIM)
        canvas.via(x, load_bottom, 1, 3)
        canvas.vwire(3, x, switch.collector_y, STAGE_TOP)
        canvas.via(x, load_top, 1, 2)

    # latch cross-coupling
    # Wire A lies 0.6 um above wire B, so A's riser runs on 0.6 um past its
    # crossing and both output nets carry the same length of wire.
    a_start, b_start = q4.x + (PAIR_X - LATCH_BASE_X), q3.x - (PAIR_X - LATCH_BASE_X)
    a_y, b_y = LATCH_Y + CROSS_A_Y, LATCH_Y + CROSS_B_Y
    canvas.via(a_start, q4.base_y, 1, 3, SLIM)
    canvas.vwire(3, a_start, b_y, q4.base_y)
    canvas.via(a_start, a_y, 2, 3)
    canvas.hwire(2, a_start, PAIR_X, a_y)
    canvas.via(PAIR_X, a_y, 2, 3)
    canvas.via(b_start, q3.base_y, 1, 3, SLIM)
    canvas.vwire(3, b_start, b_y, q3.base_y)
    canvas.via(b_start, b_y, 2, 3)
    canvas.hwire(2, b_start, -PAIR_X, b_y)
    canvas.via(-PAIR_X, b_y, 2, 3)

    # inputs, straight down to the bottom edge
    for name, device in (("in", q2), ("ip", q1)):
        canvas.via(device.x, device.base_y, 1, 3, SLIM)
        canvas.vwire(3, device.x, BOTTOM_EDGE, device.base_y)
        canvas.pin(3, name, device.x - WIRE / 2, BOTTOM_EDGE, device.x + WIRE / 2, BOTTOM_EDGE + 0.6)

    # gates
    # The lanes cross the whole cell, so that a mirrored stage reaches the
    # same buses.
    for device, lane, name in ((m2, VTUNE_LANE, "vtune"), (m3, VINJ_LANE, "vinj"), (m1, NBIAS_LANE, "nbias")):
        canvas.via(device.gate_x, device.gate_y, 1, 3)
        canvas.via(device.gate_x, lane, 2, 3)
        canvas.vwire(3, device.gate_x, device.gate_y, lane)
        canvas.hwire(2, LEFT_EDGE, RIGHT_EDGE, lane)
        canvas.pin(2, name, LEFT_EDGE, lane - WIRE / 2, LEFT_EDGE + 0.6, lane + WIRE / 2)

    # supplies
    canvas.hwire(2, LEFT_EDGE, RIGHT_EDGE, load_top, RAIL)
    canvas.via(VCC_RISER_X, VCC_RISER_Y, 1, 3)
    canvas.vwire(3, VCC_RISER_X, VCC_RISER_Y, load_top)
    canvas.via(VCC_RISER_X, load_top, 2, 3)
    canvas.pin(2, "vcc", LEFT_EDGE, load_top - RAIL / 2, LEFT_EDGE + 0.6, load_top + RAIL / 2)
    canvas.hwire(2, LEFT_EDGE, RIGHT_EDGE, VSS_Y, RAIL)
    for index in range(int((m1.right - m2.left) // 2)):
        canvas.via(m2.left + 1.0 + 2.0 * index, VSS_Y, 1, 2)
    canvas.pin(2, "vss", LEFT_EDGE, VSS_Y - RAIL / 2, LEFT_EDGE + 0.6, VSS_Y + RAIL / 2)

    # outputs, where the trunks leave the top edge
    for sign, name in ((-1, "op"), (1, "on")):
        x = sign * PAIR_X
        canvas.pin(3, name, x - WIRE / 2, STAGE_TOP - 0.6, x + WIRE / 2, STAGE_TOP)
    return canvas.cell


# ---- Injection multiplexer --------------------------------------------------
# Six rows of mirrored npn pairs stand over one row of tails, with the p side
# of every pair on the left. Nets shared by the two halves run as Metal3
# buses in the channel between them. Each left device reaches a bus at x < 0
# and each right device one at x > 0, so no two Metal2 stubs of a row meet.

MUX_X        = 6.0                   # npn centres
MUX_ROW      = 8.11                  # row pitch
MUX_FIRST    = 15.4                  # bottom row, the sel followers
MUX_LOAD_GAP = 5.0
BASE_STUB    = 0.20                  # Metal2 stubs along the npn terminal strips
COLL_STUB    = {1: 0.20, 2: 0.30}
DUMMY_X      = 1.6                   # dp and dn risers, outside the op and on trunks
DUMMY_LOAD_X = 2.9                   # dummy loads beside the ring loads
INPUT_X      = 4.9                   # ip and in columns
REF_X        = 5.6                   # rp and rn columns
VCC_X        = 6.3                   # vcc riser, right side
BUS_X        = {"spl": -2.4, "e2": -1.6, "e3": -0.8, "t": 0.0,
                "t2": 0.8, "e1": 1.6, "snl": 2.4}
MUX_TAIL_X   = {"spl": -12.18, "t": -9.0, "t2": 0.42, "snl": 10.5}
MUX_LANE     = 11.2


def mux_top():
    return mux_rows()["ref"] + MUX_LOAD_GAP + 4.72 + RAIL / 2 + 0.5


def mux_rows():
    names = ("follow", "dummy_steer", "steer", "dummy", "input", "ref")
    return {name: MUX_FIRST + index * MUX_ROW for index, name in enumerate(names)}


def stub(canvas, device, terminal, x_to):
    """Metal2 from an npn terminal strip across to x_to, with the strip's via."""
    if terminal == "base":
        y, width = device.base_y, BASE_STUB
        canvas.via(device.x, y, 1, 2, SLIM)
    elif terminal == "collector":
        y, width = device.collector_y, COLL_STUB[device.nx]
        canvas.via(device.x, y, 1, 2, SLIM if device.nx == 1 else {})
    else:
        y, width = device.y, 1.0
    canvas.hwire(2, min(device.x, x_to) - 0.1, max(device.x, x_to) + 0.1, y, width)
    return y


def riser(canvas, x, y_from, y_to):
    """A Metal3 bus from one Metal2 landing to another."""
    canvas.via(x, y_from, 2, 3)
    canvas.via(x, y_to, 2, 3)
    canvas.vwire(3, x, min(y_from, y_to), max(y_from, y_to))


def draw_mux(layout, kit):
    canvas = Canvas(layout, "mring_mux")
    rows = mux_rows()

    # pairs, left then right
    pairs = {
        "ref":         (Npn(canvas, kit, 2, -MUX_X, rows["ref"], True),         # Q3
                        Npn(canvas, kit, 2, MUX_X, rows["ref"])),               # Q4
        "input":       (Npn(canvas, kit, 2, -MUX_X, rows["input"], True),       # Q1
                        Npn(canvas, kit, 2, MUX_X, rows["input"])),             # Q2
        "dummy":       (Npn(canvas, kit, 2, -MUX_X, rows["dummy"], True),       # Q9
                        Npn(canvas, kit, 2, MUX_X, rows["dummy"])),             # Q10
        "steer":       (Npn(canvas, kit, 2, -MUX_X, rows["steer"], True),       # Q6
                        Npn(canvas, kit, 2, MUX_X, rows["steer"])),             # Q5
        "dummy_steer": (Npn(canvas, kit, 2, -MUX_X, rows["dummy_steer"], True), # Q11
                        Npn(canvas, kit, 2, MUX_X, rows["dummy_steer"])),       # Q12
        "follow":      (Npn(canvas, kit, 1, -MUX_X, rows["follow"], True),      # Q7
                        Npn(canvas, kit, 1, MUX_X, rows["follow"])),            # Q8
    }

    # loads, the dummy pair's outside
    load_y = rows["ref"] + MUX_LOAD_GAP
    load_bottom, load_top = load_y - 0.28, load_y + 4.72
    for sign in (-1, 1):
        canvas.place(kit.rppd(2, 4.44), sign * (MUX_X + 1.0), load_y, sign > 0)
        canvas.place(kit.rppd(2, 4.44), sign * (MUX_X + DUMMY_LOAD_X + 1.0), load_y, sign > 0)

    # tails
    tails = {name: Mos(canvas, cell, MUX_TAIL_X[name], TAIL_Y, height)
             for name, cell, height in (("spl", kit.nmos(8, 1, 1), 8.0), ("t", kit.nmos(60, 1, 6), FINGER),
                                        ("t2", kit.nmos(60, 1, 6), FINGER), ("snl", kit.nmos(8, 1, 1), 8.0))}
    left, right = tails["spl"].left, tails["snl"].right
    canvas.box(THICK_OX, left - 0.27, TAIL_Y - 0.52, right + 0.27, TAIL_Y + FINGER + 0.52)
    canvas.place(kit.ptap(round(right - left, 2), 1), left, PTAP_Y)
    for tail in tails.values():
        tail.join_sources(canvas, *SOURCE_BAR)
    canvas.box(METAL[1], left + 0.07, SOURCE_BAR[0], right - 0.07, SOURCE_BAR[1])
    canvas.box(METAL[1], left + 0.08, PTAP_Y + 0.9, right - 0.08, SOURCE_BAR[0] + 0.01)
    tails["t"].join_drains(canvas, DRAIN_E_Y)
    canvas.hwire(2, tails["t"].drains[0], BUS_X["t"] + 0.2, DRAIN_E_Y, 0.40)
    tails["t2"].join_drains(canvas, DRAIN_E_Y)
    canvas.hwire(2, BUS_X["t2"] - 0.2, tails["t2"].drains[-1], DRAIN_E_Y, 0.40)
    tails["spl"].join_drains(canvas, DRAIN_F_Y)
    canvas.hwire(2, tails["spl"].drains[0], BUS_X["spl"] + 0.2, DRAIN_F_Y, 0.40)
    tails["snl"].join_drains(canvas, DRAIN_F_Y)
    canvas.hwire(2, BUS_X["snl"] - 0.2, tails["snl"].drains[0], DRAIN_F_Y, 0.40)
    for tail in tails.values():
        canvas.via(tail.gate_x, tail.gate_y, 1, 2)
        canvas.vwire(2, tail.gate_x, tail.gate_y, MUX_LANE)
    edge_left, edge_right = left - 0.6, MUX_X + VCC_X + 0.6
    canvas.hwire(2, edge_left, edge_right, MUX_LANE)
    canvas.pin(2, "nbias", edge_left, MUX_LANE - WIRE / 2, edge_left + 0.6, MUX_LANE + WIRE / 2)

    # ring, reference and dummy pairs
    for name, bus in (("ref", "e2"), ("input", "e1"), ("dummy", "e3")):
        q_left, q_right = pairs[name]
        canvas.box(METAL[2], q_left.x - q_left.half, q_left.y - 0.5, q_right.x + q_right.half, q_left.y + 0.5)
    q3, q4 = pairs["ref"]
    q1, q2 = pairs["input"]
    q9, q10 = pairs["dummy"]
    q6, q5 = pairs["steer"]
    q11, q12 = pairs["dummy_steer"]
    q7, q8 = pairs["follow"]

    # emitter buses down to the steering collectors
    riser(canvas, BUS_X["e2"], q3.y, stub(canvas, q6, "collector", BUS_X["e2"]))
    riser(canvas, BUS_X["e1"], q1.y, stub(canvas, q5, "collector", BUS_X["e1"]))
    riser(canvas, BUS_X["e3"], q9.y, stub(canvas, q11, "collector", BUS_X["e3"]))

    # steering tails
    for pair, bus in ((pairs["steer"], "t"), (pairs["dummy_steer"], "t2")):
        q_left, q_right = pair
        canvas.box(METAL[2], q_left.x - q_left.half, q_left.y - 0.5, q_right.x + q_right.half, q_left.y + 0.5)
        riser(canvas, BUS_X[bus], q_left.y, DRAIN_E_Y)

    # sel levels
    for net, devices, follower in (("spl", (q6, q11), q7), ("snl", (q5, q12), q8)):
        x = BUS_X[net]
        top = max(stub(canvas, device, "base", x) for device in devices)
        for device in devices:
            canvas.via(x, device.base_y, 2, 3)
        stub(canvas, follower, "emitter", x)
        canvas.via(x, follower.y, 2, 3)
        canvas.via(x, DRAIN_F_Y, 2, 3)
        canvas.vwire(3, x, DRAIN_F_Y, top)

    # vcc
    canvas.hwire(2, edge_left, edge_right, load_top, RAIL)
    for sign in (-1, 1):
        canvas.via(sign * MUX_X, load_top, 1, 2)
        canvas.via(sign * (MUX_X + DUMMY_LOAD_X), load_top, 1, 2)
    vcc_x = MUX_X + VCC_X
    low = stub(canvas, q7, "collector", vcc_x)
    stub(canvas, q8, "collector", vcc_x)
    stub(canvas, q12, "collector", vcc_x)
    canvas.via(vcc_x, low, 2, 3)
    canvas.via(vcc_x, q12.collector_y, 2, 3)
    canvas.via(vcc_x, load_top, 2, 3)
    canvas.vwire(3, vcc_x, low, load_top)
    canvas.pin(2, "vcc", edge_left, load_top - RAIL / 2, edge_left + 0.6, load_top + RAIL / 2)

    # output trunks and dummy collectors
    for sign, name, dummy_name in ((-1, "op", "dp"), (1, "on", "dn")):
        x = sign * MUX_X
        ref, ring, dummy = (q3, q1, q9) if sign < 0 else (q4, q2, q10)
        for device in (ref, ring):
            canvas.via(x, device.collector_y, 1, 3)
        canvas.via(x, load_bottom, 1, 3)
        canvas.vwire(3, x, ring.collector_y, mux_top())
        canvas.pin(3, name, x - WIRE / 2, mux_top() - 0.6, x + WIRE / 2, mux_top())
        x_dummy = sign * (MUX_X + DUMMY_X)
        x_load = sign * (MUX_X + DUMMY_LOAD_X - 0.7)
        canvas.via(x_dummy, dummy.collector_y, 1, 3)
        canvas.via(x_dummy, load_bottom, 2, 3)
        canvas.vwire(3, x_dummy, dummy.collector_y, load_bottom)
        canvas.hwire(2, min(x_dummy, x_load) - 0.2, max(x_dummy, x_load) + 0.2, load_bottom, PAD)
        canvas.via(x_load, load_bottom, 1, 2)

    # ring, reference and sel inputs
    for sign, ring_name, ref_name, sel_name in ((-1, "ip", "rp", "selp"), (1, "in", "rn", "seln")):
        ring, dummy, ref, follower = (q1, q9, q3, q7) if sign < 0 else (q2, q10, q4, q8)
        x = sign * (MUX_X + INPUT_X)
        for device in (ring, dummy):
            stub(canvas, device, "base", x)
            canvas.via(x, device.base_y, 2, 3)
        canvas.vwire(3, x, dummy.base_y, ring.base_y)
        canvas.pin(3, ring_name, x - WIRE / 2, dummy.base_y + 1.0, x + WIRE / 2, dummy.base_y + 1.6)
        x = sign * (MUX_X + REF_X)
        stub(canvas, ref, "base", x)
        canvas.via(x, ref.base_y, 2, 3)
        canvas.pin(3, ref_name, x - WIRE / 2, ref.base_y - 0.8, x + WIRE / 2, ref.base_y + 0.2)
        x = sign * (MUX_X + INPUT_X)
        stub(canvas, follower, "base", x)
        canvas.via(x, follower.base_y, 2, 3)
        canvas.pin(3, sel_name, x - WIRE / 2, follower.base_y - 0.8, x + WIRE / 2, follower.base_y + 0.2)

    # vss
    canvas.hwire(2, left, right, VSS_Y, RAIL)
    for index in range(int((right - left) // 2)):
        canvas.via(left + 1.0 + 2.0 * index, VSS_Y, 1, 2)
    canvas.pin(2, "vss", left, VSS_Y - RAIL / 2, left + 0.6, VSS_Y + RAIL / 2)
    return canvas.cell


# ---- Latch current return ---------------------------------------------------
# MG copies one latch tail from vtune and MGP mirrors it into vinj, in the
# same row arrangement as the stage tails.

VINJ_MG_X    = 0.0
VINJ_MGP_X   = 4.5
VINJ_NTAP_X  = 11.3
VINJ_RISER_X = 3.7
VINJ_VCC_Y   = 13.0
VINJ_EDGES   = (-1.0, 13.0)


def draw_vinj(layout, kit):
    canvas = Canvas(layout, "mring_vinj")
    left_edge, right_edge = VINJ_EDGES
    mg = Mos(canvas, kit.nmos(20, 1, 2), VINJ_MG_X, TAIL_Y, FINGER)
    mgp = Mos(canvas, kit.pmos(40, 1, 4), VINJ_MGP_X, TAIL_Y, FINGER)
    canvas.box(THICK_OX, mg.left - 0.27, TAIL_Y - 0.62, mgp.right + 0.62, TAIL_Y + FINGER + 0.62)

    # well and taps
    canvas.place(kit.ntap(1, 1), VINJ_NTAP_X, TAIL_Y + FINGER / 2 - 0.5)
    canvas.box(NWELL, mgp.left - 0.62, TAIL_Y - 0.62, VINJ_NTAP_X + 1.24, TAIL_Y + FINGER + 0.62)
    canvas.place(kit.ptap(round(mg.right - mg.left, 2), 1), mg.left, PTAP_Y)

    # sources
    mg.join_sources(canvas, *SOURCE_BAR)
    canvas.box(METAL[1], mg.left + 0.08, PTAP_Y + 0.9, mg.right - 0.08, SOURCE_BAR[0] + 0.01)
    mgp.join_sources(canvas, *SOURCE_BAR)
    tap_x = VINJ_NTAP_X + 0.5
    canvas.box(METAL[1], mgp.sources[-1], SOURCE_BAR[0], tap_x + 0.2, SOURCE_BAR[1])
    canvas.box(METAL[1], tap_x - 0.2, SOURCE_BAR[0], tap_x + 0.2, TAIL_Y + FINGER / 2)

    # vinj
    mg.join_drains(canvas, DRAIN_E_Y)
    mgp.join_drains(canvas, DRAIN_E_Y)
    canvas.hwire(2, mg.drains[0], mgp.gate_x + 0.2, DRAIN_E_Y, 0.40)
    canvas.via(mgp.gate_x, mgp.gate_y, 1, 2)
    canvas.vwire(2, mgp.gate_x, DRAIN_E_Y, mgp.gate_y)
    canvas.via(VINJ_RISER_X, DRAIN_E_Y, 2, 3)
    canvas.via(VINJ_RISER_X, VINJ_LANE, 2, 3)
    canvas.vwire(3, VINJ_RISER_X, DRAIN_E_Y, VINJ_LANE)
    canvas.hwire(2, left_edge, VINJ_RISER_X + 0.2, VINJ_LANE)
    canvas.pin(2, "vinj", left_edge, VINJ_LANE - WIRE / 2, left_edge + 0.6, VINJ_LANE + WIRE / 2)

    # vtune
    canvas.via(mg.gate_x, mg.gate_y, 1, 2)
    canvas.vwire(2, mg.gate_x, mg.gate_y, VTUNE_LANE)
    canvas.hwire(2, left_edge, mg.gate_x + WIRE / 2, VTUNE_LANE)
    canvas.pin(2, "vtune", left_edge, VTUNE_LANE - WIRE / 2, left_edge + 0.6, VTUNE_LANE + WIRE / 2)

    # supplies
    canvas.via(tap_x, VCC_RISER_Y, 1, 3)
    canvas.via(tap_x, VINJ_VCC_Y, 2, 3)
    canvas.vwire(3, tap_x, VCC_RISER_Y, VINJ_VCC_Y)
    canvas.hwire(2, left_edge, right_edge, VINJ_VCC_Y, RAIL)
    canvas.pin(2, "vcc", right_edge - 0.6, VINJ_VCC_Y - RAIL / 2, right_edge, VINJ_VCC_Y + RAIL / 2)
    canvas.hwire(2, left_edge, mg.right, VSS_Y, RAIL)
    canvas.via(mg.left + 0.8, VSS_Y, 1, 2)
    canvas.via(mg.right - 0.8, VSS_Y, 1, 2)
    canvas.pin(2, "vss", left_edge, VSS_Y - RAIL / 2, left_edge + 0.6, VSS_Y + RAIL / 2)
    return canvas.cell


# ---- Band code inverters ----------------------------------------------------
# Four inverters in a row, each pmos above its nmos on one poly gate. The
# outputs leave to the left on their own Metal2 tracks.

BAND_PITCH   = 2.6
BAND_PMOS_Y  = 2.6
BAND_GATE_Y  = 1.8                   # input contact, between the two devices
BAND_ARM_X   = -0.5                  # left end of the input arm
BAND_INPUT_X = -0.3
BAND_OUT_Y   = (2.8, 3.4, 4.0, 4.6)  # s0 to s3 tracks
BAND_VCC_BAR = (5.1, 5.5)
BAND_NTAP_Y  = 5.8
BAND_NTAP_X  = 3.5
BAND_VCC_Y   = 6.3
BAND_EDGES   = (-1.4, 10.6)
BAND_BOTTOM  = -2.6


def draw_band(layout, kit):
    canvas = Canvas(layout, "mring_band")
    left_edge, right_edge = BAND_EDGES
    nmos, pmos = [], []
    for bit in range(4):
        x = bit * BAND_PITCH
        nmos.append(Mos(canvas, kit.nmos(1, 0.45, 1), x, TAIL_Y, 1.0, strap=False))
        pmos.append(Mos(canvas, kit.pmos(2, 0.45, 1), x, BAND_PMOS_Y, 2.0, strap=False))
    first, last = nmos[0], pmos[-1]
    canvas.box(THICK_OX, first.left - 0.62, TAIL_Y - 0.52, last.right + 0.62, BAND_PMOS_Y + 2.62)
    # The NWell reaches 1.24 um past the tap on every side, so that the tap's
    # nBuLay lies inside the one the deck derives from the well (NBL.a).
    canvas.box(NWELL, first.left - 0.62, BAND_PMOS_Y - 0.62, last.right + 0.62, BAND_NTAP_Y + 2.3)
    canvas.place(kit.ntap(1, 1), BAND_NTAP_X, BAND_NTAP_Y)
    canvas.place(kit.ptap(round(last.right - first.left, 2), 1), first.left, PTAP_Y)

    for bit, (n, p) in enumerate(zip(nmos, pmos)):
        gate_left, gate_right = n.gates[0]
        gate_x = (gate_left + gate_right) / 2

        # shared gate and its input arm
        canvas.box(GATPOLY, gate_left, TAIL_Y + 1.18, gate_right, BAND_PMOS_Y - 0.18)
        canvas.box(CONT, gate_x - CONT_SIZE / 2, BAND_GATE_Y - CONT_SIZE / 2,
                   gate_x + CONT_SIZE / 2, BAND_GATE_Y + CONT_SIZE / 2)
        arm_left = n.left + BAND_ARM_X
        canvas.box(METAL[1], arm_left, BAND_GATE_Y - 0.2, gate_x + CONT_SIZE / 2, BAND_GATE_Y + 0.2)
        input_x = n.left + BAND_INPUT_X
        canvas.via(input_x, BAND_GATE_Y, 1, 3, {1: (0.29, 0.40)})
        canvas.vwire(3, input_x, BAND_BOTTOM, BAND_GATE_Y)
        canvas.pin(3, f"b{bit}", input_x - WIRE / 2, BAND_BOTTOM, input_x + WIRE / 2, BAND_BOTTOM + 0.6)

        # output
        drain_x = n.drains[0]
        canvas.box(METAL[1], drain_x - 0.08, TAIL_Y, drain_x + 0.08, BAND_PMOS_Y + 2.0)
        out_y = BAND_OUT_Y[bit]
        canvas.via(drain_x, out_y, 1, 2, {1: (0.29, 0.40)})
        canvas.hwire(2, left_edge, drain_x + 0.2, out_y)
        canvas.pin(2, f"s{bit}", left_edge, out_y - WIRE / 2, left_edge + 0.6, out_y + WIRE / 2)

    # supplies
    for device in nmos:
        device.join_sources(canvas, *SOURCE_BAR)
    canvas.box(METAL[1], first.left + 0.07, SOURCE_BAR[0], nmos[-1].right - 0.07, SOURCE_BAR[1])
    canvas.box(METAL[1], first.left + 0.08, PTAP_Y + 0.9, last.right - 0.08, SOURCE_BAR[0] + 0.01)
    for device in pmos:
        device.join_sources(canvas, *BAND_VCC_BAR)
    canvas.box(METAL[1], first.left + 0.07, BAND_VCC_BAR[0], last.right - 0.07, BAND_VCC_BAR[1])
    canvas.box(METAL[1], BAND_NTAP_X + 0.08, BAND_VCC_BAR[0], BAND_NTAP_X + 0.92, BAND_NTAP_Y + 0.5)
    canvas.via(BAND_NTAP_X + 0.5, BAND_VCC_Y, 1, 2)
    canvas.hwire(2, first.left, right_edge, BAND_VCC_Y, RAIL)
    canvas.pin(2, "vcc", right_edge - 0.6, BAND_VCC_Y - RAIL / 2, right_edge, BAND_VCC_Y + RAIL / 2)
    canvas.hwire(2, left_edge, last.right, VSS_Y, RAIL)
    for index in range(int((last.right - first.left) // 2)):
        canvas.via(first.left + 1.0 + 2.0 * index, VSS_Y, 1, 2)
    canvas.pin(2, "vss", left_edge, VSS_Y - RAIL / 2, left_edge + 0.6, VSS_Y + RAIL / 2)
    return canvas.cell


# ---- Band capacitor bank ----------------------------------------------------
# The switches stand in one column on the axis, their gates on x = 0, with
# the p half of the bank on the left and the n half its mirror image. Each
# half carries its bottom-plate pull-downs, a substrate tie rail, the MIM
# column and a TopMetal1 strip over the top plates. The s lines cross the
# whole cell on Metal3 beside the axis.

BANK_GATE_L    = 0.45
BANK_ACTIV     = 1.13                # single-finger HV device, source to drain
BANK_STRIP     = (0.335, 0.495)      # drain strip, inner and outer edge from the device centre
BANK_TGO       = (0.27, 0.52)        # ThickGateOx beyond Activ, side and end
BANK_ROW_GAP   = 1.0                 # room for the gate contact
BANK_FIRST_ROW = 2.0
VIA_PITCH      = 0.41
VIA_ENDCAP     = 0.05
PLATE_MARGIN   = 0.6                 # Metal5 bottom plate beyond the MIM
PLATE_GAP      = 0.6
TOP_STRIP      = 2.3
PULL_DOWN      = 0.5
PULL_X         = 1.53                # pull-down centre, beside the switch
TIE_INNER      = 2.865               # substrate tie rail, clear of the pull-down ThickGateOx
TIE_WIDTH      = 0.78
PLATE_STACK_X  = 4.2
MIM_INNER      = 4.55
SELECT_X       = (-1.5, -0.5, 0.5, 1.5)   # s0 to s3

# Bit 3's capacitor is drawn with w and l exchanged, which keeps its area and
# perimeter. Its switch is two single fingers, each with its gate on the
# axis, because a two-finger device puts one side's diffusion in the middle
# and breaks the mirror between p and n.
BANK_BITS = (
    {"cap": (2.85, 2.85), "fingers": 1, "width": 2.0},
    {"cap": (5.70, 2.85), "fingers": 1, "width": 4.0},
    {"cap": (5.70, 5.70), "fingers": 1, "width": 8.0},
    {"cap": (5.70, 11.4), "fingers": 2, "width": 8.0},
)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def switch_rows():
    """Bit, Activ bottom and top, and whether it is the bit's last finger."""
    rows, y = [], BANK_FIRST_ROW
    for bit, spec in enumerate(BANK_BITS):
        for finger in range(spec["fingers"]):
            rows.append((bit, y, y + spec["width"], finger == spec["fingers"] - 1))
            y += spec["width"] + BANK_ROW_GAP
    return rows


def plate_rows():
    """Bottom and top of each bit's Metal5 bottom plate."""
    plates, y = [], BANK_FIRST_ROW - 1.0
    for spec in BANK_BITS:
        height = spec["cap"][1] + 2 * PLATE_MARGIN
        plates.append((y, y + height))
        y += height + PLATE_GAP
    return plates


def bank_height():
    return snap(switch_rows()[-1][2] + 1.2)


def draw_bank(layout, kit):
    canvas = Canvas(layout, "mring_bank")
    rows, height = switch_rows(), bank_height()

    # switches
    for bit, bottom, top, last in rows:
        canvas.place(kit.nmos(BANK_BITS[bit]["width"], BANK_GATE_L, 1), -BANK_ACTIV / 2, bottom)

        # gate bar, contact on the axis, jog to the s line
        # The jog runs the same length to both sides, so that xp and xn see
        # the same Metal2.
        reach = PULL_X + BANK_GATE_L / 2 if last else BANK_GATE_L / 2
        canvas.box(GATPOLY, -reach, top + 0.1, reach, top + 0.5)
        gate_y = top + 0.3
        canvas.box(CONT, -CONT_SIZE / 2, gate_y - CONT_SIZE / 2, CONT_SIZE / 2, gate_y + CONT_SIZE / 2)
        canvas.box(METAL[1], -0.13, gate_y - 0.18, 0.13, gate_y + 0.18)
        canvas.box(VIA[1], -VIA_SIZE / 2, gate_y - VIA_SIZE / 2, VIA_SIZE / 2, gate_y + VIA_SIZE / 2)
        select = SELECT_X[bit]
        canvas.hwire(2, -abs(select) - 0.15, abs(select) + 0.15, gate_y)
        canvas.box(VIA[2], select - VIA_SIZE / 2, gate_y - VIA_SIZE / 2, select + VIA_SIZE / 2, gate_y + VIA_SIZE / 2)

    edge = PULL_X + BANK_ACTIV / 2 + BANK_TGO[0]
    canvas.box(THICK_OX, -edge, rows[0][1] - BANK_TGO[1], edge, rows[-1][2] + BANK_TGO[1])

    # s lines over the whole height
    for bit, select in enumerate(SELECT_X):
        canvas.vwire(3, select, 0.0, height)
        canvas.pin(3, f"s{bit}", select - WIRE / 2, 0.0, select + WIRE / 2, 0.6)

    # substrate tie along the bottom, joining the two rails
    canvas.place(kit.ptap(round(2 * TIE_INNER, 3), TIE_WIDTH), -TIE_INNER, 0.0)

    for side, name in ((1, "p"), (-1, "n")):
        draw_bank_half(canvas, kit, side, name, rows, height)

    canvas.pin(1, "vss", -TIE_INNER - TIE_WIDTH + 0.14, 0.14, -TIE_INNER - 0.14, 0.64)
    return canvas.cell


def draw_bank_half(canvas, kit, side, name, rows, height):
    """The p half as drawn at negative x, or with side = -1 its mirror image."""
    def box(layer, x1, y1, x2, y2):
        canvas.box(layer, side * x1, y1, side * x2, y2)

    def place(cell, x, y):
        canvas.place(cell, side * x, y, mirror=side < 0)

    # tie rail
    place(kit.ptap(TIE_WIDTH, height), -TIE_INNER - TIE_WIDTH, 0.0)
    box(METAL[1], -TIE_INNER - 0.5, 0.14, -TIE_INNER + 0.5, 0.64)

    # bottom-plate pull-downs beside each bit's last finger
    left = -PULL_X - BANK_ACTIV / 2
    for bit, bottom, top, last in rows:
        if last:
            place(kit.nmos(PULL_DOWN, BANK_GATE_L, 1), left, top - PULL_DOWN)
            box(METAL[1], left + 0.9, top - 0.45, -BANK_STRIP[0] + 0.025, top - 0.05)
            box(METAL[1], -TIE_INNER - 0.3, top - 0.45, left + 0.23, top - 0.05)

    # capacitors on the inner MIM edge, each bottom plate down to its fingers
    # Metal2 meets the drain strip only under the bar, because a strip
    # doubled in Metal2 along the finger couples xp to xn and to s.
    drain = -sum(BANK_STRIP) / 2
    for bit, (low, high) in enumerate(plate_rows()):
        width, length = BANK_BITS[bit]["cap"]
        place(kit.cmim(width, length), -MIM_INNER - width, low + PLATE_MARGIN)
        for row_bit, bottom, top, last in rows:
            if row_bit != bit:
                continue
            floor, ceiling = max(low + 0.5, bottom + 0.4), min(high - 0.5, top - 1.0)
            if ceiling - floor < 0.6:
                raise RuntimeError(f"bit {bit}: plate and switch finger do not overlap")
            y = snap((floor + ceiling) / 2)
            place(kit.via_stack("Metal2", "Metal5"), -PLATE_STACK_X, y)
            box(METAL[2], -PLATE_STACK_X - 0.35, y - 0.5, drain + 0.105, y + 0.5)
            box(METAL[1], drain - 0.105, y - 0.5, drain + 0.105, y + 0.5)
            bottom_via, top_via = y - 0.5 + VIA_ENDCAP, y + 0.5 - VIA_ENDCAP
            count = int((top_via - bottom_via - VIA_SIZE) / VIA_PITCH) + 1
            start = (bottom_via + top_via) / 2 - (count - 1) * VIA_PITCH / 2
            for index in range(count):
                via_y = snap(start + index * VIA_PITCH)
                box(VIA[1], drain - VIA_SIZE / 2, via_y - VIA_SIZE / 2, drain + VIA_SIZE / 2, via_y + VIA_SIZE / 2)

    # top plates joined on TopMetal1
    plates = plate_rows()
    low, high = plates[0][0] + PLATE_MARGIN + 0.4, plates[-1][1] - PLATE_MARGIN - 0.1
    x1, x2 = -MIM_INNER - 0.35 - TOP_STRIP, -MIM_INNER - 0.35
    box(METAL[6], x1, low, x2, high)
    x1, x2 = sorted((side * x1, side * x2))
    canvas.pin(6, name, x1, high - 2.0, x2, high)


# ---- Ring -------------------------------------------------------------------
# The ring is folded into two columns. The first, on the axis x = 0, holds the
# multiplexer at the bottom and the first stage above it. The second, at
# x = COLUMN_X, holds the other two stages upside down, so that the third
# stage's output reaches the multiplexer beside it. A band bank sits on each
# net between its two cells (m, ph, q, out). The first stage and the second
# column's lower stage stand upright or turned as a pair, so q runs on a
# straight pair of Metal3 lines at COLUMN_X -+ PAIR_X. m crosses over on its
# way into the first stage and ph crosses over in its turn at the top.
# Supplies, bias and band bits run as Metal3 buses outside each column, joined
# on Metal2 below the cells, and the latch current return and the band
# inverters sit below the multiplexer.

# The Metal3 lines of a net cannot pass through its bank, whose plate stacks
# lie 0.08 um from them. Each line climbs a stack to the bank's TopMetal1
# strip below the bank and leaves it by a second stack above the plates, so
# the strip carries the net across the slot. Each bank is mirrored where its
# net's p line is on the right. The s lines and vss leave the bank for the
# buses on Metal2 tracks below it.
BANK_SLOT   = 40.6                   # height of each slot, bank included
BANK_Y      = 3.0                    # bank origin above the slot's lower edge
STACK_Y     = (2.5, 34.6)            # Metal3 to TopMetal1 stacks, from the slot's lower edge
STACK_PAD   = 0.82                   # half the stack's TopMetal1 pad
STRIP_OUTER = MIM_INNER + 0.35 + TOP_STRIP
SELECT_Y    = (0.6, 1.2, 1.8, 2.4)   # s0 to s3 tracks
BANK_VSS_Y  = 1.0                    # vss via on the tie rail, above the bank origin
TRACK_END   = PAIR_X + 0.6           # far end of the s and vss tracks
CROSS_GAP   = 3.0                    # under the m bank, for the crossover
CROSS_Y     = (1.0, 2.0)             # m_p and m_n Metal4 tracks above the multiplexer
COLUMN_X    = 27.5                   # second column, its banks 0.85 um clear of the vcc bus
TURN_Y      = (1.0, 3.0)             # ph tracks above the columns, apart to keep ph_p off ph_n
RUN_LEVEL   = 5                      # ph and out across the columns, Metal5 over the cells' Metal3
TWIST_X     = 0.0                    # ph_p step between the two tracks
FEEDBACK_X  = MUX_X + INPUT_X
RETURN_GAP  = 0.6                    # out_p track below the out slot
BUS         = {"vss": -15.2, "vtune": -16.2, "vinj": -17.0, "nbias": -17.8,
               "s0": -18.6, "s1": -19.4, "s2": -20.2, "s3": -21.0, "vcc": 15.4}
OUTER_BUS   = {"vcc": 15.4, "vss": 16.6, "vtune": 17.6, "vinj": 18.4, "nbias": 19.2,
               "s0": 20.0, "s1": 20.8, "s2": 21.6, "s3": 22.4}     # from COLUMN_X
BUS_WIDTH   = {"vss": RAIL, "vcc": RAIL}
JOIN_Y      = -31.0                  # first Metal2 track joining the two bus groups
JOIN_PITCH  = 1.2
VINJ_AT     = (-12.0, -16.5)
BAND_AT     = (-12.0, -27.6)
STAGE_LANES = {"vtune": VTUNE_LANE, "vinj": VINJ_LANE, "nbias": NBIAS_LANE, "vss": VSS_Y}
BANK_MIRROR = {"m": True, "ph": False, "q": True, "out": False}


def ring_plan():
    """Stage origins and the lower edge of each bank's slot. The stages of
    the second column are placed upside down, so their inputs face up."""
    slots = {"m": mux_top() + CROSS_GAP}
    first = slots["m"] + BANK_SLOT - BOTTOM_EDGE
    slots["ph"] = first + STAGE_TOP
    second = slots["ph"] + BANK_SLOT + BOTTOM_EDGE
    slots["q"] = second - STAGE_TOP - BANK_SLOT
    third = slots["q"] + BOTTOM_EDGE
    slots["out"] = third - STAGE_TOP - BANK_SLOT
    return [first, second, third], slots


def tap(canvas, level, x, y, x_bus, width=WIRE):
    """A run from a cell edge at (x, y) to a bus, with the via up to it."""
    canvas.hwire(level, min(x, x_bus) - 0.2, max(x, x_bus) + 0.2, y, width)
    canvas.via(x_bus, y, level, 3)


def place_bank(canvas, kit, bank, column, slot, mirror, buses, reach):
    """A bank in its slot, joined to its net's two lines and to the buses."""
    canvas.place(bank, column, slot + BANK_Y, mirror)

    # p and n, through matched stacks onto the TopMetal1 strips
    low, high = slot + STACK_Y[0], slot + STACK_Y[1]
    plate_bottom = slot + BANK_Y + plate_rows()[0][0] + PLATE_MARGIN
    plate_top = slot + BANK_Y + plate_rows()[-1][1] - PLATE_MARGIN
    for sign in (-1, 1):
        for y in (low, high):
            canvas.place(kit.via_stack("Metal3", "TopMetal1"), column + sign * PAIR_X, y)
        canvas.box(METAL[6], column + sign * (PAIR_X - STACK_PAD), low - STACK_PAD,
                   column + sign * STRIP_OUTER, plate_bottom + 1.0)
        canvas.box(METAL[6], column + sign * (PAIR_X - STACK_PAD), plate_top - 1.0,
                   column + sign * STRIP_OUTER, high + STACK_PAD)

    # s lines down to their tracks, then out to the buses
    # Every track runs on past the far line, so that it crosses the p and
    # n lines alike.
    flip = -1 if mirror else 1
    end = column - TRACK_END if buses["vss"] > column else column + TRACK_END
    for bit, y in enumerate(SELECT_Y):
        x = column + flip * SELECT_X[bit]
        canvas.vwire(3, x, slot + y - 0.2, slot + BANK_Y + 0.3)
        canvas.via(x, slot + y, 2, 3)
        reach(2, end, slot + y, buses[f"s{bit}"])

    # vss from the tie rail
    y = slot + BANK_Y + BANK_VSS_Y
    canvas.via(column - (TIE_INNER + TIE_WIDTH / 2), y, 1, 2)
    reach(2, end, y, buses["vss"], RAIL)


def draw_ring(layout, kit, cells):
    canvas = Canvas(layout, "mring")
    origins, slots = ring_plan()
    outer = {name: COLUMN_X + x for name, x in OUTER_BUS.items()}
    columns = {"m": 0.0, "ph": 0.0, "q": COLUMN_X, "out": COLUMN_X}
    highest = {}

    def reach(level, x, y, x_bus, width=WIRE):
        tap(canvas, level, x, y, x_bus, width)
        highest[x_bus] = max(highest.get(x_bus, y), y)

    # cells
    canvas.place(cells["mring_mux"], 0.0, 0.0)
    canvas.place(cells["mring_stage"], 0.0, origins[0])
    canvas.place(cells["mring_stage"], COLUMN_X, origins[1], mirror=True, upside_down=True)
    canvas.place(cells["mring_stage"], COLUMN_X, origins[2], upside_down=True)
    canvas.place(cells["mring_vinj"], *VINJ_AT)
    canvas.place(cells["mring_band"], *BAND_AT)

    # banks
    for net, slot in slots.items():
        buses = BUS if columns[net] == 0.0 else outer
        place_bank(canvas, kit, cells["mring_bank"], columns[net], slot, BANK_MIRROR[net], buses, reach)

    # m, crossed into the first stage
    top = mux_top()
    for sign, lift in ((-1, CROSS_Y[0]), (1, CROSS_Y[1])):
        y = top + lift
        canvas.vwire(3, sign * MUX_X, top - 0.3, y)
        canvas.via(sign * MUX_X, y, 3, 4)
        canvas.hwire(4, sign * MUX_X, -sign * PAIR_X, y)
        canvas.via(-sign * PAIR_X, y, 3, 4)
        canvas.vwire(3, -sign * PAIR_X, y, slots["m"] + STACK_Y[0])
    for sign in (-1, 1):
        canvas.vwire(3, sign * PAIR_X, slots["m"] + STACK_Y[1], origins[0] + BOTTOM_EDGE + 0.3)

    # ph, up into its bank
    for sign in (-1, 1):
        canvas.vwire(3, sign * PAIR_X, origins[0] + STAGE_TOP - 0.3, slots["ph"] + STACK_Y[0])

    # ph, over the top into the second column
    # ph_n keeps the upper track and ph_p steps down to the lower one at
    # TWIST_X, which gives the two lines the same length of Metal3.
    summit = slots["ph"] + BANK_SLOT
    lower, upper = summit + TURN_Y[0], summit + TURN_Y[1]
    leave = slots["ph"] + STACK_Y[1]
    canvas.vwire(3, -PAIR_X, leave, upper)
    canvas.via(-PAIR_X, upper, 3, RUN_LEVEL)
    canvas.hwire(RUN_LEVEL, -PAIR_X, TWIST_X, upper)
    canvas.via(TWIST_X, upper, 3, RUN_LEVEL)
    canvas.vwire(3, TWIST_X, lower, upper)
    canvas.via(TWIST_X, lower, 3, RUN_LEVEL)
    canvas.hwire(RUN_LEVEL, TWIST_X, COLUMN_X - PAIR_X, lower)
    canvas.via(COLUMN_X - PAIR_X, lower, 3, RUN_LEVEL)
    canvas.vwire(3, COLUMN_X - PAIR_X, summit - 0.3, lower)
    canvas.vwire(3, PAIR_X, leave, upper)
    canvas.via(PAIR_X, upper, 3, RUN_LEVEL)
    canvas.hwire(RUN_LEVEL, PAIR_X, COLUMN_X + PAIR_X, upper)
    canvas.via(COLUMN_X + PAIR_X, upper, 3, RUN_LEVEL)
    canvas.vwire(3, COLUMN_X + PAIR_X, summit - 0.3, upper)

    # q and out, down the second column
    for sign in (-1, 1):
        x = COLUMN_X + sign * PAIR_X
        canvas.vwire(3, x, slots["q"] + STACK_Y[1], origins[1] - STAGE_TOP + 0.3)
        canvas.vwire(3, x, slots["q"] - 0.3, slots["q"] + STACK_Y[0])
        canvas.vwire(3, x, slots["out"] + STACK_Y[1], origins[2] - STAGE_TOP + 0.3)

    # out, across to the multiplexer inputs
    # out_n lands on the near input, so its Metal5 run is shorter by twice
    # FEEDBACK_X - PAIR_X. Its track lies that far below out_p's, and its
    # two Metal3 legs make up the difference.
    landing = mux_rows()["dummy"] + NPN_BASE_Y
    track = slots["out"] - RETURN_GAP
    for sign, y in ((-1, track), (1, track - (FEEDBACK_X - PAIR_X))):
        x = COLUMN_X + sign * PAIR_X
        canvas.vwire(3, x, y, slots["out"] + STACK_Y[0])
        canvas.via(x, y, 3, RUN_LEVEL)
        canvas.hwire(RUN_LEVEL, sign * FEEDBACK_X, x, y)
        canvas.via(sign * FEEDBACK_X, y, 3, RUN_LEVEL)
        canvas.vwire(3, sign * FEEDBACK_X, y, landing)

    # stages onto the buses
    load_top = LOAD_Y + 4.72
    reach(2, RIGHT_EDGE, origins[0] + load_top, BUS["vcc"], RAIL)
    for name, lane in STAGE_LANES.items():
        width = RAIL if name == "vss" else WIRE
        reach(2, LEFT_EDGE, origins[0] + lane, BUS[name], width)
        reach(2, COLUMN_X - LEFT_EDGE, origins[1] - lane, outer[name], width)
        reach(2, COLUMN_X + RIGHT_EDGE, origins[2] - lane, outer[name], width)
    reach(2, COLUMN_X - LEFT_EDGE, origins[1] - load_top, outer["vcc"], RAIL)
    reach(2, COLUMN_X + RIGHT_EDGE, origins[2] - load_top, outer["vcc"], RAIL)

    # multiplexer onto the buses
    mux_left = MUX_TAIL_X["spl"] - 0.6
    reach(2, mux_left, MUX_LANE, BUS["nbias"])
    reach(2, MUX_TAIL_X["spl"], VSS_Y, BUS["vss"], RAIL)
    mux_load_top = mux_rows()["ref"] + MUX_LOAD_GAP + 4.72
    reach(2, MUX_X + VCC_X + 0.6, mux_load_top, BUS["vcc"], RAIL)

    # latch current return and band inverters onto the buses
    x, y = VINJ_AT
    reach(2, x + VINJ_EDGES[0], y + VINJ_LANE, BUS["vinj"])
    reach(2, x + VINJ_EDGES[0], y + VTUNE_LANE, BUS["vtune"])
    reach(2, x + VINJ_EDGES[0], y + VSS_Y, BUS["vss"], RAIL)
    reach(2, x + VINJ_EDGES[1], y + VINJ_VCC_Y, BUS["vcc"], RAIL)
    x, y = BAND_AT
    for bit in range(4):
        reach(2, x + BAND_EDGES[0], y + BAND_OUT_Y[bit], BUS[f"s{bit}"])
    reach(2, x + BAND_EDGES[0], y + VSS_Y, BUS["vss"], RAIL)
    reach(2, x + BAND_EDGES[1], y + BAND_VCC_Y, BUS["vcc"], RAIL)

    # buses, and the Metal2 tracks that join the two groups below the cells
    bottom = JOIN_Y - JOIN_PITCH * (len(BUS) - 1)
    for index, name in enumerate(BUS):
        width = BUS_WIDTH.get(name, WIRE)
        y = JOIN_Y - JOIN_PITCH * index
        canvas.hwire(2, BUS[name] - 0.2, outer[name] + 0.2, y, width)
        canvas.via(BUS[name], y, 2, 3)
        canvas.via(outer[name], y, 2, 3)
        canvas.vwire(3, BUS[name], bottom, highest[BUS[name]] + RAIL / 2, width)
        canvas.vwire(3, outer[name], y - RAIL / 2, highest[outer[name]] + RAIL / 2, width)

    # ports
    for name in ("vss", "vtune", "nbias", "vcc"):
        width = BUS_WIDTH.get(name, WIRE)
        canvas.pin(3, name, BUS[name] - width / 2, bottom, BUS[name] + width / 2, bottom + 0.6)
    x, y = BAND_AT
    for bit in range(4):
        input_x = x + bit * BAND_PITCH + BAND_INPUT_X
        canvas.pin(3, f"b{bit}", input_x - WIRE / 2, y + BAND_BOTTOM, input_x + WIRE / 2, y + BAND_BOTTOM + 0.6)
    rows = mux_rows()
    for sign, ref, sel in ((-1, "ref_p", "sel_p"), (1, "ref_n", "sel_n")):
        ref_x, ref_y = sign * (MUX_X + REF_X), rows["ref"] + NPN_BASE_Y
        canvas.pin(3, ref, ref_x - WIRE / 2, ref_y - 0.8, ref_x + WIRE / 2, ref_y + 0.2)
        sel_x, sel_y = sign * (MUX_X + INPUT_X), rows["follow"] + NPN_BASE_Y
        canvas.pin(3, sel, sel_x - WIRE / 2, sel_y - 0.8, sel_x + WIRE / 2, sel_y + 0.2)
    for net in ("ph", "out"):
        y = slots[net] + 0.9
        for sign, suffix in ((-1, "_p"), (1, "_n")):
            x = columns[net] + sign * PAIR_X
            canvas.pin(3, net + suffix, x - WIRE / 2, y, x + WIRE / 2, y + 0.6)
    return canvas.cell


# ---- Main -------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write the layout of the multiplexed ring as GDS.")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--png", type=Path, help="also draw the cell, turned on its side, into this picture")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    cells = {cell.name: cell for cell in (draw_stage(layout, kit), draw_mux(layout, kit), draw_vinj(layout, kit),
                                          draw_band(layout, kit), draw_bank(layout, kit))}
    draw_ring(layout, kit, cells)

    args.out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out))
    print(f"wrote {args.out}")
    if args.png:
        picture(layout, layout.cell("mring"), args.png)
        print(f"wrote {args.png}")


def picture(layout, ring, path, width=1400, height=460):
    """The ring turned a quarter so that its columns run across the picture."""
    import klayout.lay as lay

    turned = layout.create_cell("mring_picture")
    turned.insert(db.CellInstArray(ring.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = turned
    view.load_layer_props(str(PDK / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), width, height)
    layout.delete_cell(turned.cell_index())
    del index


if __name__ == "__main__":
    main()
