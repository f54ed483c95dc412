"""The error current into VCTRL of cpf_dc, with R at its card's value at the corner's temperature.

ngspice 45 drops the temperature coefficients of res_xhigh_po's body (finding 17), so the current
that the servo's offset drives through R is divided by the card's factor from the design point
(R at the corner over R at the same passives and the card's nominal temperature). The rest of the
current into VCTRL, from the charge pump's switches, is taken as simulated. Prints leak_pct, the
largest over VCTRL = 0.4, 0.65, 0.9, 1.15 and 1.4 V, in % of the simulated Icp. A point with VMULT
outside the rails fails the run.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prediction_post import fail, predicted, simulated, table  # noqa: E402

SWEEPS = ("cpf_dc_low.txt", "cpf_dc_high.txt")
RAIL_MARGIN = 0.1


def leak_pct(icp, points, factor):
    """Largest error current in % of Icp from (current into VCTRL, part through R) pairs."""
    if not (icp > 0 and factor > 0):
        fail(f"Icp and R's temperature factor must be positive (Icp {icp:g} A, factor {factor:g})")
    if not points:
        fail("no VCTRL point")
    return max(abs(leak - through + through / factor) for leak, through in points) / icp * 100


def sweep(path, vdd):
    """(VCTRL, current into VCTRL, part through R) rows of ngspice's wrdata; a bad file fails.

    wrdata writes the sweep before each vector: VCTRL, leak, VCTRL, through R, VCTRL, VMULT. A point
    with VMULT more than RAIL_MARGIN outside the rails is an operating point with no physical
    meaning (see the deck), and fails the run rather than give a figure.
    """
    rows = []
    for vctrl, leak, again, through, third, vmult in table(path, 6):
        if not vctrl == again == third:
            fail(f"{path}: VCTRL differs between the columns of the row at {vctrl:g} V")
        if not -RAIL_MARGIN <= vmult <= vdd + RAIL_MARGIN:
            fail(f"{path}: at VCTRL {vctrl:g} V the operating point has VMULT at {vmult:g} V, outside the rails")
        rows.append((vctrl, leak, through))
    return rows


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    (icp,) = simulated(folder / "cpf_dc.txt", ["icp"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set to a number")
    rows = [row for name in SWEEPS for row in sweep(folder / name, vdd)]
    factor = predicted(corner, "cp_filter.r_temperature_factor.CORNER")
    print(f"leak_pct = {leak_pct(icp, [(leak, through) for _, leak, through in rows], factor):.6g}")


if __name__ == "__main__":
    main()
