"""Phase margins of the stability bench from the Tian runs that its deck wrote in SIGNOFF_DIR."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import amaf_measure  # noqa: E402

# figure name and the probes whose worst margin it reports
FIGURES = (
    ("pm_inamp_deg", ("inamp_dm",)),
    ("pm_inamp_cm_deg", ("inamp_cm",)),
    ("pm_ladder_cm_deg", ("ladder_cm_full", "ladder_cm_half")),
    ("pm_residue_deg", ("resid",)),
    ("pm_vbg_deg", ("vbg_bare", "vbg_ladder")),
    ("pm_ctat_deg", ("ctat",)),
    ("pm_vcm_deg", ("vcm",)),
)


def margin(folder, probe):
    def loaded(run):
        return amaf_measure.read_complex(os.path.join(folder, f"tian_{probe}_{run}.txt"), 3)

    freq_v, (va_v, vb_v, it_v) = loaded(0)
    freq_i, (va_i, vb_i, it_i) = loaded(1)
    if len(freq_v) != len(freq_i) or any(abs(a / b - 1) > 1e-9 for a, b in zip(freq_v, freq_i)):
        raise ValueError(f"{probe}: the two runs use different frequencies")
    loop = amaf_measure.tian_loop_gain(va_v, vb_v, it_v, va_i, vb_i, it_i)
    pm, unity = amaf_measure.phase_margin(freq_v, loop)
    return pm, unity


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, probes in FIGURES:
        margins = []
        for probe in probes:
            pm, unity = margin(folder, probe)
            margins.append(pm)
            print(f"ugf_{probe}_mhz = {unity / 1e6:.6g}")
        print(f"{name} = {amaf_measure.worst(margins, larger_is_worse=False):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"stability_post: {error}", file=sys.stderr)
        sys.exit(1)
