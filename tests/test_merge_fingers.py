import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X2 d s s vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X3 d s s vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X4 s s s vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
C0 d vss 1.5e-15
X5 a b vss rppd l=14.2u w=1u
.ends cell
"""


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:6], dict(f.split("=") for f in fields[6:]))
    return found


def test_flipped_fingers_merge_per_net():
    merged, fingers, count = merge_fingers.merge(EXTRACTED.splitlines(keepends=True))
    result = devices(merged)
    terminals, params = result["X0"]
    assert terminals == ["d", "g", "s", "vss", "sg13_hv_nmos"]
    assert params["ng"] == "2" and float(params["w"]) == pytest.approx(20e-6)
    # d is the drain of X0 and the source of X1, so its area is 3.4p from each
    assert float(params["ad"]) == pytest.approx(6.8e-12)
    assert float(params["as"]) == pytest.approx(3.8e-12)
    assert float(params["pd"]) == pytest.approx(41.36e-6)
    assert "X1" not in result
    assert fingers == 4 and count == 3


def test_other_gate_or_length_stays_apart():
    merged, _, _ = merge_fingers.merge(EXTRACTED.splitlines(keepends=True))
    result = devices(merged)
    assert result["X2"][1]["l"] == "1u" and result["X3"][1]["l"] == "2u"
    assert result["X4"][0][:3] == ["s", "s", "s"]
    assert "C0 d vss 1.5e-15\n" in merged and any(line.startswith("X5 a b") for line in merged)


def test_garbled_or_empty_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt cell d g s vss\nX0 d g s vss sg13_hv_nmos w=10u\n.ends\n")
    with pytest.raises(ValueError):
        merge_fingers.merge(bad.read_text().splitlines(keepends=True))
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    status = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(empty), str(tmp_path / "out.spice")], capture_output=True)
    assert status.returncode != 0
