import os
import sys
from pathlib import Path

import numpy as np

from kirbeta.measure import read_wrdata, settle_time

# STARTUP
RAMP_END = 10e-6     # s, end of the supply ramp
FIRST_SAMPLE = 30e-6  # s, sample cycle of the second conversion
PERIOD = 0.8e-6      # s, clock
CYCLES = 25          # a conversion
EARLY = 20e-9        # s, read before the rising edge, at the end of phi2
BANDS = {"ocm": 5e-3, "icm": 10e-3, "vb1": 16e-3}  # V


def cycle_ends(start, stop):
    """End of phi2 in every clock cycle from start to stop, leaving out each sample cycle.

    Cycles of the first conversion and of reset are all kept: in reset node i follows the
    input, which is off the loop's level, and counts as not settled.
    """
    edges = np.arange(PERIOD / 2, stop + PERIOD / 2, PERIOD)
    edges = edges[(edges - EARLY > start) & (edges <= stop)]
    cycle = np.round((edges - FIRST_SAMPLE) / PERIOD).astype(int) - 1
    keep = (edges <= FIRST_SAMPLE) | (cycle % CYCLES != 0)
    return edges[keep] - EARLY


def startup(folder):
    data = read_wrdata(folder / "startup.dat", single_scale=True)
    if data.names != list(BANDS):
        raise ValueError(f"startup.dat holds {data.names}, expected {list(BANDS)}")
    time = data.scale
    if time[-1] < FIRST_SAMPLE + CYCLES * PERIOD:
        raise ValueError(f"startup.dat ends at {time[-1]:.3g} s, before the second conversion has run")
    reads = cycle_ends(RAMP_END - PERIOD, time[-1])
    settle = {}
    for name, values in zip(data.names, data.vectors):
        samples = np.interp(reads, time, values)
        settle[name] = settle_time(reads, samples, RAMP_END, BANDS[name])
        print(f"{name}: final {samples[-1]:.4f} V, inside {BANDS[name] * 1e3:g} mV "
              f"from {settle[name] * 1e6:.3g} us after the ramp")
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
