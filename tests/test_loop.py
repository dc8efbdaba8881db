from dataclasses import replace

import numpy as np
import pytest

from kirbeta.loop import DESIGN, LSB, CapacitorModel, convert, decode, parse_bits


# EQUATIONS

def test_ideal_loop_gives_designed_beta_and_bound():
    ideal = CapacitorModel(cp=0.0)
    assert ideal.beta(1.0) == pytest.approx(1.8, abs=1e-12)
    assert ideal.bound(1.0) == pytest.approx(ideal.vr, abs=1e-12)
    assert ideal.scale(1.8) == pytest.approx(0.8e-12 * 0.32 / 1.0e-12, rel=1e-12)


def test_p_and_d_follow_the_charge_equations():
    model = CapacitorModel(ch=0.5e-12, cs=0.5e-12, cf=0.8e-12, cp=20e-15, cs_par=4e-15)
    gain = 0.93
    cs_moving = 0.504e-12
    assert model.p(gain) == pytest.approx(0.52e-12 + gain * (cs_moving + 0.8e-12), rel=1e-12)
    assert model.d(gain) == pytest.approx(0.52e-12 + cs_moving + (1 - gain) * 0.8e-12, rel=1e-12)
    assert model.bound(gain) == pytest.approx(
        0.8e-12 * 0.32 / ((gain - 1) * cs_moving + (2 * gain - 1) * 0.8e-12), rel=1e-12)


def test_gain_inverts_beta():
    model = CapacitorModel(cp=17e-15, cs_par=6e-15)
    gains = np.linspace(0.8, 1.05, 26)
    assert np.allclose(model.gain(model.beta(gains)), gains, atol=1e-12)


def test_beta_falls_with_gain():
    betas = DESIGN.beta(np.linspace(0.85, 1.0, 16))
    assert np.all(np.diff(betas) > 0)
    assert 1.40 < betas[0] < 1.45 and 1.78 < betas[-1] < 1.80


def test_negative_capacitor_is_refused():
    with pytest.raises(ValueError):
        CapacitorModel(cp=-1e-15)
    with pytest.raises(ValueError):
        CapacitorModel(cf=0.0)


# CONVERSION AND DECODING

@pytest.mark.parametrize("beta", [1.45, 1.62, 1.72, 1.78])
@pytest.mark.parametrize("vin", [-0.29, -0.25, -0.1, 0.0013, 0.1, 0.25, 0.29])
def test_decode_returns_the_input(beta, vin):
    # only the last residue X(25)*beta^-24 is left out
    bits = convert(vin, beta=beta)
    truncation = DESIGN.bound(DESIGN.gain(beta)) * beta**-24
    assert abs(decode(bits, beta) - vin) <= truncation * (1 + 1e-9)
    assert truncation < 0.15 * LSB


def test_map_stays_inside_bound():
    gain = 0.95
    model = DESIGN
    bound = model.bound(gain)
    x = 0.29
    for _ in range(24):
        s = 1 if x > 0 else -1
        x = (model.p(gain) * x - model.cf * s * model.vr) / model.d(gain)
        assert abs(x) <= bound * (1 + 1e-12)


def test_convert_wants_one_of_gain_and_beta():
    with pytest.raises(ValueError):
        convert(0.1)
    with pytest.raises(ValueError):
        convert(0.1, gain=0.95, beta=1.7)


def test_noise_is_seeded():
    first = convert(0.1, beta=1.7, noise=150e-6, seed=4)
    assert first == convert(0.1, beta=1.7, noise=150e-6, seed=4)
    assert first != convert(0.1, beta=1.7, noise=150e-6, seed=5)


def test_threshold_moves_the_first_decision():
    assert convert(0.01, beta=1.7)[0] == "1"
    assert convert(0.01, beta=1.7, threshold=0.02)[0] == "0"


def test_decode_accepts_sequences_and_arrays_of_beta():
    bits = convert(0.2, beta=1.7)
    values = [int(c) for c in bits]
    assert decode(values, 1.7) == decode(bits, 1.7)
    many = decode(bits, np.array([1.6, 1.7, 1.8]))
    assert many.shape == (3,) and many[1] == pytest.approx(decode(bits, 1.7))


@pytest.mark.parametrize("bits", ["1" * 23, "1" * 25, "", "10101010101010101010101x", "1" * 12 + " " + "1" * 11,
                                  [1] * 23, [1] * 25, [1, 2] + [0] * 22, ["1"] * 24, [True] * 24, 24])
def test_bad_streams_fail(bits):
    with pytest.raises(ValueError):
        parse_bits(bits)
    with pytest.raises(ValueError):
        decode(bits, 1.7)


# KNOWN INPUT LEADS WITH 1,1,1

def leading_margin(model, gain, threshold=0.0, known=0.27):
    """Least of X(1), X(2), X(3) above the threshold for the known input."""
    beta, step = model.beta(gain), model.cf * model.vr / model.d(gain)
    x1 = model.g_in * known
    x2 = beta * x1 - step
    x3 = beta * x2 - step
    return min(x1, x2, x3) - threshold


def test_known_input_leads_with_three_ones_from_gain_085_to_1():
    least = np.inf
    betas = []
    for gain in np.linspace(0.85, 1.0, 61):
        for cp in (10e-15, 20e-15, 30e-15):
            for cs_par in (0.0, 10e-15, 20e-15):
                for scale in (0.9, 1.0, 1.1):
                    model = replace(DESIGN, ch=0.5e-12 * scale, cs=0.5e-12 * scale, cf=0.8e-12 * scale,
                                    cp=cp, cs_par=cs_par)
                    betas.append(model.beta(gain))
                    assert convert(0.27, gain=gain, model=model)[:3] == "111"
                    least = min(least, leading_margin(model, gain))
    print(f"beta {min(betas):.3f} to {max(betas):.3f}, least X(1..3) {least * 1e3:.2f} mV")
    assert min(betas) < 1.42 and max(betas) > 1.79
    assert least > 0


def test_known_input_leads_with_three_ones_in_planned_range_with_offsets():
    # planned gain 0.95 to 1 (beta 1.62 to 1.78), comparator threshold within 25 mV, any parasitic to 30 fF
    least = np.inf
    for gain in np.linspace(0.95, 1.0, 11):
        for cp in (0.0, 10e-15, 30e-15):
            for cs_par in (0.0, 20e-15):
                for g_in in (0.98, 1.0):
                    model = replace(DESIGN, cp=cp, cs_par=cs_par, g_in=g_in)
                    for threshold in (-0.025, 0.025):
                        bits = convert(0.27, gain=gain, model=model, threshold=threshold, noise=150e-6, seed=1)
                        assert bits[:3] == "111"
                        least = min(least, leading_margin(model, gain, threshold))
    print(f"least X(1..3) above threshold {least * 1e3:.1f} mV")
    assert least > 0.05


def test_third_decision_margin_is_thin_at_gain_085():
    # Without parasitic on i the third decision flips just below a gain of 0.852.
    model = replace(DESIGN, cp=0.0)
    assert convert(0.27, gain=0.855, model=model)[:3] == "111"
    assert convert(0.27, gain=0.848, model=model)[:3] == "110"
    assert abs(leading_margin(DESIGN, 0.85)) < 2e-3
