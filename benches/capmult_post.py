"""Ceff of capmult_ac against the design point's prediction."""

import json
import os
import re
import sys
from pathlib import Path

DESIGN = Path("design/cp_filter.json")
LINE = re.compile(r"\s*ceff_1k\s*=\s*(\S+)\s*$")


def fail(message):
    print(f"capmult_post: error: {message}", file=sys.stderr)
    sys.exit(1)


def simulated(path):
    """Ceff in farads from the line the deck wrote."""
    if not path.is_file():
        fail(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    match = LINE.match(lines[0]) if len(lines) == 1 else None
    if not match:
        fail(f"{path}: expected one line 'ceff_1k = value', found {lines!r}")
    try:
        return float(match[1])
    except ValueError:
        fail(f"{path}: unreadable value {match[1]!r}")


def predicted(corner, path=DESIGN):
    try:
        return json.loads(Path(path).read_text())["prediction"][corner]["ceff_pf"] * 1e-12
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"no Ceff prediction for corner {corner!r} in {path} ({error!r})")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    value, expected = simulated(folder / "ceff_1k.txt"), predicted(os.environ.get("SIGNOFF_CORNER", ""))
    if not (value > 0 and expected > 0):
        fail(f"Ceff must be positive (simulated {value:g} F, predicted {expected:g} F)")
    print(f"ceff_to_prediction = {value / expected:.6g}")


if __name__ == "__main__":
    main()
