"""lna_detect layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# MOS devices, as in circuits/lna_detect.sp
# Each group shares its bulk: the NMOS the substrate, each PMOS group its own
# NWell. Entries are (name, size, drain, gate, source).
GROUPS = [
    ("nmos", "VSS", [
        ("MT", dict(w="24u", l="1u", ng="4"), "E", "VBN", "VSS"),
        ("MBN", dict(w="2u", l="1u", ng="1"), "VBN", "VBN", "VSS"),
        ("MN7", dict(w="1.5u", l="0.5u", ng="1"), "N7", "N7", "VSS"),
        ("MN8", dict(w="1.5u", l="0.5u", ng="1"), "O6", "N7", "VSS"),
        ("MN9", dict(w="1.5u", l="0.5u", ng="1"), "O9", "O6", "SC"),
        ("MPO", dict(w="2u", l="0.13u", ng="1"), "O6", "PDD", "VSS"),
    ]),
    ("pmos", "VCCD", [
        ("MPR", dict(w="24u", l="0.25u", ng="4"), "CR", "CR", "VCCD"),
        ("MPD", dict(w="24u", l="0.25u", ng="4"), "CD", "CR", "VCCD"),
        ("MP6", dict(w="4.5u", l="0.25u", ng="1"), "O6", "CD", "VCCD"),
        ("MP7", dict(w="4.5u", l="0.25u", ng="1"), "N7", "CR", "VCCD"),
    ]),
    # Thick oxide, for low leakage while powered down
    ("pmosHV", "VCC", [
        ("MH", dict(w="200u", l="0.45u", ng="32"), "VCCD", "PD", "VCC"),
    ]),
    ("pmos", "VCC", [
        ("MSR", dict(w="2u", l="0.13u", ng="1"), "BRS", "VSS", "VCCD"),
        ("MSL", dict(w="2u", l="0.13u", ng="1"), "BIAS", "GSB", "TL"),
        ("MSH", dict(w="2u", l="0.13u", ng="1"), "BIAS", "GS", "TH"),
        ("MGP", dict(w="0.5u", l="0.5u", ng="1"), "GSB", "GS", "VCC"),
        ("MP9", dict(w="3.2u", l="0.25u", ng="1"), "O9", "CR", "VCC"),
        ("MQ1", dict(w="2u", l="0.5u", ng="1"), "SAT", "O9", "VCC"),
    ]),
    ("nmos", "VSS", [
        ("MGN", dict(w="0.3u", l="0.13u", ng="1"), "GSB", "GS", "VSS"),
        ("MQ2", dict(w="0.3u", l="0.13u", ng="1"), "SAT", "O9", "VSS"),
    ]),
    ("nmosHV", "VSS", [
        ("MF", dict(w="80u", l="0.45u", ng="8"), "SC", "VCCD", "VSS"),
    ]),
]

# Resistors (rppd): width, the schematic's length in um, bends and nets
# LVS counts 1.18 um for each bend and the kit's model 0.727 um (0.5 um wide),
# so every leg is drawn (l - BEND b) / (b + 1) long with BEND between the two.
# Both then miss the schematic by 0.23 b um, under 0.6 % here, well inside
# LVS's 1 %. The 9.46 um resistors are drawn straight to miss by nothing.
# An odd count of bends puts both heads at one end.
BEND = (1.18 + 0.727) / 2
BASE_RESISTOR = ("0.5u", 9.46)
# Top to bottom in the block right of the pair
# The straight ones come last, so that their far heads clear every riser.
RESISTORS = [
    ("RA", "0.5u", 194.0, 5, ("TL", "E")),
    ("RB", "0.5u", 31.34, 1, ("TH", "E")),
    ("RBN", "0.5u", 65.9, 1, ("VCCD", "VBN")),
    ("RPD", "0.5u", 67.8, 1, ("PD", "PDD")),
    ("RH", "0.5u", 7.03, 0, ("VCCD", "TH")),
    ("RX", "0.5u", 9.46, 0, ("CD", "CR")),
    ("RL", "4u", 2.24, 0, ("VCCD", "TL")),
]
CC_SIDE = "7u"
CPD_SIDE = "14u"
CE_SIDE = "11.5u"
TAP_SIZE = dict(w="1u", l="1u")

# Pair, caps and resistors below the channel, y in um
# QD and QR sit at the fixed cell's pitch, in the same orientation, with the
# emitter bar between them and CE centred under it. RBD and RBR mirror each
# other beside the pair, and CC lies left of RBD, away from the logic.
PITCH = 5.8
RING = 3.35                # half width of the fixed cell's pSD
BASE_Y = -2.2              # base lines out of the pair
DB_STACK_Y = -4.2          # CC's bottom plate comes down to Metal1 here
COLLECTOR_Y = 4.2
RESISTOR_GAP = 1.0
LINE_X = 0.5               # DB and BR lines, from the base resistor's body
CE_TOP = -5.0
CC_RIGHT = -9.8
HEAD_Y = 3.4               # upper heads of every resistor
BLOCK_X = 20.5             # resistor block, its first head
BLOCK_GAP = 1.2
STAGGER = 1.8              # each resistor's heads right of those above
RISER_JOG = 1.0            # a lower head's riser, left of the upper head
RAIL = 1.2

# Channel of Metal3 tracks between the rows, one a net
# Row A (MOS) drops to its tracks on Metal2, row B rises to them on Metal4, so
# the two rows never meet off a track.
TRACKS = ["VSS", "E", "BIAS", "BRS", "CD", "CR", "TH", "TL", "VBN", "VCCD", "O6", "N7", "O9",
          "SC", "GSB", "GS", "PDD", "PD", "SAT", "VCC"]
POWER = {"VSS", "VCC", "VCCD"}
TRACK_BOTTOM = 5.3
TRACK_PITCH = 0.55
TRACK = 0.3
POWER_TRACK = 0.6
STUB = 0.26

# Row A, x in um
ROW_LEFT = -9.0
ROW_GAP = 1.6              # from the channel's top track to the plates
DEVICE_GAP = 1.1           # from one drain bar's end to the next diffusion
GROUP_GAP = 2.4
NTAP_MARGIN = 1.3          # from an ntap1 to its NWell's edge
GATE_BAR = 0.32
PLATE_GAP = 0.7
PLATE = 0.3

OUTPUT = kit.ROOT / "build" / "gds" / "lna_detect.gds"


def square(cell, layer, x, y, half):
    cell.box(layer, x - half, y - half, x + half, y + half)


class Channel:
    """Metal3 tracks, drawn once every stub has landed."""

    def __init__(self):
        self.y = {}
        y = TRACK_BOTTOM
        for index, net in enumerate(TRACKS):
            if index:
                y += TRACK_PITCH + (self.width(net) + self.width(TRACKS[index - 1])) / 2 - TRACK
            self.y[net] = kit.snap(y)
        self.top = y + self.width(TRACKS[-1]) / 2
        self.landings = {net: [] for net in TRACKS}

    @staticmethod
    def width(net):
        return POWER_TRACK if net in POWER else TRACK

    def drop(self, cell, net, x, y):
        """A row A terminal on Metal1 at (x, y), down to its track on Metal2."""
        x, y = kit.snap(x), kit.snap(y)
        track = self.y[net]
        square(cell, "Via1", x, y, 0.095)
        cell.box("Metal2", x - STUB / 2, track - 0.15, x + STUB / 2, y + 0.15)
        square(cell, "Via2", x, track, 0.095)
        self.landings[net].append(x)

    def rise(self, cell, net, x, y):
        """A row B terminal on Metal1 at (x, y), up to its track on Metal4."""
        x, y = kit.snap(x), kit.snap(y)
        track = self.y[net]
        square(cell, "Via1", x, y, 0.095)
        square(cell, "Metal2", x, y, 0.2)
        square(cell, "Via2", x, y, 0.095)
        square(cell, "Metal3", x, y, 0.2)
        square(cell, "Via3", x, y, 0.095)
        cell.box("Metal4", x - STUB / 2, y - 0.15, x + STUB / 2, track + 0.15)
        square(cell, "Via3", x, track, 0.095)
        self.landings[net].append(x)

    def draw(self, cell):
        for net, xs in self.landings.items():
            if not xs:
                raise ValueError(f"track {net} has no landing")
            half = self.width(net) / 2
            cell.box("Metal3", min(xs) - 0.2, self.y[net] - half, max(xs) + 0.2, self.y[net] + half)


def resistor(cell, width, length, bends=0, rotation=0):
    leg = kit.snap((length - BEND * bends) / (bends + 1))
    return cell.device("rppd", 0, 0, rotation=rotation, w=width, l=f"{leg:.3f}u", b=str(bends))


def by_x(boxes):
    return sorted(boxes, key=lambda box: box.left)


def transistor(cell, channel, kind, x0, bottom, size, drain, gate, source):
    """One MOS with its diffusion's lower left at (x0, bottom), wired to the channel below.

    Odd strips rise to a drain bar above the fingers, whose line comes down
    beside the device. Even strips fall past the gate bar onto the source plate.
    The gate bar is contacted under the first drain strip, which ends at the
    diffusion.
    """
    device = cell.device(kind, x0, bottom, **size)
    strips = by_x(cell.pieces(device, "Metal1"))
    fingers = by_x(cell.pieces(device, "GatPoly"))
    diffusion = cell.bounds(device, "Activ")
    top, right = diffusion.top, diffusion.right

    # Join the drains above
    drains = strips[1::2]
    for strip in drains:
        cell.box("Metal1", strip.left, top, strip.right, top + 0.3)
    cell.box("Metal1", drains[0].left, top + 0.3, right + 0.6, top + 0.6)
    channel.drop(cell, drain, right + 0.45, top + 0.45)

    # Join the gates below and contact them under the first drain
    gate_x = drains[0].center().x
    bar_top = bottom - 0.18
    cell.box("GatPoly", fingers[0].left, bar_top - GATE_BAR, max(fingers[-1].right, gate_x + 0.15), bar_top)
    gate_y = bar_top - GATE_BAR / 2
    square(cell, "Cont", gate_x, gate_y, 0.08)
    square(cell, "Metal1", gate_x, gate_y, 0.15)
    channel.drop(cell, gate, gate_x, gate_y)

    # Carry the sources down onto their plate
    sources = strips[0::2]
    plate_top = bottom - PLATE_GAP
    for strip in sources:
        cell.box("Metal1", strip.left, plate_top, strip.right, bottom)
    cell.box("Metal1", sources[0].left - 0.07, plate_top - PLATE, sources[-1].right + 0.07, plate_top)
    channel.drop(cell, source, sources[0].center().x, plate_top - PLATE / 2)
    return diffusion


def draw_row(cell, channel):
    """Row A: the MOS groups left to right, each with its taps."""
    bottom = kit.snap(channel.top + ROW_GAP + PLATE_GAP + PLATE)
    x = ROW_LEFT
    for kind, bulk, devices in GROUPS:
        print(f"lna_detect: {kind} group on {bulk}")
        if kind.startswith("pmos"):
            x += NTAP_MARGIN - 0.31
        left = x
        tap(cell, channel, kind, bulk, x, bottom)
        x += 1.0 + DEVICE_GAP
        highest = bottom + 1.0
        for name, size, drain, gate, source in devices:
            diffusion = transistor(cell, channel, kind, x, bottom, size, drain, gate, source)
            highest = max(highest, diffusion.top)
            x = diffusion.right + 0.6 + DEVICE_GAP

        # Tap a PMOS group at both ends and wrap it in one NWell
        if kind.startswith("pmos"):
            tap(cell, channel, kind, bulk, x, bottom)
            x += 1.0
            cell.box("NWell", left - NTAP_MARGIN, bottom - 0.31, x + NTAP_MARGIN, highest + 0.31)
            x += NTAP_MARGIN - 0.31
        x += GROUP_GAP - DEVICE_GAP
    return x


def tap(cell, channel, kind, bulk, x, bottom):
    """A ptap1 at the diffusion's foot, or an ntap1 raised into the NWell.

    The ntap1 draws its own nBuLay square, which must lie inside the nBuLay
    that the deck grows from the NWell (1 um in from its edge), or the union
    has a notch under 1 um (NBL.a). The tap is raised and kept NTAP_MARGIN
    in from the NWell's ends for that.
    """
    if kind.startswith("pmos"):
        y = bottom - 0.31 + NTAP_MARGIN
        cell.device("ntap1", x, y, **TAP_SIZE)
    else:
        y = bottom
        cell.device("ptap1", x, y, **TAP_SIZE)
    channel.drop(cell, bulk, x + 0.5, y + 0.5)


def draw_pair(cell, channel):
    """QD and QR with their base resistors, CC and CE."""
    print("lna_detect: pair")
    qd_x, qr_x = -PITCH / 2, PITCH / 2
    for x in (qd_x, qr_x):
        cell.npn(x, 0)

    # Join the emitters and take E up and down to CE
    cell.box("Metal2", qd_x - 0.925, -0.785, qr_x + 0.925, 0.77)
    emitter = cell.device("via_stack", 0, 0, b_layer="Metal2", t_layer="TopMetal1")
    cell.box("Metal4", -STUB / 2, 0, STUB / 2, channel.y["E"] + 0.15)
    square(cell, "Via3", 0, channel.y["E"], 0.095)
    channel.landings["E"].append(0.0)

    # Take each collector up to its track
    for x, net in ((qd_x, "CD"), (qr_x, "CR")):
        cell.box("Metal1", x - 0.3, 1.01, x + 0.3, COLLECTOR_Y + 0.15)
        channel.rise(cell, net, x, COLLECTOR_Y)

    # Stand the base resistors beside the pair, mirrored
    # Their upper heads rise to BIAS and BRS. Their lower heads take the bases
    # through lines down their inner sides, and only DB goes on to CC.
    width, length = BASE_RESISTOR
    lines = {}
    for side, base_x, upper_net in ((-1, qd_x, "BIAS"), (1, qr_x, "BRS")):
        rppd = resistor(cell, width, length)
        body = cell.bounds(rppd, "PolyRes")
        edge = side * (PITCH / 2 + RING + RESISTOR_GAP + LINE_X)
        dx = edge - body.right if side < 0 else edge - body.left
        upper = cell.pieces(rppd, "Metal1")[-1]
        kit.move(rppd, dx, HEAD_Y - upper.center().y)
        lower, upper = cell.pieces(rppd, "Metal1")
        channel.rise(cell, upper_net, upper.center().x, HEAD_Y)
        line_x = kit.snap(edge - side * LINE_X)
        low = lower.center().y
        cell.box("Metal1", base_x - 0.3, BASE_Y - 0.15, base_x + 0.3, -1.02)
        cell.box("Metal1", min(base_x, line_x) - 0.15, BASE_Y - 0.15, max(base_x, line_x) + 0.15, BASE_Y + 0.15)
        cell.box("Metal1", line_x - 0.15, low - 0.15, line_x + 0.15, BASE_Y + 0.15)
        cell.box("Metal1", min(line_x, lower.left), low - 0.15, max(line_x, lower.right), low + 0.15)
        lines[side] = line_x

    # Bring CC's bottom plate (DB) over to RBD's inner head
    coupling = cell.device("cmim", 0, 0, w=CC_SIDE, l=CC_SIDE)
    bottom = cell.bounds(coupling, "Metal5")
    kit.move(coupling, CC_RIGHT - bottom.right, DB_STACK_Y - bottom.center().y)
    bottom = cell.bounds(coupling, "Metal5")
    plate = cell.bounds(coupling, "TopMetal1")
    cell.device("via_stack", lines[-1], DB_STACK_Y, b_layer="Metal1", t_layer="Metal5")
    cell.box("Metal5", bottom.right - 0.1, DB_STACK_Y - 0.3, lines[-1] + 0.35, DB_STACK_Y + 0.3)
    cell.label("TopMetal1", "RF", plate.center().x, plate.center().y)

    # Mirror CC with CR, its bottom plate (BR) on RBR's inner head
    replica = cell.device("cmim", 0, 0, w=CC_SIDE, l=CC_SIDE)
    sheet = cell.bounds(replica, "Metal5")
    kit.move(replica, -CC_RIGHT - sheet.left, DB_STACK_Y - sheet.center().y)
    sheet = cell.bounds(replica, "Metal5")
    cell.device("via_stack", lines[1], DB_STACK_Y, b_layer="Metal1", t_layer="Metal5")
    cell.box("Metal5", lines[1] - 0.35, DB_STACK_Y - 0.3, sheet.left + 0.1, DB_STACK_Y + 0.3)
    grounded = [cell.bounds(replica, "TopMetal1")]

    # Centre CE under the pair, fed from the emitter stack on TopMetal1
    common = cell.device("cmim", 0, 0, w=CE_SIDE, l=CE_SIDE)
    sheet = cell.bounds(common, "Metal5")
    kit.move(common, -sheet.center().x, CE_TOP - sheet.top)
    common_sheet = cell.bounds(common, "Metal5")
    plate = cell.bounds(common, "TopMetal1")
    cell.box("TopMetal1", -0.82, plate.top - 0.1, 0.82, cell.bounds(emitter, "TopMetal1").top)

    # Tap the substrate under each transistor
    taps = []
    for x in (qd_x, qr_x):
        cell.device("ptap1", x - 0.5, -RING - 0.4 - 1.0, **TAP_SIZE)
        taps.append(x)
    return common_sheet, bottom, taps, grounded


def draw_resistors(cell, channel):
    """The block right of the pair: every other resistor lying across, heads left.

    Each resistor's risers stand right of those of the resistors above it, so
    they pass only over bodies. A bent resistor's two heads sit one above the
    other, and the lower one rises RISER_JOG to the left of the upper.
    """
    print("lna_detect: resistors")
    top = HEAD_Y + 0.25
    right = BLOCK_X
    for index, (name, width, length, bends, nets) in enumerate(RESISTORS):
        rppd = resistor(cell, width, length, bends, rotation=90 if bends == 0 else 270)
        heads = by_x(cell.pieces(rppd, "Metal1"))
        body = cell.bounds(rppd, "PolyRes")
        head_x = BLOCK_X + STAGGER * index + (RISER_JOG if bends else 0)
        kit.move(rppd, head_x - heads[0].center().x, top - max(body.top, heads[0].top))
        body = cell.bounds(rppd, "PolyRes")
        if bends:
            lower, upper = cell.pieces(rppd, "Metal1")
            y = upper.center().y
            channel.rise(cell, nets[0], upper.center().x, y)
            jog = upper.center().x - RISER_JOG
            cell.box("Metal1", jog - 0.15, lower.bottom, lower.right, lower.top)
            channel.rise(cell, nets[1], jog, lower.center().y)
        else:
            for net, head in zip(nets, by_x(cell.pieces(rppd, "Metal1"))):
                channel.rise(cell, net, head.center().x, head.top - 0.2)
        bottom = min(body.bottom, min(head.bottom for head in cell.pieces(rppd, "Metal1")))
        top = bottom - BLOCK_GAP
        right = max(right, body.right)

    # Stand CPD right of the block, its bottom plate (PDD) up to the channel
    hold = cell.device("cmim", 0, 0, w=CPD_SIDE, l=CPD_SIDE)
    sheet = cell.bounds(hold, "Metal5")
    kit.move(hold, right + 3.0 - sheet.left, HEAD_Y - 1.0 - sheet.top)
    sheet = cell.bounds(hold, "Metal5")
    stack_x, stack_y = kit.snap(sheet.left - 1.2), kit.snap(sheet.top - 1.0)
    cell.device("via_stack", stack_x, stack_y, b_layer="Metal1", t_layer="Metal5")
    cell.box("Metal5", stack_x - 0.35, stack_y - 0.3, sheet.left + 0.1, stack_y + 0.3)

    # Rise beside the stack, whose own vias would crowd the riser's
    cell.box("Metal1", stack_x - 1.35, stack_y - 0.15, stack_x, stack_y + 0.15)
    channel.rise(cell, "PDD", stack_x - 1.2, stack_y)
    return sheet.right, min(bottom, sheet.bottom), cell.bounds(hold, "TopMetal1")


def draw_rail(cell, channel, sheet, lowest, left, right, taps, plates):
    """The VSS rail under everything, with CE's bottom plate and the pair's taps on it."""
    print("lna_detect: rail")
    rail_top = kit.snap(min(sheet.bottom, lowest) - 1.2)
    rail_bottom = rail_top - RAIL
    centre = (rail_top + rail_bottom) / 2
    cell.box("Metal1", left, rail_bottom, right, rail_top)

    # Ground CE's bottom plate through Metal5 stacks
    cell.box("Metal5", sheet.left, centre - 0.35, sheet.right, sheet.bottom + 0.1)
    for offset in (0.2, 0.5, 0.8):
        x = kit.snap(sheet.left + sheet.width() * offset)
        cell.device("via_stack", x, centre, b_layer="Metal1", t_layer="Metal5")

    # Ground the top plates of CR and CPD through TopMetal1 stacks
    for plate in plates:
        x = kit.snap(plate.center().x)
        cell.box("TopMetal1", x - 0.82, centre - 0.82, x + 0.82, plate.bottom + 0.1)
        cell.device("via_stack", x, centre, b_layer="Metal1", t_layer="TopMetal1")

    # Strap the pair's taps down to the rail
    for x in taps:
        cell.box("Metal1", x - 0.3, rail_top - 0.1, x + 0.3, -RING - 0.4 - 0.5)

    # Tap the substrate along the rail
    x = left + 0.5
    while x + 1.0 <= right - 0.5:
        cell.device("ptap1", kit.snap(x), kit.snap(centre - 0.5), **TAP_SIZE)
        x += 4.0

    # Take the rail up to the VSS track at the right end
    channel.rise(cell, "VSS", right - 0.6, centre)
    cell.label("Metal1", "VSS", left + 0.5, centre)


def main():
    cell = kit.Cell("lna_detect")
    channel = Channel()
    row_right = draw_row(cell, channel)
    sheet, cc_bottom, taps, grounded = draw_pair(cell, channel)
    resistors_right, lowest, hold = draw_resistors(cell, channel)
    right = max(row_right, resistors_right + 1.0)
    draw_rail(cell, channel, sheet, lowest, cc_bottom.left, right, taps, grounded + [hold])
    channel.draw(cell)

    # Label the ports at the right end of their tracks
    for net in ("GS", "PD", "SAT", "VCC"):
        cell.label("Metal3", net, max(channel.landings[net]), channel.y[net])

    cell.write(OUTPUT)


if __name__ == "__main__":
    main()
