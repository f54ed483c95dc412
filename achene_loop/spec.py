"""Locked corners and design targets."""

import dataclasses
import os
import tomllib
from pathlib import Path

LIMITS = Path("signoff/cp_filter.limits.toml")
TARGETS = Path("design/targets.toml")

# Kits this tool can size for, and the folder under PDK_ROOT that holds each
KITS = {"sky130": "sky130A"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")


class DesignError(Exception):
    """An input that the tool cannot use; the message says which and why."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


def kit_root(kit):
    """The kit's folder under PDK_ROOT; a kit that is not installed here is refused."""
    if kit not in KITS:
        raise DesignError(f"kit {kit!r} is not supported on this machine (supported: {', '.join(KITS)})")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KITS[kit]
    if not root.is_dir():
        raise DesignError(f"kit {kit!r} needs {root}, which does not exist")
    return root


def corners(path=LIMITS):
    """The corners of the locked limits file, checked, in file order."""
    limits = read_toml(path)
    kit_root(limits.get("kit", ""))
    found = []
    for entry in limits.get("corner", []):
        name = entry.get("name")
        try:
            corner = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"{path}: corner {name!r} lacks or garbles {error}") from None
        if not isinstance(name, str) or not name.isidentifier():
            raise DesignError(f"{path}: corner name {name!r} is not a plain word")
        if corner.process not in PROCESSES or corner.res not in PASSIVES or corner.cap not in PASSIVES:
            raise DesignError(f"{path}: corner {name} has an unknown process, res or cap")
        found.append(corner)
    if not found:
        raise DesignError(f"{path}: no [[corner]] entries")
    if len({corner.name for corner in found}) != len(found):
        raise DesignError(f"{path}: two corners share a name")
    return found


def corner(name, path=LIMITS):
    known = {one.name: one for one in corners(path)}
    if name not in known:
        raise DesignError(f"corner {name!r} is not in {path} (it has {', '.join(known)})")
    return known[name]


def typical_corner(every):
    """The corner of typical transistors and passives at 27 C."""
    for one in every:
        if one.process == "tt" and one.res == "typ" and one.cap == "typ" and one.temp == 27:
            return one
    raise DesignError("the limits have no typical corner (tt, typical passives, 27 C)")


def sizing_corners(every):
    """The hot corners and the high-capacitance corners, where the multiplier's pole is lowest."""
    hottest = max(one.temp for one in every)
    return [one for one in every if one.temp == hottest or one.cap == "high"]


# Every key that the loop step reads
LOOP_KEYS = (
    "divide_ratio", "crossover_khz", "crossover_step_khz", "spread_step", "icp_range_ua", "icp_step_ua",
    "supply_fixed_ua", "supply_per_icp", "supply_margin_ua",
)

# Every key that the multiplier's sizing reads
CAP_MULTIPLIER_KEYS = (
    "ratio", "vmult", "vmult_range", "ceff_frequency_khz", "band_khz", "lag_budget_deg",
    "unit_length_um", "unit_widths_um", "current_range_ua", "current_step_ua", "finger_max_um", "width_grid_um",
    "drain_v", "cascode_length_um", "cascode_vdsat_max_v", "pfet_unit_lengths_um", "pfet_unit_aspects",
    "supply_lag_margin_deg", "regulated_cascode_amplifier",
    "bias_fraction", "bias_lengths_um", "bias_width_min_um", "bias_width_grid_um", "wiring_ff",
    "plate_parasitic_percent", "trim_sigmas", "mim_unit_max_um", "pattern_ring",
)


# Every key that the charge pump's sizing reads
CHARGE_PUMP_KEYS = (
    "ibias_ua", "reference_fingers", "vctrl", "vctrl_range", "vdd_range", "mismatch_limit_pct", "systematic_max_pct",
    "mismatch_sigmas", "source_lengths_um", "source_finger_min_um", "finger_max_um", "width_grid_um", "drain_n_v",
    "drain_p_v", "source_vdsat_margin_v", "nfet_fingers_per_share", "pfet_fingers", "cascode_length_um",
    "cascode_vdsat_max_v", "switch_drop_v", "bias_fingers", "bias_pfet", "bias_lengths_um", "bias_width_min_um",
    "bias_width_grid_um", "switch_nfet", "switch_pfet", "buffer_nfet_pair", "buffer_pfet_pair", "buffer_nfet_load",
    "buffer_pfet_load", "buffer_tail_ua", "buffer_tail_length_um", "buffer_diode_ratio", "buffer_diode_vgs_v",
    "capacitor_nfet", "capacitor_pfet", "inverter_nfet", "inverter_pfet",
)


def targets(path=TARGETS):
    data = read_toml(path)
    table = data.get("cap_multiplier")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: no [cap_multiplier] table")
    if missing := [key for key in CAP_MULTIPLIER_KEYS if key not in table]:
        raise DesignError(f"{path}: [cap_multiplier] lacks {', '.join(missing)}")
    loop = data.get("loop")
    if not isinstance(loop, dict):
        raise DesignError(f"{path}: no [loop] table")
    if missing := [key for key in LOOP_KEYS if key not in loop]:
        raise DesignError(f"{path}: [loop] lacks {', '.join(missing)}")
    pump = data.get("charge_pump")
    if not isinstance(pump, dict):
        raise DesignError(f"{path}: no [charge_pump] table")
    if missing := [key for key in CHARGE_PUMP_KEYS if key not in pump]:
        raise DesignError(f"{path}: [charge_pump] lacks {', '.join(missing)}")
    if not isinstance(table["ratio"], int) or table["ratio"] < 1:
        raise DesignError(f"{path}: ratio must be a whole number of at least 1, not {table['ratio']!r}")
    return data
