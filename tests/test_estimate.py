from dataclasses import replace

import numpy as np
import pytest

from kirbeta.estimate import (
    BRACKET, KNOWN_INPUT, UNITY_MARGIN, beta_limit, check_order, check_settled, estimate_beta,
    estimate_with_offset, leading_patterns, leading_run, longest_run, single_root, solve_beta, worst_corner,
)
from kirbeta.loop import DESIGN, LSB, convert, decode
from kirbeta.post import Word, Words, evaluate, loop_model

NOISE = 150e-6  # rms differential


# RECOVERY

@pytest.mark.parametrize("beta", [1.45, 1.62, 1.72, 1.78])
def test_recovers_beta_from_map_bits(beta):
    bits = convert(KNOWN_INPUT, beta=beta)
    assert abs(solve_beta(bits) - beta) < 1e-3


@pytest.mark.parametrize("beta", [1.62, 1.72, 1.78])
def test_recovers_beta_from_noisy_conversions(beta):
    streams = [convert(KNOWN_INPUT, beta=beta, noise=NOISE, seed=seed) for seed in range(8)]
    estimate = estimate_beta(streams)
    assert abs(estimate.beta - beta) < 1e-3
    assert len(estimate.betas) == 8 and 0 < estimate.spread < 0.01


def test_recovers_beta_with_other_capacitors():
    model = replace(DESIGN, cp=25e-15, cs_par=8e-15, vr=0.30)
    beta = model.beta(0.96)
    assert abs(solve_beta(convert(KNOWN_INPUT, beta=beta, model=model), model=model) - beta) < 1e-3


def test_one_stream_as_list_of_ints():
    bits = [int(c) for c in convert(KNOWN_INPUT, beta=1.7)]
    assert estimate_beta(bits).betas == (pytest.approx(solve_beta(bits)),)


# BIT ORDER

def test_catches_swapped_bit_order():
    streams = [convert(KNOWN_INPUT, beta=1.72, noise=NOISE, seed=seed) for seed in range(8)]
    assert abs(estimate_beta(streams).beta - 1.72) < 1e-3

    reversed_streams = [bits[::-1] for bits in streams]
    with pytest.raises(ValueError, match="bit order"):
        estimate_beta(reversed_streams)


def test_single_reversed_stream_can_pass():
    # The reverse of a good stream may start 1,1,1 and hold a root, which is why several
    # conversions are checked.
    reverse = "111011001100101101010111"[::-1]
    assert reverse.startswith("111")
    assert BRACKET[0] < solve_beta(reverse) < BRACKET[1]


@pytest.mark.parametrize("gain", [0.85, 0.9, 0.95, 1.0])
def test_reversed_sets_fail_across_gain(gain):
    for first in range(0, 40, 4):
        streams = [convert(KNOWN_INPUT, gain=gain, noise=NOISE, seed=seed)[::-1] for seed in range(first, first + 4)]
        with pytest.raises(ValueError):
            estimate_beta(streams)


def test_order_check_on_negative_input():
    minus = convert(-KNOWN_INPUT, beta=1.7)
    assert minus.startswith("000")
    check_order(minus, -KNOWN_INPUT)
    with pytest.raises(ValueError):
        check_order(minus, KNOWN_INPUT)


def test_allowed_patterns_of_the_known_input():
    assert leading_patterns() == {"1110", "1111", "1101"}
    assert leading_patterns(-KNOWN_INPUT) == {"0001", "0000", "0010"}


# Slow gain with a threshold offset inside the comparator's budget gives 1,1,0 first.
def test_low_beta_with_threshold_offset_is_accepted():
    bits = convert(KNOWN_INPUT, beta=1.43, threshold=0.02)
    assert bits.startswith("110")
    assert abs(solve_beta(bits) - 1.43) < 2e-3


BETA_GRID = np.linspace(1.40, 1.80, 9)
THRESHOLD_GRID = np.linspace(-0.025, 0.025, 5)


def test_order_check_over_beta_and_threshold():
    refused, reversed_passed, worst = [], [], 0.0
    for index, (beta, threshold) in enumerate(
            (b, t) for b in BETA_GRID for t in THRESHOLD_GRID):
        seeds = range(4 * index, 4 * index + 4)
        streams = [convert(KNOWN_INPUT, beta=beta, threshold=threshold, noise=NOISE, seed=seed)
                   for seed in seeds]
        try:
            worst = max(worst, abs(estimate_beta(streams).beta - beta))
        except ValueError as error:
            refused.append((beta, threshold, str(error)))
        try:
            estimate_beta([bits[::-1] for bits in streams])
            reversed_passed.append((beta, threshold))
        except ValueError:
            pass
    assert not refused, refused
    assert not reversed_passed, reversed_passed
    assert worst < 2e-3


# UNSETTLED CONVERSIONS

# the loop constants that benches/dc.sp writes as kb_loop lines
FITTED_CONSTANTS = {"cs_par": 73.56e-15, "inject": 8.62e-15, "g_in": 0.9949}
FITTED = loop_model(Words(vr=0.32, caps=FITTED_CONSTANTS))
UNITY_BETA = FITTED.beta(1.0)
OVERFLOWED = "111111111111110000000000"  # the known word that dc gave at ss_cold


def test_limits_of_the_fitted_loop():
    assert UNITY_BETA == pytest.approx(1.7463, abs=1e-4)
    assert UNITY_MARGIN == 0.02
    assert beta_limit(FITTED) == pytest.approx(UNITY_BETA + 0.02, abs=1e-12)
    assert longest_run(KNOWN_INPUT, FITTED) == 4
    assert longest_run(-KNOWN_INPUT, FITTED) == 4


def test_refuses_the_overflowed_known_word():
    check_order(OVERFLOWED, KNOWN_INPUT, FITTED)
    assert single_root(lambda beta: decode(OVERFLOWED, beta, FITTED) - KNOWN_INPUT) == pytest.approx(1.9245, abs=1e-3)
    for estimate in (lambda: estimate_beta(OVERFLOWED, model=FITTED), lambda: solve_beta(OVERFLOWED, model=FITTED)):
        with pytest.raises(ValueError, match="unsettled or faulty") as error:
            estimate()
        assert "14 equal decisions" in str(error.value) and "converts again" in str(error.value)
        assert "bit order" not in str(error.value)


def test_post_refuses_the_overflowed_known_word():
    words = Words(words=[Word("known", KNOWN_INPUT, OVERFLOWED), Word("dc1", 0.1, convert(0.1, beta=1.70, model=FITTED))],
                  vr=0.32, caps=FITTED_CONSTANTS)
    with pytest.raises(ValueError, match="unsettled"):
        evaluate(words)


def test_accepts_the_unity_gain_word_with_low_threshold():
    plus = convert(KNOWN_INPUT, beta=UNITY_BETA, threshold=-0.025, model=FITTED)
    minus = convert(-KNOWN_INPUT, beta=UNITY_BETA, threshold=0.025, model=FITTED)
    assert leading_run(plus) == leading_run(minus) == 4
    assert abs(solve_beta(plus, model=FITTED) - UNITY_BETA) < 1e-3
    estimate = estimate_with_offset(plus, minus, model=FITTED)
    assert abs(estimate.beta - UNITY_BETA) < 1e-3


# 0.015 above unity gain, three quarters of the margin: refused if the margin were halved or of the other sign.
def test_accepts_a_word_near_the_beta_limit():
    beta = UNITY_BETA + 0.015
    plus = convert(KNOWN_INPUT, beta=beta, threshold=-0.025, model=FITTED)
    minus = convert(-KNOWN_INPUT, beta=beta, threshold=0.025, model=FITTED)
    assert leading_run(plus) == 4
    assert abs(estimate_beta(plus, model=FITTED).beta - beta) < 1e-3
    assert abs(estimate_with_offset(plus, minus, model=FITTED).beta - beta) < 1e-3


# 1.78 is 1.7 margins above unity gain, so a doubled margin would let it through.
def test_refuses_a_beta_above_the_limit():
    plus = convert(KNOWN_INPUT, beta=1.78, model=FITTED)
    minus = convert(-KNOWN_INPUT, beta=1.78, model=FITTED)
    assert leading_run(plus) == leading_run(minus) == 4
    assert abs(single_root(lambda beta: decode(plus, beta, FITTED) - KNOWN_INPUT) - 1.78) < 1e-3
    for estimate in (lambda: estimate_beta([convert(KNOWN_INPUT, beta=1.70, model=FITTED), plus], model=FITTED),
                     lambda: estimate_with_offset(plus, minus, model=FITTED)):
        with pytest.raises(ValueError, match="beta 1.780. is above 1.7663") as error:
            estimate()
        assert "unsettled or faulty" in str(error.value)


def test_refuses_a_run_longer_than_the_map_allows():
    # Five leading zeros on the swapped input; the pair still solves below the beta limit.
    plus = convert(KNOWN_INPUT, beta=1.70, model=FITTED)
    minus = "00000" + "1" * 19
    beta = single_root(lambda b: decode(plus, b, FITTED) - decode(minus, b, FITTED) - 2 * KNOWN_INPUT)
    assert beta < beta_limit(FITTED) - 0.01
    with pytest.raises(ValueError, match="5 equal decisions, more than the 4") as error:
        estimate_with_offset(plus, minus, model=FITTED)
    assert "unsettled or faulty" in str(error.value)

    with pytest.raises(ValueError, match="5 equal decisions"):
        check_settled("11111" + "0" * 19, 1.70, KNOWN_INPUT, FITTED)
    check_settled(plus, 1.70, KNOWN_INPUT, FITTED)


# STREAM LENGTH AND CONTENT

@pytest.mark.parametrize("bad", [
    lambda bits: bits[:23],
    lambda bits: bits + "1",
    lambda bits: bits[:23] + "2",
    lambda bits: bits.replace("0", "o", 1),
    lambda bits: "",
])
def test_bad_stream_fails(bad):
    bits = convert(KNOWN_INPUT, beta=1.7)
    with pytest.raises(ValueError):
        solve_beta(bad(bits))
    with pytest.raises(ValueError):
        estimate_beta([bits, bad(bits)])


def test_no_stream_fails():
    with pytest.raises(ValueError):
        estimate_beta([])


# ROOT SEARCH

def test_root_outside_bracket_fails():
    # at beta 2 the loop overflows and every decision is 1
    bits = convert(KNOWN_INPUT, beta=2.0)
    assert bits == "1" * 24
    with pytest.raises(ValueError, match="no root"):
        solve_beta(bits)


def test_several_roots_fail():
    with pytest.raises(ValueError, match="2 roots"):
        single_root(lambda beta: (beta - 1.5) * (beta - 1.7))
    assert single_root(lambda beta: beta - 1.6) == pytest.approx(1.6, abs=1e-12)


# TESTER PROCEDURE

@pytest.mark.parametrize("beta, offset", [(1.70, 3e-3), (1.62, -2.5e-3), (1.78, 0.0)])
def test_tester_procedure_recovers_beta_and_offset(beta, offset):
    plus = convert(KNOWN_INPUT + offset, beta=beta)
    minus = convert(-KNOWN_INPUT + offset, beta=beta)
    estimate = estimate_with_offset(plus, minus)
    assert abs(estimate.beta - beta) < 1e-3
    assert abs(estimate.offset - offset) < 0.05 * LSB


def test_tester_procedure_beats_one_point_fit_with_offset():
    beta, offset = 1.70, 3e-3
    plus = convert(KNOWN_INPUT + offset, beta=beta)
    minus = convert(-KNOWN_INPUT + offset, beta=beta)
    one_point = solve_beta(plus)
    two_point = estimate_with_offset(plus, minus)
    error_one = abs(decode(convert(-0.25 + offset, beta=beta), one_point) + 0.25) / LSB
    error_two = abs(decode(convert(-0.25 + offset, beta=beta), two_point.beta) - two_point.offset + 0.25) / LSB
    print(f"-0.25 V with 3 mV offset: one-point {error_one:.2f} LSB, tester procedure {error_two:.3f} LSB")
    assert error_one > 5 and error_two < 0.1


def test_tester_procedure_rejects_swapped_inputs():
    plus = convert(KNOWN_INPUT, beta=1.7)
    minus = convert(-KNOWN_INPUT, beta=1.7)
    with pytest.raises(ValueError):
        estimate_with_offset(minus, plus)


# CAPACITOR MODEL ERROR

def linear_error(die, model, gain, vin):
    """First-order DC error when the decoder's K differs from the die's by eps = K_model/K_die - 1."""
    beta = die.beta(gain)
    eps = model.scale(beta) / die.scale(beta) - 1
    step = 1e-6

    def slope(bits):
        return (decode(bits, beta + step, die) - decode(bits, beta - step, die)) / (2 * step)

    known = convert(KNOWN_INPUT, gain=gain, model=die)
    bits = convert(vin, gain=gain, model=die)
    return eps * (vin - KNOWN_INPUT * slope(bits) / slope(known))


@pytest.mark.parametrize("name, delta", [("cp", 5e-15), ("cp", -5e-15), ("cs_par", 5e-15)])
@pytest.mark.parametrize("gain", [0.9, 0.95, 1.0])
def test_capacitor_model_error_of_5ff(name, delta, gain):
    # The one-point fit moves beta by about 0.006 to absorb the K error. Inputs near the known
    # one stay close; the error peaks where the first decisions change (near 0 V and 0.15 V).
    die = replace(DESIGN, **{name: getattr(DESIGN, name) + delta})
    beta = solve_beta(convert(KNOWN_INPUT, gain=gain, model=die), model=DESIGN)

    inputs = np.linspace(-0.29, 0.29, 59)
    errors = np.array([decode(convert(vin, gain=gain, model=die), beta, DESIGN) - vin for vin in inputs]) / LSB
    predicted = np.array([linear_error(die, DESIGN, gain, vin) for vin in inputs]) / LSB
    at_025 = [errors[np.argmin(abs(inputs - vin))] for vin in (-0.25, 0.25)]
    worst = np.argmax(abs(errors))
    print(f"{name} {delta * 1e15:+.0f} fF, gain {gain}: beta off by {beta - die.beta(gain):+.4f}, "
          f"error at -0.25/+0.25 V {at_025[0]:+.3f}/{at_025[1]:+.3f} LSB, "
          f"largest {errors[worst]:+.2f} LSB at {inputs[worst]:+.3f} V (first order {predicted[worst]:+.2f})")

    assert np.all(abs(errors - predicted) < 0.05 * abs(predicted) + 0.02)
    assert 0.004 < abs(beta - die.beta(gain)) < 0.008
    assert all(0.02 < abs(error) < 0.8 for error in at_025)
    assert 1.2 < abs(errors[worst]) < 1.8


# WORST CORNER

@pytest.mark.parametrize("figures", [
    {"tt": 0.4, "ss": 1.3, "ff": 0.7},
    {"ff": 0.7, "ss": 1.3, "tt": 0.4},
    {"ss": 1.3, "tt": 0.4, "ff": 0.7},
])
def test_worst_corner_in_either_order(figures):
    assert worst_corner(figures, "max") == "ss"
    assert worst_corner(figures, "min") == "tt"


def test_worst_corner_with_negative_figures():
    assert worst_corner({"tt": -0.2, "ss": -1.1}, "min") == "ss"
    assert worst_corner({"ss": -1.1, "tt": -0.2}, "max") == "tt"


@pytest.mark.parametrize("figures, worse", [
    ({}, "max"),
    ({"tt": 1.0, "ss": float("nan")}, "max"),
    ({"tt": 1.0, "ss": None}, "min"),
    ({"tt": 1.0}, "worst"),
])
def test_worst_corner_fails_on_bad_input(figures, worse):
    with pytest.raises(ValueError):
        worst_corner(figures, worse)
