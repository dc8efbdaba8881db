import re

import numpy as np
import pytest

from kirbeta import benchpost

FIGURE = re.compile(r"^settle_us = (\S+)$", re.M)


FINAL = {"ocm": 0.66, "icm": 0.2, "vb1": 0.6}
STOP = 50.1e-6
LOOP_START = 10.8e-6
FIRST_SAMPLE = 30e-6


PRESET_END = LOOP_START + 8 * 0.8e-6
SUPPLY = 1.2
MARGIN = re.compile(r"^vb1_driver_margin_mv = (\S+)$", re.M)


def phi1(time):
    """True in the first half of each clock period from the loop's start (the clock rises at 0.4 us + k*0.8 us)."""
    return (time >= LOOP_START) & (((time - 0.4e-6) % 0.8e-6) < 0.4e-6)


def extras(time):
    """The hand-over and margin vectors of a quiet record: preset for eight cycles, the driver in
    phi1, the servo on after preset, every margin 0.1 V."""
    preset = np.where(time < PRESET_END, SUPPLY, 0.0)
    return {
        "vsv": np.full(time.shape, 0.5),
        "vsz": np.full(time.shape, 0.5),
        "preset": preset,
        "drv": np.where(phi1(time), SUPPLY, 0.0),
        "servo": SUPPLY * (SUPPLY - preset),
        "mpa": np.full(time.shape, 0.1),
        "ms2": np.full(time.shape, 0.1),
        "ms4": np.full(time.shape, 0.1),
        "supply": np.full(time.shape, SUPPLY),
    }


def write_startup(folder, time, vectors, header=None):
    vectors = {**extras(time), **vectors}
    names = list(benchpost.COLUMNS) if header is None else header.split()[1:]
    columns = [time] + [vectors[name] for name in names]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    (folder / "startup.dat").write_text(f" time {' '.join(names)}\n{rows}\n")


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
    write_startup(tmp_path, time, vectors, header="time " + " ".join(["ocm", "vb1", "icm"] + benchpost.COLUMNS[3:]))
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


def margin_figure(capsys):
    match = MARGIN.search(capsys.readouterr().out)
    assert match, "no vb1_driver_margin_mv line"
    return float(match.group(1))


def test_driver_margin_is_read_where_the_driver_runs(tmp_path, capsys):
    # XMpa out of saturation while its enable is low (it carries nothing then) is not a miss;
    # 30 mV while it drives in the last conversion is.
    time, vectors = record({name: 0.2e-6 for name in FINAL})
    mpa = np.full(time.shape, 0.1)
    mpa[~phi1(time)] = -0.5
    last = (time > 41e-6) & (time < 49e-6) & phi1(time) & (((time - 0.4e-6) % 0.8e-6) > 0.1e-6)
    mpa[last] = 0.03
    vectors["mpa"] = mpa
    write_startup(tmp_path, time, vectors)
    benchpost.startup(tmp_path)
    assert margin_figure(capsys) == pytest.approx(30, abs=0.1)


def test_servo_margin_counts_after_preset_only(tmp_path, capsys):
    time, vectors = record({name: 0.2e-6 for name in FINAL})
    ms4 = np.full(time.shape, 0.1)
    ms4[time < PRESET_END] = -0.2
    ms4[(time > 45e-6) & (time < 46e-6)] = 0.06
    vectors["ms4"] = ms4
    write_startup(tmp_path, time, vectors)
    benchpost.startup(tmp_path)
    assert margin_figure(capsys) == pytest.approx(60, abs=0.1)


def test_preset_step_is_printed(tmp_path, capsys):
    time, vectors = record({name: 0.2e-6 for name in FINAL})
    vectors["vsv"] = np.where(time < PRESET_END + 10e-9, 0.5, 0.512)
    vectors["vsz"] = np.full(time.shape, 0.503)
    write_startup(tmp_path, time, vectors)
    benchpost.startup(tmp_path)
    out = capsys.readouterr().out
    assert "vsz - vsv 3.00 mV" in out
    assert "step on vsv 12.00 mV" in out


def test_record_without_preset_fall_fails(tmp_path):
    time, vectors = record({name: 0.2e-6 for name in FINAL})
    vectors["preset"] = np.full(time.shape, SUPPLY)
    write_startup(tmp_path, time, vectors)
    with pytest.raises(ValueError):
        benchpost.startup(tmp_path)


def test_node_i_outside_residue_range_in_preset_is_shown(tmp_path, capsys):
    time, vectors = record({name: 0.2e-6 for name in FINAL})
    vectors["icm"] = np.where((time > LOOP_START) & (time < LOOP_START + 1e-6), 0.45, vectors["icm"])
    write_startup(tmp_path, time, vectors)
    benchpost.startup(tmp_path)
    assert "OUTSIDE the residue range" in capsys.readouterr().out


def test_fast_ramp_timing(tmp_path, capsys):
    # the same record shifted to the fast bench's times settles by the same figure
    time = np.linspace(0, 60.5e-6, 32401)
    vectors = {name: exponential(time, name, 1e-6 if name == "ocm" else 0.1e-6, start=0.5e-6) for name in FINAL}
    shift = 9.6e-6
    extra = extras(time + shift)
    write_startup(tmp_path, time, {**extra, **vectors})
    benchpost.startup(tmp_path, "startfast")
    assert settle_figure(capsys) == pytest.approx(np.log(60), abs=0.8)


def test_dip_after_a_phase_edge_is_printed_but_not_the_figure(tmp_path, capsys):
    # a 100 ns dip to -40 mV just after each phi2 starts, while the servo runs: the figure reads the
    # phase ends (0.1 V), and the dip shows in the line beside it
    time, vectors = record({name: 0.2e-6 for name in FINAL})
    ms2 = np.full(time.shape, 0.1)
    after_edge = ((time - 0.8e-6) % 0.8e-6 > 30e-9) & ((time - 0.8e-6) % 0.8e-6 < 130e-9) & (time > LOOP_START)
    ms2[after_edge] = -0.04
    vectors["ms2"] = ms2
    write_startup(tmp_path, time, vectors)
    benchpost.startup(tmp_path)
    out = capsys.readouterr().out
    assert "XMs2 100.0 mV (-40.0 mV)" in out
    assert float(MARGIN.search(out).group(1)) == pytest.approx(100, abs=0.1)
