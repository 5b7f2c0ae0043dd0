#!/usr/bin/env python3
# =============================================================================
# logic.py   Icarus benches of the Hamvari control registers
# =============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL  = ROOT / "rtl" / "hamvari_ctrl.sv"
TB   = ROOT / "benches" / "logic"

# a guard against a hung simulation, far above the few seconds a run takes
TIMEOUT_S = 300

BENCHES = {
    "logic": {"top": "hamvari_ctrl_tb",
              "source": TB / "hamvari_ctrl_tb.sv",
              "figures": ["failures", "checks"]},
    "reset": {"top": "hamvari_ctrl_reset_tb",
              "source": TB / "hamvari_ctrl_reset_tb.sv",
              "figures": ["unknown_bits", "wrong_bits", "checked_bits"]},
}


class BenchError(RuntimeError):
    pass


def parse_figures(text, names):
    """The value of each named figure in the simulator's output, where it
    stands alone on a line as "name = N" with N a whole number of at least
    zero.  A line that starts with the name in any other form, a second line
    of the same name, or a missing one raises BenchError."""
    values = {}
    for row in text.splitlines():
        words = row.strip()
        for name in names:
            if not re.match(rf"{name}\b", words):
                continue
            match = re.fullmatch(rf"{name}\s*=\s*(\d+)", words)
            if match is None:
                raise BenchError(f"unreadable figure line: {row!r}")
            if name in values:
                raise BenchError(f"figure {name} printed twice")
            values[name] = int(match.group(1))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"figure lines missing: {', '.join(missing)}")
    return values


def run(command, cwd):
    """Output of one tool; a non-zero exit or a time-out raises BenchError."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} still running after {TIMEOUT_S} s")
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}")
    output = done.stdout + done.stderr
    if done.returncode != 0:
        sys.stdout.write(output)
        raise BenchError(f"{command[0]} exited with code {done.returncode}")
    return output


def bench(mode):
    spec = BENCHES[mode]
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / mode))
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{mode}.vvp"
    compiled = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                    "-I", str(TB), "-s", spec["top"], str(RTL), str(spec["source"])], work)
    sys.stdout.write(compiled)
    output = run(["vvp", "-n", str(image)], work)
    sys.stdout.write(output)
    parse_figures(output, spec["figures"])


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        bench(argv[1])
    except BenchError as error:
        print(f"logic.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
