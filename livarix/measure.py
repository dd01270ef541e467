"""Fourier gain, runs with the source inverted, port waves, power, trim step, weight error and phase order."""

import math
import re

import numpy as np


class MeasureError(ValueError):
    """The input can't give the figure asked for."""


def _checked(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("time and value must be equal-length vectors of three or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    slack = 1e-9 * (t[-1] - t[0])
    if not (t[0] - slack <= start < stop <= t[-1] + slack):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {t[0]:g} to {t[-1]:g} s")
    return t, v


def fourier(t, v, freq, start, stop, points_per_period=64):
    """Complex amplitude of v at freq over a window of whole periods (peak, not rms)."""
    t, v = _checked(t, v, start, stop)
    periods = (stop - start) * freq
    if freq <= 0 or round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"a window of {stop - start:g} s holds {periods:g} periods of {freq:g} Hz, not a whole number")

    # resample the piecewise-linear waveform, so unequal steps weigh right
    count = max(4096, int(round(periods)) * points_per_period)
    grid = np.linspace(start, stop, count, endpoint=False)
    step = grid[1] - grid[0]
    _, unique = np.unique(t, return_index=True)
    samples = np.interp(grid + step / 2, t[unique], v[unique])
    phase = np.exp(-2j * math.pi * freq * (grid + step / 2))
    return 2.0 * np.mean(samples * phase)


def _ratio_db(top, bottom, what):
    top, bottom = abs(top), abs(bottom)
    if not (math.isfinite(top) and math.isfinite(bottom)):
        raise MeasureError(f"{what}: a component is not a number")
    if bottom == 0 or top == 0:
        raise MeasureError(f"{what}: the {'reference' if bottom == 0 else 'output'} holds nothing")
    return 20 * math.log10(top / bottom)


def gain_db(t, out, ref, out_freq, ref_freq, start, stop):
    """20 log10 of |out at out_freq| over |ref at ref_freq|."""
    return _ratio_db(fourier(t, out, out_freq, start, stop), fourier(t, ref, ref_freq, start, stop),
                     f"output at {out_freq:g} Hz over reference at {ref_freq:g} Hz")


def inverted_pair(first, second, freq, start, stop):
    """Signal part and fixed part at freq of two runs, the second with its source inverted.

    first and second are (t, v). The signal part is half the difference of the runs' complex
    amplitudes and the fixed part, which does not follow the source, half their sum.
    """
    one = fourier(*first, freq, start, stop)
    other = fourier(*second, freq, start, stop)
    return (one - other) / 2, (one + other) / 2


def pair_gain_db(first, second, out_freq, ref_freq, start, stop):
    """Gain of the signal part alone, from two runs given as (t, out, ref) with the source inverted in the second.

    A reference that does not change sign between the runs means the source was not inverted.
    """
    (t_first, out_first, ref_first), (t_second, out_second, ref_second) = first, second
    reference, unfollowed = inverted_pair((t_first, ref_first), (t_second, ref_second), ref_freq, start, stop)
    if abs(unfollowed) > 0.25 * abs(reference):
        raise MeasureError(f"the reference at {ref_freq:g} Hz does not invert between the runs")
    signal, _ = inverted_pair((t_first, out_first), (t_second, out_second), out_freq, start, stop)
    return _ratio_db(signal, reference, f"signal part at {out_freq:g} Hz over reference at {ref_freq:g} Hz")


def fixed_tone_dbc(first, second, freq, start, stop):
    """Fixed part at freq over the signal part, in dB, from two runs given as (t, out) with the source inverted in the second."""
    signal, fixed = inverted_pair(first, second, freq, start, stop)
    return _ratio_db(fixed, signal, f"fixed part over signal part at {freq:g} Hz")


def reflection(t, volts, amps, freqs, start, stop, z0=50.0):
    """S11 in dB at each tone, from the port voltage and the current into the port."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape:
        raise MeasureError("port voltage and current differ in length")
    incident = volts + z0 * amps
    reflected = volts - z0 * amps
    found = []
    for freq in freqs:
        a = fourier(t, incident, freq, start, stop)
        if abs(a) < 1e-4 * np.max(np.abs(incident)):
            raise MeasureError(f"no incident wave at {freq:g} Hz")
        found.append(_ratio_db(fourier(t, reflected, freq, start, stop), a, f"reflection at {freq:g} Hz"))
    return found


def worst_reflection(t, volts, amps, freqs, start, stop, z0=50.0):
    """The highest S11 in dB over the tones, with its frequency."""
    if len(freqs) == 0:
        raise MeasureError("no tone to measure S11 at")
    found = reflection(t, volts, amps, freqs, start, stop, z0)
    worst = max(range(len(found)), key=found.__getitem__)
    return found[worst], freqs[worst]


def mean_power(t, volts, amps, start, stop):
    """Mean of volts times amps over the window, in watts.

    Both waves are taken as piecewise linear, and the window's ends are interpolated.
    """
    t, volts = _checked(t, volts, start, stop)
    _, amps = _checked(t, amps, start, stop)
    inside = (t > start) & (t < stop)
    if inside.sum() < 2:
        raise MeasureError("the window holds fewer than two points")
    _, unique = np.unique(t, return_index=True)
    times = np.concatenate([[start], t[inside], [stop]])
    volts = np.interp(times, t[unique], volts[unique])
    amps = np.interp(times, t[unique], amps[unique])
    return float(np.trapezoid(volts * amps, times) / (stop - start))


def signed_code(word):
    """'-0' is its own code: returns (sign, magnitude)."""
    text = str(word).strip()
    if not re.fullmatch(r"[+-]?[0-9]+", text):
        raise MeasureError(f"{word!r} is not a coefficient code")
    magnitude = int(text.lstrip("+-"))
    if magnitude > 31:
        raise MeasureError(f"{word!r} is beyond the 5-bit magnitude")
    return (-1 if text.startswith("-") else 1), magnitude


def trim_step_pct(records, code="+31", trims=(0, 32, 63)):
    """Mean gain change per trim code, in percent of the mid-code gain.

    records holds (code, trim, vs, vb); the weight is V(s) - V(b), since the common mode of the
    floating pair carries charge injection that does not scale with the trim.
    """
    gains = {}
    wanted = signed_code(code)
    for word, trim, vs, vb in records:
        if signed_code(word) == wanted and int(trim) in trims:
            if int(trim) in gains:
                raise MeasureError(f"trim code {trim} is given twice")
            gains[int(trim)] = vs - vb
    if missing := [trim for trim in trims if trim not in gains]:
        raise MeasureError(f"no record at code {code} for trim {missing}")
    low, mid, high = (gains[trim] for trim in trims)
    if mid == 0:
        raise MeasureError("the mid-code weight is zero")
    return 100.0 * (low - high) / ((trims[2] - trims[0]) * mid)


def weight_error_lsb(records, trim=32):
    """Worst distance of the signed weights from their best straight line, in slice weights.

    Codes -31 to +31 with +0 and -0 must each be present once. The sign swap acts in transfer,
    so a weight is V(s) - V(b) at the end of share times the sign of its code.
    """
    weights = {}
    for word, code_trim, vs, vb in records:
        if int(code_trim) != trim:
            continue
        key = signed_code(word)
        if key in weights:
            raise MeasureError(f"code {word} is given twice")
        weights[key] = key[0] * (vs - vb)
    wanted = [(sign, magnitude) for sign in (1, -1) for magnitude in range(32)]
    if missing := [f"{'-' if sign < 0 else '+'}{magnitude}" for sign, magnitude in wanted if (sign, magnitude) not in weights]:
        raise MeasureError(f"no weight for codes {', '.join(missing[:6])}")

    codes = np.array([sign * magnitude for sign, magnitude in wanted], dtype=float)
    values = np.array([weights[key] for key in wanted])
    slope, offset = np.polyfit(codes, values, 1)
    if slope == 0:
        raise MeasureError("the weights do not change with the code")
    return float(np.max(np.abs(values - slope * codes - offset)) / abs(slope))


def phase_rotation(t, phases, vdd, start, period):
    """Steps of the one-hot phase index after start, and the faults among them.

    phases holds the four phase waves in their order, read against half of vdd. The index is read
    where exactly one phase is high. A fault is two phases high at once, a step to any phase but the
    next, or no step for 1.5 periods. Returns (steps, expected, faults).
    """
    if len(phases) != 4:
        raise MeasureError(f"{len(phases)} phase waves given, four needed")
    stop = np.asarray(t, dtype=float)[-1] if len(t) else 0.0
    waves = [_checked(t, phase, start, stop)[1] for phase in phases]
    t = np.asarray(t, dtype=float)
    if not (vdd > 0 and period > 0 and stop - start >= 4 * period):
        raise MeasureError(f"a window of {stop - start:g} s at vdd {vdd:g} V holds too little for a {period:g} s period")

    # read the index where exactly one phase is high
    high = np.array([wave > 0.5 * vdd for wave in waves])
    count = high.sum(axis=0)
    inside = t >= start
    clean = inside & (count == 1)
    overlaps = np.concatenate([[0], (inside & (count > 1)).astype(int)])
    faults = int(np.count_nonzero(np.diff(overlaps) == 1))
    index = np.argmax(high, axis=0)[clean]
    times = t[clean]

    # count the steps, each to the next phase and within 1.5 periods of the last
    moves = np.flatnonzero(np.diff(index) != 0) + 1
    step_times = np.concatenate([[start], times[moves], [stop]])
    faults += int(np.count_nonzero((index[moves] - index[moves - 1]) % 4 != 1))
    faults += int(np.count_nonzero(np.diff(step_times) > 1.5 * period))
    expected = int(round((stop - start) / period))
    return len(moves), expected, faults


def divides(rotation):
    """True if a phase_rotation result steps one-hot and in order, a step a period, with no fault."""
    steps, expected, faults = rotation
    return faults == 0 and abs(steps - expected) <= 1


def lowest_peak(t, phases, start):
    """The lowest of the phases' highest values after start."""
    if len(phases) == 0:
        raise MeasureError("no phase wave given")
    t = np.asarray(t, dtype=float)
    peaks = []
    for phase in phases:
        _, wave = _checked(t, phase, start, t[-1])
        peaks.append(float(np.max(wave[t >= start])))
    return min(peaks)


def duty_range(results, centre=50):
    """The duties next to each other around centre at which the divider works, as (lowest, highest).

    results maps a clock duty in percent to True where the divider worked. None if it fails at centre.
    """
    if centre not in results:
        raise MeasureError(f"no run at {centre} % duty")
    if not results[centre]:
        return None
    duties = sorted(results)
    here = duties.index(centre)
    low = here
    while low > 0 and results[duties[low - 1]]:
        low -= 1
    high = here
    while high < len(duties) - 1 and results[duties[high + 1]]:
        high += 1
    return duties[low], duties[high]
