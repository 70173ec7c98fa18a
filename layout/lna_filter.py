"""lna_filter layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# Device types and sizes, as in circuits/lna_filter.sp
RS_DEVICE = "rsil"
RS_WIDTH = "4u"
RS_LENGTH = "1.3u"
CF_WIDTH = "5.45u"
CF_LENGTH = "5.45u"
RP_DEVICE = "rppd"
RP_WIDTH = "1u"
RP_LENGTH = "6.3u"

# Wiring in um
PAD = 1.64           # TopMetal1 minimum width, the top of every via stack
PAD_SPACE = 1.64     # TopMetal1 minimum space
STRIP = 1.0          # VSS strip on Metal1
CLEARANCE = 1.2      # from the cap's bottom plate to other Metal5
GROUND_STACKS = 3
TAPS = 2

OUTPUT = kit.ROOT / "build" / "gds" / "lna_filter.gds"


def stack(cell, x, y, top="TopMetal1", vias=2):
    return cell.device("via_stack", x, y, b_layer="Metal1", t_layer=top, vn_columns=vias, vn_rows=vias)


def move(instance, dx, dy):
    instance.transform(kit.db.DTrans(kit.db.DVector(dx, dy)))


def main():
    cell = kit.Cell("lna_filter")

    # Place CF at the origin
    # Its top plate (TopMetal1) is LB, so the filter's tapped node sits on the
    # thickest oxide and CF's bottom plate is the ground.
    capacitor = cell.device("cmim", 0, 0, w=CF_WIDTH, l=CF_LENGTH)
    plate = cell.bounds(capacitor, "TopMetal1")
    bottom = cell.bounds(capacitor, "Metal5")

    # Put LB's pad level with the plate, just clear of the bottom plate
    lb_y = plate.center().y
    lb_stack = stack(cell, 0, lb_y)
    landing = cell.bounds(lb_stack, "Metal1")
    lb_x = bottom.right + CLEARANCE + landing.width() / 2
    move(lb_stack, lb_x, 0)
    landing = cell.bounds(lb_stack, "Metal1")
    cell.box("TopMetal1", plate.right - PAD, lb_y - PAD / 2, lb_x, lb_y + PAD / 2)

    # Hang RP below LB's pad, its upper head under the stack
    parallel = cell.device(RP_DEVICE, 0, 0, w=RP_WIDTH, l=RP_LENGTH)
    low_head, high_head = cell.pieces(parallel, "Metal1")
    move(parallel, lb_x - high_head.center().x, landing.bottom - high_head.bottom)
    low_head, high_head = cell.pieces(parallel, "Metal1")

    # Run the VSS strip under both and tie RP's lower head to it
    strip_y = min(bottom.bottom - PAD / 2, low_head.bottom - 0.3) - STRIP / 2
    strip_left, strip_right = bottom.left, low_head.right
    cell.box("Metal1", strip_left, strip_y - STRIP / 2, strip_right, strip_y + STRIP / 2)
    cell.box("Metal1", low_head.left, strip_y, low_head.right, low_head.top)

    # Drop the bottom plate onto the strip through Metal5 stacks
    cell.box("Metal5", bottom.left, strip_y - 0.4, bottom.right, bottom.bottom + 0.1)
    pitch = bottom.width() / GROUND_STACKS
    for index in range(GROUND_STACKS):
        stack(cell, kit.snap(bottom.left + pitch * (index + 0.5), 0.01), strip_y, top="Metal5")

    # Tap the substrate between the stacks
    for index in range(1, TAPS + 1):
        x = kit.snap(bottom.left + pitch * index, 0.01)
        cell.device("ptap1", x - 0.39, strip_y - 0.39, w="0.78u", l="0.78u")

    # Lay RS across, above the plate, with LA's pad over LB's
    # LA and LB share the right edge, where the coil lands. TOP and LA are
    # labelled on RS's own Metal1 heads, with no via stack or feed, because at
    # 79 GHz the branch is some 55 ohm of reactance and each fF on those nodes
    # moves its |Z| by about 3 %.
    series = cell.device(RS_DEVICE, 0, 0, rotation=90, w=RS_WIDTH, l=RS_LENGTH)
    body = cell.bounds(series, "PolyRes")
    row_y = max(plate.top + PAD_SPACE + PAD / 2, bottom.top + CLEARANCE + body.height() / 2) + 0.2
    left_head, right_head = sorted(cell.pieces(series, "Metal1"), key=lambda box: box.left)
    move(series, lb_x - right_head.center().x, row_y - right_head.center().y)
    left_head, right_head = sorted(cell.pieces(series, "Metal1"), key=lambda box: box.left)
    top_x, la_x = left_head.center().x, right_head.center().x

    # Label the ports
    cell.label("Metal1", "TOP", top_x, row_y)
    cell.label("Metal1", "LA", la_x, row_y)
    cell.label("TopMetal1", "LB", lb_x, lb_y)
    cell.label("Metal1", "VSS", strip_left + 0.5, strip_y)

    cell.write(OUTPUT)


if __name__ == "__main__":
    main()
