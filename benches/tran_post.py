#!/usr/bin/env python3
# =============================================================================
# tran_post.py   Start-up and code-step figures of the tran bench
# =============================================================================

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from hamvari import raw  # noqa: E402

SETTLE_BAND = 0.02
STARTUP_WINDOW = 25e-6
CODE_WINDOW = 3e-6
MEASURE_SPAN = 1e-6
# one probe on each self-biased loop
PROBES = {
    "iref": "i(@n.xtop.xcasc.xmls1.nsg13_lv_nmos[ids])",
    "vref": "v(xtop.vref)",
    "vmid": "v(xtop.vmid)",
}


def amplitude(time, current, start):
    stop = start + CODE_WINDOW
    window = (time >= stop - MEASURE_SPAN) & (time <= stop)
    if window.sum() < 50:
        raise ValueError(f"too few points in the window ending at {stop:.3g} s")
    return 0.5 * (current[window].max() - current[window].min())


def settling(time, value, target, ramp):
    """Time after the ramp from which the value stays within the band of
    the operating point's; the whole window when it never does."""
    if target <= 0 or not np.isfinite(target):
        raise ValueError(f"operating-point value is {target}")
    window = (time >= ramp) & (time < ramp + STARTUP_WINDOW)
    error = np.abs(value[window] / target - 1.0)
    outside = np.nonzero(error > SETTLE_BAND)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(error) - 1:
        return STARTUP_WINDOW
    return time[window][outside[-1] + 1] - ramp


def print_startup(op, plot, ramp, probes):
    """Print each probe's operating point and settling time, and the
    slowest of them, which is the start-up figure."""
    times = {}
    for name, probe in probes.items():
        target = op.data[probe][0]
        times[name] = settling(plot.data["time"], plot.data[probe], target, ramp)
        print(f"{name}_op = {target:.6g}")
        print(f"settle_{name}_us = {times[name] * 1e6:.3f}")
    print(f"settle_us = {max(times.values()) * 1e6:.3f}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    ramp = float(os.environ["SIGNOFF_RAMP_US"]) * 1e-6
    op = raw.read(folder / "op.raw")[0]
    plot = raw.read(folder / "tran.raw")[0]
    time = plot.data["time"]
    iout = plot.data["i(vil)"]

    print_startup(op, plot, ramp, PROBES)
    tsig = ramp + STARTUP_WINDOW

    # code steps
    a0 = amplitude(time, iout, tsig)
    a16 = amplitude(time, iout, tsig + CODE_WINDOW)
    a31 = amplitude(time, iout, tsig + 2 * CODE_WINDOW)
    step_low = 20 * np.log10(a16 / a0)
    step_high = 20 * np.log10(a31 / a16)
    print(f"range_db = {20 * np.log10(a31 / a0):.3f}")
    print(f"step_0_16_db = {step_low:.3f}")
    print(f"step_16_31_db = {step_high:.3f}")
    print(f"min_step_db = {min(step_low, step_high):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (raw.RawError, ValueError, KeyError) as failure:
        print(f"tran_post: {failure}", file=sys.stderr)
        sys.exit(1)
