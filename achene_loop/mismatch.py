"""Pelgrom coefficients from ngspice mismatch runs."""

import json
import math
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import ngspice
from .spec import DesignError
from .tables import DEVICES, FOLDER

PATH_NAME = "pelgrom.json"
LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)
COPIES = 400
WIDTH = 20.0
SEED = 17
BIAS_V = 0.8


def kit_vth(kit="sky130"):
    """The kit's own Vth mismatch coefficients in V um, read from its global model parameters."""
    text = (ngspice.library(kit).parent / "continuous/models_global.spice").read_text()
    found = {}
    for device in DEVICES:
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}_01v8\s*=\s*(\S+)", text)
        if not match:
            raise DesignError(f"the kit's models_global.spice has no Vth mismatch coefficient for {device}_01v8")
        found[device] = float(match[1])
    return found


def deck(corner, device, kit="sky130"):
    """COPIES devices of one kind at each length and one bias, with the kit's mismatch switched on."""
    lines = [f"* achene-loop Pelgrom coefficients of {device}_01v8 at corner {corner.name} with mismatch",
             *ngspice.model_lines(corner, kit, mismatch=True), f".temp {corner.temp:g}", f".option seed={SEED}",
             f"vg gate 0 {BIAS_V:g}", f"vd drain 0 {BIAS_V:g}", f"vgp gatep 0 {-BIAS_V:g}", f"vdp drainp 0 {-BIAS_V:g}"]
    saves = []
    nodes = "drain gate 0 0" if device == "nfet" else "drainp gatep 0 0"
    for index, length in enumerate(LENGTHS):
        for copy in range(COPIES):
            name = f"x{device[0]}{index}_{copy}"
            lines.append(f"{name} {nodes} sky130_fd_pr__{device}_01v8 w={WIDTH:g} l={length:g} nf=1 mult=1 m=1")
            saves.append(f"@m.{name}.msky130_fd_pr__{device}_01v8[vth]")
    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 200]) for start in range(0, len(saves), 200)]
    lines += ["op", "write pelgrom.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def coefficients(raw_path, device):
    """Sigma of Vth times sqrt(W L), in V um, at each length."""
    raw = RawRead(str(raw_path), verbose=False)
    values = {index: [] for index in range(len(LENGTHS))}
    for name in raw.get_trace_names():
        match = re.search(rf"@m\.x{device[0]}(\d+)_(\d+)\.", name)
        if match and int(match[1]) in values:
            values[int(match[1])].append(float(np.real(raw.get_trace(name).get_wave())[0]))
    found = {}
    for index, draws in values.items():
        if len(draws) != COPIES:
            raise DesignError(f"{raw_path}: {len(draws)} of {COPIES} {device} draws at L = {LENGTHS[index]:g} um")
        sigma = float(np.std(draws, ddof=1))
        if not sigma > 0:
            raise DesignError(f"{raw_path}: the {device} draws at L = {LENGTHS[index]} um do not vary; is mismatch on?")
        found[f"{LENGTHS[index]:g}"] = sigma * math.sqrt(WIDTH * LENGTHS[index])
    return found


def measure(corner, device, folder=FOLDER, kit="sky130"):
    """Run one device's mismatch deck in its own folder."""
    work = Path(folder) / f"pelgrom_{device}"
    ngspice.run(deck(corner, device, kit), work, "pelgrom")
    return coefficients(work / "pelgrom.raw", device)


def write(corner, found, folder=FOLDER):
    """folder/pelgrom.json from the coefficients of both devices."""
    data = {"corner": corner.name, "width_um": WIDTH, "copies": COPIES, "seed": SEED, "bias_v": BIAS_V,
            "vth_v_um": found}
    target = Path(folder) / PATH_NAME
    target.write_text(json.dumps(data, indent=1) + "\n")
    return target


class Pelgrom:
    """Vth mismatch coefficients against length, read from folder/pelgrom.json."""

    def __init__(self, folder=FOLDER):
        path = Path(folder) / PATH_NAME
        if not path.is_file():
            raise DesignError(f"{path}: no Pelgrom coefficients; run 'achene-loop tables' first")
        try:
            data = json.loads(path.read_text())
            self.table = {device: sorted((float(length), float(value)) for length, value in data["vth_v_um"][device].items())
                          for device in DEVICES}
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise DesignError(f"{path}: unreadable Pelgrom coefficients ({error!r})") from None
        for device, rows in self.table.items():
            if len(rows) < 2 or any(not value > 0 for _, value in rows):
                raise DesignError(f"{path}: {device} needs positive coefficients at two lengths or more")
        self.corner = data.get("corner")

    def vth(self, device, length):
        """The coefficient in V um at a length, interpolated in 1/L between the measured lengths."""
        rows = self.table[device]
        lengths = [row[0] for row in rows]
        if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
            raise DesignError(f"{device} L = {length} um is outside the measured lengths {lengths[0]:g} to {lengths[-1]:g} um")
        inverse = [1 / row[0] for row in rows][::-1]
        values = [row[1] for row in rows][::-1]
        return float(np.interp(1 / length, inverse, values))

    def sigma_vth(self, device, width, length, count=1):
        """Sigma of Vth of a device of total width W and length L, m times in parallel."""
        return self.vth(device, length) / math.sqrt(width * length * count)
