"""The servo loop's unity-gain frequency from cpf_servo."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prediction_post import check_vmult, fail, predicted, signoff_vdd, table  # noqa: E402

STEPS = [round(0.40 + 0.2 * k, 2) for k in range(6)]


def read_curve(path):
    """(frequency, |T|) rows that ngspice's wrdata wrote; a missing, empty or garbled file fails."""
    rows = [tuple(row) for row in table(path, 2)]
    for frequency, gain in rows:
        if not (frequency > 0 and gain > 0):
            fail(f"{path}: frequency {frequency:g} and |T| {gain:g} must be positive")
    return rows


def check_state(path, vctrl, vdd):
    """Fail unless the operating point that the deck wrote for a step is one that it may read."""
    if not path.is_file():
        fail(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 4:
        fail(f"{path}: expected one row of four numbers, found {rows!r}")
    try:
        _, vmult, _, held = (float(value) for value in rows[0])
    except ValueError:
        fail(f"{path}: unreadable row {rows[0]!r}")
    if not (math.isfinite(vmult) and abs(held - vctrl) < 1e-6):
        fail(f"{path}: the operating point has VCTRL at {held:g} V and VMULT at {vmult:g} V, not a step at {vctrl:g} V")
    check_vmult(f"{path}: at VCTRL {vctrl:g} V", vctrl, vmult, vdd)


# Below the filter's zero |T| is R / (w L), so the crossing scales with R, and it is multiplied by
# R's temperature factor at the corner, which ngspice 45 leaves out (Design review findings, finding 17)
def crossing(rows, path="curve"):
    """The first frequency where |T| falls through 1; a curve that never does fails."""
    for (f1, g1), (f2, g2) in zip(rows, rows[1:]):
        if g1 >= 1 > g2:
            share = math.log(g1) / (math.log(g1) - math.log(g2))
            return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
    fail(f"{path}: |T| does not fall through 1 between {rows[0][0]:g} and {rows[-1][0]:g} Hz "
         f"(from {rows[0][1]:.3g} to {rows[-1][1]:.3g})")


def largest(crossings):
    """The largest crossing and its VCTRL, from (VCTRL, frequency) pairs."""
    if not crossings:
        fail("no VCTRL point")
    return max(crossings, key=lambda pair: pair[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    factor = predicted(corner, "cp_filter.r_temperature_factor.CORNER")
    if not factor > 0:
        fail(f"R's temperature factor is {factor:g}")
    vdd = signoff_vdd()
    found = []
    for vctrl in STEPS:
        check_state(folder / f"servo_op_{vctrl:.2f}", vctrl, vdd)
        path = folder / f"servo_{vctrl:.2f}"
        found.append((vctrl, crossing(read_curve(path), path) * factor))
    vctrl, frequency = largest(found)
    print(f"unity_gain_hz = {frequency:.6g}")
    print(f"unity_gain_at_v = {vctrl:.6g}")


if __name__ == "__main__":
    main()
