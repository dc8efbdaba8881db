#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kirbeta.loop import DESIGN
from kirbeta.measure import read_wrdata

OUT = "build/loopfit"
DATA = ROOT / OUT / "spec" / "loopfit" / "tt" / "loop.dat"
PERIOD = 0.8e-6
FIRST = 20.4e-6  # conversion 2, the first one the controller shows
INPUTS = (0.27, -0.23, 0.05, 0.17, -0.11)  # as in benches/loopfit.sp


def simulate():
    """Run the loopfit testbench at tt through signoff, on the same netlist as the sign-off."""
    command = ["signoff", "sim", "signoff/kirbeta.toml", "loopfit", "--corner", "tt", "--out", OUT]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} ended with {result.returncode}")
    return read_wrdata(DATA, single_scale=True)


def fit(data, model=DESIGN):
    """A, beta and Cf*Vr/D by least squares from the held and driven levels, then cs_par and inject.

    X(n) is node i at the end of each phi2, when Ch, Cs and Cf share their charge on it; o is read at
    the end of phi1 and the decision from the latch. The gain A comes from i and o both in phi1. Node
    i is not read in phi1 for the loop, because there the plates of Cf, which move at the phase edge,
    couple a term that follows the previous decision onto it. The held input X(0) is never read: at
    the end of the sample node i is still on vin, so g_in comes from the first phi2, through
    X(1) = beta*g_in*vin - s(0)*Cf*Vr/D with the beta and step of the later cycles.
    """
    time = data.scale
    ip, inn, op, on, decision = data.vectors
    level = decision.max() / 2

    def at(wave, t):
        return np.interp(t, time, wave)

    held, driven, shared, signs, sampled = [], [], [], [], []
    for index, vin in enumerate(INPUTS):
        start = FIRST + index * 20e-6
        cycles = start + np.arange(1, 25) * PERIOD
        x = at(ip, cycles + PERIOD - 0.02e-6) - at(inn, cycles + PERIOD - 0.02e-6)  # X(1) to X(24)
        x_phi1 = at(ip, cycles + 0.2e-6) - at(inn, cycles + 0.2e-6)
        o = at(op, cycles + 0.39e-6) - at(on, cycles + 0.39e-6)
        s = np.where(at(decision, cycles + 0.2e-6) > level, 1.0, -1.0)
        held.append(x_phi1)
        driven.append(o)
        shared.append(x)
        signs.append(s)
        sampled.append((x[0], s[0], vin))

    gain = np.polyfit(np.concatenate(held), np.concatenate(driven), 1)[0]
    rows = np.vstack([np.concatenate([x[:-1] for x in shared]), -np.concatenate([s[1:] for s in signs])]).T
    target = np.concatenate([x[1:] for x in shared])
    (beta, step), *_ = np.linalg.lstsq(rows, target, rcond=None)
    residue = target - rows @ np.array([beta, step])
    held_input = [(x + s * step) / beta for x, s, _ in sampled]
    g_in = np.polyfit([vin for _, _, vin in sampled], held_input, 1)[0]

    d = model.cf * model.vr / step
    p = beta * d
    cs_par = d - (model.ch + model.cp + model.cs + (1 - gain) * model.cf)
    inject = (p - model.ch - model.cp - gain * (model.cs + cs_par + model.cf)) / gain
    return {
        "gain": gain, "beta": beta, "step": step, "rms_residue_mv": 1e3 * np.sqrt(np.mean(residue**2)),
        "g_in": g_in, "cs_par": cs_par, "inject": inject,
    }


def main():
    result = fit(simulate())
    print(f"follower gain A {result['gain']:.5f}, beta {result['beta']:.5f}, Cf*Vr/D {result['step']:.5f} V,"
          f" fit residue {result['rms_residue_mv']:.3f} mV rms")
    print(f"g_in = {result['g_in']:.5f}")
    print(f"cs_par = {result['cs_par'] * 1e15:.2f}f")
    print(f"inject = {result['inject'] * 1e15:.2f}f")


if __name__ == "__main__":
    main()
