from dataclasses import dataclass
import math

import numpy as np
from scipy.optimize import brentq

from kirbeta.loop import DESIGN, decode, parse_bits

KNOWN_INPUT = 0.27  # differential, V
BRACKET = (1.25, 1.95)
LEADING_ONES = 3
SCAN_POINTS = 1401  # 0.5e-3 steps across the bracket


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


def check_order(bits, polarity=1, leading=LEADING_ONES):
    """Reject a stream whose first decisions are not those of the known input.

    +0.27 V gives 1,1,1 first at every gain from 0.85 to 1 with the designed capacitors, and
    -0.27 V gives 0,0,0. A stream read back in the wrong order starts with the noisy tail of the
    conversion instead. The third decision has the least margin, which shrinks to nothing as the
    gain falls to 0.85.
    """
    values = parse_bits(bits)
    expected = 1 if polarity > 0 else 0
    if np.any(values[:leading] != expected):
        text = "".join(str(v) for v in values)
        raise ValueError(f"stream {text} does not start with {leading} x {expected}: bit order swapped?")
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
    values = check_order(bits, polarity=1 if known > 0 else -1)
    return single_root(lambda beta: decode(values, beta, model) - known, bracket)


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
    plus = check_order(plus_bits, polarity=1)
    minus = check_order(minus_bits, polarity=-1)
    beta = single_root(lambda b: decode(plus, b, model) - decode(minus, b, model) - 2 * known, bracket)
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
