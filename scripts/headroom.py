#!/usr/bin/env python3
# =============================================================================
# headroom.py   Headroom run over corners and crossings
# =============================================================================

import pathlib
import subprocess
import sys

CONFIG = "signoff/hamvari.toml"
POINTS = [
    ("tt_1v20_27c", None),
    ("tt_1v20_27c", "temp=-40"),
    ("tt_1v20_27c", "temp=105"),
    ("ss_1v08_m40c", None),
    ("ss_1v08_m40c", "temp=105"),
    ("ff_1v32_105c", None),
    ("ff_1v32_105c", "temp=-40"),
    ("ff_1v32_105c", "vdd=1.08"),
]
CASES = ["c0", "c0tc", "c31", "c31tc"]
COLUMNS = ["mc1_margin", "mc2_margin", "dac_margin", "vds_m1", "vds_m2"]


def run(corner, at):
    command = ["signoff", "sim", CONFIG, "headroom", "--corner", corner]
    if at:
        command += ["--at", at]
    done = subprocess.run(command, capture_output=True, text=True)
    line = done.stdout.splitlines()[0] if done.stdout else ""
    if done.returncode != 0 or ":" not in line:
        raise SystemExit(f"headroom: {corner} {at or ''} failed\n{done.stdout}{done.stderr}")
    figures = {}
    for item in line.split(":", 1)[1].split(","):
        name, _, value = item.strip().partition("=")
        figures[name] = float(value.split("..")[0])
    return figures


def main():
    rows = []
    header = f"{'point':<28} {'case':<6}" + "".join(f"{c:>12}" for c in COLUMNS) + f"{'vin':>8}"
    rows.append(header)
    for corner, at in POINTS:
        figures = run(corner, at)
        label = corner + (f" {at}" if at else "")
        for case in CASES:
            cells = "".join(f"{figures[f'{c}_{case}_mv']:>12.1f}" for c in COLUMNS)
            rows.append(f"{label:<28} {case:<6}{cells}{figures[f'vin_{case}']:>8.3f}")
    text = "\n".join(rows) + "\n"
    print(text, end="")
    pathlib.Path("doc/headroom.txt").write_text(
        "Saturation margins (mV) from `make headroom`, drawn cells extracted.\n"
        "Margins are VDS less the model's VDS,sat; vds_m1 and vds_m2 in mV, vin in V.\n"
        "TS = 8 throughout.  c0 and c31 are codes 0 and 31 with TC = 8; c0tc has\n"
        "TC = 0 and c31tc has TC = 15.\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
