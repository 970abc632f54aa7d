"""Sizing equations of the signed-digit summing stage."""

import math
from dataclasses import dataclass, fields
from fractions import Fraction
from numbers import Rational, Real

from karsum.errors import KarsumError

BOLTZMANN = 1.380649e-23
MARGINS = 2
TRIP_HIGH = Fraction(3, 2)
TRIP_LOW = -TRIP_HIGH

# Nominal sw_cap_mim_ca and sw_cap_mim_dw of the kit's combined models. The
# older cap_mim_m3_1 model that the kit's ngspice library includes adds a
# perimeter term instead of the edge bias, about 0.6% more for a 2.8 um unit.
MIM_AREA_FF_PER_UM2 = 2.0
MIM_EDGE_UM = 0.15

# The same two parameters at the kit's capacitor corners (parameters_cap_high and _low)
MIM_CORNERS = {
    "typical": (2.0, 0.15),
    "high": (2.23, 0.245),
    "low": (1.78, 0.055),
}

RADIX_2_REASON = (
    "radix 2 is refused because its carry can't be decided from Z alone: "
    "with trips at +/-1.5 levels the code (X, Y, Ci-1) = (1, 0, +1) gives S = +2, "
    "and with trips at +/-0.5 levels (1, 0, -1) gives S = -2"
)


def _is_number(value):
    return isinstance(value, Real) and not isinstance(value, bool)


def _exact(value, name):
    if not _is_number(value):
        raise KarsumError(f"{name} must be a number, got {value!r}")
    if isinstance(value, Rational):
        return Fraction(value)
    if not math.isfinite(value):
        raise KarsumError(f"{name} must be finite, got {value!r}")
    return Fraction(repr(float(value)))


def _require(condition, message):
    if not condition:
        raise KarsumError(message)


def _positive(value, name):
    _require(_is_number(value) and value > 0, f"{name} must be above zero, got {value!r}")


def _not_negative(value, name):
    _require(_is_number(value) and value >= 0, f"{name} must not be negative, got {value!r}")


# Digit and level rule

def check_radix(radix):
    if not isinstance(radix, int) or isinstance(radix, bool):
        raise KarsumError(f"radix must be a whole number, got {radix!r}")
    if radix == 2:
        raise KarsumError(RADIX_2_REASON)
    if radix < 2:
        raise KarsumError(f"radix must be 3 or more, got {radix}")
    return radix


@dataclass(frozen=True)
class Digit:
    radix: int
    margins: int = MARGINS

    def __post_init__(self):
        check_radix(self.radix)
        _require(self.margins == MARGINS,
                 f"the level rule keeps one margin level at each rail, so margins must be {MARGINS}")

    @property
    def digit_max(self):
        return self.radix - 1

    @property
    def digits(self):
        return range(-self.digit_max, self.digit_max + 1)

    @property
    def levels(self):
        return 4 * self.digit_max + 1

    @property
    def divisions(self):
        return self.levels + self.margins

    @property
    def z_max(self):
        return 2 * self.digit_max


def digit_for_radix(radix):
    return Digit(radix)


def level_step(vdd, digit):
    _positive(vdd, "vdd")
    return vdd / digit.divisions


# Weights in unit capacitors

@dataclass(frozen=True)
class Weights:
    x: int
    y: int
    carry_in_a: int
    carry_in_b: int
    carry_out_a_n: int
    carry_out_b_n: int

    @classmethod
    def keys(cls):
        return tuple(field.name for field in fields(cls))

    @property
    def total(self):
        return sum(getattr(self, key) for key in self.keys())


def ideal_weights(digit):
    return Weights(
        x=digit.divisions,
        y=digit.divisions,
        carry_in_a=1,
        carry_in_b=1,
        carry_out_a_n=digit.radix,
        carry_out_b_n=digit.radix,
    )


def ideal_gain(digit):
    weights = ideal_weights(digit)
    return Fraction(weights.total, weights.x)


# Carry code

def carry_code(z, high=TRIP_HIGH, low=TRIP_LOW):
    return int(z > high), int(z > low)


def carry_value(code):
    carry_a, carry_b = code
    _require(carry_a in (0, 1) and carry_b in (0, 1), f"a carry code holds two bits, got {code!r}")
    _require((carry_a, carry_b) != (1, 0), "the carry code (1, 0) is never produced by the detectors")
    return carry_a + carry_b - 1


def carry(z, high=TRIP_HIGH, low=TRIP_LOW):
    return carry_value(carry_code(z, high, low))


def _check_digit_value(value, digit, name):
    _require(isinstance(value, int) and -digit.digit_max <= value <= digit.digit_max,
             f"{name} must be a digit from {-digit.digit_max} to {digit.digit_max}, got {value!r}")


def intermediate_sum(z, digit, high=TRIP_HIGH, low=TRIP_LOW):
    return z - digit.radix * carry(z, high, low)


def digit_sum(x, y, carry_in, digit, high=TRIP_HIGH, low=TRIP_LOW):
    _check_digit_value(x, digit, "X")
    _check_digit_value(y, digit, "Y")
    _require(carry_in in (-1, 0, 1), f"the carry in must be -1, 0 or +1, got {carry_in!r}")
    return intermediate_sum(x + y, digit, high, low) + carry_in


def output_levels(weights, digit, x, y, carry_in_code, carry_out_code, gain=None):
    """Sum in levels from the charge on the summing gate, with an ideal op-amp."""
    if gain is None:
        gain = ideal_gain(digit)
    level = Fraction(1, digit.divisions)
    carry_in_a, carry_in_b = carry_in_code
    carry_out_a, carry_out_b = carry_out_code

    # Take every step from the zero code, in units of VDD
    steps = {
        "x": x * level,
        "y": y * level,
        "carry_in_a": carry_in_a,
        "carry_in_b": carry_in_b - 1,
        "carry_out_a_n": -carry_out_a,
        "carry_out_b_n": 1 - carry_out_b,
    }
    gate = sum(getattr(weights, key) * step for key, step in steps.items()) / weights.total
    return gain * gate / level


# Carry detectors

def trip_window(digit):
    """Open bounds on the trip magnitude that keep every sum within the digit."""
    return 1, digit.radix - 1


def check_trip_range(digit, trip):
    trip = _exact(trip, "trip level")
    _require(trip != 0, "a trip level of zero needs no threshold capacitor and gives no carry code")
    _require(abs(trip) < digit.z_max,
             f"trip level {float(trip):g} lies outside the input range of Z "
             f"(|trip| must be below {digit.z_max} for radix {digit.radix})")
    return trip


def check_trip(digit, trip, sense):
    trip = check_trip_range(digit, trip)
    if sense == "high":
        _require(trip > 0, "the high detector trips on rising Z, so its trip level must be above zero")
    elif sense == "low":
        _require(trip < 0, "the low detector trips on falling Z, so its trip level must be below zero")
    else:
        raise KarsumError(f"sense must be 'high' or 'low', got {sense!r}")
    _require(trip.denominator != 1,
             f"trip level {float(trip):g} lies on a level of Z, so the carry at that level is undecided")
    lowest, highest = trip_window(digit)
    _require(lowest < abs(trip) < highest,
             f"trip level {float(trip):g} puts some sums outside +/-{digit.digit_max} "
             f"(|trip| must lie between {lowest} and {highest} for radix {digit.radix})")
    return trip


def detector_ratio(digit, trip):
    """Ct/Cx that moves the trip from the stored switching voltage to the given level."""
    trip = check_trip_range(digit, trip)
    return abs(trip) / digit.divisions


def detector_units(digit, trip):
    ratio = detector_ratio(digit, trip)
    return ratio.numerator, ratio.denominator


def _threshold_step(sense):
    if sense == "high":
        return -1
    if sense == "low":
        return 1
    raise KarsumError(f"sense must be 'high' or 'low', got {sense!r}")


def detector_gate_step(ct, cx, digit, z, sense, vdd, parasitic=0):
    """Move of the floating gate from its stored switching voltage at level Z, in volts."""
    _positive(ct, "Ct")
    _positive(cx, "Cx")
    _not_negative(parasitic, "the floating-gate parasitic")
    _positive(vdd, "vdd")
    threshold_step = _threshold_step(sense)

    # Share the charge of X, Y and the threshold line
    level = Fraction(1, digit.divisions)
    total = 2 * cx + ct + parasitic
    return vdd * (cx * z * level + ct * threshold_step) / total


def trip_level(ct, cx, digit, sense, parasitic=0):
    """Level of Z at which the floating gate returns to its stored switching voltage."""
    at_zero = detector_gate_step(ct, cx, digit, 0, sense, 1, parasitic)
    per_level = detector_gate_step(ct, cx, digit, 1, sense, 1, parasitic) - at_zero
    trip = -at_zero / per_level

    _require(abs(trip) < digit.z_max,
             f"Ct/Cx = {float(ct / cx):g} trips at {float(trip):g} levels, "
             f"outside the input range of Z (+/-{digit.z_max})")
    return trip


# Summing amplifier gain

def gamma(sum_inputs, c0_plus):
    _positive(sum_inputs, "the input capacitance")
    _not_negative(c0_plus, "C0+")
    return sum_inputs / (c0_plus + sum_inputs)


def _check_gamma(gamma_value):
    _require(_is_number(gamma_value) and 0 < gamma_value <= 1,
             f"gamma must be above 0 and at most 1, got {gamma_value!r}")


def closed_loop_gain(gamma_value, ce, cf, c0_minus):
    """dVout over the step of the weighted inputs."""
    _check_gamma(gamma_value)
    _not_negative(ce, "Ce")
    _positive(cf, "Cf")
    _not_negative(c0_minus, "C0-")
    return gamma_value * (1 + (ce + c0_minus) / cf)


def finite_gain_factor(open_loop_gain_db, beta):
    """Share of the ideal closed-loop gain that an op-amp of finite gain leaves, 1 / (1 + 1 / (A beta))."""
    _positive(beta, "the feedback factor")
    return 1 / (1 + 1 / (10 ** (open_loop_gain_db / 20) * beta))


def solve_ce(cf, gamma_value, c0_minus, ratio):
    _check_gamma(gamma_value)
    _positive(cf, "Cf")
    _not_negative(c0_minus, "C0-")
    _positive(ratio, "the gain ratio")
    ce = cf * (ratio / gamma_value - 1) - c0_minus
    _require(ce >= 0, f"Ce would be {float(ce):g}, so Cf is too small for this C0-")
    return ce


def gate_alpha(gm, gmb):
    _positive(gm, "gm")
    _not_negative(gmb, "gmb")
    return gm / (gm + gmb)


def c0_of_gate(cgs, cgd, cgb, gm, gmb, switch=0, wiring=0):
    """Charge per volt a gate exchanges when both gates of the pair move together."""
    for value, name in ((cgs, "Cgs"), (cgd, "Cgd"), (cgb, "Cgb"), (switch, "the switch capacitance"),
                        (wiring, "the wiring capacitance")):
        _not_negative(value, name)

    # Drop the part of Cgs that the common source follows
    alpha = gate_alpha(gm, gmb)
    return cgb + cgd + (1 - alpha) * cgs + switch + wiring


# Noise and unit capacitor

def ktc_noise(capacitance, temperature_k=300.0):
    _positive(capacitance, "the capacitance")
    _positive(temperature_k, "the temperature")
    return math.sqrt(BOLTZMANN * temperature_k / capacitance)


def mim_capacitance_ff(w_um, l_um, passives="typical"):
    _positive(w_um, "w")
    _positive(l_um, "l")
    if passives not in MIM_CORNERS:
        raise KarsumError(f"capacitor corner must be one of {', '.join(MIM_CORNERS)}, got {passives!r}")
    area, edge = MIM_CORNERS[passives]
    return area * (w_um + edge) * (l_um + edge)


def mim_side_um(capacitance_ff, grid_um=0.01):
    """Side of the square unit, on the grid, that comes nearest the capacitance at the typical corner."""
    _positive(capacitance_ff, "the capacitance")
    side = math.sqrt(capacitance_ff / MIM_AREA_FF_PER_UM2) - MIM_EDGE_UM
    return round(round(side / grid_um) * grid_um, 6)


# High-resistance poly resistor (res_high_po): body sheet and head factor at the kit's resistor
# corners, the body's temperature coefficients, and the body's width bias at the transistor
# corners (sw_polycd times 2e6, in um)
POLY_CORNERS = {
    "typical": (325.0, 1.0),
    "high": (370.0, 1.125),
    "low": (277.0, 0.875),
}
POLY_PROCESS_BIAS_UM = {"tt": 0.0, "ss": 0.011, "ff": -0.011}
POLY_HEAD_OHM_UM = 345.8312
POLY_TC1 = 0.514e-3
POLY_TC2 = 0.122e-5
POLY_TNOM_C = 30.0


def poly_resistance_ohm(w_um, l_um, passives="typical", temperature_c=27.0, process="tt"):
    _positive(w_um, "w")
    _positive(l_um, "l")
    if passives not in POLY_CORNERS:
        raise KarsumError(f"resistor corner must be one of {', '.join(POLY_CORNERS)}, got {passives!r}")
    if process not in POLY_PROCESS_BIAS_UM:
        raise KarsumError(f"process must be one of {', '.join(POLY_PROCESS_BIAS_UM)}, got {process!r}")
    sheet, head = POLY_CORNERS[passives]
    width = w_um - 0.001 + POLY_PROCESS_BIAS_UM[process] - 0.0672 * max(0.69 - w_um, 0)
    delta = temperature_c - POLY_TNOM_C
    body = sheet * (l_um + 0.247) / width * (1 + POLY_TC1 * delta + POLY_TC2 * delta ** 2)
    return POLY_HEAD_OHM_UM * head / (width + 0.1558) + body


def poly_length_um(resistance_ohm, w_um, grid_um=0.01):
    """Body length on the grid that gives the resistance at the typical corner and 27 C."""
    _positive(resistance_ohm, "the resistance")
    per_um = poly_resistance_ohm(w_um, 2.0) - poly_resistance_ohm(w_um, 1.0)
    length = 1.0 + (resistance_ohm - poly_resistance_ohm(w_um, 1.0)) / per_um
    _require(length > 0, f"{resistance_ohm:g} ohm is below the head resistance of a {w_um:g} um resistor")
    return round(round(length / grid_um) * grid_um, 6)
