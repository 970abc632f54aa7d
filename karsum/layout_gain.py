"""Summing stage gain from the extracted capacitor array."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from karsum import equations
from karsum.description import load_description
from karsum.equations import Weights
from karsum.errors import KarsumError, Parser, UsageError
from karsum.summing_amp import size

CELL = "summing_array"
DESCRIPTION = "designs/sd4_digit.yaml"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
INPUTS = Weights.keys()
GATES = ("fg_plus", "fg_minus")
NEEDED_PORTS = (*INPUTS, "fg_plus", "fg_minus", "sum", "vref")
GROUND = "0"

# Resistors up to 1 MOhm join two nets into one, because the gain is a settled charge ratio. The
# extraction ties floating metal and an untapped substrate to ground through 1e15 Ohm for ngspice's
# DC path, and those join nothing.
JOIN_OHMS = 1e6

# Half a Ce unit over Cf in the ratio and 1% in gamma, so one unit more or less in Cf or Ce fails
RATIO_TOLERANCE_UNITS = 0.5
GAMMA_TOLERANCE = 0.01


class ExtractionError(KarsumError):
    pass


@dataclass
class Array:
    cell: str
    ports: list
    pairs: dict
    driven: set
    joined: dict

    def coupled_to(self, net):
        return {other: value for pair, value in self.pairs.items() if net in pair
                for other in pair if other != net}


@dataclass
class Gain:
    cf: float
    ce: float
    c0_minus_array: float
    c0_minus_tables: float
    inputs: dict
    c0_plus_array: float
    c0_plus_tables: float

    @property
    def sum_inputs(self):
        return sum(self.inputs.values())

    @property
    def ratio(self):
        return (self.ce + self.c0_minus_array + self.c0_minus_tables) / self.cf

    @property
    def gamma(self):
        return self.sum_inputs / (self.sum_inputs + self.c0_plus_array + self.c0_plus_tables)


# Extracted netlist

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SCALED = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])$")


def _number(text, where, what, scaled=True):
    try:
        value = float(text)
    except ValueError:
        match = SCALED.match(text) if scaled else None
        if not match:
            raise ExtractionError(f"{where}: {what} {text!r} is not a number") from None
        value = float(match.group(1)) * SCALE[match.group(2)]
    if not math.isfinite(value):
        raise ExtractionError(f"{where}: {what} {text!r} is not finite")
    return value


def _logical_lines(path):
    # Join continuation lines to the line they continue, keeping its number
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        stripped = text.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise ExtractionError(f"{path}, line {number}: a continuation line follows no element")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped:
            lines.append((number, stripped))
    return lines


def _two_terminal(tokens, where, what, unit):
    if len(tokens) != 4:
        raise ExtractionError(f"{where}: a {what} needs two nets and a value, got {' '.join(tokens)!r}")
    value = _number(tokens[3], where, what)
    if value < 0:
        raise ExtractionError(f"{where}: {what} {tokens[3]} is negative")
    return tokens[1], tokens[2], value * unit


def _mim(tokens, where):
    if len(tokens) < 4 or tokens[3] != MIM_MODEL:
        raise ExtractionError(f"{where}: only {MIM_MODEL} devices belong in {CELL}, got {' '.join(tokens)!r}")
    sizes = {}
    for parameter in tokens[4:]:
        key, equals, value = parameter.partition("=")
        if not equals or key not in ("w", "l") or key in sizes:
            raise ExtractionError(f"{where}: unexpected MIM parameter {parameter!r}")
        sizes[key] = _number(value, where, key, scaled=False)
    for key in ("w", "l"):
        if key not in sizes:
            raise ExtractionError(f"{where}: the MIM device has no {key}")
        if sizes[key] <= 0:
            raise ExtractionError(f"{where}: the MIM device's {key} {sizes[key]:g} is not above zero")
    return tokens[1], tokens[2], equations.mim_capacitance_ff(sizes["w"], sizes["l"])


def _joined(path, ports, resistors):
    # Give every net joined through resistors one name, the port's or ground's if it has one
    group = {}

    def root(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    for first, second, ohms in resistors:
        if ohms <= JOIN_OHMS:
            group[root(first)] = root(second)
    members = {}
    for net in {net for first, second, _ in resistors for net in (first, second)}:
        members.setdefault(root(net), []).append(net)
    names = {}
    for nets in members.values():
        named = sorted(net for net in nets if net in ports)
        if len(named) > 1:
            raise ExtractionError(f"{path}: the ports {' and '.join(named)} are joined through resistors")
        name = named[0] if named else GROUND if GROUND in nets else min(nets)
        names.update({net: name for net in nets if net != name})
    return names


def read_extracted(path, cell=CELL):
    """Capacitance between every pair of nets of Magic's extracted netlist, in fF."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} does not exist")
    lines = _logical_lines(path)
    if not [text for _, text in lines if not text.startswith("*")]:
        raise ExtractionError(f"{path} is empty")

    ports = None
    ended = False
    elements = set()
    driven = {GROUND}
    capacitors = []
    resistors = []
    for number, text in lines:
        where = f"{path}, line {number}"
        tokens = text.lower().split()
        kind = tokens[0]

        # Read the subcircuit's frame
        if kind.startswith("*"):
            continue
        if ended:
            raise ExtractionError(f"{where}: {text!r} follows .ends")
        if kind == ".global":
            driven.update(tokens[1:])
            continue
        if kind == ".subckt":
            if ports is not None:
                raise ExtractionError(f"{where}: a second .subckt")
            if len(tokens) < 2 or tokens[1] != cell:
                raise ExtractionError(f"{where}: expected .subckt {cell}, got {text!r}")
            ports = tokens[2:]
            continue
        if kind == ".ends":
            if ports is None or len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != cell):
                raise ExtractionError(f"{where}: {text!r} does not close .subckt {cell}")
            ended = True
            continue
        if ports is None:
            raise ExtractionError(f"{where}: {text!r} comes before .subckt {cell}")

        # Sort the elements
        if kind in elements:
            raise ExtractionError(f"{where}: {text.split()[0]} is named twice")
        elements.add(kind)
        if kind.startswith("c"):
            capacitors.append(_two_terminal(tokens, where, "capacitance", 1e15))
        elif kind.startswith("x"):
            capacitors.append(_mim(tokens, where))
        elif kind.startswith("r"):
            resistors.append(_two_terminal(tokens, where, "resistance", 1.0))
        else:
            raise ExtractionError(f"{where}: {text!r} is not understood")

    if ports is None:
        raise ExtractionError(f"{path} holds no .subckt {cell}")
    if not ended:
        raise ExtractionError(f"{path} has no .ends for {cell}")

    # Add each capacitor to its pair of nets, dummies and shorted ones to none
    joined = _joined(path, ports, resistors)
    pairs = {}
    for first, second, value in capacitors:
        first, second = joined.get(first, first), joined.get(second, second)
        if first != second:
            pair = tuple(sorted((first, second)))
            pairs[pair] = pairs.get(pair, 0.0) + value
    return Array(cell, ports, pairs, driven | set(ports), joined)


# Gain and comparison

def layout_gain(array, c0_plus_tables_ff, c0_minus_tables_ff):
    missing = [port for port in NEEDED_PORTS if port not in array.ports]
    if missing:
        raise ExtractionError(f"{array.cell} lacks the ports {', '.join(missing)}")

    # Refuse a gate coupled to a net that nothing drives, such as a plate left unconnected
    for gate in GATES:
        loose = sorted(net for net in array.coupled_to(gate) if net not in array.driven)
        if loose:
            raise ExtractionError(f"{gate} couples to {', '.join(loose)}, which is neither a port of "
                                  f"{array.cell} nor ground")

    minus = array.coupled_to("fg_minus")
    plus = array.coupled_to("fg_plus")
    gain = Gain(
        cf=minus.get("sum", 0.0),
        ce=minus.get("vref", 0.0),
        c0_minus_array=sum(value for net, value in minus.items() if net not in ("sum", "vref")),
        c0_minus_tables=c0_minus_tables_ff,
        inputs={net: plus.get(net, 0.0) for net in INPUTS},
        c0_plus_array=sum(value for net, value in plus.items() if net not in INPUTS),
        c0_plus_tables=c0_plus_tables_ff,
    )
    if gain.cf <= 0:
        raise ExtractionError(f"{array.cell} has no capacitance between fg_minus and sum")
    if gain.sum_inputs <= 0:
        raise ExtractionError(f"{array.cell} has no capacitance between fg_plus and the inputs")
    return gain


@dataclass
class Comparison:
    ratio_difference: float
    ratio_tolerance: float
    gamma_difference: float
    gamma_tolerance: float
    failures: list


def compare(gain, figures):
    ratio_difference = gain.ratio - figures["gain_ratio"]
    ratio_tolerance = RATIO_TOLERANCE_UNITS * figures["unit_ff"] / figures["cf_ff"]
    gamma_difference = gain.gamma / figures["gamma"] - 1
    failures = []
    if abs(ratio_difference) > ratio_tolerance:
        failures.append(f"ratio {gain.ratio:.4f} is {ratio_difference:+.4f} off the sizing's "
                        f"{figures['gain_ratio']:.4f}, beyond {ratio_tolerance:.4f}")
    if abs(gamma_difference) > GAMMA_TOLERANCE:
        failures.append(f"gamma {gain.gamma:.4f} is {gamma_difference:+.2%} off the sizing's "
                        f"{figures['gamma']:.4f}, beyond {GAMMA_TOLERANCE:.0%}")
    return Comparison(ratio_difference, ratio_tolerance, gamma_difference, GAMMA_TOLERANCE, failures)


def check(path, figures):
    """Gain and comparison of one extracted netlist against the sizing's figures at tt."""
    array = read_extracted(path)
    gain = layout_gain(array, figures["c0_plus_tables_ff"], figures["c0_minus_tables_ff"])
    return gain, compare(gain, figures)


def table(gain, comparison, figures):
    unit = figures["unit_ff"]
    rows = [
        ("Cf, fg_minus to sum", gain.cf),
        ("Ce, fg_minus to vref", gain.ce),
        ("C0- of the array", gain.c0_minus_array),
        ("C0- of the amplifier", gain.c0_minus_tables),
        *[(f"Cin, fg_plus to {net}", value) for net, value in gain.inputs.items()],
        ("sum(Cin)", gain.sum_inputs),
        ("C0+ of the array", gain.c0_plus_array),
        ("C0+ of the amplifier", gain.c0_plus_tables),
    ]
    lines = [f"{'Capacitance':<30} {'fF':>9} {'units':>7}"]
    lines += [f"{name:<30} {value:9.2f} {value / unit:7.2f}" for name, value in rows]
    lines += [
        "",
        f"{'Figure':<30} {'layout':>9} {'sizing':>9} {'difference':>11} {'tolerance':>10}",
        f"{'(Ce + C0-) / Cf':<30} {gain.ratio:9.4f} {figures['gain_ratio']:9.4f} "
        f"{comparison.ratio_difference:+11.4f} {comparison.ratio_tolerance:10.4f}",
        f"{'gamma':<30} {gain.gamma:9.4f} {figures['gamma']:9.4f} "
        f"{comparison.gamma_difference:+11.2%} {comparison.gamma_tolerance:10.0%}",
    ]
    return lines


# Command line

def parser():
    main_parser = Parser(prog="python3 -m karsum.layout_gain",
                         description=f"Gain of the summing stage from the extracted {CELL}, against the sizing.")
    main_parser.add_argument("extracted")
    main_parser.add_argument("--description", default=DESCRIPTION)
    return main_parser


def sized_figures(description):
    return size(load_description(description)).figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # Any failure to run is a FAIL, never a pass
    try:
        arguments = parser().parse_args(argv)
        print(f"layout_gain: reading {arguments.extracted}, sizing {arguments.description} at tt", flush=True)
        array = read_extracted(arguments.extracted)
        for net, name in sorted(array.joined.items()):
            print(f"layout_gain: {net} is joined to {'ground' if name == GROUND else name} through resistors")
        figures = sized_figures(arguments.description)
        gain = layout_gain(array, figures["c0_plus_tables_ff"], figures["c0_minus_tables_ff"])
        comparison = compare(gain, figures)
    except (UsageError, KarsumError, OSError, UnicodeDecodeError) as problem:
        print(f"layout_gain: {CELL} FAIL (error: {problem})")
        return 1
    except Exception as problem:
        print(f"layout_gain: {CELL} FAIL (error: {type(problem).__name__}: {problem})")
        return 1

    for line in table(gain, comparison, figures):
        print(line)
    if comparison.failures:
        print(f"layout_gain: {CELL} FAIL ({'; '.join(comparison.failures)})")
        return 1
    print(f"layout_gain: {CELL} PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
