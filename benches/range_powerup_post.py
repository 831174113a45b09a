"""Output common mode after the first range edge of the range_powerup bench."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import amaf_measure  # noqa: E402
from range_post import common_mode  # noqa: E402

EDGE = 5e-3
BAND = 5e-3


def main():
    time, common = common_mode("range_powerup_out.txt", EDGE - 5e-6, EDGE + 5.9e-6)
    excursion, recovery, _ = amaf_measure.edge_settling(time, common, [EDGE], BAND)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plate_time, plates = amaf_measure.read_real(os.path.join(folder, "range_powerup_plates.txt"), 3)
    before = plate_time < EDGE
    if not before.any():
        raise ValueError("no plate voltage before the edge")
    print(f"plate_before_edge_mv = {max(plate[before][-1] for plate in plates) * 1e3:.6g}")
    print(f"cm_excursion_mv = {abs(excursion) * 1e3:.6g}")
    print(f"cm_recovery_us = {recovery * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"range_powerup_post: {error}", file=sys.stderr)
        sys.exit(1)
