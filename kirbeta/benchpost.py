import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kirbeta.measure import read_wrdata, settle_time

# STARTUP
PERIOD = 0.8e-6       # s, clock
CYCLES = 25           # a conversion
EARLY = 20e-9         # s, read before the rising edge, at the end of phi2
BANDS = {"ocm": 5e-3, "icm": 10e-3, "vb1": 16e-3}  # V
# After the settling vectors: the servo's output and capacitor nodes, the preset and driver enables,
# the servo-on product idleb*(vdd - preset), the margins (Vds - Vdsat) of XMpa, XMs2 and XMs4, and
# the supply.
COLUMNS = list(BANDS) + ["vsv", "vsz", "preset", "drv", "servo", "mpa", "ms2", "ms4", "supply"]
RESIDUE = (0.047, 0.407)  # V, node i's swept range in the bufgain bench
STEP_AFTER = 100e-9   # s, the step on vsv is read this long after preset falls
TURN_ON = 20e-9       # s, a driver's margin is read from this long after its enable rises


@dataclass(frozen=True)
class Timing:
    ramp_end: float    # s, end of the supply ramp
    loop_start: float  # s, first decision cycle after reset
    shown: int = 1     # conversions after the first (hidden) one; the last is the reference

    @property
    def last_start(self):
        """Start of the last conversion's sample cycle: the first has no sample after reset."""
        return self.loop_start + (CYCLES - 1) * PERIOD + (self.shown - 1) * CYCLES * PERIOD


TIMINGS = {
    "startup": Timing(ramp_end=10e-6, loop_start=10.8e-6),  # 10 us ramp, reset released at 10.6 us
    "startfast": Timing(ramp_end=0.5e-6, loop_start=1.2e-6, shown=2),  # 0.5 us ramp, one-cycle reset
}


def cycle_reads(start, stop, loop_start):
    """Read times at the end of phi2 from start to stop, with the decision cycle (1 to 24) of each.

    The sample cycles are left out. Reads before loop_start fall in reset, where node i follows
    the input, and are compared as cycle 1.
    """
    edges = np.arange(PERIOD / 2, stop + PERIOD / 2, PERIOD)
    edges = edges[(edges - EARLY > start) & (edges <= stop + PERIOD / 4)]
    count = np.round((edges - loop_start) / PERIOD).astype(int)
    cycle = np.where(count > 0, (count - 1) % CYCLES + 1, 1)
    keep = cycle != CYCLES
    return edges[keep] - EARLY, cycle[keep]


def on_after(time, enable, threshold, delay):
    """True where enable has been above threshold for at least delay."""
    high = enable > threshold
    rises = time[1:][high[1:] & ~high[:-1]]
    if high[0]:
        rises = np.concatenate(([time[0]], rises))
    since = np.full(time.shape, -np.inf)
    if rises.size:
        index = np.searchsorted(rises, time, side="right") - 1
        valid = index >= 0
        since[valid] = time[valid] - rises[index[valid]]
    return high & (since >= delay)


def driver_margin(time, columns, window, loop_start):
    """Least Vds - Vdsat of XMpa while the driver runs, and of XMs2 and XMs4 while the servo runs.

    The figure is read at the end of each phase (EARLY before every clock edge) in the window, where
    the device's enable is on; the least value anywhere from TURN_ON after the enable rises, phase
    edges' transients included, is returned beside it.
    """
    supply = columns["supply"]
    driving = on_after(time, columns["drv"] / supply, 0.5, TURN_ON)
    serving = on_after(time, columns["servo"] / supply ** 2, 0.5, TURN_ON)
    edges = np.arange(loop_start - PERIOD / 2, time[-1], PERIOD / 2) - EARLY
    edges = edges[(edges >= time[window][0]) & (edges <= time[window][-1])]
    index = np.clip(np.searchsorted(time, edges), 0, time.size - 1)
    ends = np.zeros(time.shape, dtype=bool)
    ends[index] = True
    ends &= window
    reads = {}
    for name, column, enabled in (("XMpa", "mpa", driving), ("XMs2", "ms2", serving), ("XMs4", "ms4", serving)):
        at_ends = ends & enabled
        anywhere = window & enabled
        if not at_ends.any():
            raise ValueError(f"{name} conducts at no phase end of the last conversion")
        reads[name] = (float(columns[column][at_ends].min()), float(columns[column][anywhere].min()))
    return reads


def preset_handover(time, columns, timing):
    """The servo's state where preset falls, and node i's common mode while preset is high."""
    supply = columns["supply"]
    high = columns["preset"] / supply > 0.5
    after = time > timing.loop_start
    falls = np.flatnonzero(after[1:] & high[:-1] & ~high[1:])
    if falls.size == 0:
        raise ValueError("preset never falls after reset")
    fall = time[falls[0] + 1]
    if fall + STEP_AFTER > time[-1]:
        raise ValueError("the record ends before the hand-over")

    def at(name, t):
        return float(np.interp(t, time, columns[name]))

    before = fall - 2 * EARLY
    during = (time >= timing.loop_start) & (time < fall)
    return {
        "fall": fall,
        "vsz_vsv": at("vsz", before) - at("vsv", before),
        "step": at("vsv", fall + STEP_AFTER) - at("vsv", before),
        "vb1": at("vb1", before),
        "icm": at("icm", before),
        "icm_low": float(columns["icm"][during].min()),
        "icm_high": float(columns["icm"][during].max()),
    }


def startup(folder, bench="startup"):
    """Time from the end of the ramp until every read stays within its band of the last conversion.

    The loop is periodic: Vb1 falls when the plates take it in phi1 and node i's common mode follows
    the decisions, so each read is compared with the read of the same cycle in the last conversion
    of the record, which has the same input. Also prints the preset hand-over and the least margin
    of the Vb1 driver and the servo's output devices over the last conversion.
    """
    timing = TIMINGS[bench]
    data = read_wrdata(folder / "startup.dat", single_scale=True)
    if data.names != COLUMNS:
        raise ValueError(f"startup.dat holds {data.names}, expected {COLUMNS}")
    time = data.scale
    columns = dict(zip(data.names, data.vectors))
    last_start = timing.last_start
    if time[-1] < last_start + CYCLES * PERIOD:
        raise ValueError(f"startup.dat ends at {time[-1]:.3g} s, before the last conversion has run")
    reads, cycle = cycle_reads(timing.ramp_end - PERIOD, last_start + CYCLES * PERIOD, timing.loop_start)
    last = reads > last_start
    if sorted(cycle[last]) != list(range(1, CYCLES)):
        raise ValueError("the last conversion of startup.dat does not hold every decision cycle")
    settle = {}
    for name in BANDS:
        values = columns[name]
        samples = np.interp(reads, time, values)
        steady = dict(zip(cycle[last], samples[last]))
        deviation = np.abs(samples - np.array([steady[k] for k in cycle]))
        if deviation[~last][-1] > BANDS[name]:
            raise ValueError(f"{name} is {deviation[~last][-1] * 1e3:.1f} mV from the last conversion at the end of "
                             f"the one before, outside its {BANDS[name] * 1e3:g} mV band: no settled state in the record")
        settle[name] = settle_time(reads, deviation, timing.ramp_end, BANDS[name])
        print(f"{name}: {samples[last].min():.4f} to {samples[last].max():.4f} V in the last conversion, "
              f"inside {BANDS[name] * 1e3:g} mV of it from {settle[name] * 1e6:.3g} us after the ramp")

    window = (time >= last_start) & (time <= last_start + CYCLES * PERIOD)
    vb1 = columns["vb1"][window]
    print(f"Vb1 over the last conversion: mean {vb1.mean():.4f} V, {vb1.min():.4f} to {vb1.max():.4f} V")
    hand = preset_handover(time, columns, timing)
    print(f"preset falls at {hand['fall'] * 1e6:.3f} us: vsz - vsv {hand['vsz_vsv'] * 1e3:.2f} mV, "
          f"step on vsv {hand['step'] * 1e3:.2f} mV in {STEP_AFTER * 1e9:g} ns, Vb1 {hand['vb1']:.4f} V "
          f"(last conversion's mean {vb1.mean():.4f} V), node i common mode {hand['icm']:.4f} V")
    inside = RESIDUE[0] <= hand["icm_low"] and hand["icm_high"] <= RESIDUE[1]
    print(f"node i common mode while preset is high: {hand['icm_low']:.4f} to {hand['icm_high']:.4f} V, "
          f"{'inside' if inside else 'OUTSIDE'} the residue range {RESIDUE[0]} to {RESIDUE[1]} V")
    margins = driver_margin(time, columns, window, timing.loop_start)
    print("least Vds - Vdsat over the last conversion at the phase ends where each device conducts "
          f"(and anywhere from {TURN_ON * 1e9:g} ns after its turn-on): "
          + ", ".join(f"{name} {ends * 1e3:.1f} mV ({anywhere * 1e3:.1f} mV)" for name, (ends, anywhere) in margins.items()))
    print(f"vb1_driver_margin_mv = {min(ends for ends, _ in margins.values()) * 1e3:.4g}")
    print(f"settle_us = {max(settle.values()) * 1e6:.4g}")


BENCHES = {"startup": lambda folder: startup(folder, "startup"),
           "startfast": lambda folder: startup(folder, "startfast")}




def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m kirbeta.benchpost {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](Path(folder))
    except ValueError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
