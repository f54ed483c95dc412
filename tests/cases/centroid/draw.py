"""Mirror arrays for the centroid tests."""

import klayout.db as db

DIFF = (65, 20)
NSDM = (93, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)

STRIP = 0.6
CUT = 0.17
CUT_PITCH = 0.5
TRACK = 0.3
TRACK_PITCH = 0.7
LEG = 0.3
UNIT_GAP = 1.0
CHANNEL_MARGIN = 0.5
TRUNK = 0.6
TRUNK_PITCH = 1.6
GATE_NETS = ["VSS", "A"]


def drain_net(symbol):
    return "VSS" if symbol == "D" else f"D{symbol}"


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        target = cell or self.cell
        target.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size, cell=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)


def draw_unit(drawing, finger_width, length, fingers):
    """The unit cell and the x of its strips and gate leg, from its diffusion's lower left."""
    cell = drawing.layout.create_cell("nfet_unit")
    strips = [STRIP / 2 + i * (STRIP + length) for i in range(fingers + 1)]
    width = strips[-1] + STRIP / 2
    bar_bottom = finger_width + 0.3
    bar_top = bar_bottom + 0.5

    # Draw diffusion and implant
    drawing.box(DIFF, 0, 0, width, finger_width, cell)
    drawing.box(NSDM, -0.125, -0.125, width + 0.125, finger_width + 0.125, cell)

    # Draw gates and the poly bar
    gates = [STRIP + i * (STRIP + length) for i in range(fingers)]
    for left in gates:
        drawing.box(POLY, left, -0.13, left + length, bar_top, cell)
    drawing.box(POLY, gates[0], bar_bottom, gates[-1] + length, bar_top, cell)

    # Contact the gate bar
    for left in gates:
        center = left + length / 2
        drawing.square(LICON, center, (bar_bottom + bar_top) / 2, CUT, cell)
        drawing.square(MCON, center, (bar_bottom + bar_top) / 2, CUT, cell)
    drawing.box(LI1, gates[0], bar_bottom + 0.08, gates[-1] + length, bar_top - 0.08, cell)
    drawing.box(MET1, gates[0], bar_bottom + 0.05, gates[-1] + length, bar_top - 0.05, cell)

    # Contact sources and drains
    count = int((finger_width - 0.4) / CUT_PITCH) + 1
    start = (finger_width - (count - 1) * CUT_PITCH) / 2
    for x in strips:
        for k in range(count):
            drawing.square(LICON, x, start + k * CUT_PITCH, CUT, cell)
            drawing.square(MCON, x, start + k * CUT_PITCH, CUT, cell)
        drawing.box(LI1, x - 0.13, 0.1, x + 0.13, finger_width - 0.1, cell)
        drawing.box(MET1, x - LEG / 2, 0.05, x + LEG / 2, finger_width - 0.05, cell)

    gate_leg = gates[0] + length / 2
    return cell, strips, gate_leg, width, bar_top


def draw_array(path, rows, width=20.0, length=0.5, fingers=4, first=None, cell_name="cap_multiplier"):
    """Write a mirror array to path; rows run top first, 'D' is a dummy, '.' is empty.

    Every other symbol s is a unit with its drain on net Ds, gate on A and source on VSS.
    Units of the symbol first are placed before all others.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    drawing = Drawing(layout, top)
    unit, strips, gate_leg, unit_width, unit_height = draw_unit(drawing, width / fingers, length, fingers)

    symbols = sorted({symbol for row in rows for symbol in row if symbol not in ".D"})
    diffusion_nets = ["VSS"] + [drain_net(symbol) for symbol in symbols]
    channel_height = 2 * CHANNEL_MARGIN + (len(GATE_NETS) + len(diffusion_nets)) * TRACK_PITCH
    pitch_x = unit_width + UNIT_GAP
    pitch_y = unit_height + channel_height
    columns = max(len(row) for row in rows)

    # Place tracks in channels
    # Channel k lies below grid row k, counted from the bottom. It holds the gate tracks of the
    # row below, then the diffusion tracks of the row above, so legs never meet on metal1.
    def track_y(channel, net, role):
        order = GATE_NETS.index(net) if role == "gate" else len(GATE_NETS) + diffusion_nets.index(net)
        return channel * pitch_y + CHANNEL_MARGIN + (order + 0.5) * TRACK_PITCH

    # List units in placement order
    positions = []
    for index, text in enumerate(rows):
        for column, symbol in enumerate(text):
            if symbol != ".":
                positions.append((len(rows) - 1 - index, column, symbol))
    positions.sort(key=lambda position: position[2] != first)

    # Place units and their legs
    for grid_row, column, symbol in positions:
        x0 = column * pitch_x
        y0 = grid_row * pitch_y + channel_height
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x0, y0)))
        for i, x in enumerate(strips):
            net = drain_net(symbol) if i % 2 == 1 else "VSS"
            y = track_y(grid_row, net, "diffusion")
            drawing.box(MET1, x0 + x - LEG / 2, y - TRACK / 2, x0 + x + LEG / 2, y0 + 0.1)
            drawing.square(VIA1, x0 + x, y, 0.26)
        net = "VSS" if symbol == "D" else "A"
        y = track_y(grid_row + 1, net, "gate")
        drawing.box(MET1, x0 + gate_leg - LEG / 2, y0 + unit_height - 0.1, x0 + gate_leg + LEG / 2, y + TRACK / 2)
        drawing.square(VIA1, x0 + gate_leg, y, 0.26)

    # Draw every track to its trunk
    trunk_nets = list(dict.fromkeys(GATE_NETS + diffusion_nets))
    trunk_x = {net: columns * pitch_x + 1.0 + i * TRUNK_PITCH for i, net in enumerate(trunk_nets)}
    for channel in range(len(rows) + 1):
        for role, nets in (("gate", GATE_NETS), ("diffusion", diffusion_nets)):
            for net in nets:
                y = track_y(channel, net, role)
                drawing.box(MET2, -0.5, y - TRACK / 2, trunk_x[net] + 0.3, y + TRACK / 2)
                drawing.square(VIA2, trunk_x[net], y, 0.28)

    # Draw trunks and label VSS
    for net, x in trunk_x.items():
        drawing.box(MET3, x - TRUNK / 2, 0, x + TRUNK / 2, len(rows) * pitch_y + channel_height)
    label = db.DText("VSS", db.DTrans(trunk_x["VSS"], 0.3))
    top.shapes(layout.layer(*MET3_LABEL)).insert(label)

    layout.write(str(path))
    return pitch_x, pitch_y
