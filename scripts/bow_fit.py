#!/usr/bin/env python3
# =============================================================================
# bow_fit.py   The trim's bow against the part's own curvature
# =============================================================================
# Runs the code16 bench at 27 C and 1.2 V at the three corners of the lock
# and the four crossings of process and passives, on the nominal part at
# every pair of ICONST and input current from the ends and the middle of
# their windows, and on the samples of a draw of its own (seed 2, not the
# draw of the sign-off rows) at nominal ICONST and input current.  Each
# part's trim is replayed from its logged measurements, and the bow at
# TC = 8 is fitted against the range's change per TC code.  Writes
# doc/bow_fit.txt.

import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))
from hamvari import record, trim  # noqa: E402

CONFIG  = "scripts/crossings.toml"
CORNERS = ["tt_1v20_27c", "ss_1v08_m40c", "ff_1v32_105c",
           "ss_bcs_1v08_m40c", "ff_wcs_1v08_105c", "sf_1v20_27c", "fs_1v20_27c"]
ICONST  = (9e-6, 10e-6, 11e-6)
IIN     = (36e-6, 40e-6, 42e-6)
SAMPLES = 12
SEED    = 2
JOBS    = 8
GAIN    = re.compile(r"^result gain(0|31) = (\S+)", re.M)
FIGURE  = re.compile(r"^(\w+) = (\S+)$", re.M)
FOLDER  = re.compile(r"^(\w+?)_iconst_(\S+?)_iin_(\S+?)_temp_27(?:\.0)?_vdd_1\.2(?:_sample_(\d+))?$")


def run(name, iconst, iin, samples):
    """One signoff sim call over every corner at 27 C and 1.2 V."""
    out = pathlib.Path("build/bow_fit") / name
    command = ["signoff", "sim", CONFIG, "code16", "--corner", ",".join(CORNERS),
               "--at", "temp=27", "--at", "vdd=1.2",
               "--at", "iconst=" + ",".join(f"{value:g}" for value in iconst),
               "--at", "iin=" + ",".join(f"{value:g}" for value in iin),
               "--samples", str(samples), "--seed", str(SEED), "-j", str(JOBS),
               "--out", str(out)]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    folders = sorted((out / "spec" / "code16").iterdir()) if (out / "spec" / "code16").is_dir() \
        else []
    expected = len(CORNERS) * len(iconst) * len(iin) * (samples + 1)
    # signoff sim exits 1 for a missed row too, so the parts are counted
    if done.returncode not in (0, 1) or len(folders) != expected:
        raise SystemExit(f"bow_fit: {name} gave {len(folders)} of {expected} parts\n{done.stdout}")
    return folders


def label(folder):
    """Corner and part of a run folder."""
    match = FOLDER.match(folder.name)
    if not match:
        raise SystemExit(f"bow_fit: unexpected run folder {folder}")
    corner, iconst, iin, sample = match.groups()
    if sample:
        return corner, f"sample {sample}"
    return corner, f"{float(iconst) * 1e6:g} / {float(iin) * 1e6:g} uA"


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
    # the sample run repeats the nominal part at 10 and 40 uA, which the
    # nominal run already holds
    samples = [folder for folder in run("samples", ICONST[1:2], IIN[1:2], SAMPLES)
               if label(folder)[1].startswith("sample")]
    rows = [(*label(folder), *point(folder)) for folder in run("nominal", ICONST, IIN, 0) + samples]
    rows.sort(key=lambda row: (CORNERS.index(row[0]), row[1].startswith("sample"), row[1]))

    curve = np.array([row[2] for row in rows])
    bow = np.array([row[3] for row in rows])
    design = np.vstack([np.ones_like(curve), -curve]).T
    (flat, per_curve), *_ = np.linalg.lstsq(design, bow, rcond=None)
    residual = bow - design @ np.array([flat, per_curve])
    held = bow - (trim.BOW_FLAT - trim.BOW_PER_CURVE * curve)

    lines = [f"{'corner':<18}{'part':<16}{'curve dB/dB':>12}{'bow8 dB':>9}{'code16 dB':>10}"
             f"{'fit error':>10}"]
    for (corner, part, c, b, g), e in zip(rows, residual):
        lines.append(f"{corner:<18}{part:<16}{c:>12.4f}{b:>9.3f}{g:>10.3f}{e:>10.3f}")
    lines.append("")
    lines.append(f"fit: bow8 = {flat:.4f} - {per_curve:.3f} x curve over {len(rows)} parts; "
                 f"trim.py holds BOW_FLAT = {trim.BOW_FLAT}, BOW_PER_CURVE = {trim.BOW_PER_CURVE}")
    lines.append(f"rms error of the fit {np.sqrt(np.mean(residual ** 2)):.3f} dB, largest "
                 f"{np.max(np.abs(residual)):.3f} dB; of trim.py's line "
                 f"{np.sqrt(np.mean(held ** 2)):.3f} dB, largest {np.max(np.abs(held)):.3f} dB")
    for corner in CORNERS:
        mean_held = np.mean([h for row, h in zip(rows, held) if row[0] == corner])
        mean_fit = np.mean([e for row, e in zip(rows, residual) if row[0] == corner])
        lines.append(f"{corner}: mean error of trim.py's line {mean_held:+.3f} dB, of the fit "
                     f"{mean_fit:+.3f} dB")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    pathlib.Path("doc/bow_fit.txt").write_text(
        f"The trim's bow against the part's curvature, from `make bow-fit` on\n{run_of},\n"
        "drawn cells extracted.  The code16 bench trims each part at 27 C and 1.2 V and\n"
        "reads code 16 there, at the three corners of the lock and the four crossings,\n"
        "on the nominal part at ICONST of 9, 10 and 11 uA against input currents of 36,\n"
        "40 and 42 uA (part: ICONST / input current), and on "
        f"{SAMPLES} samples of the draw of\nseed {SEED} at 10 and 40 uA.  "
        "curve is the range's change over the chord's shift at code 16\nbetween the "
        "trim's measurements at TC = 8 and at its centre guess; bow8 is code 16 less\n"
        "the chord through codes 0 and 31 at the final codes, referred to TC = 8, with\n"
        "the chord at the final TC carried from the guess by the part's own step.  fit\n"
        "error is bow8 less the fitted line.  The error of trim.py's line is that of\n"
        "the constants the trim held in this run.\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
