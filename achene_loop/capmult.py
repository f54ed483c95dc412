"""Sizing of the capacitance multiplier."""

import dataclasses
import math

import numpy as np
from scipy import optimize

from . import pattern
from .spec import DesignError, typical_corner

# Sweep of the impedance phase over the band
BAND_POINTS = 61

# A pfet unit whose lag at the last search's width and I0 comes this close to the supply row is
# searched again at its own
SEARCH_SLACK_DEG = 5.0


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    nf: int = 1

    def as_dict(self):
        return {"kind": self.kind, "w": self.w, "l": self.l, "nf": self.nf}


def held(table, part, current, vds, vsb=0.0):
    """Bias of a device carrying a current."""
    return table.for_current(part.kind, part.l, part.w, current, vds, vsb, part.nf)


def biased(table, part, vgs, vds, vsb=0.0):
    """Bias of a device at given voltages."""
    return table.at(part.kind, part.l, part.w, vgs, vds, vsb, part.nf)


def fingers(width, finger_max):
    return max(1, math.ceil(width / finger_max - 1e-9))


def device(kind, width, length, finger_max):
    """A device split into fingers of at most finger_max, each on the 10 nm grid."""
    count = fingers(width, finger_max)
    return Device(kind, round(round(width / count, 2) * count, 3), length, count)


def admittance(frequency, c, ca, gm0, gout, ratio):
    """Y into VMULT: sC (gm0 (M + 1) + s Ca) / (gm0 + s (C + Ca)) + 1/ro."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return s * c * (gm0 * (ratio + 1) + s * ca) / (gm0 + s * (c + ca)) + gout


def lag_deg(y):
    """Phase lag of the impedance 1/Y, in degrees (90 for a pure capacitor)."""
    return np.degrees(np.angle(y))


def cascode_gout(cascode, unit):
    """Output conductance of a cascode over its unit: gds_c gds_u / (gm_c + gds_c + gds_u)."""
    return cascode.gds * unit.gds / (cascode.gm + cascode.gds + unit.gds)


def stack(table, top, bottom, current):
    """Gate voltage and middle node of a cascode bias stack: a diode over a linear-region device on the same gate."""
    def gate(middle):
        return middle + table.diode_vgs(top.kind, top.l, top.w, current, middle, top.nf)

    def excess(middle):
        return table.vds_for_current(bottom.kind, bottom.l, bottom.w, gate(middle), current, 0.0, bottom.nf) - middle

    try:
        middle = optimize.brentq(excess, 0.005, float(table.vsb[-1]), xtol=1e-7)
    except ValueError:
        raise DesignError(f"{top.kind} bias stack: no middle-node voltage within the tables carries {current:.3g} A") from None
    return gate(middle), middle


def width_for_vdsat(tables, kind, length, current, vds, vsb, limit, grid, finger_max, widest=80.0):
    """The narrowest device on the grid whose Vdsat is within the limit at every corner."""
    width = grid
    while width <= widest:
        part = device(kind, width, length, finger_max)
        try:
            if all(held(table, part, current, vds, vsb).vdsat <= limit for table in tables):
                return part
        except DesignError:
            pass
        width += grid
    raise DesignError(f"no {kind} of L={length} um up to {widest} um wide has Vdsat under {limit} V at {current:.3g} A")


def linear_device(table, kind, lengths, vgs, vds, current, least, grid):
    """The shortest single-finger device at which VGS and VDS carry the current in at least the least width."""
    for length in lengths:
        width = least
        for _ in range(20):
            density = table.at(kind, length, width, vgs, vds).id / width
            width = round(max(grid, round(current / density / grid) * grid), 3)
        if width >= least:
            return Device(kind, width, length)
    raise DesignError(f"no {kind} in lengths {lengths} carries {current:.3g} A at VGS {vgs:.3f} V in {least} um or more")


class Sizing:
    """One candidate design: the unit width, I0 and pfet source unit fixed, the rest sized at the typical corner.

    The pfet side has no cascode: the reference diode MPR, the unit MP0 into node A and the 19
    source units (MP1 and the trim MPT) drive their drains directly, so that the source keeps
    its current at the 0.22 V left between VDD = 1.62 V and VMULT = 1.4 V.
    """

    def __init__(self, targets, corners, tables, unit_width, current, punit):
        self.t, self.corners, self.tables = targets, corners, tables
        self.ratio = int(targets["ratio"])
        self.current = current
        self.vdd = corners[0].vdd
        typical = tables[self.typical_corner().name]
        grid = targets["width_grid_um"]
        drain = targets["drain_v"]
        finger = targets["finger_max_um"]

        # Mirror unit
        length = targets["unit_length_um"]
        self.unit = device("nfet", unit_width, length, finger)
        v_a = held(typical, self.unit, current, drain).vgs

        # Nfet cascodes, wide enough to stay saturated at the low end of the VMULT range
        everywhere = list(tables.values())
        low, _ = targets["vmult_range"]
        c_length = targets["cascode_length_um"]
        c_limit = targets["cascode_vdsat_max_v"]
        self.ncascode = width_for_vdsat(everywhere, "nfet", c_length, current, low - drain, drain, c_limit, grid, finger)

        # Pfet source unit, and the VCASN branch's source, a fraction of it
        self.punit = punit
        fraction = targets["bias_fraction"]
        self.pbias = device("pfet", max(grid, round(punit.w * fraction / grid) * grid), punit.l, finger)

        # VCASN stack: a replica of the cascode at the bias current density over a linear-region device
        bias_grid, least = targets["bias_width_grid_um"], targets["bias_width_min_um"]
        vsg_ref = self.reference_vsg(typical)
        self.ntop = Device("nfet", round(max(least, round(self.ncascode.w * fraction / bias_grid) * bias_grid), 3), c_length)
        bias = biased(typical, self.pbias, vsg_ref, self.vdd - drain - v_a).id
        lengths = targets["bias_lengths_um"]
        for _ in range(3):
            vcasn = drain + typical.diode_vgs("nfet", c_length, self.ntop.w, bias, drain)
            bias = biased(typical, self.pbias, vsg_ref, self.vdd - vcasn).id
        self.nbottom = linear_device(typical, "nfet", lengths, vcasn, drain, bias, least, bias_grid)
        self.vmult = targets["vmult"]
        self._figures = {}

    def typical_corner(self):
        return typical_corner(self.corners)

    def reference_vsg(self, table):
        """VSG of the reference diode MPR carrying I0, which every pfet unit copies."""
        p = self.punit
        return table.diode_vgs(p.kind, p.l, p.w, self.current, 0.0, p.nf)

    def devices(self):
        return {"MN": self.unit, "MC": self.ncascode, "MP": self.punit, "MPB": self.pbias,
                "MNBT": self.ntop, "MNBB": self.nbottom}

    def operating_point(self, corner, vdd=None, vmult=None):
        """DC bias of every branch at one corner, solved by fixed-point iteration."""
        table, i0 = self.tables[corner.name], self.current
        vdd = corner.vdd if vdd is None else vdd
        vmult = self.vmult if vmult is None else vmult
        u, c, p = self.unit, self.ncascode, self.punit
        vsg_ref = self.reference_vsg(table)
        if not 0.0 < vdd - vmult <= float(table.vds[-1]):
            raise DesignError(f"corner {corner.name}: VMULT {vmult:g} V leaves no drop across the source at VDD {vdd:g} V")
        d0 = d1 = self.t["drain_v"]
        vcasn, v_a = 0.9, held(table, u, i0, d0).vgs
        for step in range(400):
            bias = biased(table, self.pbias, vsg_ref, vdd - vcasn).id
            vcasn_new, middle_n = stack(table, self.ntop, self.nbottom, bias)
            # MP0 copies the reference into node A at its own drop, VDD - V(A)
            i_a = table.current(p.kind, p.l, p.w, vsg_ref, vdd - v_a, 0.0, p.nf)
            d0_new = vcasn_new - held(table, c, i_a, max(v_a - d0, 0.05), d0).vgs
            i_1 = table.current(u.kind, u.l, u.w, v_a, d1, 0.0, u.nf)
            d1_new = vcasn_new - held(table, c, i_1, vmult - d1, d1).vgs
            v_a_new = held(table, u, i_a, d0_new).vgs
            old = np.array([vcasn, d0, d1, v_a])
            # Half steps on the drains, which the unit's current in its linear region ties to themselves,
            # kept on the swept range while the iteration moves
            new = np.array([vcasn_new, 0.5 * (d0 + d0_new), 0.5 * (d1 + d1_new), v_a_new])
            new[1:3] = np.clip(new[1:3], 0.005, min(v_a, vmult) - 0.005)
            vcasn, d0, d1, v_a = new
            if np.max(np.abs(new - old)) < 1e-7:
                break
        else:
            raise DesignError(f"corner {corner.name}: the bias did not settle")
        if min(d0_new, d1_new) <= 0.0:
            raise DesignError(f"corner {corner.name}: the cascode bias leaves no drop across a unit device")
        i_a = table.current(p.kind, p.l, p.w, vsg_ref, vdd - v_a, 0.0, p.nf)
        sink = table.current(u.kind, u.l, u.w, v_a, d1, 0.0, u.nf)
        source = table.current(p.kind, p.l, p.w, vsg_ref, vdd - vmult, 0.0, p.nf)
        return {"vcasn": vcasn, "d0": d0, "d1": d1, "v_a": v_a, "vsg_ref": vsg_ref, "bias": bias,
                "middle_n": middle_n, "i_a": i_a, "sink_unit": sink, "source_unit": source}

    def figures(self, corner, vdd=None, vmult=None):
        """Small-signal model and predicted figures at one corner, at the nominal VDD and VMULT unless given."""
        vdd = corner.vdd if vdd is None else vdd
        vmult = self.vmult if vmult is None else vmult
        key = (corner.name, round(vdd, 6), round(vmult, 6))
        if key not in self._figures:
            self._figures[key] = self._figures_at(corner, vdd, vmult)
        return self._figures[key]

    def _figures_at(self, corner, vdd, vmult):
        table, ratio = self.tables[corner.name], self.ratio
        op = self.operating_point(corner, vdd, vmult)
        u, c, p = self.unit, self.ncascode, self.punit
        i_a = op["i_a"]

        sense = held(table, u, i_a, op["d0"])
        mirror = held(table, u, op["sink_unit"], op["d1"])
        ncas0 = held(table, c, i_a, op["v_a"] - op["d0"], op["d0"])
        ncas1 = held(table, c, op["sink_unit"], vmult - op["d1"], op["d1"])
        pun0 = biased(table, p, op["vsg_ref"], vdd - op["v_a"])
        pun1 = biased(table, p, op["vsg_ref"], vdd - vmult)

        # Node A: the gates of all units, the drains of MC0 and MP0 on it, and the wiring
        ca = ((ratio + 1) * sense.cgg + ncas0.capbd + ncas0.cgdo + pun0.capbd + pun0.cgdo
              + self.t["wiring_ff"] * 1e-15)
        nfet_gout = ratio * cascode_gout(ncas1, mirror)
        pfet_gout = ratio * pun1.gds
        gout = nfet_gout + pfet_gout
        mim = self.mim
        c_mim = table.mim_capacitance(mim["w"], mim["l"], mim["units"])
        # The plates' own coupling beyond the kit's model acts as more C
        c = c_mim * (1 + self.t["plate_parasitic_percent"] / 100)

        low, high = (value * 1e3 for value in self.t["band_khz"])
        band = np.geomspace(low, high, BAND_POINTS)
        lags = lag_deg(admittance(band, c, ca, sense.gm, gout, ratio))
        at_ceff = self.t["ceff_frequency_khz"] * 1e3
        y_ceff = admittance(at_ceff, c, ca, sense.gm, gout, ratio)
        ceff = float(np.imag(y_ceff) / (2 * math.pi * at_ceff))
        loss = (90 - lags[0]) + (90 - lags[-1])
        # With the trim at its nominal voltage the source and the sink differ by the error current;
        # the servo trims it away, so the supply counts the sink's current
        error = ratio * (op["source_unit"] - op["sink_unit"])
        supply = self.current + i_a + ratio * op["sink_unit"] + op["bias"]
        return {
            "c_mim_pf": c_mim * 1e12, "ceff_pf": ceff * 1e12, "ceff_ratio_1k": ceff / c_mim,
            "lag_low_deg": float(lags[0]), "lag_high_deg": float(lags[-1]), "lag_min_deg": float(lags.min()),
            "lag_1k_deg": float(lag_deg(y_ceff)),
            "budget_used_deg": float(loss), "gm0_us": sense.gm * 1e6, "gm_id": sense.gm_id, "ca_pf": ca * 1e12,
            "gout_ns": gout * 1e9, "gout_nfet_ns": nfet_gout * 1e9, "gout_pfet_ns": pfet_gout * 1e9,
            "resistive_khz": gout / (2 * math.pi * c * (ratio + 1)) / 1e3,
            "v_a": op["v_a"], "v_d0": op["d0"], "v_d1": op["d1"], "vcasn": op["vcasn"], "v_iref": vdd - op["vsg_ref"],
            "bias_ua": op["bias"] * 1e6, "supply_ua": supply * 1e6, "error_ua": error * 1e6,
            "unit_vdsat": sense.vdsat, "ncascode_vdsat": ncas1.vdsat, "punit_vdsat": pun1.vdsat,
            "punit_vsd": vdd - vmult, "unit_gm_id": mirror.gm_id, "punit_gm_id": pun1.gm_id,
            "source_unit_ua": op["source_unit"] * 1e6,
        }

    def set_mim(self, mim):
        self.mim = mim
        self._figures = {}

    def supply_grid(self, supply):
        """Figures at every corner and every VDD and VMULT of the supply rows: {(corner, vdd, vmult): figures}."""
        return {(corner.name, vdd, vmult): self.figures(corner, vdd, vmult)
                for corner in self.corners for vdd in supply["vdd"] for vmult in supply["vmult"]}

    def error_sigma(self, corner, pelgrom):
        """Sigma of the DC error current of the 19 x I0 source against MN1, from Vth mismatch alone."""
        figures = self.figures(corner)
        u, p = self.unit, self.punit
        sense = pelgrom["nfet"] / math.sqrt(u.w * u.l) * figures["unit_gm_id"]
        source = pelgrom["pfet"] / math.sqrt(p.w * p.l) * figures["punit_gm_id"]
        return self.ratio * self.current * math.sqrt((sense ** 2 + source ** 2) * (1 + 1 / self.ratio))


def least(cases):
    """The case with the least value of (value, where) pairs; the first of equal ones."""
    if not cases:
        raise DesignError("no cases to pick the least of")
    return min(cases, key=lambda case: case[0])


def worst_supply_lag(design, supply):
    """The least lag over the supply grid, and where it lies."""
    return least([(figures["lag_min_deg"], where) for where, figures in design.supply_grid(supply).items()])


def holds_supply(design, supply):
    """Whether the least lag over every corner, VDD and VMULT of the supply rows holds the row with its margin."""
    return worst_supply_lag(design, supply)[0] >= supply["limit"] + design.t["supply_lag_margin_deg"]


def pfet_candidates(targets):
    """Pfet source units to try, by gate area and then by length."""
    finger = targets["finger_max_um"]
    found = [device("pfet", aspect * length, length, finger)
             for length in targets["pfet_unit_lengths_um"] for aspect in targets["pfet_unit_aspects"]]
    return sorted(found, key=lambda part: (part.w * part.l, part.l))


def regulated_cascode(tables, corners, punit, current, headroom, amplifier):
    """Where a regulated cascode of this unit cannot work in the headroom, corner by corner.

    The stack is the source unit under a cascode of the same size, each at half the headroom;
    both need their Vdsat within it. A single-stage amplifier with an nfet input pair (the
    only input that reaches within a Vdsat of VDD) senses the node between them and drives the
    cascode's gate, which sits VSG below that node; its output is the pair's drain, so that gate
    must lie at least the pair's Vdsat above the pair's common source.
    """
    failures = {}
    kind, length, width = amplifier["kind"], amplifier["l"], amplifier["w"]
    for corner in corners:
        table = tables[corner.name]
        reasons = []
        unit = held(table, punit, current, headroom / 2)
        cascode = held(table, punit, current, headroom / 2, headroom / 2)
        if unit.vdsat + cascode.vdsat > headroom:
            reasons.append(f"the stack needs {(unit.vdsat + cascode.vdsat) * 1e3:.0f} mV of Vdsat in {headroom * 1e3:.0f} mV")
        pair = held(table, Device(kind, width, length), amplifier["current"], amplifier["vds"],
                    min(amplifier["vsb"], float(table.vsb[-1])))
        short = cascode.vgs + pair.vdsat - pair.vgs
        if short > 0:
            reasons.append(f"the cascode's gate lies {cascode.vgs:.3f} V under the sensed node, but a single-stage "
                           f"amplifier's output can fall only {pair.vgs - pair.vdsat:.3f} V under it")
        if reasons:
            failures[corner.name] = reasons
    return failures


def trim_need(design, supply, pelgrom_sigma):
    """Current that the trim must shed and add: the error over the supply grid plus its random part, both ways."""
    sigmas = design.t["trim_sigmas"]
    errors = [(figures["error_ua"] * 1e-6, where) for where, figures in design.supply_grid(supply).items()]
    surplus, at_surplus = least([(-error, where) for error, where in errors])
    deficit, at_deficit = least(errors)
    return {"shed": max(-surplus, 0.0) + sigmas * pelgrom_sigma, "add": max(-deficit, 0.0) + sigmas * pelgrom_sigma,
            "surplus": -surplus, "surplus_at": at_surplus, "deficit": -deficit, "deficit_at": at_deficit,
            "sigma": pelgrom_sigma}


def trim_units(design, need, supply):
    """The fewest trim units whose whole current, at the least a source unit carries over the grid, covers the shed."""
    carried = [(figures["source_unit_ua"] * 1e-6, where) for where, figures in design.supply_grid(supply).items()]
    units = math.ceil(need["shed"] / least(carried)[0] - 1e-9)
    if not 1 <= units < design.ratio:
        raise DesignError(f"the trim needs {units} units to shed {need['shed'] * 1e6:.2f} uA, which the {design.ratio} "
                          "units of the source cannot hold")
    return units


def trim_range(design, supply, top, floor):
    """Shed and add capacity of the trim against its need at every point of the supply grid.

    top(corner, vdd) is the highest TRIM that the servo's clamp allows, where the trim sheds
    its current; floor is the lowest TRIM that the servo drives, where the trim adds. A point
    whose capacity falls short of the need in either direction is refused.
    """
    p, units, need = design.punit, design.trim["units"], design.trim["need"]
    rows, short = [], []
    for corner in design.corners:
        table = design.tables[corner.name]
        for vdd in supply["vdd"]:
            high = top(corner, vdd)
            for vmult in supply["vmult"]:
                vsd = vdd - vmult
                nominal = units * design.figures(corner, vdd, vmult)["source_unit_ua"] * 1e-6
                off = units * table.current(p.kind, p.l, p.w, max(vdd - high, 0.0), vsd, 0.0, p.nf)
                full = units * table.current(p.kind, p.l, p.w, vdd - floor, vsd, 0.0, p.nf)
                row = {"corner": corner.name, "vdd": vdd, "vmult": vmult, "trim_top_v": high,
                       "shed_ua": (nominal - off) * 1e6, "add_ua": (full - nominal) * 1e6,
                       "shed_margin_ua": (nominal - off - need["shed"]) * 1e6,
                       "add_margin_ua": (full - nominal - need["add"]) * 1e6}
                rows.append(row)
                for direction in ("shed", "add"):
                    if row[f"{direction}_margin_ua"] < 0:
                        short.append(f"{corner.name} at VDD {vdd:g} V, VMULT {vmult:g} V: the trim can {direction} "
                                     f"{row[f'{direction}_ua']:.2f} uA of the {need[direction] * 1e6:.2f} uA needed")
    if short:
        raise DesignError("trim range too small: " + "; ".join(short))
    return rows


def mim_array(targets, table):
    """The fewest units of at most the largest side, in a near-square grid, that make C at the typical corner."""
    capacitance = targets["capacitance_pf"] * 1e-12
    largest = targets["mim_unit_max_um"]
    for units in range(1, 400):
        columns = math.ceil(math.sqrt(units))
        rows = units // columns
        if rows * columns != units or columns - rows > 1:
            continue
        side = math.sqrt(capacitance / units / table.mim["ca_f_per_um2"]) - table.mim["dw_um"]
        if side <= largest:
            side = round(side, 2)
            return {"w": side, "l": side, "nx": columns, "ny": rows, "units": units}
    raise DesignError(f"no MiM array of units under {largest} um makes {targets['capacitance_pf']} pF")


def candidate(targets, corners, tables, unit_width, current, punit):
    design = Sizing(targets, corners, tables, unit_width, current, punit)
    design.set_mim(mim_array(targets, tables[design.typical_corner().name]))
    return design


def preferred(first, second):
    """Whether the (unit width, I0) pair first beats second: less current, then the wider unit for matching."""
    (first_width, first_current), (second_width, second_current) = first, second
    if abs(first_current - second_current) > 1e-12:
        return first_current < second_current
    return first_width > second_width


def meets_budget(design, corners):
    """Whether the two ends of the band together lose no more than the budget at these corners."""
    budget = design.t["lag_budget_deg"]
    return all(design.figures(corner)["budget_used_deg"] <= budget for corner in corners)


def search(targets, corners, sizing_corners, tables, punit):
    """The unit width and least I0 that meet the lag budget with this pfet unit, or None."""
    low, high = targets["current_range_ua"]
    step = targets["current_step_ua"]
    steps = int(round((high - low) / step))
    currents = [round(low + index * step, 6) * 1e-6 for index in range(steps + 1)]

    def passing(width, current):
        try:
            design = candidate(targets, corners, tables, width, current, punit)
            return design if meets_budget(design, sizing_corners) else None
        except DesignError:
            return None

    # Least passing current of each width, by bisection, since more current only lowers the lag loss
    best = None
    for width in targets["unit_widths_um"]:
        found = passing(width, currents[-1])
        if found is None:
            continue
        low_index, high_index = -1, len(currents) - 1
        while high_index - low_index > 1:
            middle = (low_index + high_index) // 2
            design = passing(width, currents[middle])
            if design is None:
                low_index = middle
            else:
                high_index, found = middle, design
        if best is None or preferred((found.unit.w, found.current), (best.unit.w, best.current)):
            best = found
    return best


def size(targets, corners, sizing_corners, tables, pelgrom, supply):
    """The unit width and least I0 that meet the lag budget, the least pfet unit that holds the supply rows,
    then trim, pattern and predictions.

    supply holds the supply rows' limit and their VDD and VMULT values. Where no pfet unit holds
    them, the largest is kept and the miss is recorded in the design point.
    """
    choices = pfet_candidates(targets)
    if not choices:
        raise DesignError("no pfet source unit to try")
    first = search(targets, corners, sizing_corners, tables, choices[0])
    if first is None:
        raise DesignError(f"no unit width in {targets['unit_widths_um']} meets the {targets['lag_budget_deg']} deg budget "
                          f"with I0 up to {targets['current_range_ua'][1]} uA")

    # Each unit is tried at the width and I0 of the last search, which depend on it only through
    # its conductance at the nominal VMULT; the search is run again for a unit that comes within
    # SEARCH_SLACK_DEG of the row, and the first that holds it is kept
    best, tried = None, []
    for punit in choices:
        try:
            trial = candidate(targets, corners, tables, first.unit.w, first.current, punit)
            lag, where = worst_supply_lag(trial, supply)
        except DesignError as error:
            tried.append((punit, None, str(error)))
            continue
        if lag < supply["limit"] + targets["supply_lag_margin_deg"] - SEARCH_SLACK_DEG:
            tried.append((punit, lag, where))
            continue
        final = search(targets, corners, sizing_corners, tables, punit)
        if final is None:
            tried.append((punit, lag, where))
            continue
        first = final
        lag, where = worst_supply_lag(final, supply)
        tried.append((punit, lag, where))
        if holds_supply(final, supply):
            best = final
            break
    if best is None:
        # None holds: the unit with the largest least lag is kept, and its miss is recorded
        scored = [(-lag, index) for index, (_, lag, _) in enumerate(tried) if lag is not None]
        if not scored:
            raise DesignError("no pfet source unit has an operating point over the supply rows")
        kept = tried[least(scored)[1]][0]
        best = search(targets, corners, sizing_corners, tables, kept)
        if best is None:
            raise DesignError(f"no unit width meets the lag budget with the pfet unit {kept}")
    best.sizing_corners = sizing_corners
    best.supply = supply
    best.tried = tried
    best.supply_worst = worst_supply_lag(best, supply)

    # Trim device, as whole pfet units at the nominal trim voltage, from the measured Pelgrom coefficients
    pelgrom = {"nfet": pelgrom.vth("nfet", best.unit.l), "pfet": pelgrom.vth("pfet", best.punit.l)}
    sigma = max(best.error_sigma(corner, pelgrom) for corner in corners)
    need = trim_need(best, supply, sigma)
    units = trim_units(best, need, supply)
    best.trim = {"units": units, "error_sigma_ua": sigma * 1e6, "surplus_ua": need["surplus"] * 1e6,
                 "surplus_at": list(need["surplus_at"]), "deficit_ua": need["deficit"] * 1e6,
                 "deficit_at": list(need["deficit_at"]), "shed_need_ua": need["shed"] * 1e6,
                 "add_need_ua": need["add"] * 1e6, "sigmas": targets["trim_sigmas"], "need": need,
                 "pelgrom_vth_mv_um": {k: round(v * 1e3, 4) for k, v in pelgrom.items()}}

    core = targets.get("pattern_core") or next(size for size in range(3, 99, 2) if size * size - 1 >= best.ratio)
    best.pattern = pattern.common_centroid(best.ratio, core, targets["pattern_ring"])
    pattern.check(best.pattern, best.ratio, targets["pattern_ring"])
    return best


def error_swing(design, supply):
    """Change of the DC error current over the VMULT range at each supply end and corner, in A."""
    low, high = min(supply["vmult"]), max(supply["vmult"])
    return {(corner.name, vdd): design.figures(corner, vdd, high)["error_ua"] * 1e-6
            - design.figures(corner, vdd, low)["error_ua"] * 1e-6
            for corner in design.corners for vdd in supply["vdd"]}
