from dataclasses import dataclass

import numpy as np

FRAME_BITS = 24
FULL_SCALE = 0.6  # differential peak-to-peak, V
OUTPUT_BITS = 10
LSB = FULL_SCALE / 2**OUTPUT_BITS


@dataclass(frozen=True)
class CapacitorModel:
    """Per-side capacitors of the loop (F), the reference difference Vr (V) and the sampling gain.

    cp is the parasitic on node i, including the follower's (1 - A)*Cgs. cs_par is every top-plate
    parasitic that moves between o and i (on the Cs and Cf plates). inject is the charge per volt of o
    that the o-side switches leave on the moving top plates when phi1 ends; it adds to P alone.
    """

    ch: float = 0.5e-12
    cs: float = 0.5e-12
    cf: float = 0.8e-12
    cp: float = 10e-15
    cs_par: float = 0.0
    inject: float = 0.0
    vr: float = 0.32
    g_in: float = 1.0

    def __post_init__(self):
        for name in ("ch", "cs", "cf", "vr", "g_in"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value!r}")
        for name in ("cp", "cs_par", "inject"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must not be negative, got {value!r}")

    @property
    def cs_moving(self):
        """Cs' = Cs plus its moving top-plate parasitics."""
        return self.cs + self.cs_par

    def p(self, gain):
        return self.ch + self.cp + gain * (self.cs_moving + self.cf + self.inject)

    def d(self, gain):
        return self.ch + self.cp + self.cs_moving + (1 - gain) * self.cf

    def beta(self, gain):
        return self.p(gain) / self.d(gain)

    def gain(self, beta):
        """Follower gain A that gives this beta (beta = P/D solved for A)."""
        held = self.ch + self.cp
        return (beta * (held + self.cs_moving + self.cf) - held) / (
            self.cs_moving + self.cf + self.inject + beta * self.cf)

    def scale(self, beta):
        """K = Cf*Vr/(D*g_in), with A taken from beta."""
        return self.cf * self.vr / (self.d(self.gain(beta)) * self.g_in)

    def bound(self, gain):
        """Residue bound M, the X interval that the loop keeps."""
        return self.cf * self.vr / (self.p(gain) - self.d(gain))


DESIGN = CapacitorModel()


def parse_bits(bits, length=FRAME_BITS):
    """Decisions b1 first as an int array; a string of 0/1 or a sequence of 0/1 values."""
    if isinstance(bits, str):
        text = bits.strip()
        if not text or set(text) - {"0", "1"}:
            raise ValueError(f"bit stream must contain only 0 and 1: {bits!r}")
        values = np.array([int(c) for c in text])
    else:
        try:
            items = list(bits)
        except TypeError:
            raise ValueError(f"bit stream must be a string or a sequence: {bits!r}") from None
        values = []
        for item in items:
            if isinstance(item, (str, bool, np.bool_)) or item not in (0, 1):
                raise ValueError(f"bit stream must contain only 0 and 1: {bits!r}")
            values.append(int(item))
        values = np.array(values, dtype=int)
    if len(values) != length:
        raise ValueError(f"bit stream has {len(values)} bits, expected {length}")
    return values


def convert(vin, *, gain=None, beta=None, model=DESIGN, n_bits=FRAME_BITS, threshold=0.0,
            noise=None, seed=None):
    """One conversion of a differential input (V) by the loop's map; returns '0'/'1' decisions, b1 first.

    Give either gain (A) or beta. noise is an rms differential voltage added to the held value at
    the sample and after every cycle; threshold is the decision level referred to X.
    """
    if (gain is None) == (beta is None):
        raise ValueError("give exactly one of gain and beta")
    if gain is None:
        gain = model.gain(beta)
    if noise is not None and noise < 0:
        raise ValueError(f"noise must not be negative, got {noise!r}")
    rng = np.random.default_rng(seed)
    sigma = noise or 0.0
    p, d = model.p(gain), model.d(gain)

    x = model.g_in * vin + sigma * rng.standard_normal()
    decisions = []
    for _ in range(n_bits):
        s = 1 if x > threshold else -1
        decisions.append("1" if s > 0 else "0")
        x = (p * x - model.cf * s * model.vr) / d + sigma * rng.standard_normal()
    return "".join(decisions)


def decode(bits, beta, model=DESIGN, n_bits=FRAME_BITS):
    """Input (V) that the decisions stand for: K * sum s(n) beta^-n; beta may be an array."""
    signs = 2 * parse_bits(bits, n_bits) - 1
    beta = np.asarray(beta, dtype=float)
    powers = np.arange(1, n_bits + 1)
    series = np.sum(signs * np.power.outer(beta, -powers), axis=-1)
    result = model.scale(beta) * series
    return float(result) if result.ndim == 0 else result
