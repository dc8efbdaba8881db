import os
import sys
from pathlib import Path

from kirbeta.measure import read_wrdata, settle_time

# STARTUP
RAMP_END = 10e-6     # s, end of the supply ramp
RESET_END = 39.9e-6  # s, the conversions start after this
BAND = 5e-3          # V


def startup(folder):
    data = read_wrdata(folder / "startup.dat", single_scale=True)
    if len(data.vectors) != 1:
        raise ValueError(f"startup.dat has {len(data.vectors)} vectors, expected the output common mode alone")
    time, common_mode = data.scale, data.vectors[0]
    if time[-1] < RESET_END:
        raise ValueError(f"startup.dat ends at {time[-1]:.3g} s, before the end of reset")
    held = time <= RESET_END
    settle = settle_time(time[held], common_mode[held], RAMP_END, BAND)
    print(f"output common mode at the end of reset: {common_mode[held][-1]:.4f} V")
    print(f"settle_us = {settle * 1e6:.4g}")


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
