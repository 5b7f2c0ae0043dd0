#!/usr/bin/env python3
# =============================================================================
# plots.py   Datasheet curves of the Hamvari macro
# =============================================================================

import datetime
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import aftertrim  # noqa: E402
from hamvari import line, raw  # noqa: E402

CONFIG     = "signoff/hamvari.toml"
RUNS       = ROOT / "build" / "signoff"
DOC        = ROOT / "doc"
RECORDS    = DOC / "model_records.txt"
CORNERS    = ("tt_1v20_27c", "ss_1v08_m40c", "ff_1v32_105c")
OWN_TEMP   = {"tt_1v20_27c": 27, "ss_1v08_m40c": -40, "ff_1v32_105c": 105}
TEMPS      = (-40, 27, 105)
AC_CORNER  = "ss_1v08_m40c"
AC_TEMPS   = (-40, 105)
AC_SPAN    = (1e6, 1e10)
AMPLITUDES = (0.05, 0.1, 0.2, 0.3, 0.4)
CODES      = list(range(32))
TRIM_CODES = list(range(16))
JOBS       = 8

LIMITS     = ROOT / "signoff" / "hamvari.limits.toml"
LIMIT_ROWS = ("gain_law_error", "thd", "input_noise")

SUPPLY_FIGURES = ("gain_code31_1v08_db", "gain_code31_1v20_db", "gain_code31_1v32_db",
                  "supply_sensitivity_db_per_v", "step_gain_change_db", "step_up_peak_db",
                  "step_down_peak_db", "step_up_settle_us", "step_down_settle_us")

# The benches also serve rows that sweep ICONST and the TIA current or draw
# mismatch samples.  Both are pinned at their nominal values and the samples
# are left out, so that those rows share the nominal runs.
PINNED = {"iconst": aftertrim.ICONST, "iin": aftertrim.IIN_DC}

# Every bench here must run with the drawn cells from their extraction;
# signoff names the cells it took as schematics, and any other set fails.
NETLIST    = "Schematic of hamvari_cascode, hamvari_dac_bias, hamvari_ref"
PROVENANCE = "quad, DAC array, buffer extracted; other cells schematic"

NETLIST_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in ", re.MULTILINE)
MISSED_LINE  = re.compile(r"^row \S+, missed .*$", re.MULTILINE)
FIGURE_LINE  = re.compile(r"^(\w+) = (.*)$", re.MULTILINE)
RECORDS_HEAD = re.compile(r"\ARecords of the behavioural model by `make model` on commit ([0-9a-f]{7,40})\.")
DRAWS_LINE   = re.compile(r"^(\d+) draws a corner", re.MULTILINE)
TRIM_HEAD    = re.compile(r"^corner\s+trim((?:\s+\d+)+)\s*$")
TRIM_ROW     = re.compile(r"^(\S+)\s+(TS|TC)((?:\s+\d+)+)\s*$")


class PlotError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

COMMANDS = []


def simulate(bench, corners, **sweep):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(JOBS)]
    for name, values in {**PINNED, **sweep}.items():
        values = values if isinstance(values, (list, tuple)) else [values]
        command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    COMMANDS.append(" ".join(command))
    print(f"plots: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff sim ends with 1 for a missed row as well as for a failed run.
    # A miss is allowed, because the sweeps go past the rows' own points (THD
    # at 0.4 of the bias) and a stretch row may miss; a failed run is told by
    # its own line.
    missed = MISSED_LINE.findall(done.stdout)
    failed = "exited with" in done.stdout or "runs failed" in done.stdout
    if failed or done.returncode not in (0, 1) or (done.returncode == 1 and not missed):
        raise PlotError(f"{bench} failed (exit {done.returncode})\n{done.stdout}{done.stderr}")
    for row in missed:
        print(f"plots: {bench}: {row}")
    netlist = NETLIST_LINE.findall(done.stdout)
    if netlist != [NETLIST]:
        raise PlotError(f"{bench} ran on {netlist or 'an unnamed netlist'}, not on: {NETLIST}")


def folder(bench, corner, **point):
    point = {**PINNED, **point}
    name = corner + "".join(f"_{key}_{float(point[key])}" for key in sorted(point))
    path = RUNS / f"hamvari.sim.{bench}" / "spec" / bench / name
    if not path.is_dir():
        raise PlotError(f"no run folder {path}")
    return path


def read_text(path):
    try:
        return path.read_text()
    except OSError as failure:
        raise PlotError(f"cannot read {path}: {failure.strerror or failure}") from None


def limits():
    """The specification's one-sided limit of each row drawn, by name."""
    try:
        rows = {spec["name"]: spec for spec in tomllib.loads(read_text(LIMITS))["spec"]}
    except (tomllib.TOMLDecodeError, KeyError) as failure:
        raise PlotError(f"cannot read the rows of {LIMITS}: {failure}") from None
    found = {}
    for row in LIMIT_ROWS:
        bounds = [rows.get(row, {}).get(side) for side in ("min", "max")]
        if bounds.count(None) != 1:
            raise PlotError(f"{LIMITS}: row {row} has no single limit")
        found[row] = float(bounds[0] if bounds[0] is not None else bounds[1])
    return found


def parse_figures(text, names, source):
    """Named figures of a bench's command.log, each given once and finite."""
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        found.setdefault(name, []).append(value.strip())
    values = []
    for name in names:
        if len(found.get(name, [])) != 1:
            raise PlotError(f"{source}: {name} is given {len(found.get(name, []))} times, not once")
        try:
            value = float(found[name][0])
        except ValueError:
            raise PlotError(f"{source}: {name} is not a number: {found[name][0]!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{source}: {name} is {value}")
        values.append(value)
    return values


def figures(path, names):
    log = path / "command.log"
    return parse_figures(read_text(log), names, log)


def parse_spectrum(text, source):
    """Frequency (Hz) and density (A/rtHz) columns of noise_spectrum.txt,
    read as the noise_spectrum bench reads them, with rising frequencies."""
    try:
        rows = aftertrim.parse_spectrum(text, source, least=2)
    except aftertrim.BenchError as failure:
        raise PlotError(str(failure)) from None
    spectrum = np.array(rows)
    if not (spectrum[0, 0] > 0 and (np.diff(spectrum[:, 0]) > 0).all()):
        raise PlotError(f"{source}: frequencies are not positive and rising")
    return spectrum[:, 0], spectrum[:, 1]


def parse_trim_counts(text, corners=CORNERS):
    """Commit, draws a corner and trim code counts by (corner, trim) of
    doc/model_records.txt."""
    head = RECORDS_HEAD.match(text)
    draws = DRAWS_LINE.findall(text)
    if not head:
        raise PlotError(f"{RECORDS}: first line does not name the commit")
    if len(draws) != 1:
        raise PlotError(f"{RECORDS}: {len(draws)} lines give the draws a corner, not one")
    draws = int(draws[0])

    rows = text.splitlines()
    starts = [index for index, row in enumerate(rows) if TRIM_HEAD.match(row)]
    if len(starts) != 1:
        raise PlotError(f"{RECORDS}: {len(starts)} trim code tables, not one")
    header = [int(code) for code in TRIM_HEAD.match(rows[starts[0]]).group(1).split()]
    if header != list(TRIM_CODES):
        raise PlotError(f"{RECORDS}: trim table has codes {header}")

    counts = {}
    for row in rows[starts[0] + 1:]:
        if not row.strip():
            break
        match = TRIM_ROW.match(row)
        if not match:
            raise PlotError(f"{RECORDS}: unparsed trim table line {row!r}")
        key = (match.group(1), match.group(2))
        values = [int(value) for value in match.group(3).split()]
        if key in counts or len(values) != len(TRIM_CODES):
            raise PlotError(f"{RECORDS}: trim table line {row!r} is repeated or has "
                            f"{len(values)} counts")
        if sum(values) != draws:
            raise PlotError(f"{RECORDS}: {row.split()[:2]} counts {sum(values)} draws, not {draws}")
        counts[key] = values
    wanted = {(corner, trim) for corner in corners for trim in ("TS", "TC")}
    if set(counts) != wanted:
        raise PlotError(f"{RECORDS}: trim table holds {sorted(counts)}, not {sorted(wanted)}")
    return head.group(1), draws, counts


# -----------------------------------------------------------------------------
# Data
# -----------------------------------------------------------------------------

def gain_law_data():
    simulate("gainlaw", CORNERS, temp=TEMPS)
    names = [f"gain_code{code:02d}_db" for code in CODES]
    gains, distances = {}, {}
    for corner in CORNERS:
        for temp in TEMPS:
            values = np.array(figures(folder("gainlaw", corner, temp=temp), names))
            slope, intercept = line.fit(CODES, values)
            gains[corner, temp] = values
            distances[corner, temp] = values - (slope * np.array(CODES) + intercept)
    return gains, distances


def response_data():
    simulate("ac", [AC_CORNER], temp=AC_TEMPS)
    curves = {}
    scale = None
    for temp in AC_TEMPS:
        path = folder("ac", AC_CORNER, temp=temp)
        for code in (0, 31):
            plot = raw.read(path / f"ac{code}.raw")[0]
            freq = np.real(plot.data["frequency"])
            # a decade point may lie a rounding below its nominal value
            keep = (freq >= 0.999 * AC_SPAN[0]) & (freq <= 1.001 * AC_SPAN[1])
            if keep.sum() < 2:
                raise PlotError(f"{path}: ac{code}.raw does not span {AC_SPAN} Hz")
            if scale is None:
                scale = freq[keep]
            elif not np.array_equal(scale, freq[keep]):
                raise PlotError(f"{path}: ac{code}.raw has another frequency grid")
            gain = 20 * np.log10(np.abs(plot.data["i(vil)"][keep]))
            if not np.isfinite(gain).all():
                raise PlotError(f"{path}: ac{code}.raw holds a zero or non-finite gain")
            curves[code, temp] = gain
    return scale, curves


def thd_data():
    simulate("thd", CORNERS, amplitude=AMPLITUDES)
    return {(corner, peak): figures(folder("thd", corner, amplitude=peak), ["thd_dbc"])[0]
            for corner in CORNERS for peak in AMPLITUDES}


def noise_data():
    simulate("noise_spectrum", CORNERS)
    scale, densities = None, {}
    for corner in CORNERS:
        path = folder("noise_spectrum", corner) / "noise_spectrum.txt"
        freq, density = parse_spectrum(read_text(path), path)
        if scale is None:
            scale = freq
        elif not np.array_equal(scale, freq):
            raise PlotError(f"{path}: another frequency grid than {CORNERS[0]}")
        densities[corner] = density
    return scale, densities


def supply_data():
    simulate("supply", CORNERS)
    values, steps = {}, {}
    mids = None
    for corner in CORNERS:
        path = folder("supply", corner)
        values[corner] = figures(path, SUPPLY_FIGURES)
        plot = raw.read(path / "supply_step.raw")[0]
        time_s, current = np.real(plot.data["time"]), np.real(plot.data["i(vil)"])
        up, down = aftertrim.STEP_TIMES
        # the bench's own period fit, over the span that it settles on
        try:
            centres, amplitudes = aftertrim.tone_amplitudes(time_s, current, aftertrim.STEP_TONE,
                                                            0.5 * up, down + (down - up))
        except aftertrim.BenchError as failure:
            raise PlotError(f"{path}: {failure}") from None
        if mids is None:
            mids = centres
        elif not np.allclose(mids, centres, rtol=0, atol=1e-12):
            raise PlotError(f"{path}: other tone periods than {CORNERS[0]}")
        if not (amplitudes > 0).all():
            raise PlotError(f"{path}: a tone period has no amplitude")
        steps[corner] = amplitudes
    return values, mids, steps


def trim_data():
    return parse_trim_counts(read_text(RECORDS))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, name, stamp):
    figure.text(0.99, 0.005, stamp, ha="right", va="bottom", fontsize="x-small", color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=90)
    pyplot().close(figure)
    if not path.is_file() or path.stat().st_size == 0:
        raise PlotError(f"{path} was not written")


def draw_gain_law(gains, distances, bound, stamp):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        for temp in TEMPS:
            own = temp == OWN_TEMP[corner]
            style = {"color": colour, "linewidth": 1.5 if own else 0.7,
                     "linestyle": "-" if own else ":"}
            label = f"{corner}, {temp} C" if own else None
            top.plot(CODES, gains[corner, temp], marker="." if own else None, label=label, **style)
            bottom.plot(CODES, distances[corner, temp], **style)
    top.plot([], [], color="grey", linestyle=":", linewidth=0.7,
             label=f"other temperatures ({', '.join(map(str, TEMPS))} C)")
    top.set_ylabel("gain (dB)")
    top.legend(fontsize="x-small")
    top.grid(True)
    for value in (bound, -bound):
        bottom.axhline(value, color="grey", linestyle="--")
    bottom.set_ylabel("from line (dB)")
    bottom.set_xlabel("code")
    bottom.grid(True)
    top.set_title(f"Trimmed gain law at each corner's supply\n{PROVENANCE}", fontsize="small")
    save(figure, "gain_law.png", stamp)


def draw_response(freq, curves, stamp):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.5, 3.5))
    for (code, temp), gain in curves.items():
        axis.semilogx(freq, gain, label=f"code {code}, {temp} C")
    axis.set_xlim(*AC_SPAN)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("current gain (dB)")
    axis.set_title(f"Gain against frequency, {AC_CORNER}\n{PROVENANCE}", fontsize="small")
    axis.grid(True, which="both")
    axis.legend(fontsize="x-small")
    save(figure, "ac_response.png", stamp)


def draw_thd(values, bound, stamp):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.5, 3.5))
    for corner in CORNERS:
        axis.plot(AMPLITUDES, [values[corner, peak] for peak in AMPLITUDES], marker=".", label=corner)
    axis.plot([aftertrim.THD_PEAK], [bound], marker="v", color="black", linestyle="none",
              label=f"limit {bound:g} dBc at {aftertrim.THD_PEAK:g}")
    axis.set_xlabel(f"input peak / {aftertrim.IIN_DC * 1e6:g} uA bias")
    axis.set_ylabel("THD (dBc)")
    axis.set_title(f"THD at {aftertrim.THD_FREQ / 1e6:g} MHz, code 31\n{PROVENANCE}",
                   fontsize="small")
    axis.grid(True)
    axis.legend(fontsize="x-small")
    save(figure, "thd_amplitude.png", stamp)


def draw_noise(freq, densities, bound, stamp):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.5, 3.5))
    for corner in CORNERS:
        axis.loglog(freq, densities[corner] * 1e12, label=corner)
    axis.plot([aftertrim.NOISE_FREQ], [bound], marker="v", color="black", linestyle="none",
              label=f"limit {bound:g} pA/rtHz at {aftertrim.NOISE_FREQ / 1e6:g} MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.set_title(f"Input-referred noise at code 31, from .noise\n{PROVENANCE}", fontsize="small")
    axis.grid(True, which="both")
    axis.legend(fontsize="x-small", loc="lower left")
    save(figure, "noise_spectrum.png", stamp)


def draw_trim(commit, draws, counts, stamp):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(5.5, 3.5), sharey=True)
    width = 0.8 / len(CORNERS)
    for axis, trim in zip(axes, ("TS", "TC")):
        for index, corner in enumerate(CORNERS):
            axis.bar(np.array(TRIM_CODES) + (index - 1) * width, counts[corner, trim], width,
                     label=corner)
        axis.set_xlabel(f"{trim} code")
        axis.grid(True, axis="y")
    axes[0].set_ylabel(f"draws of {draws}")
    axes[0].set_ylim(0, 1.4 * max(max(values) for values in counts.values()))
    axes[0].legend(fontsize="x-small", loc="upper left")
    figure.suptitle(f"Trim codes of {draws:,} mismatch draws of the behavioural model\n"
                    f"make model on commit {commit}, doc/model_records.txt", fontsize="small")
    save(figure, "trim_histogram.png", stamp)


def draw_supply(mids, steps, stamp):
    plt = pyplot()
    times = aftertrim.STEP_TIMES
    figure, axis = plt.subplots(figsize=(5.5, 3.5))
    for corner in CORNERS:
        axis.plot(mids * 1e6, steps[corner] * 1e6, label=corner)
    for moment in times:
        axis.axvline(moment * 1e6, color="grey", linestyle=":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel(f"{aftertrim.STEP_TONE / 1e6:g} MHz tone at the output (uA)")
    axis.set_title(f"Supply up {aftertrim.SUPPLY_STEP * 1e3:g} mV at {times[0] * 1e6:g} us "
                   f"and back at {times[1] * 1e6:g} us, code 31\n{PROVENANCE}", fontsize="small")
    axis.grid(True)
    axis.legend(fontsize="x-small")
    save(figure, "supply_step.png", stamp)


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    text = []
    for row in cells:
        fields = [row[0].ljust(widths[0])] + [cell.rjust(width + 2)
                                              for cell, width in zip(row[1:], widths[1:])]
        text.append("".join(fields).rstrip())
    return "\n".join(text)


def section(title, sentence, header, rows):
    return f"{title}\n\n{sentence}\n\n{table(header, rows)}\n"


def record(commit, changed, date, seconds, data):
    gains, distances = data["gainlaw"]
    freq, curves = data["ac"]
    thd = data["thd"]
    noise_freq, densities = data["noise"]
    supply, mids, steps = data["supply"]
    model_commit, draws, counts = data["trim"]
    bounds = data["limits"]

    tree = f"with uncommitted changes to {', '.join(changed)}" if changed else "clean tree"
    parts = [
        "Datasheet curves of the Hamvari macro by `make plots` (scripts/plots.py).\n"
        f"Commit {commit} ({tree}), {date}, {seconds:.0f} s.\n"
        "Every bench ran with the quad, the DAC array and the buffer from their extraction and\n"
        "the other cells from their schematics. The runs were:\n\n"
        + "\n".join(f"  {command}" for command in COMMANDS) + "\n"]

    for number, corner in enumerate(CORNERS, 1):
        header = ["code"] + [f"{temp} C" for temp in TEMPS] + [f"{temp} C from line" for temp in TEMPS]
        rows = [[str(code)] + [f"{gains[corner, temp][code]:.4f}" for temp in TEMPS]
                + [f"{distances[corner, temp][code]:+.4f}" for temp in TEMPS] for code in CODES]
        parts.append(section(
            f"1.{number} Gain law at {corner} (gain_law.png)",
            "Trimmed gain (dB) at each temperature, then its distance from the least-squares\n"
            f"line (dB), whose limit is {bounds['gain_law_error']:g} dB. The figure draws "
            f"{OWN_TEMP[corner]} C in full.", header, rows))

    keys = list(curves)
    parts.append(section(
        "2 Frequency response (ac_response.png)",
        f"Current gain (dB) at {AC_CORNER}.",
        ["frequency Hz"] + [f"code {code} {temp} C" for code, temp in keys],
        [[f"{value:.5e}"] + [f"{curves[key][index]:.3f}" for key in keys]
         for index, value in enumerate(freq)]))

    parts.append(section(
        "3 THD against amplitude (thd_amplitude.png)",
        f"THD (dBc) at {aftertrim.THD_FREQ / 1e6:g} MHz and code 31, against the input peak as a "
        f"fraction of the {aftertrim.IIN_DC * 1e6:g} uA bias.\nThe limit is {bounds['thd']:g} dBc "
        f"at {aftertrim.THD_PEAK:g}.",
        ["peak"] + list(CORNERS),
        [[f"{peak:g}"] + [f"{thd[corner, peak]:.2f}" for corner in CORNERS] for peak in AMPLITUDES]))

    parts.append(section(
        "4 Input noise (noise_spectrum.png)",
        "Input-referred noise density (pA/rtHz) at code 31, from .noise. The limit is "
        f"{bounds['input_noise']:g} pA/rtHz\nat {aftertrim.NOISE_FREQ / 1e6:g} MHz.",
        ["frequency Hz"] + list(CORNERS),
        [[f"{value:.5e}"] + [f"{densities[corner][index] * 1e12:.4f}" for corner in CORNERS]
         for index, value in enumerate(noise_freq)]))

    trims = [(corner, trim) for trim in ("TS", "TC") for corner in CORNERS]
    parts.append(section(
        "5 Trim codes (trim_histogram.png)",
        f"Draws of {draws} a corner at each trim code, behavioural model, from\n"
        f"doc/model_records.txt of `make model` on commit {model_commit}.",
        ["code"] + [f"{trim} {corner}" for corner, trim in trims],
        [[str(code)] + [str(counts[key][code]) for key in trims] for code in TRIM_CODES]))

    parts.append(section(
        "6 Supply",
        "Figures of the supply bench at code 31, the gains at the three supplies in dB.",
        ["figure"] + list(CORNERS),
        [[name] + [f"{supply[corner][index]:.4f}" for corner in CORNERS]
         for index, name in enumerate(SUPPLY_FIGURES)]))

    parts.append(section(
        "7 Supply step (supply_step.png)",
        f"Amplitude (uA) of the {aftertrim.STEP_TONE / 1e6:g} MHz output tone in each period, "
        "by its centre time.",
        ["time us"] + list(CORNERS),
        [[f"{mid * 1e6:.3f}"] + [f"{steps[corner][index] * 1e6:.5f}" for corner in CORNERS]
         for index, mid in enumerate(mids)]))

    (DOC / "curves.txt").write_text("\n".join(parts))


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise PlotError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main():
    begin = time.monotonic()
    date = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    try:
        commit = git("rev-parse", "--short", "HEAD")
        # changes under doc/ bear on no run
        changed = [path for path in git("diff", "--name-only", "HEAD").split()
                   if not path.startswith("doc/")]

        # every run and file first, so that a failure leaves doc/ as it was
        data = {"limits":  limits(),
                "trim":    trim_data(),
                "gainlaw": gain_law_data(),
                "ac":      response_data(),
                "thd":     thd_data(),
                "noise":   noise_data(),
                "supply":  supply_data()}
        stamp = f"make plots, commit {commit}{' with local changes' if changed else ''}, {date}"
        bounds = data["limits"]
        draw_gain_law(*data["gainlaw"], bounds["gain_law_error"], stamp)
        draw_response(*data["ac"], stamp)
        draw_thd(data["thd"], bounds["thd"], stamp)
        draw_noise(*data["noise"], bounds["input_noise"], stamp)
        draw_trim(*data["trim"], stamp)
        draw_supply(*data["supply"][1:], stamp)
        record(commit, changed, date, time.monotonic() - begin, data)
    except (PlotError, raw.RawError, KeyError, ValueError, OSError) as failure:
        print(f"plots: {failure}", file=sys.stderr)
        return 1
    print(f"plots: doc/curves.txt and six figures written in {time.monotonic() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
