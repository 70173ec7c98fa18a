"""lna_core layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# Device sizes, as in circuits/lna_core.sp
RB_WIDTH = "1u"
RB_LENGTHS = {1: "1.42u", 2: "0.5u", 3: "1.77u", 4: "1.77u"}
RBM_WIDTH = "1u"
RBM_LENGTH = "4.4u"
CB_SIDE = "12.7u"
CB_PLATES = 8
CM_SIDE = "50u"
PD_SIZE = dict(w="10u", l="0.13u", ng="4")
FC_SIZE = dict(w="4u", l="0.13u", ng="2")
INVERTER_N_SIZE = dict(w="1u", l="0.13u", ng="1")
INVERTER_P_SIZE = dict(w="2u", l="0.13u", ng="1")
TAP_SIZE = dict(w="1u", l="1u")

# HBT rows
# Each row holds two stages of four units with one QM unit between them, so
# every stage has a mirror unit beside it in the same orientation. The units
# sit at the fixed cell's 5.8 um pitch, where neighbouring substrate rings
# coincide. Row A carries stages 1 and 2, row B stages 3 and 4, and each
# stage's collector, base and emitter bars leave at the outer end of its row.
PITCH = 5.8
ROW_A = 0.0
ROW_B = -17.4
MIRROR_UNIT = 4
STAGE_UNITS = {1: (ROW_A, range(0, 4)), 2: (ROW_A, range(5, 9)),
               3: (ROW_B, range(0, 4)), 4: (ROW_B, range(5, 9))}
EXIT_LEFT = -5.0
EXIT_RIGHT = 8 * PITCH + 5.0

# Bar edges relative to a unit's origin
BAR_REACH = 2.2            # collector and base bars run out to +-2.2 um
COLLECTOR_INNER = 1.01
BASE_INNER = -1.02
EMITTER_LOW, EMITTER_HIGH = -0.785, 0.77
COLLECTOR_HALF, BASE_HALF = 0.925, 0.975

# Rails and buses between and around the rows, y in um
RAIL = 1.0
RAIL_T = 4.7               # above row A, under CB1 and CB2
RAIL_A = -4.4              # below row A
RAIL_B = -12.5             # above row B
RAIL_BB = ROW_B - 4.4      # below row B, over CB3 and CB4
FCB_BUS = -5.65
IREF_BUS = -9.7
VCC_BUS = -10.9
BUS = 0.5
FC_LINE = -8.93
FEED_Y = {1: -7.95, 2: -7.95, 3: -7.25, 4: -7.25}
MOS_TOP = -6.6             # top of the PMOS and small NMOS diffusion
RAIL_LEFT = -3.6
RAIL_RIGHT = 8 * PITCH + 3.6
VSS_COLUMNS = (-3.0, 8 * PITCH + 3.0)

# Switch columns, x of each device's diffusion edge
# The strip between the rows holds RBM on the mirror's axis, with the
# switches and feed resistors of stages 1 and 3 to its left and those of
# stages 2 and 4 to its right. The resistors stay out of the NWell, so their
# bodies sit on the substrate (VSS) as in the schematic.
LEFT_TAP, RIGHT_TAP = -2.0, 27.0
FC_X = {1: 0.0, 3: 2.2, 2: 29.0, 4: 31.2}
RB_X = {1: 7.0, 3: 9.0, 2: 34.0, 4: 36.0}
RISER_X = {1: 11.2, 3: 12.6, 2: 38.2, 4: 39.6}
INVERTER_P_X = 4.4
INVERTER_N_X = 14.5
PD_X = 42.0

# Bypass blocks: two plates across, four up, at the bottom plates' pitch
# CB1 and CB2 sit above row A, CB3 and CB4 below row B. Each feed rises on
# Metal4 to a TopMetal1 tab at its block's near edge, where Fk is labelled,
# so the shunt coil lands on the plates rather than on the switch strip.
PLATE_PITCH = 13.9
BLOCK_GAP = 2.0
BLOCK_TOP_Y = 7.5          # lower edge of CB1 and CB2's Metal5
BLOCK_BOTTOM_Y = RAIL_BB - 2.8   # upper edge of CB3 and CB4's Metal5
TAB_OFFSET = 1.6           # feed stack centre from the block's edge

OUTPUT = kit.ROOT / "build" / "gds" / "lna_core.gds"


def unit_x(index):
    return index * PITCH


def move(instance, dx, dy):
    instance.transform(kit.db.DTrans(kit.db.DVector(dx, dy)))


def via1(cell, x, y):
    cell.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_array(cell, layer, x1, y1, x2, y2, margin=0.06):
    """Fill a box with 0.19 um vias on the 5 nm grid.

    The rows stop at three, because a larger array needs the wider spacing of
    V2.b1.
    """
    pitch = 0.42
    columns = int((x2 - x1 - 2 * margin + 0.23) / pitch)
    rows = min(3, int((y2 - y1 - 2 * margin + 0.23) / pitch))
    x0 = kit.snap((x1 + x2) / 2 - (columns - 1) * pitch / 2)
    y0 = kit.snap((y1 + y2) / 2 - (rows - 1) * pitch / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = kit.snap(x0 + column * pitch), kit.snap(y0 + row * pitch)
            cell.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(cell, x, y, bottom, top, columns=2, rows=2):
    return cell.device("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)


def hbt_bars(cell, y, units, exit_x=None, collector_left=0.0, base_right=0.0, emitter_right=0.0):
    """Bars over a run of units: collector on Metal1 and Metal2, base on Metal1, emitter on Metal2.

    A stage's bars run out to its port end, and its emitter bar is doubled on
    Metal3 because it carries the stage's whole current.
    """
    left = unit_x(units[0])
    right = unit_x(units[-1])
    c_left, c_right = left - COLLECTOR_HALF, right + COLLECTOR_HALF
    b_left, b_right = left - BASE_HALF, right + BASE_HALF
    e_left, e_right = left - COLLECTOR_HALF, right + COLLECTOR_HALF
    if exit_x is not None:
        c_left, b_left, e_left = (min(edge, exit_x) for edge in (c_left, b_left, e_left))
        c_right, b_right, e_right = (max(edge, exit_x) for edge in (c_right, b_right, e_right))
    collector = (min(c_left, left - collector_left), y + COLLECTOR_INNER + 0.24, c_right, y + BAR_REACH)
    cell.box("Metal1", collector[0], y + COLLECTOR_INNER, collector[2], collector[3])
    cell.box("Metal2", *collector)
    via_array(cell, "Via1", *collector)
    cell.box("Metal1", b_left, y - BAR_REACH, max(b_right, right + base_right), y + BASE_INNER)
    emitter = (e_left, y + EMITTER_LOW, max(e_right, right + emitter_right), y + EMITTER_HIGH)
    cell.box("Metal2", *emitter)
    if exit_x is not None:
        cell.box("Metal3", *emitter)
        via_array(cell, "Via2", *emitter)


def taps(cell, y, x_from, x_to, step=4.0):
    """A row of ptap1 along a VSS rail."""
    x = x_from
    while x + 1.0 <= x_to:
        cell.device("ptap1", x, y - 0.5, **TAP_SIZE)
        x += step


def rail(cell, y, x_from, x_to, tap_step=4.0):
    cell.box("Metal1", x_from, y - RAIL / 2, x_to, y + RAIL / 2)
    taps(cell, y, x_from + 0.5, x_to - 0.5, tap_step)


def gate_contact(cell, x1, x2, y_edge):
    """Join poly fingers from x1 to x2 above their ends at y_edge and contact them at the middle."""
    bar = (y_edge, y_edge + 0.32)
    cell.box("GatPoly", x1, bar[0], x2, bar[1])
    middle = (x1 + x2) / 2
    centre = (bar[0] + bar[1]) / 2
    cell.box("Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
    cell.box("Metal1", middle - 0.15, centre - 0.15, middle + 0.15, centre + 0.15)
    return middle, centre


def side_gate_contact(cell, poly_left, y_edge, pad_x):
    """Run a single finger's poly out below its end to a contact at pad_x."""
    cell.box("GatPoly", poly_left, y_edge - 0.3, pad_x + 0.15, y_edge)
    centre = y_edge - 0.15
    cell.box("Cont", pad_x - 0.08, centre - 0.08, pad_x + 0.08, centre + 0.08)
    cell.box("Metal1", pad_x - 0.15, centre - 0.15, pad_x + 0.15, centre + 0.15)
    return pad_x, centre


def strip_via(cell, x_centre, y):
    """Widen a 0.16 um source or drain strip for a Via1."""
    cell.box("Metal1", x_centre - 0.105, y - 0.15, x_centre + 0.105, y + 0.15)
    via1(cell, x_centre, y)


def draw_rows(cell):
    # Place the units
    for _, (y, units) in STAGE_UNITS.items():
        for index in units:
            cell.npn(unit_x(index), y)
    for y in (ROW_A, ROW_B):
        cell.npn(unit_x(MIRROR_UNIT), y)

    # Draw each stage's bars out to its port end
    for stage, (y, units) in STAGE_UNITS.items():
        exit_x = EXIT_LEFT if units[0] == 0 else EXIT_RIGHT
        hbt_bars(cell, y, list(units), exit_x)
        label_x = exit_x + (0.4 if exit_x < 0 else -0.4)
        cell.label("Metal1", f"C{stage}", label_x, y + (COLLECTOR_INNER + BAR_REACH) / 2)
        cell.label("Metal1", f"B{stage}", label_x, y + (BASE_INNER - BAR_REACH) / 2)
        cell.label("Metal2", f"E{stage}", label_x, y)


def draw_mirror(cell):
    x = unit_x(MIRROR_UNIT)

    # Draw QM's bars as a stage's, one unit long
    # Both units get the same bars and the same emitter drop to the VSS rail
    # above them, so their emitter and base wiring match.
    hbt_bars(cell, ROW_A, [MIRROR_UNIT], collector_left=1.7, emitter_right=2.3)
    hbt_bars(cell, ROW_B, [MIRROR_UNIT], base_right=1.6, emitter_right=2.3)
    drop_left, drop_right = x + 1.6, x + 2.3
    cell.box("Metal2", drop_left, ROW_A, drop_right, RAIL_T + 0.3)
    via1(cell, (drop_left + drop_right) / 2, RAIL_T)
    cell.box("Metal2", drop_left, ROW_B, drop_right, RAIL_B + 0.3)
    via1(cell, (drop_left + drop_right) / 2, RAIL_B)

    # Place RBM between QMa's base and QMb's collector
    rbm = cell.device("rppd", 0, 0, w=RBM_WIDTH, l=RBM_LENGTH)
    low_head, high_head = cell.pieces(rbm, "Metal1")
    move(rbm, x - high_head.center().x, -4.0 - high_head.top)
    low_head, high_head = cell.pieces(rbm, "Metal1")

    # Tie QMa's base to RBM's upper head (BM)
    cell.box("Metal1", x - 0.48, high_head.bottom, x + 0.48, ROW_A - BAR_REACH)

    # Tie RBM's lower head and QMb's collector (IREF) to the IREF bus
    cell.box("Metal1", x - 0.48, ROW_B + BAR_REACH, x + 0.48, low_head.top)
    via1(cell, x, IREF_BUS)

    # Bring QMa's collector down to the IREF bus on Metal3
    strap_a = x - 1.325
    stack(cell, strap_a, ROW_A + 1.6, "Metal2", "Metal3")
    stack(cell, strap_a, IREF_BUS, "Metal2", "Metal3")
    cell.box("Metal3", strap_a - 0.275, IREF_BUS, strap_a + 0.275, ROW_A + 1.6)

    # Bring QMb's base up to BM on Metal3
    strap_b = x + 1.2
    cell.box("Metal1", x + 0.48, -4.5, strap_b + 0.35, -3.9)
    stack(cell, strap_b, -4.2, "Metal1", "Metal3")
    stack(cell, strap_b, ROW_B - 1.6, "Metal1", "Metal3")
    cell.box("Metal3", strap_b - 0.3, ROW_B - 1.6, strap_b + 0.3, -4.2)

    # Take IREF down to CM on Metal4
    stack(cell, x, -14.3, "Metal1", "Metal4")
    return x


def pmos_switch(cell, x0, feed_y, size):
    """A two-finger PMOS: outer strips to IREF, inner strip to the feed at feed_y, gates to FCB."""
    cell.device("pmos", x0, MOS_TOP - 2.0, **size)
    strips = [x0 + 0.15, x0 + 0.66, x0 + 1.17]
    bottom = MOS_TOP - 2.0

    # Join the gates above and take them up to FCB
    gate_x, gate_y = gate_contact(cell, x0 + 0.34, x0 + 0.98, MOS_TOP + 0.18)
    cell.box("Metal1", gate_x - 0.15, gate_y, gate_x + 0.15, FCB_BUS + BUS / 2)
    via1(cell, gate_x, FCB_BUS)

    # Join the sources below and drop them on the IREF bus
    cell.box("Metal1", x0 + 0.07, bottom - 0.5, x0 + 1.25, bottom - 0.2)
    for x in (strips[0], strips[2]):
        cell.box("Metal1", x - 0.08, bottom - 0.2, x + 0.08, bottom)
    cell.box("Metal1", x0 + 0.07, IREF_BUS - BUS / 2 - 0.05, x0 + 1.25, bottom - 0.5)
    via1(cell, strips[0] + 0.1, IREF_BUS)
    via1(cell, strips[2] - 0.1, IREF_BUS)

    # Take the drain to the feed bar
    strip_via(cell, strips[1], feed_y)
    return strips[1]


def feed(cell, stage):
    """MFCk across RBk, both meeting the feed bar Fk, which rises on Metal4 to its bypass block."""
    feed_y = FEED_Y[stage]
    drain_x = pmos_switch(cell, FC_X[stage], feed_y, FC_SIZE)

    # Place RBk with its upper head on the feed bar
    resistor = cell.device("rppd", 0, 0, w=RB_WIDTH, l=RB_LENGTHS[stage])
    low_head, high_head = cell.pieces(resistor, "Metal1")
    move(resistor, RB_X[stage] - low_head.left + 0.02, feed_y - high_head.center().y)
    low_head, high_head = cell.pieces(resistor, "Metal1")
    via1(cell, high_head.center().x, feed_y)

    # Drop its lower head on the IREF bus
    cell.box("Metal1", low_head.left, min(low_head.bottom, IREF_BUS - BUS / 2 - 0.05),
             low_head.right, max(low_head.top, IREF_BUS + BUS / 2))
    via1(cell, low_head.center().x, IREF_BUS)

    # Draw the feed bar and its riser
    riser = RISER_X[stage]
    cell.box("Metal2", drain_x - 0.105, feed_y - 0.15, riser, feed_y + 0.15)
    stack(cell, riser, feed_y, "Metal2", "Metal4")
    return riser


def nwell(cell, tap_x, right):
    cell.device("ntap1", tap_x, MOS_TOP - 2.0, **TAP_SIZE)
    cell.box("NWell", tap_x - 0.31, MOS_TOP - 2.31, right + 0.31, MOS_TOP + 0.31)

    # Take the tap to the VCC bus
    cell.box("Metal1", tap_x + 0.08, VCC_BUS - BUS / 2 - 0.05, tap_x + 0.92, MOS_TOP - 1.5)
    via1(cell, tap_x + 0.5, VCC_BUS)


def draw_switches(cell):
    # Draw the buses across the strip
    cell.box("Metal2", FC_X[1] + 0.4, FCB_BUS - BUS / 2, FC_X[4] + 1.0, FCB_BUS + BUS / 2)
    cell.box("Metal2", FC_X[1], IREF_BUS - BUS / 2, PD_X + 2.4, IREF_BUS + BUS / 2)
    cell.box("Metal2", LEFT_TAP, VCC_BUS - BUS / 2, RIGHT_TAP + 1.0, VCC_BUS + BUS / 2)
    cell.label("Metal2", "IREF", PD_X + 2.2, IREF_BUS)
    cell.label("Metal2", "VCC", RIGHT_TAP + 0.8, VCC_BUS)

    # Place the fast-charge switches and feed resistors
    risers = {stage: feed(cell, stage) for stage in (1, 2, 3, 4)}

    # Wrap each half's PMOS devices in one NWell with its tap
    nwell(cell, LEFT_TAP, INVERTER_P_X + 0.81)
    nwell(cell, RIGHT_TAP, FC_X[4] + 1.32)

    # Place the FC inverter
    # Its gates are contacted beside the diffusion, below it, so the drains
    # can rise straight to FCB and the sources drop to their supplies.
    bottom = MOS_TOP - 2.0
    cell.device("pmos", INVERTER_P_X, bottom, **INVERTER_P_SIZE)
    cell.device("nmos", INVERTER_N_X, MOS_TOP - 1.0, **INVERTER_N_SIZE)
    pads = []
    for x0, low in ((INVERTER_P_X, bottom), (INVERTER_N_X, MOS_TOP - 1.0)):
        pads.append(side_gate_contact(cell, x0 + 0.34, low - 0.18, x0 + 1.1))
        cell.box("Metal1", x0 + 0.58, MOS_TOP, x0 + 0.74, FCB_BUS - 0.15)
        strip_via(cell, x0 + 0.66, FCB_BUS)
    cell.box("Metal1", INVERTER_P_X + 0.07, VCC_BUS - BUS / 2 - 0.05, INVERTER_P_X + 0.23, bottom)
    strip_via(cell, INVERTER_P_X + 0.15, VCC_BUS)
    cell.box("Metal1", INVERTER_N_X + 0.07, RAIL_B, INVERTER_N_X + 0.23, MOS_TOP - 1.0)

    # Join the inverter's gates on Metal2 as FC
    cell.box("Metal2", pads[0][0] - 0.15, FC_LINE - 0.15, INVERTER_N_X + 3.0, FC_LINE + 0.15)
    for x, y in pads:
        cell.box("Metal1", x - 0.15, FC_LINE - 0.15, x + 0.15, y + 0.15)
        via1(cell, x, FC_LINE)
    cell.label("Metal2", "FC", INVERTER_N_X + 2.8, FC_LINE)

    # Place the power-down switch: odd strips to IREF, even strips to VSS
    pd_bottom = MOS_TOP + 0.5 - 2.5
    cell.device("nmos", PD_X, pd_bottom, **PD_SIZE)
    for finger in range(5):
        x = PD_X + 0.15 + 0.51 * finger
        if finger % 2:
            cell.box("Metal1", x - 0.08, IREF_BUS, x + 0.08, pd_bottom)
            strip_via(cell, x, IREF_BUS)
        else:
            cell.box("Metal1", x - 0.08, RAIL_B, x + 0.08, pd_bottom)
    gate_x, gate_y = gate_contact(cell, PD_X + 0.34, PD_X + 2.0, MOS_TOP + 0.5 + 0.18)
    cell.box("Metal1", gate_x - 0.15, gate_y - 0.15, RAIL_RIGHT - 1.0, gate_y + 0.15)
    cell.label("Metal1", "PD", RAIL_RIGHT - 1.2, gate_y)
    return risers


def draw_rails(cell):
    x = unit_x(MIRROR_UNIT)

    # Run the VSS rails with their substrate ties
    rail(cell, RAIL_T, RAIL_LEFT, RAIL_RIGHT)
    rail(cell, RAIL_BB, RAIL_LEFT, RAIL_RIGHT)
    rail(cell, RAIL_A, RAIL_LEFT, x - 2.0)
    rail(cell, RAIL_A, x + 2.0, RAIL_RIGHT)
    rail(cell, RAIL_B, RAIL_LEFT, x - 1.0)
    rail(cell, RAIL_B, x + 1.0, RAIL_RIGHT)
    cell.label("Metal1", "VSS", RAIL_LEFT + 0.3, RAIL_T)

    # Join the rails at both ends on Metal4, over the stages' bars
    for column in VSS_COLUMNS:
        for y in (RAIL_T, RAIL_A, RAIL_B, RAIL_BB):
            stack(cell, column, y, "Metal1", "Metal4")
        cell.box("Metal4", column - 0.3, RAIL_BB, column + 0.3, RAIL_T)


def bypass_block(cell, stage, left, edge_y, upward, riser_x):
    """Eight plates of CBk on one Metal5 sheet (VSS), their top plates joined on TopMetal1 (Fk)."""
    for column in range(2):
        for row in range(CB_PLATES // 2):
            x = left + 0.6 + PLATE_PITCH * column
            if upward:
                y = edge_y + 0.6 + PLATE_PITCH * row
            else:
                y = edge_y - 0.6 - 12.7 - PLATE_PITCH * row
            cell.device("cmim", x, y, w=CB_SIDE, l=CB_SIDE)
    width = 2 * PLATE_PITCH
    height = CB_PLATES // 2 * PLATE_PITCH
    far_y = edge_y + height if upward else edge_y - height
    sheet_low, sheet_high = sorted((edge_y, far_y))
    cell.box("Metal5", left, sheet_low, left + width, sheet_high)
    cell.box("TopMetal1", left + 0.65, sheet_low + 0.65, left + width - 0.65, sheet_high - 0.65)

    # Land the feed riser on a TopMetal1 tab at the sheet's near edge
    tab_y = edge_y - TAB_OFFSET if upward else edge_y + TAB_OFFSET
    stack(cell, riser_x, tab_y, "Metal4", "TopMetal1")
    plate_edge = sheet_low + 0.65 if upward else sheet_high - 0.65
    cell.box("TopMetal1", riser_x - 0.82, min(tab_y, plate_edge), riser_x + 0.82, max(tab_y, plate_edge))
    cell.label("TopMetal1", f"F{stage}", riser_x, tab_y)

    # Ground the sheet on the rail through Metal5 stacks clear of the tab
    rail_y = RAIL_T if upward else RAIL_BB
    for offset in (5.0, 11.0, 17.0, 23.0):
        x = left + offset
        if abs(x - riser_x) < 2.0:
            continue
        stack(cell, x, rail_y, "Metal1", "Metal5")
        cell.box("Metal5", x - 0.31, min(rail_y, edge_y), x + 0.31, max(rail_y, edge_y))
    return sheet_low, sheet_high


def draw_bypass(cell, risers):
    x = unit_x(MIRROR_UNIT)
    width = 2 * PLATE_PITCH
    lefts = {1: x - BLOCK_GAP / 2 - width, 2: x + BLOCK_GAP / 2,
             3: x - BLOCK_GAP / 2 - width, 4: x + BLOCK_GAP / 2}

    # Stack CB1 and CB2 above row A, CB3 and CB4 below row B
    for stage in (1, 2):
        bypass_block(cell, stage, lefts[stage], BLOCK_TOP_Y, True, risers[stage])
        cell.box("Metal4", risers[stage] - 0.3, FEED_Y[stage], risers[stage] + 0.3, BLOCK_TOP_Y - TAB_OFFSET)
    lows = []
    for stage in (3, 4):
        low, _ = bypass_block(cell, stage, lefts[stage], BLOCK_BOTTOM_Y, False, risers[stage])
        cell.box("Metal4", risers[stage] - 0.3, BLOCK_BOTTOM_Y + TAB_OFFSET, risers[stage] + 0.3, FEED_Y[stage])
        lows.append(low)
    low = min(lows)

    # Hang CM below them, fed from IREF through the gap between the blocks
    tab_y = low - 2.0
    stack(cell, x, tab_y, "Metal4", "TopMetal1")
    cell.box("Metal4", x - 0.3, tab_y, x + 0.3, -14.3)
    side = kit.micron(CM_SIDE)
    cm_top = tab_y - 0.31 - 0.4 - 0.6
    master = cell.device("cmim", x - side / 2, cm_top - side, w=CM_SIDE, l=CM_SIDE)
    plate = cell.bounds(master, "TopMetal1")
    cell.box("TopMetal1", x - 0.82, plate.top - 0.1, x + 0.82, tab_y)
    bottom = cell.bounds(master, "Metal5")

    # Join CM's bottom plate to the blocks' sheets at both sides
    for left in (bottom.left, bottom.right - 12.0):
        cell.box("Metal5", left, bottom.top - 0.1, left + 12.0, low + 0.1)


def draw(cell):
    """Draw the core into a kit.Cell, port labels included."""
    print("lna_core: rows")
    draw_rows(cell)
    print("lna_core: mirror")
    draw_mirror(cell)
    print("lna_core: switches")
    risers = draw_switches(cell)
    print("lna_core: rails")
    draw_rails(cell)
    print("lna_core: bypass")
    draw_bypass(cell, risers)
    return cell


def main():
    draw(kit.Cell("lna_core")).write(OUTPUT)


if __name__ == "__main__":
    main()
