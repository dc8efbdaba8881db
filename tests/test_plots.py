import importlib.util
from pathlib import Path

import pytest

from kirbeta.loop import LSB, convert

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "kb_vr 0.32\n"


def write_words(folder, lines):
    folder.mkdir(parents=True)
    (folder / "words.txt").write_text(HEADER + "".join(line + "\n" for line in lines))


def word_for(vin, beta=1.7):
    return convert(vin, beta=beta)


def test_corner_errors_are_signed_and_in_lsb(tmp_path):
    known = word_for(0.27)
    for bench in plots.DC_BENCHES:
        write_words(tmp_path / bench / "tt", [f"kb_word known 0.27 {known}",
                                              f"kb_word low -0.1 {word_for(-0.1 + 3 * LSB)}"])
    points = plots.corner_errors(tmp_path, "tt")
    assert len(points) == 2
    for vin, error in points:
        assert vin == pytest.approx(-0.1)
        assert error == pytest.approx(3, abs=0.5)


def test_missing_corner_fails(tmp_path):
    write_words(tmp_path / "dc" / "tt", [f"kb_word known 0.27 {word_for(0.27)}",
                                         f"kb_word low -0.1 {word_for(-0.1)}"])
    with pytest.raises(FileNotFoundError):
        plots.corner_errors(tmp_path, "tt")


def test_spectrum_needs_its_header(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text("1,-3\n2,-100\n")
    with pytest.raises(ValueError):
        plots.read_spectrum(path)
    path.write_text("bin,dbfs\n")
    with pytest.raises(ValueError):
        plots.read_spectrum(path)
    path.write_text("bin,dbfs\n1,-3\n2,-100\n")
    bins, dbfs = plots.read_spectrum(path)
    assert list(bins) == [1, 2] and list(dbfs) == [-3, -100]
