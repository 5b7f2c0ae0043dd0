#!/usr/bin/env python3
# =============================================================================
# ref_startup_post.py   Start-up figures of the reference alone
# =============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from hamvari import raw  # noqa: E402
from tran_post import settling  # noqa: E402

PROBES = ["v(vbn)", "v(vbc)", "v(vref)"]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    ramp = float(os.environ["SIGNOFF_RAMP_US"]) * 1e-6
    op = raw.read(folder / "ref_op.raw")[0]
    plot = raw.read(folder / "ref_tran.raw")[0]
    time = plot.data["time"]
    times = {}
    for probe in PROBES:
        name = probe[2:-1]
        target = op.data[probe][0]
        times[name] = settling(time, plot.data[probe], target, ramp)
        print(f"{name}_op = {target:.6g}")
        print(f"settle_{name}_us = {times[name] * 1e6:.3f}")
    print(f"settle_us = {max(times.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (raw.RawError, ValueError, KeyError) as failure:
        print(f"ref_startup_post: {failure}", file=sys.stderr)
        sys.exit(1)
