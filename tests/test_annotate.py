"""Floating-gate wiring annotation tests."""

import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from karsum import annotate, cli, layout_gain
from karsum.description import load_description
from karsum.equations import Weights, mim_capacitance_ff
from karsum.errors import DescriptionError
from karsum.gmid import NFET_TABLE, PFET_TABLE, SWITCH_TABLE, GmidTable, SwitchTable
from karsum.summing_amp import size

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "sd4_digit.yaml"
SMALL = CASES / "annotate_small.spice"
ESTIMATES = CASES / "annotate_estimates.spice"
ARRAY = ROOT / "build" / "extracted" / "summing_array.spice"
DIGIT = ROOT / "build" / "extracted" / "sd4_digit.spice"
COMMITTED = ROOT / "designs" / "sd4_digit.annotation.yaml"
NAME = "sd4_digit.annotation.yaml"

UNIT = mim_capacitance_ff(2.8, 2.8)
INPUTS_FF = 40 * UNIT
STEP = annotate.trim_step_ff(3.25)

# The small case's wiring in fF, added up from its Cw lines in the test
SMALL_PLUS = {"ground": 12.5, "other_gate": 0.6, "other_nets": {}, "inputs": {"x": 18.0}}
SMALL_MINUS = {"ground": 4.2, "other_gate": 0.6, "other_nets": {"o1": 1.5}, "feedback": {"sum": 7.0}}
SMALL_PLUS_TOTAL = 12.5 + 0.6
SMALL_MINUS_TOTAL = 4.2 + 0.6 + 1.5


@pytest.fixture(scope="module")
def tables():
    return GmidTable.load(NFET_TABLE), GmidTable.load(PFET_TABLE), SwitchTable.load(SWITCH_TABLE)


@pytest.fixture(scope="module")
def estimates(tmp_path_factory):
    # Write a copy of the digit's description without its annotation, so that it keeps the estimates
    data = yaml.safe_load(DESIGN.read_text())
    data["amplifier"].pop("annotation", None)
    path = tmp_path_factory.mktemp("estimates") / "sd4_digit.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


@pytest.fixture(scope="module")
def plain(tables, estimates):
    print(f"sizing {DESIGN.name} with its estimates")
    return size(load_description(estimates), *tables)


def karsum(capsys, *arguments):
    arguments = [str(argument) for argument in arguments]
    print("karsum", " ".join(arguments))
    status = cli.main(arguments)
    out, err = capsys.readouterr()
    print(out, end="")
    print(err, end="")
    return status, out, err


def written(tmp_path, netlist, capsys, name=NAME):
    # Annotate a netlist into tmp_path with the command
    out = tmp_path / name
    status, _, _ = karsum(capsys, "annotate", netlist, "--out", out, "--cell", "sd4_digit")
    assert status == 0
    return out


def reading(tmp_path, annotation_name):
    # Write a copy of the digit's description that names an annotation beside it
    data = yaml.safe_load(DESIGN.read_text())
    data["amplifier"]["annotation"] = annotation_name
    path = tmp_path / "sd4_digit.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def edited(tmp_path, name, edit, source=SMALL):
    lines = source.read_text().splitlines()
    path = tmp_path / f"{name}.spice"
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


def drop(*names):
    # Drop elements by name, and continuation lines by "+"
    def edit(lines):
        return [line for line in lines if not line.split() or line.split()[0] not in names]
    return edit


# Sums worked out in the test

def test_small_case_by_hand():
    wiring = annotate.read_wiring(SMALL, "sd4_digit")
    print("\n".join(annotate.summary(wiring)))
    plus, minus = wiring.fg_plus, wiring.fg_minus

    # Cw0 counts on both gates, Cw2 reaches fg_minus through R0, Cw3 is continued and Cw6 touches neither gate
    assert plus.ground_ff == pytest.approx(SMALL_PLUS["ground"], abs=1e-9)
    assert plus.other_gate_ff == pytest.approx(SMALL_PLUS["other_gate"], abs=1e-9)
    assert plus.other_nets_ff == SMALL_PLUS["other_nets"]
    assert plus.signal_ff == pytest.approx(SMALL_PLUS["inputs"], abs=1e-9)
    assert plus.total_ff == pytest.approx(SMALL_PLUS_TOTAL, abs=1e-9)
    assert minus.ground_ff == pytest.approx(SMALL_MINUS["ground"], abs=1e-9)
    assert minus.other_gate_ff == pytest.approx(SMALL_MINUS["other_gate"], abs=1e-9)
    assert minus.other_nets_ff == pytest.approx(SMALL_MINUS["other_nets"], abs=1e-9)
    assert minus.signal_ff == pytest.approx(SMALL_MINUS["feedback"], abs=1e-9)
    assert minus.total_ff == pytest.approx(SMALL_MINUS_TOTAL, abs=1e-9)


def test_written_file_says_how_it_was_made(tmp_path, capsys):
    path = written(tmp_path, SMALL, capsys)
    first = path.read_text().splitlines()[0]
    print(first)
    assert first == (f"# generated from {SMALL} by python3 -m karsum annotate {SMALL} --out {path} --cell sd4_digit; "
                     "do not edit")

    # Read the file back, then write it again
    annotation = annotate.read_annotation(path)
    assert annotation.cell == "sd4_digit"
    assert annotation.fg_plus.total_ff == pytest.approx(SMALL_PLUS_TOTAL, abs=1e-4)
    assert annotation.fg_minus.total_ff == pytest.approx(SMALL_MINUS_TOTAL, abs=1e-4)
    assert annotation.fg_plus.signal_ff == pytest.approx(SMALL_PLUS["inputs"], abs=1e-4)
    assert annotation.fg_minus.signal_ff == pytest.approx(SMALL_MINUS["feedback"], abs=1e-4)
    again = written(tmp_path, SMALL, capsys, "again.yaml")
    assert again.read_text().splitlines()[1:] == path.read_text().splitlines()[1:]


def test_trim_step_by_hand():
    print(f"one 0.01 um step of a 3.25 um trim: {STEP:.4f} fF")
    assert STEP == pytest.approx(2.0 * 2 * (3.25 + 0.15) * 0.01, rel=1e-12)
    assert STEP == pytest.approx(mim_capacitance_ff(3.26, 3.26) - mim_capacitance_ff(3.25, 3.25), rel=0.002)


# The extracted array against layout_gain's own sums

def test_array_matches_layout_gain(tmp_path):
    assert ARRAY.is_file(), f"{ARRAY.relative_to(ROOT)} is missing; make {ARRAY.relative_to(ROOT)} writes it"
    wiring = annotate.read_wiring(ARRAY, "summing_array")
    print("\n".join(annotate.summary(wiring)))
    plus, minus = wiring.fg_plus, wiring.fg_minus

    # Compare fg_plus's load with the C0+ of the array that layout_gain finds, the listed miss's 15.8 fF
    gain = layout_gain.layout_gain(layout_gain.read_extracted(ARRAY), 0.0, 0.0)
    print(f"layout_gain: C0+ of the array {gain.c0_plus_array:.4f} fF")
    assert plus.total_ff == pytest.approx(gain.c0_plus_array, rel=1e-9)
    assert plus.total_ff == pytest.approx(15.8, abs=0.05)
    assert abs(plus.total_ff - minus.total_ff) > 0.2, "the gates' loads are too close to tell a swap"

    # Compare every part with layout_gain's sums of the wiring alone, the units left out
    wires = edited(tmp_path, "summing_array_wiring", lambda lines: [line for line in lines if line[:1] != "X"], ARRAY)
    array = layout_gain.read_extracted(wires)
    coupled = {gate: array.coupled_to(gate) for gate in annotate.GATES}
    assert plus.signal_total_ff == pytest.approx(sum(coupled["fg_plus"].get(net, 0.0) for net in Weights.keys()),
                                                 rel=1e-9)
    assert minus.signal_total_ff == pytest.approx(coupled["fg_minus"]["sum"], rel=1e-9)
    assert minus.total_ff == pytest.approx(sum(value for net, value in coupled["fg_minus"].items() if net != "sum"),
                                           rel=1e-9)
    assert plus.other_gate_ff == minus.other_gate_ff == pytest.approx(coupled["fg_plus"]["fg_minus"], rel=1e-9)


# Committed against fresh, at the trim's step

def shifted(tmp_path, line, new_line, name):
    return annotate.read_wiring(edited(tmp_path, name, replace(line, new_line)), "sd4_digit")


GATE_LINES = {
    "fg_plus total": ("Cw1 fg_plus vss 12.5f", "Cw1 fg_plus vss {value:.6f}f", 12.5),
    "fg_minus total": ("Cw5 fg_minus o1 1.5e-15", "Cw5 fg_minus o1 {value:.6f}f", 1.5),
    "fg_plus inputs": ("Cw4 fg_plus x 1.8e-14", "Cw4 fg_plus x {value:.6f}f", 18.0),
    "fg_minus feedback": ("Cw3 fg_minus sum", "Cw3 fg_minus sum {value:.6f}f", 7.0),
}


@pytest.mark.parametrize("figure", list(GATE_LINES))
@pytest.mark.parametrize("sign", [1, -1], ids=["more", "less"])
@pytest.mark.parametrize("margin, passes", [(0.98, True), (1.02, False)], ids=["inside", "past"])
def test_check_at_the_step(tmp_path, capsys, figure, sign, margin, passes):
    committed = annotate.read_annotation(written(tmp_path, SMALL, capsys))
    line, template, value = GATE_LINES[figure]
    new_line = template.format(value=value + sign * margin * STEP)
    if figure == "fg_minus feedback":
        # Cw3's value sits on its continuation line
        def edit(lines):
            index = lines.index(line)
            return lines[:index] + [new_line] + lines[index + 2:]
        fresh = annotate.read_wiring(edited(tmp_path, "shifted", edit), "sd4_digit")
    else:
        fresh = shifted(tmp_path, line, new_line, "shifted")

    comparison = annotate.compare(committed, fresh, STEP)
    print("\n".join(annotate.comparison_table(comparison)))
    print(comparison.failures)
    differences = {label: difference for label, _, _, difference in comparison.rows}
    assert differences[figure] == pytest.approx(sign * margin * STEP, abs=2e-4)
    assert all(abs(difference) < 1e-4 for label, difference in differences.items() if label != figure)
    if passes:
        assert comparison.failures == []
    else:
        assert len(comparison.failures) == 1 and comparison.failures[0].startswith(figure + " ")
        assert f"{STEP:.4f} fF" in comparison.failures[0]


def test_check_of_another_cell_fails(tmp_path, capsys):
    committed = annotate.read_annotation(written(tmp_path, SMALL, capsys))
    other = edited(tmp_path, "other_cell", lambda lines: [line.replace("sd4_digit", "sd3_digit") for line in lines])
    comparison = annotate.compare(committed, annotate.read_wiring(other, "sd3_digit"), STEP)
    print(comparison.failures)
    assert comparison.failures == ["the annotation is of sd4_digit, the extraction of sd3_digit"]


# Extractions that must be refused

SUBCKT = ".subckt sd4_digit x y carry_in_a carry_in_b carry_out_a carry_out_b sum reset vref ibias vdd vss"
ENDS = ".ends sd4_digit"
PLUS_GROUND = "Cw1 fg_plus vss 12.5f"

NETLIST_EDITS = {
    "wire_value_missing": (replace(PLUS_GROUND, "Cw1 fg_plus vss"), "needs two nets and a value"),
    "wire_parameter": (replace(PLUS_GROUND, "Cw1 fg_plus vss 12.5f m=2"), "needs two nets and a value"),
    "wire_garbled": (replace(PLUS_GROUND, "Cw1 fg_plus vss 12,5f"), "wiring capacitor '12,5f' is not a number"),
    "wire_unknown_scale": (replace(PLUS_GROUND, "Cw1 fg_plus vss 12.5x"), "'12.5x' is not a number"),
    "wire_not_a_number": (replace(PLUS_GROUND, "Cw1 fg_plus vss nan"), "is not finite"),
    "wire_overflow": (replace(PLUS_GROUND, "Cw1 fg_plus vss 1e999"), "is not finite"),
    "wire_zero": (replace(PLUS_GROUND, "Cw1 fg_plus vss 0"), "wiring capacitance 0 is not above zero"),
    "wire_negative": (replace(PLUS_GROUND, "Cw1 fg_plus vss -12.5f"), "wiring capacitance -12.5f is not above zero"),
    "capacitor_not_wiring": (insert_before(ENDS, "C7 fg_plus vss 1f"), "C7 is a capacitor that is not wiring"),
    "unknown_element": (insert_before(ENDS, "L0 fg_plus vss 1n"), "is not understood"),
    "device_without_model": (insert_before(ENDS, "X9 fg_plus"), "a device needs two nets and a model"),
    "resistor_negative": (replace("R0 fg_minus fg_minus__1 12.5", "R0 fg_minus fg_minus__1 -12.5"),
                          "resistance -12.5 is negative"),
    "gates_joined": (insert_before(ENDS, "R9 fg_plus fg_minus__1 40"),
                     "fg_minus and fg_plus are joined through wire resistors"),
    "duplicate_name": (insert_before(ENDS, "Cw1 sum vss 1f"), "Cw1 is named twice"),
    "no_fg_plus": (lambda lines: [line.replace("fg_plus", "fg_p") for line in lines], "has no net fg_plus"),
    "no_fg_minus": (lambda lines: [line.replace("fg_minus", "fg_m") for line in lines], "has no net fg_minus"),
    "no_wiring_on_fg_plus": (drop("Cw0", "Cw1", "Cw4"), "has no Cw element on fg_plus"),
    "no_wiring_on_fg_minus": (drop("Cw0", "Cw2", "Cw3", "+", "Cw5"), "has no Cw element on fg_minus"),
    "other_cell": (lambda lines: [line.replace("sd4_digit", "summing_amp") for line in lines],
                   "the extraction is of summing_amp, not sd4_digit"),
    "second_subckt": (insert_before(ENDS, SUBCKT), "a second .subckt"),
    "no_subckt": (lambda lines: [line for line in lines if not line.startswith(".subckt")], "comes before .subckt"),
    "no_ends": (lambda lines: [line for line in lines if line != ENDS], "has no .ends"),
    "after_ends": (lambda lines: lines + ["Cw9 fg_plus vss 1f"], "follows .ends"),
    "ends_other_cell": (replace(ENDS, ".ends summing_amp"), "does not close .subckt sd4_digit"),
    "continuation_first": (lambda lines: ["+ 1e-15"] + lines, "a continuation line follows no element"),
    "comments_only": (lambda lines: [lines[0], "* nothing else"], "is empty"),
}


@pytest.mark.parametrize("name", list(NETLIST_EDITS))
def test_bad_extraction_refused(tmp_path, capsys, name):
    edit, expected = NETLIST_EDITS[name]
    path = edited(tmp_path, name, edit)
    with pytest.raises(annotate.AnnotationError) as caught:
        annotate.read_wiring(path, "sd4_digit")
    print(f"refused: {caught.value}")
    assert expected in str(caught.value)

    # Check that the command fails and writes nothing
    out = tmp_path / NAME
    status, _, err = karsum(capsys, "annotate", path, "--out", out, "--cell", "sd4_digit")
    assert status == 1
    assert expected in err and "Traceback" not in err
    assert not out.exists()


def test_missing_and_empty_extraction_refused(tmp_path, capsys):
    empty = tmp_path / "sd4_digit.spice"
    empty.write_bytes(b"")
    for path, expected in ((tmp_path / "absent.spice", "does not exist"), (empty, "is empty")):
        out = tmp_path / NAME
        status, _, err = karsum(capsys, "annotate", path, "--out", out, "--cell", "sd4_digit")
        assert status == 1 and expected in err
        assert not out.exists()


def test_cell_defaults_to_the_file_name(tmp_path, capsys):
    copy = tmp_path / "summing_amp.spice"
    copy.write_text(SMALL.read_text())
    status, _, err = karsum(capsys, "annotate", copy, "--out", tmp_path / NAME)
    assert status == 1
    assert "the extraction is of sd4_digit, not summing_amp" in err


def test_command_line_exit_status(tmp_path):
    for netlist, status in ((SMALL, 0), (CASES / "annotate_absent.spice", 1)):
        out = tmp_path / f"{netlist.stem}.yaml"
        arguments = [sys.executable, "-m", "karsum", "annotate", str(netlist), "--out", str(out), "--cell", "sd4_digit"]
        print("running", " ".join(arguments))
        result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout, result.stderr)
        assert result.returncode == status
        assert "Traceback" not in result.stderr
        assert out.exists() == (status == 0)


@pytest.mark.parametrize("arguments, expected", [
    ([SMALL], "annotate needs --out FILE to write, or --check ANNOTATION to compare"),
    ([SMALL, "--out", "a.yaml", "--check", "b.yaml"], "either --out or --check, not both"),
], ids=["no_output", "both"])
def test_command_line_usage_fails(capsys, arguments, expected):
    status, _, err = karsum(capsys, "annotate", *arguments)
    assert status == 1 and expected in err


# Annotations that must be refused

ANNOTATION_EDITS = {
    "no_header": (lambda text: text.split("\n", 1)[1], "the first line must say that karsum annotate generated"),
    "other_generator": (lambda text: text.replace("karsum annotate", "hand", 1), "the first line must say"),
    "garbled": (lambda text: text + "fg_minus: [1, 2\n", "is not valid YAML"),
    "duplicate_key": (lambda text: text + "cell: sd4_digit\n", "'cell' appears twice"),
    "unknown_key": (lambda text: text + "comment: moved Ce\n", "has the unknown keys comment"),
    "missing_gate": (lambda text: text.split("fg_minus:\n")[0], "lacks fg_minus"),
    "missing_part": (lambda text: text.replace("  other_gate_ff: 0.6\n", "", 1), "fg_plus lacks other_gate_ff"),
    "text_value": (lambda text: text.replace("vss_and_substrate_ff: 12.5", "vss_and_substrate_ff: 12.5 fF"),
                   "fg_plus.vss_and_substrate_ff must be a finite number of fF, got '12.5 fF'"),
    "negative_value": (lambda text: text.replace("o1: 1.5", "o1: -1.5"),
                       "fg_minus.other_nets_ff.o1 must not be negative"),
    "total_edited": (lambda text: text.replace("total_ff: 13.1", "total_ff: 10.1"),
                     "fg_plus.total_ff is 10.1, but its parts add up to 13.1000"),
    "input_not_an_input": (lambda text: text.replace("    x: 18.0", "    sum: 18.0"),
                           "fg_plus.inputs_ff names the net 'sum'"),
    "not_a_mapping": (lambda text: text.split("\n", 1)[0] + "\n- 13.1\n", "the file must be a mapping"),
}


@pytest.mark.parametrize("name", list(ANNOTATION_EDITS))
def test_bad_annotation_refused(tmp_path, capsys, name):
    edit, expected = ANNOTATION_EDITS[name]
    path = written(tmp_path, SMALL, capsys)
    path.write_text(edit(path.read_text()))
    with pytest.raises(annotate.AnnotationError) as caught:
        annotate.read_annotation(path)
    print(f"refused: {caught.value}")
    assert expected in str(caught.value)

    # Refuse a description that names the file
    with pytest.raises(DescriptionError) as caught:
        load_description(reading(tmp_path, NAME))
    print(f"description refused: {caught.value}")
    assert caught.value.key == "amplifier.annotation"
    assert expected in caught.value.reason


def test_sizing_with_a_missing_annotation_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "build"
    status, _, err = karsum(capsys, "size", reading(tmp_path, NAME), "--out", out)
    assert status == 1
    assert f"amplifier.annotation: {tmp_path / NAME} does not exist" in err
    assert not out.exists()


def test_annotation_of_another_cell_refused(tmp_path, capsys):
    path = written(tmp_path, SMALL, capsys)
    path.write_text(path.read_text().replace("cell: sd4_digit", "cell: summing_array"))
    with pytest.raises(DescriptionError) as caught:
        load_description(reading(tmp_path, NAME))
    print(f"refused: {caught.value}")
    assert "annotates summing_array, but the description sizes sd4_digit" in str(caught.value)


# The sizing reads the annotation

def test_description_without_annotation_keeps_its_estimates(estimates):
    amplifier = load_description(estimates).amplifier
    assert amplifier.annotation is None
    assert (amplifier.wiring_ff.fg_plus, amplifier.wiring_ff.fg_minus) == (5, 3)


def test_digit_reads_its_committed_annotation():
    amplifier = load_description(DESIGN).amplifier
    assert Path(amplifier.annotation.path).resolve() == COMMITTED.resolve()


def test_annotation_of_the_estimates_sizes_as_they_do(tmp_path, capsys, tables, plain):
    written(tmp_path, ESTIMATES, capsys)
    print("sizing with an annotation of 5 fF on fg_plus and 3 fF on fg_minus")
    annotated = size(load_description(reading(tmp_path, NAME)), *tables)
    for key, value in plain.figures.items():
        assert annotated.figures[key] == pytest.approx(value, rel=1e-9, abs=1e-12), key
    assert annotated.network == plain.network


def test_sizing_takes_each_part_where_it_acts(tmp_path, capsys, tables, plain):
    written(tmp_path, SMALL, capsys)
    description = load_description(reading(tmp_path, NAME))
    print("sizing with the small case's annotation")
    sizing = size(description, *tables)
    figures = sizing.figures

    # Check that each gate's load joins its own C0, the inputs' coupling sum(Cin) and the coupling to sum Cf
    assert figures["c0_plus_ff"] - figures["c0_plus_tables_ff"] == pytest.approx(SMALL_PLUS_TOTAL, abs=1e-4)
    assert figures["c0_minus_ff"] - figures["c0_minus_tables_ff"] == pytest.approx(SMALL_MINUS_TOTAL, abs=1e-4)
    assert figures["inputs_wiring_ff"] == pytest.approx(18.0, abs=1e-4)
    assert figures["cf_wiring_ff"] == pytest.approx(7.0, abs=1e-4)
    assert figures["cf_ff"] == plain.figures["cf_ff"]

    # Solve Ce from the same parts
    inputs = INPUTS_FF + 18.0
    gamma = inputs / (inputs + figures["c0_plus_tables_ff"] + SMALL_PLUS_TOTAL)
    cf = figures["cf_ff"] + 7.0
    ce = cf * (figures["ideal_gain"] / gamma - 1) - (figures["c0_minus_tables_ff"] + SMALL_MINUS_TOTAL)
    print(f"Ce {figures['ce_ff']:.3f} fF sized, {ce:.3f} fF worked out; gamma {figures['gamma']:.5f}, {gamma:.5f}")
    assert figures["gamma"] == pytest.approx(gamma, rel=1e-5)
    assert figures["ce_ff"] == pytest.approx(ce, abs=0.01)
    assert figures["closed_loop_gain"] == pytest.approx(40 / 15, rel=2e-3)
    assert figures["trim_step_ff"] == pytest.approx(annotate.trim_step_ff(sizing.network["trim_side"]), rel=1e-12)

    # Find the annotation's name in the report
    row = next(row for row in sizing.rows if row[0] == "floating-gate wiring")
    print(row)
    assert f"from {tmp_path / NAME}, generated from {SMALL}" in row[2]
    assert row[1] == f"fg_plus {SMALL_PLUS_TOTAL:.2f} fF, fg_minus {SMALL_MINUS_TOTAL:.2f} fF"


# The check command

def test_check_command(tmp_path, capsys, tables):
    annotation = written(tmp_path, SMALL, capsys)
    description = reading(tmp_path, NAME)
    side = size(load_description(description), *tables).network["trim_side"]
    step = annotate.trim_step_ff(side)

    # Pass the same netlist
    status, out, _ = karsum(capsys, "annotate", "--check", annotation, SMALL, "--description", description)
    assert status == 0
    assert f"one grid step {step:.4f} fF" in out
    assert out.splitlines()[-1] == "karsum: annotation PASS"

    # Fail past the step, printing both figures and the step
    past = edited(tmp_path, "past", replace(PLUS_GROUND, f"Cw1 fg_plus vss {12.5 + 1.02 * step:.6f}f"))
    status, out, _ = karsum(capsys, "annotate", "--check", annotation, past, "--description", description)
    assert status == 1
    last = out.splitlines()[-1]
    assert last.startswith("karsum: annotation FAIL (fg_plus total is ")
    assert f"{12.5 + 0.6 + 1.02 * step:.4f} fF fresh against 13.1000 fF committed" in last
    assert f"beyond the trim's step of {step:.4f} fF" in last


def test_check_of_an_annotation_the_description_does_not_read_fails(tmp_path, capsys, estimates):
    annotation = written(tmp_path, SMALL, capsys)
    status, _, err = karsum(capsys, "annotate", "--check", annotation, SMALL, "--description", estimates)
    assert status == 1
    assert f"{estimates} reads no annotation, not {annotation}" in err


def test_check_of_another_annotation_than_the_descriptions_fails(tmp_path, capsys):
    annotation = written(tmp_path, SMALL, capsys)
    status, _, err = karsum(capsys, "annotate", "--check", annotation, SMALL, "--description", DESIGN)
    assert status == 1
    assert f"{DESIGN} reads {COMMITTED}, not {annotation}" in err


def test_check_of_a_missing_annotation_fails(tmp_path, capsys):
    status, _, err = karsum(capsys, "annotate", "--check", tmp_path / NAME, SMALL, "--description", DESIGN)
    assert status == 1
    assert f"{tmp_path / NAME} does not exist" in err


# The extracted digit

def test_committed_annotation_matches_the_extracted_digit(capsys):
    print("running make build/extracted/sd4_digit.spice", flush=True)
    result = subprocess.run(["make", "build/extracted/sd4_digit.spice"], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-3000:], result.stderr[-3000:])
    assert result.returncode == 0, "make can't build the digit's extraction, so the annotation can't be checked"
    assert DIGIT.is_file()
    status, _, _ = karsum(capsys, "annotate", "--check", COMMITTED, DIGIT, "--description", DESIGN)
    assert status == 0
