"""Output common-mode excursion and recovery after the range edges of the range bench."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import amaf_measure  # noqa: E402

# edge times of the deck's range source, full range first
EDGES = (("full", 20e-6), ("half", 24e-6))
BAND = 5e-3


def common_mode(name, start, stop):
    """Time and output common mode of a record of v(outp) v(outn), which must span start to stop."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, (outp, outn) = amaf_measure.read_real(os.path.join(folder, name), 2)
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"the record spans {time[0]:g} to {time[-1]:g} s")
    return time, (outp + outn) / 2


def main():
    time, common = common_mode("range_out.txt", 0.0, 27.9e-6)
    excursion, recovery, results = amaf_measure.edge_settling(
        time, common, [edge for _, edge in EDGES], BAND)
    for (name, _), (step, settle) in zip(EDGES, results):
        print(f"cm_step_{name}_mv = {step * 1e3:.6g}")
        print(f"cm_recovery_{name}_us = {settle * 1e6:.6g}")
    print(f"cm_excursion_mv = {abs(excursion) * 1e3:.6g}")
    print(f"cm_recovery_us = {recovery * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"range_post: {error}", file=sys.stderr)
        sys.exit(1)
