import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import amaf_measure as m  # noqa: E402

F = 1e6


def record(edge=10e-6, stop=20e-6, amplitude_before=0.10, amplitude_after=0.12, spike=0.0, spike_at=None):
    time = np.linspace(0.0, stop, 20001)
    amplitude = np.where(time < edge, amplitude_before, amplitude_after)
    value = 0.05 + amplitude * np.sin(2 * np.pi * F * time)
    if spike:
        value = value + spike * np.exp(-((time - spike_at) / 20e-9) ** 2)
    return time, value


# KNOWN ANSWERS
def test_clean_step_moves_by_the_amplitude_change():
    time, value = record()
    movement, change, settle = m.code_step(time, value, F, 10e-6)
    assert change == pytest.approx(0.02, rel=1e-3)
    assert movement == pytest.approx(0.0, abs=1e-6)
    assert settle == pytest.approx(0.0, abs=1e-9)


def test_spike_is_measured_with_its_sign_ignored_and_its_time():
    time, value = record(spike=-0.03, spike_at=11e-6)
    movement, change, settle = m.code_step(time, value, F, 10e-6)
    assert movement == pytest.approx(0.03, rel=0.01)
    # the spike leaves the 1 % band (1.2 mV) at 2.1 widths of 20 ns past its peak
    assert settle == pytest.approx(1e-6 + 20e-9 * math.sqrt(math.log(30 / 1.2)), rel=0.05)


def test_doubled_frequency_is_not_a_steady_state():
    time, value = record()
    movement, _, _ = m.code_step(time, value, 2 * F, 10e-6)
    assert movement > 0.1


# WORST PICK
@pytest.mark.parametrize("first, second", [(0.01, 0.04), (0.04, 0.01)])
def test_larger_of_two_spikes_in_either_order(first, second):
    time, value = record(spike=first, spike_at=11e-6)
    value = value + second * np.exp(-((time - 13e-6) / 20e-9) ** 2)
    movement, _, _ = m.code_step(time, value, F, 10e-6)
    assert movement == pytest.approx(max(first, second), rel=0.01)


# BAD INPUT
def test_record_too_short_fails():
    time, value = record(stop=12e-6)
    with pytest.raises(ValueError):
        m.code_step(time, value, F, 10e-6)


def test_nan_fails():
    time, value = record()
    value[500] = np.nan
    with pytest.raises(ValueError):
        m.code_step(time, value, F, 10e-6)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("time out\n0 0.1\n1e-9 abc\n")
    assert m.main(["code_step", str(path), "--freq", "1e6", "--edge", "1e-6"]) == 1
