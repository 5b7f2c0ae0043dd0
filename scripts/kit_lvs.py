#!/usr/bin/env python3
# =============================================================================
# kit_lvs.py   Kit KLayout LVS of the drawn cascode cell
# =============================================================================
# Magic's SG13G2 extraction has no isolbox device, so signoff's LVS of
# hamvari_cascode matches the cascodes and their bulks but never sees the
# isolated wells.  The kit's own KLayout deck extracts them, and this run
# compares the layout with the schematic plus the two wells at the drawn
# size.  The deck also extracts every p+ and n+ tie as a ptap1 or ntap1
# device between its metal and the well under it, and leaves the nBuLay
# tub on a net of its own (it never joins the tub to the n-well ring), so
# the reference carries the ties and puts each tub on a net of its own
# too.  The connection of DNW1 and DNW2 to the tubs is therefore not
# compared.  The wells of the reference take their size from hamvari_top,
# so the deck's comparison of their area and perimeter holds the drawn
# wells to the simulated ones.

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "hamvari_cascode"
WORK = ROOT / "build" / "kit_lvs"

# drawn ties: the VSS rail (48.26 um by 0.6 um), each well's tie
# (2.62 um by 0.36 um) and the n-well tie of XPW1 and XPW2 (12.06 um by
# 1 um), whose well is a net of its own in the deck
TIES = [
    "RT0 VSS sub ptap1 A=28.956p P=97.72u",
    "RT1 D1 w1 ptap1 A=0.9432p P=5.96u",
    "RT2 D2 w2 ptap1 A=0.9432p P=5.96u",
    "RT3 VDD nw ntap1 A=12.06p P=26.12u",
]

# bulk of each device in the deck's nets: the cascodes in their wells,
# the feed PMOS in their n-well, the sink and the resistors on the
# substrate
BULK = {"XMC1": "w1", "XMC2": "w2", "XPW1": "nw", "XPW2": "nw"}
PREFIX = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rppd": "R", "cap_cmim": "C"}


def well_size(top):
    """Width and length in um of the wells that hamvari_top instances,
    which must be equal."""
    sizes = set(re.findall(r"^XIW\d\s.*isolbox\s+w=([\d.]+)u\s+l=([\d.]+)u", top, re.MULTILINE))
    if len(sizes) != 1:
        raise SystemExit(f"kit_lvs: hamvari_top holds well sizes {sorted(sizes)}, not one size")
    width, length = sizes.pop()
    return float(width), float(length)


def reference(schematic, well):
    """The schematic as element lines (the kit's reader skips X lines),
    with the ties and wells added before the end of the subcircuit."""
    width, length = well
    wells = [f"DIW{k} w{k} i{k} sub isolbox l={length:g}u w={width:g}u" for k in (1, 2)]
    rows = []
    for row in schematic.splitlines():
        row = row.split(";")[0].rstrip()
        words = row.split()
        if words and words[0].lower() == ".ends":
            rows += TIES + wells
        elif words and words[0][0] in "xX":
            model = next((m for m in PREFIX if m in words), None)
            if model is None:
                raise SystemExit(f"kit_lvs: no element form for '{row}'")
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                words[4] = BULK.get(words[0], "sub")
            elif model == "rppd":
                words[3] = "sub"
            row = PREFIX[model] + " ".join(words)[1:]
        rows.append(row)
    return "\n".join(rows) + "\n"


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    well = well_size((ROOT / "cells" / "hamvari_top.spice").read_text())
    netlist = WORK / f"{CELL}.cdl"
    netlist.write_text(reference((ROOT / "cells" / f"{CELL}.spice").read_text(), well))
    layout = ROOT / "build" / "gds" / f"{CELL}.gds"
    if not layout.exists():
        raise SystemExit(f"kit_lvs: {layout} is missing")

    deck = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs"
    # The runner appends to one log in its folder and reads its verdict
    # from there, so an earlier run's lines would decide this one.
    run_dir = WORK / f"run_{CELL}"
    shutil.rmtree(run_dir, ignore_errors=True)
    done = subprocess.run([sys.executable, str(deck / "run_lvs.py"),
                           f"--layout={layout}", f"--netlist={netlist}", f"--topcell={CELL}",
                           f"--run_dir={run_dir}", "--run_mode=deep"],
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (WORK / f"{CELL}.log").write_text(log)

    # run_lvs.py exits 0 whether or not the netlists match, so its
    # outcome line is the verdict
    outcome = re.search(r"Outcome\s*\|\s*(Comparison mode: \w+[^|]*)", log)
    if done.returncode != 0 or not outcome:
        print(f"kit_lvs: {CELL}: no outcome from the kit's LVS (exit {done.returncode}), "
              f"see {WORK / (CELL + '.log')}", file=sys.stderr)
        return 1
    print(f"kit_lvs: {CELL}: {outcome.group(1).strip().rstrip('.')}, wells of {well[1]:g} um by {well[0]:g} um")
    return 0 if "PASS" in outcome.group(1) else 1


if __name__ == "__main__":
    sys.exit(main())
