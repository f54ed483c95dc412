"""gm/ID tables from ngspice sweeps."""

import concurrent.futures
import dataclasses
import json
import os
import re
import time
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import ngspice
from .spec import DesignError

FOLDER = Path("build/tables")
DEVICES = ("nfet", "pfet")
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
# Finger widths; a lookup between them blends in 1/W, the course of the narrow-width effect
WIDTHS = (0.5, 0.7, 1.0, 1.5, 3.0, 5.0)
WIDTH = WIDTHS[-1]
VGS = np.round(np.arange(0, 73) * 0.025, 6)
VDS = np.round(np.arange(0, 37) * 0.05, 6)
# The servo's nfet pair sits up to about 1 V above its bulk at the top of the control range
VSB = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)
QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgdo", "capbd", "ibd")
# Quantities blended in log between grid points, since they are exponential below threshold
EXPONENTIAL = (QUANTITIES.index("id"), QUANTITIES.index("gm"), QUANTITIES.index("gds"))
# Quantities that scale with width; the others are per device
PER_WIDTH = ("id", "gm", "gds", "cgg", "cgdo", "capbd", "ibd")
MIM_SIDES = (10.0, 30.0)
MIM_FREQUENCY = 1e6


def _log_blend(low, high, share):
    return np.exp((1 - share) * np.log(np.maximum(low, 1e-30)) + share * np.log(np.maximum(high, 1e-30)))


def sweeps():
    """(device, width index, length index) of every swept device, in deck order."""
    return [(device, w, l) for device in DEVICES for w in range(len(WIDTHS)) for l in range(len(LENGTHS))]


def instance(device, width_index, length_index):
    """One sweep device, with the diffusion areas and resistances that xschem's symbols give one finger."""
    width, length = WIDTHS[width_index], LENGTHS[length_index]
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    nodes = "drain gate 0 bulk" if device == "nfet" else "drainp gatep 0 bulkp"
    return (f"x{device[0]}{width_index}_{length_index} {nodes} sky130_fd_pr__{device}_01v8 w={width:g} l={length:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nrd={0.29 / width:.6g} nrs={0.29 / width:.6g} "
            "mult=1 m=1")


def deck(corner, kit="sky130"):
    lines = [f"* achene-loop device tables at corner {corner.name}", *ngspice.model_lines(corner, kit), f".temp {corner.temp:g}"]

    # Sources; the pfet nodes mirror the nfet ones
    lines += ["vg gate 0 0", "vd drain 0 0", "vb bulk 0 0",
              "egp gatep 0 gate 0 -1", "edp drainp 0 drain 0 -1", "ebp bulkp 0 bulk 0 -1"]
    lines += [instance(*one) for one in sweeps()]

    # MiM pair for the capacitance per area at this corner
    for side in MIM_SIDES:
        lines += [f"vmim{side:g} mim{side:g} 0 dc 0 ac 1",
                  f"xmim{side:g} mim{side:g} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g} mult=1 m=1"]

    saves = [f"@m.x{device[0]}{w}_{l}.msky130_fd_pr__{device}_01v8[{quantity}]"
             for device, w, l in sweeps() for quantity in QUANTITIES]
    step_gs, step_ds = VGS[1] - VGS[0], VDS[1] - VDS[0]
    # ngspice refuses a save command of too many arguments, so save in groups; each adds to the last
    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 200]) for start in range(0, len(saves), 200)]
    for index, vsb in enumerate(VSB):
        lines += [f"alter vb dc={-vsb:g}",
                  f"dc vg {VGS[0]:g} {VGS[-1]:g} {step_gs:g} vd {VDS[0]:g} {VDS[-1]:g} {step_ds:g}",
                  f"write sweep{index}.raw"]
    lines += ["save all", f"ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}"]
    lines += [f"let cmim{side:g} = abs(imag(i(vmim{side:g})))/(2*pi*{MIM_FREQUENCY:g})" for side in MIM_SIDES]
    lines += ["write mim.raw " + " ".join(f"cmim{side:g}" for side in MIM_SIDES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_sweep(path):
    """Arrays [width, length, VDS, VGS, quantity] of each device, per um of width where the quantity scales with it."""
    # Naming the traces makes spicelib read them in one pass; left lazy, each trace costs a pass of its own
    names = [name for name in RawRead(str(path), verbose=False).get_trace_names() if "@m." in name]
    raw = RawRead(str(path), traces_to_read=names, verbose=False)
    shape = (len(VDS), len(VGS))
    data = {device: np.zeros((len(WIDTHS), len(LENGTHS), len(VDS), len(VGS), len(QUANTITIES))) for device in DEVICES}
    seen = set()
    for name in names:
        match = re.search(r"@m\.x([np])(\d+)_(\d+)\.m\w+\[(\w+)\]", name)
        if not match:
            continue
        device, w, l, quantity = {"n": "nfet", "p": "pfet"}[match[1]], int(match[2]), int(match[3]), match[4]
        wave = np.abs(np.real(np.asarray(raw.get_trace(name).get_wave())))
        if wave.size != shape[0] * shape[1]:
            raise DesignError(f"{path}: {name} has {wave.size} points, not {shape[0] * shape[1]}")
        scale = WIDTHS[w] if quantity in PER_WIDTH else 1.0
        data[device][w, l, :, :, QUANTITIES.index(quantity)] = wave.reshape(shape) / scale
        seen.add((device, w, l, quantity))
    if len(seen) != len(sweeps()) * len(QUANTITIES):
        raise DesignError(f"{path}: {len(seen)} of {len(sweeps()) * len(QUANTITIES)} swept quantities found")
    return data


def _read_mim(path):
    raw = RawRead(str(path), verbose=False)
    small, large = (float(np.abs(np.asarray(raw.get_trace(f"cmim{side:g}").get_wave()))[0]) for side in MIM_SIDES)
    # C = ca (side + dw)^2 for both sides
    root_small, root_large = np.sqrt(small), np.sqrt(large)
    per_side = (root_large - root_small) / (MIM_SIDES[1] - MIM_SIDES[0])
    return {"ca_f_per_um2": per_side ** 2, "dw_um": root_small / per_side - MIM_SIDES[0]}


def build(corner, folder=FOLDER, kit="sky130"):
    """Sweep one corner and write folder/CORNER.npz."""
    work = Path(folder) / corner.name
    ngspice.run(deck(corner, kit), work, "tables")
    planes = [_read_sweep(work / f"sweep{index}.raw") for index in range(len(VSB))]
    arrays = {device: np.stack([plane[device] for plane in planes], axis=2) for device in DEVICES}
    meta = {"corner": dataclasses.asdict(corner), "lengths": LENGTHS, "widths": WIDTHS, "vsb": VSB,
            "quantities": QUANTITIES, "mim": _read_mim(work / "mim.raw")}
    target = Path(folder) / f"{corner.name}.npz"
    partial = target.with_suffix(".partial.npz")
    np.savez_compressed(partial, vgs=VGS, vds=VDS, meta=json.dumps(meta), **arrays)
    partial.replace(target)
    return target


def build_all(corners, folder=FOLDER, jobs=None, kit="sky130", mismatch_corner=None):
    """Sweep the corners, and run the Pelgrom deck at the mismatch corner beside them."""
    from . import mismatch

    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    print(f"tables: {len(corners)} corners, {jobs} at a time, {len(DEVICES)} devices x {len(WIDTHS)} widths "
          f"x {len(LENGTHS)} lengths a deck", flush=True)

    def pelgrom(device):
        start = time.monotonic()
        print(f"tables: Pelgrom coefficients of {device} at {mismatch_corner.name} started", flush=True)
        found = mismatch.measure(mismatch_corner, device, folder, kit)
        print(f"tables: Pelgrom coefficients of {device} done in {time.monotonic() - start:.0f} s", flush=True)
        return found

    def one(corner):
        start = time.monotonic()
        print(f"tables: {corner.name} started", flush=True)
        path = build(corner, folder, kit)
        print(f"tables: {corner.name} done in {time.monotonic() - start:.0f} s ({path})", flush=True)
        return path

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {device: pool.submit(pelgrom, device) for device in DEVICES} if mismatch_corner else {}
        paths = list(pool.map(one, corners))
        if runs:
            found = {device: run.result() for device, run in runs.items()}
            paths.append(mismatch.write(mismatch_corner, found, folder))
            for device, value in mismatch.kit_vth(kit).items():
                print(f"tables: {device} Vth coefficient {found[device]['4'] * 1e3:.3f} mV um at L = 4 um, "
                      f"the kit's card {value * 1e3:.3f} mV um before its geometry factors", flush=True)
        return paths


@dataclasses.dataclass
class Bias:
    """One device at one bias point, with values for its whole width."""

    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    vth: float
    vdsat: float
    cgg: float
    cgdo: float
    capbd: float
    ibd: float

    @property
    def gm_id(self):
        return self.gm / self.id


class Table:
    """The sweeps of one corner, read from build/tables/CORNER.npz.

    Widths are totals over the fingers; a lookup blends the swept finger widths for the
    device's own finger width and scales the per-um quantities by the total.
    """

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise DesignError(f"{path}: no device table; run 'achene-loop tables' first")
        try:
            with np.load(path) as data:
                self.vgs, self.vds = data["vgs"], data["vds"]
                self.meta = json.loads(str(data["meta"]))
                self.data = {device: data[device] for device in DEVICES}
            self.lengths = tuple(self.meta["lengths"])
            self.widths = np.asarray(self.meta["widths"])
            self.vsb = np.asarray(self.meta["vsb"])
            self.mim = self.meta["mim"]
            swept = (tuple(self.meta["quantities"]), tuple(self.meta["vsb"]))
        except (OSError, KeyError, ValueError, TypeError) as error:
            raise DesignError(f"{path}: unreadable device table ({error!r})") from None
        if swept != (QUANTITIES, VSB):
            raise DesignError(f"{path} was swept for quantities {swept[0]} at VSB {swept[1]}, not for {QUANTITIES} at {VSB}; "
                              "run 'achene-loop tables' again")
        self._blocks, self._diagonals = {}, {}

    def _length(self, length):
        for index, known in enumerate(self.lengths):
            if abs(known - length) < 1e-9:
                return index
        raise DesignError(f"length {length} um is not in the tables ({', '.join(map(str, self.lengths))})")

    def _block(self, device, length, finger):
        """[VSB, VDS, VGS, quantity] per um at one length and finger width."""
        key = (device, length, round(finger, 6))
        if key not in self._blocks:
            inverse = 1 / np.clip(finger, self.widths[0], self.widths[-1])
            grid = 1 / self.widths[::-1]
            i = int(min(np.searchsorted(grid, inverse, side="right") - 1, len(grid) - 2))
            a = (inverse - grid[i]) / (grid[i + 1] - grid[i])
            wide, narrow = len(self.widths) - 1 - i, len(self.widths) - 2 - i
            index = self._length(length)
            self._blocks[key] = (1 - a) * self.data[device][wide, index] + a * self.data[device][narrow, index]
        return self._blocks[key]

    def _plane(self, device, length, finger, vds, vsb, quantity=slice(None)):
        """Quantities against VGS at one VDS and VSB, interpolated linearly."""
        block = self._block(device, length, finger)[..., quantity]
        if not (self.vsb[0] <= vsb <= self.vsb[-1] and self.vds[0] <= vds <= self.vds[-1]):
            raise DesignError(f"{device} bias VDS {vds:.3f} V, VSB {vsb:.3f} V is outside the tables")
        i = min(np.searchsorted(self.vsb, vsb, side="right") - 1, len(self.vsb) - 2)
        j = min(np.searchsorted(self.vds, vds, side="right") - 1, len(self.vds) - 2)
        a = (vsb - self.vsb[i]) / (self.vsb[i + 1] - self.vsb[i])
        b = (vds - self.vds[j]) / (self.vds[j + 1] - self.vds[j])
        low = (1 - b) * block[i, j] + b * block[i, j + 1]
        high = (1 - b) * block[i + 1, j] + b * block[i + 1, j + 1]
        # Blend the exponential quantities in log across VSB
        if isinstance(quantity, int):
            return _log_blend(low, high, a) if quantity in EXPONENTIAL else (1 - a) * low + a * high
        plane = (1 - a) * low + a * high
        for index in EXPONENTIAL:
            plane[..., index] = _log_blend(low[..., index], high[..., index], a)
        return plane

    def _bias(self, plane, vgs, vds, vsb, width):
        values = {name: float(np.interp(vgs, self.vgs, plane[:, index])) for index, name in enumerate(QUANTITIES)}
        # Interpolate the exponential quantities in log across VGS
        for index in EXPONENTIAL:
            values[QUANTITIES[index]] = float(np.exp(np.interp(vgs, self.vgs, np.log(np.maximum(plane[:, index], 1e-30)))))
        for name in PER_WIDTH:
            values[name] *= width
        return Bias(vgs=float(vgs), vds=vds, vsb=vsb, **values)

    def at(self, device, length, width, vgs, vds, vsb=0.0, fingers=1):
        plane = self._plane(device, length, width / fingers, vds, vsb)
        return self._bias(plane, vgs, vds, vsb, width)

    def current(self, device, length, width, vgs, vds, vsb=0.0, fingers=1):
        """Drain current alone, for the inner loops of bias solvers."""
        plane = self._plane(device, length, width / fingers, vds, vsb, 0)
        return float(np.exp(np.interp(vgs, self.vgs, np.log(np.maximum(plane, 1e-30))))) * width

    def junction(self, device, length, width, vds, fingers=1):
        """Drain junction current at this reverse bias, for the device's whole width."""
        plane = self._plane(device, length, width / fingers, vds, 0.0, QUANTITIES.index("ibd"))
        return float(plane[0]) * width

    def for_current(self, device, length, width, current, vds, vsb=0.0, fingers=1):
        """The bias that carries this current at this VDS and VSB."""
        plane = self._plane(device, length, width / fingers, vds, vsb)
        log_id = np.log(np.maximum(plane[:, 0], 1e-30))
        target = np.log(current / width)
        if not (np.all(np.diff(log_id[1:]) > 0) and log_id[1] < target < log_id[-1]):
            raise DesignError(f"{device} L={length} W={width:.3g}: {current:.3g} A at VDS {vds:.3f} V is outside the tables")
        vgs = float(np.interp(target, log_id[1:], self.vgs[1:]))
        return self._bias(plane, vgs, vds, vsb, width)

    def diode_vgs(self, device, length, width, current, vsb=0.0, fingers=1):
        """VGS of a diode-connected device carrying this current."""
        key = (device, length, round(width / fingers, 6))
        if key not in self._diagonals:
            block = self._block(device, length, width / fingers)[..., 0]
            self._diagonals[key] = np.log(np.maximum(np.array([
                [np.interp(vgs, self.vds, block[k, :, j]) for j, vgs in enumerate(self.vgs)]
                for k in range(len(self.vsb))]), 1e-30))
        curves = self._diagonals[key]
        if not self.vsb[0] <= vsb <= self.vsb[-1]:
            raise DesignError(f"{device} diode VSB {vsb:.3f} V is outside the tables")
        i = min(np.searchsorted(self.vsb, vsb, side="right") - 1, len(self.vsb) - 2)
        a = (vsb - self.vsb[i]) / (self.vsb[i + 1] - self.vsb[i])
        curve = (1 - a) * curves[i, 1:] + a * curves[i + 1, 1:]
        target = np.log(current / width)
        if not (np.all(np.diff(curve) > 0) and curve[0] < target < curve[-1]):
            raise DesignError(f"{device} diode L={length} W={width:.3g} never carries {current:.3g} A")
        return float(np.interp(target, curve, self.vgs[1:]))

    def vds_for_current(self, device, length, width, vgs, current, vsb=0.0, fingers=1):
        """The VDS at which a device with this VGS carries the current, in its linear region."""
        block = self._block(device, length, width / fingers)
        i = min(np.searchsorted(self.vsb, vsb, side="right") - 1, len(self.vsb) - 2)
        a = (vsb - self.vsb[i]) / (self.vsb[i + 1] - self.vsb[i])
        surface = (1 - a) * block[i, :, :, 0] + a * block[i + 1, :, :, 0]
        k = int(min(max(np.searchsorted(self.vgs, vgs, side="right") - 1, 0), len(self.vgs) - 2))
        t = (vgs - self.vgs[k]) / (self.vgs[k + 1] - self.vgs[k])
        along = ((1 - t) * surface[:, k] + t * surface[:, k + 1]) * width
        if not (np.all(np.diff(along) > 0) and along[0] < current):
            raise DesignError(f"{device} L={length} W={width:.3g} at VGS {vgs:.3f} V: no current against VDS")
        # Past its saturation current the device takes the whole swept drain range
        return float(np.interp(current, along, self.vds)) if current < along[-1] else float(self.vds[-1])

    def mim_capacitance(self, width, length, units=1):
        return units * self.mim["ca_f_per_um2"] * (width + self.mim["dw_um"]) * (length + self.mim["dw_um"])


def load(corners, folder=FOLDER):
    """The tables of these corners; a table swept at other conditions than its corner's is refused."""
    found = {}
    for corner in corners:
        table = Table(Path(folder) / f"{corner.name}.npz")
        if table.meta["corner"] != dataclasses.asdict(corner):
            raise DesignError(f"{folder}/{corner.name}.npz was swept for {table.meta['corner']}, not for the locked corner; "
                              "run 'achene-loop tables' again")
        found[corner.name] = table
    return found
