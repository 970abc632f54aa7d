"""Design description tests."""

import dataclasses
import os
import re
import shutil
from pathlib import Path

import pytest
import yaml

from karsum import equations as eq
from karsum.description import (
    Amplifier,
    AmplifierBudgets,
    AmplifierCurrents,
    AmplifierWiring,
    SwitchModels,
    load_description,
)
from karsum.errors import DescriptionError, KarsumError

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"
CASES = Path(__file__).resolve().parent / "cases"

BAD_CASES = [
    ("bad_missing_key", "supply.vref", "missing"),
    ("bad_unknown_key", "supply.vbias", "unknown key"),
    ("bad_type", "supply.vdd", "must be a number, got text"),
    ("bad_type_bool", "supply.temperature_k", "must be a number, got a boolean"),
    ("bad_type_exponent", "timing.period_ns", "must be a number, got text"),
    ("bad_type_units", "summing_stage.feedback_units", "must be a whole number"),
    ("bad_not_finite", "supply.vdd", "must be a finite number"),
    ("bad_negative_capacitance", "summing_stage.feedback_units", "capacitance must be above zero"),
    ("bad_zero_unit_size", "summing_stage.unit_capacitor.w_um", "unit size must be above zero"),
    ("bad_unit_below_minimum", "summing_stage.unit_capacitor.l_um", "generator's minimum"),
    ("bad_model", "summing_stage.unit_capacitor.model", "only cap_mim_m3_1"),
    ("bad_vdd_zero", "supply.vdd", "must be above zero"),
    ("bad_vref_outside_supply", "supply.vref", "must lie between 0 and vdd"),
    ("bad_reset_not_shorter", "timing.reset_ns", "shorter than the period"),
    ("bad_input_return_late", "timing.input_return_ns", "back at vref before reset falls"),
    ("bad_trip_outside_range", "comparator.trip_levels.high", "outside the input range of Z"),
    ("bad_trip_sense", "comparator.trip_levels.high", "trips on rising Z"),
    ("bad_trip_window", "comparator.trip_levels.low", "puts some sums outside"),
    ("bad_trip_on_level", "comparator.trip_levels.high", "lies on a level of Z"),
    ("bad_radix2", "digit.radix", "can't be decided from Z alone"),
    ("bad_level_rule", "summing_stage.level_rule.levels", "expected 13 for radix 4"),
    ("bad_weight_rule", "summing_stage.weights_units.carry_out_a_n", "expected 4 units"),
    ("bad_load_negative", "summing_stage.load.sum_max_pf", "load must be above zero"),
    ("bad_wiring_negative", "comparator.load.wiring_ff", "capacitance must be above zero"),
    ("bad_carry_load_small", "comparator.load.carry_out_n_units", "can't be smaller"),
    ("bad_duplicate_key", "supply.vdd", "appears twice"),
    ("bad_garbled", "(file)", "is not valid YAML"),
    ("bad_not_mapping", "(file)", "must hold a mapping of sections at the top"),
    ("bad_empty", "(file)", "is empty"),
    ("bad_section_not_mapping", "supply", "must be a mapping"),
    ("bad_amplifier_missing", "amplifier", "missing"),
    ("bad_amplifier_unknown_key", "amplifier.compensation_ff", "unknown key"),
    ("bad_amplifier_type", "amplifier.budgets.open_loop_gain_db", "must be a number, got text"),
    ("bad_amplifier_bias_zero", "amplifier.currents_ua.bias", "current must be above zero"),
    ("bad_amplifier_tail_not_multiple", "amplifier.currents_ua.tail", "whole multiple of the bias current"),
    ("bad_amplifier_over_budget", "amplifier.currents_ua.budget", "over the budget of 80 uA"),
    ("bad_amplifier_finger_narrow", "amplifier.finger_um", "the kit's narrowest device"),
    ("bad_amplifier_n_switch_model", "amplifier.switches.n_model", "must be one of nfet_01v8, nfet_01v8_lvt"),
    ("bad_amplifier_p_switch_nfet", "amplifier.switches.p_model", "must be one of pfet_01v8, pfet_01v8_lvt"),
    ("bad_amplifier_wiring_negative", "amplifier.wiring_ff.fg_minus", "capacitance must not be negative"),
    ("bad_amplifier_settling_long", "amplifier.budgets.step_settling_ns", "sampled 58 ns after the inputs move"),
    ("bad_amplifier_linear_over_step", "amplifier.budgets.linear_settling_ns", "must fit in the step settling"),
    ("bad_amplifier_phase_margin_90", "amplifier.budgets.phase_margin_evaluation_deg", "90 degrees or more"),
    ("bad_amplifier_budget_zero", "amplifier.budgets.reset_residue_mv", "budget must be above zero"),
]


def refusal(path):
    with pytest.raises(DescriptionError) as caught:
        load_description(path)
    return caught.value


def load_edited(tmp_path, edit, design="sd4_digit"):
    data = yaml.safe_load((DESIGNS / f"{design}.yaml").read_text())
    edit(data)
    path = tmp_path / f"{design}_edited.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))

    # Keep the annotation that the design names beside the edited copy
    annotation = (data.get("amplifier") or {}).get("annotation") if isinstance(data.get("amplifier"), dict) else None
    if isinstance(annotation, str) and (DESIGNS / annotation).is_file():
        (tmp_path / annotation).write_text((DESIGNS / annotation).read_text())
    return path


def setter(*keys_and_value):
    *keys, value = keys_and_value

    def edit(data):
        section = data
        for key in keys[:-1]:
            section = section[key]
        section[keys[-1]] = value

    return edit


def remover(*keys):
    def edit(data):
        section = data
        for key in keys[:-1]:
            section = section[key]
        del section[keys[-1]]

    return edit


def edits(*steps):
    def edit(data):
        for step in steps:
            step(data)

    return edit


# Designs

def test_radix_4_design_loads():
    description = load_description(DESIGNS / "sd4_digit.yaml")
    assert description.digit.name == "sd4_digit"
    assert description.signed_digit == eq.digit_for_radix(4)
    assert description.summing_stage.weights_units == eq.ideal_weights(description.signed_digit)
    assert description.level_step_v == pytest.approx(0.120)
    assert description.unit_capacitance_ff == pytest.approx(17.405)
    assert description.carry_loads_ff == pytest.approx({
        "carry_out_a": 17.405 + 10,
        "carry_out_b": 17.405 + 10,
        "carry_out_a_n": 4 * 17.405 + 10,
        "carry_out_b_n": 4 * 17.405 + 10,
    })
    assert description.comparator.trip_levels.high == 1.5
    assert description.comparator.trip_levels.low == -1.5


def test_radix_3_design_loads():
    description = load_description(DESIGNS / "sd3_digit.yaml")
    assert description.digit.name == "sd3_digit"
    assert description.signed_digit == eq.digit_for_radix(3)
    assert description.summing_stage.weights_units == eq.ideal_weights(description.signed_digit)
    assert description.summing_stage.feedback_units == 6
    assert description.level_step_v == pytest.approx(1.8 / 11)
    assert description.carry_loads_ff["carry_out_b_n"] == pytest.approx(3 * 17.405 + 10)


@pytest.mark.parametrize("design", ["sd4_digit", "sd3_digit"])
def test_design_carries_the_amplifier(design):
    amplifier = load_description(DESIGNS / f"{design}.yaml").amplifier
    print(f"{design}: {amplifier}")
    assert amplifier == Amplifier(
        currents_ua=AmplifierCurrents(bias=10, tail=20, second_stage=50, budget=80),
        finger_um=5,
        switches=SwitchModels(n_model="nfet_01v8_lvt", p_model="pfet_01v8_lvt"),
        wiring_ff=AmplifierWiring(fg_plus=5, fg_minus=3, d1=19.4, o1=27.7, sum=83.1, cz=2.8, cz_sum=21.2),
        budgets=AmplifierBudgets(
            step_settling_ns=40,
            linear_settling_ns=25,
            settling_residue_mv=3,
            carry_decision_ns=5,
            reset_residue_mv=1,
            offset_3sigma_mv=8,
            open_loop_gain_db=60,
            phase_margin_reset_deg=45,
            phase_margin_evaluation_deg=60,
        ),
        annotation=amplifier.annotation,
    )

    # Only the drawn digit names the annotation of its extracted wiring
    if design == "sd4_digit":
        assert Path(amplifier.annotation.path).resolve() == (DESIGNS / "sd4_digit.annotation.yaml").resolve()
        assert amplifier.annotation.cell == "sd4_digit"
    else:
        assert amplifier.annotation is None

    # Read whole numbers back as floats
    assert type(amplifier.finger_um) is float
    assert type(amplifier.currents_ua.tail) is float
    assert type(amplifier.budgets.step_settling_ns) is float


def test_description_is_frozen():
    description = load_description(DESIGNS / "sd4_digit.yaml")
    with pytest.raises(dataclasses.FrozenInstanceError):
        description.supply.vdd = 3.3
    with pytest.raises(dataclasses.FrozenInstanceError):
        description.summing_stage.weights_units.x = 14
    with pytest.raises(dataclasses.FrozenInstanceError):
        description.amplifier.currents_ua.tail = 30


def test_unit_capacitance_matches_the_kit_model():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit's MIM model can't be read"
    continuous = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    parameters = (continuous / "parameters_cap_nom.spice").read_text()
    models = (continuous / "models_capacitors.spice").read_text()

    # Read the nominal area capacitance and edge bias
    def nominal(name):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*", parameters)
        assert match, f"{name} not found in the kit's capacitor parameters"
        return float(match.group(1))

    assert nominal("sw_cap_mim_ca") * 1e15 == pytest.approx(eq.MIM_AREA_FF_PER_UM2)
    assert nominal("sw_cap_mim_dw") * 1e6 == pytest.approx(eq.MIM_EDGE_UM)

    # Find no perimeter term in the unit's model
    model = re.search(r"\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b.*?\.ends", models, re.S)
    assert model, "cap_mim_m3_1 not found in the kit's capacitor models"
    assert "sw_cap_mim_ca*wc*lc" in model.group(0)
    assert "perim" not in model.group(0).lower()


# Refused descriptions

@pytest.mark.parametrize("name, key, reason", BAD_CASES)
def test_bad_case_is_refused(name, key, reason):
    path = CASES / f"{name}.yaml"
    error = refusal(path)
    print(error)
    assert isinstance(error, KarsumError)
    assert error.key == key
    assert reason in error.reason
    assert error.path == str(path)
    assert str(error) == f"{path}: {key}: {error.reason}"


def test_every_case_file_is_listed():
    listed = {name for name, _, _ in BAD_CASES}
    found = {path.stem for path in CASES.glob("bad_*.yaml")}
    assert found == listed


def test_exponent_hint():
    error = refusal(CASES / "bad_type_exponent.yaml")
    assert "1.0e+2" in error.reason


def test_weight_rule_names_the_expected_value():
    error = refusal(CASES / "bad_weight_rule.yaml")
    assert "radix 4" in error.reason
    assert "got 3" in error.reason


def test_missing_file(tmp_path):
    error = refusal(tmp_path / "absent.yaml")
    assert error.key == "(file)"
    assert "cannot be read" in error.reason


@pytest.mark.parametrize("source", [
    DESIGNS / "sd4_digit.yaml", CASES / "bad_weight_rule.yaml", CASES / "bad_garbled.yaml",
])
def test_loading_writes_nothing(tmp_path, source):
    path = tmp_path / source.name
    shutil.copyfile(source, path)
    before = {entry.name: entry.stat().st_mtime_ns for entry in tmp_path.iterdir()}
    try:
        load_description(path)
    except DescriptionError:
        pass
    after = {entry.name: entry.stat().st_mtime_ns for entry in tmp_path.iterdir()}
    assert after == before


# Limits, just past and just inside

def test_vref_at_the_rails(tmp_path):
    assert refusal(load_edited(tmp_path, setter("supply", "vref", 1.8))).key == "supply.vref"
    load_description(load_edited(tmp_path, setter("supply", "vref", 1.799)))
    assert refusal(load_edited(tmp_path, setter("supply", "vref", 0.0))).key == "supply.vref"
    load_description(load_edited(tmp_path, setter("supply", "vref", 0.001)))


@pytest.mark.parametrize("sense, sign", [("high", 1), ("low", -1)])
def test_trip_at_the_input_range(tmp_path, sense, sign):
    error = refusal(load_edited(tmp_path, setter("comparator", "trip_levels", sense, sign * 6.0)))
    assert error.key == f"comparator.trip_levels.{sense}"
    assert "outside the input range of Z" in error.reason

    # Pass the range check just inside, where the carry window refuses it
    error = refusal(load_edited(tmp_path, setter("comparator", "trip_levels", sense, sign * 5.5)))
    assert error.key == f"comparator.trip_levels.{sense}"
    assert "input range" not in error.reason
    assert "puts some sums outside" in error.reason


def test_trip_at_the_radix_3_input_range(tmp_path):
    error = refusal(load_edited(tmp_path, setter("comparator", "trip_levels", "high", 4.0), "sd3_digit"))
    assert "outside the input range of Z" in error.reason
    error = refusal(load_edited(tmp_path, setter("comparator", "trip_levels", "high", 3.5), "sd3_digit"))
    assert "puts some sums outside" in error.reason


@pytest.mark.parametrize("design, trip, accepted", [
    ("sd4_digit", 0.99, False),
    ("sd4_digit", 1.01, True),
    ("sd4_digit", 2.5, True),
    ("sd4_digit", 2.99, True),
    ("sd4_digit", 3.01, False),
    ("sd3_digit", 0.99, False),
    ("sd3_digit", 1.01, True),
    ("sd3_digit", 1.99, True),
    ("sd3_digit", 2.01, False),
])
def test_trip_carry_window(tmp_path, design, trip, accepted):
    for sense, sign in (("high", 1), ("low", -1)):
        path = load_edited(tmp_path, setter("comparator", "trip_levels", sense, sign * trip), design)
        if accepted:
            load_description(path)
        else:
            assert refusal(path).key == f"comparator.trip_levels.{sense}"


def test_reset_against_the_period(tmp_path):
    assert refusal(load_edited(tmp_path, setter("timing", "reset_ns", 100.0))).key == "timing.reset_ns"
    assert refusal(load_edited(tmp_path, setter("timing", "reset_ns", 98.0))).key == "timing.sample_before_ns"

    # Pass the timing checks just inside, where the amplifier's settling budget no longer fits
    error = refusal(load_edited(tmp_path, setter("timing", "reset_ns", 97.9)))
    assert error.key == "amplifier.budgets.step_settling_ns"


def test_input_return_against_reset(tmp_path):
    key = "timing.input_return_ns"
    assert refusal(load_edited(tmp_path, setter("timing", "input_return_ns", 40.0))).key == key
    load_description(load_edited(tmp_path, setter("timing", "input_return_ns", 39.9)))
    assert refusal(load_edited(tmp_path, setter("timing", "input_return_ns", -0.1))).key == key


def test_unit_size_at_the_generator_minimum(tmp_path):
    key = "summing_stage.unit_capacitor.w_um"
    assert refusal(load_edited(tmp_path, setter("summing_stage", "unit_capacitor", "w_um", 1.99))).key == key
    description = load_description(load_edited(tmp_path, setter("summing_stage", "unit_capacitor", "w_um", 2.0)))
    assert description.unit_capacitance_ff == pytest.approx(2 * 2.15 * 2.95)


def test_loads_at_zero(tmp_path):
    key = "comparator.load.wiring_ff"
    assert refusal(load_edited(tmp_path, setter("comparator", "load", "wiring_ff", 0.0))).key == key
    load_description(load_edited(tmp_path, setter("comparator", "load", "wiring_ff", 0.001)))
    key = "summing_stage.load.sum_max_pf"
    assert refusal(load_edited(tmp_path, setter("summing_stage", "load", "sum_max_pf", 0.0))).key == key
    key = "summing_stage.feedback_units"
    assert refusal(load_edited(tmp_path, setter("summing_stage", "feedback_units", 0))).key == key
    load_description(load_edited(tmp_path, setter("summing_stage", "feedback_units", 1)))


def test_carry_loads_against_the_weights(tmp_path):
    key = "comparator.load.carry_out_units"
    assert refusal(load_edited(tmp_path, setter("comparator", "load", "carry_out_units", 0))).key == key
    description = load_description(load_edited(tmp_path, setter("comparator", "load", "carry_out_n_units", 5)))
    assert description.carry_loads_ff["carry_out_a_n"] == pytest.approx(5 * 17.405 + 10)


def test_level_margins_and_weights_of_another_radix(tmp_path):
    assert refusal(load_edited(tmp_path, setter("summing_stage", "level_rule", "margins", 3))).key == \
        "summing_stage.level_rule.margins"
    error = refusal(load_edited(tmp_path, setter("summing_stage", "weights_units", "x", 11)))
    assert error.key == "summing_stage.weights_units.x"
    assert "expected 15 units" in error.reason
    error = refusal(load_edited(tmp_path, setter("summing_stage", "weights_units", "carry_in_b", 0)))
    assert error.key == "summing_stage.weights_units.carry_in_b"


def test_bool_where_a_whole_number_is_needed(tmp_path):
    error = refusal(load_edited(tmp_path, setter("digit", "radix", True)))
    assert error.key == "digit.radix"
    assert "whole number" in error.reason


def test_unknown_top_section(tmp_path):
    error = refusal(load_edited(tmp_path, setter("layout", {"pitch_um": 5})))
    assert error.key == "layout"
    assert "unknown key" in error.reason


# Amplifier limits, just past and just inside

AMPLIFIER_BUDGETS = [field.name for field in dataclasses.fields(AmplifierBudgets)]


@pytest.mark.parametrize("design", ["sd4_digit", "sd3_digit"])
def test_amplifier_current_budget_exactly_met(tmp_path, design):
    load_description(load_edited(tmp_path, setter("amplifier", "currents_ua", "budget", 70.0), design))
    error = refusal(load_edited(tmp_path, setter("amplifier", "currents_ua", "budget", 69.99), design))
    print(error)
    assert error.key == "amplifier.currents_ua.budget"
    assert "draw 70 uA" in error.reason


@pytest.mark.parametrize("name, value, accepted", [
    ("tail", 30.0, True),
    ("tail", 40.0, False),
    ("second_stage", 60.0, True),
    ("second_stage", 70.0, False),
])
def test_amplifier_budget_counts_both_stages(tmp_path, name, value, accepted):
    path = load_edited(tmp_path, setter("amplifier", "currents_ua", name, value))
    if accepted:
        load_description(path)
    else:
        assert refusal(path).key == "amplifier.currents_ua.budget"


@pytest.mark.parametrize("name, value, accepted", [
    ("tail", 10.0, True),
    ("tail", 5.0, False),
    ("tail", 25.0, False),
    ("second_stage", 40.0, True),
    ("second_stage", 45.0, False),
    ("second_stage", 50.01, False),
])
def test_amplifier_currents_as_multiples_of_the_bias(tmp_path, name, value, accepted):
    path = load_edited(tmp_path, setter("amplifier", "currents_ua", name, value))
    if accepted:
        load_description(path)
    else:
        error = refusal(path)
        assert error.key == f"amplifier.currents_ua.{name}"
        assert "whole multiple of the bias current (10 uA)" in error.reason


def test_amplifier_currents_of_a_decimal_bias(tmp_path):
    # 0.3 / 0.1 is not exactly 3 in binary floating point
    currents = {"bias": 0.1, "tail": 0.3, "second_stage": 0.5, "budget": 0.8}
    description = load_description(load_edited(tmp_path, setter("amplifier", "currents_ua", currents)))
    assert description.amplifier.currents_ua.tail == pytest.approx(0.3)


def test_amplifier_current_far_below_the_bias(tmp_path):
    # A ratio that rounds to zero is no mirror at all, however small its remainder
    error = refusal(load_edited(tmp_path, setter("amplifier", "currents_ua", "tail", 1.0e-9)))
    assert error.key == "amplifier.currents_ua.tail"


@pytest.mark.parametrize("value", [0.0, -10.0])
@pytest.mark.parametrize("name", ["bias", "tail", "second_stage", "budget"])
def test_amplifier_current_not_positive(tmp_path, name, value):
    error = refusal(load_edited(tmp_path, setter("amplifier", "currents_ua", name, value)))
    assert error.key == f"amplifier.currents_ua.{name}"
    assert "a current must be above zero" in error.reason


def test_amplifier_finger_at_the_kit_minimum(tmp_path):
    key = "amplifier.finger_um"
    description = load_description(load_edited(tmp_path, setter("amplifier", "finger_um", 0.42)))
    assert description.amplifier.finger_um == 0.42
    error = refusal(load_edited(tmp_path, setter("amplifier", "finger_um", 0.41)))
    assert error.key == key
    assert "at least 0.42 um" in error.reason
    error = refusal(load_edited(tmp_path, setter("amplifier", "finger_um", 0.0)))
    assert error.key == key
    assert "must be above zero" in error.reason


@pytest.mark.parametrize("name, model, accepted", [
    ("n_model", "nfet_01v8", True),
    ("n_model", "nfet_01v8_lvt", True),
    ("n_model", "pfet_01v8_lvt", False),
    ("n_model", "nfet_nokit", False),
    ("p_model", "pfet_01v8", True),
    ("p_model", "pfet_01v8_lvt", True),
    ("p_model", "nfet_01v8", False),
    ("p_model", "pfet_nokit", False),
])
def test_switch_models(tmp_path, name, model, accepted):
    path = load_edited(tmp_path, setter("amplifier", "switches", name, model))
    if accepted:
        assert getattr(load_description(path).amplifier.switches, name) == model
    else:
        error = refusal(path)
        assert error.key == f"amplifier.switches.{name}"
        assert repr(model) in error.reason


def test_switch_model_given_a_number(tmp_path):
    error = refusal(load_edited(tmp_path, setter("amplifier", "switches", "n_model", 1.8)))
    assert error.key == "amplifier.switches.n_model"
    assert "must be text" in error.reason


@pytest.mark.parametrize("name", ["fg_plus", "fg_minus", "d1", "o1", "sum", "cz", "cz_sum"])
def test_wiring_at_zero(tmp_path, name):
    description = load_description(load_edited(tmp_path, setter("amplifier", "wiring_ff", name, 0.0)))
    assert getattr(description.amplifier.wiring_ff, name) == 0.0
    error = refusal(load_edited(tmp_path, setter("amplifier", "wiring_ff", name, -0.01)))
    assert error.key == f"amplifier.wiring_ff.{name}"
    assert "must not be negative" in error.reason


def test_step_settling_against_the_evaluation_window(tmp_path):
    key = "amplifier.budgets.step_settling_ns"

    # 100 - 40 - 1 - 1 = 58 ns from the input edge to the sample
    load_description(load_edited(tmp_path, setter("amplifier", "budgets", "step_settling_ns", 58.0)))
    error = refusal(load_edited(tmp_path, setter("amplifier", "budgets", "step_settling_ns", 58.01)))
    print(error)
    assert error.key == key
    assert "sampled 58 ns after" in error.reason


@pytest.mark.parametrize("name, value", [
    ("period_ns", 99.0),
    ("reset_ns", 41.0),
    ("input_delay_ns", 2.0),
    ("sample_before_ns", 2.0),
])
def test_evaluation_window_follows_the_timing(tmp_path, name, value):
    edit = edits(setter("timing", name, value), setter("amplifier", "budgets", "step_settling_ns", 58.0))
    error = refusal(load_edited(tmp_path, edit))
    assert error.key == "amplifier.budgets.step_settling_ns"
    assert "sampled 57 ns after" in error.reason


def test_carry_decision_and_linear_settling_against_the_step(tmp_path):
    key = "amplifier.budgets.linear_settling_ns"
    for name, inside, past in [
        ("linear_settling_ns", 35.0, 35.01),
        ("carry_decision_ns", 15.0, 15.01),
        ("step_settling_ns", 30.0, 29.99),
    ]:
        print(f"{name}: {inside} accepted, {past} refused")
        load_description(load_edited(tmp_path, setter("amplifier", "budgets", name, inside)))
        error = refusal(load_edited(tmp_path, setter("amplifier", "budgets", name, past)))
        assert error.key == key
        assert "must fit in the step settling budget" in error.reason


@pytest.mark.parametrize("name", ["phase_margin_reset_deg", "phase_margin_evaluation_deg"])
def test_phase_margin_below_90_degrees(tmp_path, name):
    load_description(load_edited(tmp_path, setter("amplifier", "budgets", name, 89.9)))
    error = refusal(load_edited(tmp_path, setter("amplifier", "budgets", name, 90.0)))
    assert error.key == f"amplifier.budgets.{name}"
    assert "90 degrees or more" in error.reason


@pytest.mark.parametrize("value", [0.0, -1.0])
@pytest.mark.parametrize("name", AMPLIFIER_BUDGETS)
def test_amplifier_budget_not_positive(tmp_path, name, value):
    error = refusal(load_edited(tmp_path, setter("amplifier", "budgets", name, value)))
    assert error.key == f"amplifier.budgets.{name}"
    assert "a budget must be above zero" in error.reason


def test_amplifier_key_missing(tmp_path):
    error = refusal(load_edited(tmp_path, remover("amplifier", "budgets", "reset_residue_mv")))
    assert error.key == "amplifier.budgets.reset_residue_mv"
    assert error.reason == "missing"


def test_amplifier_section_not_mapping(tmp_path):
    error = refusal(load_edited(tmp_path, setter("amplifier", 80)))
    assert error.key == "amplifier"
    assert "must be a mapping" in error.reason


def test_bool_where_an_amplifier_number_is_needed(tmp_path):
    error = refusal(load_edited(tmp_path, setter("amplifier", "finger_um", True)))
    assert error.key == "amplifier.finger_um"
    assert "must be a number, got a boolean" in error.reason
