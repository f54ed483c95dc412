"""The achene-loop command."""

import argparse
import sys
from pathlib import Path

from . import capmult, chargepump, designpoint, layout, loop, mismatch, plots, report, schematic, servo, spec, tables, topcell
from .spec import DesignError


def _tables(args):
    every = spec.corners(args.limits)
    chosen = [spec.corner(name, args.limits) for name in args.corner] if args.corner else every
    typical = spec.typical_corner(every) if not args.corner else None
    tables.build_all(chosen, args.tables, args.jobs, mismatch_corner=typical)


def _loop(args):
    targets = spec.targets(args.targets)
    every = spec.corners(args.limits)
    limits = spec.read_toml(args.limits)
    found = tables.load(every, args.tables)
    sizing = spec.sizing_corners(every)
    pelgrom = mismatch.Pelgrom(args.tables)
    before = designpoint.existing(args.output)

    rows = _supply(limits)

    # Size the multiplier for each probed C
    def size_at(capacitance_pf):
        design = capmult.size(targets["cap_multiplier"] | {"capacitance_pf": capacitance_pf}, every, sizing, found, pelgrom,
                              rows)
        predicted = {corner.name: design.figures(corner) for corner in every}
        supply = max(figures["supply_ua"] for figures in predicted.values())
        return supply, {name: figures["ceff_ratio_1k"] for name, figures in predicted.items()}, design.mim["w"]

    print(f"loop: N = {targets['loop']['divide_ratio']}, M = {targets['cap_multiplier']['ratio']}, "
          f"Icp from {targets['loop']['icp_range_ua'][0]:g} to {targets['loop']['icp_range_ua'][1]:g} uA", flush=True)
    result = loop.solve(limits, targets, every, found, size_at)
    section = loop.record(result, every)
    section["c3_mim"] = capmult.mim_array({"capacitance_pf": section["c3_pf"],
                                           "mim_unit_max_um": targets["cap_multiplier"]["mim_unit_max_um"]},
                                          found[spec.typical_corner(every).name])
    data = designpoint.with_loop(before, section)
    Path(args.output).write_text(designpoint.text(data))
    _loop_report(section)
    print(f"loop: wrote the loop values into {args.output}")


def _supply(limits):
    """The limit and the VDD and VMULT values of row impedance_phase_supply, which size the pfet source."""
    row = loop.spec_row(limits, "impedance_phase_supply")
    try:
        found = {"limit": float(row["min"]), "vdd": [float(v) for v in row["at"]["vdd"]],
                 "vmult": [float(v) for v in row["at"]["vmult"]]}
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"the limits' row impedance_phase_supply lacks its min or its VDD and VMULT values ({error!r})") from None
    if not found["vdd"] or not found["vmult"]:
        raise DesignError("the limits' row impedance_phase_supply has no VDD or VMULT values")
    return found


def _loop_report(section):
    print(f"loop: Icp = {section['icp_ua']:g} uA, C1 = {section['c1_pf']:g} pF (C = {section['capacitance_pf']:g} pF at "
          f"Ceff/C = {section['ratio_nominal']:g}), R = {section['r_kohm']:g} kOhm, C3 = {section['c3_pf']:g} pF")
    print(f"loop: zero {section['zero_khz']:g} kHz, crossover {section['crossover_khz']:g} kHz, pole {section['pole_khz']:g} kHz "
          f"at {section['kvco_mhz_per_v']:g} MHz/V; without C3, damping {section['second_order']['damping']:g} and "
          f"natural frequency {section['second_order']['natural_khz']:g} kHz")
    for reference, row in section["nominal"].items():
        print(f"loop: nominal at {reference} MHz: margin {row['margin_deg']:.2f} deg")
    ranges = section["ranges"]
    print(f"loop: ranges: Kvco {ranges['kvco_mhz']} MHz/V, fref {ranges['fref_mhz']} MHz, R x{ranges['r_factor']}, "
          f"MiM x{ranges['mim_factor']}, Ceff/C {ranges['ceff_ratio']}")
    print(f"loop: {'Kvco':>5} {'fref':>5} {'R':>6} {'MiM':>6} {'Ceff/C':>7} {'zero':>7} {'cross':>7} {'pole':>7} {'margin':>7}")
    for row in sorted(section["table"], key=lambda row: row["margin_deg"]):
        print(f"loop: {row['kvco_mhz']:5g} {row['fref_mhz']:5g} {row['r_factor']:6.3f} {row['mim_factor']:6.3f} "
              f"{row['ceff_ratio']:7.2f} {row['zero_khz']:7.1f} {row['crossover_khz']:7.1f} {row['pole_khz']:7.1f} "
              f"{row['margin_deg']:7.2f}")
    supply = section["supply"]
    print(f"loop: supply {supply['total_ua']:g} uA at Icp {supply['icp_ua']:g} uA (multiplier {supply['multiplier_ua']:g} uA), "
          f"budget {supply['budget_ua']:g} uA under the {supply['limit_ua']:g} uA row")
    for miss in section["misses"]:
        print(f"loop: miss: {miss}")


def _size(args):
    every_target = spec.targets(args.targets)
    targets = every_target["cap_multiplier"]
    every = spec.corners(args.limits)
    found = tables.load(every, args.tables)
    sizing = spec.sizing_corners(every)
    loop_section = designpoint.loop_values(args.loop)
    targets = targets | {"capacitance_pf": loop_section["capacitance_pf"]}
    print(f"size: cap_multiplier, M = {targets['ratio']}, C = {targets['capacitance_pf']} pF from the loop values, "
          f"sized at {', '.join(corner.name for corner in sizing)}", flush=True)
    pelgrom = mismatch.Pelgrom(args.tables)
    supply = _supply(spec.read_toml(args.limits))
    design = capmult.size(targets, every, sizing, found, pelgrom, supply)
    headroom = min(supply["vdd"]) - max(supply["vmult"])
    amplifier = targets["regulated_cascode_amplifier"]
    regulated = capmult.regulated_cascode(found, every, design.punit, design.current, headroom,
                                          amplifier | {"current": amplifier["share"] * design.current})

    # Charge pump at the loop's Icp, with the multiplier's I0 as its third output
    print(f"size: charge_pump, Icp = {loop_section['icp_ua']:g} uA, I0 = {design.current * 1e6:g} uA", flush=True)
    pump = chargepump.size(every_target["charge_pump"], every, found, pelgrom, loop_section["icp_ua"] * 1e-6, design.current)

    # DC servo, from the trim units and the loop's R
    servo_targets = every_target["dc_servo"]
    print(f"size: dc_servo, unity gain at most {servo_targets['unity_gain_target_hz']:g} Hz over VCTRL "
          f"{servo_targets['vctrl_range'][0]:g} to {servo_targets['vctrl_range'][1]:g} V", flush=True)
    trim = {"device": design.devices()["MP"].as_dict(), "i0": design.current, "trim_units": design.trim["units"],
            "trim_vds": servo_targets["trim_vds_v"]}
    dc_servo = servo.size(servo_targets, every, found, pump, trim, loop_section, pelgrom)

    # The trim's range within the TRIM swing that the servo's clamp allows, at every supply point
    design.trim["range"] = capmult.trim_range(design, supply, dc_servo.trim_top, servo_targets["trim_floor_v"])
    design.regulated = regulated
    top = topcell.record(loop_section, every, spec.typical_corner(every))
    data = designpoint.build(design, every, args.limits, args.targets, args.tables, loop_section,
                             chargepump.record(pump, every), servo.record(dc_servo, every, pelgrom), top)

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
    if "supply" in data:
        _source_report(data)
    for miss in data["misses"]:
        print(f"size: predicted miss: {miss}")
    if "charge_pump" in data:
        _pump_report(data["charge_pump"])
    if "dc_servo" in data:
        _servo_report(data["dc_servo"])
    if "cp_filter" in data:
        r, c3 = data["cp_filter"]["resistor"], data["cp_filter"]["c3_mim"]
        print(f"size: cp_filter R {r['model']} {r['w']:g} x {r['l']:g} um, {r['ohm'] / 1e3:.3f} kOhm at tt; "
              f"C3 {c3['units']} MiM units of {c3['w']:g} x {c3['l']:g} um")


def _source_report(data):
    supply, trim = data["supply"], data["trim"]
    unit = data["devices"]["MP"]
    for name, reasons in supply["regulated_cascode"].items():
        print(f"size: regulated cascode at {name}: " + "; ".join(reasons))
    if supply["regulated_cascode"]:
        print(f"size: no regulated cascode fits every corner, so the source is {supply['source']}")
    for tried in supply["tried"]:
        if tried["least_lag_deg"] is None:
            print(f"size: pfet unit {tried['w']:g}/{tried['l']:g}: {tried['at']}")
        else:
            print(f"size: pfet unit {tried['w']:g}/{tried['l']:g}: least lag {tried['least_lag_deg']:.2f} deg at "
                  f"{tried['at'][0]}, VDD {tried['at'][1]:g} V, VMULT {tried['at'][2]:g} V")
    corner, vdd, vmult = supply["least_at"]
    print(f"size: pfet source unit {unit['w']:g}/{unit['l']:g} in {unit['nf']} fingers; least lag over the supply rows "
          f"{supply['least_lag_deg']:.2f} deg at {corner}, VDD {vdd:g} V, VMULT {vmult:g} V, against {supply['limit_deg']:g} "
          f"with {supply['margin_deg']:g} deg kept")
    points = list(next(iter(supply["grid"].values())))
    print(f"size: {'corner':8} " + " ".join(f"{point:>16}" for point in points) + "   (lag deg / lag at 1 kHz / error uA)")
    for name, row in supply["grid"].items():
        print(f"size: {name:8} " + " ".join(f"{row[p]['lag_min_deg']:5.1f}/{row[p]['lag_1k_deg']:4.1f}/{row[p]['error_ua']:+5.2f}"
                                             for p in points))
    costs = [row[p] for row in supply["grid"].values() for p in points]
    print(f"size: costs of the uncascoded source: {min(c['gout_pfet_ns'] for c in costs) / 1e3:.1f} to "
          f"{max(c['gout_pfet_ns'] for c in costs) / 1e3:.1f} uS at VMULT from the source, resistive below "
          f"{min(c['resistive_khz'] for c in costs):.1f} to {max(c['resistive_khz'] for c in costs):.1f} kHz, "
          f"lag at 1 kHz {min(c['lag_1k_deg'] for c in costs):.1f} to {max(c['lag_1k_deg'] for c in costs):.1f} deg")
    swings = supply["error_swing_ua"]
    for vdd in supply["vdd"]:
        at = {key: value for key, value in swings.items() if key.endswith(f" {vdd:g} V")}
        print(f"size: DC error change over VMULT {min(supply['vmult']):g} to {max(supply['vmult']):g} V at VDD {vdd:g} V: "
              f"{min(at.values()):+.2f} to {max(at.values()):+.2f} uA over the corners")
    print(f"size: trim {trim['units']} units: shed {trim['shed_need_ua']:.2f} uA (surplus {trim['surplus_ua']:.2f} uA at "
          f"{trim['surplus_at'][0]}, {trim['surplus_at'][1]:g} V, {trim['surplus_at'][2]:g} V, plus {trim['sigmas']:g} sigma of "
          f"{trim['error_sigma_ua']:.2f} uA), add {trim['add_need_ua']:.2f} uA (deficit {trim['deficit_ua']:.2f} uA)")
    if "range" in trim:
        shed = min(trim["range"], key=lambda row: row["shed_margin_ua"])
        add = min(trim["range"], key=lambda row: row["add_margin_ua"])
        print(f"size: trim range: sheds {shed['shed_ua']:.2f} uA at least (margin {shed['shed_margin_ua']:.2f} uA at "
              f"{shed['corner']}, {shed['vdd']:g} V, {shed['vmult']:g} V, TRIM top {shed['trim_top_v']:.3f} V); adds "
              f"{add['add_ua']:.2f} uA at least (margin {add['add_margin_ua']:.2f} uA at {add['corner']}, {add['vdd']:g} V, "
              f"{add['vmult']:g} V)")


def _servo_report(section):
    print(f"size: dc_servo, input devices split {section['split']} ways, signal path {section['width_um']:g} um wide "
          f"({section['gate_area_um2']:.0f} um2 of gate); unity gain with R from its card at each corner")
    print(f"size: {'corner':8} {'most Hz':>8} {'at V':>5} {'0.4 V':>6} {'0.9 V':>6} {'1.4 V':>6} {'1.62 V':>7} {'1.98 V':>7} "
          f"{'gt uS':>6} {'C pF':>6} {'R kOhm':>7} {'tails nA':>9} {'boost nA':>9} {'trips mV':>11}")
    for name, f in section["prediction"].items():
        trips = f"{f['trip_up_low_vdd_mv']:5.1f}/{f['trip_down_low_vdd_mv']:5.1f}" if "trip_up_low_vdd_mv" in f else "none"
        print(f"size: {name:8} {f['unity_gain_max_hz']:8.2f} {f['unity_gain_at_v']:5.2f} {f['unity_gain_0v4_hz']:6.2f} "
              f"{f['unity_gain_0v9_hz']:6.2f} {f['unity_gain_1v4_hz']:6.2f} {f['unity_gain_low_vdd_hz']:7.2f} "
              f"{f['unity_gain_high_vdd_hz']:7.2f} {f['trim_gm_us']:6.0f} {f['c_int_pf']:6.1f} "
              f"{f['r_kohm']:7.2f} {f['tail_n_na']:4.2f}/{f['tail_p_na']:4.2f} "
              f"{f['boost_down_na']:4.0f}/{f['boost_up_na']:4.0f} {trips:>11}")
    print("size: dc_servo least drop over 4 kT/q at VDD 1.62 V, over VCTRL where its transconductor conducts (mV); "
          "a tail may leave saturation where the other pair takes over:")
    for name, drops in section["headroom_low_vdd"].items():
        print(f"size: {name:8} " + ", ".join(f"{part} {value['margin_mv']:+.0f} at {value['at_v']:g} V"
                                             for part, value in drops.items()))
    budget = section["offset_budget"]
    print(f"size: dc_servo offset: R_min {budget['r_min_kohm']:.2f} kOhm, 10 % of Icp across it {budget['limit_mv']:.2f} mV; "
          f"systematic at most {budget['systematic_mv']:.2f} mV ({budget['systematic_at']}); sigma at most "
          f"{budget['sigma_mv']:.2f} mV ({budget['sigma_at']}) against {budget['allowed_sigma_mv']:.2f} mV allowed")
    for name, points in section["offset_sigma"].items():
        print(f"size: {name:8} offset sigma " + ", ".join(f"{vin.replace('v', '.')} V {value['sigma_mv']:.2f} mV"
                                                          for vin, value in points.items()))
    for miss in section["misses"]:
        print(f"size: predicted miss: dc_servo: {miss}")


def _pump_report(pump):
    devices = ", ".join(f"{name} {size['w']:g}/{size['l']:g}" + (f" nf {size['nf']}" if size["nf"] > 1 else "")
                        for name, size in pump["devices"].items())
    print(f"size: charge_pump W/L: {devices}")
    print(f"size: charge_pump fingers {pump['fingers']}; mismatch sigma {pump['sigma_cold_pct']:.3f} % at the cold corners "
          f"against {pump['sigma_target_pct']:.3f} %")
    print(f"size: {'corner':8} {'Icp uA':>7} {'sys %':>6} {'range %':>8} {'sigma %':>8} {'VCN':>6} {'VCP':>6} "
          f"{'buf lo':>7} {'buf hi':>7} {'IDD uA':>7}")
    for name, figures in pump["prediction"].items():
        print(f"size: {name:8} {figures['icp_ua']:7.3f} {figures['systematic_pct']:6.3f} {figures['range_pct']:8.3f} "
              f"{figures['mismatch_sigma_pct']:8.3f} {figures['vcn']:6.3f} {figures['vcp']:6.3f} "
              f"{figures['buffer_low_v']:7.3f} {figures['buffer_high_v']:7.3f} {figures['supply_ua']:7.1f}")
    for miss in pump["misses"]:
        print(f"size: predicted miss: {miss}")


def _schematic(args):
    data = designpoint.read(args.design)
    for path in schematic.write(data, args.folder, args.sheets):
        print(f"schematic: wrote {path}")


def _layout(args):
    data = designpoint.read(args.design)
    print(f"layout: wrote {layout.write(data, args.output)}")


def _results(args):
    values = designpoint.loop_values(args.design)
    try:
        filter_values = loop.Filter(values["icp_ua"] * 1e-6, values["c1_pf"] * 1e-12, values["r_kohm"] * 1e3,
                                    values["c3_pf"] * 1e-12)
    except (KeyError, TypeError) as error:
        raise DesignError(f"{args.design}: the loop values lack Icp, R, C1 or C3 ({error!r})") from None
    text = report.text(args.source, args.name)
    caption = f"{args.name} ({args.source}, commit {report.commit()})"
    impedance, bode, (run, vctrl, margin) = plots.write(args.source, args.plots, caption, filter_values)
    args.output.write_text(text)
    print(f"results: wrote {args.output}")
    print(f"results: wrote {impedance} and {bode}, the open loop of run {run} at VCTRL = {vctrl:g} V "
          f"(least margin, {margin:.2f} deg)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="achene-loop", description="Size the analog core of a charge-pump PLL on SKY130.")
    parser.add_argument("--limits", default=spec.LIMITS, type=Path, help="locked limits file with the corners")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tables", help="gm/ID tables from ngspice sweeps at every corner")
    command.add_argument("--tables", default=tables.FOLDER, type=Path)
    command.add_argument("--corner", action="append", help="sweep this corner only (repeatable)")
    command.add_argument("--jobs", type=int, default=None, help="corners run at once (default: the cores)")
    command.set_defaults(run=_tables)

    command = commands.add_parser("loop", help="solve the loop filter and write its values into the design point")
    command.add_argument("--targets", default=spec.TARGETS, type=Path)
    command.add_argument("--tables", default=tables.FOLDER, type=Path)
    command.add_argument("--output", default=designpoint.PATH, type=Path)
    command.set_defaults(run=_loop)

    command = commands.add_parser("size", help="size cap_multiplier at the loop's C and write the design point")
    command.add_argument("--loop", default=designpoint.PATH, type=Path, help="design point that holds the loop values")
    command.add_argument("--targets", default=spec.TARGETS, type=Path)
    command.add_argument("--tables", default=tables.FOLDER, type=Path)
    command.add_argument("--output", default=designpoint.PATH, type=Path)
    command.set_defaults(run=_size)

    command = commands.add_parser("schematic", help="sizes and figures of the drawn sheets, and the symbols")
    command.add_argument("--design", default=designpoint.PATH, type=Path)
    command.add_argument("--folder", default=schematic.FOLDER, type=Path, help="where the sheets and symbols go")
    command.add_argument("--sheets", default=schematic.FOLDER, type=Path, help="where the drawn sheets are read")
    command.set_defaults(run=_schematic)

    command = commands.add_parser("layout", help="layout parameters for the Magic scripts")
    command.add_argument("--design", default=designpoint.PATH, type=Path)
    command.add_argument("--output", default=layout.PATH, type=Path)
    command.set_defaults(run=_layout)

    command = commands.add_parser("results", help="short report of the last sign-off run")
    command.add_argument("--signoff-run", dest="source", default=report.RUN, type=Path, help="signoff's run folder")
    command.add_argument("--output", default=report.PATH, type=Path)
    command.add_argument("--name", default="the last sign-off run", help="words that name the run in the report")
    command.add_argument("--plots", default=Path("doc"), type=Path, help="folder of the loop filter's plots")
    command.add_argument("--design", default=designpoint.PATH, type=Path, help="design point with the loop values")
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
