"""Summing array pattern, sizing and layout tests."""

import json
import shutil
import subprocess
import sys
import time
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from karsum import arrays, carry_detector, layout_check, summing_amp, summing_array
from karsum.arrays import PatternError
from karsum.description import load_description

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"
sys.path.insert(0, str(LAYOUT))

import placement  # noqa: E402
from summing_array import LINE_OFFSETS  # noqa: E402
from simulation import generate as generate_cell  # noqa: E402

BUILD = ROOT / "build"
DESIGNS = ROOT / "designs"
CELL = "summing_array"

# Generator pitch of the 2.8 um unit, in um
PITCH_X = 5.86
PITCH_Y = 4.4
RATIO = PITCH_Y / PITCH_X

# Common-centroid reach in pitches
GROUP_REACH = Fraction(1, 4)
SINGLE_REACH = Fraction(3, 2)

SD4_PLUS = [("CX", 15), ("CY", 15), ("CCARRY_IN_A", 1), ("CCARRY_IN_B", 1),
            ("CCARRY_OUT_A_N", 4), ("CCARRY_OUT_B_N", 4)]
SD4_MINUS = [("CF", 6), ("CE", 7)]

# The sd4 weights with Cf one unit short, as the fault cf_short_by_one_unit draws them
SHORT_CF_MINUS = [("CF", 5), ("CE", 7)]

# Ce of 8 units, as the digit was sized before its floating-gate wiring was annotated, fills the middle block
FULL_BLOCK_MINUS = [("CF", 6), ("CE", 8)]

# The sd3 weights with an even Ce, which leaves one spare cell in an odd block
EVEN_CE_PLUS = [("CX", 11), ("CY", 11), ("CCARRY_IN_A", 1), ("CCARRY_IN_B", 1),
                ("CCARRY_OUT_A_N", 3), ("CCARRY_OUT_B_N", 3)]
EVEN_CE_MINUS = [("CF", 6), ("CE", 8)]

PORTS = [("x", "in"), ("y", "in"), ("carry_in_a", "in"), ("carry_in_b", "in"), ("carry_out_a_n", "in"),
         ("carry_out_b_n", "in"), ("sum", "in"), ("vref", "in"),
         ("fg_plus", "inout"), ("fg_minus", "inout"), ("vss", "inout")]

CAPM = (89, 44)
MET3 = (70, 20)
LABEL_LAYERS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]

# Split patterns as drawn, top row first, with spare cells as dots
SPLIT_LETTERS = {"CX": "X", "CY": "Y", "CCARRY_IN_A": "a", "CCARRY_IN_B": "b", "CCARRY_OUT_A_N": "A",
                 "CCARRY_OUT_B_N": "B", "CF": "F", "CE": "E"}
FULL_BLOCK_PATTERN = ["YXYEFXY.",
                      "YXBFEBYX",
                      "YXAFEYYX",
                      "XAaEEbAX",
                      "XYXEFAXY",
                      "XYBEFBXY",
                      ".YXFEYXY"]
SD4_PATTERN = ["YXYEFXY.",
               "YXBFEBYX",
               "YXAFEYYX",
               "XAa.EbAX",
               "XYXEFAXY",
               "XYBEFBXY",
               ".YXFEYXY"]
# Cf and Ce are each padded by one to the full block's fill, which frees Ce at (3, 3) and Cf at (2, 4). One swap
# of Cf at (1, 4) with Ce at (0, 4) then brings Cf's centroid back to the centre row.
SHORT_CF_PATTERN = ["YXYEFXY.",
                    "YXBFEBYX",
                    "YXAFEYYX",
                    "XAa.EbAX",
                    "XYXE.AXY",
                    "XYBEEBXY",
                    ".YXFFYXY"]

# Middle-block weights that leave cells of the sd4 grid free, the free cells as (row, column), and the patterns
FREE_CASES = {"sd4": (SD4_MINUS, [(3, 3)], SD4_PATTERN),
              "short_cf": (SHORT_CF_MINUS, [(2, 4), (3, 3)], SHORT_CF_PATTERN)}

# Carry detector pattern as drawn, top row first
DETECTOR_PATTERN = ["YXYXYXY",
                    "XYXTXYX",
                    "YXYXYXY"]
DETECTOR_LETTERS = {"CX": "X", "CY": "Y", "CT": "T"}


def built(path):
    assert path.exists(), f"{path} is missing; make sized layout builds it before the tests"
    return path


SIZED = {}


def sized_design(design):
    # Size each design once
    if design not in SIZED:
        print(f"sizing {design}")
        description = load_description(DESIGNS / f"{design}.yaml")
        amplifier = summing_amp.size(description)
        array = summing_array.size(description, amplifier)
        SIZED[design] = description, amplifier, array
    return SIZED[design]


def nets_of(design):
    if design == "sd4_digit":
        return {"fg_plus": SD4_PLUS, "fg_minus": SD4_MINUS}
    if design == "even_ce":
        return {"fg_plus": EVEN_CE_PLUS, "fg_minus": EVEN_CE_MINUS}
    return summing_array.groups_of(sized_design(design)[2].circuit)


def by_units(nets):
    return sorted(nets, key=lambda net: (sum(units for _, units in nets[net]), net))


class Split:
    # One split pattern with the net of each cell

    def __init__(self, nets):
        self.nets = nets
        self.inner, self.outer = by_units(nets)
        self.rows, self.columns, self.inner_columns, self.pattern = arrays.split_pattern(
            nets[self.inner], nets[self.outer], RATIO)
        self.net_of = {name: net for net, groups in nets.items() for name, _ in groups}
        self.units = {name: units for groups in nets.values() for name, units in groups}
        self.centre = (Fraction(self.rows - 1, 2), Fraction(self.columns - 1, 2))
        print(f"{self.rows} x {self.columns}, {self.inner} in columns {self.inner_columns}")
        for row in reversed(range(self.rows)):
            print("  " + " ".join("%-14s" % self.pattern.get((row, column), ".") for column in range(self.columns)))

    def mirror(self, cell):
        return self.rows - 1 - cell[0], self.columns - 1 - cell[1]

    def cells(self, name):
        return [cell for cell, group in self.pattern.items() if group == name]

    def free_cells(self):
        return free_cells(self.rows, self.inner_columns, self.pattern)

    def offset_um(self, cells):
        # Centroid of cells from the grid centre
        row = Fraction(sum(cell[0] for cell in cells), len(cells)) - self.centre[0]
        column = Fraction(sum(cell[1] for cell in cells), len(cells)) - self.centre[1]
        return float(column) * PITCH_X, float(row) * PITCH_Y


def free_cells(rows, inner_columns, pattern):
    # Spare cells of the middle columns, which the column strip shorts to the inner net
    return [(row, column) for row in range(rows) for column in inner_columns if (row, column) not in pattern]


SPLITS = {}


def split_of(design):
    if design not in SPLITS:
        print(f"split pattern of {design}")
        SPLITS[design] = Split(nets_of(design))
    return SPLITS[design]


DESIGN_CASES = ["sd4_digit", "sd3_digit"]
SPARE_CASES = DESIGN_CASES + ["even_ce"]


# Split patterns

@pytest.mark.parametrize("design", DESIGN_CASES)
def test_split_block_of_each_net_is_symmetric(design):
    split = split_of(design)
    for net in split.nets:
        # Count the free middle cells with the inner net, whose plates they carry
        block = {cell for cell, name in split.pattern.items() if split.net_of[name] == net}
        if net == split.inner:
            block |= set(split.free_cells())
        lonely = sorted(cell for cell in block if split.mirror(cell) not in block)
        print(f"{net}: {len(block)} cells, {len(lonely)} without a mirror")
        assert not lonely, f"{design}: cells {lonely} of {net} have no {net} cell mirrored through the centre"


@pytest.mark.parametrize("design", DESIGN_CASES)
def test_split_counts_every_unit(design):
    split = split_of(design)
    for name, units in split.units.items():
        print(f"{name}: {len(split.cells(name))} cells for {units} units")
        assert len(split.cells(name)) == units, f"{design}: {name} has {len(split.cells(name))} cells, not {units}"
    strays = sorted(set(split.pattern.values()) - set(split.units))
    assert not strays, f"{design}: the pattern holds groups {strays} that were not asked for"
    outside = sorted(cell for cell in split.pattern
                     if not (0 <= cell[0] < split.rows and 0 <= cell[1] < split.columns))
    assert not outside, f"{design}: cells {outside} lie outside the {split.rows} x {split.columns} grid"


@pytest.mark.parametrize("design", DESIGN_CASES)
def test_split_fewer_units_take_the_middle_columns(design):
    split = split_of(design)
    middle = set(split.inner_columns)
    assert {split.columns - 1 - column for column in middle} == middle, (
        f"{design}: columns {split.inner_columns} are not centred in {split.columns}")
    for cell, name in sorted(split.pattern.items()):
        expected = split.inner if cell[1] in middle else split.outer
        assert split.net_of[name] == expected, (
            f"{design}: cell {cell} holds {name} of {split.net_of[name]}, expected a group of {expected}")


@pytest.mark.parametrize("design", DESIGN_CASES)
def test_split_odd_units_mirrored_by_partner(design):
    split = split_of(design)
    for net, groups in split.nets.items():
        # Pair odd groups smallest first, the smallest alone on the centre when their count is odd, or
        # mirrored by the free cell when the block leaves one
        odd = sorted((name for name, units in groups if units % 2), key=lambda name: (split.units[name], name))
        free = split.free_cells() if net == split.inner else []
        partner = {}
        if len(free) == 1:
            partner[odd[0]] = None
            odd = odd[1:]
        elif len(odd) % 2:
            partner[odd[0]] = odd[0]
            odd = odd[1:]
        for first, second in zip(odd[::2], odd[1::2]):
            partner[first], partner[second] = second, first

        for name, units in groups:
            crossing = [cell for cell in split.cells(name) if split.pattern.get(split.mirror(cell)) != name]
            centre = [cell for cell in split.cells(name) if split.mirror(cell) == cell]
            print(f"{name}: {len(crossing)} units mirrored by another group, {len(centre)} on the centre")
            if units % 2 == 0:
                assert not crossing and not centre, f"{design}: {name} has unpaired units at {crossing + centre}"
            elif partner[name] is None:
                assert len(crossing) == 1 and split.mirror(crossing[0]) == free[0], (
                    f"{design}: {name} has units {crossing} without a mirror of its own, "
                    f"expected one mirrored by the free cell {free[0]}")
            elif partner[name] == name:
                assert not crossing and len(centre) == 1, f"{design}: {name} does not hold the centre cell alone"
            else:
                assert len(crossing) == 1, f"{design}: {name} has {len(crossing)} units without a mirror of its own"
                mirrored = split.pattern.get(split.mirror(crossing[0]))
                assert mirrored == partner[name], (
                    f"{design}: the odd unit of {name} at {crossing[0]} is mirrored by {mirrored}, "
                    f"not by its partner {partner[name]}")


@pytest.mark.parametrize("design", DESIGN_CASES)
def test_split_group_centroids_within_a_quarter_pitch(design):
    split = split_of(design)
    limits = (float(GROUP_REACH) * PITCH_X, float(GROUP_REACH) * PITCH_Y)
    far = []
    for name, units in sorted(split.units.items()):
        if units < 2:
            continue
        offset = split.offset_um(split.cells(name))
        print(f"{name}: centroid ({offset[0]:.3f}, {offset[1]:.3f}) um from the centre, "
              f"limits ({limits[0]:.3f}, {limits[1]:.3f}) um")
        axes = [axis for axis, value, limit in zip("xy", offset, limits) if abs(value) > limit + 1e-9]
        if axes:
            far.append(f"{name} of {units} units at ({offset[0]:.3f}, {offset[1]:.3f}) um along {' and '.join(axes)}")
    assert not far, f"{design}: centroids more than a quarter pitch off the centre: {'; '.join(far)}"


@pytest.mark.parametrize("design", DESIGN_CASES)
def test_split_carry_in_singles_mirrored_beside_the_centre(design):
    split = split_of(design)
    first, second = split.cells("CCARRY_IN_A"), split.cells("CCARRY_IN_B")
    assert len(first) == len(second) == 1, f"{design}: the carry-in inputs hold {len(first)} and {len(second)} cells"
    print(f"carry_in_a at {first[0]}, carry_in_b at {second[0]}")
    assert split.mirror(first[0]) == second[0], (
        f"{design}: carry_in_a at {first[0]} and carry_in_b at {second[0]} are not mirrored through the centre")
    far = []
    for name, cell in (("carry_in_a", first[0]), ("carry_in_b", second[0])):
        rows = abs(cell[0] - split.centre[0])
        columns = abs(cell[1] - split.centre[1])
        if rows > SINGLE_REACH or columns > SINGLE_REACH:
            far.append(f"{name} at {cell} is {float(columns)} columns and {float(rows)} rows out")
    assert not far, f"{design}: more than {float(SINGLE_REACH)} pitches from the centre: {'; '.join(far)}"


@pytest.mark.parametrize("design", SPARE_CASES)
def test_split_outer_spare_cells_are_corners(design):
    split = split_of(design)
    corners = {(0, 0), (0, split.columns - 1), (split.rows - 1, 0), (split.rows - 1, split.columns - 1)}
    spares = sorted((row, column) for row in range(split.rows) for column in range(split.columns)
                    if (row, column) not in split.pattern and column not in split.inner_columns)
    print(f"spare cells {spares} of {split.outer}, free cells {split.free_cells()} of {split.inner}")
    inside = [cell for cell in spares if cell not in corners]
    assert not inside, f"{design}: spare cells {inside} of the {split.rows} x {split.columns} grid are not corners"


@pytest.mark.parametrize("design", DESIGN_CASES)
def test_split_either_order_gives_one_grid(design):
    split = split_of(design)

    # Call with the larger net first
    try:
        swapped = arrays.split_pattern(split.nets[split.outer], split.nets[split.inner], RATIO)
    except PatternError as error:
        pytest.fail(f"{design}: with {split.outer} passed as the inner net, split_pattern refuses: {error}")
    rows, columns, inner_columns, pattern = swapped
    print(f"swapped call: {rows} x {columns}, inner columns {inner_columns}")
    assert (rows, columns) == (split.rows, split.columns), (
        f"{design}: the swapped call gives {rows} x {columns}, not {split.rows} x {split.columns}")
    middle = sorted({split.net_of[name] for cell, name in pattern.items() if cell[1] in inner_columns})
    assert middle == [split.inner], (
        f"{design}: the swapped call puts {middle} in the middle columns, not {split.inner}, "
        f"which has fewer units")
    assert pattern == split.pattern, f"{design}: the swapped call gives another pattern"


def drawn(rows, columns, pattern):
    lines = ["".join(SPLIT_LETTERS[pattern[(row, column)]] if (row, column) in pattern else "."
                     for column in range(columns)) for row in reversed(range(rows))]
    print("\n".join(lines))
    return lines


def test_split_sd4_pattern_is_unchanged():
    rows, columns, inner_columns, pattern = arrays.split_pattern(FULL_BLOCK_MINUS, SD4_PLUS, RATIO)
    print(f"{rows} x {columns}, fg_minus in columns {inner_columns}")
    assert (rows, columns, inner_columns) == (7, 8, [3, 4])
    assert not free_cells(rows, inner_columns, pattern), "14 units on fg_minus leave a middle cell free"
    assert drawn(rows, columns, pattern) == FULL_BLOCK_PATTERN, "the split pattern of Cf 6 and Ce 8 has changed"


def steps_from_centre(rows, columns, cell):
    return abs(cell[0] - Fraction(rows - 1, 2)) + abs(cell[1] - Fraction(columns - 1, 2))


@pytest.mark.parametrize("case", list(FREE_CASES))
def test_split_free_cells_in_the_sd4_grid(case):
    minus, expected, lines = FREE_CASES[case]
    units = sum(count for _, count in minus)
    rows, columns, inner_columns, pattern = arrays.split_pattern(minus, SD4_PLUS, RATIO)
    print(f"{units} units on fg_minus: {rows} x {columns}, fg_minus in columns {inner_columns}")
    assert (rows, columns, inner_columns) == (7, 8, [3, 4]), f"{units} units on fg_minus leave the sd4 digit's grid"
    free = free_cells(rows, inner_columns, pattern)
    print(f"free cells {free}")
    assert free == expected, f"the middle columns have free cells {free}, expected {expected}"

    # Check one free cell against every middle cell
    if len(free) == 1:
        nearest = min(steps_from_centre(rows, columns, (row, column))
                      for row in range(rows) for column in inner_columns)
        assert steps_from_centre(rows, columns, free[0]) == nearest, (
            f"the free cell {free[0]} is not a middle cell nearest the centre")
    assert drawn(rows, columns, pattern) == lines, f"the split pattern of {minus} has changed"


# Weights that leave two cells of the sd4 middle block free, and the free cells as (row, column). When Cf and
# Ce are both odd, each frees one cell and the two are not mirrored. Equal even groups pad Ce, first by name.
PAIR_CASES = {"short_cf": (SHORT_CF_MINUS, [(2, 4), (3, 3)]),
              "cf_7_ce_5": ([("CF", 7), ("CE", 5)], [(2, 4), (3, 3)]),
              "cf_4_ce_8": ([("CF", 4), ("CE", 8)], [(2, 4), (4, 3)]),
              "cf_8_ce_4": ([("CF", 8), ("CE", 4)], [(2, 4), (4, 3)]),
              "cf_6_ce_6": ([("CF", 6), ("CE", 6)], [(3, 3), (3, 4)])}


@pytest.mark.parametrize("case", list(PAIR_CASES))
def test_split_two_free_cells_come_from_the_padded_groups(case):
    minus, expected = PAIR_CASES[case]
    split = Split({"fg_plus": SD4_PLUS, "fg_minus": minus})
    assert (split.rows, split.columns, split.inner_columns) == (7, 8, [3, 4]), (
        f"{case}: 12 units on fg_minus leave the sd4 digit's grid")
    free = split.free_cells()
    print(f"free cells {free}")
    assert free == expected, f"{case}: the middle columns have free cells {free}, expected {expected}"
    for name, units in minus:
        assert len(split.cells(name)) == units, f"{case}: {name} has {len(split.cells(name))} cells, not {units}"

    # Count the groups of each row against the met2 lines
    lines = len(LINE_OFFSETS)
    for row in range(split.rows):
        groups = {name for (cell_row, _), name in split.pattern.items() if cell_row == row}
        assert len(groups) <= lines, f"{case}: row {row} holds {len(groups)} groups, more than {lines} lines"


def test_free_pattern_two_free_cells_leave_the_centre_cell_held():
    # Three middle columns of a 5 x 9 grid hold the centre cell. Of three odd groups the two least are padded,
    # and the third takes the centre cell in the fill, so no padded group can free it.
    rows, columns, middle = 5, 9, (3, 4, 5)
    groups = [("A", 1), ("B", 5), ("C", 7)]
    cells = [(row, column) for row in range(rows) for column in middle]
    pattern = arrays.free_pattern(cells, groups, rows, columns, RATIO)
    free = free_cells(rows, middle, pattern)
    print(f"free cells {free}, centre cell holds {pattern.get((2, 4))}")
    assert len(free) == 2, f"free cells {free}, expected two"
    assert (2, 4) in pattern, "the centre cell is left free"
    for name, units in groups:
        held = sum(1 for value in pattern.values() if value == name)
        assert held == units, f"{name} holds {held} cells, not {units}"


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("case", list(FREE_CASES))
def test_split_free_cells_in_either_order(case, order):
    minus, _, lines = FREE_CASES[case]
    minus = minus if order == "given" else minus[::-1]
    first = arrays.split_pattern(minus, SD4_PLUS, RATIO)
    second = arrays.split_pattern(SD4_PLUS, minus, RATIO)
    print(f"{[name for name, _ in minus]}: {first[0]} x {first[1]} and {second[0]} x {second[1]}")
    assert first == second, "the order of the nets changes the pattern"
    assert drawn(*first[:2], first[3]) == lines, "the order of the groups changes the pattern"


# Centroids in pitches from the centre, (row, column), worked out from the drawn patterns
FREE_CENTROIDS = {"sd4": {"CF": (0, 0), "CE": (0, Fraction(1, 14))},
                  "short_cf": {"CF": (0, Fraction(-1, 10)), "CE": (Fraction(1, 7), Fraction(1, 14))}}


@pytest.mark.parametrize("case", list(FREE_CASES))
def test_split_free_cells_keep_centroids_within_a_quarter_pitch(case):
    split = Split({"fg_plus": SD4_PLUS, "fg_minus": FREE_CASES[case][0]})
    for name, expected in FREE_CENTROIDS[case].items():
        cells = split.cells(name)
        rows = Fraction(sum(cell[0] for cell in cells), len(cells)) - split.centre[0]
        columns = Fraction(sum(cell[1] for cell in cells), len(cells)) - split.centre[1]
        print(f"{name}: centroid ({float(columns):.3f}, {float(rows):.3f}) pitches from the centre")
        assert abs(rows) <= GROUP_REACH and abs(columns) <= GROUP_REACH, (
            f"{name} has its centroid ({columns}, {rows}) pitches off the centre")
        assert (rows, columns) == expected, f"{name} has its centroid at {(rows, columns)}, expected {expected}"


@pytest.mark.parametrize("case", list(FREE_CASES))
def test_split_free_cells_rows_fit_the_lines(case):
    # Each group of a row needs one met2 line under it
    split = Split({"fg_plus": SD4_PLUS, "fg_minus": FREE_CASES[case][0]})
    lines = len(LINE_OFFSETS)
    for row in range(split.rows):
        groups = {name for (cell_row, _), name in split.pattern.items() if cell_row == row}
        print(f"row {row}: {len(groups)} groups")
        assert len(groups) <= lines, f"row {row} holds {len(groups)} groups, more than {lines} lines"


def test_split_three_free_cells_take_another_grid():
    # 11 units would leave three cells of the 7 x 2 middle block free, one more than a mirrored pair
    rows, columns, inner_columns, pattern = arrays.split_pattern([("CF", 4), ("CE", 7)], SD4_PLUS, RATIO)
    print(f"{rows} x {columns}, fg_minus in columns {inner_columns}")
    free = free_cells(rows, inner_columns, pattern)
    print(f"free cells {free}")
    assert (rows, columns) != (7, 8), "11 units on fg_minus take the 7 x 8 grid"
    assert len(free) <= 2, f"the middle columns have free cells {free}"


# Pattern refusals

def test_pattern_error_is_a_value_error():
    assert issubclass(PatternError, ValueError)


@pytest.mark.parametrize("inner, outer", [([], SD4_PLUS), (SD4_MINUS, []), ([("CF", 0)], SD4_PLUS),
                                          (SD4_MINUS, [("CX", 0), ("CY", 0)])],
                         ids=["inner_empty", "outer_empty", "inner_zero", "outer_zero"])
def test_split_refuses_a_net_without_units(inner, outer):
    with pytest.raises(PatternError) as caught:
        arrays.split_pattern(inner, outer, RATIO)
    print(f"refused: {caught.value}")


def test_fill_refuses_cells_not_symmetric():
    cells = [(0, 0), (0, 1), (0, 2), (1, 0), (1, 1)]
    with pytest.raises(PatternError) as caught:
        arrays.fill_pattern(cells, [("A", 2), ("B", 2)], 2, 3)
    print(f"refused: {caught.value}")


ODD_WITHOUT_CENTRE = {
    "fill_centre_cell_missing": lambda: arrays.fill_pattern(
        [(row, column) for row in range(3) for column in range(3) if (row, column) != (1, 1)],
        [("A", 3), ("B", 2)], 3, 3),
    "centroid_even_rows": lambda: arrays.centroid_pattern([("A", 3), ("B", 2)], 2, 3),
    "centroid_even_columns": lambda: arrays.centroid_pattern([("A", 1), ("B", 2), ("C", 2)], 3, 2),
    "split_odd_groups_on_the_outer_net": lambda: arrays.split_pattern([("F", 2)], [("A", 3), ("B", 2)], RATIO),
    "split_odd_groups_beside_a_free_cell": lambda: arrays.split_pattern(
        SD4_MINUS, [("CX", 15), ("CY", 14)] + SD4_PLUS[2:], RATIO),
}


@pytest.mark.parametrize("case", sorted(ODD_WITHOUT_CENTRE))
def test_odd_count_of_odd_groups_needs_a_centre_cell(case):
    with pytest.raises(PatternError) as caught:
        ODD_WITHOUT_CENTRE[case]()
    print(f"refused: {caught.value}")


# Grid rows, grid columns, middle columns, groups and the refusal
FREE_COUNT = "a block with free cells needs one or two cells more than its units"
FREE_REFUSALS = {
    "one_free_cell_beside_even_groups": (5, 9, (3, 4, 5), [("CF", 6), ("CE", 8)],
                                         "one free cell needs an odd count of units"),
    "two_free_cells_beside_one_odd_group": (5, 9, (3, 4, 5), [("CF", 6), ("CE", 7)],
                                            "two free cells need an even count of units"),
    "three_free_cells": (7, 8, (3, 4), [("CF", 4), ("CE", 7)], FREE_COUNT),
    "no_free_cell": (7, 5, (2,), [("CF", 3), ("CE", 4)], FREE_COUNT),
    "more_units_than_cells": (7, 8, (3, 4), [("CF", 8), ("CE", 7)], FREE_COUNT),
    "no_groups": (1, 8, (3, 4), [], FREE_COUNT),
}


@pytest.mark.parametrize("case", sorted(FREE_REFUSALS))
def test_free_pattern_refuses_a_block_it_cannot_pad(case):
    rows, columns, middle, groups, message = FREE_REFUSALS[case]
    cells = [(row, column) for row in range(rows) for column in middle]
    with pytest.raises(PatternError) as caught:
        arrays.free_pattern(cells, groups, rows, columns, RATIO)
    print(f"refused: {caught.value}")
    assert message in str(caught.value), f"{case}: refused with {str(caught.value)!r}, expected {message!r}"


# Middle blocks of the sd4 grid (7 rows, columns 3 and 4) and of a 7 x 9 grid (columns 3 to 5)
SD4_BLOCK = (7, 8, (3, 4))
WIDE_BLOCK = (7, 9, (3, 4, 5))

# Block, groups, and the units the mirrored fill adds to each padded group
PADDED = {
    "one_free_least_odd_first": (SD4_BLOCK, [("A", 3), ("B", 5), ("C", 5)], {"A": 1}),
    "one_free_least_odd_last": (SD4_BLOCK, [("A", 5), ("B", 5), ("C", 3)], {"C": 1}),
    "one_free_even_group_least": (SD4_BLOCK, [("A", 2), ("B", 11)], {"B": 1}),
    "two_free_least_first": (SD4_BLOCK, [("A", 4), ("B", 8)], {"A": 2}),
    "two_free_least_last": (SD4_BLOCK, [("A", 8), ("B", 4)], {"B": 2}),
    "two_free_two_odd_groups": (SD4_BLOCK, [("A", 9), ("B", 3)], {"A": 1, "B": 1}),
    "two_free_two_odd_beside_an_even_group": (SD4_BLOCK, [("A", 2), ("B", 7), ("C", 3)], {"B": 1, "C": 1}),
    "two_free_least_odd_first": (WIDE_BLOCK, [("A", 3), ("B", 5), ("C", 11)], {"A": 1, "B": 1}),
    "two_free_least_odd_last": (WIDE_BLOCK, [("A", 11), ("B", 5), ("C", 3)], {"B": 1, "C": 1}),
}


@pytest.mark.parametrize("case", list(PADDED))
def test_free_pattern_pads_the_least_groups(monkeypatch, case):
    (rows, columns, middle), groups, padding = PADDED[case]
    cells = [(row, column) for row in range(rows) for column in middle]

    # Record what free_pattern hands to the mirrored fill and what the fill returns
    given, filled = [], []
    fill = arrays.fill_pattern

    def recording_fill(cells, groups, *arguments):
        pattern = fill(cells, groups, *arguments)
        given.append(dict(groups))
        filled.append(dict(pattern))
        return pattern

    monkeypatch.setattr(arrays, "fill_pattern", recording_fill)
    pattern = arrays.free_pattern(cells, groups, rows, columns, RATIO)
    expected = {name: units + padding.get(name, 0) for name, units in groups}
    free = free_cells(rows, middle, pattern)
    print(f"filled {given}, free cells {free}")
    assert given == [expected], f"the fill was given {given}, expected {padding} added: {expected}"
    for name, units in groups:
        held = sum(1 for value in pattern.values() if value == name)
        assert held == units, f"{name} holds {held} cells, not {units}"

    # Take each padded group's cells nearest the centre of the fill, ties by cell
    freed = []
    for name, extra in padding.items():
        own = sorted((cell for cell, value in filled[0].items() if value == name),
                     key=lambda cell: (steps_from_centre(rows, columns, cell), cell))
        freed += own[:extra]
    print(f"cells of the padded groups nearest the centre {sorted(freed)}")
    assert free == sorted(freed), f"free cells {free}, expected the padded groups' cells {sorted(freed)}"


# Carry detector pattern

def test_detector_pattern_keeps_its_centre_and_pairs():
    rows, columns = arrays.choose_grid(21)
    assert (rows, columns) == (3, 7), f"21 units take a {rows} x {columns} grid, not 3 x 7"
    pattern = arrays.centroid_pattern([("CX", 10), ("CY", 10), ("CT", 1)], rows, columns)
    drawn = ["".join(DETECTOR_LETTERS[pattern[(row, column)]] for column in range(columns))
             for row in reversed(range(rows))]
    print("\n".join(drawn))
    assert pattern[(1, 3)] == "CT", f"CT is at {[c for c, n in pattern.items() if n == 'CT']}, not the centre"
    for (row, column), name in pattern.items():
        mirror = (rows - 1 - row, columns - 1 - column)
        assert pattern[mirror] == name, f"{name} at {(row, column)} is mirrored by {pattern[mirror]}"
    assert drawn == DETECTOR_PATTERN, "the carry detector's pattern has changed"


# Sizing

@pytest.mark.parametrize("design", DESIGN_CASES)
def test_sizing_units_follow_the_description(design):
    description, amplifier, array = sized_design(design)
    stage = description.summing_stage
    weights = stage.weights_units
    expected = {"C" + name.upper(): (getattr(weights, name), "fg_plus", name) for name in summing_array.INPUTS}
    expected["CF"] = (stage.feedback_units, "fg_minus", "sum")
    expected["CE"] = (amplifier.network["ce_units"], "fg_minus", "vref")
    side = amplifier.network["trim_side"]
    expected["CTRIM"] = (1, "fg_minus", "vref")

    found = {c.name: (c.units, c.top, c.bottom) for c in array.circuit.capacitors}
    for name in sorted(expected):
        print(f"{name}: {found.get(name)}, expected {expected[name]}")
    assert found == expected
    for capacitor in array.circuit.capacitors:
        assert capacitor.model == stage.unit_capacitor.model
        if capacitor.name == "CTRIM":
            assert (capacitor.w, capacitor.l) == (side, side), f"CTRIM is {capacitor.w} x {capacitor.l} um, not {side}"
            assert not capacitor.is_unit
        else:
            assert capacitor.is_unit, f"{capacitor.name} is not drawn from units"
    unit = array.circuit.unit_capacitor
    assert (unit["w"], unit["l"]) == (stage.unit_capacitor.w_um, stage.unit_capacitor.l_um)
    if design == "sd4_digit":
        assert summing_array.groups_of(array.circuit) == {"fg_plus": SD4_PLUS, "fg_minus": SD4_MINUS}, (
            "the pattern tests' sd4 counts are not those of the sized digit")


def test_sizing_ports():
    array = sized_design("sd4_digit")[2].circuit
    found = [(port.name, port.direction) for port in array.ports]
    print(f"ports {found}")
    assert found == PORTS
    assert array.floating == ["fg_plus", "fg_minus"]
    circuit = json.loads(built(BUILD / "sized" / f"{CELL}.json").read_text())
    assert circuit["ports"] == [name for name, _ in PORTS], "the built sized description has other ports"


def report_text():
    description, amplifier, array = sized_design("sd4_digit")
    detector = carry_detector.size(description)
    return summing_array.report(array, description, "karsum size", detector, amplifier)


def area_table(text):
    lines = text.split("## Capacitor area of the digit", 1)[1].splitlines()
    rows = {}
    for line in lines:
        if line.startswith("| ") and line.endswith(" um2 |"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = (cells[1], float(cells[2].replace(" um2", "").replace(",", "")))
    return rows


def test_report_area_rows_are_cells_times_pitch():
    text = report_text()
    print(text)

    # 9 x 10 cells with the dummy ring, each (2.8 + 1.86 + 1.2) x (2.8 + 0.4 + 1.2) = 25.784 um2, and 90 - 53
    # spare cells, the free middle cell among them
    assert "Each cell of a grid takes 25.78 um2" in text
    assert "| summing_array units | 53 units in 7 x 8, 37 dummy or spare cells | 2,321 um2 |" in text

    # Trim at (3.38 + 3.06) x (3.38 + 1.6) = 32.07 um2, and 5 x 9 cells for each detector array
    assert "| summing_array trim | 3.38 x 3.38 um | 32 um2 |" in text
    assert "| carry_detector array of fg_a | 21 units in 3 x 7, 24 dummy or spare cells | 1,160 um2 |" in text
    assert "| carry_detector array of fg_b | 21 units in 3 x 7, 24 dummy or spare cells | 1,160 um2 |" in text


def test_report_digit_total_is_the_sum_of_rows():
    rows = area_table(report_text())
    total = rows.pop("digit")[1]
    print(f"rows {rows}, digit {total}")
    assert len(rows) == 5, f"expected five area rows, found {sorted(rows)}"

    # Work out the Miller capacitor's row from its printed side
    side = float(rows["summing_amp CC"][0].split(" x ")[0])
    expected = 90 * 25.784 + 32.0712 + 2 * 45 * 25.784 + (side + 3.06) * (side + 1.6)
    assert abs(sum(value for _, value in rows.values()) - total) <= 0.5 * len(rows), (
        f"the digit's {total:,.0f} um2 is not the sum of its rows")
    assert total == round(expected), f"the digit's {total:,.0f} um2 is not the {expected:,.1f} um2 worked out here"


@pytest.mark.parametrize("kind", ["unit", "trim"])
def test_footprint_matches_the_kit_cell(kind):
    circuit = json.loads(built(BUILD / "sized" / f"{CELL}.json").read_text())
    if kind == "unit":
        spec = circuit["unit_capacitor"]
    else:
        spec = next(c for c in circuit["capacitors"] if c["w"])
    name = placement.cell_name(spec["model"], spec["w"], spec["l"])
    path = BUILD / "layout" / CELL / "devices" / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; make layout writes it"

    # Read the met3 outline and add the generator's spacing
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path} holds {len(tops)} top cells"
    index = layout.find_layer(*MET3)
    assert index is not None, f"{path} has no met3"
    outline = db.Region(tops[0].begin_shapes_rec(index)).bbox()
    space = placement.UNIT_SPACE
    pitch_um2 = (outline.width() + space) * (outline.height() + space) * layout.dbu * layout.dbu
    formula = summing_array.footprint_um2(spec["w"], spec["l"])
    print(f"{name}: met3 {outline.width()} x {outline.height()} nm, pitch {pitch_um2:.6f} um2, "
          f"footprint_um2 {formula:.6f} um2")
    assert abs(pitch_um2 - formula) <= 1e-6, (
        f"{name}: the kit cell takes {pitch_um2:.6f} um2 with its spacing, footprint_um2 gives {formula:.6f}")


# Layout generator

def generate(circuit_path, device_folder, output, seed="0"):
    return generate_cell(CELL, circuit_path, device_folder, output, seed)


@pytest.fixture
def inputs(tmp_path):
    # Copy the built description and device cells
    circuit = tmp_path / f"{CELL}.json"
    shutil.copy(built(BUILD / "sized" / f"{CELL}.json"), circuit)
    devices = tmp_path / "devices"
    shutil.copytree(built(BUILD / "layout" / CELL / "devices"), devices)
    return circuit, devices


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path} holds {len(tops)} top cells"
    return layout, tops[0]


def labels(layout, cell):
    found = []
    for spec in LABEL_LAYERS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                found.append((shapes.shape().text.string, spec))
            shapes.next()
    return found


def test_generator_labels_every_port(inputs, tmp_path):
    circuit, devices = inputs
    output = tmp_path / f"{CELL}.gds"
    result = generate(circuit, devices, output)
    assert result.returncode == 0 and output.is_file(), "the built sized description does not lay out"
    layout, top = read_gds(output)
    assert top.name == CELL, f"the top cell is {top.name}, not {CELL}"
    found = labels(layout, top)
    print(f"labels {sorted(found)}")
    named = {name for name, _ in found}
    missing = [port for port in json.loads(circuit.read_text())["ports"] if port not in named]
    assert not missing, f"ports {missing} have no label on li, met1, met2, met3 or met4"


def test_generator_output_is_byte_identical(inputs, tmp_path):
    circuit, devices = inputs
    outputs = []
    for seed in ("1", "2"):
        output = tmp_path / f"{CELL}_{seed}.gds"
        result = generate(circuit, devices, output, seed)
        assert result.returncode == 0 and output.is_file(), f"no GDS with hash seed {seed}"
        outputs.append(output.read_bytes())

        # Let the clock pass a second, so that a time written into the file shows
        time.sleep(1.1)
    differing = [index for index, (first, second) in enumerate(zip(*outputs)) if first != second]
    print(f"{len(outputs[0])} and {len(outputs[1])} bytes, {len(differing)} differ")
    assert len(outputs[0]) == len(outputs[1]) and not differing, (
        f"the two GDS files differ in {len(differing)} bytes, the first at offset {differing[:1]}")


def test_generator_draws_the_pattern_and_the_trim(inputs, tmp_path):
    circuit_path, devices = inputs
    circuit = json.loads(circuit_path.read_text())
    output = tmp_path / f"{CELL}.gds"
    result = generate(circuit_path, devices, output)
    assert result.returncode == 0 and output.is_file(), "the built sized description does not lay out"

    # Work out the grid from the sized groups
    groups = {}
    for capacitor in circuit["capacitors"]:
        if not capacitor["w"]:
            groups.setdefault(capacitor["top"], []).append((capacitor["name"], capacitor["units"]))
    inner, outer = by_units(groups)
    rows, columns = arrays.split_pattern(groups[inner], groups[outer], RATIO)[:2]
    trim = next(c for c in circuit["capacitors"] if c["w"])
    unit = circuit["unit_capacitor"]
    unit_size = (placement.grid_nm(unit["w"]), placement.grid_nm(unit["l"]))
    trim_size = (placement.grid_nm(trim["w"]), placement.grid_nm(trim["l"]))

    # Count capm plates by size
    layout, top = read_gds(output)
    index = layout.find_layer(*CAPM)
    assert index is not None, "the layout has no capm"
    sizes = {}
    for polygon in db.Region(top.begin_shapes_rec(index)).each():
        box = polygon.bbox()
        sizes[(box.width(), box.height())] = sizes.get((box.width(), box.height()), 0) + 1
    print(f"{rows} x {columns} grid, capm plates by size {sizes}")
    expected = {unit_size: (rows + 2) * (columns + 2), trim_size: 1}
    assert sizes == expected, f"capm plates {sizes}, expected {expected}"


@pytest.mark.parametrize("case", list(FREE_CASES))
def test_generator_shorts_the_free_cells_to_fg_minus(inputs, tmp_path, case):
    minus, expected, _ = FREE_CASES[case]
    circuit_path, devices = inputs
    circuit = json.loads(circuit_path.read_text())
    for name, units in minus:
        set_capacitor(name, "units", units)(circuit)
    circuit_path.write_text(json.dumps(circuit))
    output = tmp_path / f"{CELL}.gds"
    result = generate(circuit_path, devices, output)
    assert result.returncode == 0 and output.is_file(), f"{case}: {minus} does not lay out: {result.stderr}"
    for row, column in expected:
        assert f"free cell at row {row}, column {column}, shorted to fg_minus" in result.stdout

    # Run the common-centroid check on the drawn array
    check = subprocess.run([sys.executable, "-m", "karsum.layout_check", "common-centroid", str(output)],
                           cwd=ROOT, capture_output=True, text=True)
    print(check.stdout + check.stderr)
    note = next((line for line in check.stdout.splitlines() if " groups " in line), "")
    units = dict(minus)
    assert (f"36 dummies, {len(expected)} shorted to their top-plate net, groups {units['CF']} fg_minus/sum, "
            f"{units['CE']} fg_minus/vref," in note), f"{case}: the traced array reads {note!r}"
    assert check.returncode == 0 and check.stdout.splitlines()[-1].endswith(" PASS"), (
        f"{case}: the common-centroid check does not pass")

    # Find the shorted units from the labelled ports and map them back to the pattern
    extraction = layout_check.Extraction(*layout_check.load_top(output))
    plates, found = layout_check.capacitor_arrays(extraction, "vss", [])
    assert len(found) == 1, f"{case}: {len(found)} arrays traced"
    array = found[0]
    shorted = [unit for unit in array.units if not plates.is_dummy(unit) and plates.is_shorted(unit)]
    cells = sorted(((unit.position[1] - array.rows[0]) // array.pitch_y - 1,
                    (unit.position[0] - array.columns[0]) // array.pitch_x - 1) for unit in shorted)
    nets = {plates.title(unit.tops[0]) for unit in shorted}
    print(f"shorted units at {cells} on {nets}")
    assert cells == expected, f"{case}: shorted units at {cells}, expected the free cells {expected}"
    assert nets == {"fg_minus"}, f"{case}: shorted units on {nets}, not fg_minus"


def set_capacitor(name, key, value):
    def change(circuit):
        next(c for c in circuit["capacitors"] if c["name"] == name)[key] = value
    return change


def drop_trim(circuit):
    circuit["capacitors"] = [c for c in circuit["capacitors"] if not c["w"]]


def add_trim(circuit):
    trim = dict(next(c for c in circuit["capacitors"] if c["w"]), name="CTRIM2")
    circuit["capacitors"].append(trim)


BAD_INPUTS = {
    "no_trim": (drop_trim, "expected one trim capacitor, found 0"),
    "two_trims": (add_trim, "expected one trim capacitor, found 2"),
    "unit_top_on_sum": (set_capacitor("CF", "top", "sum"), "CF: top plate on sum"),
    "unit_top_on_vss": (set_capacitor("CX", "top", "vss"), "CX: top plate on vss"),
    "trim_top_on_vref": (set_capacitor("CTRIM", "top", "vref"), "CTRIM"),
    # The trim hangs under the exit of the net with fewer units, so on any other net it must be refused
    "trim_top_on_fg_plus": (set_capacitor("CTRIM", "top", "fg_plus"), "CTRIM"),
}


def refused(result, output, case, message):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1, f"{case}: exit status {result.returncode}, expected 1"
    assert "Traceback" not in result.stderr, f"{case}: the generator crashed instead of refusing the input"
    assert len(lines) == 1 and lines[0].startswith("place: "), f"{case}: stderr reads {lines}, not one place: line"
    assert message in lines[-1], f"{case}: the message {lines[-1]!r} does not say {message!r}"
    assert not output.exists(), f"{case}: a GDS was written"


@pytest.mark.parametrize("case", sorted(BAD_INPUTS))
def test_bad_sized_description_fails(inputs, tmp_path, case):
    circuit_path, devices = inputs
    change, message = BAD_INPUTS[case]
    circuit = json.loads(circuit_path.read_text())
    change(circuit)
    circuit_path.write_text(json.dumps(circuit))
    output = tmp_path / f"{CELL}.gds"
    refused(generate(circuit_path, devices, output), output, case, message)


def test_garbled_sized_description_fails(inputs, tmp_path):
    circuit_path, devices = inputs
    circuit_path.write_text(circuit_path.read_text()[:300])
    output = tmp_path / f"{CELL}.gds"
    refused(generate(circuit_path, devices, output), output, "garbled_json", "place: ")


def test_missing_device_folder_fails(inputs, tmp_path):
    circuit_path, devices = inputs
    shutil.rmtree(devices)
    output = tmp_path / f"{CELL}.gds"
    refused(generate(circuit_path, devices, output), output, "missing_devices", "place: missing")


def test_missing_trim_cell_fails(inputs, tmp_path):
    circuit_path, devices = inputs
    trim = next(c for c in json.loads(circuit_path.read_text())["capacitors"] if c["w"])
    (devices / (placement.cell_name(trim["model"], trim["w"], trim["l"]) + ".gds")).unlink()
    output = tmp_path / f"{CELL}.gds"
    refused(generate(circuit_path, devices, output), output, "missing_trim_cell", "place: missing device cell")
