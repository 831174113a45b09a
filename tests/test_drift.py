import math

import pytest

from test_measure import m, run_cli


def test_drift_known_answer():
    # 1 % up at 0 C and 2 % down at 70 C about 5.5 MHz at 27 C
    drifts = m.drift_pct([0, 27, 70], [5.555, 5.5, 5.39])
    assert drifts[0.0] == pytest.approx(1.0, abs=1e-9)
    assert drifts[70.0] == pytest.approx(-2.0, abs=1e-9)
    assert 27.0 not in drifts
    # a drift taken about the wrong end reads otherwise
    assert m.drift_pct([0, 27, 70], [5.555, 5.5, 5.39], reference=70)[0.0] != pytest.approx(1.0)


def test_worst_drift_keeps_sign_in_both_orders():
    assert m.worst_drift({0.0: 1.0, 70.0: -2.0}) == -2.0
    assert m.worst_drift({70.0: -2.0, 0.0: 1.0}) == -2.0
    assert m.worst_drift([2.5, -1.0]) == 2.5
    assert m.worst_drift([-1.0, 2.5]) == 2.5


@pytest.mark.parametrize("temperatures, cutoffs", [
    ([0, 70], [5.5, 5.4]),                    # no reference point
    ([0, 27, 70], [5.5, 5.4]),                # lengths differ
    ([0, 27, 70], [5.5, math.nan, 5.4]),      # NaN
    ([0, 27, 70], [5.5, 0.0, 5.4]),           # zero cutoff
    ([27, 27, 70], [5.5, 5.5, 5.4]),          # a temperature twice
    ([27], [5.5]),                            # one point
])
def test_drift_rejects_bad_input(temperatures, cutoffs):
    with pytest.raises(ValueError):
        m.drift_pct(temperatures, cutoffs)


def test_drift_cli(capsys):
    status, figures = run_cli(["drift", "0", "5.555", "27", "5.5", "70", "5.39"], capsys)
    assert status == 0
    assert figures["drift_pct"] == pytest.approx(-2.0, abs=1e-4)
    assert figures["drift_0c_pct"] == pytest.approx(1.0, abs=1e-4)
    status, figures = run_cli(["drift", "0", "5.555", "27"], capsys)
    assert status == 1 and figures == {}
