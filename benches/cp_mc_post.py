"""Icp mismatch of cp_mc against the design point's prediction."""

import math
import os
import re
import statistics
import sys
from pathlib import Path

from cp_mc_deck import COPIES
from prediction_post import predicted
LINE = re.compile(r"\s*i\(vctrl(\d+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def fail(message):
    print(f"cp_mc_post: error: {message}", file=sys.stderr)
    sys.exit(1)


def currents(path, sign):
    """Each copy's VCTRL current from the lines the deck wrote, which must all have the given sign."""
    if not path.is_file():
        fail(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            fail(f"{path}:{number}: expected 'i(vctrlN) = value', found {line!r}")
        copy = int(match[1])
        if copy in values:
            fail(f"{path}:{number}: copy {copy} appears twice")
        try:
            value = float(match[2])
        except ValueError:
            fail(f"{path}:{number}: unreadable value {match[2]!r}")
        if not math.isfinite(value):
            fail(f"{path}:{number}: copy {copy} has a non-finite current {value}")
        if not value * sign > 0:
            fail(f"{path}:{number}: copy {copy} has a current of {value:g} A, expected {'positive' if sign > 0 else 'negative'}")
        values[copy] = value

    # Check the copies
    if sorted(values) != list(range(COPIES)):
        missing = sorted(set(range(COPIES)) - set(values))
        extra = sorted(set(values) - set(range(COPIES)))
        fail(f"{path}: expected copies 0 to {COPIES - 1}, found {len(values)} (missing {missing[:5]}, extra {extra[:5]})")
    return [values[k] for k in range(COPIES)]


def predicted_sigma(corner):
    sigma = predicted(corner, "charge_pump.prediction.CORNER.mismatch_sigma_pct")
    if not sigma > 0:
        fail(f"the mismatch prediction for corner {corner!r} must be positive, found {sigma!r}")
    return sigma


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    up = currents(folder / "up.txt", +1)
    dn = [-value for value in currents(folder / "dn.txt", -1)]
    expected = predicted_sigma(corner)

    # Signed mismatch of each copy in percent
    mismatch = [100 * (source - sink) / ((source + sink) / 2) for source, sink in zip(up, dn)]
    sigma = statistics.stdev(mismatch)
    print(f"cp_mc_post: {COPIES} copies, mismatch mean {statistics.fmean(mismatch):.4g} %, "
          f"sigma {sigma:.4g} % against {expected:.4g} % predicted at {corner}", file=sys.stderr)
    print(f"sigma_ratio = {sigma / expected:.9g}")


if __name__ == "__main__":
    main()
