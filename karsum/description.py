"""Design descriptions."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from karsum import equations
from karsum.annotate import read_annotation
from karsum.equations import Weights
from karsum.errors import DescriptionError, KarsumError

FILE_KEY = "(file)"
UNIT_MODEL = "cap_mim_m3_1"
MIM_MIN_UM = 2.0
MOS_MIN_WIDTH_UM = 0.42

NUMBER = "number"
WHOLE = "whole number"
TEXT = "text"


@dataclass(frozen=True)
class OptionalKey:
    kind: str


SCHEMA = {
    "digit": {"name": TEXT, "radix": WHOLE},
    "supply": {"vdd": NUMBER, "vref": NUMBER, "temperature_k": NUMBER},
    "timing": {
        "period_ns": NUMBER,
        "reset_ns": NUMBER,
        "input_delay_ns": NUMBER,
        "input_return_ns": NUMBER,
        "sample_before_ns": NUMBER,
    },
    "summing_stage": {
        "level_rule": {"levels": WHOLE, "margins": WHOLE},
        "unit_capacitor": {"model": TEXT, "w_um": NUMBER, "l_um": NUMBER},
        "weights_units": {key: WHOLE for key in Weights.keys()},
        "feedback_units": WHOLE,
        "budgets": {"ktc_noise_mv": NUMBER, "gain_error_mv": NUMBER},
        "load": {"sum_max_pf": NUMBER},
    },
    "comparator": {
        "trip_levels": {"high": NUMBER, "low": NUMBER},
        "load": {"carry_out_units": WHOLE, "carry_out_n_units": WHOLE, "wiring_ff": NUMBER},
        "current_ua": NUMBER,
    },
    "amplifier": {
        "currents_ua": {"bias": NUMBER, "tail": NUMBER, "second_stage": NUMBER, "budget": NUMBER},
        "finger_um": NUMBER,
        "switches": {"n_model": TEXT, "p_model": TEXT},
        "wiring_ff": {"fg_plus": NUMBER, "fg_minus": NUMBER, "d1": NUMBER, "o1": NUMBER, "sum": NUMBER,
                      "cz": NUMBER, "cz_sum": NUMBER},
        "annotation": OptionalKey(TEXT),
        "budgets": {
            "step_settling_ns": NUMBER,
            "linear_settling_ns": NUMBER,
            "settling_residue_mv": NUMBER,
            "carry_decision_ns": NUMBER,
            "reset_residue_mv": NUMBER,
            "offset_3sigma_mv": NUMBER,
            "open_loop_gain_db": NUMBER,
            "phase_margin_reset_deg": NUMBER,
            "phase_margin_evaluation_deg": NUMBER,
        },
    },
}

SWITCH_MODELS = {"n_model": ("nfet_01v8", "nfet_01v8_lvt"), "p_model": ("pfet_01v8", "pfet_01v8_lvt")}


@dataclass(frozen=True)
class DigitSection:
    name: str
    radix: int


@dataclass(frozen=True)
class Supply:
    vdd: float
    vref: float
    temperature_k: float


@dataclass(frozen=True)
class Timing:
    period_ns: float
    reset_ns: float
    input_delay_ns: float
    input_return_ns: float
    sample_before_ns: float


@dataclass(frozen=True)
class LevelRule:
    levels: int
    margins: int


@dataclass(frozen=True)
class UnitCapacitor:
    model: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Budgets:
    ktc_noise_mv: float
    gain_error_mv: float


@dataclass(frozen=True)
class SummingLoad:
    sum_max_pf: float


@dataclass(frozen=True)
class SummingStage:
    level_rule: LevelRule
    unit_capacitor: UnitCapacitor
    weights_units: Weights
    feedback_units: int
    budgets: Budgets
    load: SummingLoad


@dataclass(frozen=True)
class TripLevels:
    high: float
    low: float


@dataclass(frozen=True)
class ComparatorLoad:
    carry_out_units: int
    carry_out_n_units: int
    wiring_ff: float


@dataclass(frozen=True)
class Comparator:
    trip_levels: TripLevels
    load: ComparatorLoad
    current_ua: float


@dataclass(frozen=True)
class AmplifierCurrents:
    bias: float
    tail: float
    second_stage: float
    budget: float


@dataclass(frozen=True)
class SwitchModels:
    n_model: str
    p_model: str


@dataclass(frozen=True)
class AmplifierWiring:
    fg_plus: float
    fg_minus: float
    d1: float
    o1: float
    sum: float
    cz: float
    cz_sum: float


@dataclass(frozen=True)
class AmplifierBudgets:
    step_settling_ns: float
    linear_settling_ns: float
    settling_residue_mv: float
    carry_decision_ns: float
    reset_residue_mv: float
    offset_3sigma_mv: float
    open_loop_gain_db: float
    phase_margin_reset_deg: float
    phase_margin_evaluation_deg: float


@dataclass(frozen=True)
class Amplifier:
    currents_ua: AmplifierCurrents
    finger_um: float
    switches: SwitchModels
    wiring_ff: AmplifierWiring
    budgets: AmplifierBudgets
    annotation: object = None


@dataclass(frozen=True)
class Description:
    path: str
    digit: DigitSection
    supply: Supply
    timing: Timing
    summing_stage: SummingStage
    comparator: Comparator
    amplifier: Amplifier

    @property
    def signed_digit(self):
        return equations.digit_for_radix(self.digit.radix)

    @property
    def level_step_v(self):
        return equations.level_step(self.supply.vdd, self.signed_digit)

    @property
    def unit_capacitance_ff(self):
        unit = self.summing_stage.unit_capacitor
        return equations.mim_capacitance_ff(unit.w_um, unit.l_um)

    @property
    def carry_loads_ff(self):
        load = self.comparator.load
        line = load.carry_out_units * self.unit_capacitance_ff + load.wiring_ff
        inverted = load.carry_out_n_units * self.unit_capacitance_ff + load.wiring_ff
        return {
            "carry_out_a": line,
            "carry_out_b": line,
            "carry_out_a_n": inverted,
            "carry_out_b_n": inverted,
        }


# YAML reading

def _node_to_data(loader, node, key):
    if isinstance(node, yaml.MappingNode):
        data = {}
        first_lines = {}
        for key_node, value_node in node.value:
            name = _node_to_data(loader, key_node, key)
            child = _join(key, name)
            line = key_node.start_mark.line + 1
            if isinstance(name, (dict, list)):
                raise DescriptionError(key or FILE_KEY, f"holds a key that is not a plain name (line {line})")
            if name in data:
                raise DescriptionError(child, f"appears twice (lines {first_lines[name]} and {line})")
            first_lines[name] = line
            data[name] = _node_to_data(loader, value_node, child)
        return data
    if isinstance(node, yaml.SequenceNode):
        return [_node_to_data(loader, item, key) for item in node.value]
    return loader.construct_object(node, deep=True)


def _read_yaml(path):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise DescriptionError(FILE_KEY, f"cannot be read ({error})")

    loader = yaml.SafeLoader(text)
    try:
        node = loader.get_single_node()
        if node is None:
            raise DescriptionError(FILE_KEY, "is empty, a mapping of sections is needed at the top")
        return _node_to_data(loader, node, "")
    except yaml.YAMLError as error:
        raise DescriptionError(FILE_KEY, f"is not valid YAML ({_yaml_problem(error)})")
    finally:
        loader.dispose()


def _yaml_problem(error):
    problem = getattr(error, "problem", None) or str(error).splitlines()[0]
    mark = getattr(error, "problem_mark", None)
    if mark is None:
        return problem
    return f"{problem} at line {mark.line + 1}, column {mark.column + 1}"


# Schema check

def _join(prefix, name):
    return f"{prefix}.{name}" if prefix else str(name)


def _describe(value):
    if isinstance(value, bool):
        return f"a boolean ({str(value).lower()})"
    if isinstance(value, str):
        return f"text ({value!r})"
    if value is None:
        return "nothing"
    if isinstance(value, dict):
        return "a mapping"
    if isinstance(value, list):
        return "a list"
    if isinstance(value, (int, float)):
        return f"a number ({value!r})"
    return f"{type(value).__name__} ({value!r})"


def _check_value(value, kind, key):
    if kind == TEXT:
        if not isinstance(value, str) or not value.strip():
            raise DescriptionError(key, f"must be text, got {_describe(value)}")
        return value

    if kind == WHOLE:
        if not isinstance(value, int) or isinstance(value, bool):
            raise DescriptionError(key, f"must be a whole number, got {_describe(value)}")
        return value

    if isinstance(value, bool) or not isinstance(value, (int, float)):
        reason = f"must be a number, got {_describe(value)}"
        if isinstance(value, str) and _looks_numeric(value):
            reason += (", because YAML reads an exponent without a decimal point and a sign as text"
                       " (write 1.0e+2)")
        raise DescriptionError(key, reason)
    if not math.isfinite(value):
        raise DescriptionError(key, f"must be a finite number, got {value!r}")
    return float(value)


def _looks_numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_tree(data, schema, prefix):
    if not isinstance(data, dict):
        if prefix:
            raise DescriptionError(prefix, f"must be a mapping, got {_describe(data)}")
        raise DescriptionError(FILE_KEY, f"must hold a mapping of sections at the top, got {_describe(data)}")

    for name in data:
        if name not in schema:
            expected = ", ".join(schema)
            raise DescriptionError(_join(prefix, name), f"unknown key (expected one of {expected})")
    for name, kind in schema.items():
        if name not in data and not isinstance(kind, OptionalKey):
            raise DescriptionError(_join(prefix, name), "missing")

    checked = {}
    for name, kind in schema.items():
        key = _join(prefix, name)
        if isinstance(kind, OptionalKey):
            if name not in data:
                checked[name] = None
                continue
            kind = kind.kind
        if isinstance(kind, dict):
            checked[name] = _check_tree(data[name], kind, key)
        else:
            checked[name] = _check_value(data[name], kind, key)
    return checked


# Physical checks

def _require(condition, key, reason):
    if not condition:
        raise DescriptionError(key, reason)


def _positive(value, key, what="must be above zero"):
    _require(value > 0, key, f"{what}, got {value:g}")


def _check_digit(data):
    section = data["digit"]
    _require(re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", section["name"]) is not None, "digit.name",
             "must be a cell name of letters, digits and underscores that starts with a letter, "
             f"got {section['name']!r}")
    try:
        return equations.digit_for_radix(section["radix"])
    except KarsumError as error:
        raise DescriptionError("digit.radix", str(error))


def _check_supply(data):
    supply = data["supply"]
    _positive(supply["vdd"], "supply.vdd")
    _require(0 < supply["vref"] < supply["vdd"], "supply.vref",
             f"must lie between 0 and vdd ({supply['vdd']:g} V), got {supply['vref']:g}")
    _positive(supply["temperature_k"], "supply.temperature_k")


def _check_timing(data):
    timing = data["timing"]
    _positive(timing["period_ns"], "timing.period_ns")
    _positive(timing["reset_ns"], "timing.reset_ns")
    _require(timing["reset_ns"] < timing["period_ns"], "timing.reset_ns",
             f"the reset phase must be shorter than the period ({timing['period_ns']:g} ns), "
             f"got {timing['reset_ns']:g}")

    evaluation = timing["period_ns"] - timing["reset_ns"]
    _require(0 <= timing["input_delay_ns"] < evaluation, "timing.input_delay_ns",
             f"must lie from 0 to below the evaluation phase ({evaluation:g} ns), "
             f"got {timing['input_delay_ns']:g}")
    _require(0 <= timing["input_return_ns"] < timing["reset_ns"], "timing.input_return_ns",
             f"the inputs must be back at vref before reset falls, so this must lie from 0 to below "
             f"reset_ns ({timing['reset_ns']:g} ns), got {timing['input_return_ns']:g}")
    _positive(timing["sample_before_ns"], "timing.sample_before_ns")
    window = timing["input_delay_ns"] + timing["sample_before_ns"]
    _require(window < evaluation, "timing.sample_before_ns",
             "the sum must be sampled after the inputs move, so input_delay_ns + sample_before_ns must be "
             f"below the evaluation phase ({evaluation:g} ns), got {window:g}")


def _check_summing_stage(data, digit):
    stage = data["summing_stage"]
    prefix = "summing_stage"

    # Level rule against the radix
    rule = stage["level_rule"]
    _require(rule["levels"] == digit.levels, f"{prefix}.level_rule.levels",
             f"expected {digit.levels} for radix {digit.radix}, because Z = X + Y spans "
             f"4 * {digit.digit_max} + 1 levels, got {rule['levels']}")
    _require(rule["margins"] == digit.margins, f"{prefix}.level_rule.margins",
             f"expected {digit.margins}, one margin level at each rail, got {rule['margins']}")

    # Unit capacitor
    unit = stage["unit_capacitor"]
    _require(unit["model"] == UNIT_MODEL, f"{prefix}.unit_capacitor.model",
             f"only {UNIT_MODEL} units are modelled, got {unit['model']!r}")
    for side in ("w_um", "l_um"):
        key = f"{prefix}.unit_capacitor.{side}"
        _positive(unit[side], key, "the unit size must be above zero")
        _require(unit[side] >= MIM_MIN_UM, key,
                 f"must be at least {MIM_MIN_UM:g} um, the MIM generator's minimum, got {unit[side]:g}")

    # Weight vector against the level rule
    ideal = equations.ideal_weights(digit)
    for name in Weights.keys():
        key = f"{prefix}.weights_units.{name}"
        units = stage["weights_units"][name]
        _positive(units, key, "a capacitance must be above zero")
        expected = getattr(ideal, name)
        _require(units == expected, key,
                 f"does not follow the level rule for radix {digit.radix}: expected {expected} units "
                 f"({_weight_rule(name, digit)}), got {units}")

    _positive(stage["feedback_units"], f"{prefix}.feedback_units", "a capacitance must be above zero")
    for name, value in stage["budgets"].items():
        _positive(value, f"{prefix}.budgets.{name}", "a budget must be above zero")
    _positive(stage["load"]["sum_max_pf"], f"{prefix}.load.sum_max_pf", "a load must be above zero")


def _weight_rule(name, digit):
    if name in ("x", "y"):
        return f"levels + margins = {digit.divisions}"
    if name.startswith("carry_in"):
        return "one unit, a level of the sum"
    return f"the radix times the carry-in weight, {digit.radix}"


def _check_comparator(data, digit):
    comparator = data["comparator"]
    prefix = "comparator"

    for sense in ("high", "low"):
        key = f"{prefix}.trip_levels.{sense}"
        try:
            equations.check_trip(digit, comparator["trip_levels"][sense], sense)
        except KarsumError as error:
            raise DescriptionError(key, str(error))

    # Carry line loads against the weights they drive
    load = comparator["load"]
    weights = data["summing_stage"]["weights_units"]
    _positive(load["carry_out_units"], f"{prefix}.load.carry_out_units", "a load must be above zero")
    _require(load["carry_out_units"] >= weights["carry_in_a"], f"{prefix}.load.carry_out_units",
             f"the carry line drives the upper digit's carry-in weight of {weights['carry_in_a']} units, "
             f"so the load can't be smaller, got {load['carry_out_units']}")
    _positive(load["carry_out_n_units"], f"{prefix}.load.carry_out_n_units", "a load must be above zero")
    _require(load["carry_out_n_units"] >= weights["carry_out_a_n"], f"{prefix}.load.carry_out_n_units",
             f"the inverted carry line drives the summing gate's weight of {weights['carry_out_a_n']} units, "
             f"so the load can't be smaller, got {load['carry_out_n_units']}")
    _positive(load["wiring_ff"], f"{prefix}.load.wiring_ff", "a capacitance must be above zero")
    _positive(comparator["current_ua"], f"{prefix}.current_ua")


def _check_amplifier(data):
    amplifier = data["amplifier"]
    prefix = "amplifier"
    timing = data["timing"]

    # Currents as whole multiples of the bias, since the mirrors repeat the bias device's fingers
    currents = amplifier["currents_ua"]
    for name, value in currents.items():
        _positive(value, f"{prefix}.currents_ua.{name}", "a current must be above zero")
    for name in ("tail", "second_stage"):
        ratio = currents[name] / currents["bias"]
        _require(round(ratio) >= 1 and abs(ratio - round(ratio)) < 1e-9, f"{prefix}.currents_ua.{name}",
                 f"must be a whole multiple of the bias current ({currents['bias']:g} uA), because its mirror "
                 f"repeats the bias device's fingers, got {currents[name]:g}")
    drawn = currents["tail"] + currents["second_stage"]
    _require(drawn <= currents["budget"], f"{prefix}.currents_ua.budget",
             f"the tail and the second stage draw {drawn:g} uA, over the budget of {currents['budget']:g} uA")

    _positive(amplifier["finger_um"], f"{prefix}.finger_um", "a finger width must be above zero")
    _require(amplifier["finger_um"] >= MOS_MIN_WIDTH_UM, f"{prefix}.finger_um",
             f"must be at least {MOS_MIN_WIDTH_UM:g} um, the kit's narrowest device, got {amplifier['finger_um']:g}")

    for name, allowed in SWITCH_MODELS.items():
        model = amplifier["switches"][name]
        _require(model in allowed, f"{prefix}.switches.{name}",
                 f"must be one of {', '.join(allowed)}, got {model!r}")
    for name, value in amplifier["wiring_ff"].items():
        _require(value >= 0, f"{prefix}.wiring_ff.{name}", f"a capacitance must not be negative, got {value:g}")

    # Budgets against the evaluation phase
    budgets = amplifier["budgets"]
    for name, value in budgets.items():
        _positive(value, f"{prefix}.budgets.{name}", "a budget must be above zero")
    window = timing["period_ns"] - timing["reset_ns"] - timing["input_delay_ns"] - timing["sample_before_ns"]
    _require(budgets["step_settling_ns"] <= window, f"{prefix}.budgets.step_settling_ns",
             f"the sum is sampled {window:g} ns after the inputs move, so the settling budget can't be longer, "
             f"got {budgets['step_settling_ns']:g}")
    _require(budgets["carry_decision_ns"] + budgets["linear_settling_ns"] <= budgets["step_settling_ns"],
             f"{prefix}.budgets.linear_settling_ns",
             "the carry decision and the linear settling must fit in the step settling budget, got "
             f"{budgets['carry_decision_ns']:g} + {budgets['linear_settling_ns']:g} ns against "
             f"{budgets['step_settling_ns']:g} ns")
    for name in ("phase_margin_reset_deg", "phase_margin_evaluation_deg"):
        _require(budgets[name] < 90, f"{prefix}.budgets.{name}",
                 f"a two-stage loop can't be asked for 90 degrees or more, got {budgets[name]:g}")


# Build the frozen description

def _annotation(path, data):
    name = data["amplifier"]["annotation"]
    if name is None:
        return None
    try:
        annotation = read_annotation(Path(path).parent / name)
    except KarsumError as error:
        raise DescriptionError("amplifier.annotation", str(error))
    digit = data["digit"]["name"]
    _require(annotation.cell == digit, "amplifier.annotation",
             f"{annotation.path} annotates {annotation.cell}, but the description sizes {digit}")
    return annotation


def _build(path, data, annotation):
    stage = data["summing_stage"]
    comparator = data["comparator"]
    amplifier = data["amplifier"]
    return Description(
        path=str(path),
        digit=DigitSection(**data["digit"]),
        supply=Supply(**data["supply"]),
        timing=Timing(**data["timing"]),
        summing_stage=SummingStage(
            level_rule=LevelRule(**stage["level_rule"]),
            unit_capacitor=UnitCapacitor(**stage["unit_capacitor"]),
            weights_units=Weights(**stage["weights_units"]),
            feedback_units=stage["feedback_units"],
            budgets=Budgets(**stage["budgets"]),
            load=SummingLoad(**stage["load"]),
        ),
        comparator=Comparator(
            trip_levels=TripLevels(**comparator["trip_levels"]),
            load=ComparatorLoad(**comparator["load"]),
            current_ua=comparator["current_ua"],
        ),
        amplifier=Amplifier(
            currents_ua=AmplifierCurrents(**amplifier["currents_ua"]),
            finger_um=amplifier["finger_um"],
            switches=SwitchModels(**amplifier["switches"]),
            wiring_ff=AmplifierWiring(**amplifier["wiring_ff"]),
            budgets=AmplifierBudgets(**amplifier["budgets"]),
            annotation=annotation,
        ),
    )


def _check_data(data):
    data = _check_tree(data, SCHEMA, "")
    digit = _check_digit(data)
    _check_supply(data)
    _check_timing(data)
    _check_summing_stage(data, digit)
    _check_comparator(data, digit)
    _check_amplifier(data)
    return data


def load_description(path):
    try:
        data = _check_data(_read_yaml(path))
        annotation = _annotation(path, data)
    except DescriptionError as error:
        raise error.with_path(path) from None
    return _build(path, data, annotation)
