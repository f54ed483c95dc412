"""Loop equations against hand calculations and the kit's resistor card."""

import math
import re

import pytest
import sympy

from achene_loop import designpoint, loop, ngspice, spec, tables
from conftest import ROOT, tool

# The plan's example: 60 deg without the delay puts the zero and pole x = tan 60 + sec 60 either side
EXAMPLE_SPREAD = math.tan(math.radians(60)) + 1 / math.cos(math.radians(60))


@pytest.fixture(scope="module")
def example():
    return loop.place(5e-6, 200e6, 16, 150e3, EXAMPLE_SPREAD)


@pytest.fixture(scope="module")
def every(tables_folder):
    corners = spec.corners()
    return corners, tables.load(corners, tables_folder)


def test_example_against_hand_calculation(example):
    # Hand: C_total = Icp Kvco x/(N wc^2) = 262.6 pF, C1 = C_total (x^2 - 1)/x^2, C3 = C_total/x^2, R = x/(wc C1)
    print(f"example: C1 {example.c1 * 1e12:.2f} pF, C3 {example.c3 * 1e12:.2f} pF, R {example.r / 1e3:.2f} kOhm, "
          f"zero {example.zero_hz / 1e3:.1f} kHz, pole {example.pole_hz / 1e3:.1f} kHz")
    assert example.c1 == pytest.approx(244e-12, rel=0.005)
    assert example.c3 == pytest.approx(18.9e-12, rel=0.005)
    assert example.r == pytest.approx(16.2e3, rel=0.005)
    assert example.zero_hz == pytest.approx(40.2e3, rel=0.002)
    assert example.pole_hz == pytest.approx(560e3, rel=0.002)


def test_example_margin_without_and_with_the_delay(example):
    # Hand: the half-period delay at 8 MHz costs 360 fc/(2 fref) = 3.375 deg at 150 kHz
    plain = loop.margin(example, 200e6, 16, None)
    delayed = loop.margin(example, 200e6, 16, 8e6)
    print(f"example: crossover {plain['crossover_khz']:.2f} kHz, margin {plain['margin_deg']:.3f} deg, "
          f"{delayed['margin_deg']:.3f} deg with the 8 MHz delay")
    assert plain["crossover_khz"] == pytest.approx(150, rel=1e-6)
    assert plain["margin_deg"] == pytest.approx(60, abs=1e-6)
    assert delayed["margin_deg"] == pytest.approx(60 - 3.375, abs=1e-6)


def test_example_at_the_joint_extreme_of_the_review(example):
    # Kvco 100 MHz/V, R 20 % low, MiM 11.5 % low and Ceff = 16 C: about 72 kHz, 79 kHz and 40.6 deg
    moved = example.scaled(resistor=0.8, capacitor=0.885, ratio=16 / 20)
    figures = loop.margin(moved, 100e6, 16, 8e6)
    print(f"joint extreme: {figures}")
    assert figures["zero_khz"] == pytest.approx(71.1, abs=1.0)
    assert figures["crossover_khz"] == pytest.approx(79, abs=1.0)
    assert figures["margin_deg"] == pytest.approx(40.6, abs=0.1)


def test_second_order_is_the_dissertations_loop():
    # Equations 4.3 and 4.4 with their Kvco in rad/s/V, 2 pi times ours
    damping, natural = loop.second_order()
    rad = 2 * sympy.pi * loop.kvco
    expected_damping = loop.r / 2 * sympy.sqrt(loop.icp * loop.c1 * rad / (2 * sympy.pi * loop.n))
    expected_natural = sympy.sqrt(loop.icp * rad / (2 * sympy.pi * loop.c1 * loop.n))
    print(f"damping {damping}, natural frequency {natural}")
    assert sympy.simplify(damping - expected_damping) == 0
    assert sympy.simplify(natural - expected_natural) == 0


def test_resistor_spread_against_the_card():
    # Hand: R ~ rs (1 + tc1 dT + tc2 dT^2) with tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25 C
    def card(rs, temp):
        step = temp - 25
        return rs * (1 + (-1.47e-3 - 5e-7 * rs) * step + 2.7e-6 * step ** 2)

    spread = loop.resistor_spread(spec.corners())
    for name, rs, temp in (("ss_cold", 2300, -40), ("ff_hot", 1700, 125), ("tt_hot", 2000, 125)):
        hand = card(rs, temp) / card(2000, 27)
        print(f"{name}: R x{spread[name]:.4f}, hand x{hand:.4f}")
        assert spread[name] == pytest.approx(hand, rel=1e-6)
    assert spread["tt"] == 1.0


def test_resistor_temperature_factor_against_the_card():
    # The part of R's spread that ngspice drops: R at the corner's temperature over R at the card's
    # tnom of 25 C, same passives. Hand, at ss_cold: rs = 2300, tc1 = -1.47e-3 - 5e-7 x 2300
    # = -2.62e-3, dT = -65: 1 + 0.1703 + 2.7e-6 x 4225 = 1.18171
    factor = loop.resistor_temperature_factor(spec.corners())
    print(f"ss_cold: x{factor['ss_cold']:.5f}, hand x1.18171")
    assert factor["ss_cold"] == pytest.approx(1 + 2.62e-3 * 65 + 2.7e-6 * 65 ** 2, rel=1e-6)
    # tt at 27 C is 2 K above tnom: 1 - 2.47e-3 x 2 + 2.7e-6 x 4 = 0.99507
    assert factor["tt"] == pytest.approx(1 - 2.47e-3 * 2 + 2.7e-6 * 4, rel=1e-6)


@pytest.mark.parametrize("damage, words", [
    ("no models file", "no resbody card"), ("card without tc2", "no resbody card"),
    ("no high corner", "no sheet resistance")])
def test_missing_or_garbled_resistor_card_fails(tmp_path, monkeypatch, damage, words):
    # A copy of the card's two files, damaged one way
    kit = ngspice.library().parent / "continuous"
    folder = tmp_path / "continuous"
    folder.mkdir()
    for name in ("parameters_res_nom.spice", "parameters_res_high.spice", "parameters_res_low.spice",
                 "models_resistors.spice"):
        (folder / name).write_text((kit / name).read_text())
    if damage == "no models file":
        (folder / "models_resistors.spice").unlink()
    elif damage == "card without tc2":
        path = folder / "models_resistors.spice"
        path.write_text(re.sub(r"(\.model\s+resbody\s+r\s+tc1\s*=\s*\{[^}]*\})\s+tc2\s*=\s*\S+", r"\1", path.read_text()))
    else:
        (folder / "parameters_res_high.spice").write_text("* empty\n")
    monkeypatch.setattr(loop, "library", lambda kit="sky130": tmp_path / "sky130.lib.spice")
    with pytest.raises(loop.DesignError) as error:
        loop.resistor_spread(spec.corners())
    print(f"{damage}: {error.value}")
    assert words in str(error.value)


@pytest.mark.parametrize("temp", [-40, 125])
def test_ngspice_drops_the_resistors_temperature_coefficients(tmp_path, temp):
    # The kit's res_xhigh_po against a plain resistor with the card's coefficients. Should a later
    # ngspice apply them to the kit's subcircuit, this fails, and the loop's own R spread must go.
    corner = spec.corner("tt")
    deck = "\n".join([
        "* res_xhigh_po against its card", *ngspice.model_lines(corner),
        "vkit kit 0 0.1", "xr kit 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10 mult=1 m=1",
        ".control", "set temp = 27", "op", "print 0.1/(-i(vkit))", f"set temp = {temp}", "op",
        "print 0.1/(-i(vkit))", ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, "resistor")
    typical, moved = (float(value) for value in re.findall(r"0\.1/\(-i\(vkit\)\) = (\S+)", log))
    simulated = moved / typical
    card = loop.resistor_spread([corner, spec.Corner("probe", "tt", 1.8, temp)])["probe"]
    print(f"{temp} C: kit resistor x{simulated:.4f} in ngspice, card x{card:.4f}")
    assert simulated == pytest.approx(1.0, abs=0.005)
    assert abs(card - 1) > 0.1


def test_mim_spread_against_the_card(every):
    # Hand: C = ca (side + dw)^2 with ca 2.23 fF/um2 and dw 0.245 um at high caps, 2.0 and 0.15 typical
    corners, found = every
    spread = loop.mim_spread(found, 27.58, "tt")
    hand = 2.23 / 2.0 * ((27.58 + 0.245) / (27.58 + 0.15)) ** 2
    print(f"ss_hot: MiM x{spread['ss_hot']:.4f}, hand x{hand:.4f}")
    assert spread["ss_hot"] == pytest.approx(hand, rel=0.003)


def ranges_for(every, **changes):
    corners, found = every
    limits = spec.read_toml(spec.LIMITS)
    made = loop.ranges_from(limits, spec.targets(), corners, found, (16, 21), 21, 27.58)
    for key, value in changes.items():
        setattr(made, key, value)
    return made


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_worst_extreme_found_in_either_order(every, order):
    made = ranges_for(every)
    if order == "high first":
        for key in ("gains", "references", "resistor", "capacitor", "ratios"):
            setattr(made, key, tuple(reversed(getattr(made, key))))
    values = loop.place(6.5e-6, 200e6, 16, 200e3, 5.82)
    worst = loop.judge(values, made)["worst"]
    print(f"{order}: worst {worst['margin_deg']:.3f} deg at Kvco {worst['kvco_mhz']:g}, R x{worst['r_factor']:.3f}")
    assert worst["kvco_mhz"] == 100 and worst["r_factor"] < 1 and worst["ceff_ratio"] == 16
    assert worst["margin_deg"] == pytest.approx(45.03, abs=0.02)


@pytest.mark.parametrize("key, figure", [("margin_worst", "worst"), ("margin_nominal", "nominal")])
def test_margin_just_past_its_limit_is_a_miss(every, key, figure):
    values = loop.place(6.5e-6, 200e6, 16, 200e3, 5.82)
    judged = loop.judge(values, ranges_for(every))
    found = (judged["worst"]["margin_deg"] if figure == "worst"
             else min(row["margin_deg"] for row in judged["nominal"].values()))
    for limit, missed in ((found - 0.01, False), (found + 0.01, True)):
        misses = loop.judge(values, ranges_for(every, **{key: limit}))["margin_misses"]
        print(f"{figure} margin {found:.3f} deg against {limit:.3f}: {misses}")
        assert bool(misses) is missed


def test_crossover_outside_its_range_is_a_miss(every):
    values = loop.place(6.5e-6, 200e6, 16, 200.5e3, 5.82)
    misses = loop.judge(values, ranges_for(every))["misses"]
    print(misses)
    assert any("nominal crossover" in miss for miss in misses)


@pytest.mark.parametrize("budget, chosen", [(235.0, 6.5), (225.0, 6.0)])
def test_largest_icp_within_the_supply_budget(every, budget, chosen):
    # A stand-in multiplier drawing 10 uA per pF; at 6.5 uA the total is just under 235 uA
    corners, found = every
    limits = spec.read_toml(spec.LIMITS)
    targets = spec.targets()
    targets["loop"] = targets["loop"] | {"supply_margin_ua": 250 - budget}

    def size_at(capacitance_pf):
        return 10 * capacitance_pf, {corner.name: 21.0 for corner in corners}, 27.58

    result = loop.solve(limits, targets, corners, found, size_at)
    totals = {current: probe["supply_ua"] for current, probe in result["probes"].items()}
    print(f"budget {budget} uA: Icp {result['icp_ua']} uA, probed {totals}")
    assert result["icp_ua"] == chosen
    assert totals[chosen] <= budget < totals[chosen + 0.5]


def test_loop_into_a_garbled_design_point_fails(tmp_path):
    output = tmp_path / "cp_filter.json"
    output.write_text('{"loop": [1, 2,\n')
    done = tool("loop", "--output", output)
    print(done.stderr)
    assert done.returncode != 0 and "not valid JSON" in done.stderr
    assert output.read_text() == '{"loop": [1, 2,\n'


def test_loop_without_its_targets_fails(tmp_path):
    targets = tmp_path / "targets.toml"
    text = (ROOT / "design/targets.toml").read_text()
    targets.write_text(text.split("[loop]")[0])
    output = tmp_path / "cp_filter.json"
    done = tool("loop", "--targets", targets, "--output", output)
    print(done.stderr)
    assert done.returncode != 0 and "no [loop] table" in done.stderr
    assert not output.exists()


def test_size_without_loop_values_fails(tmp_path):
    empty = tmp_path / "empty.json"
    empty.write_text('{"generated": "test"}\n')
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"loop": {"capacitance_pf": 13.8,\n')
    output = tmp_path / "cp_filter.json"
    for source, words in ((tmp_path / "none.json", "no design point"), (empty, "no loop values"),
                          (garbled, "not valid JSON")):
        done = tool("size", "--loop", source, "--output", output)
        print(done.stderr)
        assert done.returncode != 0 and words in done.stderr
        assert not output.exists()


def test_committed_loop_meets_its_limits():
    section = designpoint.loop_values()
    print(f"loop: Icp {section['icp_ua']} uA, C1 {section['c1_pf']} pF, worst {section['worst']['margin_deg']} deg")
    assert section["misses"] == []
    assert 4 <= section["icp_ua"] <= 10
    assert section["worst"]["margin_deg"] >= 45
    assert all(row["margin_deg"] >= 55 for row in section["nominal"].values())
    assert 100 <= section["crossover_khz"] <= 200
    assert section["supply"]["total_ua"] <= section["supply"]["limit_ua"]
