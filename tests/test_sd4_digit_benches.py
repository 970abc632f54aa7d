"""Adder digit benches against the benches of its own cells."""

import re

import pytest

from karsum.characterise import library as kit_library
from simulation import FIGURE, ROOT, bench_body, figures_of, ngspice

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
NETWORK = ROOT / "build" / "benches" / "summing_amp_network.spice"
CASES = ROOT / "tests" / "cases"
VDD = 1.8
LEVEL_MV = VDD / 15 * 1000

# The digit adds to the detector alone only the summing array's units on the inverted lines, and a
# load sets no static level. Both benches bisect the same bracket in the same 8 steps, so the two
# trips land in one bracket or in neighbouring ones, 0.47 mV apart. The tolerance is two brackets.
TRIP_TOLERANCE_MV = 1.0
# Both reset benches hold every carry line at its rail when SW1 opens and at the read, and the
# detector adds only the kick of its threshold step in between. The tolerance is a quarter of the
# 1 mV that the level-error budget gives to the carry line levels.
OFFSET_TOLERANCE_MV = 0.25

# Each side of the trip bench: (side, net, Z where the carry is 0, Z where it is 1)
SIDES = [("high", "carry_out_a", 1, 2), ("low", "carry_out_b", -2, -1)]
READING = re.compile(r"^(carry_lo|carry_hi)\s+=\s+(\S+)\s*$")
BENCH_ERROR = re.compile(r"^Error: carry_out_\w+ reads .* outside the bracket")
NGSPICE_ERROR = re.compile(r"\berror\b|timestep too small|aborted|singular matrix", re.IGNORECASE)

# Figures of the cells' own benches on their schematics at tt
DETECTOR_HIGH_MV = -1.1724
DETECTOR_LOW_MV = 0.234
AMPLIFIER_OFFSET_MV = -0.5972


# Reading the logs

def figure(figures, name):
    if name not in figures:
        pytest.fail(f"the bench printed no {name}")
    return figures[name]


def ngspice_errors(log):
    return [line for line in log.splitlines()
            if NGSPICE_ERROR.search(line) and not FIGURE.match(line) and not BENCH_ERROR.match(line)]


def bracket_readings(log):
    """The carry at the zero end and at the one end of each side's bracket, in the bench's order."""
    readings = [value for line in log.splitlines() if READING.match(line)
                for value in figures_of(line, READING).values()]
    if len(readings) != 2 * len(SIDES):
        pytest.fail(f"expected {2 * len(SIDES)} bracket readings in the trip log, found {len(readings)}")
    return list(zip(readings[0::2], readings[1::2]))


def sense_problem(net, zero_at, one_at, at_zero, at_one):
    readout = f"{at_zero:.3f} V at Z = {zero_at:+d}, {at_one:.3f} V at Z = {one_at:+d}"
    print(f"{net}: {readout}")
    if at_zero > VDD / 2 and at_one < VDD / 2:
        return f"carry sense of {net} is inverted ({readout})"
    if not at_zero < VDD / 2 < at_one:
        return f"{net} does not switch between Z = {zero_at:+d} and {one_at:+d} ({readout})"
    return None


def trip_errors(log):
    """Each side's trip error in mV, once both carry lines switch the right way round."""
    problems = [sense_problem(net, zero_at, one_at, *reading)
                for (_, net, zero_at, one_at), reading in zip(SIDES, bracket_readings(log))]
    problems = [problem for problem in problems if problem]
    problems += [line for line in log.splitlines() if BENCH_ERROR.match(line)]
    assert not problems, "the carry lines fail at the bracket ends: " + "; ".join(problems)
    errors = ngspice_errors(log)
    assert not errors, "ngspice reported errors:\n" + "\n".join(errors)
    figures = figures_of(log)
    return {side: figure(figures, f"{side}_error_mv") for side, *_ in SIDES}


def offset(log):
    errors = ngspice_errors(log)
    assert not errors, "ngspice reported errors:\n" + "\n".join(errors)
    return figure(figures_of(log), "offset_mv")


def agreement_problem(name, digit, cell, tolerance):
    difference = digit - cell
    print(f"{name}: digit {digit:+.4f}, cell alone {cell:+.4f}, difference {difference:+.4f}")
    if abs(difference) > tolerance:
        return f"{name} is {digit:+.4f} in the digit and {cell:+.4f} in the cell alone, {difference:+.4f} apart, " \
               f"over {tolerance}"
    return None


# Checks of the comparison

HIGH_TRIP_Z = 1.5 + DETECTOR_HIGH_MV / LEVEL_MV
LOW_TRIP_Z = -1.5 + DETECTOR_LOW_MV / LEVEL_MV


@pytest.mark.parametrize("digit, cell, tolerance, problem", [
    (DETECTOR_HIGH_MV + 0.99, DETECTOR_HIGH_MV, TRIP_TOLERANCE_MV, False),
    (DETECTOR_HIGH_MV + 1.01, DETECTOR_HIGH_MV, TRIP_TOLERANCE_MV, True),
    (DETECTOR_LOW_MV - 0.99, DETECTOR_LOW_MV, TRIP_TOLERANCE_MV, False),
    (DETECTOR_LOW_MV - 1.01, DETECTOR_LOW_MV, TRIP_TOLERANCE_MV, True),
    # the high trip at twice and at half its Z, at the low trip's Z, and with its error's sign swapped
    ((2 * HIGH_TRIP_Z - 1.5) * LEVEL_MV, DETECTOR_HIGH_MV, TRIP_TOLERANCE_MV, True),
    ((HIGH_TRIP_Z / 2 - 1.5) * LEVEL_MV, DETECTOR_HIGH_MV, TRIP_TOLERANCE_MV, True),
    ((LOW_TRIP_Z - 1.5) * LEVEL_MV, DETECTOR_HIGH_MV, TRIP_TOLERANCE_MV, True),
    (-DETECTOR_HIGH_MV, DETECTOR_HIGH_MV, TRIP_TOLERANCE_MV, True),
    # the low trip at twice and at half its Z, and at the high trip's Z
    ((2 * LOW_TRIP_Z + 1.5) * LEVEL_MV, DETECTOR_LOW_MV, TRIP_TOLERANCE_MV, True),
    ((LOW_TRIP_Z / 2 + 1.5) * LEVEL_MV, DETECTOR_LOW_MV, TRIP_TOLERANCE_MV, True),
    ((HIGH_TRIP_Z + 1.5) * LEVEL_MV, DETECTOR_LOW_MV, TRIP_TOLERANCE_MV, True),
    (AMPLIFIER_OFFSET_MV + 0.24, AMPLIFIER_OFFSET_MV, OFFSET_TOLERANCE_MV, False),
    (AMPLIFIER_OFFSET_MV + 0.26, AMPLIFIER_OFFSET_MV, OFFSET_TOLERANCE_MV, True),
    (AMPLIFIER_OFFSET_MV - 0.24, AMPLIFIER_OFFSET_MV, OFFSET_TOLERANCE_MV, False),
    (AMPLIFIER_OFFSET_MV - 0.26, AMPLIFIER_OFFSET_MV, OFFSET_TOLERANCE_MV, True),
    # the offset doubled, and with its sign swapped
    (2 * AMPLIFIER_OFFSET_MV, AMPLIFIER_OFFSET_MV, OFFSET_TOLERANCE_MV, True),
    (-AMPLIFIER_OFFSET_MV, AMPLIFIER_OFFSET_MV, OFFSET_TOLERANCE_MV, True),
])
def test_agreement_limits(digit, cell, tolerance, problem):
    assert (agreement_problem("figure", digit, cell, tolerance) is not None) == problem


def test_trip_log_is_read():
    errors = trip_errors((CASES / "sd4_digit_trip.log").read_text())
    assert errors == {"high": -1.1718, "low": 0.2346}


@pytest.mark.parametrize("case, message", [
    ("sd4_digit_trip_no_low_error.log", "printed no low_error_mv"),
    ("sd4_digit_trip_garbled_error.log", "unparsed figure line"),
    ("sd4_digit_trip_garbled_bracket.log", "unparsed figure line: 'carry_hi"),
    ("sd4_digit_trip_no_low_side.log", "expected 4 bracket readings"),
])
def test_incomplete_trip_log_fails(case, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        trip_errors((CASES / case).read_text())


def test_inverted_carry_sense_fails():
    with pytest.raises(AssertionError, match="carry sense of carry_out_a is inverted"):
        trip_errors((CASES / "sd4_digit_trip_inverted.log").read_text())


@pytest.mark.parametrize("case, message", [
    ("sd4_digit_reset_no_offset.log", "printed no offset_mv"),
    ("sd4_digit_reset_garbled_offset.log", "without a finite value"),
])
def test_incomplete_reset_log_fails(case, message):
    assert offset((CASES / "sd4_digit_reset.log").read_text()) == -0.542
    with pytest.raises(pytest.fail.Exception, match=message):
        offset((CASES / case).read_text())


# Digit against its cells at tt, on the schematic

def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; make all builds it")
    return path


def run_bench(folder, bench, cell, title):
    folder.mkdir()
    deck = folder / bench
    deck.write_text(f"* {title}\n.lib {kit_library()} tt\n.include {built(NETLISTS / f'{cell}.spice')}\n"
                    f".param vdd={VDD}\n.temp 27\n" + bench_body(BENCHES / bench))
    return ngspice(deck, folder)


def test_digit_trip_matches_the_carry_detector(tmp_path):
    digit = trip_errors(run_bench(tmp_path / "digit", "sd4_digit_trip.sp", "sd4_digit", "adder digit trip at tt"))
    detector = trip_errors(run_bench(tmp_path / "detector", "carry_detector_trip.sp", "carry_detector",
                                     "carry detector trip at tt"))
    problems = [agreement_problem(f"{side} trip error (mV)", digit[side], detector[side], TRIP_TOLERANCE_MV)
                for side, *_ in SIDES]
    problems = [problem for problem in problems if problem]
    assert not problems, "; ".join(problems)


def test_digit_offset_matches_the_summing_amplifier(tmp_path):
    built(NETWORK)
    digit = offset(run_bench(tmp_path / "digit", "sd4_digit_reset.sp", "sd4_digit", "adder digit reset at tt"))
    amplifier = offset(run_bench(tmp_path / "amplifier", "summing_amp_reset.sp", "summing_amp",
                                 "summing amplifier reset at tt"))
    problem = agreement_problem("offset (mV)", digit, amplifier, OFFSET_TOLERANCE_MV)
    assert problem is None, problem
