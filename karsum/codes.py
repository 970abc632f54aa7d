"""Adder digit codes bench figures"""

import csv
import io
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import equations
from .errors import KarsumError, Parser, UsageError

DIGIT = equations.digit_for_radix(4)
CODES = len(DIGIT.digits) ** 2 * 3
BAND_V = 0.012
DRIFT_WINDOW_NS = 10
WAVEFORMS = "codes_waveforms.txt"
PER_CODE = "codes_per_code.csv"
INTEGER_COLUMNS = ["index", "x", "y", "carry_in_a", "carry_in_b", "carry_in", "z", "carry_out_a", "carry_out_b",
                   "carry_out", "s"]
TIME_COLUMNS = ["edge_ns", "sample_ns"]
COLUMNS = INTEGER_COLUMNS + TIME_COLUMNS
VECTORS = ["time", "v(sum)", "v(vref)", "v(vdd)", "i(vsup)"]


class CodesError(KarsumError):
    pass


class Waveforms(NamedTuple):
    time: np.ndarray
    sum: np.ndarray
    vref: np.ndarray
    vdd: np.ndarray
    supply_current: np.ndarray


@dataclass
class Figures:
    level_error_mv: float
    level_error_index: int
    settling_ns: float
    settling_index: int
    supply_ua: float
    table: list = field(repr=False)
    sums: list = field(repr=False)
    errors_mv: list = field(repr=False)
    settling_times_ns: list = field(repr=False)

    def lines(self):
        worst_level = self.table[self.level_error_index]
        worst_settling = self.table[self.settling_index]
        figures = [
            ("level_error_mv", f"{self.level_error_mv:.4f}"),
            ("level_error_signed_mv", f"{self.errors_mv[self.level_error_index]:.4f}"),
            ("level_error_index", worst_level["index"]),
            ("level_error_x", worst_level["x"]),
            ("level_error_y", worst_level["y"]),
            ("level_error_carry_in", worst_level["carry_in"]),
            ("level_error_s", worst_level["s"]),
            ("settling_ns", f"{self.settling_ns:.4f}"),
            ("settling_index", worst_settling["index"]),
            ("settling_x", worst_settling["x"]),
            ("settling_y", worst_settling["y"]),
            ("settling_carry_in", worst_settling["carry_in"]),
            ("settling_s", worst_settling["s"]),
            ("supply_ua", f"{self.supply_ua:.4f}"),
        ]
        return [f"{name} = {value}" for name, value in figures]

    def per_code_text(self):
        lines = ["index,x,y,carry_in,s,sum_mv,level_error_mv,settling_ns"]
        for row, level, error, settling in zip(self.table, self.sums, self.errors_mv, self.settling_times_ns):
            lines.append(f"{row['index']},{row['x']},{row['y']},{row['carry_in']},{row['s']},"
                         f"{level * 1000:.4f},{error:.4f},{settling:.4f}")
        return "\n".join(lines) + "\n"


# Inputs

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CodesError(f"can't read the {what} {path}: {error.strerror}") from None


def finite(text, path, line, column):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CodesError(f"{path}, line {line}: {column} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise CodesError(f"{path}, line {line}: {column} is {text!r}, not a finite number")
    return value


def read_table(path):
    """The codes in bench order, each a dict of its integer columns and its times in ns."""
    lines = read_text(path, "codes table").splitlines()
    first = next((number for number, line in enumerate(lines) if not line.startswith("#")), len(lines))
    reader = csv.reader(io.StringIO("\n".join(lines[first:])))
    header = next(reader, None)
    if header != COLUMNS:
        raise CodesError(f"{path}: the header must be {','.join(COLUMNS)}, got {','.join(header or [])!r}")

    table = []
    for number, cells in enumerate(reader, start=first + 2):
        if len(cells) != len(COLUMNS):
            raise CodesError(f"{path}, line {number}: {len(cells)} columns, expected {len(COLUMNS)}")
        row = {}
        for column, text in zip(COLUMNS, cells):
            if column in TIME_COLUMNS:
                row[column] = finite(text, path, number, column)
                continue
            try:
                row[column] = int(text)
            except ValueError:
                raise CodesError(f"{path}, line {number}: {column} is {text!r}, not a whole number") from None
        table.append(row)

    # Check the bench order and the times
    if len(table) != CODES:
        raise CodesError(f"{path}: {len(table)} codes, expected {CODES}")
    for position, row in enumerate(table):
        if row["index"] != position:
            raise CodesError(f"{path}: code {position} has index {row['index']}, so the table is not in bench order")
        if not row["edge_ns"] < row["sample_ns"]:
            raise CodesError(f"{path}: code {position} is sampled at {row['sample_ns']:g} ns, not after its edge "
                             f"at {row['edge_ns']:g} ns")
        if position and not table[position - 1]["sample_ns"] < row["edge_ns"]:
            raise CodesError(f"{path}: code {position} has its edge at {row['edge_ns']:g} ns, not after the sample "
                             f"of code {position - 1}")
    return table


def read_waveforms(path):
    """The columns that the deck's wrdata writes, as arrays in seconds, volts and amperes."""
    lines = read_text(path, "waveforms").splitlines()
    if not lines or lines[0].split() != VECTORS:
        raise CodesError(f"{path}: the first line must name {' '.join(VECTORS)}, got {(lines or [''])[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(VECTORS):
            raise CodesError(f"{path}, line {number}: {len(cells)} columns, expected {len(VECTORS)}")
        rows.append([finite(text, path, number, name) for text, name in zip(cells, VECTORS)])
    if len(rows) < 2:
        raise CodesError(f"{path}: {len(rows)} time points, too few for a transient")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        line = int(np.argmax(steps <= 0)) + 3
        raise CodesError(f"{path}, line {line}: time does not rise")
    return Waveforms(*data.T)


# Figures

def settling_time(waveforms, edge, sample, target):
    """Time from edge until sum stays within the band around target, by its last exit before the sample."""
    time, level = waveforms.time, waveforms.sum
    inside = slice(np.searchsorted(time, edge, "right"), np.searchsorted(time, sample, "left"))
    times = np.concatenate(([edge], time[inside], [sample]))
    levels = np.concatenate(([np.interp(edge, time, level)], level[inside], [np.interp(sample, time, level)]))
    outside = np.flatnonzero(np.abs(levels - target) > BAND_V)
    if outside.size == 0:
        return 0.0

    # Interpolate the crossing of the band's edge on the side where sum left it
    last = outside[-1]
    bound = target + BAND_V if levels[last] > target else target - BAND_V
    fraction = (levels[last] - bound) / (levels[last] - levels[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - edge


def worst(values):
    """Position of the greatest value, the first of equals."""
    position = 0
    for index, value in enumerate(values):
        if value > values[position]:
            position = index
    return position


def measure(table, waveforms):
    time = waveforms.time
    first_edge = table[0]["edge_ns"] * 1e-9
    last_sample = table[-1]["sample_ns"] * 1e-9
    if time[0] > first_edge or time[-1] < last_sample:
        raise CodesError(f"the waveforms run from {time[0] * 1e9:g} ns to {time[-1] * 1e9:g} ns, which does not "
                         f"cover the codes from {first_edge * 1e9:g} ns to {last_sample * 1e9:g} ns")

    sums, errors_mv, settling_times_ns = [], [], []
    for row in table:
        edge, sample = row["edge_ns"] * 1e-9, row["sample_ns"] * 1e-9
        level = np.interp(sample, time, waveforms.sum)
        vref = np.interp(sample, time, waveforms.vref)
        vdd = np.interp(sample, time, waveforms.vdd)
        sums.append(float(level - vref))
        errors_mv.append(float(level - (vref + row["s"] * vdd / DIGIT.divisions)) * 1000)
        settling_times_ns.append(float(settling_time(waveforms, edge, sample, level)) * 1e9)

    # Average the current over the whole run, by the trapezoid rule on its own steps
    charge = np.sum(np.diff(time) * (waveforms.supply_current[1:] + waveforms.supply_current[:-1]) / 2)
    supply_ua = -float(charge / (time[-1] - time[0])) * 1e6

    level_worst = worst([abs(error) for error in errors_mv])
    settling_worst = worst(settling_times_ns)
    return Figures(level_error_mv=abs(errors_mv[level_worst]), level_error_index=level_worst,
                   settling_ns=settling_times_ns[settling_worst], settling_index=settling_worst,
                   supply_ua=supply_ua, table=table, sums=sums, errors_mv=errors_mv,
                   settling_times_ns=settling_times_ns)


# Shares of the level-error budget

@dataclass
class Shares:
    zero_code_mv: float
    gain_error_mv: float
    gain_error_index: int
    drift_mv: float
    drift_index: int
    table: list = field(repr=False)

    def lines(self):
        figures = [("zero_code_mv", f"{self.zero_code_mv:.4f}"), ("gain_error_mv", f"{self.gain_error_mv:.4f}")]
        figures += [(f"gain_error_{key}", self.table[self.gain_error_index][key]) for key in ("x", "y", "carry_in", "s")]
        figures += [("drift_mv", f"{self.drift_mv:.4f}")]
        figures += [(f"drift_{key}", self.table[self.drift_index][key]) for key in ("x", "y", "carry_in", "s")]
        return [f"{name} = {value}" for name, value in figures]


def shares(figures, waveforms, window_ns=DRIFT_WINDOW_NS):
    """The zero code's sum, the worst full-scale error less it, and the worst drift before the sample."""
    table = figures.table
    zero = [i for i, row in enumerate(table) if (row["x"], row["y"], row["carry_in"]) == (0, 0, 0)]
    full_scale = [i for i, row in enumerate(table) if abs(row["s"]) == DIGIT.digit_max]
    if len(zero) != 1 or not full_scale:
        raise CodesError(f"the table holds the code (0, 0, 0) {len(zero)} times and {len(full_scale)} codes at "
                         f"abs(S) = {DIGIT.digit_max}, so the gain error can't be split from the offset")
    zero = zero[0]

    # Take the zero code's error off each full-scale code's
    gains = [figures.errors_mv[i] - figures.errors_mv[zero] for i in full_scale]
    gain_worst = full_scale[worst([abs(value) for value in gains])]

    # Read how far sum still moves over the window before each sample
    drifts = []
    for row, level in zip(table, figures.sums):
        sample = row["sample_ns"] * 1e-9
        start = max(sample - window_ns * 1e-9, row["edge_ns"] * 1e-9)
        earlier = np.interp(start, waveforms.time, waveforms.sum) - np.interp(start, waveforms.time, waveforms.vref)
        drifts.append((level - float(earlier)) * 1000)
    drift_worst = worst([abs(value) for value in drifts])
    return Shares(zero_code_mv=figures.errors_mv[zero],
                  gain_error_mv=figures.errors_mv[gain_worst] - figures.errors_mv[zero],
                  gain_error_index=gain_worst, drift_mv=drifts[drift_worst], drift_index=drift_worst, table=table)


# Command line

def parser():
    main_parser = Parser(prog="python3 -m karsum.codes",
                         description="Level error, settling and supply current of the adder digit's codes bench.")
    main_parser.add_argument("table", help="the codes table, benches/sd4_digit_codes.csv")
    main_parser.add_argument("--waveforms", help=f"the deck's wrdata output (default: {WAVEFORMS} in $SIGNOFF_DIR)")
    return main_parser


def waveform_path(given):
    if given:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CodesError("SIGNOFF_DIR is not set and no --waveforms was given, so there are no waveforms to read")
    return Path(folder) / WAVEFORMS


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        path = waveform_path(arguments.waveforms)
        table = read_table(arguments.table)
        print(f"codes: {len(table)} codes from {arguments.table}, waveforms from {path}", file=sys.stderr)
        waveforms = read_waveforms(path)
        figures = measure(table, waveforms)
        split = shares(figures, waveforms)
    except (UsageError, KarsumError) as error:
        print(f"codes: error: {error}", file=sys.stderr)
        return 1

    # Keep every code's figures beside the waveforms
    (path.parent / PER_CODE).write_text(figures.per_code_text())
    for line in figures.lines() + split.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
