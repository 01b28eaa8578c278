"""Figures from simulated responses and waveforms, or a ValueError when the data can't give them."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq


@dataclass(frozen=True)
class Bandpass:
    f0_hz: float
    bw_hz: float
    gain_db: float
    peak_gain_db: float
    f_low_hz: float
    f_high_hz: float


@dataclass(frozen=True)
class Tone:
    amplitude: float
    phase_deg: float
    dc: float
    start: float
    stop: float
    periods: int


# Input checks

def _array(values, what):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{what} must be a 1-D array of at least two points")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds nan or inf")
    return array


def _pair(x, y, xname, yname):
    x = _array(x, xname).astype(float)
    y = _array(y, yname)
    if x.size != y.size:
        raise ValueError(f"{xname} has {x.size} points and {yname} {y.size}")
    return x, y


def _waveform(t, v):
    t, v = _pair(t, v, "t", "v")
    v = v.astype(float)
    step = np.diff(t)
    if np.any(step < 0):
        raise ValueError("t must not decrease")

    if not np.any(step > 0):
        raise ValueError("t never advances")

    # Simulators repeat a time point at breakpoints. Keep the later value, since a spline can't take both.
    keep = np.append(step > 1e-9 * np.median(step[step > 0]), True)
    t, v = t[keep], v[keep]
    if t.size < 4:
        raise ValueError("the record has fewer than four distinct time points")
    return t, v


def _check_window(t, start, stop, unit="s"):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"the window {start:g} to {stop:g} {unit} is empty")
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"the window {start:g} to {stop:g} {unit} lies outside the record ({t[0]:g} to {t[-1]:g} {unit})")


# Uniform grid over whole periods

def _periods(t, v, freq, start, stop, per_period):
    """Times and values on a uniform grid over the whole periods from start, one row a period."""
    if not (freq > 0 and math.isfinite(freq)):
        raise ValueError(f"frequency {freq!r} must be positive")
    t, v = _waveform(t, v)
    _check_window(t, start, stop)
    count = math.floor((stop - start) * freq * (1 + 1e-9))
    if count < 1:
        raise ValueError(f"the window {start:g} to {stop:g} s holds less than one period of {freq:g} Hz")
    stop = start + count / freq

    # Make the grid at least as fine as the simulator's own steps, within reason.
    inside = (t >= start) & (t <= stop)
    typical = np.median(np.diff(t[inside])) if inside.sum() > 2 else (t[-1] - t[0]) / t.size
    per_period = int(min(max(per_period, math.ceil(1 / (freq * typical))), 4096))

    first = max(np.searchsorted(t, start, "right") - 3, 0)
    last = min(np.searchsorted(t, stop, "left") + 3, t.size)
    spline = CubicSpline(t[first:last], v[first:last])
    grid = start + np.arange(count * per_period) / (freq * per_period)
    return grid.reshape(count, per_period), spline(grid).reshape(count, per_period), stop


def _fit(grid, values, freq, harmonics):
    """Sine and cosine parts of each harmonic, and the dc, of each row.

    A row covers whole periods on a uniform grid, so this projection is the least-squares fit.
    """
    sines, cosines = [], []
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * freq * grid
        sines.append(2 * np.mean(values * np.sin(angle), axis=-1))
        cosines.append(2 * np.mean(values * np.cos(angle), axis=-1))
    return np.array(sines), np.array(cosines), np.mean(values, axis=-1)


# AC response

def _response(freq, h, name, what):
    """freq and h checked as a sweep, and the level of h in dB."""
    freq, h = _pair(freq, h, "freq", name)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and rising")
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise ValueError(f"{what} is zero at some frequency")
    return freq, h, 20 * np.log10(magnitude)


def bandpass(freq, h, drop_db=3.0):
    """Peak, the edges drop_db under it, their geometric centre f0, the bandwidth and the gain at f0.

    The peak is the largest sample. The edges come from a local cubic spline of dB on log frequency, which
    holds those of a sixth-order response to about 0.1% of the bandwidth at 200 points a decade.
    """
    freq, h, level = _response(freq, h, "h", "the response")
    logf = np.log10(freq)

    top = int(np.argmax(level))
    peak = float(level[top])
    edge = peak - drop_db

    below = np.nonzero(level[:top] < edge)[0]
    if below.size == 0:
        raise ValueError(f"the response never falls {drop_db:g} dB under its peak below {freq[top]:g} Hz")
    f_low = 10 ** _crossing(logf, level, below[-1], edge)

    above = np.nonzero(level[top + 1:] < edge)[0]
    if above.size == 0:
        raise ValueError(f"the response never falls {drop_db:g} dB under its peak above {freq[top]:g} Hz")
    f_high = 10 ** _crossing(logf, level, top + above[0], edge)

    # Linear here, since a spline through the skirts bulges over a flat top sampled coarsely.
    f0 = math.sqrt(f_low * f_high)
    gain = float(np.interp(math.log10(f0), logf, level))
    return Bandpass(f0, f_high - f_low, gain, peak, f_low, f_high)


def _crossing(x, y, index, level):
    """Where y passes level between samples index and index + 1."""
    first, last = max(index - 2, 0), min(index + 4, x.size)
    if last - first < 4:
        return x[index] + (x[index + 1] - x[index]) * (level - y[index]) / (y[index + 1] - y[index])
    spline = CubicSpline(x[first:last], y[first:last])
    return brentq(lambda point: spline(point) - level, x[index], x[index + 1])


@dataclass(frozen=True)
class Loop:
    unity_hz: float
    pm_deg: float
    gm_db: float
    phase_cross_hz: float


def loop_margins(freq, loop):
    """Unity-gain frequency, phase margin and gain margin of a loop gain T, positive and real at low frequency.

    The phase is unwrapped from the first point. The margins are read at the first crossings, with log
    frequency interpolated linearly. Where the phase never reaches -180 deg inside the sweep, gm_db and
    phase_cross_hz are nan.
    """
    freq, loop, level = _response(freq, loop, "loop", "the loop gain")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 60:
        raise ValueError(f"the loop gain starts at {phase[0]:.1f} deg, not near 0: the sign of the loop is wrong")
    if level[0] <= 0:
        raise ValueError("the loop gain is under 1 at the first frequency")
    logf = np.log10(freq)

    below = np.nonzero(level < 0)[0]
    if below.size == 0:
        raise ValueError(f"the loop gain stays above 1 up to {freq[-1]:g} Hz")
    index = below[0] - 1
    share = level[index] / (level[index] - level[index + 1])
    unity = 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))
    pm = 180 + phase[index] + share * (phase[index + 1] - phase[index])

    late = np.nonzero(phase <= -180)[0]
    if late.size == 0:
        return Loop(float(unity), float(pm), math.nan, math.nan)
    index = late[0] - 1
    share = (phase[index] + 180) / (phase[index] - phase[index + 1])
    cross = 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))
    gm = -(level[index] + share * (level[index + 1] - level[index]))
    return Loop(float(unity), float(pm), float(gm), float(cross))


# Transient tone

def tone(t, v, freq, start, stop):
    """Amplitude, phase (of a sine, against t = 0) and dc of the tone over the whole periods of the window."""
    grid, values, stop = _periods(t, v, freq, start, stop, 64)
    sine, cosine, dc = _fit(grid.ravel(), values.ravel(), freq, 1)
    amplitude = float(np.hypot(sine[0], cosine[0]))
    phase = math.degrees(math.atan2(cosine[0], sine[0]))
    return Tone(amplitude, phase, float(dc), start, stop, grid.shape[0])


def wrap_deg(angle):
    """An angle in degrees brought into -180 to 180."""
    return (angle + 180) % 360 - 180


def envelope(t, v, freq, start, stop):
    """The tone's amplitude over each whole period of the window, and the centre time of each period."""
    grid, values, _ = _periods(t, v, freq, start, stop, 64)
    sine, cosine, _ = _fit(grid, values, freq, 1)
    centres = start + (np.arange(grid.shape[0]) + 0.5) / freq
    return centres, np.hypot(sine[0], cosine[0])


def settling_time(t, v, freq, t_start, tolerance=0.01, final_periods=10):
    """Time from t_start until the envelope enters and stays within tolerance (relative) of its final value.

    The final value is the mean envelope over the last final_periods periods, which must themselves be settled.
    """
    t = np.asarray(t, dtype=float)
    centres, amplitude = envelope(t, v, freq, t_start, t[-1] if t.size else t_start)
    if amplitude.size < final_periods + 2:
        raise ValueError(f"the record holds {amplitude.size} periods after t_start, fewer than {final_periods + 2}")
    final = float(np.mean(amplitude[-final_periods:]))
    if final <= 0:
        raise ValueError("the final envelope is zero")

    excess = np.abs(amplitude - final) - tolerance * final
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return float(centres[0] - t_start)
    last = outside[-1]
    if last >= amplitude.size - final_periods:
        raise ValueError(f"the envelope is not within {tolerance:.3g} of its final value by the end of the record")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(centres[last] + fraction * (centres[last + 1] - centres[last]) - t_start)


def thd_dbc(t, v, freq, start, stop, harmonics=9):
    """Harmonics 2 to N against the fundamental, each fitted at its own frequency over the same whole periods."""
    if harmonics < 2:
        raise ValueError("harmonics must be 2 or more")
    grid, values, _ = _periods(t, v, freq, start, stop, max(64, 8 * harmonics))
    sine, cosine, _ = _fit(grid.ravel(), values.ravel(), freq, harmonics)
    power = sine ** 2 + cosine ** 2
    if power[0] == 0:
        raise ValueError("the fundamental is zero")
    if not np.any(power[1:] > 0):
        raise ValueError("the harmonics are exactly zero, so THD has no finite value")
    return float(10 * np.log10(np.sum(power[1:]) / power[0]))


def gain_db(out_amplitude, in_amplitude):
    if not (out_amplitude > 0 and in_amplitude > 0 and math.isfinite(out_amplitude) and math.isfinite(in_amplitude)):
        raise ValueError(f"amplitudes {out_amplitude!r} and {in_amplitude!r} must be positive and finite")
    return 20 * math.log10(out_amplitude / in_amplitude)


def average(t, y, start, stop):
    """Time-weighted (trapezoid) mean over the window, with its ends interpolated."""
    t, y = _pair(t, y, "t", "y")
    y = y.astype(float)
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    _check_window(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([_value_at(t, y, start, later=True)], y[inside], [_value_at(t, y, stop, later=False)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def _value_at(t, y, x, later):
    """y at x, linear between samples. Where x is a repeated time point (a step), the later or the earlier value."""
    index = int(np.searchsorted(t, x, "right" if later else "left"))
    if later and index > 0 and t[index - 1] == x:
        return float(y[index - 1])
    if not later and index < t.size and t[index] == x:
        return float(y[index])
    return float(np.interp(x, t, y))


# Tune code

def best_code(f0_by_code, target=100e3):
    """The code whose f0 is nearest the target, the lower code on a tie. A code mapped to None is missing."""
    found = {code: f0 for code, f0 in f0_by_code.items() if f0 is not None}
    if not found:
        raise ValueError("no code has an f0")
    for code, f0 in found.items():
        if not math.isfinite(f0):
            raise ValueError(f"code {code} has f0 {f0!r}")
    return min(found, key=lambda code: (abs(found[code] - target), code))


def search_code(evaluate, target=100e3, low=0, high=63, predict=None, known=()):
    """Search for f0(code) rising with the code. Returns (best code, its f0, {code: f0} of every evaluation).

    Without predict it is a bisection. predict(code, f0, target) gives the code, as a real number, where a law
    of the circuit puts the target from one evaluated code. With it, each step goes to the straight line
    between the evaluated codes either side of the target, or to predict's code while one side has none; after
    two steps in a row that land on the same side, one bisection follows. known lists codes that evaluate
    already holds, which bound the search from the start. Every way ends on two neighbouring codes either side
    of the target, so all choose the same code.
    """
    if high <= low:
        raise ValueError(f"the code range {low} to {high} is empty")
    seen = {}

    def f0(code):
        if code not in seen:
            seen[code] = float(evaluate(code))
        return seen[code]

    def bracket():
        # f0(below) < target <= f0(above), where the range ends stand in for codes beyond it
        below = max([code for code, value in seen.items() if value < target], default=low)
        above = min([code for code, value in seen.items() if value >= target], default=high)
        return below, above

    for code in known:
        if low <= code <= high:
            f0(code)
    below, above = bracket()
    same_side, last_up = 0, None
    while above - below > 1:
        estimate = None
        if predict is not None and same_side < 2:
            if below in seen and above in seen and seen[above] > seen[below]:
                estimate = below + (target - seen[below]) / (seen[above] - seen[below]) * (above - below)
            elif below in seen or above in seen:
                nearest = below if below in seen else above
                estimate = predict(nearest, seen[nearest], target)
        predicted = estimate is not None and math.isfinite(estimate)
        if predicted:
            middle = min(max(int(round(estimate)), below + 1), above - 1)
        else:
            middle = (below + above) // 2
        went_up = f0(middle) < target
        if predicted:
            same_side = same_side + 1 if went_up == last_up else 1
            last_up = went_up
        else:
            same_side, last_up = 0, None
        new_below, new_above = bracket()
        if new_below >= new_above:
            break
        below, above = new_below, new_above
    f0(below)
    f0(above)

    codes = sorted(seen)
    if any(seen[b] < seen[a] for a, b in zip(codes, codes[1:])):
        raise ValueError(f"f0 does not rise with the code: {', '.join(f'{code}: {seen[code]:.6g}' for code in codes)}")
    code = best_code(seen, target)
    return code, seen[code], seen


def walk_code(evaluate, start, target=100e3, low=0, high=63):
    """From a code that is expected to be near, step towards the target until f0 crosses it. Returns (best code,
    {code: f0} of every evaluation)."""
    if not low <= start <= high:
        raise ValueError(f"the starting code {start} is outside {low} to {high}")
    seen = {start: float(evaluate(start))}
    step = 1 if seen[start] < target else -1
    code = start
    while low <= code + step <= high:
        code += step
        seen[code] = float(evaluate(code))
        if (seen[code] >= target) == (step == 1):
            break
    return best_code(seen, target), seen


# Noise

def integrate_noise(freq, density, f_low, f_high):
    """rms over the band of a noise density in V/sqrt(Hz), trapezoid on the power with the band ends interpolated."""
    freq, density = _pair(freq, density, "freq", "density")
    density = density.astype(float)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must rise")
    _check_window(freq, f_low, f_high, "Hz")
    power = density ** 2
    inside = (freq > f_low) & (freq < f_high)
    points = np.concatenate(([f_low], freq[inside], [f_high]))
    values = np.concatenate(([np.interp(f_low, freq, power)], power[inside], [np.interp(f_high, freq, power)]))
    return float(math.sqrt(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2))
