#!/usr/bin/env python3
import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kirbeta.measure import read_wrdata

OUTPUT = ROOT / "build" / "gmid"
RUN = OUTPUT / "run"

DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}  # polarity
CORNERS = {"tt": (27, "mos_tt"), "ss": (0, "mos_ss"), "ff": (85, "mos_ff")}
LENGTHS_UM = (0.13, 0.5, 1, 2, 5)
WIDTH_UM = 1.0
VDS = 0.3
VGS_MAX = 1.2
VGS_STEP = 0.005
TARGETS = (15, 20)
COLUMNS = ("L_um", "vgs", "id_per_um", "gm_over_id", "gm_over_gds", "ft", "vth")
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")


def deck(device, corner, pdk_root):
    temp, section = CORNERS[corner]
    sign = DEVICES[device]
    junction = WIDTH_UM * 0.34
    perimeter = 2 * (WIDTH_UM + 0.34)
    lines = [
        f"* gm/ID sweep {device} {corner}",
        f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {section}",
        f".temp {temp}",
        "vg g 0 0",
        f"vd d 0 {sign * VDS}",
    ]
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(
            f"xm{index} d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1"
            f" as={junction:.4f}p ad={junction:.4f}p ps={perimeter:.4f}u pd={perimeter:.4f}u"
        )
    saves = " ".join(
        f"@n.xm{index}.n{device}[{quantity}]" for index in range(1, len(LENGTHS_UM) + 1) for quantity in QUANTITIES
    )
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saves}",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        f"wrdata {device}_{corner}.dat {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(device, corner, pdk_root, environment):
    name = f"{device}_{corner}"
    (RUN / f"{name}.sp").write_text(deck(device, corner, pdk_root))
    data = RUN / f"{name}.dat"
    if data.exists():
        data.unlink()
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=RUN, env=environment, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    (RUN / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode}): {errors[:3]}; see {RUN / name}.log")
    return read_wrdata(data, single_scale=True)


def tables(device, data):
    """One row a bias point and length, magnitudes for the PMOS."""
    expected = [f"@n.xm{i}.n{device}[{q}]" for i in range(1, len(LENGTHS_UM) + 1) for q in QUANTITIES]
    if data.names != expected:
        raise RuntimeError(f"unexpected vectors in the {device} sweep: {data.names}")
    vgs = np.abs(data.scale)
    if vgs.size < 100:
        raise RuntimeError(f"{device} sweep has only {vgs.size} points")
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        values = dict(zip(QUANTITIES, data.vectors[index * len(QUANTITIES):(index + 1) * len(QUANTITIES)]))
        ids = np.abs(values["ids"])
        gm, gds = np.abs(values["gm"]), np.abs(values["gds"])

        # ft takes the overlaps into Cgg, because PSP's cgg is the intrinsic part only.
        cgg = np.abs(values["cgg"]) + np.abs(values["cgsol"]) + np.abs(values["cgdol"])
        if np.any(ids <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise RuntimeError(f"{device} L={length}u: zero current, gds or Cgg in the sweep")
        check_gm(device, length, vgs, ids, gm)
        for k in range(vgs.size):
            rows.append((length, vgs[k], ids[k] / WIDTH_UM, gm[k] / ids[k], gm[k] / gds[k],
                         gm[k] / (2 * np.pi * cgg[k]), abs(values["vth"][k])))
    return rows


def check_gm(device, length, vgs, ids, gm):
    # The model's gm must match the slope of its own sweep wherever the device conducts. The
    # sweep's end points have only one-sided differences and are left out.
    slope = np.gradient(ids, vgs)
    ratio = gm / ids
    region = (ids / WIDTH_UM > 1e-9) & (ratio > 3) & (ratio < 25)
    region[[0, -1]] = False
    if not np.any(region):
        raise RuntimeError(f"{device} L={length}u: no bias point to check gm on")
    error = np.max(np.abs(slope[region] / gm[region] - 1))
    if error > 0.05:
        raise RuntimeError(f"{device} L={length}u: gm differs from dId/dVgs by {error:.1%}")


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[0]:g}", f"{row[1]:.4f}"] + [f"{value:.6e}" for value in row[2:]])


def crossing(vgs, ids, ratio, target):
    """Vgs and current density where gm/ID falls through target above its peak; None if it never does."""
    peak = int(np.argmax(ratio))
    below = np.flatnonzero(ratio[peak:] < target)
    if ratio[peak] < target or below.size == 0:
        return None
    k = peak + below[0]
    fraction = (ratio[k - 1] - target) / (ratio[k - 1] - ratio[k])
    return (vgs[k - 1] + fraction * (vgs[k] - vgs[k - 1]),
            float(np.exp(np.log(ids[k - 1]) + fraction * (np.log(ids[k]) - np.log(ids[k - 1])))))


def summary(device, corner, rows):
    table = np.array(rows)
    lines = []
    for length in LENGTHS_UM:
        part = table[table[:, 0] == length]
        fields = []
        for target in TARGETS:
            point = crossing(part[:, 1], part[:, 2], part[:, 3], target)
            if point is None:
                fields.append(f"gm/ID {target}: not reached (peak {part[:, 3].max():.1f})")
            else:
                fields.append(f"gm/ID {target}: vgs {point[0]:.3f} V, {point[1]:.3g} A/um")
        lines.append(f"{device} {corner} L {length:g} um  " + "  ".join(fields))
    return lines


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("gmid: PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        sys.exit(f"gmid: {spiceinit} not found")
    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice not found")

    RUN.mkdir(parents=True, exist_ok=True)
    for stale in OUTPUT.glob("*.csv"):
        stale.unlink()
    shutil.copy(spiceinit, RUN / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")

    report = []
    try:
        for device in DEVICES:
            for corner in CORNERS:
                rows = tables(device, simulate(device, corner, pdk_root, environment))
                if not rows:
                    raise RuntimeError(f"{device} {corner}: empty table")
                path = OUTPUT / f"{device}_{corner}.csv"
                write_csv(path, rows)
                report += summary(device, corner, rows)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"gmid: {error}")

    print("\n".join(report))


if __name__ == "__main__":
    main()
