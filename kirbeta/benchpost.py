import os
import sys
from pathlib import Path

import numpy as np

from kirbeta.measure import read_wrdata, settle_time

# STARTUP
RAMP_END = 10e-6      # s, end of the supply ramp
LOOP_START = 10.8e-6  # s, first decision cycle after reset
PERIOD = 0.8e-6       # s, clock
CYCLES = 25           # a conversion
EARLY = 20e-9         # s, read before the rising edge, at the end of phi2
BANDS = {"ocm": 5e-3, "icm": 10e-3, "vb1": 16e-3}  # V


def cycle_reads(start, stop):
    """Read times at the end of phi2 from start to stop, with the decision cycle (1 to 24) of each.

    The sample cycles are left out. Reads before LOOP_START fall in reset, where node i follows
    the input, and are compared as cycle 1.
    """
    edges = np.arange(PERIOD / 2, stop + PERIOD / 2, PERIOD)
    edges = edges[(edges - EARLY > start) & (edges <= stop + PERIOD / 4)]
    count = np.round((edges - LOOP_START) / PERIOD).astype(int)
    cycle = np.where(count > 0, (count - 1) % CYCLES + 1, 1)
    keep = cycle != CYCLES
    return edges[keep] - EARLY, cycle[keep]


def startup(folder):
    """Time from the end of the ramp until every read stays within its band of the last conversion.

    The loop is periodic: Vb1 rises while the sample cycle leaves it unloaded and node i's common
    mode follows the decisions, so each read is compared with the read of the same cycle in the
    last conversion of the record, which has the same input.
    """
    data = read_wrdata(folder / "startup.dat", single_scale=True)
    if data.names != list(BANDS):
        raise ValueError(f"startup.dat holds {data.names}, expected {list(BANDS)}")
    time = data.scale
    last_start = LOOP_START + (CYCLES - 1) * PERIOD
    if time[-1] < last_start + CYCLES * PERIOD:
        raise ValueError(f"startup.dat ends at {time[-1]:.3g} s, before the second conversion has run")
    reads, cycle = cycle_reads(RAMP_END - PERIOD, last_start + CYCLES * PERIOD)
    last = reads > last_start
    if sorted(cycle[last]) != list(range(1, CYCLES)):
        raise ValueError("the last conversion of startup.dat does not hold every decision cycle")
    settle = {}
    for name, values in zip(data.names, data.vectors):
        samples = np.interp(reads, time, values)
        steady = dict(zip(cycle[last], samples[last]))
        deviation = np.abs(samples - np.array([steady[k] for k in cycle]))
        if deviation[~last][-1] > BANDS[name]:
            raise ValueError(f"{name} is {deviation[~last][-1] * 1e3:.1f} mV from the last conversion at the end of "
                             f"the first, outside its {BANDS[name] * 1e3:g} mV band: no settled state in the record")
        settle[name] = settle_time(reads, deviation, RAMP_END, BANDS[name])
        print(f"{name}: {samples[last].min():.4f} to {samples[last].max():.4f} V in the last conversion, "
              f"inside {BANDS[name] * 1e3:g} mV of it from {settle[name] * 1e6:.3g} us after the ramp")
    print(f"settle_us = {max(settle.values()) * 1e6:.4g}")


BENCHES = {"startup": startup}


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
