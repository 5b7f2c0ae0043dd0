#!/usr/bin/env python3
# =============================================================================
# model.py   Block runs, behavioural model and its agreement
# =============================================================================

import json
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import aftertrim  # noqa: E402
from aftertrim import BenchError, need, run, set_code  # noqa: E402
from hamvari import model, raw  # noqa: E402

# -----------------------------------------------------------------------------
# Block-run conditions
# -----------------------------------------------------------------------------

SWEEP_VC        = [round(-0.40 + 0.02 * k, 3) for k in range(41)]
VCM_STEP        = 0.01
ADMITTANCE_FREQ = 100e6
NOISE_FREQ      = aftertrim.NOISE_FREQ
IIN_DC          = aftertrim.IIN_DC
TRANSFER_SPAN   = 0.45          # input swept over +-45% of its bias
TRANSFER_STEP   = 0.25e-6
AMPLITUDES      = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40)
THD_AMPLITUDE   = 0.20
TRANSFER_CODES  = (0, 16, 31)

BENCHES = pathlib.Path(__file__).resolve().parent
NOISE_LINE = re.compile(r"^(onoise_\S.*?)\s+=\s+(\S+)\s*$")


def header(title, temp, vdd, includes):
    return [f"Hamvari {title}",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            *[f".include {BENCHES / name}" for name in includes],
            f".temp {temp}",
            f".param vdd={vdd}",
            f".param iconst={float(os.environ.get('SIGNOFF_ICONST', aftertrim.ICONST)):g}"]


def control(lines):
    return [".control", "set num_threads=1", "option method=gear reltol=1e-4",
            *lines, ".endc", ".end", ""]


# -----------------------------------------------------------------------------
# Control path: VC at a few codes, VMID, VBN and their noise
# -----------------------------------------------------------------------------

def control_run(name, temp, vdd):
    """VC = (VCP - VCN) / 2 and the gates' common mode VCM = (VCP + VCN) / 2
    at the DAC points of the model.  VCM differs from VMID by the net
    current into the resistor pair, which changes with the code."""
    pins = " ".join(f"{k}={v}" for k, v in aftertrim.pin_params(16, 8, 8).items())
    lines = header(name, temp, vdd, ["control_block.inc", "source_load.inc"])
    lines += [f".param {pins}",
              f".include {BENCHES / 'pins_dc.inc'}",
              "XTOP D0 D1 D2 D3 D4 TS0 TS1 TS2 TS3 TC0 TC1 TC2 TC3 ICONST VDD 0 hamvari_control",
              f".include {BENCHES / 'nodeset.inc'}"]
    steps = []
    for code, ts, tc in model.DAC_POINTS:
        key = model.dac_key(code, ts, tc)
        steps += [set_code(code, ts, tc, vdd), "op",
                  "let vc = (v(xtop.vcp) - v(xtop.vcn)) / 2",
                  "let vcm = (v(xtop.vcp) + v(xtop.vcn)) / 2",
                  "let vmid = v(xtop.vmid)",
                  "let vbn = v(xtop.vbn)",
                  f'echo "result {key} = $&vc"',
                  f'echo "result vcm_{key[3:]} = $&vcm"',
                  f'echo "result vmid_{key[3:]} = $&vmid"',
                  f'echo "result vbn_{key[3:]} = $&vbn"',
                  "destroy all"]
    results = run(name, "\n".join(lines + control(steps)))
    out = {model.dac_key(*point): need(results, model.dac_key(*point), name)
           for point in model.DAC_POINTS}
    middle = model.dac_key(16, 8, 8)[3:]
    out["vmid"] = need(results, f"vmid_{middle}", name)
    out["vbn"] = need(results, f"vbn_{middle}", name)
    for point in model.DAC_POINTS:
        key = f"vcm_{model.dac_key(*point)[3:]}"
        out[key] = need(results, key, name)
    return out


def control_noise(name, temp, vdd, codes):
    """.noise of VC and VBN in the whole macro at code 31, so that both
    nodes carry the core's gates as their load.  The supply is the nominal
    input, because ICONST's source has no AC value; only the output noise
    is read."""
    steps = ["alter @VDD[acmag] = 1", "op",
             f"noise v(xtop.vcp, xtop.vcn) VDD lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g}",
             "setplot noise1",
             "let vcn = mean(onoise_spectrum) / 2",
             'echo "result vc_noise = $&vcn"',
             "destroy all",
             f"noise v(xtop.vbn) VDD lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g}",
             "setplot noise1",
             "let vbnn = mean(onoise_spectrum)",
             'echo "result vbn_noise = $&vbnn"']
    text = aftertrim.deck(name, temp, vdd, f"IIN vtia IN dc {IIN_DC}", "\n".join(steps),
                          code=31, ts=codes[0], tc=codes[1])
    results = run(name, text)
    return {"vc_noise": need(results, "vc_noise", name),
            "vbn_noise": need(results, "vbn_noise", name)}


# -----------------------------------------------------------------------------
# Core: gain against VC, transfers, noise contributions, operating point
# -----------------------------------------------------------------------------

def core_lines(name, temp, vdd, vcm, vbn, source, vc=0.0):
    lines = header(name, temp, vdd, ["../cells/hamvari_top.spice", "core_block.inc",
                                     "source_load.inc"])
    return lines + [f".param vcm={vcm:.6f} vc={vc:.6f} vbn={vbn:.6f}",
                    "VDD VDD 0 'vdd'",
                    "VBN VBN 0 'vbn'",
                    "VCP VCP 0 'vcm+vc'",
                    "VCN VCN 0 'vcm-vc'",
                    source,
                    "XTOP IN OUT G D1C D2C VCP VCN VBN VDD 0 hamvari_core",
                    ".nodeset v(IN)=0.77 v(G)=0.41 v(D1C)=0.32 v(D2C)=0.36",
                    # the deep n-wells, held only by their feeds (nodeset.inc)
                    ".nodeset v(xtop.dnw1)=1.2 v(xtop.dnw2)=1.2"]


def set_vc(vcm, vc):
    return [f"alter VCP dc = {vcm + vc:.6f}", f"alter VCN dc = {vcm - vc:.6f}"]


def core_sweep(name, temp, vdd, vcm, vbn):
    """Gain at 1 MHz through the real cascodes over SWEEP_VC, about the
    gates' common mode at code 16 and again VCM_STEP below it."""
    steps = []
    for label, centre in (("sweep", vcm), ("lower", vcm - VCM_STEP)):
        for k, vc in enumerate(SWEEP_VC):
            steps += [*set_vc(centre, vc), "ac lin 1 1e6 1e6", "let gain = db(i(VIL))",
                      f'echo "result {label}{k} = $&gain"', "destroy all"]
    lines = core_lines(name, temp, vdd, vcm, vbn, f"IIN vtia IN dc {IIN_DC} ac 1")
    results = run(name, "\n".join(lines + control(steps)))
    points = range(len(SWEEP_VC))
    return {"sweep_vc": list(SWEEP_VC), "sweep_vcm": vcm, "sweep_vcm_step": VCM_STEP,
            "sweep_db": [need(results, f"sweep{k}", name) for k in points],
            "sweep_lower_db": [need(results, f"lower{k}", name) for k in points]}


def core_signal(name, temp, vdd, vcm_codes, vbn, vc_codes, vc_noise):
    """At the VC of codes 0, 16 and 31: the static transfer of the load
    current against the TIA current; at code 31 also the operating point,
    the .noise contributions at OUT and the transfers of VC and VBN to
    OUT."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    low, high = IIN_DC * (1 - TRANSFER_SPAN), IIN_DC * (1 + TRANSFER_SPAN)
    steps = []
    for code in TRANSFER_CODES:
        steps += [*set_vc(vcm_codes[code], vc_codes[code]), "save all", "op",
                  "let vin_dc = v(IN)", "let iout_dc = i(VIL)",
                  f'echo "result op{code}_vin = $&vin_dc"',
                  f'echo "result op{code}_iout = $&iout_dc"',
                  "destroy all", "save vil#branch",
                  f"dc IIN {low:.6g} {high:.6g} {TRANSFER_STEP:.6g}",
                  "set filetype=ascii", f"write {name}_transfer{code}.raw vil#branch",
                  "destroy all"]
    nodes = model.LOOP_NODES
    steps += [*set_vc(vcm_codes[31], vc_codes[31]), "save all", "op"]
    for node in nodes:
        steps += [f"let node_{node.lower()} = v({node})",
                  f'echo "result node_{node.lower()} = $&node_{node.lower()}"']
    steps += ["destroy all",
              f"noise v(OUT) IIN lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g} 1",
              "setplot noise1", "print all",
              "let zout = mean(onoise_spectrum) / mean(inoise_spectrum)",
              'echo "result z_out = $&zout"',
              "destroy all",
              "alter @IIN[acmag] = 0", "alter @VCP[acmag] = 1",
              "alter @VCN[acmag] = 1", "alter @VCN[acphase] = 180",
              f"ac lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g}",
              "let tvc = mag(v(OUT))", 'echo "result vc_to_out = $&tvc"',
              "destroy all",
              "alter @VCP[acmag] = 0", "alter @VCN[acmag] = 0", "alter @VBN[acmag] = 1",
              f"ac lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g}",
              "let tvbn = mag(v(OUT))", 'echo "result vbn_to_out = $&tvbn"']
    lines = core_lines(name, temp, vdd, vcm_codes[31], vbn, f"IIN vtia IN dc {IIN_DC} ac 1")
    results = run(name, "\n".join(lines + control(steps)))

    for code in TRANSFER_CODES:
        aftertrim.check_op(results, f"op{code}", name)
    out = {f"node_{node.lower()}": need(results, f"node_{node.lower()}", name)
           for node in nodes}
    for code in TRANSFER_CODES:
        plot = raw.read(folder / f"{name}_transfer{code}.raw")[0]
        out[f"transfer{code}_in"] = [float(x) for x in np.real(plot.data[plot.variables[0][0]])]
        out[f"transfer{code}_out"] = [float(x) for x in np.real(plot.data["i(vil)"])]
    out["z_out"] = need(results, "z_out", name)
    out["vc_to_out"] = need(results, "vc_to_out", name)
    out["vbn_to_out"] = need(results, "vbn_to_out", name)
    out["vc_noise"] = vc_noise[0]
    out["vbn_noise"] = vc_noise[1]
    out["noise_groups"] = noise_groups((folder / f"{name}.log").read_text(), name)
    return out


GROUPS = [("quad", "xtop.xquad."), ("cascode cell", "xtop.xcasc."),
          ("TIA source", "rtia"), ("slicer load", "xrl.")]


def noise_groups(log, name):
    """Each device's .noise contribution at OUT, summed in power by group.
    A device's total is the vector whose name is no other vector's name
    with a generator suffix."""
    values = {}
    for row in log.splitlines():
        found = NOISE_LINE.match(row.strip())
        if found:
            try:
                values[found.group(1).lower()] = float(found.group(2))
            except ValueError:
                raise BenchError(f"{name}: unreadable noise line '{row}'")
    total = values.pop("onoise_spectrum", None)
    if total is None or not values:
        raise BenchError(f"{name}: no .noise contributions in the log")
    devices = [key for key in values
               if not any(key != other and key.startswith(other + "_") for other in values)]
    groups = {}
    for key in devices:
        device = key[len("onoise_"):]
        group = next((label for label, part in GROUPS if part in device), "other")
        groups[group] = groups.get(group, 0.0) + values[key] ** 2
    summed = math.sqrt(sum(groups.values()))
    if not math.isclose(summed, total, rel_tol=0.02):
        raise BenchError(f"{name}: device contributions sum to {summed:.4g} V/rtHz, "
                         f"the total is {total:.4g}")
    return {group: math.sqrt(power) for group, power in sorted(groups.items())}


# -----------------------------------------------------------------------------
# Core admittances at the operating point of code 31
# -----------------------------------------------------------------------------

def core_admittance(name, temp, vdd, vcm, vbn, vc, nodes):
    """Admittance matrix of the loop's nodes, every node held at its
    operating point and one driven at a time."""
    held = {node: f"VH{node}" for node in model.LOOP_NODES}
    lines = core_lines(name, temp, vdd, vcm, vbn, f"IIN vtia IN dc {IIN_DC}", vc)
    lines += [f"{source} {node} 0 dc {nodes[f'node_{node.lower()}']:.6f}"
              for node, source in held.items()]
    steps = []
    for column, driven in enumerate(model.LOOP_NODES):
        steps += [f"alter @{source}[acmag] = {1 if node == driven else 0}"
                  for node, source in held.items()]
        steps.append(f"ac lin 1 {ADMITTANCE_FREQ:g} {ADMITTANCE_FREQ:g}")
        for row, node in enumerate(model.LOOP_NODES):
            # current into the node from its holding source
            steps += [f"let yr = -real(i({held[node]}))", f"let yi = -imag(i({held[node]}))",
                      f'echo "result yre_{row}_{column} = $&yr"',
                      f'echo "result yim_{row}_{column} = $&yi"']
        if driven == "OUT":
            steps += ["let lr = -real(i(VIL))", "let li = -imag(i(VIL))",
                      'echo "result y_load_re = $&lr"', 'echo "result y_load_im = $&li"']
        steps.append("destroy all")
    results = run(name, "\n".join(lines + control(steps)))
    size = len(model.LOOP_NODES)
    return {"y_re": [need(results, f"yre_{r}_{c}", name) for r in range(size) for c in range(size)],
            "y_im": [need(results, f"yim_{r}_{c}", name) for r in range(size) for c in range(size)],
            "y_load_re": need(results, "y_load_re", name),
            "y_load_im": need(results, "y_load_im", name),
            "y_frequency": ADMITTANCE_FREQ}


# -----------------------------------------------------------------------------
# All block runs at one condition
# -----------------------------------------------------------------------------

def blocks(temp, vdd, codes=None, signal=True):
    """Block results at one temperature and supply.  With signal, the
    transfers, noise and admittances are taken at the trim codes given
    (TS = TC = 8 without)."""
    ts, tc = (codes.ts, codes.tc) if codes else (8, 8)
    results = control_run("block_control", temp, vdd)
    centre = results[f"vcm_{model.dac_key(16, 8, 8)[3:]}"]
    results.update(core_sweep("block_sweep", temp, vdd, centre, results["vbn"]))
    if not signal:
        return results
    dac = model.Dac.fit(results)
    vc_codes = {code: dac.vc(code, ts, tc) for code in TRANSFER_CODES}
    vcm_codes = {code: dac.vcm(code, ts, tc) for code in TRANSFER_CODES}
    results.update(control_noise("block_noise", temp, vdd, (ts, tc)))
    results.update(core_signal("block_signal", temp, vdd, vcm_codes, results["vbn"],
                               vc_codes, (results["vc_noise"], results["vbn_noise"])))
    results.update(core_admittance("block_admittance", temp, vdd, vcm_codes[31],
                                   results["vbn"], vc_codes[31], results))
    return results


def write_json(name, content):
    path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / name
    path.write_text(json.dumps(content, indent=1, sort_keys=True) + "\n")


def condition():
    return {"corner": os.environ.get("SIGNOFF_CORNER", ""),
            "process": os.environ.get("SIGNOFF_PROCESS", ""),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "seed": os.environ.get("SIGNOFF_SEED", "")}


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def bench_model():
    """Transistors trimmed and read at every code; the model, built from
    block runs at the same corner, evaluated at the transistors' own trim
    codes; and the largest distance between the two."""
    codes = aftertrim.production_trim()
    temp, vdd = aftertrim.corner()
    transistors = aftertrim.gains("transistors", aftertrim.CODES, codes.ts, codes.tc, temp, vdd)
    transistor_db = [transistors[k] for k in aftertrim.CODES]

    results = blocks(temp, vdd, codes)
    law = model.Law(model.Dac.fit(results), model.Core.fit(results))
    model_db = law.gains(codes.ts, codes.tc)
    loop = model.InputLoop.fit(results)
    noise = model.Noise.fit(results)
    transfers = {code: model.Transfer.fit(results, IIN_DC, f"transfer{code}")
                 for code in TRANSFER_CODES}

    print(f"gain_error_db = {model.gain_error(model_db, transistor_db):.4f}")
    span, error, centre = law.figures(codes.ts, codes.tc)
    print(f"model_range_db = {span:.4f}")
    print(f"model_law_error_db = {error:.4f}")
    print(f"model_code16_db = {centre:.4f}")
    print(f"model_bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.2f}")
    print(f"model_peaking_code31_db = {loop.peaking_db():.3f}")
    print(f"model_thd_dbc = {transfers[31].thd_dbc(THD_AMPLITUDE):.2f}")
    print(f"model_hd3_dbc = {transfers[31].hd3_dbc(THD_AMPLITUDE):.2f}")
    print(f"model_input_noise_pa = {noise.input_noise() * 1e12:.3f}")
    print(f"model_iur_mv = {law.dac.iur * 1e3:.3f}")
    print(f"model_division_db = {law.core.division_db:.4f}")
    print(f"model_alpha_per_v = {float(law.core.alpha(0.0)):.4f}")
    # IN and G as one node, with the TIA's 50 fF
    print(f"model_c_input_ff = {(loop.capacitance[:2, :2].sum()) * 1e15:.1f}")

    write_json("model.json", {
        "condition": condition(),
        "trim": {"ts": codes.ts, "tc": codes.tc},
        "transistor_db": transistor_db,
        "model_db": model_db,
        "thd_dbc": {str(code): {f"{a:.2f}": transfers[code].thd_dbc(a) for a in AMPLITUDES}
                    for code in TRANSFER_CODES},
        "hd3_dbc": {str(code): {f"{a:.2f}": transfers[code].hd3_dbc(a) for a in AMPLITUDES}
                    for code in TRANSFER_CODES},
        "noise_terms_pa": {k: v * 1e12 for k, v in noise.terms().items()},
        "poles_mhz": [[float(p.real) / 1e6, float(p.imag) / 1e6] for p in loop.poles_hz()],
        "blocks": results})


def bench_blocks():
    """Block runs alone at the point, for the records of make model."""
    temp, vdd = aftertrim.corner()
    results = blocks(temp, vdd, signal=False)
    law = model.Law(model.Dac.fit(results), model.Core.fit(results))
    print(f"iur_mv = {law.dac.iur * 1e3:.3f}")
    print(f"vc16_mv = {law.dac.vc16 * 1e3:.3f}")
    print(f"division_db = {law.core.division_db:.4f}")
    write_json("blocks.json", {"condition": condition(), "blocks": results})


def main(argv):
    benches = {"model": bench_model, "blocks": bench_blocks}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: model.py {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except (BenchError, model.ModelError, raw.RawError, ValueError, KeyError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
