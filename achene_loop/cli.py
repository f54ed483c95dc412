"""The achene-loop command."""

import argparse
import sys
from pathlib import Path

from . import capmult, designpoint, layout, report, schematic, spec, tables
from .spec import DesignError


def _tables(args):
    every = spec.corners(args.limits)
    chosen = [spec.corner(name, args.limits) for name in args.corner] if args.corner else every
    tables.build_all(chosen, args.tables, args.jobs)


def _size(args):
    targets = spec.targets(args.targets)["cap_multiplier"]
    every = spec.corners(args.limits)
    found = tables.load(every, args.tables)
    sizing = spec.sizing_corners(every)
    print(f"size: cap_multiplier, M = {targets['ratio']}, C = {targets['capacitance_pf']} pF, "
          f"sized at {', '.join(corner.name for corner in sizing)}", flush=True)
    design = capmult.size(targets, every, sizing, found)
    data = designpoint.build(design, every, args.limits, args.targets, args.tables)

    # Write only once everything is known
    output = Path(args.output)
    outputs = {output: designpoint.text(data), output.with_name(output.stem + ".params.spice"): designpoint.params_text(data)}
    for path, text in outputs.items():
        path.write_text(text)
    _report(data)
    print(f"size: wrote {', '.join(map(str, outputs))}")


def _report(data):
    devices = ", ".join(f"{name} {size['w']:g}/{size['l']:g}" + (f" nf {size['nf']}" if size["nf"] > 1 else "")
                        for name, size in data["devices"].items())
    print(f"size: I0 = {data['i0_ua']:g} uA; W/L: {devices}")
    mim = data["mim"]
    print(f"size: MiM {mim['units']} units of {mim['w']} x {mim['l']} um; trim {data['trim']['units']} units "
          f"for an error sigma of {data['trim']['error_sigma_ua']:.2f} uA")
    print(f"size: {'corner':8} {'C pF':>7} {'Ceff/C':>7} {'lag 20k':>8} {'lag 500k':>9} {'budget':>7} {'V(A)':>6} {'V(D)':>6} {'IDD uA':>7}")
    for name, figures in data["prediction"].items():
        print(f"size: {name:8} {figures['c_mim_pf']:7.2f} {figures['ceff_ratio_1k']:7.2f} {figures['lag_low_deg']:8.2f} "
              f"{figures['lag_high_deg']:9.2f} {figures['budget_used_deg']:7.2f} {figures['v_a']:6.3f} "
              f"{figures['v_d0']:6.3f} {figures['supply_ua']:7.1f}")
    for miss in data["misses"]:
        print(f"size: predicted miss: {miss}")


def _schematic(args):
    data = designpoint.read(args.design)
    for path in schematic.write(data, args.folder):
        print(f"schematic: wrote {path}")


def _layout(args):
    data = designpoint.read(args.design)
    print(f"layout: wrote {layout.write(data, args.output)}")


def _results(args):
    print(f"results: wrote {report.write(args.source, args.output, args.name)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="achene-loop", description="Size the analog core of a charge-pump PLL on SKY130.")
    parser.add_argument("--limits", default=spec.LIMITS, type=Path, help="locked limits file with the corners")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tables", help="gm/ID tables from ngspice sweeps at every corner")
    command.add_argument("--tables", default=tables.FOLDER, type=Path)
    command.add_argument("--corner", action="append", help="sweep this corner only (repeatable)")
    command.add_argument("--jobs", type=int, default=None, help="corners run at once (default: the cores)")
    command.set_defaults(run=_tables)

    command = commands.add_parser("size", help="size cap_multiplier and write the design point")
    command.add_argument("--targets", default=spec.TARGETS, type=Path)
    command.add_argument("--tables", default=tables.FOLDER, type=Path)
    command.add_argument("--output", default=designpoint.PATH, type=Path)
    command.set_defaults(run=_size)

    command = commands.add_parser("schematic", help="xschem schematic and symbol from the design point")
    command.add_argument("--design", default=designpoint.PATH, type=Path)
    command.add_argument("--folder", default=schematic.FOLDER, type=Path)
    command.set_defaults(run=_schematic)

    command = commands.add_parser("layout", help="layout parameters for the Magic scripts")
    command.add_argument("--design", default=designpoint.PATH, type=Path)
    command.add_argument("--output", default=layout.PATH, type=Path)
    command.set_defaults(run=_layout)

    command = commands.add_parser("results", help="short report of the last sign-off run")
    command.add_argument("--signoff-run", dest="source", default=report.RUN, type=Path, help="signoff's run folder")
    command.add_argument("--output", default=report.PATH, type=Path)
    command.add_argument("--name", default="the last sign-off run", help="words that name the run in the report")
    command.set_defaults(run=_results)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except DesignError as error:
        print(f"achene-loop {args.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
