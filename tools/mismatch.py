#!/usr/bin/env python3
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/kirbeta.toml"
BENCH = "dcpair"
SAMPLES = 10
OUT = ROOT / "build" / "mismatch"
RECORD = ROOT / "doc" / "mismatch.md"
FIGURES = ("beta", "error_lsb", "beta_pair", "offset_mv", "error_pair_lsb")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
SEED = re.compile(r"^\.option seed=(\d+)\b", re.MULTILINE)


def sample_figures(folder):
    values = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"{folder}: no {', '.join(missing)} in run.log")
    seed = SEED.search((folder / "run.sp").read_text())
    if not seed:
        raise ValueError(f"{folder}: no seed option in run.sp")
    values["seed"] = int(seed.group(1))
    return values


def main():
    cores = sys.argv[1] if len(sys.argv) > 1 else "2"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", str(SAMPLES),
               "-j", cores, "--out", str(OUT.relative_to(ROOT))]
    started = datetime.date.today().isoformat()
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        sys.exit(f"mismatch: {' '.join(command)} ended with {result.returncode}")

    folders = sorted((OUT / "spec" / BENCH).glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if len(folders) != SAMPLES:
        sys.exit(f"mismatch: {len(folders)} sample folders, expected {SAMPLES}")
    try:
        rows = [sample_figures(folder) for folder in folders]
    except ValueError as error:
        sys.exit(f"mismatch: {error}")

    lines = [
        "# Mismatch of the DC error",
        "",
        "Written by `tools/mismatch.py` (`make mismatch`); do not edit by hand.",
        "",
        f"We ran `{' '.join(command[:-2])}` on {started}, schematic, tt. Each sample is one fixed-seed",
        "mismatch draw of the whole converter (the `dcpair` testbench). The one-point procedure",
        "estimates beta from the +0.27 V known input alone, as the dc_error row does. The tester's",
        "procedure converts +0.27 V and -0.27 V (inputs swapped) and stores beta and an input offset.",
        "The error is the worst of the three DC inputs (-0.25, 0.01 and 0.2 V) in LSB of 10 bits.",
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
    mean = sum(offsets) / len(offsets)
    sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
    lines += [
        "",
        f"Worst error over the {len(rows)} seeds: {worst_one:.2f} LSB one-point, {worst_pair:.2f} LSB with the "
        f"tester's procedure. Input offset: mean {mean:.2f} mV, sigma {sigma:.2f} mV.",
        "",
    ]
    RECORD.write_text("\n".join(lines))
    print(f"wrote {RECORD.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
