"""Common-centroid check of the mirror array."""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from gds import Failed, Unreadable, extract, read_layout, verdict

SIZE_MATCH = 0.01
GRID_TOLERANCE_UM = 0.01


def say(text):
    print(f"centroid: {text}", flush=True)


def read_design(path):
    """The mirror unit's W, L and nf and the ratio M from the design point."""
    if not path.is_file():
        raise Unreadable(f"{path}: design point not found")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise Unreadable(f"{path}: not a JSON design point ({error})") from None
    if not isinstance(data, dict):
        raise Unreadable(f"{path}: not a JSON design point (no object at the top)")

    # Pick the keys the check needs
    values = {}
    for key in ("ratio", "devices.MN.w", "devices.MN.l", "devices.MN.nf"):
        value = data
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise Unreadable(f"{path}: design point lacks key {key}")
            value = value[part]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise Unreadable(f"{path}: design point key {key} is {value!r}, not a positive number")
        values[key] = value
    for key in ("ratio", "devices.MN.nf"):
        if values[key] != int(values[key]):
            raise Unreadable(f"{path}: design point key {key} is {values[key]!r}, not a whole number")
    ratio, width, length, fingers = values.values()
    return float(width), float(length), int(fingers), int(ratio)


def extract_units(layout, cell):
    """The extraction, its flattened top circuit and the diffusion islands."""
    extraction, layers = extract(layout, cell)

    # Flatten the netlist, not the layout
    # Devices then follow the order of the cell's instances, so the scan below meets units in
    # drawing order and the classification must not lean on it.
    netlist = extraction.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell.name)
    islands = [polygon.to_dtype(layout.dbu) for polygon in layers["diff"].each_merged()]
    return extraction, circuit, islands


def group_units(circuit, islands):
    """Finger devices grouped by their diffusion island, in the order the netlist lists them."""
    mos = db.DeviceClassMOS4Transistor
    boxes = [island.bbox() for island in islands]
    units = {}
    counts = {"nfet": 0, "pfet": 0}
    for device in circuit.each_device():
        kind = device.device_class().name
        counts[kind] += 1
        if kind != "nfet":
            continue

        # Find the island under the gate
        point = device.trans.disp
        point = db.DPoint(point.x, point.y)
        owner = None
        for index, (box, island) in enumerate(zip(boxes, islands)):
            if box.contains(point) and island.inside(point):
                owner = index
                break
        if owner is None:
            raise Failed(f"nfet at {point.x:.3f}, {point.y:.3f} um lies on no diffusion island")

        unit = units.setdefault(owner, {"fingers": [], "gate_nets": set(), "diffusion_nets": set()})
        unit["fingers"].append(device)
        unit["gate_nets"].add(device.net_for_terminal(mos.TERMINAL_G).cluster_id)
        for terminal in (mos.TERMINAL_S, mos.TERMINAL_D):
            unit["diffusion_nets"].add(device.net_for_terminal(terminal).cluster_id)

    # Sum fingers into units
    for index, unit in units.items():
        fingers = unit["fingers"]
        lengths = [device.parameter("L") for device in fingers]
        unit["w"] = sum(device.parameter("W") for device in fingers)
        unit["l"] = sum(lengths) / len(lengths)
        unit["equal_lengths"] = max(lengths) - min(lengths) <= SIZE_MATCH * unit["l"]
        unit["nf"] = len(fingers)
        center = boxes[index].center()
        unit["x"], unit["y"] = center.x, center.y
    return list(units.values()), counts


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def near(value, target):
    return abs(value - target) <= SIZE_MATCH * target


def grid_axis(values, axis):
    """The pitch and origin of evenly spaced values, and the index of each value."""
    positions = []
    for value in sorted(values):
        if not positions or value - positions[-1] > GRID_TOLERANCE_UM:
            positions.append(value)
    if len(positions) < 2:
        raise Failed(f"the units stand in one {axis}, so there is no grid")
    pitch = min(b - a for a, b in zip(positions, positions[1:]))
    for value in positions:
        steps = (value - positions[0]) / pitch
        if abs(steps - round(steps)) * pitch > GRID_TOLERANCE_UM:
            raise Failed(f"the units are not on a regular grid in {axis} "
                         f"(a {axis} at {value:.3f} um is {steps:.3f} pitches from the first)")
    return pitch, positions[0], [round((value - positions[0]) / pitch) for value in values]


def run(arguments):
    width, length, fingers, ratio = read_design(arguments.design)
    say(f"reading {arguments.gds}, cell {arguments.cell}")
    layout, cell = read_layout(arguments.gds, arguments.cell)
    say(f"design point MN is W {width:g} um, L {length:g} um, nf {fingers}, M = {ratio}")

    # Extract and group fingers
    # The circuit belongs to the extraction, which must stay alive while it is read.
    extraction, circuit, islands = extract_units(layout, cell)
    names = {net.cluster_id: net.expanded_name() for net in circuit.each_net()}
    units, counts = group_units(circuit, islands)
    say(f"extracted {counts['nfet'] + counts['pfet']} devices "
        f"({counts['nfet']} nfet, {counts['pfet']} pfet fingers) in {len(units)} nfet units")

    # Select units of the design size
    mirror = [unit for unit in units
              if unit["nf"] == fingers and unit["equal_lengths"]
              and near(unit["w"], width) and near(unit["l"], length)]
    if not mirror:
        raise Failed(f"no nfet unit has W {width:g} um, L {length:g} um and nf {fingers}")

    # Sort out dummies
    dummies = [unit for unit in mirror if len(unit["gate_nets"] | unit["diffusion_nets"]) == 1]
    active = [unit for unit in mirror if len(unit["gate_nets"] | unit["diffusion_nets"]) > 1]
    dummy_nets = {net for unit in dummies for net in unit["diffusion_nets"]}
    say(f"{len(mirror)} units of that size, {len(dummies)} of them dummies "
        f"on {', '.join(sorted(names[net] for net in dummy_nets)) or 'no net'}")
    if not active:
        raise Failed("every unit of that size is a dummy")

    # Find the source net
    # Without dummies the source is the diffusion net that every other unit shares.
    shared = set.intersection(*(unit["diffusion_nets"] for unit in active))
    candidates = shared & dummy_nets if dummy_nets else shared
    if len(candidates) != 1:
        found = ", ".join(sorted(names[net] for net in candidates)) or "none"
        raise Failed(f"the units do not share one source net with the dummies (found {found})")
    source = candidates.pop()

    # Group by drain net
    gates = set()
    groups = {}
    for unit in active:
        drains = unit["diffusion_nets"] - {source}
        if len(drains) != 1:
            found = ", ".join(sorted(names[net] for net in unit["diffusion_nets"]))
            raise Failed(f"the unit at {unit['x']:.2f}, {unit['y']:.2f} um has diffusion nets {found}, "
                         f"not one drain and the source {names[source]}")
        gates |= unit["gate_nets"]
        groups.setdefault(drains.pop(), []).append(unit)

    say("drain nets in the order found: "
        + ", ".join(f"{names[net]} with {counted(len(members), 'unit')}" for net, members in groups.items()))
    if len(gates) != 1:
        raise Failed(f"the mirror units' gates are on {len(gates)} nets, "
                     f"{', '.join(sorted(names[net] for net in gates))}, not one")
    if source in gates:
        raise Failed(f"the mirror units' gates are on the source net {names[source]}")
    if len(groups) != 2:
        raise Failed(f"the units form {len(groups)} drain groups, not 2 (MN0 and MN1)")

    # Name sense and mirror groups
    nets = list(groups)
    sizes = [len(groups[net]) for net in nets]
    if sorted(sizes) != sorted([1, ratio]):
        raise Failed(f"the drain groups hold {min(sizes)} and {max(sizes)} units, not 1 and M = {ratio}")
    sense_net = nets[0] if sizes[0] == 1 else nets[1]
    mirror_net = nets[1] if sense_net == nets[0] else nets[0]
    sense = groups[sense_net][0]
    mirrors = groups[mirror_net]
    say(f"sense MN0 is the unit on drain net {names[sense_net]}, "
        f"mirror MN1 the {ratio} units on {names[mirror_net]}, gate net {names[next(iter(gates))]}")

    # Place units on the grid
    pitch_x, origin_x, columns = grid_axis([unit["x"] for unit in mirror], "column")
    pitch_y, origin_y, rows = grid_axis([unit["y"] for unit in mirror], "row")
    symbol = {id(unit): "D" for unit in dummies}
    symbol.update({id(unit): "1" for unit in mirrors})
    symbol[id(sense)] = "0"
    column_count = max(columns) + 1
    row_count = max(rows) + 1
    grid = [["."] * column_count for _ in range(row_count)]
    problems = []
    for unit, column, row in zip(mirror, columns, rows):
        if grid[row][column] != ".":
            problems.append(f"two units share grid position row {row_count - 1 - row}, column {column}")
        grid[row][column] = symbol[id(unit)]
    say(f"grid {column_count} x {row_count}, pitch {pitch_x:.3f} x {pitch_y:.3f} um, "
        f"origin {origin_x:.3f}, {origin_y:.3f} um, rows top first")
    for row in reversed(grid):
        print("    " + "".join(row), flush=True)

    # Check the dummy ring
    ring = []
    holes = []
    for row in range(row_count):
        for column in range(column_count):
            edge = row in (0, row_count - 1) or column in (0, column_count - 1)
            if edge and grid[row][column] != "D":
                ring.append(grid[row][column])
            elif not edge and grid[row][column] == ".":
                holes.append((row_count - 1 - row, column))
    if column_count < 3 or row_count < 3:
        problems.append(f"the array is {column_count} x {row_count}, too small for a dummy ring")
    elif ring:
        problems.append(f"the outer ring lacks a dummy at {counted(len(ring), 'position')} "
                        f"({ring.count('.')} empty, {counted(len(ring) - ring.count('.'), 'mirror unit')})")
    if holes:
        problems.append(f"no unit stands at {counted(len(holes), 'grid position')} inside the ring "
                        f"(row, column from top left {', '.join(f'{r} {c}' for r, c in holes)})")

    # Compare centroids
    offset_x = (sum(unit["x"] for unit in mirrors) / len(mirrors) - sense["x"]) / pitch_x
    offset_y = (sum(unit["y"] for unit in mirrors) / len(mirrors) - sense["y"]) / pitch_y
    offset_x = round(offset_x, 9) + 0.0
    offset_y = round(offset_y, 9) + 0.0
    say(f"offset of MN1 from MN0 is x {offset_x:+.4f}, y {offset_y:+.4f} pitch")
    say(f"bound {arguments.bound:g} pitch, since one MN1 unit moved by one position among {ratio} "
        f"shifts the centroid by 1/{ratio} = {1 / ratio:.3f} pitch")
    for axis, offset in (("x", offset_x), ("y", offset_y)):
        if abs(offset) > arguments.bound:
            problems.append(f"centroid offset in {axis} is {offset:+.4f} pitch, above the bound {arguments.bound:g}")
    if problems:
        for problem in problems[1:]:
            say(f"also {problem}")
        raise Failed(problems[0])
    say(f"PASS, {ratio} mirror units around the sense unit within {arguments.bound:g} pitch, ringed by dummies")


def main():
    parser = argparse.ArgumentParser(description="Check the common centroid of the mirror array in a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--design", type=Path, required=True)
    parser.add_argument("--cell", default="cap_multiplier")
    parser.add_argument("--bound", type=float, default=0.02)
    arguments = parser.parse_args()
    if not math.isfinite(arguments.bound) or arguments.bound < 0:
        parser.error(f"--bound {arguments.bound} is not a non-negative number")
    return verdict(run, arguments, say)


if __name__ == "__main__":
    sys.exit(main())
