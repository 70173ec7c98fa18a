"""lna_step layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# Device sizes, as in circuits/lna_step.sp
# The N2 switch is a stack: 2A from D2 to the middle node M2, 2B from M2 to
# VSS. 2A is drawn with M2 on its top bar, which runs on into 2B's, and D2 on
# a bar under its fingers, from which D2's bleed hangs to the rail.
SWITCH_SIZES = {
    "2A": dict(w="10u", l="0.13u", ng="5"),
    "2B": dict(w="48u", l="0.13u", ng="12"),
    "3": dict(w="32u", l="0.13u", ng="8"),
    "4": dict(w="12u", l="0.13u", ng="4"),
}
TOP_NETS = {"2A": "M2", "2B": "M2", "3": "D3", "4": "D4"}
R_WIDTH = "0.5u"
R_LENGTH = "10u"
BLEEDS = ("2B", "3")       # bleed of the top bar, placed to the right of the switch
LOW_BLEED = "2A"           # bleed hung from the bar under the fingers
TAP_SIZE = dict(w="1u", l="1u")

# Wiring in um
# The switches hang from the top edge, where each top bar carries its net, so
# the drain wiring is one short Metal1 bar. Sources fall on Metal1 plates to
# the VSS rail (2A's on its D2 bar instead), and the gate resistors lie across
# the cell below the rail.
FINGER_PITCH = 0.51
DEVICE_GAP = 0.8           # from a switch's diffusion to a bleed resistor's body or the next switch
LOW_BAR = 0.4              # height of the bar under 2A's fingers
DRAIN_BAR = (0.3, 0.5)     # above the diffusion's top edge at y = 0
GATE_BAR = 0.32
PLATE_GAP = 0.7            # from the diffusion's bottom to its source plate
RAIL = 1.6
RAIL_GAP = 0.4             # from the bleeders' lower heads into the rail
ROW_PITCH = 1.6
LINE = 0.3                 # gate lines on Metal2
TAP_STEP = 2.0

OUTPUT = kit.ROOT / "build" / "gds" / "lna_step.gds"


def via1(cell, x, y):
    cell.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pad(cell, x, y, half=0.15):
    """A Metal1 and Metal2 landing with one Via1."""
    cell.box("Metal1", x - half, y - half, x + half, y + half)
    cell.box("Metal2", x - half, y - half, x + half, y + half)
    via1(cell, x, y)


def switch(cell, name, x0):
    """One shunt NMOS, its diffusion's top edge at y = 0: odd strips join the top bar, even strips go down."""
    size = SWITCH_SIZES[name]
    fingers = int(size["ng"])
    height = kit.micron(size["w"]) / fingers
    device = cell.device("nmos", 0, 0, **size)
    kit.move(device, x0, -height)
    strips = [x0 + 0.15 + FINGER_PITCH * finger for finger in range(fingers + 1)]

    # Join the drains in a bar above the fingers
    drains = strips[1::2]
    for x in drains:
        cell.box("Metal1", x - 0.08, 0, x + 0.08, DRAIN_BAR[0])
    drain = cell.box("Metal1", drains[0] - 0.08, DRAIN_BAR[0], drains[-1] + 0.08, DRAIN_BAR[1])

    # Join the gates below and contact them under the first drain strip
    bar_top = -height - 0.18
    cell.box("GatPoly", x0 + 0.34, bar_top - GATE_BAR, strips[-1] - 0.19, bar_top)
    gate_x, gate_y = strips[1], bar_top - GATE_BAR / 2
    cell.box("Cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    pad(cell, gate_x, gate_y)

    # Carry the sources down past the gate bar onto their plate
    plate_top = -height - PLATE_GAP
    for x in strips[0::2]:
        cell.box("Metal1", x - 0.08, plate_top, x + 0.08, -height)
    return drain, (gate_x, gate_y), (strips[0] - 0.08, strips[-1] + 0.08, plate_top)


def clear_of_bleeds(tap_x, bleeds, body):
    """A rail tap's pSD must keep 0.31 um from a bleed resistor's EXTBlock (EXTB.c), which
    reaches 0.2 um beside its body and 0.18 um below its lower head, into the rail."""
    reach = 0.2 + 0.31 + 0.03 + 0.05
    return all(tap_x + 1.0 < left - reach or tap_x > left + body + reach for left in bleeds.values())


def resistor(cell, rotation=0):
    return cell.device("rppd", 0, 0, rotation=rotation, w=R_WIDTH, l=R_LENGTH)


def main():
    cell = kit.Cell("lna_step")
    body = kit.micron(R_WIDTH)

    # Place the switches left to right, a top-bar bleed after those that have one
    print("lna_step: switches")
    x = 0.0
    tops, gates, plates, bleeds = {}, {}, {}, {}
    for name in SWITCH_SIZES:
        tops[name], gates[name], plates[name] = switch(cell, name, x)
        x += FINGER_PITCH * int(SWITCH_SIZES[name]["ng"]) + 0.3
        if name in BLEEDS:
            bleeds[name] = x + DEVICE_GAP
            x += 2 * DEVICE_GAP + body
        elif name == LOW_BLEED:
            x += DEVICE_GAP
    right = x

    # Join the stack's top bars as M2
    first, second = tops["2A"], tops["2B"]
    tops["2B"] = cell.box("Metal1", first.left, first.bottom, second.right, second.top)
    del tops["2A"]

    # Hang each top-bar bleed from its bar
    print("lna_step: bleed resistors")
    lowest = 0.0
    feet = []
    for name, left in bleeds.items():
        bleed = resistor(cell)
        low_head, high_head = cell.pieces(bleed, "Metal1")
        bar = tops[name]
        kit.move(bleed, left - low_head.left + 0.02, bar.center().y - high_head.center().y)
        low_head, high_head = cell.pieces(bleed, "Metal1")
        tops[name] = cell.box("Metal1", bar.left, bar.bottom, high_head.right, bar.top)
        feet.append(low_head)
        lowest = min(lowest, low_head.bottom)

    # Join 2A's lower strips as D2 and hang D2's bleed from them
    left, plate_right, plate_top = plates.pop(LOW_BLEED)
    low_bar = cell.box("Metal1", left, plate_top - LOW_BAR, plate_right, plate_top)
    bleed = resistor(cell)
    low_head, high_head = cell.pieces(bleed, "Metal1")
    centre = (left + plate_right) / 2
    kit.move(bleed, centre - high_head.center().x, low_bar.center().y - high_head.center().y)
    low_head, high_head = cell.pieces(bleed, "Metal1")
    bleeds[LOW_BLEED] = low_head.left - 0.02
    lowest = min(lowest, low_head.bottom)

    # Run the VSS rail under everything, with the lower heads and source plates on it
    print("lna_step: rail")
    rail_top = kit.snap(lowest + RAIL_GAP)
    rail_bottom = rail_top - RAIL
    cell.box("Metal1", 0, rail_bottom, right, rail_top)
    for left, plate_right, plate_top in plates.values():
        cell.box("Metal1", left, rail_top, plate_right, plate_top)

    # Carry the top-bar bleeds' lower heads down onto the rail, which D2's bleed set lower
    for foot in feet:
        cell.box("Metal1", foot.left, rail_top, foot.right, foot.top)

    # Tap the substrate along the rail and under the switches whose plates reach it
    print("lna_step: taps")
    tap_y = rail_bottom + (RAIL - 1.0) / 2
    tap_x = 0.3
    while tap_x + 1.0 <= right - 0.3:
        if clear_of_bleeds(tap_x, bleeds, body):
            cell.device("ptap1", kit.snap(tap_x), kit.snap(tap_y), **TAP_SIZE)
        tap_x += TAP_STEP
    for left, plate_right, plate_top in plates.values():
        centre = kit.snap((left + plate_right) / 2)
        y = plate_top - 1.4
        while y - 1.0 >= rail_top + 0.6:
            cell.device("ptap1", centre - 0.5, kit.snap(y - 1.0), **TAP_SIZE)
            y -= TAP_STEP

    # Lay the gate resistors across the cell below the rail, gate ends at the left
    # The first switch's gate line drops straight onto its resistor. The others
    # jog left on Metal2 at their own row, each below the rows whose lines
    # they pass, so no two gate lines cross.
    print("lna_step: gate resistors")
    first_x = gates["2A"][0]
    row_y = rail_bottom - 1.2
    gs_heads = []
    for name in SWITCH_SIZES:
        gate = resistor(cell, rotation=90)
        left_head, right_head = sorted(cell.pieces(gate, "Metal1"), key=lambda box: box.left)
        kit.move(gate, first_x - left_head.center().x, row_y - left_head.center().y)
        left_head, right_head = sorted(cell.pieces(gate, "Metal1"), key=lambda box: box.left)
        gate_x, gate_y = gates[name]
        cell.box("Metal2", gate_x - LINE / 2, row_y - LINE / 2, gate_x + LINE / 2, gate_y)
        cell.box("Metal2", first_x - LINE / 2, row_y - LINE / 2, gate_x + LINE / 2, row_y + LINE / 2)
        via1(cell, first_x, row_y)
        gs_heads.append(right_head)
        row_y -= ROW_PITCH

    # Join the resistors' far heads as GS
    gs = cell.box("Metal1", gs_heads[0].left, gs_heads[-1].bottom, gs_heads[0].right, gs_heads[0].top)

    # Label the ports
    for name, bar in tops.items():
        if TOP_NETS[name].startswith("D"):
            cell.label("Metal1", TOP_NETS[name], bar.center().x, bar.center().y)
    cell.label("Metal1", "D2", low_bar.center().x, low_bar.center().y)
    cell.label("Metal1", "GS", gs.center().x, gs.bottom + 0.2)
    cell.label("Metal1", "VSS", 0.4, (rail_top + rail_bottom) / 2)

    cell.write(OUTPUT)


if __name__ == "__main__":
    main()
