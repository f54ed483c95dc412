"""Settling of the current through R after each VCTRL step of cpf_track."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prediction_post import check_vmult, fail, predicted, signoff_vdd, simulated, table  # noqa: E402

# The current through R must stay under this share of Icp
SHARE = 0.1
# VCTRL must follow its source within this during a hold, and R's replica lie within this of R
VCTRL_TOLERANCE = 1e-3
R_TOLERANCE = 0.5
LOW, HIGH = 0.4, 1.4


def settle(rows, start, end, limit):
    """Time from start until the current through R stays under limit, over the rows of one hold.

    rows are (time, current through R). The hold must end with the current under the limit,
    and hold at least two rows; otherwise the run fails.
    """
    window = [(time, current) for time, current in rows if start <= time <= end]
    if len(window) < 2:
        fail(f"the hold from {start * 1e3:g} to {end * 1e3:g} ms holds {len(window)} points")
    if abs(window[-1][1]) >= limit:
        fail(f"the current through R is {window[-1][1] * 1e6:+.3g} uA at the end of the hold at {end * 1e3:g} ms, "
             f"not under {limit * 1e6:.3g} uA: the servo has not followed the step")
    last = start
    for time, current in window:
        if abs(current) >= limit:
            last = time
    return last - start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = signoff_vdd()
    icp = predicted(corner, "charge_pump.prediction.CORNER.icp_ua") * 1e-6
    factor = predicted(corner, "cp_filter.r_temperature_factor.CORNER")
    r_design = predicted(corner, "loop.r_kohm") * 1e3
    if not (icp > 0 and factor > 0 and r_design > 0):
        fail(f"Icp, R and R's temperature factor must be positive (Icp {icp:g} A, R {r_design:g} Ohm, factor {factor:g})")
    start, ramp, hold = simulated(folder / "cpf_track_times.txt", ["start_s", "ramp_s", "hold_s"])
    if not (start > 0 and ramp > 0 and hold > ramp):
        fail(f"the deck's times are out of order (start {start:g} s, ramp {ramp:g} s, hold {hold:g} s)")

    # wrdata writes time before each vector
    rows = []
    for time, vctrl, second, vmult, third, replica in table(folder / "cpf_track.txt", 6):
        if not time == second == third:
            fail(f"cpf_track.txt: time differs between the columns of the row at {time:g} s")
        if not replica > 0:
            fail(f"cpf_track.txt: R's replica carries {replica:g} A at {time:g} s")
        r = 0.1 / replica
        if abs(r / r_design - 1) > R_TOLERANCE:
            fail(f"cpf_track.txt: R's replica reads {r:g} Ohm, more than {R_TOLERANCE * 100:g} % from R")
        check_vmult(f"cpf_track.txt: at {time * 1e3:g} ms", vctrl, vmult, vdd)
        # The part through R at R's value at the corner's temperature (Design review findings, finding 17)
        rows.append((time, vctrl, (vmult - vctrl) / (r * factor)))

    # Each hold starts at the end of its ramp; VCTRL must sit at its level through it
    holds = [(start + ramp, start + ramp + hold, HIGH), (start + 2 * ramp + hold, start + 2 * ramp + 2 * hold, LOW)]
    if rows[-1][0] < holds[-1][1] * (1 - 1e-6):
        fail(f"cpf_track.txt ends at {rows[-1][0] * 1e3:g} ms, before the last hold ends")
    times = []
    for begin, end, level in holds:
        for time, vctrl, _ in rows:
            if begin <= time <= end and abs(vctrl - level) > VCTRL_TOLERANCE:
                fail(f"cpf_track.txt: VCTRL is {vctrl:g} V at {time * 1e3:g} ms, during its hold at {level:g} V")
        times.append(settle([(time, current) for time, _, current in rows], begin, min(end, rows[-1][0]), SHARE * icp))
    print(f"cpf_track_post: settled in {times[0] * 1e3:.3f} ms after the step up and {times[1] * 1e3:.3f} ms after "
          "the step down", file=sys.stderr)
    print(f"settle_ms = {max(times) * 1e3:.6g}")


if __name__ == "__main__":
    main()
