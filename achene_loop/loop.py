"""Loop equations of the charge-pump PLL."""

import dataclasses
import itertools
import math
import re

import numpy as np
import sympy
from scipy import optimize

from .ngspice import library
from .spec import DesignError, typical_corner

# Symbols of the third-order loop
s, w = sympy.symbols("s omega")
icp, kvco, n, r, c1, c3, c, delay = sympy.symbols("I_cp K_vco N R C_1 C_3 C tau", positive=True)
x, wc, ctotal = sympy.symbols("x omega_c C_total", positive=True)

# Filter impedance: R in series with C1, all in parallel with C3
FILTER = (1 + s * r * c1) / (s * (c1 + c3) * (1 + s * r * c1 * c3 / (c1 + c3)))

# Open-loop gain, Kvco in Hz/V: Icp/(2 pi) A/rad, Z, and 2 pi Kvco/(N s) rad/(A ohm)
OPEN_LOOP = icp * kvco * FILTER / (n * s)

# Phase of the open loop above -180 deg, and its magnitude squared, on s = j omega
ZERO = 1 / (r * c1)
POLE = (c1 + c3) / (r * c1 * c3)
MARGIN = sympy.atan(w / ZERO) - sympy.atan(w / POLE) - w * delay
MAGNITUDE2 = sympy.simplify(sympy.Abs(OPEN_LOOP.subs(s, sympy.I * w)) ** 2)

_magnitude2 = sympy.lambdify((w, icp, kvco, n, r, c1, c3), MAGNITUDE2, "numpy")
_impedance = sympy.lambdify((s, r, c1, c3), FILTER, "numpy")
_margin = sympy.lambdify((w, r, c1, c3, delay), MARGIN, "numpy")


def second_order():
    """Damping and natural frequency of the loop without C3, from its closed-loop poles.

    With C3 = 0 the characteristic equation is s^2 + 2 zeta omega_n s + omega_n^2; these are the
    dissertation's equations 4.3 and 4.4 with its Kvco in rad/s/V, here 2 pi Kvco.
    """
    numerator, denominator = sympy.fraction(sympy.together(1 + OPEN_LOOP.subs(c3, 0)))
    poly = sympy.Poly(sympy.expand(numerator / (n * c1)), s)
    lead, middle, last = poly.all_coeffs()
    natural = sympy.sqrt(sympy.simplify(last / lead))
    damping = sympy.simplify(middle / lead / (2 * natural))
    return damping, natural


def placement():
    """C1, C3 and R for a crossover omega_c with the zero at omega_c/x and the pole at omega_c x."""
    # Magnitude one at the crossover fixes the total capacitance
    b = x ** 2
    values = {c1: ctotal * (b - 1) / b, c3: ctotal / b}
    values[r] = x / (wc * values[c1])
    equation = sympy.Eq(MAGNITUDE2.subs(values).subs(w, wc), 1)
    total = sympy.solve(equation, ctotal)
    if len(total) != 1:
        raise DesignError(f"the crossover condition gave {len(total)} solutions for the total capacitance")
    total = sympy.simplify(total[0])
    return {name: sympy.simplify(value.subs(ctotal, total)) for name, value in values.items()}


PLACEMENT = placement()
_placement = {name: sympy.lambdify((icp, kvco, n, wc, x), value, "numpy") for name, value in PLACEMENT.items()}


@dataclasses.dataclass(frozen=True)
class Filter:
    """Loop-filter values in SI units."""
    icp: float
    c1: float
    r: float
    c3: float

    def scaled(self, resistor=1.0, capacitor=1.0, ratio=1.0):
        """The filter with R, both MiM capacitors and the multiplier's ratio moved."""
        return Filter(self.icp, self.c1 * capacitor * ratio, self.r * resistor, self.c3 * capacitor)

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r * self.c1)

    @property
    def pole_hz(self):
        return (self.c1 + self.c3) / (2 * math.pi * self.r * self.c1 * self.c3)


def impedance(values, frequency):
    """The filter's complex impedance at frequency."""
    return complex(_impedance(2j * math.pi * frequency, values.r, values.c1, values.c3))


def place(current, gain, divide, crossover_hz, spread):
    """The filter whose crossover is crossover_hz, with the zero and pole spread by x either side."""
    args = (current, gain, divide, 2 * math.pi * crossover_hz, spread)
    return Filter(current, float(_placement[c1](*args)), float(_placement[r](*args)), float(_placement[c3](*args)))


def crossover_hz(values, gain, divide):
    """Frequency where the open-loop gain falls to one; the gain falls monotonically."""
    def excess(log_omega):
        omega = math.exp(log_omega)
        return math.log(_magnitude2(omega, values.icp, gain, divide, values.r, values.c1, values.c3))

    low, high = math.log(2 * math.pi * 1.0), math.log(2 * math.pi * 1e9)
    if excess(low) <= 0 or excess(high) >= 0:
        raise DesignError(f"no crossover between 1 Hz and 1 GHz for {values}")
    return math.exp(optimize.brentq(excess, low, high, xtol=1e-12)) / (2 * math.pi)


def margin(values, gain, divide, reference_hz):
    """Zero, pole, crossover and phase margin, with the phase detector's half-period delay."""
    found = crossover_hz(values, gain, divide)
    phase = _margin(2 * math.pi * found, values.r, values.c1, values.c3, 0.5 / reference_hz if reference_hz else 0.0)
    return {"zero_khz": values.zero_hz / 1e3, "pole_khz": values.pole_hz / 1e3, "crossover_khz": found / 1e3,
            "margin_deg": math.degrees(float(phase))}


def _resistor_value(kit="sky130"):
    """R of the res_xhigh_po body at a corner's passives and temperature, relative to its sheet resistance.

    The body's sheet resistance comes from the corner's parameter file and its temperature
    coefficients from the model card. ngspice 45 drops those coefficients from the kit's subcircuit,
    so they are evaluated here.
    """
    folder = library(kit).parent / "continuous"
    name = "sw_sky130_fd_pr__res_xhigh_po_rs"
    sheet = {}
    for passive, file in (("typ", "nom"), ("high", "high"), ("low", "low")):
        path = folder / f"parameters_res_{file}.spice"
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", path.read_text()) if path.is_file() else None
        if not match:
            raise DesignError(f"{path}: no sheet resistance {name}")
        sheet[passive] = float(sympy.sympify(match[1]).subs("corner_factor", 1))
    models = folder / "models_resistors.spice"
    text = models.read_text() if models.is_file() else ""
    card = re.search(r"\.model\s+resbody\s+r\s+tc1\s*=\s*\{([^}]*)\}\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)", text)
    if not card:
        raise DesignError(f"{models}: no resbody card with tc1, tc2 and tnom")
    tc2, tnom = float(card[2]), float(card[3])

    def value(res, temp):
        rs = sheet[res]
        tc1 = float(sympy.sympify(card[1]).subs(name, rs))
        step = temp - tnom
        return rs * (1 + tc1 * step + tc2 * step ** 2)

    return value, tnom


def resistor_spread(corners, kit="sky130"):
    """R at each corner over R at the typical corner, from the res_xhigh_po card."""
    value, _ = _resistor_value(kit)
    typical = typical_corner(corners)
    return {corner.name: value(corner.res, corner.temp) / value(typical.res, typical.temp) for corner in corners}


def resistor_temperature_factor(corners, kit="sky130"):
    """R at each corner over R at the same passives and the card's nominal temperature.

    This is the part of R's spread that ngspice 45 leaves out, so the benches whose figures depend
    on R multiply their simulated R by it.
    """
    value, tnom = _resistor_value(kit)
    return {corner.name: value(corner.res, corner.temp) / value(corner.res, tnom) for corner in corners}


def mim_spread(tables, side, typical):
    """A MiM unit's capacitance at each corner over the typical corner's."""
    if typical not in tables:
        raise DesignError(f"no table of the typical corner {typical} for the MiM spread")
    base = tables[typical].mim_capacitance(side, side)
    return {name: table.mim_capacitance(side, side) / base for name, table in tables.items()}


@dataclasses.dataclass
class Ranges:
    """What the loop must hold over: the specification's ranges and the passives' spread."""
    divide: int
    gain_nominal: float
    gains: tuple
    references: tuple
    resistor: tuple
    capacitor: tuple
    ratios: tuple
    ratio_nominal: float
    crossover_hz: tuple
    band_hz: tuple
    margin_nominal: float
    margin_worst: float

    def extremes(self):
        """Every joint extreme: Kvco, reference, R, MiM and the multiplier's ratio at either end."""
        for gain, reference, resistor, capacitor, ratio in itertools.product(
                self.gains, self.references, self.resistor, self.capacitor, self.ratios):
            yield {"kvco_mhz": gain / 1e6, "fref_mhz": reference / 1e6, "r_factor": resistor,
                   "mim_factor": capacitor, "ceff_ratio": ratio}


def at_extreme(values, ranges, extreme):
    moved = values.scaled(extreme["r_factor"], extreme["mim_factor"], extreme["ceff_ratio"] / ranges.ratio_nominal)
    return margin(moved, extreme["kvco_mhz"] * 1e6, ranges.divide, extreme["fref_mhz"] * 1e6)


def judge(values, ranges):
    """Nominal and worst-case figures of one filter, and the limits that they miss."""
    nominal = {reference: margin(values, ranges.gain_nominal, ranges.divide, reference) for reference in ranges.references}
    table = []
    for extreme in ranges.extremes():
        table.append(extreme | at_extreme(values, ranges, extreme))
    worst = min(table, key=lambda row: row["margin_deg"])
    misses, outside = [], []
    least_nominal = min(figures["margin_deg"] for figures in nominal.values())
    if least_nominal < ranges.margin_nominal:
        misses.append(f"nominal margin {least_nominal:.2f} deg, at least {ranges.margin_nominal:g}")
    if worst["margin_deg"] < ranges.margin_worst:
        misses.append(f"margin {worst['margin_deg']:.2f} deg at Kvco {worst['kvco_mhz']:g} MHz/V, fref {worst['fref_mhz']:g} MHz, "
                      f"R x{worst['r_factor']:.3f}, MiM x{worst['mim_factor']:.3f}, Ceff {worst['ceff_ratio']:.2f} C; "
                      f"at least {ranges.margin_worst:g}")
    crossing = [figures["crossover_khz"] * 1e3 for figures in nominal.values()]
    low, high = ranges.crossover_hz
    if min(crossing) < low * (1 - 1e-9) or max(crossing) > high * (1 + 1e-9):
        misses.append(f"nominal crossover {min(crossing) / 1e3:.1f} kHz, within {low / 1e3:g} to {high / 1e3:g} kHz")
    # The nominal zero and every crossover must fall in the band where the multiplier looks capacitive
    zero = values.zero_hz
    highest_crossover = max(row["crossover_khz"] for row in table) * 1e3
    if zero < ranges.band_hz[0] or highest_crossover > ranges.band_hz[1]:
        outside.append(f"nominal zero at {zero / 1e3:.1f} kHz and crossover up to {highest_crossover / 1e3:.1f} kHz, "
                       f"outside the multiplier's band of {ranges.band_hz[0] / 1e3:g} to {ranges.band_hz[1] / 1e3:g} kHz")
    return {"nominal": nominal, "table": table, "worst": worst, "misses": misses + outside, "margin_misses": misses}


def shape(ranges, crossover_step_hz, spread_step):
    """The crossover and zero-pole spread that meet every margin with the least C1.

    The loop's shape does not depend on Icp: C1 and C3 scale with it and R with its inverse.
    """
    best = None
    low, high = ranges.crossover_hz
    steps = int(round((high - low) / crossover_step_hz))
    for index in range(steps + 1):
        frequency = low + index * crossover_step_hz
        spread = _least_spread(ranges, frequency, spread_step)
        if spread is None:
            continue
        values = place(1e-6, ranges.gain_nominal, ranges.divide, frequency, spread)
        if best is None or values.c1 < best[2].c1 * (1 - 1e-9):
            best = (frequency, spread, values)
    if best is None:
        raise DesignError(f"no crossover from {low / 1e3:g} to {high / 1e3:g} kHz meets the margins over the ranges")
    return best[0], best[1]


def _least_spread(ranges, frequency, step, widest=20.0):
    """Least zero-pole spread on the step grid whose filter meets every limit, by bisection."""
    def meets(spread, key="margin_misses"):
        values = place(1e-6, ranges.gain_nominal, ranges.divide, frequency, spread)
        try:
            return not judge(values, ranges)[key]
        except DesignError:
            return False

    # Margins grow with the spread, but a wide spread takes the zero out of the band
    top = int(round(widest / step))
    if not meets(top * step):
        return None
    bottom = int(round(1.0 / step))
    while top - bottom > 1:
        middle = (top + bottom) // 2
        if meets(middle * step):
            top = middle
        else:
            bottom = middle
    return round(top * step, 6) if meets(top * step, "misses") else None


def ranges_from(limits, targets, corners, tables, ratios, ratio_nominal, mim_side, kit="sky130"):
    """The ranges of the locked loop rows, with R's and the MiM's spread over the corners."""
    worst, nominal = spec_row(limits, "loop_margin"), spec_row(limits, "loop_margin_nominal")
    try:
        gains = tuple(value * 1e6 for value in worst["at"]["kvco_mhz"])
        references = tuple(value * 1e6 for value in worst["at"]["fref_mhz"])
        gain_nominal = float(nominal["at"]["kvco_mhz"][0]) * 1e6
        margins = float(nominal["min"]), float(worst["min"])
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise DesignError(f"the loop rows of the limits lack their Kvco, reference or margin ({error!r})") from None
    resistor = resistor_spread(corners, kit)
    capacitor = mim_spread(tables, mim_side, typical_corner(corners).name)
    loop, band = targets["loop"], targets["cap_multiplier"]["band_khz"]
    return Ranges(
        divide=int(loop["divide_ratio"]), gain_nominal=gain_nominal, gains=(min(gains), max(gains)),
        references=(min(references), max(references)),
        resistor=(min(resistor.values()), max(resistor.values())),
        capacitor=(min(capacitor.values()), max(capacitor.values())),
        ratios=(min(ratios), max(ratios)), ratio_nominal=ratio_nominal,
        crossover_hz=tuple(value * 1e3 for value in loop["crossover_khz"]),
        band_hz=tuple(value * 1e3 for value in band),
        margin_nominal=margins[0], margin_worst=margins[1])


def spec_row(limits, name):
    for row in limits.get("spec", []):
        if row.get("name") == name:
            return row
    raise DesignError(f"the limits have no row {name!r}")


def other_supply_ua(loop_targets, current_ua):
    """Supply of the cells that the loop step does not size, from the plan's budget."""
    return loop_targets["supply_fixed_ua"] + loop_targets["supply_per_icp"] * current_ua


def solve(limits, targets, corners, tables, size_at, kit="sky130"):
    """Loop shape, then the largest Icp whose supply current fits row 6 less the margin.

    size_at(capacitance_pf) sizes the multiplier for a MiM of that capacitance and returns
    (its largest predicted supply current in uA, the predicted Ceff ratios by corner, the MiM unit side).
    """
    loop, multiplier = targets["loop"], targets["cap_multiplier"]
    limit = float(spec_row(limits, "supply_current")["max"])
    least_ratio = float(spec_row(limits, "ceff_ratio")["min"])
    budget = limit - loop["supply_margin_ua"]
    low, high = loop["icp_range_ua"]
    step = loop["icp_step_ua"]
    currents = [round(low + index * step, 6) for index in range(int(round((high - low) / step)) + 1)]

    # First guess of the multiplier's ratio, then iterate on its predictions
    ratio = (multiplier["ratio"] + 1) * (1 + multiplier["plate_parasitic_percent"] / 100)
    guess = {"ratios": (least_ratio, ratio), "nominal": ratio, "side": multiplier["mim_unit_max_um"]}
    for attempt in range(4):
        ranges = ranges_from(limits, targets, corners, tables, guess["ratios"], guess["nominal"], guess["side"], kit)
        frequency, spread = shape(ranges, loop["crossover_step_khz"] * 1e3, loop["spread_step"])
        print(f"loop: shape: crossover {frequency / 1e3:g} kHz at {ranges.gain_nominal / 1e6:g} MHz/V, zero and pole "
              f"x{spread:g} either side, ratios {guess['ratios'][0]:.2f} to {guess['ratios'][1]:.2f}", flush=True)
        probes = {}

        def probe(current_ua):
            if current_ua not in probes:
                values = place(current_ua * 1e-6, ranges.gain_nominal, ranges.divide, frequency, spread)
                capacitance_pf = round(values.c1 / guess["nominal"] * 1e12, 3)
                supply, ratios, side = size_at(capacitance_pf)
                total = supply + other_supply_ua(loop, current_ua)
                print(f"loop: Icp {current_ua:g} uA: C {capacitance_pf:g} pF, multiplier {supply:.1f} uA, "
                      f"total {total:.1f} uA of {budget:g}", flush=True)
                probes[current_ua] = (values, capacitance_pf, supply, total, ratios, side)
            return probes[current_ua]

        # Largest Icp within the budget, by bisection since the supply grows with Icp
        if probe(currents[0])[3] > budget:
            raise DesignError(f"even Icp = {currents[0]:g} uA needs {probes[currents[0]][3]:.1f} uA of supply, "
                              f"over {limit:g} uA less a margin of {loop['supply_margin_ua']:g}")
        bottom, top = 0, len(currents)
        while top - bottom > 1:
            middle = (bottom + top) // 2
            if probe(currents[middle])[3] <= budget:
                bottom = middle
            else:
                top = middle
        chosen = currents[bottom]
        values, capacitance_pf, supply, total, ratios, side = probes[chosen]
        found = {"ratios": (least_ratio, max(ratios.values())), "nominal": ratios[typical_corner(corners).name], "side": side}
        typical = typical_corner(corners).name
        spread_now = mim_spread(tables, found["side"], typical)
        spread_then = mim_spread(tables, guess["side"], typical)
        if (abs(found["nominal"] / guess["nominal"] - 1) < 2e-3 and abs(found["ratios"][1] / guess["ratios"][1] - 1) < 2e-3
                and all(abs(spread_now[name] / spread_then[name] - 1) < 2e-3 for name in spread_now)):
            break
        guess = found
    else:
        raise DesignError("the loop and the multiplier's predicted ratio did not agree after 4 passes")

    figures = judge(values, ranges)
    return {
        "values": values, "ranges": ranges, "crossover_hz": frequency, "spread": spread, "figures": figures,
        "capacitance_pf": capacitance_pf, "icp_ua": chosen, "multiplier_supply_ua": supply, "supply_ua": total,
        "supply_budget_ua": budget, "supply_limit_ua": limit,
        "probes": {current: {"capacitance_pf": probed[1], "multiplier_supply_ua": probed[2], "supply_ua": probed[3]}
                   for current, probed in sorted(probes.items())},
    }



def record(result, corners):
    """The loop step's values and figures as the design point keeps them."""
    values, ranges, figures = result["values"], result["ranges"], result["figures"]
    damping, natural = second_order()
    symbols = {icp: values.icp, kvco: ranges.gain_nominal, n: ranges.divide, r: values.r, c1: values.c1}
    rounded = lambda row: {key: (round(float(value), 4) if isinstance(value, float) else value) for key, value in row.items()}
    return {
        "icp_ua": result["icp_ua"],
        "c1_pf": round(values.c1 * 1e12, 3),
        "capacitance_pf": result["capacitance_pf"],
        "ratio_nominal": round(ranges.ratio_nominal, 4),
        "r_kohm": round(values.r / 1e3, 4),
        "c3_pf": round(values.c3 * 1e12, 3),
        "zero_khz": round(values.zero_hz / 1e3, 3),
        "pole_khz": round(values.pole_hz / 1e3, 3),
        "crossover_khz": round(result["crossover_hz"] / 1e3, 3),
        "spread": result["spread"],
        "kvco_mhz_per_v": ranges.gain_nominal / 1e6,
        "divide_ratio": ranges.divide,
        "second_order": {"damping": round(float(damping.subs(symbols)), 4),
                         "natural_khz": round(float(natural.subs(symbols)) / (2 * math.pi * 1e3), 3)},
        "nominal": {f"{reference / 1e6:g}": rounded(row) for reference, row in figures["nominal"].items()},
        "worst": rounded(figures["worst"]),
        "ranges": {"kvco_mhz": [value / 1e6 for value in ranges.gains], "fref_mhz": [value / 1e6 for value in ranges.references],
                   "r_factor": [round(value, 4) for value in ranges.resistor],
                   "mim_factor": [round(value, 4) for value in ranges.capacitor],
                   "ceff_ratio": [round(value, 4) for value in ranges.ratios],
                   "margin_nominal_deg": ranges.margin_nominal, "margin_worst_deg": ranges.margin_worst,
                   "r_factor_by_corner": {name: round(value, 4) for name, value in resistor_spread(corners).items()}},
        "table": [rounded(row) for row in figures["table"]],
        "supply": {"icp_ua": result["icp_ua"], "multiplier_ua": round(result["multiplier_supply_ua"], 2),
                   "total_ua": round(result["supply_ua"], 2), "budget_ua": result["supply_budget_ua"],
                   "limit_ua": result["supply_limit_ua"],
                   "probes": {f"{current:g}": rounded(probe) for current, probe in result["probes"].items()}},
        "misses": figures["misses"],
    }
