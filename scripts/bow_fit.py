#!/usr/bin/env python3
# =============================================================================
# bow_fit.py   The trim's bow against the part's own curvature
# =============================================================================
# Runs the code16 bench at 27 C and 1.2 V at the three corners, on the
# nominal part and the samples of a draw of its own (seed 2, not the draw of
# the sign-off rows), replays each part's trim from its logged measurements,
# and fits the bow at TC = 8 against the range's change per TC code.
# Writes doc/bow_fit.txt.

import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))
from hamvari import record, trim  # noqa: E402

CONFIG  = "signoff/hamvari.toml"
CORNERS = ["tt_1v20_27c", "ss_1v08_m40c", "ff_1v32_105c"]
SAMPLES = 12
SEED    = 2
JOBS    = 3
GAIN    = re.compile(r"^result gain(0|31) = (\S+)", re.M)
FIGURE  = re.compile(r"^(\w+) = (\S+)$", re.M)


def run(corner):
    out = pathlib.Path("build/bow_fit") / corner
    command = ["signoff", "sim", CONFIG, "code16", "--corner", corner,
               "--at", "temp=27", "--at", "vdd=1.2", "--samples", str(SAMPLES),
               "--seed", str(SEED), "-j", str(JOBS), "--out", str(out)]
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True), out


def replay(folder):
    """The codes each measurement of the logged trim was taken at, with its gains."""
    found = GAIN.findall((folder / "trim.log").read_text())
    gains = [float(value) for _, value in found]
    if len(gains) % 2 or [name for name, _ in found[0::2]] != ["0"] * (len(gains) // 2):
        raise SystemExit(f"bow_fit: unreadable measurements in {folder}/trim.log")
    pairs = list(zip(gains[0::2], gains[1::2]))
    calls = []

    def measure(ts, tc):
        if len(calls) == len(pairs):
            raise SystemExit(f"bow_fit: {folder} logged fewer measurements than the trim takes")
        calls.append((ts, tc))
        return pairs[len(calls) - 1]

    final = trim.procedure(measure)
    if len(calls) != len(pairs):
        raise SystemExit(f"bow_fit: {folder} logged more measurements than the trim takes")
    return final, list(zip(calls, pairs))


def point(folder):
    """Curvature and bow at TC = 8 of one trimmed part."""
    figures = dict(FIGURE.findall((folder / "command.log").read_text()))
    for name in ("trim_tc", "gain_db"):
        if name not in figures:
            raise SystemExit(f"bow_fit: {folder}/command.log has no {name}")
    final, steps = replay(folder)
    if final.tc != int(figures["trim_tc"]):
        raise SystemExit(f"bow_fit: {folder}: the replayed TC {final.tc} is not the "
                         f"bench's {figures['trim_tc']}")
    (_, before), ((_, probe), after) = steps[-2], steps[-1]
    _, curve = trim.bow_from_curve(before, after, probe)
    chord_step = (trim.line16(*after) - trim.line16(*before)) / (probe - trim.CODE_MID)
    chord = trim.line16(*after) + (final.tc - probe) * chord_step
    bow = float(figures["gain_db"]) - chord
    return curve, bow + trim.BOW_PER_TC * (final.tc - trim.CODE_MID), float(figures["gain_db"])


def main():
    run_of = record.stamp("bow_fit")
    runs = [(corner, *run(corner)) for corner in CORNERS]
    rows = []
    for corner, process, out in runs:
        log = process.communicate()[0]
        folders = sorted((out / "spec" / "code16").iterdir())
        if process.returncode != 0 or len(folders) != SAMPLES + 1:
            raise SystemExit(f"bow_fit: {corner} gave {len(folders)} of {SAMPLES + 1} parts\n{log}")
        for folder in folders:
            rows.append((corner, folder.name.rpartition("vdd_1.2")[2].lstrip("_") or "nominal",
                         *point(folder)))

    curve = np.array([row[2] for row in rows])
    bow = np.array([row[3] for row in rows])
    design = np.vstack([np.ones_like(curve), -curve]).T
    (flat, per_curve), *_ = np.linalg.lstsq(design, bow, rcond=None)
    residual = bow - design @ np.array([flat, per_curve])
    fixed = bow - trim.BOW_DB

    lines = [f"{'corner':<14}{'part':<14}{'curve dB/dB':>12}{'bow8 dB':>9}{'code16 dB':>10}"
             f"{'fit error':>10}"]
    for (corner, part, c, b, g), e in zip(rows, residual):
        lines.append(f"{corner:<14}{part:<14}{c:>12.4f}{b:>9.3f}{g:>10.3f}{e:>10.3f}")
    lines.append("")
    lines.append(f"fit: bow8 = {flat:.4f} - {per_curve:.3f} x curve over {len(rows)} parts; "
                 f"trim.py holds BOW_FLAT = {trim.BOW_FLAT}, BOW_PER_CURVE = {trim.BOW_PER_CURVE}")
    lines.append(f"rms error of the fit {np.sqrt(np.mean(residual ** 2)):.3f} dB, largest "
                 f"{np.max(np.abs(residual)):.3f} dB; of the fixed bow {trim.BOW_DB} dB "
                 f"{np.sqrt(np.mean(fixed ** 2)):.3f} dB, largest {np.max(np.abs(fixed)):.3f} dB")
    for corner in CORNERS:
        mean_fixed = np.mean([f for row, f in zip(rows, fixed) if row[0] == corner])
        mean_fit = np.mean([e for row, e in zip(rows, residual) if row[0] == corner])
        lines.append(f"{corner}: mean error of the fixed bow {mean_fixed:+.3f} dB, of the fit "
                     f"{mean_fit:+.3f} dB")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    pathlib.Path("doc/bow_fit.txt").write_text(
        f"The trim's bow against the part's curvature, from `make bow-fit` on\n{run_of},\n"
        f"drawn cells extracted.  The code16 bench trims each part at 27 C and 1.2 V and\n"
        f"reads code 16 there, on the nominal part and {SAMPLES} samples of the draw of seed\n"
        f"{SEED} at each corner.  curve is the range's change over the chord's shift at\n"
        "code 16 between the trim's measurements at TC = 8 and at its centre guess; bow8\n"
        "is code 16 less the chord through codes 0 and 31 at the final codes, referred\n"
        "to TC = 8, with the chord at the final TC carried from the guess by the part's\n"
        "own step.  fit error is bow8 less the fitted line.\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
