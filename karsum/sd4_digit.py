"""The adder digit: the summing amplifier, its capacitor array and the carry detector, wired together."""

from fractions import Fraction

from . import equations
from .circuit import Circuit, Instance, Port, Sizing
from .errors import KarsumError

PORTS = [
    Port("x", "in"), Port("y", "in"), Port("carry_in_a", "in"), Port("carry_in_b", "in"),
    Port("carry_out_a", "out"), Port("carry_out_b", "out"), Port("sum", "out"),
    Port("reset", "in"), Port("vref", "in"), Port("ibias", "in"), Port("vdd", "inout"), Port("vss", "inout"),
]

# The nets inside the digit that join its cells
INNER = {
    "carry_out_a_n": "the inverted high carry, from the detector to its units on the summing gate",
    "carry_out_b_n": "the inverted low carry, from the detector to its units on the summing gate",
    "fg_plus": "the summing gate, from the array to the amplifier's input pair and SW1",
    "fg_minus": "the inverting gate, from the array to the amplifier's input pair and SW2",
}


def cell_name(description):
    return description.digit.name


def instances(detector, amplifier, array):
    """Each cell once, its ports on the digit's nets of the same name, as the architecture's cell table says."""
    placed = []
    for name, circuit in (("xamp", amplifier), ("xarray", array), ("xdetector", detector)):
        placed.append(Instance(name, circuit.cell, {port: port for port in circuit.port_names}, circuit.cell))
    return placed


def carry_line_rule(description, detector, array, sizing):
    """Load on each carry line inside the digit against the load the detector's drivers were sized for.

    A line whose load in the digit is within the detector's sized load needs no buffer between the cells."""
    unit = description.unit_capacitance_ff
    wiring = description.comparator.load.wiring_ff
    sized = description.carry_loads_ff
    units_of = {capacitor.bottom: capacitor.units for capacitor in array.capacitors if capacitor.is_unit}
    weights = description.summing_stage.weights_units
    loads = {
        # the upper digit's carry-in unit of the same line, from the description that sizes it
        "carry_out_a": weights.carry_in_a * unit + wiring,
        "carry_out_b": weights.carry_in_b * unit + wiring,
        # this digit's own units on the summing gate
        "carry_out_a_n": units_of["carry_out_a_n"] * unit + wiring,
        "carry_out_b_n": units_of["carry_out_b_n"] * unit + wiring,
    }
    for line, load in loads.items():
        if load > sized[line] * (1 + 1e-9):
            raise KarsumError(f"{line} carries {load:.1f} fF in the digit, over the {sized[line]:.1f} fF that the "
                              "carry detector's driver is sized for, so it would need a buffer")
        sizing.add(f"{line} driver", "the detector's own, no buffer",
                   f"{load:.1f} fF in the digit ({'upper digit' if line in ('carry_out_a', 'carry_out_b') else 'own'} "
                   f"units at tt and {wiring:g} fF wiring), within the {sized[line]:.1f} fF of the detector's sizing")
    return loads


def size(description, detector, amplifier, array):
    """The digit's circuit: the three sized cells and no device of its own."""
    unit = description.summing_stage.unit_capacitor
    circuit = Circuit(cell_name(description), list(PORTS),
                      instances=instances(detector.circuit, amplifier.circuit, array.circuit),
                      floating=["fg_plus", "fg_minus"],
                      unit_capacitor={"model": unit.model, "w": unit.w_um, "l": unit.l_um})
    sizing = Sizing(circuit)
    for instance in circuit.instances:
        sizing.add(instance.name, instance.cell, "one of each cell, as the architecture's cell table says")
    carry_line_rule(description, detector.circuit, array.circuit, sizing)

    # every port of every cell lands on a port of the digit or on one of its inner nets
    ports = set(circuit.port_names)
    for instance in circuit.instances:
        stray = sorted(set(instance.pins.values()) - ports - set(INNER))
        if stray:
            raise KarsumError(f"{instance.cell} has ports that the digit does not wire: {', '.join(stray)}")
    return sizing


# Codes and the predicted sum

def codes(digit):
    """Every code of (X, Y, carry in) with its carry-in lines, carry-out lines and S, in the codes bench's order."""
    table = []
    for x in digit.digits:
        for y in digit.digits:
            for carry_in_code in ((0, 0), (0, 1), (1, 1)):
                carry_in = equations.carry_value(carry_in_code)
                carry_out_code = equations.carry_code(x + y)
                table.append({
                    "x": x, "y": y, "carry_in_a": carry_in_code[0], "carry_in_b": carry_in_code[1],
                    "carry_in": carry_in, "z": x + y,
                    "carry_out_a": carry_out_code[0], "carry_out_b": carry_out_code[1],
                    "carry_out": equations.carry_value(carry_out_code),
                    "s": equations.digit_sum(x, y, carry_in, digit),
                })
    return table


def gain_of(figures, array, wiring=True, short_units=0):
    """Closed-loop gain from the capacitor values, C0 and the open-loop gain; short_units takes units off Cf."""
    unit_ff = figures["unit_ff"]
    cf_units = next(c.units for c in array.capacitors if c.name == "CF") - short_units
    ce = figures["ce_units"] * unit_ff + figures["trim_ff"]
    inputs = sum(c.units for c in array.capacitors if c.is_unit and c.top == "fg_plus") * unit_ff
    cf = cf_units * unit_ff
    c0_plus = figures["c0_plus_ff"] if wiring else figures["c0_plus_tables_ff"]
    c0_minus = figures["c0_minus_ff"] if wiring else figures["c0_minus_tables_ff"]

    # Add the gates' wiring to the inputs and to sum where the sizing adds it
    if wiring:
        inputs += figures["inputs_wiring_ff"]
        cf += figures["cf_wiring_ff"]
    gamma = equations.gamma(inputs, c0_plus)
    beta = cf / (cf + ce + c0_minus)
    finite = equations.finite_gain_factor(figures["open_loop_gain_db"], beta)
    return equations.closed_loop_gain(gamma, ce, cf, c0_minus) * finite


def predicted_sums(figures, array, digit, vdd, wiring=True, weights=None, short_units=0):
    """sum - vref of each code in volts, as the sizing predicts it from the charge on the summing gate."""
    if weights is None:
        units = {c.bottom: c.units for c in array.capacitors if c.is_unit and c.top == "fg_plus"}
        weights = equations.Weights(**{key: units[key] for key in equations.Weights.keys()})
    gain = gain_of(figures, array, wiring, short_units)
    level = vdd / digit.divisions
    sums = []
    for code in codes(digit):
        levels = equations.output_levels(weights, digit, code["x"], code["y"],
                                         (code["carry_in_a"], code["carry_in_b"]),
                                         (code["carry_out_a"], code["carry_out_b"]), gain=Fraction(gain))
        sums.append(float(levels) * level)
    return sums


def report(sizing, description, generator):
    lines = [f"<!-- generated by {generator}; do not edit -->", "",
             f"# Adder digit {sizing.circuit.cell}", "",
             "The digit places one of each signed-off cell and has no device of its own. Each carry line is "
             "driven by the carry detector's own gate or inverter, whose widths were sized for the load that "
             "the line carries here.", "",
             "| Item | Size | Rule |", "|---|---|---|"]
    for item, value, rule in sizing.rows:
        lines.append(f"| {item} | {value} | {rule} |")
    lines += ["", "## Nets between the cells", "", "| Net | Joins |", "|---|---|"]
    for net, joins in INNER.items():
        lines.append(f"| {net} | {joins} |")
    return "\n".join(lines) + "\n"
