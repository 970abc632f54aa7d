"""Command line tests."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from karsum.description import load_description
from karsum.errors import DescriptionError

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"
CASES = Path(__file__).resolve().parent / "cases"
BAD_CASES = sorted(CASES.glob("bad_*.yaml"))
CELL = "carry_detector"
VIEWS = [f"sized/{CELL}.json", f"xschem/{CELL}.sch", f"xschem/{CELL}.sym", f"reports/{CELL}_sizing.md"]
AMPLIFIER = "summing_amp"
AMPLIFIER_VIEWS = [f"sized/{AMPLIFIER}.json", f"xschem/{AMPLIFIER}.sch", f"xschem/{AMPLIFIER}.sym",
                   f"reports/{AMPLIFIER}_sizing.md", f"benches/{AMPLIFIER}_network.spice"]
ARRAY = "summing_array"
ARRAY_VIEWS = [f"sized/{ARRAY}.json", f"xschem/{ARRAY}.sch", f"xschem/{ARRAY}.sym", f"reports/{ARRAY}_sizing.md"]


def digit_views(design):
    return [f"sized/{design}.json", f"xschem/{design}.sch", f"xschem/{design}.sym", f"reports/{design}_sizing.md"]


def karsum(*arguments):
    command = [sys.executable, "-m", "karsum", *map(str, arguments)]
    print("running:", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    return result


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def expected_refusal(path):
    with pytest.raises(DescriptionError) as caught:
        load_description(path)
    return caught.value


# Bad descriptions

def test_bad_cases_exist():
    assert len(BAD_CASES) >= 20, f"expected the bad_*.yaml cases in {CASES}, found {len(BAD_CASES)}"


@pytest.mark.parametrize("path", BAD_CASES, ids=lambda path: path.stem)
def test_bad_description_writes_nothing(tmp_path, path):
    out = tmp_path / "out"
    out.mkdir()
    refusal = expected_refusal(path)

    result = karsum("size", path, "--out", out)
    assert result.returncode != 0, f"karsum size accepted {path.name}"
    assert "Traceback" not in result.stderr, f"karsum size crashed on {path.name}"
    assert f"karsum: error: {path}" in result.stderr
    assert f"{refusal.key}: {refusal.reason}" in result.stderr, \
        f"stderr does not name the key {refusal.key!r} and its reason"
    assert refusal.key and refusal.reason
    assert written(out) == [], f"karsum size wrote {written(out)} for {path.name}"


def test_missing_description_writes_nothing(tmp_path):
    out = tmp_path / "out"
    missing = tmp_path / "nothing_here.yaml"

    result = karsum("size", missing, "--out", out)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, "karsum size crashed on a missing description"
    assert f"karsum: error: {missing}: (file): cannot be read" in result.stderr
    assert not out.exists(), "karsum size made the output folder for a missing description"


# Good descriptions

@pytest.mark.parametrize("design, ct_units, cx_units", [("sd4_digit", 1, 10), ("sd3_digit", 3, 22)])
def test_design_writes_every_view(tmp_path, design, ct_units, cx_units):
    out = tmp_path / "out"

    result = karsum("size", DESIGNS / f"{design}.yaml", "--out", out)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    views = VIEWS + AMPLIFIER_VIEWS + ARRAY_VIEWS + digit_views(design)
    assert written(out) == sorted(["benches", "reports", "sized", "xschem"] + views)
    for view in views:
        assert (out / view).stat().st_size > 0, f"{view} is empty"
        assert f"karsum: wrote {out / view}" in result.stdout

    # Read the capacitor units back
    sized = json.loads((out / VIEWS[0]).read_text())
    assert sized["cell"] == CELL
    units = {capacitor["name"]: capacitor["units"] for capacitor in sized["capacitors"]}
    print(f"{design}: capacitor units {units}")
    for side in "AB":
        assert units[f"CT{side}"] == ct_units
        assert units[f"CX{side}"] == cx_units
        assert units[f"CY{side}"] == cx_units
    assert len(units) == 6

    # Check the reports name the digit
    report = (out / VIEWS[3]).read_text()
    assert f"Carry detector sizing for {design}" in report
    report = (out / AMPLIFIER_VIEWS[3]).read_text()
    assert f"Summing amplifier sizing for {design}" in report
    report = (out / ARRAY_VIEWS[3]).read_text()
    assert f"Summing capacitor array for {design}" in report
    report = (out / digit_views(design)[3]).read_text()
    assert f"Adder digit {design}" in report
