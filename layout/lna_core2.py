"""lna_core2 layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import lna_core  # noqa: E402

# Placement and guard
# Channel 2 is channel 1 moved straight down, with no rotation or mirror, so
# every device has its twin at the same place in the other channel. Stacked,
# both keep their stage ports on the outer sides and their HBT rows about
# 200 um apart. A ptap1 ring on VSS runs round both cores and a strip of the
# same width runs between them at the same distance, so each core sees the
# same guard on all four sides. The strips above, between and below the cores
# carry every metal up to TopMetal1, because without that channel 2's upper
# bypass plates coupled 0.46 fF each to channel 1's CM, which channel 1's
# plates did not see. The side strips stay on Metal1 for the stage ports.
GAP = 2.0                  # from a core's bounding box to the guard
GUARD = 2.0                # width of the ptap1 strips
METAL_INSET = 0.08         # Metal1 over the strips, as in the ptap1 PCell
TOP_INSET = 0.1            # TopMetal1 over the strips, 1.8 um wide
STACK_PITCH = 8.0
CHANNELS = (1, 2)

# Ports that the two cores share keep their names
SHARED = ("VCC", "VSS")

OUTPUT = kit.ROOT / "build" / "gds" / "lna_core2.gds"


def port_labels(core):
    """The core's port labels as (layer, text, x, y) in um."""
    labels = []
    for layer in core.layout.layer_indexes():
        if core.layout.get_info(layer).datatype != 25:
            continue
        for shape in core.top.shapes(layer).each():
            if shape.is_text():
                labels.append((layer, shape.dtext.string, shape.dtext.x, shape.dtext.y))
    return labels


def strip(cell, x1, y1, x2, y2):
    """One ptap1 strip with Metal1 over its whole length."""
    cell.device("ptap1", x1, y1, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    cell.box("Metal1", x1 + METAL_INSET, y1, x2 - METAL_INSET, y2)


def shield(cell, x1, y1, x2, y2):
    """Metal2 to TopMetal1 over a horizontal strip, tied down to its Metal1 by via stacks."""
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        cell.box(metal, x1 + METAL_INSET, y1 + METAL_INSET, x2 - METAL_INSET, y2 - METAL_INSET)
    cell.box("TopMetal1", x1 + TOP_INSET, y1 + TOP_INSET, x2 - TOP_INSET, y2 - TOP_INSET)
    count = int((x2 - x1 - GUARD) / STACK_PITCH) + 1
    first = (x1 + x2) / 2 - (count - 1) * STACK_PITCH / 2
    for index in range(count):
        lna_core.stack(cell, first + index * STACK_PITCH, (y1 + y2) / 2, "Metal1", "TopMetal1")


def main():
    # Draw the core once, in the layout that will hold both channels
    core = lna_core.draw(kit.Cell("lna_core"))
    labels = port_labels(core)
    cell = kit.Cell("lna_core2", core.layout)
    bounds = core.top.dbbox()
    pitch = bounds.height() + 2 * GAP + GUARD
    offsets = {channel: -(channel - 1) * pitch for channel in CHANNELS}

    # Place both cores and label their ports again in the top cell
    # The flattened layout that LVS reads keeps the top cell's labels alone,
    # so the core's own labels stay in it and name nothing here.
    print("lna_core2: cores")
    for channel, dy in offsets.items():
        cell.place(core.top.cell_index(), 0, dy)
        for layer, text, x, y in labels:
            name = text if text in SHARED else f"{text}_{channel}"
            cell.top.shapes(layer).insert(kit.db.DText(name, kit.db.DTrans(kit.db.DVector(x, y + dy))))

    # Draw the guard: the ring's top and bottom, the strip between, then the sides
    print("lna_core2: guard")
    left, right = bounds.left - GAP, bounds.right + GAP
    outer_left, outer_right = left - GUARD, right + GUARD
    top = bounds.top + GAP
    bottom = bounds.bottom + offsets[CHANNELS[-1]] - GAP
    middle = bounds.bottom - GAP - GUARD
    for y in (top, middle, bottom - GUARD):
        strip(cell, outer_left, y, outer_right, y + GUARD)
        shield(cell, outer_left, y, outer_right, y + GUARD)
    for low, high in ((middle + GUARD, top), (bottom, middle)):
        strip(cell, outer_left, low, left, high)
        strip(cell, right, low, outer_right, high)

    # Tie each core's outer VSS rails to the ring on Metal1
    half = lna_core.RAIL / 2
    for dy in offsets.values():
        for y in (lna_core.RAIL_T, lna_core.RAIL_BB):
            cell.box("Metal1", left - METAL_INSET, y + dy - half, lna_core.RAIL_LEFT, y + dy + half)
            cell.box("Metal1", lna_core.RAIL_RIGHT, y + dy - half, right + METAL_INSET, y + dy + half)

    cell.write(OUTPUT)


if __name__ == "__main__":
    main()
