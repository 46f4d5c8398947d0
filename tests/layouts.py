# ============================================================================
# layouts.py  Small pass arrays and guard rings for the tests
# ============================================================================

from dataclasses import dataclass, field

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and sizes in nm
# ----------------------------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
LICON1  = (66, 44)
LI1     = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA     = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
NSDM    = (93, 44)
PSDM    = (94, 20)

MET1_LABEL = (68, 5)

CUT            = 170
POLY_PITCH     = 500
POLY_LENGTH    = 150
POLY_START     = 300
SD_END         = 300
ENDCAP         = 130
IMPLANT_MARGIN = 125
NWELL_MARGIN   = 180
RING_SPACE     = 500
RING_WIDTH     = 410
LI1_INSET      = 40
STRAP_HEIGHT   = 1000


@dataclass
class Array:
    fingers:        int   = 8
    finger_width:   int   = 1000
    pfet:           bool  = True
    ring:           bool  = True
    contact_pitch:  int   = 340
    gaps:           list  = field(default_factory=list)
    tap_break:      int   = 0
    li1_break:      int   = 0
    corner_touch:   bool  = False
    nested:         bool  = False
    outside_finger: bool  = False
    label:          str   = "VSS"
    label_layer:    tuple = MET1_LABEL
    short_label:    str   = ""
    cell:           str   = "pass_array"


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(cx, cy, size):
    return db.Box(cx - size // 2, cy - size // 2, cx + size - size // 2, cy + size - size // 2)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def fet(shapes_of, x, fingers, width, pfet):
    diff = box(x, 0, x + POLY_START + (fingers - 1) * POLY_PITCH + POLY_LENGTH + SD_END, width)
    shapes_of(DIFF).insert(diff)
    shapes_of(PSDM if pfet else NSDM).insert(diff.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN))
    if pfet:
        shapes_of(NWELL).insert(diff.enlarged(NWELL_MARGIN, NWELL_MARGIN))
    for index in range(fingers):
        left = x + POLY_START + index * POLY_PITCH
        shapes_of(POLY).insert(box(left, -ENDCAP, left + POLY_LENGTH, width + ENDCAP))
    return diff


def ring_cuts(inner, spec):
    """licon1 centres on the centre line of the ring, then the drawn gaps."""
    half = RING_WIDTH // 2
    left, bottom = inner.left - half, inner.bottom - half
    right, top = inner.right + half, inner.top + half
    corners = [(left, bottom), (right, bottom), (right, top), (left, top)]

    centres = []
    position = 0
    perimeter = 2 * (right - left) + 2 * (top - bottom)
    while position + spec.contact_pitch <= perimeter:
        walked = position
        for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
            length = abs(x2 - x1) + abs(y2 - y1)
            if walked <= length:
                step_x = (x2 > x1) - (x2 < x1)
                step_y = (y2 > y1) - (y2 < y1)
                centres.append((x1 + step_x * walked, y1 + step_y * walked))
                break
            walked -= length
        position += spec.contact_pitch

    # Each gap is measured from the left edge of the ring's inner opening
    # along the bottom side, between the two cuts placed at its ends.
    for start, gap in spec.gaps:
        gap_left = inner.left + start
        gap_right = gap_left + gap
        centres = [(x, y) for x, y in centres
                   if y != bottom or x + CUT // 2 <= gap_left - CUT or x - CUT // 2 >= gap_right + CUT]
        centres.append((gap_left - CUT // 2, bottom))
        centres.append((gap_right + CUT // 2, bottom))
    return [square(x, y, CUT) for x, y in centres]


def ring_region(inner, width):
    outer = inner.enlarged(width, width)
    return db.Region(outer) - db.Region(inner)


def strap(shapes_of, inner, spec):
    """mcon and met1 on the left side of the ring, stacked up to the label."""
    middle = inner.center().y
    pad = box(inner.left - RING_WIDTH, middle - STRAP_HEIGHT // 2, inner.left, middle + STRAP_HEIGHT // 2)
    centre = pad.center()
    shapes_of(MET1).insert(pad)
    shapes_of(MCON).insert(square(centre.x, centre.y, CUT))

    if spec.label_layer[0] >= MET2[0]:
        shapes_of(VIA).insert(square(centre.x, centre.y, 150))
        shapes_of(MET2).insert(pad)
    if spec.label_layer[0] >= MET3[0]:
        shapes_of(VIA2).insert(square(centre.x, centre.y, 200))
        shapes_of(MET3).insert(pad)
    if spec.label:
        shapes_of(spec.label_layer).insert(db.Text(spec.label, db.Trans(centre.x, centre.y)))

    if spec.short_label:
        piece = box(pad.left - 3000, pad.bottom, pad.left + 100, pad.top)
        shapes_of(MET1).insert(piece)
        shapes_of(MET1_LABEL).insert(db.Text(spec.short_label, db.Trans(piece.left + 500, centre.y)))


def draw(path, spec=None, **options):
    """Writes one pass array, with its ring unless told otherwise, to path."""
    spec = spec or Array(**options)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(spec.cell)

    def shapes_of(layer, owner=cell):
        return owner.shapes(layout.layer(*layer))

    if spec.nested:
        device = layout.create_cell("pfet_array")
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        diff = fet(lambda layer: shapes_of(layer, device), 0, spec.fingers, spec.finger_width, spec.pfet)
    else:
        diff = fet(shapes_of, 0, spec.fingers, spec.finger_width, spec.pfet)
    well = diff.enlarged(NWELL_MARGIN, NWELL_MARGIN)
    inner = well.enlarged(RING_SPACE, RING_SPACE)

    if spec.outside_finger:
        fet(shapes_of, inner.right + RING_WIDTH + 2000, 1, spec.finger_width, True)

    if spec.ring:
        tap = ring_region(inner, RING_WIDTH)
        shapes_of(PSDM).insert(ring_region(inner.enlarged(-IMPLANT_MARGIN, -IMPLANT_MARGIN),
                                           RING_WIDTH + 2 * IMPLANT_MARGIN))
        li1 = ring_region(inner.enlarged(LI1_INSET, LI1_INSET), RING_WIDTH - 2 * LI1_INSET)
        middle = inner.center().y
        if spec.tap_break:
            tap -= db.Region(box(inner.right - 100, middle, inner.right + RING_WIDTH + 100,
                                 middle + spec.tap_break))
        # The two halves of the tap meet only at one corner point
        if spec.corner_touch:
            split = inner.right + RING_WIDTH // 2
            tap -= db.Region(box(split, middle - 500, inner.right + RING_WIDTH, middle))
            tap -= db.Region(box(inner.right, middle, split, middle + 500))
        if spec.li1_break:
            li1 -= db.Region(box(inner.right - 100, middle, inner.right + RING_WIDTH + 100,
                                 middle + spec.li1_break))
        shapes_of(TAP).insert(tap)
        shapes_of(LI1).insert(li1)
        for cut in ring_cuts(inner, spec):
            shapes_of(LICON1).insert(cut)
        strap(shapes_of, inner, spec)

    layout.write(str(path))
