"""Summing amplifier C0, gamma and gain against ngspice."""

import math
import re
from pathlib import Path

import pytest

import karsum
from karsum import summing_amp
from karsum.characterise import CORNERS
from karsum.description import load_description
from simulation import ngspice, size_and_netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "sd4_digit.yaml"
CELL = "summing_amp"
PORTS = "fg_plus fg_minus reset vref ibias sum vdd vss"
NETWORK = "summing_amp_network"
NETWORK_PORTS = "fg_plus fg_minus sum vref x y carry_in_a carry_in_b carry_out_a_n carry_out_b_n"
INPUTS = ["x", "y", "carry_in_a", "carry_in_b", "carry_out_a_n", "carry_out_b_n"]
FREQUENCY = 1e6
EDGE_NS = 0.1
SETTLE_CHECK_NS = 10

# Tolerances, as fractions of the sizing's figure
C0_TOLERANCE = 0.10
ALPHA_TOLERANCE = 0.05
GAMMA_TOLERANCE = 0.015
GAIN_TOLERANCE = 0.01
# The sum may still move over the last few nanoseconds by this share of the gain tolerance
DRIFT_SHARE = 0.25
# The servo that holds sum in the C0 run must leave the pair balanced
SERVO_LIMIT_MV = 10

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
NGSPICE_ERROR = re.compile(r"\berror\b|\bfatal\b|singular matrix|timestep too small|aborted|"
                           r"no convergence|iteration limit", re.IGNORECASE)


# Checks

def deviation_problem(label, simulated, predicted, tolerance):
    deviation = simulated / predicted - 1
    if not abs(deviation) <= tolerance:
        return (f"{label} misses the sizing: {simulated:.5g} from ngspice against {predicted:.5g}, "
                f"{100 * deviation:+.2f}%, over {100 * tolerance:g}%")
    return None


def drift_problem(label, drift, difference, tolerance=GAIN_TOLERANCE):
    limit = DRIFT_SHARE * tolerance * abs(difference)
    if not abs(drift) <= limit:
        return (f"{label} moves {1000 * drift:+.3f} mV over the last {SETTLE_CHECK_NS} ns, "
                f"over {1000 * limit:.3f} mV, so it is not settled when read")
    return None


def read_figures(log, names):
    """Figures printed as 'name = value', each exactly once and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise ValueError(f"ngspice printed {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"unparsed figure line: {line}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is not a finite number: {line}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return found


def weighted_input(weights, readings):
    """sum(Ci Vi) / sum(Ci) over the six inputs, every Ci drawn of equal units."""
    total = sum(getattr(weights, name) for name in INPUTS)
    return sum(getattr(weights, name) * readings[name] for name in INPUTS) / total


# Checker cases

@pytest.mark.parametrize("tolerance", [C0_TOLERANCE, ALPHA_TOLERANCE, GAMMA_TOLERANCE, GAIN_TOLERANCE])
@pytest.mark.parametrize("share, problem", [(0.99, False), (-0.99, False), (1.01, True), (-1.01, True)])
def test_deviation_limits(tolerance, share, problem):
    simulated = 2.665 * (1 + share * tolerance)
    assert (deviation_problem("figure", simulated, 2.665, tolerance) is not None) == problem


@pytest.mark.parametrize("tolerance", [C0_TOLERANCE, ALPHA_TOLERANCE, GAMMA_TOLERANCE, GAIN_TOLERANCE])
@pytest.mark.parametrize("factor", [2, 0.5])
def test_deviation_catches_a_factor_of_2(tolerance, factor):
    assert deviation_problem("figure", 2.665 * factor, 2.665, tolerance) is not None


@pytest.mark.parametrize("simulated, predicted", [(0.9643, 1 / 0.9643), (1 / 0.9643, 0.9643)])
def test_deviation_catches_an_inverted_gamma(simulated, predicted):
    problem = deviation_problem("gamma", simulated, predicted, GAMMA_TOLERANCE)
    assert problem is not None and problem.startswith("gamma misses the sizing")


@pytest.mark.parametrize("simulated", [float("nan"), float("inf")])
def test_deviation_fails_on_a_figure_that_is_not_a_number(simulated):
    assert deviation_problem("figure", simulated, 2.665, GAIN_TOLERANCE) is not None


@pytest.mark.parametrize("drift, problem", [(1.19e-3, False), (-1.19e-3, False), (1.21e-3, True),
                                            (-1.21e-3, True), (float("nan"), True)])
def test_drift_limits(drift, problem):
    assert (drift_problem("sum", drift, 0.48) is not None) == problem


def test_figures_are_read():
    log = "ngspice header\nc0_plus_ff = 2.019e+01\nc0_minus_ff = 19.45\n"
    assert read_figures(log, ["c0_plus_ff", "c0_minus_ff"]) == {"c0_plus_ff": 20.19, "c0_minus_ff": 19.45}


@pytest.mark.parametrize("log", [
    "",
    "c0_plus_ff = 2.019e+01\n",
    "c0_plus_ff = 2.019e+01\nc0_minus_ff = 1.9.45\n",
    "c0_plus_ff = 2.019e+01\nc0_minus_ff = nan\n",
    "c0_plus_ff = 2.019e+01\nc0_minus_ff = inf\n",
    "c0_plus_ff = 2.019e+01\nc0_minus_ff = $&c0_minus_ff\n",
    "c0_plus_ff = 2.019e+01\nc0_minus_ff = 19.45\nc0_minus_ff = 19.45\n",
], ids=["empty", "missing", "garbled", "nan", "inf", "unexpanded", "repeated"])
def test_missing_or_garbled_output_fails(log):
    with pytest.raises(ValueError):
        read_figures(log, ["c0_plus_ff", "c0_minus_ff"])


# ngspice runs

def simulate(deck, folder, names):
    log = ngspice(deck, folder)
    errors = [line for line in log.splitlines() if NGSPICE_ERROR.search(line) and not FIGURE.match(line)]
    assert not errors, "ngspice reported errors:\n" + "\n".join(errors)
    return read_figures(log, names)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    assert Path(karsum.__file__).resolve().parent == ROOT / "karsum", \
        f"karsum is imported from {karsum.__file__}, not from {ROOT}"
    folder = tmp_path_factory.mktemp("summing_amp")
    library, netlist = size_and_netlist(folder, DESIGN, CELL, PORTS)
    network = folder / "build" / "benches" / f"{NETWORK}.spice"
    assert f".subckt {NETWORK} {NETWORK_PORTS}" in network.read_text(), f"karsum wrote no {NETWORK} to {network}"
    description = load_description(DESIGN)
    sizing = summing_amp.size(description)

    return {"folder": folder, "library": library, "netlist": netlist, "network": network,
            "description": description, "sizing": sizing}


def header(built, title, includes=()):
    process, temperature = {name: (process, temperature) for name, process, temperature in CORNERS}["tt"]
    lines = [f"* {title}", f".lib {built['library']} {process}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param vdd={built['description'].supply.vdd}", f".temp {temperature}", ""]
    return "\n".join(lines)


def supplies(built):
    description = built["description"]
    return f"""vsup vdd 0 {{vdd}}
vgnd vss 0 0
vref vref 0 {description.supply.vref}
vbias bias_supply 0 {{vdd}}
ibias bias_supply ibias {description.amplifier.currents_ua.bias}u
cload sum vss {description.summing_stage.load.sum_max_pf}p
"""


def deck_folder(built, name):
    folder = built["folder"] / name
    folder.mkdir()
    return folder, folder / f"{name}.sp"


# C0 of the gates, evaluation at tt

def test_c0_of_the_cell_matches_an_ac_run(built):
    figures = built["sizing"].figures
    folder, deck = deck_folder(built, "c0_cell")
    omega = 2 * math.pi * FREQUENCY
    deck.write_text(header(built, "summing amplifier C0 in evaluation at tt", [built["netlist"]])
                    + supplies(built) + f"""vrst reset 0 0

* both gates from one source, each through its own ammeter
vdrive drive 0 dc {{vdd/2}} ac 1
vplus servo fg_plus 0
vminus drive fg_minus 0

* Hold sum at vref by moving fg_plus at DC only, because the open-loop
* amplifier would otherwise rail on its offset and move the pair's drains.
eservo servo drive vref sense 1
rsense sum sense 1meg
csense sense 0 1

xdut {PORTS} {CELL}

.control
set num_threads=1
op
let sum_offset_mv = (v(sum) - v(vref)) * 1000
let gate_difference_mv = (v(fg_plus) - v(fg_minus)) * 1000
echo "sum_offset_mv = $&sum_offset_mv"
echo "gate_difference_mv = $&gate_difference_mv"
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c0_plus_ff = imag(i(vplus)) / {omega:.10g} * 1e15
let c0_minus_ff = imag(i(vminus)) / {omega:.10g} * 1e15
let source_follow = real(v(xdut.cs))
echo "c0_plus_ff = $&c0_plus_ff"
echo "c0_minus_ff = $&c0_minus_ff"
echo "source_follow = $&source_follow"
.endc
.end
""")
    simulated = simulate(deck, folder, ["sum_offset_mv", "gate_difference_mv", "c0_plus_ff", "c0_minus_ff",
                                        "source_follow"])
    print(f"operating point: sum {simulated['sum_offset_mv']:+.2f} mV from vref, fg_plus - fg_minus "
          f"{simulated['gate_difference_mv']:+.3f} mV")
    assert abs(simulated["sum_offset_mv"]) <= SERVO_LIMIT_MV, "the servo did not hold sum at vref"
    assert abs(simulated["gate_difference_mv"]) <= SERVO_LIMIT_MV, "the pair is not balanced in the C0 run"

    # The schematic has no wiring, so the sizing's wiring comes off its C0
    problems = []
    for sign, name in (("+", "c0_plus_ff"), ("-", "c0_minus_ff")):
        predicted = figures[name.replace("_ff", "_tables_ff")]
        wiring_ff = figures[name] - predicted
        print(f"C0{sign}: {simulated[name]:.2f} fF from the .ac, sizing {figures[name]:.2f} fF less "
              f"{wiring_ff:.2f} fF of wiring = {predicted:.2f} fF ({100 * (simulated[name] / predicted - 1):+.1f}%)")
        problems.append(deviation_problem(f"C0{sign} without wiring", simulated[name], predicted, C0_TOLERANCE))
    print(f"common source follows the gates by {simulated['source_follow']:.4f} "
          f"(alpha of the tables {figures['alpha']:.4f})")
    problems = [problem for problem in problems if problem]
    assert not problems, "; ".join(problems)


def test_c0_of_the_pair_matches_an_ac_run(built):
    sizing = built["sizing"]
    figures = sizing.figures
    tail_ua = built["description"].amplifier.currents_ua.tail
    pair = {device.name: device for device in sizing.circuit.transistors if device.name in ("M1", "M2")}
    assert sorted(pair) == ["M1", "M2"], "the sized circuit has no input pair M1, M2"
    devices = "\n".join(f"x{name.lower()} drain {device.g} cs vss sky130_fd_pr__{device.model} "
                        f"L={device.l} W={device.w} nf={device.nf}" for name, device in sorted(pair.items()))
    folder, deck = deck_folder(built, "c0_pair")
    omega = 2 * math.pi * FREQUENCY
    deck.write_text(header(built, "input pair C0 with an ideal tail at tt") + f"""vgnd vss 0 0
vdrain drain 0 {{vdd/2}}
itail cs vss {tail_ua}u

* both gates from one source, each through its own ammeter
vdrive drive 0 dc {{vdd/2}} ac 1
vplus drive fg_plus 0
vminus drive fg_minus 0

{devices}

.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c0_plus_ff = imag(i(vplus)) / {omega:.10g} * 1e15
let c0_minus_ff = imag(i(vminus)) / {omega:.10g} * 1e15
let source_follow = real(v(cs))
echo "c0_plus_ff = $&c0_plus_ff"
echo "c0_minus_ff = $&c0_minus_ff"
echo "source_follow = $&source_follow"
.endc
.end
""")
    simulated = simulate(deck, folder, ["c0_plus_ff", "c0_minus_ff", "source_follow"])
    predicted = figures["c0_pair_ff"]
    problems = []
    for sign, name in (("+", "c0_plus_ff"), ("-", "c0_minus_ff")):
        print(f"pair C0 on fg_{'plus' if sign == '+' else 'minus'}: {simulated[name]:.2f} fF from the .ac, "
              f"sizing {predicted:.2f} fF ({100 * (simulated[name] / predicted - 1):+.1f}%)")
        problems.append(deviation_problem(f"pair C0 on M{'2' if sign == '+' else '1'}", simulated[name],
                                          predicted, C0_TOLERANCE))
    print(f"common source follows the gates by {simulated['source_follow']:.4f}, alpha of the tables "
          f"{figures['alpha']:.4f} ({100 * (simulated['source_follow'] / figures['alpha'] - 1):+.1f}%)")
    problems.append(deviation_problem("alpha", simulated["source_follow"], figures["alpha"], ALPHA_TOLERANCE))
    problems = [problem for problem in problems if problem]
    assert not problems, "; ".join(problems)


# gamma and closed-loop gain from one transient at tt

@pytest.fixture(scope="module")
def transient(built):
    description = built["description"]
    timing = description.timing
    figures = built["sizing"].figures
    level = description.level_step_v
    period = timing.period_ns
    step = timing.reset_ns + timing.input_delay_ns
    back = period + timing.input_return_ns
    read = period - timing.sample_before_ns

    # Step x and y one level up in the first evaluation and one level down in the second
    def ramp(first, second):
        points = [(0, "vmid"), (step, "vmid"), (step + EDGE_NS, first), (back, first), (back + EDGE_NS, "vmid"),
                  (period + step, "vmid"), (period + step + EDGE_NS, second)]
        return "pwl(" + " ".join(f"{time:g}n {{{value}}}" for time, value in points) + ")"

    reset = (f"pwl(0 {{vdd}} {timing.reset_ns:g}n {{vdd}} {timing.reset_ns + EDGE_NS:g}n 0 {period:g}n 0 "
             f"{period + EDGE_NS:g}n {{vdd}} {period + timing.reset_ns:g}n {{vdd}} "
             f"{period + timing.reset_ns + EDGE_NS:g}n 0)")
    nodes = ["fg_plus", "sum"] + INPUTS
    reads = {"up": read, "down": period + read}
    measures = []
    for code, time in reads.items():
        for node in nodes:
            measures.append(f"meas tran {node}_{code} find v({node}) at={time:g}n")
        measures.append(f"meas tran sum_{code}_early find v(sum) at={time - SETTLE_CHECK_NS:g}n")
    names = [f"{node}_{code}" for code in reads for node in nodes] + [f"sum_{code}_early" for code in reads]
    echoes = [f'echo "{name} = $&{name}"' for name in names]

    # Wiring that the sizing takes on the gates, which the schematic does not draw
    # The coupling to the inputs is shared out by weight, as the sizing adds it to sum(Cin).
    weights = description.summing_stage.weights_units
    plus = figures["c0_plus_ff"] - figures["c0_plus_tables_ff"]
    minus = figures["c0_minus_ff"] - figures["c0_minus_tables_ff"]
    couplings = [f"cwplus fg_plus vss {plus:.6g}f", f"cwminus fg_minus vss {minus:.6g}f"]
    if figures["cf_wiring_ff"]:
        couplings.append(f"cwsum fg_minus sum {figures['cf_wiring_ff']:.6g}f")
    if figures["inputs_wiring_ff"]:
        total = sum(getattr(weights, name) for name in INPUTS)
        couplings += [f"cw{name} fg_plus {name} {figures['inputs_wiring_ff'] * getattr(weights, name) / total:.6g}f"
                      for name in INPUTS]

    folder, deck = deck_folder(built, "gamma")
    deck.write_text(header(built, "summing amplifier gamma and closed-loop gain at tt",
                           [built["netlist"], built["network"]]) + supplies(built) + f""".param vmid={{vdd/2}}
.param up={{vdd/2 + {level:.6g}}} down={{vdd/2 - {level:.6g}}}
vrst reset 0 {reset}
vx x 0 {ramp("up", "down")}
vy y 0 {ramp("up", "down")}

* carry lines held at the zero code
vcia carry_in_a 0 0
vcib carry_in_b 0 {{vdd}}
vcoa carry_out_a_n 0 {{vdd}}
vcob carry_out_b_n 0 0

xdut {PORTS} {CELL}
xnetwork {NETWORK_PORTS} {NETWORK}

* gates' wiring of the sizing
{chr(10).join(couplings)}

.control
set num_threads=1
tran 0.05n {2 * period:g}n
{chr(10).join(measures)}
{chr(10).join(echoes)}
.endc
.end
""")
    simulated = simulate(deck, folder, names)
    readings = {code: {node: simulated[f"{node}_{code}"] for node in nodes} for code in reads}
    for code, values in readings.items():
        print(f"code {code}: x {values['x']:.4f} V, y {values['y']:.4f} V, fg_plus {values['fg_plus']:.5f} V, "
              f"sum {values['sum']:.5f} V")

    # Take differences of the two codes so that the offset cancels
    weighted = weighted_input(weights, readings["up"]) - weighted_input(weights, readings["down"])
    assert abs(weighted) > 0.5 * level, f"the weighted input moved only {1000 * weighted:.2f} mV"
    return {
        "weighted": weighted,
        "gate": readings["up"]["fg_plus"] - readings["down"]["fg_plus"],
        "output": readings["up"]["sum"] - readings["down"]["sum"],
        "drifts": {code: simulated[f"sum_{code}"] - simulated[f"sum_{code}_early"] for code in reads},
    }


def test_gamma_matches_a_transient(built, transient):
    predicted = built["sizing"].figures["gamma"]
    simulated = transient["gate"] / transient["weighted"]
    print(f"gamma: fg_plus moves {1000 * transient['gate']:.2f} mV for {1000 * transient['weighted']:.2f} mV "
          f"of weighted input, {simulated:.5f} against the sizing's {predicted:.5f} "
          f"({100 * (simulated / predicted - 1):+.2f}%)")
    problem = deviation_problem("gamma", simulated, predicted, GAMMA_TOLERANCE)
    assert problem is None, problem


def test_closed_loop_gain_matches_a_transient(built, transient):
    predicted = built["sizing"].figures["closed_loop_gain"]
    problems = [drift_problem(f"sum in the {code} code", drift, transient["output"])
                for code, drift in transient["drifts"].items()]
    for code, drift in transient["drifts"].items():
        print(f"sum in the {code} code moves {1000 * drift:+.3f} mV over the last {SETTLE_CHECK_NS} ns")
    simulated = transient["output"] / transient["weighted"]
    print(f"closed-loop gain: sum moves {1000 * transient['output']:.2f} mV, {simulated:.5f} against the "
          f"sizing's {predicted:.5f} ({100 * (simulated / predicted - 1):+.2f}%)")
    problems.append(deviation_problem("closed-loop gain", simulated, predicted, GAIN_TOLERANCE))
    problems = [problem for problem in problems if problem]
    assert not problems, "; ".join(problems)
