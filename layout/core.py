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
VARIANTS = {}


class Pen:
    """Draws into one cell through one placement, in um."""

    def __init__(self, layout, cell, trans=db.DTrans()):
        self.layout, self.cell, self.trans = layout, cell, trans

    def moved(self, x, y=0.0, turn=db.DTrans.R0):
        return Pen(self.layout, self.cell, self.trans * db.DTrans(turn, db.DVector(x, y)))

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


# Half-cell frame: quad origin, cap origins, bias resistors. The Q half is the
# I half mirrored about CENTRE_X, so both quads reach the sum node by the same
# route.
QUAD_X, QUAD_Y = 30.89, 9.58
CAP_Y = 15.4
CAP_X = (0.6, 39.8)
HALF_WIDTH = 76.4
HALF_GAP = 2.0
CENTRE_X = HALF_WIDTH + HALF_GAP / 2
VCH_Y = 3.75

# Summing resistors beside the centre line, the P one under the drain tracks
# and the N one mirrored above them, so that SUMP and SUMN are each a short
# bar across the centre between the I and Q resistors
SUM_X = CENTRE_X - 1.5
SUM_Y = 8.62
TRACK_MIDDLE = QUAD_Y + (DRAIN_Y[0] + DRAIN_Y[1]) / 2
SUM_BAR_Y = (SUM_Y - 0.25, 2 * TRACK_MIDDLE - SUM_Y + 0.25)


def mixer_half(layout, quad_cell):
    cell = layout.create_cell("mixer_half")
    pen = Pen(layout, cell)
    pen.place(quad_cell, QUAD_X, QUAD_Y)
    for x in CAP_X:
        pen.device("cmim", x, CAP_Y, w="33.65u", l="33.65u")

    # P side to the left of the quad, N side mirrored to the right
    quad_end = QUAD_X + QUAD_WIDTH
    for side, (edge, outward) in enumerate(((QUAD_X, -1.0), (quad_end, 1.0))):
        source_y = QUAD_Y + SOURCE_Y[side]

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
        pen.box(M1, bias_x - 0.15, VCH_Y - 0.1, bias_x + 0.15, bias_y - 0.2)
        pen.via(M1, M2, bias_x, VCH_Y)

    # drain tracks, summing resistors and half of each sum bar, P then N
    track = SUM_Y + 0.78
    for frame in (pen, pen.moved(0.0, 2 * TRACK_MIDDLE, db.DTrans.M0)):
        frame.box(M3, quad_end, track - 0.15, quad_end + 0.5, QUAD_Y + DRAIN_Y[0])
        frame.box(M3, quad_end, track - 0.15, SUM_X + 0.555, track + 0.15)
        frame.device("rppd", SUM_X - 1.0, SUM_Y, w="2u", l="0.5u")
        frame.via(M1, M3, SUM_X, track, columns=3)
        frame.via(M1, M2, SUM_X, SUM_BAR_Y[0], columns=3)
        frame.box(M2, SUM_X - 0.55, SUM_BAR_Y[0] - 0.15, CENTRE_X, SUM_BAR_Y[0] + 0.15)
    return cell


def mixer(folder):
    layout = new_layout()
    top = layout.create_cell("mixer")
    pen = Pen(layout, top)
    half = mixer_half(layout, quad(layout))
    width = 2 * CENTRE_X
    halves = (pen, pen.moved(width, 0.0, db.DTrans.M90))
    for side in halves:
        side.place(half, 0.0, 0.0)
    ptap_strip(pen, 0.0, width)
    bus(pen, VCH_Y, 0.0, width)
    pen.label(M2, "SUMP", CENTRE_X, SUM_BAR_Y[0])
    pen.label(M2, "SUMN", CENTRE_X, SUM_BAR_Y[1])
    pen.label(M2, "VCH", 1.0, VCH_Y)
    pen.label(M1, "VSS", 1.0, 0.39)

    # ports of each half
    middle = CAP_Y + 18.0
    for side, names in zip(halves, (("IP", "IN", "LIP", "LIN"), ("QP", "QN", "LQP", "LQN"))):
        side.label(TM1, names[0], CAP_X[0] + 18.0, middle)
        side.label(TM1, names[1], CAP_X[1] + 18.0, middle)
        side.label(M2, names[2], QUAD_X + 0.3, QUAD_Y + GATE_Y[0])
        side.label(M2, names[3], QUAD_X + 0.3, QUAD_Y + GATE_Y[1])
    write(layout, top, folder)


# ============================================================================
# Trim arrays: switched units between dummies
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


# Gain unit of pitch 5.6: switch, rppd beside it, cap above
GAIN_PITCH = 5.6
GAIN_SWITCH_Y = 5.6
GAIN_RES_Y = 6.0
GAIN_CAP_Y = 10.9
GAIN_STACK_Y = 10.15
GAIN_BAR_Y = 16.3
GAIN_MH_Y = 4.95


def gain_unit(pen, role):
    dummy = role == "D"
    top = GAIN_SWITCH_Y + 4.0
    pen.device("nmosHV", 0.5, GAIN_SWITCH_Y, w="4u", l="0.45u", ng=1)
    pen.device("rppd", 2.9, GAIN_RES_Y, w="0.5u", l="3.25u")
    pen.device("cmim", 0.9, GAIN_CAP_Y, w="3.35u", l="3.35u")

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


# Phase unit of pitch 3.8: switch and keeper side by side, the cap straight
# over them. Every other unit is flipped about PHASE_GLIDE_Y, so that each
# cap's bottom plate, the switch node, has the empty half of the next column
# beside it. Two such plates 0.63 um apart couple 0.3 fF, and a unit's weight
# then depends on whether its neighbours are switched.
PHASE_PITCH = 3.8
PHASE_SWITCH_W = 4.0
PHASE_SWITCH_Y = 5.3
PHASE_TOP = PHASE_SWITCH_Y + PHASE_SWITCH_W
PHASE_GATE_Y = PHASE_SWITCH_Y - 0.22
PHASE_KEEPER_Y = PHASE_TOP - 0.35
PHASE_NODE_Y = PHASE_KEEPER_Y + 0.15
PHASE_GLIDE_Y = PHASE_TOP + 0.5
PHASE_CAP_Y = PHASE_GLIDE_Y - 2.57
PHASE_MHP_Y = PHASE_GLIDE_Y + 0.6
PHASE_HEIGHT = 2 * PHASE_GLIDE_Y
PHASE_MARGIN = 4.4
PHASE_CENTRE = 1.64

# VDD runs nearest the devices, and every gate strap crosses the lines down to H
PHASE_BUS_Y = {"H": 1.35, "B0": 1.95, "B1": 2.55, "B2": 3.15, "B3": 3.75, "VDD": 4.35}

# Unit order from the outer end: every bit centred on bit 0, the half unit
# out at the end, where its MHP top plate stays clear of the AP bar
PHASE_ORDER = ["D", "HB", "HA", 3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]


def phase_unit(pen, role):
    dummy = role == "D"
    if role != "HB":
        pen.device("nmosHV", 0.3, PHASE_SWITCH_Y, w=f"{PHASE_SWITCH_W:g}u", l="0.45u", ng=1)
        pen.via(GATPOLY, M1, 0.865, PHASE_GATE_Y)

        # gate strap over all five select lines, via on its own
        bottom = TIE_Y if dummy else PHASE_BUS_Y["H"] - 0.15
        pen.box(M1, 0.785, bottom, 0.945, PHASE_GATE_Y - 0.08)
        if not dummy:
            pen.via(M1, M2, 0.865, PHASE_BUS_Y[gate_bus(role)])

        # source
        if role == "HA":
            pen.via(M1, M2, 0.45, PHASE_NODE_Y)
        else:
            stub(pen, 0.45, PHASE_SWITCH_Y, None)

    # keeper
    pen.device("nmosHV", 1.9, PHASE_KEEPER_Y, w="0.35u", l="1u", ng=1)
    pen.via(GATPOLY, M1, 2.74, PHASE_KEEPER_Y - 0.22)
    stub(pen, 2.74, PHASE_KEEPER_Y - 0.3, None if dummy else PHASE_BUS_Y["VDD"])
    stub(pen, 3.43, PHASE_KEEPER_Y, None)

    # cap
    pen.device("cmim", 0.9, PHASE_CAP_Y, w="1.97u", l="1.97u")
    pen.box(TM1, 1.065, PHASE_CAP_Y + 0.165, 2.705, PHASE_CAP_Y + 1.805)

    if role == "HB":
        # MHP from the keeper drain past the plate's edge up to the top
        # plate, VSS from the keeper source up to the bottom plate
        pen.box(M1, 1.97, PHASE_KEEPER_Y, 2.13, PHASE_MHP_Y)
        pen.via(M1, M5, 1.885, PHASE_MHP_Y, columns=2, rows=2)
        pen.via(M5, TM1, 1.885, PHASE_MHP_Y)
        pen.box(TM1, 1.065, PHASE_CAP_Y + 0.165, 2.705, PHASE_MHP_Y + 0.82)
        pen.via(M1, M5, 3.43, PHASE_CAP_Y, rows=3)
        return

    # unit node: switch drain, keeper drain, cap bottom plate
    pen.box(M1, 1.2, PHASE_KEEPER_Y, 2.13, PHASE_NODE_Y + 0.15)
    pen.via(M1, M5, 1.665, PHASE_NODE_Y, columns=3)
    if dummy:
        # node and top plate on VSS
        pen.box(M1, 0.37, PHASE_NODE_Y - 0.15, 1.36, PHASE_TOP + 0.25)
        pen.via(M5, TM1, 1.885, PHASE_GLIDE_Y + 0.2)
        pen.box(TM1, 1.065, PHASE_CAP_Y + 0.165, 2.705, PHASE_GLIDE_Y + 1.02)


def phase_trim(folder):
    layout = new_layout()
    top = layout.create_cell("phase_trim")
    pen = Pen(layout, top)
    half = PHASE_MARGIN + len(PHASE_ORDER) * PHASE_PITCH + PHASE_CENTRE / 2
    width = 2 * half
    flip = db.DTrans.M0

    # AP half on the left, AN half turned about the row's centre on the right
    for side, name in ((pen, "AP"), (pen.moved(width, PHASE_HEIGHT, db.DTrans.R180), "AN")):
        for index, role in enumerate(PHASE_ORDER):
            x = PHASE_MARGIN + index * PHASE_PITCH
            phase_unit(side.moved(x, PHASE_HEIGHT, flip) if index % 2 else side.moved(x), role)

        # half unit link: HA source across to the MHP stack of the flipped HB
        link_x = PHASE_MARGIN + PHASE_ORDER.index("HA") * PHASE_PITCH + 0.45
        stack_x = PHASE_MARGIN + PHASE_ORDER.index("HB") * PHASE_PITCH + 1.885
        side.box(M2, stack_x, PHASE_NODE_Y - 0.15, link_x + 0.15, PHASE_NODE_Y + 0.15)

        # AP bar on the glide line over the top plates' inner edges. The
        # centre gap keeps the AP and AN bar ends one TopMetal1 space apart
        # while each bar still covers its last plate like the others.
        first = link_x + 0.615
        last = half - PHASE_CENTRE / 2 - 0.015
        side.box(TM1, first, PHASE_GLIDE_Y - 0.82, last, PHASE_GLIDE_Y + 0.82)
        side.label(TM1, name, first + 1.0, PHASE_GLIDE_Y)

        # lower and upper select lines joined past the dummy, VSS strips likewise
        for column, line in enumerate(PHASE_BUS_Y.values()):
            x = 0.9 + 0.6 * column
            side.box(M3, x - 0.1, line, x + 0.1, PHASE_HEIGHT - line)
            side.via(M2, M3, x, line)
            side.via(M2, M3, x, PHASE_HEIGHT - line)
        side.box(M1, 0.15, TIE_Y, 0.45, PHASE_HEIGHT - TIE_Y)

    # thick gate oxide over both device rows
    pen.box(TGO, 0.03, PHASE_SWITCH_Y - 0.52, width - 0.03, PHASE_HEIGHT - PHASE_SWITCH_Y + 0.52)
    for row in (pen, pen.moved(0.0, PHASE_HEIGHT, flip)):
        ptap_strip(row, 0.0, width)
        for line in PHASE_BUS_Y.values():
            bus(row, line, 0.0, width)

        # Metal3 lid on VSS over the select lines. Without it the top plates
        # and switch nodes see the inner lines more than the outer ones.
        row.box(M3, PHASE_MARGIN, 0.15, width - PHASE_MARGIN, PHASE_BUS_Y["B3"] + 0.15)
        for x in (PHASE_MARGIN + 0.7, width - PHASE_MARGIN - 0.7):
            row.via(M1, M3, x, TIE_Y, columns=3)
    for name, line in PHASE_BUS_Y.items():
        pen.label(M2, name, 0.6, line)
    pen.label(M1, "VSS", 1.0, 0.39)
    write(layout, top, folder)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    mixer(folder)
    gain_trim(folder)
    phase_trim(folder)
