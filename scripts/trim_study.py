#!/usr/bin/env python3
# =============================================================================
# trim_study.py   Trimmed rows over mismatch instances and corners
# =============================================================================

import argparse
import collections
import csv
import itertools
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from hamvari.worst import worst  # noqa: E402

CONFIG   = "signoff/hamvari.toml"
CORNERS  = ["tt_1v20_27c", "ss_1v08_m40c", "ff_1v32_105c"]
TEMPS    = (-40, 27, 105)
SUPPLIES = (1.08, 1.20, 1.32)
SWEEPS   = {
    "gainlaw": {"temp": TEMPS},
    "code16":  {"temp": TEMPS, "vdd": SUPPLIES},
}
FIGURES  = ["gainlaw.range_db", "gainlaw.law_error_db", "code16.gain_db"]

# design targets, inside the limits
TARGETS  = {
    "gainlaw.range_db":     (12.3, None),
    "gainlaw.law_error_db": (None, 0.4),
    "code16.gain_db":       (-0.25, 0.25),
}

MAX_JOBS = 6
CODE_LINE = re.compile(r"^(trim_ts|trim_tc|trim_ts_clamped|trim_tc_clamped) = (\d+)\s*$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in ")


class StudyError(RuntimeError):
    pass


Value = collections.namedtuple("Value", "row where corner point sample value")


# -----------------------------------------------------------------------------
# Configuration rows
# -----------------------------------------------------------------------------

def load_rows(config, root=ROOT):
    """[[spec]] rows of a configuration and the files it includes, by name."""
    rows = {}
    pending = [config]
    seen = set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        path = root / name
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as failure:
            raise StudyError(f"cannot read {path}: {failure}")
        include = table.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
        for row in table.get("spec", []):
            rows[row["name"]] = row
    return rows


def load_corners(config, root=ROOT):
    """[[corner]] entries of one configuration file, without its includes."""
    table = tomllib.loads((root / config).read_text())
    return {corner["name"]: corner for corner in table.get("corner", [])}


def limits(rows, figure):
    """Tightest bounds of the binding rows on a figure, as (low, high)."""
    low, high = None, None
    for row in rows.values():
        if row.get("figure") != figure or row.get("stretch"):
            continue
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
    if low is None and high is None:
        raise StudyError(f"no binding row judges {figure}")
    return low, high


def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def margin(value, low, high):
    """Distance inside the bounds; negative outside."""
    room = math.inf
    if low is not None:
        room = min(room, value - low)
    if high is not None:
        room = min(room, high - value)
    return room


def worst_of(values, low, high):
    """Index of the value with the least margin; the first on a tie."""
    return worst([margin(value, low, high) for value in values], "min")[0]


# -----------------------------------------------------------------------------
# values.csv of signoff sim
# -----------------------------------------------------------------------------

def parse_where(text):
    """'CORNER temp=-40.0 vdd=1.08 sample 3' as (corner, point, sample)."""
    words = text.split()
    if not words or "=" in words[0]:
        raise StudyError(f"no corner in '{text}'")
    corner, point, sample = words[0], [], None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit() and sample is None:
            sample = int(rest.pop(0))
            continue
        name, equals, number = word.partition("=")
        try:
            point.append((name, float(number)))
        except ValueError:
            equals = ""
        if not equals or not name:
            raise StudyError(f"unreadable point '{word}' in '{text}'")
    return corner, tuple(sorted(point)), sample


def read_values(path):
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise StudyError(f"cannot read {path}: {failure}")
    reader = csv.DictReader(lines)
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise StudyError(f"{path} has no row, where and value columns")
    values = []
    for number, entry in enumerate(reader, start=2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value) or not entry["row"] or entry["where"] is None:
            raise StudyError(f"{path} line {number}: no figure in {entry}")
        corner, point, sample = parse_where(entry["where"])
        values.append(Value(entry["row"], entry["where"], corner, point, sample, value))
    return values


def figure_table(values, rows, figure):
    """Values of one figure by (corner, point, sample), with where text.
    Rows on the same figure read the same run, so they must agree."""
    table = {}
    for item in values:
        if rows.get(item.row, {}).get("figure") != figure:
            continue
        key = (item.corner, item.point, item.sample)
        if key in table and table[key][0] != item.value:
            raise StudyError(f"{figure} at {item.where}: rows disagree "
                             f"({table[key][0]} and {item.value})")
        table[key] = (item.value, item.where)
    return table


def sweep_points(sweep):
    names = sorted(sweep)
    return [tuple(zip(names, (float(v) for v in combo)))
            for combo in itertools.product(*(sweep[name] for name in names))]


def require(values, rows, figure, corner, points, samples):
    """Samples 1 to N of a figure at every point of the sweep; a point of a
    row may carry more parameters of its own."""
    have = [(item.sample, set(item.point)) for item in values
            if item.corner == corner and rows.get(item.row, {}).get("figure") == figure]
    for point in points:
        for sample in range(1, samples + 1):
            if not any(drawn == sample and set(point) <= found for drawn, found in have):
                raise StudyError(f"no {figure} at {corner} {point_text(point)} sample {sample}")


def check_table(path):
    """Every row of signoff's table.md was measured.  A run that failed
    leaves its row 'not measured', while a missed row is still read."""
    path = pathlib.Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    except OSError as failure:
        raise StudyError(f"cannot read {path}: {failure}")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0][0] != "Row" or cells[0][-1] != "Status":
        raise StudyError(f"{path} holds no table of rows")
    for row in cells[2:]:
        if not row[-1].startswith(("met", "missed")):
            raise StudyError(f"{path}: row '{row[0]}' is {row[-1] or 'without status'}")


def point_text(point):
    return " ".join(f"{name}={number:g}" for name, number in point)


# -----------------------------------------------------------------------------
# Trim codes of a run
# -----------------------------------------------------------------------------

def run_folder(runs, bench, where):
    return pathlib.Path(runs) / "spec" / bench / re.sub(r"[ =]", "_", where)


def read_codes(folder):
    """Trim codes that the bench printed, from its command.log."""
    path = pathlib.Path(folder) / "command.log"
    try:
        text = path.read_text()
    except OSError as failure:
        raise StudyError(f"cannot read {path}: {failure}")
    codes = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line)
        if match:
            codes[match.group(1)] = int(match.group(2))
    if len(codes) != 4:
        raise StudyError(f"{path} lacks trim codes (found {sorted(codes)})")
    if not all(0 <= codes[key] <= 15 for key in ("trim_ts", "trim_tc")):
        raise StudyError(f"{path}: trim code out of 0 to 15 ({codes})")
    return codes


def clamp_text(codes):
    names = [name for name, key in (("TS", "trim_ts_clamped"), ("TC", "trim_tc_clamped"))
             if codes[key]]
    return " ".join(names) or "-"


# -----------------------------------------------------------------------------
# Running signoff
# -----------------------------------------------------------------------------

def simulate(benches, corner, sweep, samples, jobs, runs, config=CONFIG, options=()):
    """One signoff sim call.  Its exit code is 1 for a missed row as well as
    for a failed run, so failures are found from the table instead."""
    command = ["signoff", "sim", config, *benches, "--corner", corner,
               "--out", str(runs), "-j", str(jobs), *options]
    if samples is not None:
        command += ["--samples", str(samples)]
    for name in sorted(sweep):
        command += ["--at", f"{name}=" + ",".join(f"{v:g}" for v in sweep[name])]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = pathlib.Path(runs).with_suffix(".log")
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)} exited with {done.returncode}\n"
                         f"{done.stdout}{done.stderr}")
    try:
        check_table(pathlib.Path(runs) / "spec" / "table.md")
    except StudyError as failure:
        raise StudyError(f"{failure}; see {log}")
    netlists = [m.group(1) for m in map(NETLIST_LINE.match, done.stdout.splitlines()) if m]
    return read_values(pathlib.Path(runs) / "spec" / "values.csv"), netlists, \
        time.monotonic() - start


def netlist_text(line):
    head, _, names = line.partition(" of ")
    if not names:
        return line
    return f"{head} of " + ", ".join(sorted(names.split(", ")))


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

def order(item):
    (corner, point, sample), _ = item
    return corner, point, sample or 0


def collect(corner, values, rows, runs, samples):
    """Sample results of one corner: a list of (figure, point, sample,
    value, codes) for the figures of one signoff run."""
    results = []
    for figure in FIGURES:
        bench = figure.split(".")[0]
        for (where_corner, point, sample), (value, where) in \
                sorted(figure_table(values, rows, figure).items(), key=order):
            if where_corner != corner or sample is None:
                continue
            if sample > samples:
                raise StudyError(f"{figure} has sample {sample} of {samples}")
            codes = read_codes(run_folder(runs, bench, where))
            results.append((figure, point, sample, value, codes))
    return results


def summary(corner, results, rows, samples):
    lines = []
    for figure in FIGURES:
        chosen = [r for r in results if r[0] == figure]
        if not chosen:
            raise StudyError(f"no sample of {figure} at {corner}")
        low, high = limits(rows, figure)
        target_low, target_high = TARGETS[figure]
        index = worst_of([r[3] for r in chosen], low, high)
        _, point, sample, value, _ = chosen[index]
        missed = {r[2] for r in chosen if margin(r[3], low, high) < 0}
        short = {r[2] for r in chosen if margin(r[3], target_low, target_high) < 0}
        lines.append(f"{corner:<14} {figure:<22} {bound_text(low, high):<12} "
                     f"{bound_text(target_low, target_high):<14} {value:>8.3f}  "
                     f"{point_text(point) + f' sample {sample}':<28} "
                     f"{f'{len(missed)} of {samples}':<11} {len(short)} of {samples}")
    return lines


def misses(corner, results, rows):
    lines = []
    for figure, point, sample, value, codes in results:
        low, high = limits(rows, figure)
        if margin(value, low, high) < 0:
            lines.append(f"{corner:<14} {point_text(point):<20} {sample:>6}  {figure:<22} "
                         f"{value:>8.3f}  {bound_text(low, high):<12} "
                         f"{codes['trim_ts']:>3} {codes['trim_tc']:>3}  {clamp_text(codes)}")
    return lines


def histogram(corner, results):
    """Trim codes by instance.  Every run of an instance repeats the same
    trim, so codes that differ between its runs are listed apart."""
    by_sample = collections.defaultdict(set)
    for _, _, sample, _, codes in results:
        by_sample[sample].add((codes["trim_ts"], codes["trim_tc"],
                               codes["trim_ts_clamped"], codes["trim_tc_clamped"]))
    notes = [f"{corner} sample {sample} was trimmed differently in its runs: "
             + ", ".join(f"TS {c[0]} TC {c[1]}" for c in sorted(found))
             for sample, found in sorted(by_sample.items()) if len(found) > 1]
    chosen = [min(found) for _, found in sorted(by_sample.items())]
    lines = []
    for label, index, clamp in (("TS", 0, 2), ("TC", 1, 3)):
        counts = collections.Counter(codes[index] for codes in chosen)
        clamped = sum(codes[clamp] for codes in chosen)
        lines.append(f"{corner:<14} {label:<4}" + "".join(f"{counts[c]:>4}" for c in range(16))
                     + f"{clamped:>9}")
    return lines, notes


def report(command, samples, netlists, tables):
    miss_lines, summary_lines, code_lines, notes = tables
    header_miss = (f"{'corner':<14} {'point':<20} {'sample':>6}  {'figure':<22} "
                   f"{'value':>8}  {'limit':<12} {'TS':>3} {'TC':>3}  clamped")
    header_summary = (f"{'corner':<14} {'figure':<22} {'limit':<12} {'target':<14} "
                      f"{'worst':>8}  {'where':<28} {'limit miss':<11} target miss")
    header_codes = f"{'corner':<14} {'trim':<4}" + "".join(f"{c:>4}" for c in range(16)) \
        + f"{'clamped':>9}"
    text = [
        f"Trim study by `{command}`; figures come from the schematic or extraction "
        f"as configured in signoff/hamvari.toml.",
        "Netlists as signoff names them: " + "; ".join(sorted(set(netlists))) + ".",
        "",
        "1 Instances that miss a limit",
        "",
        f"Each of the {samples} fixed-seed mismatch samples at each corner is trimmed at "
        "27 C and 1.2 V by its own bench run, then measured at the point given.",
        "",
    ]
    if miss_lines:
        text += [header_miss, *miss_lines]
    else:
        text.append("No instance misses a limit.")
    text += [
        "",
        "2 Worst figures",
        "",
        "The table gives the worst sample at each corner and the number of samples that "
        "miss the limit and the design target at any point.",
        "",
        header_summary, *summary_lines,
        "",
        "3 Trim codes",
        "",
        "The table counts the samples at each corner that the trim set to each code.",
        "",
        header_codes, *code_lines,
    ]
    if notes:
        text += ["", "Every run of a sample repeats the same trim on the same draw. The samples "
                 "below were trimmed differently in different runs, so their figures do not "
                 "belong to one part.", "", *notes]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="trimmed rows over mismatch samples")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--runs", default="build/trim")
    parser.add_argument("--report", default="doc/trim.txt")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    command = "make trim" if args.samples == 20 else \
        f"python3 scripts/trim_study.py --samples {args.samples}"
    rows = load_rows(CONFIG)
    runs = ROOT / args.runs
    runs.mkdir(parents=True, exist_ok=True)
    miss_lines, summary_lines, code_lines, notes, netlists = [], [], [], [], []
    started = time.monotonic()

    for corner in CORNERS:
        results = []
        for bench, sweep in SWEEPS.items():
            folder = runs / f"{corner}_{bench}"
            points = sweep_points(sweep)
            print(f"{corner} {bench}: {len(points)} points, {args.samples} samples ...",
                  end="", flush=True)
            values, named, seconds = simulate([bench], corner, sweep, args.samples,
                                              args.jobs, folder)
            print(f" {seconds:.0f} s", flush=True)
            for figure in FIGURES:
                if figure.startswith(bench + "."):
                    require(values, rows, figure, corner, points, args.samples)
            results += collect(corner, values, rows, folder, args.samples)
            netlists += [netlist_text(line) for line in named]
        miss_lines += misses(corner, results, rows)
        summary_lines += summary(corner, results, rows, args.samples)
        lines, found = histogram(corner, results)
        code_lines += lines
        notes += found

    text = report(command, args.samples, netlists or ["(not named)"],
                  (miss_lines, summary_lines, code_lines, notes))
    print()
    print(text, end="")
    target = ROOT / args.report
    target.write_text(text)
    print(f"\n{target} written after {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as failure:
        print(f"\ntrim_study: {failure}", file=sys.stderr)
        sys.exit(1)
