#!/usr/bin/env python3
# =============================================================================
# plots.py   Datasheet curves of the Hamvari macro
# =============================================================================

import pathlib
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from hamvari import raw  # noqa: E402

CONFIG = "signoff/hamvari.toml"
RUNS = ROOT / "build" / "signoff"
TEMPS = (-40, 27, 105)
GAIN_LINE = re.compile(r"gain_code(\d+)_db = (-?[0-9.]+)")


def simulate(bench, corner):
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"plots: {bench} at {corner} failed\n{done.stdout}{done.stderr}")


def gain_table(corner, temp):
    log = RUNS / "hamvari.sim.gainlaw" / "spec" / "gainlaw" / f"{corner}_temp_{temp}" / "command.log"
    table = {int(code): float(value) for code, value in GAIN_LINE.findall(log.read_text())}
    if sorted(table) != list(range(32)):
        raise SystemExit(f"plots: {log} does not hold all 32 codes")
    return np.array([table[code] for code in range(32)])


# -----------------------------------------------------------------------------
# Gain law
# -----------------------------------------------------------------------------

def plot_gain_law(corner):
    simulate("gainlaw", corner)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.0), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    codes = np.arange(32)
    for temp in TEMPS:
        gains = gain_table(corner, temp)
        fit = np.polyval(np.polyfit(codes, gains, 1), codes)
        top.plot(codes, gains, marker=".", label=f"{temp} C")
        bottom.plot(codes, gains - fit, marker=".")
    top.set_ylabel("gain (dB)")
    top.legend()
    top.grid(True)
    bottom.axhline(0.5, color="grey", linestyle="--")
    bottom.axhline(-0.5, color="grey", linestyle="--")
    bottom.set_ylabel("from line (dB)")
    bottom.set_xlabel("code")
    bottom.grid(True)
    top.set_title(f"Trimmed gain law, drawn cells extracted, {corner}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "gain_law.png", dpi=90)


# -----------------------------------------------------------------------------
# Frequency response
# -----------------------------------------------------------------------------

def plot_response(corner):
    simulate("ac", corner)
    figure, axis = plt.subplots(figsize=(5.5, 3.5))
    for temp in (-40, 105):
        folder = RUNS / "hamvari.sim.ac" / "spec" / "ac" / f"{corner}_temp_{temp}"
        for code in (0, 31):
            plot = raw.read(folder / f"ac{code}.raw")[0]
            freq = np.real(plot.data["frequency"])
            gain = 20 * np.log10(np.abs(plot.data["i(vil)"]))
            axis.semilogx(freq, gain, label=f"code {code}, {temp} C")
    axis.set_xlim(1e6, 1e10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("current gain (dB)")
    axis.set_title(f"Gain against frequency, drawn cells extracted, {corner}", fontsize="medium")
    axis.grid(True, which="both")
    axis.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ac_response.png", dpi=90)


def main():
    plot_gain_law("tt_1v20_27c")
    plot_response("ss_1v08_m40c")
    return 0


if __name__ == "__main__":
    sys.exit(main())
