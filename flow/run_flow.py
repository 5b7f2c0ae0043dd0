#!/usr/bin/env python3
# =============================================================================
# run_flow.py   Stock OpenROAD flow of hamvari_ctrl
# =============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

DESIGN      = "hamvari_ctrl"
PLATFORM    = "ihp-sg13g2"
CORES       = 2
HANG_GUARD  = 1800
ORFS_PYTHON = "/usr/bin/python3"

# violation counts, summed
VIOLATIONS = [
    ("5_2_route", "detailedroute__route__drc_errors"),
    ("5_2_route", "detailedroute__antenna__violating__nets"),
    ("6_report",  "finish__timing__drv__max_slew"),
    ("6_report",  "finish__timing__drv__max_cap"),
    ("6_report",  "finish__timing__drv__max_fanout"),
    ("6_report",  "finish__timing__drv__setup_violation_count"),
    ("6_report",  "finish__timing__drv__hold_violation_count"),
]
SETUP = ("6_report", "finish__timing__setup__ws__corner:slow")
HOLD  = ("6_report", "finish__timing__hold__ws__corner:fast")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


# -----------------------------------------------------------------------------
# Tools and folders
# -----------------------------------------------------------------------------

flow_dir  = Path(__file__).resolve().parent
flow_home = os.environ.get("FLOW_HOME", "")
if not Path(flow_home, "Makefile").is_file():
    fail(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")
for tool in ("make", "time", "openroad", "yosys", "klayout"):
    if shutil.which(tool) is None:
        fail(f"{tool} is not installed")
if subprocess.run([ORFS_PYTHON, "-c", "import yaml"], capture_output=True).returncode:
    fail(f"{ORFS_PYTHON} cannot import yaml, which ORFS needs")
if "SIGNOFF_DIR" not in os.environ:
    fail("SIGNOFF_DIR is not set")

work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
shutil.rmtree(work, ignore_errors=True)
(work / "bin").mkdir(parents=True)
(work / "home").mkdir()
(work / "runtime").mkdir(mode=0o700)

# ORFS starts some scripts through 'env python3', and they import yaml, which
# the project's venv lacks. A link ahead of PATH gives them the interpreter
# that the ORFS Makefile uses.
os.symlink(ORFS_PYTHON, work / "bin" / "python3")

# KLayout and the OpenROAD GUI write settings into HOME and XDG_RUNTIME_DIR,
# so both are kept under SIGNOFF_DIR.
env = dict(os.environ)
env.pop("VIRTUAL_ENV", None)
env["PATH"]            = f"{work / 'bin'}:{env['PATH']}"
env["HOME"]            = str(work / "home")
env["XDG_RUNTIME_DIR"] = str(work / "runtime")

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

command = [
    "make", "-f", f"{flow_home}/Makefile",
    f"DESIGN_CONFIG={flow_dir / 'config.mk'}",
    f"WORK_HOME={work}",
    f"NUM_CORES={CORES}",
    "finish",
]
log = work / "flow.log"
start = time.monotonic()
with open(log, "w") as output:
    try:
        result = subprocess.run(command, cwd=work, env=env, stdout=output,
                                stderr=subprocess.STDOUT, timeout=HANG_GUARD)
    except subprocess.TimeoutExpired:
        fail(f"the flow did not finish within {HANG_GUARD} s, see {log}")
if result.returncode:
    print("\n".join(log.read_text(errors="replace").splitlines()[-30:]), file=sys.stderr)
    fail(f"make exited with {result.returncode}, see {log}")
print(f"flow: ORFS took {time.monotonic() - start:.0f} s on {CORES} cores", file=sys.stderr)

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

logs    = work / "logs" / PLATFORM / DESIGN / "base"
results = work / "results" / PLATFORM / DESIGN / "base"
metrics = {}


def metric(stage, key):
    if stage not in metrics:
        path = logs / f"{stage}.json"
        if not path.is_file():
            fail(f"{path} is missing")
        metrics[stage] = json.loads(path.read_text())
    value = metrics[stage].get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{key} is missing from {stage}.json")
    return value


violations = 0
for stage, key in VIOLATIONS:
    print(f"flow: {key} = {metric(stage, key)}", file=sys.stderr)
    violations += metric(stage, key)

# The derate is read back from the SDC that the final report was timed with.
sdc = results / "6_final.sdc"
if not sdc.is_file():
    fail(f"{sdc} is missing")
derates = dict(re.findall(r"^set_timing_derate -(early|late) ([0-9.]+)\s*$",
                          sdc.read_text(), re.MULTILINE))
if set(derates) != {"early", "late"}:
    fail(f"{sdc} holds no plain early and late set_timing_derate")
derate_pct = min(1 - float(derates["early"]), float(derates["late"]) - 1) * 100

print(f"violations = {violations}")
print(f"setup_slack_ns = {metric(*SETUP):.4f}")
print(f"hold_slack_ns = {metric(*HOLD):.4f}")
print(f"derate_pct = {derate_pct:.2f}")
