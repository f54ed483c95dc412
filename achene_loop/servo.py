"""The DC servo: a slow integrator from VCTRL - VMULT to the multiplier's TRIM input."""

import math

from scipy import optimize

from .capmult import Device, biased, fingers, held
from .spec import DesignError

PORTS = ("VDD", "VSS", "IBIAS", "VCTRL", "VMULT", "TRIM")
BOLTZMANN_OVER_Q = 8.617333e-5
# Weak-inversion saturation: the drain current is within 2 % of its saturated value 4 kT/q above the source
SATURATION_KT = 4
# A tail that passes this share of its saturated current counts as conducting
CONDUCTING_SHARE = 0.1


def instances(t, split):
    """Every device of dc_servo: name, class, drain, gate, source, bulk and m."""
    dump = split - 1
    ratio = t["boost_ratio"]
    return [
        # Bias: IBIAS to a pfet diode (BP), and one pfet unit of it to an nfet diode (BN)
        ("MB1", "BNU", "BP", "IBIAS", "VSS", "VSS", t["bias_n_units"]),
        ("MB2", "BPU", "BP", "BP", "VDD", "VDD", t["bias_p_diode_units"]),
        ("MB3", "BPU", "BN", "BP", "VDD", "VDD", 1),
        ("MB4", "BNU", "BN", "BN", "VSS", "VSS", 1),
        # nfet transconductor, folded to both rails: the VMULT side's current is mirrored into TRIM and
        # the VCTRL side's out of it. Each pfet diode is closed through an nfet follower, so that its
        # drain sits a VGS above its gate and the pair keeps its drop at VDD = 1.62 V, VCTRL = 1.4 V.
        ("MTN", "BNU", "TN", "BN", "VSS", "VSS", t["tail_units"]),
        ("MIN1", "IN", "LP1", "VMULT", "TN", "VSS", 1),
        ("MIN1D", "IN", "VDD", "VMULT", "TN", "VSS", dump),
        ("MIN2", "IN", "LP2", "VCTRL", "TN", "VSS", 1),
        ("MIN2D", "IN", "VDD", "VCTRL", "TN", "VSS", dump),
        ("MLP1", "LP", "LP1", "GP1", "VDD", "VDD", 1),
        ("MF1", "SF", "VDD", "LP1", "GP1", "VSS", 1),
        ("MFS1", "BNU", "GP1", "BN", "VSS", "VSS", 1),
        ("MLP2", "LP", "TRIM", "GP1", "VDD", "VDD", 1),
        ("MLP3", "LP", "LP2", "GP2", "VDD", "VDD", 1),
        ("MF2", "SF", "VDD", "LP2", "GP2", "VSS", 1),
        ("MFS2", "BNU", "GP2", "BN", "VSS", "VSS", 1),
        ("MLP4", "LP", "NF", "GP2", "VDD", "VDD", 1),
        ("MLN3", "LN", "NF", "NF", "VSS", "VSS", 1),
        ("MLN4", "LN", "TRIM", "NF", "VSS", "VSS", 1),
        # pfet transconductor, folded the same way: the VCTRL side's current into TRIM, the VMULT
        # side's out of it
        ("MTP", "BPU", "TP", "BP", "VDD", "VDD", t["tail_units"]),
        ("MIP1", "IP", "LN1", "VMULT", "TP", "VDD", 1),
        ("MIP1D", "IP", "VSS", "VMULT", "TP", "VDD", dump),
        ("MIP2", "IP", "LN2", "VCTRL", "TP", "VDD", 1),
        ("MIP2D", "IP", "VSS", "VCTRL", "TP", "VDD", dump),
        ("MLN1", "LN", "LN1", "LN1", "VSS", "VSS", 1),
        ("MLN2", "LN", "TRIM", "LN1", "VSS", "VSS", 1),
        ("MLN5", "LN", "LN2", "LN2", "VSS", "VSS", 1),
        ("MLN6", "LN", "PF", "LN2", "VSS", "VSS", 1),
        ("MLP5", "LP", "PF", "PF", "VDD", "VDD", 1),
        ("MLP6", "LP", "TRIM", "PF", "VDD", "VDD", 1),
        # Integrating capacitor, a pfet to VDD, since the trim pfet's gate is held against VDD
        ("MCI", "CI", "VDD", "TRIM", "VDD", "VDD", 1),
        # Clamp: two pfet diodes below VDD set CH, and a pfet from TRIM conducts above CH + VSG
        ("MH1", "BPU", "H1", "H1", "VDD", "VDD", 1),
        ("MH2", "CH", "CH", "CH", "H1", "VDD", 1),
        ("MH3", "BNU", "CH", "BN", "VSS", "VSS", 1),
        ("MHC", "HC", "VSS", "CH", "TRIM", "VDD", 1),
        # Boost decisions: a second transconductor of the same form as the first, with whole pairs
        # at nA, so that the junctions that weigh on the first when hot are a small part of it
        ("MTQ", "BNU", "QT", "BN", "VSS", "VSS", t["decision_tail_units"]),
        ("MQN1", "QNI", "QA1", "VMULT", "QT", "VSS", 1),
        ("MQN2", "QNI", "QA2", "VCTRL", "QT", "VSS", 1),
        ("MQP1", "QPL", "QA1", "QG1", "VDD", "VDD", 1),
        ("MQF1", "SF", "VDD", "QA1", "QG1", "VSS", 1),
        ("MQG1", "BNU", "QG1", "BN", "VSS", "VSS", 1),
        ("MQP2", "QPL", "QA2", "QG2", "VDD", "VDD", 1),
        ("MQF2", "SF", "VDD", "QA2", "QG2", "VSS", 1),
        ("MQG2", "BNU", "QG2", "BN", "VSS", "VSS", 1),
        ("MQP3", "QPL", "QNF", "QG2", "VDD", "VDD", 1),
        ("MQL3", "QNL", "QNF", "QNF", "VSS", "VSS", 1),
        ("MTR", "BPU", "RT", "BP", "VDD", "VDD", t["decision_tail_units"]),
        ("MRP1", "QPI", "RA1", "VMULT", "RT", "VDD", 1),
        ("MRP2", "QPI", "RA2", "VCTRL", "RT", "VDD", 1),
        ("MRL1", "QNL", "RA1", "RA1", "VSS", "VSS", 1),
        ("MRL2", "QNL", "RA2", "RA2", "VSS", "VSS", 1),
        ("MRL3", "QNL", "RPF", "RA2", "VSS", "VSS", 1),
        ("MRP3", "QPL", "RPF", "RPF", "VDD", "VDD", 1),
        # Boost up: copies of the decision currents that rise with VMULT (QA1's and RPF's) against ratio
        # times those that rise with VCTRL (QNF's and RA1's); XU goes high past the trip and an
        # inverter switches a source into TRIM
        ("MUA", "QPL", "XU", "QG1", "VDD", "VDD", 1),
        ("MUB", "QPL", "XU", "RPF", "VDD", "VDD", 1),
        ("MUC", "QNL", "XU", "QNF", "VSS", "VSS", ratio),
        ("MUD", "QNL", "XU", "RA1", "VSS", "VSS", ratio),
        ("MRI", "IVP", "RD", "XU", "VDD", "VDD", 1),
        ("MRJ", "IVN", "RD", "XU", "VSS", "VSS", 1),
        ("MRS", "SWP", "TRIM", "RD", "RS", "VDD", 1),
        ("MRK", "BPU", "RS", "BP", "VDD", "VDD", t["bias_p_diode_units"]),
        # Boost down: ratio times the VMULT currents against the VCTRL ones; XD goes low past the trip
        ("MDA", "QPL", "XD", "QG1", "VDD", "VDD", ratio),
        ("MDB", "QPL", "XD", "RPF", "VDD", "VDD", ratio),
        ("MDC", "QNL", "XD", "QNF", "VSS", "VSS", 1),
        ("MDD", "QNL", "XD", "RA1", "VSS", "VSS", 1),
        ("MQI", "IVP", "QB", "XD", "VDD", "VDD", 1),
        ("MQJ", "IVN", "QB", "XD", "VSS", "VSS", 1),
        ("MQS", "SWN", "TRIM", "QB", "QS", "VSS", 1),
        ("MQK", "BNU", "QS", "IBIAS", "VSS", "VSS", t["boost_units"]),
    ]


def _device(entry, finger_max=None):
    kind, width, length = entry
    count = fingers(width, finger_max) if finger_max else 1
    return Device(kind, float(width), float(length), count)


def thermal_voltage(corner):
    return BOLTZMANN_OVER_Q * (corner.temp + 273.15)


class Servo:
    """dc_servo at one split of its input devices and one width of its signal path."""

    def __init__(self, targets, tables, pump, capmult, loop, split, width=None):
        self.t, self.tables, self.pump, self.capmult, self.loop = targets, tables, pump, capmult, loop
        self.split = split
        t = targets
        self.width = t["offset_widths_um"][0] if width is None else width
        self.classes = {name: _device(t[key]) for name, key in (
            ("BNU", "bias_nfet"), ("BPU", "bias_pfet"), ("SF", "follower_nfet"), ("CH", "clamp_diode"),
            ("HC", "clamp_pfet"), ("IVP", "inverter_pfet"), ("IVN", "inverter_nfet"), ("SWN", "switch_nfet"),
            ("SWP", "switch_pfet"))}
        # Signal path: nfets at the width, pfets wider by the ratio of the Pelgrom coefficients' squares
        length, ratio, finger = t["offset_length_um"], t["pfet_width_ratio"], t["finger_max_um"]
        for name, kind, scale in (("IN", "nfet", 1), ("LN", "nfet", 1), ("IP", "pfet", ratio), ("LP", "pfet", ratio)):
            self.classes[name] = _device((kind, self.width * scale, length), finger)
        # The decision transconductor's inputs and loads
        for name, key in (("QNI", "decision_input_nfet"), ("QPI", "decision_input_pfet"), ("QNL", "decision_load_nfet"),
                          ("QPL", "decision_load_pfet")):
            self.classes[name] = _device(t[key])
        kind, width, length = t["capacitor_pfet"]
        self.classes["CI"] = Device(kind, float(width), float(length), fingers(width, t["capacitor_finger_um"]))

    def devices(self):
        return dict(self.classes)

    def instances(self):
        return instances(self.t, self.split)

    def _unit(self, name):
        return self.classes[name]

    def gate_area(self):
        """Gate area of the signal path's devices, inputs' dump parts included, in um2."""
        counts = {"IN": 2 * self.split, "IP": 2 * self.split, "LP": 6, "LN": 6}
        return sum(self.classes[name].w * self.classes[name].l * count for name, count in counts.items())

    def bias(self, corner, vdd=None):
        """Bias currents and gate voltages at one corner."""
        table = self.tables[corner.name]
        vdd = corner.vdd if vdd is None else vdd
        t = self.t
        bnu, bpu = self._unit("BNU"), self._unit("BPU")
        v_ibias = self.pump.figures(corner)["v_ibias"]
        units = t["bias_n_units"]
        i1 = units * biased(table, bnu, v_ibias, 0.6).id
        diode_units = t["bias_p_diode_units"]
        vsg_bp = table.diode_vgs("pfet", bpu.l, bpu.w * diode_units, i1, 0.0, diode_units)
        i2 = biased(table, bpu, vsg_bp, 0.6).id
        vgs_bn = table.diode_vgs("nfet", bnu.l, bnu.w, i2)
        return {"v_ibias": v_ibias, "i1": i1, "vsg_bp": vsg_bp, "i2": i2, "vgs_bn": vgs_bn, "vdd": vdd,
                "boost_down": t["boost_units"] * biased(table, bnu, v_ibias, 0.3).id,
                "boost_up": t["bias_p_diode_units"] * biased(table, bpu, vsg_bp, 0.3).id}

    def _pair(self, table, kind, span, tail_gate, decision=False):
        key = (id(table), kind, round(span, 9), round(tail_gate, 9), decision)
        cache = self.__dict__.setdefault("_pairs", {})
        if key not in cache:
            cache[key] = self._solve_pair(table, kind, span, tail_gate, decision)
        return cache[key]

    def _solve_pair(self, table, kind, span, tail_gate, decision):
        """One transconductor with both inputs at one voltage: its tail, drop and signal part.

        span is the voltage from the tail's rail to the inputs (vin for the nfet pair, VDD - vin
        for the pfet pair). The tail's drop is solved against the pair, so a pair near its rail
        carries less than its tail's saturated current, and none at all past it. The pair's body
        effect is read up to the tables' last VSB.
        """
        t = self.t
        split = 1 if decision else self.split
        tail = self._unit("BNU" if kind == "nfet" else "BPU")
        tail = Device(tail.kind, tail.w * t["decision_tail_units" if decision else "tail_units"], tail.l, 1)
        device = self._unit(("QNI" if kind == "nfet" else "QPI") if decision else ("IN" if kind == "nfet" else "IP"))
        pair = Device(device.kind, device.w * split, device.l, device.nf * split)
        top = float(table.vsb[-1])
        saturated = biased(table, tail, tail_gate, 0.6).id
        off = {"tail": 0.0, "gm": 0.0, "gm_id": 0.0, "drop": 0.0, "vgs": 0.0, "saturated": saturated}

        def feed(drop):
            # The parts' source junctions draw on the tail node too, as much as the tail itself when hot
            return (table.current(tail.kind, tail.l, tail.w, tail_gate, drop, 0.0, tail.nf)
                    + 2 * split * self._leak(table, device, drop))

        def balance(drop):
            flowing = table.current(kind, pair.l, pair.w, span - drop, 0.6, min(drop, top), pair.nf)
            return feed(drop) - 2 * flowing

        if span <= 0.02 or balance(1e-3) >= 0:
            # With the whole span across the pair it still carries less than the tail passes at 1 mV
            return off
        drop = optimize.brentq(balance, 1e-3, span - 0.01, xtol=1e-7)
        current = feed(drop)
        if current <= 0:
            return off
        one = held(table, device, current / (2 * split), 0.6, min(drop, top))
        return {"tail": current, "gm": one.gm, "gm_id": one.gm_id, "drop": drop, "vgs": span - drop,
                "saturated": saturated}

    def gm(self, corner, vin, vdd=None, bias=None):
        """gm_s of both transconductors at the output, with both inputs at vin."""
        table = self.tables[corner.name]
        bias = bias or self.bias(corner, vdd)
        n = self._pair(table, "nfet", vin, bias["vgs_bn"])
        p = self._pair(table, "pfet", bias["vdd"] - vin, bias["vsg_bp"])
        return {"tail_n": n["tail"], "tail_p": p["tail"], "gm_n": n["gm"], "gm_p": p["gm"], "gm": n["gm"] + p["gm"],
                "n": n, "p": p}

    def trim_gm(self, corner):
        """g_t: the trim units' transconductance at the nominal trim voltage (the IREF gate)."""
        table = self.tables[corner.name]
        unit = self.capmult["device"]
        device = Device(unit["kind"], unit["w"], unit["l"], unit["nf"])
        one = held(table, device, self.capmult["i0"], self.capmult["trim_vds"])
        return self.capmult["trim_units"] * one.gm, one.vgs

    def c_int(self, corner, vsg):
        table = self.tables[corner.name]
        cap = self._unit("CI")
        return biased(table, cap, vsg, 0.0).cgg

    def r_factor(self, corner):
        return self.loop["ranges"]["r_factor_by_corner"][corner.name]

    def sweep(self):
        low, high = self.t["vctrl_range"]
        steps = int(round((high - low) / self.t["vctrl_step"])) + 1
        return [round(low + k * self.t["vctrl_step"], 6) for k in range(steps)]

    # Operating point at balance

    def _diode(self, table, part, current, vds=None):
        """VGS of a diode-connected device, or of one held at vds, carrying the current.

        A current under what the device passes at the tables' first VGS step, which the junctions
        leave in a hot diode, is taken at that step.
        """
        least = float(table.vgs[1])
        floor = table.current(part.kind, part.l, part.w, least, least if vds is None else vds, 0.0, part.nf)
        if current <= floor:
            return least
        if vds is None:
            return table.diode_vgs(part.kind, part.l, part.w, current, 0.0, part.nf)
        return held(table, part, current, vds).vgs

    def _leak(self, table, part, reverse):
        """Drain junction current of a device at this reverse bias, from the tables.

        The tables give each finger a drain of its own; fingers in a row share every other one.
        """
        top = float(table.vds[-1])
        shared = (part.nf + 1) // 2 / part.nf
        return shared * table.junction(part.kind, part.l, part.w, min(max(reverse, 0.0), top), part.nf)

    def _node(self, table, part, current, vds=None):
        """VGS of a diode fed this current, whose own drain junction takes its share first.

        A diode holds its drain at its gate (vds None) or at a drop that a follower sets; a hot diode
        may settle within a few kT/q of its rail, where its channel is not saturated.
        """
        top = float(table.vds[-1])

        def excess(vgs):
            drop = vgs if vds is None else vds
            drop = min(max(drop, 0.0), top)
            return table.current(part.kind, part.l, part.w, vgs, drop, 0.0, part.nf) + self._leak(table, part, drop) - current

        if excess(0.0) >= 0:
            return 0.0
        return optimize.brentq(excess, 0.0, float(table.vgs[-1]), xtol=1e-6)

    def _gm_id(self, table, part, current):
        """gm/ID of a saturated load at this current; under the tables' first VGS step, its value there."""
        least = biased(table, part, float(table.vgs[1]), 0.3)
        return least.gm_id if current <= least.id else held(table, part, current, 0.3).gm_id

    def _copy(self, table, part, vgs, vds):
        """Channel current of a mirror output at the diode's VGS and its own drop."""
        return table.current(part.kind, part.l, part.w, vgs, min(max(vds, 0.0), float(table.vds[-1])), 0.0, part.nf)

    def balance(self, corner, vin, vdd=None, bias=None):
        """Node voltages, drops and the stray current into TRIM with both inputs at vin.

        The stray current is what the transconductors' mirrors, the drain junctions and the off
        switches and clamp put into TRIM with no input; the offset that cancels it is the
        systematic offset, VMULT - VCTRL = -stray / gm_s.
        """
        table = self.tables[corner.name]
        bias = bias or self.bias(corner, vdd)
        vdd = bias["vdd"]
        kt = thermal_voltage(corner)
        gm = self.gm(corner, vin, bias=bias)
        n, p = gm["n"], gm["p"]
        lp, ln, sf, bnu = self._unit("LP"), self._unit("LN"), self._unit("SF"), self._unit("BNU")
        inp, inn = self._unit("IP"), self._unit("IN")
        _, trim_vsg = self.trim_gm(corner)
        trim = vdd - trim_vsg
        nodes = {"TRIM": trim}
        drops = {}

        # Node voltages: level-shifted pfet diodes LP1 and LP2 and the nfet diode NF of the nfet path,
        # nfet diodes LN1 and LN2 and the pfet diode PF of the pfet path. A path whose pair is off still
        # mirrors what the junctions put into its diodes, so both are followed at every VCTRL.
        i_n = n["tail"] / (2 * self.split)
        i_p = p["tail"] / (2 * self.split)
        top_vsb = float(table.vsb[-1])
        follower = biased(table, bnu, bias["vgs_bn"], 0.6).id
        vsg_lp = self._diode(table, lp, i_n, 0.2)
        for _ in range(2):
            gate = vdd - vsg_lp
            vgs_f = held(table, sf, follower, 0.6, min(gate, top_vsb)).vgs
            vsg_lp = self._diode(table, lp, i_n, max(vsg_lp - vgs_f, 0.0))
        gate = vdd - vsg_lp
        nodes.update({"GP": gate, "LP": gate + vgs_f, "NF": self._diode(table, ln, i_n),
                      "LN": self._diode(table, ln, i_p), "PF": vdd - self._diode(table, lp, i_p)})
        if i_n > 0:
            nodes["TN"] = n["drop"]
            drops.update({"nfet tail MTN": n["drop"], "nfet pair MIN1, MIN2": nodes["LP"] - n["drop"],
                          "pfet diodes MLP1, MLP3": vdd - nodes["LP"], "follower sinks MFS1, MFS2": gate})
        if i_p > 0:
            nodes["TP"] = vdd - p["drop"]
            drops.update({"pfet tail MTP": p["drop"], "pfet pair MIP1, MIP2": vdd - p["drop"] - nodes["LN"]})

        # Stray current into TRIM: each diode carries what flows into its node less its own junction, and
        # its copy carries the current of the same VGS at the copy's drop
        leak_n = lambda part, node: self._leak(table, part, node)          # out of the node, to VSS
        leak_p = lambda part, node: self._leak(table, part, vdd - node)    # into the node, from VDD

        # nfet path: the VMULT side into TRIM through MLP2, the VCTRL side out through MLP4, MLN3 and MLN4
        vsd_diode = vdd - nodes["LP"]
        vgs_lp = self._node(table, lp, i_n + leak_n(inn, nodes["LP"]) - leak_p(lp, nodes["LP"]), vsd_diode)
        into = self._copy(table, lp, vgs_lp, vdd - trim)
        vgs_nf = self._node(table, ln, self._copy(table, lp, vgs_lp, vdd - nodes["NF"]) + leak_p(lp, nodes["NF"]))
        out = self._copy(table, ln, vgs_nf, trim)

        # pfet path: the VMULT side out of TRIM through MLN2, the VCTRL side in through MLN6, MLP5 and MLP6
        vgs_ln = self._node(table, ln, i_p + leak_p(inp, nodes["LN"]))
        out += self._copy(table, ln, vgs_ln, trim)
        vsg_pf = self._node(table, lp, self._copy(table, ln, vgs_ln, nodes["PF"]) + leak_n(ln, nodes["PF"]))
        into += self._copy(table, lp, vsg_pf, vdd - trim)
        nodes.update({"NF": vgs_nf, "LN": vgs_ln, "PF": vdd - vsg_pf})

        # TRIM's own drains: the four mirror outputs, both switches and the clamp
        junctions = (leak_p(lp, trim) * 2 + leak_p(self._unit("SWP"), trim) + leak_p(self._unit("HC"), trim)
                     - leak_n(ln, trim) * 2 - leak_n(self._unit("SWN"), trim))
        swn, swp, hc = self._unit("SWN"), self._unit("SWP"), self._unit("HC")
        switch_n = biased(table, swn, 0.0, min(trim, float(table.vds[-1]))).id
        switch_p = biased(table, swp, 0.0, min(vdd - trim, float(table.vds[-1]))).id
        # The clamp's source is TRIM and its bulk VDD, so its body effect is VDD - TRIM
        clamp = biased(table, hc, max(trim - self.clamp_level(corner, bias), 0.0), min(trim, float(table.vds[-1])),
                       min(vdd - trim, top_vsb)).id
        stray = into - out + junctions + switch_p - switch_n - clamp
        total_gm = gm["gm"]
        return {"nodes": nodes, "drops": drops, "kt": kt, "gm": total_gm, "gm_n": gm["gm_n"], "gm_p": gm["gm_p"],
                "gm_id_n": n["gm_id"], "gm_id_p": p["gm_id"], "i_n": i_n, "i_p": i_p,
                "tail_n": n["tail"], "tail_p": p["tail"], "saturated_n": n["saturated"], "saturated_p": p["saturated"],
                "stray": stray, "junctions": junctions, "switches": switch_p - switch_n, "clamp": clamp,
                "offset": -stray / total_gm if total_gm > 0 else math.inf}

    def clamp_level(self, corner, bias):
        """CH, the clamp's gate: two pfet diodes below VDD carrying the BN unit's current."""
        table = self.tables[corner.name]
        bpu, ch = self._unit("BPU"), self._unit("CH")
        current = biased(table, self._unit("BNU"), bias["vgs_bn"], 0.6).id
        h1 = bias["vdd"] - table.diode_vgs("pfet", bpu.l, bpu.w, current)
        vsb = min(bias["vdd"] - h1, float(table.vsb[-1]))
        # Where the two diodes need more than VDD, the stack starves and MH3 holds CH at VSS
        return max(h1 - table.diode_vgs("pfet", ch.l, ch.w, current, vsb, ch.nf), 0.0)

    def trim_top(self, corner, vdd):
        """The highest TRIM: where the clamp MHC carries the larger boost current, the most that drives TRIM up."""
        table = self.tables[corner.name]
        bias = self.bias(corner, vdd)
        level, hc = self.clamp_level(corner, bias), self._unit("HC")
        top_vsb, drive = float(table.vsb[-1]), max(bias["boost_up"], bias["boost_down"])

        def excess(trim):
            return biased(table, hc, trim - level, min(trim, float(table.vds[-1])), min(vdd - trim, top_vsb)).id - drive

        if excess(vdd) < 0:
            raise DesignError(f"dc_servo at {corner.name}, VDD {vdd:g} V: the clamp never carries the boost current")
        return optimize.brentq(excess, level, vdd, xtol=1e-6)

    def decision_drops(self, corner, vin, bias):
        """Drops across the decision transconductor's tails, pairs and level-shifted diodes."""
        table = self.tables[corner.name]
        vdd = bias["vdd"]
        pairs = self.decision(corner, vin, bias=bias)
        n, p = pairs["n"], pairs["p"]
        qpl, qnl, sf, bnu = self._unit("QPL"), self._unit("QNL"), self._unit("SF"), self._unit("BNU")
        top_vsb = float(table.vsb[-1])
        drops = {}
        if n["tail"] > 0:
            side = n["tail"] / 2
            follower = biased(table, bnu, bias["vgs_bn"], 0.6).id
            vsg = self._diode(table, qpl, side, 0.2)
            vgs_f = held(table, sf, follower, 0.6, min(vdd - vsg, top_vsb)).vgs
            drain = vdd - vsg + vgs_f
            drops.update({"decision nfet tail MTQ": n["drop"], "decision nfet pair MQN1, MQN2": drain - n["drop"],
                          "decision pfet diodes MQP1, MQP2": vdd - drain})
        if p["tail"] > 0:
            diode = self._diode(table, qnl, p["tail"] / 2)
            drops.update({"decision pfet tail MTR": p["drop"], "decision pfet pair MRP1, MRP2": vdd - p["drop"] - diode})
        return {"drops": drops, "n": n, "p": p}

    def headroom_misses(self, corner, vdd):
        """Where a conducting transconductor lacks the drop that keeps it saturated, and gaps where none conducts."""
        bias = self.bias(corner, vdd)
        misses, worst = [], {}
        for vin in self.sweep():
            state = self.balance(corner, vin, bias=bias)
            need = SATURATION_KT * state["kt"]
            conducting = [kind for kind in ("n", "p") if state[f"tail_{kind}"] >= CONDUCTING_SHARE * state[f"saturated_{kind}"]]
            for name, drop in state["drops"].items():
                kind = "n" if name.startswith(("nfet", "pfet diodes", "follower")) else "p"
                # A tail leaves saturation where its pair hands over to the other, which the gap check covers
                if kind not in conducting or "tail" in name:
                    continue
                margin = drop - need
                if name not in worst or margin < worst[name][0]:
                    worst[name] = (margin, vin, drop)
                if margin < 0:
                    misses.append(f"{corner.name} at VDD {vdd:g} V, VCTRL {vin:g} V: {name} has {drop * 1e3:.0f} mV, "
                                  f"under the {need * 1e3:.0f} mV of 4 kT/q")
            saturated = [kind for kind in conducting
                         if state["drops"].get("nfet tail MTN" if kind == "n" else "pfet tail MTP", 0.0) >= need]
            if not saturated:
                misses.append(f"{corner.name} at VDD {vdd:g} V, VCTRL {vin:g} V: neither pair's tail is saturated")

            # The decision transconductor, held to the same rules
            decided = self.decision_drops(corner, vin, bias)
            conducting = [kind for kind in ("n", "p")
                          if decided[kind]["tail"] >= CONDUCTING_SHARE * decided[kind]["saturated"]]
            for name, drop in decided["drops"].items():
                kind = "n" if name.startswith(("decision nfet", "decision pfet diodes")) else "p"
                if kind not in conducting or "tail" in name:
                    continue
                margin = drop - need
                if name not in worst or margin < worst[name][0]:
                    worst[name] = (margin, vin, drop)
                if margin < 0:
                    misses.append(f"{corner.name} at VDD {vdd:g} V, VCTRL {vin:g} V: {name} has {drop * 1e3:.0f} mV, "
                                  f"under the {need * 1e3:.0f} mV of 4 kT/q")
            if not any(decided["drops"].get(f"decision {kind}fet tail {tail}", 0.0) >= need
                       for kind, tail in (("n", "MTQ"), ("p", "MTR")) if kind in conducting):
                misses.append(f"{corner.name} at VDD {vdd:g} V, VCTRL {vin:g} V: neither decision pair's tail is saturated")
        return misses, worst

    # Offset

    def offset_sigma(self, corner, vin, pelgrom, bias=None):
        """Sigma of the input offset from the Vth mismatch of every device in the signal path.

        Each load's Vth error moves its current by gm/ID times the error, which the input pair
        cancels with gm/ID of its own, so a load counts as its Vth sigma times the ratio of the two
        gm/ID. Where both transconductors conduct their offsets add in proportion to their gm.
        """
        table = self.tables[corner.name]
        bias = bias or self.bias(corner)
        gm = self.gm(corner, vin, bias=bias)
        n, p = gm["n"], gm["p"]
        sigma = {name: pelgrom.sigma_vth(part.kind, part.w, part.l) for name, part in self.classes.items()
                 if name in ("IN", "IP", "LN", "LP")}
        lp, ln = self._unit("LP"), self._unit("LN")
        terms = {}
        if n["gm"] > 0:
            i_n = n["tail"] / (2 * self.split)
            load_p = self._gm_id(table, lp, i_n) / n["gm_id"]
            load_n = self._gm_id(table, ln, i_n) / n["gm_id"]
            terms["n"] = {"MIN1, MIN2": 2 * sigma["IN"] ** 2, "MLP1 to MLP4": 4 * (load_p * sigma["LP"]) ** 2,
                          "MLN3, MLN4": 2 * (load_n * sigma["LN"]) ** 2}
        if p["gm"] > 0:
            i_p = p["tail"] / (2 * self.split)
            load_n = self._gm_id(table, ln, i_p) / p["gm_id"]
            load_p = self._gm_id(table, lp, i_p) / p["gm_id"]
            terms["p"] = {"MIP1, MIP2": 2 * sigma["IP"] ** 2, "MLN1, MLN2, MLN5, MLN6": 4 * (load_n * sigma["LN"]) ** 2,
                          "MLP5, MLP6": 2 * (load_p * sigma["LP"]) ** 2}
        if not terms:
            raise DesignError(f"dc_servo at {corner.name}, VCTRL {vin:g} V: neither transconductor conducts")
        weights = {"n": n["gm"], "p": p["gm"]}
        total = sum(weights[kind] for kind in terms)
        shares = {}
        variance = 0.0
        for kind, parts in terms.items():
            for name, value in parts.items():
                shares[name] = value * (weights[kind] / total) ** 2
                variance += shares[name]
        return {"sigma": math.sqrt(variance), "shares": {name: value / variance for name, value in shares.items()}}

    def offset_budget(self, corners, pelgrom):
        """The offset figures over the corners and supplies, and the sigma they allow."""
        t = self.t
        icp = self.loop["icp_ua"] * 1e-6
        r_min = self.loop["r_kohm"] * 1e3 * min(self.loop["ranges"]["r_factor_by_corner"][corner.name] for corner in corners)
        systematic = {}
        for corner in corners:
            for vdd in t["vdd_range"] + [corner.vdd]:
                bias = self.bias(corner, vdd)
                for vin in t["leak_vctrl_v"]:
                    value = self.balance(corner, vin, bias=bias)["offset"]
                    key = (corner.name, vdd)
                    if key not in systematic or abs(value) > abs(systematic[key][0]):
                        systematic[key] = (value, vin)
        worst_key = max(systematic, key=lambda key: abs(systematic[key][0]))
        worst = abs(systematic[worst_key][0])
        allowed = (t["leak_limit_share"] * icp * r_min - worst) / t["offset_sigmas"]
        sigmas = {}
        for corner in corners:
            bias = self.bias(corner)
            for vin in t["offset_vctrl_v"]:
                sigmas[(corner.name, vin)] = self.offset_sigma(corner, vin, pelgrom, bias)["sigma"]
        largest = max(sigmas, key=sigmas.get)
        return {"r_min_kohm": r_min / 1e3, "limit_mv": t["leak_limit_share"] * icp * r_min * 1e3,
                "systematic_mv": worst * 1e3, "systematic_at": f"{worst_key[0]}, VDD {worst_key[1]:g} V, VCTRL {systematic[worst_key][1]:g} V",
                "systematic": {f"{name} {vdd:g}": value[0] * 1e3 for (name, vdd), value in systematic.items()},
                "allowed_sigma_mv": allowed * 1e3, "sigma_mv": sigmas[largest] * 1e3,
                "sigma_at": f"{largest[0]}, VCTRL {largest[1]:g} V", "met": sigmas[largest] <= allowed}

    # Boost

    def decision(self, corner, vin, vdd=None, bias=None):
        """The decision transconductor's two pairs with both inputs at vin."""
        table = self.tables[corner.name]
        bias = bias or self.bias(corner, vdd)
        return {"n": self._pair(table, "nfet", vin, bias["vgs_bn"], decision=True),
                "p": self._pair(table, "pfet", bias["vdd"] - vin, bias["vsg_bp"], decision=True)}

    def trip(self, corner, vin, direction, bias=None):
        """VMULT - VCTRL at which a boost decision flips, or None where it never does.

        Each pair of the decision transconductor splits its tail as exp(gm/ID dv) between its sides;
        the up decision sets the copies of the currents that rise with VMULT (the nfet pair's VMULT
        side, the pfet pair's VCTRL side) against ratio times the others, and the down decision the
        reverse. The copies' drain junctions on the decision node, at mid-supply, count too.
        """
        table = self.tables[corner.name]
        bias = bias or self.bias(corner)
        vdd = bias["vdd"]
        pairs = self.decision(corner, vin, bias=bias)
        n, p = pairs["n"], pairs["p"]
        if n["gm"] <= 0 and p["gm"] <= 0:
            return None
        ratio = self.t["boost_ratio"]
        qpl, qnl = self._unit("QPL"), self._unit("QNL")
        middle = vdd / 2
        rising_m = 1 if direction == "up" else ratio
        falling_m = ratio if direction == "up" else 1
        junctions = 2 * rising_m * self._leak(table, qpl, vdd - middle) - 2 * falling_m * self._leak(table, qnl, middle)

        def excess(dv):
            # Current into the decision node from its pfet copies less what its nfet copies sink
            side_n, side_p = n["tail"] / 2, p["tail"] / 2
            rises = falls = 0.0
            if side_n > 0:
                share = 1 / (1 + math.exp(-dv * n["gm_id"]))
                rises, falls = rises + 2 * side_n * share, falls + 2 * side_n * (1 - share)
            if side_p > 0:
                share = 1 / (1 + math.exp(-dv * p["gm_id"]))
                rises, falls = rises + 2 * side_p * share, falls + 2 * side_p * (1 - share)
            return rising_m * rises + junctions - falling_m * falls

        # The up node rests low and rises past its trip; the down node rests high and falls past its trip
        if direction == "up":
            if excess(0.0) >= 0:
                return 0.0
            return optimize.brentq(excess, 0.0, 0.5, xtol=1e-6) if excess(0.5) > 0 else None
        if excess(0.0) <= 0:
            return 0.0
        return optimize.brentq(excess, -0.5, 0.0, xtol=1e-6) if excess(-0.5) < 0 else None

    def figures(self, corner):
        """Predicted unity-gain frequency over VCTRL, with R from its card at the corner, and the bias."""
        t = self.t
        g_t, vsg = self.trim_gm(corner)
        c_int = self.c_int(corner, vsg)
        r = self.loop["r_kohm"] * 1e3 * self.r_factor(corner)
        sweep = self.sweep()
        found = {}
        for vdd in sorted(set(t["vdd_range"] + [corner.vdd])):
            bias = self.bias(corner, vdd)
            gm_s = {vin: self.gm(corner, vin, bias=bias)["gm"] for vin in sweep}
            found[vdd] = {vin: value * g_t * r / (2 * math.pi * c_int) for vin, value in gm_s.items()}
        unity = found[corner.vdd]
        worst = max(unity, key=unity.get)
        bias = self.bias(corner)
        middle = self.gm(corner, t["vctrl"], bias=bias)
        # From VDD: the bias branch (i1), the BN diode, the clamp's diode stack and the four follower
        # sinks (i2 each), and the tails of both transconductors; the boost is off at balance
        decided = self.decision(corner, t["vctrl"], bias=bias)
        supply = (bias["i1"] + bias["i2"] * 6 + middle["tail_n"] + middle["tail_p"]
                  + decided["n"]["tail"] + decided["p"]["tail"])
        slew = min(bias["boost_down"], bias["boost_up"]) / c_int
        low, high = min(t["vdd_range"]), max(t["vdd_range"])
        trips_up = [self.trip(corner, vin, "up", self.bias(corner, low)) for vin in sweep]
        trips_down = [self.trip(corner, vin, "down", self.bias(corner, low)) for vin in sweep]
        figures = {
            "unity_gain_max_hz": unity[worst], "unity_gain_at_v": worst,
            "unity_gain_0v4_hz": unity[sweep[0]], "unity_gain_0v9_hz": unity[min(sweep, key=lambda v: abs(v - t["vctrl"]))],
            "unity_gain_1v4_hz": unity[sweep[-1]], "unity_gain_min_hz": min(unity.values()),
            "unity_gain_low_vdd_hz": max(found[low].values()), "unity_gain_high_vdd_hz": max(found[high].values()),
            "gm_s_max_ns": self.gm(corner, worst, bias=bias)["gm"] * 1e9,
            "trim_gm_us": g_t * 1e6, "trim_vsg": vsg, "c_int_pf": c_int * 1e12, "r_kohm": r / 1e3,
            "i1_na": bias["i1"] * 1e9, "i2_na": bias["i2"] * 1e9,
            "tail_n_na": middle["tail_n"] * 1e9, "tail_p_na": middle["tail_p"] * 1e9,
            "boost_down_na": bias["boost_down"] * 1e9, "boost_up_na": bias["boost_up"] * 1e9,
            "boost_slew_v_per_s": slew, "supply_na": supply * 1e9,
        }
        if None not in trips_up + trips_down:
            figures |= {"trip_up_low_vdd_mv": max(trips_up) * 1e3, "trip_down_low_vdd_mv": min(trips_down) * 1e3}
        return figures

    def trip_misses(self, corner, vdd, floor):
        """Where a boost decision has no trip point, or one outside floor to the stuck state's Icp R."""
        bias = self.bias(corner, vdd)
        stuck = self.loop["icp_ua"] * 1e-6 * self.loop["r_kohm"] * 1e3 * self.r_factor(corner)
        ceiling = self.t["boost_trip_share"] * stuck
        misses = []
        for vin in self.sweep():
            for direction in ("up", "down"):
                found = self.trip(corner, vin, direction, bias)
                where = f"{corner.name} at VDD {vdd:g} V, VCTRL {vin:g} V: boost {direction}"
                if found is None:
                    misses.append(f"{where} has no trip point, since neither transconductor conducts")
                elif not floor <= abs(found) <= ceiling:
                    misses.append(f"{where} trips at {abs(found) * 1e3:.1f} mV, outside {floor * 1e3:.1f} to "
                                  f"{ceiling * 1e3:.1f} mV")
        return misses


def _worst_unity(servo, corners):
    """The largest unity-gain frequency over the corners, both supply ends and VCTRL."""
    worst = 0.0
    for corner in corners:
        g_t, vsg = servo.trim_gm(corner)
        scale = g_t * servo.loop["r_kohm"] * 1e3 * servo.r_factor(corner) / (2 * math.pi * servo.c_int(corner, vsg))
        for vdd in sorted(set(servo.t["vdd_range"] + [corner.vdd])):
            bias = servo.bias(corner, vdd)
            worst = max(worst, scale * max(servo.gm(corner, vin, bias=bias)["gm"] for vin in servo.sweep()))
    return worst


def size(targets, corners, tables, pump, capmult, loop, pelgrom):
    """The narrowest signal path whose offset meets its budget, each at the smallest split that meets the unity-gain target.

    Where no width meets the offset budget the one with the least 4 sigma plus systematic
    offset is kept, and the miss is recorded.
    """
    if not targets["splits"]:
        raise DesignError("dc_servo: no split of the input devices to try")
    if not targets["offset_widths_um"]:
        raise DesignError("dc_servo: no signal-path width to try")
    best, start = None, 0
    for width in targets["offset_widths_um"]:
        chosen = None
        # A wider path keeps its gm/ID, so its split is at least the narrower one's
        for index, split in enumerate(targets["splits"][start:], start):
            servo = Servo(targets, tables, pump, capmult, loop, split, width)
            worst = _worst_unity(servo, corners)
            if worst <= targets["unity_gain_target_hz"]:
                chosen, start = servo, index
                break
        if chosen is None:
            raise DesignError(f"dc_servo: no split in {targets['splits']} keeps the unity-gain frequency under "
                              f"{targets['unity_gain_target_hz']} Hz at width {width:g} um (the last gave {worst:.1f} Hz)")
        budget = chosen.offset_budget(corners, pelgrom)
        chosen.budget, chosen.pelgrom = budget, pelgrom
        print(f"size: dc_servo width {width:g} um, split {chosen.split}: offset sigma {budget['sigma_mv']:.2f} mV "
              f"against {budget['allowed_sigma_mv']:.2f} mV, systematic {budget['systematic_mv']:.2f} mV", flush=True)
        if budget["met"]:
            return chosen
        score = targets["offset_sigmas"] * budget["sigma_mv"] + budget["systematic_mv"]
        if best is None or score < best[0]:
            best = (score, chosen)
    return best[1]


def misses(servo, corners):
    """Every predicted miss of the servo: headroom, boost trips and the offset budget."""
    found = []
    budget = servo.budget
    low = min(servo.t["vdd_range"])
    for corner in corners:
        for vdd in servo.t["vdd_range"]:
            found += servo.headroom_misses(corner, vdd)[0]
        # A trip must clear the corner's offset, four sigma and its systematic part, at the low supply
        sigma = max(servo.offset_sigma(corner, vin, servo.pelgrom)["sigma"] for vin in servo.t["offset_vctrl_v"])
        floor = servo.t["offset_sigmas"] * sigma + abs(budget["systematic"][f"{corner.name} {low:g}"]) * 1e-3
        found += servo.trip_misses(corner, low, floor)
    return found + offset_misses(servo)


def offset_misses(servo):
    """The offset budget's miss, if the predicted sigma is over what the budget allows."""
    budget = servo.budget
    if budget["met"]:
        return []
    return [f"offset sigma {budget['sigma_mv']:.2f} mV at {budget['sigma_at']} is over the "
            f"{budget['allowed_sigma_mv']:.2f} mV that ({servo.t['leak_limit_share']:g} Icp R_min - "
            f"{budget['systematic_mv']:.2f} mV) / {servo.t['offset_sigmas']:g} allows"]


def record(servo, corners, pelgrom):
    """The servo's section of the design point."""
    t = servo.t
    low = min(t["vdd_range"])
    headroom = {}
    for corner in corners:
        worst = servo.headroom_misses(corner, low)[1]
        headroom[corner.name] = {name: {"margin_mv": round(margin * 1e3, 3), "at_v": vin, "drop_mv": round(drop * 1e3, 3)}
                                 for name, (margin, vin, drop) in worst.items()}
    offsets = {}
    for corner in corners:
        bias = servo.bias(corner)
        offsets[corner.name] = {}
        for vin in t["offset_vctrl_v"]:
            found = servo.offset_sigma(corner, vin, pelgrom, bias)
            offsets[corner.name][f"{vin:g}".replace(".", "v")] = {"sigma_mv": round(found["sigma"] * 1e3, 4),
                                                 "shares": {k: round(v, 4) for k, v in found["shares"].items()}}
    budget = servo.budget
    return {
        "cell": "dc_servo",
        "ports": list(PORTS),
        "split": servo.split,
        "width_um": servo.width,
        "gate_area_um2": round(servo.gate_area(), 1),
        "devices": {name: device.as_dict() for name, device in servo.devices().items()},
        "instances": [dict(zip(("name", "class", "drain", "gate", "source", "bulk", "m"), row))
                      for row in servo.instances()],
        "unity_gain_target_hz": t["unity_gain_target_hz"],
        "prediction": {corner.name: {key: round(float(value), 6) for key, value in servo.figures(corner).items()}
                       for corner in corners},
        "headroom_low_vdd": headroom,
        "offset_sigma": offsets,
        "offset_budget": {key: (round(value, 4) if isinstance(value, float) else
                                {k: round(v, 4) for k, v in value.items()} if isinstance(value, dict) else value)
                          for key, value in budget.items()},
        "misses": misses(servo, corners),
    }
