"""The design point file and the files made from it."""

import json
from pathlib import Path

from . import capmult, pattern
from .spec import DesignError

PATH = Path("design/cp_filter.json")
PARAMS = Path("design/cp_filter.params.spice")
PORTS = ("VDD", "VSS", "IREF", "TRIM", "VMULT")
MIRROR_DEVICES = ("MN0", "MN1")


def instances(ratio, trim):
    """Every device of cap_multiplier but the MiM: name, class, drain, gate, source, bulk and m."""
    return [
        ("MN0", "MN", "D0", "A", "VSS", "VSS", 1),
        ("MN1", "MN", "D1", "A", "VSS", "VSS", ratio),
        ("MC0", "MC", "A", "VCASN", "D0", "VSS", 1),
        ("MC1", "MC", "VMULT", "VCASN", "D1", "VSS", ratio),
        ("MPR", "MP", "IREF", "IREF", "VDD", "VDD", 1),
        ("MP0", "MP", "A", "IREF", "VDD", "VDD", 1),
        ("MP1", "MP", "VMULT", "IREF", "VDD", "VDD", ratio - trim),
        ("MPT", "MP", "VMULT", "TRIM", "VDD", "VDD", trim),
        ("MPB", "MPB", "VCASN", "IREF", "VDD", "VDD", 1),
        ("MNB1", "MNBT", "VCASN", "VCASN", "XN1", "VSS", 1),
        ("MNB2", "MNBB", "XN1", "VCASN", "VSS", "VSS", 1),
    ]


def _rounded(value):
    if isinstance(value, float):
        return round(value, 6)
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(item) for item in value]
    return value


def supply_section(design):
    """Predicted figures at every corner, VDD and VMULT of the supply rows, the source's choice and its costs."""
    supply = design.supply
    grid = {}
    for (corner, vdd, vmult), figures in design.supply_grid(supply).items():
        grid.setdefault(corner, {})[f"{vdd:g} V, {vmult:g} V"] = {
            key: round(float(figures[key]), 6) for key in
            ("lag_min_deg", "lag_low_deg", "lag_high_deg", "lag_1k_deg", "ceff_ratio_1k", "gout_ns", "gout_pfet_ns",
             "resistive_khz", "error_ua", "punit_vdsat", "punit_vsd")}
    lag, where = design.supply_worst
    swing = capmult.error_swing(design, supply)
    return {
        "limit_deg": supply["limit"], "vdd": supply["vdd"], "vmult": supply["vmult"],
        "margin_deg": design.t["supply_lag_margin_deg"],
        "least_lag_deg": round(lag, 6), "least_at": list(where),
        "regulated_cascode": design.regulated,
        "source": "uncascoded pfet units",
        "tried": [{"w": part.w, "l": part.l, "nf": part.nf, "least_lag_deg": None if lag is None else round(lag, 4),
                   "at": at if lag is None else list(at)} for part, lag, at in design.tried],
        "error_swing_ua": {f"{corner} {vdd:g} V": round(value * 1e6, 6) for (corner, vdd), value in swing.items()},
        "grid": grid,
    }


def supply_misses(section):
    """The supply rows that the prediction misses, point by point."""
    misses = []
    for corner, points in section["grid"].items():
        for point, figures in points.items():
            if figures["lag_min_deg"] < section["limit_deg"]:
                misses.append(f"impedance_phase_supply at {corner}, {point}: predicted {figures['lag_min_deg']:.2f} deg, "
                              f"at least {section['limit_deg']:g}")
            if figures["ceff_ratio_1k"] < 16:
                misses.append(f"ceff_ratio_supply at {corner}, {point}: predicted {figures['ceff_ratio_1k']:.2f}, at least 16")
    return misses


def build(design, corners, limits_path, targets_path, tables_folder, loop, pump=None, dc_servo=None, top=None):
    """The design point as a dict, with predictions and the rows they miss."""
    ratio, trim = design.ratio, design.trim["units"]
    predictions = {corner.name: {key: round(float(value), 6) for key, value in design.figures(corner).items()}
                   for corner in corners}
    t = design.t
    misses = []
    for name, figures in predictions.items():
        if figures["ceff_ratio_1k"] < 16:
            misses.append(f"ceff_ratio at {name}: predicted {figures['ceff_ratio_1k']:.2f}, at least 16")
        if figures["lag_min_deg"] < 60:
            misses.append(f"impedance_phase at {name}: predicted {figures['lag_min_deg']:.2f} deg, at least 60")
    supply = supply_section(design)
    misses += supply_misses(supply)
    return {
        "generated": f"by achene-loop loop and achene-loop size from {targets_path}, {limits_path} and {tables_folder}; do not edit",
        "cell": "cap_multiplier",
        "ports": list(PORTS),
        "ratio": ratio,
        "capacitance_pf": loop["capacitance_pf"],
        "i0_ua": round(design.current * 1e6, 6),
        "vmult": t["vmult"],
        "ceff_frequency_khz": t["ceff_frequency_khz"],
        "band_khz": t["band_khz"],
        "lag_budget_deg": t["lag_budget_deg"],
        "sizing_corners": [corner.name for corner in design.sizing_corners],
        "devices": {name: device.as_dict() for name, device in design.devices().items()},
        "instances": [dict(zip(("name", "class", "drain", "gate", "source", "bulk", "m"), row))
                      for row in instances(ratio, trim)],
        "mim": design.mim,
        "pattern": design.pattern,
        "trim": _rounded({key: value for key, value in design.trim.items() if key != "need"}),
        "prediction": predictions,
        "supply": supply,
        "misses": misses,
        "loop": loop,
    } | ({"charge_pump": pump} if pump is not None else {}) | ({"dc_servo": dc_servo} if dc_servo is not None else {}) \
        | ({"cp_filter": top} if top is not None else {})


def text(data):
    """JSON with the generator named on the first line."""
    lines = json.dumps(data, indent=1).split("\n")
    return "{" + lines[1].strip() + "\n" + "\n".join(lines[2:]) + "\n"


def params_text(data):
    mim = data["mim"]
    lines = [f"* Generated by achene-loop size from {PATH}; do not edit",
             f".param mim_w={mim['w']} mim_l={mim['l']} mim_units={mim['units']}",
             f".param iref={data['i0_ua']}u"]
    if "cp_filter" in data:
        lines.append(f".param r_l={data['cp_filter']['resistor']['l']}")
    if "loop" in data and "c1_pf" in data["loop"]:
        loop = data["loop"]
        lines.append(f".param icp={loop['icp_ua']}u c_loop={round(loop['c1_pf'] + loop['c3_pf'], 3)}p")
    return "\n".join(lines) + "\n"


def _load(path, step):
    """The design point's JSON object; a missing or garbled file is refused."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no design point; run 'achene-loop {step}' first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise DesignError(f"{path}: not a design point (no object at the top)")
    return data


def loop_values(path=PATH):
    """The loop step's section of the design point, which sets C."""
    loop = _load(path, "loop").get("loop")
    if not isinstance(loop, dict) or not isinstance(loop.get("capacitance_pf"), (int, float)) or loop["capacitance_pf"] <= 0:
        raise DesignError(f"{path}: no loop values with a positive capacitance_pf; run 'achene-loop loop' first")
    return loop


def existing(path):
    """The design point that the loop step will update, or an empty one."""
    return _load(path, "loop") if Path(path).is_file() else {}


def with_loop(data, loop):
    """The design point with its loop section replaced."""
    data = dict(data)
    data.setdefault("generated", "by achene-loop loop and achene-loop size; do not edit")
    data["loop"] = loop
    return data


def read(path=PATH):
    """The design point, refused where its ratio, counts and pattern disagree."""
    data = _load(path, "size")
    for key in ("ratio", "devices", "instances", "mim", "pattern", "prediction", "i0_ua"):
        if key not in data:
            raise DesignError(f"{path}: no {key!r}")
    ratio = data["ratio"]
    counts = {row["name"]: row["m"] for row in data["instances"]}
    units = {"MN1": counts.get("MN1"), "MC1": counts.get("MC1"),
             "MP1 + MPT": counts.get("MP1", 0) + counts.get("MPT", 0),
             "mirror units in the pattern": len(pattern.places(data["pattern"], pattern.MIRROR))}
    wrong = {name: count for name, count in units.items() if count != ratio}
    if wrong:
        raise DesignError(f"{path}: inconsistent with M = {ratio}: " + ", ".join(f"{name} = {count}" for name, count in wrong.items()))
    pattern.check(data["pattern"], ratio)
    classes = {row["class"] for row in data["instances"]}
    if classes - set(data["devices"]):
        raise DesignError(f"{path}: no sizes for {', '.join(sorted(classes - set(data['devices'])))}")
    return data
