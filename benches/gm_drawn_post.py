"""Worst integrator phase error of the gm_drawn bench, from the files that its deck wrote."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import amaf_measure  # noqa: E402

CODES = range(8)
VFINE = ("1.5", "1.9", "2.3")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    phase = []
    for vfine in VFINE:
        for code in CODES:
            _, (band,) = amaf_measure.read_complex(os.path.join(folder, f"gm_band_{code}_{vfine}.txt"))
            phase.append(abs(90.0 + math.degrees(np.angle(band[0]))))
    print(f"phase_err_deg = {amaf_measure.worst(phase, larger_is_worse=True):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"gm_drawn_post: {error}", file=sys.stderr)
        sys.exit(1)
