"""The top cell cp_filter: the zero resistor R and the pole capacitor C3 around the three cells."""

import re
import tempfile

from . import loop as loop_step
from . import ngspice
from .spec import DesignError

PORTS = ("VDD", "VSS", "IBIAS", "UP", "DN", "VCTRL", "VMULT")
RESISTOR = "res_xhigh_po_1p41"
RESISTOR_WIDTH = 1.41
PROBE_LENGTHS = (10.0, 20.0)


def resistor_length(r_ohm, corner, kit="sky130"):
    """The length of a res_xhigh_po_1p41 body of r_ohm at a corner, from ngspice at two lengths.

    The kit's resistor is a body per um plus its two ends, so two lengths give both.
    """
    lines = ["* res_xhigh_po_1p41 at two lengths", *ngspice.model_lines(corner, kit), f".temp {corner.temp:g}"]
    for index, length in enumerate(PROBE_LENGTHS):
        lines += [f"v{index} n{index} 0 0.1", f"xr{index} n{index} 0 0 sky130_fd_pr__{RESISTOR} L={length:g} mult=1 m=1"]
    lines += [".control", "op", "print " + " ".join(f"0.1/(-i(v{index}))" for index in range(len(PROBE_LENGTHS))),
              ".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as folder:
        log = ngspice.run("\n".join(lines), folder, "resistor")
    values = [float(value) for value in re.findall(r"^0\.1/\(-i\(v\d\)\) = (\S+)", log, re.M)]
    if len(values) != len(PROBE_LENGTHS):
        raise DesignError("the resistor probe printed no values")
    (l1, l2), (r1, r2) = PROBE_LENGTHS, values
    per_um = (r2 - r1) / (l2 - l1)
    ends = r1 - per_um * l1
    if per_um <= 0:
        raise DesignError(f"the resistor probe gave {r1:.1f} and {r2:.1f} ohm, not growing with length")
    length = round((r_ohm - ends) / per_um, 2)
    return {"model": RESISTOR, "w": RESISTOR_WIDTH, "l": length, "ohm": round(ends + per_um * length, 3),
            "ohm_per_um": round(per_um, 4), "ends_ohm": round(ends, 3)}


def record(loop, corners, typical):
    """The top cell's part of the design point, with R's temperature factor at each corner."""
    factors = loop_step.resistor_temperature_factor(corners)
    return {"cell": "cp_filter", "ports": list(PORTS),
            "resistor": resistor_length(loop["r_kohm"] * 1e3, typical), "c3_mim": dict(loop["c3_mim"]),
            "r_temperature_factor": {name: round(value, 6) for name, value in factors.items()}}
