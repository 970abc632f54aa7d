"""Gain of the summing stage from the extracted digit."""

import subprocess
import sys
import time
from pathlib import Path

import pytest

from karsum import layout_gain
from karsum.characterise import library as kit_library
from karsum.equations import mim_capacitance_ff
from simulation import figures_of, ngspice, run, run_main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "sd4_digit.yaml"
EXTRACTED = ROOT / "build" / "extracted" / "sd4_digit.spice"
CASE_DESIGN = CASES / "layout_gain_digit.yaml"
MATCH = CASES / "layout_gain_digit.spice"
CELL = "sd4_digit"
ENDS = ".ends sd4_digit"

UNIT = mim_capacitance_ff(2.8, 2.8)
TRIM = mim_capacitance_ff(3.32, 3.32)

# Units and wiring of the matching case, in fF
MATCH_CF_WIRING = 8.35
MATCH_CF = 6 * UNIT + MATCH_CF_WIRING
MATCH_CE = 7 * UNIT + TRIM
MATCH_C0_MINUS = 33.9 + 1.02 + 10.85 + 0.30 + 0.16 + 0.27 + 0.13 + 0.93 + 0.79 + 0.36 + 0.19 + 0.22
MATCH_INPUTS = {"x": 15 * UNIT + 18.0, "y": 15 * UNIT + 18.06, "carry_in_a": UNIT + 1.1,
                "carry_in_b": UNIT + 1.23, "carry_out_a_n": 4 * UNIT + 4.84, "carry_out_b_n": 4 * UNIT + 4.69}
MATCH_INPUTS_WIRING = 18.0 + 18.06 + 1.1 + 1.23 + 4.84 + 4.69
MATCH_C0_PLUS = 29.4 + 5.8 + 1.02 + 2.77 + 0.87 + 0.85 + 0.72 + 0.70 + 1.81 + 0.035 + 0.002

UNIT_LINE = "X10 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8"
CF_LINE = "X2 fg_minus sum sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8"
CE_LINE = "X5 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8"
TRIM_LINE = "X32 fg_minus vref sky130_fd_pr__cap_mim_m3_1 l=3.32 w=3.32"
WIRE_LINE = "Cw12 fg_minus vss 3.39e-14"
SUBCKT_LINE = ".subckt sd4_digit x y carry_in_a carry_in_b carry_out_a carry_out_b sum reset vref ibias vdd vss"
TIE_LINE = "Rsubstrate untied_substrate 0 1m"
LOOSE_LINE = "X10 fg_plus net@(12.5,40.2) sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8"


@pytest.fixture(scope="module")
def case_sizing():
    print(f"sizing {CASE_DESIGN.name}")
    return layout_gain.sizing_of(CASE_DESIGN)


@pytest.fixture(scope="module")
def figures(case_sizing):
    return case_sizing[1]


@pytest.fixture(scope="module")
def sized_array(case_sizing):
    return case_sizing[2]


def checked(path, figures):
    print(f"checking {path.name}")
    gain, comparison = layout_gain.check(path, figures, CELL)
    print("\n".join(layout_gain.table(gain, comparison, figures)))
    for failure in comparison.failures:
        print(f"failure: {failure}")
    return gain, comparison


def refusal(path, *expected):
    print(f"reading {path.name}, which must be refused")
    with pytest.raises(layout_gain.ExtractionError) as caught:
        layout_gain.read_extracted(path, CELL)
    print(f"refused: {caught.value}")
    for text in expected:
        assert text in str(caught.value)
    return caught.value


def edited(tmp_path, name, edit):
    # Write a copy of the matching case with its element lines edited
    lines = MATCH.read_text().splitlines()
    path = tmp_path / f"layout_gain_{name}.spice"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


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


def dropped(old):
    def edit(lines):
        assert old in lines, old
        return [line for line in lines if line != old]
    return edit


def in_turn(*edits):
    def edit(lines):
        for each in edits:
            lines = each(lines)
        return lines
    return edit


def with_extra(tmp_path, name, first, second, value_ff):
    return edited(tmp_path, name, insert_before(ENDS, f"Cextra {first} {second} {value_ff * 1e-15:.6e}"))


def command(*arguments):
    return run_main(layout_gain.main, "layout_gain", *arguments)


# The matching case

def test_matching_case_passes(figures):
    gain, comparison = checked(MATCH, figures)
    assert comparison.failures == []

    # Compare each sum with the case's own unit counts and wiring
    assert gain.cf == pytest.approx(MATCH_CF, rel=1e-9)
    assert gain.cf_wiring == pytest.approx(MATCH_CF_WIRING, rel=1e-9)
    assert gain.ce == pytest.approx(MATCH_CE, rel=1e-9)
    assert gain.c0_minus_array == pytest.approx(MATCH_C0_MINUS, rel=1e-9)
    assert gain.c0_plus_array == pytest.approx(MATCH_C0_PLUS, rel=1e-9)
    assert gain.inputs_wiring == pytest.approx(MATCH_INPUTS_WIRING, rel=1e-9)
    for net, value in MATCH_INPUTS.items():
        assert gain.inputs[net] == pytest.approx(value, rel=1e-9), net

    # Recompute ratio and gamma from the same sums
    ratio = (MATCH_CE + MATCH_C0_MINUS + figures["c0_minus_tables_ff"]) / MATCH_CF
    inputs = sum(MATCH_INPUTS.values())
    gamma = inputs / (inputs + MATCH_C0_PLUS + figures["c0_plus_tables_ff"])
    assert gain.ratio == pytest.approx(ratio, rel=1e-9)
    assert gain.gamma == pytest.approx(gamma, rel=1e-9)
    assert comparison.ratio_difference == pytest.approx(ratio - figures["gain_ratio"], abs=1e-12)
    assert comparison.gamma_tolerance == 0.01

    # Check half a unit over the sized Cf with its wiring, 17.405 / 2 / (104.43 + 8.35)
    assert comparison.ratio_tolerance == pytest.approx(0.07716, abs=1e-5)


def test_split_is_the_sizing_split(figures):
    # The case's annotation gives its wiring to the sizing, so every part must come back to 4 decimals
    gain, _ = checked(MATCH, figures)
    inputs = figures["gamma"] / (1 - figures["gamma"]) * figures["c0_plus_ff"]
    pairs = [
        ("Cf", gain.cf, figures["cf_ff"] + figures["cf_wiring_ff"]),
        ("Cf wiring", gain.cf_wiring, figures["cf_wiring_ff"]),
        ("Ce", gain.ce, figures["ce_drawn_ff"]),
        ("C0- of the layout", gain.c0_minus_array, figures["c0_minus_ff"] - figures["c0_minus_tables_ff"]),
        ("sum(Cin)", gain.sum_inputs, inputs),
        ("inputs wiring", gain.inputs_wiring, figures["inputs_wiring_ff"]),
        ("C0+ of the layout", gain.c0_plus_array, figures["c0_plus_ff"] - figures["c0_plus_tables_ff"]),
    ]
    for name, layout, sizing in pairs:
        print(f"{name}: layout {layout:.4f} fF, sizing {sizing:.4f} fF")
        assert layout == pytest.approx(sizing, abs=2e-3), name


def test_units_match_the_sized_array(sized_array):
    array = layout_gain.read_extracted(MATCH, CELL)
    sized = layout_gain.sized_units(sized_array)
    print(dict(sized))
    assert sized[("fg_plus", "x", 2.8, 2.8)] == 15
    assert sized[("fg_plus", "carry_out_b_n", 2.8, 2.8)] == 4
    assert sized[("fg_minus", "sum", 2.8, 2.8)] == 6
    assert sized[("fg_minus", "vref", 2.8, 2.8)] == 7
    assert sized[("fg_minus", "vref", 3.32, 3.32)] == 1
    assert sum(sized.values()) == 54
    assert layout_gain.unit_differences(array.units, sized) == []
    assert array.other_mims == 10 and array.devices == 24


def swap_nets(kinds):
    def edit(lines):
        swapped = []
        for line in lines:
            tokens = line.split()
            if tokens and tokens[0][0] in kinds:
                tokens[1], tokens[2] = tokens[2], tokens[1]
                line = " ".join(tokens)
            swapped.append(line)
        return swapped
    return edit


def test_node_order_of_wiring_does_not_matter(tmp_path, figures):
    gain, comparison = checked(edited(tmp_path, "swapped", swap_nets("CR")), figures)
    original, _ = checked(MATCH, figures)
    assert gain == original
    assert comparison.failures == []


def test_dummy_units_add_nothing(tmp_path, figures):
    dummies = [f"X{900 + n} vss vss sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8" for n in range(5)] \
        + [f"X{910 + n} fg_minus fg_minus sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8" for n in range(2)]
    path = edited(tmp_path, "dummies", insert_before(ENDS, *dummies))
    gain, _ = checked(path, figures)
    original, _ = checked(MATCH, figures)
    assert gain == original
    assert layout_gain.read_extracted(path, CELL).units == layout_gain.read_extracted(MATCH, CELL).units


def test_other_cells_add_nothing(tmp_path, figures):
    # MIMs of the detector and the amplifier, and more devices on the gates
    others = ["X900 xdetector_fg_b x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8",
              "X901 xamp_cz sum sky130_fd_pr__cap_mim_m3_1 l=15.18 w=15.18",
              "X902 xamp_cs fg_plus xamp_o1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5",
              "X903 xamp_cs fg_minus xamp_d1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5",
              "X904 vref xamp_cz vss sky130_fd_pr__res_high_po_0p35 l=5.85"]
    path = edited(tmp_path, "others", insert_before(ENDS, *others))
    gain, _ = checked(path, figures)
    original, _ = checked(MATCH, figures)
    assert gain == original
    array = layout_gain.read_extracted(path, CELL)
    assert array.units == layout_gain.read_extracted(MATCH, CELL).units
    assert array.other_mims == 12 and array.devices == 27


# Forms that give the same digit

def split_feedback_unit(ohms):
    # Put one Cf unit on a piece of fg_minus that a resistor joins to the rest
    return in_turn(replace(CF_LINE, CF_LINE.replace("fg_minus", "fg_minus.n1")),
                   insert_before(ENDS, f"Rw0 fg_minus fg_minus.n1 {ohms}"))


SAME_DIGIT = {
    "scaled_value": lambda lines: [line.replace(" 3.39e-14", " 33.9f").replace(" 8.35e-15", " 8.35f")
                                   for line in lines],
    "wire_resistance": split_feedback_unit("12.5"),
    "join_at_limit": split_feedback_unit(f"{layout_gain.JOIN_OHMS:g}"),
    "bare_ends": replace(ENDS, ".ends"),
    "upper_case": lambda lines: [line.upper() if line[:1] in "XC" else line for line in lines],
    "blank_lines": lambda lines: [line for pair in zip(lines, [""] * len(lines)) for line in pair],
    "global_card": lambda lines: [lines[0], ".global vss"] + lines[1:],
}


@pytest.mark.parametrize("name", list(SAME_DIGIT))
def test_same_digit_in_another_form(tmp_path, figures, name):
    gain, comparison = checked(edited(tmp_path, name, SAME_DIGIT[name]), figures)
    original, _ = checked(MATCH, figures)
    assert gain.inputs == pytest.approx(original.inputs, rel=1e-12)
    for part in ("cf", "cf_wiring", "ce", "c0_minus_array", "inputs_wiring", "c0_plus_array"):
        assert getattr(gain, part) == pytest.approx(getattr(original, part), rel=1e-12), part
    assert comparison.failures == []


def test_join_just_past_limit_loses_the_unit(tmp_path, figures):
    path = edited(tmp_path, "join_past_limit", split_feedback_unit(f"{layout_gain.JOIN_OHMS * 1.001:g}"))
    gain, comparison = checked(path, figures)
    assert gain.cf == pytest.approx(MATCH_CF - UNIT, rel=1e-9)
    assert len(comparison.failures) == 1 and comparison.failures[0].startswith("ratio ")


def test_ground_and_global_nets_count_as_gate_load(tmp_path, figures):
    edit = in_turn(insert_before(SUBCKT_LINE, ".global shield"),
                   insert_before(ENDS, "Cextra0 fg_plus 0 1e-15", "Cextra1 fg_minus shield 2e-15",
                                 "Cextra2 fg_plus untied_substrate 5e-16", TIE_LINE))
    gain, _ = checked(edited(tmp_path, "ground", edit), figures)
    assert gain.c0_plus_array == pytest.approx(MATCH_C0_PLUS + 1.5, rel=1e-9)
    assert gain.c0_minus_array == pytest.approx(MATCH_C0_MINUS + 2.0, rel=1e-9)


def test_wiring_to_vref_is_load_and_a_unit_to_vss_is_not_ce(tmp_path, figures):
    # Both sit in the ratio's numerator, but only units to vref are the sizing's Ce
    edit = in_turn(replace(CE_LINE, CE_LINE.replace(" vref ", " vss ")),
                   insert_before(ENDS, "Cextra0 fg_minus vref 1e-15"))
    gain, _ = checked(edited(tmp_path, "vref", edit), figures)
    assert gain.ce == pytest.approx(MATCH_CE - UNIT, rel=1e-9)
    assert gain.c0_minus_array == pytest.approx(MATCH_C0_MINUS + UNIT + 1.0, rel=1e-9)


# One unit more or less

# Each edit, the sense of the ratio's step, and the units left on fg_minus to vref or sum
ONE_UNIT = {
    "ce_plus_unit": (insert_before(ENDS, CE_LINE.replace("X5 ", "X900 ")), 1, "vref", 8),
    "ce_minus_unit": (dropped(CE_LINE), -1, "vref", 6),
    "cf_plus_unit": (insert_before(ENDS, CF_LINE.replace("X2 ", "X900 ")), -1, "sum", 7),
    "cf_minus_unit": (dropped(CF_LINE), 1, "sum", 5),
}


@pytest.mark.parametrize("case", list(ONE_UNIT))
def test_one_unit_off_fails(tmp_path, figures, sized_array, case):
    edit, sense, net, count = ONE_UNIT[case]
    path = edited(tmp_path, case, edit)
    gain, comparison = checked(path, figures)
    assert len(comparison.failures) == 1 and comparison.failures[0].startswith("ratio ")
    assert comparison.ratio_difference * sense > comparison.ratio_tolerance

    # Check the step against one unit of Ce or Cf
    original, _ = checked(MATCH, figures)
    if case.startswith("ce"):
        assert gain.ratio - original.ratio == pytest.approx(sense * UNIT / original.cf, rel=1e-9)
    else:
        cf = original.cf - sense * UNIT
        assert gain.ratio == pytest.approx(original.ratio * original.cf / cf, rel=1e-9)

    # Check that the unit count finds the same unit
    differences = layout_gain.unit_differences(layout_gain.read_extracted(path, CELL).units,
                                               layout_gain.sized_units(sized_array))
    print(differences)
    sized = 7 if net == "vref" else 6
    assert differences == [f"fg_minus to {net} has {count} MIMs of 2.8 x 2.8 um against the sizing's {sized}"]


# Unit counts

UNIT_EDITS = {
    "trim_one_step_larger": (replace(TRIM_LINE, TRIM_LINE.replace("3.32", "3.325")),
                             ["fg_minus to vref has 0 MIMs of 3.32 x 3.32 um against the sizing's 1",
                              "fg_minus to vref has 1 MIMs of 3.325 x 3.325 um against the sizing's 0"]),
    "trim_missing": (dropped(TRIM_LINE), ["fg_minus to vref has 0 MIMs of 3.32 x 3.32 um against the sizing's 1"]),
    "x_unit_on_carry_in": (replace(UNIT_LINE, UNIT_LINE.replace(" x ", " carry_in_a ")),
                           ["fg_plus to carry_in_a has 2 MIMs of 2.8 x 2.8 um against the sizing's 1",
                            "fg_plus to x has 14 MIMs of 2.8 x 2.8 um against the sizing's 15"]),
    "unit_between_gates": (insert_before(ENDS, "X900 fg_plus fg_minus sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8"),
                           ["fg_plus to fg_minus has 1 MIMs of 2.8 x 2.8 um against the sizing's 0"]),
}


@pytest.mark.parametrize("name", list(UNIT_EDITS))
def test_unit_count_off_is_found(tmp_path, sized_array, name):
    edit, expected = UNIT_EDITS[name]
    array = layout_gain.read_extracted(edited(tmp_path, name, edit), CELL)
    differences = layout_gain.unit_differences(array.units, layout_gain.sized_units(sized_array))
    print(differences)
    assert differences == expected


def test_x_and_carry_in_exchanged_pass_the_gain_but_not_the_count(tmp_path, figures, sized_array):
    # Exchanging the nets of all 15 x units and the one carry_in_a unit leaves sum(Cin) and gamma alone
    def exchange(lines):
        swap = {"x": "carry_in_a", "carry_in_a": "x"}
        out = []
        for line in lines:
            tokens = line.split()
            if line.startswith("X") and tokens[1] == "fg_plus" and tokens[2] in swap:
                tokens[2] = swap[tokens[2]]
                line = " ".join(tokens)
            out.append(line)
        return out

    path = edited(tmp_path, "exchanged", exchange)
    _, comparison = checked(path, figures)
    assert comparison.failures == []
    differences = layout_gain.unit_differences(layout_gain.read_extracted(path, CELL).units,
                                               layout_gain.sized_units(sized_array))
    print(differences)
    assert len(differences) == 2


# Each limit, just inside and just past, on both sides

def ratio_extra(figures, margin, side):
    # Wiring on fg_minus that moves the ratio to margin times the tolerance on side
    original, comparison = layout_gain.check(MATCH, figures, CELL)
    target = side * margin * comparison.ratio_tolerance + figures["gain_ratio"]
    numerator = original.ce + original.c0_minus_array + original.c0_minus_tables
    if side > 0:
        return "fg_minus", "vss", target * original.cf - numerator
    return "fg_minus", "sum", numerator / target - original.cf


def gamma_extra(figures, margin, side):
    # Wiring on fg_plus that moves gamma to margin times the tolerance on side
    original, comparison = layout_gain.check(MATCH, figures, CELL)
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
    edit = insert_before(ENDS, "Cextra0 fg_minus vss 2.0e-14", "Cextra1 fg_plus vss 2.0e-14")
    _, comparison = checked(edited(tmp_path, "both", edit), figures)
    assert [failure.split()[0] for failure in comparison.failures] == ["ratio", "gamma"]


# Inputs that must be refused

def test_missing_file_refused(tmp_path):
    refusal(tmp_path / "sd4_digit.spice", "does not exist")


def test_zero_byte_file_refused(tmp_path):
    path = tmp_path / "sd4_digit.spice"
    path.write_bytes(b"")
    refusal(path, "is empty")


def test_comment_only_file_refused(tmp_path):
    refusal(edited(tmp_path, "comments", lambda lines: [lines[0], "* nothing else"]), "is empty")


EDITS = {
    "garbled": (replace(WIRE_LINE, "Cw12 fg_minus vss 3,39e-14"), "line 105: capacitance '3,39e-14' is not a number"),
    "negative": (replace(WIRE_LINE, "Cw12 fg_minus vss -3.39e-14"), "line 105: capacitance -3.39e-14 is negative"),
    "not_a_number": (replace(WIRE_LINE, "Cw12 fg_minus vss nan"), "is not finite"),
    "infinite": (replace(WIRE_LINE, "Cw12 fg_minus vss inf"), "is not finite"),
    "overflow": (replace(WIRE_LINE, "Cw12 fg_minus vss 1e999"), "is not finite"),
    "value_missing": (replace(WIRE_LINE, "Cw12 fg_minus vss"), "needs two nets and a value"),
    "value_with_model": (replace(WIRE_LINE, "Cw12 fg_minus vss cmodel 3.39e-14"), "needs two nets and a value"),
    "unknown_scale": (replace(WIRE_LINE, "Cw12 fg_minus vss 3.39x"), "capacitance '3.39x' is not a number"),
    "resistance_garbled": (insert_before(ENDS, "Rsubstrate untied_substrate 0 1mm"),
                           "resistance '1mm' is not a number"),
    "resistance_negative": (insert_before(ENDS, "Rsubstrate untied_substrate 0 -1m"), "resistance -1m is negative"),
    "resistance_missing": (insert_before(ENDS, "Rsubstrate untied_substrate 0"), "needs two nets and a value"),
    "mim_without_w": (replace(UNIT_LINE, "X10 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8"), "has no w"),
    "mim_without_l": (replace(UNIT_LINE, "X10 fg_plus x sky130_fd_pr__cap_mim_m3_1 w=2.8"), "has no l"),
    "mim_zero_width": (replace(UNIT_LINE, "X10 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8 w=0"), "not above zero"),
    "mim_width_twice": (replace(UNIT_LINE, UNIT_LINE + " w=2.8"), "unexpected MIM parameter"),
    "mim_multiplier": (replace(UNIT_LINE, UNIT_LINE + " m=2"), "unexpected MIM parameter 'm=2'"),
    "mim_garbled_size": (replace(UNIT_LINE, "X10 fg_plus x sky130_fd_pr__cap_mim_m3_1 l=2.8u w=2.8"),
                         "l '2.8u' is not a number"),
    "other_mim_model": (replace(UNIT_LINE, UNIT_LINE.replace("m3_1", "m4_2")),
                        "only sky130_fd_pr__cap_mim_m3_1 capacitors are read"),
    "device_of_no_kit": (insert_before(ENDS, "X900 sum fg_minus vss vss nokit_nfet w=1 l=0.15"),
                         "nokit_nfet is not a device of the kit, so the extraction is not flat"),
    "device_without_model": (insert_before(ENDS, "X900 sum w=1"), "a device needs two nets and a model"),
    "unit_turned_over": (replace(UNIT_LINE, "X10 x fg_plus sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8"),
                         "line 13: a MIM has its bottom plate on fg_plus"),
    "inductor": (insert_before(ENDS, "L0 sum vss 1n"), "is not understood"),
    "duplicate_name": (insert_before(ENDS, "Cw12 sum vss 1e-16"), "Cw12 is named twice"),
    "ports_joined": (insert_before(ENDS, "Rtie0 sum vref 1m"), "the nets sum and vref are joined through resistors"),
    "gates_joined": (insert_before(ENDS, "Rtie0 fg_plus fg_minus 10"),
                     "the nets fg_minus and fg_plus are joined through resistors"),
    "continuation_first": (insert_before(SUBCKT_LINE, "+ l=2.8 w=2.8"), "a continuation line follows no element"),
    "after_ends": (lambda lines: lines + ["Cw99 sum vss 1e-16"], "follows .ends"),
    "second_subckt": (insert_before(ENDS, SUBCKT_LINE), "a second .subckt"),
    "subckt_without_name": (replace(SUBCKT_LINE, ".subckt"), "the .subckt has no name"),
    "other_cell": (replace(SUBCKT_LINE, SUBCKT_LINE.replace("sd4_digit", "carry_detector")),
                   "expected .subckt sd4_digit"),
    "element_before_subckt": (insert_before(SUBCKT_LINE, "Cw99 sum vss 1e-16"), "comes before .subckt"),
    "no_subckt": (lambda lines: [line for line in lines if not line.startswith(".subckt")], "comes before .subckt"),
    "no_ends": (dropped(ENDS), "has no .ends"),
    "ends_other_cell": (replace(ENDS, ".ends carry_detector"), "does not close .subckt sd4_digit"),
    "no_vref": (lambda lines: [line.replace(" vref", " vreference") for line in lines], "has no net vref"),
}


@pytest.mark.parametrize("name", list(EDITS))
def test_garbled_line_refused(tmp_path, name):
    edit, expected = EDITS[name]
    refusal(edited(tmp_path, name, edit), expected)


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
    "loose_plate": (replace(UNIT_LINE, LOOSE_LINE),
                    "fg_plus couples to net@(12.5,40.2), which is neither a port of sd4_digit, ground nor a device's "
                    "terminal"),
    "plate_kept_by_float_resistor": (in_turn(replace(UNIT_LINE, LOOSE_LINE),
                                             insert_before(ENDS, "Rfloat1 net@(12.5,40.2) 0 1e15")),
                                     "fg_plus couples to net@(12.5,40.2)"),
    "substrate_left_untied": (insert_before(ENDS, "Cw90 fg_plus untied_substrate 1e-15",
                                            "Rfloat0 untied_substrate 0 1e15"),
                              "couples to untied_substrate"),
    "no_feedback": (without_pairs("fg_minus", ["sum"]), "no capacitance between fg_minus and sum"),
    "no_inputs": (without_pairs("fg_plus", layout_gain.INPUTS), "no capacitance between fg_plus and the inputs"),
}


@pytest.mark.parametrize("name", list(GAIN_EDITS))
def test_digit_without_a_gain_refused(tmp_path, figures, name):
    edit, expected = GAIN_EDITS[name]
    array = layout_gain.read_extracted(edited(tmp_path, name, edit), CELL)
    with pytest.raises(layout_gain.ExtractionError) as caught:
        layout_gain.layout_gain(array, figures["c0_plus_tables_ff"], figures["c0_minus_tables_ff"])
    print(f"refused: {caught.value}")
    assert expected in str(caught.value)


# Command line

def test_command_line_exit_status(tmp_path):
    cases = [(MATCH, 0, "layout_gain: sd4_digit PASS"),
             (edited(tmp_path, "ce_plus_unit", ONE_UNIT["ce_plus_unit"][0]), 1, "layout_gain: sd4_digit FAIL (ratio "),
             (edited(tmp_path, "x_unit_on_carry_in", UNIT_EDITS["x_unit_on_carry_in"][0]), 1,
              "layout_gain: sd4_digit FAIL (fg_plus to carry_in_a has 2 MIMs"),
             (edited(tmp_path, "garbled", EDITS["garbled"][0]), 1, "layout_gain: sd4_digit FAIL (error: ")]
    for path, status, last in cases:
        arguments = [sys.executable, "-m", "karsum.layout_gain", str(path), "--description", str(CASE_DESIGN)]
        print("running", " ".join(arguments))
        result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout, result.stderr)
        assert result.returncode == status
        assert "Traceback" not in result.stderr
        assert result.stdout.splitlines()[-1].startswith(last)


def test_command_line_table(tmp_path, figures):
    path = edited(tmp_path, "cf_minus_unit", ONE_UNIT["cf_minus_unit"][0])
    status, lines = command(path, "--description", CASE_DESIGN)
    assert status == 1
    ratio = next(line for line in lines if line.startswith("(Ce + C0-) / Cf"))
    layout, sizing, difference, tolerance = (float(value.rstrip("%")) for value in ratio.split()[-4:])
    assert sizing == pytest.approx(figures["gain_ratio"], abs=1e-4)
    assert difference == pytest.approx(layout - sizing, abs=2e-4)
    assert tolerance == pytest.approx(0.5 * figures["unit_ff"] / (figures["cf_ff"] + figures["cf_wiring_ff"]),
                                      abs=1e-4)
    cf = next(line for line in lines if line.startswith("Cf, fg_minus to sum")).split()
    assert float(cf[-3]) == pytest.approx(5 * UNIT + MATCH_CF_WIRING, abs=0.01)
    assert float(cf[-1]) == pytest.approx(6 * UNIT + MATCH_CF_WIRING, abs=0.01)
    assert "layout_gain: 53 summing units, and 10 other MIMs and 24 devices that add nothing" in lines


@pytest.mark.parametrize("arguments", [[], ["a.spice", "b.spice"], ["a.spice", "--unknown"]],
                         ids=["no_input", "two_inputs", "unknown_option"])
def test_command_line_usage_fails(arguments):
    status, lines = command(*arguments)
    assert status == 1
    assert lines[-1].startswith("layout_gain: the digit FAIL (error: ")


def test_command_line_missing_description(tmp_path):
    status, lines = command(MATCH, "--description", tmp_path / "absent.yaml")
    assert status == 1
    assert lines[-1].startswith("layout_gain: the digit FAIL (error: ")


def test_command_line_other_cell_fails(tmp_path):
    path = edited(tmp_path, "other_cell", EDITS["other_cell"][0])
    status, lines = command(path, "--description", CASE_DESIGN)
    assert status == 1
    assert lines[-1].startswith("layout_gain: sd4_digit FAIL (error: ")
    assert "expected .subckt sd4_digit" in lines[-1]


# Second simulation of the sums

FREQUENCY = 5e6


def coupling_deck(path):
    # Keep the MIMs and the wiring, since the gm/ID tables carry the devices on the gates
    statements = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            statements[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*") and line[0] in "XCR":
            statements.append(line)
    kept = [line for line in statements if line[0] in "CR" or line.split()[3] == layout_gain.MIM_MODEL]
    nets = sorted({net for line in kept for net in line.split()[1:3]} - {"0"})

    # Drive one gate in each copy and hold every other net at 0 V
    lines = [f"* sd4_digit gate coupling at {FREQUENCY / 1e6:g} MHz", f".lib {kit_library()} tt",
             f".subckt coupling {' '.join(nets)}", *kept, ".ends coupling"]
    for tag, gate in (("m", "fg_minus"), ("p", "fg_plus")):
        lines.append(f"x{tag} {' '.join(f'{tag}_{net}' for net in nets)} coupling")
        for net in nets:
            source = "dc 0 ac 1" if net == gate else "0"
            lines.append(f"v{tag}_{net} {tag}_{net} 0 {source}")

    # Turn currents into capacitance, each gate's own current being its whole load
    scale = f"/ (2 * pi * {FREQUENCY:g}) * 1e15"
    inputs = " + ".join(f"mag(i(vp_{net}))" for net in layout_gain.INPUTS)
    lets = [f"let cf_ff = mag(i(vm_sum)) {scale}", f"let minus_ff = mag(i(vm_fg_minus)) {scale}",
            f"let inputs_ff = ({inputs}) {scale}", f"let plus_ff = mag(i(vp_fg_plus)) {scale}"]
    names = ["cf_ff", "minus_ff", "inputs_ff", "plus_ff"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *lets,
              *[f'echo "{name} = $&{name}"' for name in names], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_sums_match_ngspice(tmp_path, figures):
    gain, _ = layout_gain.check(MATCH, figures, CELL)
    deck = tmp_path / "coupling.sp"
    deck.write_text(coupling_deck(MATCH))
    simulated = figures_of(ngspice(deck, tmp_path))
    print(simulated)

    parsed = {"cf_ff": gain.cf, "minus_ff": gain.cf + gain.ce + gain.c0_minus_array,
              "inputs_ff": gain.sum_inputs, "plus_ff": gain.sum_inputs + gain.c0_plus_array}
    for name, value in parsed.items():
        print(f"{name}: parsed {value:.4f} fF, ngspice {simulated[name]:.4f} fF")
        assert simulated[name] == pytest.approx(value, rel=0.01), name


# The extracted digit

@pytest.fixture(scope="module")
def extracted_digit():
    target = str(EXTRACTED.relative_to(ROOT))
    result = run(["make", target], ROOT)
    print(result.stdout[-3000:], result.stderr[-3000:])
    assert result.returncode == 0, f"make can't build {target}"
    assert EXTRACTED.is_file(), f"make left no {target}"
    print(f"{target} written {time.ctime(EXTRACTED.stat().st_mtime)}")
    return EXTRACTED


@pytest.fixture(scope="module")
def design():
    print(f"sizing {DESIGN.name}")
    return layout_gain.sizing_of(DESIGN)


def test_extracted_array_matches_sizing(extracted_digit, design):
    cell, sized, _ = design
    print(f"checking {extracted_digit.name}")
    gain, comparison = layout_gain.check(extracted_digit, sized, cell)
    print("\n".join(layout_gain.table(gain, comparison, sized)))
    assert comparison.failures == []


def test_extracted_digit_units_match_sizing(extracted_digit, design):
    cell, _, circuit = design
    array = layout_gain.read_extracted(extracted_digit, cell)
    differences = layout_gain.unit_differences(array.units, layout_gain.sized_units(circuit))
    print(f"{sum(array.units.values())} summing units", *differences, sep="\n")
    assert differences == []
