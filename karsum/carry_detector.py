"""Carry detector sizing."""

import math

from . import equations
from .circuit import Capacitor, Circuit, Port, Sizing, Transistor
from .devices import DeviceTable

CELL = "carry_detector"
PORTS = [
    Port("x", "in"), Port("y", "in"), Port("reset", "in"),
    Port("carry_out_a", "out"), Port("carry_out_b", "out"),
    Port("carry_out_a_n", "out"), Port("carry_out_b_n", "out"),
    Port("vdd", "inout"), Port("vss", "inout"),
]

# Kit facts used by the rules
COX_FF_PER_UM2 = 8.3          # nfet_01v8 and pfet_01v8, 4.15 nm oxide
VTH_N = 0.5                   # nfet_01v8 threshold for the injection bound
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15
CAP_HIGH_FACTOR = 1.19        # cap_mim_m3_1 at its high corner
PMOS_RATIO = 2

# Design rules of the detector
NEXT_GATE_OFFSET_V = 0.2      # the forcing gates switch within this of the inverter's switching voltage
FINITE_GAIN_MV = 8            # share of the 12 mV injection and finite-gain line
INJECTION_MV = 4              # the rest of that line
RESIDUE_MV = 2                # reset residue allowed at Z
SWITCH_WIDTHS = [0.42, 0.84, 1.0, 1.5, 2.0]
LOGIC_EDGE_NS = 0.5           # carry lines and inverted lines at ss_cold
LINE_EDGE_NS = 0.2            # threshold-line step at ss_cold
# Short delay stages land the threshold step within about a nanosecond of the switch opening,
# near the input edge. With long ones the step came a few ns after the inputs, the sense node
# swung to a rail and back, and at ss_cold it was still moving at the end of evaluation.
DELAY_LENGTH = 0.15
# The release stages are long so that the sense node has swung clear of the forcing gates'
# threshold before they listen; a release right after the step gave a 0.16 V carry pulse at ff_cold.
# That holds at Z = 0. At Z = +1 the sense node leaves slowly at ss and -40 C, carry_out_a still
# pulses high during the evaluation, and the carry lines are valid only at its end.
RELEASE_LENGTH = 1.0
FINGER_WIDTH = 4.0
MAX_INVERTER_WIDTH = 50


def snap(width):
    return max(MIN_WIDTH, math.ceil(width * 100 - 1e-6) / 100)


def fingers(width):
    return max(1, math.ceil(width / FINGER_WIDTH - 1e-9))


def mos(name, model, d, g, s, w, l, group):
    bulk = "vss" if model.startswith("nfet") else "vdd"
    return Transistor(name, model, d, g, s, bulk, round(w, 2), l, fingers(w), group)


def inverter(name, gate, output, wn, l, group):
    return [mos(f"MN{name}", "nfet_01v8", output, gate, "vss", wn, l, group),
            mos(f"MP{name}", "pfet_01v8", output, gate, "vdd", wn * PMOS_RATIO, l, group)]


def drive_width(load_ff, vdd, edge_ns, current_ua_per_um):
    """Width that swings the load through VDD/2 within the edge time."""
    return load_ff * 1e-15 * vdd / 2 / (edge_ns * 1e-9) / (current_ua_per_um * 1e-6)


def size(description, table=None):
    table = table or DeviceTable.load()
    digit = description.signed_digit
    vdd = description.supply.vdd
    level = description.level_step_v
    unit = description.unit_capacitance_ff
    loads = description.carry_loads_ff
    trips = description.comparator.trip_levels
    sizing = Sizing(Circuit(CELL, list(PORTS), floating=["fg_a", "fg_b"],
                            unit_capacitor={"model": description.summing_stage.unit_capacitor.model,
                                            "w": description.summing_stage.unit_capacitor.w_um,
                                            "l": description.summing_stage.unit_capacitor.l_um}))
    circuit = sizing.circuit

    # capacitor ratio from the trip level
    detectors = [("a", "high", trips.high), ("b", "low", trips.low)]
    units = {}
    for side, sense, trip in detectors:
        equations.check_trip(digit, trip, sense)
        ct_units, cx_units = equations.detector_units(digit, trip)
        units[side] = (ct_units, cx_units)
        sizing.add(f"Ct{side}, Cx{side}", f"{ct_units} and {cx_units} units",
                   f"Ct/Cx = abs(trip) / {digit.divisions} = {abs(trip)}/{digit.divisions}, "
                   f"smallest whole units of {unit:.2f} fF")
    array_ff = max((2 * cx + ct) * unit for ct, cx in units.values())
    cx_ff = min(cx for _, cx in units.values()) * unit

    # switch width from its charge injection
    if "tt" not in table.corners:
        raise equations.KarsumError("the device table has no tt corner")
    vm = min(table.get(corner, "inverter", length, "vm")
             for corner in table.corners for length in table.lengths("inverter"))
    switch_width = injection_mv = None
    for width in SWITCH_WIDTHS:
        charge_fc = 0.5 * width * MIN_LENGTH * COX_FF_PER_UM2 * (vdd - vm - VTH_N)
        if charge_fc / cx_ff * 1000 <= INJECTION_MV:
            switch_width, injection_mv = width, charge_fc / cx_ff * 1000
    if switch_width is None:
        raise equations.KarsumError(f"no reset switch width keeps its injection within {INJECTION_MV} mV")
    ron_corner, ron = table.worst("switch", MIN_LENGTH, "ron_kohm_at_0.7", pick=max)
    switch_ohms = ron * 1e3 / switch_width

    # inverter width from the reset settling, length from its gain
    settle_ns = description.timing.reset_ns - description.timing.input_return_ns
    kick_mv = digit.z_max * level * 1000
    time_constant_ns = settle_ns / math.log(kick_mv / RESIDUE_MV)
    for inverter_length in table.lengths("inverter"):
        gm_corner, gm_per_um = table.worst("inverter", inverter_length, "gm_us")
        gate_per_um = (1 + PMOS_RATIO) * inverter_length * COX_FF_PER_UM2
        width = MIN_WIDTH
        while True:
            fg_ff = array_ff + gate_per_um * width
            tau_ns = fg_ff * 1e-15 * (switch_ohms + 1 / (gm_per_um * 1e-6 * width)) * 1e9
            if tau_ns <= time_constant_ns or width > MAX_INVERTER_WIDTH:
                break
            width = round(width + 0.1, 2)
        gain_corner, gain = table.worst("inverter", inverter_length, "gain")
        finite_gain_mv = NEXT_GATE_OFFSET_V / gain * fg_ff / cx_ff * 1000
        if tau_ns <= time_constant_ns and finite_gain_mv <= FINITE_GAIN_MV:
            break
    else:
        raise equations.KarsumError(f"no tabled inverter length settles within {time_constant_ns:.2f} ns "
                                    f"and keeps the finite-gain trip error within {FINITE_GAIN_MV} mV")
    inverter_width = snap(width)

    sizing.add("floating-gate inverter L", f"{inverter_length} um",
               f"shortest tabled L that settles and keeps {NEXT_GATE_OFFSET_V} V / A x C_fg/Cx "
               f"<= {FINITE_GAIN_MV} mV at Z; "
               f"A = {gain:.0f} at {gain_corner} gives {finite_gain_mv:.1f} mV")
    sizing.add("floating-gate inverter Wn, Wp", f"{inverter_width} um, {inverter_width * PMOS_RATIO:.2f} um",
               f"C_fg (R_on + 1/gm) <= ({settle_ns:g} ns from the input return to the end of reset) / "
               f"ln({kick_mv:.0f} mV / {RESIDUE_MV} mV) = {time_constant_ns:.2f} ns with gm = "
               f"{gm_per_um:.1f} uS/um at {gm_corner}, C_fg = {fg_ff:.0f} fF; gives {tau_ns:.2f} ns")
    sizing.add("reset switch Wn, Wp", f"{switch_width} um, {switch_width} um (L {MIN_LENGTH} um)",
               f"widest of {SWITCH_WIDTHS} whose channel charge bound 0.5 W L Cox (VDD - Vm - Vth) / Cx "
               f"stays within {INJECTION_MV} mV at Z ({injection_mv:.1f} mV); "
               f"R_on = {switch_ohms / 1e3:.1f} kOhm at {ron_corner}")

    # forcing gates and output inverters from their loads
    drive_n = min(table.get(corner, "drive", MIN_LENGTH, "nfet_ua") for corner in table.corners)
    drive_p = min(table.get(corner, "drive", MIN_LENGTH, "pfet_ua") for corner in table.corners)
    line_load = loads["carry_out_a"] + (loads["carry_out_a"] - description.comparator.load.wiring_ff) \
        * (CAP_HIGH_FACTOR - 1)
    inverted_load = loads["carry_out_a_n"] + (loads["carry_out_a_n"] - description.comparator.load.wiring_ff) \
        * (CAP_HIGH_FACTOR - 1)
    out_n = snap(drive_width(inverted_load, vdd, LOGIC_EDGE_NS, drive_n))
    out_p = snap(max(out_n * PMOS_RATIO, drive_width(inverted_load, vdd, LOGIC_EDGE_NS, drive_p)))
    gate_load = (out_n + out_p) * MIN_LENGTH * COX_FF_PER_UM2
    forcing_load = line_load + gate_load
    single_n = snap(drive_width(forcing_load, vdd, LOGIC_EDGE_NS, drive_n))
    single_p = snap(max(single_n * PMOS_RATIO, drive_width(forcing_load, vdd, LOGIC_EDGE_NS, drive_p)))
    nor_n, nor_p = single_n, snap(2 * single_p)
    nand_n, nand_p = snap(2 * single_n), single_p
    sizing.add("output inverters Wn, Wp", f"{out_n} um, {out_p} um",
               f"swing {inverted_load:.0f} fF (summing-gate units at the high capacitor corner and wiring) "
               f"through VDD/2 within {LOGIC_EDGE_NS} ns on {drive_n:.0f} and {drive_p:.0f} uA/um")
    sizing.add("NOR (high) Wn, Wp", f"{nor_n} um, {nor_p} um",
               f"as an inverter of {single_n} and {single_p} um into {forcing_load:.0f} fF, "
               f"series pfets doubled so that its threshold stays near a ratio-{PMOS_RATIO} inverter's")
    sizing.add("NAND (low) Wn, Wp", f"{nand_n} um, {nand_p} um",
               "as the NOR, with the series nfets doubled")

    # threshold-line drivers
    line_driver_load = max(ct for ct, _ in units.values()) * unit * CAP_HIGH_FACTOR \
        + description.comparator.load.wiring_ff
    line_n = snap(drive_width(line_driver_load, vdd, LINE_EDGE_NS, drive_n))
    line_p = snap(max(line_n * PMOS_RATIO, drive_width(line_driver_load, vdd, LINE_EDGE_NS, drive_p)))
    sizing.add("threshold-line drivers Wn, Wp", f"{line_n} um, {line_p} um",
               f"step {line_driver_load:.0f} fF (Ct and wiring) within {LINE_EDGE_NS} ns")
    sizing.add("clock chain", f"{MIN_WIDTH}/{MIN_WIDTH * PMOS_RATIO:.2f} um, L {DELAY_LENGTH} um to the "
               f"threshold lines and {RELEASE_LENGTH} um in the two release stages",
               "each event is taken from the one before it: two stages from reset to the switch gates, "
               "two more to the threshold lines, two more from the low line to the forcing gates, so "
               "the step follows the switch and the release follows the step at every corner. The step "
               "lands near the input edge, and the long release stages give the sense node time to "
               "leave the forcing gates' threshold at Z = 0. At Z = +1, half a level below the high "
               "trip, the sense node leaves it slowly at ss and -40 C and carry_out_a pulses high "
               "during the evaluation, so the carry lines are valid only at its end")

    # supply current of the inverters
    for corner in table.corners:
        current = 2 * inverter_width * table.get(corner, "inverter", inverter_length, "i_self_ua")
        sizing.figures[f"inverter_current_ua_{corner}"] = current
    peak_corner = max(table.corners, key=lambda corner: sizing.figures[f"inverter_current_ua_{corner}"])
    typical = sizing.figures["inverter_current_ua_tt"]
    peak = sizing.figures[f"inverter_current_ua_{peak_corner}"]
    sizing.add("floating-gate inverter current", f"{typical:.1f} uA at tt, {peak:.1f} uA at {peak_corner}",
               "both inverters self-biased at their switching voltage")
    if typical > description.comparator.current_ua:
        sizing.notes.append(f"The two self-biased inverters draw {typical:.1f} uA at tt, over the "
                            f"{description.comparator.current_ua:g} uA comparator allocation, because the "
                            "reset settling sets their width. The excess comes out of the digit's margin.")
    sizing.figures.update({"inverter_length_um": inverter_length, "inverter_width_um": inverter_width,
                           "switch_width_um": switch_width, "fg_ff": fg_ff, "tau_ns": tau_ns,
                           "tau_corner": gm_corner})

    # netlist
    chain = []
    chain += inverter("PHIN", "reset", "phi_n", MIN_WIDTH, MIN_LENGTH, "clock")
    chain += inverter("PHI", "phi_n", "phi", MIN_WIDTH, MIN_LENGTH, "clock")
    chain += inverter("DLY1", "phi", "delay_1", MIN_WIDTH, DELAY_LENGTH, "clock")
    chain += inverter("DLY2", "delay_1", "delay_2", MIN_WIDTH, DELAY_LENGTH, "clock")
    chain.append(mos("MNTHA", "nfet_01v8", "th_a", "delay_1", "vss", line_n, MIN_LENGTH, "clock"))
    chain.append(mos("MPTHA", "pfet_01v8", "th_a", "delay_1", "vdd", line_p, MIN_LENGTH, "clock"))
    chain.append(mos("MNTHB", "nfet_01v8", "th_b", "delay_2", "vss", line_n, MIN_LENGTH, "clock"))
    chain.append(mos("MPTHB", "pfet_01v8", "th_b", "delay_2", "vdd", line_p, MIN_LENGTH, "clock"))
    chain += inverter("HOLD", "th_b", "hold", MIN_WIDTH, RELEASE_LENGTH, "clock")
    chain += inverter("HOLDN", "hold", "hold_n", MIN_WIDTH, RELEASE_LENGTH, "clock")
    circuit.transistors += chain

    for side, _, _ in detectors:
        group = f"detector_{side}"
        upper = side.upper()
        fg, sense = f"fg_{side}", f"sense_{side}"
        circuit.transistors += [
            mos(f"MNFG{upper}", "nfet_01v8", sense, fg, "vss", inverter_width, inverter_length, group),
            mos(f"MPFG{upper}", "pfet_01v8", sense, fg, "vdd", inverter_width * PMOS_RATIO, inverter_length, group),
            mos(f"MNSW{upper}", "nfet_01v8", fg, "phi", sense, switch_width, MIN_LENGTH, group),
            mos(f"MPSW{upper}", "pfet_01v8", fg, "phi_n", sense, switch_width, MIN_LENGTH, group),
        ]
        line = f"carry_out_{side}"
        if side == "a":
            circuit.transistors += [
                mos("MNNORA1", "nfet_01v8", line, sense, "vss", nor_n, MIN_LENGTH, group),
                mos("MNNORA2", "nfet_01v8", line, "hold", "vss", nor_n, MIN_LENGTH, group),
                mos("MPNORA1", "pfet_01v8", "nor_a", "hold", "vdd", nor_p, MIN_LENGTH, group),
                mos("MPNORA2", "pfet_01v8", line, sense, "nor_a", nor_p, MIN_LENGTH, group),
            ]
        else:
            circuit.transistors += [
                mos("MNNANDB1", "nfet_01v8", "nand_b", "hold_n", "vss", nand_n, MIN_LENGTH, group),
                mos("MNNANDB2", "nfet_01v8", line, sense, "nand_b", nand_n, MIN_LENGTH, group),
                mos("MPNANDB1", "pfet_01v8", line, "hold_n", "vdd", nand_p, MIN_LENGTH, group),
                mos("MPNANDB2", "pfet_01v8", line, sense, "vdd", nand_p, MIN_LENGTH, group),
            ]
        circuit.transistors.append(mos(f"MNOUT{upper}", "nfet_01v8", f"{line}_n", line, "vss",
                                       out_n, MIN_LENGTH, group))
        circuit.transistors.append(mos(f"MPOUT{upper}", "pfet_01v8", f"{line}_n", line, "vdd",
                                       out_p, MIN_LENGTH, group))

        ct_units, cx_units = units[side]
        array = f"array_{side}"
        circuit.capacitors += [
            Capacitor(f"CX{upper}", "cap_mim_m3_1", fg, "x", cx_units, array),
            Capacitor(f"CY{upper}", "cap_mim_m3_1", fg, "y", cx_units, array),
            Capacitor(f"CT{upper}", "cap_mim_m3_1", fg, f"th_{side}", ct_units, array),
        ]
    return sizing


def report(sizing, description, generator):
    lines = [f"<!-- generated by {generator}; do not edit -->", "",
             f"# Carry detector sizing for {description.digit.name}", "",
             "| Item | Size | Rule |", "|---|---|---|"]
    for item, value, rule in sizing.rows:
        lines.append(f"| {item} | {value} | {rule} |")
    if sizing.notes:
        lines += ["", "## Notes", ""]
        lines += sizing.notes
    return "\n".join(lines) + "\n"
