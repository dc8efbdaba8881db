import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from kirbeta import post
from kirbeta.loop import DESIGN, LSB, convert
from kirbeta.post import evaluate, read_words

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


def run_process(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "kirbeta.post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def run_post(folder, monkeypatch, capsys):
    """The post script in this process: exit status, printed lines and the message on failure."""
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code, message = 0, ""
    try:
        post.main()
    except SystemExit as exit_status:
        code, message = 1 if exit_status.code else 0, str(exit_status.code or "")
    captured = capsys.readouterr()
    return SimpleNamespace(returncode=code, stdout=captured.out, stderr=captured.err + message)


@pytest.fixture
def run(monkeypatch, capsys):
    return lambda folder: run_post(folder, monkeypatch, capsys)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if " = " in line:
            assert match, f"odd figure line {line!r}"
            found[match.group(1)] = float(match.group(2))
    return found


def case_folder(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "words.txt")
    return tmp_path


def write_words(folder, die, gain, inputs, extra=()):
    lines = list(extra)
    for name, vin in inputs:
        lines.append(f"kb_word {name} {vin} {convert(vin, gain=gain, model=die)}")
    (folder / "words.txt").write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS

def test_case_at_gain_097(tmp_path, run):
    result = run(case_folder(tmp_path, "words_gain097.txt"))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"beta", "error_lsb"}
    assert found["beta"] == pytest.approx(DESIGN.beta(0.97), abs=1e-4)
    assert found["error_lsb"] < 0.05
    assert "word dc1 vin 0.1" in result.stdout and "word dc2 vin -0.2" in result.stdout


def test_error_is_the_largest_word_error(tmp_path, run):
    # a decision flipped late in dc2 moves only dc2
    write_words(tmp_path, DESIGN, 0.96, [("known", 0.27), ("dc1", -0.25), ("dc2", 0.05), ("dc3", 0.25)])
    text = (tmp_path / "words.txt").read_text().splitlines()
    name, vin, bits = text[2].split()[1:]
    flipped = bits[:9] + ("0" if bits[9] == "1" else "1") + bits[10:]
    text[2] = f"kb_word {name} {vin} {flipped}"
    (tmp_path / "words.txt").write_text("\n".join(text) + "\n")

    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    beta = DESIGN.beta(0.96)
    expected = 2 * DESIGN.scale(beta) * beta**-10 / LSB
    assert figures(result.stdout)["error_lsb"] == pytest.approx(expected, rel=0.02)


def test_capacitor_and_reference_lines_are_used(tmp_path, run):
    die = replace(DESIGN, cp=30e-15, cs_par=12e-15, vr=0.30)
    inputs = [("known", 0.27), ("low", -0.25), ("minus", -0.1), ("plus", 0.1), ("high", 0.25)]
    extra = ["kb_vr 0.30", "kb_cap cp 30e-15", "kb_cap cs_par 12e-15"]

    write_words(tmp_path, die, 0.95, inputs, extra)
    matched = figures(run(tmp_path).stdout)
    assert matched["beta"] == pytest.approx(die.beta(0.95), abs=1e-4)
    assert matched["error_lsb"] < 0.05

    # the same words decoded with the designed capacitors
    write_words(tmp_path, die, 0.95, inputs, extra[:1])
    designed = figures(run(tmp_path).stdout)
    assert designed["error_lsb"] > 0.3


def test_evaluate_in_process(tmp_path, run):
    write_words(tmp_path, DESIGN, 1.0, [("known", 0.27), ("zero", 0.0)])
    beta, decoded = evaluate(read_words(tmp_path / "words.txt"))
    assert beta == pytest.approx(DESIGN.beta(1.0), abs=1e-4)
    assert [item.name for item in decoded] == ["zero"] and decoded[0].error_lsb < 0.05


# FAILURES

@pytest.mark.parametrize("case, message", [
    ("words_garbled.txt", "line 4: cannot parse"),
    ("words_short_word.txt", "23 bits"),
    ("words_no_known.txt", "no word named 'known'"),
    ("words_known_only.txt", "no word to decode"),
    ("words_bad_cap.txt", "unknown loop constant"),
])
def test_bad_words_fail(tmp_path, run, case, message):
    result = run(case_folder(tmp_path, case))
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("line", [
    "kb_word dc3 0.1 1010110010110110100011011",
    "kb_word dc3 0.1 10101100101101101000110x",
    "kb_word dc3 zero 101011001011011010001101",
    "kb_word dc1 0.1 101011001011011010001101",
    "kb_vr 0.32",
    "kb_vr nan",
    "kb_cap cp -5e-15",
    "kb_word dc3 0.1 101011001011 011010001101",
])
def test_bad_line_fails(tmp_path, run, line):
    text = (CASES / "words_gain097.txt").read_text() + line + "\n"
    (tmp_path / "words.txt").write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0, line
    assert " = " not in result.stdout


def test_reversed_known_word_fails(tmp_path, run):
    text = (CASES / "words_gain097.txt").read_text()
    bits = "111011001101101101010010"
    (tmp_path / "words.txt").write_text(text.replace(bits, bits[::-1]))
    result = run(tmp_path)
    assert result.returncode != 0 and "bit order" in result.stderr


def test_missing_file_fails(tmp_path, run):
    result = run(tmp_path)
    assert result.returncode != 0 and "not found" in result.stderr
    assert result.stdout == ""


def test_unset_folder_fails(run):
    result = run(None)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


# AS A PROCESS

def test_process_known_answer(tmp_path):
    result = run_process(case_folder(tmp_path, "words_gain097.txt"))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["beta"] == pytest.approx(DESIGN.beta(0.97), abs=1e-4) and found["error_lsb"] < 0.05


def test_process_garbled_fails(tmp_path):
    result = run_process(case_folder(tmp_path, "words_garbled.txt"))
    assert result.returncode != 0 and "cannot parse" in result.stderr
    assert result.stdout == ""


def test_process_unset_folder_fails():
    result = run_process(None)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_loop_constants_are_used(tmp_path, run):
    die = replace(DESIGN, cs_par=38e-15, inject=13e-15, g_in=1.002)
    inputs = [("known", 0.27), ("low", -0.25), ("plus", 0.1), ("high", 0.25)]
    extra = ["kb_loop cs_par 38e-15", "kb_loop inject 13e-15", "kb_loop g_in 1.002"]

    write_words(tmp_path, die, 0.98, inputs, extra)
    matched = figures(run(tmp_path).stdout)
    assert matched["error_lsb"] < 0.05

    # the same words decoded without the injection and the gain
    write_words(tmp_path, die, 0.98, inputs, extra[:1])
    without = figures(run(tmp_path).stdout)
    assert without["error_lsb"] > 0.2


def test_unknown_loop_constant_fails(tmp_path, run):
    write_words(tmp_path, DESIGN, 0.98, [("known", 0.27), ("low", -0.25)], ["kb_loop gain 1.0"])
    result = run(tmp_path)
    assert result.returncode != 0 and "unknown loop constant" in result.stderr
    assert "error_lsb" not in result.stdout


# TESTER PROCEDURE

def write_offset_words(folder, offset, names):
    lines = []
    for name, vin in names:
        lines.append(f"kb_word {name} {vin} {convert(vin + offset, gain=0.97)}")
    (folder / "words.txt").write_text("\n".join(lines) + "\n")


PAIR = [("known", 0.27), ("known_minus", -0.27), ("dc1", -0.25), ("dc2", 0.01), ("dc3", 0.2)]


@pytest.mark.parametrize("offset", [3e-3, -2e-3])
def test_pair_removes_an_input_offset(tmp_path, run, offset):
    write_offset_words(tmp_path, offset, PAIR)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["offset_mv"] == pytest.approx(offset * 1e3, abs=0.05)
    assert values["error_pair_lsb"] < 0.2
    assert values["error_lsb"] > 3 * values["error_pair_lsb"] + 1


def test_without_the_swapped_word_no_pair_figures(tmp_path, run):
    write_offset_words(tmp_path, 0.0, [item for item in PAIR if item[0] != "known_minus"])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "error_lsb" in values and "offset_mv" not in values and "beta_pair" not in values


def test_swapped_word_of_another_input_fails(tmp_path, run):
    write_offset_words(tmp_path, 0.0, [("known", 0.27), ("known_minus", -0.25), ("dc1", 0.1)])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "known_minus" in result.stderr


def test_swapped_word_in_wrong_order_fails(tmp_path, run):
    lines = [f"kb_word known 0.27 {convert(0.27, gain=0.97)}",
             f"kb_word known_minus -0.27 {convert(-0.27, gain=0.97)[::-1]}",
             f"kb_word dc1 0.1 {convert(0.1, gain=0.97)}"]
    (tmp_path / "words.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "bit order" in result.stderr
