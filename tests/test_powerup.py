import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import amaf_measure as m  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RAMP_END = 1e-6
BAND = 5e-3


def powerup_record(start, tau, stop=16e-6, ripple=0.0, seed=3):
    # common mode that rises from `start` V below 1.6 V with time constant tau after the ramp
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5e-9, 1.5e-9, int(stop / 1e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    if time[-1] < stop:
        time = np.append(time, stop)
    value = np.full_like(time, 1.6 - start)
    after = time >= RAMP_END
    value[after] = 1.6 - start * np.exp(-(time[after] - RAMP_END) / tau)
    return time, value + ripple * np.sin(2 * math.pi * 2e6 * time)


def expected(start, tau):
    return tau * math.log(start / BAND)


def write_outputs(path, time, common, tone=0.15):
    difference = tone * np.sin(2 * math.pi * 5e6 * time)
    np.savetxt(path, np.column_stack([time, common + difference / 2, time, common - difference / 2]),
               fmt="%.10e")


# KNOWN ANSWER

def test_exponential_settling_time():
    time, value = powerup_record(0.1, 1e-6)
    latest, times = m.powerup_settling(time, [value], RAMP_END, 12e-6, 16e-6, BAND)
    assert latest == pytest.approx(expected(0.1, 1e-6), abs=5e-9)
    assert times == [latest]


def test_doubled_time_constant_is_caught():
    time, value = powerup_record(0.1, 2e-6, stop=20e-6)
    latest, _ = m.powerup_settling(time, [value], RAMP_END, 16e-6, 20e-6, BAND)
    assert latest == pytest.approx(expected(0.1, 2e-6), abs=0.02e-6)
    assert latest > 1.9 * expected(0.1, 1e-6)


def test_settling_from_above_reads_the_same():
    time, value = powerup_record(0.1, 1e-6)
    mirrored = 3.2 - value
    latest, _ = m.powerup_settling(time, [mirrored], RAMP_END, 12e-6, 16e-6, BAND)
    assert latest == pytest.approx(expected(0.1, 1e-6), abs=5e-9)


def test_settling_through_ripple():
    time, value = powerup_record(0.1, 1e-6, ripple=1e-3)
    latest, _ = m.powerup_settling(time, [value], RAMP_END, 12e-6, 16e-6, BAND)
    assert latest == pytest.approx(expected(0.1, 1e-6), abs=0.05e-6)


def test_cli_reads_the_common_mode_of_both_outputs(tmp_path, capsys):
    time, value = powerup_record(0.1, 1e-6)
    path = tmp_path / "outputs.txt"
    write_outputs(path, time, value)
    status = m.main(["powerup", str(path), "--common", "--ramp-end", "1e-6", "--record", "12e-6", "16e-6"])
    out = capsys.readouterr().out
    assert status == 0
    assert out.startswith("settle_us = ")
    assert float(out.split(" = ")[1]) == pytest.approx(expected(0.1, 1e-6) * 1e6, abs=0.005)


# LATEST OF SEVERAL RECORDS

def test_latest_in_both_orders():
    time, fast = powerup_record(0.1, 0.5e-6)
    _, slow = powerup_record(0.02, 2e-6)
    for order in ([fast, slow], [slow, fast]):
        latest, times = m.powerup_settling(time, order, RAMP_END, 12e-6, 16e-6, BAND)
        assert latest == pytest.approx(expected(0.02, 2e-6), abs=0.02e-6)
        assert sorted(times) == pytest.approx(sorted([expected(0.1, 0.5e-6), expected(0.02, 2e-6)]), abs=0.02e-6)


def test_cli_latest_in_both_orders(tmp_path, capsys):
    time, fast = powerup_record(0.1, 0.5e-6)
    _, slow = powerup_record(0.02, 2e-6)
    for name, order in (("fast_first.txt", [fast, slow]), ("slow_first.txt", [slow, fast])):
        path = tmp_path / name
        np.savetxt(path, np.column_stack([time, order[0], time, order[1]]), fmt="%.10e")
        status = m.main(["powerup", str(path), "--ramp-end", "1e-6", "--record", "12e-6", "16e-6"])
        out = capsys.readouterr().out
        assert status == 0
        assert float(out.split(" = ")[1]) == pytest.approx(expected(0.02, 2e-6) * 1e6, abs=0.02)


# RECORD THAT DOES NOT FIT

def test_record_before_settling_fails():
    time, value = powerup_record(0.1, 2e-6)
    with pytest.raises(ValueError, match="after the record starts"):
        m.powerup_settling(time, [value], RAMP_END, 6e-6, 10e-6, BAND)


def test_record_past_the_run_fails():
    time, value = powerup_record(0.1, 1e-6)
    with pytest.raises(ValueError):
        m.powerup_settling(time, [value], RAMP_END, 13e-6, 17e-6, BAND)


def test_drift_inside_the_record_fails():
    time, value = powerup_record(0.1, 1e-6)
    value = value + 0.005e6 * np.maximum(time - 12e-6, 0)
    with pytest.raises(ValueError):
        m.powerup_settling(time, [value], RAMP_END, 12e-6, 16e-6, BAND)


# BAD INPUT

def test_bad_records_fail():
    time, value = powerup_record(0.1, 1e-6)
    broken = value.copy()
    broken[4000] = np.nan
    with pytest.raises(ValueError):
        m.powerup_settling(time, [broken], RAMP_END, 12e-6, 16e-6, BAND)
    with pytest.raises(ValueError):
        m.powerup_settling(time[::-1], [value], RAMP_END, 12e-6, 16e-6, BAND)
    with pytest.raises(ValueError):
        m.powerup_settling(time, [value[:-1]], RAMP_END, 12e-6, 16e-6, BAND)
    with pytest.raises(ValueError):
        m.powerup_settling(time, [], RAMP_END, 12e-6, 16e-6, BAND)
    with pytest.raises(ValueError):
        m.powerup_settling(time, [value], RAMP_END, 12e-6, 16e-6, 0.0)
    with pytest.raises(ValueError):
        m.powerup_settling(time, [value], RAMP_END, 16e-6, 12e-6, BAND)


@pytest.mark.parametrize("name", ["powerup_odd.txt", "powerup_token.txt"])
def test_cli_fails_on_garbled_file(name, capsys):
    status = m.main(["powerup", str(CASES / name), "--common", "--ramp-end", "1e-6",
                     "--record", "1.2e-8", "1.6e-8"])
    assert status == 1
    assert "amaf_measure" in capsys.readouterr().err


def test_cli_fails_on_missing_file_or_single_vector(tmp_path, capsys):
    assert m.main(["powerup", str(tmp_path / "absent.txt"), "--ramp-end", "1e-6",
                   "--record", "12e-6", "16e-6"]) == 1
    time, value = powerup_record(0.1, 1e-6)
    path = tmp_path / "single.txt"
    np.savetxt(path, np.column_stack([time, value]), fmt="%.10e")
    assert m.main(["powerup", str(path), "--common", "--ramp-end", "1e-6", "--record", "12e-6", "16e-6"]) == 1
    assert capsys.readouterr().out == ""
