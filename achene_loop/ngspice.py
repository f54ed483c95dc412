"""Kit models and ngspice runs."""

import re
import shutil
import subprocess
from pathlib import Path

from .spec import DesignError, kit_root

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Log lines that make a run's results worthless
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|too (few|many) parameters|too many args|could not find a valid modelname|no convergence",
                    re.I | re.M)


def library(kit="sky130"):
    return kit_root(kit) / "libs.tech/combined/sky130.lib.spice"


def model_lines(corner, kit="sky130", mismatch=False):
    """The cards of the kit's section for the corner's transistors, with its passives moved to the corner's."""
    path = library(kit)
    section = corner.process + ("_mm" if mismatch else "")
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise DesignError(f"{path} has no section {section}")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include "):
            name = line.split()[1].strip("\"'")
            if corner.res != "typ":
                # The kit pairs its passive corners with typical transistors only, so swap them in here.
                name = name.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
                name = name.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
            included = path.parent / name
            if not included.is_file():
                raise DesignError(f"corner {corner.name}: the kit has no {included}")
            lines.append(f".include {included}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def run(deck_text, folder, name="run"):
    """Run one deck in its own folder with one thread; returns the log text, or raises on any error line."""
    if not shutil.which("ngspice"):
        raise DesignError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    text = log.read_text()
    if done.returncode != 0 or ERRORS.search(text):
        line = ERRORS.search(text)
        raise DesignError(f"ngspice failed in {deck}: {line[0].strip() if line else f'exit {done.returncode}'}; see {log}")
    return text
