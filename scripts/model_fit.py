#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from amaf_measure import read_complex, read_real  # noqa: E402

NODES = ("n1", "l2", "n3", "l4", "out")
# floating capacitors between node pairs, by node index
FLOATING = {"c2": (0, 2), "c4": (2, 4)}


# TRANSADMITTANCE

def gm_s(freq, gm, fz, fp):
    s = 1j * np.asarray(freq, dtype=float)
    return gm * (1 + s / fz) / (1 + s / fp)


def fit_gm(freq, y, f_max=30e6):
    """Fit y(f) = gm (1 + jf/fz) / (1 + jf/fp) up to f_max; returns (gm, fz, fp) in S and Hz.

    The pole is kept in the left half-plane and the zero may lie in either. Levy's linear fit
    starts a least-squares fit of the relative error. A zero or pole beyond reach of the sweep
    comes back as a large frequency.
    """
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y)
    if freq.ndim != 1 or freq.shape != y.shape:
        raise ValueError("frequency and admittance differ in shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y))):
        raise ValueError("NaN or infinite value in the sweep")
    if len(freq) < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if not np.iscomplexobj(y):
        raise ValueError("the fit needs a complex admittance")
    inside = freq <= f_max * (1 + 1e-9)
    if np.count_nonzero(inside) < 4 or freq[inside][-1] < 0.5 * f_max:
        raise ValueError(f"need at least four points up to {f_max:g} Hz")
    freq, y = freq[inside], y[inside]
    if y[0].real <= 0 or abs(math.degrees(np.angle(y[0]))) > 45:
        raise ValueError(f"low-frequency admittance {y[0]:.4g} is not a positive transconductance")

    # y + jf y tp = gm + jf gm tz, with tp = 1/fp and tz = 1/fz, times in ns below
    weight = 1 / np.abs(y)
    matrix = np.column_stack([np.ones_like(freq), 1j * freq, -1j * freq * y]) * weight[:, None]
    target = y * weight
    real_matrix = np.vstack([matrix.real, matrix.imag])
    real_target = np.concatenate([target.real, target.imag])
    (gm, gm_tz, tp), *_ = np.linalg.lstsq(real_matrix, real_target, rcond=None)
    start = [gm * 1e6, gm_tz / gm * 1e9, max(tp * 1e9, 0.0)]

    def residual(p):
        model = p[0] * 1e-6 * (1 + 1j * freq * p[1] * 1e-9) / (1 + 1j * freq * p[2] * 1e-9)
        error = model / y - 1
        return np.concatenate([error.real, error.imag])

    # scipy takes a second to import, so only this fit loads it
    from scipy.optimize import least_squares

    result = least_squares(residual, start, bounds=([0, -np.inf, 0], [np.inf, np.inf, np.inf]),
                           x_scale=[max(abs(start[0]), 1e-3), 1.0, 1.0], xtol=1e-14, ftol=1e-14,
                           gtol=1e-14)
    gm, tz, tp = result.x[0] * 1e-6, result.x[1] * 1e-9, result.x[2] * 1e-9
    huge = 1e15
    fz = 1 / tz if abs(tz) > 1 / huge else huge
    fp = 1 / tp if tp > 1 / huge else huge
    return float(gm), float(fz), float(fp)


def excess_phase_deg(f, fz, fp):
    """Phase of (1 + jf/fz) / (1 + jf/fp) at f."""
    return math.degrees(math.atan(f / fz) - math.atan(f / fp))


# LARGE SIGNAL

def fit_odd(vd, current, span=0.3):
    """Odd-order coefficients of i = g (v - a3 v^3 - a5 v^5) over |v| <= span. The even terms
    are fitted as well and dropped. Returns (g, a3, a5)."""
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.ndim != 1 or vd.shape != current.shape:
        raise ValueError("input and current differ in shape")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(current))):
        raise ValueError("NaN or infinite value in the sweep")
    inside = np.abs(vd) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 7 or vd[inside].min() > -0.9 * span or vd[inside].max() < 0.9 * span:
        raise ValueError(f"the sweep does not cover -{span:g} to {span:g} V")
    v = vd[inside]
    matrix = np.column_stack([np.ones_like(v), v, v ** 2, v ** 3, v ** 4, v ** 5])
    (_, c1, _, c3, _, c5), *_ = np.linalg.lstsq(matrix, current[inside], rcond=None)
    if c1 <= 0:
        raise ValueError("the current falls with the input: no positive transconductance")
    return float(c1), float(-c3 / c1), float(-c5 / c1)


# NODE CAPACITANCE

def node_capacitance(freq, impedance):
    """One side's capacitance of each ladder node from the differential impedance matrix.

    impedance[i][k] is the differential voltage at node i for 1 A into one side of node k and
    out of the other. Inverting it gives the admittance of one side per differential volt,
    whose imaginary part is half a side's capacitance. Returns the grounded part of every node
    and the floating capacitors.
    """
    impedance = np.asarray(impedance)
    count = len(NODES)
    if impedance.shape != (count, count) or not np.iscomplexobj(impedance):
        raise ValueError(f"need a complex {count} x {count} impedance matrix")
    if not np.all(np.isfinite(impedance)):
        raise ValueError("NaN or infinite value in the impedance matrix")
    if freq <= 0:
        raise ValueError("frequency must be positive")
    admittance = np.linalg.inv(impedance)
    capacitance = 2 * admittance.imag / (2 * math.pi * freq)
    floating = {name: -capacitance[i, k] for name, (i, k) in FLOATING.items()}
    grounded = {}
    for index, node in enumerate(NODES):
        total = capacitance[index, index]
        for name, pair in FLOATING.items():
            if index in pair:
                total -= floating[name]
        grounded[node] = total
    for name, value in list(grounded.items()) + list(floating.items()):
        if not value > 0:
            raise ValueError(f"capacitance of {name} is {value:.4g} F, not positive")
    return grounded, floating


# GROUP DELAY

def group_delay(freq, gain, f_ref=1e5, f_band=5e6):
    """Group delay at f_ref and its largest spread from f_ref to f_band, both in seconds."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 3:
        raise ValueError("need at least three points of frequency and complex gain")
    if not np.iscomplexobj(gain):
        raise ValueError("group delay needs a complex gain")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError("NaN or infinite value in the sweep")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if freq[0] > f_ref * (1 + 1e-9) or freq[-1] < f_band * (1 - 1e-9) or f_band <= f_ref:
        raise ValueError(f"sweep {freq[0]:g}..{freq[-1]:g} Hz does not cover {f_ref:g}..{f_band:g} Hz")
    phase = np.unwrap(np.angle(gain))
    delay = -np.gradient(phase, 2 * math.pi * freq)
    inside = (freq >= f_ref * (1 - 1e-9)) & (freq <= f_band * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two points in the band")
    at_ref = float(np.interp(math.log(f_ref), np.log(freq), delay))
    return at_ref, float(np.max(delay[inside]) - np.min(delay[inside]))


# WORST OF SEVERAL COMPARISONS

def error_pct(model, reference):
    if not (math.isfinite(model) and math.isfinite(reference)) or model <= 0 or reference <= 0:
        raise ValueError(f"cutoffs must be positive: model {model}, reference {reference}")
    return abs(model / reference - 1) * 100


def worst_error(pairs):
    """Largest cutoff error over (model, reference) pairs, in percent."""
    errors = [error_pct(model, reference) for model, reference in pairs]
    if not errors:
        raise ValueError("no cutoffs to compare")
    return max(errors)


def signed_error_pct(model, reference):
    if not (math.isfinite(model) and math.isfinite(reference)) or model <= 0 or reference <= 0:
        raise ValueError(f"figures must be positive: model {model}, reference {reference}")
    return (model / reference - 1) * 100


def worst_signed_error(pairs):
    """Error of largest magnitude over (model, reference) pairs, in percent, with its sign:
    negative where the model reads low."""
    errors = [signed_error_pct(model, reference) for model, reference in pairs]
    if not errors:
        raise ValueError("no figures to compare")
    return max(errors, key=abs)


# COMMAND LINE

def _command_gm(args):
    freq, (y,) = read_complex(args.file)
    gm, fz, fp = fit_gm(freq, y, args.f_max)
    return {"gm_us": gm * 1e6, "fz_mhz": fz / 1e6, "fp_mhz": fp / 1e6,
            "gm_phase_deg": excess_phase_deg(args.at, fz, fp)}


def _command_odd(args):
    vd, (current,) = read_real(args.file)
    g, a3, a5 = fit_odd(vd, current, args.span)
    return {"gm_dc_us": g * 1e6, "a3_per_v2": a3, "a5_per_v4": a5}


def _command_port(args):
    freq, (y,) = read_complex(args.file)
    index = int(np.argmin(np.abs(np.log(freq / args.at))))
    if abs(math.log(freq[index] / args.at)) > 0.05:
        raise ValueError(f"no point near {args.at:g} Hz")
    omega = 2 * math.pi * freq[index]
    return {"g_us": float(y[0].real) * 1e6, "c_ff": float(y[index].imag) / omega * 1e15}


def _command_nodes(args):
    if len(args.files) != len(NODES):
        raise ValueError(f"need {len(NODES)} files, one for each node driven")
    columns = []
    freq = None
    for path in args.files:
        f, vectors = read_complex(path, len(NODES))
        if len(f) != 1 or (freq is not None and f[0] != freq):
            raise ValueError(f"{path}: expected one point at the common frequency")
        freq = f[0]
        columns.append(vectors)
    impedance = np.array([[columns[k][i][0] for k in range(len(NODES))] for i in range(len(NODES))])
    grounded, floating = node_capacitance(freq, impedance)
    figures = {f"c_{node}_pf": value * 1e12 for node, value in grounded.items()}
    figures.update({f"{name}_pf": value * 1e12 for name, value in floating.items()})
    return figures


def _command_delay(args):
    if args.diff:
        freq, (plus, minus) = read_complex(args.file, 2)
        gain = plus - minus
    else:
        freq, (gain,) = read_complex(args.file)
    delay, spread = group_delay(freq, gain, args.ref, args.band)
    return {"delay_ns": delay * 1e9, "delay_spread_ns": spread * 1e9}


def _pairs(values):
    if len(values) % 2:
        raise ValueError("model and reference figures must come in pairs")
    return [(values[k], values[k + 1]) for k in range(0, len(values), 2)]


def _command_error(args):
    pairs = _pairs(args.pairs)
    figures = {f"error_{k + 1}_pct": error_pct(*pair) for k, pair in enumerate(pairs)}
    figures["fc_error_pct"] = worst_error(pairs)
    return figures


def _command_signed_error(args):
    pairs = _pairs(args.pairs)
    figures = {f"error_{k + 1}_pct": signed_error_pct(*pair) for k, pair in enumerate(pairs)}
    figures["worst_error_pct"] = worst_signed_error(pairs)
    return figures


def _parser():
    parser = argparse.ArgumentParser(description="Amaf model parameter fits")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("gm", help="gm, zero and pole of a transadmittance sweep")
    sub.add_argument("file")
    sub.add_argument("--at", type=float, default=5.5e6, help="frequency of the excess phase")
    sub.add_argument("--f-max", type=float, default=30e6, help="highest frequency fitted")
    sub.set_defaults(run=_command_gm)

    sub = commands.add_parser("odd", help="third- and fifth-order coefficients of a DC transfer")
    sub.add_argument("file")
    sub.add_argument("--span", type=float, default=0.3, help="differential volts each side of zero")
    sub.set_defaults(run=_command_odd)

    sub = commands.add_parser("port", help="conductance at the first point, capacitance at --at")
    sub.add_argument("file")
    sub.add_argument("--at", type=float, default=5.5e6)
    sub.set_defaults(run=_command_port)

    sub = commands.add_parser("nodes", help="ladder node capacitances from five injections")
    sub.add_argument("files", nargs="+")
    sub.set_defaults(run=_command_nodes)

    sub = commands.add_parser("delay", help="group delay and its spread over the band")
    sub.add_argument("file")
    sub.add_argument("--diff", action="store_true", help="two vectors, use the first minus the second")
    sub.add_argument("--ref", type=float, default=1e5)
    sub.add_argument("--band", type=float, default=5e6)
    sub.set_defaults(run=_command_delay)

    sub = commands.add_parser("error", help="worst cutoff error over model and reference pairs")
    sub.add_argument("pairs", type=float, nargs="+", metavar="MODEL REFERENCE")
    sub.set_defaults(run=_command_error)

    sub = commands.add_parser("signed-error", help="signed error of largest magnitude over pairs")
    sub.add_argument("pairs", type=float, nargs="+", metavar="MODEL REFERENCE")
    sub.set_defaults(run=_command_signed_error)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = args.run(args)
    except (OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
