#!/usr/bin/env python3
# =============================================================================
# ref_startup_post.py   Start-up figures of the reference alone
# =============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from hamvari import raw  # noqa: E402
from tran_post import print_startup  # noqa: E402

PROBES = {"vbn": "v(vbn)", "vbc": "v(vbc)", "vref": "v(vref)"}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    ramp = float(os.environ["SIGNOFF_RAMP_US"]) * 1e-6
    print_startup(raw.read(folder / "ref_op.raw")[0], raw.read(folder / "ref_tran.raw")[0],
                  ramp, PROBES)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (raw.RawError, ValueError, KeyError) as failure:
        print(f"ref_startup_post: {failure}", file=sys.stderr)
        sys.exit(1)
