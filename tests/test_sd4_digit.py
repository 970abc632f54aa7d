"""Adder digit circuit and predicted sums."""

import dataclasses
import re
from pathlib import Path

import pytest

from karsum import carry_detector, equations, sd4_digit, summing_amp, summing_array, xschem
from karsum.circuit import Circuit, Sizing
from karsum.description import load_description
from karsum.errors import KarsumError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "sd4_digit.yaml"
PORTS = "x y carry_in_a carry_in_b carry_out_a carry_out_b sum reset vref ibias vdd vss".split()
VDD = 1.8
LEVEL = VDD / 15


@pytest.fixture(scope="module")
def sized():
    description = load_description(DESIGN)
    detector = carry_detector.size(description)
    amplifier = summing_amp.size(description)
    array = summing_array.size(description, amplifier)
    digit = sd4_digit.size(description, detector, amplifier, array)
    return description, detector, amplifier, array, digit


def with_units(circuit, bottom, units):
    capacitors = [dataclasses.replace(c, units=units) if c.is_unit and c.bottom == bottom else c
                  for c in circuit.capacitors]
    return dataclasses.replace(circuit, capacitors=capacitors)


# Circuit

def test_ports_follow_the_architecture(sized):
    digit = sized[-1].circuit
    print("ports:", digit.port_names)
    assert digit.port_names == PORTS
    assert digit.transistors == [] and digit.capacitors == [] and digit.resistors == []


def test_each_cell_placed_once_with_every_port_wired(sized):
    _, detector, amplifier, array, digit = sized
    cells = {circuit.cell: circuit for circuit in (detector.circuit, amplifier.circuit, array.circuit)}
    placed = [instance.cell for instance in digit.circuit.instances]
    print("instances:", placed)
    assert sorted(placed) == sorted(cells)
    for instance in digit.circuit.instances:
        assert list(instance.pins) == cells[instance.cell].port_names
        assert all(net == port for port, net in instance.pins.items())
    inner = digit.circuit.nets() - set(PORTS)
    assert inner == set(sd4_digit.INNER)


def test_carry_line_within_the_sized_load_needs_no_buffer(sized):
    description, detector, _, array, digit = sized
    rows = [row for row in digit.rows if row[0].endswith("driver")]
    print("\n".join(" | ".join(row) for row in rows))
    assert len(rows) == 4
    assert all(size == "the detector's own, no buffer" for _, size, _ in rows)


@pytest.mark.parametrize("line", ["carry_out_a_n", "carry_out_b_n"])
def test_carry_line_one_unit_over_the_sized_load_fails(sized, line):
    description, detector, _, array, _ = sized
    heavier = with_units(array.circuit, line, next(c.units for c in array.circuit.capacitors if c.bottom == line) + 1)
    with pytest.raises(KarsumError, match="would need a buffer") as caught:
        sd4_digit.carry_line_rule(description, detector.circuit, heavier, Sizing(Circuit("empty", [])))
    print(caught.value)


def test_upper_digit_carry_in_over_the_sized_load_fails(sized):
    description, detector, _, array, _ = sized
    weights = dataclasses.replace(description.summing_stage.weights_units, carry_in_b=2)
    heavier = dataclasses.replace(description, summing_stage=dataclasses.replace(description.summing_stage,
                                                                                 weights_units=weights))
    with pytest.raises(KarsumError, match="carry_out_b carries") as caught:
        sd4_digit.carry_line_rule(heavier, detector.circuit, array.circuit, Sizing(Circuit("empty", [])))
    print(caught.value)


def test_stray_cell_port_fails(sized):
    description, detector, amplifier, array, _ = sized
    extra = dataclasses.replace(array.circuit, ports=array.circuit.ports + [dataclasses.replace(
        array.circuit.ports[0], name="spare")])
    array_copy = dataclasses.replace(array, circuit=extra)
    with pytest.raises(KarsumError, match="spare"):
        sd4_digit.size(description, detector, amplifier, array_copy)


# Schematic and symbol

def test_symbol_pins_in_port_order(sized):
    text = xschem.symbol(sized[-1].circuit, "test")
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=", text, re.MULTILINE)
    assert pins == PORTS


def test_schematic_refuses_an_instance_that_misses_a_port(sized):
    _, detector, amplifier, array, digit = sized
    cells = {c.cell: c for c in (detector.circuit, amplifier.circuit, array.circuit)}
    short = dataclasses.replace(cells["summing_amp"], ports=cells["summing_amp"].ports[:-1])
    with pytest.raises(ValueError, match="does not match its ports"):
        xschem.schematic(digit.circuit, "test", dict(cells, summing_amp=short))


def test_built_netlist_places_the_three_cells():
    netlist = ROOT / "build" / "netlist" / "sd4_digit.spice"
    assert netlist.is_file(), f"{netlist} is not built; run make netlist"
    lines = netlist.read_text().splitlines()
    top = lines[lines.index(next(l for l in lines if l.startswith(".subckt sd4_digit"))):]
    top = top[:next(i for i, l in enumerate(top) if l.startswith(".ends"))]
    print("\n".join(top))
    assert top[0].split()[2:] == PORTS
    calls = {line.split()[0]: line.split()[1:] for line in top if line.startswith("x")}
    assert calls["xamp"][-1] == "summing_amp"
    assert calls["xarray"][-1] == "summing_array"
    assert calls["xdetector"][-1] == "carry_detector"
    for cell in ("summing_amp", "summing_array", "carry_detector"):
        assert any(line.startswith(f".subckt {cell} ") for line in lines), f"{cell} is not defined in the netlist"


# Predicted sums

def test_every_code_once(sized):
    table = sd4_digit.codes(equations.digit_for_radix(4))
    keys = {(code["x"], code["y"], code["carry_in"]) for code in table}
    assert len(table) == 147 and len(keys) == 147
    assert {code["s"] for code in table} == set(range(-3, 4))


def test_prediction_at_full_scale_by_hand(sized):
    # (3, 3, +1): Z = 6, carry +1, S = +3, so sum = vref + 3 levels at a gain near 40/15
    _, _, amplifier, array, _ = sized
    figures = amplifier.figures
    table = sd4_digit.codes(equations.digit_for_radix(4))
    index = next(i for i, c in enumerate(table) if (c["x"], c["y"], c["carry_in"]) == (3, 3, 1))
    sums = sd4_digit.predicted_sums(figures, array.circuit, equations.digit_for_radix(4), VDD,
                                    wiring=False)
    gain = sd4_digit.gain_of(figures, array.circuit, wiring=False)
    print(f"S = +3: {1000 * sums[index]:.2f} mV at a gain of {gain:.4f}")
    assert sums[index] == pytest.approx(3 * LEVEL * gain / (40 / 15), rel=1e-9)

    # Ce is solved with the gates' wiring, so only the prediction that holds it lands near 3 levels
    wired = sd4_digit.predicted_sums(figures, array.circuit, equations.digit_for_radix(4), VDD)
    print(f"S = +3 with the wiring: {1000 * wired[index]:.2f} mV")
    assert abs(wired[index] - 3 * LEVEL) < 0.006


def test_prediction_with_cf_one_unit_short_misses_by_about_46_mv(sized):
    _, _, amplifier, array, _ = sized
    figures, digit = amplifier.figures, equations.digit_for_radix(4)
    good = sd4_digit.predicted_sums(figures, array.circuit, digit, VDD)
    short = sd4_digit.predicted_sums(figures, array.circuit, digit, VDD, short_units=1)
    worst = max(abs(a - b) for a, b in zip(good, short))
    print(f"Cf one unit short moves the sum by up to {1000 * worst:.1f} mV")
    assert 0.040 < worst < 0.052


# Gain with the gates' wiring

HAND_FIGURES = {"unit_ff": 10.0, "ce_units": 7, "trim_ff": 5.0, "c0_plus_ff": 20.0, "c0_minus_ff": 15.0,
                "c0_plus_tables_ff": 12.0, "c0_minus_tables_ff": 9.0, "inputs_wiring_ff": 40.0, "cf_wiring_ff": 6.0,
                "open_loop_gain_db": 60.0}


@pytest.mark.parametrize("wiring, short_units, expected", [
    # sum(Cin) 400 + 40, Cf 60 + 6, Ce 75, C0+ 20, C0- 15: 440/460 (1 + 90/66), A beta = 1000 * 66/156
    (True, 0, 2.255538),
    # Cf one unit short keeps its wiring: 440/460 (1 + 90/56), A beta = 1000 * 56/146
    (True, 1, 2.487304),
    # The tables' C0 alone and no wiring: 400/412 (1 + 84/60), A beta = 1000 * 60/144
    (False, 0, 2.324518),
], ids=["wiring", "cf_short", "tables_only"])
def test_gain_with_the_gates_wiring_by_hand(sized, wiring, short_units, expected):
    array = sized[3].circuit
    gain = sd4_digit.gain_of(HAND_FIGURES, array, wiring=wiring, short_units=short_units)
    print(f"wiring {wiring}, Cf short by {short_units}: gain {gain:.6f}, worked out {expected:.6f}")
    assert gain == pytest.approx(expected, abs=2e-6)

    # Leaving the inputs' and Cf's wiring out gives 400/420 (1 + 90/60) at 1000 * 60/150, 2.375015
    if wiring and not short_units:
        assert abs(gain - 2.375015) > 0.1


def test_gain_with_wiring_is_the_sizings_closed_loop_gain():
    # The test description of layout_gain reads an annotation, so both wiring terms are not zero
    description = load_description(ROOT / "tests" / "cases" / "layout_gain_digit.yaml")
    amplifier = summing_amp.size(description)
    array = summing_array.size(description, amplifier)
    figures = amplifier.figures
    print(f"inputs wiring {figures['inputs_wiring_ff']:.2f} fF, Cf wiring {figures['cf_wiring_ff']:.2f} fF")
    assert figures["inputs_wiring_ff"] > 10 and figures["cf_wiring_ff"] > 1
    gain = sd4_digit.gain_of(figures, array.circuit)
    print(f"gain {gain:.6f}, the sizing's {figures['closed_loop_gain']:.6f}")
    assert gain == pytest.approx(figures["closed_loop_gain"], rel=1e-9)
