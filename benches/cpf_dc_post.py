"""Supply current and control leak of cpf_dc."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prediction_post import check_vmult, fail, predicted, signoff_vdd, table  # noqa: E402

DOWN = (0.9, 0.65, 0.4)
UP = (0.9, 1.15, 1.4)
SWEEPS = {
    "cpf_dc_off_low.txt": ("off", DOWN),
    "cpf_dc_off_high.txt": ("off", UP),
    "cpf_dc_up_low.txt": ("up", DOWN),
    "cpf_dc_up_high.txt": ("up", UP),
    "cpf_dc_dn_low.txt": ("dn", DOWN),
    "cpf_dc_dn_high.txt": ("dn", UP),
}
STATES = {"off": "both off", "up": "UP on", "dn": "DN on"}
VCTRL_TOLERANCE = 1e-6
ICP_TOLERANCE = 0.2


def read_sweep(path, expected):
    """(VCTRL, current into VCTRL, part through R, VMULT, VDD current) at each expected VCTRL.

    wrdata writes the sweep before each vector, so VCTRL comes four times in every row.
    """
    points = []
    for vctrl, current, second, through, third, vmult, fourth, supply in table(path, 8):
        if not vctrl == second == third == fourth:
            fail(f"{path}: VCTRL differs between the columns of the row at {vctrl:g} V")
        points.append((vctrl, current, through, vmult, supply))
    # A sweep run again from its far end writes its points in the other order
    if len(points) == len(expected) and abs(points[0][0] - expected[-1]) <= VCTRL_TOLERANCE:
        points.reverse()
    found = [point[0] for point in points]
    if len(found) != len(expected) or any(abs(a - b) > VCTRL_TOLERANCE for a, b in zip(found, expected)):
        wanted = ", ".join(f"{v:g}" for v in expected)
        fail(f"{path}: expected VCTRL at {wanted} V, found {', '.join(f'{v:g}' for v in found)} V")
    return points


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

    # Read and check every point of the six sweeps
    sweeps = {}
    for name, (state, expected) in SWEEPS.items():
        path = folder / name
        sweeps[name] = read_sweep(path, expected)
        print(f"cpf_dc_post: {name}, {len(sweeps[name])} points read", file=sys.stderr)
        for point in sweeps[name]:
            check_point(path, state, point, vdd, icp_expected)

    # Take Icp at 0.9 V, the first point with UP on and with DN on, from the pump's own currents
    up, dn = sweeps["cpf_dc_up_low.txt"][0], sweeps["cpf_dc_dn_low.txt"][0]
    icp = ((up[1] - up[2]) - (dn[1] - dn[2])) / 2

    # Scale the part through R by the card's temperature factor, which ngspice 45 drops (Design review findings, finding 17)
    leaks = [(point[1], point[2]) for name, (state, _) in SWEEPS.items() if state == "off" for point in sweeps[name]]
    leak = leak_pct(icp, leaks, factor)

    supply = max(-point[4] for points in sweeps.values() for point in points)

    # Set the servo's offset at 0.9 V against the predicted sigma at tt, where the mismatch samples run
    offset = sweeps["cpf_dc_off_low.txt"][0][3] - sweeps["cpf_dc_off_low.txt"][0][0]
    sigma = predicted("tt", "dc_servo.offset_sigma.CORNER.0v9.sigma_mv") * 1e-3
    if not sigma > 0:
        fail(f"the predicted offset sigma at tt is {sigma:g} V")
    print(f"supply_current_ua = {supply * 1e6:.6g}")
    print(f"leak_pct = {leak:.6g}")
    print(f"offset_mv = {offset * 1e3:.6g}")
    print(f"offset_to_sigma = {offset / sigma:.6g}")


if __name__ == "__main__":
    main()
