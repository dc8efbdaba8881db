#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kirbeta.loop import DESIGN
from kirbeta.measure import read_wrdata

RUN = ROOT / "build" / "loopfit"
CELLS = ("kb_bias", "kb_buf", "kb_sc", "kb_cmp", "kb_refmux", "kb_clkgen", "kb_top")
PERIOD = 0.8e-6
FIRST = 1.2e-6 + 2 * 20e-6  # conversion 3, the first one the controller shows
INPUTS = (0.27, -0.23, 0.05, 0.17, -0.11)
CM = 0.25


def pwl(sign):
    points = [f"0 {CM + sign * INPUTS[0] / 2:.4f}"]
    for index, value in enumerate(INPUTS[1:], start=1):
        change = (FIRST + (index - 0.5) * 20e-6) * 1e6
        before = CM + sign * INPUTS[index - 1] / 2
        points.append(f"{change:.2f}u {before:.4f} {change + 0.01:.2f}u {CM + sign * value / 2:.4f}")
    return " ".join(points)


def deck(pdk_root, vvp):
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    stop = (FIRST + len(INPUTS) * 20e-6) * 1e6
    lines = [
        "* loop fit at tt",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2 vddd=1.2",
        ".option method=gear reltol=1e-4",
    ]
    for cell in CELLS:
        text = (ROOT / "ip" / f"{cell}.sp").read_text().replace("$ROOT/build/rtl/kb_ctrl.vvp", str(vvp))
        lines.append(text)
    codes = " ".join(f"code{k}" for k in range(23, -1, -1))
    lines += [
        "Vsupply vdd 0 pwl(0 0 0.5u {vdd})",
        "Vrefp refp 0 1.0",
        "Vrefn refn 0 0.68",
        "Rrefp refp vrefp 1k",
        "Rrefn refn vrefn 1k",
        "Ibias vdd ibias 1u",
        "Rbias vdd ibias 10meg",
        "Rth vtout vth 1k",
        "Cth vth 0 100f",
        "Vclock clocksrc 0 pulse(0 {vdd} 0.4u 1n 1n 399n 800n)",
        "Rclock clocksrc clk 100",
        "Vreset resetsrc 0 pwl(0 0 0.1n 0 1u 0 1.001u {vdd})",
        "Rreset resetsrc rst_n 100",
        "Rtest 0 test_mode 100",
        f"Vinp inpsrc 0 pwl({pwl(1)})",
        f"Vinn innsrc 0 pwl({pwl(-1)})",
        "Rinp inpsrc vinp 1k",
        "Rinn innsrc vinn 1k",
        f"Xdut vdd 0 vinp vinn vrefp vrefn vth vth ibias vtout clk rst_n test_mode {codes} valid tdo tvalid kb_top",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save xdut.ip xdut.in xdut.op xdut.on xdut.d",
        f"tran 20n {stop:.2f}u 0 20n uic",
        "wrdata loop.dat v(xdut.ip) v(xdut.in) v(xdut.op) v(xdut.on) v(xdut.d)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    vvp = ROOT / "build" / "rtl" / "kb_ctrl.vvp"
    if not vvp.is_file():
        raise RuntimeError(f"{vvp} is missing: run make rtl")
    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", RUN / ".spiceinit")
    (RUN / "loop.sp").write_text(deck(pdk_root, vvp))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=RUN, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (RUN / "loop.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed (exit {result.returncode}): {errors[:3]}; see {RUN / 'loop.log'}")
    return read_wrdata(RUN / "loop.dat", single_scale=True)


def fit(data, model=DESIGN):
    """A, beta and Cf*Vr/D by least squares from the held and driven levels, then cs_par and inject.

    Node i is read while it holds X(n) in phi1, o at the end of phi1 and the decision from the latch.
    """
    time = data.scale
    ip, inn, op, on, decision = data.vectors
    level = decision.max() / 2

    def at(wave, t):
        return np.interp(t, time, wave)

    held, driven, signs, sampled = [], [], [], []
    for index, vin in enumerate(INPUTS):
        start = FIRST + index * 20e-6
        cycles = start + np.arange(1, 25) * PERIOD
        x = at(ip, cycles + 0.2e-6) - at(inn, cycles + 0.2e-6)
        o = at(op, cycles + 0.39e-6) - at(on, cycles + 0.39e-6)
        s = np.where(at(decision, cycles + 0.2e-6) > level, 1.0, -1.0)
        held.append(x)
        driven.append(o)
        signs.append(s)
        sampled.append((x[0], vin))

    gain = np.polyfit(np.concatenate(held), np.concatenate(driven), 1)[0]
    rows = np.vstack([np.concatenate([x[:-1] for x in held]), -np.concatenate([s[:-1] for s in signs])]).T
    target = np.concatenate([x[1:] for x in held])
    (beta, step), *_ = np.linalg.lstsq(rows, target, rcond=None)
    residue = target - rows @ np.array([beta, step])
    g_in = np.polyfit([vin for _, vin in sampled], [x for x, _ in sampled], 1)[0]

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
