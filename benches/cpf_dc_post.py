"""Supply current and control leak of cpf_dc."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prediction_post import check_vmult, fail, predicted, signoff_vdd  # noqa: E402

STATES = {"off": "both off", "up": "UP on", "dn": "DN on"}
# The deck's points: pt / 5 is the state and pt modulo 5 the VCTRL step
STATE_ORDER = ("off", "up", "dn")
VCTRL = (0.4, 0.65, 0.9, 1.15, 1.4)
FULL = {(state, vctrl) for state in STATE_ORDER for vctrl in VCTRL}
# A mismatch sample's short form: both off at every VCTRL, and each switch on at 0.9 V
SHORT = {("off", vctrl) for vctrl in VCTRL} | {("up", 0.9), ("dn", 0.9)}
NAMES = ("point", "held_v", "current", "through_r", "vmult_v", "supply")
VCTRL_TOLERANCE = 1e-6
ICP_TOLERANCE = 0.2


def read_points(path):
    """(state, VCTRL) -> (VCTRL, current into VCTRL, part through R, VMULT, VDD current).

    The deck prints each point as six lines 'name = value' in the order of NAMES.
    """
    values = []
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2 or parts[0].strip() != NAMES[len(values) % len(NAMES)]:
            fail(f"{path}: expected {NAMES[len(values) % len(NAMES)]} = value, found {line!r}")
        try:
            values.append(float(parts[1]))
        except ValueError:
            fail(f"{path}: {line!r} holds no number")
    if not values or len(values) % len(NAMES):
        fail(f"{path}: {len(values)} values, not a whole number of points of {len(NAMES)}")
    points = {}
    for start in range(0, len(values), len(NAMES)):
        index, held, current, through, vmult, supply = values[start:start + len(NAMES)]
        if index != int(index) or not 0 <= index < len(STATE_ORDER) * len(VCTRL):
            fail(f"{path}: no point {index:g}")
        key = (STATE_ORDER[int(index) // len(VCTRL)], VCTRL[int(index) % len(VCTRL)])
        if abs(held - key[1]) > VCTRL_TOLERANCE:
            fail(f"{path}: point {index:g} held VCTRL at {held:g} V, not {key[1]:g} V")
        if key in points:
            fail(f"{path}: point {index:g} comes twice")
        points[key] = (held, current, through, vmult, supply)
    return points


def read_text(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def read_form(path):
    """True for the short form of a mismatch sample, from the deck's short_form = 0 or 1."""
    text = read_text(path)
    found = re.fullmatch(r"\s*short_form = (\S+)\s*", text)
    try:
        value = float(found[1]) if found else None
    except ValueError:
        value = None
    if value not in (0, 1):
        fail(f"{path}: expected short_form = 0 or 1, found {text!r}")
    return value == 1


def check_point(path, state, point, vdd, icp_expected):
    """Fail the run at a point that is outside the rails or that draws the wrong currents."""
    vctrl, current, through, vmult, supply = point
    where = f"{path}: at VCTRL {vctrl:g} V with {STATES[state]}"
    check_vmult(where, vctrl, vmult, vdd)
    if not -supply > 0:
        fail(f"{where}, the VDD current is {-supply:g} A, which does not flow out of VDD")
    if state == "off":
        return

    # Check the pump's own current, less what the servo's error drives through R, against the prediction
    pump = current - through
    sign = 1 if state == "up" else -1
    if not sign * pump > 0:
        fail(f"{where}, the pump current into VCTRL is {pump:g} A, of the wrong sign for {STATES[state]}")
    if abs(sign * pump / icp_expected - 1) > ICP_TOLERANCE:
        fail(f"{where}, the pump current into VCTRL is {pump:g} A, more than "
             f"{ICP_TOLERANCE * 100:g} % from the predicted Icp of {icp_expected:g} A")


def pump_icp(points):
    """Icp at 0.9 V: the mean of the pump's own currents with UP on and with DN on, less R's part."""
    up, dn = points["up", 0.9], points["dn", 0.9]
    return ((up[1] - up[2]) - (dn[1] - dn[2])) / 2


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
    vdd = signoff_vdd()
    icp_expected = predicted(corner, "charge_pump.prediction.CORNER.icp_ua") * 1e-6
    factor = predicted(corner, "cp_filter.r_temperature_factor.CORNER")
    if not icp_expected > 0:
        fail(f"the predicted Icp at {corner!r} is {icp_expected:g} A")

    # Read and check every point that the form holds
    points = read_points(folder / "cpf_dc_points.txt")
    expected = SHORT if read_form(folder / "cpf_dc_form.txt") else FULL
    if set(points) != expected:
        wrong = sorted(set(points) ^ expected)
        fail(f"cpf_dc_points.txt holds other points than the form asks: {wrong}")
    print(f"cpf_dc_post: {len(points)} points read", file=sys.stderr)
    for (state, _), point in sorted(points.items()):
        check_point("cpf_dc_points.txt", state, point, vdd, icp_expected)

    icp = pump_icp(points)

    # Scale the part through R by the card's temperature factor, which ngspice 45 drops (Design review findings, finding 17)
    leaks = [(point[1], point[2]) for (state, _), point in points.items() if state == "off"]
    leak = leak_pct(icp, leaks, factor)

    supply = max(-point[4] for point in points.values())

    # Set the servo's offset at 0.9 V against the predicted sigma at tt, where the mismatch samples run
    offset = points["off", 0.9][3] - points["off", 0.9][0]
    sigma = predicted("tt", "dc_servo.offset_sigma.CORNER.0v9.sigma_mv") * 1e-3
    if not sigma > 0:
        fail(f"the predicted offset sigma at tt is {sigma:g} V")
    print(f"supply_current_ua = {supply * 1e6:.6g}")
    print(f"leak_pct = {leak:.6g}")
    print(f"offset_mv = {offset * 1e3:.6g}")
    print(f"offset_to_sigma = {offset / sigma:.6g}")


if __name__ == "__main__":
    main()
