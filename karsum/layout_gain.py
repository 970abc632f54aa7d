"""Summing stage gain from the extracted digit."""

import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from karsum import equations, summing_amp, summing_array
from karsum.description import load_description
from karsum.equations import Weights
from karsum.errors import KarsumError, Parser, UsageError

DESCRIPTION = "designs/sd4_digit.yaml"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
KIT_PREFIX = "sky130_fd_pr__"
INPUTS = Weights.keys()
GATES = ("fg_plus", "fg_minus")
NEEDED_NETS = (*INPUTS, *GATES, "sum", "vref")
GROUND = "0"

# Resistors up to 1 MOhm join two nets into one, because the gain is a settled charge ratio. The
# extraction ties floating metal and an untapped substrate to ground through 1e15 Ohm for ngspice's
# DC path, and those join nothing.
JOIN_OHMS = 1e6

# Half a Ce unit over Cf in the ratio and 1% in gamma, so one unit more or less in Cf or Ce fails
RATIO_TOLERANCE_UNITS = 0.5
GAMMA_TOLERANCE = 0.01

# MIM sides are compared on a 1 nm grid, finer than the layout's 5 nm
SIDE_DECIMALS = 3


class ExtractionError(KarsumError):
    pass


@dataclass
class Array:
    """Capacitance between nets of a flat extraction in fF: the summing units and the wiring."""
    cell: str
    ports: list
    pairs: dict
    unit_pairs: dict
    units: Counter
    driven: set
    joined: dict
    other_mims: int = 0
    devices: int = 0

    def coupled_to(self, net, units_only=False):
        pairs = self.unit_pairs if units_only else self.pairs
        return {other: value for pair, value in pairs.items() if net in pair for other in pair if other != net}


@dataclass
class Gain:
    cf: float
    cf_wiring: float
    ce: float
    c0_minus_array: float
    c0_minus_tables: float
    inputs: dict
    inputs_wiring: float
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
    return tokens[1], tokens[2], sizes["w"], sizes["l"]


def _device_nets(tokens, where):
    # Take the nets of a kit device, which end at its model
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 3:
        raise ExtractionError(f"{where}: a device needs two nets and a model, got {' '.join(tokens)!r}")
    model = positional[-1]
    if not model.startswith(KIT_PREFIX):
        raise ExtractionError(f"{where}: {model} is not a device of the kit, so the extraction is not flat")
    if model.startswith(KIT_PREFIX + "cap_"):
        raise ExtractionError(f"{where}: only {MIM_MODEL} capacitors are read, got {model}")
    return positional[:-1]


def _joined(path, named, resistors):
    # Give every net joined through resistors one name, a named net's or ground's if it has one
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
        kept = sorted(net for net in nets if net in named)
        if len(kept) > 1:
            raise ExtractionError(f"{path}: the nets {' and '.join(kept)} are joined through resistors")
        name = kept[0] if kept else GROUND if GROUND in nets else min(nets)
        names.update({net: name for net in nets if net != name})
    return names


def read_extracted(path, cell=None):
    """Summing units and wiring capacitance between the nets of Magic's flat extraction, in fF.

    The summing units are the MIMs with their top plate on fg_plus or fg_minus. The MIMs of other
    cells and the transistors add nothing, since the gm/ID tables carry the devices on the gates."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} does not exist")
    lines = _logical_lines(path)
    if not [text for _, text in lines if not text.startswith("*")]:
        raise ExtractionError(f"{path} is empty")

    name = None
    ports = None
    ended = False
    elements = set()
    driven = {GROUND}
    terminals = set()
    devices = 0
    capacitors = []
    mims = []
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
                raise ExtractionError(f"{where}: a second .subckt, but the extraction must be flat")
            if len(tokens) < 2:
                raise ExtractionError(f"{where}: the .subckt has no name")
            if cell is not None and tokens[1] != cell:
                raise ExtractionError(f"{where}: expected .subckt {cell}, got {text!r}")
            name, ports = tokens[1], tokens[2:]
            continue
        if kind == ".ends":
            if ports is None or len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != name):
                raise ExtractionError(f"{where}: {text!r} does not close .subckt {name or cell}")
            ended = True
            continue
        if ports is None:
            raise ExtractionError(f"{where}: {text!r} comes before .subckt")

        # Sort the elements
        if kind in elements:
            raise ExtractionError(f"{where}: {text.split()[0]} is named twice")
        elements.add(kind)
        if kind.startswith("c"):
            capacitors.append(_two_terminal(tokens, where, "capacitance", 1e15))
        elif kind.startswith("x") and len(tokens) > 3 and tokens[3] == MIM_MODEL:
            mims.append((*_mim(tokens, where), where))
        elif kind.startswith("x"):
            terminals.update(_device_nets(tokens, where))
            devices += 1
        elif kind.startswith("r"):
            resistors.append(_two_terminal(tokens, where, "resistance", 1.0))
        else:
            raise ExtractionError(f"{path}, line {number}: {text!r} is not understood")

    if ports is None:
        raise ExtractionError(f"{path} holds no .subckt")
    if not ended:
        raise ExtractionError(f"{path} has no .ends for {name}")

    # Name the nets joined through resistors
    joined = _joined(path, set(ports) | set(NEEDED_NETS), resistors)
    terminals = {joined.get(net, net) for net in terminals}
    nets = {joined.get(net, net) for first, second, _ in capacitors for net in (first, second)}
    nets |= terminals | set(ports)
    driven |= terminals | set(ports)

    # Keep the units whose top plate is on a gate, and refuse a unit turned over
    unit_pairs = {}
    units = Counter()
    other_mims = 0
    for top, bottom, width, length, where in mims:
        top, bottom = joined.get(top, top), joined.get(bottom, bottom)
        nets.update((top, bottom))
        if top not in GATES and bottom in GATES:
            raise ExtractionError(f"{where}: a MIM has its bottom plate on {bottom}, but every summing unit "
                                  "has its top plate on its gate")
        if top not in GATES or top == bottom:
            other_mims += 1
            continue
        units[(top, bottom, round(width, SIDE_DECIMALS), round(length, SIDE_DECIMALS))] += 1
        pair = tuple(sorted((top, bottom)))
        unit_pairs[pair] = unit_pairs.get(pair, 0.0) + equations.mim_capacitance_ff(width, length)

    # Add each capacitor to its pair of nets, shorted ones to none
    pairs = dict(unit_pairs)
    for first, second, value in capacitors:
        first, second = joined.get(first, first), joined.get(second, second)
        if first != second:
            pair = tuple(sorted((first, second)))
            pairs[pair] = pairs.get(pair, 0.0) + value
    missing = [net for net in NEEDED_NETS if net not in nets]
    if missing:
        raise ExtractionError(f"{path} has no net {', '.join(missing)}, so it is not an extraction of the "
                              "summing stage")
    return Array(name, ports, pairs, unit_pairs, units, driven, joined, other_mims, devices)


# Gain and comparison

def layout_gain(array, c0_plus_tables_ff, c0_minus_tables_ff):
    # Refuse a gate coupled to a net that nothing drives, such as a plate left unconnected
    for gate in GATES:
        loose = sorted(net for net in array.coupled_to(gate) if net not in array.driven)
        if loose:
            raise ExtractionError(f"{gate} couples to {', '.join(loose)}, which is neither a port of "
                                  f"{array.cell}, ground nor a device's terminal")

    # Split each gate's capacitance as the sizing does, with the wiring to vref in C0-
    minus = array.coupled_to("fg_minus")
    minus_units = array.coupled_to("fg_minus", units_only=True)
    plus = array.coupled_to("fg_plus")
    plus_units = array.coupled_to("fg_plus", units_only=True)
    cf = minus.get("sum", 0.0)
    ce = minus_units.get("vref", 0.0)
    inputs = {net: plus.get(net, 0.0) for net in INPUTS}
    gain = Gain(
        cf=cf,
        cf_wiring=cf - minus_units.get("sum", 0.0),
        ce=ce,
        c0_minus_array=sum(minus.values()) - cf - ce,
        c0_minus_tables=c0_minus_tables_ff,
        inputs=inputs,
        inputs_wiring=sum(inputs.values()) - sum(plus_units.get(net, 0.0) for net in INPUTS),
        c0_plus_array=sum(plus.values()) - sum(inputs.values()),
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


def sized_cf_ff(figures):
    return figures["cf_ff"] + figures["cf_wiring_ff"]


def compare(gain, figures):
    ratio_difference = gain.ratio - figures["gain_ratio"]
    ratio_tolerance = RATIO_TOLERANCE_UNITS * figures["unit_ff"] / sized_cf_ff(figures)
    gamma_difference = gain.gamma / figures["gamma"] - 1
    failures = []
    if abs(ratio_difference) > ratio_tolerance:
        failures.append(f"ratio {gain.ratio:.4f} is {ratio_difference:+.4f} off the sizing's "
                        f"{figures['gain_ratio']:.4f}, beyond {ratio_tolerance:.4f}")
    if abs(gamma_difference) > GAMMA_TOLERANCE:
        failures.append(f"gamma {gain.gamma:.4f} is {gamma_difference:+.2%} off the sizing's "
                        f"{figures['gamma']:.4f}, beyond {GAMMA_TOLERANCE:.0%}")
    return Comparison(ratio_difference, ratio_tolerance, gamma_difference, GAMMA_TOLERANCE, failures)


def sized_units(circuit):
    """MIM count of the sized summing array by (top, bottom, w, l)."""
    unit = circuit.unit_capacitor
    units = Counter()
    for capacitor in circuit.capacitors:
        width, length = (unit["w"], unit["l"]) if capacitor.is_unit else (capacitor.w, capacitor.l)
        units[(capacitor.top, capacitor.bottom, round(width, SIDE_DECIMALS),
               round(length, SIDE_DECIMALS))] += capacitor.units
    return units


def unit_differences(found, sized):
    """Each size and pair of nets whose MIM count in the layout differs from the sizing's."""
    differences = []
    for key in sorted(set(found) | set(sized)):
        top, bottom, width, length = key
        if found[key] != sized[key]:
            differences.append(f"{top} to {bottom} has {found[key]} MIMs of {width:g} x {length:g} um against "
                               f"the sizing's {sized[key]}")
    return differences


def check(path, figures, cell=None):
    """Gain and comparison of one extracted netlist against the sizing's figures at tt."""
    array = read_extracted(path, cell)
    gain = layout_gain(array, figures["c0_plus_tables_ff"], figures["c0_minus_tables_ff"])
    return gain, compare(gain, figures)


def table(gain, comparison, figures):
    unit = figures["unit_ff"]
    gamma = figures["gamma"]
    rows = [
        ("Cf, fg_minus to sum", gain.cf, sized_cf_ff(figures)),
        ("  wiring to sum", gain.cf_wiring, figures["cf_wiring_ff"]),
        ("Ce, units to vref", gain.ce, figures["ce_drawn_ff"]),
        ("C0- of the layout", gain.c0_minus_array, figures["c0_minus_ff"] - figures["c0_minus_tables_ff"]),
        ("C0- of the amplifier", gain.c0_minus_tables, figures["c0_minus_tables_ff"]),
        *[(f"Cin, fg_plus to {net}", value, None) for net, value in gain.inputs.items()],
        ("sum(Cin)", gain.sum_inputs, gamma / (1 - gamma) * figures["c0_plus_ff"]),
        ("  wiring to the inputs", gain.inputs_wiring, figures["inputs_wiring_ff"]),
        ("C0+ of the layout", gain.c0_plus_array, figures["c0_plus_ff"] - figures["c0_plus_tables_ff"]),
        ("C0+ of the amplifier", gain.c0_plus_tables, figures["c0_plus_tables_ff"]),
    ]
    lines = [f"{'Capacitance':<30} {'fF':>9} {'units':>7} {'sizing fF':>10}"]
    for name, value, sized in rows:
        sized_text = "" if sized is None else f"{sized:10.2f}"
        lines.append(f"{name:<30} {value:9.2f} {value / unit:7.2f} {sized_text}".rstrip())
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
                         description="Gain of the summing stage from the extracted digit, against the sizing.")
    main_parser.add_argument("extracted")
    main_parser.add_argument("--description", default=DESCRIPTION)
    return main_parser


def sizing_of(description_path):
    """Cell name, figures at tt and sized summing array of a description."""
    description = load_description(description_path)
    amplifier = summing_amp.size(description)
    array = summing_array.size(description, amplifier)
    return description.digit.name, amplifier.figures, array.circuit


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    cell = "the digit"

    # Any failure to run is a FAIL, never a pass
    try:
        arguments = parser().parse_args(argv)
        print(f"layout_gain: sizing {arguments.description} at tt", flush=True)
        cell, figures, sized_array = sizing_of(arguments.description)
        print(f"layout_gain: reading {arguments.extracted}, cell {cell}", flush=True)
        array = read_extracted(arguments.extracted, cell)
        print(f"layout_gain: {sum(array.units.values())} summing units, and {array.other_mims} other MIMs and "
              f"{array.devices} devices that add nothing")
        for net, name in sorted(array.joined.items()):
            print(f"layout_gain: {net} is joined to {'ground' if name == GROUND else name} through resistors")
        gain = layout_gain(array, figures["c0_plus_tables_ff"], figures["c0_minus_tables_ff"])
        comparison = compare(gain, figures)
        differences = unit_differences(array.units, sized_units(sized_array))
    except (UsageError, KarsumError, OSError, UnicodeDecodeError) as problem:
        print(f"layout_gain: {cell} FAIL (error: {problem})")
        return 1
    except Exception as problem:
        print(f"layout_gain: {cell} FAIL (error: {type(problem).__name__}: {problem})")
        return 1

    for line in table(gain, comparison, figures):
        print(line)
    failures = comparison.failures + differences
    if failures:
        print(f"layout_gain: {cell} FAIL ({'; '.join(failures)})")
        return 1
    print(f"layout_gain: {cell} PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
