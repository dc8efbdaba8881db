from dataclasses import dataclass
import math

import numpy as np
from scipy.optimize import brentq

from kirbeta.loop import DESIGN, FRAME_BITS, decode, parse_bits

KNOWN_INPUT = 0.27  # differential, V
BRACKET = (1.25, 1.95)
ORDER_BITS = 4
ORDER_BETAS = (1.40, 1.80)  # the rows' range of beta
ORDER_THRESHOLD = 0.025  # V, the comparator's 3-sigma offset budget
ORDER_GRID = (81, 51)  # beta and threshold points
SCAN_POINTS = 1401  # 0.5e-3 steps across the bracket
UNITY_GAIN = 1.0
# Allow 0.02 above the model's beta at unity follower gain. A 5 fF error in inject or a 0.5% error
# in g_in each moves the solved beta by about 0.007 there, and 150 uV rms of noise by 0.001 rms,
# while a word that overflowed in an unsettled loop solves near 1.92.
UNITY_MARGIN = 0.02
UNSETTLED = "the conversion is unsettled or faulty, so the tester converts again"


@dataclass(frozen=True)
class Estimate:
    beta: float  # mean over the streams
    spread: float  # largest minus smallest
    betas: tuple


@dataclass(frozen=True)
class TesterEstimate:
    beta: float
    offset: float  # input-referred, V


def single_root(function, bracket=BRACKET, points=SCAN_POINTS):
    """The one root of a function of beta inside the bracket; none or several raise ValueError."""
    grid = np.linspace(bracket[0], bracket[1], points)
    values = np.asarray(function(grid), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("function is not finite across the bracket")

    # An exact zero on the grid counts as positive, so a crossing through it counts once and a
    # touch from below counts twice.
    signs = np.where(values >= 0, 1, -1)
    changes = np.flatnonzero(signs[:-1] != signs[1:])
    if changes.size == 0:
        raise ValueError(f"no root between {bracket[0]} and {bracket[1]}")
    if changes.size > 1:
        raise ValueError(f"{changes.size} roots between {bracket[0]} and {bracket[1]}")
    low, high = grid[changes[0]], grid[changes[0] + 1]
    return float(brentq(lambda beta: float(function(beta)), low, high, xtol=1e-12, rtol=1e-12))


def map_decisions(known, model, betas, bits):
    """Decisions (True for 1) of the map equation over betas and every threshold within ORDER_THRESHOLD.

    The result has the decisions first, then the threshold and beta axes.
    """
    betas, thresholds = np.meshgrid(np.linspace(*betas, ORDER_GRID[0]),
                                    np.linspace(-ORDER_THRESHOLD, ORDER_THRESHOLD, ORDER_GRID[1]))
    gain = model.gain(betas)
    p, d = model.p(gain), model.d(gain)
    x = np.full(betas.shape, model.g_in * known)
    decisions = []
    for _ in range(bits):
        s = np.where(x > thresholds, 1, -1)
        decisions.append(s > 0)
        x = (p * x - model.cf * s * model.vr) / d
    return np.array(decisions)


def leading_patterns(known=KNOWN_INPUT, model=DESIGN, bits=ORDER_BITS):
    """First decisions that the known input can give on a good die, as a set of '0'/'1' strings.

    The map equation is run over every beta of the rows (ORDER_BETAS) and every comparator
    threshold within ORDER_THRESHOLD, referred to X. The first decision always follows the
    sign of the known input; the later ones depend on beta and the threshold.
    """
    decisions = map_decisions(known, model, ORDER_BETAS, bits)
    codes = np.zeros(decisions.shape[1:], dtype=int)
    for row in decisions:
        codes = 2 * codes + row
    return {format(int(code), f"0{bits}b") for code in np.unique(codes)}


def beta_limit(model=DESIGN):
    """Largest beta that a known-input stream may solve to: the model's beta at A = 1 plus UNITY_MARGIN."""
    return float(model.beta(UNITY_GAIN)) + UNITY_MARGIN


def leading_run(bits):
    """Number of equal decisions that a stream starts with."""
    values = parse_bits(bits)
    changes = np.flatnonzero(values != values[0])
    return int(changes[0]) if changes.size else len(values)


def longest_run(known=KNOWN_INPUT, model=DESIGN):
    """Longest leading run of equal decisions that the known input gives on a working loop.

    The map equation is run for a whole frame over beta from the rows' lowest up to the model's
    beta at unity follower gain, and every threshold within ORDER_THRESHOLD.
    """
    top = float(model.beta(UNITY_GAIN))
    if not top > ORDER_BETAS[0]:
        raise ValueError(f"the model's beta at unity gain, {top:.4f}, is not above {ORDER_BETAS[0]}")
    decisions = map_decisions(known, model, (ORDER_BETAS[0], top), FRAME_BITS)
    running = np.cumprod(decisions == decisions[0], axis=0)
    return int(running.sum(axis=0).max())


def check_settled(bits, beta, known=KNOWN_INPUT, model=DESIGN):
    """Reject a known-input stream that no working loop gives: too long a leading run or too high a beta.

    An unsettled or overflowed conversion holds its first decision for many cycles and solves to
    a beta that the follower, whose gain stays below one, cannot give.
    """
    values = parse_bits(bits)
    text = "".join(str(v) for v in values)
    run, allowed = leading_run(values), longest_run(known, model)
    if run > allowed:
        raise ValueError(f"stream {text} starts with {run} equal decisions, more than the {allowed} that "
                         f"a working loop gives for {known:+.3g} V: {UNSETTLED}")
    limit = beta_limit(model)
    if beta > limit:
        raise ValueError(f"beta {beta:.4f} is above {limit:.4f}, the model's beta at unity follower gain "
                         f"plus {UNITY_MARGIN}: {UNSETTLED}")


def check_order(bits, known=KNOWN_INPUT, model=DESIGN):
    """Reject a stream whose first decisions no good die gives for the known input.

    A stream read back in the wrong order starts with the noise-driven tail of the conversion,
    which matches the allowed patterns only by chance: about 3 of the 16 four-bit patterns are
    allowed, so several known-input conversions are checked together.
    """
    values = parse_bits(bits)
    head = "".join(str(v) for v in values[:ORDER_BITS])
    allowed = leading_patterns(known, model)
    if head not in allowed:
        text = "".join(str(v) for v in values)
        raise ValueError(f"stream {text} starts with {head}, which no die gives for {known:+.3g} V "
                         f"(expected one of {sorted(allowed)}): bit order swapped?")
    return values


def _streams(streams):
    if isinstance(streams, str):
        return [streams]
    streams = list(streams)
    if not streams:
        raise ValueError("no known-input stream given")
    if all(isinstance(item, (int, np.integer)) and not isinstance(item, bool) for item in streams):
        return [streams]
    return streams


def solve_beta(bits, known=KNOWN_INPUT, model=DESIGN, bracket=BRACKET):
    """beta for which one known-input stream decodes to the known input."""
    if not known or not math.isfinite(known):
        raise ValueError(f"known input must be finite and not zero, got {known!r}")
    values = check_order(bits, known, model)
    beta = single_root(lambda beta: decode(values, beta, model) - known, bracket)
    check_settled(values, beta, known, model)
    return beta


def estimate_beta(streams, known=KNOWN_INPUT, model=DESIGN, bracket=BRACKET):
    """Mean beta over one or several conversions of the known input.

    Every stream is checked and solved; one bad stream rejects the set.
    """
    betas = tuple(solve_beta(bits, known, model, bracket) for bits in _streams(streams))
    return Estimate(beta=float(np.mean(betas)), spread=float(max(betas) - min(betas)), betas=betas)


def estimate_with_offset(plus_bits, minus_bits, known=KNOWN_INPUT, model=DESIGN, bracket=BRACKET):
    """beta and input offset from conversions of +known and -known (inputs swapped).

    decode(plus) = known + offset and decode(minus) = -known + offset.
    """
    if not known > 0:
        raise ValueError(f"known input must be positive, got {known!r}")
    plus = check_order(plus_bits, known, model)
    minus = check_order(minus_bits, -known, model)
    beta = single_root(lambda b: decode(plus, b, model) - decode(minus, b, model) - 2 * known, bracket)
    check_settled(plus, beta, known, model)
    check_settled(minus, beta, -known, model)
    offset = 0.5 * (decode(plus, beta, model) + decode(minus, beta, model))
    return TesterEstimate(beta=beta, offset=offset)


def worst_corner(figures, worse):
    """Name of the corner with the worst figure; worse is "max" (larger is worse) or "min"."""
    if worse not in ("max", "min"):
        raise ValueError(f"worse must be 'max' or 'min', got {worse!r}")
    items = list(dict(figures).items())
    if not items:
        raise ValueError("no corner figures given")
    for name, value in items:
        if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
            raise ValueError(f"corner {name!r} has no finite figure: {value!r}")
    pick = max if worse == "max" else min
    return pick(items, key=lambda item: item[1])[0]
