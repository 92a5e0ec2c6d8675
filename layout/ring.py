"""Replica ring layout"""

import pathlib
import sys

import klayout.db as db

# Layers of the kit's GDS map (layer, datatype)
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
PINS = {"met1": (68, 16), "met2": (69, 16)}

# NMOS width, which sets the ring rate, and the rise of everything above it
NMOS_WIDTH = 0.59
NMOS_BOTTOM = 1.55
NMOS_TOP = NMOS_BOTTOM + NMOS_WIDTH
RISE = round(NMOS_TOP - 1.97, 3)

# Stage pitch and row pitch
STAGE_WIDTH = 3.0
STAGE_HEIGHT = 4.8 + RISE

# Gate columns: A and B take the input, C the enable in the first stage
COLUMN_A = 0.85
COLUMN_B = 1.45
COLUMN_C = 2.05
CONTACTS = (0.5, 1.15, 1.75, 2.4)

# Stub and track positions inside a stage
IN_X = 0.85
OUT_X = 1.3
GATE_X = 2.05
TIE_Y = 1.28
ENABLE_Y = 1.73
TRACKS = (2.78 + RISE, 3.28 + RISE)
FOLD_X = 2.5

# Enclosure of diffusion and tap by either implant
IMPLANT_ENCLOSURE = 0.125


class Drawing:
    """Shapes of one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def licon(self, x, y):
        self.square("licon", x, y, 0.17)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)

    def via1(self, x, y, horizontal=True):
        """Via between metal 1 and 2 with both covers, longer along the wire."""
        self.square("via1", x, y, 0.15)
        long, short = 0.16, 0.13
        dx, dy = (long, short) if horizontal else (short, long)
        self.box("met2", x - dx, y - dy, x + dx, y + dy)
        self.box("met1", x - short, y - long, x + short, y + long)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def label(self, layer, x, y, w, h, text):
        index = self.layout.layer(*PINS[layer])
        self.cell.shapes(index).insert(db.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def draw_stage(drawing):
    """One NAND stage: three-high NMOS stack, three pull-up fingers, MIM load."""
    d = drawing
    rise = RISE

    # Tap the p-well on VBB along the bottom
    d.box("tap", 0.0, 0.08, STAGE_WIDTH, 0.42)
    d.box("psdm", 0.0, -0.045, STAGE_WIDTH, 0.545)
    d.box("li", 0.0, 0.08, STAGE_WIDTH, 0.42)
    d.box("met1", 0.0, 0.08, STAGE_WIDTH, 0.42)
    for x in (0.25, 0.75, 1.25, 1.75, 2.25, 2.75):
        d.licon(x, 0.25)
        d.mcon(x, 0.25)

    # Draw the VSS rail
    d.box("met1", 0.0, 0.61, STAGE_WIDTH, 0.94)

    # Tap the n-well on VDD along the top
    d.box("nwell", 0.0, 2.31 + rise, STAGE_WIDTH, 4.36 + rise)
    d.box("tap", 0.0, 3.84 + rise, STAGE_WIDTH, 4.18 + rise)
    d.box("nsdm", 0.0, 3.665 + rise, STAGE_WIDTH, 4.305 + rise)
    d.box("li", 0.0, 3.84 + rise, STAGE_WIDTH, 4.18 + rise)
    d.box("met1", 0.0, 3.84 + rise, STAGE_WIDTH, 4.18 + rise)
    for x in (0.25, 0.75, 1.25, 1.75, 2.25, 2.75):
        d.licon(x, 4.01 + rise)
        d.mcon(x, 4.01 + rise)

    # Draw the NMOS stack, out at the left and VSS at the right
    nmos_middle = NMOS_BOTTOM + NMOS_WIDTH / 2
    d.box("diff", 0.355, NMOS_BOTTOM, 2.545, NMOS_TOP)
    d.box("nsdm", 0.23, NMOS_BOTTOM - 0.125, 2.67, NMOS_TOP + 0.125)
    for x in (CONTACTS[0], CONTACTS[3]):
        d.licon(x, nmos_middle)

    # Draw the pull-up fingers: drain, source, drain, source
    d.box("diff", 0.355, 2.49 + rise, 2.545, 3.49 + rise)
    d.box("psdm", 0.23, 2.365 + rise, 2.67, 3.665 + rise)
    for x in CONTACTS:
        for y in (2.645, 2.985, 3.325):
            d.licon(x, y + rise)

    # Run each gate column from its contact pad through both devices
    # The column is 0.35 um long over the NMOS and narrows to 0.15 um above the NMOS end cap.
    for x in (COLUMN_A, COLUMN_B, COLUMN_C):
        d.box("poly", x - 0.175, 1.07, x + 0.175, NMOS_TOP + 0.13)
        d.box("poly", x - 0.075, NMOS_TOP + 0.13, x + 0.075, 3.62 + rise)
        d.licon(x, 1.24)
    d.box("npc", 0.665, 1.055, 2.235, 1.425)

    # Join the input pads, keep the enable pad apart
    d.box("li", 0.685, 1.06, 1.615, 1.41)
    d.box("li", 1.885, 1.06, 2.135, 1.41)

    # Join NMOS and PMOS drains below the pull-ups
    d.box("li", 0.415, nmos_middle - 0.165, 0.585, 3.49 + rise)
    d.box("li", 1.665, 2.03 + rise, 1.835, 3.49 + rise)
    d.box("li", 0.415, 2.03 + rise, 1.835, 2.23 + rise)

    # Tie the pull-up sources to the VDD tap
    for x in (CONTACTS[1], CONTACTS[3]):
        d.box("li", x - 0.085, 2.48 + rise, x + 0.085, 3.84 + rise)

    # Take the stack source down to the VSS rail
    d.box("li", 2.315, 0.61, 2.485, nmos_middle + 0.165)
    d.mcon(2.4, 0.775)

    # Draw the input, enable and output stubs on metal 1
    d.mcon(IN_X, 1.24)
    d.box("met1", IN_X - 0.13, 1.09, IN_X + 0.13, 3.44 + rise)
    d.mcon(GATE_X, 1.24)
    d.box("met1", GATE_X - 0.13, 1.09, GATE_X + 0.13, 1.95)
    d.mcon(OUT_X, 2.13 + rise)
    d.box("met1", OUT_X - 0.13, 1.985 + rise, OUT_X + 0.13, 3.44 + rise)

    # Stack the output up to metal 4
    stack_y = 2.21 + rise
    d.square("via1", OUT_X, stack_y, 0.15)
    d.box("met2", OUT_X - 0.25, stack_y - 0.16, OUT_X + 0.25, stack_y + 0.16)
    d.square("via2", OUT_X, stack_y, 0.2)
    d.box("met3", OUT_X - 0.25, stack_y - 0.25, OUT_X + 0.25, stack_y + 0.25)
    d.square("via3", OUT_X, stack_y, 0.2)
    d.box("met4", OUT_X - 0.2, stack_y - 0.165, OUT_X + 0.2, 4.445 + rise)

    # Place the load capacitor with its top plate on the output
    # The island under the output stack sits 1.2 um from the plate, as the MIM rules ask.
    d.box("capm", OUT_X - 0.5, 3.82 + rise, OUT_X + 0.5, 4.82 + rise)
    d.square("via3", OUT_X, 4.28 + rise, 0.2)


def contact_positions(start, stop):
    """Contact centres every 0.5 um along a tap side, 0.5 um in from its ends."""
    count = int((stop - start - 1.0) / 0.5)
    return [start + 0.5 + i * 0.5 for i in range(count + 1)]


def track_y(net, row_y):
    """Alternate nets between the two tracks of a row."""
    return row_y + TRACKS[net % 2]


def main():
    out_path = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds")
    out_path.parent.mkdir(parents=True, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    stage_cell = layout.create_cell("ring_stage")
    top_cell = layout.create_cell("ring")
    draw_stage(Drawing(layout, stage_cell))
    top = Drawing(layout, top_cell)

    # Fold the ring in two rows: stages 1 to 7 left to right, 8 to 13 back
    upper_y, lower_y = STAGE_HEIGHT, 0.0
    places = {}
    for stage in range(1, 8):
        places[stage] = (stage * STAGE_WIDTH, upper_y)
    for stage in range(8, 14):
        places[stage] = ((15 - stage) * STAGE_WIDTH, lower_y)
    dummies = [(0.0, upper_y), (8 * STAGE_WIDTH, upper_y), (1 * STAGE_WIDTH, lower_y), (8 * STAGE_WIDTH, lower_y)]
    for x, y in list(places.values()) + dummies:
        top_cell.insert(db.DCellInstArray(stage_cell.cell_index(), db.DTrans(db.DVector(x, y))))

    # Tie the enable pad to the input in stages 2 to 13
    for stage in range(2, 14):
        x, y = places[stage]
        top.via1(x + IN_X, y + TIE_Y)
        top.via1(x + GATE_X, y + TIE_Y)
        top.box("met2", x + IN_X, y + TIE_Y - 0.13, x + GATE_X, y + TIE_Y + 0.13)

    # Tie the dummies' inputs to VSS
    for x, y in dummies:
        top.via1(x + IN_X, y + TIE_Y)
        top.via1(x + GATE_X, y + TIE_Y)
        top.box("met2", x + IN_X, y + TIE_Y - 0.13, x + GATE_X, y + TIE_Y + 0.13)
        top.via1(x + IN_X, y + 0.775, horizontal=False)
        top.box("met2", x + IN_X - 0.13, y + 0.775, x + IN_X + 0.13, y + TIE_Y)

    # Wire each stage to the next along the tracks
    for net in range(1, 13):
        if net == 7:
            continue
        (x1, y1), (x2, _) = places[net], places[net + 1]
        y = track_y(net, y1)
        top.via1(x1 + OUT_X, y)
        top.via1(x2 + IN_X, y)
        top.box("met2", min(x1 + OUT_X, x2 + IN_X), y - 0.13, max(x1 + OUT_X, x2 + IN_X), y + 0.13)

    # Fold stage 7 down to stage 8 at the right end
    (x7, y7), (x8, y8) = places[7], places[8]
    top_y, bottom_y = track_y(7, y7), track_y(7, y8)
    top.via1(x7 + OUT_X, top_y)
    top.via1(x8 + IN_X, bottom_y)
    top.box("met2", x7 + OUT_X, top_y - 0.13, x7 + FOLD_X + 0.13, top_y + 0.13)
    top.box("met2", x7 + FOLD_X - 0.13, bottom_y - 0.13, x7 + FOLD_X + 0.13, top_y + 0.13)
    top.box("met2", x8 + IN_X, bottom_y - 0.13, x7 + FOLD_X + 0.13, bottom_y + 0.13)

    # Return stage 13 to stage 1 at the left end, onto the input stub from below
    # The upper row's tracks are busy over stage 1, so the return lands on the free tie slot.
    (x13, y13), (x1, y1) = places[13], places[1]
    low_y, high_y = track_y(13, y13), y1 + TIE_Y
    fold_x = x1 + FOLD_X
    top.via1(x13 + OUT_X, low_y)
    top.via1(x1 + IN_X, high_y)
    top.box("met2", fold_x - 0.13, low_y - 0.13, x13 + OUT_X, low_y + 0.13)
    top.box("met2", fold_x - 0.13, low_y - 0.13, fold_x + 0.13, high_y + 0.13)
    top.box("met2", x1 + IN_X, high_y - 0.13, fold_x + 0.13, high_y + 0.13)
    top.label("met2", fold_x, y1 - 1.0, 0.26, 0.26, "out")

    # Bring the enable out to the left edge
    enable_y = y1 + ENABLE_Y
    top.via1(x1 + GATE_X, enable_y)
    top.box("met2", -0.3, enable_y - 0.13, x1 + GATE_X, enable_y + 0.13)
    top.label("met2", -0.17, enable_y, 0.26, 0.26, "en")

    # Bridge each row's n-well to the ring
    ring_left, ring_right, ring_bottom, ring_top = -0.5, 8 * STAGE_WIDTH + STAGE_WIDTH + 0.5, -0.5, upper_y + 4.2 + RISE
    for y in (lower_y, upper_y):
        top.box("nwell", ring_left, y + 2.31 + RISE, ring_right, y + 4.36 + RISE)

    # Carry the tap implants past each row's ends
    # A stage's taps and implants stop together at its edge, so the end of a row needs its own
    # 0.125 um of implant beyond the tap.
    row_end = 9 * STAGE_WIDTH
    for y, row_start in ((lower_y, STAGE_WIDTH), (upper_y, 0.0)):
        for x in (row_start - IMPLANT_ENCLOSURE, row_end):
            top.box("psdm", x, y - 0.045, x + IMPLANT_ENCLOSURE, y + 0.545)
            top.box("nsdm", x, y + 3.665 + RISE, x + IMPLANT_ENCLOSURE, y + 4.305 + RISE)

    # Extend the rails to the straps at the right end
    strap_vbb, strap_vss, strap_vdd = row_end + 0.6, row_end + 1.2, row_end + 1.8
    for y in (lower_y, upper_y):
        top.box("met1", row_end, y + 0.08, strap_vdd + 0.3, y + 0.42)
        top.box("met1", row_end, y + 0.61, strap_vdd + 0.3, y + 0.94)
        top.box("met1", row_end, y + 3.84 + RISE, strap_vdd + 0.3, y + 4.18 + RISE)

    # Lay the MIM bottom plates on VSS along each row
    for y, first in ((lower_y, 1), (upper_y, 0)):
        top.box("met3", first * STAGE_WIDTH + OUT_X - 0.64, y + 3.68 + RISE, strap_vss + 0.3, y + 4.96 + RISE)

    # Outline the deep n-well, its n-well ring and the substrate tap ring
    # The p-well's edge stays 1.1 um inside the deep n-well and the n-well reaches 0.5 um beyond it.
    dnwell = (ring_left - 1.1, ring_bottom - 1.1, ring_right + 1.1, ring_top + 1.1)
    outer = (dnwell[0] - 0.5, dnwell[1] - 0.5, dnwell[2] + 0.5, dnwell[3] + 0.5)
    tap_ring = (outer[0] - 0.94, outer[1] - 0.94, outer[2] + 0.94, outer[3] + 0.94)

    # Join the rows through the straps
    top.box("met2", strap_vbb - 0.2, lower_y, strap_vbb + 0.2, upper_y + STAGE_HEIGHT)
    top.box("met2", strap_vss - 0.2, tap_ring[1], strap_vss + 0.2, tap_ring[3])
    top.box("met2", strap_vdd - 0.2, lower_y, strap_vdd + 0.2, upper_y + STAGE_HEIGHT)
    for y in (lower_y, upper_y):
        top.via1(strap_vbb, y + 0.25, horizontal=False)
        top.via1(strap_vss, y + 0.775, horizontal=False)
        top.via1(strap_vdd, y + 4.01 + RISE, horizontal=False)
        top.via2(strap_vss, y + 4.32 + RISE)
    top.label("met2", strap_vbb, upper_y + 2.4, 0.4, 0.4, "vbb")
    top.label("met2", strap_vdd, upper_y + 2.4, 0.4, 0.4, "vdd")
    top.label("met2", strap_vss, upper_y + 2.4, 0.4, 0.4, "vss")

    # Isolate the p-well in a deep n-well ringed by n-well
    top.box("dnwell", *dnwell)
    top.box("nwell", outer[0], outer[1], outer[2], ring_bottom)
    top.box("nwell", outer[0], ring_top, outer[2], outer[3])
    top.box("nwell", outer[0], outer[1], ring_left, outer[3])
    top.box("nwell", ring_right, outer[1], outer[2], outer[3])

    # Tap the substrate on VSS around the whole
    left, bottom, right, upper = tap_ring
    width = 0.34
    sides = [
        (left, bottom, right, bottom + width),
        (left, upper - width, right, upper),
        (left, bottom, left + width, upper),
        (right - width, bottom, right, upper),
    ]
    for x1, y1, x2, y2 in sides:
        top.box("tap", x1, y1, x2, y2)
        top.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        top.box("li", x1, y1, x2, y2)
        top.box("met1", x1, y1, x2, y2)
    for x in contact_positions(left, right):
        for y in (bottom + width / 2, upper - width / 2):
            top.licon(x, y)
            top.mcon(x, y)
    for y in contact_positions(bottom, upper):
        for x in (left + width / 2, right - width / 2):
            top.licon(x, y)
            top.mcon(x, y)
    for y in (bottom + width / 2, upper - width / 2):
        top.via1(strap_vss, y, horizontal=False)

    layout.write(str(out_path))
    box = top_cell.dbbox()
    print(f"ring: wrote {out_path}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
