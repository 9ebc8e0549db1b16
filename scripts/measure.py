import math
from pathlib import Path

import numpy as np


def _same_length(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise ValueError("inputs must be 1-D arrays of equal length")
    if len(arrays[0]) == 0:
        raise ValueError("inputs are empty")
    return arrays


# NGSPICE WRDATA

def read_wrdata(path, names):
    """Read vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    ngspice 45 writes the scale once as the first column. A complex vector takes two
    adjacent columns (real, imaginary) that both carry its name, and a real vector takes one.
    The scale column is always real. Names match without regard to case.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    if isinstance(names, str):
        names = [names]
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = [name.lower() for name in lines[0]]

    # column layout
    columns = {header[0]: (0, False)}
    index = 1
    while index < len(header):
        pair = index + 1 < len(header) and header[index + 1] == header[index]
        columns.setdefault(header[index], (index, pair))
        index += 2 if pair else 1
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)} in header {' '.join(lines[0])}")

    # rows
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    table = np.array(rows)

    vectors = {}
    for name in names:
        column, pair = columns[name.lower()]
        if pair:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
    return vectors


# FREQUENCY DOMAIN

def rejection_db(vin, vout):
    vin, vout = _same_length(vin, vout)
    return 20 * np.log10(np.abs(vin / vout))


def least_in_band(freq, values, f_low, f_high):
    """Return (value, frequency) of the smallest value with f_low <= frequency <= f_high."""
    freq, values = _same_length(freq, values)
    inside = np.flatnonzero((freq >= f_low) & (freq <= f_high))
    if inside.size == 0:
        raise ValueError(f"no point between {f_low:g} and {f_high:g} Hz")
    best = inside[np.argmin(values[inside])]
    return values[best], freq[best]


def value_at(x, y, x0):
    x, y = _same_length(x, y)
    if np.any(np.diff(x) < 0):
        raise ValueError("x must be ascending")
    if not x[0] <= x0 <= x[-1]:
        raise ValueError(f"{x0:g} lies outside [{x[0]:g}, {x[-1]:g}]")
    return np.interp(x0, x, y)


def phase_margin(freq, loop_gain):
    """Return (margin_deg, crossover_hz) of return ratio T at the first fall of |T| through 1."""
    freq, loop_gain = _same_length(freq, loop_gain)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise ValueError("|T| never falls through 1")
    low = falls[0]
    high = low + 1

    # log |T| against log f
    fraction = math.log(magnitude[low]) / math.log(magnitude[low] / magnitude[high])
    log_crossover = math.log(freq[low]) + fraction * math.log(freq[high] / freq[low])
    crossover_phase = phase[low] + fraction * (phase[high] - phase[low])
    return 180 + crossover_phase, math.exp(log_crossover)


# TIME DOMAIN

def step_excursion(t, v, t_step, v_before=None):
    """Return (undershoot, overshoot) in volts after t_step, both positive or zero."""
    t, v = _same_length(t, v)
    if v_before is None:
        before = v[t < t_step]
        if before.size == 0:
            raise ValueError(f"no sample before the step at {t_step:g} s")
        v_before = before[-1]
    after = v[t >= t_step]
    if after.size == 0:
        raise ValueError(f"no sample after the step at {t_step:g} s")
    return max(0.0, v_before - after.min()), max(0.0, after.max() - v_before)


def train_excursions(t, v, starts, length):
    """Per step of a train: (undershoot, overshoot, value at the step) over [start, start + length)."""
    t, v = _same_length(t, v)
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0:
        raise ValueError("no steps")
    if starts[0] < t[0] or starts[-1] + length > t[-1]:
        raise ValueError("the train runs past the record")
    under, over, before = [], [], []
    for start in starts:
        window = (t >= start) & (t < start + length)
        v_before = float(np.interp(start, t, v))
        low, high = step_excursion(t[window], v[window], start, v_before)
        under.append(low)
        over.append(high)
        before.append(v_before)
    return np.array(under), np.array(over), np.array(before)


def settling_time(t, v, t_start, final, band):
    """Return the time from t_start until |v - final| stays within band to the end."""
    t, v = _same_length(t, v)
    window = t >= t_start
    if not window.any():
        raise ValueError(f"no sample after {t_start:g} s")
    t = t[window]
    error = np.abs(v[window] - final) - band
    if error[-1] > 0:
        raise ValueError(f"never settles within {band:g} of {final:g}")
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0

    # interpolate the last exit from the band
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last]) - t_start


def tone_amplitude(t, v, freq, t_from):
    """Return the amplitude of the tone at freq in v, fitted over whole periods from t_from."""
    t, v = _same_length(t, v)
    periods = math.floor((t[-1] - t_from) * freq * (1 + 1e-9))
    if periods < 2:
        raise ValueError(f"fewer than two periods of {freq:g} Hz after {t_from:g} s")
    window = (t >= t_from) & (t <= t_from + periods / freq * (1 + 1e-9))
    t = t[window]
    v = v[window]

    # Weight every sample by the time it covers, because ngspice crowds samples around
    # edges and a plain fit would favour those stretches.
    spacing = np.diff(t)
    weight = np.sqrt(np.concatenate(([spacing[0]], spacing[:-1] + spacing[1:], [spacing[-1]])) / 2)
    angle = 2 * np.pi * freq * t
    basis = np.column_stack((np.sin(angle), np.cos(angle), np.ones_like(t)))
    coefficients = np.linalg.lstsq(basis * weight[:, None], v * weight, rcond=None)[0]
    return math.hypot(coefficients[0], coefficients[1])


# SWEEP RECORDS

def worst(records, key, pick):
    """Return the record whose record[key] is least (pick="min") or largest (pick="max")."""
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be 'min' or 'max', not {pick!r}")
    if not records:
        raise ValueError("no records")
    for record in records:
        if key not in record:
            raise ValueError(f"record without {key!r}: {record}")
    return (min if pick == "min" else max)(records, key=lambda record: record[key])
