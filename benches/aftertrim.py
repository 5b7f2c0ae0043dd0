#!/usr/bin/env python3
# =============================================================================
# aftertrim.py   Trimmed benches of the Hamvari macro
# =============================================================================

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from hamvari import line, raw, response, thd, trim  # noqa: E402

# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------

TRIM_TEMP    = 27
TRIM_VDD     = 1.2
IIN_DC       = 40e-6     # nominal; a row's iin parameter replaces it
ICONST       = 10e-6     # nominal; a row's iconst parameter replaces it
THD_FREQ     = 10e6
THD_PERIODS  = 10
THD_PEAK     = 0.2       # of the input bias; a row's amplitude parameter replaces it
NOISE_FREQ   = 10e6
NOISE_SPAN   = (1e3, 3e9)
SUPPLY_STEP  = 0.06      # V, up at STEP_TIMES[0] and back at STEP_TIMES[1]
STEP_TIMES   = (1e-6, 6e-6)
STEP_EDGE    = 100e-9    # slow enough that CL's charge current stays out of the tone
STEP_TONE    = 20e6
STEP_BAND_DB = 0.05
CODES        = list(range(32))

# Planted M1/M2 offset of the code16_offset bench: two sigma of the pair's
# threshold difference, sqrt(2) 3.9 mV um / sqrt(80 um x 0.13 um), added to
# every unit of M2 in this bench's own runs.
OFFSET_V     = 2 * 2 ** 0.5 * 3.9e-3 / (80 * 0.13) ** 0.5

# DC window of a healthy operating point.  The input window is the one the
# TIA is specified for; a solution outside either is a wrong state of the
# loop or a part out of its input range, and fails the run.
IOUT_WINDOW  = (5e-6, 250e-6)
VIN_WINDOW   = (0.65, 0.90)

# Gmin stepping and its singular-matrix notes are normal on the way to an
# operating point; an analysis that gives up says so in these words.
ERROR_LINE = re.compile(r"^\s*error|\berror:|timestep too small|simulation\(s\) aborted"
                        r"|could not find|no such vector|not available",
                        re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

def iin():
    """DC current of the TIA; the part is trimmed at its own current."""
    return float(os.environ.get("SIGNOFF_IIN", IIN_DC))


def pin_params(code, ts, tc):
    names = [f"d{i}" for i in range(5)] + [f"ts{i}" for i in range(4)] \
        + [f"tc{i}" for i in range(4)]
    values = [(code >> i) & 1 for i in range(5)] + [(ts >> i) & 1 for i in range(4)] \
        + [(tc >> i) & 1 for i in range(4)]
    return dict(zip(names, values))


# control lines put in front of every analysis of this run
PLANT = []


def macro(title, temp, vdd):
    """Title, models, netlists and conditions that every deck of the macro
    starts with."""
    return [
        f"Hamvari {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'hamvari_top.spice'}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param iconst={float(os.environ.get('SIGNOFF_ICONST', ICONST)):g}",
    ]


def deck(title, temp, vdd, body, control, code=16, ts=8, tc=8):
    params = " ".join(f"{k}={v}" for k, v in pin_params(code, ts, tc).items())
    return "\n".join([
        *macro(title, temp, vdd),
        f".param {params}",
        f".include {ROOT / 'benches' / 'source_load.inc'}",
        f".include {ROOT / 'benches' / 'fixture.inc'}",
        f".include {ROOT / 'benches' / 'pins_dc.inc'}",
        f".include {ROOT / 'benches' / 'nodeset.inc'}",
        body,
        ".control",
        "set num_threads=1",
        "option method=gear reltol=1e-4",
        *PLANT,
        control,
        ".endc",
        ".end",
        "",
    ])


PIN_SOURCES = [f"vpd{i}" for i in range(5)] + [f"vps{i}" for i in range(4)] \
    + [f"vpc{i}" for i in range(4)]


def set_code(code, ts, tc, vdd):
    """Pin levels by alter, so the circuit is not parsed again."""
    levels = pin_params(code, ts, tc).values()
    return "\n".join(f"alter {source} dc = {level * vdd:g}"
                     for source, level in zip(PIN_SOURCES, levels))


def op_check(tag, plot=None):
    """DC state of the operating point just computed; IN and VIL's branch
    must be saved.  After an AC analysis the node voltages and branch
    currents are phasors, so the DC levels are read from the kept
    operating-point plot.  The output current is the load's own, which no
    extraction renames."""
    prefix = f"{plot}." if plot else ""
    return "\n".join([
        f"let iout_dc = {prefix}vil#branch",
        f"let vin_dc = {prefix}v(IN)",
        f'echo "result {tag}_iout = $&iout_dc"',
        f'echo "result {tag}_vin = $&vin_dc"',
    ])


def fingers(netlist, cell, net, gate):
    """Instance names of the MOS fingers in one subcircuit of the netlist
    under test, the schematic or the extraction, that have net on a
    diffusion and gate on their gate.  Extraction renames and splits the
    devices and names either diffusion of a finger its drain, so a finger
    is found by its terminals, with net in either place."""
    names, inside = [], False
    for row in pathlib.Path(netlist).read_text().splitlines():
        words = row.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX" and len(words) > 5 \
                and net in (words[1].lower(), words[3].lower()) \
                and words[2].lower() == gate \
                and words[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            names.append(words[0].lower())
    if not names:
        raise BenchError(f"no finger with {net} on a diffusion and {gate} on its gate "
                         f"in {cell} of the netlist")
    return names


def m2_units(netlist):
    """M2's fingers in the quad."""
    return fingers(netlist, "hamvari_quad", "d2", "g")


CASCODE_PATH = "xtop.xcasc"


def sink_current(netlist):
    """Expression of the level-shift sink's current, the sum over its
    fingers in the cascode cell (drain on G, gate on VBN)."""
    return " + ".join(f"@n.{CASCODE_PATH}.{name}.nsg13_lv_nmos[ids]"
                      for name in fingers(netlist, "hamvari_cascode", "g", "vbn"))


def plant_offset(volts):
    return [f"alter @n.xtop.xquad.{name}.nsg13_lv_nmos[delvto] = {volts:.6g}"
            for name in m2_units(os.environ["SIGNOFF_NETLIST"])]


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

def results_of(name, rows):
    """The "result KEY = VALUE" lines of a log; an error line fails."""
    for row in rows:
        if ERROR_LINE.search(row):
            raise BenchError(f"{name}: {row.strip()}")
    results = {}
    for row in rows:
        if row.startswith("result "):
            key, _, value = row[len("result "):].partition(" = ")
            try:
                results[key.strip()] = float(value)
            except ValueError:
                raise BenchError(f"{name}: unreadable result line '{row}'")
    return results


def run(name, text):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}")
    return results_of(name, log.splitlines())


class Session:
    """One ngspice process in pipe mode that keeps its circuit between
    analyses.  Loading the kit's models takes about 2.5 s of a trim
    measurement's 4 s, and every operating point starts afresh, so a
    measurement reads the same as in a process of its own."""

    MARK = "session-ready"

    def __init__(self, name, text, command="ngspice"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        (folder / f"{name}.sp").write_text(text)
        self.name = name
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen([command, "-p", f"{name}.sp"], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run(name, "")

    def run(self, name, control):
        """Output of the control lines, up to a marker echoed after them."""
        self.log.write(f"* {name}\n")
        self.process.stdin.write(f"{control}\necho {self.MARK}\n")
        self.process.stdin.flush()
        rows = []
        while True:
            row = self.process.stdout.readline()
            if not row:
                self.log.writelines(rows)
                raise BenchError(f"{name}: ngspice ended in the session {self.name}")
            if row.strip() == self.MARK:
                break
            rows.append(row)
        self.log.writelines(rows)
        self.log.flush()
        return results_of(name, rows)

    def abandon(self):
        self.process.kill()
        self.process.wait()
        self.log.close()

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.log.write(self.process.stdout.read())
        self.log.close()
        if self.process.wait() != 0:
            raise BenchError(f"{self.name}: ngspice exited with {self.process.returncode}")


def need(results, key, name):
    if key not in results or not math.isfinite(results[key]):
        raise BenchError(f"{name}: no value for {key}")
    return results[key]


def check_op(results, tag, name):
    iout = need(results, f"{tag}_iout", name)
    vin = need(results, f"{tag}_vin", name)
    if not IOUT_WINDOW[0] <= abs(iout) <= IOUT_WINDOW[1]:
        raise BenchError(f"{name}: {tag} output current {iout:.3e} A is no working point")
    if not VIN_WINDOW[0] <= vin <= VIN_WINDOW[1]:
        raise BenchError(f"{name}: {tag} input at {vin:.3f} V is no working point")


# -----------------------------------------------------------------------------
# Gain at 1 MHz
# -----------------------------------------------------------------------------

def gains(name, codes, ts, tc, temp, vdd, session=None):
    """Gain at each code, in a process of its own or in a session whose
    circuit is at the same temperature and supply.  The AC analysis solves
    its own operating point; keepopinfo keeps it as the plot op1, so the
    DC check reads it there rather than from a second solution of the
    same point."""
    steps = ["option keepopinfo"]
    for code in codes:
        steps += [set_code(code, ts, tc, vdd),
                  "ac lin 1 1e6 1e6",
                  "let gain = db(i(VIL))",
                  f'echo "result gain{code} = $&gain"',
                  op_check(f"op{code}", plot="op1"),
                  "destroy all"]
    if session:
        results = session.run(name, "\n".join(steps))
    else:
        results = run(name, deck(name, temp, vdd, f"IIN vtia IN dc {iin():g} ac 1",
                                 "\n".join(steps), ts=ts, tc=tc))
    out = {}
    for code in codes:
        check_op(results, f"op{code}", name)
        out[code] = need(results, f"gain{code}", name)
    return out


# -----------------------------------------------------------------------------
# Production trim
# -----------------------------------------------------------------------------

def production_trim():
    """The production trim on the transistors at 27 C and 1.2 V."""
    count = iter(range(1, 5))
    session = Session("trim", deck("trim", TRIM_TEMP, TRIM_VDD,
                                   f"IIN vtia IN dc {iin():g} ac 1", ""))

    def measure(ts, tc):
        table = gains(f"trim_measure{next(count)}", [0, 31], ts, tc, TRIM_TEMP, TRIM_VDD,
                      session=session)
        return table[0], table[31]

    try:
        final = trim.procedure(measure)
    except BaseException:
        session.abandon()
        raise
    session.close()
    print(f"trim_ts = {final.ts}")
    print(f"trim_tc = {final.tc}")
    print(f"trim_ts_clamped = {int(final.ts_clamped)}")
    print(f"trim_tc_clamped = {int(final.tc_clamped)}")
    return final


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def corner():
    return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])


def bench_gainlaw(codes):
    temp, vdd = corner()
    table = gains("gainlaw", CODES, codes.ts, codes.tc, temp, vdd)
    values = [table[k] for k in CODES]
    for code in CODES:
        print(f"gain_code{code:02d}_db = {table[code]:.4f}")
    print(f"range_db = {line.gain_range(CODES, values):.4f}")
    print(f"law_error_db = {line.law_error(CODES, values):.4f}")


def bench_code16(codes):
    temp, vdd = corner()
    table = gains("code16", [16], codes.ts, codes.tc, temp, vdd)
    print(f"gain_db = {table[16]:.4f}")


def bench_vin(codes):
    """Input voltage at codes 0, 16 and 31; gains() fails the run outside
    the input window, so a part that leaves it has no figure."""
    temp, vdd = corner()
    steps = []
    for code in (0, 16, 31):
        steps += [set_code(code, codes.ts, codes.tc, vdd), "op", op_check(f"op{code}")]
    results = run("vin", deck("vin", temp, vdd, f"IIN vtia IN dc {iin():g}", "\n".join(steps),
                              ts=codes.ts, tc=codes.tc))
    values = []
    for code in (0, 16, 31):
        check_op(results, f"op{code}", "vin")
        values.append(need(results, f"op{code}_vin", "vin"))
        print(f"vin_code{code:02d}_v = {values[-1]:.4f}")
    print(f"vin_max_v = {max(values):.4f}")
    print(f"vin_min_v = {min(values):.4f}")


AC_CODES = (0, 8, 16, 24, 31)


def bench_ac(codes):
    """-3 dB frequency and peaking at five codes over the range, the lowest
    of the frequencies and the largest peaking.  Each AC analysis keeps its
    own operating point for the DC check."""
    temp, vdd = corner()
    steps = ["option keepopinfo", "save vil#branch in"]
    for code in AC_CODES:
        steps += [set_code(code, codes.ts, codes.tc, vdd),
                  "ac dec 40 1e6 3e9",
                  op_check(f"op{code}", plot="op1"),
                  "set filetype=binary",
                  f"write ac{code}.raw vil#branch",
                  "destroy all"]
    text = deck("ac", temp, vdd, f"IIN vtia IN dc {iin():g} ac 1", "\n".join(steps),
                ts=codes.ts, tc=codes.tc)
    results = run("ac", text)
    curves = {}
    for code in AC_CODES:
        check_op(results, f"op{code}", "ac")
        plot = raw.read(pathlib.Path(os.environ["SIGNOFF_DIR"]) / f"ac{code}.raw")[0]
        curves[code] = (plot.data["frequency"], plot.data["i(vil)"])
    for code in AC_CODES:
        print(f"bandwidth_code{code:02d}_mhz = {response.bandwidth(*curves[code]) / 1e6:.2f}")
    print(f"bandwidth_mhz = {response.bandwidth(*curves[31]) / 1e6:.2f}")
    code, lowest = response.lowest_bandwidth(curves)
    print(f"bandwidth_min_mhz = {lowest / 1e6:.2f}")
    print(f"bandwidth_min_code = {code}")
    peaks = []
    for code in AC_CODES:
        peaks.append(response.peaking(*curves[code]))
        print(f"peaking_code{code:02d}_db = {peaks[-1]:.3f}")
    print(f"peaking_db = {max(peaks):.3f}")


def bench_thd(codes):
    temp, vdd = corner()
    period = 1.0 / THD_FREQ
    stop = period * (THD_PERIODS + 10)
    steps = [set_code(31, codes.ts, codes.tc, vdd), "op", op_check("op31"),
             "save vil#branch",
             f"tran {period / 400:.4g} {stop:.4g} 0 {period / 400:.4g}",
             "set filetype=binary",
             "write thd.raw vil#branch"]
    peak = float(os.environ.get("SIGNOFF_AMPLITUDE", THD_PEAK)) * iin()
    source = f"IIN vtia IN dc {iin():g} sin({iin():g} {peak:g} {THD_FREQ})"
    results = run("thd", deck("thd", temp, vdd, source, "\n".join(steps),
                              ts=codes.ts, tc=codes.tc))
    check_op(results, "op31", "thd")
    plot = raw.read(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "thd.raw")[0]
    value = thd.thd_dbc(plot.data["time"], plot.data["i(vil)"], THD_FREQ, THD_PERIODS)
    print(f"thd_dbc = {value:.2f}")


def bench_noise(codes):
    temp, vdd = corner()
    steps = [set_code(31, codes.ts, codes.tc, vdd), "op", op_check("op31"),
             f"noise v(OUT) IIN lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g}",
             "setplot noise1",
             "let inz = mean(inoise_spectrum)",
             'echo "result inoise = $&inz"']
    results = run("noise", deck("noise", temp, vdd, f"IIN vtia IN dc {iin():g} ac 1",
                                "\n".join(steps), ts=codes.ts, tc=codes.tc))
    check_op(results, "op31", "noise")
    print(f"input_noise_pa = {need(results, 'inoise', 'noise') * 1e12:.3f}")


def parse_spectrum(text, source, least=50):
    """Rows of frequency and density written by wrdata."""
    rows = [row.split() for row in text.splitlines() if row.strip()]
    try:
        spectrum = [(float(freq), float(value)) for freq, value in rows]
    except ValueError:
        raise BenchError(f"{source}: unreadable row")
    if len(spectrum) < least:
        raise BenchError(f"{source}: only {len(spectrum)} points")
    if any(not (math.isfinite(value) and value > 0) for _, value in spectrum):
        raise BenchError(f"{source}: a density that is not a positive number")
    return spectrum


def read_spectrum(path, least=50):
    return parse_spectrum(path.read_text(), path, least)


def bench_noise_spectrum(codes):
    """Input-referred noise density of code 31 over frequency, into
    noise_spectrum.txt."""
    temp, vdd = corner()
    steps = [set_code(31, codes.ts, codes.tc, vdd), "op", op_check("op31"),
             f"noise v(OUT) IIN dec 10 {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g}",
             "setplot noise1",
             "set wr_singlescale",
             "wrdata noise_spectrum.txt inoise_spectrum"]
    results = run("noise_spectrum", deck("noise_spectrum", temp, vdd,
                                         f"IIN vtia IN dc {iin():g} ac 1",
                                         "\n".join(steps), ts=codes.ts, tc=codes.tc))
    check_op(results, "op31", "noise_spectrum")
    spectrum = read_spectrum(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "noise_spectrum.txt")
    for freq, value in spectrum:
        if abs(math.log10(freq / NOISE_FREQ)) < 1e-6:
            print(f"input_noise_pa = {value * 1e12:.3f}")
    print(f"noise_points = {len(spectrum)}")


def tone_amplitudes(time, current, freq, start, stop):
    """Amplitude of the tone in each whole period between start and stop,
    by a least-squares fit of a sine, a cosine and an offset, with the
    period's mid time."""
    period = 1.0 / freq
    mids, amplitudes = [], []
    begin = start
    while begin + period <= stop + 1e-15:
        window = (time >= begin) & (time < begin + period)
        if window.sum() < 20:
            raise BenchError(f"too few points in the period at {begin:.4g} s")
        phase = 2 * math.pi * freq * time[window]
        basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(window.sum())])
        fit = np.linalg.lstsq(basis, current[window], rcond=None)[0]
        mids.append(begin + 0.5 * period)
        amplitudes.append(math.hypot(fit[0], fit[1]))
        begin += period
    return np.array(mids), np.array(amplitudes)


def settling_after(mids, amplitudes, step, final_from, band_db):
    """Time after the step of the end of the last period whose tone
    amplitude lies outside band_db of the settled amplitude, which is the
    mean of the periods from final_from on."""
    final = amplitudes[mids >= final_from].mean()
    error = np.abs(20 * np.log10(amplitudes / final))
    outside = np.nonzero((mids > step) & (error > band_db))[0]
    period = mids[1] - mids[0]
    settle = 0.0 if len(outside) == 0 else mids[outside[-1]] + 0.5 * period - step
    return settle, final, error[mids > step].max()


def bench_supply(codes):
    """Supply sensitivity of the trimmed code-31 gain, and the settling of
    the gain after a supply step up and back."""
    temp, vdd = corner()
    supplies = (1.08, 1.2, 1.32)
    gain = {supply: gains(f"supply_{supply:g}", [31], codes.ts, codes.tc, temp, supply)[31]
            for supply in supplies}
    for supply in supplies:
        label = f"{supply:.2f}".replace(".", "v")
        print(f"gain_code31_{label}_db = {gain[supply]:.4f}")
    span = supplies[-1] - supplies[0]
    print(f"supply_sensitivity_db_per_v = {(gain[supplies[-1]] - gain[supplies[0]]) / span:.4f}")

    up, down = STEP_TIMES
    high = vdd + SUPPLY_STEP
    wave = (f"[ 0 {vdd:g} {up:g} {vdd:g} {up + STEP_EDGE:g} {high:g} "
            f"{down:g} {high:g} {down + STEP_EDGE:g} {vdd:g} ]")
    raised = [source for source, level in zip(PIN_SOURCES, pin_params(31, codes.ts, codes.tc).values())
              if level]
    period = 1.0 / STEP_TONE
    stop = down + (down - up)
    steps = [set_code(31, codes.ts, codes.tc, vdd),
             *[f"alter @{source}[pwl] = {wave}" for source in ["vdd"] + raised],
             "op", op_check("op31"),
             "save vil#branch",
             f"tran {period / 100:.4g} {stop:.4g} 0 {period / 100:.4g}",
             "set filetype=binary",
             "write supply_step.raw vil#branch"]
    source = f"IIN vtia IN dc {iin():g} sin({iin():g} {0.1 * iin():g} {STEP_TONE:g})"
    results = run("supply_step", deck("supply_step", temp, vdd, source, "\n".join(steps),
                                      ts=codes.ts, tc=codes.tc))
    check_op(results, "op31", "supply_step")
    plot = raw.read(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "supply_step.raw")[0]
    time, current = plot.data["time"], plot.data["i(vil)"]
    mids, amplitudes = tone_amplitudes(time, current, STEP_TONE, 0.5 * up, stop)
    before = mids < down
    settle_up, raised_amplitude, peak_up = settling_after(
        mids[before], amplitudes[before], up, down - 0.2 * (down - up), STEP_BAND_DB)
    settle_down, base_amplitude, peak_down = settling_after(
        mids, amplitudes, down, stop - 0.2 * (down - up), STEP_BAND_DB)
    if max(settle_up, settle_down) > 0.6 * (down - up):
        raise BenchError("the gain did not settle between the supply steps")
    print(f"step_gain_change_db = {20 * math.log10(raised_amplitude / base_amplitude):.4f}")
    print(f"step_up_peak_db = {peak_up:.4f}")
    print(f"step_down_peak_db = {peak_down:.4f}")
    print(f"step_up_settle_us = {settle_up * 1e6:.3f}")
    print(f"step_down_settle_us = {settle_down * 1e6:.3f}")


def bench_power(codes):
    temp, vdd = corner()
    steps = [set_code(31, codes.ts, codes.tc, vdd), "op", op_check("op31"),
             "tran 1n 2u",
             "meas tran ivdd avg i(VDD) from=1u to=2u",
             'echo "result ivdd = $&ivdd"']
    results = run("power", deck("power", temp, vdd, f"IIN vtia IN dc {iin():g}",
                                "\n".join(steps), ts=codes.ts, tc=codes.tc))
    check_op(results, "op31", "power")
    print(f"power_mw = {-need(results, 'ivdd', 'power') * vdd * 1e3:.4f}")


TABLE_TEMPS = (-40, 27, 105)


def bench_gaintable(codes):
    """Trimmed gain of every code at three temperatures and the corner's
    supply, written as a table into gaintable.txt for the user."""
    vdd = corner()[1]
    # The main job runs alone, so the three tables run side by side, each
    # in a single-threaded ngspice process of its own.
    with concurrent.futures.ThreadPoolExecutor(len(TABLE_TEMPS)) as pool:
        jobs = {temp: pool.submit(gains, f"gaintable_{temp}", CODES, codes.ts, codes.tc,
                                  temp, vdd)
                for temp in TABLE_TEMPS}
        tables = {temp: job.result() for temp, job in jobs.items()}
    rows = [f"Trimmed current gain in dB at 1 MHz, {os.environ.get('SIGNOFF_PROCESS', '')} "
            f"process, {vdd:g} V, trimmed at {TRIM_TEMP} C and {TRIM_VDD:g} V",
            f"TS = {codes.ts}, TC = {codes.tc}"
            + ("  (a trim code was clamped)" if codes.ts_clamped or codes.tc_clamped else ""),
            "",
            f"{'code':<9}" + "".join(f"{f'{temp} C':>10}" for temp in TABLE_TEMPS)]
    for code in CODES:
        rows.append(f"{code:<9}" + "".join(f"{tables[temp][code]:>10.3f}" for temp in TABLE_TEMPS))
    rows.append("")
    for label, measure in (("range", line.gain_range), ("law error", line.law_error)):
        rows.append(f"{label:<9}" + "".join(
            f"{measure(CODES, [tables[temp][k] for k in CODES]):>10.3f}" for temp in TABLE_TEMPS))
    text = "\n".join(rows) + "\n"
    (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "gaintable.txt").write_text(text)
    for temp in TABLE_TEMPS:
        values = [tables[temp][k] for k in CODES]
        tag = f"m{-temp}" if temp < 0 else str(temp)
        print(f"range_{tag}c_db = {line.gain_range(CODES, values):.4f}")
        print(f"law_error_{tag}c_db = {line.law_error(CODES, values):.4f}")


BENCHES = {
    "gainlaw": bench_gainlaw,
    "gaintable": bench_gaintable,
    "code16":  bench_code16,
    "code16_offset": bench_code16,
    "vin":     bench_vin,
    "ac":      bench_ac,
    "thd":     bench_thd,
    "noise":   bench_noise,
    "noise_spectrum": bench_noise_spectrum,
    "power":   bench_power,
    "supply":  bench_supply,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: aftertrim.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        if argv[1] == "code16_offset":
            PLANT.extend(plant_offset(OFFSET_V))
        codes = production_trim()
        BENCHES[argv[1]](codes)
    except (BenchError, raw.RawError, ValueError, KeyError) as failure:
        print(f"aftertrim: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
