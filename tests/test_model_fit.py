import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit as f  # noqa: E402

FREQ = np.logspace(5, 8, 61)
GM, FZ, FP = 200e-6, 120e6, 400e6


def write_complex(path, x, vectors):
    columns = []
    for vector in vectors:
        columns += [x, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def run_cli(argv, capsys):
    status = f.main([str(item) for item in argv])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


# TRANSADMITTANCE

def test_gm_fit_known_answer():
    gm, fz, fp = f.fit_gm(FREQ, f.gm_s(FREQ, GM, FZ, FP))
    assert gm == pytest.approx(GM, rel=1e-4)
    assert fz == pytest.approx(FZ, rel=1e-3)
    assert fp == pytest.approx(FP, rel=1e-3)


def test_gm_fit_tells_a_doubled_zero():
    _, fz, _ = f.fit_gm(FREQ, f.gm_s(FREQ, GM, 2 * FZ, FP))
    assert fz == pytest.approx(2 * FZ, rel=1e-3)
    assert f.excess_phase_deg(5.5e6, fz, FP) < 0.5 * f.excess_phase_deg(5.5e6, FZ, FP) + 0.2


def test_gm_fit_with_a_lagging_cell():
    # zero above the pole: a net lag, so the excess phase is negative
    gm, fz, fp = f.fit_gm(FREQ, f.gm_s(FREQ, GM, 400e6, 150e6))
    assert fz == pytest.approx(400e6, rel=1e-3)
    assert fp == pytest.approx(150e6, rel=1e-3)
    assert f.excess_phase_deg(5.5e6, fz, fp) == pytest.approx(
        math.degrees(math.atan(5.5 / 400) - math.atan(5.5 / 150)), rel=1e-3)


def test_gm_fit_with_a_small_extra_pole():
    # a pole at 2 GHz that the model leaves out still gives gm within 0.1 %
    y = f.gm_s(FREQ, GM, FZ, FP) / (1 + 1j * FREQ / 2e9)
    gm, _, _ = f.fit_gm(FREQ, y)
    assert gm == pytest.approx(GM, rel=1e-3)


def test_excess_phase_sign_and_size():
    assert f.excess_phase_deg(5.5e6, 100e6, 1e15) == pytest.approx(math.degrees(math.atan(0.055)))
    assert f.excess_phase_deg(5.5e6, 1e15, 100e6) == pytest.approx(-math.degrees(math.atan(0.055)))


def test_gm_fit_rejects_an_inverted_cell():
    with pytest.raises(ValueError, match="positive transconductance"):
        f.fit_gm(FREQ, -f.gm_s(FREQ, GM, FZ, FP))


@pytest.mark.parametrize("case", ["nan", "short", "real", "descending"])
def test_gm_fit_rejects_garbled_sweeps(case):
    freq, y = FREQ.copy(), f.gm_s(FREQ, GM, FZ, FP)
    if case == "nan":
        y[5] = np.nan
    elif case == "short":
        freq, y = freq[:3], y[:3]
    elif case == "real":
        y = y.real
    else:
        freq = freq[::-1]
    with pytest.raises(ValueError):
        f.fit_gm(freq, y)


def test_gm_command(tmp_path, capsys):
    path = tmp_path / "gm.txt"
    write_complex(path, FREQ, [f.gm_s(FREQ, GM, FZ, FP)])
    status, figures = run_cli(["gm", path], capsys)
    assert status == 0
    assert figures["gm_us"] == pytest.approx(200, rel=1e-4)
    assert figures["fz_mhz"] == pytest.approx(120, rel=1e-3)
    assert figures["fp_mhz"] == pytest.approx(400, rel=1e-3)
    assert figures["gm_phase_deg"] == pytest.approx(f.excess_phase_deg(5.5e6, FZ, FP), rel=1e-3)


# LARGE SIGNAL

SWEEP = np.linspace(-0.5, 0.5, 101)


def odd_cell(v, g=2e-4, a3=0.036, a5=0.04):
    return g * (v - a3 * v ** 3 - a5 * v ** 5)


def test_odd_known_answer():
    g, a3, a5 = f.fit_odd(SWEEP, odd_cell(SWEEP) + 1e-7)
    assert g == pytest.approx(2e-4, rel=1e-9)
    assert a3 == pytest.approx(0.036, rel=1e-6)
    assert a5 == pytest.approx(0.04, rel=1e-6)


def test_odd_tells_a_doubled_fifth_order():
    _, a3, a5 = f.fit_odd(SWEEP, odd_cell(SWEEP, a5=0.08))
    assert a3 == pytest.approx(0.036, rel=1e-6)
    assert a5 == pytest.approx(0.08, rel=1e-6)


def test_odd_keeps_the_signs():
    _, a3, a5 = f.fit_odd(SWEEP, odd_cell(SWEEP, a3=-0.02, a5=-0.05))
    assert a3 == pytest.approx(-0.02, rel=1e-6)
    assert a5 == pytest.approx(-0.05, rel=1e-6)


def test_odd_leaves_the_even_terms_out():
    current = odd_cell(SWEEP) + 2e-4 * (0.01 * SWEEP ** 2 + 0.03 * SWEEP ** 4)
    _, a3, a5 = f.fit_odd(SWEEP, current)
    assert a3 == pytest.approx(0.036, rel=1e-6)
    assert a5 == pytest.approx(0.04, rel=1e-6)


def test_odd_of_a_tanh_pair():
    # tanh(v) = v - v^3/3 + 2 v^5/15 - ..., so over a small span a3 = 1/3 and a5 = -2/15
    v = np.linspace(-0.05, 0.05, 101)
    _, a3, a5 = f.fit_odd(v, np.tanh(v), span=0.05)
    assert a3 == pytest.approx(1 / 3, rel=1e-3)
    assert a5 == pytest.approx(-2 / 15, rel=2e-2)


def test_odd_rejects_an_inverted_cell():
    with pytest.raises(ValueError, match="positive transconductance"):
        f.fit_odd(SWEEP, -odd_cell(SWEEP))


@pytest.mark.parametrize("span", [(-0.5, 0.1), (0.0, 0.5), (-0.05, 0.05)])
def test_odd_rejects_a_short_sweep(span):
    v = np.linspace(*span, 51)
    with pytest.raises(ValueError, match="does not cover"):
        f.fit_odd(v, 2e-4 * v)


@pytest.mark.parametrize("case", ["nan", "shape"])
def test_odd_rejects_garbled_sweeps(case):
    current = odd_cell(SWEEP)
    if case == "nan":
        current[50] = np.nan
    else:
        current = current[:-1]
    with pytest.raises(ValueError):
        f.fit_odd(SWEEP, current)


def test_odd_command(tmp_path, capsys):
    path = tmp_path / "dc.txt"
    np.savetxt(path, np.column_stack([SWEEP, odd_cell(SWEEP)]), fmt="%.12e")
    status, figures = run_cli(["odd", path], capsys)
    assert status == 0
    assert figures["gm_dc_us"] == pytest.approx(200, rel=1e-6)
    assert figures["a3_per_v2"] == pytest.approx(0.036, rel=1e-5)
    assert figures["a5_per_v4"] == pytest.approx(0.04, rel=1e-5)


def test_odd_command_rejects_a_complex_file(tmp_path, capsys):
    path = tmp_path / "dc.txt"
    write_complex(path, SWEEP, [odd_cell(SWEEP) + 0j])
    status, _ = run_cli(["odd", path], capsys)
    assert status == 1


# NODE CAPACITANCE

def ladder_impedance(freq, grounded, floating, gm=2e-4):
    """Differential impedance matrix of five nodes with grounded and floating capacitors of one
    side, the ladder's cells as per-side transconductances, and terminations."""
    omega = 2 * math.pi * freq
    admittance = np.zeros((5, 5), dtype=complex)
    for index, value in enumerate(grounded):
        admittance[index, index] += 1j * omega * value / 2
    for (i, k), value in floating.items():
        admittance[i, i] += 1j * omega * value / 2
        admittance[k, k] += 1j * omega * value / 2
        admittance[i, k] -= 1j * omega * value / 2
        admittance[k, i] -= 1j * omega * value / 2
    # cells: node 1 from L2 (negative), L2 from nodes 1 and 3, and so on
    for target, source, sign in [(0, 1, -1), (1, 0, 1), (1, 2, -1), (2, 1, 1), (2, 3, -1),
                                 (3, 2, 1), (3, 4, -1), (4, 3, 1)]:
        admittance[target, source] -= sign * gm
    admittance[0, 0] += gm
    admittance[4, 4] += gm
    return np.linalg.inv(admittance)


def test_node_capacitance_known_answer():
    grounded = [13.4e-12, 13.55e-12, 19.74e-12, 10.12e-12, 10.54e-12]
    impedance = ladder_impedance(5.5e6, grounded, {(0, 2): 2.11e-12, (2, 4): 6.16e-12})
    nodes, floating = f.node_capacitance(5.5e6, impedance)
    assert [nodes[name] for name in f.NODES] == pytest.approx(grounded, rel=1e-9)
    assert floating["c2"] == pytest.approx(2.11e-12, rel=1e-9)
    assert floating["c4"] == pytest.approx(6.16e-12, rel=1e-9)


def test_node_capacitance_at_a_wrong_frequency_is_wrong():
    grounded = [13.4e-12, 13.55e-12, 19.74e-12, 10.12e-12, 10.54e-12]
    impedance = ladder_impedance(5.5e6, grounded, {(0, 2): 2.11e-12, (2, 4): 6.16e-12})
    nodes, _ = f.node_capacitance(11e6, impedance)
    assert nodes["n1"] == pytest.approx(13.4e-12 / 2, rel=1e-9)


def test_node_capacitance_rejects_a_wrong_matrix():
    with pytest.raises(ValueError):
        f.node_capacitance(5.5e6, np.eye(4, dtype=complex))
    with pytest.raises(ValueError):
        f.node_capacitance(5.5e6, np.eye(5))
    with pytest.raises(ValueError, match="not positive"):
        f.node_capacitance(5.5e6, np.conj(ladder_impedance(5.5e6, [1e-12] * 5, {})))


def test_nodes_command(tmp_path, capsys):
    grounded = [13.4e-12, 13.55e-12, 19.74e-12, 10.12e-12, 10.54e-12]
    impedance = ladder_impedance(5.5e6, grounded, {(0, 2): 2.11e-12, (2, 4): 6.16e-12})
    paths = []
    for k, node in enumerate(f.NODES):
        path = tmp_path / f"{node}.txt"
        write_complex(path, np.array([5.5e6]), [np.array([impedance[i, k]]) for i in range(5)])
        paths.append(path)
    status, figures = run_cli(["nodes", *paths], capsys)
    assert status == 0
    assert figures["c_n1_pf"] == pytest.approx(13.4, rel=1e-6)
    assert figures["c_out_pf"] == pytest.approx(10.54, rel=1e-6)
    assert figures["c4_pf"] == pytest.approx(6.16, rel=1e-6)


def test_nodes_command_needs_five_files(tmp_path, capsys):
    path = tmp_path / "n1.txt"
    write_complex(path, np.array([5.5e6]), [np.array([1j])] * 5)
    status, _ = run_cli(["nodes", path], capsys)
    assert status == 1


# PORT ADMITTANCE

def test_port_known_answer(tmp_path, capsys):
    y = 0.5e-6 + 1j * 2 * math.pi * FREQ * 150e-15
    path = tmp_path / "port.txt"
    write_complex(path, FREQ, [y])
    status, figures = run_cli(["port", path, "--at", 10e6], capsys)
    assert status == 0
    assert figures["g_us"] == pytest.approx(0.5, rel=1e-6)
    assert figures["c_ff"] == pytest.approx(150, rel=1e-6)


def test_port_needs_the_frequency_in_the_sweep(tmp_path, capsys):
    path = tmp_path / "port.txt"
    write_complex(path, FREQ, [1j * FREQ * 1e-12])
    status, _ = run_cli(["port", path, "--at", 1e9], capsys)
    assert status == 1


# WORST OF TWO RANGES

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_picks_the_larger_in_either_order(order):
    pairs = [(5.88, 6.0), (2.97, 2.94)][::order]
    assert f.worst_error(pairs) == pytest.approx(2.0, rel=1e-9)


def test_error_counts_both_signs():
    assert f.error_pct(5.88, 6.0) == pytest.approx(2.0)
    assert f.error_pct(6.12, 6.0) == pytest.approx(2.0)


@pytest.mark.parametrize("argv", [["error", "5.9", "6.0", "2.9", "3.0"],
                                  ["error", "2.9", "3.0", "5.9", "6.0"]])
def test_error_command(argv, capsys):
    status, figures = run_cli(argv, capsys)
    assert status == 0
    assert figures["fc_error_pct"] == pytest.approx(100 / 30, rel=1e-5)


@pytest.mark.parametrize("argv", [["error", "5.9", "6.0", "2.9"], ["error", "5.9", "0"],
                                  ["error", "nan", "6.0"], ["error", "-5.9", "6.0"]])
def test_error_command_rejects_bad_cutoffs(argv, capsys):
    status, _ = run_cli(argv, capsys)
    assert status == 1


def test_error_needs_values():
    with pytest.raises(ValueError):
        f.worst_error([])


# SIGNED ERROR

def test_signed_error_known_answer():
    assert f.signed_error_pct(0.07, 0.1) == pytest.approx(-30.0)
    assert f.signed_error_pct(0.13, 0.1) == pytest.approx(30.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_signed_error_picks_the_larger_magnitude_in_either_order(order):
    pairs = [(0.08, 0.1), (0.165, 0.15)][::order]
    assert f.worst_signed_error(pairs) == pytest.approx(-20.0)
    pairs = [(0.09, 0.1), (0.18, 0.15)][::order]
    assert f.worst_signed_error(pairs) == pytest.approx(20.0)


@pytest.mark.parametrize("argv", [["signed-error", "0.08", "0.1", "0.165", "0.15"],
                                  ["signed-error", "0.165", "0.15", "0.08", "0.1"]])
def test_signed_error_command(argv, capsys):
    status, figures = run_cli(argv, capsys)
    assert status == 0
    assert figures["worst_error_pct"] == pytest.approx(-20.0, rel=1e-5)
    assert sorted([figures["error_1_pct"], figures["error_2_pct"]]) == pytest.approx([-20.0, 10.0], rel=1e-5)


@pytest.mark.parametrize("argv", [["signed-error", "0.08", "0.1", "0.165"], ["signed-error", "0.08", "0"],
                                  ["signed-error", "nan", "0.1"], ["signed-error", "-0.08", "0.1"]])
def test_signed_error_command_rejects_bad_figures(argv, capsys):
    status, _ = run_cli(argv, capsys)
    assert status == 1


def test_signed_error_command_rejects_a_word():
    with pytest.raises(SystemExit):
        f.main(["signed-error", "0.08", "x"])


def test_signed_error_needs_values():
    with pytest.raises(ValueError):
        f.worst_signed_error([])


# FILE INPUT

def test_missing_file_fails(tmp_path, capsys):
    status, _ = run_cli(["gm", tmp_path / "none.txt"], capsys)
    assert status == 1


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "gm.txt"
    write_complex(path, FREQ, [f.gm_s(FREQ, GM, FZ, FP)])
    text = path.read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    status, _ = run_cli(["gm", path], capsys)
    assert status == 1


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "dc.txt"
    path.write_text("")
    status, _ = run_cli(["odd", path], capsys)
    assert status == 1


# GROUP DELAY

DENSE = np.logspace(5, 8, 601)


def test_delay_of_a_pure_delay():
    delay, spread = f.group_delay(DENSE, np.exp(-2j * math.pi * DENSE * 80e-9))
    assert delay == pytest.approx(80e-9, rel=1e-6)
    assert spread == pytest.approx(0, abs=1e-15)


def test_delay_of_a_first_order_lowpass():
    corner = 3e6
    gain = 1 / (1 + 1j * DENSE / corner)
    tau = 1 / (2 * math.pi * corner)
    delay, spread = f.group_delay(DENSE, gain, 1e5, 3e6)
    assert delay == pytest.approx(tau / (1 + (1e5 / corner) ** 2), rel=1e-3)
    # the delay falls to half at the corner
    assert spread == pytest.approx(tau / (1 + (1e5 / corner) ** 2) - tau / 2, rel=1e-2)


def test_delay_spread_is_the_same_rising_or_falling():
    falling = 1 / (1 + 1j * DENSE / 3e6)
    rising = np.exp(-2j * math.pi * DENSE * 2 / (2 * math.pi * 3e6)) / falling
    _, spread_falling = f.group_delay(DENSE, falling, 1e5, 3e6)
    _, spread_rising = f.group_delay(DENSE, rising, 1e5, 3e6)
    assert spread_falling == pytest.approx(spread_rising, rel=1e-2)
    assert spread_falling > 0


def test_delay_of_an_inverted_gain_is_unchanged():
    gain = np.exp(-2j * math.pi * DENSE * 80e-9)
    assert f.group_delay(DENSE, -gain)[0] == pytest.approx(80e-9, rel=1e-6)
    # a conjugated response is a negative delay
    assert f.group_delay(DENSE, np.conj(gain))[0] == pytest.approx(-80e-9, rel=1e-6)


@pytest.mark.parametrize("band", [(1e4, 5e6), (1e5, 2e8), (5e6, 1e5)])
def test_delay_needs_the_band_in_the_sweep(band):
    with pytest.raises(ValueError):
        f.group_delay(DENSE, np.exp(-2j * math.pi * DENSE * 80e-9), *band)


def test_delay_needs_a_complex_gain():
    with pytest.raises(ValueError):
        f.group_delay(DENSE, np.abs(1 / (1 + 1j * DENSE / 3e6)))


def test_delay_command(tmp_path, capsys):
    path = tmp_path / "gain.txt"
    write_complex(path, DENSE, [np.exp(-2j * math.pi * DENSE * 80e-9), np.zeros_like(DENSE, dtype=complex)])
    status, figures = run_cli(["delay", path, "--diff"], capsys)
    assert status == 0
    assert figures["delay_ns"] == pytest.approx(80, rel=1e-5)
    status, _ = run_cli(["delay", path], capsys)
    assert status == 1
