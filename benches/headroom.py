#!/usr/bin/env python3
# =============================================================================
# headroom.py   Saturation margins of the cascodes and DAC units
# =============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import aftertrim  # noqa: E402

IIN = 40e-6

# case, code, TS, TC; TS stays at mid-scale
CASES = [("c0", 0, 8, 8), ("c0tc", 0, 8, 0), ("c31", 31, 8, 8), ("c31tc", 31, 8, 15)]


def dac_bit0_unit(netlist):
    """Fingers of the DAC unit that carries bit 0: the PMOS source on PG
    whose drain is the diffusion that bit 0's switch to VCP shares.
    The unit sits on VCP at code 31 and on VCN at code 0, the highest node
    in each case."""
    switch = aftertrim.fingers(netlist, "hamvari_dac", "vcp", "db0")
    node = None
    for row in pathlib.Path(netlist).read_text().splitlines():
        words = row.split()
        if words and words[0].lower() == switch[0]:
            node = words[3].lower() if words[1].lower() == "vcp" else words[1].lower()
    if node is None:
        raise aftertrim.BenchError("bit 0's switch has no drain node")
    return aftertrim.fingers(netlist, "hamvari_dac", node, "pg")


def margins(prefix, names, tag, kind):
    """VDS less the model's VDS,sat of each finger, in mV; the bench
    prints the smallest."""
    lines = []
    for index, name in enumerate(names):
        device = f"@n.{prefix}.{name}.n{kind}"
        lines += [f"let margin = 1000*(abs({device}[vds]) - abs({device}[vdss]))",
                  f'echo "result {tag}_{index} = $&margin"']
    return lines


def main():
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp, vdd = aftertrim.corner()
    groups = {
        "mc1_margin": (aftertrim.CASCODE_PATH, aftertrim.fingers(netlist, "hamvari_cascode", "in", "vcn"),
                       "sg13_lv_nmos"),
        "mc2_margin": (aftertrim.CASCODE_PATH, aftertrim.fingers(netlist, "hamvari_cascode", "out", "vcp"),
                       "sg13_lv_nmos"),
        "dac_margin": ("xtop.xdac", dac_bit0_unit(netlist), "sg13_lv_pmos"),
    }

    steps = []
    for case, code, ts, tc in CASES:
        steps += [aftertrim.set_code(code, ts, tc, vdd), "op"]
        for figure, (prefix, names, kind) in groups.items():
            steps += margins(prefix, names, f"{figure}_{case}", kind)
        steps += ["let m1 = 1000*v(xtop.d1c)", "let m2 = 1000*v(xtop.d2c)", "let vin = v(IN)",
                  f'echo "result vds_m1_{case}_mv = $&m1"',
                  f'echo "result vds_m2_{case}_mv = $&m2"',
                  f'echo "result vin_{case} = $&vin"']
    text = aftertrim.deck("headroom", temp, vdd, f"IIN vtia IN dc {IIN:g}", "\n".join(steps))
    results = aftertrim.run("headroom", text)

    for case, *_ in CASES:
        for figure, (_, names, _) in groups.items():
            values = [aftertrim.need(results, f"{figure}_{case}_{index}", "headroom")
                      for index in range(len(names))]
            print(f"{figure}_{case}_mv = {min(values):.2f}")
        for figure in (f"vds_m1_{case}_mv", f"vds_m2_{case}_mv"):
            print(f"{figure} = {aftertrim.need(results, figure, 'headroom'):.2f}")
        print(f"vin_{case} = {aftertrim.need(results, f'vin_{case}', 'headroom'):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (aftertrim.BenchError, KeyError, OSError) as failure:
        print(f"headroom: {failure}", file=sys.stderr)
        sys.exit(1)
