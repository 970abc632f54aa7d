"""Adder digit sums against the sizing's prediction, code by code."""

import math
from pathlib import Path

import pytest

from karsum import codes, equations, sd4_digit, summing_amp, summing_array
from karsum.description import load_description
from simulation import run, tool

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "sd4_digit.yaml"
TABLE = ROOT / "benches" / "sd4_digit_codes.csv"
CONFIG = "signoff/sd4_digit.toml"
DIGIT = equations.digit_for_radix(4)
VDD = 1.8
TOLERANCE_V = 0.003


# Comparison

def zero_index(table):
    found = [i for i, row in enumerate(table) if (row["x"], row["y"], row["carry_in"]) == (0, 0, 0)]
    assert len(found) == 1, f"the table holds the code (0, 0, 0) {len(found)} times"
    return found[0]


def comparison_problems(table, simulated, predicted, tolerance=TOLERANCE_V):
    """Codes whose sum, less the zero code's, misses the prediction by more than the tolerance."""
    if not (len(table) == len(simulated) == len(predicted)):
        return [f"{len(table)} codes, {len(simulated)} simulated sums and {len(predicted)} predicted ones"]
    bad = [i for i, value in enumerate(list(simulated) + list(predicted)) if not math.isfinite(value)]
    if bad:
        return [f"{len(bad)} sums are not finite"]
    zero = zero_index(table)
    problems = []
    for row, bench, model in zip(table, simulated, predicted):
        miss = (bench - simulated[zero]) - (model - predicted[zero])
        if not abs(miss) <= tolerance:
            problems.append(f"({row['x']}, {row['y']}, {row['carry_in']:+d}), S = {row['s']:+d}: bench "
                            f"{1000 * (bench - simulated[zero]):+.2f} mV, prediction {1000 * (model - predicted[zero]):+.2f} "
                            f"mV, {1000 * miss:+.2f} mV apart")
    return problems


@pytest.fixture(scope="module")
def sizing():
    description = load_description(DESIGN)
    amplifier = summing_amp.size(description)
    array = summing_array.size(description, amplifier)
    return amplifier.figures, array.circuit


def prediction(sizing, **changes):
    figures, array = sizing
    # The schematic carries no wiring, so the prediction leaves the description's estimates out
    return sd4_digit.predicted_sums(figures, array, DIGIT, VDD, wiring=False, **changes)


@pytest.fixture(scope="module")
def table():
    return codes.read_table(TABLE)


@pytest.fixture(scope="module")
def bench(tmp_path_factory, table):
    folder = tmp_path_factory.mktemp("codes_tt")
    netlist = ROOT / "build" / "netlist" / "sd4_digit.spice"
    assert netlist.is_file(), f"{netlist} is not built; run make netlist"
    result = run([tool("signoff"), "sim", CONFIG, "codes", "--schematic", "--corner", "tt", "--samples", "0",
                  "--out", folder], ROOT)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0, "signoff sim of the codes bench failed"
    waveforms = folder / "spec" / "codes" / "tt" / codes.WAVEFORMS
    return codes.measure(table, codes.read_waveforms(waveforms))


# Comparison's own cases

def sums_with_miss(table, miss, index):
    sums = [0.1 * row["s"] for row in table]
    sums[index] += miss
    return sums


@pytest.mark.parametrize("miss, fails", [(0.0029, False), (0.0031, True), (-0.0031, True)])
def test_comparison_limit(table, miss, fails):
    predicted = [0.1 * row["s"] for row in table]
    problems = comparison_problems(table, sums_with_miss(table, miss, 5), predicted)
    print(f"{1000 * miss:+.1f} mV:", problems)
    assert bool(problems) == fails


def test_comparison_takes_the_zero_code_as_zero(table):
    predicted = [0.1 * row["s"] for row in table]
    shifted = [value + 0.02 for value in predicted]
    assert comparison_problems(table, shifted, predicted) == []
    moved_zero = sums_with_miss(table, 0.0031, zero_index(table))
    assert len(comparison_problems(table, moved_zero, predicted)) == len(table) - 1


@pytest.mark.parametrize("case", ["short", "not_finite"])
def test_comparison_of_garbled_sums_fails(table, case):
    predicted = [0.1 * row["s"] for row in table]
    simulated = predicted[:-1] if case == "short" else predicted[:3] + [math.nan] + predicted[4:]
    problems = comparison_problems(table, simulated, predicted)
    print(problems)
    assert problems


# Prediction against the bench

def test_sums_match_the_prediction(table, bench, sizing):
    predicted = prediction(sizing)
    problems = comparison_problems(table, bench.sums, predicted)
    zero = zero_index(table)
    misses = [(b - bench.sums[zero]) - (p - predicted[zero]) for b, p in zip(bench.sums, predicted)]
    print(f"zero code at {1000 * bench.sums[zero]:+.3f} mV; largest miss {1000 * max(misses, key=abs):+.3f} mV")
    assert problems == [], "\n".join(problems)


def test_prediction_with_x_and_carry_in_exchanged_fails(table, bench, sizing):
    figures, array = sizing
    units = {c.bottom: c.units for c in array.capacitors if c.is_unit and c.top == "fg_plus"}
    weights = equations.Weights(**dict({key: units[key] for key in equations.Weights.keys()},
                                       x=units["carry_in_a"], carry_in_a=units["x"]))
    problems = comparison_problems(table, bench.sums, prediction(sizing, weights=weights))
    print(f"{len(problems)} codes miss, for example {problems[:1]}")
    assert len(problems) > len(table) // 2


def test_prediction_with_cf_one_unit_short_fails(table, bench, sizing):
    problems = comparison_problems(table, bench.sums, prediction(sizing, short_units=1))
    print(f"{len(problems)} codes miss, for example {problems[:1]}")
    assert problems
    full_scale = [p for p in problems if "S = +3" in p or "S = -3" in p]
    assert full_scale
