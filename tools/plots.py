"""Datasheet plots from the run folders of a sign-off run.

    python3 tools/plots.py RUNS [--out doc]

RUNS is the spec folder of `signoff run` or `signoff sim` (for example
build/signoff/kirbeta/spec). The DC error plot decodes the words of the dc and conv runs at
each corner with the beta of that run's own known input, as the rows do. The spectrum plot reads
the model bench's spectrum file at tt.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from kirbeta.loop import LSB  # noqa: E402
from kirbeta.post import WORDS_FILE, evaluate, read_words  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
DC_BENCHES = ("dc", "conv")
SPECTRUM_FILE = "spectrum.csv"
DPI = 100


def corner_errors(runs, corner):
    """Signed errors in LSB against the input, over the dc and conv words of one corner."""
    points = []
    for bench in DC_BENCHES:
        path = runs / bench / corner / WORDS_FILE
        if not path.is_file():
            raise FileNotFoundError(f"no words at {path}")
        beta, decoded = evaluate(read_words(path))
        points += [(item.vin, (item.decoded - item.vin) / LSB) for item in decoded]
    if not points:
        raise ValueError(f"no decoded word at {corner}")
    return sorted(points)


# DC ERROR
def dc_error_plot(runs, png):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for marker, corner in zip("osd", CORNERS):
        vin, error = np.array(corner_errors(runs, corner)).T
        axes.plot(vin, error, marker=marker, linestyle="-", label=corner)
    axes.axhline(2, color="grey", linewidth=0.8, linestyle="--")
    axes.axhline(-2, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("error (LSB of 10 bits)")
    axes.set_xlim(-0.3, 0.3)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# MODEL SPECTRUM
def read_spectrum(path):
    """Columns bin and dBFS; the first line names them."""
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:2] != ["bin", "dbfs"]:
        raise ValueError(f"{path}: expected a header 'bin,dbfs'")
    rows = [line.split(",") for line in lines[1:] if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no spectrum rows")
    data = np.array([[float(a), float(b)] for a, b, *_ in rows])
    return data[:, 0], data[:, 1]


def spectrum_plot(runs, png):
    path = runs / "model" / "tt" / SPECTRUM_FILE
    if not path.is_file():
        raise FileNotFoundError(f"no model spectrum at {path}")
    bins, dbfs = read_spectrum(path)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(bins, dbfs, linewidth=0.7)
    axes.set_xlabel("frequency bin")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 5)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--only", choices=("dc", "spectrum"))
    args = parser.parse_args()
    if args.only in (None, "dc"):
        dc_error_plot(args.runs, args.out / "dc_error.png")
    if args.only in (None, "spectrum"):
        spectrum_plot(args.runs, args.out / "model_spectrum.png")


if __name__ == "__main__":
    main()
