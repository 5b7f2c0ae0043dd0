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
    "iref": "iref",
    "vref": "v(xtop.vref)",
    "vmid": "v(xtop.vmid)",
}

# pins driven by the control registers, and the band of the supply in
# which a pin counts as a logic level
PINS = {
    "gain": ["d0", "d1", "d2", "d3", "d4"],
    "slope": ["ts0", "ts1", "ts2", "ts3"],
    "centre": ["tc0", "tc1", "tc2", "tc3"],
}
LEVEL_BAND = 0.1
RESET_CODES = {"gain": 16, "slope": 8, "centre": 8}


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


def pin_codes(plot, at, vdd):
    """Codes that the pins hold at one time, and the pins that sit at
    neither logic level."""
    time = plot.data["time"]
    index = int(np.searchsorted(time, at))
    if index >= len(time):
        raise ValueError(f"no time point at {at:.3g} s")
    codes, unknown = {}, []
    for word, pins in PINS.items():
        code = 0
        for bit, pin in enumerate(pins):
            level = plot.data[f"v({pin})"][index] / vdd
            if level > 1.0 - LEVEL_BAND:
                code |= 1 << bit
            elif level >= LEVEL_BAND:
                unknown.append(pin)
        codes[word] = code
    return codes, unknown


def check_pins(plot, ramp, vdd):
    """Pin codes at the end of the ramp, after the trim load and in each
    code window; a pin at an unknown level or a wrong code fails."""
    tsig = ramp + STARTUP_WINDOW
    expected = [
        ("ramp_end", ramp, RESET_CODES),
        ("trim_loaded", tsig - CODE_WINDOW, RESET_CODES),
        ("code_0", tsig + 0.5 * CODE_WINDOW, dict(RESET_CODES, gain=0)),
        ("code_16", tsig + 1.5 * CODE_WINDOW, dict(RESET_CODES, gain=16)),
        ("code_31", tsig + 2.5 * CODE_WINDOW, dict(RESET_CODES, gain=31)),
    ]
    unknown_total, wrong = 0, []
    for name, at, codes in expected:
        read, unknown = pin_codes(plot, at, vdd)
        unknown_total += len(unknown)
        for word, code in read.items():
            print(f"{name}_{word} = {code}")
        if unknown:
            print(f"tran_post: {name}: pins {' '.join(unknown)} at an unknown level", file=sys.stderr)
        if read != codes:
            wrong.append(name)
    print(f"unknown_pins = {unknown_total}")
    if unknown_total or wrong:
        raise ValueError(f"pin codes differ from the loads at {' '.join(wrong) or 'no window'}, "
                         f"{unknown_total} pin readings at an unknown level")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    ramp = float(os.environ["SIGNOFF_RAMP_US"]) * 1e-6
    op = raw.read(folder / "op.raw")[0]
    plot = raw.read(folder / "tran.raw")[0]
    time = plot.data["time"]
    iout = plot.data["i(vil)"]

    check_pins(plot, ramp, float(os.environ["SIGNOFF_VDD"]))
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
