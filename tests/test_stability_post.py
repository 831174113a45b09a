import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_measure import ROOT, loop_files, m

POST = ROOT / "benches" / "stability_post.py"
PROBES = ("inamp_dm", "inamp_cm", "ladder_cm_full", "ladder_cm_half", "resid",
          "vbg_bare", "vbg_ladder", "ctat", "vcm")


@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stability_loops")
    margins = {}
    for tag, gm1 in (("strong", "4m"), ("nominal", "1m")):
        freq, voltage_run, current_run = loop_files(folder, tag, gm1=gm1)
        margins[tag] = m.phase_margin(freq, m.tian_loop_gain(*voltage_run, *current_run))[0]
    assert margins["strong"] < margins["nominal"] - 10
    return folder, margins


def bench_folder(tmp_path, loops, tags):
    source, _ = loops
    for probe in PROBES:
        tag = tags.get(probe, "nominal")
        shutil.copy(source / f"{tag}_v.txt", tmp_path / f"tian_{probe}_0.txt")
        shutil.copy(source / f"{tag}_i.txt", tmp_path / f"tian_{probe}_1.txt")
    return tmp_path


def run_post(folder):
    result = subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("weak_probe", ["vbg_bare", "vbg_ladder"])
def test_vbg_margin_is_the_worse_probe(tmp_path, loops, weak_probe):
    _, margins = loops
    status, figures = run_post(bench_folder(tmp_path, loops, {weak_probe: "strong"}))
    assert status == 0
    assert figures["pm_vbg_deg"] == pytest.approx(margins["strong"], abs=1e-3)
    assert figures["pm_ctat_deg"] == pytest.approx(margins["nominal"], abs=1e-3)


def test_ctat_margin_known_answer(tmp_path, loops):
    _, margins = loops
    status, figures = run_post(bench_folder(tmp_path, loops, {"ctat": "strong"}))
    assert status == 0
    assert figures["pm_ctat_deg"] == pytest.approx(margins["strong"], abs=1e-3)
    assert figures["pm_vbg_deg"] == pytest.approx(margins["nominal"], abs=1e-3)


def test_missing_or_garbled_probe_fails(tmp_path, loops):
    folder = bench_folder(tmp_path, loops, {})
    (folder / "tian_ctat_1.txt").unlink()
    status, figures = run_post(folder)
    assert status != 0 and "pm_ctat_deg" not in figures

    shutil.copy(loops[0] / "nominal_i.txt", folder / "tian_ctat_1.txt")
    Path(folder / "tian_vbg_ladder_0.txt").write_text("1e3 0.5 nan\n")
    status, figures = run_post(folder)
    assert status != 0 and "pm_vbg_deg" not in figures
