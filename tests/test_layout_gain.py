"""Gain of the summing stage from the extracted capacitor array."""

import subprocess
import sys
from pathlib import Path

import pytest

from karsum import layout_gain
from karsum.characterise import library as kit_library
from karsum.description import load_description
from karsum.equations import mim_capacitance_ff
from karsum.summing_amp import size
from simulation import figures_of, ngspice, run_main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "sd4_digit.yaml"
EXTRACTED = ROOT / "build" / "extracted" / "summing_array.spice"
MATCH = CASES / "summing_array_match.spice"
ENDS = ".ends summing_array"

UNIT = mim_capacitance_ff(2.8, 2.8)
TRIM = mim_capacitance_ff(3.25, 3.25)

# Units and wiring of the matching case, in fF
MATCH_CF = 6 * UNIT + 0.36
MATCH_CE = 8 * UNIT + TRIM + 0.29
MATCH_C0_MINUS = 0.084 + 2.10 + 0.31 + 0.02
MATCH_INPUTS = {"x": 15 * UNIT + 0.31, "y": 15 * UNIT + 0.30, "carry_in_a": UNIT + 0.12,
                "carry_in_b": UNIT + 0.11, "carry_out_a_n": 4 * UNIT + 0.23, "carry_out_b_n": 4 * UNIT + 0.22}
MATCH_C0_PLUS = 0.084 + 3.66 + 0.96


@pytest.fixture(scope="module")
def figures():
    print(f"sizing {DESIGN.name}")
    return size(load_description(DESIGN)).figures


def checked(path, figures):
    print(f"checking {path.name}")
    gain, comparison = layout_gain.check(path, figures)
    print("\n".join(layout_gain.table(gain, comparison, figures)))
    for failure in comparison.failures:
        print(f"failure: {failure}")
    return gain, comparison


def refusal(path, *expected):
    print(f"reading {path.name}, which must be refused")
    with pytest.raises(layout_gain.ExtractionError) as caught:
        layout_gain.read_extracted(path)
    print(f"refused: {caught.value}")
    for text in expected:
        assert text in str(caught.value)
    return caught.value


def edited(tmp_path, name, edit):
    # Write a copy of the matching case with its element lines edited
    lines = MATCH.read_text().splitlines()
    path = tmp_path / f"summing_array_{name}.spice"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def with_extra(tmp_path, name, first, second, value_ff):
    def edit(lines):
        index = lines.index(ENDS)
        return lines[:index] + [f"Cextra {first} {second} {value_ff * 1e-15:.6e}"] + lines[index:]
    return edited(tmp_path, name, edit)


def command(*arguments):
    return run_main(layout_gain.main, "layout_gain", *arguments)


# The matching case

def test_matching_case_passes(figures):
    gain, comparison = checked(MATCH, figures)
    assert comparison.failures == []

    # Compare each sum with the case's own unit counts and wiring
    assert gain.cf == pytest.approx(MATCH_CF, rel=1e-9)
    assert gain.ce == pytest.approx(MATCH_CE, rel=1e-9)
    assert gain.c0_minus_array == pytest.approx(MATCH_C0_MINUS, rel=1e-9)
    assert gain.c0_plus_array == pytest.approx(MATCH_C0_PLUS, rel=1e-9)
    for net, value in MATCH_INPUTS.items():
        assert gain.inputs[net] == pytest.approx(value, rel=1e-9), net

    # Recompute ratio and gamma from the same sums
    ratio = (MATCH_CE + MATCH_C0_MINUS + figures["c0_minus_tables_ff"]) / MATCH_CF
    inputs = sum(MATCH_INPUTS.values())
    gamma = inputs / (inputs + MATCH_C0_PLUS + figures["c0_plus_tables_ff"])
    assert gain.ratio == pytest.approx(ratio, rel=1e-9)
    assert gain.gamma == pytest.approx(gamma, rel=1e-9)
    assert comparison.ratio_difference == pytest.approx(ratio - figures["gain_ratio"], abs=1e-12)
    assert comparison.ratio_tolerance == pytest.approx(0.5 * figures["unit_ff"] / figures["cf_ff"], rel=1e-12)
    assert comparison.gamma_tolerance == 0.01


def test_node_order_does_not_matter(tmp_path, figures):
    def swap(lines):
        swapped = []
        for line in lines:
            tokens = line.split()
            if tokens and tokens[0][0] in "XCR":
                tokens[1], tokens[2] = tokens[2], tokens[1]
                line = " ".join(tokens)
            swapped.append(line)
        return swapped

    gain, comparison = checked(edited(tmp_path, "swapped", swap), figures)
    original, _ = checked(MATCH, figures)
    assert gain == original
    assert comparison.failures == []


def test_dummy_units_add_nothing(tmp_path, figures):
    def more_dummies(lines):
        index = lines.index(ENDS)
        return lines[:index] + [f"X{900 + n} vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8" for n in range(5)] \
            + [f"X{910 + n} fg_minus fg_minus sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8" for n in range(2)] \
            + lines[index:]

    gain, _ = checked(edited(tmp_path, "dummies", more_dummies), figures)
    original, _ = checked(MATCH, figures)
    assert gain == original


# Forms that give the same array

def split_feedback_unit(ohms):
    # Put one Cf unit on a piece of fg_minus that a resistor joins to the rest
    def edit(lines):
        old = "X7 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8"
        assert old in lines
        lines = ["X7 fg_minus.n1 sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8" if line == old else line
                 for line in lines]
        index = lines.index(ENDS)
        return lines[:index] + [f"Rw0 fg_minus fg_minus.n1 {ohms}"] + lines[index:]
    return edit


SAME_ARRAY = {
    "scaled_value": lambda lines: [line.replace(" 2.1e-15", " 2.1f") for line in lines],
    "wire_resistance": split_feedback_unit("12.5"),
    "join_at_limit": split_feedback_unit(f"{layout_gain.JOIN_OHMS:g}"),
    "bare_ends": lambda lines: [".ends" if line == ENDS else line for line in lines],
    "upper_case": lambda lines: [line.upper() if line[:1] in "XC" else line for line in lines],
    "blank_lines": lambda lines: [line for pair in zip(lines, [""] * len(lines)) for line in pair],
    "global_card": lambda lines: [lines[0], ".global vss"] + lines[1:],
}


@pytest.mark.parametrize("name", list(SAME_ARRAY))
def test_same_array_in_another_form(tmp_path, figures, name):
    gain, comparison = checked(edited(tmp_path, name, SAME_ARRAY[name]), figures)
    original, _ = checked(MATCH, figures)
    assert gain.inputs == pytest.approx(original.inputs, rel=1e-12)
    for part in ("cf", "ce", "c0_minus_array", "c0_plus_array"):
        assert getattr(gain, part) == pytest.approx(getattr(original, part), rel=1e-12), part
    assert comparison.failures == []


def test_join_just_past_limit_loses_the_unit(tmp_path, figures):
    path = edited(tmp_path, "join_past_limit", split_feedback_unit(f"{layout_gain.JOIN_OHMS * 1.001:g}"))
    gain, comparison = checked(path, figures)
    assert gain.cf == pytest.approx(MATCH_CF - UNIT, rel=1e-9)
    assert len(comparison.failures) == 1 and comparison.failures[0].startswith("ratio ")


def test_ground_and_global_nets_count_as_gate_load(tmp_path, figures):
    edit = in_turn(insert_before(SUBCKT_LINE, ".global shield"),
                   insert_before(ENDS, "Cextra0 fg_plus 0 1e-15", "Cextra1 fg_minus shield 2e-15"))
    gain, _ = checked(edited(tmp_path, "ground", edit), figures)
    assert gain.c0_plus_array == pytest.approx(MATCH_C0_PLUS + 1.0, rel=1e-9)
    assert gain.c0_minus_array == pytest.approx(MATCH_C0_MINUS + 2.0, rel=1e-9)


# One unit more or less

@pytest.mark.parametrize("case, sense", [("ce_plus_unit", 1), ("ce_minus_unit", -1),
                                         ("cf_plus_unit", -1), ("cf_minus_unit", 1)])
def test_one_unit_off_fails(figures, case, sense):
    gain, comparison = checked(CASES / f"summing_array_{case}.spice", figures)
    assert len(comparison.failures) == 1 and comparison.failures[0].startswith("ratio ")
    assert comparison.ratio_difference * sense > comparison.ratio_tolerance

    # Check the step against one unit of Ce or Cf
    original, _ = checked(MATCH, figures)
    if case.startswith("ce"):
        assert gain.ratio - original.ratio == pytest.approx(sense * UNIT / original.cf, rel=1e-9)
    else:
        cf = original.cf - sense * UNIT
        assert gain.ratio == pytest.approx(original.ratio * original.cf / cf, rel=1e-9)


# Each limit, just inside and just past, on both sides

def ratio_extra(figures, margin, side):
    # Wiring on fg_minus to vss that moves the ratio to margin times the tolerance on side
    original, comparison = layout_gain.check(MATCH, figures)
    target = side * margin * comparison.ratio_tolerance + figures["gain_ratio"]
    if side > 0:
        return "fg_minus", "vss", target * original.cf - (original.ce + original.c0_minus_array
                                                          + original.c0_minus_tables)
    return "fg_minus", "sum", (original.ce + original.c0_minus_array + original.c0_minus_tables) / target \
        - original.cf


def gamma_extra(figures, margin, side):
    # Wiring on fg_plus that moves gamma to margin times the tolerance on side
    original, comparison = layout_gain.check(MATCH, figures)
    target = figures["gamma"] * (1 + side * margin * comparison.gamma_tolerance)
    c0 = original.c0_plus_array + original.c0_plus_tables
    if side > 0:
        return "fg_plus", "x", target * c0 / (1 - target) - original.sum_inputs
    return "fg_plus", "vss", original.sum_inputs / target - original.sum_inputs - c0


@pytest.mark.parametrize("figure", ["ratio", "gamma"])
@pytest.mark.parametrize("side", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("margin, passes", [(0.98, True), (1.02, False)], ids=["inside", "past"])
def test_limit(tmp_path, figures, figure, side, margin, passes):
    extra = ratio_extra if figure == "ratio" else gamma_extra
    first, second, value = extra(figures, margin, side)
    assert value > 0
    print(f"adding {value:.3f} fF between {first} and {second}")
    _, comparison = checked(with_extra(tmp_path, f"{figure}_limit", first, second, value), figures)
    difference = comparison.ratio_difference if figure == "ratio" else comparison.gamma_difference
    tolerance = comparison.ratio_tolerance if figure == "ratio" else comparison.gamma_tolerance
    assert difference * side == pytest.approx(margin * tolerance, rel=1e-3)
    if passes:
        assert comparison.failures == []
    else:
        assert len(comparison.failures) == 1 and comparison.failures[0].startswith(f"{figure} ")


def test_both_figures_past_fail_together(tmp_path, figures):
    def both(lines):
        index = lines.index(ENDS)
        return lines[:index] + ["Cextra0 fg_minus vss 2.0e-14", "Cextra1 fg_plus vss 2.0e-14"] + lines[index:]

    _, comparison = checked(edited(tmp_path, "both", both), figures)
    assert [failure.split()[0] for failure in comparison.failures] == ["ratio", "gamma"]


# Inputs that must be refused

@pytest.mark.parametrize("case, expected", [
    ("garbled", "line 80: capacitance '2,1e-15' is not a number"),
    ("negative", "line 80: capacitance -2.1e-15 is negative"),
    ("empty", "is empty"),
])
def test_bad_case_refused(case, expected):
    refusal(CASES / f"summing_array_{case}.spice", expected)


def test_missing_file_refused(tmp_path):
    refusal(tmp_path / "summing_array.spice", "does not exist")


def test_zero_byte_file_refused(tmp_path):
    path = tmp_path / "summing_array.spice"
    path.write_bytes(b"")
    refusal(path, "is empty")


def replace(old, new):
    def edit(lines):
        assert old in lines, old
        return [new if line == old else line for line in lines]
    return edit


def insert_before(marker, *new):
    def edit(lines):
        index = lines.index(marker)
        return lines[:index] + list(new) + lines[index:]
    return edit


def in_turn(*edits):
    def edit(lines):
        for each in edits:
            lines = each(lines)
        return lines
    return edit


UNIT_LINE = "X1 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8"
WIRE_LINE = "Cw12 fg_minus vss 2.1e-15"
SUBCKT_LINE = (".subckt summing_array x y carry_in_a carry_in_b carry_out_a_n carry_out_b_n sum vref fg_plus "
               "fg_minus vss")
TIE_LINE = "Rsubstrate untied_substrate 0 1m"
LOOSE_LINE = "X1 fg_plus net@(12.5,40.2) sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8"

EDITS = {
    "not_a_number": (replace(WIRE_LINE, "Cw12 fg_minus vss nan"), "is not finite"),
    "infinite": (replace(WIRE_LINE, "Cw12 fg_minus vss inf"), "is not finite"),
    "overflow": (replace(WIRE_LINE, "Cw12 fg_minus vss 1e999"), "is not finite"),
    "value_missing": (replace(WIRE_LINE, "Cw12 fg_minus vss"), "needs two nets and a value"),
    "value_with_model": (replace(WIRE_LINE, "Cw12 fg_minus vss cmodel 2.1e-15"), "needs two nets and a value"),
    "unknown_scale": (replace(WIRE_LINE, "Cw12 fg_minus vss 2.1x"), "capacitance '2.1x' is not a number"),
    "resistance_garbled": (replace(TIE_LINE, "Rsubstrate untied_substrate 0 1mm"),
                           "resistance '1mm' is not a number"),
    "resistance_negative": (replace(TIE_LINE, "Rsubstrate untied_substrate 0 -1m"), "resistance -1m is negative"),
    "resistance_missing": (replace(TIE_LINE, "Rsubstrate untied_substrate 0"), "needs two nets and a value"),
    "mim_without_w": (replace(UNIT_LINE, "X1 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8"), "has no w"),
    "mim_without_l": (replace(UNIT_LINE, "X1 fg_plus x sky130_fd_pr__cap_mim_m3_1 w=2.8"), "has no l"),
    "mim_zero_width": (replace(UNIT_LINE, "X1 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=0"), "not above zero"),
    "mim_width_twice": (replace(UNIT_LINE, "X1 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8 w=2.8"),
                        "unexpected MIM parameter"),
    "mim_multiplier": (replace(UNIT_LINE, "X1 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8 m=2"),
                       "unexpected MIM parameter 'm=2'"),
    "mim_garbled_size": (replace(UNIT_LINE, "X1 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8u w=2.8"),
                         "l '2.8u' is not a number"),
    "other_mim_model": (replace(UNIT_LINE, "X1 fg_plus x sky130_fd_pr__cap_mim_m4_2 l=2.8 w=2.8"),
                        "only sky130_fd_pr__cap_mim_m3_1 devices"),
    "transistor": (insert_before(ENDS, "X900 sum fg_minus vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"),
                   "only sky130_fd_pr__cap_mim_m3_1 devices"),
    "inductor": (insert_before(ENDS, "L0 sum vss 1n"), "is not understood"),
    "duplicate_name": (insert_before(ENDS, "Cw12 sum vss 1e-16"), "Cw12 is named twice"),
    "ports_joined": (insert_before(ENDS, "Rtie0 sum vref 1m"),
                     "the ports sum and vref are joined through resistors"),
    "continuation_first": (insert_before(SUBCKT_LINE, "+ l=2.8 w=2.8"), "a continuation line follows no element"),
    "after_ends": (lambda lines: lines + ["Cw99 sum vss 1e-16"], "follows .ends"),
    "second_subckt": (insert_before(ENDS, SUBCKT_LINE), "a second .subckt"),
    "other_cell": (replace(SUBCKT_LINE, SUBCKT_LINE.replace("summing_array", "carry_detector")),
                   "expected .subckt summing_array"),
    "element_before_subckt": (insert_before(SUBCKT_LINE, "Cw99 sum vss 1e-16"), "comes before .subckt"),
    "no_subckt": (lambda lines: [line for line in lines if not line.startswith(".subckt")], "comes before .subckt"),
    "no_ends": (lambda lines: [line for line in lines if line != ENDS], "has no .ends"),
    "ends_other_cell": (replace(ENDS, ".ends carry_detector"), "does not close .subckt summing_array"),
}


@pytest.mark.parametrize("name", list(EDITS))
def test_garbled_line_refused(tmp_path, name):
    edit, expected = EDITS[name]
    refusal(edited(tmp_path, name, edit), expected)


def test_comment_only_file_refused(tmp_path):
    path = edited(tmp_path, "comments", lambda lines: [lines[0], "* nothing else"])
    refusal(path, "is empty")


def without_pairs(gate, nets):
    # Drop every element between gate and nets, with its continuation lines
    def edit(lines):
        kept = []
        dropping = False
        for line in lines:
            tokens = line.split()
            if not line.startswith("+"):
                dropping = line[:1] in "XC" and gate in tokens[1:3] and bool(set(tokens[1:3]) & set(nets))
            if not dropping:
                kept.append(line)
        return kept
    return edit


GAIN_EDITS = {
    "port_missing": (replace(SUBCKT_LINE, SUBCKT_LINE.replace(" vref ", " ")), "lacks the ports vref"),
    "loose_plate": (replace(UNIT_LINE, LOOSE_LINE),
                    "fg_plus couples to net@(12.5,40.2), which is neither a port of summing_array nor ground"),
    "plate_kept_by_float_resistor": (in_turn(replace(UNIT_LINE, LOOSE_LINE),
                                             insert_before(ENDS, "Rfloat1 net@(12.5,40.2) 0 1e15")),
                                     "fg_plus couples to net@(12.5,40.2)"),
    "substrate_left_untied": (lambda lines: [line for line in lines if line != TIE_LINE],
                              "couples to untied_substrate"),
    "no_feedback": (without_pairs("fg_minus", ["sum"]), "no capacitance between fg_minus and sum"),
    "no_inputs": (without_pairs("fg_plus", layout_gain.INPUTS), "no capacitance between fg_plus and the inputs"),
}


@pytest.mark.parametrize("name", list(GAIN_EDITS))
def test_array_without_a_gain_refused(tmp_path, figures, name):
    edit, expected = GAIN_EDITS[name]
    path = edited(tmp_path, name, edit)
    array = layout_gain.read_extracted(path)
    with pytest.raises(layout_gain.ExtractionError) as caught:
        layout_gain.layout_gain(array, figures["c0_plus_tables_ff"], figures["c0_minus_tables_ff"])
    print(f"refused: {caught.value}")
    assert expected in str(caught.value)


# Command line

def test_command_line_exit_status():
    for case, status, last in (("match", 0, "layout_gain: summing_array PASS"),
                               ("ce_plus_unit", 1, "layout_gain: summing_array FAIL (ratio "),
                               ("garbled", 1, "layout_gain: summing_array FAIL (error: ")):
        path = CASES / f"summing_array_{case}.spice"
        arguments = [sys.executable, "-m", "karsum.layout_gain", str(path), "--description", str(DESIGN)]
        print("running", " ".join(arguments))
        result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout, result.stderr)
        assert result.returncode == status
        assert "Traceback" not in result.stderr
        assert result.stdout.splitlines()[-1].startswith(last)


def test_command_line_table(figures):
    status, lines = command(CASES / "summing_array_cf_minus_unit.spice", "--description", DESIGN)
    assert status == 1
    ratio = next(line for line in lines if line.startswith("(Ce + C0-) / Cf"))
    layout, sizing, difference, tolerance = (float(value.rstrip("%")) for value in ratio.split()[-4:])
    assert sizing == pytest.approx(figures["gain_ratio"], abs=1e-4)
    assert difference == pytest.approx(layout - sizing, abs=2e-4)
    assert tolerance == pytest.approx(0.5 * figures["unit_ff"] / figures["cf_ff"], abs=1e-4)
    assert any(line.startswith("Cf, fg_minus to sum") and float(line.split()[-2]) == pytest.approx(
        5 * UNIT + 0.36, abs=0.01) for line in lines)


@pytest.mark.parametrize("arguments", [[], ["a.spice", "b.spice"], ["a.spice", "--unknown"]],
                         ids=["no_input", "two_inputs", "unknown_option"])
def test_command_line_usage_fails(arguments):
    status, lines = command(*arguments)
    assert status == 1
    assert lines[-1].startswith("layout_gain: summing_array FAIL (error: ")


def test_command_line_missing_description(tmp_path):
    status, lines = command(MATCH, "--description", tmp_path / "absent.yaml")
    assert status == 1
    assert lines[-1].startswith("layout_gain: summing_array FAIL (error: ")


# Second simulation of the sums

FREQUENCY = 5e6


def coupling_deck(path, ports):
    # Drive one gate in each copy of the array and hold every other port at 0 V
    lines = [f"* summing_array coupling at {FREQUENCY / 1e6:g} MHz", f".lib {kit_library()} tt",
             f".include {path}"]
    for tag, gate in (("m", "fg_minus"), ("p", "fg_plus")):
        lines.append(f"x{tag} {' '.join(f'{tag}_{port}' for port in ports)} summing_array")
        for port in ports:
            source = "dc 0 ac 1" if port == gate else "0"
            lines.append(f"v{tag}_{port} {tag}_{port} 0 {source}")

    # Turn currents into capacitance, each gate's load being its whole current less the named parts
    scale = f"/ (2 * pi * {FREQUENCY:g}) * 1e15"
    inputs = " + ".join(f"mag(i(vp_{port}))" for port in layout_gain.INPUTS)
    lets = [f"let cf_ff = mag(i(vm_sum)) {scale}", f"let ce_ff = mag(i(vm_vref)) {scale}",
            f"let c0_minus_ff = mag(i(vm_fg_minus)) {scale} - cf_ff - ce_ff",
            f"let inputs_ff = ({inputs}) {scale}",
            f"let c0_plus_ff = mag(i(vp_fg_plus)) {scale} - inputs_ff"]
    names = ["cf_ff", "ce_ff", "c0_minus_ff", "inputs_ff", "c0_plus_ff"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *lets,
              *[f'echo "{name} = $&{name}"' for name in names], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_sums_match_ngspice(tmp_path, figures):
    array = layout_gain.read_extracted(MATCH)
    gain = layout_gain.layout_gain(array, figures["c0_plus_tables_ff"], figures["c0_minus_tables_ff"])
    deck = tmp_path / "coupling.sp"
    deck.write_text(coupling_deck(MATCH, array.ports))
    simulated = figures_of(ngspice(deck, tmp_path))
    print(simulated)

    parsed = {"cf_ff": gain.cf, "ce_ff": gain.ce, "c0_minus_ff": gain.c0_minus_array,
              "inputs_ff": gain.sum_inputs, "c0_plus_ff": gain.c0_plus_array}
    for name, value in parsed.items():
        print(f"{name}: parsed {value:.4f} fF, ngspice {simulated[name]:.4f} fF")
        assert simulated[name] == pytest.approx(value, rel=0.01), name


# The extracted array

def test_extracted_array_matches_sizing(figures):
    assert EXTRACTED.is_file(), (f"{EXTRACTED.relative_to(ROOT)} is missing; "
                                 "signoff extract signoff/sd4_digit.toml summing_array writes it")
    _, comparison = checked(EXTRACTED, figures)
    assert comparison.failures == []
