"""Summing amplifier sizing."""

import math
from dataclasses import dataclass, replace

from . import annotate, equations, smallsignal
from .circuit import Capacitor, Circuit, Port, Resistor, Sizing, Transistor
from .errors import KarsumError
from .gmid import NFET_TABLE, PFET_TABLE, GmidTable, SwitchTable

CELL = "summing_amp"
PORTS = [
    Port("fg_plus", "in"), Port("fg_minus", "in"), Port("reset", "in"), Port("vref", "in"), Port("ibias", "in"),
    Port("sum", "out"), Port("vdd", "inout"), Port("vss", "inout"),
]


@dataclass(frozen=True)
class Corner:
    """A sign-off corner: the gm/ID tables' corner of its transistors, the kit's process and passives,
    the temperature in C and the supply in V."""
    table: str
    process: str
    passives: str
    temperature: float
    vdd: float


# The specification's five corners, then the four crossings of its ranges. Tables exist at the
# five, and the crossings take their transistors from the table of the same process and temperature.
CORNERS = {
    "tt": Corner("tt", "tt", "typical", 27.0, 1.8),
    "ss_cold": Corner("ss_cold", "ss", "high", -40.0, 1.8),
    "ss_hot": Corner("ss_hot", "ss", "high", 125.0, 1.8),
    "ff_cold": Corner("ff_cold", "ff", "low", -40.0, 1.8),
    "ff_hot": Corner("ff_hot", "ff", "low", 125.0, 1.8),
    "ss_m40c_1v80_low": Corner("ss_cold", "ss", "low", -40.0, 1.8),
    "ss_125c_1v71_low": Corner("ss_hot", "ss", "low", 125.0, 1.71),
    "ff_125c_1v71_high": Corner("ff_hot", "ff", "high", 125.0, 1.71),
    "ff_m40c_1v80_high": Corner("ff_cold", "ff", "high", -40.0, 1.8),
}
TABLE_CORNERS = sorted({corner.table for corner in CORNERS.values()})
# Wiring of the amplifier's nodes in the model of its schematic. fg_plus_inputs and fg_minus_sum are
# the gates' coupling to their signal nets, which only an annotation gives.
NO_WIRING = dict.fromkeys(["fg_plus", "fg_minus", "d1", "o1", "sum", "cz", "cz_sum", "fg_plus_inputs",
                           "fg_minus_sum"], 0.0)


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
# M6 must keep this much of its source-drain voltage above VDSAT with sum 3 levels above vref at
# the lowest supply, or its output conductance climbs and the open-loop gain falls at S = +3.
SWING_MARGIN_V = 0.28
# The reset margin that the loop model must predict above its budget, over the nine corners with
# the extracted wiring: 3 degrees for wire resistance and 5 for the model's own error, which reads
# about 4 degrees high at 1.71 V because the switch table holds on-resistance at 1.8 V only.
RESET_MARGIN_SPARE_DEG = 8.0
CC_STEP_UM = 0.1
MAX_CC_STEPS = 60
MAX_BIAS_FINGERS = 8
MAX_PAIR_FINGERS = 24
# The tail must stay saturated with this much to spare, for mismatch and for the extracted wiring.
HEADROOM_MARGIN_V = 0.02
# The switches settle within a third of the reset after the inputs return, and each settles its kick
# to a tenth of the bar. The op-amp's own recovery takes the rest, and the third rather than a half
# keeps SW2's pole-zero pair with Cf well above the reset loop's crossover at the slow corners.
SWITCH_SHARE = 0.33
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
        self.description = description
        self.nfet, self.pfet, self.switches = nfet, pfet, switches
        amplifier = self.amplifier = description.amplifier
        self.budgets = amplifier.budgets
        self.finger = amplifier.finger_um
        for table in (nfet, pfet):
            if abs(table.width_um - self.finger) > 1e-9:
                raise KarsumError(f"amplifier.finger_um is {self.finger:g} um, but {table.source} is tabled "
                                  f"at W = {table.width_um:g} um, and per-um values hold only at that width")
            for corner in TABLE_CORNERS:
                if corner not in table.corners:
                    raise KarsumError(f"{table.source} has no corner {corner}")
        self.wiring = {name: value * 1e-15 for name, value in vars(amplifier.wiring_ff).items()}
        self.wiring.update(fg_plus_inputs=0.0, fg_minus_sum=0.0)

        # Take the gates' wiring from the annotation when the description names one
        self.annotation = amplifier.annotation
        if self.annotation is not None:
            plus, minus = self.annotation.fg_plus, self.annotation.fg_minus
            self.wiring.update(fg_plus=plus.total_ff * 1e-15, fg_minus=minus.total_ff * 1e-15,
                               fg_plus_inputs=plus.signal_total_ff * 1e-15,
                               fg_minus_sum=minus.signal_total_ff * 1e-15)
        self.n_model = "sky130_fd_pr__" + amplifier.switches.n_model
        self.p_model = "sky130_fd_pr__" + amplifier.switches.p_model
        currents = amplifier.currents_ua
        self.tail = currents.tail * 1e-6
        self.second = currents.second_stage * 1e-6
        self.side = self.tail / 2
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
        self.vdd = description.supply.vdd
        self.vref = description.supply.vref
        self.level = description.level_step_v
        self.output_swing = digit.digit_max * self.level
        self.gate_swing = self.output_swing / self.ratio
        self.load = stage.load.sum_max_pf * 1e-12

    def widths(self, sizes, group):
        counts = {"pair": sizes.pair_count, "bias": sizes.bias_count, "load": sizes.load_count,
                  "second": sizes.second_count}
        return counts[group] * self.finger

    def ron_um(self, table_corner):
        return parallel_ohm_um(self.switches, table_corner, self.n_model, self.p_model)

    def off_per_um(self, table_corner):
        return self.switches.off_cap_f_per_um(table_corner, self.n_model) \
            + self.switches.off_cap_f_per_um(table_corner, self.p_model)

    def poly_corner(self, corner):
        at = CORNERS[corner]
        return at.passives, at.temperature, at.process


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


@dataclass
class Sizes:
    """The sized amplifier as the rules build it up, in um, A and F."""
    pair_length: float = 0.0
    pair_count: int = 0
    bias_count: int = 0
    load_count: int = 0
    second_count: int = 0
    sw1: float = 0.0
    sw2: float = 0.0
    ce_units: int = 0
    trim_side: float = 0.0
    cc_side: float = 0.0
    rz_length: float = 0.0


def size(description, nfet=None, pfet=None, switches=None):
    nfet = nfet or GmidTable.load(NFET_TABLE)
    pfet = pfet or GmidTable.load(PFET_TABLE)
    switches = switches or SwitchTable.load()
    rules = Rules(description, nfet, pfet, switches)
    sizing = Sizing(Circuit(CELL, list(PORTS), floating=["fg_plus", "fg_minus"],
                            unit_capacitor={"model": description.summing_stage.unit_capacitor.model,
                                            "w": description.summing_stage.unit_capacitor.w_um,
                                            "l": description.summing_stage.unit_capacitor.l_um}))
    sizes = Sizes()
    found = {}
    found.update(pair_rule(rules, sizes, sizing))
    found.update(second_stage_rule(rules, sizes, sizing, found))
    found.update(load_rule(rules, sizes, sizing, found))
    found.update(switch_rule(rules, sizes, sizing, found))
    found.update(feedback_rule(rules, sizes, sizing, found))
    found.update(miller_rule(rules, sizes, sizing, found))
    sizing.add("clock chain", f"six inverters of {CLOCK_WIDTH:g}/{2 * CLOCK_WIDTH:g} um, L {MIN_LENGTH:g} um",
               "reset to phi2_n and phi2 for SW2, two delay stages, then phi1_n and phi1 for SW1, so that SW2 "
               "is off before SW1 starts to open and both are off well before the inputs move; twice the "
               "minimum width, because each phase carries about 8 fF of wiring in the layout")

    sizing.model = LoopModel(rules, sizes)
    for corner in CORNERS:
        sizing.corners[corner] = sizing.model.figures(corner)
        sizing.corners[corner]["reset_pm_schematic_deg"] = sizing.model.figures(corner, extracted=False)["reset_pm_deg"]
        reset_margin = sizing.corners[corner]["reset_pm_deg"]
        evaluation_margin = sizing.corners[corner]["evaluation_pm_deg"]
        if reset_margin < rules.budgets.phase_margin_reset_deg \
                or evaluation_margin < rules.budgets.phase_margin_evaluation_deg:
            sizing.notes.append(f"At {corner} the predicted phase margin is {reset_margin:.1f} degrees in reset "
                                f"and {evaluation_margin:.1f} in evaluation, against "
                                f"{rules.budgets.phase_margin_reset_deg:g} and "
                                f"{rules.budgets.phase_margin_evaluation_deg:g}.")
    predicted_figures(rules, sizes, sizing, found)
    _netlist(sizing, rules, sizes)
    sizing.network = dict(ce_units=sizes.ce_units, trim_side=sizes.trim_side)
    return sizing


def pair_rule(rules, sizes, sizing):
    """Input pair and tail: the least C0 whose tail saturates at ss_cold and whose spread meets its share."""
    nfet, finger = rules.nfet, rules.finger
    pair_share_mv = rules.budgets.offset_3sigma_mv / math.sqrt(2)
    low_gate = rules.vref - rules.gate_swing
    candidates = []
    for length in nfet.lengths:
        for count in range(1, MAX_PAIR_FINGERS + 1):
            width = count * finger
            sigma = math.sqrt(2) * AVT_N_MV_UM / math.sqrt(width * length)
            if 3 * sigma > pair_share_mv:
                continue
            try:
                source, _ = pair_source(nfet, "ss_cold", length, width, rules.side, low_gate)
            except KarsumError:
                continue
            for bias_count in range(1, MAX_BIAS_FINGERS + 1):
                tail = nfet.at_current("ss_cold", BIAS_LENGTH, bias_count * rules.tail_ratio * finger, rules.tail)
                if source - tail.vdsat >= HEADROOM_MARGIN_V:
                    break
            else:
                continue
            _, typical = pair_source(nfet, "tt", length, width, rules.side, rules.vref)
            candidates.append((c0_of(typical), length, count, bias_count, source, tail.vdsat, sigma))
            break
    if not candidates:
        raise KarsumError(f"no tabled pair length and width keeps the tail saturated at ss_cold with "
                          f"{HEADROOM_MARGIN_V * 1000:g} mV to spare and the pair's offset within "
                          f"{pair_share_mv:.1f} mV (3 sigma)")
    c0_pair, sizes.pair_length, sizes.pair_count, sizes.bias_count, low_source, tail_vdsat, sigma = min(candidates)
    pair_width, bias_width = rules.widths(sizes, "pair"), rules.widths(sizes, "bias")
    sizing.add("input pair M1, M2", f"W {pair_width:g} um ({sizes.pair_count} x {finger:g}), "
               f"L {sizes.pair_length:g} um, {rules.side * 1e6:g} uA each",
               f"least C0 of the tabled lengths with 3 sqrt(2) Avt / sqrt(W L) = {3 * sigma:.1f} mV "
               f"<= {pair_share_mv:.1f} mV (half the offset budget in squares) and the tail saturated at "
               f"ss_cold with the gates at {low_gate:.3f} V (3 levels at the gate below vref)")
    sizing.add("bias diode MB, tail MT, sink M7",
               f"W {bias_width:g}, {bias_width * rules.tail_ratio:g} and {bias_width * rules.second_ratio:g} um, "
               f"L {BIAS_LENGTH:g} um",
               f"fewest fingers whose tail VDSAT at ss_cold ({tail_vdsat * 1000:.1f} mV) lies "
               f"{HEADROOM_MARGIN_V * 1000:g} mV or more below the common source ({low_source * 1000:.1f} mV); "
               f"tail and sink repeat the diode {rules.tail_ratio} and {rules.second_ratio} times")
    pair_tt = pair_source(nfet, "tt", sizes.pair_length, pair_width, rules.side, rules.vref)[1]
    return dict(c0_pair=c0_pair, pair_sigma=sigma, low_source=low_source, tail_vdsat=tail_vdsat,
                low_gate=low_gate, pair_tt=pair_tt)


def second_stage_rule(rules, sizes, sizing, found):
    """Second stage: the fewest fingers that leave M6 saturated with margin at the top of the swing."""
    lowest = min(corner.vdd for corner in CORNERS.values())
    scale = lowest / rules.vdd
    headroom = scale * (rules.vdd - rules.vref - rules.output_swing)
    for count in range(1, 4 * MAX_PAIR_FINGERS + 1):
        width = count * rules.finger
        points = {corner: rules.pfet.at_current(corner, SECOND_STAGE_LENGTH, width, rules.second)
                  for corner in TABLE_CORNERS}
        worst = max(points, key=lambda corner: points[corner].vdsat)
        if headroom - points[worst].vdsat >= SWING_MARGIN_V:
            break
    else:
        raise KarsumError(f"no width of M6 leaves {SWING_MARGIN_V:g} V above VDSAT at the top of the swing")
    sizes.second_count = count
    second_tt = points["tt"]
    sizing.add("second stage M6", f"W {width:g} um ({count} x {rules.finger:g}), L {SECOND_STAGE_LENGTH:g} um, "
               f"{rules.second * 1e6:g} uA",
               f"fewest fingers with VSD - VDSAT >= {SWING_MARGIN_V:g} V at sum = vref + 3 levels and "
               f"vdd = {lowest:g} V ({headroom:.3f} V - {points[worst].vdsat:.3f} V at {worst})")
    return dict(second_tt=second_tt)


def load_rule(rules, sizes, sizing, found):
    """Loads: at M6's VSG, so that the first stage rests balanced, and within the offset budget."""
    budget = rules.budgets.offset_3sigma_mv
    second_vsg = found["second_tt"].vgs
    fits = []
    for count in range(1, MAX_PAIR_FINGERS + 1):
        width = count * rules.finger
        load_tt = rules.pfet.at_current("tt", LOAD_LENGTH, width, rules.side)
        load_sigma = math.sqrt(2) * AVT_P_MV_UM / math.sqrt(width * LOAD_LENGTH) * load_tt.gm / found["pair_tt"].gm
        total_sigma = math.hypot(found["pair_sigma"], load_sigma)
        if 3 * total_sigma <= budget:
            fits.append((abs(load_tt.vgs - second_vsg), count, load_tt, total_sigma))
    if not fits:
        raise KarsumError(f"no load width keeps the pair and loads within {budget:g} mV")
    _, count, load_tt, total_sigma = min(fits)
    sizes.load_count = count
    width = count * rules.finger
    sizing.add("loads M3, M4", f"W {width:g} um ({count} x {rules.finger:g}), L {LOAD_LENGTH:g} um",
               f"VSG nearest M6's {second_vsg:.3f} V at tt ({load_tt.vgs:.3f} V), so that the first stage's "
               f"output rests where the mirror puts it, of the widths with 3 sqrt(pair^2 + (sqrt(2) Avt_p / "
               f"sqrt(W L) x gm3/gm1)^2) <= {budget:g} mV ({3 * total_sigma:.1f} mV)")
    return dict(load_tt=load_tt, total_sigma=total_sigma)


def switch_rule(rules, sizes, sizing, found):
    """Reset switches: each settles its own kick within its share of the reset."""
    switches = rules.switches
    window = (rules.description.timing.reset_ns - rules.description.timing.input_return_ns) * 1e-9
    residue = rules.budgets.reset_residue_mv * 1e-3 * SWITCH_RESIDUE_SHARE
    worst_corner = max(TABLE_CORNERS, key=lambda corner: rules.ron_um(corner))
    ron_um = rules.ron_um(worst_corner)
    high = equations.mim_capacitance_ff(1, 1, "high") / equations.mim_capacitance_ff(1, 1)
    c0_pair = found["c0_pair"]
    c0_estimate = c0_pair + rules.wiring["fg_minus"]
    ce_estimate = rules.cf * (rules.ratio / (rules.sum_inputs / (rules.sum_inputs + c0_estimate)) - 1) - c0_estimate
    cf_kick = rules.output_swing - rules.gate_swing
    gate_kick = (rules.weights.x + rules.weights.y) * rules.unit / rules.sum_inputs * rules.output_swing
    minus_load = (rules.cf + ce_estimate) * high + c0_estimate
    plus_load = rules.sum_inputs * high + c0_pair
    sw2_settle = ron_um * minus_load * math.log(cf_kick / residue) / (SWITCH_SHARE * window)
    sw1_settle = ron_um * plus_load * math.log(gate_kick / residue) / (SWITCH_SHARE * window)

    # SW2 opens first, so its charge is taken back through Cf while SW1 still holds fg_plus
    injection_ratio = (rules.sum_inputs + c0_pair) / (rules.cf + ce_estimate + c0_estimate)
    sizes.sw2 = snap(max(sw2_settle, sw1_settle / injection_ratio))
    sizes.sw1 = snap(sizes.sw2 * injection_ratio)
    sizing.add("SW2 (sum to fg_minus)", f"{sizes.sw2} um n and p, L {switches.length_um(rules.n_model):g} and "
               f"{switches.length_um(rules.p_model):g} um",
               f"R_on (Cf + Ce + C0-) ln({cf_kick * 1000:.0f} mV / {residue * 1000:g} mV) <= {SWITCH_SHARE:g} x "
               f"{window * 1e9:g} ns, with R_on = {ron_um / 1e3:.1f} kOhm um at {worst_corner} and the "
               f"capacitors high; needs {sw2_settle:.2f} um, or SW1's width over the injection ratio")
    sizing.add("SW1 (fg_plus to vref)", f"{sizes.sw1} um n and p",
               f"SW2 x (sum(Cin) + C0+) / (Cf + Ce + C0-) = {injection_ratio:.2f}, the ratio that cancels the "
               f"two injections at sum when SW2 opens first; settling {gate_kick * 1000:.0f} mV alone needs "
               f"{sw1_settle:.2f} um")
    return {}


def feedback_rule(rules, sizes, sizing, found):
    """Ce as whole units and one trim capacitor of another size, from the gate capacitances at tt."""
    c0_pair, off = found["c0_pair"], rules.off_per_um("tt")
    c0_plus = c0_pair + sizes.sw1 * off + rules.wiring["fg_plus"]
    c0_minus = c0_pair + sizes.sw2 * off + rules.wiring["fg_minus"]
    cf = rules.cf + rules.wiring["fg_minus_sum"]
    gamma = equations.gamma(rules.sum_inputs + rules.wiring["fg_plus_inputs"], c0_plus)
    ce = equations.solve_ce(cf, gamma, c0_minus, rules.ratio)
    trim_min = equations.mim_capacitance_ff(MIM_MIN_SIDE, MIM_MIN_SIDE) * 1e-15
    sizes.ce_units = int((ce - trim_min) // rules.unit)
    if sizes.ce_units < 0:
        raise KarsumError(f"Ce would be {ce * 1e15:.1f} fF, below the smallest trim capacitor")
    sizes.trim_side = equations.mim_side_um((ce - sizes.ce_units * rules.unit) * 1e15)
    trim = equations.mim_capacitance_ff(sizes.trim_side, sizes.trim_side) * 1e-15
    ce_drawn = sizes.ce_units * rules.unit + trim
    if rules.annotation is not None:
        annotation_row(rules, sizes, sizing)
    sizing.add("Cf", f"{rules.description.summing_stage.feedback_units} units", "the description's feedback units")
    sizing.add("Ce", f"{sizes.ce_units} units and a {sizes.trim_side:g} x {sizes.trim_side:g} um trim "
               f"({trim * 1e15:.2f} fF)",
               f"Ce = Cf (ratio / gamma - 1) - C0- = {ce * 1e15:.2f} fF with ratio {rules.ratio:.4f}, "
               f"gamma {gamma:.4f} and C0- {c0_minus * 1e15:.2f} fF")
    beta = cf / (cf + ce_drawn + c0_minus)
    return dict(c0_plus=c0_plus, c0_minus=c0_minus, cf=cf, gamma=gamma, ce=ce, trim=trim, ce_drawn=ce_drawn,
                beta=beta)


def annotation_row(rules, sizes, sizing):
    """Report row of the gates' wiring taken from the annotation."""
    annotation = rules.annotation
    wiring = {name: value * 1e15 for name, value in rules.wiring.items()}
    step = annotate.trim_step_ff(sizes.trim_side)
    sizing.add("floating-gate wiring",
               f"fg_plus {wiring['fg_plus']:.2f} fF, fg_minus {wiring['fg_minus']:.2f} fF",
               f"from {annotation.path}, generated from {annotation.extracted}, in place of the description's "
               f"estimates. C0+ and C0- take these, sum(Cin) takes fg_plus's {wiring['fg_plus_inputs']:.2f} fF "
               f"to the inputs and Cf takes fg_minus's {wiring['fg_minus_sum']:.2f} fF to sum. One grid step of "
               f"the trim is {step:.3f} fF.")


def miller_rule(rules, sizes, sizing, found):
    """Miller capacitor: the settling line's Cc, grown until the reset loop keeps its margin at every corner."""
    budgets = rules.budgets
    settling_gbw = math.log(rules.output_swing / (budgets.settling_residue_mv * 1e-3)) / (
        2 * math.pi * found["beta"] * budgets.linear_settling_ns * 1e-9)
    settling_side = equations.mim_side_um(found["pair_tt"].gm / (2 * math.pi * settling_gbw) * 1e15)
    target = budgets.phase_margin_reset_deg + RESET_MARGIN_SPARE_DEG

    # step Cc up, each side with its own Rz, until the least reset margin reaches the target
    for step in range(MAX_CC_STEPS + 1):
        sizes.cc_side = round(settling_side + step * CC_STEP_UM, 6)
        nulling = nulling_rule(rules, sizes)
        margins = {corner: smallsignal.phase_margin(stage_values(rules, sizes, corner, rules.wiring), "reset")[1]
                   for corner in CORNERS}
        least = min(margins, key=margins.get)
        if margins[least] >= target:
            break
    else:
        raise KarsumError(f"no Cc up to {sizes.cc_side:g} um square gives the reset loop {target:g} degrees at "
                          f"every corner; the least is {margins[least]:.1f} degrees at {least}")
    cc = equations.mim_capacitance_ff(sizes.cc_side, sizes.cc_side) * 1e-15
    settling_cc = equations.mim_capacitance_ff(settling_side, settling_side)
    sizing.add("Cc", f"{sizes.cc_side:g} x {sizes.cc_side:g} um MIM ({cc * 1e15:.0f} fF)",
               f"the smallest side from {settling_side:g} um ({settling_cc:.0f} fF = gm1 / (2 pi GBW), GBW = "
               f"ln({rules.output_swing * 1000:.0f} mV / {budgets.settling_residue_mv:g} mV) / (2 pi beta "
               f"{budgets.linear_settling_ns:g} ns) = {settling_gbw / 1e6:.1f} MHz, beta = {found['beta']:.3f}) "
               f"in steps of {CC_STEP_UM:g} um whose least reset margin over the {len(CORNERS)} corners, in the "
               f"loop model with the wiring estimates and Rz below, reaches {budgets.phase_margin_reset_deg:g} + "
               f"{RESET_MARGIN_SPARE_DEG:g} degrees ({margins[least]:.1f} at {least})")
    rz = equations.poly_resistance_ohm(RESISTOR_WIDTH, sizes.rz_length)
    length, corner, cancel, values = nulling
    sizing.add("Rz", f"res_high_po W {RESISTOR_WIDTH:g} um, L {sizes.rz_length:g} um ({rz / 1e3:.2f} kOhm at tt)",
               f"(1 + C_out / Cc) / gm6 = {cancel / 1e3:.2f} kOhm at {corner}, the corner that needs the longest "
               f"resistor, so that the zero lies on or below the output pole at every corner; "
               f"C_out = {values.c_out * 1e15:.0f} fF there")
    return dict(cc=cc, rz=rz)


def nulling_rule(rules, sizes):
    """Nulling resistor: the zero at or below the output pole at every corner."""
    worst = None
    for corner in CORNERS:
        values = stage_values(rules, replace(sizes, rz_length=1.0), corner, rules.wiring)
        cancel = (1 + values.c_out / values.cc) / values.gm6
        unit = equations.poly_resistance_ohm(RESISTOR_WIDTH, 1.0, *rules.poly_corner(corner))
        per_um = equations.poly_resistance_ohm(RESISTOR_WIDTH, 2.0, *rules.poly_corner(corner)) - unit
        length = 1.0 + (cancel - unit) / per_um
        if worst is None or length > worst[0]:
            worst = (length, corner, cancel, values)
    sizes.rz_length = math.ceil(worst[0] * 100 - 1e-6) / 100
    return worst


def stage_values(rules, sizes, corner, wiring):
    """Small-signal values of the sized amplifier at one corner, with the given wiring in F per node."""
    at = CORNERS[corner]
    nfet, pfet, switches = rules.nfet, rules.pfet, rules.switches
    pair_width, load_width = rules.widths(sizes, "pair"), rules.widths(sizes, "load")
    second_width, sink_width = rules.widths(sizes, "second"), rules.widths(sizes, "bias") * rules.second_ratio
    source = pair_source(nfet, at.table, sizes.pair_length, pair_width, rules.side, at.vdd / 2)[0]
    pair = nfet.at_current(at.table, sizes.pair_length, pair_width, rules.side, vsb=source)
    load = pfet.at_current(at.table, LOAD_LENGTH, load_width, rules.side)
    second = pfet.at_current(at.table, SECOND_STAGE_LENGTH, second_width, rules.second)
    sink = nfet.at_current(at.table, BIAS_LENGTH, sink_width, rules.second)
    junction_n = switches.off_cap_f_per_um(at.table, "sky130_fd_pr__" + JUNCTION_MODEL["n"])
    junction_p = switches.off_cap_f_per_um(at.table, "sky130_fd_pr__" + JUNCTION_MODEL["p"])
    unit = rules.description.summing_stage.unit_capacitor
    scale = equations.mim_capacitance_ff(unit.w_um, unit.l_um, at.passives) \
        / equations.mim_capacitance_ff(unit.w_um, unit.l_um)
    trim = equations.mim_capacitance_ff(sizes.trim_side, sizes.trim_side, at.passives) * 1e-15
    cc = equations.mim_capacitance_ff(sizes.cc_side, sizes.cc_side, at.passives) * 1e-15
    c0_minus = c0_of(pair) + sizes.sw2 * rules.off_per_um(at.table) + wiring["fg_minus"]
    cf = rules.cf * scale + wiring["fg_minus_sum"]
    return smallsignal.StageValues(
        gm1=pair.gm, gds1=pair.gds, gm3=load.gm, gds3=load.gds,
        c_d1=2 * (load.cgs + load.cgb) + load.cgd + pair_width * junction_n + load_width * junction_p
        + wiring["d1"],
        c_o1=second.cgs + second.cgb + load.cgd + pair.cgd + pair_width * junction_n + load_width * junction_p
        + wiring["o1"],
        gm6=second.gm, gds_out=second.gds + sink.gds, cgd6=second.cgd,
        c_out=rules.load + sink_width * junction_n + second_width * junction_p + wiring["sum"],
        cc=cc + wiring["cz_sum"],
        rz=equations.poly_resistance_ohm(RESISTOR_WIDTH, sizes.rz_length, *rules.poly_corner(corner)),
        cf=cf, c_fgm=sizes.ce_units * rules.unit * scale + trim + c0_minus,
        r_switch=rules.ron_um(at.table) / sizes.sw2,
        c_cz=wiring["cz"])


def corner_figures(rules, sizes, corner, wiring):
    """The loop model's figures at one corner."""
    values = stage_values(rules, sizes, corner, wiring)
    reset_ugf, reset_margin = smallsignal.phase_margin(values, "reset")
    evaluation_ugf, evaluation_margin = smallsignal.phase_margin(values, "evaluation")
    at = CORNERS[corner]
    source = pair_source(rules.nfet, at.table, sizes.pair_length, rules.widths(sizes, "pair"), rules.side,
                         at.vdd / 2)[0]
    return {
        "reset_ugf_mhz": reset_ugf / 1e6, "reset_pm_deg": reset_margin,
        "evaluation_ugf_mhz": evaluation_ugf / 1e6, "evaluation_pm_deg": evaluation_margin,
        "gbw_mhz": smallsignal.gain_bandwidth(values) / 1e6,
        "open_loop_gain_db": smallsignal.dc_gain_db(values),
        "pole_zero_ns": (values.r_switch * values.cf * 1e9, values.r_switch * (values.cf + values.c_fgm) * 1e9),
        "pair_source_mv": source * 1000,
    }


class LoopModel:
    """The sized amplifier's small-signal loop at any corner, with the description's wiring estimates
    (the extracted cell) or with none (the schematic)."""

    def __init__(self, rules, sizes):
        self.rules, self.sizes = rules, sizes

    def wiring(self, extracted):
        return self.rules.wiring if extracted else NO_WIRING

    def values(self, corner, extracted=True):
        return stage_values(self.rules, self.sizes, corner, self.wiring(extracted))

    def figures(self, corner, extracted=True):
        return corner_figures(self.rules, self.sizes, corner, self.wiring(extracted))


def predicted_figures(rules, sizes, sizing, found):
    typical = sizing.model.figures("tt", extracted=False)
    beta = found["beta"]
    finite = equations.finite_gain_factor(typical["open_loop_gain_db"], beta)
    gain = equations.closed_loop_gain(found["gamma"], found["ce_drawn"], found["cf"], found["c0_minus"]) * finite
    supply = rules.tail + rules.second
    off = rules.off_per_um("tt")
    sizing.figures.update({
        "gamma": found["gamma"], "closed_loop_gain": gain, "ideal_gain": rules.ratio, "beta": beta,
        "alpha": found["pair_tt"].gm / (found["pair_tt"].gm + found["pair_tt"].gmb),
        "c0_pair_ff": found["c0_pair"] * 1e15, "c0_plus_ff": found["c0_plus"] * 1e15,
        "c0_minus_ff": found["c0_minus"] * 1e15,
        "c0_plus_tables_ff": (found["c0_pair"] + sizes.sw1 * off) * 1e15,
        "c0_minus_tables_ff": (found["c0_pair"] + sizes.sw2 * off) * 1e15,
        "ce_ff": found["ce"] * 1e15, "ce_drawn_ff": found["ce_drawn"] * 1e15, "ce_units": sizes.ce_units,
        "trim_side_um": sizes.trim_side, "trim_ff": found["trim"] * 1e15, "unit_ff": rules.unit * 1e15,
        "gain_ratio": (found["ce_drawn"] + found["c0_minus"]) / found["cf"], "cf_ff": rules.cf * 1e15,
        "cf_wiring_ff": rules.wiring["fg_minus_sum"] * 1e15, "inputs_wiring_ff": rules.wiring["fg_plus_inputs"] * 1e15,
        "trim_step_ff": annotate.trim_step_ff(sizes.trim_side),
        "cc_ff": found["cc"] * 1e15, "rz_ohm": found["rz"],
        "gbw_mhz": typical["gbw_mhz"], "open_loop_gain_db": typical["open_loop_gain_db"],
        "supply_ua": supply * 1e6, "slew_v_per_us": rules.tail / found["cc"] * 1e-6,
        "reset_pm_deg": typical["reset_pm_deg"], "evaluation_pm_deg": typical["evaluation_pm_deg"],
        "tail_vdsat_ss_cold_mv": found["tail_vdsat"] * 1000, "pair_source_ss_cold_mv": found["low_source"] * 1000,
        "offset_3sigma_mv": 3 * found["total_sigma"], "gate_low_v": found["low_gate"],
        "gate_high_v": rules.vref + rules.gate_swing, "gate_levels": rules.gate_swing / rules.level,
        "sw1_um": sizes.sw1, "sw2_um": sizes.sw2,
    })
    if supply * 1e6 > rules.amplifier.currents_ua.budget:
        raise KarsumError(f"the amplifier draws {supply * 1e6:g} uA, over {rules.amplifier.currents_ua.budget:g} uA")


def _netlist(sizing, rules, sizes):
    circuit = sizing.circuit
    pair_width, pair_length, pair_count = rules.widths(sizes, "pair"), sizes.pair_length, sizes.pair_count
    bias_width, bias_count = rules.widths(sizes, "bias"), sizes.bias_count
    load_width, load_count = rules.widths(sizes, "load"), sizes.load_count
    second_width, second_count = rules.widths(sizes, "second"), sizes.second_count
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
        device("MSW1N", n_switch, "fg_plus", "phi1", "vref", sizes.sw1, n_length, 1, "switch"),
        device("MSW1P", p_switch, "fg_plus", "phi1_n", "vref", sizes.sw1, p_length, 1, "switch"),
        device("MSW2N", n_switch, "fg_minus", "phi2", "sum", sizes.sw2, n_length, 1, "switch"),
        device("MSW2P", p_switch, "fg_minus", "phi2_n", "sum", sizes.sw2, p_length, 1, "switch"),
    ]
    chain = [("reset", "phi2_n"), ("phi2_n", "phi2"), ("phi2", "delay_1"), ("delay_1", "delay_2"),
             ("delay_2", "phi1_n"), ("phi1_n", "phi1")]
    for index, (gate, output) in enumerate(chain, start=1):
        circuit.transistors += [
            device(f"MCN{index}", "nfet_01v8", output, gate, "vss", CLOCK_WIDTH, MIN_LENGTH, 1, "clock"),
            device(f"MCP{index}", "pfet_01v8", output, gate, "vdd", 2 * CLOCK_WIDTH, MIN_LENGTH, 1, "clock"),
        ]
    circuit.capacitors.append(Capacitor("CC", "cap_mim_m3_1", "cz", "sum", 1, "compensation",
                                        sizes.cc_side, sizes.cc_side))
    circuit.resistors.append(Resistor("RZ", "res_high_po", "o1", "cz", "vss", RESISTOR_WIDTH,
                                      sizes.rz_length, "compensation"))


def network(sizing, array, generator):
    """Bench include: the summing array's capacitors around the amplifier, as kit units, and the sizing's figures."""
    unit = array.unit_capacitor
    figures = sizing.figures
    lines = [f"* generated by {generator}; do not edit",
             f".param sa_gamma={figures['gamma']:.6g} sa_gain={figures['closed_loop_gain']:.6g} "
             f"sa_beta={figures['beta']:.6g}",
             f".param sa_tail_vdsat_ss_cold={figures['tail_vdsat_ss_cold_mv'] / 1000:.6g} "
             f"sa_gate_levels={figures['gate_levels']:.6g}",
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
    lines += ["", "## Predicted figures at tt", "",
              "The loop figures are the model's on the schematic, without wiring, as the schematic benches see them.",
              "", "| Figure | Value |", "|---|---|"]
    for label, key, unit in PREDICTED:
        lines.append(f"| {label} | {figures[key]:.4g}{unit} |")
    wiring = ", ".join(f"{name} {value:g} fF" for name, value in vars(description.amplifier.wiring_ff).items())
    estimates = f"the description's wiring estimates ({wiring})"
    annotation = description.amplifier.annotation
    if annotation is not None:
        internal = ", ".join(f"{name} {value:g} fF" for name, value in vars(description.amplifier.wiring_ff).items()
                             if name not in annotate.GATES)
        estimates = (f"the description's wiring of the internal nodes ({internal}) and the gates' wiring from "
                     f"{annotation.path} (fg_plus {annotation.fg_plus.total_ff:.2f} fF, fg_minus "
                     f"{annotation.fg_minus.total_ff:.2f} fF and {annotation.fg_minus.signal_total_ff:.2f} fF to sum)")
    lines += ["", "## Loop by corner", "",
              "The small-signal model of the amplifier with the transistors at the table of each corner's process "
              "and temperature, the pair's source at that corner's vdd/2, the capacitors and Rz at the corner's own "
              "passives, and SW2's on resistance in the reset loop. The pole-zero pair of SW2 and Cf is "
              f"(1 + s R2 Cf) / (1 + s R2 (Cf + Ce + C0-)). All columns but one carry {estimates}, which stand "
              "for the extracted cell; the schematic's reset margin leaves them out.", "",
              "| Corner | Reset UGF | Reset margin | Reset margin, schematic | R2 Cf, R2 (Cf + Ce + C0-) "
              "| Evaluation UGF | Evaluation margin | GBW | Open-loop gain | Pair source |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, values in sizing.corners.items():
        zero, pole = values["pole_zero_ns"]
        lines.append(f"| {corner} | {values['reset_ugf_mhz']:.1f} MHz | {values['reset_pm_deg']:.1f} deg | "
                     f"{values['reset_pm_schematic_deg']:.1f} deg | "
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
