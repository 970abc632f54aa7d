"""Carry detector trip and current against ngspice."""

import json
import re
from fractions import Fraction
from pathlib import Path

import pytest

from karsum import carry_detector, equations
from karsum.characterise import CORNERS
from karsum.description import load_description
from simulation import FIGURE, bench_body, figures_of, ngspice, size_and_netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "sd4_digit.yaml"
BENCH = ROOT / "benches" / "carry_detector_trip.sp"
CELL = "carry_detector"
PORTS = "x y reset carry_out_a carry_out_b carry_out_a_n carry_out_b_n vdd vss"
VDD = 1.8
TRIP_TOLERANCE_MV = 12
CURRENT_TOLERANCE = 0.15
# The estimate takes gm and the switch resistance at their own worst corners, so it lies above
# the simulation at one corner, though by far less than a factor of 2.
TAU_RATIO_RANGE = (0.6, 1.05)

# Bench bracket ends: (side, net, Z where the carry is 0, Z where it is 1)
BRACKETS = [("high", "carry_out_a", 1, 2), ("low", "carry_out_b", -2, -1)]
MEASURE = re.compile(r"^(carry_lo|carry_hi)\s+=\s+(\S+)")
NGSPICE_ERROR = re.compile(r"\berror\b|timestep too small|aborted", re.IGNORECASE)
BRACKET_ERROR = re.compile(r"^Error: carry_out_\w+ reads .* outside the bracket")


def ngspice_errors(log, allowed=None):
    return [line for line in log.splitlines()
            if NGSPICE_ERROR.search(line) and not FIGURE.match(line)
            and not (allowed and allowed.match(line))]


def clean_figures(deck, folder):
    log = ngspice(deck, folder)
    errors = ngspice_errors(log)
    assert not errors, "ngspice reported errors:\n" + "\n".join(errors)
    return figures_of(log)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("carry_detector")
    library, netlist = size_and_netlist(folder, DESIGN, CELL, PORTS)
    sized = json.loads((folder / "build" / "sized" / f"{CELL}.json").read_text())
    description = load_description(DESIGN)
    sizing = carry_detector.size(description)

    return {"folder": folder, "library": library, "netlist": netlist, "sized": sized,
            "description": description, "sizing": sizing}


def header(built, title, corner="tt"):
    process, temperature = {name: (process, temperature) for name, process, temperature in CORNERS}[corner]
    return (f"* {title}\n.lib {built['library']} {process}\n.include {built['netlist']}\n"
            f".param vdd={VDD}\n.temp {temperature}\n")


def capacitor_units(sized, name):
    units = [capacitor["units"] for capacitor in sized["capacitors"] if capacitor["name"] == name]
    assert len(units) == 1, f"the sized circuit has {len(units)} capacitors named {name}"
    return units[0]


# Static trip at tt

def test_trip_levels_match_the_bench(built):
    description = built["description"]
    digit = description.signed_digit
    assert digit.divisions == 15, "the trip bench is written for levels of VDD/15"
    level_mv = VDD / digit.divisions * 1000

    # Compute the trips from the sized capacitors
    computed = {}
    for side, sense in (("A", "high"), ("B", "low")):
        ct, cx = capacitor_units(built["sized"], f"CT{side}"), capacitor_units(built["sized"], f"CX{side}")
        assert capacitor_units(built["sized"], f"CY{side}") == cx
        computed[sense] = equations.trip_level(Fraction(ct), Fraction(cx), digit, sense)
        print(f"{sense} detector: Ct = {ct}, Cx = {cx} units, computed trip at Z = {float(computed[sense]):+.4f}")
        described = getattr(description.comparator.trip_levels, sense)
        assert computed[sense] == Fraction(described), \
            f"{sense} trip from the sized capacitors is {float(computed[sense]):+g}, the description asks {described:+g}"

    # Run the trip bench on the schematic netlist
    folder = built["folder"] / "trip"
    folder.mkdir()
    deck = folder / "trip.sp"
    bench = bench_body(BENCH)
    deck.write_text(header(built, "carry detector trip at tt") + bench)
    log = ngspice(deck, folder)
    errors = ngspice_errors(log, allowed=BRACKET_ERROR)
    readings = [float(match.group(2)) for match in map(MEASURE.match, log.splitlines()) if match]
    assert len(readings) == 4, f"expected 4 bracket readings in the trip log, found {len(readings)}; " \
        "ngspice reported:\n" + "\n".join(errors)

    # Check the carry sense at the bracket ends before any error that a wrong sense causes
    problems = []
    for (side, net, zero_at, one_at), low, high in zip(BRACKETS, readings[0::2], readings[1::2]):
        print(f"{side} detector: {net} reads {low:.3f} V at Z = {zero_at:+d} and {high:.3f} V at Z = {one_at:+d}")
        readout = f"{low:.3f} V at Z = {zero_at:+d}, {high:.3f} V at Z = {one_at:+d}"
        if low > VDD / 2 and high < VDD / 2:
            problems.append(f"carry sense of {net} is inverted ({readout})")
        elif not low < VDD / 2 < high:
            problems.append(f"{net} does not trip between Z = {zero_at:+d} and {one_at:+d} ({readout})")
    bench_errors = [line for line in log.splitlines() if BRACKET_ERROR.match(line)]
    assert not problems and not bench_errors, \
        "carry detector fails at the bracket ends: " + "; ".join(problems + bench_errors)
    assert not errors, "ngspice reported errors:\n" + "\n".join(errors)

    # Compare the bisected trips with the computed ones
    figures = figures_of(log)
    for side, sign in (("high", 1), ("low", -1)):
        name = f"{side}_error_mv"
        assert name in figures, f"the trip bench printed no {name}"
        simulated = Fraction(3, 2) * sign + Fraction(repr(figures[name])) / Fraction(repr(level_mv))
        difference_mv = float(simulated - computed[side]) * level_mv
        print(f"{side} detector: simulated trip at Z = {float(simulated):+.4f}, "
              f"{difference_mv:+.2f} mV from the computed trip (resolution {figures.get(f'{side}_resolution_mv')} mV)")
        assert abs(difference_mv) <= TRIP_TOLERANCE_MV, \
            f"{side} trip is {difference_mv:+.2f} mV from the computed level, over {TRIP_TOLERANCE_MV} mV"


# Supply current in reset at tt

def test_inverter_current_matches_an_operating_point(built):
    predicted = built["sizing"].figures["inverter_current_ua_tt"]
    folder = built["folder"] / "current"
    folder.mkdir()
    deck = folder / "current.sp"
    deck.write_text(header(built, "carry detector supply current in reset at tt") + f"""
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vrst reset 0 {{vdd}}
vx x 0 {{vdd/2}}
vy y 0 {{vdd/2}}
xdut {PORTS} {CELL}
.control
set num_threads=1
op
let supply_ua = -i(vsup) * 1e6
let self_bias_a_mv = (v(xdut.fg_a) - v(xdut.sense_a)) * 1000
let self_bias_b_mv = (v(xdut.fg_b) - v(xdut.sense_b)) * 1000
echo "supply_ua = $&supply_ua"
echo "self_bias_a_mv = $&self_bias_a_mv"
echo "self_bias_b_mv = $&self_bias_b_mv"
.endc
.end
""")
    figures = clean_figures(deck, folder)
    for name in ("supply_ua", "self_bias_a_mv", "self_bias_b_mv"):
        assert name in figures, f"the operating point printed no {name}"

    # Both inverters must be shorted gate to output
    assert abs(figures["self_bias_a_mv"]) < 1 and abs(figures["self_bias_b_mv"]) < 1, \
        "the floating-gate inverters are not self-biased in reset"
    ratio = figures["supply_ua"] / predicted
    print(f"supply current in reset {figures['supply_ua']:.2f} uA, sizing predicts {predicted:.2f} uA "
          f"for the two inverters, ratio {ratio:.3f}")
    assert abs(ratio - 1) <= CURRENT_TOLERANCE, \
        f"supply current {figures['supply_ua']:.2f} uA is {100 * (ratio - 1):+.1f}% from the sizing's {predicted:.2f} uA"


# Reset settling of the floating gates

def tau_ratio_problem(simulated_ns, estimated_ns):
    ratio = simulated_ns / estimated_ns
    low, high = TAU_RATIO_RANGE
    if not low <= ratio <= high:
        return (f"simulated reset time constant {simulated_ns:.2f} ns is {ratio:.2f} of the sizing's "
                f"{estimated_ns:.2f} ns, outside {low} to {high}")
    return None


@pytest.mark.parametrize("simulated, problem", [(5.87 * 0.59, True), (5.87 * 0.61, False),
                                                 (5.87 * 1.04, False), (5.87 * 1.06, True),
                                                 (5.87 * 2, True), (5.87 / 2, True)])
def test_tau_ratio_limits(simulated, problem):
    assert (tau_ratio_problem(simulated, 5.87) is not None) == problem


def test_reset_time_constant_matches_a_transient(built):
    sizing = built["sizing"]
    estimated = sizing.figures["tau_ns"]
    corner = sizing.figures["tau_corner"]
    folder = built["folder"] / "settling"
    folder.mkdir()
    deck = folder / "settling.sp"
    digit = built["description"].signed_digit
    high = VDD / 2 + digit.z_max / 2 * VDD / digit.divisions
    deck.write_text(header(built, f"carry detector reset settling at {corner}", corner) + f"""
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vrst reset 0 {{vdd}}
vx x 0 pwl(0 {high:.4f} 5n {high:.4f} 5.2n {{vdd/2}})
vy y 0 pwl(0 {high:.4f} 5n {high:.4f} 5.2n {{vdd/2}})
xdut {PORTS} {CELL}
.ic v(xdut.fg_a)={{vdd/2}} v(xdut.fg_b)={{vdd/2}}
.control
set num_threads=1
tran 0.02n 120n
foreach side a b
  let final = v(xdut.fg_$side)[length(v(xdut.fg_$side)) - 1]
  let residue = final - v(xdut.fg_$side)
  meas tran start when residue=0.02 fall=1 td=6n
  meas tran stop when residue=0.005 fall=1 td=6n
  let tau = (stop - start) / ln(4) * 1e9
  echo "tau_{{$side}}_ns = $&tau"
end
.endc
.end
""")
    figures = clean_figures(deck, folder)
    problems = []
    for side in ("a", "b"):
        name = f"tau_{side}_ns"
        assert name in figures, f"the settling deck printed no {name}"
        print(f"floating gate {side} at {corner}: time constant {figures[name]:.2f} ns, sizing {estimated:.2f} ns")
        problem = tau_ratio_problem(figures[name], estimated)
        if problem:
            problems.append(f"fg_{side}: {problem}")
    assert not problems, "; ".join(problems)
