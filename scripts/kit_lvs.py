#!/usr/bin/env python3
# =============================================================================
# kit_lvs.py   Kit KLayout LVS of the drawn cascode cell
# =============================================================================
# Magic's SG13G2 extraction has no isolbox device, so signoff's LVS of
# hamvari_cascode matches the cascodes and their bulks but never sees the
# isolated wells.  The kit's own KLayout deck extracts them, and this run
# compares the layout with the schematic plus the two wells at the drawn
# size.  The deck also extracts every p+ tie as a ptap1 device between its
# metal and the well under it, and leaves the nBuLay tub on a net of its
# own (it never joins the tub to the n-well ring), so the reference carries
# the ties and puts each tub on a net of its own too.  The connection of
# DNW1 and DNW2 to the tubs is therefore not compared.  The deck compares no
# isolbox size either, so the area and perimeter that it extracts are held
# here to the wells that hamvari_top simulates.

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "hamvari_cascode"
WORK = ROOT / "build" / "kit_lvs"

SIZE_TOLERANCE = 0.01

# drawn ties: the VSS rail and each well's tie; the deck compares no tie
# size, so none is given
TIES = [
    "RT0 VSS sub ptap1",
    "RT1 D1 w1 ptap1",
    "RT2 D2 w2 ptap1",
]

# bulk of each device in the deck's nets: the cascodes in their wells,
# the sink and the resistors on the substrate
BULK = {"XMC1": "w1", "XMC2": "w2"}
PREFIX = {"sg13_lv_nmos": "M", "rppd": "R", "cap_cmim": "C"}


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
            if model == "sg13_lv_nmos":
                words[4] = BULK.get(words[0], "sub")
            elif model == "rppd":
                words[3] = "sub"
            row = PREFIX[model] + " ".join(words)[1:]
        rows.append(row)
    return "\n".join(rows) + "\n"


def extracted_wells(circuit):
    """Area in um^2 and perimeter in um of each isolbox that the kit's
    deck extracted."""
    wells = []
    for row in circuit.splitlines():
        if " isolbox " in row:
            area = re.search(r"\ba=([\d.]+)p", row)
            perimeter = re.search(r"\bp=([\d.]+)u", row)
            if not (area and perimeter):
                raise SystemExit(f"kit_lvs: unreadable isolbox line '{row}'")
            wells.append((float(area.group(1)), float(perimeter.group(1))))
    return wells


def check_wells(wells, well):
    width, length = well
    area, perimeter = width * length, 2 * (width + length)
    if len(wells) != 2:
        return f"{len(wells)} isolated wells drawn, not 2"
    for drawn_area, drawn_perimeter in wells:
        if abs(drawn_area / area - 1) > SIZE_TOLERANCE \
                or abs(drawn_perimeter / perimeter - 1) > SIZE_TOLERANCE:
            return (f"a well of {drawn_area:g} um^2 and {drawn_perimeter:g} um is drawn, "
                    f"hamvari_top simulates {area:g} um^2 and {perimeter:g} um")
    return None


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    well = well_size((ROOT / "cells" / "hamvari_top.spice").read_text())
    netlist = WORK / f"{CELL}.cdl"
    netlist.write_text(reference((ROOT / "cells" / f"{CELL}.spice").read_text(), well))
    layout = ROOT / "build" / "gds" / f"{CELL}.gds"
    if not layout.exists():
        raise SystemExit(f"kit_lvs: {layout} is missing")

    deck = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs"
    run_dir = WORK / f"run_{CELL}"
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
    print(f"kit_lvs: {CELL}: {outcome.group(1).strip()}")
    circuit = run_dir / f"{CELL}_extracted.cir"
    if not circuit.exists():
        print(f"kit_lvs: {CELL}: the kit's deck wrote no {circuit.name}", file=sys.stderr)
        return 1
    wells = extracted_wells(circuit.read_text())
    failure = check_wells(wells, well)
    if failure:
        print(f"kit_lvs: {CELL}: {failure}", file=sys.stderr)
        return 1
    print(f"kit_lvs: {CELL}: wells of {wells[0][0]:g} um^2 and {wells[0][1]:g} um, as simulated")
    return 0 if "PASS" in outcome.group(1) else 1


if __name__ == "__main__":
    sys.exit(main())
