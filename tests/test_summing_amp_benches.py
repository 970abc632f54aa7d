"""Summing amplifier benches and loop probe."""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from karsum.characterise import CORNERS
from simulation import LOOP_SCRIPT, build_summing_amp, figures_of as shared_figures_of, \
    ngspice as simulation_ngspice, run_loop_script as shared_run_loop_script, tool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
VDD = 1.8

# Bench against sizing, loose enough for the small-signal model and tight enough for a factor of 2
RATIO_RANGE = (0.7, 1.4)
GAIN_TOLERANCE_DB = 6
MARGIN_TOLERANCE_DEG = 15
# Two breaks of the same loop, and Tian's probe against a loop solved exactly
PROBE_AGREEMENT_DEG = 2
KNOWN_LOOP_TOLERANCE_DEG = 0.5
KNOWN_LOOP_GAIN_TOLERANCE = 0.01

FIGURE = re.compile(r"^(\w+) = (.*)$")
NGSPICE_ERROR = re.compile(r"\berror\b|timestep too small|aborted|singular matrix", re.IGNORECASE)


def load_loop_script():
    spec = importlib.util.spec_from_file_location("summing_amp_loop", LOOP_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load_loop_script()


def ngspice(deck, folder):
    log = simulation_ngspice(deck, folder)
    errors = [line for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    assert not errors, f"ngspice reported errors on {deck}:\n" + "\n".join(errors)
    return log


# Figures and their checks

def figures_of(log):
    return shared_figures_of(log, FIGURE)


def figure(figures, name):
    if name not in figures:
        pytest.fail(f"the bench printed no {name}")
    return figures[name]


def ratio_problem(name, measured, predicted, limits=RATIO_RANGE):
    ratio = measured / predicted
    low, high = limits
    print(f"{name}: bench {measured:.4g}, sizing {predicted:.4g}, ratio {ratio:.3f}")
    if not low <= ratio <= high:
        return f"{name} is {measured:.4g} on the bench and {predicted:.4g} in the sizing, ratio {ratio:.3f} " \
               f"outside {low} to {high}"
    return None


def difference_problem(name, measured, predicted, tolerance):
    difference = measured - predicted
    print(f"{name}: bench {measured:.4g}, sizing {predicted:.4g}, difference {difference:+.2f}")
    if abs(difference) > tolerance:
        return f"{name} is {measured:.4g} on the bench and {predicted:.4g} in the sizing, {difference:+.2f} " \
               f"apart, over {tolerance}"
    return None


@pytest.mark.parametrize("measured, problem", [(69.0, True), (71.0, False), (139.0, False), (141.0, True),
                                               (50.0, True), (200.0, True)])
def test_ratio_limits(measured, problem):
    assert (ratio_problem("gbw_mhz", measured, 100.0) is not None) == problem


@pytest.mark.parametrize("measured, tolerance, problem", [
    (73.9, GAIN_TOLERANCE_DB, False), (74.1, GAIN_TOLERANCE_DB, True),
    (62.1, GAIN_TOLERANCE_DB, False), (61.9, GAIN_TOLERANCE_DB, True),
    (74.9, MARGIN_TOLERANCE_DEG, False), (75.1, MARGIN_TOLERANCE_DEG, True),
    (45.1, MARGIN_TOLERANCE_DEG, False), (44.9, MARGIN_TOLERANCE_DEG, True)])
def test_difference_limits(measured, tolerance, problem):
    predicted = 68.0 if tolerance == GAIN_TOLERANCE_DB else 60.0
    assert (difference_problem("figure", measured, predicted, tolerance) is not None) == problem


def test_missing_figure_fails():
    figures = figures_of("gbw_mhz = 72.5\nNote: no gain printed\n")
    assert figure(figures, "gbw_mhz") == 72.5
    with pytest.raises(pytest.fail.Exception, match="printed no gain_mid_db"):
        figure(figures, "gain_mid_db")


@pytest.mark.parametrize("line", ["gain_mid_db = 6x.1", "gain_mid_db = ", "gain_mid_db = nan"])
def test_garbled_figure_fails(line):
    with pytest.raises(pytest.fail.Exception):
        figures_of(f"gbw_mhz = 72.5\n{line}\n")


# Worst of two codes, as the benches pick it

def bench_line(bench, name):
    lines = [line for line in (BENCHES / bench).read_text().splitlines() if line.startswith(f"let {name} = ")]
    assert len(lines) == 1, f"{bench} has {len(lines)} lines that set {name}"
    return lines[0]


@pytest.mark.parametrize("bench, name, parts, values, expected", [
    ("summing_amp_step.sp", "settling_ns", ("high_settling_ns", "low_settling_ns"), (12.5, 20.25), 20.25),
    ("summing_amp_step.sp", "settling_ns", ("high_settling_ns", "low_settling_ns"), (20.25, 12.5), 20.25),
    ("summing_amp_reset.sp", "reset_fg_plus_mv", ("high_fg_plus_mv", "low_fg_plus_mv"), (0.25, -0.75), -0.75),
    ("summing_amp_reset.sp", "reset_fg_plus_mv", ("high_fg_plus_mv", "low_fg_plus_mv"), (-0.75, 0.25), -0.75),
    ("summing_amp_reset.sp", "reset_cf_mv", ("high_cf_mv", "low_cf_mv"), (0.75, -0.25), 0.75),
    ("summing_amp_reset.sp", "reset_cf_mv", ("high_cf_mv", "low_cf_mv"), (-0.25, 0.75), 0.75),
])
def test_bench_picks_the_worst_code(tmp_path, bench, name, parts, values, expected):
    lines = ["* worst of two codes", "vdummy 1 0 1", "rdummy 1 0 1", ".control", "op"]
    lines += [f"let {part} = {value}" for part, value in zip(parts, values)]
    lines += [bench_line(bench, name), f'echo "{name} = $&{name}"', ".endc", ".end", ""]
    deck = tmp_path / "pick.sp"
    deck.write_text("\n".join(lines))
    picked = figure(figures_of(ngspice(deck, tmp_path)), name)
    print(f"{bench}: {name} of {values} is {picked}")
    assert picked == pytest.approx(expected)


# Netlist rewrite of the loop probe

def statements(text):
    return [statement for _, _, statement in loop.logical_lines(text.splitlines())]


def device(text, name):
    found = [statement.split() for statement in statements(text) if statement.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def probe_inside_cell(text):
    lines = statements(text)
    ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[ends - 2:ends]


def test_rewrite_of_a_schematic_netlist():
    text = (CASES / "summing_amp_schematic.spice").read_text()
    probed, moved, driver, note = loop.rewrite(text)
    print(probed)
    assert moved == ["XM1"] and driver == "fg_minus" and note is None
    assert device(probed, "XM1")[1:5] == ["d1", loop.GATE_NODE, "cs", "vss"]
    assert device(probed, "XM2")[2] == "fg_plus"
    assert device(probed, "XMSW2N")[1] == "fg_minus" and device(probed, "XMSW2P")[1] == "fg_minus"
    assert device(probed, "XMBIAS")[2] == "fg_minus_bias"
    assert probe_inside_cell(probed) == [f"{loop.VOLTAGE_SOURCE} fg_minus {loop.GATE_NODE} dc 0 ac 1",
                                         f"{loop.CURRENT_SOURCE} 0 {loop.GATE_NODE} dc 0 ac 0"]
    assert len(probed.splitlines()) == len(text.splitlines()) + 2


def test_rewrite_of_an_extracted_netlist():
    text = (CASES / "summing_amp_extracted.spice").read_text()
    probed, moved, driver, note = loop.rewrite(text)
    print(probed)
    assert moved == ["X1", "X2", "X3", "X4"] and driver == "fg_minus" and note is None
    for name in moved:
        assert device(probed, name)[2] == loop.GATE_NODE
        assert "w=5" in device(probed, name) and "l=0.5" in device(probed, name)
    assert device(probed, "X5")[2] == "fg_plus"
    assert device(probed, "X6")[1] == "fg_minus"
    assert device(probed, "C0")[1] == "fg_minus" and device(probed, "C1")[1] == "fg_minus"
    assert probe_inside_cell(probed)[0].split()[1:3] == ["fg_minus", loop.GATE_NODE]


def test_rewrite_of_a_split_net():
    text = (CASES / "summing_amp_extracted_rc.spice").read_text()
    probed, moved, driver, note = loop.rewrite(text)
    print(probed)
    print(note)
    assert moved == ["X1", "X2", "X3", "X4"]
    assert driver == "fg_minus__2", "the probe must sit on the piece that carries most gates"
    assert note and "fg_minus__2" in note and "fg_minus__3" in note
    for name in moved:
        assert device(probed, name)[2] == loop.GATE_NODE
    assert device(probed, "X5")[2] == "fg_plus__1"
    assert device(probed, "X6")[1] == "fg_minus__1"
    for name, ends in (("R0", ["fg_minus", "fg_minus__1"]), ("R1", ["fg_minus__1", "fg_minus__2"]),
                       ("R2", ["fg_minus__2", "fg_minus__3"])):
        assert device(probed, name)[1:3] == ends
    assert probe_inside_cell(probed)[0].split()[1:3] == ["fg_minus__2", loop.GATE_NODE]


@pytest.mark.parametrize("node, piece", [("fg_minus", True), ("FG_MINUS", True), ("fg_minus__12", True),
                                         ("fg_minus_bias", False), ("fg_minus2", False), ("fg_plus", False),
                                         ("xm1_fg_minus", False)])
def test_pieces_of_the_inverting_input(node, piece):
    assert loop.is_piece(node) == piece


def test_rewrite_refuses_a_netlist_without_the_gate():
    with pytest.raises(loop.LoopError, match="no transistor in summing_amp has its gate on fg_minus"):
        loop.rewrite((CASES / "summing_amp_no_gate.spice").read_text())


def test_rewrite_refuses_a_netlist_without_the_cell():
    text = (CASES / "summing_amp_schematic.spice").read_text().replace(".subckt summing_amp ", ".subckt other_amp ")
    with pytest.raises(loop.LoopError, match="no subcircuit summing_amp"):
        loop.rewrite(text)


# Reading the probe runs and finding the crossing

def write_rows(path, rows):
    path.write_text("frequency v(a) v(a) v(b) v(b)\n" + "\n".join(" ".join(str(value) for value in row)
                                                                for row in rows) + "\n")


def test_probe_readings_parse(tmp_path):
    path = tmp_path / "voltage.txt"
    write_rows(path, [[1e3, 1.0, 0.0, -0.01, 0.0], [2e3, 1.0, -0.1, -0.01, 0.001], [4e3, 0.9, -0.2, -0.02, 0.0]])
    frequency, (first, second) = loop.read_complex(path, 2)
    assert list(frequency) == [1e3, 2e3, 4e3]
    assert first[1] == complex(1.0, -0.1) and second[1] == complex(-0.01, 0.001)


@pytest.mark.parametrize("rows, message", [
    ([[1e3, 1.0, 0.0, -0.01, 0.0], [2e3, 1.0, "x", -0.01, 0.0], [4e3, 1.0, 0.0, -0.01, 0.0]], "unparsed"),
    ([[1e3, 1.0, 0.0, -0.01, 0.0], [2e3, 1.0, 0.0, -0.01], [4e3, 1.0, 0.0, -0.01, 0.0]], "expected 5"),
    ([[1e3, 1.0, 0.0, -0.01, 0.0], [2e3, "nan", 0.0, -0.01, 0.0], [4e3, 1.0, 0.0, -0.01, 0.0]], "expected 5"),
    ([[1e3, 1.0, 0.0, -0.01, 0.0], [1e3, 1.0, 0.0, -0.01, 0.0], [4e3, 1.0, 0.0, -0.01, 0.0]], "do not rise"),
    ([[1e3, 1.0, 0.0, -0.01, 0.0]], "too few"),
])
def test_garbled_probe_readings_fail(tmp_path, rows, message):
    path = tmp_path / "voltage.txt"
    write_rows(path, rows)
    with pytest.raises(loop.LoopError, match=message):
        loop.read_complex(path, 2)


def test_missing_probe_readings_fail(tmp_path):
    with pytest.raises(loop.LoopError, match="wrote no current.txt"):
        loop.read_complex(tmp_path / "current.txt", 1)


def two_pole(frequency, gain=1000.0, first=1e4, second=3e7):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_crossing_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 281)
    (crossing, margin), = loop.crossings(frequency, two_pole(frequency))

    # Solve |T| = 1 of the same loop on its own
    low, high = 1e5, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(np.angle(two_pole(low)))
    print(f"crossing {crossing / 1e6:.3f} MHz against {low / 1e6:.3f} MHz, margin {margin:.2f} against {expected:.2f}")
    assert crossing == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("scale, message", [(1e-4, "does not cross unity"), (-1, "not negative feedback")])
def test_loop_that_cannot_be_judged_fails(scale, message):
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(loop.LoopError, match=message):
        loop.crossings(frequency, scale * two_pole(frequency))


def test_loop_above_unity_everywhere_fails():
    frequency = np.logspace(3, 6, 121)
    with pytest.raises(loop.LoopError, match="stays above 1"):
        loop.crossings(frequency, two_pole(frequency))


def test_every_crossing_is_found():
    # A gain that falls through unity, rises above it and falls again
    frequency = np.logspace(3, 10, 281)
    magnitude = np.interp(np.log10(frequency), [3, 6, 7, 8, 10], [100, 0.5, 2, 0.5, 0.01])
    phase = np.interp(np.log10(frequency), [3, 10], [0, -170])
    found = loop.crossings(frequency, magnitude * np.exp(1j * np.radians(phase)))
    print(found)
    assert len(found) == 2
    assert found[0][0] < 1e6 < 1e7 < found[1][0] < 1e8


@pytest.mark.parametrize("found", [[(1e6, 50.0), (1e8, 30.0)], [(1e8, 30.0), (1e6, 50.0)]])
def test_worst_crossing_is_the_least_margin(found):
    assert loop.worst_crossing(found) == (1e8, 30.0)


# Tian's probe on a loop whose gain is known

KNOWN_LOOP = {"gain": 200.0, "r1": 1e3, "c1": 1.59e-9, "ro": 10e3, "rg": 20e3, "cg": 0.5e-12, "cd": 1e-12}


def known_loop_gain(frequency):
    values = KNOWN_LOOP
    s = 2j * math.pi * frequency
    node = 1 / (1 / values["rg"] + s * (values["cg"] + values["cd"]))
    return values["gain"] / (1 + s * values["r1"] * values["c1"]) * node / (node + values["ro"])


def test_tian_probe_on_a_known_loop(tmp_path):
    # Inverting amplifier with a pole, output resistance into a capacitor, and a loaded input
    values = KNOWN_LOOP
    lines = ["* loop of known gain for the Tian probe",
             f"e1 a 0 g 0 {-values['gain']}",
             f"r1 a b {values['r1']}",
             f"c1 b 0 {values['c1']}",
             "e2 c 0 b 0 1",
             f"ro c d {values['ro']}",
             f"cd d 0 {values['cd']}",
             f"rg g 0 {values['rg']}",
             f"cg g 0 {values['cg']}"]
    lines += loop.probe_elements("d", "g", "vloop_probe", "iloop_probe")
    deck = tmp_path / "known.sp"
    deck.write_text("\n".join(lines) + "\n" + loop.control_block("d", "g", "vloop_probe", "iloop_probe"))
    tool("ngspice")
    loop.run_ngspice(deck, tmp_path)
    frequency, measured = loop.loop_gain(tmp_path)
    (crossing, margin), = loop.crossings(frequency, measured)

    # Compare with the loop solved in closed form
    low, high = 1e5, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(known_loop_gain(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(np.angle(known_loop_gain(low)))
    print(f"T at {frequency[0]:g} Hz: {abs(measured[0]):.2f}, closed form {abs(known_loop_gain(frequency[0])):.2f}")
    print(f"unity at {crossing / 1e6:.3f} MHz with {margin:.2f} degrees, closed form {low / 1e6:.3f} MHz "
          f"with {expected:.2f} degrees")
    assert abs(measured[0]) == pytest.approx(abs(known_loop_gain(frequency[0])), rel=KNOWN_LOOP_GAIN_TOLERANCE)
    assert crossing == pytest.approx(low, rel=0.02)
    assert abs(margin - expected) <= KNOWN_LOOP_TOLERANCE_DEG


# Benches on the schematic at tt

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_summing_amp(tmp_path_factory.mktemp("summing_amp"))


def models(built, corner="tt"):
    process, temperature = {name: (process, temperature) for name, process, temperature in CORNERS}[corner]
    return f".lib {built['library']} {process}\n.param vdd={VDD}\n.temp {temperature}\n"


def run_bench(built, bench, name):
    folder = built["folder"] / name
    folder.mkdir()
    body = (BENCHES / bench).read_text().split("\n", 1)[1]
    assert "$ROOT" in body, f"{bench} does not include the capacitor network from $ROOT"
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {bench} at tt\n{models(built)}.include {built['netlist']}\n"
                    + body.replace("$ROOT", str(built["folder"])))
    return figures_of(ngspice(deck, folder))


def run_loop_script(built, netlist, name):
    result = shared_run_loop_script(built, netlist, built["folder"] / name, f"* loop probe at tt\n{models(built)}")
    print(result.stdout)
    print(result.stderr)
    return result


@pytest.fixture(scope="module")
def loop_figures(built):
    result = run_loop_script(built, built["netlist"], "loop")
    assert result.returncode == 0, f"the loop script failed:\n{result.stderr}"
    return figures_of(result.stdout)


def test_open_loop_matches_the_sizing(built):
    figures = run_bench(built, "summing_amp_open_loop.sp", "open_loop")
    predicted = built["figures"]
    problems = [ratio_problem("gbw_mhz", figure(figures, "gbw_mhz"), predicted["gbw_mhz"]),
                difference_problem("open-loop gain at the rest point (dB)", figure(figures, "gain_mid_db"),
                                   predicted["open_loop_gain_db"], GAIN_TOLERANCE_DB)]
    problems = [problem for problem in problems if problem]
    assert not problems, "; ".join(problems)


def test_supply_matches_the_sizing(built):
    figures = run_bench(built, "summing_amp_step.sp", "step")
    problem = ratio_problem("supply_ua", figure(figures, "supply_ua"), built["figures"]["supply_ua"])
    assert problem is None, problem


def test_phase_margins_match_the_sizing(built, loop_figures):
    predicted = built["figures"]
    problems = [difference_problem(f"{mode} phase margin (deg)", figure(loop_figures, f"pm_{mode}_deg"),
                                   predicted[f"{mode}_pm_deg"], MARGIN_TOLERANCE_DEG)
                for mode in ("reset", "evaluation")]
    problems = [problem for problem in problems if problem]
    assert not problems, "; ".join(problems)


def test_gate_probe_agrees_with_a_probe_at_sum(built, loop_figures):
    # Break the evaluation loop at the cell's output, between sum and the network with its load
    folder = built["folder"] / "sum_probe"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(f"* sum probe at tt\n{models(built)}")
    text = loop.bench("evaluation", header, built["netlist"], built["network"])
    instance = f"xdut {' '.join(loop.PORTS)} {loop.CELL}"
    assert instance in text, "the loop bench no longer instantiates the cell as expected"
    text = text.replace(instance, instance.replace(" sum ", " sum_cell "))
    text += "\n".join(loop.probe_elements("sum_cell", "sum", "vloop_probe", "iloop_probe")) + "\n"
    deck = folder / "sum_probe.sp"
    deck.write_text(text + loop.control_block("sum_cell", "sum", "vloop_probe", "iloop_probe"))
    loop.run_ngspice(deck, folder)
    crossing, margin = loop.worst_crossing(loop.crossings(*loop.loop_gain(folder)))

    gate_margin = figure(loop_figures, "pm_evaluation_deg")
    gate_crossing = figure(loop_figures, "ugf_evaluation_mhz")
    print(f"evaluation loop: probe at M1's gate {gate_margin:.2f} degrees at {gate_crossing:.2f} MHz, "
          f"probe at sum {margin:.2f} degrees at {crossing / 1e6:.2f} MHz")
    assert abs(gate_margin - margin) <= PROBE_AGREEMENT_DEG, \
        f"the two breaks of the evaluation loop differ by {gate_margin - margin:+.2f} degrees"


# Failures of the loop script

def test_loop_script_fails_without_the_gate(built):
    result = run_loop_script(built, CASES / "summing_amp_no_gate.spice", "no_gate")
    assert result.returncode != 0
    assert "no transistor in summing_amp has its gate on fg_minus" in result.stderr
    assert not figures_of(result.stdout), "the loop script printed figures although it failed"


def test_loop_script_fails_when_ngspice_fails(built):
    result = run_loop_script(built, CASES / "summing_amp_unknown_model.spice", "unknown_model")
    assert result.returncode != 0
    assert "ngspice" in result.stderr and "Error" in result.stderr
    assert not figures_of(result.stdout), "the loop script printed figures although it failed"
