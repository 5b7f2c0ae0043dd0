#!/usr/bin/env python3
# =============================================================================
# aftertrim.py   Trimmed benches of the Hamvari macro
# =============================================================================

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from hamvari import line, raw, response, thd, trim  # noqa: E402

# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------

TRIM_TEMP    = 27
TRIM_VDD     = 1.2
IIN_DC       = 40e-6
ICONST       = 10e-6     # nominal; a row's iconst parameter replaces it
THD_FREQ     = 10e6
THD_PERIODS  = 10
NOISE_FREQ   = 10e6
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

def pin_params(code, ts, tc):
    names = [f"d{i}" for i in range(5)] + [f"ts{i}" for i in range(4)] \
        + [f"tc{i}" for i in range(4)]
    values = [(code >> i) & 1 for i in range(5)] + [(ts >> i) & 1 for i in range(4)] \
        + [(tc >> i) & 1 for i in range(4)]
    return dict(zip(names, values))


# control lines put in front of every analysis of this run
PLANT = []


def deck(title, temp, vdd, body, control, code=16, ts=8, tc=8):
    params = " ".join(f"{k}={v}" for k, v in pin_params(code, ts, tc).items())
    return "\n".join([
        f"Hamvari {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'hamvari_top.spice'}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param iconst={float(os.environ.get('SIGNOFF_ICONST', ICONST)):g}",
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
    """DC state of the operating point just computed; IN must be saved.
    After an AC analysis the node voltages are phasors, so the input's DC
    level is read from the kept operating-point plot; a device's [ids] is
    its DC state either way."""
    vin = f"{plot}.v(IN)" if plot else "v(IN)"
    return "\n".join([
        "let iout_dc = @n.xtop.xcasc.xmc2.nsg13_lv_nmos[ids]",
        f"let vin_dc = {vin}",
        f'echo "result {tag}_iout = $&iout_dc"',
        f'echo "result {tag}_vin = $&vin_dc"',
    ])


def m2_units(netlist):
    """Instance names of M2's units in the quad of the netlist under test,
    the schematic or the extraction: MOS devices with D2 on a diffusion.
    Extraction names either diffusion of a finger its drain, so D2 may sit
    in the source place."""
    names, inside = [], False
    for row in pathlib.Path(netlist).read_text().splitlines():
        words = row.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "hamvari_quad"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX" and len(words) > 5 \
                and "d2" in (words[1].lower(), words[3].lower()) \
                and words[5].lower() == "sg13_lv_nmos":
            names.append(words[0].lower())
    if not names:
        raise BenchError("no unit of M2 found in the quad of the netlist")
    return names


def plant_offset(volts):
    return [f"alter @n.xtop.xquad.{name}.nsg13_lv_nmos[delvto] = {volts:.6g}"
            for name in m2_units(os.environ["SIGNOFF_NETLIST"])]


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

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
    for row in log.splitlines():
        if ERROR_LINE.search(row):
            raise BenchError(f"{name}: {row.strip()}")
    results = {}
    for row in log.splitlines():
        if row.startswith("result "):
            key, _, value = row[len("result "):].partition(" = ")
            try:
                results[key.strip()] = float(value)
            except ValueError:
                raise BenchError(f"{name}: unreadable result line '{row}'")
    return results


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

def gains(name, codes, ts, tc, temp, vdd):
    """Gain at each code.  The AC analysis solves its own operating point;
    keepopinfo keeps it as the plot op1, so the DC check reads it there
    rather than from a second solution of the same point."""
    steps = ["option keepopinfo"]
    for code in codes:
        steps += [set_code(code, ts, tc, vdd),
                  "ac lin 1 1e6 1e6",
                  "let gain = db(i(VIL))",
                  f'echo "result gain{code} = $&gain"',
                  op_check(f"op{code}", plot="op1"),
                  "destroy all"]
    text = deck(name, temp, vdd, f"IIN vtia IN dc {IIN_DC} ac 1", "\n".join(steps),
                ts=ts, tc=tc)
    results = run(name, text)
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

    def measure(ts, tc):
        table = gains(f"trim_measure{next(count)}", [0, 31], ts, tc, TRIM_TEMP, TRIM_VDD)
        return table[0], table[31]

    final = trim.procedure(measure)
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
    results = run("vin", deck("vin", temp, vdd, f"IIN vtia IN dc {IIN_DC}", "\n".join(steps),
                              ts=codes.ts, tc=codes.tc))
    values = []
    for code in (0, 16, 31):
        check_op(results, f"op{code}", "vin")
        values.append(need(results, f"op{code}_vin", "vin"))
        print(f"vin_code{code:02d}_v = {values[-1]:.4f}")
    print(f"vin_max_v = {max(values):.4f}")
    print(f"vin_min_v = {min(values):.4f}")


def bench_ac(codes):
    temp, vdd = corner()
    steps = []
    for code in (31, 0):
        steps += [set_code(code, codes.ts, codes.tc, vdd),
                  "save vil#branch in",
                  "op",
                  op_check(f"op{code}"),
                  "ac dec 40 1e5 1e10",
                  "set filetype=binary",
                  f"write ac{code}.raw vil#branch"]
    text = deck("ac", temp, vdd, f"IIN vtia IN dc {IIN_DC} ac 1", "\n".join(steps),
                ts=codes.ts, tc=codes.tc)
    results = run("ac", text)
    peaks = []
    for code in (31, 0):
        check_op(results, f"op{code}", "ac")
        plot = raw.read(pathlib.Path(os.environ["SIGNOFF_DIR"]) / f"ac{code}.raw")[0]
        freq, h = plot.data["frequency"], plot.data["i(vil)"]
        if code == 31:
            print(f"bandwidth_mhz = {response.bandwidth(freq, h) / 1e6:.2f}")
        peaks.append(response.peaking(freq, h))
        print(f"peaking_code{code}_db = {peaks[-1]:.3f}")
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
    source = f"IIN vtia IN dc {IIN_DC} sin({IIN_DC} {0.2 * IIN_DC} {THD_FREQ})"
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
    results = run("noise", deck("noise", temp, vdd, f"IIN vtia IN dc {IIN_DC} ac 1",
                                "\n".join(steps), ts=codes.ts, tc=codes.tc))
    check_op(results, "op31", "noise")
    print(f"input_noise_pa = {need(results, 'inoise', 'noise') * 1e12:.3f}")


def bench_power(codes):
    temp, vdd = corner()
    steps = [set_code(31, codes.ts, codes.tc, vdd), "op", op_check("op31"),
             "tran 1n 2u",
             "meas tran ivdd avg i(VDD) from=1u to=2u",
             'echo "result ivdd = $&ivdd"']
    results = run("power", deck("power", temp, vdd, f"IIN vtia IN dc {IIN_DC}",
                                "\n".join(steps), ts=codes.ts, tc=codes.tc))
    check_op(results, "op31", "power")
    print(f"power_mw = {-need(results, 'ivdd', 'power') * vdd * 1e3:.4f}")


TABLE_TEMPS = (-40, 27, 105)


def bench_gaintable(codes):
    """Trimmed gain of every code at three temperatures and the corner's
    supply, written as a table into gaintable.txt for the user."""
    vdd = corner()[1]
    tables = {temp: gains(f"gaintable_{temp}", CODES, codes.ts, codes.tc, temp, vdd)
              for temp in TABLE_TEMPS}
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
    "power":   bench_power,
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
