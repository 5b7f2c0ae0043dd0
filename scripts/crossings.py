#!/usr/bin/env python3
# =============================================================================
# crossings.py   Short benches at the process and passive crossings
# =============================================================================

import argparse
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from trim_study import (StudyError, bound_text, load_corners, load_rows,  # noqa: E402
                        margin, netlist_text, simulate, worst_of)

CONFIG    = "scripts/crossings.toml"
RAMP_US   = 1

# signoff refuses a parameter that a deck never uses, so tran runs apart.
# code16 runs at its rows' own supplies, temperatures and parameters, since
# its drift to the ends of the ranges is what the crossings move; the other
# benches run at the crossing's own supply and temperature.
CALLS     = [
    (["gainlaw", "ac", "stability"], True,  {}),
    (["code16"],                     False, {}),
    (["headroom"],                   True,  {}),
    (["tran"],                       True,  {"ramp_us": [RAMP_US]}),
]
BENCHES   = [bench for benches, _, _ in CALLS for bench in benches]
PINNED    = {"temp", "vdd", "ramp_us"}
MAX_JOBS  = 6
DEVICES   = ["mc1", "mc2", "dac"]
CASES     = ["c0", "c0tc", "c31", "c31tc"]
ERROR_LINE  = re.compile(r"^\s*error\b", re.IGNORECASE)
MARGIN_LINE = re.compile(r"^(mc1|mc2|dac)_margin_(c0|c0tc|c31|c31tc)_mv = (-?[0-9.eE+-]+)\s*$")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def headroom_margins(runs):
    """Smallest saturation margin of each device over the four cases, as
    {device: (mV, case)}, from the log of the one headroom run."""
    logs = sorted((pathlib.Path(runs) / "spec" / "headroom").glob("*/command.log"))
    if len(logs) != 1:
        raise StudyError(f"expected one headroom run under {runs}, found {len(logs)}")
    found = {}
    for line in logs[0].read_text().splitlines():
        if ERROR_LINE.match(line):
            raise StudyError(f"{logs[0]}: {line.strip()}")
        match = MARGIN_LINE.match(line)
        if match:
            try:
                found[(match.group(1), match.group(2))] = float(match.group(3))
            except ValueError:
                raise StudyError(f"{logs[0]}: unreadable line '{line}'")
    missing = [f"{d}_{c}" for d in DEVICES for c in CASES if (d, c) not in found]
    if missing:
        raise StudyError(f"{logs[0]} lacks the margins {', '.join(missing)}")
    return {device: min((found[(device, case)], case) for case in CASES)
            for device in DEVICES}


def row_lines(corner, values, rows, pinned=PINNED):
    """Worst value of every row on the benches, with its limit and verdict;
    the point leaves out the parameters that the call pinned."""
    lines = []
    for name, row in rows.items():
        bench = row.get("figure", "").split(".")[0]
        if bench not in BENCHES:
            continue
        chosen = [item for item in values if item.row == name and item.corner == corner]
        if not chosen:
            continue
        if row.get("statistic"):
            raise StudyError(f"row {name} judges a statistic, which this table cannot show")
        low, high = row.get("min"), row.get("max")
        item = chosen[worst_of([v.value for v in chosen], low, high)]
        where = " ".join([f"{key}={number:g}" for key, number in item.point if key not in pinned]
                         + [f"sample {item.sample}" if item.sample else "nominal"])
        verdict = "pass" if margin(item.value, low, high) >= 0 else "miss"
        if row.get("stretch"):
            verdict = f"stretch {verdict}"
        if row.get("corners"):
            verdict += f" (row set for {', '.join(row['corners'])})"
        lines.append(f"{corner:<18} {name:<32} {row['figure']:<28} "
                     f"{bound_text(low, high):<14} {item.value:>9.3f}  {where:<46} {verdict}")
    return lines


def margin_lines(corner, margins):
    return [f"{corner:<18} {'(no row)':<32} {'headroom.' + device + '_margin_mv':<28} "
            f"{'-':<14} {value:>9.1f}  {case:<46} -"
            for device, (value, case) in margins.items()]


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(command, corners, netlists, lines):
    header_corner = f"{'corner':<18} {'process':<8} {'res':<4} {'cap':<4} {'vdd':>5} {'temp':>5}"
    header_rows = (f"{'corner':<18} {'row':<32} {'figure':<28} {'limit':<14} "
                   f"{'worst':>9}  {'where':<46} verdict")
    text = [
        f"Crossings by `{command}`; figures come from the schematic or extraction "
        f"as configured in signoff/hamvari.toml.",
        "Netlists as signoff names them: " + "; ".join(sorted(set(netlists))) + ".",
        "",
        "1 Corners",
        "",
        "Each crossing takes the other passive setting against a MOS corner of the lock, "
        "or a skewed MOS corner at typical passives. code16 runs at its rows' own supplies, "
        "temperatures and parameters, the other benches once at the corner's own supply "
        f"and temperature, and tran ramps the supply in {RAMP_US} us.",
        "",
        header_corner,
    ]
    for corner in corners.values():
        text.append(f"{corner['name']:<18} {corner['process']:<8} {corner.get('res', 'typ'):<4} "
                    f"{corner.get('cap', 'typ'):<4} {corner['vdd']:>5.2f} {corner['temp']:>5}")
    text += [
        "",
        "2 Results",
        "",
        "The table gives the worst figure of each row at each crossing, over the "
        "mismatch samples where the row has them. The headroom margins are VDS less "
        "VDS,sat in mV, the least of codes 0 and 31 with TC at mid-scale and at its ends, "
        "on the same netlists as the rows.",
        "",
        header_rows, *lines,
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="short benches at the crossings")
    parser.add_argument("--corners", help="crossings to run, with commas between them")
    parser.add_argument("--samples", type=int, help="mismatch samples; default the rows' own")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--runs", default="build/crossings")
    parser.add_argument("--report", default="doc/crossings.txt")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if args.samples is not None and (args.samples < 0 or args.samples == 1):
        parser.error("--samples must be 0, or 2 or more")

    corners = load_corners(CONFIG)
    if args.corners:
        unknown = set(args.corners.split(",")) - set(corners)
        if unknown:
            parser.error(f"no crossing named {', '.join(sorted(unknown))}")
        corners = {name: corners[name] for name in args.corners.split(",")}
    command = "make crossings" if not (args.corners or args.samples is not None) else \
        "python3 scripts/crossings.py" \
        + (f" --corners {args.corners}" if args.corners else "") \
        + (f" --samples {args.samples}" if args.samples is not None else "")
    rows = load_rows(CONFIG)
    runs = ROOT / args.runs
    runs.mkdir(parents=True, exist_ok=True)
    lines, netlists = [], []
    started = time.monotonic()

    for name, corner in corners.items():
        for benches, pin, extra in CALLS:
            sweep = {"temp": [corner["temp"]], "vdd": [corner["vdd"]]} if pin else {}
            sweep.update(extra)
            folder = runs / f"{name}_{benches[0]}"
            print(f"{name} {' '.join(benches)}: ...", end="", flush=True)
            values, named, seconds = simulate(benches, name, sweep, args.samples, args.jobs,
                                              folder, config=CONFIG)
            print(f" {seconds:.0f} s", flush=True)
            lines += row_lines(name, values, rows, set(sweep))
            if "headroom" in benches:
                lines += margin_lines(name, headroom_margins(folder))
            netlists += [netlist_text(line) for line in named]

    text = report(command, corners, netlists or ["(not named)"], lines)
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
        print(f"\ncrossings: {failure}", file=sys.stderr)
        sys.exit(1)
