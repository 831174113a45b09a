import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import amaf_measure as m  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RC_CORNER = 1.0 / (2 * math.pi * 1e3 * 159.154943e-12)


def rc(freq, corner):
    return 1.0 / (1.0 + 1j * np.asarray(freq) / corner)


def rc_cutoff(corner, f_ref=1e5):
    # -3 dB from the gain at f_ref, not from DC
    return corner * math.sqrt(10 ** 0.3 * (1 + (f_ref / corner) ** 2) - 1)


def write_wrdata(path, x, vectors):
    columns = []
    for vector in vectors:
        if np.iscomplexobj(vector):
            columns += [x, vector.real, vector.imag]
        else:
            columns += [x, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


def run_cli(argv, capsys):
    status = m.main(argv)
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


# FILE INPUT

def test_reads_ngspice_complex_file():
    freq, (gain,) = m.read_complex(CASES / "rc_lowpass.txt")
    assert len(freq) == 44
    assert freq[0] == pytest.approx(1e4)
    assert abs(gain[0]) == pytest.approx(abs(rc(1e4, RC_CORNER)), rel=1e-6)


@pytest.mark.parametrize("name", ["rc_lowpass_token.txt", "rc_lowpass_truncated.txt",
                                  "rc_lowpass_nan.txt"])
def test_garbled_file_raises(name):
    with pytest.raises(ValueError):
        m.read_complex(CASES / name)


def test_missing_and_empty_file_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        m.read_wrdata(tmp_path / "absent.txt", 3)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n  \n")
    with pytest.raises(ValueError):
        m.read_wrdata(empty, 3)


def test_wrong_column_count_raises():
    with pytest.raises(ValueError):
        m.read_real(CASES / "rc_lowpass.txt")
    with pytest.raises(ValueError):
        m.read_complex(CASES / "rc_lowpass.txt", 2)


def test_sweep_columns_must_repeat(tmp_path):
    x = np.linspace(0, 1e-6, 11)
    data = np.column_stack([x, np.sin(x), x * 1.001, np.cos(x)])
    path = tmp_path / "mixed.txt"
    np.savetxt(path, data)
    with pytest.raises(ValueError):
        m.read_real(path, 2)


# FREQUENCY RESPONSE

def test_rc_cutoff_from_ngspice_file():
    freq, (gain,) = m.read_complex(CASES / "rc_lowpass.txt")
    expected = rc_cutoff(RC_CORNER)
    assert m.f3db(freq, gain) == pytest.approx(expected, rel=0.005)
    assert m.f3db(2 * freq, gain) > 1.5 * expected


def test_rc_cutoff_dense_and_in_db():
    freq = np.logspace(4, 8.5, 901)
    gain = rc(freq, RC_CORNER)
    expected = rc_cutoff(RC_CORNER)
    assert m.f3db(freq, gain) == pytest.approx(expected, rel=1e-4)
    assert m.f3db(freq, m.gain_db(gain)) == pytest.approx(expected, rel=1e-4)
    doubled = m.f3db(freq, rc(freq, 2 * RC_CORNER))
    assert doubled == pytest.approx(rc_cutoff(2 * RC_CORNER), rel=1e-4)
    assert abs(doubled / expected - 1) > 0.5


def test_rc_inverted_phase_is_caught():
    freq = np.logspace(4, 8.5, 901)
    gain = rc(freq, RC_CORNER)
    normal = m.response(freq, gain)
    inverted = m.response(freq, -gain)
    assert normal["fc_hz"] == pytest.approx(inverted["fc_hz"])
    corner_phase = -math.degrees(math.atan(normal["fc_hz"] / RC_CORNER))
    assert normal["phase_fc_deg"] == pytest.approx(corner_phase, abs=0.05)
    assert abs(inverted["phase_fc_deg"] - normal["phase_fc_deg"]) > 90
    assert abs(normal["phase_ref_deg"]) < 10
    assert abs(inverted["phase_ref_deg"]) > 170


def test_rc_ripple_and_attenuation():
    corner = 20e6
    freq = np.logspace(4, 8.5, 4501)
    gain = rc(freq, corner)
    reference = 1 + (1e5 / corner) ** 2
    ripple = 10 * math.log10((1 + (5e6 / corner) ** 2) / reference)
    atten = 10 * math.log10((1 + (8e6 / corner) ** 2) / reference)
    figures = m.response(freq, gain)
    assert figures["ripple_db"] == pytest.approx(ripple, abs=1e-3)
    assert figures["atten_db"] == pytest.approx(atten, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(-10 * math.log10(reference), abs=1e-6)
    doubled = m.response(2 * freq, gain)
    assert doubled["atten_db"] < 0.5 * atten
    assert doubled["ripple_db"] < 0.5 * ripple


def test_ripple_takes_both_signs():
    freq = np.logspace(4, 8.5, 451)
    shape = np.zeros_like(freq)
    peak = (freq > 1e6) & (freq < 2e6)
    dip = (freq > 3e6) & (freq < 4e6)
    shape[peak], shape[dip] = 0.3, -0.5
    assert m.ripple_db(freq, shape) == pytest.approx(0.5)
    assert m.ripple_db(freq, -shape) == pytest.approx(0.5)
    shape[peak], shape[dip] = 0.7, -0.2
    assert m.ripple_db(freq, shape) == pytest.approx(0.7)
    assert m.ripple_db(freq, shape - 1.0) == pytest.approx(0.7)


def test_attenuation_is_the_least_one():
    freq = np.logspace(4, 8.5, 451)
    shape = np.where(freq > 7e6, -40.0, 0.0)
    shape[(freq > 30e6) & (freq < 40e6)] = -36.0
    assert m.atten_db(freq, shape) == pytest.approx(36.0)
    shape[(freq > 60e6) & (freq < 70e6)] = -35.5
    assert m.atten_db(freq, shape) == pytest.approx(35.5)


def test_response_needs_the_whole_band():
    freq, (gain,) = m.read_complex(CASES / "rc_lowpass_short.txt")
    with pytest.raises(ValueError):
        m.response(freq, gain)
    flat = np.ones(50, dtype=complex)
    with pytest.raises(ValueError):
        m.f3db(np.logspace(4, 8.5, 50), flat)


def test_response_cli(capsys):
    status, figures = run_cli(["response", str(CASES / "rc_lowpass.txt")], capsys)
    assert status == 0
    assert set(figures) == {"gain_db", "ripple_db", "atten_db", "fc_mhz"}
    assert figures["fc_mhz"] == pytest.approx(rc_cutoff(RC_CORNER) / 1e6, rel=0.005)
    status, figures = run_cli(["response", str(CASES / "rc_lowpass.txt"), "--only", "fc_mhz",
                               "--name", "fc_mhz=fc_half_mhz"], capsys)
    assert list(figures) == ["fc_half_mhz"]


def test_cli_fails_on_bad_input(capsys):
    for name in ["absent.txt", "rc_lowpass_token.txt", "rc_lowpass_truncated.txt"]:
        status, figures = run_cli(["response", str(CASES / name)], capsys)
        assert status == 1
        assert figures == {}


# WORST CASE

def test_worst_in_both_orders():
    assert m.worst([0.21, 0.34, 0.12]) == 0.34
    assert m.worst([0.12, 0.34, 0.21][::-1]) == 0.34
    assert m.worst([52.0, 49.5, 51.0], larger_is_worse=False) == 49.5
    assert m.worst([51.0, 49.5, 52.0][::-1], larger_is_worse=False) == 49.5
    with pytest.raises(ValueError):
        m.worst([])
    with pytest.raises(ValueError):
        m.worst([1.0, float("nan")])


def test_worst_cli(capsys):
    assert run_cli(["worst", "--larger", "1", "3", "2"], capsys)[1] == {"worst": 3.0}
    assert run_cli(["worst", "--smaller", "2", "3", "1"], capsys)[1] == {"worst": 1.0}


# SPECTRA

def jittered_time(stop, steps, seed=7):
    rng = np.random.default_rng(seed)
    step = rng.uniform(0.3, 1.7, steps)
    return np.concatenate(([0.0], np.cumsum(step) / np.sum(step) * stop))


def test_thd_reads_known_third_harmonic():
    f0 = 1e6
    time = jittered_time(20e-6, 12000)
    signal = 0.2 + 0.3 * np.sin(2 * math.pi * f0 * time + 0.4) \
        + 0.003 * np.sin(2 * math.pi * 3 * f0 * time + 1.1)
    signal += 0.05 * np.exp(-time / 0.5e-6)
    assert m.thd_pct(time, signal, f0, t_start=5e-6) == pytest.approx(1.00, abs=0.01)

    signal += 0.0015 * np.sin(2 * math.pi * 2 * f0 * time)
    expected = 100 * math.hypot(0.003, 0.0015) / 0.3
    assert m.thd_pct(time, signal, f0, t_start=5e-6) == pytest.approx(expected, abs=0.01)


def test_thd_wrong_f0_does_not_read_the_same():
    f0 = 1e6
    time = jittered_time(20e-6, 12000)
    signal = 0.3 * np.sin(2 * math.pi * f0 * time) + 0.003 * np.sin(2 * math.pi * 3 * f0 * time)
    for guess in (2 * f0, 0.5 * f0):
        try:
            reading = m.thd_pct(time, signal, guess)
        except ValueError:
            continue
        assert abs(reading - 1.0) > 0.1


def test_thd_rejects_short_or_broken_records():
    time = jittered_time(0.5e-6, 100)
    with pytest.raises(ValueError):
        m.thd_pct(time, np.sin(2 * math.pi * 1e6 * time), 1e6)
    time = jittered_time(5e-6, 1000)
    signal = np.sin(2 * math.pi * 1e6 * time)
    signal[10] = np.nan
    with pytest.raises(ValueError):
        m.thd_pct(time, signal, 1e6)


def test_tones_through_rc():
    corner = 6e6
    time = jittered_time(12e-6, 15000, seed=3)
    tones = (1e6, 5e6, 8e6)
    signal = np.zeros_like(time)
    for f in tones:
        response = rc(f, corner)
        signal += 0.1 * abs(response) * np.sin(2 * math.pi * f * time + np.angle(response))
    for f in tones:
        expected = 20 * math.log10(0.1 * abs(rc(f, corner)))
        assert m.tone_db(time, signal, f, 1e6, 2e-6) == pytest.approx(expected, abs=0.01)
    reject = m.tone_db(time, signal, 1e6, 1e6) - m.tone_db(time, signal, 8e6, 1e6)
    doubled = 20 * math.log10(abs(rc(1e6, 2 * corner)) / abs(rc(8e6, 2 * corner)))
    assert abs(reject - doubled) > 1.0


def test_tones_cli(tmp_path, capsys):
    time = jittered_time(10e-6, 8000)
    outp = 1.6 + 0.05 * np.sin(2 * math.pi * 1e6 * time)
    outn = 1.6 - 0.05 * np.sin(2 * math.pi * 1e6 * time)
    path = tmp_path / "tran.txt"
    write_wrdata(path, time, [outp, outn])
    status, figures = run_cli(["tones", str(path), "--diff", "--base", "1e6",
                               "--freq", "1e6", "3e6"], capsys)
    assert status == 0
    assert figures["tone_1mhz_db"] == pytest.approx(20 * math.log10(0.1), abs=0.01)
    assert figures["tone_3mhz_db"] < -60
    status, figures = run_cli(["tones", str(path), "--diff", "--base", "1e6",
                               "--freq", "4.43e6"], capsys)
    assert status == 1 and figures == {}


# NOISE

def test_white_noise_integrates_to_closed_form():
    freq = np.logspace(1, 9, 161)
    density = np.full_like(freq, 10e-9)
    expected = 10e-9 * math.sqrt(100e6 - 100)
    assert m.noise_rms(freq, density) == pytest.approx(expected, rel=1e-9)
    assert m.noise_rms(freq, 2 * density) == pytest.approx(2 * expected, rel=1e-9)


def test_rc_shaped_noise():
    corner = 6e6
    freq = np.logspace(2, 8, 301)
    density = 40e-9 * np.abs(rc(freq, corner))
    expected = 40e-9 * math.sqrt(corner * (math.atan(1e8 / corner) - math.atan(100 / corner)))
    assert m.noise_rms(freq, density) == pytest.approx(expected, rel=0.005)
    doubled = m.noise_rms(freq, 40e-9 * np.abs(rc(freq, 2 * corner)))
    assert doubled > 1.2 * expected


def test_noise_input_checks():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(ValueError):
        m.noise_rms(freq, np.full_like(freq, 1e-8))
    freq = np.logspace(1, 9, 81)
    density = np.full_like(freq, 1e-8)
    density[5] = -1e-9
    with pytest.raises(ValueError):
        m.noise_rms(freq, density)


def test_snr():
    assert m.snr_db(100e-6, 20 * math.log10(0.6)) == pytest.approx(20 * math.log10(3000))
    with pytest.raises(ValueError):
        m.snr_db(0.0, 0.0)


def test_noise_cli(tmp_path, capsys):
    freq = np.logspace(1, 9, 161)
    noise = tmp_path / "onoise.txt"
    write_wrdata(noise, freq, [np.full_like(freq, 10e-9)])
    gain = tmp_path / "gain.txt"
    write_wrdata(gain, freq, [0.6 * rc(freq, 6e6)])
    status, figures = run_cli(["noise", str(noise), "--gain-file", str(gain)], capsys)
    assert status == 0
    rms = 10e-9 * math.sqrt(100e6 - 100)
    assert figures["noise_uv"] == pytest.approx(rms * 1e6, rel=1e-5)
    expected = 20 * math.log10(0.5 * 0.6 * abs(rc(1e5, 6e6)) / rms)
    assert figures["snr_db"] == pytest.approx(expected, abs=1e-4)


# LOOP GAIN

LOOP_DECK = """ideal two-pole loop
.param tian=0
G1 n1 0 b 0 {gm1}
R1 n1 0 100k
C1 n1 0 159.155p
{second_stage}
R2 a 0 10k
C2 a 0 5p
Rb b 0 10k
Cb b 0 10p
{probe}
.control
ac dec 50 100 1g
wrdata {tag}_v.txt {vectors}
alterparam tian=1
reset
ac dec 50 100 1g
wrdata {tag}_i.txt {vectors}
.endc
.end
"""
PROBE = "Vt a b DC 0 AC {1-tian}\nIt 0 b DC 0 AC {tian}"
PROBE_SWAPPED = "Vt b a DC 0 AC {1-tian}\nIt 0 a DC 0 AC {tian}"


def loop_files(folder, tag, gm1="1m", second_stage="G2 0 a n1 0 1m", probe=PROBE,
               vectors="v(a) v(b) i(vt)"):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the loop-gain tests"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{tag}.sp"
    deck.write_text(LOOP_DECK.format(gm1=gm1, second_stage=second_stage, probe=probe,
                                     tag=tag, vectors=vectors))
    subprocess.run([ngspice, "-b", deck.name], cwd=folder, check=True, capture_output=True)
    freq, voltage_run = m.read_complex(folder / f"{tag}_v.txt", 3)
    freq_i, current_run = m.read_complex(folder / f"{tag}_i.txt", 3)
    assert np.array_equal(freq, freq_i)
    return freq, voltage_run, current_run


def analytic_margin():
    # loop gain gm1 Z1 gm2 (Z2 || Zb), DC 500, poles at 10 kHz and 2.12 MHz
    pole1 = 1 / (2 * math.pi * 100e3 * 159.155e-12)
    pole2 = 1 / (2 * math.pi * 5e3 * 15e-12)

    def loop(f):
        return 500 / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))

    unity = math.exp(brentq(lambda x: abs(loop(math.exp(x))) - 1, math.log(1e3), math.log(1e9)))
    return 180 + math.degrees(np.angle(loop(unity))), unity


@pytest.fixture(scope="module")
def loop_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("loop")


def test_tian_matches_two_pole_loop(loop_folder):
    freq, voltage_run, current_run = loop_files(loop_folder, "nominal")
    margin, unity = m.phase_margin(freq, m.tian_loop_gain(*voltage_run, *current_run))
    expected_margin, expected_unity = analytic_margin()
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.01)

    # voltage injection alone misses the load on b
    va, vb, _ = voltage_run
    naive, _ = m.phase_margin(freq, -va / vb)
    assert abs(naive - expected_margin) > 5


def test_tian_swapped_probe_is_caught(loop_folder):
    freq, voltage_run, current_run = loop_files(loop_folder, "swapped", probe=PROBE_SWAPPED)
    with pytest.raises(ValueError):
        m.tian_loop_gain(*voltage_run, *current_run)

    freq, voltage_run, current_run = loop_files(loop_folder, "columns")
    va, vb, current = voltage_run
    with pytest.raises(ValueError):
        m.tian_loop_gain(vb, va, current, *current_run)


def test_tian_swapped_probe_named_consistently_agrees(loop_folder):
    # Tian's loop gain is bidirectional, so a probe turned round and named
    # accordingly measures the same loop
    freq, voltage_run, current_run = loop_files(loop_folder, "turned", probe=PROBE_SWAPPED,
                                                vectors="v(b) v(a) i(vt)")
    margin, _ = m.phase_margin(freq, m.tian_loop_gain(*voltage_run, *current_run))
    assert margin == pytest.approx(analytic_margin()[0], abs=0.5)


def test_tian_inverted_loop_differs(loop_folder):
    freq, voltage_run, current_run = loop_files(loop_folder, "inverted",
                                                second_stage="G2 a 0 n1 0 1m")
    margin, _ = m.phase_margin(freq, m.tian_loop_gain(*voltage_run, *current_run))
    assert abs(margin - analytic_margin()[0]) > 90


def test_tian_loop_without_crossing_raises(loop_folder):
    freq, voltage_run, current_run = loop_files(loop_folder, "weak", gm1="1u")
    with pytest.raises(ValueError):
        m.phase_margin(freq, m.tian_loop_gain(*voltage_run, *current_run))


def test_tian_cli(loop_folder, capsys):
    loop_files(loop_folder, "cli")
    status, figures = run_cli(["tian", str(loop_folder / "cli_v.txt"),
                               str(loop_folder / "cli_i.txt"),
                               "--name", "pm_deg=pm_residue_deg"], capsys)
    assert status == 0
    expected_margin, expected_unity = analytic_margin()
    assert figures["pm_residue_deg"] == pytest.approx(expected_margin, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(expected_unity / 1e6, rel=0.01)
    status, figures = run_cli(["tian", str(loop_folder / "cli_v.txt"),
                               str(CASES / "rc_lowpass.txt")], capsys)
    assert status == 1 and figures == {}


# DIFFERENTIAL GAIN AND PHASE

def test_dg_dp_from_rc_levels():
    corners = [10.0e6, 10.2e6, 9.9e6]
    gains = [rc(4.43e6, corner) for corner in corners]
    magnitude = [abs(g) for g in gains]
    phase = [math.degrees(np.angle(g)) for g in gains]
    dg, dp = m.dg_dp(gains)
    assert dg == pytest.approx((max(magnitude) - min(magnitude)) / magnitude[0] * 100, rel=1e-9)
    assert dp == pytest.approx(max(phase) - min(phase), rel=1e-9)

    dg_reversed, dp_reversed = m.dg_dp(gains[::-1])
    assert dg_reversed == pytest.approx((max(magnitude) - min(magnitude)) / magnitude[-1] * 100)
    assert dp_reversed == pytest.approx(dp)

    doubled = m.dg_dp([rc(8.86e6, corner) for corner in corners])
    assert abs(doubled[1] - dp) > 0.1 * dp
    inverted = m.dg_dp([gains[0], -gains[1], gains[2]])
    assert inverted[1] > 170


def test_dg_dp_rejects_bad_input():
    with pytest.raises(ValueError):
        m.dg_dp([1.0 + 0j])
    with pytest.raises(ValueError):
        m.dg_dp([1.0, 0.0])


def test_dgdp_cli(tmp_path, capsys):
    freq = np.logspace(5, 8, 61)
    paths = []
    for level, corner in enumerate([10.0e6, 10.2e6, 9.9e6]):
        path = tmp_path / f"level{level}.txt"
        write_wrdata(path, freq, [rc(freq, corner), np.zeros_like(freq, dtype=complex)])
        paths.append(str(path))
    status, figures = run_cli(["dgdp", "--diff", "--freq", "4.43e6", *paths], capsys)
    assert status == 0
    expected = m.dg_dp([rc(4.43e6, corner) for corner in [10.0e6, 10.2e6, 9.9e6]])
    assert figures["dg_pct"] == pytest.approx(expected[0], rel=0.02)
    assert figures["dp_deg"] == pytest.approx(expected[1], rel=0.02)


# SETTLING AFTER A STEP

def stepped_record(steps, ripple=0.0, seed=5, edges=(12e-6, 16e-6), stop=20e-6):
    # 1.6 V with a 2 MHz ripple, and an exponential step (amplitude, tau) after each edge
    time = jittered_time(stop, int(stop * 1e9), seed)
    value = 1.6 + ripple * np.sin(2 * math.pi * 2e6 * time)
    for edge, (amplitude, tau) in zip(edges, steps):
        after = time >= edge
        value[after] += amplitude * np.exp(-(time[after] - edge) / tau)
    return time, value


def test_settling_reads_known_steps():
    time, value = stepped_record([(0.040, 0.2e-6), (-0.012, 0.5e-6)])
    excursion, recovery = m.settling(time, value, 12e-6, 15e-6, 16e-6, 5e-3)
    assert excursion == pytest.approx(0.040, abs=2e-4)
    assert recovery == pytest.approx(0.2e-6 * math.log(0.040 / 5e-3), abs=5e-9)
    excursion, recovery = m.settling(time, value, 16e-6, 19e-6, time[-1], 5e-3)
    assert excursion == pytest.approx(-0.012, abs=2e-4)
    assert recovery == pytest.approx(0.5e-6 * math.log(0.012 / 5e-3), abs=5e-9)


def test_settling_through_ripple_and_without_a_step():
    time, value = stepped_record([(0.040, 0.2e-6), (-0.012, 0.5e-6)], ripple=0.5e-3)
    excursion, recovery, results = m.edge_settling(time, value, [12e-6, 16e-6], 5e-3)
    assert results[0][1] == pytest.approx(0.2e-6 * math.log(0.040 / 5e-3), abs=0.03e-6)
    assert results[1][1] == pytest.approx(0.5e-6 * math.log(0.012 / 5e-3), abs=0.05e-6)
    assert results[1][0] == pytest.approx(-0.012, abs=7e-4)
    quiet, settle = m.settling(time, 1.6 + 0 * time, 12e-6, 15e-6, 16e-6, 5e-3)
    assert quiet == 0 and settle == 0


def test_settling_that_never_returns_runs_to_the_end():
    time, value = stepped_record([(0.0, 1e-6), (0.0, 1e-6)])
    after = time >= 12e-6
    value[after] += 0.02e6 * (time[after] - 12e-6)
    _, recovery = m.settling(time, value, 12e-6, 15e-6, 16e-6, 5e-3)
    assert recovery == pytest.approx(time[time <= 16e-6][-1] - 12e-6)


def test_edge_settling_worst_in_both_orders():
    first_worse = stepped_record([(0.040, 0.2e-6), (-0.012, 0.5e-6)])
    excursion, recovery, results = m.edge_settling(*first_worse, [12e-6, 16e-6], 5e-3)
    assert excursion == pytest.approx(0.040, abs=2e-4)
    assert recovery == pytest.approx(0.5e-6 * math.log(0.012 / 5e-3), abs=5e-9)
    assert results[0][0] > 0 > results[1][0]

    second_worse = stepped_record([(-0.012, 0.5e-6), (0.040, 0.2e-6)])
    excursion, recovery, results = m.edge_settling(*second_worse, [12e-6, 16e-6], 5e-3)
    assert excursion == pytest.approx(0.040, abs=2e-4)
    assert recovery == pytest.approx(0.5e-6 * math.log(0.012 / 5e-3), abs=5e-9)
    assert results[0][0] < 0 < results[1][0]

    negative_worse = stepped_record([(0.012, 0.2e-6), (-0.040, 0.2e-6)])
    assert m.edge_settling(*negative_worse, [12e-6, 16e-6], 5e-3)[0] == pytest.approx(-0.040, abs=2e-4)


def test_settling_rejects_bad_input():
    time, value = stepped_record([(0.040, 0.2e-6), (-0.012, 0.5e-6)])
    broken = value.copy()
    broken[5000] = np.nan
    with pytest.raises(ValueError):
        m.settling(time, broken, 12e-6, 15e-6, 16e-6, 5e-3)
    with pytest.raises(ValueError):
        m.settling(time[::-1], value, 12e-6, 15e-6, 16e-6, 5e-3)
    with pytest.raises(ValueError):
        m.settling(time, value[:-1], 12e-6, 15e-6, 16e-6, 5e-3)
    with pytest.raises(ValueError):
        m.settling(time, value, 12e-6, 19e-6, 21e-6, 5e-3)
    with pytest.raises(ValueError):
        m.settling(time, value, 16e-6, 15e-6, 16e-6, 5e-3)
    with pytest.raises(ValueError):
        m.settling(time, value, 12e-6, 15e-6, 16e-6, 0.0)
    with pytest.raises(ValueError):
        m.edge_settling(time, value, [], 5e-3)
    with pytest.raises(ValueError):
        m.edge_settling(time, value, [16e-6, 12e-6], 5e-3)


def range_post_record(steps):
    spec = importlib.util.spec_from_file_location("range_post", ROOT / "benches" / "range_post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    edges = [edge for _, edge in post.EDGES]
    return stepped_record(steps, edges=edges, stop=edges[-1] + 4e-6)


def run_range_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "range_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""}, capture_output=True, text=True)


def test_range_post_reads_the_common_mode(tmp_path):
    time, common = range_post_record([(-0.030, 0.3e-6), (0.010, 0.2e-6)])
    difference = 0.3 * np.sin(2 * math.pi * 1e6 * time)
    write_wrdata(tmp_path / "range_out.txt", time, [common + difference / 2, common - difference / 2])
    result = run_range_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert figures["cm_excursion_mv"] == pytest.approx(30.0, abs=0.2)
    assert figures["cm_step_full_mv"] == pytest.approx(-30.0, abs=0.2)
    assert figures["cm_step_half_mv"] == pytest.approx(10.0, abs=0.2)
    assert figures["cm_recovery_us"] == pytest.approx(0.3 * math.log(30 / 5), abs=0.005)


def test_range_post_fails_without_a_good_record(tmp_path):
    assert run_range_post(tmp_path).returncode == 1
    (tmp_path / "range_out.txt").write_text("1e-9 1.6 1.6 1.6\n2e-9 nan 1.6\n")
    assert run_range_post(tmp_path).returncode == 1
    time, common = range_post_record([(0.03, 0.3e-6), (0.0, 1e-6)])
    short = time < time[-1] - 2e-6
    write_wrdata(tmp_path / "range_out.txt", time[short], [common[short], common[short]])
    assert run_range_post(tmp_path).returncode == 1
