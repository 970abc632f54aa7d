"""Floating-gate wiring from an extracted netlist."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from karsum import equations
from karsum.equations import Weights
from karsum.errors import KarsumError

GATES = ("fg_plus", "fg_minus")
OTHER_GATE = {"fg_plus": "fg_minus", "fg_minus": "fg_plus"}
GROUND_NETS = ("vss", "untied_substrate", "0")
GROUND = "0"

# Coupling to a gate's signal nets is not load. On fg_plus it adds to the inputs' weights, and on
# fg_minus the coupling to sum acts with Cf. karsum.layout_gain splits the array's capacitance the same way.
SIGNAL_NETS = {"fg_plus": Weights.keys(), "fg_minus": ("sum",)}
SIGNAL_KEYS = {"fg_plus": "inputs_ff", "fg_minus": "feedback_ff"}

# Resistors up to 1 MOhm are wire pieces of one net, as in karsum.layout_gain. The extraction's
# 1e15 Ohm ties of floating metal join nothing.
JOIN_OHMS = 1e6
WIRE_NAME = re.compile(r"^cw\d+$")

TRIM_GRID_UM = 0.01
DECIMALS = 4
GENERATED = "# generated from "
COMMAND = "karsum annotate"


class AnnotationError(KarsumError):
    pass


@dataclass(frozen=True)
class GateWiring:
    """Wiring capacitance on one floating gate in fF, by the class of net at its other end."""
    gate: str
    total_ff: float
    ground_ff: float
    other_gate_ff: float
    other_nets_ff: dict
    signal_ff: dict

    @property
    def parts_ff(self):
        return self.ground_ff + self.other_gate_ff + sum(self.other_nets_ff.values())

    @property
    def signal_total_ff(self):
        return sum(self.signal_ff.values())


@dataclass(frozen=True)
class Annotation:
    cell: str
    extracted: str
    fg_plus: GateWiring
    fg_minus: GateWiring
    path: str = ""

    def gate(self, name):
        if name not in GATES:
            raise KeyError(name)
        return getattr(self, name)


# Extracted netlist

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SCALED = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])$")


def _value(text, where, what):
    try:
        value = float(text)
    except ValueError:
        match = SCALED.match(text)
        if not match:
            raise AnnotationError(f"{where}: {what} {text!r} is not a number") from None
        value = float(match.group(1)) * SCALE[match.group(2)]
    if not math.isfinite(value):
        raise AnnotationError(f"{where}: {what} {text!r} is not finite")
    return value


def _statements(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AnnotationError(f"{path} can't be read ({error})") from None

    # Join continuation lines to the element they continue, keeping its line number
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise AnnotationError(f"{path}, line {number}: a continuation line follows no element")
            first, joined = statements[-1]
            statements[-1] = (first, f"{joined} {stripped[1:]}")
        else:
            statements.append((number, stripped))
    if not statements:
        raise AnnotationError(f"{path} is empty")
    return statements


def _device_nets(tokens, where):
    # Take the nets of an X line, which end at its model
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 3:
        raise AnnotationError(f"{where}: a device needs two nets and a model, got {' '.join(tokens)!r}")
    return positional[:-1]


def _two_terminal(tokens, where, what):
    if len(tokens) != 4:
        raise AnnotationError(f"{where}: {tokens[0]} is not read, because a {what} needs two nets and a value, "
                              f"got {' '.join(tokens)!r}")
    return tokens[1], tokens[2], _value(tokens[3], where, what)


def _net_names(ports, resistors):
    # Give every net joined through wire resistors one name, the port's, the gate's or ground's if it has one
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for first, second, ohms, _ in resistors:
        if ohms <= JOIN_OHMS:
            parent[root(first)] = root(second)

    groups = {}
    for first, second, _, _ in resistors:
        for net in (first, second):
            groups.setdefault(root(net), set()).add(net)
    names = {}
    for members in groups.values():
        named = sorted(members & (set(ports) | set(GATES)))
        if len(named) > 1:
            raise AnnotationError(f"{' and '.join(named)} are joined through wire resistors")
        name = named[0] if named else GROUND if GROUND in members else min(members)
        names.update({net: name for net in members})
    return names


def _classify(gate, other, value, wiring):
    if other in GROUND_NETS:
        wiring["ground"] += value
    elif other == OTHER_GATE[gate]:
        wiring["other_gate"] += value
    elif other in SIGNAL_NETS[gate]:
        wiring["signal"][other] = wiring["signal"].get(other, 0.0) + value
    else:
        wiring["other_nets"][other] = wiring["other_nets"].get(other, 0.0) + value


def read_wiring(path, cell):
    """Sum the extraction's Cw elements on fg_plus and fg_minus, in fF."""
    path = Path(path)
    if not path.is_file():
        raise AnnotationError(f"{path} does not exist")

    ports = None
    ended = False
    names = set()
    nets = set()
    wires = []
    resistors = []
    for number, text in _statements(path):
        where = f"{path}, line {number}"
        tokens = text.lower().split()
        kind = tokens[0]

        # Read the cell's frame
        if ended:
            raise AnnotationError(f"{where}: {text!r} follows .ends")
        if kind == ".subckt":
            if ports is not None:
                raise AnnotationError(f"{where}: a second .subckt, but the extraction must be flat")
            if len(tokens) < 2 or tokens[1] != cell:
                found = tokens[1] if len(tokens) > 1 else "no name"
                raise AnnotationError(f"{where}: the extraction is of {found}, not {cell}")
            ports = tokens[2:]
            nets.update(ports)
            continue
        if kind == ".ends":
            if ports is None or len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != cell):
                raise AnnotationError(f"{where}: {text!r} does not close .subckt {cell}")
            ended = True
            continue
        if kind == ".global":
            continue
        if ports is None:
            raise AnnotationError(f"{where}: {text!r} comes before .subckt {cell}")

        # Sort the elements
        if kind in names:
            raise AnnotationError(f"{where}: {text.split()[0]} is named twice")
        names.add(kind)
        if kind.startswith("x"):
            nets.update(_device_nets(tokens, where))
        elif kind.startswith("c"):
            if not WIRE_NAME.match(kind):
                raise AnnotationError(f"{where}: {text.split()[0]} is a capacitor that is not wiring (Cw<n>), "
                                      "and the extraction's units are X lines")
            first, second, farads = _two_terminal(tokens, where, "wiring capacitor")
            if farads <= 0:
                raise AnnotationError(f"{where}: wiring capacitance {tokens[3]} is not above zero")
            wires.append((first, second, farads * 1e15, where))
            nets.update((first, second))
        elif kind.startswith("r"):
            first, second, ohms = _two_terminal(tokens, where, "resistor")
            if ohms < 0:
                raise AnnotationError(f"{where}: resistance {tokens[3]} is negative")
            resistors.append((first, second, ohms, where))
            nets.update((first, second))
        else:
            raise AnnotationError(f"{where}: {text!r} is not understood")

    if ports is None:
        raise AnnotationError(f"{path} holds no .subckt {cell}")
    if not ended:
        raise AnnotationError(f"{path} has no .ends for {cell}")

    # Name the wire pieces by their nets, then find both gates
    joined = _net_names(ports, resistors)
    present = {joined.get(net, net) for net in nets}
    for gate in GATES:
        if gate not in present:
            raise AnnotationError(f"{path} has no net {gate}, so it is not an extraction of a summing amplifier's "
                                  "floating gates")

    # Add each Cw to the gates it touches
    sums = {gate: {"ground": 0.0, "other_gate": 0.0, "other_nets": {}, "signal": {}, "count": 0} for gate in GATES}
    for first, second, value, _ in wires:
        first, second = joined.get(first, first), joined.get(second, second)
        if first == second:
            continue
        for gate, other in ((first, second), (second, first)):
            if gate in sums:
                _classify(gate, other, value, sums[gate])
                sums[gate]["count"] += 1
    for gate in GATES:
        if not sums[gate]["count"]:
            raise AnnotationError(f"{path} has no Cw element on {gate}, so it was extracted without wiring "
                                  "capacitance")

    wiring = {}
    for gate, part in sums.items():
        total = part["ground"] + part["other_gate"] + sum(part["other_nets"].values())
        wiring[gate] = GateWiring(gate, total, part["ground"], part["other_gate"],
                                  dict(sorted(part["other_nets"].items())), dict(sorted(part["signal"].items())))
    return Annotation(cell, str(path), wiring["fg_plus"], wiring["fg_minus"])


# Annotation file

def _rounded(value):
    return round(value, DECIMALS)


def annotation_text(annotation, command):
    """The annotation file's text, a header that names its generator and then the sums by gate."""
    data = {"cell": annotation.cell, "extracted": annotation.extracted}
    for gate in GATES:
        wiring = annotation.gate(gate)
        data[gate] = {
            "total_ff": _rounded(wiring.total_ff),
            "vss_and_substrate_ff": _rounded(wiring.ground_ff),
            "other_gate_ff": _rounded(wiring.other_gate_ff),
            "other_nets_ff": {net: _rounded(value) for net, value in wiring.other_nets_ff.items()},
            SIGNAL_KEYS[gate]: {net: _rounded(value) for net, value in wiring.signal_ff.items()},
        }
    header = [
        f"{GENERATED}{annotation.extracted} by {command}; do not edit",
        "# Wiring capacitance in fF from the extraction's Cw elements. The sizing adds each gate's total_ff to its C0,",
        "# fg_plus's inputs_ff to the inputs' capacitance and fg_minus's feedback_ff (to sum) to Cf.",
    ]
    return "\n".join(header) + "\n" + yaml.safe_dump(data, sort_keys=False, default_flow_style=False)


class _UniqueKeyLoader(yaml.SafeLoader):
    pass


def _unique_mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise AnnotationError(f"{key!r} appears twice (line {key_node.start_mark.line + 1})")
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _unique_mapping)


def _mapping(value, where, keys):
    if not isinstance(value, dict):
        raise AnnotationError(f"{where} must be a mapping, got {value!r}")
    unknown = sorted(str(key) for key in value if key not in keys)
    if unknown:
        raise AnnotationError(f"{where} has the unknown keys {', '.join(unknown)} (expected {', '.join(keys)})")
    missing = [key for key in keys if key not in value]
    if missing:
        raise AnnotationError(f"{where} lacks {', '.join(missing)}")
    return value


def _capacitance(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AnnotationError(f"{where} must be a finite number of fF, got {value!r}")
    if value < 0:
        raise AnnotationError(f"{where} must not be negative, got {value!r}")
    return float(value)


def _by_net(value, where, allowed=None):
    if not isinstance(value, dict):
        raise AnnotationError(f"{where} must be a mapping of nets to fF, got {value!r}")
    nets = {}
    for net, capacitance in value.items():
        if not isinstance(net, str) or (allowed is not None and net not in allowed):
            expected = f" (expected one of {', '.join(allowed)})" if allowed is not None else ""
            raise AnnotationError(f"{where} names the net {net!r}{expected}")
        nets[net] = _capacitance(capacitance, f"{where}.{net}")
    return nets


def _gate_wiring(data, gate, where):
    signal_key = SIGNAL_KEYS[gate]
    section = _mapping(data, where, ("total_ff", "vss_and_substrate_ff", "other_gate_ff", "other_nets_ff",
                                     signal_key))
    total = _capacitance(section["total_ff"], f"{where}.total_ff")
    wiring = GateWiring(
        gate,
        total,
        _capacitance(section["vss_and_substrate_ff"], f"{where}.vss_and_substrate_ff"),
        _capacitance(section["other_gate_ff"], f"{where}.other_gate_ff"),
        _by_net(section["other_nets_ff"], f"{where}.other_nets_ff"),
        _by_net(section[signal_key], f"{where}.{signal_key}", SIGNAL_NETS[gate]),
    )
    if total <= 0:
        raise AnnotationError(f"{where}.total_ff must be above zero, got {total!r}")

    # Refuse a total that its parts don't add up to, since only the command writes this file
    parts = 3 + len(wiring.other_nets_ff)
    if abs(wiring.parts_ff - total) > parts * 10 ** -DECIMALS:
        raise AnnotationError(f"{where}.total_ff is {total:g}, but its parts add up to {wiring.parts_ff:.4f}")
    return wiring


def read_annotation(path):
    """Read a committed annotation, refusing anything the command would not have written."""
    path = Path(path)
    if not path.is_file():
        raise AnnotationError(f"{path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AnnotationError(f"{path} can't be read ({error})") from None

    first = text.split("\n", 1)[0]
    if not first.startswith(GENERATED) or COMMAND not in first:
        raise AnnotationError(f"{path}: the first line must say that {COMMAND} generated the file, got {first!r}")
    try:
        data = yaml.load(text, Loader=_UniqueKeyLoader)
    except AnnotationError as error:
        raise AnnotationError(f"{path}: {error}") from None
    except yaml.YAMLError as error:
        problem = getattr(error, "problem", None) or str(error).splitlines()[0]
        raise AnnotationError(f"{path} is not valid YAML ({problem})") from None

    try:
        data = _mapping(data, "the file", ("cell", "extracted", *GATES))
        for key in ("cell", "extracted"):
            if not isinstance(data[key], str) or not data[key].strip():
                raise AnnotationError(f"{key} must be text, got {data[key]!r}")
        wiring = {gate: _gate_wiring(data[gate], gate, gate) for gate in GATES}
    except AnnotationError as error:
        raise AnnotationError(f"{path}: {error}") from None
    return Annotation(data["cell"], data["extracted"], wiring["fg_plus"], wiring["fg_minus"], str(path))


# Check against a fresh sum

def trim_step_ff(side_um, grid_um=TRIM_GRID_UM):
    """Capacitance of one grid step of the square trim's side, at that side."""
    return 2 * equations.MIM_AREA_FF_PER_UM2 * (side_um + equations.MIM_EDGE_UM) * grid_um


@dataclass
class Comparison:
    rows: list
    step_ff: float
    failures: list


def compare(committed, fresh, step_ff):
    """Each figure the sizing reads, committed against fresh, with the trim's step as the limit."""
    rows = []
    failures = []
    if committed.cell != fresh.cell:
        failures.append(f"the annotation is of {committed.cell}, the extraction of {fresh.cell}")
    for gate in GATES:
        old, new = committed.gate(gate), fresh.gate(gate)
        signal = SIGNAL_KEYS[gate].removesuffix("_ff")
        for part, before, after in (("total", old.total_ff, new.total_ff),
                                    (signal, old.signal_total_ff, new.signal_total_ff)):
            difference = after - before
            rows.append((f"{gate} {part}", before, after, difference))
            if abs(difference) > step_ff:
                failures.append(f"{gate} {part} is {after:.4f} fF fresh against {before:.4f} fF committed, "
                                f"{difference:+.4f} fF, beyond the trim's step of {step_ff:.4f} fF")
    return Comparison(rows, step_ff, failures)


def comparison_table(comparison):
    lines = [f"{'Figure':<20} {'committed':>10} {'fresh':>10} {'difference':>11} {'step':>8}"]
    lines += [f"{label:<20} {before:10.4f} {after:10.4f} {difference:+11.4f} {comparison.step_ff:8.4f}"
              for label, before, after, difference in comparison.rows]
    return lines


def summary(annotation):
    lines = []
    for gate in GATES:
        wiring = annotation.gate(gate)
        signal = SIGNAL_KEYS[gate].removesuffix("_ff")
        lines.append(f"{gate}: total {wiring.total_ff:.4f} fF (vss and substrate {wiring.ground_ff:.4f}, "
                     f"{OTHER_GATE[gate]} {wiring.other_gate_ff:.4f}, other nets "
                     f"{sum(wiring.other_nets_ff.values()):.4f}), {signal} {wiring.signal_total_ff:.4f} fF")
    return lines
