"""Summing amplifier sizing."""

import math

from . import equations, smallsignal
from .circuit import Capacitor, Circuit, Port, Resistor, Sizing, Transistor
from .errors import KarsumError
from .gmid import NFET_TABLE, PFET_TABLE, GmidTable, SwitchTable

CELL = "summing_amp"
PORTS = [
    Port("fg_plus", "in"), Port("fg_minus", "in"), Port("reset", "in"), Port("vref", "in"), Port("ibias", "in"),
    Port("sum", "out"), Port("vdd", "inout"), Port("vss", "inout"),
]
CORNERS = {
    "tt": ("tt", "typical", 27.0),
    "ss_cold": ("ss", "high", -40.0),
    "ss_hot": ("ss", "high", 125.0),
    "ff_cold": ("ff", "low", -40.0),
    "ff_hot": ("ff", "low", 125.0),
}

# Kit facts used by the rules
AVT_N_MV_UM = 3.356           # sw_mm_vth0 of nfet_01v8, the threshold spread of one device
AVT_P_MV_UM = 5.856           # the same of pfet_01v8
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15
RESISTOR_WIDTH = 0.35         # res_high_po at its narrowest
MIM_MIN_SIDE = 2.0            # the MIM generator's smallest unit

# Design rules
BIAS_LENGTH = 1.0             # diode, tail and sink share one length so that their ratios hold
LOAD_LENGTH = 1.0
SECOND_STAGE_LENGTH = 0.5     # short, to keep the first stage's output pole away from the crossover
MAX_BIAS_FINGERS = 8
MAX_PAIR_FINGERS = 24
# The tail must stay saturated with this much to spare, for mismatch and for the extracted wiring.
HEADROOM_MARGIN_V = 0.02
# The switches get half of the reset after the inputs return. The op-amp's own recovery from the
# last evaluation takes the other half, and each switch settles its kick to a tenth of the bar.
SWITCH_SHARE = 0.5
SWITCH_RESIDUE_SHARE = 0.1
CLOCK_WIDTH = 0.84
# Drain junction per um of width, taken from the minimum-length switch devices
JUNCTION_MODEL = {"n": "nfet_01v8", "p": "pfet_01v8"}


def fingers_of(width, finger):
    return max(1, round(width / finger))


def snap(width):
    return max(MIN_WIDTH, math.ceil(width * 100 - 1e-6) / 100)


def device(name, model, d, g, s, w, l, nf, group):
    bulk = "vss" if model.startswith("nfet") else "vdd"
    return Transistor(name, model, d, g, s, bulk, round(w, 2), l, nf, group)


def parallel_ohm_um(switches, corner, n_model, p_model):
    """On resistance times width of a transmission gate with equal n and p widths."""
    return 1 / (1 / switches.ron_ohm_um(corner, n_model) + 1 / switches.ron_ohm_um(corner, p_model))


class Rules:
    """The description's values that the rules use, in volts, amperes and farads."""

    def __init__(self, description, nfet, pfet, switches):
        self.nfet, self.pfet, self.switches = nfet, pfet, switches
        amplifier = description.amplifier
        self.finger = amplifier.finger_um
        for table in (nfet, pfet):
            if abs(table.width_um - self.finger) > 1e-9:
                raise KarsumError(f"amplifier.finger_um is {self.finger:g} um, but {table.source} is tabled "
                                  f"at W = {table.width_um:g} um, and per-um values hold only at that width")
            for corner in CORNERS:
                if corner not in table.corners:
                    raise KarsumError(f"{table.source} has no corner {corner}")
        self.n_model = "sky130_fd_pr__" + amplifier.switches.n_model
        self.p_model = "sky130_fd_pr__" + amplifier.switches.p_model
        currents = amplifier.currents_ua
        self.tail = currents.tail * 1e-6
        self.second = currents.second_stage * 1e-6
        self.tail_ratio = round(currents.tail / currents.bias)
        self.second_ratio = round(currents.second_stage / currents.bias)

        # levels at the gate and at the output
        digit = description.signed_digit
        stage = description.summing_stage
        self.unit = description.unit_capacitance_ff * 1e-15
        self.weights = stage.weights_units
        self.sum_inputs = self.weights.total * self.unit
        self.cf = stage.feedback_units * self.unit
        self.ratio = float(equations.ideal_gain(digit))
        self.vref = description.supply.vref
        self.level = description.level_step_v
        self.output_swing = digit.digit_max * self.level
        self.gate_swing = self.output_swing / self.ratio
        self.load = stage.load.sum_max_pf * 1e-12


def pair_source(table, corner, length, width, current, gate):
    """Source voltage of a pair device whose gate is at `gate`, solved with its own body bias."""
    source = 0.1
    for _ in range(40):
        point = table.at_current(corner, length, width, current, vsb=min(max(source, 0.0), 0.4))
        following = gate - point.vgs
        if abs(following - source) < 1e-5:
            break
        source = following
    if not 0 <= source <= 0.4:
        raise KarsumError(f"the pair's source sits at {source:.3f} V at {corner}, outside the tabled body "
                          "bias of 0 to 0.4 V")
    return source, point


def c0_of(point):
    return equations.c0_of_gate(point.cgs, point.cgd, point.cgb, point.gm, point.gmb)


def size(description, nfet=None, pfet=None, switches=None):
    nfet = nfet or GmidTable.load(NFET_TABLE)
    pfet = pfet or GmidTable.load(PFET_TABLE)
    switches = switches or SwitchTable.load()
    rules = Rules(description, nfet, pfet, switches)
    amplifier = description.amplifier
    budgets = amplifier.budgets
    finger = rules.finger
    sizing = Sizing(Circuit(CELL, list(PORTS), floating=["fg_plus", "fg_minus"],
                            unit_capacitor={"model": description.summing_stage.unit_capacitor.model,
                                            "w": description.summing_stage.unit_capacitor.w_um,
                                            "l": description.summing_stage.unit_capacitor.l_um}))
    side = rules.tail / 2
    low_gate = rules.vref - rules.gate_swing

    # input pair and tail: the pair with the least C0 whose tail saturates at ss_cold and whose
    # threshold spread meets its share of the offset budget
    pair_share_mv = budgets.offset_3sigma_mv / math.sqrt(2)
    candidates = []
    for length in nfet.lengths:
        for count in range(1, MAX_PAIR_FINGERS + 1):
            width = count * finger
            sigma = math.sqrt(2) * AVT_N_MV_UM / math.sqrt(width * length)
            if 3 * sigma > pair_share_mv:
                continue
            try:
                source, _ = pair_source(nfet, "ss_cold", length, width, side, low_gate)
            except KarsumError:
                continue
            for bias_count in range(1, MAX_BIAS_FINGERS + 1):
                tail = nfet.at_current("ss_cold", BIAS_LENGTH, bias_count * rules.tail_ratio * finger, rules.tail)
                if source - tail.vdsat >= HEADROOM_MARGIN_V:
                    break
            else:
                continue
            _, typical = pair_source(nfet, "tt", length, width, side, rules.vref)
            candidates.append((c0_of(typical), length, count, bias_count, source, tail.vdsat, sigma))
            break
    if not candidates:
        raise KarsumError(f"no tabled pair length and width keeps the tail saturated at ss_cold with "
                          f"{HEADROOM_MARGIN_V * 1000:g} mV to spare and the pair's offset within "
                          f"{pair_share_mv:.1f} mV (3 sigma)")
    c0_pair, pair_length, pair_count, bias_count, low_source, tail_vdsat, pair_sigma = min(candidates)
    pair_width = pair_count * finger
    bias_width = bias_count * finger
    sizing.add("input pair M1, M2", f"W {pair_width:g} um ({pair_count} x {finger:g}), L {pair_length:g} um, "
               f"{side * 1e6:g} uA each",
               f"least C0 of the tabled lengths with 3 sqrt(2) Avt / sqrt(W L) = {3 * pair_sigma:.1f} mV "
               f"<= {pair_share_mv:.1f} mV (half the offset budget in squares) and the tail saturated at "
               f"ss_cold with the gates at {low_gate:.3f} V (3 levels at the gate below vref)")
    sizing.add("bias diode MB, tail MT, sink M7",
               f"W {bias_width:g}, {bias_width * rules.tail_ratio:g} and {bias_width * rules.second_ratio:g} um, "
               f"L {BIAS_LENGTH:g} um",
               f"fewest fingers whose tail VDSAT at ss_cold ({tail_vdsat * 1000:.1f} mV) lies "
               f"{HEADROOM_MARGIN_V * 1000:g} mV or more below the common source ({low_source * 1000:.1f} mV); "
               f"tail and sink repeat the diode {rules.tail_ratio} and {rules.second_ratio} times")

    # loads: the fewest fingers that keep pair and loads within the offset budget
    pair_tt = pair_source(nfet, "tt", pair_length, pair_width, side, rules.vref)[1]
    for load_count in range(1, MAX_PAIR_FINGERS + 1):
        load_width = load_count * finger
        load_tt = pfet.at_current("tt", LOAD_LENGTH, load_width, side)
        load_sigma = math.sqrt(2) * AVT_P_MV_UM / math.sqrt(load_width * LOAD_LENGTH) * load_tt.gm / pair_tt.gm
        total_sigma = math.hypot(pair_sigma, load_sigma)
        if 3 * total_sigma <= budgets.offset_3sigma_mv:
            break
    else:
        raise KarsumError(f"no load width keeps the pair and loads within {budgets.offset_3sigma_mv:g} mV")
    sizing.add("loads M3, M4", f"W {load_width:g} um ({load_count} x {finger:g}), L {LOAD_LENGTH:g} um",
               f"fewest fingers with 3 sqrt(pair^2 + (sqrt(2) Avt_p / sqrt(W L) x gm3/gm1)^2) = "
               f"{3 * total_sigma:.1f} mV <= {budgets.offset_3sigma_mv:g} mV")

    # second stage at the loads' own VSG, so that the first stage rests balanced
    best = None
    for count in range(1, 4 * MAX_PAIR_FINGERS + 1):
        point = pfet.at_current("tt", SECOND_STAGE_LENGTH, count * finger, rules.second)
        difference = abs(point.vgs - load_tt.vgs)
        if best is None or difference < best[0]:
            best = (difference, count, point)
    _, second_count, second_tt = best
    second_width = second_count * finger
    sizing.add("second stage M6", f"W {second_width:g} um ({second_count} x {finger:g}), "
               f"L {SECOND_STAGE_LENGTH:g} um, {rules.second * 1e6:g} uA",
               f"VSG nearest the loads' {load_tt.vgs:.3f} V at tt ({second_tt.vgs:.3f} V), so that the first "
               "stage's output rests where the mirror puts it")

    # reset switches: each settles its own kick within its share of the reset
    window = (description.timing.reset_ns - description.timing.input_return_ns) * 1e-9
    residue = budgets.reset_residue_mv * 1e-3 * SWITCH_RESIDUE_SHARE
    worst_corner = max(CORNERS, key=lambda corner: parallel_ohm_um(switches, corner, rules.n_model,
                                                                     rules.p_model))
    ron_um = parallel_ohm_um(switches, worst_corner, rules.n_model, rules.p_model)
    high = equations.mim_capacitance_ff(1, 1, "high") / equations.mim_capacitance_ff(1, 1)
    c0_estimate = c0_pair + amplifier.wiring_ff.fg_minus * 1e-15
    ce_estimate = rules.cf * (rules.ratio / (rules.sum_inputs / (rules.sum_inputs + c0_estimate)) - 1) - c0_estimate
    cf_kick = rules.output_swing - rules.gate_swing
    gate_kick = (rules.weights.x + rules.weights.y) * rules.unit / rules.sum_inputs * rules.output_swing
    minus_load = (rules.cf + ce_estimate) * high + c0_estimate
    plus_load = rules.sum_inputs * high + c0_pair
    sw2_settle = ron_um * minus_load * math.log(cf_kick / residue) / (SWITCH_SHARE * window)
    sw1_settle = ron_um * plus_load * math.log(gate_kick / residue) / (SWITCH_SHARE * window)

    # SW2 opens first, so its charge is taken back through Cf while SW1 still holds fg_plus
    injection_ratio = (rules.sum_inputs + c0_pair) / (rules.cf + ce_estimate + c0_estimate)
    sw2 = snap(max(sw2_settle, sw1_settle / injection_ratio))
    sw1 = snap(sw2 * injection_ratio)
    sizing.add("SW2 (sum to fg_minus)", f"{sw2} um n and p, L {switches.length_um(rules.n_model):g} and "
               f"{switches.length_um(rules.p_model):g} um",
               f"R_on (Cf + Ce + C0-) ln({cf_kick * 1000:.0f} mV / {residue * 1000:g} mV) <= {SWITCH_SHARE:g} x "
               f"{window * 1e9:g} ns, with R_on = {ron_um / 1e3:.1f} kOhm um at {worst_corner} and the "
               f"capacitors high; needs {sw2_settle:.2f} um, or SW1's width over the injection ratio")
    sizing.add("SW1 (fg_plus to vref)", f"{sw1} um n and p",
               f"SW2 x (sum(Cin) + C0+) / (Cf + Ce + C0-) = {injection_ratio:.2f}, the ratio that cancels the "
               f"two injections at sum when SW2 opens first; settling {gate_kick * 1000:.0f} mV alone needs "
               f"{sw1_settle:.2f} um")

    # gate capacitances with the switches' own terminals and the wiring estimate
    off = {corner: switches.off_cap_f_per_um(corner, rules.n_model) + switches.off_cap_f_per_um(corner, rules.p_model)
           for corner in CORNERS}
    c0_plus = c0_pair + sw1 * off["tt"] + amplifier.wiring_ff.fg_plus * 1e-15
    c0_minus = c0_pair + sw2 * off["tt"] + amplifier.wiring_ff.fg_minus * 1e-15
    gamma = equations.gamma(rules.sum_inputs, c0_plus)
    alpha = pair_tt.gm / (pair_tt.gm + pair_tt.gmb)

    # Ce as whole units and one trim capacitor of another size
    ce = equations.solve_ce(rules.cf, gamma, c0_minus, rules.ratio)
    trim_min = equations.mim_capacitance_ff(MIM_MIN_SIDE, MIM_MIN_SIDE) * 1e-15
    ce_units = int((ce - trim_min) // rules.unit)
    if ce_units < 0:
        raise KarsumError(f"Ce would be {ce * 1e15:.1f} fF, below the smallest trim capacitor")
    trim_side = equations.mim_side_um((ce - ce_units * rules.unit) * 1e15)
    trim = equations.mim_capacitance_ff(trim_side, trim_side) * 1e-15
    ce_drawn = ce_units * rules.unit + trim
    sizing.add("Cf", f"{description.summing_stage.feedback_units} units", "the description's feedback units")
    sizing.add("Ce", f"{ce_units} units and a {trim_side:g} x {trim_side:g} um trim ({trim * 1e15:.2f} fF)",
               f"Ce = Cf (ratio / gamma - 1) - C0- = {ce * 1e15:.2f} fF with ratio {rules.ratio:.4f}, "
               f"gamma {gamma:.4f} and C0- {c0_minus * 1e15:.2f} fF")
    beta = rules.cf / (rules.cf + ce_drawn + c0_minus)

    # Miller capacitor from the linear settling line, and the nulling resistor onto p2
    settling_gbw = math.log(rules.output_swing / (budgets.settling_residue_mv * 1e-3)) / (
        2 * math.pi * beta * budgets.linear_settling_ns * 1e-9)
    cc_target = pair_tt.gm / (2 * math.pi * settling_gbw)
    cc_side = equations.mim_side_um(cc_target * 1e15)
    cc = equations.mim_capacitance_ff(cc_side, cc_side) * 1e-15
    junction_n = switches.off_cap_f_per_um("tt", "sky130_fd_pr__" + JUNCTION_MODEL["n"])
    junction_p = switches.off_cap_f_per_um("tt", "sky130_fd_pr__" + JUNCTION_MODEL["p"])
    c_out = rules.load + rules.cf * (ce_drawn + c0_minus) / (rules.cf + ce_drawn + c0_minus) \
        + bias_width * rules.second_ratio * junction_n + second_width * junction_p
    rz_target = (1 + c_out / cc) / second_tt.gm
    rz_length = equations.poly_length_um(rz_target, RESISTOR_WIDTH)
    rz = equations.poly_resistance_ohm(RESISTOR_WIDTH, rz_length)
    sizing.add("Cc", f"{cc_side:g} x {cc_side:g} um MIM ({cc * 1e15:.0f} fF)",
               f"gm1 / (2 pi GBW) with GBW = ln({rules.output_swing * 1000:.0f} mV / "
               f"{budgets.settling_residue_mv:g} mV) / (2 pi beta {budgets.linear_settling_ns:g} ns) = "
               f"{settling_gbw / 1e6:.1f} MHz, beta = {beta:.3f}")
    sizing.add("Rz", f"res_high_po W {RESISTOR_WIDTH:g} um, L {rz_length:g} um ({rz / 1e3:.2f} kOhm)",
               f"(1 + C_out / Cc) / gm6 = {rz_target / 1e3:.2f} kOhm, which puts the zero on the output pole; "
               f"C_out = {c_out * 1e15:.0f} fF")
    sizing.add("clock chain", f"six inverters of {CLOCK_WIDTH:g}/{2 * CLOCK_WIDTH:g} um, L {MIN_LENGTH:g} um",
               "reset to phi2_n and phi2 for SW2, two delay stages, then phi1_n and phi1 for SW1, so that SW2 "
               "is off before SW1 starts to open and both are off well before the inputs move; twice the "
               "minimum width, because each phase carries about 8 fF of wiring in the layout")

    # corner values of the small-signal model
    for corner, (process, passives, temperature) in CORNERS.items():
        source = pair_source(nfet, corner, pair_length, pair_width, side, rules.vref)[0]
        pair = nfet.at_current(corner, pair_length, pair_width, side, vsb=source)
        load = pfet.at_current(corner, LOAD_LENGTH, load_width, side)
        second = pfet.at_current(corner, SECOND_STAGE_LENGTH, second_width, rules.second)
        sink = nfet.at_current(corner, BIAS_LENGTH, bias_width * rules.second_ratio, rules.second)
        junction_n = switches.off_cap_f_per_um(corner, "sky130_fd_pr__" + JUNCTION_MODEL["n"])
        junction_p = switches.off_cap_f_per_um(corner, "sky130_fd_pr__" + JUNCTION_MODEL["p"])
        scale = equations.mim_capacitance_ff(description.summing_stage.unit_capacitor.w_um,
                                             description.summing_stage.unit_capacitor.l_um, passives) \
            / equations.mim_capacitance_ff(description.summing_stage.unit_capacitor.w_um,
                                           description.summing_stage.unit_capacitor.l_um)
        trim_corner = equations.mim_capacitance_ff(trim_side, trim_side, passives) * 1e-15
        cc_corner = equations.mim_capacitance_ff(cc_side, cc_side, passives) * 1e-15
        c0_corner = c0_of(pair) + sw2 * off[corner] + amplifier.wiring_ff.fg_minus * 1e-15
        cf_corner = rules.cf * scale
        c_fgm = ce_units * rules.unit * scale + trim_corner + c0_corner
        values = smallsignal.StageValues(
            gm1=pair.gm, gds1=pair.gds, gm3=load.gm, gds3=load.gds,
            c_d1=2 * (load.cgs + load.cgb) + load.cgd + pair_width * junction_n + load_width * junction_p,
            c_o1=second.cgs + second.cgb + load.cgd + pair.cgd
            + pair_width * junction_n + load_width * junction_p,
            gm6=second.gm, gds_out=second.gds + sink.gds, cgd6=second.cgd,
            c_out=rules.load + bias_width * rules.second_ratio * junction_n + second_width * junction_p,
            cc=cc_corner,
            rz=equations.poly_resistance_ohm(RESISTOR_WIDTH, rz_length, passives, temperature, process),
            cf=cf_corner, c_fgm=c_fgm,
            r_switch=parallel_ohm_um(switches, corner, rules.n_model, rules.p_model) / sw2)
        reset_ugf, reset_margin = smallsignal.phase_margin(values, "reset")
        evaluation_ugf, evaluation_margin = smallsignal.phase_margin(values, "evaluation")
        sizing.corners[corner] = {
            "reset_ugf_mhz": reset_ugf / 1e6, "reset_pm_deg": reset_margin,
            "evaluation_ugf_mhz": evaluation_ugf / 1e6, "evaluation_pm_deg": evaluation_margin,
            "gbw_mhz": smallsignal.gain_bandwidth(values) / 1e6,
            "open_loop_gain_db": smallsignal.dc_gain_db(values),
            "pole_zero_ns": (values.r_switch * cf_corner * 1e9, values.r_switch * (cf_corner + c_fgm) * 1e9),
            "pair_source_mv": source * 1000,
        }
        if reset_margin < budgets.phase_margin_reset_deg or evaluation_margin < budgets.phase_margin_evaluation_deg:
            sizing.notes.append(f"At {corner} the predicted phase margin is {reset_margin:.1f} degrees in reset "
                                f"and {evaluation_margin:.1f} in evaluation, against {budgets.phase_margin_reset_deg:g} "
                                f"and {budgets.phase_margin_evaluation_deg:g}.")

    # predicted figures at tt
    typical = sizing.corners["tt"]
    finite = 1 / (1 + 1 / (10 ** (typical["open_loop_gain_db"] / 20) * beta))
    gain = equations.closed_loop_gain(gamma, ce_drawn, rules.cf, c0_minus) * finite
    slew = rules.tail / cc
    supply = rules.tail + rules.second
    sizing.figures.update({
        "gamma": gamma, "closed_loop_gain": gain, "ideal_gain": rules.ratio, "beta": beta, "alpha": alpha,
        "c0_pair_ff": c0_pair * 1e15, "c0_plus_ff": c0_plus * 1e15, "c0_minus_ff": c0_minus * 1e15,
        "c0_plus_tables_ff": (c0_pair + sw1 * off["tt"]) * 1e15,
        "c0_minus_tables_ff": (c0_pair + sw2 * off["tt"]) * 1e15,
        "ce_ff": ce * 1e15, "ce_drawn_ff": ce_drawn * 1e15, "ce_units": ce_units, "trim_side_um": trim_side,
        "trim_ff": trim * 1e15, "unit_ff": rules.unit * 1e15,
        "gain_ratio": (ce_drawn + c0_minus) / rules.cf, "cf_ff": rules.cf * 1e15, "cc_ff": cc * 1e15, "rz_ohm": rz,
        "gbw_mhz": typical["gbw_mhz"], "open_loop_gain_db": typical["open_loop_gain_db"],
        "supply_ua": supply * 1e6, "slew_v_per_us": slew * 1e-6,
        "reset_pm_deg": typical["reset_pm_deg"], "evaluation_pm_deg": typical["evaluation_pm_deg"],
        "tail_vdsat_ss_cold_mv": tail_vdsat * 1000, "pair_source_ss_cold_mv": low_source * 1000,
        "offset_3sigma_mv": 3 * total_sigma, "gate_low_v": low_gate, "gate_high_v": rules.vref + rules.gate_swing,
        "sw1_um": sw1, "sw2_um": sw2,
    })
    if supply * 1e6 > amplifier.currents_ua.budget:
        raise KarsumError(f"the amplifier draws {supply * 1e6:g} uA, over {amplifier.currents_ua.budget:g} uA")

    _netlist(sizing, rules, dict(pair=(pair_width, pair_length, pair_count), bias=(bias_width, bias_count),
                                 load=(load_width, load_count), second=(second_width, second_count),
                                 sw1=sw1, sw2=sw2, cc_side=cc_side, rz_length=rz_length))
    sizing.network = dict(ce_units=ce_units, trim_side=trim_side)
    return sizing


def _netlist(sizing, rules, sizes):
    circuit = sizing.circuit
    pair_width, pair_length, pair_count = sizes["pair"]
    bias_width, bias_count = sizes["bias"]
    load_width, load_count = sizes["load"]
    second_width, second_count = sizes["second"]
    n_switch = rules.n_model.replace("sky130_fd_pr__", "")
    p_switch = rules.p_model.replace("sky130_fd_pr__", "")
    n_length = rules.switches.length_um(rules.n_model)
    p_length = rules.switches.length_um(rules.p_model)

    circuit.transistors += [
        device("MB", "nfet_01v8", "ibias", "ibias", "vss", bias_width, BIAS_LENGTH, bias_count, "bias"),
        device("MT", "nfet_01v8", "cs", "ibias", "vss", bias_width * rules.tail_ratio, BIAS_LENGTH,
               bias_count * rules.tail_ratio, "bias"),
        device("M7", "nfet_01v8", "sum", "ibias", "vss", bias_width * rules.second_ratio, BIAS_LENGTH,
               bias_count * rules.second_ratio, "bias"),
        device("M1", "nfet_01v8", "d1", "fg_minus", "cs", pair_width, pair_length, pair_count, "pair"),
        device("M2", "nfet_01v8", "o1", "fg_plus", "cs", pair_width, pair_length, pair_count, "pair"),
        device("M3", "pfet_01v8", "d1", "d1", "vdd", load_width, LOAD_LENGTH, load_count, "load"),
        device("M4", "pfet_01v8", "o1", "d1", "vdd", load_width, LOAD_LENGTH, load_count, "load"),
        device("M6", "pfet_01v8", "sum", "o1", "vdd", second_width, SECOND_STAGE_LENGTH, second_count, "load"),
        device("MSW1N", n_switch, "fg_plus", "phi1", "vref", sizes["sw1"], n_length, 1, "switch"),
        device("MSW1P", p_switch, "fg_plus", "phi1_n", "vref", sizes["sw1"], p_length, 1, "switch"),
        device("MSW2N", n_switch, "fg_minus", "phi2", "sum", sizes["sw2"], n_length, 1, "switch"),
        device("MSW2P", p_switch, "fg_minus", "phi2_n", "sum", sizes["sw2"], p_length, 1, "switch"),
    ]
    chain = [("reset", "phi2_n"), ("phi2_n", "phi2"), ("phi2", "delay_1"), ("delay_1", "delay_2"),
             ("delay_2", "phi1_n"), ("phi1_n", "phi1")]
    for index, (gate, output) in enumerate(chain, start=1):
        circuit.transistors += [
            device(f"MCN{index}", "nfet_01v8", output, gate, "vss", CLOCK_WIDTH, MIN_LENGTH, 1, "clock"),
            device(f"MCP{index}", "pfet_01v8", output, gate, "vdd", 2 * CLOCK_WIDTH, MIN_LENGTH, 1, "clock"),
        ]
    circuit.capacitors.append(Capacitor("CC", "cap_mim_m3_1", "cz", "sum", 1, "compensation",
                                        sizes["cc_side"], sizes["cc_side"]))
    circuit.resistors.append(Resistor("RZ", "res_high_po", "o1", "cz", "vss", RESISTOR_WIDTH,
                                      sizes["rz_length"], "compensation"))


def network(sizing, array, generator):
    """Bench include: the summing array's capacitors around the amplifier, as kit units, and the sizing's figures."""
    unit = array.unit_capacitor
    figures = sizing.figures
    lines = [f"* generated by {generator}; do not edit",
             f".param sa_gamma={figures['gamma']:.6g} sa_gain={figures['closed_loop_gain']:.6g} "
             f"sa_beta={figures['beta']:.6g}",
             f".param sa_tail_vdsat_ss_cold={figures['tail_vdsat_ss_cold_mv'] / 1000:.6g} "
             f"sa_gate_low={figures['gate_low_v']:.6g} sa_gate_high={figures['gate_high_v']:.6g}",
             ".subckt summing_amp_network fg_plus fg_minus sum vref x y carry_in_a carry_in_b "
             "carry_out_a_n carry_out_b_n"]
    for capacitor in array.capacitors:
        w, l = (unit["w"], unit["l"]) if capacitor.is_unit else (capacitor.w, capacitor.l)
        for index in range(capacitor.units):
            name = capacitor.name if not capacitor.is_unit else f"{capacitor.name}{index}"
            lines.append(f"X{name} {capacitor.top} {capacitor.bottom} "
                         f"sky130_fd_pr__{capacitor.model} W={w:g} L={l:g}")
    lines += [".ends summing_amp_network", ""]
    return "\n".join(lines)


def report(sizing, description, generator):
    lines = [f"<!-- generated by {generator}; do not edit -->", "",
             f"# Summing amplifier sizing for {description.digit.name}", "",
             "| Item | Size | Rule |", "|---|---|---|"]
    for item, value, rule in sizing.rows:
        lines.append(f"| {item} | {value} | {rule} |")
    figures = sizing.figures
    lines += ["", "## Predicted figures at tt", "", "| Figure | Value |", "|---|---|"]
    for label, key, unit in PREDICTED:
        lines.append(f"| {label} | {figures[key]:.4g}{unit} |")
    lines += ["", "## Loop by corner", "",
              "The small-signal model of the amplifier with the table values of each corner, the capacitors "
              "and Rz at that corner's passives, and SW2's on resistance in the reset loop. The pole-zero pair "
              "of SW2 and Cf is (1 + s R2 Cf) / (1 + s R2 (Cf + Ce + C0-)).", "",
              "| Corner | Reset UGF | Reset margin | R2 Cf, R2 (Cf + Ce + C0-) | Evaluation UGF | Evaluation margin "
              "| GBW | Open-loop gain | Pair source |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, values in sizing.corners.items():
        zero, pole = values["pole_zero_ns"]
        lines.append(f"| {corner} | {values['reset_ugf_mhz']:.1f} MHz | {values['reset_pm_deg']:.1f} deg | "
                     f"{zero:.2f} ns, {pole:.2f} ns | {values['evaluation_ugf_mhz']:.1f} MHz | "
                     f"{values['evaluation_pm_deg']:.1f} deg | {values['gbw_mhz']:.1f} MHz | "
                     f"{values['open_loop_gain_db']:.1f} dB | {values['pair_source_mv']:.0f} mV |")
    if sizing.notes:
        lines += ["", "## Notes", ""]
        lines += sizing.notes
    return "\n".join(lines) + "\n"


PREDICTED = [
    ("gamma", "gamma", ""),
    ("closed-loop gain", "closed_loop_gain", ""),
    ("C0+", "c0_plus_ff", " fF"),
    ("C0-", "c0_minus_ff", " fF"),
    ("C0 of the pair alone", "c0_pair_ff", " fF"),
    ("alpha = gm/(gm + gmb)", "alpha", ""),
    ("feedback factor in evaluation", "beta", ""),
    ("gain-bandwidth with the load alone", "gbw_mhz", " MHz"),
    ("open-loop gain", "open_loop_gain_db", " dB"),
    ("supply current", "supply_ua", " uA"),
    ("slew rate of the first stage", "slew_v_per_us", " V/us"),
    ("phase margin in reset", "reset_pm_deg", " deg"),
    ("phase margin in evaluation", "evaluation_pm_deg", " deg"),
    ("tail VDSAT at ss_cold", "tail_vdsat_ss_cold_mv", " mV"),
    ("common source at ss_cold, gates 3 levels low", "pair_source_ss_cold_mv", " mV"),
    ("pair and loads offset, 3 sigma", "offset_3sigma_mv", " mV"),
]
