import importlib.util
import math
import subprocess
import sys

import numpy as np
import pytest

from test_measure import ROOT, write_wrdata

POST = ROOT / "benches" / "gm_post.py"
SPEC = importlib.util.spec_from_file_location("gm_post", POST)
gm_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gm_post)

FREQ = np.array([10.0, 2.75e6, 5.5e6])
TIME = np.arange(0.25e-6, 1.3e-6 + 1e-12, 5e-9)
NOMINAL = {"gm": 150e-6, "gain_rout": 1100.0, "lead": 0.3, "thd": 0.12}


def write_point(folder, code, vfine, gm, gain_rout, lead, thd, tone=1e6):
    # each side carries Gm Rout at 10 Hz and Gm/(w C) at 5.5 MHz for 1 V of differential drive
    omega = 2 * math.pi * FREQ[-1]
    band = 2 * gm / (omega * gm_post.LOAD) * np.exp(1j * math.radians(-90.0 + lead))
    response = np.array([2 * gain_rout, 2 * gm / (2 * math.pi * FREQ[1] * gm_post.LOAD) * -1j, band])
    tag = f"{code:03b}_{vfine}"
    write_wrdata(folder / f"gm_ac_{tag}.txt", FREQ, [response])
    amplitude = 0.15 * 2 * gm * 1000
    vout = amplitude * (np.sin(2 * math.pi * tone * TIME) + thd / 100 * np.sin(6 * math.pi * tone * TIME))
    write_wrdata(folder / f"gm_tran_{tag}.txt", TIME, [vout])


def bench_folder(folder, changed=None, **figures):
    for vfine in gm_post.VFINE:
        for code in gm_post.CODES:
            values = dict(NOMINAL, gm=NOMINAL["gm"] * (1 + 0.1 * code))
            if (code, vfine) == changed:
                values.update(figures)
            write_point(folder, code, vfine, **values)
    return folder


def run_post(folder):
    result = subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def gm_name(code, vfine):
    return f"gm_code{code}_vf{vfine.replace('.', 'p')}_uav"


def test_known_answer(tmp_path):
    status, figures = run_post(bench_folder(tmp_path))
    assert status == 0
    assert figures["thd_pct"] == pytest.approx(NOMINAL["thd"], rel=1e-3)
    assert figures["phase_err_deg"] == pytest.approx(NOMINAL["lead"], abs=1e-6)
    assert figures["gm_rout"] == pytest.approx(NOMINAL["gain_rout"], rel=1e-6)
    for vfine in gm_post.VFINE:
        for code in gm_post.CODES:
            expected = NOMINAL["gm"] * (1 + 0.1 * code) * 1e6
            assert figures[gm_name(code, vfine)] == pytest.approx(expected, rel=1e-5)
    assert len(figures) == 3 + len(gm_post.VFINE) * len(gm_post.CODES)


def test_inverted_phase_is_caught(tmp_path):
    # the nominal response with its sign inverted at one point
    status, figures = run_post(bench_folder(tmp_path, (3, gm_post.VFINE[0]), lead=NOMINAL["lead"] + 180))
    assert status == 0
    assert figures["phase_err_deg"] == pytest.approx(180 + NOMINAL["lead"], abs=1e-6)


def test_doubled_tone_fails(tmp_path):
    folder = bench_folder(tmp_path)
    write_point(folder, 5, gm_post.VFINE[-1], **dict(NOMINAL, tone=2e6))
    status, figures = run_post(folder)
    assert status != 0 and "thd_pct" not in figures


@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_point_in_both_orders(tmp_path, where):
    point = (0, gm_post.VFINE[0]) if where == "first" else (7, gm_post.VFINE[-1])
    status, figures = run_post(bench_folder(tmp_path, point, thd=0.25, gain_rout=640.0, lead=0.9))
    assert status == 0
    assert figures["thd_pct"] == pytest.approx(0.25, rel=1e-3)
    assert figures["gm_rout"] == pytest.approx(640.0, rel=1e-6)
    assert figures["phase_err_deg"] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("where", ["first", "last"])
def test_best_point_is_not_picked(tmp_path, where):
    point = (0, gm_post.VFINE[0]) if where == "first" else (7, gm_post.VFINE[-1])
    status, figures = run_post(bench_folder(tmp_path, point, thd=0.05, gain_rout=2000.0, lead=0.0))
    assert status == 0
    assert figures["thd_pct"] == pytest.approx(NOMINAL["thd"], rel=1e-3)
    assert figures["gm_rout"] == pytest.approx(NOMINAL["gain_rout"], rel=1e-6)
    assert figures["phase_err_deg"] == pytest.approx(NOMINAL["lead"], abs=1e-6)


def test_missing_or_garbled_point_fails(tmp_path):
    folder = bench_folder(tmp_path)
    tag = f"{4:03b}_{gm_post.VFINE[1]}"
    (folder / f"gm_tran_{tag}.txt").unlink()
    status, figures = run_post(folder)
    assert status != 0 and not figures

    bench_folder(folder)
    (folder / f"gm_ac_{tag}.txt").write_text(" 1.0e+01 2.2e+03 nan\n")
    status, figures = run_post(folder)
    assert status != 0 and not figures


def test_wrong_sweep_fails(tmp_path):
    folder = bench_folder(tmp_path)
    tag = f"{2:03b}_{gm_post.VFINE[0]}"
    rows = np.loadtxt(folder / f"gm_ac_{tag}.txt")
    np.savetxt(folder / f"gm_ac_{tag}.txt", rows[:2], fmt="%.8e")
    status, figures = run_post(folder)
    assert status != 0 and not figures
