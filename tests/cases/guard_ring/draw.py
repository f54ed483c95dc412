"""Small layouts for the guard-ring tests."""

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)

CUT = 0.17
CUT_PITCH = 0.6
RING = 0.5
DEVICE = 2.0
CLEARANCE = 1.5
WELL_ENCLOSURE = 0.4


class Drawing:
    def __init__(self, name="guard_test"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*MET1_LABEL)).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def transistor(drawing, kind, x, y):
    """A one-finger transistor whose diffusion's lower left corner is at x, y."""
    implant = NSDM if kind == "nfet" else PSDM
    drawing.box(DIFF, x, y, x + DEVICE, y + DEVICE)
    drawing.box(implant, x - 0.13, y - 0.13, x + DEVICE + 0.13, y + DEVICE + 0.13)
    drawing.box(POLY, x + 0.8, y - 0.2, x + 1.2, y + DEVICE + 0.2)
    if kind == "pfet":
        drawing.box(NWELL, x - 0.5, y - 0.5, x + DEVICE + 0.5, y + DEVICE + 0.5)


def ring(drawing, kind, net, x1, y1, x2, y2, gap=0.0):
    """A tap ring with contacts along its sides and a labelled metal1 pad at its lower left.

    A gap of the given width is cut through the tap and local interconnect in the middle of
    the top side.
    """
    implant = PSDM if kind == "p" else NSDM
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
    middle = (x1 + x2) / 2
    pieces = []
    for side in sides:
        if gap and side[1] == y2 - RING:
            pieces += [(x1, y2 - RING, middle - gap / 2, y2), (middle + gap / 2, y2 - RING, x2, y2)]
        else:
            pieces.append(side)
    for piece in pieces:
        drawing.box(TAP, *piece)
        drawing.box(LI1, *piece)
        drawing.box(implant, piece[0] - 0.13, piece[1] - 0.13, piece[2] + 0.13, piece[3] + 0.13)

    # Contacts along the bottom side, and the pad that carries the net's name
    steps = int((x2 - x1 - 1.0) / CUT_PITCH)
    for k in range(steps):
        drawing.box(LICON, x1 + 0.5 + k * CUT_PITCH, y1 + 0.165, x1 + 0.5 + k * CUT_PITCH + CUT, y1 + 0.335)
    drawing.box(MCON, x1 + 0.165, y1 + 0.165, x1 + 0.335, y1 + 0.335)
    drawing.box(MET1, x1, y1, x1 + RING, y1 + RING)
    drawing.label(net, x1 + RING / 2, y1 + RING / 2)
    if kind == "n":
        drawing.box(NWELL, x1 - WELL_ENCLOSURE, y1 - WELL_ENCLOSURE, x2 + WELL_ENCLOSURE, y2 + WELL_ENCLOSURE)


def ringed(drawing, kind, x, y, net=None, gap=0.0):
    """A transistor at x, y inside its own ring."""
    transistor(drawing, kind, x, y)
    margin = CLEARANCE + RING
    tap = "p" if kind == "nfet" else "n"
    ring(drawing, tap, net or ("VSS" if kind == "nfet" else "VDD"), x - margin, y - margin,
         x + DEVICE + margin, y + DEVICE + margin, gap)


def layouts():
    """Every case by name: a function that draws it into a Drawing."""
    def closed(drawing):
        ringed(drawing, "nfet", 0, 0)
        ringed(drawing, "pfet", 10, 0)

    def gap(drawing):
        ringed(drawing, "nfet", 0, 0, gap=0.2)
        ringed(drawing, "pfet", 10, 0)

    def pfet_outside(drawing):
        # Both nfets in one ring and one pfet in its own; the second pfet sits in a well of its own
        # with no ring around it
        transistor(drawing, "nfet", 0, 0)
        transistor(drawing, "nfet", 4, 0)
        ring(drawing, "p", "VSS", -2, -2, 8, 4)
        ringed(drawing, "pfet", 14, 0)
        transistor(drawing, "pfet", 22, 0)

    def ringed_first(drawing):
        ringed(drawing, "nfet", 0, 0)
        transistor(drawing, "nfet", 10, 0)

    def ringed_last(drawing):
        transistor(drawing, "nfet", 0, 0)
        ringed(drawing, "nfet", 10, 0)

    def wrong_net(drawing):
        ringed(drawing, "nfet", 0, 0, net="VDD")
        ringed(drawing, "pfet", 10, 0)

    def empty(drawing):
        pass

    return {"closed": closed, "gap": gap, "pfet_outside": pfet_outside, "ringed_first": ringed_first,
            "ringed_last": ringed_last, "wrong_net": wrong_net, "empty": empty}


def draw(name, path):
    drawing = Drawing()
    layouts()[name](drawing)
    return drawing.write(path)
