"""The error current into VCTRL of cpf_dc, with R at its card's value at the corner's temperature.

ngspice 45 drops the temperature coefficients of res_xhigh_po's body (finding 17), so the current
that the servo's offset drives through R is divided by the card's factor from the design point
(R at the corner over R at the same passives and the card's nominal temperature). The rest of the
current into VCTRL, from the charge pump's switches, is taken as simulated. Prints leak_pct, the
largest over VCTRL = 0.4, 0.9 and 1.4 V, in % of the simulated Icp.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prediction_post import fail, predicted, simulated  # noqa: E402

POINTS = ("0v4", "0v9", "1v4")


def leak_pct(icp, points, factor):
    """Largest error current in % of Icp from (current into VCTRL, part through R) pairs."""
    if not (icp > 0 and factor > 0):
        fail(f"Icp and R's temperature factor must be positive (Icp {icp:g} A, factor {factor:g})")
    if not points:
        fail("no VCTRL point")
    return max(abs(leak - through + through / factor) for leak, through in points) / icp * 100


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    names = ["icp", "rsim"] + [f"{kind}_{point}" for point in POINTS for kind in ("leak", "through_r")]
    values = simulated(folder / "cpf_dc.txt", names)
    icp, points = values[0], list(zip(values[2::2], values[3::2]))
    factor = predicted(corner, "cp_filter.r_temperature_factor.CORNER")
    print(f"leak_pct = {leak_pct(icp, points, factor):.6g}")


if __name__ == "__main__":
    main()
