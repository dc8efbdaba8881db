import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "kb_ctrl.sv", ROOT / "rtl" / "kb_ctrl_cosim.sv"]
BENCH = ROOT / "tests" / "rtl" / "kb_ctrl_tb.sv"
DECK = ROOT / "tests" / "cases" / "ctrl_cosim.sp"

PATTERN = 0xD05A6B  # cmp in conversion 3 of the deck, b1 in bit 23
VDD = 1.2
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd, timeout=120):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout, result.stderr


def compile_controller(tmp_path, sources, output):
    code, out, err = run([tool("iverilog"), "-g2012", "-o", str(output), *map(str, sources)], tmp_path)
    assert code == 0, f"iverilog failed:\n{out}\n{err}"
    assert not (out + err).strip(), f"iverilog printed:\n{out}\n{err}"


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


# ngspice's meas prints each figure once more in its own format, so a name may repeat
def figure(values, name):
    if name not in values:
        raise KeyError(f"{name} missing from the output")
    found = values[name]
    if max(found) - min(found) > 1e-5 * max(1.0, abs(found[0])):
        raise ValueError(f"{name} printed with different values {found}")
    return found[0]


def logic(values, name):
    volts = figure(values, name)
    if volts < 0.1 * VDD:
        return 0
    if volts > 0.9 * VDD:
        return 1
    raise ValueError(f"{name} = {volts} V is no logic level")


def bit(word, index):
    return (word >> index) & 1


def test_bench(tmp_path):
    tool("vvp")
    vvp_file = tmp_path / "kb_ctrl_tb.vvp"
    compile_controller(tmp_path, [BENCH, *RTL], vvp_file)

    code, out, err = run([tool("vvp"), "-n", str(vvp_file)], tmp_path)
    counts = re.search(r"^kb_ctrl bench: (\d+) passed, (\d+) failed$", out, re.MULTILINE)
    assert counts, f"no pass/fail line in the bench output:\n{out}\n{err}"
    values = figures(out)
    passed, failed = int(counts.group(1)), int(counts.group(2))

    assert code == 0, f"bench ended with {code}:\n{out}\n{err}"
    assert failed == 0 and figure(values, "failures") == 0, out
    assert figure(values, "unknown_after_reset") == 0, out
    assert passed > 0 and figure(values, "checks") == passed + failed, out


def test_cosim_deck(tmp_path):
    ngspice = tool("ngspice")
    vvp_file = tmp_path / "kb_ctrl.vvp"
    compile_controller(tmp_path, RTL, vvp_file)

    text = DECK.read_text()
    slot = 'sim_args=["@VVP@"]'
    assert text.count(slot) == 1, f"the deck needs {slot} once"
    deck = tmp_path / DECK.name
    deck.write_text(text.replace(slot, f'sim_args=["{vvp_file}"]'))

    code, out, err = run([ngspice, "-b", deck.name], tmp_path)
    log = out + err
    assert code == 0, f"ngspice ended with {code}:\n{log}"
    for line in log.splitlines():
        assert not re.search(r"warning|error|fatal|abort", line, re.IGNORECASE), line
    values = figures(out)

    # phases follow clk
    expected_levels = {
        "ph_1_cycle0_high": 0, "ph_1_cycle1_high": 1, "ph_1_cycle1_low": 0,
        "ph_1_cycle24_high": 1, "ph_1_cycle24_low": 0,
        "ph_2_cycle1_low": 1, "ph_2_cycle0_low": 0,
        "ph_s_cycle0": 1, "ph_s_cycle1": 0, "stb_en_cycle5_high": 1,
        "preset_start": 1, "preset_in_reset": 1, "preset_held": 1, "preset_running": 0,
        "valid_guard": 0, "valid_first": 1, "valid_after": 0, "valid_second": 1,
        "tvalid_cycle0": 0,
    }
    for name, level in expected_levels.items():
        assert logic(values, name) == level, f"{name} = {figure(values, name)} V"

    # 24 phases of 400 ns in a 20 us conversion
    for name in ("ph_1_avg", "ph_2_avg"):
        assert figure(values, name) == pytest.approx(VDD * 24 * 0.4 / 20, rel=0.01), name
    for name in ("ph_1_rise_delay", "ph_1_fall_delay", "ph_2_rise_delay"):
        assert 0 < figure(values, name) < 5e-9, f"{name} = {figure(values, name)}"

    # code through the bridges: 0 in the guard, the pattern, then its complement
    for index in range(24):
        assert logic(values, f"code_guard_{index}") == 0, index
        assert logic(values, f"code_first_{index}") == bit(PATTERN, index), index
        assert logic(values, f"code_second_{index}") == 1 - bit(PATTERN, index), index

    # test stream of conversion 3, b1 first
    for cycle in range(1, 25):
        assert logic(values, f"tvalid_cycle{cycle}") == 1, cycle
        assert logic(values, f"tdo_cycle{cycle}") == bit(PATTERN, 24 - cycle), cycle
