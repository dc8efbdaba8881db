import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from kirbeta.estimate import estimate_beta, estimate_with_offset
from kirbeta.loop import DESIGN, FRAME_BITS, LSB, decode, parse_bits

WORDS_FILE = "words.txt"
KNOWN_NAME = "known"
MINUS_NAME = "known_minus"  # the known input with vinp and vinn swapped
CAP_NAMES = ("ch", "cs", "cf", "cp", "cs_par", "inject")
LOOP_NAMES = CAP_NAMES + ("g_in",)
NAME_PATTERN = re.compile(r"[A-Za-z0-9_]+")


@dataclass
class Word:
    name: str
    vin: float
    bits: str


@dataclass
class Words:
    words: list = field(default_factory=list)
    vr: float = None
    caps: dict = field(default_factory=dict)


@dataclass
class Decoded:
    name: str
    vin: float
    decoded: float
    error_lsb: float
    bits: str = ""


def _number(text, line_number, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"line {line_number}: not a number {text!r}: {line!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"line {line_number}: not a finite number {text!r}: {line!r}")
    return value


def read_words(path):
    """Parse a words.txt; every line that is not blank must be a kb_word, kb_vr, kb_cap or kb_loop line.

    kb_cap sets a capacitor of the loop model, kb_loop any of its constants (capacitors and g_in).
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} not found")
    result = Words()
    names = set()
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0]

        if key == "kb_word" and len(fields) == 4:
            name, vin, bits = fields[1], _number(fields[2], line_number, line), fields[3]
            if not NAME_PATTERN.fullmatch(name):
                raise ValueError(f"line {line_number}: bad word name {name!r}")
            if name in names:
                raise ValueError(f"line {line_number}: word {name!r} given twice")
            try:
                parse_bits(bits, FRAME_BITS)
            except ValueError as error:
                raise ValueError(f"line {line_number}: word {name!r}: {error}") from None
            names.add(name)
            result.words.append(Word(name, vin, bits))

        elif key == "kb_vr" and len(fields) == 2:
            if result.vr is not None:
                raise ValueError(f"line {line_number}: kb_vr given twice")
            result.vr = _number(fields[1], line_number, line)

        elif key in ("kb_cap", "kb_loop") and len(fields) == 3:
            name = fields[1]
            allowed = CAP_NAMES if key == "kb_cap" else LOOP_NAMES
            if name not in allowed:
                raise ValueError(f"line {line_number}: unknown loop constant {name!r}, expected one of {allowed}")
            if name in result.caps:
                raise ValueError(f"line {line_number}: loop constant {name!r} given twice")
            result.caps[name] = _number(fields[2], line_number, line)

        else:
            raise ValueError(f"line {line_number}: cannot parse {line!r}")
    return result


def loop_model(words):
    settings = dict(words.caps)
    if words.vr is not None:
        settings["vr"] = words.vr
    return replace(DESIGN, **settings)


def evaluate(words):
    """Estimate beta from the known word and decode every other word with it."""
    model = loop_model(words)
    known = [word for word in words.words if word.name == KNOWN_NAME]
    if not known:
        raise ValueError(f"no word named {KNOWN_NAME!r}")
    others = [word for word in words.words if word.name not in (KNOWN_NAME, MINUS_NAME)]
    if not others:
        raise ValueError("no word to decode besides the known input")

    beta = estimate_beta(known[0].bits, known=known[0].vin, model=model).beta
    decoded = []
    for word in others:
        value = decode(word.bits, beta, model)
        decoded.append(Decoded(word.name, word.vin, value, abs(value - word.vin) / LSB, word.bits))
    return beta, decoded


def evaluate_pair(words):
    """The tester's procedure: beta and offset from the known input and its swap, then every other word."""
    model = loop_model(words)
    named = {word.name: word for word in words.words}
    if KNOWN_NAME not in named or MINUS_NAME not in named:
        raise ValueError(f"the tester's procedure needs words {KNOWN_NAME!r} and {MINUS_NAME!r}")
    plus, minus = named[KNOWN_NAME], named[MINUS_NAME]
    if plus.vin <= 0 or minus.vin != -plus.vin:
        raise ValueError(f"{MINUS_NAME!r} must be the negative of {KNOWN_NAME!r}, got {plus.vin} and {minus.vin}")
    estimate = estimate_with_offset(plus.bits, minus.bits, known=plus.vin, model=model)
    decoded = []
    for word in words.words:
        if word.name in (KNOWN_NAME, MINUS_NAME):
            continue
        value = decode(word.bits, estimate.beta, model) - estimate.offset
        decoded.append(Decoded(word.name, word.vin, value, abs(value - word.vin) / LSB, word.bits))
    if not decoded:
        raise ValueError("no word to decode besides the known inputs")
    return estimate, decoded


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("kirbeta.post: SIGNOFF_DIR is not set")
    try:
        words = read_words(Path(folder) / WORDS_FILE)
        beta, decoded = evaluate(words)
    except ValueError as error:
        sys.exit(f"kirbeta.post: {error}")

    known = next(word for word in words.words if word.name == KNOWN_NAME)
    print(f"word {KNOWN_NAME} vin {known.vin:.6g} bits {known.bits}")
    for item in decoded:
        print(f"word {item.name} vin {item.vin:.6g} bits {item.bits} decoded {item.decoded:.6f} error {item.error_lsb:.3f} LSB")
    print(f"beta = {beta:.6f}")
    print(f"error_lsb = {max(item.error_lsb for item in decoded):.4f}")

    if any(word.name == MINUS_NAME for word in words.words):
        try:
            estimate, paired = evaluate_pair(words)
        except ValueError as error:
            sys.exit(f"kirbeta.post: {error}")
        for item in paired:
            print(f"word {item.name} tester procedure decoded {item.decoded:.6f} error {item.error_lsb:.3f} LSB")
        print(f"beta_pair = {estimate.beta:.6f}")
        print(f"offset_mv = {estimate.offset * 1e3:.4f}")
        print(f"error_pair_lsb = {max(item.error_lsb for item in paired):.4f}")


if __name__ == "__main__":
    main()
