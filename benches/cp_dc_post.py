"""Icp and the signed mismatch of cp_dc against the design point's predictions."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prediction_post import fail, predicted, simulated  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    icp, signed = simulated(folder / "cp_dc.txt", ["icp", "mismatch_signed"])
    expected_icp = predicted(corner, "charge_pump.prediction.CORNER.icp_ua") * 1e-6
    sigma = predicted(corner, "charge_pump.prediction.CORNER.mismatch_sigma_pct")
    if not (icp > 0 and expected_icp > 0 and sigma > 0):
        fail(f"Icp and the sigma must be positive (Icp {icp:g} A, predicted {expected_icp:g} A, sigma {sigma:g} %)")
    print(f"icp_to_prediction = {icp / expected_icp:.6g}")
    print(f"mismatch_to_sigma = {signed / sigma:.6g}")


if __name__ == "__main__":
    main()
