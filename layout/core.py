# ----------------------------------------------------------------------------
# core.py  Mixer and trim array layouts from IHP PCells
# ----------------------------------------------------------------------------
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# ============================================================================
# Layers and drawing helpers
# ============================================================================

ACTIV, GATPOLY, TGO, MIM, POLYRES = 1, 5, 44, 36, 128
M1, M2, M3, M5, TM1 = 8, 10, 30, 67, 126
LAYER_NAMES = {GATPOLY: "GatPoly", M1: "Metal1", M2: "Metal2", M3: "Metal3", M5: "Metal5", TM1: "TopMetal1"}
MIRROR = db.DTrans.M90
VARIANTS = {}


class Pen:
    """Draws into one cell through one placement, in um."""

    def __init__(self, layout, cell, trans=db.DTrans()):
        self.layout, self.cell, self.trans = layout, cell, trans

    def moved(self, x, y=0.0, mirror=False):
        return Pen(self.layout, self.cell, self.trans * db.DTrans(MIRROR if mirror else db.DTrans.R0, db.DVector(x, y)))

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        self.cell.shapes(self.layout.layer(layer, 0)).insert(shape)

    def place(self, child, x, y):
        where = self.trans * db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), where))

    def device(self, name, x, y, **params):
        self.place(pcell(self.layout, name, **params), x, y)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        self.device("via_stack", x, y, b_layer=LAYER_NAMES[bottom], t_layer=LAYER_NAMES[top],
                    vn_columns=columns, vn_rows=rows)

    def label(self, layer, text, x, y, size=0.2):
        where = self.trans * db.DPoint(x, y)
        pin = db.DBox(where.x - size / 2, where.y - size / 2, where.x + size / 2, where.y + size / 2)
        self.cell.shapes(self.layout.layer(layer, 2)).insert(pin)
        self.cell.shapes(self.layout.layer(layer, 25)).insert(db.DText(text, where.x, where.y))


def pcell(layout, name, **params):
    """One cell per PCell variant, checked against the size asked for."""
    key = (name, tuple(sorted(params.items())))
    if key not in VARIANTS:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty() or not drawn_as_asked(layout, cell, name, params):
            raise SystemExit(f"{name} {params} was not drawn as asked")
        VARIANTS[key] = cell
    return VARIANTS[key]


def drawn_as_asked(layout, cell, name, params):
    # The PCells snap or drop a bad value without failing, so measure the device
    if name not in ("nmos", "nmosHV", "rppd", "cmim"):
        return True
    width, length = (float(params[key].rstrip("u")) for key in ("w", "l"))
    if name.startswith("nmos"):
        box = cell.dbbox_per_layer(layout.layer(ACTIV, 0))
        return abs(box.height() - width / params["ng"]) < 1e-6
    box = cell.dbbox_per_layer(layout.layer(POLYRES if name == "rppd" else MIM, 0))
    return abs(box.width() - width) < 1e-6 and abs(box.height() - length) < 1e-6


def new_layout():
    VARIANTS.clear()
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def ptap_strip(pen, x1, x2):
    pen.device("ptap1", x1, 0.0, w=f"{x2 - x1:.3f}u", l="0.78u")


def bus(pen, y, x1, x2, layer=M2, width=0.3):
    pen.box(layer, x1, y - width / 2, x2, y + width / 2)


def write(layout, top, folder):
    # Prefix the PCell variants, so the three blocks can share one GDS later
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and not cell.name.startswith(top.name):
            layout.rename_cell(cell.cell_index(), f"{top.name}_{cell.name}".replace("$", "_"))
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(os.path.join(folder, top.name + ".gds"), options)


# ============================================================================
# Mixer: two identical quads, each with its coupling caps and resistors
# ============================================================================

QUAD_PITCH = 1.9
QUAD_FET = 1.32
QUAD_WIDTH = 7 * QUAD_PITCH + QUAD_FET
# Each switch is two w=5u ng=2 halves in the row A B C D D C B A, so every
# switch's centroid is the quad's centre. LVS merges the halves.
# Letter: (source track, gate track, drain track), 0 for the P side, 1 for N
QUAD_ORDER = "ABCDDCBA"
QUAD_NETS = {"A": (0, 0, 0), "B": (1, 0, 1), "C": (0, 1, 1), "D": (1, 1, 0)}
SOURCE_Y = (-1.1, -1.7)
GATE_Y = (3.45, 4.05)
DRAIN_Y = (0.6, 1.9)


def quad(layout):
    cell = layout.create_cell("mixer_quad")
    pen = Pen(layout, cell)
    for index, letter in enumerate(QUAD_ORDER):
        source, gate, drain = QUAD_NETS[letter]
        x = index * QUAD_PITCH
        middle = x + 0.66
        pen.device("nmos", x, 0.0, w="5u", l="0.13u", ng=2)

        # gate
        pen.via(GATPOLY, M1, middle, 2.83, columns=2)
        pen.box(M1, middle - 0.08, 2.75, middle + 0.08, GATE_Y[gate] + 0.1)
        pen.via(M1, M2, middle, GATE_Y[gate])

        # sources
        pen.box(M1, x + 0.07, -0.6, x + 0.23, 0.0)
        pen.box(M1, x + 1.09, -0.6, x + 1.25, 0.0)
        pen.box(M1, x + 0.07, -0.6, x + 1.25, -0.35)
        pen.box(M1, middle - 0.08, SOURCE_Y[source] - 0.1, middle + 0.08, -0.35)
        pen.via(M1, M2, middle, SOURCE_Y[source])

        # drain
        pen.via(M1, M3, middle, DRAIN_Y[drain])
        pen.box(M2, middle - 0.145, DRAIN_Y[drain] - 0.3, middle + 0.145, DRAIN_Y[drain] + 0.3)

    for y in SOURCE_Y + GATE_Y:
        bus(pen, y, 0.0, QUAD_WIDTH)
    for y in DRAIN_Y:
        bus(pen, y, 0.0, QUAD_WIDTH, M3, 0.5)
    return cell


# Half-cell frame: quad origin, cap origins, bias and sum resistors
QUAD_X, QUAD_Y = 30.89, 9.58
CAP_Y = 15.4
CAP_X = (0.6, 39.8)
HALF_WIDTH = 76.4
HALF_GAP = 2.0
SUM_Y = 5.0

# SUMP and SUMN have the same neighbours, a VSS shield below and VCH above,
# so the two sum nodes see equal wiring capacitance
BUS = {"VSS": (1.35, 0.3), "SUMP": (2.1, 0.6), "SUMN": (3.0, 0.6), "VCH": (3.75, 0.3)}


def mixer_half(layout, quad_cell):
    cell = layout.create_cell("mixer_half")
    pen = Pen(layout, cell)
    pen.place(quad_cell, QUAD_X, QUAD_Y)
    for x in CAP_X:
        pen.device("cmim", x, CAP_Y, w="36u", l="36u")

    # P side to the left of the quad, N side mirrored to the right
    quad_end = QUAD_X + QUAD_WIDTH
    for side, (edge, outward) in enumerate(((QUAD_X, -1.0), (quad_end, 1.0))):
        source_y = QUAD_Y + SOURCE_Y[side]
        drain_y = QUAD_Y + DRAIN_Y[side]

        # source track to the cap's bottom plate
        stack_x = edge + outward * 1.5
        pen.via(M2, M5, stack_x, source_y, columns=2, rows=2)
        pen.box(M5, stack_x - 0.35, source_y, stack_x + 0.35, CAP_Y - 0.3)

        # bias resistor from the source track to VCH
        bias_x = edge + outward * 9.0
        bias_y = source_y - 3.48
        pen.device("rppd", bias_x - 1.0, bias_y, w="2u", l="3.2u")
        pen.via(M1, M2, bias_x, source_y, columns=3)
        bus(pen, source_y, edge, bias_x)
        pen.box(M1, bias_x - 0.15, BUS["VCH"][0] - 0.1, bias_x + 0.15, bias_y - 0.2)
        pen.via(M1, M2, bias_x, BUS["VCH"][0])

        # summing resistor from the drain track to SUMP or SUMN
        sum_x = edge + outward * 4.5
        pen.device("rppd", sum_x - 1.0, SUM_Y, w="2u", l="0.5u")
        pen.via(M1, M3, sum_x, SUM_Y + 0.78, columns=3)
        pen.box(M3, edge, drain_y - 0.25, sum_x + outward * 0.25, drain_y + 0.25)
        pen.box(M3, sum_x - 0.25, SUM_Y + 0.6, sum_x + 0.25, drain_y)
        sum_bus = BUS["SUMP" if side == 0 else "SUMN"][0]
        pen.box(M1, sum_x - 0.15, sum_bus - 0.1, sum_x + 0.15, SUM_Y - 0.2)
        pen.via(M1, M2, sum_x, sum_bus)
    return cell


def mixer(folder):
    layout = new_layout()
    top = layout.create_cell("mixer")
    pen = Pen(layout, top)
    half = mixer_half(layout, quad(layout))
    offsets = (0.0, HALF_WIDTH + HALF_GAP)
    for x in offsets:
        pen.place(half, x, 0.0)
    width = offsets[1] + HALF_WIDTH
    ptap_strip(pen, 0.0, width)
    for name, (y, thickness) in BUS.items():
        bus(pen, y, 0.0, width, M2, thickness)
    for x in (0.5, width / 2, width - 0.5):
        pen.box(M1, x - 0.15, 0.5, x + 0.15, BUS["VSS"][0])
        pen.via(M1, M2, x, BUS["VSS"][0])

    # Take SUMP and SUMN at their labels, halfway between the I and Q
    # resistors, so that both quads see the same length of bus
    between = (HALF_WIDTH + HALF_GAP) / 2
    pen.label(M2, "SUMP", QUAD_X - 4.5 + between, BUS["SUMP"][0])
    pen.label(M2, "SUMN", QUAD_X + QUAD_WIDTH + 4.5 + between, BUS["SUMN"][0])
    pen.label(M2, "VCH", 1.0, BUS["VCH"][0])
    pen.label(M1, "VSS", 1.0, 0.39)

    # ports of each half
    middle = CAP_Y + 18.0
    for x, names in zip(offsets, (("IP", "IN", "LIP", "LIN"), ("QP", "QN", "LQP", "LQN"))):
        pen.label(TM1, names[0], x + CAP_X[0] + 18.0, middle)
        pen.label(TM1, names[1], x + CAP_X[1] + 18.0, middle)
        pen.label(M2, names[2], x + QUAD_X + 0.3, QUAD_Y + GATE_Y[0])
        pen.label(M2, names[3], x + QUAD_X + 0.3, QUAD_Y + GATE_Y[1])
    write(layout, top, folder)


# ============================================================================
# Trim arrays: one row of units between two dummies
# ============================================================================

# Unit order: bits 1 to 3 share the row's centre, the half unit sits beside bit 0
TRIM_ORDER = [3, 2, 3, 1, 3, 2, 3, "HA", "HB", 0, 3, 2, 3, 1, 3, 2, 3]
TRIM_BUS_Y = {"T": 1.35, "VDD": 1.35, "H": 1.95, "B0": 2.55, "B1": 3.15, "B2": 3.75, "B3": 4.35}
TIE_Y = 0.4


def gate_bus(role):
    return "H" if role in ("HA", "HB") else f"B{role}"


def stub(pen, x, top, target, width=0.16):
    """A Metal1 line down to a bus (with its via) or to the substrate tie."""
    bottom = TIE_Y if target is None else TRIM_BUS_Y.get(target, target)
    pen.box(M1, x - width / 2, bottom, x + width / 2, top)
    if target is not None:
        pen.via(M1, M2, x, bottom)


# Gain unit of pitch 4.8: switch, rppd beside it, cap above
GAIN_PITCH = 4.8
GAIN_SWITCH_Y = 5.6
GAIN_RES_Y = 6.0
GAIN_CAP_Y = 10.9
GAIN_STACK_Y = 10.15
GAIN_BAR_Y = 15.3
GAIN_MH_Y = 4.95


def gain_unit(pen, role):
    dummy = role == "D"
    top = GAIN_SWITCH_Y + 4.0
    pen.device("nmosHV", 0.5, GAIN_SWITCH_Y, w="4u", l="0.45u", ng=1)
    pen.device("rppd", 2.9, GAIN_RES_Y, w="0.5u", l="3.25u")
    pen.device("cmim", 0.9, GAIN_CAP_Y, w="3u", l="3u")

    # switch gate and source
    pen.via(GATPOLY, M1, 1.065, GAIN_SWITCH_Y - 0.22)
    stub(pen, 1.065, GAIN_SWITCH_Y - 0.3, None if dummy else gate_bus(role))
    stub(pen, 0.65, GAIN_SWITCH_Y, GAIN_MH_Y if role == "HA" else None)

    # resistor's lower end: T, MH in the second half cell
    res_low = GAIN_RES_Y - 0.13
    stub(pen, 3.15, res_low, None if dummy else GAIN_MH_Y if role == "HB" else "T")

    # unit node: drain, resistor's upper end, cap bottom plate
    pen.box(M1, 1.40, top, 1.56, top + 0.3)
    pen.box(M1, 2.92, GAIN_RES_Y + 3.38, 3.38, top + 0.3)
    pen.box(M1, 0.57 if dummy else 1.40, top, 3.38, top + 0.3)
    if dummy:
        pen.box(M1, 0.57, top - 0.1, 0.73, top + 0.3)
    pen.via(M1, M5, 2.4, GAIN_STACK_Y, columns=2, rows=2)

    # cap top plate: T bar, the node itself in a dummy, MH in the second half cell
    if role == "D":
        pen.via(M5, TM1, 2.4, GAIN_STACK_Y)
        pen.box(TM1, 1.58, GAIN_STACK_Y - 0.82, 3.22, GAIN_CAP_Y + 0.6)
    elif role == "HB":
        pen.via(M5, TM1, 2.4, 8.9)
        pen.via(M2, M5, 2.4, 8.9, columns=2, rows=2)
        pen.box(M2, 2.25, GAIN_MH_Y, 2.55, 8.9)
        pen.box(TM1, 1.58, 8.08, 3.22, GAIN_CAP_Y + 0.6)
    else:
        pen.box(TM1, 1.58, GAIN_CAP_Y + 2.1, 3.22, GAIN_BAR_Y + 0.1)


def gain_trim(folder):
    layout = new_layout()
    top = layout.create_cell("gain_trim")
    pen = Pen(layout, top)
    roles = ["D", *TRIM_ORDER, "D"]
    for index, role in enumerate(roles):
        gain_unit(pen.moved(index * GAIN_PITCH), role)
    end = len(roles) * GAIN_PITCH

    # half unit link: HA source, HB resistor and cap top plate
    half = roles.index("HA") * GAIN_PITCH
    pen.box(M2, half + 0.65 - 0.145, GAIN_MH_Y - 0.15, half + GAIN_PITCH + 3.15 + 0.145, GAIN_MH_Y + 0.15)

    # T bar over the caps, down to the T bus past the last dummy
    pen.box(TM1, GAIN_PITCH + 1.58, GAIN_BAR_Y, end + 1.62, GAIN_BAR_Y + 1.64)
    pen.via(M5, TM1, end + 0.8, GAIN_BAR_Y + 0.82)
    pen.box(M5, end + 0.5, TRIM_BUS_Y["T"], end + 1.1, GAIN_BAR_Y + 0.82)
    pen.via(M2, M5, end + 0.8, TRIM_BUS_Y["T"], columns=2, rows=2)

    ptap_strip(pen, 0.0, end + 1.2)
    for name in ("T", "H", "B0", "B1", "B2", "B3"):
        bus(pen, TRIM_BUS_Y[name], 0.0, end + 1.2 if name == "T" else end)
        pen.label(M2, name, 1.0, TRIM_BUS_Y[name])
    pen.label(TM1, "T", end, GAIN_BAR_Y + 0.82)
    pen.label(M1, "VSS", 1.0, 0.39)
    write(layout, top, folder)


# Phase unit of pitch 3.8: switch and keeper side by side, cap above
PHASE_PITCH = 3.8
PHASE_SWITCH_W = 4.0
PHASE_SWITCH_Y = 5.3
PHASE_TOP = PHASE_SWITCH_Y + PHASE_SWITCH_W
PHASE_KEEPER_Y = PHASE_TOP - 0.35
PHASE_LINK_Y = PHASE_TOP - 0.3
PHASE_STACK_Y = PHASE_TOP + 0.65
PHASE_CAP_Y = PHASE_TOP + 1.5
PHASE_BAR_Y = PHASE_CAP_Y + 3.45


def phase_unit(pen, role):
    dummy = role == "D"
    top = PHASE_TOP
    if role != "HB":
        pen.device("nmosHV", 0.3, PHASE_SWITCH_Y, w=f"{PHASE_SWITCH_W:g}u", l="0.45u", ng=1)
        pen.via(GATPOLY, M1, 0.865, PHASE_SWITCH_Y - 0.22)
        stub(pen, 0.865, PHASE_SWITCH_Y - 0.3, None if dummy else gate_bus(role))
        if role == "HA":
            pen.via(M1, M2, 0.45, PHASE_LINK_Y)
        else:
            stub(pen, 0.45, PHASE_SWITCH_Y, None)
        pen.box(M1, 1.2, top, 1.36, top + 0.4)
    pen.device("nmosHV", 1.9, PHASE_KEEPER_Y, w="0.35u", l="1u", ng=1)
    pen.via(GATPOLY, M1, 2.74, PHASE_KEEPER_Y - 0.22)
    stub(pen, 2.74, PHASE_KEEPER_Y - 0.3, None if dummy else "VDD")
    stub(pen, 3.43, PHASE_KEEPER_Y, None)
    pen.device("cmim", 0.9, PHASE_CAP_Y, w="1.97u", l="1.97u")
    pen.box(TM1, 1.065, PHASE_CAP_Y + 0.165, 2.705, PHASE_CAP_Y + 1.805)

    if role == "HB":
        # MHP on the keeper drain and top plate, VSS on the bottom plate
        pen.via(M1, M5, 1.885, PHASE_LINK_Y, columns=2, rows=2)
        pen.via(M5, TM1, 1.885, PHASE_LINK_Y)
        pen.box(TM1, 1.065, PHASE_LINK_Y - 0.82, 2.705, PHASE_CAP_Y + 0.3)
        pen.box(M1, 3.35, PHASE_KEEPER_Y, 3.51, top + 0.4)
        pen.via(M1, M5, 3.2, PHASE_STACK_Y, columns=2, rows=2)
        return

    # unit node: switch drain, keeper drain, cap bottom plate
    pen.box(M1, 1.97, top, 2.13, top + 0.4)
    pen.box(M1, 0.37 if dummy else 1.2, top + 0.1, 2.13, top + 0.4)
    if dummy:
        pen.box(M1, 0.37, top, 0.53, top + 0.4)
    pen.via(M1, M5, 1.885, PHASE_STACK_Y, columns=2, rows=2)
    if dummy:
        pen.via(M5, TM1, 1.885, PHASE_STACK_Y)
        pen.box(TM1, 1.065, PHASE_STACK_Y - 0.82, 2.705, PHASE_CAP_Y + 0.3)
    else:
        pen.box(TM1, 1.065, PHASE_CAP_Y + 1.5, 2.705, PHASE_BAR_Y + 0.1)


def phase_trim(folder):
    layout = new_layout()
    top = layout.create_cell("phase_trim")
    pen = Pen(layout, top)
    count = 2 * (len(TRIM_ORDER) + 1)
    end = count * PHASE_PITCH

    # AP half on the left, AN half its mirror image on the right
    for mirror, name in ((False, "AP"), (True, "AN")):
        side = pen.moved(end, 0.0, True) if mirror else pen
        for index, role in enumerate(["D", *TRIM_ORDER]):
            phase_unit(side.moved(index * PHASE_PITCH), role)
        half = (1 + TRIM_ORDER.index("HA")) * PHASE_PITCH
        side.box(M2, half + 0.45 - 0.145, PHASE_LINK_Y - 0.15, half + PHASE_PITCH + 1.885, PHASE_LINK_Y + 0.15)
        last = len(TRIM_ORDER) * PHASE_PITCH
        side.box(TM1, PHASE_PITCH + 1.065, PHASE_BAR_Y, last + 2.705, PHASE_BAR_Y + 1.64)
        side.label(TM1, name, PHASE_PITCH + 2.0, PHASE_BAR_Y + 0.82)

    # thick gate oxide over every switch and keeper
    pen.box(TGO, 0.03, PHASE_SWITCH_Y - 0.52, end - 0.03, PHASE_KEEPER_Y + 0.87)
    ptap_strip(pen, 0.0, end)
    for name in ("VDD", "H", "B0", "B1", "B2", "B3"):
        bus(pen, TRIM_BUS_Y[name], 0.0, end)
        pen.label(M2, name, 1.0, TRIM_BUS_Y[name])
    pen.label(M1, "VSS", 1.0, 0.39)
    write(layout, top, folder)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    mixer(folder)
    gain_trim(folder)
    phase_trim(folder)
