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

PROBES = ["@n.xtop.xcasc.xmls1.nsg13_lv_nmos[ids]", "v(xtop.vref)", "v(xtop.vmid)"]
PINS = [f"v({pin})" for words in tran_post.PINS.values() for pin in words]
SAVED = ["@n.xtop.xcasc.xmls1.nsg13_lv_nmos[ids]", "vil#branch", "xtop.vref", "xtop.vmid"]

# The operating point and the transient run in two ngspice processes,
# because Icarus's engine runs once a process and a second analysis of the
# same circuit finds it spent.
OP_CONTROL = f"""save {' '.join(SAVED)}
op
set filetype=binary
write op.raw {' '.join(PROBES)}"""

# XSPICE devices lower trtol from 7 to 1 for the whole circuit unless
# xtrtol is set, which would give the analog part a time step of its own.
# The transient starts from the operating point at zero supply, not from
# uic, because with XSPICE's event nodes in the circuit every uic run
# stopped at its initial time point.  The first step is 0.1 ns, because a
# 2 ns first step stopped with a time step too small at ff 105 C with wcs
# passives.
TRAN_CONTROL = f"""save {' '.join(SAVED)} {' '.join(pin[2:-1] for pin in PINS)}
tran 0.1n 45u 0 2n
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
    aftertrim.run("tran_op", deck("whole-macro operating point", OP_CONTROL, powered=True))
    aftertrim.run("tran", deck("whole-macro transient", TRAN_CONTROL, powered=False))
    return tran_post.main()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (aftertrim.BenchError, raw.RawError, ValueError, KeyError, OSError) as failure:
        print(f"tran: {failure}", file=sys.stderr)
        sys.exit(1)
