import math
import os

import numpy as np

REFERENCE_HZ = 1e6
HALF_POWER_DB = -10.0 * math.log10(2.0)


# input checks

def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric: {exc}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _pair(x, y, x_name, y_name, minimum=2):
    x = _vector(x, x_name)
    y = _vector(y, y_name)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if x.size < minimum:
        raise ValueError(f"{x_name} needs at least {minimum} points, got {x.size}")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{x_name} must be strictly increasing")
    return x, y


def _sweep(freq, gain):
    gain = np.asarray(gain)
    if np.iscomplexobj(gain):
        gain = np.abs(gain)
    freq, gain = _pair(freq, gain, "freq", "gain")
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    if np.any(gain <= 0):
        raise ValueError("gain must be a positive magnitude at every frequency")
    return freq, 20.0 * np.log10(gain)


def _covers(x, start, stop, name):
    span = 1e-9 * max(abs(start), abs(stop))
    if x[0] > start + span or x[-1] < stop - span:
        raise ValueError(
            f"{name} spans {x[0]:.6g} to {x[-1]:.6g} but {start:.6g} to {stop:.6g} is needed")


def _db_at(freq, db, f):
    _covers(freq, f, f, "frequency sweep")
    return float(np.interp(math.log(f), np.log(freq), db))


# ngspice wrdata tables

def read_table(path, columns):
    """Read a wrdata file into an array of shape (rows, columns)."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: file not found")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(
                    f"{path} line {number}: {len(fields)} columns, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path} line {number}: not numeric: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path} line {number}: NaN or infinite value")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows)


def _scale_and_blocks(table, width):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] == 0 or table.shape[1] % width:
        raise ValueError(f"table of shape {table.shape} is not a set of {width}-column vectors")
    blocks = [table[:, start:start + width] for start in range(0, table.shape[1], width)]
    scale = blocks[0][:, 0]
    for index, block in enumerate(blocks[1:], start=1):
        if not np.allclose(block[:, 0], scale, rtol=1e-9, atol=0):
            raise ValueError(f"vector {index} has a scale column that differs from vector 0")
    return scale, blocks


def complex_vectors(table):
    """Split a table of complex vectors (scale, real, imag each) into scale and vectors."""
    scale, blocks = _scale_and_blocks(table, 3)
    return scale, [block[:, 1] + 1j * block[:, 2] for block in blocks]


def real_vectors(table):
    """Split a table of real vectors (scale, value each) into scale and vectors."""
    scale, blocks = _scale_and_blocks(table, 2)
    return scale, [block[:, 1] for block in blocks]


# frequency response

def corner_frequency(freq, gain):
    """First frequency above 1 MHz where the gain is 3 dB below its 1 MHz value."""
    freq, db = _sweep(freq, gain)
    level = _db_at(freq, db, REFERENCE_HZ) + HALF_POWER_DB
    above = freq > REFERENCE_HZ
    below = np.nonzero(above & (db < level))[0]
    if below.size == 0:
        raise ValueError(
            f"gain never falls 3 dB below its 1 MHz value up to {freq[-1]:.6g} Hz")
    high = below[0]
    low = high - 1
    fraction = (level - db[low]) / (db[high] - db[low])
    log_f = math.log(freq[low]) + fraction * (math.log(freq[high]) - math.log(freq[low]))
    return math.exp(log_f)


def butterworth_db(freq, fc=50e6, order=4):
    ratio = np.asarray(freq, dtype=float) / fc
    return -10.0 * np.log10(1.0 + ratio ** (2 * order))


def butterworth_deviation_db(freq, gain, fc=50e6, order=4, fmin=1e6, fmax=100e6):
    """Largest |measured - ideal| in dB over fmin..fmax, both referred to 1 MHz."""
    freq, db = _sweep(freq, gain)
    _covers(freq, fmin, fmax, "frequency sweep")
    inside = (freq > fmin) & (freq < fmax)
    points = np.concatenate(([fmin], freq[inside], [fmax]))
    measured = np.interp(np.log(points), np.log(freq), db) - _db_at(freq, db, REFERENCE_HZ)
    ideal = butterworth_db(points, fc, order) - butterworth_db(REFERENCE_HZ, fc, order)
    return float(np.max(np.abs(measured - ideal)))


def stopband_db(freq, gain, f=200e6):
    """Attenuation at f against the gain at 1 MHz, positive in dB."""
    freq, db = _sweep(freq, gain)
    return _db_at(freq, db, REFERENCE_HZ) - _db_at(freq, db, f)



def peaking_db(freq, gain):
    """Largest gain above the 1 MHz gain in dB; the peak must lie inside the sweep."""
    freq, db = _sweep(freq, gain)
    reference = _db_at(freq, db, REFERENCE_HZ)
    peak = int(np.argmax(db))
    if peak == freq.size - 1:
        raise ValueError(f"gain still rises at the end of the sweep ({freq[-1]:.6g} Hz)")
    return max(float(db[peak]) - reference, 0.0)


def peaking_q(peak_db):
    """Q of a second-order low-pass whose peak is peak_db above its DC gain."""
    if not math.isfinite(peak_db) or peak_db < 0:
        raise ValueError(f"peaking of {peak_db} dB has no second-order Q")
    if peak_db == 0:
        return 1.0 / math.sqrt(2.0)
    inverse = 10.0 ** (-peak_db / 20.0)
    return 1.0 / math.sqrt(2.0 * (1.0 - math.sqrt(1.0 - inverse ** 2)))


# trim

def _codes(fc_by_code, minimum):
    fc = _vector(fc_by_code, "fc_by_code")
    if fc.size < minimum:
        raise ValueError(f"fc_by_code needs at least {minimum} codes, got {fc.size}")
    if np.any(fc <= 0):
        raise ValueError("fc_by_code must be positive")
    return fc


def trim_steps(fc_by_code):
    """Step in percent from each code to the next, 100*(fc(k)/fc(k+1) - 1)."""
    fc = _codes(fc_by_code, 2)
    return list(100.0 * (fc[:-1] / fc[1:] - 1.0))


def step_max_pct(fc_by_code):
    steps = trim_steps(fc_by_code)
    for code, step in enumerate(steps):
        if step <= 0:
            raise ValueError(
                f"fc does not fall from code {code} to code {code + 1} (step {step:.3f}%)")
    return max(steps)


def trim_reach_mhz(fc_by_code, codes=32):
    """Corner frequency of the first and the last code in MHz."""
    fc = _codes(fc_by_code, 1)
    if fc.size != codes:
        raise ValueError(f"fc_by_code has {fc.size} codes, expected {codes}")
    return fc[0] / 1e6, fc[-1] / 1e6


def nearest_code(fc_by_code, target=50e6):
    fc = _codes(fc_by_code, 1)
    return int(np.argmin(np.abs(fc - target)))


# distortion

def _coherent_spectrum(t, v, f0, periods, t_start, samples_per_period):
    """Magnitude spectrum of exactly `periods` periods, resampled on a uniform grid."""
    t, v = _pair(t, v, "t", "v")
    if f0 <= 0 or periods < 1:
        raise ValueError("f0 and periods must be positive")
    if samples_per_period < 8:
        raise ValueError("samples_per_period must be at least 8 to hold the third harmonic")
    period = 1.0 / f0
    t_stop = t_start + periods * period
    if t[0] > t_start or t[-1] < t_stop * (1 - 1e-12):
        raise ValueError(
            f"record spans {t[0]:.6g} to {t[-1]:.6g} s, needs {t_start:.6g} to {t_stop:.6g} s")

    # interpolation on a coarse record would add its own harmonics
    window = (t >= t_start) & (t <= t_stop)
    if np.max(np.diff(t[window]), initial=0.0) > period / 100:
        raise ValueError("time step exceeds a hundredth of a period; limit the step in the bench")

    count = periods * samples_per_period
    grid = t_start + np.arange(count) * (period / samples_per_period)
    samples = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    if spectrum[periods] <= 1e-12 * max(np.max(np.abs(samples)), 1e-30):
        raise ValueError("no fundamental in the record")
    return spectrum, count


def hd3_dbc(t, v, f0, periods=20, t_start=300e-9, samples_per_period=64):
    """Third harmonic against the fundamental from a coherent FFT of exactly `periods` periods."""
    spectrum, _ = _coherent_spectrum(t, v, f0, periods, t_start, samples_per_period)
    return 20.0 * math.log10(max(spectrum[3 * periods], 1e-300) / spectrum[periods])


def tone_vpp(t, v, f0, periods=20, t_start=300e-9, samples_per_period=64):
    """Peak-to-peak amplitude of the fundamental alone."""
    spectrum, count = _coherent_spectrum(t, v, f0, periods, t_start, samples_per_period)
    return 4.0 * spectrum[periods] / count


def tone_amplitudes(t, v, tones, t_start, duration, samples=4096):
    """Complex amplitude of v at each tone over a window that holds a whole number of periods of each."""
    t, v = _pair(t, v, "t", "v")
    tones = _vector(tones, "tones")
    if duration <= 0 or np.any(tones <= 0):
        raise ValueError("duration and tones must be positive")
    cycles = tones * duration
    bins = np.rint(cycles).astype(int)
    if np.any(np.abs(cycles - bins) > 1e-6):
        raise ValueError(f"a window of {duration:.6g} s is not coherent with the tones {list(tones)}")
    if np.any(2 * bins >= samples):
        raise ValueError(f"{samples} samples cannot hold the highest tone")
    t_stop = t_start + duration
    if t[0] > t_start or t[-1] < t_stop * (1 - 1e-12):
        raise ValueError(
            f"record spans {t[0]:.6g} to {t[-1]:.6g} s, needs {t_start:.6g} to {t_stop:.6g} s")

    window = (t >= t_start) & (t <= t_stop)
    if np.max(np.diff(t[window]), initial=0.0) > 1 / (100 * np.max(tones)):
        raise ValueError("time step exceeds a hundredth of the shortest period; limit the step in the bench")

    grid = t_start + np.arange(samples) * (duration / samples)
    spectrum = np.fft.rfft(np.interp(grid, t, v)) * (2.0 / samples)
    return spectrum[bins]


# noise

def integrated_noise_uv(freq, density, fmin=1e6, fmax=100e6):
    """RMS noise in uV from a density in V/sqrt(Hz), power integrated over fmin..fmax."""
    freq, density = _pair(freq, density, "freq", "density")
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    if np.any(density < 0):
        raise ValueError("density must not be negative")
    if fmax <= fmin:
        raise ValueError("fmax must exceed fmin")
    _covers(freq, fmin, fmax, "frequency sweep")
    power = density ** 2
    inside = (freq > fmin) & (freq < fmax)
    points = np.concatenate(([fmin], freq[inside], [fmax]))
    values = np.interp(np.log(points), np.log(freq), power)
    return 1e6 * math.sqrt(float(np.trapezoid(values, points)))


# transients

def _value_at(t, v, when):
    _covers(t, when, when, "time record")
    return float(np.interp(when, t, v))


def window_average(t, v, start, stop):
    t, v = _pair(t, v, "t", "v")
    if stop <= start:
        raise ValueError("window stop must be after its start")
    _covers(t, start, stop, "time record")
    inside = (t > start) & (t < stop)
    points = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(points, t, v)
    return float(np.trapezoid(values, points) / (stop - start))


def supply_power_mw(t, current, vdd, start, stop):
    """Power from the average supply current over start..stop; the sign of the current is ignored."""
    return 1e3 * abs(vdd * window_average(t, current, start, stop))


def settle_error_pct(t, v, enables, window=(200e-9, 2e-6), expected=0.2, tolerance=0.10):
    """Worst settling error over the enables in percent of the final value, 100 for a dead output."""
    t, v = _pair(t, v, "t", "v")
    enables = _vector(enables, "enables")
    begin, end = window
    if not 0 <= begin < end:
        raise ValueError("window must satisfy 0 <= start < stop")
    if expected == 0:
        raise ValueError("expected must be nonzero")

    worst = 0.0
    for edge in enables:
        final = _value_at(t, v, edge + end)
        if abs(final - expected) > tolerance * abs(expected):
            return 100.0
        inside = (t > edge + begin) & (t < edge + end)
        values = np.concatenate(([_value_at(t, v, edge + begin)], v[inside], [final]))
        worst = max(worst, 100.0 * float(np.max(np.abs(values - final))) / abs(final))
    return worst


def settling_ns(t, v, t_edge, band=0.01):
    """Time from the edge to the last entry of v into +-band of its final value."""
    t, v = _pair(t, v, "t", "v")
    if not t[0] <= t_edge < t[-1]:
        raise ValueError(f"edge at {t_edge:.6g} s is outside the record {t[0]:.6g} to {t[-1]:.6g} s")
    final = v[-1]
    if final == 0:
        raise ValueError("final value is zero, so a relative band has no width")
    deviation = v - final
    limit = band * abs(final)
    after = t >= t_edge
    outside = np.nonzero(after & (np.abs(deviation) > limit))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    bound = math.copysign(limit, deviation[last])
    fraction = (bound - deviation[last]) / (deviation[last + 1] - deviation[last])
    entry = t[last] + fraction * (t[last + 1] - t[last])
    return 1e9 * (entry - t_edge)


def startup_ns(t, i, t_edge, typical, band=0.01):
    """Settling of a reference current after the edge, 10000 when its final value is dead."""
    t, i = _pair(t, i, "t", "i")
    if typical == 0:
        raise ValueError("typical must be nonzero")
    if i[-1] / typical < 0.2:
        if not t[0] <= t_edge < t[-1]:
            raise ValueError(f"edge at {t_edge:.6g} s is outside the record {t[0]:.6g} to {t[-1]:.6g} s")
        return 10000.0
    return settling_ns(t, i, t_edge, band)
