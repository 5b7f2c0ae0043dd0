#!/usr/bin/env python3
# =============================================================================
# tran.py   Whole-macro transient with the control registers in the loop
# =============================================================================

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import aftertrim  # noqa: E402
import tran_post  # noqa: E402
from hamvari import raw  # noqa: E402

VVP = "hamvari_ctrl_cosim.vvp"
LOGIC_SOURCES = [ROOT / "benches" / "hamvari_ctrl_cosim.sv", ROOT / "rtl" / "hamvari_ctrl.sv"]

PROBES = ["iref", "v(xtop.vref)", "v(xtop.vmid)"]
PINS = [f"v({pin})" for words in tran_post.PINS.values() for pin in words]


def saved(sink):
    return ["vil#branch", "xtop.vref", "xtop.vmid", *sink.split(" + ")]


# The operating point and the transient run in two ngspice processes,
# because Icarus's engine runs once a process and a second analysis of the
# same circuit finds it spent.  The reference current is the level-shift
# sink's, a PTAT copy of it, summed over the sink's fingers.
def op_control(sink):
    return f"""save {' '.join(saved(sink))}
op
let iref = {sink}
set filetype=binary
write op.raw {' '.join(PROBES)}"""


# XSPICE devices lower trtol from 7 to 1 for the whole circuit unless
# xtrtol is set, which would give the analog part a time step of its own.
# The transient starts from the operating point at zero supply, not from
# uic, because with XSPICE's event nodes in the circuit every uic run
# stopped at its initial time point.  The first step is 0.1 ns, because a
# 2 ns first step stopped with a time step too small at ff 105 C with wcs
# passives.  The largest step is 4 ns, 50 points a period of the 5 MHz
# tone; at tt against 2 ns it moved no figure by more than 0.003 dB or 2 ns.
def tran_control(sink):
    return f"""save {' '.join(saved(sink))} {' '.join(pin[2:-1] for pin in PINS)}
tran 0.1n 45u 0 4n
let iref = {sink}
set filetype=binary
write tran.raw {' '.join(PROBES)} vil#branch {' '.join(PINS)}"""


def deck(title, control, powered):
    env = os.environ
    return "\n".join([
        *aftertrim.macro(title, env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"]),
        f".param ramp_us={env['SIGNOFF_RAMP_US']}",
        f".param powered={int(powered)}",
        f".include {ROOT / 'benches' / 'source_load.inc'}",
        f".include {ROOT / 'benches' / 'fixture.inc'}",
        *([f".include {ROOT / 'benches' / 'nodeset.inc'}"] if powered else []),
        f".include {ROOT / 'benches' / 'tran.inc'}",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "option method=gear reltol=1e-4",
        control,
        ".endc",
        ".end",
        "",
    ])


def compile_logic(folder):
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / VVP),
                           *map(str, LOGIC_SOURCES)], capture_output=True, text=True)
    if done.returncode != 0:
        raise aftertrim.BenchError(f"iverilog exited with {done.returncode}: {done.stderr.strip()}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    compile_logic(folder)
    sink = aftertrim.sink_current(os.environ["SIGNOFF_NETLIST"])
    aftertrim.run("tran_op", deck("whole-macro operating point", op_control(sink), powered=True))
    aftertrim.run("tran", deck("whole-macro transient", tran_control(sink), powered=False))
    return tran_post.main()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (aftertrim.BenchError, raw.RawError, ValueError, KeyError, OSError) as failure:
        print(f"tran: {failure}", file=sys.stderr)
        sys.exit(1)
