#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np


# FILE INPUT

def read_wrdata(path, columns):
    """Read an ngspice wrdata file into a (rows, columns) float array."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != columns:
                raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
            try:
                values = [float(token) for token in tokens]
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric token in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: NaN or infinite value")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: empty file")
    return np.array(rows)


def split_vectors(data, count, complex_values):
    """Split wrdata columns into the sweep variable and `count` vectors."""
    width = 3 if complex_values else 2
    if data.shape[1] != width * count:
        raise ValueError(f"{data.shape[1]} columns, expected {width * count}")
    x = data[:, 0]
    vectors = []
    for index in range(count):
        block = data[:, width * index:width * (index + 1)]
        if not np.array_equal(block[:, 0], x):
            raise ValueError(f"sweep column of vector {index + 1} differs from the first")
        if complex_values:
            vectors.append(block[:, 1] + 1j * block[:, 2])
        else:
            vectors.append(block[:, 1].copy())
    return x, vectors


def read_complex(path, count=1):
    return split_vectors(read_wrdata(path, 3 * count), count, True)


def read_real(path, count=1):
    return split_vectors(read_wrdata(path, 2 * count), count, False)


# FREQUENCY RESPONSE

def _check_sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise ValueError("frequency and response differ in shape")
    if len(freq) < 2:
        raise ValueError("fewer than two frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError("NaN or infinite value in the sweep")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    return freq, values


def _covers(freq, low, high):
    slack = 1e-9
    if freq[0] > low * (1 + slack) or freq[-1] < high * (1 - slack):
        raise ValueError(f"sweep {freq[0]:g}..{freq[-1]:g} Hz does not cover {low:g}..{high:g} Hz")


def gain_db(gain):
    """Complex gain to dB; a real array is taken to be in dB already."""
    gain = np.asarray(gain)
    if np.iscomplexobj(gain):
        magnitude = np.abs(gain)
        if np.any(magnitude == 0):
            raise ValueError("zero gain has no dB value")
        return 20 * np.log10(magnitude)
    return gain.astype(float)


def interp_logf(freq, values, f):
    freq = np.asarray(freq, dtype=float)
    _covers(freq, np.min(f), np.max(f))
    return np.interp(np.log(f), np.log(freq), values)


def reference_db(freq, gain, f_ref=1e5):
    freq, gain = _check_sweep(freq, gain)
    return float(interp_logf(freq, gain_db(gain), f_ref))


def _band(freq, db, low, high):
    """dB values at every point inside low..high, plus both interpolated ends."""
    _covers(freq, low, high)
    inside = (freq > low) & (freq < high)
    ends = np.interp(np.log([low, high]), np.log(freq), db)
    return np.concatenate(([ends[0]], db[inside], [ends[1]]))


def ripple_db(freq, gain, f_ref=1e5, f_stop=5.0e6):
    freq, gain = _check_sweep(freq, gain)
    db = gain_db(gain)
    reference = interp_logf(freq, db, f_ref)
    return float(np.max(np.abs(_band(freq, db, f_ref, f_stop) - reference)))


def atten_db(freq, gain, f_ref=1e5, f_low=8e6, f_high=100e6):
    freq, gain = _check_sweep(freq, gain)
    db = gain_db(gain)
    reference = interp_logf(freq, db, f_ref)
    return float(reference - np.max(_band(freq, db, f_low, f_high)))


def f3db(freq, gain, f_ref=1e5, drop_db=3.0):
    """First frequency above f_ref where the gain is drop_db below its f_ref value."""
    freq, gain = _check_sweep(freq, gain)
    db = gain_db(gain)
    reference = interp_logf(freq, db, f_ref)
    level = reference - drop_db
    f_prev, db_prev = f_ref, reference
    for f, value in zip(freq, db):
        if f <= f_ref:
            continue
        if value <= level:
            fraction = (db_prev - level) / (db_prev - value)
            return float(math.exp(math.log(f_prev) + fraction * math.log(f / f_prev)))
        f_prev, db_prev = f, value
    raise ValueError(f"gain never falls {drop_db:g} dB below its {f_ref:g} Hz value")


def phase_deg(freq, gain, f):
    """Phase in degrees at f, unwrapped from the first point of the sweep."""
    freq, gain = _check_sweep(freq, gain)
    if not np.iscomplexobj(gain):
        raise ValueError("phase needs a complex response")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return float(interp_logf(freq, phase, f))


def response(freq, gain, f_ref=1e5, f_band=5.0e6, f_stop=(8e6, 100e6), drop_db=3.0):
    freq, gain = _check_sweep(freq, gain)
    result = {"gain_db": reference_db(freq, gain, f_ref),
              "fc_hz": f3db(freq, gain, f_ref, drop_db)}
    if f_band is not None:
        result["ripple_db"] = ripple_db(freq, gain, f_ref, f_band)
    if f_stop is not None:
        result["atten_db"] = atten_db(freq, gain, f_ref, *f_stop)
    if np.iscomplexobj(gain):
        result["phase_ref_deg"] = phase_deg(freq, gain, f_ref)
        result["phase_fc_deg"] = phase_deg(freq, gain, result["fc_hz"])
    return result


# SPECTRA FROM TRANSIENT RECORDS

def coherent_record(time, value, base_freq, t_start=None, samples_per_period=64):
    """Resample the last whole periods of base_freq onto a uniform grid.

    The simulator's time steps are not uniform, so the record is resampled with
    a cubic spline before the FFT. The record spans an integer number of base
    periods ending at the last time point, so no window is needed.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("NaN or infinite value in the record")
    if base_freq <= 0:
        raise ValueError("base frequency must be positive")
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError("time is not monotonic")
    keep = np.concatenate(([True], step > 0))
    time, value = time[keep], value[keep]
    if len(time) < 4:
        raise ValueError("too few time points")

    start = time[0] if t_start is None else max(t_start, time[0])
    period = 1.0 / base_freq
    periods = int(math.floor((time[-1] - start) / period + 1e-9))
    if periods < 1:
        raise ValueError("record is shorter than one period of the base frequency")
    count = periods * samples_per_period
    grid = time[-1] - periods * period + np.arange(count) * (period / samples_per_period)
    grid[0] = max(grid[0], time[0])
    # scipy takes a second to import, so only the transient records load it
    from scipy.interpolate import CubicSpline

    spline = CubicSpline(time, value)
    return grid, spline(grid), periods


def spectrum(time, value, base_freq, t_start=None, top_freq=None):
    """Single-sided amplitude spectrum of a coherent record: (freq, amplitude)."""
    top = base_freq if top_freq is None else max(top_freq, base_freq)
    samples = max(64, 8 * int(math.ceil(top / base_freq)))
    grid, record, periods = coherent_record(time, value, base_freq, t_start, samples)
    count = len(record)
    amplitude = np.abs(np.fft.rfft(record)) * 2.0 / count
    amplitude[0] /= 2.0
    freq = np.arange(len(amplitude)) * base_freq / periods
    return freq, amplitude, periods


def _bin(freq_step, f):
    position = f / freq_step
    index = int(round(position))
    if abs(position - index) > 1e-6 or index < 1:
        raise ValueError(f"{f:g} Hz is not a whole multiple of the record's bin of {freq_step:g} Hz")
    return index


def tone_amplitude(time, value, f, base_freq=None, t_start=None):
    base = f if base_freq is None else base_freq
    freq, amplitude, periods = spectrum(time, value, base, t_start, f)
    return float(amplitude[_bin(freq[1], f)])


def tone_db(time, value, f, base_freq=None, t_start=None):
    return 20 * math.log10(tone_amplitude(time, value, f, base_freq, t_start))


def thd_pct(time, value, f0, harmonics=range(2, 10), t_start=None):
    harmonics = list(harmonics)
    freq, amplitude, periods = spectrum(time, value, f0, t_start, f0 * max(harmonics))
    fundamental = amplitude[_bin(freq[1], f0)]

    # A wrong f0 guess still yields a number, so insist that the tone at f0
    # carries most of the signal's AC power before trusting the ratio.
    ac_power = np.sum(amplitude[1:] ** 2)
    if fundamental ** 2 < 0.5 * ac_power:
        raise ValueError(f"no dominant tone at {f0:g} Hz")

    distortion = math.sqrt(sum(amplitude[_bin(freq[1], h * f0)] ** 2 for h in harmonics))
    return 100.0 * distortion / fundamental


# NOISE

def noise_rms(freq, density, f_low=100.0, f_high=100e6):
    """RMS of a V/sqrt(Hz) density integrated by trapezoid over f_low..f_high."""
    freq, density = _check_sweep(freq, density)
    if np.iscomplexobj(density) or np.any(density < 0):
        raise ValueError("noise density must be real and non-negative")
    _covers(freq, f_low, f_high)
    power = density.astype(float) ** 2
    inside = (freq > f_low) & (freq < f_high)
    ends = np.interp(np.log([f_low, f_high]), np.log(freq), power)
    f = np.concatenate(([f_low], freq[inside], [f_high]))
    p = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    return float(math.sqrt(np.trapezoid(p, f)))


def snr_db(rms, reference_gain_db, peak=0.5):
    if rms <= 0:
        raise ValueError("noise must be positive")
    return 20 * math.log10(peak * 10 ** (reference_gain_db / 20) / rms)


# LOOP GAIN

def tian_loop_gain(va_v, vb_v, it_v, va_i, vb_i, it_i):
    """Loop gain from the voltage run (tian=0) and the current run (tian=1).

    Probe: Vt a b DC 0 AC {1-tian}, It 0 b DC 0 AC {tian}. ngspice's It pushes
    its current into b, and i(Vt) flows from a through Vt into b.
    """
    va_v, vb_v, it_v, va_i, vb_i, it_i = (np.asarray(q, dtype=complex)
                                          for q in (va_v, vb_v, it_v, va_i, vb_i, it_i))
    scale = np.maximum(1.0, np.maximum(np.abs(va_v), np.abs(vb_v)))
    if np.any(np.abs(va_v - vb_v - 1.0) > 1e-6 * scale):
        raise ValueError("voltage run does not show v(a) - v(b) = 1 (probe reversed or wrong run)")
    scale = np.maximum(1e-12, np.maximum(np.abs(va_i), np.abs(vb_i)))
    if np.any(np.abs(va_i - vb_i) > 1e-6 * scale):
        raise ValueError("current run does not show v(a) = v(b) (wrong run)")

    # Seen from the cut, the circuit is a two-port z (currents into a and b).
    # The voltage run gives i_v = 1/S, v(a) = (z12 - z11)/S with S = z12+z21-z11-z22,
    # the current run i_c = (z22 - z12)/S and v = -det(z)/S. Tian's loop gain keeps
    # both port impedances and removes transmission both ways, T = -(z12+z21)/(z11+z22),
    # which eliminating the z's turns into T = -1 - 1/y below.
    y = 2 * (it_v * va_i - va_v * it_i) + it_i - va_v
    return -1.0 - 1.0 / y


def phase_margin(freq, loop):
    """(phase margin in degrees, unity-gain frequency) at the first unity crossing."""
    freq, loop = _check_sweep(freq, loop)
    if not np.iscomplexobj(loop):
        raise ValueError("loop gain must be complex")
    magnitude = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 0:
        raise ValueError("|T| is not above 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 0)[0]
    if len(below) == 0:
        raise ValueError("|T| never falls to 1")
    index = below[0]
    fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    log_f = math.log(freq[index - 1]) + fraction * math.log(freq[index] / freq[index - 1])
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + crossing_phase, math.exp(log_f)


# DIFFERENTIAL GAIN AND PHASE

def dg_dp(gains):
    """(dg_pct, dp_deg) from complex gains ordered from the lowest input level."""
    gains = np.asarray(gains, dtype=complex)
    if gains.ndim != 1 or len(gains) < 2:
        raise ValueError("need gains at two or more levels")
    if not np.all(np.isfinite(gains)) or np.any(gains == 0):
        raise ValueError("gain is zero, NaN or infinite")
    magnitude = np.abs(gains)
    phase = np.degrees(np.angle(gains / gains[0]))
    dg = (magnitude.max() - magnitude.min()) / magnitude[0] * 100.0
    return float(dg), float(phase.max() - phase.min())


# TEMPERATURE DRIFT

def drift_pct(temperatures, cutoffs, reference=27.0):
    """Cutoff change from the reference temperature, in %, at each other temperature."""
    temperatures = [float(value) for value in temperatures]
    cutoffs = [float(value) for value in cutoffs]
    if len(temperatures) != len(cutoffs) or len(temperatures) < 2:
        raise ValueError("need a cutoff at each of two or more temperatures")
    if not all(math.isfinite(value) for value in temperatures + cutoffs):
        raise ValueError("NaN or infinite temperature or cutoff")
    if any(value <= 0 for value in cutoffs):
        raise ValueError("cutoff is zero or negative")
    if len(set(temperatures)) != len(temperatures):
        raise ValueError("a temperature is given twice")
    if temperatures.count(float(reference)) != 1:
        raise ValueError(f"no cutoff at the reference temperature {reference:g} C")
    base = cutoffs[temperatures.index(float(reference))]
    return {temperature: (cutoff / base - 1.0) * 100.0
            for temperature, cutoff in zip(temperatures, cutoffs) if temperature != reference}


def worst_drift(drifts):
    """The signed drift of largest magnitude."""
    values = list(drifts.values()) if isinstance(drifts, dict) else list(drifts)
    if not values:
        raise ValueError("no drift to pick from")
    return max(values, key=abs)


# SETTLING AFTER A STEP

def _clean_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("NaN or infinite value in the record")
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError("time is not monotonic")
    keep = np.concatenate(([True], step > 0))
    if np.count_nonzero(keep) < 4:
        raise ValueError("too few time points")
    return time[keep], value[keep]


def _window_mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def settling(time, value, edge, settle_start, settle_stop, band):
    """(excursion, recovery) of a record after a step at `edge`.

    The settled value is the mean over settle_start to settle_stop. The excursion is
    the largest deviation from it between the edge and settle_stop, with its sign.
    The recovery is the time from the edge until the deviation last leaves the band;
    a record that ends outside the band gives the time to its end.
    """
    time, value = _clean_record(time, value)
    if not band > 0:
        raise ValueError("band must be positive")
    if not time[0] <= edge < settle_start < settle_stop <= time[-1]:
        raise ValueError(f"edge {edge:g} s and window {settle_start:g} to {settle_stop:g} s "
                         f"do not fit the record, {time[0]:g} to {time[-1]:g} s")
    settled = _window_mean(time, value, settle_start, settle_stop)

    after = (time >= edge) & (time <= settle_stop)
    t = time[after]
    deviation = value[after] - settled
    if len(t) < 2:
        raise ValueError("no samples after the edge")
    excursion = float(deviation[np.argmax(np.abs(deviation))])

    outside = np.nonzero(np.abs(deviation) > band)[0]
    if len(outside) == 0:
        return excursion, 0.0
    last = outside[-1]
    if last == len(t) - 1:
        return excursion, float(t[-1] - edge)
    high, low = abs(deviation[last]), abs(deviation[last + 1])
    crossing = t[last] + (high - band) / (high - low) * (t[last + 1] - t[last])
    return excursion, float(crossing - edge)


def edge_settling(time, value, edges, band, settle=1e-6):
    """Settling after each edge, each against its mean over the last `settle` seconds
    before the next edge or the end of the record.

    Returns (worst excursion, worst recovery, [(excursion, recovery) per edge]); the
    worst excursion is the largest in magnitude and keeps its sign.
    """
    edges = [float(edge) for edge in edges]
    if not edges:
        raise ValueError("no edges")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise ValueError("edges are not in increasing order")
    time, value = _clean_record(time, value)
    stops = edges[1:] + [float(time[-1])]
    results = [settling(time, value, edge, stop - settle, stop, band) for edge, stop in zip(edges, stops)]
    excursions = [excursion for excursion, _ in results]
    largest = worst([abs(excursion) for excursion in excursions])
    excursion = next(value for value in excursions if abs(value) == largest)
    recovery = worst([recovery for _, recovery in results])
    return excursion, recovery, results


def powerup_settling(time, values, ramp_end, record_start, record_stop, band, average=1e-6):
    """Time after the supply ramp until every record stays within `band` of its mean over
    the last `average` seconds of the record window. The window must begin after that time.

    Returns (latest settling time, [settling time per record]).
    """
    values = list(values)
    if not values:
        raise ValueError("no record to settle")
    if not ramp_end < record_start <= record_stop - average:
        raise ValueError(f"record window {record_start:g} to {record_stop:g} s does not follow "
                         f"the ramp at {ramp_end:g} s with {average:g} s to average")
    times = [settling(time, value, ramp_end, record_stop - average, record_stop, band)[1]
             for value in values]
    latest = worst(times)
    if ramp_end + latest > record_start:
        raise ValueError(f"settled {latest * 1e6:.4g} us after the ramp at {ramp_end:g} s, "
                         f"after the record starts at {record_start:g} s")
    return latest, times


# CODE STEP

def _sine_fit(time, value, f, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise ValueError(f"too few samples between {start:g} and {stop:g} s")
    t = time[inside]
    basis = np.column_stack((np.ones_like(t), np.sin(2 * np.pi * f * t), np.cos(2 * np.pi * f * t)))
    coefficients = np.linalg.lstsq(basis, value[inside], rcond=None)[0]
    return coefficients


def _sine(coefficients, f, t):
    offset, sine, cosine = coefficients
    return offset + sine * np.sin(2 * np.pi * f * t) + cosine * np.cos(2 * np.pi * f * t)


def code_step(time, value, f, edge, periods=4, band_pct=1.0):
    """Output movement of a tone record at a code step at `edge`.

    The steady states before and after are sines with offset fitted at frequency f over
    `periods` periods before the edge and at the end of the record. Returns the largest
    deviation from the final sine after the edge, the largest difference between the two
    steady states, and the time after the edge until the deviation stays within band_pct
    of the final amplitude.
    """
    time, value = _clean_record(time, value)
    if not f > 0:
        raise ValueError("tone frequency must be positive")
    span = periods / f
    if not time[0] <= edge - span or not edge + span <= time[-1] - span:
        raise ValueError(f"record {time[0]:g} to {time[-1]:g} s is too short around the edge at {edge:g} s")
    before = _sine_fit(time, value, f, edge - span, edge)
    after = _sine_fit(time, value, f, time[-1] - span, time[-1])
    amplitude = float(np.hypot(after[1], after[2]))
    if amplitude <= 0:
        raise ValueError("no tone in the record")

    later = time >= edge
    t = time[later]
    deviation = value[later] - _sine(after, f, t)
    movement = float(np.max(np.abs(deviation)))
    grid = np.linspace(0.0, 1.0 / f, 256)
    change = float(np.max(np.abs(_sine(after, f, grid) - _sine(before, f, grid))))

    band = band_pct / 100.0 * amplitude
    outside = np.nonzero(np.abs(deviation) > band)[0]
    settle = 0.0 if len(outside) == 0 else float(t[min(outside[-1] + 1, len(t) - 1)] - edge)
    return movement, change, settle


# WORST CASE

def worst(values, larger_is_worse=True):
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to pick from")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("NaN or infinite value")
    return max(values) if larger_is_worse else min(values)


# COMMAND LINE

def _response_vector(path, differential):
    freq, vectors = read_complex(path, 2 if differential else 1)
    return freq, vectors[0] - vectors[1] if differential else vectors[0]


def _record(path, differential):
    time, vectors = read_real(path, 2 if differential else 1)
    return time, vectors[0] - vectors[1] if differential else vectors[0]


def _tone_name(f):
    text = f"{f / 1e6:.6g}".replace(".", "p")
    return f"tone_{text}mhz_db"


def _command_response(args):
    freq, gain = _response_vector(args.file, args.diff)
    stop = None if args.stop is None else tuple(args.stop)
    figures = response(freq, gain, args.ref, args.band, stop, args.drop)
    result = {"gain_db": figures["gain_db"]}
    if "ripple_db" in figures:
        result["ripple_db"] = figures["ripple_db"]
    if "atten_db" in figures:
        result["atten_db"] = figures["atten_db"]
    result["fc_mhz"] = figures["fc_hz"] / 1e6
    return result


def _command_thd(args):
    time, value = _record(args.file, args.diff)
    return {"thd_pct": thd_pct(time, value, args.f0, range(2, args.harmonics + 1), args.start)}


def _command_tones(args):
    time, value = _record(args.file, args.diff)
    return {_tone_name(f): tone_db(time, value, f, args.base, args.start) for f in args.freq}


def _command_noise(args):
    freq, vectors = read_real(args.file, 1)
    rms = noise_rms(freq, vectors[0], args.low, args.high)
    if args.gain_file is not None:
        gain_freq, gain = _response_vector(args.gain_file, args.diff)
        reference = reference_db(gain_freq, gain, args.ref)
    else:
        reference = args.gain_db
    return {"noise_uv": rms * 1e6, "snr_db": snr_db(rms, reference)}


def _command_tian(args):
    freq_v, (va_v, vb_v, it_v) = read_complex(args.voltage_run, 3)
    freq_i, (va_i, vb_i, it_i) = read_complex(args.current_run, 3)
    if not np.array_equal(freq_v, freq_i):
        raise ValueError("the two runs use different frequencies")
    margin, unity = phase_margin(freq_v, tian_loop_gain(va_v, vb_v, it_v, va_i, vb_i, it_i))
    return {"pm_deg": margin, "ugf_mhz": unity / 1e6}


def _command_dgdp(args):
    gains = []
    for path in args.files:
        count = _vector_count(path)
        freq, vectors = read_complex(path, count)
        if args.diff:
            if count % 2:
                raise ValueError(f"{path}: odd number of vectors for --diff")
            vectors = [vectors[k] - vectors[k + 1] for k in range(0, count, 2)]
        for vector in vectors:
            _check_sweep(freq, vector)
            level = interp_logf(freq, vector.real, args.freq) + 1j * interp_logf(freq, vector.imag, args.freq)
            gains.append(complex(level))
    dg, dp = dg_dp(gains)
    return {"dg_pct": dg, "dp_deg": dp}


def _vector_count(path):
    with open(path) as handle:
        for line in handle:
            tokens = line.split()
            if tokens:
                if len(tokens) % 3:
                    raise ValueError(f"{path}: {len(tokens)} columns is not a set of complex vectors")
                return len(tokens) // 3
    raise ValueError(f"{path}: empty file")


def _command_drift(args):
    if len(args.pairs) % 2:
        raise ValueError("temperature and cutoff must come in pairs")
    drifts = drift_pct(args.pairs[0::2], args.pairs[1::2], args.reference)
    figures = {f"drift_{temperature:g}c_pct": value for temperature, value in drifts.items()}
    figures["drift_pct"] = worst_drift(drifts)
    return figures


def _command_worst(args):
    return {"worst": worst(args.values, args.larger)}


def _command_code_step(args):
    time, vectors = read_real(args.file, 2 if args.diff else 1)
    value = vectors[0] - vectors[1] if args.diff else vectors[0]
    movement, change, settle = code_step(time, value, args.freq, args.edge)
    return {"movement_mv": movement * 1e3, "steady_change_mv": change * 1e3, "settle_us": settle * 1e6}


def _command_powerup(args):
    count = _real_vector_count(args.file)
    if args.common:
        if count != 2:
            raise ValueError(f"{args.file}: --common needs two vectors, found {count}")
        time, (positive, negative) = read_real(args.file, 2)
        values = [(positive + negative) / 2]
    else:
        time, values = read_real(args.file, count)
    start, stop = args.record
    latest, _ = powerup_settling(time, values, args.ramp_end, start, stop, args.band, args.average)
    return {"settle_us": latest * 1e6}


def _real_vector_count(path):
    with open(path) as handle:
        for line in handle:
            tokens = line.split()
            if tokens:
                if len(tokens) % 2:
                    raise ValueError(f"{path}: {len(tokens)} columns is not a set of real vectors")
                return len(tokens) // 2
    raise ValueError(f"{path}: empty file")


def _parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--name", action="append", default=[], metavar="OLD=NEW",
                        help="print figure OLD under the name NEW")
    common.add_argument("--only", metavar="NAMES", help="comma-separated figures to print")

    parser = argparse.ArgumentParser(description="Amaf measurement helpers")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("response", parents=[common], help="gain, ripple, attenuation, cutoff")
    sub.add_argument("file")
    sub.add_argument("--diff", action="store_true", help="two vectors, use the first minus the second")
    sub.add_argument("--ref", type=float, default=1e5)
    sub.add_argument("--band", type=float, default=5.0e6)
    sub.add_argument("--stop", type=float, nargs=2, default=[8e6, 100e6], metavar=("LOW", "HIGH"))
    sub.add_argument("--no-band", dest="band", action="store_const", const=None)
    sub.add_argument("--no-stop", dest="stop", action="store_const", const=None)
    sub.add_argument("--drop", type=float, default=3.0)
    sub.set_defaults(run=_command_response)

    sub = commands.add_parser("thd", parents=[common], help="harmonic distortion of a transient record")
    sub.add_argument("file")
    sub.add_argument("--f0", type=float, required=True)
    sub.add_argument("--harmonics", type=int, default=9, help="highest harmonic")
    sub.add_argument("--start", type=float, default=None)
    sub.add_argument("--diff", action="store_true")
    sub.set_defaults(run=_command_thd)

    sub = commands.add_parser("tones", parents=[common], help="tone levels of a transient record")
    sub.add_argument("file")
    sub.add_argument("--freq", type=float, nargs="+", required=True)
    sub.add_argument("--base", type=float, required=True, help="record spans whole periods of this")
    sub.add_argument("--start", type=float, default=None)
    sub.add_argument("--diff", action="store_true")
    sub.set_defaults(run=_command_tones)

    sub = commands.add_parser("noise", parents=[common], help="integrated output noise and SNR")
    sub.add_argument("file")
    source = sub.add_mutually_exclusive_group(required=True)
    source.add_argument("--gain-file")
    source.add_argument("--gain-db", type=float)
    sub.add_argument("--diff", action="store_true", help="gain file holds two vectors")
    sub.add_argument("--ref", type=float, default=1e5)
    sub.add_argument("--low", type=float, default=100.0)
    sub.add_argument("--high", type=float, default=100e6)
    sub.set_defaults(run=_command_noise)

    sub = commands.add_parser("tian", parents=[common], help="phase margin from two Tian runs")
    sub.add_argument("voltage_run")
    sub.add_argument("current_run")
    sub.set_defaults(run=_command_tian)

    sub = commands.add_parser("dgdp", parents=[common], help="differential gain and phase")
    sub.add_argument("files", nargs="+")
    sub.add_argument("--freq", type=float, default=4.43e6)
    sub.add_argument("--diff", action="store_true")
    sub.set_defaults(run=_command_dgdp)

    sub = commands.add_parser("drift", parents=[common], help="cutoff drift over temperature")
    sub.add_argument("--reference", type=float, default=27.0, help="reference temperature, C")
    sub.add_argument("pairs", type=float, nargs="+", help="temperature (C) and cutoff, in pairs")
    sub.set_defaults(run=_command_drift)

    sub = commands.add_parser("worst", parents=[common], help="worst of a list")
    order = sub.add_mutually_exclusive_group(required=True)
    order.add_argument("--larger", dest="larger", action="store_true", help="larger is worse")
    order.add_argument("--smaller", dest="larger", action="store_false", help="smaller is worse")
    sub.add_argument("values", type=float, nargs="+")
    sub.set_defaults(run=_command_worst)
    sub = commands.add_parser("code_step", parents=[common], help="output movement at a code step")
    sub.add_argument("file")
    sub.add_argument("--freq", type=float, required=True)
    sub.add_argument("--edge", type=float, required=True)
    sub.add_argument("--diff", action="store_true")
    sub.set_defaults(run=_command_code_step)

    sub = commands.add_parser("powerup", parents=[common], help="settling after a supply ramp")
    sub.add_argument("file")
    sub.add_argument("--ramp-end", type=float, required=True, help="time the supply reaches its level")
    sub.add_argument("--record", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    sub.add_argument("--band", type=float, default=5e-3)
    sub.add_argument("--average", type=float, default=1e-6, help="final value over the record's last stretch")
    sub.add_argument("--common", action="store_true", help="two vectors, use their mean")
    sub.set_defaults(run=_command_powerup)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = args.run(args)
        renames = dict(item.split("=", 1) for item in args.name)
        wanted = None if args.only is None else args.only.split(",")
        if wanted is not None:
            missing = [name for name in wanted if name not in figures]
            if missing:
                raise ValueError(f"no figure named {', '.join(missing)}")
    except (OSError, ValueError) as error:
        print(f"amaf_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if wanted is None or name in wanted:
            print(f"{renames.get(name, name)} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
