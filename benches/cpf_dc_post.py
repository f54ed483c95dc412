"""The error current into VCTRL of cpf_dc, with R at its card's value at the corner's temperature.

ngspice 45 drops the temperature coefficients of res_xhigh_po's body (finding 17), so the current
that the servo's offset drives through R is divided by the card's factor from the design point
(R at the corner over R at the same passives and the card's nominal temperature). The rest of the
current into VCTRL, from the charge pump's switches, is taken as simulated. Prints leak_pct, the
largest over VCTRL = 0.4, 0.65, 0.9, 1.15 and 1.4 V, in % of the simulated Icp.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prediction_post import fail, predicted, simulated  # noqa: E402

POINTS = "cpf_dc_points.txt"
VCTRL = (0.4, 0.65, 0.9, 1.15, 1.4)


def leak_pct(icp, points, factor):
    """Largest error current in % of Icp from (current into VCTRL, part through R) pairs."""
    if not (icp > 0 and factor > 0):
        fail(f"Icp and R's temperature factor must be positive (Icp {icp:g} A, factor {factor:g})")
    if not points:
        fail("no VCTRL point")
    return max(abs(leak - through + through / factor) for leak, through in points) / icp * 100


def read_points(path):
    """(VCTRL, current into VCTRL, part through R) lines, one for each VCTRL of the deck in order."""
    if not path.is_file():
        fail(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        parts = line.split()
        try:
            values = [float(part) for part in parts]
        except ValueError:
            fail(f"{path}: unreadable line {line!r}")
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            fail(f"{path}: expected three numbers in {line!r}")
        rows.append(tuple(values))
    if [round(row[0], 6) for row in rows] != list(VCTRL):
        fail(f"{path}: expected VCTRL {', '.join(map(str, VCTRL))} in order, found {[row[0] for row in rows]}")
    return rows


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    (icp,) = simulated(folder / "cpf_dc.txt", ["icp"])
    rows = read_points(folder / POINTS)
    factor = predicted(corner, "cp_filter.r_temperature_factor.CORNER")
    print(f"leak_pct = {leak_pct(icp, [(leak, through) for _, leak, through in rows], factor):.6g}")


if __name__ == "__main__":
    main()
