"""Phase margin of the PLL loop from cpf_loop."""

import cmath
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cpf_dc_post import check_point, pump_icp, read_points  # noqa: E402
from prediction_post import fail, predicted, signoff_vdd, table  # noqa: E402

# The deck's points, numbered as cpf_dc numbers them: both off at each AC point, each switch on at 0.9 V
AC_POINTS = {0.4: 0, 0.9: 2, 1.4: 4}
POINTS = {("off", vctrl) for vctrl in AC_POINTS} | {("up", 0.9), ("dn", 0.9)}
BAND_HZ = (1e3, 10e6)
# The state check of the impedance: within this factor of the ideal filter over the multiplier's band
CHECK_BAND_HZ = (20e3, 500e3)
CHECK_FACTOR = 2.0
R_CHECK = (0.5, 2.0)


def read_resistor(path, expected):
    """R of the deck's replica, one line 'rsim = value' a point, all equal and near the loop's R."""
    if not path.is_file():
        fail(f"{path} is missing")
    values = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, _, value = line.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if name.strip() != "rsim" or not math.isfinite(number):
            fail(f"{path}: expected 'rsim = value', found {line!r}")
        values.append(number)
    if len(values) != len(POINTS) or max(values) != min(values):
        fail(f"{path}: expected one equal R for each of the {len(POINTS)} points, found {values!r}")
    if not R_CHECK[0] < values[0] / expected < R_CHECK[1]:
        fail(f"{path}: the replica reads {values[0]:g} Ohm, not within {R_CHECK} times the loop's R of {expected:g} Ohm")
    return values[0]


def read_ac(path):
    """Frequencies and the complex V(VCTRL) and V(VMULT) for 1 A into VCTRL, from the deck's wrdata."""
    rows = table(path, 6)
    frequencies, vctrl, vmult = [], [], []
    for row in rows:
        if row[3] != row[0]:
            fail(f"{path}: the two columns of frequency differ ({row[0]:g} and {row[3]:g} Hz)")
        frequencies.append(row[0])
        vctrl.append(complex(row[1], row[2]))
        vmult.append(complex(row[4], row[5]))
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        fail(f"{path}: the frequencies do not rise")
    if frequencies[0] > BAND_HZ[0] * 1.0001 or frequencies[-1] < BAND_HZ[1] * 0.9999:
        fail(f"{path}: the sweep runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
             f"not over {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")
    return frequencies, vctrl, vmult


def rebuilt(vctrl, vmult, rsim, factor):
    """The impedance at VCTRL with R multiplied by factor, from the node voltages for 1 A into VCTRL.

    The current through R gives the multiplier's impedance at VMULT, and the rest of the 1 A the
    admittance of C3 and everything else at VCTRL; R scaled joins them again.
    """
    through = (vctrl - vmult) / rsim
    if through == 0 or vctrl == 0:
        fail("no AC current through R or no AC voltage at VCTRL")
    multiplier = vmult / through
    rest = (1 - through) / vctrl
    return 1 / (rest + 1 / (factor * rsim + multiplier))


def ideal(frequency, r, c1, c3):
    """R in series with C1, in parallel with C3."""
    s = 2j * math.pi * frequency
    return 1 / (s * c3 + 1 / (r + 1 / (s * c1)))


def check_impedance(where, frequencies, impedance, loop):
    """Fail an impedance that is not capacitive, or far from the loop step's filter in its band."""
    for frequency, value in zip(frequencies, impedance):
        if not (value.real > 0 and value.imag < 0):
            fail(f"{where}: at {frequency:g} Hz the impedance {value:.4g} Ohm is not that of a capacitive filter")
        if CHECK_BAND_HZ[0] <= frequency <= CHECK_BAND_HZ[1]:
            ratio = abs(value) / abs(ideal(frequency, *loop))
            if not 1 / CHECK_FACTOR < ratio < CHECK_FACTOR:
                fail(f"{where}: at {frequency:g} Hz the impedance is {ratio:.3g} times the loop step's filter")


def open_loop(frequency, impedance, icp, kvco, divide, fref):
    """Icp Kvco Z/(N s) with the phase detector's half-period delay; Kvco in Hz/V."""
    s = 2j * math.pi * frequency
    return icp * kvco * impedance / (divide * s) * cmath.exp(-s / (2 * fref))


def interpolated(frequencies, impedance, frequency):
    """Z at frequency from its neighbours, log magnitude and phase linear in log frequency."""
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= frequency <= high:
            share = math.log(frequency / low) / math.log(high / low)
            first, second = impedance[index], impedance[index + 1]
            turn = cmath.phase(second / first)
            magnitude = math.log(abs(first)) + share * math.log(abs(second) / abs(first))
            return cmath.rect(math.exp(magnitude), cmath.phase(first) + share * turn)
    fail(f"{frequency:g} Hz lies outside the sweep")


def margin(frequencies, impedance, icp, kvco, divide, fref, where="sweep"):
    """Crossover and phase margin of the open loop; fails unless its gain falls through 1 once."""
    gains = [abs(open_loop(f, z, icp, kvco, divide, fref)) for f, z in zip(frequencies, impedance)]
    crossings = [index for index in range(len(gains) - 1) if gains[index] >= 1 > gains[index + 1]]
    rises = [index for index in range(len(gains) - 1) if gains[index] < 1 <= gains[index + 1]]
    if len(crossings) != 1 or rises:
        fail(f"{where}: the loop gain must fall through 1 once between {frequencies[0]:g} and {frequencies[-1]:g} Hz "
             f"(from {gains[0]:.3g} to {gains[-1]:.3g}, {len(crossings)} falls and {len(rises)} rises)")
    low, high = frequencies[crossings[0]], frequencies[crossings[0] + 1]

    def excess(log_frequency):
        frequency = math.exp(log_frequency)
        return math.log(abs(open_loop(frequency, interpolated(frequencies, impedance, frequency), icp, kvco, divide, fref)))

    # Bisection on the interpolated gain, which falls through 1 in this interval
    bottom, top = math.log(low), math.log(high)
    for _ in range(60):
        middle = (bottom + top) / 2
        if excess(middle) >= 0:
            bottom = middle
        else:
            top = middle
    crossover = math.exp((bottom + top) / 2)
    # Z's phase lies in (-90, 0) deg at every point (check_impedance), so the loop's needs no unwrapping
    phase = math.degrees(cmath.phase(interpolated(frequencies, impedance, crossover))) - 90 - 180 * crossover / fref
    return crossover, 180 + phase


def least(margins):
    """The least margin and its VCTRL, from (VCTRL, crossover, margin) rows."""
    if not margins:
        fail("no VCTRL point")
    return min(margins, key=lambda row: row[2])


def signoff_number(name):
    """A positive number that signoff passes from the row's at, such as SIGNOFF_KVCO_MHZ."""
    try:
        value = float(os.environ[name])
    except (KeyError, ValueError):
        fail(f"{name} is not set to a number; the row's at gives it")
    if not (math.isfinite(value) and value > 0):
        fail(f"{name} is {value:g}, not a positive number")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = signoff_vdd()
    kvco = signoff_number("SIGNOFF_KVCO_MHZ") * 1e6
    fref = signoff_number("SIGNOFF_FREF_MHZ") * 1e6
    icp_expected = predicted(corner, "charge_pump.prediction.CORNER.icp_ua") * 1e-6
    factor = predicted(corner, "cp_filter.r_temperature_factor.CORNER")
    divide = predicted(corner, "loop.divide_ratio")
    loop = tuple(predicted(corner, key) * scale for key, scale in
                 (("loop.r_kohm", 1e3), ("loop.c1_pf", 1e-12), ("loop.c3_pf", 1e-12)))
    if not (icp_expected > 0 and factor > 0 and divide >= 1 and min(loop) > 0):
        fail(f"the design point's Icp {icp_expected:g} A, R factor {factor:g}, N {divide:g} or loop values {loop} are not positive")

    # Check every operating point, then take Icp at 0.9 V as cpf_dc does
    points = read_points(folder / "cpf_loop_points.txt")
    if set(points) != POINTS:
        fail(f"cpf_loop_points.txt holds other points than the deck's: {sorted(set(points) ^ POINTS)}")
    for (state, _), point in sorted(points.items()):
        check_point("cpf_loop_points.txt", state, point, vdd, icp_expected)
    icp = pump_icp(points)
    rsim = read_resistor(folder / "cpf_loop_r.txt", loop[0])

    # Rebuild the impedance with R at the card's temperature factor, which ngspice 45 drops (Design
    # review findings, finding 17), and take the margin at each VCTRL
    found, record, sweep = [], {}, None
    for vctrl, point in AC_POINTS.items():
        path = folder / f"cpf_loop_ac_{point}"
        frequencies, vc, vm = read_ac(path)
        if sweep not in (None, frequencies):
            fail(f"{path}: the sweep's frequencies differ from the other points'")
        sweep = frequencies
        check_impedance(f"{path.name}, as simulated", frequencies, vc, loop)
        impedance = [rebuilt(c, m, rsim, factor) for c, m in zip(vc, vm)]
        check_impedance(f"{path.name}, R scaled", frequencies, impedance, loop)
        crossover, phase = margin(frequencies, impedance, icp, kvco, divide, fref, path.name)
        found.append((vctrl, crossover, phase))
        gains = [open_loop(f, z, icp, kvco, divide, fref) for f, z in zip(frequencies, impedance)]
        record[f"{vctrl:.2f}"] = {"crossover_hz": crossover, "margin_deg": phase,
                                  "impedance": [[z.real, z.imag] for z in impedance],
                                  "open_loop": [[g.real, g.imag] for g in gains]}
    vctrl, crossover, phase = least(found)

    # Keep the rebuilt impedance for the plots of achene-loop results
    (folder / "cpf_loop.json").write_text(json.dumps({
        "corner": corner, "vdd": vdd, "kvco_hz": kvco, "fref_hz": fref, "divide": divide, "icp_a": icp,
        "r_sim_ohm": rsim, "r_factor": factor, "frequency_hz": frequencies, "vctrl": record}) + "\n")
    for point_vctrl, point_crossover, point_phase in found:
        print(f"margin_{round(point_vctrl * 100):03d}_deg = {point_phase:.6g}")
    print(f"icp_ua = {icp * 1e6:.6g}")
    print(f"crossover_khz = {crossover / 1e3:.6g}")
    print(f"least_at_v = {vctrl:.6g}")
    print(f"phase_margin_deg = {phase:.6g}")


if __name__ == "__main__":
    main()
