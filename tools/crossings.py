#!/usr/bin/env python3
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tools/crossings.toml"
BENCHES = ("bufgain", "stab", "switches", "bufsettle", "cmp", "clkgen")
CORNERS = ("ss_high_vdd", "ff_low_vdd", "ff_wcs_passives", "ss_bcs_passives")
OUT = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "crossings.md"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def printed_figures(log):
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def record(command, started, status):
    lines = [
        "# Crossings",
        "",
        "Written by `tools/crossings.py` (`make crossings`); do not edit by hand.",
        "",
        f"We ran `{' '.join(command[:-4])} --out build/crossings` on {started} ({status}), schematic",
        "with the extracted core. The corners cross the specification's ranges: slow transistors at",
        "1.32 V and 0 C, fast transistors at 1.08 V and 85 C, and the passives' worst and best cases",
        "against the opposite transistors (ff with wcs at 1.32 V and 85 C, ss with bcs at 1.08 V and",
        "0 C). A missing figure means that the bench printed none at that corner.",
        "",
        "## Rows",
        "",
    ]
    table = OUT / "spec" / "table.md"
    lines += table.read_text().splitlines() if table.is_file() else ["No row table was written."]
    for bench in BENCHES:
        lines += ["", f"## {bench}", ""]
        found = {}
        for corner in CORNERS:
            log = OUT / "spec" / bench / corner / "run.log"
            found[corner] = printed_figures(log) if log.is_file() else {}
        names = sorted({name for values in found.values() for name in values})
        if not names:
            lines.append("No figure was printed at any corner.")
            continue
        lines.append("| figure | " + " | ".join(CORNERS) + " |")
        lines.append("|---" * (len(CORNERS) + 1) + "|")
        for name in names:
            cells = [found[corner].get(name, "missing") for corner in CORNERS]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)}")


def main():
    cores = sys.argv[1] if len(sys.argv) > 1 else "2"
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", cores, "--out", str(OUT.relative_to(ROOT))]
    started = datetime.date.today().isoformat()
    result = subprocess.run(command, cwd=ROOT)
    status = "ended normally" if result.returncode == 0 else f"ended with status {result.returncode}"
    record(command, started, status)
    if result.returncode != 0:
        sys.exit(result.returncode)


if __name__ == "__main__":
    main()
