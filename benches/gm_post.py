"""Figures of the gm bench from the files that its deck wrote in SIGNOFF_DIR."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import amaf_measure  # noqa: E402

CODES = range(8)
VFINE = ("0.8", "1.7", "2.6")
LOAD = 5.06e-12
LOW = 10.0
BAND = 5.5e6
TONE = 1e6


def point(folder, code, vfine):
    """Gm Rout, Gm, phase error and THD of one code and fine level."""
    tag = f"{code:03b}_{vfine}"
    freq, (response,) = amaf_measure.read_complex(os.path.join(folder, f"gm_ac_{tag}.txt"))
    if abs(freq[0] / LOW - 1) > 1e-9 or abs(freq[-1] / BAND - 1) > 1e-9:
        raise ValueError(f"gm_ac_{tag}.txt: sweep from {freq[0]:g} to {freq[-1]:g} Hz, "
                         f"expected {LOW:g} to {BAND:g} Hz")
    time, (vout,) = amaf_measure.read_real(os.path.join(folder, f"gm_tran_{tag}.txt"))

    # 1 V differential drive, so each side carries Gm Rout and Gm/(w C) volts
    low, band = response[0], response[-1]
    return {"gain_rout": abs(low) / 2,
            "gm": abs(band) * 2 * math.pi * BAND * LOAD / 2,
            "phase": abs(90.0 + math.degrees(np.angle(band))),
            "thd": amaf_measure.thd_pct(time, vout, TONE)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    points = {(code, vfine): point(folder, code, vfine) for vfine in VFINE for code in CODES}
    thd = [figures["thd"] for figures in points.values()]
    phase = [figures["phase"] for figures in points.values()]
    gain_rout = [figures["gain_rout"] for figures in points.values()]

    print(f"thd_pct = {amaf_measure.worst(thd, larger_is_worse=True):.6g}")
    print(f"phase_err_deg = {amaf_measure.worst(phase, larger_is_worse=True):.6g}")
    print(f"gm_rout = {amaf_measure.worst(gain_rout, larger_is_worse=False):.6g}")
    for vfine in VFINE:
        for code in CODES:
            name = f"gm_code{code}_vf{vfine.replace('.', 'p')}_uav"
            print(f"{name} = {points[(code, vfine)]['gm'] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"gm_post: {error}", file=sys.stderr)
        sys.exit(1)
