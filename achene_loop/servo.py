"""The DC servo: a slow integrator from VCTRL - VMULT to the multiplier's TRIM input.

Its loop gain below the filter's zero is L(s) = gm_s g_t R / (s C_int). gm_s comes from two
input pairs, an nfet pair for inputs near VDD and a pfet pair for inputs near VSS. Each pair's two
drain currents are folded through mirrors to both rails, one into TRIM and one out of it, so that
TRIM can swing below and above its inputs (a five-transistor stage held TRIM near its tail node,
0.87 V with VCTRL at 1.4 V in a first run). Their input devices pass only 1/split of their current
to the mirrors and dump the rest to a rail, so that each tail is split times larger than a plain
pair of the same gm. Two comparators with a built-in offset switch a boost current into or out of the
integrator while VCTRL - VMULT is beyond about 40 mV, and a pfet clamp keeps the integrator's
output below the level where the trim stops conducting. Every current comes from IBIAS through
unit devices.
"""

import math

from scipy import optimize

from .capmult import Device, biased, held
from .spec import DesignError

PORTS = ("VDD", "VSS", "IBIAS", "VCTRL", "VMULT", "TRIM")


def instances(t, split):
    """Every device of dc_servo: name, class, drain, gate, source, bulk and m."""
    dump = split - 1
    return [
        # Bias: IBIAS to a pfet diode (BP), and one pfet unit of it to an nfet diode (BN)
        ("MB1", "BNU", "BP", "IBIAS", "VSS", "VSS", t["bias_n_units"]),
        ("MB2", "BPU", "BP", "BP", "VDD", "VDD", t["bias_p_diode_units"]),
        ("MB3", "BPU", "BN", "BP", "VDD", "VDD", 1),
        ("MB4", "BNU", "BN", "BN", "VSS", "VSS", 1),
        # nfet transconductor, folded to both rails so that TRIM can swing below its inputs: the
        # VMULT side's current is mirrored into TRIM and the VCTRL side's out of it
        ("MTN", "BNU", "TN", "BN", "VSS", "VSS", t["tail_units"]),
        ("MIN1", "IN", "LP1", "VMULT", "TN", "VSS", 1),
        ("MIN1D", "IN", "VDD", "VMULT", "TN", "VSS", dump),
        ("MIN2", "IN", "LP2", "VCTRL", "TN", "VSS", 1),
        ("MIN2D", "IN", "VDD", "VCTRL", "TN", "VSS", dump),
        ("MLP1", "LP", "LP1", "LP1", "VDD", "VDD", 1),
        ("MLP2", "LP", "TRIM", "LP1", "VDD", "VDD", 1),
        ("MLP3", "LP", "LP2", "LP2", "VDD", "VDD", 1),
        ("MLP4", "LP", "NF", "LP2", "VDD", "VDD", 1),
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
        # Boost down: a pfet comparator trips at VCTRL - VMULT above its offset and switches a sink
        ("MQT", "BPU", "QT", "BP", "VDD", "VDD", t["comparator_tail_units"]),
        ("MQA", "QP", "QA", "VCTRL", "QT", "VDD", t["offset_ratio"]),
        ("MQB", "QP", "QB", "VMULT", "QT", "VDD", 1),
        ("MQLA", "QN", "QA", "QA", "VSS", "VSS", 1),
        ("MQLB", "QN", "QB", "QA", "VSS", "VSS", 1),
        ("MQP", "BNU", "QB", "BN", "VSS", "VSS", 1),
        ("MQS", "SWN", "TRIM", "QB", "QS", "VSS", 1),
        ("MQK", "BNU", "QS", "IBIAS", "VSS", "VSS", t["boost_units"]),
        # Boost up: an nfet comparator trips at VMULT - VCTRL above its offset and switches a source
        ("MRT", "BNU", "RT", "BN", "VSS", "VSS", t["comparator_tail_units"]),
        ("MRC", "QN", "RC", "VCTRL", "RT", "VSS", t["offset_ratio"]),
        ("MRD", "QN", "RD", "VMULT", "RT", "VSS", 1),
        ("MRLC", "QP", "RC", "RC", "VDD", "VDD", 1),
        ("MRLD", "QP", "RD", "RC", "VDD", "VDD", 1),
        ("MRP", "BPU", "RD", "BP", "VDD", "VDD", 1),
        ("MRS", "SWP", "TRIM", "RD", "RS", "VDD", 1),
        ("MRK", "BPU", "RS", "BP", "VDD", "VDD", t["bias_p_diode_units"]),
    ]


def _device(entry):
    kind, width, length = entry
    return Device(kind, float(width), float(length), 1)


class Servo:
    """dc_servo at one split of its input devices."""

    def __init__(self, targets, tables, pump, capmult, loop, split):
        self.t, self.tables, self.pump, self.capmult, self.loop = targets, tables, pump, capmult, loop
        self.split = split
        t = targets
        self.classes = {name: _device(t[key]) for name, key in (
            ("BNU", "bias_nfet"), ("BPU", "bias_pfet"), ("IN", "input_nfet"), ("IP", "input_pfet"),
            ("LP", "load_pfet"), ("LN", "load_nfet"), ("CH", "clamp_diode"), ("HC", "clamp_pfet"),
            ("QP", "comparator_pfet"), ("QN", "comparator_nfet"), ("SWN", "switch_nfet"), ("SWP", "switch_pfet"))}
        kind, width, length = t["capacitor_pfet"]
        fingers = max(1, math.ceil(width / t["capacitor_finger_um"] - 1e-9))
        self.classes["CI"] = Device(kind, float(width), float(length), fingers)

    def devices(self):
        return dict(self.classes)

    def instances(self):
        return instances(self.t, self.split)

    def _unit(self, name):
        return self.classes[name]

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

    def _pair(self, table, kind, span, tail_gate):
        """Tail current and gm of one output part of a transconductor's input device.

        span is the voltage from the tail's rail to the inputs (vin for the nfet pair, VDD - vin
        for the pfet pair). The tail's drop is solved against the pair, so a pair near its rail
        carries less than its tail's saturated current, and none at all past it.
        """
        t = self.t
        tail = self._unit("BNU" if kind == "nfet" else "BPU")
        tail = Device(tail.kind, tail.w * t["tail_units"], tail.l, 1)
        device = self._unit("IN" if kind == "nfet" else "IP")
        pair = Device(device.kind, device.w * self.split, device.l, 1)
        top = float(table.vsb[-1])

        def balance(drop):
            flowing = table.at(kind, pair.l, pair.w, span - drop, 0.6, min(drop, top), 1).id
            return biased(table, tail, tail_gate, drop).id - 2 * flowing

        if span <= 0.02 or balance(1e-3) >= 0:
            # With the whole span across the pair it still carries less than the tail passes at 1 mV
            return 0.0, 0.0
        drop = optimize.brentq(balance, 1e-3, span - 0.01, xtol=1e-7)
        current = biased(table, tail, tail_gate, drop).id
        if current <= 0:
            return 0.0, 0.0
        one = held(table, device, current / (2 * self.split), 0.6, min(drop, top))
        return current, one.gm

    def gm(self, corner, vin, vdd=None, bias=None):
        """gm_s of both transconductors at the output, with both inputs at vin."""
        table = self.tables[corner.name]
        bias = bias or self.bias(corner, vdd)
        tail_n, gm_n = self._pair(table, "nfet", vin, bias["vgs_bn"])
        tail_p, gm_p = self._pair(table, "pfet", bias["vdd"] - vin, bias["vsg_bp"])
        return {"tail_n": tail_n, "tail_p": tail_p, "gm_n": gm_n, "gm_p": gm_p, "gm": gm_n + gm_p}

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

    def figures(self, corner):
        """Predicted unity-gain frequency over VCTRL, with R from its card at the corner."""
        t = self.t
        g_t, vsg = self.trim_gm(corner)
        c_int = self.c_int(corner, vsg)
        r = self.loop["r_kohm"] * 1e3 * self.r_factor(corner)
        low, high = t["vctrl_range"]
        steps = int(round((high - low) / t["vctrl_step"])) + 1
        sweep = [round(low + k * t["vctrl_step"], 6) for k in range(steps)]
        bias = self.bias(corner)
        gm_s = {vin: self.gm(corner, vin, bias=bias)["gm"] for vin in sweep}
        unity = {vin: value * g_t * r / (2 * math.pi * c_int) for vin, value in gm_s.items()}
        worst = max(unity, key=unity.get)
        middle = self.gm(corner, t["vctrl"], bias=bias)
        # From VDD: the bias branch (i1), the BN diode and the clamp's diode stack (i2 each), the two
        # comparators' tails and the two transconductors' tails; the boost is off at balance
        supply = (bias["i1"] + bias["i2"] * (2 + 2 * t["comparator_tail_units"]) + middle["tail_n"] + middle["tail_p"])
        slew = min(bias["boost_down"], bias["boost_up"]) / c_int
        return {
            "unity_gain_max_hz": unity[worst], "unity_gain_at_v": worst,
            "unity_gain_0v4_hz": unity[sweep[0]], "unity_gain_0v9_hz": unity[min(sweep, key=lambda v: abs(v - t["vctrl"]))],
            "unity_gain_1v4_hz": unity[sweep[-1]], "unity_gain_min_hz": min(unity.values()),
            "gm_s_max_ns": gm_s[worst] * 1e9,
            "trim_gm_us": g_t * 1e6, "trim_vsg": vsg, "c_int_pf": c_int * 1e12, "r_kohm": r / 1e3,
            "i1_na": bias["i1"] * 1e9, "i2_na": bias["i2"] * 1e9,
            "tail_n_na": middle["tail_n"] * 1e9, "tail_p_na": middle["tail_p"] * 1e9,
            "boost_down_na": bias["boost_down"] * 1e9, "boost_up_na": bias["boost_up"] * 1e9,
            "boost_slew_v_per_s": slew, "supply_na": supply * 1e9,
        }


def size(targets, corners, tables, pump, capmult, loop):
    """The smallest split whose largest predicted unity-gain frequency meets the target at every corner."""
    if not targets["splits"]:
        raise DesignError("dc_servo: no split of the input devices to try")
    for split in targets["splits"]:
        servo = Servo(targets, tables, pump, capmult, loop, split)
        worst = max(servo.figures(corner)["unity_gain_max_hz"] for corner in corners)
        if worst <= targets["unity_gain_target_hz"]:
            return servo
    raise DesignError(f"dc_servo: no split in {targets['splits']} keeps the unity-gain frequency under "
                      f"{targets['unity_gain_target_hz']} Hz (the last gave {worst:.1f} Hz)")


def record(servo, corners):
    """The servo's section of the design point."""
    return {
        "cell": "dc_servo",
        "ports": list(PORTS),
        "split": servo.split,
        "devices": {name: device.as_dict() for name, device in servo.devices().items()},
        "instances": [dict(zip(("name", "class", "drain", "gate", "source", "bulk", "m"), row))
                      for row in servo.instances()],
        "unity_gain_target_hz": servo.t["unity_gain_target_hz"],
        "prediction": {corner.name: {key: round(float(value), 6) for key, value in servo.figures(corner).items()}
                       for corner in corners},
    }
