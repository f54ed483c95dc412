"""Sizing of the capacitance multiplier."""

import dataclasses
import math

import numpy as np
from scipy import optimize

from . import pattern
from .spec import DesignError, typical_corner

# Sweep of the impedance phase over the band
BAND_POINTS = 61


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
    """One candidate design: the unit width and I0 fixed, the rest sized at the typical corner."""

    def __init__(self, targets, corners, tables, unit_width, current):
        self.t, self.corners, self.tables = targets, corners, tables
        self.ratio = int(targets["ratio"])
        self.current = current
        self.vdd = corners[0].vdd
        typical = tables[self.typical_corner().name]
        grid = targets["width_grid_um"]
        drain = targets["drain_v"]
        vmult = targets["vmult"]
        finger = targets["finger_max_um"]

        # Mirror unit
        length = targets["unit_length_um"]
        self.unit = device("nfet", unit_width, length, finger)
        v_a = held(typical, self.unit, current, drain).vgs

        # Cascodes, wide enough to stay saturated at the ends of the VMULT range
        everywhere = list(tables.values())
        low, high = targets["vmult_range"]
        c_length = targets["cascode_length_um"]
        c_limit = targets["cascode_vdsat_max_v"]
        self.ncascode = width_for_vdsat(everywhere, "nfet", c_length, current, low - drain, drain, c_limit, grid, finger)
        self.pcascode = width_for_vdsat(everywhere, "pfet", c_length, current, self.vdd - drain - high, drain, c_limit,
                                        grid, finger)

        # Pfet unit
        p_length = targets["pfet_unit_length_um"]
        self.punit = width_for_vdsat(everywhere, "pfet", p_length, current, drain, 0.0, targets["pfet_vdsat_max_v"],
                                     grid, finger)

        # Bias branch source, a fraction of the pfet unit
        fraction = targets["bias_fraction"]
        self.pbias = device("pfet", max(grid, round(self.punit.w * fraction / grid) * grid), p_length, finger)

        # Cascode bias stacks: a replica of the cascode at the bias current density over a linear-region device
        bias_grid, least = targets["bias_width_grid_um"], targets["bias_width_min_um"]
        vsg_ref = held(typical, self.punit, current, drain).vgs
        self.ntop = Device("nfet", round(max(least, round(self.ncascode.w * fraction / bias_grid) * bias_grid), 3), c_length)
        bias = biased(typical, self.pbias, vsg_ref, self.vdd - drain - v_a).id
        lengths = targets["bias_lengths_um"]
        for _ in range(3):
            vcasn = drain + typical.diode_vgs("nfet", c_length, self.ntop.w, bias, drain)
            bias = biased(typical, self.pbias, vsg_ref, self.vdd - vcasn).id
        self.nbottom = linear_device(typical, "nfet", lengths, vcasn, drain, bias, least, bias_grid)
        self.ptop = Device("pfet", round(max(least, round(self.pcascode.w * fraction / bias_grid) * bias_grid), 3), c_length)
        vsg = drain + typical.diode_vgs("pfet", c_length, self.ptop.w, bias, drain)
        self.pbottom = linear_device(typical, "pfet", lengths, vsg, drain, bias, least, bias_grid)
        self.vmult = vmult
        self._figures = {}

    def typical_corner(self):
        return typical_corner(self.corners)

    def devices(self):
        return {"MN": self.unit, "MC": self.ncascode, "MP": self.punit, "MPC": self.pcascode, "MPB": self.pbias,
                "MNBT": self.ntop, "MNBB": self.nbottom, "MPBT": self.ptop, "MPBB": self.pbottom}

    def operating_point(self, corner, vmult=None):
        """DC bias of every branch at one corner, solved by fixed-point iteration."""
        table, vdd, i0 = self.tables[corner.name], corner.vdd, self.current
        vmult = self.vmult if vmult is None else vmult
        u, c, p, pc = self.unit, self.ncascode, self.punit, self.pcascode
        d0 = d1 = sp0 = sp1 = self.t["drain_v"]
        vcasn = 0.9
        v_a = 0.6
        for step in range(200):
            vsg_ref = held(table, p, i0, sp0).vgs
            bias = biased(table, self.pbias, vsg_ref, vdd - vcasn).id
            vcasn_new, middle_n = stack(table, self.ntop, self.nbottom, bias)
            # The VCASP branch is sunk by a copy of the VCASN stack, so it carries the same current
            vsg_casp, middle_p = stack(table, self.ptop, self.pbottom, bias)
            vcasp = vdd - vsg_casp
            d0_new = vcasn_new - held(table, c, i0, max(v_a - d0, 0.05), d0).vgs
            d1_new = vcasn_new - held(table, c, i0, vmult - d1, d1).vgs
            v_a_new = held(table, u, i0, d0_new).vgs
            sp0_new = vsg_casp - held(table, pc, i0, max(vdd - sp0 - v_a, 0.05), sp0).vgs
            sp1_new = vsg_casp - held(table, pc, i0, vdd - sp1 - vmult, sp1).vgs
            old = np.array([vcasn, d0, d1, v_a, sp0, sp1])
            new = np.array([vcasn_new, d0_new, d1_new, v_a_new, sp0_new, sp1_new])
            if np.any(new[1:3] <= 0.0) or np.any(new[4:] <= 0.0):
                raise DesignError(f"corner {corner.name}: a cascode bias leaves no drop across a unit device")
            vcasn, d0, d1, v_a, sp0, sp1 = new
            if np.max(np.abs(new - old)) < 1e-6:
                break
        else:
            raise DesignError(f"corner {corner.name}: the bias did not settle")
        return {"vcasn": vcasn, "vcasp": vcasp, "d0": d0, "d1": d1, "v_a": v_a, "sp0": sp0, "sp1": sp1,
                "bias": bias, "bias3": bias, "middle_n": middle_n, "middle_p": middle_p}

    def figures(self, corner):
        """Small-signal model and predicted figures at one corner."""
        if corner.name not in self._figures:
            self._figures[corner.name] = self._figures_at(corner)
        return self._figures[corner.name]

    def _figures_at(self, corner):
        table, op, i0, ratio = self.tables[corner.name], self.operating_point(corner), self.current, self.ratio
        u, c, p, pc = self.unit, self.ncascode, self.punit, self.pcascode
        vdd, vmult = corner.vdd, self.vmult

        sense = held(table, u, i0, op["d0"])
        mirror = held(table, u, i0, op["d1"])
        ncas0 = held(table, c, i0, op["v_a"] - op["d0"], op["d0"])
        ncas1 = held(table, c, i0, vmult - op["d1"], op["d1"])
        pun1 = held(table, p, i0, op["sp1"])
        pcas0 = held(table, pc, i0, vdd - op["sp0"] - op["v_a"], op["sp0"])
        pcas1 = held(table, pc, i0, vdd - op["sp1"] - vmult, op["sp1"])

        # Node A: the gates of all units, the two cascode drains on it, and the wiring
        ca = ((ratio + 1) * sense.cgg + ncas0.capbd + ncas0.cgdo + pcas0.capbd + pcas0.cgdo
              + self.t["wiring_ff"] * 1e-15)
        gout = ratio * (cascode_gout(ncas1, mirror) + cascode_gout(pcas1, pun1))
        mim = self.mim
        c_mim = table.mim_capacitance(mim["w"], mim["l"], mim["units"])
        # The plates' own coupling beyond the kit's model acts as more C
        c = c_mim * (1 + self.t["plate_parasitic_percent"] / 100)

        low, high = (value * 1e3 for value in self.t["band_khz"])
        band = np.geomspace(low, high, BAND_POINTS)
        lags = lag_deg(admittance(band, c, ca, sense.gm, gout, ratio))
        at_ceff = self.t["ceff_frequency_khz"] * 1e3
        ceff = float(np.imag(admittance(at_ceff, c, ca, sense.gm, gout, ratio)) / (2 * math.pi * at_ceff))
        loss = (90 - lags[0]) + (90 - lags[-1])
        supply = (ratio + 2) * i0 + op["bias"] + op["bias3"]
        return {
            "c_mim_pf": c_mim * 1e12, "ceff_pf": ceff * 1e12, "ceff_ratio_1k": ceff / c_mim,
            "lag_low_deg": float(lags[0]), "lag_high_deg": float(lags[-1]), "lag_min_deg": float(lags.min()),
            "budget_used_deg": float(loss), "gm0_us": sense.gm * 1e6, "gm_id": sense.gm_id, "ca_pf": ca * 1e12,
            "gout_ns": gout * 1e9, "v_a": op["v_a"], "v_d0": op["d0"], "v_d1": op["d1"],
            "v_sdp0": op["sp0"], "v_sdp1": op["sp1"], "vcasn": op["vcasn"], "vcasp": op["vcasp"],
            "bias_ua": op["bias"] * 1e6, "supply_ua": supply * 1e6,
            "unit_vdsat": sense.vdsat, "ncascode_vdsat": ncas1.vdsat, "pcascode_vdsat": pcas1.vdsat,
            "punit_vdsat": pun1.vdsat, "unit_gm_id": mirror.gm_id, "punit_gm_id": pun1.gm_id,
        }

    def set_mim(self, mim):
        self.mim = mim
        self._figures = {}

    def error_sigma(self, corner, pelgrom):
        """Sigma of the DC error current of the 19 x I0 source against MN1, from Vth mismatch alone."""
        figures = self.figures(corner)
        u, p = self.unit, self.punit
        sense = pelgrom["nfet"] / math.sqrt(u.w * u.l) * figures["unit_gm_id"]
        source = pelgrom["pfet"] / math.sqrt(p.w * p.l) * figures["punit_gm_id"]
        return self.ratio * self.current * math.sqrt((sense ** 2 + source ** 2) * (1 + 1 / self.ratio))

    def systematic_error(self, corner):
        """Error current from the VMULT swing across the output conductance, at the worse end of the range."""
        figures = self.figures(corner)
        low, high = self.t["vmult_range"]
        return figures["gout_ns"] * 1e-9 * max(abs(low - figures["v_a"]), abs(high - figures["v_a"]))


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


def candidate(targets, corners, tables, unit_width, current):
    design = Sizing(targets, corners, tables, unit_width, current)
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


def size(targets, corners, sizing_corners, tables, pelgrom):
    """The unit width and least I0 that meet the lag budget, then trim, pattern and predictions."""
    low, high = targets["current_range_ua"]
    step = targets["current_step_ua"]
    steps = int(round((high - low) / step))
    currents = [round(low + index * step, 6) * 1e-6 for index in range(steps + 1)]

    def passing(width, current):
        try:
            design = candidate(targets, corners, tables, width, current)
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
    if best is None:
        raise DesignError(f"no unit width in {targets['unit_widths_um']} meets the {targets['lag_budget_deg']} deg budget "
                          f"with I0 up to {high} uA")

    best.sizing_corners = sizing_corners

    # Trim device, as whole pfet units at the nominal trim voltage, from the measured Pelgrom coefficients
    pelgrom = {"nfet": pelgrom.vth("nfet", best.unit.l), "pfet": pelgrom.vth("pfet", best.punit.l)}
    sigma = max(best.error_sigma(corner, pelgrom) for corner in corners)
    systematic = max(best.systematic_error(corner) for corner in corners)
    trim_units = math.ceil((targets["trim_sigmas"] * sigma + systematic) / best.current - 1e-9)
    if not 1 <= trim_units < best.ratio:
        raise DesignError(f"the trim needs {trim_units} units, which the {best.ratio} units of the source cannot hold")
    best.trim = {"units": trim_units, "error_sigma_ua": sigma * 1e6, "systematic_ua": systematic * 1e6,
                 "sigmas": targets["trim_sigmas"], "pelgrom_vth_mv_um": {k: round(v * 1e3, 4) for k, v in pelgrom.items()}}

    core = targets.get("pattern_core") or next(size for size in range(3, 99, 2) if size * size - 1 >= best.ratio)
    best.pattern = pattern.common_centroid(best.ratio, core, targets["pattern_ring"])
    pattern.check(best.pattern, best.ratio, targets["pattern_ring"])
    return best
