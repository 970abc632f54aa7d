"""Summing amplifier loop gain by Tian's probe"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CELL = "summing_amp"
PORTS = ["fg_plus", "fg_minus", "reset", "vref", "ibias", "sum", "vdd", "vss"]
NET = "fg_minus"
GATE_NODE = "loop_probe_gate"
VOLTAGE_SOURCE = "vloop_probe"
CURRENT_SOURCE = "iloop_probe"
SWEEP = "dec 40 1k 10G"
LOAD_PF = 0.4
# T must lie this close to zero phase at the lowest frequency, or the probe's sense is wrong
LOW_FREQUENCY_PHASE_DEG = 60
NGSPICE_ERROR = re.compile(r"\berror\b|timestep too small|aborted|singular matrix", re.IGNORECASE)
MOS_MODEL = re.compile(r"fet|mos", re.IGNORECASE)


class LoopError(Exception):
    pass


# Netlist rewrite

def logical_lines(lines):
    """Group physical lines into SPICE statements, as (first index, last index, joined text)."""
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+") and groups:
            first, _, text = groups[-1]
            groups[-1] = (first, index, text + " " + line[1:].strip())
        else:
            groups.append((index, index, line.strip()))
    return groups


def is_piece(node, net=NET):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def mos_gate(tokens):
    """Index of the gate token of a MOS statement, or None for any other statement."""
    if not tokens or tokens[0][0].lower() not in "xm":
        return None
    positional = [token for token in tokens if "=" not in token]
    if tokens[0][0].lower() == "m":
        model = positional[5] if len(positional) > 5 else ""
        nodes = positional[1:5]
    else:
        model = positional[-1]
        nodes = positional[1:-1]
    if len(nodes) != 4 or not MOS_MODEL.search(model):
        return None
    return 2


def rewrite(text, cell=CELL, net=NET):
    """Move the gates on `net` inside `cell` onto a new node behind a Tian probe.

    Returns the new netlist, the devices moved, the net piece that drives the probe and a note.
    """
    lines = text.splitlines()
    groups = logical_lines(lines)
    output = []
    inside = found_cell = False
    moved = []
    pieces = {}
    probe_at = None
    for first, last, statement in groups:
        tokens = statement.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell:
            inside = found_cell = True
            if GATE_NODE in (token.lower() for token in tokens):
                raise LoopError(f"{cell} already has a node named {GATE_NODE}")
        elif keyword == ".ends" and inside:
            inside = False
            probe_at = len(output)
        elif inside and GATE_NODE in statement.lower().split():
            raise LoopError(f"{cell} already has a node named {GATE_NODE}")
        gate = mos_gate(tokens) if inside else None
        if gate is not None and is_piece(tokens[gate], net):
            pieces[tokens[gate].lower()] = pieces.get(tokens[gate].lower(), 0) + 1
            moved.append(tokens[0])
            tokens[gate] = GATE_NODE
            output.append(" ".join(tokens))
        else:
            output.extend(lines[first:last + 1])
    if not found_cell:
        raise LoopError(f"the netlist has no subcircuit {cell}")
    if probe_at is None:
        raise LoopError(f"the subcircuit {cell} has no .ends")
    if not moved:
        raise LoopError(f"no transistor in {cell} has its gate on {net} or one of its pieces")

    # One probe breaks the loop, so gates on several pieces are joined behind the busiest one
    driver = sorted(pieces, key=lambda piece: (-pieces[piece], piece != net, piece))[0]
    note = None
    if len(pieces) > 1:
        note = (f"the gates on {net} sit on {len(pieces)} pieces ({', '.join(sorted(pieces))}); they are joined "
                f"behind one probe at {driver}, which leaves out the wiring between those pieces")
    output[probe_at:probe_at] = probe_elements(driver, GATE_NODE)
    return "\n".join(output) + "\n", moved, driver, note


def probe_elements(driver, load, voltage_source=VOLTAGE_SOURCE, current_source=CURRENT_SOURCE):
    """Series voltage and shunt current injection between the driving and the loading side."""
    return [f"{voltage_source} {driver} {load} dc 0 ac 1",
            f"{current_source} 0 {load} dc 0 ac 0"]


# Probe runs

def control_block(driver, load, voltage_source, current_source, sweep=SWEEP):
    """Voltage run then current run, each written to its own file."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac {sweep}",
        f"wrdata voltage.txt v({driver}) v({load})",
        f"alter @{voltage_source}[acmag] = 0",
        f"alter @{current_source}[acmag] = 1",
        f"ac {sweep}",
        f"wrdata current.txt {voltage_source}#branch",
        ".endc",
        ".end",
        ""])


def run_ngspice(deck, folder):
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LoopError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with {result.returncode} on {deck}:\n{log[-2000:]}")
    errors = [line for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise LoopError(f"ngspice reported errors on {deck}:\n" + "\n".join(errors[:20]))
    return log


def read_complex(path, count):
    """Frequency and `count` complex columns from a wrdata file with one scale column."""
    if not path.is_file():
        raise LoopError(f"ngspice wrote no {path.name}")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise LoopError(f"{path.name} holds {len(rows)} lines, too few for a sweep")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path.name}, line {number}: unparsed values {row.strip()!r}") from None
        if len(numbers) != 1 + 2 * count or not all(math.isfinite(number) for number in numbers):
            raise LoopError(f"{path.name}, line {number}: expected {1 + 2 * count} finite numbers, got {row.strip()!r}")
        values.append(numbers)
    table = np.array(values)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path.name}: the frequencies do not rise")
    return frequency, [table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index in range(count)]


def tian(voltage_ratio, current_ratio):
    return (voltage_ratio * current_ratio - 1) / (2 + voltage_ratio + current_ratio)


def loop_gain(folder):
    """T from the two runs in `folder`: Tv = -v(driver)/v(load), Ti = -i/(i + 1)."""
    frequency, (driver, load) = read_complex(folder / "voltage.txt", 2)
    current_frequency, (current,) = read_complex(folder / "current.txt", 1)
    if len(frequency) != len(current_frequency) or np.any(np.abs(frequency / current_frequency - 1) > 1e-9):
        raise LoopError("the voltage and current runs have different frequencies")
    if np.any(load == 0) or np.any(current == -1):
        raise LoopError("a probe reading is zero, so the loop gain is undefined")
    return frequency, tian(-driver / load, -current / (current + 1))


def crossings(frequency, loop):
    """Every downward unity crossing, as (frequency, margin), interpolated on log axes."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > LOW_FREQUENCY_PHASE_DEG:
        raise LoopError(f"T has a phase of {phase[0]:.1f} degrees at {frequency[0]:.3g} Hz, so the loop is not "
                        "negative feedback there or the probe's sense is wrong")
    if magnitude[0] <= 1:
        raise LoopError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop does not cross unity")
    found = []
    for index in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
        a, b = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        share = a / (a - b)
        crossing = 10 ** (low + share * (high - low))
        found.append((crossing, 180 + phase[index] + share * (phase[index + 1] - phase[index])))
    if not found:
        raise LoopError(f"|T| stays above 1 up to {frequency[-1]:.3g} Hz, so the loop does not cross unity")
    return found


def worst_crossing(found):
    return min(found, key=lambda crossing: crossing[1])


# Benches

def bench(mode, header, netlist, network):
    reset_level = "{vdd}" if mode == "reset" else "0"
    lines = [f"* summing amplifier loop gain in {mode}",
             f".include {header}",
             f".include {netlist}",
             f".include {network}",
             ".param vmid={vdd/2}",
             "vsup vdd 0 {vdd}",
             "vgnd vss 0 0",
             "vref vref 0 {vmid}",
             "vbsup bias_supply 0 {vdd}",
             "ibias bias_supply ibias 10u",
             f"vrst reset 0 {reset_level}",
             "vx x 0 {vmid}",
             "vy y 0 {vmid}",
             "vcia carry_in_a 0 0",
             "vcib carry_in_b 0 {vdd}",
             "vcoa carry_out_a_n 0 {vdd}",
             "vcob carry_out_b_n 0 0",
             f"xdut {' '.join(PORTS)} {CELL}",
             "xnet fg_plus fg_minus sum vref x y carry_in_a carry_in_b carry_out_a_n carry_out_b_n "
             "summing_amp_network",
             f"cload sum vss {LOAD_PF}p"]
    if mode == "evaluation":
        # Floating gates need a DC path with both switches open. fg_minus takes it through an
        # inductor, since a resistor's corner with Cf and Ce falls near 1 kHz and bends T there.
        lines += ["rplus fg_plus vref 1G", "lminus fg_minus sum 1G"]
    return "\n".join(lines) + "\n"


def node_name(piece):
    return piece if piece in PORTS else f"xdut.{piece}"


def measure(mode, folder, header, netlist, network, driver):
    run_folder = folder / mode
    run_folder.mkdir(parents=True, exist_ok=True)
    deck = run_folder / f"loop_{mode}.sp"
    deck.write_text(bench(mode, header, netlist, network)
                    + control_block(node_name(driver), f"xdut.{GATE_NODE}", f"v.xdut.{VOLTAGE_SOURCE}",
                                    f"i.xdut.{CURRENT_SOURCE}"))
    print(f"loop: {mode}: running {deck}", flush=True)
    run_ngspice(deck, run_folder)
    frequency, loop = loop_gain(run_folder)
    found = crossings(frequency, loop)
    for crossing, margin in found:
        print(f"loop: {mode}: unity at {crossing / 1e6:.2f} MHz with {margin:.1f} degrees", flush=True)
    return worst_crossing(found)


def main():
    try:
        missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise LoopError(f"{', '.join(missing)} not set")
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        network = Path.cwd() / "build" / "benches" / "summing_amp_network.spice"
        for path in (netlist, header, network):
            if not path.is_file():
                raise LoopError(f"{path} does not exist")

        # Break the loop at the inverting input's gates
        probed, moved, driver, note = rewrite(netlist.read_text())
        print(f"loop: probe between {driver} and the gates of {', '.join(moved)}", flush=True)
        if note:
            print(f"loop: note: {note}", flush=True)
        probed_path = folder / f"{CELL}_probed.spice"
        probed_path.write_text(probed)

        # Measure both modes, then print the figures together
        results = {mode: measure(mode, folder, header, probed_path, network, driver)
                   for mode in ("reset", "evaluation")}
    except LoopError as error:
        print(f"Error: {error}", file=sys.stderr, flush=True)
        return 1
    for mode, (crossing, margin) in results.items():
        print(f"pm_{mode}_deg = {margin:.3f}")
        print(f"ugf_{mode}_mhz = {crossing / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
