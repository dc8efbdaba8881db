#!/usr/bin/env python3
"""make mismatch: the dcpair testbench at tt with fixed mismatch seeds, recorded in doc/mismatch.md.

The words of each sample are decoded here, from the sample's words.txt, with the loop constants that
benches/dcpair.sp holds now. `--decode` decodes the words of the last run again without simulating,
after the constants have been refitted; the record then names the constants and the run's date.
"""
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/kirbeta.toml"
BENCH = "dcpair"
DECK = ROOT / "benches" / "dcpair.sp"
SAMPLES = 10
OUT = ROOT / "build" / "mismatch"
DECODED = OUT / "decoded"
RECORD = ROOT / "doc" / "mismatch.md"
FIGURES = ("beta", "error_lsb", "beta_pair", "offset_mv", "error_pair_lsb")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
SEED = re.compile(r"^\.option seed=(\d+)\b", re.MULTILINE)
DECK_LOOP = re.compile(r'^echo "(kb_loop \w+ \S+)" >> words\.txt\s*$', re.MULTILINE)


def deck_constants():
    constants = DECK_LOOP.findall(DECK.read_text())
    if not constants:
        raise ValueError(f"{DECK.relative_to(ROOT)}: no kb_loop line")
    return constants


def decode(folder, constants):
    """Decode one sample's words with the deck's loop constants; its figures and seed."""
    words = folder / "words.txt"
    if not words.is_file():
        raise ValueError(f"{folder}: no words.txt (the simulation gave no words)")
    kept = [line for line in words.read_text().splitlines() if not line.startswith("kb_loop ")]
    target = DECODED / folder.name
    target.mkdir(parents=True, exist_ok=True)
    (target / "words.txt").write_text("\n".join(kept + constants) + "\n")
    result = subprocess.run([sys.executable, "-m", "kirbeta.post"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(target), "PYTHONPATH": str(ROOT)})
    (target / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"{folder}: kirbeta.post ended with {result.returncode}: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"{folder}: kirbeta.post printed no {', '.join(missing)}")
    seed = SEED.search((folder / "run.sp").read_text())
    if not seed:
        raise ValueError(f"{folder}: no seed option in run.sp")
    values["seed"] = int(seed.group(1))
    return values


def main():
    args = sys.argv[1:]
    simulate = "--decode" not in args
    cores = next((arg for arg in args if arg != "--decode"), "2")
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", str(SAMPLES),
               "-j", cores, "--out", str(OUT.relative_to(ROOT))]
    if simulate:
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode not in (0, 1):  # 1: a row missed, and the words are there to decode
            sys.exit(f"mismatch: {' '.join(command)} ended with {result.returncode}")

    folders = sorted((OUT / "spec" / BENCH).glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if len(folders) != SAMPLES:
        sys.exit(f"mismatch: {len(folders)} sample folders, expected {SAMPLES}")
    try:
        constants = deck_constants()
        rows = [decode(folder, constants) for folder in folders]
    except ValueError as error:
        sys.exit(f"mismatch: {error}")
    simulated = datetime.date.fromtimestamp(min((folder / "run.log").stat().st_mtime for folder in folders))
    decoded = datetime.date.today()

    lines = [
        "# Mismatch of the DC error",
        "",
        "Written by `tools/mismatch.py` (`make mismatch`); do not edit by hand.",
        "",
        f"We ran `{' '.join(command[:-4])}` (finished {simulated.isoformat()}) at tt, with the core",
        "(buffer and switched-capacitor array) extracted from its layout and the other blocks schematic,",
        "as `signoff/kirbeta.toml` builds the macro. Each sample is one fixed-seed mismatch draw of the",
        "whole converter (the `dcpair` testbench; MOS, resistor and MIM mismatch of the kit).",
        f"The words were decoded on {decoded.isoformat()} with the loop constants of `benches/dcpair.sp`:",
        "`" + "`, `".join(constants) + "`.",
        "",
        "The one-point procedure estimates beta from the +0.27 V known input alone, as the dc_error row",
        "does. The tester's procedure converts +0.27 V and -0.27 V (inputs swapped) and stores beta and",
        "an input offset. The error is the worst of the three DC inputs (-0.25, 0.01 and 0.2 V) in LSB of",
        "10 bits.",
        "",
        "| seed | beta (one-point) | worst error, one-point (LSB) | beta (tester) | offset (mV) | worst error, tester (LSB) |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['seed']} | {row['beta']:.4f} | {row['error_lsb']:.2f} | {row['beta_pair']:.4f} | "
                     f"{row['offset_mv']:.2f} | {row['error_pair_lsb']:.2f} |")
    worst_one = max(row["error_lsb"] for row in rows)
    worst_pair = max(row["error_pair_lsb"] for row in rows)
    offsets = [row["offset_mv"] for row in rows]
    betas = [row["beta"] for row in rows]
    mean = sum(offsets) / len(offsets)
    sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
    beta_mean = sum(betas) / len(betas)
    beta_sigma = (sum((value - beta_mean) ** 2 for value in betas) / (len(betas) - 1)) ** 0.5
    lines += [
        "",
        f"Worst error over the {len(rows)} seeds: {worst_one:.2f} LSB one-point, {worst_pair:.2f} LSB with the "
        f"tester's procedure. Input offset: mean {mean:.2f} mV, sigma {sigma:.2f} mV. Beta (one-point): "
        f"mean {beta_mean:.4f}, sigma {beta_sigma:.4f}.",
        "",
    ]
    RECORD.write_text("\n".join(lines))
    print(f"wrote {RECORD.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
