"""Sizing equation tests."""

from fractions import Fraction

import pytest

from karsum import equations as eq
from karsum.errors import KarsumError

RADIX_4 = eq.digit_for_radix(4)
RADIX_3 = eq.digit_for_radix(3)
CARRY_CODES = ((0, 0), (0, 1), (1, 1))
FEMTO = 1e-15


def every_code(digit):
    for x in digit.digits:
        for y in digit.digits:
            for code in CARRY_CODES:
                yield x, y, code


def check_digit_codes(digit):
    count = 0
    for x, y, carry_in_code in every_code(digit):
        z = x + y
        carry_out_code = eq.carry_code(z)
        carry_out = eq.carry_value(carry_out_code)
        carry_in = eq.carry_value(carry_in_code)
        total = eq.digit_sum(x, y, carry_in, digit)

        assert total == x + y - digit.radix * carry_out + carry_in
        assert abs(total) <= digit.digit_max
        assert abs(eq.intermediate_sum(z, digit)) <= digit.digit_max - 1
        assert eq.output_levels(eq.ideal_weights(digit), digit, x, y, carry_in_code, carry_out_code) == total
        count += 1
    return count


# Digit and level rule

def test_digit_from_radix():
    assert list(RADIX_4.digits) == list(range(-3, 4))
    assert (RADIX_4.levels, RADIX_4.divisions, RADIX_4.z_max) == (13, 15, 6)
    assert list(RADIX_3.digits) == list(range(-2, 3))
    assert (RADIX_3.levels, RADIX_3.divisions, RADIX_3.z_max) == (9, 11, 4)


def test_radix_2_is_refused():
    with pytest.raises(KarsumError, match="can't be decided from Z alone"):
        eq.digit_for_radix(2)

    # Rebuild both counterexamples with the module's own carry
    assert 1 + 0 - 2 * eq.carry(1) + 1 == 2
    assert 1 + 0 - 2 * eq.carry(1, Fraction(1, 2), Fraction(-1, 2)) - 1 == -2


@pytest.mark.parametrize("radix", [1, 0, -4, 4.0, True, "4"])
def test_other_bad_radix_is_refused(radix):
    with pytest.raises(KarsumError, match="radix"):
        eq.digit_for_radix(radix)


def test_level_step():
    assert eq.level_step(1.8, RADIX_4) == pytest.approx(0.120, abs=1e-12)
    assert eq.level_step(Fraction(18, 10), RADIX_4) == Fraction(18, 10) / 15
    assert eq.level_step(1.8, RADIX_3) == pytest.approx(1.8 / 11, abs=1e-12)
    with pytest.raises(KarsumError):
        eq.level_step(0, RADIX_4)


# Carry code and digit sum

def test_carry_code_trips_between_levels():
    assert eq.carry_code(0) == (0, 1)
    assert eq.carry_code(1) == (0, 1)
    assert eq.carry_code(2) == (1, 1)
    assert eq.carry_code(-1) == (0, 1)
    assert eq.carry_code(-2) == (0, 0)
    with pytest.raises(KarsumError):
        eq.carry_value((1, 0))


def test_radix_4_every_code():
    print("checking 147 codes of the radix-4 digit")
    assert check_digit_codes(RADIX_4) == 147


def test_radix_3_every_code():
    print("checking 75 codes of the radix-3 digit")
    assert check_digit_codes(RADIX_3) == 75


def test_digit_sum_refuses_a_digit_out_of_range():
    with pytest.raises(KarsumError):
        eq.digit_sum(4, 0, 0, RADIX_4)
    with pytest.raises(KarsumError):
        eq.digit_sum(0, 0, 2, RADIX_4)


@pytest.mark.parametrize("radix", [3, 4, 5])
def test_trip_window_matches_every_code(radix):
    digit = eq.digit_for_radix(radix)
    lowest, highest = eq.trip_window(digit)
    trip = Fraction(1, 4)
    while trip < digit.z_max:
        if trip.denominator != 1:
            in_range = all(
                abs(eq.digit_sum(x, y, eq.carry_value(code), digit, trip, -trip)) <= digit.digit_max
                for x, y, code in every_code(digit)
            )
            assert in_range == (lowest < trip < highest), f"radix {radix}, trip {trip}"
        trip += Fraction(1, 4)


def test_swapped_weight_moves_the_sum():
    weights = eq.ideal_weights(RADIX_4)
    swapped = eq.Weights(
        x=weights.carry_in_a, y=weights.y, carry_in_a=weights.x, carry_in_b=weights.carry_in_b,
        carry_out_a_n=weights.carry_out_a_n, carry_out_b_n=weights.carry_out_b_n,
    )
    code = (1, 0, (0, 1))
    assert eq.output_levels(weights, RADIX_4, *code, eq.carry_code(1)) == 1
    assert eq.output_levels(swapped, RADIX_4, *code, eq.carry_code(1)) != 1


# Weights and gain

def test_ideal_weights_and_gain():
    weights = eq.ideal_weights(RADIX_4)
    assert weights == eq.Weights(x=15, y=15, carry_in_a=1, carry_in_b=1, carry_out_a_n=4, carry_out_b_n=4)
    assert weights.total == 40
    assert eq.ideal_gain(RADIX_4) == Fraction(40, 15)
    assert isinstance(eq.ideal_gain(RADIX_4), Fraction)

    weights = eq.ideal_weights(RADIX_3)
    assert weights == eq.Weights(x=11, y=11, carry_in_a=1, carry_in_b=1, carry_out_a_n=3, carry_out_b_n=3)
    assert weights.total == 30
    assert eq.ideal_gain(RADIX_3) == Fraction(30, 11)


def test_gamma_of_the_reference_op_amp():
    value = eq.gamma(700 * FEMTO, 25 * FEMTO)
    assert value == pytest.approx(0.97, abs=0.005)
    assert value == pytest.approx(700 / 725)
    assert eq.gamma(Fraction(700), Fraction(25)) == Fraction(28, 29)


def test_ce_solved_with_c0_minus():
    unit = Fraction("17.4")
    cf = 6 * unit
    c0_minus = Fraction(14)
    gamma = eq.gamma(Fraction(700), Fraction(25))
    ratio = eq.ideal_gain(RADIX_4)

    ce = eq.solve_ce(cf, gamma, c0_minus, ratio)
    assert eq.closed_loop_gain(gamma, ce, cf, c0_minus) == ratio

    # Leave C0- out of the solution and keep it in the circuit
    ce_without = eq.solve_ce(cf, gamma, 0, ratio)
    gain_without = eq.closed_loop_gain(gamma, ce_without, cf, c0_minus)
    assert gain_without / gamma - ratio / gamma == c0_minus / cf
    assert gain_without - ratio == gamma * c0_minus / cf

    # Compare the error at abs(S) = 3 with the 6 mV gain budget
    error_mv = float((gain_without - ratio) / ratio) * 3 * 120
    print(f"C0- left out moves the sum at abs(S) = 3 by {error_mv:.1f} mV")
    assert error_mv == pytest.approx(17.5, abs=0.1)
    assert error_mv > 6


def test_ce_refused_when_negative():
    with pytest.raises(KarsumError, match="Cf is too small"):
        eq.solve_ce(Fraction(10), Fraction(1), Fraction(30), eq.ideal_gain(RADIX_4))


def test_c0_of_gate_keeps_the_parts():
    cgs, cgd, cgb = 31.7, 2.8, 5.5
    gm, gmb = 82e-6, 18e-6
    cgg = cgs + cgd + cgb
    assert cgg == pytest.approx(40)
    assert eq.gate_alpha(gm, gmb) == pytest.approx(0.82)

    c0 = eq.c0_of_gate(cgs, cgd, cgb, gm, gmb)
    assert c0 == pytest.approx(14, abs=0.1)
    assert c0 < cgg - 20
    assert eq.c0_of_gate(cgs, cgd, cgb, gm, gmb, switch=2, wiring=1) == pytest.approx(c0 + 3)
    assert eq.c0_of_gate(cgs, cgd, cgb, gm, 0) == pytest.approx(cgb + cgd)
    with pytest.raises(KarsumError):
        eq.c0_of_gate(cgs, cgd, cgb, 0, gmb)


# Noise

@pytest.mark.parametrize("capacitance_pf, table_uv", [(100, 6.4), (10, 20.2), (1, 64.0), (0.1, 202.0)])
def test_ktc_table(capacitance_pf, table_uv):
    noise_uv = eq.ktc_noise(capacitance_pf * 1e-12, 300) * 1e6
    assert noise_uv == pytest.approx(table_uv, rel=0.01)


def test_ktc_follows_temperature():
    # Pin 300 K tightly, since the table itself fits 297 K within 1%
    assert eq.ktc_noise(1e-12, 300) * 1e6 == pytest.approx(64.36, rel=1e-4)
    assert eq.ktc_noise(1e-12, 400) / eq.ktc_noise(1e-12, 300) == pytest.approx((4 / 3) ** 0.5)


# Carry detectors

def test_detector_ratio_and_units():
    assert eq.detector_ratio(RADIX_4, 1.5) == Fraction(1, 10)
    assert eq.detector_ratio(RADIX_4, -1.5) == Fraction(1, 10)
    assert eq.detector_ratio(RADIX_3, 1.5) == Fraction(3, 22)
    assert eq.detector_units(RADIX_4, 1.5) == (1, 10)
    assert eq.detector_units(RADIX_3, -1.5) == (3, 22)


def test_trip_level_from_capacitances():
    assert eq.trip_level(1, 10, RADIX_4, "high") == Fraction(3, 2)
    assert eq.trip_level(1, 10, RADIX_4, "low") == Fraction(-3, 2)
    assert eq.trip_level(3, 22, RADIX_3, "high") == Fraction(3, 2)
    assert eq.trip_level(3, 22, RADIX_3, "low") == Fraction(-3, 2)
    assert eq.trip_level(2, 10, RADIX_4, "high") == 3

    # Add a floating-gate parasitic, exact and in femtofarads
    assert eq.trip_level(1, 10, RADIX_4, "high", parasitic=Fraction(7, 3)) == Fraction(3, 2)
    assert eq.trip_level(17.405, 174.05, RADIX_4, "low", parasitic=30.0) == pytest.approx(-1.5, rel=1e-12)


def test_detector_gate_step():
    # Take the smallest overdrive, half a level of Z past the trip
    step = eq.detector_gate_step(1, 10, RADIX_4, 2, "high", 1.8)
    assert step == pytest.approx(0.060 * 10 / 21)
    assert eq.detector_gate_step(1, 10, RADIX_4, 1, "high", 1.8) == pytest.approx(-step)
    assert eq.detector_gate_step(1, 10, RADIX_4, -2, "low", 1.8) == pytest.approx(-step)
    assert eq.detector_gate_step(1, 10, RADIX_4, 2, "high", 1.8, parasitic=10) == pytest.approx(0.060 * 10 / 31)
    with pytest.raises(KarsumError):
        eq.detector_gate_step(1, 10, RADIX_4, 2, "sideways", 1.8)


def test_trip_past_the_input_range():
    with pytest.raises(KarsumError, match="outside the input range"):
        eq.detector_ratio(RADIX_4, 6)
    with pytest.raises(KarsumError, match="outside the input range"):
        eq.detector_ratio(RADIX_4, -6)
    assert eq.detector_ratio(RADIX_4, 5.99) == Fraction(599, 1500)
    with pytest.raises(KarsumError, match="outside the input range"):
        eq.detector_ratio(RADIX_3, 4)
    assert eq.detector_ratio(RADIX_3, 3.99) == Fraction(399, 1100)

    with pytest.raises(KarsumError, match="outside the input range"):
        eq.trip_level(4, 10, RADIX_4, "high")
    assert eq.trip_level(Fraction("3.99"), 10, RADIX_4, "high") == Fraction("5.985")


def test_check_trip():
    assert eq.check_trip(RADIX_4, 1.5, "high") == Fraction(3, 2)
    assert eq.check_trip(RADIX_4, -2.5, "low") == Fraction(-5, 2)
    with pytest.raises(KarsumError, match="above zero"):
        eq.check_trip(RADIX_4, -1.5, "high")
    with pytest.raises(KarsumError, match="below zero"):
        eq.check_trip(RADIX_4, 1.5, "low")
    with pytest.raises(KarsumError, match="on a level"):
        eq.check_trip(RADIX_4, 2, "high")
    with pytest.raises(KarsumError, match="sums outside"):
        eq.check_trip(RADIX_4, 3.5, "high")
    with pytest.raises(KarsumError, match="sums outside"):
        eq.check_trip(RADIX_3, -2.5, "low")


def test_mim_unit():
    assert eq.mim_capacitance_ff(2.8, 2.8) == pytest.approx(17.405)
    with pytest.raises(KarsumError):
        eq.mim_capacitance_ff(0, 2.8)


def test_finite_gain_factor_by_hand():
    # 60 dB and a feedback factor of 0.5 leave 1 / (1 + 1 / 500) of the ideal gain
    factor = eq.finite_gain_factor(60, 0.5)
    print(f"finite gain factor {factor:.6f}")
    assert factor == pytest.approx(500 / 501, rel=1e-12)


def test_finite_gain_factor_refuses_no_feedback():
    with pytest.raises(KarsumError, match="feedback factor"):
        eq.finite_gain_factor(60, 0)
