import re

import numpy as np
import pytest

from kirbeta import benchpost

FIGURE = re.compile(r"^settle_us = (\S+)$", re.M)


FINAL = {"ocm": 0.66, "icm": 0.2, "vb1": 0.6}
STOP = 50.1e-6
LOOP_START = 10.8e-6
FIRST_SAMPLE = 30e-6


def write_startup(folder, time, vectors, header="time ocm icm vb1"):
    columns = [time] + [vectors[name] for name in ("ocm", "icm", "vb1")]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    (folder / "startup.dat").write_text(f" {header}\n{rows}\n")


def settle_figure(capsys):
    match = FIGURE.search(capsys.readouterr().out)
    assert match, "no settle_us line"
    return float(match.group(1))


def exponential(time, name, tau, start=10e-6):
    """0.3 V away from the final value at start, then settling with time constant tau."""
    values = np.full(time.shape, FINAL[name] - 0.3)
    after = time >= start
    values[after] = FINAL[name] - 0.3 * np.exp(-(time[after] - start) / tau)
    return values


def record(taus, start=10e-6):
    time = np.linspace(0, STOP, 26601)
    return time, {name: exponential(time, name, taus[name], start) for name in FINAL}


def sample_cycles(time):
    """True in cycle 0 of every conversion after the first, when node i follows the input."""
    phase = (time - FIRST_SAMPLE) % 20e-6
    return (time >= FIRST_SAMPLE) & (phase < 0.8e-6)


def test_startup_known_settling_time(tmp_path, capsys):
    # 0.3 V away at the ramp's end, 5 mV band on ocm: ln(60) time constants, read at the
    # cycle ends, so within a cycle of the exact figure
    time, vectors = record({"ocm": 1e-6, "icm": 0.1e-6, "vb1": 0.1e-6})
    write_startup(tmp_path, time, vectors)
    benchpost.startup(tmp_path)
    assert settle_figure(capsys) == pytest.approx(np.log(60), abs=0.8)


@pytest.mark.parametrize("slowest, band", [("icm", 10e-3), ("vb1", 16e-3), ("ocm", 5e-3)])
def test_startup_slowest_signal_sets_the_figure(tmp_path, capsys, slowest, band):
    taus = {name: 0.2e-6 for name in FINAL}
    taus[slowest] = 3e-6
    time, vectors = record(taus)
    write_startup(tmp_path, time, vectors)
    benchpost.startup(tmp_path)
    assert settle_figure(capsys) == pytest.approx(3 * np.log(0.3 / band), abs=0.8)


def test_startup_slower_loop_reads_longer(tmp_path, capsys):
    figures = []
    for tau in (1e-6, 2e-6):
        time, vectors = record({"ocm": 0.1e-6, "icm": tau, "vb1": 0.1e-6})
        write_startup(tmp_path, time, vectors)
        benchpost.startup(tmp_path)
        figures.append(settle_figure(capsys))
    assert figures[1] == pytest.approx(2 * figures[0], rel=0.15)


def test_startup_ignores_the_sample_cycles(tmp_path, capsys):
    time, vectors = record({"ocm": 1e-6, "icm": 0.1e-6, "vb1": 0.1e-6})
    vectors["icm"][sample_cycles(time)] = 0.25
    write_startup(tmp_path, time, vectors)
    benchpost.startup(tmp_path)
    assert settle_figure(capsys) == pytest.approx(np.log(60), abs=0.8)


def test_startup_counts_a_late_loop_start(tmp_path, capsys):
    # node i held off its level through reset and preset settles only once the loop runs
    time, vectors = record({"ocm": 0.1e-6, "icm": 0.2e-6, "vb1": 0.1e-6}, start=LOOP_START)
    write_startup(tmp_path, time, vectors)
    benchpost.startup(tmp_path)
    assert settle_figure(capsys) > (LOOP_START - 10e-6) * 1e6


def test_startup_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        benchpost.startup(tmp_path)


def test_startup_garbled_file_fails(tmp_path):
    (tmp_path / "startup.dat").write_text(" time ocm icm vb1\n0 0.1 0.2 0.3\n1e-6 abc 0.2 0.3\n")
    with pytest.raises(ValueError):
        benchpost.startup(tmp_path)


def test_startup_wrong_vectors_fail(tmp_path):
    time, vectors = record({name: 1e-6 for name in FINAL})
    write_startup(tmp_path, time, vectors, header="time ocm vb1 icm")
    with pytest.raises(ValueError):
        benchpost.startup(tmp_path)


def test_startup_short_run_fails(tmp_path):
    time, vectors = record({name: 1e-6 for name in FINAL})
    keep = time < 45e-6
    write_startup(tmp_path, time[keep], {name: values[keep] for name, values in vectors.items()})
    with pytest.raises(ValueError):
        benchpost.startup(tmp_path)


def test_startup_unsettled_end_fails(tmp_path):
    time, vectors = record({name: 1e-6 for name in FINAL})
    vectors["vb1"] += 0.05 * (time > 49.5e-6)
    write_startup(tmp_path, time, vectors)
    with pytest.raises(ValueError):
        benchpost.startup(tmp_path)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert benchpost.main(["startup"]) != 0


def test_main_unknown_bench_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["nothing"]) != 0


def test_startup_periodic_bump_is_the_settled_state(tmp_path, capsys):
    # Vb1 rises while the sample cycle leaves it unloaded and recovers over the next cycles of
    # every conversion; that pattern is the loop's settled state, not a failure to settle.
    time, vectors = record({"ocm": 1e-6, "icm": 0.1e-6, "vb1": 0.1e-6})
    since = (time - FIRST_SAMPLE) % 20e-6
    bump = np.where(time >= LOOP_START, 0.08 * np.exp(-since / 1.5e-6), 0.0)
    vectors["vb1"] = vectors["vb1"] + bump
    write_startup(tmp_path, time, vectors)
    benchpost.startup(tmp_path)
    assert settle_figure(capsys) == pytest.approx(np.log(60), abs=0.8)
