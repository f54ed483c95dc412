"""A simulated figure against the design point's prediction."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

DESIGN = Path("design/cp_filter.json")
# The bench clamp across R in cpf_dc and cpf_servo conducts past this
CLAMP_V = 0.5


def fail(message):
    print(f"prediction_post: error: {message}", file=sys.stderr)
    sys.exit(1)


def simulated(path, names):
    """The values of the lines 'name = value' that the deck wrote, one for each name, in order."""
    if not path.is_file():
        fail(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != len(names):
        fail(f"{path}: expected {len(names)} lines for {', '.join(names)}, found {lines!r}")
    values = []
    for name, line in zip(names, lines):
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", line)
        if not match:
            fail(f"{path}: expected '{name} = value', found {line!r}")
        try:
            value = float(match[1])
        except ValueError:
            fail(f"{path}: unreadable value {match[1]!r}")
        if not math.isfinite(value):
            fail(f"{path}: {name} is {value}")
        values.append(value)
    return values


def table(path, columns):
    """Rows of finite numbers, columns of them, from a file that ngspice's wrdata wrote.

    A missing file, an unreadable line, a line of another length or with a value that is not
    finite, and a file of fewer than two rows all fail.
    """
    if not path.is_file():
        fail(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            values = [float(part) for part in line.split()]
        except ValueError:
            fail(f"{path}: unreadable line {line!r}")
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            fail(f"{path}: expected {columns} finite numbers in {line!r}")
        rows.append(values)
    if len(rows) < 2:
        fail(f"{path}: fewer than two points")
    return rows


def predicted(corner, key, path=DESIGN):
    """The prediction at a corner, from a key such as charge_pump.prediction.icp_ua."""
    try:
        value = json.loads(Path(path).read_text())
        for part in key.split("."):
            value = value[corner if part == "CORNER" else part]
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"no prediction {key} for corner {corner!r} in {path} ({error!r})")
    if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value)):
        fail(f"prediction {key} for corner {corner!r} in {path} is {value!r}, not a number")
    return float(value)


def signoff_vdd():
    """VDD of the run, from signoff's SIGNOFF_VDD; unset or not a number fails."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set to a number")


def check_vmult(where, vctrl, vmult, vdd):
    """Fail a state with VMULT outside the rails or past the bench clamp's dead band around VCTRL."""
    if not 0 <= vmult <= vdd:
        fail(f"{where}, VMULT is at {vmult:g} V, outside the rails of 0 and {vdd:g} V")
    if not abs(vmult - vctrl) < CLAMP_V:
        fail(f"{where}, VMULT is {vmult - vctrl:+g} V from VCTRL, where the bench clamp across R conducts")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="file in the run folder that holds 'name = value'")
    parser.add_argument("name", help="name of the simulated value")
    parser.add_argument("key", help="key of the prediction in the design point, CORNER standing for the corner")
    parser.add_argument("scale", type=float, help="unit of the prediction in the simulator's units")
    parser.add_argument("figure", help="name of the printed ratio")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    value, = simulated(folder / args.file, [args.name])
    expected = predicted(corner, args.key) * args.scale
    if not (value > 0 and expected > 0):
        fail(f"{args.name} must be positive (simulated {value:g}, predicted {expected:g})")
    print(f"{args.figure} = {value / expected:.6g}")


if __name__ == "__main__":
    main()
