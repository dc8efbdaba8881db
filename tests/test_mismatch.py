import importlib.util
from dataclasses import replace
from pathlib import Path

import pytest

from kirbeta.loop import DESIGN, convert

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("mismatch", ROOT / "tools" / "mismatch.py")
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)

DIE = replace(DESIGN, cs_par=38e-15, inject=13e-15, g_in=1.002)
PAIR = [("known", 0.27), ("known_minus", -0.27), ("dc1", -0.25), ("dc2", 0.01), ("dc3", 0.2)]


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A deck with the die's constants and one sample whose words carry other constants."""
    deck = tmp_path / "dcpair.sp"
    deck.write_text('echo "kb_vr 0.32" > words.txt\n'
                    'echo "kb_loop cs_par 38e-15" >> words.txt\n'
                    'echo "kb_loop inject 13e-15" >> words.txt\n'
                    'echo "kb_loop g_in 1.002" >> words.txt\n')
    monkeypatch.setattr(mismatch, "DECK", deck)
    monkeypatch.setattr(mismatch, "DECODED", tmp_path / "decoded")
    sample = tmp_path / "tt_sample_1"
    sample.mkdir()
    (sample / "run.sp").write_text(".option seed=7 method=gear\n")
    lines = ["kb_vr 0.32", "kb_loop cs_par 60e-15", "kb_loop g_in 1.02"]
    lines += [f"kb_word {name} {vin} {convert(vin, gain=0.98, model=DIE)}" for name, vin in PAIR]
    (sample / "words.txt").write_text("\n".join(lines) + "\n")
    return sample


def test_words_decoded_with_the_deck_constants(tree):
    constants = mismatch.deck_constants()
    assert constants == ["kb_loop cs_par 38e-15", "kb_loop inject 13e-15", "kb_loop g_in 1.002"]
    values = mismatch.decode(tree, constants)
    assert values["seed"] == 7
    assert values["error_lsb"] < 0.05 and values["error_pair_lsb"] < 0.05
    assert abs(values["offset_mv"]) < 0.1


def test_words_with_their_own_constants_decode_worse(tree):
    values = mismatch.decode(tree, ["kb_loop cs_par 60e-15", "kb_loop g_in 1.02"])
    assert values["error_lsb"] > 0.2


def test_sample_without_words_fails(tree):
    (tree / "words.txt").unlink()
    with pytest.raises(ValueError, match="no words.txt"):
        mismatch.decode(tree, mismatch.deck_constants())


def test_sample_without_seed_fails(tree):
    (tree / "run.sp").write_text(".option method=gear\n")
    with pytest.raises(ValueError, match="no seed"):
        mismatch.decode(tree, mismatch.deck_constants())
