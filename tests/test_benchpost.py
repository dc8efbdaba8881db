import re

import numpy as np
import pytest

from kirbeta import benchpost

FIGURE = re.compile(r"^settle_us = (\S+)$", re.M)


def write_startup(folder, time, common_mode, header="time ocm"):
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, common_mode))
    (folder / "startup.dat").write_text(f" {header}\n{rows}\n")


def settle_figure(capsys):
    match = FIGURE.search(capsys.readouterr().out)
    assert match, "no settle_us line"
    return float(match.group(1))


def ramp_then_exponential(tau, offset=0.0):
    time = np.linspace(0, 61e-6, 6101)
    common_mode = np.where(time < 10e-6, 0.066 * time / 1e-6, 0.66 + offset)
    after = time >= 10e-6
    common_mode[after] = 0.66 - 0.3 * np.exp(-(time[after] - 10e-6) / tau)
    return time, common_mode


def test_startup_known_settling_time(tmp_path, capsys):
    # 0.3 V away at the ramp's end, 5 mV band: ln(60) time constants
    time, common_mode = ramp_then_exponential(1e-6)
    write_startup(tmp_path, time, common_mode)
    benchpost.startup(tmp_path)
    assert settle_figure(capsys) == pytest.approx(np.log(60), rel=0.01)


def test_startup_slower_loop_reads_longer(tmp_path, capsys):
    time, common_mode = ramp_then_exponential(2e-6)
    write_startup(tmp_path, time, common_mode)
    benchpost.startup(tmp_path)
    assert settle_figure(capsys) == pytest.approx(2 * np.log(60), rel=0.01)


def test_startup_ignores_the_conversions_after_reset(tmp_path, capsys):
    time, common_mode = ramp_then_exponential(1e-6)
    common_mode[time > 40e-6] += 0.05
    write_startup(tmp_path, time, common_mode)
    benchpost.startup(tmp_path)
    assert settle_figure(capsys) == pytest.approx(np.log(60), rel=0.01)


def test_startup_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        benchpost.startup(tmp_path)


def test_startup_garbled_file_fails(tmp_path):
    (tmp_path / "startup.dat").write_text(" time ocm\n0 0.1\n1e-6 abc\n")
    with pytest.raises(ValueError):
        benchpost.startup(tmp_path)


def test_startup_short_run_fails(tmp_path):
    time, common_mode = ramp_then_exponential(1e-6)
    keep = time < 30e-6
    write_startup(tmp_path, time[keep], common_mode[keep])
    with pytest.raises(ValueError):
        benchpost.startup(tmp_path)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert benchpost.main(["startup"]) != 0


def test_main_unknown_bench_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["nothing"]) != 0
