"""Waveform measurements: frequency, quadrature phase, THD, amplitude and wake-up time."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked for."""


def load_wrdata(path, names):
    """Read an ngspice wrdata file (time and value column pairs) into a dict of arrays."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if rows.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {rows.shape[1]} columns, expected {2 * len(names)} for {names}")
    time = rows[:, 0]
    data = {"time": check_time(time)}
    for index, name in enumerate(names):
        if not np.array_equal(rows[:, 2 * index], time):
            raise MeasurementError(f"{path}: time column of {name} differs from the first")
        data[name] = check_values(rows[:, 2 * index + 1], name)
    return data


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 16:
        raise MeasurementError("too few time points")
    if not np.all(np.isfinite(time)):
        raise MeasurementError("time is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time


def check_values(values, name="signal"):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} is not finite")
    return values


def time_average(time, signal, start=None):
    """Mean over time from start (by default the first point) to the end, by the trapezoidal rule.
    A simulator crowds its time points around every edge, so a plain mean of the points would weight
    the spikes far beyond their share of the time."""
    time = check_time(time)
    signal = check_values(signal)
    if signal.shape != time.shape:
        raise MeasurementError("time and signal differ in length")
    if start is not None:
        keep = time >= start
        time, signal = time[keep], signal[keep]
    if time.size < 2:
        raise MeasurementError("fewer than two time points to average over")
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))


def crossings(time, signal, level, rising=True):
    """Times where the signal crosses the level, interpolated linearly."""
    time = check_time(time)
    signal = check_values(signal)
    if signal.shape != time.shape:
        raise MeasurementError("time and signal differ in length")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def hysteretic_edges(time, signal, low, high):
    """Rising edges of a logic waveform: crossings of high that follow a visit below low."""
    time = check_time(time)
    signal = check_values(signal)
    rises = crossings(time, signal, high, rising=True)
    falls = crossings(time, signal, low, rising=False)
    edges = []
    armed = signal[0] < low
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    for moment, kind in events:
        if kind == 0:
            armed = True
        elif armed:
            edges.append(moment)
            armed = False
    return np.array(edges)


def sine_edges(time, signal, cycles=None, level=None):
    """Rising crossings of a sine through level (by default the middle of its range), over the last
    `cycles` periods when given."""
    time = check_time(time)
    signal = check_values(signal)
    if level is None:
        level = 0.5 * (signal.max() + signal.min())
    edges = crossings(time, signal, level)
    if edges.size < 3:
        raise MeasurementError("fewer than three rising crossings")
    if cycles is not None:
        if edges.size < cycles + 1:
            raise MeasurementError(f"fewer than {cycles + 1} rising crossings")
        edges = edges[-(cycles + 1):]
    return edges


def frequency(time, signal, cycles=None):
    """Mean frequency in Hz from rising crossings."""
    edges = sine_edges(time, signal, cycles)
    return (edges.size - 1) / (edges[-1] - edges[0])


def quadrature_error(edge_lists):
    """Largest deviation from 90 degrees of the spacings ph0 -> ph1 -> ph2 -> ph3 -> ph0.

    edge_lists holds four arrays of rising-edge times. In every cycle of ph0 the first edge of each
    other phase gives its position, and each spacing is taken modulo 360 degrees, so phases in the
    wrong order give a large error rather than none."""
    if len(edge_lists) != 4:
        raise MeasurementError("four phases expected")
    edges = [np.asarray(e, dtype=float) for e in edge_lists]
    first = edges[0]
    if first.size < 3:
        raise MeasurementError("fewer than three edges of ph0")
    worst = None
    for start, stop in zip(first[:-1], first[1:]):
        period = stop - start
        positions = [0.0]
        for phase in edges[1:]:
            inside = phase[(phase >= start) & (phase < stop)]
            if inside.size == 0:
                raise MeasurementError("a phase has no edge in a cycle of ph0")
            positions.append((inside[0] - start) / period * 360.0)
        positions.append(360.0)
        spacing = np.mod(np.diff(positions), 360.0)
        error = float(np.max(np.abs(spacing - 90.0)))
        worst = error if worst is None else max(worst, error)
    return worst


def phase_lag(time, lead, lag, cycles=None):
    """Phase in degrees by which `lag` follows `lead`, from rising mean-crossings."""
    lead_edges = sine_edges(time, lead, cycles)
    lag_edges = sine_edges(time, lag)
    period = np.mean(np.diff(lead_edges))
    lags = []
    for moment in lead_edges[:-1]:
        later = lag_edges[lag_edges >= moment]
        if later.size:
            lags.append((later[0] - moment) / period * 360.0)
    if not lags:
        raise MeasurementError("no edge of the lagging signal after the leading one")
    return float(np.mean(lags))


def spectrum(time, signal, fundamental, cycles=8, points=64):
    """Complex amplitudes over the last `cycles` periods, by resampling and an FFT; bin k * cycles
    holds harmonic k."""
    time = check_time(time)
    signal = check_values(signal)
    if signal.shape != time.shape:
        raise MeasurementError("time and signal differ in length")
    if fundamental <= 0 or not math.isfinite(fundamental):
        raise MeasurementError("the fundamental must be a positive frequency")
    span = cycles / fundamental
    if time[-1] - time[0] < span:
        raise MeasurementError("the record is shorter than the analysed cycles")
    samples = cycles * points
    grid = time[-1] - span + np.arange(samples) * span / samples
    return np.fft.rfft(np.interp(grid, time, signal)) / samples * 2.0


def crossing_delays(time, signal, reference, edges, rising=True):
    """Delay from each crossing of signal over reference (upward when rising, else downward) to the
    first of the given edges after it.

    Every crossing must have exactly one edge before the next crossing the same way, so that a lost
    or doubled pulse fails. The last crossing is left out when the record ends before its edge."""
    time = check_time(time)
    signal = check_values(signal)
    reference = check_values(reference, "reference")
    if signal.shape != time.shape or reference.shape != time.shape:
        raise MeasurementError("time, signal and reference differ in length")
    starts = crossings(time, signal - reference, 0.0, rising)
    edges = np.sort(check_values(edges, "edges"))
    if starts.size < 3:
        raise MeasurementError("fewer than three crossings of the reference")
    delays = []
    for start, stop in zip(starts, np.append(starts[1:], np.inf)):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size == 0 and math.isinf(stop):
            break
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} edges between two crossings")
        delays.append(inside[0] - start)
    return np.array(delays)


def delay_error(delays, period):
    """Largest deviation from 90 degrees that four delays alone put into the spacings
    ph0 -> ph1 -> ph2 -> ph3 -> ph0 of edges a quarter period apart."""
    delays = check_values(delays, "delays")
    if delays.shape != (4,):
        raise MeasurementError("four delays expected")
    if not (period > 0 and math.isfinite(period)):
        raise MeasurementError("the period must be positive")
    steps = np.roll(delays, -1) - delays
    return float(np.max(np.abs(steps)) / period * 360.0)


def harmonics(time, signal, fundamental, count=9, cycles=8, points=64):
    """Amplitudes of harmonics 1..count over the last `cycles` periods, by resampling and an FFT."""
    amplitudes = spectrum(time, signal, fundamental, cycles, points)
    bins = np.arange(1, count + 1) * cycles
    if bins[-1] >= amplitudes.size:
        raise MeasurementError("too few points per cycle for the harmonics asked for")
    return np.abs(amplitudes[bins])


def fundamental_lag(time, lead, lag, fundamental, cycles=8):
    """Phase in degrees, 0 to 360, by which the fundamental of `lag` follows that of `lead`, over the
    last `cycles` periods. Harmonics and offsets do not move it, unlike a crossing."""
    phasors = []
    for signal in (lead, lag):
        phasor = spectrum(time, signal, fundamental, cycles)[cycles]
        if not abs(phasor) > 0.01 * np.ptp(signal):
            raise MeasurementError("no fundamental")
        phasors.append(phasor)
    return float(np.mod(np.degrees(np.angle(phasors[0]) - np.angle(phasors[1])), 360.0))


def thd_percent(time, signal, fundamental, count=9, cycles=8):
    amplitudes = harmonics(time, signal, fundamental, count, cycles)
    if amplitudes[0] <= 0:
        raise MeasurementError("no fundamental")
    return float(100.0 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def cycle_amplitudes(time, signal, level=None):
    """Half the peak-to-peak value of each whole cycle, with the time of its start. Cycles are cut
    at rising crossings of level, which a record with a start-up excursion must give."""
    edges = sine_edges(time, signal, level=level)
    starts, values = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 8:
            raise MeasurementError("fewer than eight points in a cycle")
        starts.append(start)
        values.append(0.5 * (signal[inside].max() - signal[inside].min()))
    return np.array(starts), np.array(values)


def amplitude(time, signal, cycles=10):
    """Settled peak amplitude about the mean, from the last `cycles` whole cycles."""
    starts, values = cycle_amplitudes(time, signal)
    if values.size < cycles:
        raise MeasurementError(f"fewer than {cycles} whole cycles")
    return float(np.mean(values[-cycles:]))


def settling_time(starts, values, settled, tolerance, origin=0.0):
    """Time from origin after which every value stays within tolerance (a fraction) of settled."""
    if settled <= 0:
        raise MeasurementError("the settled value must be positive")
    outside = np.nonzero(np.abs(values - settled) > tolerance * settled)[0]
    if outside.size == 0:
        return float(starts[0] - origin)
    last = outside[-1]
    if last + 1 >= values.size:
        raise MeasurementError("the signal never settles within the record")
    return float(starts[last + 1] - origin)


def wake_figures(edges, t_release, t_good, settled_cycles=10):
    """Wake-up figures from the rising edges of one phase.

    Returns the time from release to clk_good, and the largest |f - f_settled| / f_settled over the
    cycles that start at or after clk_good, f_settled being the mean of the last settled_cycles."""
    edges = np.asarray(edges, dtype=float)
    if t_good <= t_release:
        raise MeasurementError("clk_good rises before the release")
    if edges.size < settled_cycles + 2:
        raise MeasurementError("too few edges to find the settled frequency")
    periods = np.diff(edges)
    settled = 1.0 / np.mean(periods[-settled_cycles:])
    after = edges[:-1] >= t_good
    if not np.any(after):
        raise MeasurementError("no whole cycle after clk_good")
    error = np.max(np.abs(1.0 / periods[after] - settled)) / settled
    return t_good - t_release, float(100.0 * error), settled
