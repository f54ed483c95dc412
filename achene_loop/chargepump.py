"""Sizing of the charge pump."""

import dataclasses
import itertools
import math

import numpy as np
from scipy import optimize

from .capmult import Device, biased, held, linear_device, stack, width_for_vdsat
from .spec import DesignError, typical_corner

PORTS = ("VDD", "VSS", "IBIAS", "UP", "DN", "VCTRL", "IMULT")


@dataclasses.dataclass(frozen=True)
class Finger:
    """The fingers of a mirror source that carry one share of the reference current, per of them."""

    kind: str
    w: float
    l: float
    per: int = 1

    def device(self, count):
        return Device(self.kind, round(self.w * count * self.per, 3), self.l, count * self.per)


def instances(multiples=None):
    """Every device of charge_pump: name, class, drain, gate, source, bulk and m."""
    multiples = multiples or {}
    return [row[:6] + (multiples.get(row[1], 1),) for row in [
        # Reference and DOWN source, with their cascodes
        ("MNR", "NR", "NR", "IBIAS", "VSS", "VSS", 1),
        ("MNRC", "NRC", "IBIAS", "VCN", "NR", "VSS", 1),
        ("MND", "NO", "NDS", "IBIAS", "VSS", "VSS", 1),
        ("MNDC", "NOC", "NDD", "VCN", "NDS", "VSS", 1),
        # Copy that sets the UP source's reference
        ("MNP", "NO", "NPS", "IBIAS", "VSS", "VSS", 1),
        ("MNPC", "NOC", "PR", "VCN", "NPS", "VSS", 1),
        ("MPR", "PO", "PRS", "PR", "VDD", "VDD", 1),
        ("MPRC", "POC", "PR", "VCP", "PRS", "VDD", 1),
        ("MPU", "PO", "PUS", "PR", "VDD", "VDD", 1),
        ("MPUC", "POC", "PUD", "VCP", "PUS", "VDD", 1),
        # Bias of the multiplier
        ("MNM", "NM", "NMS", "IBIAS", "VSS", "VSS", 1),
        ("MNMC", "NMC", "IMULT", "VCN", "NMS", "VSS", 1),
        # Cascode bias stacks; the nfet stack's current comes from IBIAS alone, so that no loop can rest at zero
        ("MNX", "NB", "BPX", "IBIAS", "VSS", "VSS", 1),
        ("MPX", "PX", "BPX", "BPX", "VDD", "VDD", 1),
        ("MPB", "PX", "VCN", "BPX", "VDD", "VDD", 1),
        ("MNBT", "NBT", "VCN", "VCN", "XN", "VSS", 1),
        ("MNBB", "NBB", "XN", "VCN", "VSS", "VSS", 1),
        ("MNB", "NB", "VCP", "IBIAS", "VSS", "VSS", 1),
        ("MPBT", "PBT", "VCP", "VCP", "XP", "VDD", 1),
        ("MPBB", "PBB", "XP", "VCP", "VDD", "VDD", 1),
        # Steering switches
        ("MSU", "SP", "VCTRL", "UPB", "PUD", "VDD", 1),
        ("MSUD", "SP", "VDM", "UPT", "PUD", "VDD", 1),
        ("MSD", "SN", "VCTRL", "DNT", "NDD", "VSS", 1),
        ("MSDD", "SN", "VDM", "DNB", "NDD", "VSS", 1),
        # Buffer: nfet pair into a pfet mirror, pfet pair into an nfet mirror
        ("MBN1", "BNI", "BNL", "VCTRL", "BNT", "VSS", 1),
        ("MBN2", "BNI", "VDM", "VDM", "BNT", "VSS", 1),
        ("MBNT", "BNS", "BNT", "BNG", "VSS", "VSS", 1),
        ("MBP3", "BPL", "BNL", "BNL", "VDD", "VDD", 1),
        ("MBP4", "BPL", "VDM", "BNL", "VDD", "VDD", 1),
        ("MBP1", "BPI", "BPL", "VCTRL", "BPT", "VDD", 1),
        ("MBP2", "BPI", "VDM", "VDM", "BPT", "VDD", 1),
        ("MBPT", "BPS", "BPT", "PR", "VDD", "VDD", 1),
        # Gate of the nfet tail: a pfet copy of the pfet tail into an nfet diode
        ("MBPD", "BPD", "BNG", "PR", "VDD", "VDD", 1),
        ("MBND", "BND", "BNG", "BNG", "VSS", "VSS", 1),
        ("MBN3", "BNL", "BPL", "BPL", "VSS", "VSS", 1),
        ("MBN4", "BNL", "VDM", "BPL", "VSS", "VSS", 1),
        # Compensation of the dummy node, one MOS capacitor of each kind
        ("MCN", "CN", "VSS", "VDM", "VSS", "VSS", 1),
        ("MCP", "CP", "VDD", "VDM", "VDD", "VDD", 1),
        # Switch drivers
        ("MIU1N", "IN", "UPB", "UP", "VSS", "VSS", 1),
        ("MIU1P", "IP", "UPB", "UP", "VDD", "VDD", 1),
        ("MIU2N", "IN", "UPT", "UPB", "VSS", "VSS", 1),
        ("MIU2P", "IP", "UPT", "UPB", "VDD", "VDD", 1),
        ("MID1N", "IN", "DNB", "DN", "VSS", "VSS", 1),
        ("MID1P", "IP", "DNB", "DN", "VDD", "VDD", 1),
        ("MID2N", "IN", "DNT", "DNB", "VSS", "VSS", 1),
        ("MID2P", "IP", "DNT", "DNB", "VDD", "VDD", 1),
    ]]


# Shortest length at which the generator can draw several fingers, with gate contacts on one side
FINGER_LENGTH_MIN_UM = 0.26


def _fixed(entry, name, finger_max):
    """A device of the targets as [kind, W, L], and how many copies in parallel make it.

    A device wider than finger_max is split into fingers, or, below the shortest length that
    takes fingers, into copies.
    """
    try:
        kind, width, length = entry
        kind, width, length = str(kind), float(width), float(length)
    except (TypeError, ValueError):
        raise DesignError(f"[charge_pump] {name} must be [kind, W, L], not {entry!r}") from None
    parts = max(1, math.ceil(width / finger_max - 1e-9))
    if parts == 1 or length >= FINGER_LENGTH_MIN_UM:
        return Device(kind, width, length, parts), 1
    return Device(kind, round(width / parts, 3), length, 1), parts


class ChargePump:
    """The charge pump at a chosen nfet and pfet source finger."""

    def __init__(self, targets, corners, tables, pelgrom, icp, i0, nfinger, pfinger, pcount):
        self.t, self.corners, self.tables, self.pelgrom = targets, corners, tables, pelgrom
        self.ibias = targets["ibias_ua"] * 1e-6
        self.count = targets["reference_fingers"]
        self.share = self.ibias / self.count
        self.icp, self.i0 = icp, i0
        self.out = self._fingers(icp, "Icp")
        self.multiplier = self._fingers(i0, "I0")
        self.nfinger, self.pfinger = nfinger, pfinger
        self.pcount = pcount
        self.bias_fingers = targets["bias_fingers"]
        self._figures = {}
        self._size_rest()

    def _fingers(self, current, name):
        return whole_fingers(current, self.share, name)

    def typical(self):
        return self.tables[typical_corner(self.corners).name]

    def _size_rest(self):
        t, every = self.t, list(self.tables.values())
        low, high = t["vctrl_range"]
        grid, finger_max = t["width_grid_um"], t["finger_max_um"]
        length = t["cascode_length_um"]
        limit = t["cascode_vdsat_max_v"]
        drain_n, drain_p = t["drain_n_v"], t["drain_p_v"]
        switch = t["switch_drop_v"]
        vdd = typical_corner(self.corners).vdd

        # Cascodes per share of the reference current, saturated at the ends of the control range
        n_cascode = width_for_vdsat(every, "nfet", length, self.share, low - switch - drain_n, drain_n, limit, grid, 1e9)
        self.ncascode = Finger("nfet", n_cascode.w, length)
        pshare = self.icp / self.pcount
        p_cascode = width_for_vdsat(every, "pfet", length, pshare, vdd - high - switch - drain_p, drain_p, limit, grid, 1e9)
        self.pcascode = Finger("pfet", p_cascode.w, length)
        self.finger_max = finger_max

        # Bias stacks: a cascode replica at the bias current over a linear-region device
        typical = self.typical()
        lengths, least, bias_grid = t["bias_lengths_um"], t["bias_width_min_um"], t["bias_width_grid_um"]
        self.nbias_current = self.pbias_current = self.bias_fingers * self.share
        scale_n = self.pbias_current / self.share
        self.ntop = Device("nfet", round(max(least, round(self.ncascode.w * scale_n / bias_grid) * bias_grid), 3), length)
        vcn = drain_n + typical.diode_vgs("nfet", length, self.ntop.w, self.pbias_current, drain_n)
        self.nbottom = linear_device(typical, "nfet", lengths, vcn, drain_n, self.pbias_current, least, bias_grid)
        scale_p = self.nbias_current / pshare
        self.ptop = Device("pfet", round(max(least, round(self.pcascode.w * scale_p / bias_grid) * bias_grid), 3), length)
        vsg = drain_p + typical.diode_vgs("pfet", length, self.ptop.w, self.nbias_current, drain_p)
        self.pbottom = linear_device(typical, "pfet", lengths, vsg, drain_p, self.nbias_current, least, bias_grid)

        # Buffer tails, the pfet one from the pfet mirror's gate and the nfet one through a diode;
        # they join the device list once sized
        self.tails_sized = False
        op = self.operating_point(typical_corner(self.corners), t["vctrl"])
        tail = t["buffer_tail_ua"] * 1e-6
        length = t["buffer_tail_length_um"]
        ratio = t["buffer_diode_ratio"]
        self.ptail = self._sized_for(typical, "pfet", length, op["vsg_p"], 0.3, tail)
        self.pdiode = Device("pfet", round(self.ptail.w / ratio, 3), length, 1)
        self.ndiode = self._sized_for(typical, "nfet", length, None, None, tail / ratio)
        self.ntail = Device("nfet", round(self.ndiode.w * ratio, 3), length,
                            max(1, math.ceil(self.ndiode.w * ratio / self.finger_max - 1e-9)))
        self.tails_sized = True
        self._figures = {}

    def _sized_for(self, table, kind, length, vgs, vds, current):
        """A device on the width grid that carries the current at this VGS and VDS, or as a diode with no VGS given."""
        grid = self.t["width_grid_um"]
        width = grid
        for _ in range(30):
            fingers = max(1, math.ceil(width / self.finger_max - 1e-9))
            if vgs is None:
                target = self.t["buffer_diode_vgs_v"]
                density = table.at(kind, length, width, target, target, 0.0, fingers).id / width
            else:
                density = table.at(kind, length, width, vgs, vds, 0.0, fingers).id / width
            width = max(grid, round(current / density / grid) * grid)
        return Device(kind, round(width, 3), length, max(1, math.ceil(width / self.finger_max - 1e-9)))

    def fixed(self):
        """The devices that the targets size, each with its count of copies."""
        t = self.t
        names = {"PX": "bias_pfet", "SP": "switch_pfet", "SN": "switch_nfet", "BNI": "buffer_nfet_pair",
                 "BPI": "buffer_pfet_pair", "BNL": "buffer_nfet_load", "BPL": "buffer_pfet_load",
                 "CN": "capacitor_nfet", "CP": "capacitor_pfet", "IN": "inverter_nfet", "IP": "inverter_pfet"}
        return {name: _fixed(t[key], key, self.finger_max) for name, key in names.items()}

    def multiples(self):
        return {name: count for name, (_, count) in self.fixed().items() if count > 1}

    def devices(self):
        casc = lambda finger, count: Device(finger.kind, round(finger.w * count, 3), finger.l,
                                            max(1, math.ceil(finger.w * count / self.finger_max - 1e-9)))
        fixed = {name: device for name, (device, _) in self.fixed().items()}
        return {
            "NR": self.nfinger.device(self.count), "NRC": casc(self.ncascode, self.count),
            "NO": self.nfinger.device(self.out), "NOC": casc(self.ncascode, self.out),
            "PO": self.pfinger.device(self.pcount), "POC": casc(self.pcascode, self.pcount),
            "NM": self.nfinger.device(self.multiplier), "NMC": casc(self.ncascode, self.multiplier),
            "NBT": self.ntop, "NBB": self.nbottom,
            "NB": self.nfinger.device(self.bias_fingers), "PBT": self.ptop, "PBB": self.pbottom,
        } | fixed | self.tail_devices()

    def tail_devices(self):
        if not self.tails_sized:
            return {}
        return {"BNS": self.ntail, "BPS": self.ptail, "BND": self.ndiode, "BPD": self.pdiode}

    def operating_point(self, corner, vctrl, vdd=None):
        """DC bias of the mirrors at one corner with VCTRL held, by fixed-point iteration."""
        table = self.tables[corner.name]
        vdd = corner.vdd if vdd is None else vdd
        devices = self.devices()
        nr, no, po = devices["NR"], devices["NO"], devices["PO"]
        nrc, noc, poc = devices["NRC"], devices["NOC"], devices["POC"]
        nb = devices["NB"]
        switch = self.t["switch_drop_v"]
        d_r = d_d = d_p = self.t["drain_n_v"]
        s_r = s_u = self.t["drain_p_v"]
        vgs_r, vsg_p, v_pr = 0.6, 0.9, 0.9
        for _ in range(200):
            vgs_r_new = held(table, nr, self.ibias, d_r).vgs
            idn = biased(table, no, vgs_r_new, d_d).id
            ip = biased(table, no, vgs_r_new, d_p).id
            vsg_p_new = held(table, po, ip, s_r).vgs
            iup = biased(table, po, vsg_p_new, s_u).id
            bias_p = biased(table, nb, vgs_r_new, 0.6).id
            bias_n = bias_p
            vcn, middle_n = stack(table, self.ntop, self.nbottom, bias_n)
            vsg_cp, middle_p = stack(table, self.ptop, self.pbottom, bias_p)
            v_pr = vdd - vsg_p_new
            d_r_new = vcn - held(table, nrc, self.ibias, max(vgs_r_new - d_r, 0.05), d_r).vgs
            d_d_new = vcn - held(table, noc, idn, max(vctrl - switch - d_d, 0.05), d_d).vgs
            d_p_new = vcn - held(table, noc, ip, max(v_pr - d_p, 0.05), d_p).vgs
            s_r_new = vsg_cp - held(table, poc, ip, max(vdd - s_r - v_pr, 0.05), s_r).vgs
            s_u_new = vsg_cp - held(table, poc, iup, max(vdd - s_u - vctrl - switch, 0.05), s_u).vgs
            old = np.array([vgs_r, vsg_p, d_r, d_d, d_p, s_r, s_u])
            new = np.array([vgs_r_new, vsg_p_new, d_r_new, d_d_new, d_p_new, s_r_new, s_u_new])
            if np.any(new[2:] <= 0.0):
                raise DesignError(f"corner {corner.name}: a cascode bias leaves no drop across a source at VCTRL {vctrl} V")
            vgs_r, vsg_p, d_r, d_d, d_p, s_r, s_u = new
            if np.max(np.abs(new - old)) < 1e-7:
                break
        else:
            raise DesignError(f"corner {corner.name}: the charge pump's bias did not settle")
        return {"vgs_r": vgs_r, "vsg_p": vsg_p, "vcn": vcn, "vcp": vdd - vsg_cp, "d_r": d_r, "d_d": d_d, "d_p": d_p,
                "s_r": s_r, "s_u": s_u, "idn": idn, "iup": iup, "ip": ip, "bias_n": bias_n, "bias_p": bias_p,
                "middle_n": middle_n, "middle_p": middle_p}

    def figures(self, corner):
        if corner.name not in self._figures:
            self._figures[corner.name] = self._figures_at(corner)
        return self._figures[corner.name]

    def sigma(self, corner, op=None):
        """Sigma of the UP/DOWN mismatch in % of Icp, from the four devices that the two currents do not share."""
        table = self.tables[corner.name]
        op = op or self.operating_point(corner, self.t["vctrl"])
        devices = self.devices()
        no, po = devices["NO"], devices["PO"]
        parts = []
        for device, current, vds in ((no, op["idn"], op["d_d"]), (no, op["ip"], op["d_p"]),
                                     (po, op["ip"], op["s_r"]), (po, op["iup"], op["s_u"])):
            gm_id = held(table, device, current, vds).gm_id
            parts.append(gm_id * self.pelgrom.sigma_vth(device.kind, device.w, device.l))
        return 100 * math.sqrt(sum(part ** 2 for part in parts))

    def _figures_at(self, corner):
        t = self.t
        op = self.operating_point(corner, t["vctrl"])
        icp = (op["iup"] + op["idn"]) / 2
        low, high = t["vctrl_range"]
        ends = [self.operating_point(corner, vctrl) for vctrl in (low, high)]
        table = self.tables[corner.name]
        devices = self.devices()
        vdd = corner.vdd
        supply = op["ip"] + op["iup"] + 2 * op["bias_n"] + op["bias_p"]
        tails = self.tails(table, op, t["vctrl"], vdd)
        return {
            "icp_ua": icp * 1e6, "iup_ua": op["iup"] * 1e6, "idn_ua": op["idn"] * 1e6,
            "systematic_pct": 100 * abs(op["iup"] - op["idn"]) / icp,
            "range_pct": 100 * max(abs(end["iup"] - end["idn"]) for end in ends) / icp,
            "mismatch_sigma_pct": self.sigma(corner, op),
            "vcn": op["vcn"], "vcp": op["vcp"], "v_ibias": op["vgs_r"], "v_pr": vdd - op["vsg_p"],
            "drain_n": op["d_d"], "drain_p": op["s_u"],
            "source_vdsat_n": held(table, devices["NO"], op["idn"], op["d_d"]).vdsat,
            "source_vdsat_p": held(table, devices["PO"], op["iup"], op["s_u"]).vdsat,
            "buffer_tail_n_ua": tails[0] * 1e6, "buffer_tail_p_ua": tails[1] * 1e6, "buffer_diode_ua": tails[2] * 1e6,
            "supply_ua": (supply + sum(tails) + self.ibias) * 1e6,
        }

    def tails(self, table, op, vctrl=None, vdd=1.8):
        """Tail currents of the nfet and the pfet pair with VCTRL on both inputs, and the diode branch's current.

        A tail leaves saturation where its pair cannot pass its current, so each tail's drain is
        solved against its pair at the given VCTRL; with none given, both tails are taken saturated.
        """
        diode = biased(table, self.pdiode, op["vsg_p"], 1.0).id
        vgs = table.diode_vgs("nfet", self.ndiode.l, self.ndiode.w, diode, 0.0, self.ndiode.nf)
        if vctrl is None:
            return biased(table, self.ntail, vgs, 0.3).id, biased(table, self.ptail, op["vsg_p"], 0.3).id, diode
        pair_n, pair_p = self.devices()["BNI"], self.devices()["BPI"]
        top = float(table.vsb[-1])

        def balance_n(drop):
            pair = table.at("nfet", pair_n.l, pair_n.w, vctrl - drop, 0.5, min(drop, top), pair_n.nf).id
            return biased(table, self.ntail, vgs, drop).id - 2 * pair

        def balance_p(drop):
            pair = table.at("pfet", pair_p.l, pair_p.w, vdd - drop - vctrl, 0.5, min(drop, top), pair_p.nf).id
            return biased(table, self.ptail, op["vsg_p"], drop).id - 2 * pair

        currents = []
        for balance, tail, gate, span in ((balance_n, self.ntail, vgs, vctrl), (balance_p, self.ptail, op["vsg_p"], vdd - vctrl)):
            drop = optimize.brentq(balance, 1e-3, span - 1e-3, xtol=1e-6)
            currents.append(biased(table, tail, gate, drop).id)
        return currents[0], currents[1], diode

    def buffer_range(self, corner, vdd):
        """Lowest VCTRL at which the nfet pair's tail is saturated, and highest for the pfet pair's, at a supply."""
        table = self.tables[corner.name]
        op = self.operating_point(corner, self.t["vctrl"], vdd)
        devices = self.devices()
        tail_n, tail_p, _ = self.tails(table, op)
        pair_n, pair_p = devices["BNI"], devices["BPI"]
        # At each end of its range a pair's source sits one Vdsat of its tail from the rail
        drop_n = held(table, self.ntail, tail_n, 0.3).vdsat
        drop_p = held(table, self.ptail, tail_p, 0.3).vdsat
        lowest = held(table, pair_n, tail_n / 2, 0.3, drop_n).vgs + drop_n
        highest = vdd - held(table, pair_p, tail_p / 2, 0.3, drop_p).vgs - drop_p
        return lowest, highest


def whole_fingers(current, share, name):
    """The count of reference fingers that carry a current; a current off that grid is refused."""
    count = current / share
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise DesignError(f"{name} = {current * 1e6:g} uA is not a whole number of {share * 1e6:g} uA reference fingers")
    return int(round(count))


def pfinger_counts(targets):
    """Finger counts that the pfet sources may take; one more finger of the same size feeds the nfet bias stack."""
    counts = targets["pfet_fingers"]
    if not isinstance(counts, list) or not counts or any(not isinstance(count, int) or count < 1 for count in counts):
        raise DesignError(f"[charge_pump] pfet_fingers must list whole numbers of at least 1, not {counts!r}")
    return counts


def source_candidates(targets, tables, pelgrom, kind, current, count, cold, hot, drain, pers=(1,)):
    """(area, worst variance at each cold corner, finger) of each source finger within the Vdsat limit."""
    found = []
    limit = drain - targets["source_vdsat_margin_v"]
    for length, width, per in itertools.product(
            targets["source_lengths_um"],
            np.arange(targets["source_finger_min_um"], targets["finger_max_um"] + 1e-9, targets["width_grid_um"]), pers):
        finger = Finger(kind, round(float(width), 3), length, per)
        device = finger.device(count)
        try:
            if any(held(tables[corner.name], device, current, drain).vdsat > limit for corner in hot):
                continue
            variances = [(held(tables[corner.name], device, current, drain).gm_id
                          * pelgrom.sigma_vth(kind, device.w, device.l)) ** 2 for corner in cold]
        except DesignError:
            continue
        found.append((device.w * device.l, variances, finger))
    if not found:
        raise DesignError(f"no {kind} source finger keeps Vdsat under {limit:.3f} V at the hot corners")
    return found


def worst_variance(nfet, pfet):
    """The largest variance of the four devices over the cold corners, two of each kind, corner by corner."""
    return max(2 * n + 2 * p for n, p in zip(nfet, pfet, strict=True))


def size(targets, corners, tables, pelgrom, icp, i0):
    """The least gate area of the four devices that set the mismatch, within its sigma at the cold corners."""
    cold = [corner for corner in corners if corner.temp == min(one.temp for one in corners)]
    hot = [corner for corner in corners if corner.temp == max(one.temp for one in corners)]
    target = (targets["mismatch_limit_pct"] - targets["systematic_max_pct"]) / targets["mismatch_sigmas"] / 100
    share = targets["ibias_ua"] * 1e-6 / targets["reference_fingers"]
    out = whole_fingers(icp, share, "Icp")
    pers = targets["nfet_fingers_per_share"]
    if not isinstance(pers, list) or not pers or any(not isinstance(per, int) or per < 1 for per in pers):
        raise DesignError(f"[charge_pump] nfet_fingers_per_share must list whole numbers of at least 1, not {pers!r}")
    ncand = source_candidates(targets, tables, pelgrom, "nfet", icp, out, cold, hot, targets["drain_n_v"], pers)
    pcand = [(count, one) for count in pfinger_counts(targets)
             for one in source_candidates(targets, tables, pelgrom, "pfet", icp, count, cold, hot, targets["drain_p_v"])]

    # Gate area of the whole nfet mirror and the two pfet sources, against the variance of the four at each cold corner
    fingers = targets["reference_fingers"] + 2 * out + whole_fingers(i0, share, "I0")
    best = None
    for narea, nvar, nfinger in ncand:
        for count, (parea, pvar, pfinger) in pcand:
            worst = worst_variance(nvar, pvar)
            area = narea / out * fingers + 2 * parea
            if worst <= target ** 2 and (best is None or area < best[0] - 1e-9):
                best = (area, nfinger, pfinger, math.sqrt(worst), count)
    if best is None:
        raise DesignError(f"no source fingers in the targets reach a mismatch sigma of {100 * target:.3f} % at the cold corners")
    design = ChargePump(targets, corners, tables, pelgrom, icp, i0, best[1], best[2], best[4])
    design.sigma_target_pct = 100 * target
    design.sizing_sigma_pct = 100 * best[3]
    design.cold, design.hot = cold, hot
    return design


def record(design, corners):
    """The charge pump's part of the design point, with its predictions and the rows they miss."""
    t = design.t
    low, high = t["vdd_range"]
    predictions = {}
    for corner in corners:
        figures = {key: round(float(value), 6) for key, value in design.figures(corner).items()}
        lowest, highest = design.buffer_range(corner, low)
        figures |= {"buffer_low_v": round(lowest, 4), "buffer_high_v": round(highest, 4)}
        predictions[corner.name] = figures
    misses = []
    for name, figures in predictions.items():
        if figures["systematic_pct"] >= t["systematic_max_pct"]:
            misses.append(f"systematic mismatch at {name}: predicted {figures['systematic_pct']:.3f} %, under {t['systematic_max_pct']}")
        if figures["range_pct"] > 5:
            misses.append(f"mismatch_range at {name}: predicted {figures['range_pct']:.3f} %, at most 5")
        if figures["buffer_low_v"] > figures["buffer_high_v"]:
            misses.append(f"buffer at {name} and VDD = {low} V: from {figures['buffer_high_v']:.3f} to "
                          f"{figures['buffer_low_v']:.3f} V of VCTRL neither input pair has its tail in saturation")
    cold = [corner.name for corner in design.cold]
    return {
        "cell": "charge_pump",
        "ports": list(PORTS),
        "icp_ua": round(design.icp * 1e6, 6),
        "ibias_ua": t["ibias_ua"],
        "imult_ua": round(design.i0 * 1e6, 6),
        "fingers": {"reference": design.count, "output": design.out, "multiplier": design.multiplier,
                    "pfet": design.pcount, "bias": design.bias_fingers},
        "sigma_target_pct": round(design.sigma_target_pct, 6),
        "sigma_cold_pct": round(max(predictions[name]["mismatch_sigma_pct"] for name in cold), 6),
        "pelgrom_vth_mv_um": {kind: round(design.pelgrom.vth(kind, finger.l) * 1e3, 4)
                              for kind, finger in (("nfet", design.nfinger), ("pfet", design.pfinger))},
        "devices": {name: device.as_dict() for name, device in design.devices().items()},
        "instances": [dict(zip(("name", "class", "drain", "gate", "source", "bulk", "m"), row))
                      for row in instances(design.multiples())],
        "prediction": predictions,
        "misses": misses,
    }
