"""Summing amplifier sizing tests."""

import copy
import dataclasses
import math
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import pytest

from karsum import equations, smallsignal, summing_amp
from karsum.characterise import library as kit_library
from karsum.circuit import Circuit, Sizing
from karsum.description import load_description
from karsum.errors import KarsumError
from karsum.gmid import NFET_TABLE, PFET_TABLE, SWITCH_TABLE, GmidTable, SwitchTable

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"


@pytest.fixture(scope="module")
def tables():
    return GmidTable.load(NFET_TABLE), GmidTable.load(PFET_TABLE), SwitchTable.load(SWITCH_TABLE)


@pytest.fixture(scope="module")
def description():
    return load_description(DESIGNS / "sd4_digit.yaml")


@pytest.fixture(scope="module")
def sized(description, tables):
    return summing_amp.size(description, *tables)


def with_budgets(description, **changes):
    amplifier = description.amplifier
    budgets = dataclasses.replace(amplifier.budgets, **changes)
    return dataclasses.replace(description, amplifier=dataclasses.replace(amplifier, budgets=budgets))


def transistor(sizing, name):
    found = [device for device in sizing.circuit.transistors if device.name == name]
    assert len(found) == 1, f"expected one {name}, found {len(found)}"
    return found[0]


# Equations and circuit

def test_gain_equation_meets_the_ideal_ratio(sized, description):
    figures = sized.figures
    cf = figures["cf_ff"] + figures["cf_wiring_ff"]
    gain = equations.closed_loop_gain(figures["gamma"], figures["ce_drawn_ff"], cf, figures["c0_minus_ff"])
    print(f"gain with the drawn Ce {gain:.5f}, ideal {figures['ideal_gain']:.5f}")
    assert gain == pytest.approx(40 / 15, rel=2e-3)
    inputs = 696.2 + figures["inputs_wiring_ff"]
    assert figures["gamma"] == pytest.approx(inputs / (inputs + figures["c0_plus_ff"]), rel=1e-3)


def test_trim_is_a_drawable_capacitor_of_another_size(sized, description):
    side = sized.network["trim_side"]
    unit = description.summing_stage.unit_capacitor
    print(f"Ce = {sized.network['ce_units']} units and a {side} um trim")
    assert side >= summing_amp.MIM_MIN_SIDE
    assert side != unit.w_um
    trim = equations.mim_capacitance_ff(side, side)
    drawn = sized.network["ce_units"] * description.unit_capacitance_ff + trim
    assert drawn == pytest.approx(sized.figures["ce_drawn_ff"])
    assert abs(drawn - sized.figures["ce_ff"]) < 0.05, "the trim misses the solved Ce by more than its grid"


def test_c0_is_not_the_gate_capacitance(sized, tables):
    nfet = tables[0]
    pair = transistor(sized, "M1")
    source, point = summing_amp.pair_source(nfet, "tt", pair.l, pair.w, 10e-6, 0.9)
    cgg = (point.cgs + point.cgd + point.cgb) * 1e15
    print(f"C0 of the pair {sized.figures['c0_pair_ff']:.2f} fF against Cgg {cgg:.2f} fF, source at {source:.3f} V")
    assert sized.figures["c0_pair_ff"] < 0.5 * cgg
    assert 0.75 < sized.figures["alpha"] < 0.9


def test_ratios_of_the_mirrors(sized, description):
    currents = description.amplifier.currents_ua
    bias, tail, sink = (transistor(sized, name) for name in ("MB", "MT", "M7"))
    assert tail.w / bias.w == currents.tail / currents.bias
    assert sink.w / bias.w == currents.second_stage / currents.bias
    assert bias.l == tail.l == sink.l
    for device in sized.circuit.transistors:
        if device.group in ("bias", "pair", "load"):
            assert device.w == pytest.approx(device.nf * description.amplifier.finger_um), device.name


def test_switch_ratio_follows_the_opening_order(sized):
    figures = sized.figures
    ratio = figures["sw1_um"] / figures["sw2_um"]
    # Every gate's wiring counts, but not the switches' own capacitance, which the sizing cannot know yet
    plus_wiring = figures["c0_plus_ff"] - figures["c0_plus_tables_ff"]
    minus_wiring = figures["c0_minus_ff"] - figures["c0_minus_tables_ff"]
    expected = ((696.2 + figures["inputs_wiring_ff"] + figures["c0_pair_ff"] + plus_wiring)
                / (figures["cf_ff"] + figures["cf_wiring_ff"] + figures["ce_ff"] + figures["c0_pair_ff"]
                   + minus_wiring))
    print(f"SW1/SW2 = {ratio:.3f}, injection ratio {expected:.3f}")

    assert ratio == pytest.approx(expected, rel=0.02)
    assert ratio < summing_amp.MIN_WIDTH * 10


def test_sw2_opens_before_sw1(sized):
    gates = {device.name: device.g for device in sized.circuit.transistors}
    chain = {device.d: device.g for device in sized.circuit.transistors if device.group == "clock"}

    def depth(net):
        return 0 if net == "reset" else 1 + depth(chain[net])
    assert depth(gates["MSW2N"]) < depth(gates["MSW1P"]) < depth(gates["MSW1N"])
    assert depth(gates["MSW2P"]) < depth(gates["MSW1P"])


def test_tail_saturates_at_ss_cold(sized):
    figures = sized.figures
    margin = figures["pair_source_ss_cold_mv"] - figures["tail_vdsat_ss_cold_mv"]
    print(f"common source {figures['pair_source_ss_cold_mv']:.1f} mV, tail VDSAT {figures['tail_vdsat_ss_cold_mv']:.1f} mV")
    assert margin >= summing_amp.HEADROOM_MARGIN_V * 1000


def test_resistor_and_capacitor_sizes(sized):
    cc = next(device for device in sized.circuit.capacitors if device.name == "CC")
    rz = next(device for device in sized.circuit.resistors if device.name == "RZ")
    assert equations.mim_capacitance_ff(cc.w, cc.l) == pytest.approx(sized.figures["cc_ff"])
    assert equations.poly_resistance_ohm(rz.w, rz.l) == pytest.approx(sized.figures["rz_ohm"])
    assert not cc.is_unit


# Rules at their limits

def test_offset_budget_just_past_the_pair(description, tables):
    pair_mv = 3 * math.sqrt(2) * summing_amp.AVT_N_MV_UM / math.sqrt(20 * 0.5)
    inside = summing_amp.size(with_budgets(description, offset_3sigma_mv=pair_mv * math.sqrt(2) + 0.05), *tables)
    outside = summing_amp.size(with_budgets(description, offset_3sigma_mv=pair_mv * math.sqrt(2) - 0.05), *tables)
    inside_pair, outside_pair = transistor(inside, "M1"), transistor(outside, "M1")
    print(f"pair {inside_pair.w} / {inside_pair.l} inside, {outside_pair.w} / {outside_pair.l} just past")
    assert (inside_pair.w, inside_pair.l) == (20, 0.5)
    assert outside_pair.w * outside_pair.l > 20 * 0.5


def test_offset_budget_that_no_pair_meets(description, tables):
    with pytest.raises(KarsumError, match="no tabled pair"):
        summing_amp.size(with_budgets(description, offset_3sigma_mv=0.5), *tables)


def test_offset_figure_matches_a_hand_calculation(sized, tables):
    nfet, pfet, _ = tables
    pair, load = transistor(sized, "M1"), transistor(sized, "M3")
    _, pair_point = summing_amp.pair_source(nfet, "tt", pair.l, pair.w, 10e-6, 0.9)
    load_point = pfet.at_current("tt", load.l, load.w, 10e-6)
    pair_sigma = math.sqrt(2) * 3.356 / math.sqrt(pair.w * pair.l)
    load_sigma = math.sqrt(2) * 5.856 / math.sqrt(load.w * load.l) * load_point.gm / pair_point.gm
    expected = 3 * math.hypot(pair_sigma, load_sigma)
    print(f"pair {3 * pair_sigma:.2f} mV, loads {3 * load_sigma:.2f} mV, in all {expected:.2f} mV")
    assert sized.figures["offset_3sigma_mv"] == pytest.approx(expected, rel=1e-3)
    assert expected <= 8


def test_finger_width_must_be_the_tables(description, tables):
    amplifier = dataclasses.replace(description.amplifier, finger_um=4.0)
    with pytest.raises(KarsumError, match="tabled at W = 5 um"):
        summing_amp.size(dataclasses.replace(description, amplifier=amplifier), *tables)


def test_margin_below_its_budget_is_noted(description, tables):
    # Raise the evaluation budget, because the Miller rule refuses a reset budget that it can't meet
    budget = 89.0
    sizing = summing_amp.size(with_budgets(description, phase_margin_evaluation_deg=budget), *tables)
    report = summing_amp.report(sizing, description, "test")
    below = [corner for corner, values in sizing.corners.items() if values["evaluation_pm_deg"] < budget]
    print(f"evaluation margin below {budget:g} degrees at {', '.join(below)}")
    assert 0 < len(below) < len(summing_amp.CORNERS)
    assert len(sizing.notes) == len(below)
    for corner in below:
        assert any(note.startswith(f"At {corner} ") for note in sizing.notes), corner
    assert "predicted phase margin" in report


def switch_table(tmp_path, corner, factor):
    """The committed switch table with one corner's resistances scaled."""
    lines = SWITCH_TABLE.read_text().splitlines()
    edited = []
    for line in lines:
        fields = line.split(",")
        if fields[0] == corner:
            fields[3] = f"{float(fields[3]) * factor:.6g}"
        edited.append(",".join(fields))
    path = tmp_path / f"switch_{corner}.csv"
    path.write_text("\n".join(edited) + "\n")
    return SwitchTable.load(path)


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_switch_worst_corner_in_both_orders(tmp_path, description, tables, corner):
    nfet, pfet, _ = tables
    switches = switch_table(tmp_path, corner, 20.0)
    sizing = summing_amp.size(description, nfet, pfet, switches)
    row = next(rule for item, _, rule in sizing.rows if item.startswith("SW2"))
    print(row)
    assert f"at {corner} " in row


# Each rule alone

RULES = ["pair_rule", "second_stage_rule", "load_rule", "switch_rule", "feedback_rule", "miller_rule"]
Stage = namedtuple("Stage", "sizes found rows")


def blank_sizing():
    return Sizing(Circuit(summing_amp.CELL, list(summing_amp.PORTS)))


@pytest.fixture(scope="module")
def rules(description, tables):
    return summing_amp.Rules(description, *tables)


@pytest.fixture(scope="module")
def stages(rules):
    """The sizes and figures that each rule meets, in size()'s order, and all of them at the end."""
    sizes, sizing, found = summing_amp.Sizes(), blank_sizing(), {}
    stages = {}
    for name in RULES:
        stages[name] = Stage(dataclasses.replace(sizes), dict(found), {})
        print(f"running {name}")
        rule = getattr(summing_amp, name)
        found.update(rule(rules, sizes, sizing) if name == "pair_rule" else rule(rules, sizes, sizing, found))
    stages["end"] = Stage(sizes, found, {item: rule for item, _, rule in sizing.rows})
    return stages


def before(stages, name):
    stage = stages[name]
    return dataclasses.replace(stage.sizes), dict(stage.found), blank_sizing()


def with_changes(rules, **changes):
    changed = copy.copy(rules)
    for name, value in changes.items():
        setattr(changed, name, value)
    return changed


class ChangedTable:
    """A gm/ID table whose devices of one length at one corner come out changed."""

    def __init__(self, table, corner, length, change):
        self.table, self.corner, self.length, self.change = table, corner, length, change

    def __getattr__(self, name):
        return getattr(self.table, name)

    def at_current(self, corner, l_um, width_um, current_a, vsb=0.0):
        point = self.table.at_current(corner, l_um, width_um, current_a, vsb)
        if corner == self.corner and l_um == self.length:
            return self.change(point)
        return point


@pytest.mark.parametrize("missing", ["ss_hot", "ff_cold"])
def test_table_without_a_corner_fails(description, tables, missing):
    nfet, pfet, switches = tables
    short = ChangedTable(pfet, None, None, None)
    short.corners = [corner for corner in pfet.corners if corner != missing]
    with pytest.raises(KarsumError, match=f"has no corner {missing}"):
        summing_amp.Rules(description, nfet, short, switches)


def test_rules_alone_give_the_sizes_of_size(stages, sized):
    print(stages["end"].sizes)
    assert stages["end"].sizes == sized.model.sizes


# Second stage

def top_headroom(description):
    """VSD of M6 with sum 3 levels above vref at the lowest supply, vref and the levels scaled with it."""
    lowest = min(corner.vdd for corner in summing_amp.CORNERS.values())
    digit, supply = description.signed_digit, description.supply
    top = supply.vref * lowest / supply.vdd + digit.digit_max * equations.level_step(lowest, digit)
    return lowest - top


def swing_margin(rules, description, count):
    """VSD - VDSAT of M6 at the top of the swing, and the corner of the largest VDSAT."""
    vdsat = {corner: rules.pfet.at_current(corner, summing_amp.SECOND_STAGE_LENGTH, count * rules.finger,
                                           rules.second).vdsat
             for corner in summing_amp.TABLE_CORNERS}
    worst = max(vdsat, key=vdsat.get)
    return top_headroom(description) - vdsat[worst], worst


def test_second_stage_is_the_fewest_fingers_with_its_margin(rules, stages, description):
    sizes, found, sizing = before(stages, "second_stage_rule")
    summing_amp.second_stage_rule(rules, sizes, sizing, found)
    count = sizes.second_count
    margin, worst = swing_margin(rules, description, count)
    fewer = swing_margin(rules, description, count - 1)[0] if count > 1 else -math.inf
    row = sizing.rows[-1][2]
    print(f"{count} fingers leave {margin * 1000:.1f} mV at {worst}, one fewer {fewer * 1000:.1f} mV; {row}")
    assert fewer < summing_amp.SWING_MARGIN_V <= margin
    assert f"at {worst})" in row
    assert "vdd = 1.71 V" in row


@pytest.mark.parametrize("shift, added", [(-1e-4, 0), (1e-4, 1)])
def test_swing_margin_either_side_of_the_chosen_count(monkeypatch, rules, stages, description, shift, added):
    chosen = stages["end"].sizes.second_count
    margin, _ = swing_margin(rules, description, chosen)
    monkeypatch.setattr(summing_amp, "SWING_MARGIN_V", margin + shift)
    sizes, found, sizing = before(stages, "second_stage_rule")
    summing_amp.second_stage_rule(rules, sizes, sizing, found)
    print(f"margin {(margin + shift) * 1000:.2f} mV gives {sizes.second_count} fingers, the design's {chosen}")
    assert sizes.second_count == chosen + added


@pytest.mark.parametrize("corner", ["ff_cold", "tt"])
def test_second_stage_names_its_worst_corner_in_both_orders(rules, stages, description, corner):
    # Raise VDSAT at a corner that is not the worst, so that it becomes the worst
    pfet = ChangedTable(rules.pfet, corner, summing_amp.SECOND_STAGE_LENGTH,
                        lambda point: dataclasses.replace(point, vdsat=point.vdsat + 0.1))
    changed = with_changes(rules, pfet=pfet)
    sizes, found, sizing = before(stages, "second_stage_rule")
    summing_amp.second_stage_rule(changed, sizes, sizing, found)
    _, natural = swing_margin(rules, description, sizes.second_count)
    _, worst = swing_margin(changed, description, sizes.second_count)
    row = sizing.rows[-1][2]
    print(f"worst {worst}, {natural} before the change; {row}")
    assert natural != corner
    assert worst == corner
    assert f"at {corner})" in row


def test_swing_margin_that_no_width_meets(monkeypatch, rules, stages, description):
    # Ask for the whole headroom, which no VDSAT above zero leaves
    monkeypatch.setattr(summing_amp, "SWING_MARGIN_V", top_headroom(description))
    sizes, found, sizing = before(stages, "second_stage_rule")
    with pytest.raises(KarsumError, match="no width of M6"):
        summing_amp.second_stage_rule(rules, sizes, sizing, found)


# Loads

def load_choices(rules, found):
    """VSG at tt of each load count whose offset, with the pair's, fits the budget."""
    choices = {}
    for count in range(1, summing_amp.MAX_PAIR_FINGERS + 1):
        width = count * rules.finger
        point = rules.pfet.at_current("tt", summing_amp.LOAD_LENGTH, width, rules.side)
        sigma = math.sqrt(2) * 5.856 / math.sqrt(width * summing_amp.LOAD_LENGTH) * point.gm / found["pair_tt"].gm
        if 3 * math.hypot(found["pair_sigma"], sigma) <= rules.budgets.offset_3sigma_mv:
            choices[count] = point.vgs
    return choices


def test_load_vsg_is_nearest_the_second_stage(rules, stages):
    sizes, found, sizing = before(stages, "load_rule")
    summing_amp.load_rule(rules, sizes, sizing, found)
    choices = load_choices(rules, found)
    second = found["second_tt"].vgs
    nearest = min(choices, key=lambda count: abs(choices[count] - second))
    row = sizing.rows[-1][2]
    print(f"M6 VSG {second:.4f} V, load VSG by count {choices}; {row}")
    assert sizes.load_count == nearest
    assert f"({choices[nearest]:.3f} V)" in row


@pytest.mark.parametrize("side", [1, -1])
def test_load_nearest_in_both_orders(rules, stages, side):
    sizes, found, sizing = before(stages, "load_rule")
    choices = load_choices(rules, found)
    wide = stages["end"].sizes.load_count + 1
    narrow = wide - 1
    assert {narrow, wide} <= set(choices)
    assert choices[narrow] > choices[wide]

    # Put M6's VSG 1 mV to either side of the midpoint of two loads' VSG
    middle = (choices[narrow] + choices[wide]) / 2
    found["second_tt"] = dataclasses.replace(found["second_tt"], vgs=middle + side * 1e-3)
    summing_amp.load_rule(rules, sizes, sizing, found)
    expected = narrow if side > 0 else wide
    print(f"M6 VSG {found['second_tt'].vgs:.4f} V between {choices[narrow]:.4f} and {choices[wide]:.4f} V: "
          f"{sizes.load_count} fingers")
    assert sizes.load_count == expected


@pytest.mark.parametrize("shift, same", [(0.01, True), (-0.01, False)])
def test_load_offset_just_past_the_chosen_count(rules, stages, shift, same):
    chosen = stages["end"].sizes.load_count
    budget = 3 * stages["end"].found["total_sigma"] + shift
    changed = with_changes(rules, budgets=dataclasses.replace(rules.budgets, offset_3sigma_mv=budget))
    sizes, found, sizing = before(stages, "load_rule")
    figures = summing_amp.load_rule(changed, sizes, sizing, found)
    print(f"budget {budget:.3f} mV gives {sizes.load_count} fingers, {3 * figures['total_sigma']:.3f} mV")
    assert (sizes.load_count == chosen) == same
    assert 3 * figures["total_sigma"] <= budget


def test_load_offset_that_no_width_meets(rules, stages):
    # Leave the loads less than the pair's own spread
    budget = 3 * stages["load_rule"].found["pair_sigma"] - 0.01
    changed = with_changes(rules, budgets=dataclasses.replace(rules.budgets, offset_3sigma_mv=budget))
    sizes, found, sizing = before(stages, "load_rule")
    with pytest.raises(KarsumError, match="no load width"):
        summing_amp.load_rule(changed, sizes, sizing, found)


# Nulling resistor

def needed_length(resistance, corner):
    """Body length of res_high_po that has the resistance at the corner, by bisection."""
    at = summing_amp.CORNERS[corner]
    low, high = 1e-6, 1000.0
    for _ in range(100):
        middle = (low + high) / 2
        value = equations.poly_resistance_ohm(summing_amp.RESISTOR_WIDTH, middle, at.passives, at.temperature,
                                              at.process)
        low, high = (middle, high) if value < resistance else (low, middle)
    return high


@pytest.mark.parametrize("slowed", [None, "ff_cold"])
def test_nulling_names_the_corner_of_the_longest_resistor(rules, stages, slowed):
    # Halve M6's gm at one table corner, which moves the longest resistor there
    if slowed:
        rules = with_changes(rules, pfet=ChangedTable(rules.pfet, slowed, summing_amp.SECOND_STAGE_LENGTH,
                                                      lambda point: dataclasses.replace(point, gm=point.gm / 2)))
    sizes = dataclasses.replace(stages["end"].sizes)
    _, named, _, _ = summing_amp.nulling_rule(rules, sizes)

    lengths = {}
    for corner in summing_amp.CORNERS:
        values = summing_amp.stage_values(rules, sizes, corner, rules.wiring)
        lengths[corner] = needed_length((1 + values.c_out / values.cc) / values.gm6, corner)
    longest = max(lengths, key=lengths.get)
    print(f"Rz {sizes.rz_length} um for {named}; by bisection " + ", ".join(f"{corner} {length:.3f}"
                                                                            for corner, length in lengths.items()))
    assert named == longest
    assert sizes.rz_length - 0.01 < lengths[longest] <= sizes.rz_length + 1e-6
    assert (summing_amp.CORNERS[named].table == "ff_cold") == bool(slowed)


def test_nulling_zero_on_or_below_the_output_pole(rules, stages):
    sizes = stages["end"].sizes
    model = summing_amp.LoopModel(rules, sizes)
    _, named, _, _ = summing_amp.nulling_rule(rules, dataclasses.replace(sizes))
    for corner, at in summing_amp.CORNERS.items():
        values = model.values(corner)
        rz = equations.poly_resistance_ohm(summing_amp.RESISTOR_WIDTH, sizes.rz_length, at.passives,
                                           at.temperature, at.process)
        shorter = equations.poly_resistance_ohm(summing_amp.RESISTOR_WIDTH, sizes.rz_length - 0.01, at.passives,
                                                at.temperature, at.process)
        pole = values.gm6 / (2 * math.pi * values.c_out)
        zero = 1 / (2 * math.pi * values.cc * (rz - 1 / values.gm6))
        print(f"{corner}: Rz {rz / 1e3:.3f} kOhm, zero {zero / 1e6:.1f} MHz, output pole {pole / 1e6:.1f} MHz")
        assert values.rz == pytest.approx(rz, rel=1e-9)
        assert rz > 1 / values.gm6
        assert zero <= pole * (1 + 1e-9)

        # one grid step shorter puts the zero above the pole at the corner that set the length
        if corner == named:
            assert 1 / (2 * math.pi * values.cc * (shorter - 1 / values.gm6)) > pole


# Miller capacitor

def least_reset_margin(rules, sizes):
    model = summing_amp.LoopModel(rules, sizes)
    margins = {corner: model.figures(corner)["reset_pm_deg"] for corner in summing_amp.CORNERS}
    least = min(margins, key=margins.get)
    return margins[least], least


def settling_side(rules, found):
    budgets = rules.budgets
    gbw = math.log(rules.output_swing / (budgets.settling_residue_mv * 1e-3)) / (
        2 * math.pi * found["beta"] * budgets.linear_settling_ns * 1e-9)
    return equations.mim_side_um(found["pair_tt"].gm / (2 * math.pi * gbw) * 1e15)


def test_miller_reaches_the_target_one_step_after_the_side_below(rules, stages):
    sizes, found, rows = stages["end"]
    target = rules.budgets.phase_margin_reset_deg + summing_amp.RESET_MARGIN_SPARE_DEG
    smallest = settling_side(rules, found)
    margin, least = least_reset_margin(rules, sizes)

    # Re-solve Rz for the side one step smaller, as the rule does at each step
    smaller = dataclasses.replace(sizes, cc_side=round(sizes.cc_side - summing_amp.CC_STEP_UM, 6))
    summing_amp.nulling_rule(rules, smaller)
    below, below_corner = least_reset_margin(rules, smaller)
    print(f"Cc {sizes.cc_side} um: {margin:.2f} degrees at {least}; {smaller.cc_side} um: {below:.2f} at "
          f"{below_corner}; target {target:g}, settling side {smallest} um")
    assert smaller.cc_side >= smallest
    assert margin >= target > below
    assert f"from {smallest:g} um" in rows["Cc"]
    assert f"({margin:.1f} at {least})" in rows["Cc"]


@pytest.mark.parametrize("steps, spare, budget", [(0, 60.0, None), (2, None, 89.0)])
def test_miller_refuses_a_margin_it_cannot_reach(monkeypatch, rules, stages, steps, spare, budget):
    monkeypatch.setattr(summing_amp, "MAX_CC_STEPS", steps)
    if spare is not None:
        monkeypatch.setattr(summing_amp, "RESET_MARGIN_SPARE_DEG", spare)
    if budget is not None:
        rules = with_changes(rules, budgets=dataclasses.replace(rules.budgets, phase_margin_reset_deg=budget))
    sizes, found, sizing = before(stages, "miller_rule")
    with pytest.raises(KarsumError, match="gives the reset loop") as error:
        summing_amp.miller_rule(rules, sizes, sizing, found)
    print(error.value)

    # the message gives the least margin at the last side tried
    margin, least = least_reset_margin(rules, sizes)
    match = re.search(r"the least is (-?[\d.]+) degrees at (\w+)$", str(error.value))
    assert match, str(error.value)
    assert sizes.cc_side == pytest.approx(settling_side(rules, found) + steps * summing_amp.CC_STEP_UM)
    assert float(match[1]) == pytest.approx(margin, abs=0.05)
    assert match[2] == least


# Corners

def test_corner_table():
    corners = summing_amp.CORNERS
    specification = {name: corner for name, corner in corners.items() if name == corner.table}
    crossings = {name: corner for name, corner in corners.items() if name != corner.table}
    print(f"specification {', '.join(specification)}; crossings {', '.join(crossings)}")
    assert set(summing_amp.TABLE_CORNERS) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    assert set(specification) == set(summing_amp.TABLE_CORNERS)
    assert len(crossings) == 4
    for name, corner in corners.items():
        table = corners[corner.table]
        assert corner.table in summing_amp.TABLE_CORNERS, name
        assert corner.passives in ("typical", "high", "low"), name
        assert (corner.process, corner.temperature) == (table.process, table.temperature), name

    # the specification ties the passives to the process, the crossings take the other end
    tied = {"tt": "typical", "ss": "high", "ff": "low"}
    crossed = {"ss": "low", "ff": "high"}
    for name, corner in specification.items():
        assert corner.passives == tied[corner.process], name
        assert corner.vdd == 1.8, name
    for name, corner in crossings.items():
        assert corner.passives == crossed[corner.process], name
        temperature = f"m{-corner.temperature:g}" if corner.temperature < 0 else f"{corner.temperature:g}"
        assert name == f"{corner.process}_{temperature}c_{corner.vdd:.2f}".replace(".", "v") + f"_{corner.passives}"
    assert {(corner.process, corner.temperature) for corner in crossings.values()} == {
        (process, temperature) for process in ("ss", "ff") for temperature in (-40.0, 125.0)}
    assert {corner.vdd for corner in crossings.values() if corner.temperature > 0} == {1.71}


# Small-signal model against hand calculations

VALUES = smallsignal.StageValues(
    gm1=200e-6, gds1=2e-6, gm3=80e-6, gds3=1e-6, c_d1=1e-15, c_o1=1e-15, gm6=400e-6, gds_out=8e-6,
    cgd6=0.0, c_out=0.5e-12, cc=0.4e-12, rz=1 / 400e-6, cf=100e-15, c_fgm=180e-15, r_switch=1e-3)


def two_pole_margin(dc_gain, gbw, second_pole):
    """Phase margin of A0 beta / ((1 + s/p1)(1 + s/p2)) with the crossing found by bisection."""
    low, high = 1.0, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = dc_gain / math.hypot(1, middle * dc_gain / gbw) / math.hypot(1, middle / second_pole)
        low, high = (middle, high) if gain > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low * dc_gain / gbw)) - math.degrees(math.atan(low / second_pole))


def test_dc_gain_of_the_model():
    mirror = VALUES.gm3 / (VALUES.gm3 + VALUES.gds1 + VALUES.gds3)
    expected = VALUES.gm1 * (1 + mirror) / 2 / (VALUES.gds1 + VALUES.gds3) * VALUES.gm6 / VALUES.gds_out
    assert smallsignal.dc_gain_db(VALUES) == pytest.approx(20 * math.log10(expected), abs=0.05)


def test_gain_bandwidth_of_the_model():
    gbw = VALUES.gm1 / (2 * math.pi * VALUES.cc)
    second_pole = VALUES.gm6 / (2 * math.pi * VALUES.c_out)

    # unity crossing of a two-pole response
    expected = gbw * math.sqrt((math.sqrt(1 + 4 * (gbw / second_pole) ** 2) - 1) / 2) / (gbw / second_pole)
    print(f"model {smallsignal.gain_bandwidth(VALUES) / 1e6:.1f} MHz, two-pole hand model {expected / 1e6:.1f} MHz, "
          f"gm1 / (2 pi Cc) {gbw / 1e6:.1f} MHz")
    assert smallsignal.gain_bandwidth(VALUES) == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("mode, beta, load", [
    ("reset", 1.0, VALUES.c_out),
    ("evaluation", 100 / 280, VALUES.c_out + 100e-15 * 180e-15 / 280e-15),
])
def test_phase_margin_of_the_model(mode, beta, load):
    dc_gain = 10 ** (smallsignal.dc_gain_db(VALUES) / 20) * beta
    gbw = beta * VALUES.gm1 / (2 * math.pi * VALUES.cc)
    second_pole = VALUES.gm6 / (2 * math.pi * (load + (0 if mode == "evaluation" else VALUES.cf)))
    _, margin = smallsignal.phase_margin(VALUES, mode)
    expected = two_pole_margin(dc_gain, gbw, second_pole)
    print(f"{mode}: model {margin:.1f} degrees, two-pole hand model {expected:.1f} degrees")
    assert margin == pytest.approx(expected, abs=4)


def test_switch_resistance_costs_margin_in_reset():
    slow = dataclasses.replace(VALUES, r_switch=20e3)
    _, fast_margin = smallsignal.phase_margin(VALUES, "reset")
    _, slow_margin = smallsignal.phase_margin(slow, "reset")
    assert slow_margin < fast_margin


def test_unknown_mode_fails():
    with pytest.raises(KarsumError, match="mode must be"):
        smallsignal.loop_gain(VALUES, 1e6, "hold")


def test_loop_that_never_crosses_fails():
    weak = dataclasses.replace(VALUES, gm1=1e-12)
    with pytest.raises(KarsumError, match="does not cross unity"):
        smallsignal.phase_margin(weak, "reset")


# Loop model with the wiring estimates

def test_wiring_lands_on_its_own_node(rules, stages, description):
    model = summing_amp.LoopModel(rules, stages["end"].sizes)
    wired, bare = model.values("tt"), model.values("tt", extracted=False)
    wiring = description.amplifier.wiring_ff
    gates = {name: value * 1e15 for name, value in rules.wiring.items()}
    nodes = {"c_d1": wiring.d1, "c_o1": wiring.o1, "c_out": wiring.sum, "cc": wiring.cz_sum, "c_cz": wiring.cz,
             "c_fgm": gates["fg_minus"], "cf": gates["fg_minus_sum"]}
    for field in dataclasses.fields(wired):
        name = field.name
        if name not in nodes:
            assert getattr(wired, name) == getattr(bare, name), name
            continue
        added = (getattr(wired, name) - getattr(bare, name)) * 1e15
        print(f"{name}: {added:+.3f} fF")
        assert added == pytest.approx(nodes[name], abs=1e-6), name


def test_evaluation_crossing_at_tt_against_beta_gm1_over_cc(rules, stages, sized, tables, description):
    sizes = stages["end"].sizes
    pair = transistor(sized, "M1")
    _, point = summing_amp.pair_source(tables[0], "tt", pair.l, pair.w, 10e-6, 0.9)
    cc = (equations.mim_capacitance_ff(sizes.cc_side, sizes.cc_side) + description.amplifier.wiring_ff.cz_sum) * 1e-15
    expected = sized.figures["beta"] * point.gm / (2 * math.pi * cc) / 1e6
    crossing = summing_amp.LoopModel(rules, sizes).figures("tt")["evaluation_ugf_mhz"]
    print(f"evaluation crossing {crossing:.2f} MHz, beta gm1 / (2 pi Cc) {expected:.2f} MHz")
    assert crossing == pytest.approx(expected, rel=0.05)


def test_o1_wiring_costs_reset_margin(rules, stages):
    sizes = stages["end"].sizes
    loaded = with_changes(rules, wiring=dict(rules.wiring, o1=rules.wiring["o1"] + 50e-15))
    for corner in ("tt", "ss_m40c_1v80_low"):
        margin = summing_amp.LoopModel(rules, sizes).figures(corner)["reset_pm_deg"]
        lower = summing_amp.LoopModel(loaded, sizes).figures(corner)["reset_pm_deg"]
        print(f"{corner}: reset margin {margin:.2f} degrees, {lower:.2f} with 50 fF more on o1")
        assert lower < margin


def test_cz_sum_wiring_acts_as_a_larger_cc(rules, stages):
    sizes = stages["end"].sizes
    larger = dataclasses.replace(sizes, cc_side=sizes.cc_side + 0.5)
    added = (equations.mim_capacitance_ff(larger.cc_side, larger.cc_side)
             - equations.mim_capacitance_ff(sizes.cc_side, sizes.cc_side)) * 1e-15
    wired = with_changes(rules, wiring=dict(rules.wiring, cz_sum=rules.wiring["cz_sum"] + added))
    plain = summing_amp.LoopModel(rules, sizes).figures("tt")
    by_wiring = summing_amp.LoopModel(wired, sizes).figures("tt")
    by_side = summing_amp.LoopModel(rules, larger).figures("tt")
    print(f"{added * 1e15:.2f} fF more: reset margin {plain['reset_pm_deg']:.3f} degrees, "
          f"{by_wiring['reset_pm_deg']:.3f} as wiring, {by_side['reset_pm_deg']:.3f} as a larger Cc")
    assert abs(by_side["reset_pm_deg"] - plain["reset_pm_deg"]) > 0.1
    for key in ("reset_ugf_mhz", "reset_pm_deg", "evaluation_ugf_mhz", "evaluation_pm_deg", "gbw_mhz"):
        assert by_wiring[key] == pytest.approx(by_side[key], rel=1e-6), key


# Kit passives

def test_mim_corners_move_a_unit_as_the_kit_says():
    typical = equations.mim_capacitance_ff(2.8, 2.8)
    assert equations.mim_capacitance_ff(2.8, 2.8, "high") / typical == pytest.approx(1.188, abs=0.001)
    assert equations.mim_capacitance_ff(2.8, 2.8, "low") / typical == pytest.approx(0.834, abs=0.001)
    with pytest.raises(KarsumError):
        equations.mim_capacitance_ff(2.8, 2.8, "nokit")


def test_mim_side_round_trip():
    side = equations.mim_side_um(390.0)
    assert abs(equations.mim_capacitance_ff(side, side) - 390.0) < 0.3


def test_poly_length_round_trip():
    length = equations.poly_length_um(7000, 0.35)
    assert abs(equations.poly_resistance_ohm(0.35, length) - 7000) < 10
    with pytest.raises(KarsumError, match="below the head resistance"):
        equations.poly_length_um(100, 0.35)


def run_deck(tmp_path, text):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the comparison can't run"
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    print(f"running ngspice on {deck}")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("passives, section, temperature", [("typical", "tt", 27.0), ("high", "ss", 125.0),
                                                             ("low", "ff", -40.0)])
def test_passives_match_the_kit_models(tmp_path, passives, section, temperature):
    library = kit_library()
    nominal = {"high": "high", "low": "low", "typical": "nom"}[passives]
    figures = run_deck(tmp_path, f"""* kit passives at one corner
.lib {library} {section}
.include {library.parent}/continuous/parameters_cap_{nominal}.spice
.include {library.parent}/continuous/parameters_res_{nominal}.spice
.temp {temperature}
vr a 0 1
xr a 0 0 sky130_fd_pr__res_high_po w=0.35 l=6.07
vc b 0 dc 0 ac 1
xc b 0 sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9
.control
set num_threads=1
op
let resistance = 1 / abs(i(vr))
echo "resistance = $&resistance"
ac lin 1 1meg 1meg
let capacitance = -imag(i(vc)) / (2 * pi * 1e6) * 1e15
echo "capacitance = $&capacitance"
.endc
.end
""")
    resistance = equations.poly_resistance_ohm(0.35, 6.07, passives, temperature, section)
    capacitance = equations.mim_capacitance_ff(13.9, 13.9, passives)
    print(f"{passives}, {temperature:g} C: Rz {resistance:.1f} ohm against {figures['resistance']:.1f}, "
          f"Cc {capacitance:.2f} fF against {figures['capacitance']:.2f}")
    assert resistance == pytest.approx(figures["resistance"], rel=0.01)
    assert capacitance == pytest.approx(figures["capacitance"], rel=0.01)
