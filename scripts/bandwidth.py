#!/usr/bin/env python3
# =============================================================================
# bandwidth.py   Bandwidth at five codes over corners and input current
# =============================================================================

import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))
from hamvari import record  # noqa: E402

CONFIG  = "signoff/hamvari.toml"
CORNERS = ["tt_1v20_27c", "ss_1v08_m40c", "ff_1v32_105c"]
TEMPS   = "-40,27,105"
IINS    = "36e-6,40e-6,42e-6"
CODES   = [0, 8, 16, 24, 31]
JOBS    = 6

POINT = re.compile(r"^ac (\S+) (iin=\S+) (temp=\S+): (.*)$")


def figures(text):
    """Figures of one printed run, name to number."""
    values = {}
    for item in text.split(","):
        name, _, value = item.strip().partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise SystemExit(f"bandwidth: unreadable figure '{item.strip()}'")
    return values


def run(corner):
    command = ["signoff", "sim", CONFIG, "ac", "--corner", corner, "--samples", "0",
               "--at", f"temp={TEMPS}", "--at", f"iin={IINS}", "-j", str(JOBS),
               "--out", f"build/bandwidth/{corner}"]
    done = subprocess.run(command, capture_output=True, text=True)
    points = {}
    for row in done.stdout.splitlines():
        found = POINT.match(row)
        if found:
            iin = float(found.group(2).split("=")[1])
            temp = float(found.group(3).split("=")[1])
            points[(temp, iin)] = figures(found.group(4))
    expected = len(TEMPS.split(",")) * len(IINS.split(","))
    if done.returncode != 0 or len(points) != expected:
        raise SystemExit(f"bandwidth: {corner} gave {len(points)} of {expected} points\n"
                         f"{done.stdout}{done.stderr}")
    return points


def main():
    run_of = record.stamp("bandwidth")
    header = (f"{'corner':<14}{'temp':>6}{'iin uA':>8}"
              + "".join(f"{f'code {code}':>9}" for code in CODES)
              + f"{'lowest':>9}{'peaking':>9}")
    rows = [header]
    for corner in CORNERS:
        for (temp, iin), values in sorted(run(corner).items()):
            cells = "".join(f"{values[f'bandwidth_code{code:02d}_mhz']:>9.1f}" for code in CODES)
            rows.append(f"{corner:<14}{temp:>6.0f}{iin * 1e6:>8.0f}{cells}"
                        f"{values['bandwidth_min_mhz']:>9.1f}{values['peaking_db']:>9.2f}")
    text = "\n".join(rows) + "\n"
    print(text, end="")
    pathlib.Path("doc/bandwidth.txt").write_text(
        f"-3 dB frequency in MHz at five codes after trim, from `make bandwidth` on\n"
        f"{run_of}, drawn cells extracted.  Each part is trimmed at 27 C and 1.2 V at its own\n"
        "input current; the corner's process, passives and supply hold, and the\n"
        "temperature and input current are those of the row.  Peaking is the\n"
        "largest of the five codes, in dB.\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
