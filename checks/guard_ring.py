"""Guard-ring check of the charge pump's transistors."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from gds import Failed, extract, flat_layers, read_layout, verdict

# Gaps up to twice this are closed to find and report them; a wider gap leaves the ring unseen
GAP_SEARCH_UM = 2.0

# The tap, the net it must be tied to and the wording, for each kind of device
KINDS = {
    "nfet": {"gate": "ngate", "tap": "ptap", "net": "VSS", "ring": "p+ substrate ring"},
    "pfet": {"gate": "pgate", "tap": "ntap", "net": "VDD", "ring": "n+ ring in the n-well"},
}


def say(text):
    print(f"guard_ring: {text}", flush=True)


def where(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def rings_of(extraction, tap, deep_tap, dbu):
    """Each tap polygon with the holes it closes and the name of its net."""
    found = []
    for polygon in tap.each_merged():
        point = polygon.point_hull(0)
        net = extraction.probe_net(deep_tap, db.DPoint(point.x * dbu, point.y * dbu))
        name = net.expanded_name() if net is not None else "no net"
        holes = db.Region()
        for index in range(polygon.holes()):
            holes.insert(db.Polygon([point for point in polygon.each_point_hole(index)]))
        found.append({"polygon": polygon, "net": name, "holes": holes})
    return found


def gaps_near(tap, gate, dbu):
    """Openings in the tap around a gate that closing the tap by GAP_SEARCH_UM would fill."""
    step = int(round(GAP_SEARCH_UM / dbu))
    closed = tap.sized(step).sized(-step)
    holes = db.Region()
    for polygon in closed.each_merged():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon([point for point in polygon.each_point_hole(index)]))
    around = holes.covering(gate)
    if around.is_empty():
        return []
    filled = (closed - tap).interacting(around.sized(1))
    return [polygon.bbox() for polygon in filled.each_merged()]


def run(arguments):
    say(f"reading {arguments.gds}, cell {arguments.cell}")
    layout, cell = read_layout(arguments.gds, arguments.cell)
    # Take shapes from the flat layers and nets from the extraction
    extraction, deep = extract(layout, cell)
    layers = flat_layers(layout, cell)
    dbu = layout.dbu
    nwell = layers["nwell"]

    # Count the devices
    counts = {kind: layers[spec["gate"]].count() for kind, spec in KINDS.items()}
    say(f"found {counts['nfet']} nfet and {counts['pfet']} pfet gates (one a finger)")
    if counts["nfet"] + counts["pfet"] == 0:
        raise Failed("the cell holds no transistor")

    misses = []
    for kind, spec in KINDS.items():
        tap = layers[spec["tap"]]
        rings = rings_of(extraction, tap, deep[spec["tap"]], dbu)
        say(f"{kind}: {len(rings)} tap shape{'s' if len(rings) != 1 else ''} for the {spec['ring']}")
        for ring in rings:
            say(f"    on net {ring['net']}, {ring['polygon'].holes()} closed opening"
                f"{'s' if ring['polygon'].holes() != 1 else ''}, {where(ring['polygon'].bbox(), dbu)}")

        # Closed rings on the right net, and for pfets in the well that holds the device
        for gate in layers[spec["gate"]].each_merged():
            single = db.Region(gate)
            closing = [ring for ring in rings if not ring["holes"].covering(single).is_empty()]
            tied = [ring for ring in closing if ring["net"] == spec["net"]]
            if kind == "pfet":
                well = nwell.interacting(single)
                inside = [ring for ring in tied if (db.Region(ring["polygon"]) - well).is_empty()]
            else:
                inside = tied
            if inside:
                continue
            if tied:
                reason = f"closed only by n+ tap outside the n-well that holds it"
            elif closing:
                reason = f"closed only by tap on {', '.join(sorted({ring['net'] for ring in closing}))}, not {spec['net']}"
            else:
                reason = f"not inside a closed {spec['ring']} tied to {spec['net']}"
            misses.append(f"{kind} gate at {where(gate.bbox(), dbu)} {reason}")
            for gap in gaps_near(tap, single, dbu):
                misses.append(f"    gap in the {spec['ring']} at {where(gap, dbu)}")

    if misses:
        for miss in misses:
            say(f"miss: {miss}")
        unringed = sum(1 for miss in misses if not miss.startswith(" "))
        raise Failed(f"{unringed} of {counts['nfet'] + counts['pfet']} gates lack a closed guard ring")
    say(f"PASS, every nfet in a closed p+ ring on VSS and every pfet in a closed n+ ring on VDD in its n-well")


def main():
    parser = argparse.ArgumentParser(description="Check that every transistor of a cell lies inside its guard ring.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="charge_pump")
    arguments = parser.parse_args()
    return verdict(run, arguments, say)


if __name__ == "__main__":
    sys.exit(main())
