import math
from pathlib import Path

import numpy as np
import pytest

from kirbeta.measure import (
    incremental_gain, min_incremental_gain, offset_from_staircase, read_wrdata, settle_time,
)

CASES = Path(__file__).resolve().parent / "cases"


# SETTLING

def step_response(tau=10e-9, start=100e-9, stop=500e-9, points=40001, rising=True):
    t = np.linspace(0, stop, points)
    y = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    return t, (0.3 * y if rising else 0.3 * (1 - y))


@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_of_exponential(rising):
    t, y = step_response(rising=rising)
    band = 0.3e-3
    final = 0.3 * (1 - math.exp(-40))
    expected = -10e-9 * math.log((band if rising else band + 0.3 - final) / 0.3)
    assert settle_time(t, y, 100e-9, band) == pytest.approx(expected, rel=2e-3)


def test_settle_time_counts_from_start():
    t, y = step_response()
    assert settle_time(t, y, 100e-9, 0.3e-3) - settle_time(t, y, 120e-9, 0.3e-3) == pytest.approx(20e-9, rel=1e-9)


def test_settle_time_sees_late_ringing():
    t, y = step_response(points=20001)
    y = y + np.where((t > 300e-9) & (t < 310e-9), 1e-3, 0.0)
    assert settle_time(t, y, 100e-9, 0.3e-3) == pytest.approx(210e-9, abs=0.1e-9)


def test_settle_time_inside_band_from_start():
    t, y = step_response()
    assert settle_time(t, y, 400e-9, 0.3e-3) == 0.0


def test_settle_time_on_non_uniform_grid():
    t = np.sort(np.concatenate([np.linspace(0, 500e-9, 2001), np.linspace(100e-9, 200e-9, 7001)]))
    t = np.unique(t)
    y = np.where(t < 100e-9, 0.0, 0.3 * (1 - np.exp(-(t - 100e-9) / 10e-9)))
    assert settle_time(t, y, 100e-9, 0.3e-3) == pytest.approx(10e-9 * math.log(1000), rel=2e-3)


@pytest.mark.parametrize("signal", ["ramp", "sine"])
def test_settle_time_fails_when_never_settled(signal):
    t = np.linspace(0, 1e-6, 1001)
    y = t * 1e5 if signal == "ramp" else 0.01 * np.sin(2 * np.pi * 7.3e6 * t)
    with pytest.raises(ValueError, match="never settles"):
        settle_time(t, y, 0.0, 1e-4)


@pytest.mark.parametrize("t, y, start, band", [
    ([], [], 0.0, 1e-3),
    ([0, 1, 2, 3], [0, 1, float("nan"), 1], 0.0, 1e-3),
    ([0, 2, 1, 3], [0, 1, 1, 1], 0.0, 1e-3),
    ([0, 1, 2, 3], [0, 1, 1], 0.0, 1e-3),
    ([0, 1, 2, 3], [0, 1, 1, 1], 0.0, 0.0),
    ([0, 1, 2, 3], [0, 1, 1, 1], 5.0, 1e-3),
    ([0, 1, 2, 3], ["0", "x", "1", "1"], 0.0, 1e-3),
])
def test_settle_time_fails_on_bad_input(t, y, start, band):
    with pytest.raises(ValueError):
        settle_time(t, y, start, band)


# INCREMENTAL GAIN

def test_least_gain_at_sweep_end():
    x = np.linspace(-0.3, 0.3, 61)
    y = 0.9 * x - 0.5 * x**3
    assert min_incremental_gain(x, y) == pytest.approx(0.9 - 1.5 * 0.09, abs=1e-3)


def test_least_gain_inside_sweep_non_uniform():
    x = np.sign(np.linspace(-1, 1, 41)) * np.abs(np.linspace(-1, 1, 41)) ** 1.5 * 0.3
    y = 0.95 * x + 2.0 * (x - 0.1) ** 3
    assert min_incremental_gain(x, y) == pytest.approx(0.95, abs=2e-3)
    gains = incremental_gain(x, y)
    assert gains[np.argmin(np.abs(x - 0.1))] == pytest.approx(0.95, abs=2e-3)


def test_gain_of_falling_sweep_is_positive_for_follower():
    x = np.linspace(0.3, -0.3, 31)
    assert min_incremental_gain(x, 0.9 * x) == pytest.approx(0.9, abs=1e-12)


def test_inverting_stage_gives_negative_gain():
    x = np.linspace(-0.3, 0.3, 31)
    assert min_incremental_gain(x, -0.9 * x) == pytest.approx(-0.9, abs=1e-12)


@pytest.mark.parametrize("x, y", [
    ([0, 1], [0, 1]),
    ([0, 1, 1, 2], [0, 1, 1, 2]),
    ([0, 2, 1, 3], [0, 1, 2, 3]),
    ([0, 1, 2], [0, float("inf"), 2]),
    ([0, 1, 2], [0, 1]),
])
def test_gain_fails_on_bad_sweep(x, y):
    with pytest.raises(ValueError):
        min_incremental_gain(x, y)


# COMPARATOR OFFSET

@pytest.mark.parametrize("offset", [2.5e-3, -3.5e-3, 0.0005])
def test_offset_from_staircase(offset):
    vin = np.round(np.arange(-10e-3, 10.5e-3, 1e-3), 12)
    decisions = (vin > offset).astype(int)
    assert offset_from_staircase(vin, decisions) == pytest.approx(offset, abs=0.5e-3 + 1e-12)


def test_offset_midpoint():
    assert offset_from_staircase([-2e-3, 0, 2e-3, 4e-3], [0, 0, 1, 1]) == pytest.approx(1e-3, abs=1e-15)


@pytest.mark.parametrize("vin, decisions, message", [
    ([0, 1, 2, 3], [0, 0, 0, 0], "never flips"),
    ([0, 1, 2, 3], [1, 1, 1, 1], "never flips"),
    ([0, 1, 2, 3], [0, 1, 0, 1], "flips 3 times"),
    ([0, 1, 2, 3], [1, 1, 0, 0], "1 to 0"),
    ([0, 2, 1, 3], [0, 0, 1, 1], "increasing"),
    ([0, 1, 2, 3], [0, 0, 2, 1], "0 or 1"),
    ([0, 1, 2], [0, 0, 1, 1], "steps"),
    ([], [], "steps"),
])
def test_offset_fails_on_bad_staircase(vin, decisions, message):
    with pytest.raises(ValueError, match=message):
        offset_from_staircase(vin, decisions)


# WRDATA FILES

def test_read_pairs():
    data = read_wrdata(CASES / "wrdata_pairs.txt")
    assert data.names is None and len(data.vectors) == 2
    assert data.scale == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert data.vectors[0][1] == pytest.approx(3.9346934e-2)
    assert data.vectors[1][3] == pytest.approx(1.17)


def test_read_single_scale_with_names():
    data = read_wrdata(CASES / "wrdata_single_scale.txt", single_scale=True)
    assert data.names == ["v(op)", "v(on)"]
    assert data.vectors[0] - data.vectors[1] == pytest.approx([0, 0.02, 0.04])


@pytest.mark.parametrize("case", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_read_bad_file_fails(case):
    with pytest.raises(ValueError):
        read_wrdata(CASES / case)


def test_read_odd_or_mismatched_columns_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 0 1 2\n 1 2 3\n")
    with pytest.raises(ValueError, match="pairs"):
        read_wrdata(path)
    path.write_text(" 0 1 0 2\n 1 2 1.5 3\n")
    with pytest.raises(ValueError, match="x columns"):
        read_wrdata(path)
    path.write_text("")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(path)
    path.write_text(" time v(a)\n")
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(path)
    path.write_text(" 0 nan\n 1 2\n")
    with pytest.raises(ValueError):
        read_wrdata(path)
