"""Adder digit codes table, stimulus and figures."""

import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from karsum import codes
from karsum.codes import CodesError, Waveforms

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLE = ROOT / "benches" / "sd4_digit_codes.csv"
STIMULUS = ROOT / "benches" / "sd4_digit_codes.inc"
GENERATOR = ROOT / "benches" / "sd4_digit_codes_table.py"
DESIGN = ROOT / "designs" / "sd4_digit.yaml"
VDD = 1.8
VREF = VDD / 2
LEVEL = VDD / 15


# Synthetic waveforms

def code(index, s, edge_ns, sample_ns, x=0, y=0, carry_in=0):
    return {"index": index, "x": x, "y": y, "carry_in": carry_in, "s": s, "edge_ns": edge_ns, "sample_ns": sample_ns}


def waveforms(points, current=None):
    """Waveforms from (time in ns, sum - vref in V) corners, with vref and vdd constant."""
    time = np.array([point[0] for point in points]) * 1e-9
    level = VREF + np.array([point[1] for point in points])
    supply = np.full(time.size, -100e-6) if current is None else np.array(current)
    return Waveforms(time, level, np.full(time.size, VREF), np.full(time.size, VDD), supply)


def excursion(size):
    """One code at S = +1 that leaves the band at 50 ns and holds an excursion of size volts until 70 ns."""
    target = LEVEL
    points = [(0, 0.0), (41, 0.0), (41.1, target + 0.05), (50, target + 0.05), (50.1, target + size),
              (70, target + size), (70.1, target), (100, target)]
    return [code(0, 1, 41, 99)], waveforms(points)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_just_past_the_band(sign):
    table, wave = excursion(0.0121)
    if sign < 0:
        wave = wave._replace(sum=2 * (VREF + LEVEL) - wave.sum)
    figures = codes.measure(table, wave)

    # Leaves the band at 70 ns, on its last 0.1 ns ramp from 12.1 mV to 0
    expected = 70 + 0.1 * 0.1 / 12.1 - 41
    print(f"excursion {sign * 12.1:+.1f} mV: settling {figures.settling_ns:.6f} ns, expected {expected:.6f}")
    assert figures.settling_ns == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_just_inside_the_band(sign):
    table, wave = excursion(0.0119)
    if sign < 0:
        wave = wave._replace(sum=2 * (VREF + LEVEL) - wave.sum)
    figures = codes.measure(table, wave)

    # Enters the band on the ramp from 50 mV to 11.9 mV that starts at 50 ns
    expected = 50 + 0.1 * (50 - 12) / (50 - 11.9) - 41
    print(f"excursion {sign * 11.9:+.1f} mV: settling {figures.settling_ns:.6f} ns, expected {expected:.6f}")
    assert figures.settling_ns == pytest.approx(expected, abs=1e-6)


def test_code_that_never_leaves_the_band_settles_at_once():
    figures = codes.measure([code(0, 0, 41, 99)], waveforms([(0, 0.0), (60, 0.011), (100, 0.0)]))
    assert figures.settling_ns == 0


# Worst code, with two codes in both orders

def two_codes(first, second):
    """Two codes at S = +1, each reaching LEVEL plus its (error in V, ramp end in ns from its edge)."""
    points = [(0, 0.0)]
    table = []
    for index, (error, ramp) in enumerate((first, second)):
        start = index * 100
        points += [(start + 41, 0.0), (start + 41 + ramp, LEVEL + error), (start + 100, LEVEL + error)]
        table.append(code(index, 1, start + 41, start + 99, x=index + 1))
    return table, waveforms(points)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_level_error_in_both_orders(order):
    pair = [(0.005, 10), (-0.008, 10)]
    if order:
        pair.reverse()
    figures = codes.measure(*two_codes(*pair))
    worst = 1 - order
    print(f"errors {figures.errors_mv}, worst {figures.level_error_mv:.3f} mV at code {figures.level_error_index}")
    assert figures.level_error_index == worst
    assert figures.level_error_mv == pytest.approx(8, abs=1e-6)
    assert "level_error_x = %d" % (worst + 1) in figures.lines()


@pytest.mark.parametrize("order", [0, 1])
def test_worst_settling_in_both_orders(order):
    pair = [(0.0, 10), (0.0, 20)]
    if order:
        pair.reverse()
    figures = codes.measure(*two_codes(*pair))
    worst = 1 - order
    expected = 20 * (1 - 0.012 / LEVEL)
    print(f"settling {figures.settling_times_ns}, worst {figures.settling_ns:.4f} ns at code {figures.settling_index}")
    assert figures.settling_index == worst
    assert figures.settling_ns == pytest.approx(expected, abs=1e-6)
    assert "settling_x = %d" % (worst + 1) in figures.lines()


def test_level_error_sign():
    # S = +2 lands 7 mV high and S = -2 lands 7 mV low, against 5 mV low and high
    points = [(0, 0.0), (41, 0.0), (42, 2 * LEVEL + 0.007), (100, 2 * LEVEL + 0.007), (141, 0.0),
              (142, -2 * LEVEL - 0.007), (200, -2 * LEVEL - 0.007)]
    table = [code(0, 2, 41, 99), code(1, -2, 141, 199)]
    figures = codes.measure(table, waveforms(points))
    print(f"errors {figures.errors_mv} mV, sums {figures.sums} V")
    assert figures.errors_mv == pytest.approx([7, -7], abs=1e-6)
    assert figures.sums == pytest.approx([2 * LEVEL + 0.007, -2 * LEVEL - 0.007], abs=1e-9)
    assert figures.level_error_mv == pytest.approx(7, abs=1e-6)

    # The same sums judged against the opposite codes miss by about 4 levels
    figures = codes.measure([code(0, -2, 41, 99), code(1, 2, 141, 199)], waveforms(points))
    assert figures.level_error_mv == pytest.approx((4 * LEVEL + 0.007) * 1000, abs=1e-6)


def test_level_follows_the_supply():
    # At 1.71 V a level is 114 mV, and sum sits exactly one level up
    wave = waveforms([(0, 0.0), (41, 0.0), (42, 0.114), (100, 0.114)])
    wave = wave._replace(vdd=np.full(wave.time.size, 1.71), vref=np.full(wave.time.size, 0.855),
                         sum=wave.sum - VREF + 0.855)
    figures = codes.measure([code(0, 1, 41, 99)], wave)
    assert figures.level_error_mv == pytest.approx(0, abs=1e-9)


def test_supply_is_averaged_over_time():
    # 100 uA for 1 ns, a ramp to 300 uA over 2 ns, then 300 uA for 7 ns: 2.6 pC in 10 ns
    time = [0, 1, 3, 10]
    current = [-100e-6, -100e-6, -300e-6, -300e-6]
    wave = waveforms([(t, 0.0) for t in time], current=current)
    figures = codes.measure([code(0, 0, 1, 9)], wave)
    print(f"supply {figures.supply_ua:.4f} uA, mean of the points {-np.mean(current) * 1e6:.1f} uA")
    assert figures.supply_ua == pytest.approx(260, abs=1e-9)


# Inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("codes_table_missing_column.csv", "header must be"),
    ("codes_table_garbled_text.csv", "line 53: s is '2x'"),
    ("codes_table_not_finite.csv", "line 83: edge_ns is 'nan'"),
    ("codes_table_short.csv", "146 codes, expected 147"),
    ("codes_table_out_of_order.csv", "not in bench order"),
    ("codes_table_empty.csv", "header must be"),
    ("codes_table_absent.csv", "can't read the codes table"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(CodesError, match=re.escape(message)):
        codes.read_table(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("codes_waveforms_garbled_text.txt", "line 4: v(sum) is '9.0010x000e-01'"),
    ("codes_waveforms_not_finite.txt", "line 4: v(sum) is 'nan'"),
    ("codes_waveforms_short_row.txt", "line 4: 4 columns"),
    ("codes_waveforms_no_header.txt", "first line must name"),
    ("codes_waveforms_time_falls.txt", "line 4: time does not rise"),
    ("codes_waveforms_empty.txt", "first line must name"),
    ("codes_waveforms_absent.txt", "can't read the waveforms"),
])
def test_bad_waveforms_fail(case, message):
    with pytest.raises(CodesError, match=re.escape(message)):
        codes.read_waveforms(CASES / case)


def test_waveforms_that_end_before_the_last_sample_fail():
    table = codes.read_table(TABLE)
    wave = codes.read_waveforms(CASES / "codes_waveforms_before_last_sample.txt")
    with pytest.raises(CodesError, match="does not cover"):
        codes.measure(table, wave)


# Command line

# Shares of the level-error budget

def share_codes(first, second):
    """The zero code 1 mV high, then two codes at S = +3 and -3 missing by (error in V, late drift in V)."""
    points = [(0, 0.0), (41, 0.0), (42, 0.001), (100, 0.001), (105, 0.0)]
    table = [code(0, 0, 41, 99)]
    for index, (s, (error, drift)) in enumerate(zip((3, -3), (first, second)), start=1):
        start = index * 100
        target = s * LEVEL + error
        points += [(start + 41, 0.0), (start + 42, target - drift), (start + 89, target - drift),
                   (start + 99, target), (start + 105, 0.0)]
        table.append(code(index, s, start + 41, start + 99, x=s // 3, y=s - s // 3, carry_in=0))
    return table, waveforms(points)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_gain_error_and_drift_in_both_orders(order):
    pair = [(0.004, 0.0005), (-0.006, -0.002)]
    if order:
        pair.reverse()
    table, wave = share_codes(*pair)
    split = codes.shares(codes.measure(table, wave), wave)
    worst = 2 - order
    print(f"zero {split.zero_code_mv:.3f} mV, gain error {split.gain_error_mv:.3f} mV at {split.gain_error_index}, "
          f"drift {split.drift_mv:.3f} mV at {split.drift_index}")

    # The zero code's 1 mV comes off the full-scale errors, and the drift is read over the last 10 ns
    assert split.zero_code_mv == pytest.approx(1, abs=1e-6)
    assert split.gain_error_index == worst
    assert split.gain_error_mv == pytest.approx(-7, abs=1e-6)
    assert split.drift_index == worst
    assert split.drift_mv == pytest.approx(-2, abs=1e-6)
    assert "gain_error_s = %d" % table[worst]["s"] in split.lines()


def test_shares_without_the_zero_code_fail():
    table, wave = share_codes((0.004, 0.0), (0.0, 0.0))
    figures = codes.measure(table[1:], wave)
    with pytest.raises(CodesError, match=r"\(0, 0, 0\) 0 times"):
        codes.shares(figures, wave)


def run_codes(*arguments, env=None):
    command = [sys.executable, "-m", "karsum.codes", *map(str, arguments)]
    print("running:", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    print(result.stdout, result.stderr)
    return result


def write_ideal_waveforms(path, table):
    """Each code ramps from vref to its level over 10 ns from its edge and holds until the next period."""
    lines = ["time v(sum) v(vref) v(vdd) i(vsup)"]
    points = [(0.0, 0.0)]
    for row in table:
        target = row["s"] * LEVEL
        points += [(row["edge_ns"], 0.0), (row["edge_ns"] + 10, target), (row["sample_ns"] + 1, target)]
    for time, level in points:
        lines.append(f"{time * 1e-9:.9e} {VREF + level:.9e} {VREF:.9e} {VDD:.9e} -1.0e-04")
    path.write_text("\n".join(lines) + "\n")


def test_command_prints_the_figures(tmp_path):
    waves = tmp_path / codes.WAVEFORMS
    write_ideal_waveforms(waves, codes.read_table(TABLE))
    result = run_codes(TABLE, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())

    # The slowest codes are at abs(S) = 3, 10 ns * (1 - 12 mV / 360 mV) into their ramps
    assert float(figures["level_error_mv"]) == pytest.approx(0, abs=1e-4)
    assert float(figures["settling_ns"]) == pytest.approx(10 * (1 - 0.012 / (3 * LEVEL)), abs=1e-3)
    assert abs(int(figures["settling_s"])) == 3
    assert float(figures["supply_ua"]) == pytest.approx(100, abs=1e-6)
    assert (tmp_path / codes.PER_CODE).is_file()


@pytest.mark.parametrize("arguments, message", [
    ([TABLE], "SIGNOFF_DIR is not set"),
    ([CASES / "codes_table_short.csv", "--waveforms", CASES / "codes_waveforms_before_last_sample.txt"],
     "146 codes"),
    ([TABLE, "--waveforms", CASES / "codes_waveforms_absent.txt"], "can't read the waveforms"),
    ([TABLE, "--waveforms", CASES / "codes_waveforms_before_last_sample.txt"], "does not cover"),
    ([], "arguments are required"),
])
def test_command_fails_with_its_reason(arguments, message):
    result = run_codes(*arguments, env={"PATH": ""})
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout, "the command printed figures although it failed"


# Committed table and stimulus

def timing():
    return yaml.safe_load(DESIGN.read_text())["timing"]


def test_committed_table_holds_the_adder_equation():
    with TABLE.open() as stream:
        assert stream.readline().startswith("# generated by python3 benches/sd4_digit_codes_table.py")
        rows = list(csv.DictReader(stream))
    period = timing()["period_ns"]

    # S = X + Y - 4 Ci + Ci-1, with the carry from Z alone
    expected = []
    for x in range(-3, 4):
        for y in range(-3, 4):
            for carry_in_a, carry_in_b in ((0, 0), (0, 1), (1, 1)):
                z = x + y
                carry_out_a, carry_out_b = int(z >= 2), int(z >= -1)
                carry_out = carry_out_a + carry_out_b - 1
                carry_in = carry_in_a + carry_in_b - 1
                start = len(expected) * period
                expected.append({"index": len(expected), "x": x, "y": y, "carry_in_a": carry_in_a,
                                 "carry_in_b": carry_in_b, "carry_in": carry_in, "z": z,
                                 "carry_out_a": carry_out_a, "carry_out_b": carry_out_b, "carry_out": carry_out,
                                 "s": x + y - 4 * carry_out + carry_in,
                                 "edge_ns": start + 40 + 1, "sample_ns": start + period - 1})
    committed = [{key: float(value) if key.endswith("_ns") else int(value) for key, value in row.items()}
                 for row in rows]
    assert len(committed) == 147
    for want, got in zip(expected, committed):
        assert got == want, f"code {want['index']}"
    assert {row["s"] for row in committed} == set(range(-3, 4))


def test_committed_files_equal_a_fresh_run(tmp_path):
    result = subprocess.run([sys.executable, GENERATOR, "--out", tmp_path], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    for committed in (TABLE, STIMULUS):
        assert (tmp_path / committed.name).read_text() == committed.read_text(), \
            f"{committed.name} differs from a fresh run of the generator"


def pwl_sources(text, parameters):
    """Each PWL source of a deck fragment as arrays of (time in s, value), with the parameters put in."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+"):
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)

    def value(token):
        expression = re.sub(r"(\d)n\b", r"\1e-9", token.strip("{}"))
        return eval(expression, {"__builtins__": {}}, dict(parameters))

    sources = {}
    for statement in statements:
        name, node, _, body = statement.split(None, 3)
        tokens = body[len("pwl("):-1].split()
        numbers = [value(token) for token in tokens]
        sources[node] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return sources


def test_stimulus_follows_the_table():
    parameters = {"vdd": VDD, "vmid": VREF, "lvl": LEVEL, "tedge": 0.1e-9}
    sources = pwl_sources(STIMULUS.read_text(), parameters)
    assert sorted(sources) == ["carry_in_a", "carry_in_b", "reset", "x", "y"]
    table = codes.read_table(TABLE)

    def at(node, time_ns):
        times, values = sources[node]
        assert np.all(np.diff(times) > 0), f"{node}'s PWL times do not rise"
        return float(np.interp(time_ns * 1e-9, times, values))

    assert at("reset", 0) == pytest.approx(VDD)
    for row in table:
        start = row["index"] * 100

        # in reset after the inputs return: digits at vref, carry in at the zero code (0, 1)
        held = {"reset": VDD, "x": VREF, "y": VREF, "carry_in_a": 0, "carry_in_b": VDD}
        # just before the edge, and at the sample
        before = {"reset": 0, "x": VREF, "y": VREF, "carry_in_a": 0, "carry_in_b": VDD}
        sampled = {"reset": 0, "x": VREF + row["x"] * LEVEL, "y": VREF + row["y"] * LEVEL,
                   "carry_in_a": row["carry_in_a"] * VDD, "carry_in_b": row["carry_in_b"] * VDD}
        # as reset rises the carry in is back at the zero code, while the digits hold until they return
        risen = dict(sampled, reset=VDD, carry_in_a=0, carry_in_b=VDD)
        for time, levels in ((start + 20, held), (row["edge_ns"] - 0.01, before), (row["edge_ns"] + 0.11, sampled),
                             (row["sample_ns"], sampled), (start + 100.11, risen)):
            for node, level in levels.items():
                assert at(node, time) == pytest.approx(level, abs=1e-9), f"{node} at {time} ns, code {row['index']}"
