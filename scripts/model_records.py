#!/usr/bin/env python3
# =============================================================================
# model_records.py   Records of the behavioural model for doc/
# =============================================================================

import argparse
import json
import math
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "scripts"))

from hamvari import line, model  # noqa: E402
from trim_study import bound_text  # noqa: E402

CONFIG     = "signoff/hamvari.toml"
CORNERS    = ["tt_1v20_27c", "ss_1v08_m40c", "ff_1v32_105c"]
CORNER_VDD = {"tt_1v20_27c": 1.20, "ss_1v08_m40c": 1.08, "ff_1v32_105c": 1.32}
TEMPS      = (-40, -15, 10, 27, 35, 60, 85, 105)
SUPPLIES   = (1.08, 1.20, 1.32)
ROW_TEMPS  = (-40, 27, 105)
TRIM_POINT = (27.0, 1.2)
SAMPLES    = 20
DRAWS      = 10000
DRAW_SEED  = 2026
OUT        = ROOT / "build" / "model"
SOURCES    = ["cells", "benches", "python", "layout", "scripts", "signoff", "Makefile"]
RECORD     = ROOT / "doc" / "model_records.txt"

# binding limits and the design targets of make trim
LIMITS  = {"range": (12.0, None), "law error": (None, 0.5), "code 16": (-0.3, 0.3)}
TARGETS = {"range": (12.3, None), "law error": (None, 0.4), "code 16": (-0.25, 0.25)}


class RecordError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Block runs through signoff sim
# -----------------------------------------------------------------------------

def simulate(bench, folder, jobs, extra):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS),
               "--out", str(folder), "-j", str(jobs), *extra]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{folder.name}.log").write_text(done.stdout + done.stderr)
    # a missed row also ends signoff sim with 1, and is recorded; a run that
    # crashed writes no result and is caught when the results are read
    if "exited with" in done.stdout or "runs failed" in done.stdout:
        raise RecordError(f"{bench} runs failed; see {OUT / (folder.name + '.log')}")


def load(folder, name, expected):
    runs = []
    for path in sorted(folder.glob(f"spec/*/*/{name}")):
        try:
            runs.append(json.loads(path.read_text()))
        except (OSError, json.JSONDecodeError) as failure:
            raise RecordError(f"cannot read {path}: {failure}")
    if len(runs) != expected:
        raise RecordError(f"{folder}: {len(runs)} results of {name}, {expected} expected")
    return runs


def point(entry):
    condition = entry["condition"]
    return condition["corner"], round(condition["temp"], 2), round(condition["vdd"], 3)


def law_of(blocks):
    return model.Law(model.Dac.fit(blocks), model.Core.fit(blocks))


# -----------------------------------------------------------------------------
# Gain over temperature and supply
# -----------------------------------------------------------------------------

def gain_section(grid):
    laws = {point(entry): law_of(entry["blocks"]) for entry in grid}
    rows = ["1 Gain over temperature and supply",
            "",
            "The model's gain at every code, trimmed by the production procedure on the model",
            "at 27 C and 1.2 V of the same process corner.  Block runs: `signoff sim` of the",
            "model_blocks bench at each process corner, temperature and supply, quad, DAC",
            "array and buffer extracted.",
            ""]
    for corner in CORNERS:
        codes = model.model_trim(laws[(corner, *TRIM_POINT)])
        rows += [f"{corner}: TS = {codes.ts}, TC = {codes.tc}", ""]
        for vdd in SUPPLIES:
            tables = {temp: laws[(corner, float(temp), vdd)].gains(codes.ts, codes.tc)
                      for temp in TEMPS}
            rows.append(f"{corner} at {vdd:.2f} V, gain (dB)")
            rows.append(f"{'code':<10}" + "".join(f"{f'{t} C':>8}" for t in TEMPS))
            for code in model.CODES:
                rows.append(f"{code:<10}" + "".join(f"{tables[t][code]:>8.3f}" for t in TEMPS))
            for label, measure in (("range", line.gain_range), ("law error", line.law_error)):
                rows.append(f"{label:<10}" + "".join(
                    f"{measure(model.CODES, tables[t]):>8.3f}" for t in TEMPS))
            rows.append(f"{'code 16':<10}" + "".join(f"{tables[t][16]:>8.3f}" for t in TEMPS))
            rows.append("")
    return rows


# -----------------------------------------------------------------------------
# Distortion and agreement at each corner
# -----------------------------------------------------------------------------

def bench_section(benches):
    by_corner = {entry["condition"]["corner"]: entry for entry in benches}
    rows = ["2 Distortion, bandwidth and noise",
            "",
            "The model bench at each locked corner (`signoff sim` of the model bench, quad, DAC",
            "array and buffer extracted): the transistors are trimmed and read at every code,",
            "and the model is built from block runs at the same corner and evaluated at the",
            "transistors' trim codes.  THD is the model's, from the static transfer of the core",
            "at 10 MHz's place, against the input's peak as a share of its 40 uA bias.",
            ""]
    rows.append(f"{'corner':<14}{'TS':>4}{'TC':>4}{'agreement dB':>14}{'bandwidth MHz':>15}"
                f"{'peaking dB':>12}{'noise pA/rtHz':>15}")
    for corner in CORNERS:
        entry = by_corner[corner]
        loop = model.InputLoop.fit(entry["blocks"])
        noise = model.Noise.fit(entry["blocks"])
        error = model.gain_error(entry["model_db"], entry["transistor_db"])
        rows.append(f"{corner:<14}{entry['trim']['ts']:>4}{entry['trim']['tc']:>4}{error:>14.4f}"
                    f"{loop.bandwidth_hz() / 1e6:>15.1f}{loop.peaking_db():>12.3f}"
                    f"{noise.input_noise() * 1e12:>15.3f}")
    rows.append("")
    for corner in CORNERS:
        entry = by_corner[corner]
        rows.append(f"{corner}, THD (dBc) at codes 0, 16 and 31")
        amplitudes = sorted(entry["thd_dbc"]["31"])
        rows.append(f"{'peak':<10}" + "".join(f"{float(a) * 100:>7.0f}%" for a in amplitudes))
        for code in ("0", "16", "31"):
            rows.append(f"{'code ' + code:<10}" + "".join(
                f"{entry['thd_dbc'][code][a]:>8.1f}" for a in amplitudes))
        rows.append("")
    return rows


# -----------------------------------------------------------------------------
# Trim over mismatch draws
# -----------------------------------------------------------------------------

CONDITIONS = [(float(temp), vdd) for temp in ROW_TEMPS for vdd in SUPPLIES]


def vector(blocks):
    keys = [model.dac_key(*p) for p in model.DAC_POINTS]
    values = [blocks[k] for k in keys] + [blocks["vcm" + k[2:]] for k in keys]
    values += [blocks["sweep_vcm"]] + list(blocks["sweep_db"]) + list(blocks["sweep_lower_db"])
    return values


def unvector(values, template):
    keys = [model.dac_key(*p) for p in model.DAC_POINTS]
    blocks = dict(template)
    count = len(keys)
    for k, key in enumerate(keys):
        blocks[key] = values[k]
        blocks["vcm" + key[2:]] = values[count + k]
    blocks["sweep_vcm"] = values[2 * count]
    sweep = len(template["sweep_vc"])
    blocks["sweep_db"] = values[2 * count + 1:2 * count + 1 + sweep]
    blocks["sweep_lower_db"] = values[2 * count + 1 + sweep:2 * count + 1 + 2 * sweep]
    return blocks


def outside(value, bounds):
    low, high = bounds
    return (low is not None and value < low) or (high is not None and value > high)


def mismatch_section(samples):
    rows = ["3 Trim over mismatch draws",
            "",
            f"{DRAWS} draws a corner, each the mean of {SAMPLES} fixed-seed mismatch samples of the",
            "block runs plus their deviations weighted by unit normals (seed "
            f"{DRAW_SEED}), so that every",
            "parameter keeps its spread and its correlation over temperature and supply.  Block",
            "runs: `signoff sim` of the model_blocks bench with samples 1 to "
            f"{SAMPLES} at -40, 27 and",
            "105 C and 1.08, 1.2 and 1.32 V.  Each draw is trimmed by the production procedure",
            "on the model at 27 C and 1.2 V, and its range and law error are read at the three",
            "temperatures at the corner's supply, and its code-16 gain at all nine points.",
            ""]
    by_corner = {}
    for entry in samples:
        corner, temp, vdd = point(entry)
        seed = entry["condition"]["seed"]
        by_corner.setdefault(corner, {}).setdefault(seed, {})[(temp, vdd)] = entry["blocks"]

    misses, histograms, spreads, offsets = {}, {}, {}, {}
    for corner in CORNERS:
        seeds = by_corner.get(corner, {})
        if len(seeds) != SAMPLES or any(len(s) != len(CONDITIONS) for s in seeds.values()):
            raise RecordError(f"{corner}: incomplete mismatch samples")
        ordered = [seeds[seed] for seed in sorted(seeds, key=int)]
        template = ordered[0][CONDITIONS[0]]
        trimmed = [law_of(sample[TRIM_POINT]) for sample in ordered]
        offsets[corner] = (np.std([law.core.division_db for law in trimmed], ddof=1),
                           np.std([law.dac.vc(16, 8, 8) for law in trimmed], ddof=1))
        matrix = [sum((vector(sample[c]) for c in CONDITIONS), []) for sample in ordered]
        width = len(vector(template))
        drawn = model.draws(matrix, DRAWS, DRAW_SEED)

        counts = {(label, kind): 0 for label in LIMITS for kind in ("limit", "target")}
        ts_count, tc_count = np.zeros(16, int), np.zeros(16, int)
        cold_range = []
        corner_vdd = CORNER_VDD[corner]
        for values in drawn:
            laws = {c: law_of(unvector(values[k * width:(k + 1) * width], template))
                    for k, c in enumerate(CONDITIONS)}
            codes = model.model_trim(laws[TRIM_POINT])
            ts_count[codes.ts] += 1
            tc_count[codes.tc] += 1
            figures = {"range": [], "law error": [], "code 16": []}
            for condition, law in laws.items():
                table = law.gains(codes.ts, codes.tc)
                figures["code 16"].append(table[16])
                if math.isclose(condition[1], corner_vdd):
                    figures["range"].append(line.gain_range(model.CODES, table))
                    figures["law error"].append(line.law_error(model.CODES, table))
                    if condition[0] == -40.0:
                        cold_range.append(figures["range"][-1])
            for label, values_of_row in figures.items():
                for kind, bounds in (("limit", LIMITS[label]), ("target", TARGETS[label])):
                    if any(outside(v, bounds) for v in values_of_row):
                        counts[(label, kind)] += 1
        misses[corner], histograms[corner] = counts, (ts_count, tc_count)
        spreads[corner] = np.array(cold_range)

    rows.append("The table gives the share of draws that miss the limit, and the design target of")
    rows.append("make trim, at any of their points.")
    rows.append("")
    rows.append(f"{'corner':<14}{'row':<11}{'limit':>14}{'limit miss':>12}{'target':>16}"
                f"{'target miss':>13}")
    for corner in CORNERS:
        for label in LIMITS:
            rows.append(f"{corner:<14}{label:<11}{bound_text(*LIMITS[label]):>14}"
                        f"{misses[corner][(label, 'limit')] / DRAWS:>12.2%}"
                        f"{bound_text(*TARGETS[label]):>16}"
                        f"{misses[corner][(label, 'target')] / DRAWS:>13.2%}")
    rows += ["", "The table counts the draws that the trim set to each code.", "",
             f"{'corner':<14}{'trim':<6}" + "".join(f"{code:>6}" for code in range(16))]
    for corner in CORNERS:
        for name, count in zip(("TS", "TC"), histograms[corner]):
            rows.append(f"{corner:<14}{name:<6}" + "".join(f"{n:>6}" for n in count))
    rows += ["", "The spread of the samples themselves, which the draws keep: the core's gain at",
             "VC = 0 (the M1/M2 offset) and VC at code 16 (the DAC's offset), at 27 C and",
             "1.2 V.  A standard deviation over 20 samples is itself uncertain by about 16%.", "",
             f"{'corner':<14}{'division dB':>14}{'VC16 mV':>10}"]
    for corner in CORNERS:
        rows.append(f"{corner:<14}{offsets[corner][0]:>14.3f}{offsets[corner][1] * 1e3:>10.3f}")
    rows += ["", "The trimmed range at -40 C and the corner's supply over the draws (dB).", "",
             f"{'corner':<14}{'mean':>8}{'sigma':>8}{'1%':>8}{'5%':>8}{'least':>8}"
             f"{'< 12.3':>9}{'< 12.0':>9}"]
    for corner in CORNERS:
        spread = spreads[corner]
        rows.append(f"{corner:<14}{spread.mean():>8.3f}{spread.std(ddof=1):>8.3f}"
                    f"{np.percentile(spread, 1):>8.3f}{np.percentile(spread, 5):>8.3f}"
                    f"{spread.min():>8.3f}{np.mean(spread < 12.3):>9.2%}"
                    f"{np.mean(spread < 12.0):>9.2%}")
    rows.append("")
    return rows


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def revision():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    changed = git("status", "--porcelain", "--", *SOURCES)
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--reuse", action="store_true",
                        help="read the block runs already in build/model instead of running them")
    options = parser.parse_args()
    start = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    temps = ",".join(str(t) for t in TEMPS)
    supplies = ",".join(f"{v:g}" for v in SUPPLIES)
    try:
        if not options.reuse:
            simulate("model", OUT / "bench", options.jobs, [])
            simulate("model_blocks", OUT / "grid", options.jobs,
                     ["--at", f"temp={temps}", "--at", f"vdd={supplies}"])
            simulate("model_blocks", OUT / "mismatch", options.jobs,
                     ["--samples", str(SAMPLES), "--at", f"temp={','.join(map(str, ROW_TEMPS))}",
                      "--at", f"vdd={supplies}"])
        benches = load(OUT / "bench", "model.json", len(CORNERS))
        grid = load(OUT / "grid", "blocks.json", len(CORNERS) * len(TEMPS) * len(SUPPLIES))
        samples = load(OUT / "mismatch", "blocks.json", len(CORNERS) * len(CONDITIONS) * SAMPLES)
        rows = ["Records of the behavioural model by `make model` on " + revision() + ".",
                "Every figure below is the model's, with parameters from block runs of the",
                "transistors at the same corner.", ""]
        rows += gain_section(grid) + bench_section(benches) + mismatch_section(samples)
    except (RecordError, model.ModelError, ValueError, KeyError) as failure:
        print(f"model_records: {failure}", file=sys.stderr)
        return 1
    RECORD.write_text("\n".join(rows) + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)} in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
