"""Carry detector sizing tests."""

import csv
import math
import re
from pathlib import Path

import pytest

from karsum import carry_detector
from karsum.carry_detector import COX_FF_PER_UM2, FINITE_GAIN_MV, NEXT_GATE_OFFSET_V, PMOS_RATIO, RESIDUE_MV
from karsum.description import load_description
from karsum.devices import COLUMNS, TABLE, DeviceTable

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"
STEP_UM = 0.1


@pytest.fixture(scope="module")
def description():
    return load_description(DESIGNS / "sd4_digit.yaml")


def committed_rows(corner="tt"):
    with open(TABLE, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [row for row in csv.DictReader(lines) if corner is None or row["corner"] == corner]


def committed_table(part, length, quantity, value):
    """The committed table with one quantity set to the same value at every corner."""
    rows = []
    for row in committed_rows(None):
        if (row["part"], float(row["l_um"]), row["quantity"]) == (part, length, quantity):
            row = dict(row, value=str(value))
        rows.append(row)
    return DeviceTable([(number, [row[column] for column in COLUMNS]) for number, row in enumerate(rows, 1)],
                       "edited table")


def table_of(corners, edits=None):
    """Copies of the committed tt rows under each corner, with some values replaced."""
    edits = edits or {}
    rows = []
    for corner in corners:
        for row in committed_rows():
            row = dict(row, corner=corner)
            key = (corner, row["part"], float(row["l_um"]), row["quantity"])
            if key in edits:
                row["value"] = str(edits[key])
            rows.append(row)
    return DeviceTable([(number, [row[column] for column in COLUMNS]) for number, row in enumerate(rows, 1)],
                       "edited table")


def device(sizing, name):
    found = [item for item in sizing.circuit.transistors + sizing.circuit.capacitors if item.name == name]
    assert len(found) == 1, f"expected one {name}, found {len(found)}"
    return found[0]


def numbers(text):
    return [float(number) for number in re.findall(r"\d+(?:\.\d+)?", text)]


def report_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Item |"):
            item, size = line[2:].split(" | ")[:2]
            rows[item] = size
    return rows


# Reset settling

def allowed_time_constant(description):
    settle_ns = description.timing.reset_ns - description.timing.input_return_ns
    kick_mv = description.signed_digit.z_max * description.level_step_v * 1000
    return settle_ns / math.log(kick_mv / RESIDUE_MV)


def reset_time_constant(sizing, description, table, width):
    """C_fg (R_on + 1/gm) from the sized circuit and the table's worst corners."""
    unit = description.unit_capacitance_ff
    length = device(sizing, "MNFGA").l
    switch_width = device(sizing, "MNSWA").w
    array_ff = max(sum(device(sizing, f"C{kind}{side}").units for kind in "XYT") * unit for side in "AB")
    ron_ohms = max(table.get(corner, "switch", 0.15, "ron_kohm_at_0.7") for corner in table.corners) * 1e3
    gm_per_um = min(table.get(corner, "inverter", length, "gm_us") for corner in table.corners) * 1e-6
    fg_ff = array_ff + (1 + PMOS_RATIO) * length * COX_FF_PER_UM2 * width
    return fg_ff * 1e-15 * (ron_ohms / switch_width + 1 / (gm_per_um * width)) * 1e9


@pytest.mark.parametrize("design", ["sd4_digit", "sd3_digit"])
def test_inverter_width_is_the_narrowest_that_settles(design):
    description = load_description(DESIGNS / f"{design}.yaml")
    table = DeviceTable.load()
    sizing = carry_detector.size(description, table)
    width = sizing.figures["inverter_width_um"]
    allowed = allowed_time_constant(description)
    tau = reset_time_constant(sizing, description, table, width)
    narrower = reset_time_constant(sizing, description, table, width - STEP_UM)
    print(f"{design}: W = {width} um gives {tau:.3f} ns, {width - STEP_UM:.2f} um gives {narrower:.3f} ns, "
          f"allowed {allowed:.3f} ns")

    assert sizing.figures["tau_ns"] == pytest.approx(tau, rel=1e-9)
    assert tau <= allowed
    assert width - STEP_UM >= carry_detector.MIN_WIDTH, "the inverter is at minimum width"
    assert narrower > allowed
    for name in ("MNFGA", "MNFGB"):
        assert device(sizing, name).w == width
    for name in ("MPFGA", "MPFGB"):
        assert device(sizing, name).w == pytest.approx(width * PMOS_RATIO)


def finite_gain_error_mv(table, length, fg_ff, cx_ff):
    gain = min(table.get(corner, "inverter", length, "gain") for corner in table.corners)
    return NEXT_GATE_OFFSET_V / gain * fg_ff / cx_ff * 1000


@pytest.mark.parametrize("case", ["committed", "just_past"])
def test_inverter_length_meets_the_finite_gain_rule(description, case):
    table = DeviceTable.load()
    if case == "just_past":

        # Set the gain at L = 0.5 um so that the sized C_fg misses the rule by 0.1%
        committed = carry_detector.size(description, table)
        cx_ff = device(committed, "CXA").units * description.unit_capacitance_ff
        gain = NEXT_GATE_OFFSET_V * committed.figures["fg_ff"] / cx_ff * 1000 / FINITE_GAIN_MV / 1.001
        table = committed_table("inverter", 0.5, "gain", gain)
        print(f"gain at L = 0.5 um set to {gain:.3f} at every corner")

    sizing = carry_detector.size(description, table)
    length = sizing.figures["inverter_length_um"]
    unit = description.unit_capacitance_ff
    cx_ff = device(sizing, "CXA").units * unit
    array_ff = sum(device(sizing, f"C{kind}A").units for kind in "XYT") * unit
    chosen = finite_gain_error_mv(table, length, sizing.figures["fg_ff"], cx_ff)
    shorter = [other for other in table.lengths("inverter") if other < length]
    print(f"L = {length} um gives {chosen:.3f} mV of finite-gain trip error at C_fg = "
          f"{sizing.figures['fg_ff']:.1f} fF; shorter tabled L {shorter}")
    assert chosen <= FINITE_GAIN_MV, f"L = {length} um misses the {FINITE_GAIN_MV} mV finite-gain rule"

    # A shorter length either never settles or misses the gain rule at the width that settles
    allowed = allowed_time_constant(description)
    switch_width = device(sizing, "MNSWA").w
    ron_ohms = max(table.get(corner, "switch", 0.15, "ron_kohm_at_0.7") for corner in table.corners) * 1e3
    for other in shorter:
        gm_per_um = min(table.get(corner, "inverter", other, "gm_us") for corner in table.corners) * 1e-6
        width = carry_detector.MIN_WIDTH
        while width <= carry_detector.MAX_INVERTER_WIDTH:
            other_ff = array_ff + (1 + PMOS_RATIO) * other * COX_FF_PER_UM2 * width
            tau = other_ff * 1e-15 * (ron_ohms / switch_width + 1 / (gm_per_um * width)) * 1e9
            if tau <= allowed:
                break
            width = round(width + STEP_UM, 2)
        else:
            print(f"L = {other} um never settles")
            continue
        error = finite_gain_error_mv(table, other, other_ff, cx_ff)
        print(f"L = {other} um settles at W = {width} um and gives {error:.3f} mV")
        assert error > FINITE_GAIN_MV


# Sizing report

def test_report_has_a_row_for_every_sized_part(description):
    sizing = carry_detector.size(description)
    rows = report_rows(carry_detector.report(sizing, description, "test"))
    print("\n".join(f"{item}: {size}" for item, size in rows.items()))

    # Capacitors
    for side in "ab":
        upper = side.upper()
        assert numbers(rows[f"Ct{side}, Cx{side}"]) == [device(sizing, f"CT{upper}").units,
                                                        device(sizing, f"CX{upper}").units]
        assert device(sizing, f"CY{upper}").units == device(sizing, f"CX{upper}").units

    # Transistor sizes against the rows that state them
    fg_l, = numbers(rows["floating-gate inverter L"])
    fg_n, fg_p = numbers(rows["floating-gate inverter Wn, Wp"])
    switch_n, switch_p, switch_l = numbers(rows["reset switch Wn, Wp"])
    out_n, out_p = numbers(rows["output inverters Wn, Wp"])
    nor_n, nor_p = numbers(rows["NOR (high) Wn, Wp"])
    nand_n, nand_p = numbers(rows["NAND (low) Wn, Wp"])
    line_n, line_p = numbers(rows["threshold-line drivers Wn, Wp"])
    clock_n, clock_p, clock_l, release_l = numbers(rows["clock chain"])
    claims = [
        (r"MNFG[AB]", fg_n, fg_l), (r"MPFG[AB]", fg_p, fg_l),
        (r"MNSW[AB]", switch_n, switch_l), (r"MPSW[AB]", switch_p, switch_l),
        (r"MNOUT[AB]", out_n, None), (r"MPOUT[AB]", out_p, None),
        (r"MNNORA[12]", nor_n, None), (r"MPNORA[12]", nor_p, None),
        (r"MNNANDB[12]", nand_n, None), (r"MPNANDB[12]", nand_p, None),
        (r"MNTH[AB]", line_n, None), (r"MPTH[AB]", line_p, None),
        (r"MN(PHIN?|DLY[12])", clock_n, clock_l), (r"MP(PHIN?|DLY[12])", clock_p, clock_l),
        (r"MNHOLDN?", clock_n, release_l), (r"MPHOLDN?", clock_p, release_l),
    ]
    for transistor in sizing.circuit.transistors:
        matches = [claim for claim in claims if re.fullmatch(claim[0], transistor.name)]
        assert len(matches) == 1, f"{transistor.name} has {len(matches)} rows in the sizing report"
        _, width, length = matches[0]
        assert transistor.w == pytest.approx(width, abs=0.005), transistor.name
        if length is not None:
            assert transistor.l == pytest.approx(length), transistor.name
    for pattern, _, _ in claims:
        assert any(re.fullmatch(pattern, item.name) for item in sizing.circuit.transistors), pattern

    # Supply current
    typical = numbers(rows["floating-gate inverter current"])[0]
    assert typical == pytest.approx(sizing.figures["inverter_current_ua_tt"], abs=0.05)


def test_report_rows_have_three_cells(description):
    sizing = carry_detector.size(description)
    text = carry_detector.report(sizing, description, "test")
    for line in text.splitlines():
        if line.startswith("|"):
            cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
            assert len(cells) == 3, f"report row splits into {len(cells)} cells: {line}"


# Worst corners in both orders

WORST_CASES = [
    # part, length, quantity, worse value, better value, figure, direction
    ("inverter", 0.5, "gain", 40.0, 300.0, "inverter_length_um", +1),
    ("inverter", 0.5, "gm_us", 23.418, 150.0, "inverter_width_um", +1),
    ("switch", 0.15, "ron_kohm_at_0.7", 9.0, 1.0, "inverter_width_um", +1),
    ("inverter", 0.5, "vm", 0.55, 0.9, "switch_width_um", -1),
    ("drive", 0.15, "nfet_ua", 200.0, 800.0, "MNOUTA", +1),
    ("drive", 0.15, "pfet_ua", 60.0, 300.0, "MPOUTA", +1),
]


def figure(sizing, name):
    if name.startswith("M"):
        return device(sizing, name).w
    return sizing.figures[name]


def sized(description, table):
    sizing = carry_detector.size(description, table)
    return sizing, sizing.circuit.to_json("test")


@pytest.mark.parametrize("part, length, quantity, worse, better, name, direction", WORST_CASES,
                         ids=[case[2] for case in WORST_CASES])
def test_worst_corner_in_both_orders(description, part, length, quantity, worse, better, name, direction):
    corners = ["tt", "ss_cold"]
    base, base_circuit = sized(description, table_of(corners))
    alone, alone_circuit = sized(description, table_of(["tt"], {("tt", part, length, quantity): worse}))
    assert base_circuit == sized(description, table_of(["tt"]))[1]
    print(f"{quantity}: {name} = {figure(base, name)} with equal corners, "
          f"{figure(alone, name)} with {worse} alone")
    assert (figure(alone, name) - figure(base, name)) * direction > 0, \
        f"{quantity} = {worse} does not move {name} the expected way"

    for corner in corners:
        worse_one, worse_circuit = sized(description, table_of(corners, {(corner, part, length, quantity): worse}))
        better_one, better_circuit = sized(description, table_of(corners, {(corner, part, length, quantity): better}))
        print(f"{quantity} at {corner}: {name} = {figure(worse_one, name)} with {worse}, "
              f"{figure(better_one, name)} with {better}")
        assert worse_circuit == alone_circuit, f"{quantity} = {worse} at {corner} is not taken as the worst"
        assert better_circuit == base_circuit, f"{quantity} = {better} at {corner} moved the sizing"


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_peak_current_corner_in_both_orders(description, corner):
    base = committed_rows()
    current = next(float(row["value"]) for row in base
                   if (row["part"], row["l_um"], row["quantity"]) == ("inverter", "0.5", "i_self_ua"))
    table = table_of(["tt", "ss_cold"], {(corner, "inverter", 0.5, "i_self_ua"): 3 * current})
    sizing = carry_detector.size(description, table)
    row = report_rows(carry_detector.report(sizing, description, "test"))["floating-gate inverter current"]
    print(row)
    assert row.endswith(f"at {corner}")
    assert sizing.figures[f"inverter_current_ua_{corner}"] == pytest.approx(
        2 * sizing.figures["inverter_width_um"] * 3 * current)


def test_sizing_without_the_typical_corner_fails(description):
    with pytest.raises(Exception) as caught:
        carry_detector.size(description, table_of(["ss_cold", "ff_hot"]))
    print(f"{type(caught.value).__name__}: {caught.value}")
