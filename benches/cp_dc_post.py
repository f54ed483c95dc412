"""Icp and the signed mismatch of cp_dc against the design point's predictions, with every point checked."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prediction_post import fail, predicted, simulated, table  # noqa: E402

# The sweeps' VCTRL points
POINTS = [round(0.4 + 0.05 * k, 2) for k in range(21)]
VCTRL_TOLERANCE = 1e-6
# Icp against the prediction, as a check of the state and not of the design, which row
# icp_prediction judges: a state settled elsewhere (a switch on the wrong side, a dead bias) moves
# Icp by about its whole value, while the fault up_source_half_width moves it by 25 %, and its
# mismatch must still be printed
ICP_TOLERANCE = 0.5
# Each point against the line through its neighbours: over 0.4 to 1.4 V the currents move by under
# 0.2 % in all, so a point off by this much is a state the solver settled in, not the circuit
SMOOTH = 2e-3


def check_sweep(path, name, values):
    """Fail the run at a point that is not positive or that leaves the curve of its neighbours."""
    for vctrl, value in zip(POINTS, values):
        if not value > 0:
            fail(f"{path}: the {name} current is {value:g} A at VCTRL {vctrl:g} V, not positive")
    for k, value in enumerate(values):
        # The ends against the line through their two neighbours, every other point against the mean of its two
        if k == 0:
            expected = 2 * values[1] - values[2]
        elif k == len(values) - 1:
            expected = 2 * values[-2] - values[-3]
        else:
            expected = (values[k - 1] + values[k + 1]) / 2
        if abs(value / expected - 1) > SMOOTH:
            fail(f"{path}: the {name} current at VCTRL {POINTS[k]:g} V is {value:g} A, {abs(value / expected - 1) * 100:.3g} % "
                 f"off the line through its neighbours ({expected:g} A); the sweep settled in a stray state")


def read_sweep(path):
    """The UP and DN currents at each of the 21 points; wrdata writes VCTRL before each vector."""
    rows = table(path, 4)
    found = [row[0] for row in rows]
    if len(rows) != len(POINTS) or any(abs(a - b) > VCTRL_TOLERANCE for a, b in zip(found, POINTS)):
        fail(f"{path}: expected VCTRL from 0.4 to 1.4 V in 50 mV steps, found {', '.join(f'{v:g}' for v in found)} V")
    if any(abs(row[0] - row[2]) > VCTRL_TOLERANCE for row in rows):
        fail(f"{path}: VCTRL differs between the columns of a row")
    return [row[1] for row in rows], [row[3] for row in rows]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    icp, signed, short = simulated(folder / "cp_dc.txt", ["icp", "mismatch_signed", "short_form"])
    expected_icp = predicted(corner, "charge_pump.prediction.CORNER.icp_ua") * 1e-6
    sigma = predicted(corner, "charge_pump.prediction.CORNER.mismatch_sigma_pct")
    if not (icp > 0 and expected_icp > 0 and sigma > 0):
        fail(f"Icp and the sigma must be positive (Icp {icp:g} A, predicted {expected_icp:g} A, sigma {sigma:g} %)")
    if abs(icp / expected_icp - 1) > ICP_TOLERANCE:
        fail(f"Icp is {icp:g} A, more than {ICP_TOLERANCE * 100:g} % from the predicted {expected_icp:g} A")
    if short not in (0.0, 1.0):
        fail(f"cp_dc.txt: short_form is {short:g}, not 0 or 1")
    # A mismatch sample's short form solves 0.9 V alone and writes no sweep
    if short == 0.0:
        path = folder / "cp_dc_sweep.txt"
        up, dn = read_sweep(path)
        check_sweep(path, "UP", up)
        check_sweep(path, "DN", dn)
    print(f"icp_to_prediction = {icp / expected_icp:.6g}")
    print(f"mismatch_to_sigma = {signed / sigma:.6g}")


if __name__ == "__main__":
    main()
