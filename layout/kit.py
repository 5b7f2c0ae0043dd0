# =============================================================================
# kit.py   The kit's PCell library and the layers of the drawn cells
# =============================================================================
# Importing this module puts the kit's PCell sources on the path and
# registers its device library (SG13_dev) with KLayout.

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# SG13G2 drawing and pin layers, (layer, datatype)
LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "Metal3.pin": (30, 2),
    "NWell":      (31, 0),
}
