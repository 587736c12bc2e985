import math
import re
from pathlib import Path

import numpy as np

MIN_ROWS = 10
POINTS_PER_PERIOD = 512
HARMONICS = range(2, 11)
EDGE_SLACK = 1e-9  # rounding allowance on window edges, relative to the record


class MeasurementError(ValueError):
    pass


# FILE INPUT

def _parse_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: value '{text}' is not finite")
    return value


def load_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays for the scale ("time", or "frequency" for an AC
    sweep) and every requested column. Column names are matched without
    regard to case, as ngspice does.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise MeasurementError(f"{path}: waveform file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    header = lines[0].split()
    if header[0].lower() != scale:
        raise MeasurementError(
            f"{path}: first line must be a header starting with '{scale}', found '{lines[0].strip()[:60]}'")
    columns = [name.lower() for name in header]
    if len(set(columns)) != len(columns):
        raise MeasurementError(f"{path}: header repeats a column name")

    wanted = [scale] + [name for name in names if name.lower() != scale]
    for name in wanted:
        if name.lower() not in columns:
            raise MeasurementError(f"{path}: column '{name}' not in header {header}")

    rows = lines[1:]
    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} needed")
    data = np.empty((len(rows), len(columns)))
    for row_index, line in enumerate(rows):
        fields = line.split()
        line_number = row_index + 2
        if len(fields) != len(columns):
            raise MeasurementError(
                f"{path}, line {line_number}: {len(fields)} values, header has {len(columns)}")
        for column_index, field in enumerate(fields):
            data[row_index, column_index] = _parse_float(
                field, f"{path}, line {line_number}, column '{header[column_index]}'")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise MeasurementError(f"{path}, line {bad}: {scale} does not increase")

    return {name: data[:, columns.index(name.lower())].copy() for name in wanted}


FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")


def load_figures(path, names=None):
    """Collect 'name = value' lines of an ngspice log (echo or meas output).

    Only the first token after '=' is taken, so meas lines with trailing
    'at=' or 'targ=' fields are read too. With names given, each of them must
    be present and numeric, and a name seen twice must carry the same value.
    Without names, lines whose value does not parse are passed over.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: log file not found")
    if isinstance(names, str):
        names = [names]
    requested = None if names is None else set(names)

    figures = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if requested is None:
            try:
                value = float(text)
            except ValueError:
                continue
            if math.isfinite(value):
                figures[name] = value
            continue
        if name not in requested:
            continue
        value = _parse_float(text, f"{path}, line {line_number}, figure '{name}'")
        if name in figures and figures[name] != value:
            raise MeasurementError(
                f"{path}, line {line_number}: figure '{name}' given twice, {figures[name]} and {value}")
        figures[name] = value

    if requested is not None:
        missing = sorted(requested - figures.keys())
        if missing:
            raise MeasurementError(f"{path}: figure(s) {', '.join(missing)} not found")
    return figures


def figure(path, name):
    return load_figures(path, [name])[name]


# SIGNAL CHECKS

def _signal(t, *values):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("time must be a 1-D array of at least 2 points")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("time contains NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != t.shape:
            raise MeasurementError(f"signal has {value.size} points, time has {t.size}")
        if not np.all(np.isfinite(value)):
            raise MeasurementError("signal contains NaN or inf")
        arrays.append(value)
    return (t, *arrays)


def _check_window(t, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasurementError(f"window {start}..{stop} is not finite")
    if stop <= start:
        raise MeasurementError(f"window start {start:g} s is not before stop {stop:g} s")
    slack = EDGE_SLACK * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(
            f"window {start:g}..{stop:g} s lies outside the data {t[0]:g}..{t[-1]:g} s")
    return (t >= start - slack) & (t <= stop + slack)


def _window(t, values, start, stop):
    inside = _check_window(t, start, stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than 3 samples in window {start:g}..{stop:g} s")
    return t[inside], [value[inside] for value in values]


# CROSSINGS AND CYCLES

def crossings(t, v, level, rising=True, hysteresis=0.0):
    """Interpolated times at which v passes level.

    With hysteresis above zero a crossing counts only once v has been beyond
    level by that much on the opposite side since the previous counted one,
    which keeps ringing near the level from adding edges.
    """
    t, v = _signal(t, v)
    if hysteresis < 0:
        raise MeasurementError(f"hysteresis {hysteresis} is negative")
    if not rising:
        v, level = -v, -level

    above = v >= level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    if hysteresis > 0:
        armed_at = np.flatnonzero(v < level - hysteresis)
        kept = []
        last = -1
        for edge in edges:
            position = np.searchsorted(armed_at, last, side="right")
            if position < armed_at.size and armed_at[position] <= edge:
                kept.append(edge)
                last = edge
        edges = np.array(kept, dtype=int)

    before, after = v[edges], v[edges + 1]
    fraction = (level - before) / (after - before)
    return t[edges] + fraction * (t[edges + 1] - t[edges])


def _peak(t, v, index):
    # Fit a parabola through the sample extreme and its neighbours to recover
    # the peak between simulator time points.
    if index == 0 or index == v.size - 1:
        return v[index]
    x = t[index - 1:index + 2] - t[index]
    y = v[index - 1:index + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a == 0:
        return v[index]
    vertex = -b / (2 * a)
    if not x[0] <= vertex <= x[2]:
        return v[index]
    return c - b * b / (4 * a)


def _half_swings(t, v, edges):
    swings = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((t >= first) & (t <= second))
        if inside.size < 3:
            raise MeasurementError(f"cycle {first:g}..{second:g} s has fewer than 3 samples")
        cycle_t, cycle_v = t[inside], v[inside]
        high = _peak(cycle_t, cycle_v, int(np.argmax(cycle_v)))
        low = _peak(cycle_t, cycle_v, int(np.argmin(cycle_v)))
        swings.append(0.5 * (high - low))
    return np.array(swings)


def _mid_edges(t, v, start, stop, needed):
    window_t, (window_v,) = _window(t, [v], start, stop)
    high, low = window_v.max(), window_v.min()
    if high <= low:
        raise MeasurementError(f"signal is flat in window {start:g}..{stop:g} s")
    edges = crossings(window_t, window_v, 0.5 * (high + low), hysteresis=0.1 * (high - low))
    if edges.size < needed:
        raise MeasurementError(
            f"{edges.size} rising crossings in window {start:g}..{stop:g} s, at least {needed} needed")
    return window_t, window_v, edges


def frequency(t, v, start, stop):
    """Frequency in Hz over the whole periods between the first and last
    rising crossing of the window's mid level."""
    t, v = _signal(t, v)
    _, _, edges = _mid_edges(t, v, start, stop, 3)
    return (edges.size - 1) / (edges[-1] - edges[0])


def envelope(t, v, level, start, stop):
    """Half peak-to-peak of each full cycle between rising crossings of level.

    Returns (t_mid, amplitude), with t_mid the centre of each cycle.
    """
    t, v = _signal(t, v)
    window_t, (window_v,) = _window(t, [v], start, stop)
    edges = crossings(window_t, window_v, level)
    if edges.size < 2:
        raise MeasurementError(
            f"{edges.size} rising crossings of {level:g} V in window {start:g}..{stop:g} s, no full cycle")
    return 0.5 * (edges[:-1] + edges[1:]), _half_swings(window_t, window_v, edges)


def amplitude(t, v, start, stop):
    """Mean half peak-to-peak (V, peak) over the whole cycles in the window."""
    t, v = _signal(t, v)
    window_t, window_v, edges = _mid_edges(t, v, start, stop, 2)
    return float(np.mean(_half_swings(window_t, window_v, edges)))


# SPECTRUM

def _spectrum(t, signals, start, stop, f):
    if not (math.isfinite(f) and f > 0):
        raise MeasurementError(f"frequency {f} Hz is not a positive number")
    _check_window(t, start, stop)
    period = 1.0 / f
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1:
        raise MeasurementError(
            f"window {start:g}..{stop:g} s is shorter than one period of {f:g} Hz")
    count = POINTS_PER_PERIOD * periods
    grid = stop - periods * period + np.arange(count) * (periods * period / count)
    spectra = [np.fft.rfft(np.interp(grid, t, signal)) for signal in signals]
    return spectra, periods


def thd(t, v, start, stop, f):
    """Total harmonic distortion in percent, harmonics 2 to 10.

    The window is the largest whole number N of periods 1/f that ends at stop
    and starts no earlier than start. The signal is resampled uniformly over
    it, so harmonic h falls exactly in DFT bin h*N.
    """
    t, v = _signal(t, v)
    (spectrum,), periods = _spectrum(t, [v], start, stop, f)
    fundamental = abs(spectrum[periods])
    if fundamental == 0:
        raise MeasurementError(f"no component at {f:g} Hz")
    harmonics = np.abs(spectrum[[h * periods for h in HARMONICS]])
    return float(100.0 * math.sqrt(np.sum(harmonics ** 2)) / fundamental)


def phase(t, lead, lag, start, stop, f):
    """Degrees by which lead leads lag at frequency f, wrapped to (-180, 180].

    Both fundamentals are taken over the same whole-period window as thd().
    """
    t, lead, lag = _signal(t, lead, lag)
    (lead_spectrum, lag_spectrum), periods = _spectrum(t, [lead, lag], start, stop, f)
    lead_bin, lag_bin = lead_spectrum[periods], lag_spectrum[periods]
    if lead_bin == 0 or lag_bin == 0:
        raise MeasurementError(f"no component at {f:g} Hz in one of the signals")
    difference = math.degrees(np.angle(lead_bin) - np.angle(lag_bin))
    return -((180.0 - difference) % 360.0 - 180.0)


# ENVELOPE FIGURES

def t90(t_env, env, t_enable, settled, before):
    """Start-up time from t_enable to the last upward crossing of 90 % of
    settled by the envelope before time before. An envelope that is above
    90 % from its first whole cycle gives the time of that cycle."""
    t_env, env = _signal(t_env, env)
    if not (math.isfinite(settled) and settled > 0):
        raise MeasurementError(f"settled amplitude {settled} is not a positive number")
    slack = EDGE_SLACK * (t_env[-1] - t_env[0])
    if not t_env[0] - slack <= before <= t_env[-1] + slack:
        raise MeasurementError(
            f"time {before:g} s lies outside the envelope {t_env[0]:g}..{t_env[-1]:g} s")
    threshold = 0.9 * settled
    inside = t_env <= before + slack
    head_t, head_env = t_env[inside], env[inside]
    if head_env[-1] < threshold:
        raise MeasurementError(
            f"envelope {head_env[-1]:g} V at {head_t[-1]:g} s is under 90 % of {settled:g} V")
    rises = crossings(head_t, head_env, threshold)
    if rises.size == 0:
        # Started above 90 % (the enable step itself can kick the resonator),
        # so the first whole cycle is the earliest time it is known to be there.
        if np.all(head_env >= threshold):
            return float(head_t[0] - t_enable)
        raise MeasurementError(f"envelope never rises through {threshold:g} V before {before:g} s")
    if rises[-1] < t_enable:
        raise MeasurementError(
            f"envelope reaches 90 % at {rises[-1]:g} s, before the enable at {t_enable:g} s")
    return float(rises[-1] - t_enable)


def dip_ratio(t_env, env, settled, before):
    """Lowest envelope after its first upward crossing of 90 % of settled and up
    to time before, as a fraction of settled. An envelope that is above 90 % from
    its first whole cycle counts from that cycle."""
    t_env, env = _signal(t_env, env)
    if not (math.isfinite(settled) and settled > 0):
        raise MeasurementError(f"settled amplitude {settled} is not a positive number")
    slack = EDGE_SLACK * (t_env[-1] - t_env[0])
    if not t_env[0] - slack <= before <= t_env[-1] + slack:
        raise MeasurementError(
            f"time {before:g} s lies outside the envelope {t_env[0]:g}..{t_env[-1]:g} s")
    threshold = 0.9 * settled
    inside = t_env <= before + slack
    head_t, head_env = t_env[inside], env[inside]
    if head_env[0] >= threshold:
        first = head_t[0]
    else:
        rises = crossings(head_t, head_env, threshold)
        if rises.size == 0:
            raise MeasurementError(f"envelope never rises through {threshold:g} V before {before:g} s")
        first = rises[0]
    after = head_env[head_t >= first]
    if after.size == 0:
        raise MeasurementError(f"no envelope point between {first:g} s and {before:g} s")
    return float(after.min() / settled)


def ripple(t_env, env, start, stop):
    """Envelope ripple in percent, 100*(max-min)/mean inside the window."""
    t_env, env = _signal(t_env, env)
    values = env[_check_window(t_env, start, stop)]
    if values.size < 2:
        raise MeasurementError(f"fewer than 2 envelope points in window {start:g}..{stop:g} s")
    mean = values.mean()
    if mean <= 0:
        raise MeasurementError(f"mean envelope {mean:g} V is not positive")
    return float(100.0 * (values.max() - values.min()) / mean)


def _window_mean(t_env, env, window, what):
    start, stop = window
    values = env[_check_window(t_env, start, stop)]
    if values.size == 0:
        raise MeasurementError(f"no envelope point in the {what} window {start:g}..{stop:g} s")
    return values.mean()


def overshoot(t_env, env, t_step, initial, final_window):
    """Envelope overshoot in percent after a step at t_step.

    The levels are the mean envelope over the initial window (before the step)
    and over final_window (late after it). The peak is the extreme in the
    step direction between t_step and the end of final_window. A positive
    result means the envelope went past the final level.
    """
    t_env, env = _signal(t_env, env)
    if initial[1] > t_step:
        raise MeasurementError(f"initial window ends after the step at {t_step:g} s")
    if final_window[0] <= t_step:
        raise MeasurementError(f"final window starts before the step at {t_step:g} s")
    level_before = _window_mean(t_env, env, initial, "initial")
    level_after = _window_mean(t_env, env, final_window, "final")
    step = level_after - level_before
    if abs(step) < 0.02 * abs(level_before) or step == 0:
        raise MeasurementError(
            f"envelope moves from {level_before:g} V to {level_after:g} V, under 2 %, no step to judge")

    after = env[(t_env > t_step) & (t_env <= final_window[1])]
    peak = after.max() if step > 0 else after.min()
    return float(100.0 * (peak - level_after) / step)



# START FROM THE ENABLE EDGE

def window_envelope(t, v, period, start, stop):
    """Half the peak-to-peak of v in consecutive windows of one period from
    start, the last one ending no later than stop. Returns (t_start, amplitude)."""
    t, v = _signal(t, v)
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"period {period} s is not a positive number")
    _check_window(t, start, stop)
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise MeasurementError(f"window {start:g}..{stop:g} s is shorter than one period of {period:g} s")
    starts = start + period * np.arange(count)
    amplitudes = np.empty(count)
    for index, window_start in enumerate(starts):
        inside = (t >= window_start) & (t < window_start + period)
        if np.count_nonzero(inside) < 8:
            raise MeasurementError(f"fewer than 8 samples in the period from {window_start:g} s")
        amplitudes[index] = 0.5 * np.ptp(v[inside])
    return starts, amplitudes


def _settled_check(settled):
    if not (math.isfinite(settled) and settled > 0):
        raise MeasurementError(f"settled amplitude {settled} is not a positive number")


def peak_ratio(t_start, env, settled, before):
    """Largest one-period envelope in the windows that end by before, over settled."""
    t_start, env = _signal(t_start, env)
    _settled_check(settled)
    period = t_start[1] - t_start[0]
    head = env[t_start + period <= before * (1 + EDGE_SLACK)]
    if head.size == 0:
        raise MeasurementError(f"no whole envelope window before {before:g} s")
    return float(head.max() / settled)


def settle_time(t_start, env, settled, t_from, before, band=0.1):
    """Time from t_from after which the one-period envelope stays within band of
    settled up to before: the end of the last window outside the band, or 0 when
    none is. An envelope still outside the band in its last window before before
    has not settled, which is an error."""
    t_start, env = _signal(t_start, env)
    _settled_check(settled)
    period = t_start[1] - t_start[0]
    inside = (t_start >= t_from - EDGE_SLACK * period) & (t_start + period <= before * (1 + EDGE_SLACK))
    head_t, head_env = t_start[inside], env[inside]
    if head_t.size == 0:
        raise MeasurementError(f"no whole envelope window from {t_from:g} to {before:g} s")
    outside = np.abs(head_env / settled - 1.0) > band
    if outside[-1]:
        raise MeasurementError(
            f"envelope {head_env[-1]:g} V in the last window before {before:g} s is outside "
            f"{100 * band:g} % of {settled:g} V")
    if not np.any(outside):
        return 0.0
    last = head_t[np.nonzero(outside)[0][-1]]
    return float(last + period - t_from)


# SUPPLY

def average(t, y, start, stop):
    """Time average over the window by trapezoidal integration, with the
    window edges interpolated."""
    t, y = _signal(t, y)
    _check_window(t, start, stop)
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, y)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(area / (stop - start))
