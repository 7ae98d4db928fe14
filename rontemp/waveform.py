import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: no 'time' header line")
    if not rows:
        raise WaveformError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed data row") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"no column {name} (have {', '.join(sorted(waves))})") from None


def rising_edges(time, voltage, threshold):
    """Times at which voltage rises through threshold, interpolated."""
    above = voltage > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, voltage, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError("sample time outside the waveform")
    return np.interp(at, time, voltage)


def window_mean(time, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("averaging window outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return np.trapezoid(level, grid) / (stop - start)


def window_rms(time, values, start, stop):
    """Root-mean-square over [start, stop] of a piecewise-linear waveform, weighted by time."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("rms window outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    first, second = level[:-1], level[1:]
    square = (first * first + first * second + second * second) / 3.0
    return float(np.sqrt(np.sum(square * np.diff(grid)) / (stop - start)))
