"""Waveform measurements for the naicap benches."""

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(ValueError):
    """A waveform or a file that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the given names, plus "time".
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # check the header against the vectors asked for
    if len(header) != len(names) + 1:
        raise MeasureError(f"{path}: header {header} does not match {names}")
    for want, got in zip(names, header[1:]):
        if want.lower() != got.lower():
            raise MeasureError(f"{path}: column {got} where {want} was expected")
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")

    result = {"time": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, index + 1]
    return result


def window_mean(time, value, start, stop):
    """Time average of a sampled waveform between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start:
        raise MeasureError("empty window")
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start}..{stop} outside the run")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    # integrate the interpolated waveform over the window
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return trapezoid(samples, grid) / (stop - start)


def square_amplitude(time, value, period, high, low):
    """Peak-to-peak of a square wave from the means of its two half periods.

    high and low are (start, stop) windows inside one period of the
    high and the low half; every whole period in the run is used.
    """
    time = np.asarray(time, dtype=float)
    count = int(np.floor((time[-1] - max(high[1], low[1])) / period)) + 1
    if count < 1:
        raise MeasureError("run shorter than one period")
    highs = [window_mean(time, value, high[0] + k * period, high[1] + k * period) for k in range(count)]
    lows = [window_mean(time, value, low[0] + k * period, low[1] + k * period) for k in range(count)]
    return float(np.mean(highs) - np.mean(lows))


def settle_time(time, value, final, tolerance):
    """First time after which the waveform stays within tolerance of final."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size == 0:
        raise MeasureError("empty waveform")
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("waveform never settles within the run")
    return float(time[last + 1])


def nonlinearity_pct(inputs, outputs, full_scale):
    """Largest deviation from the best straight line, in % of full scale.

    full_scale is in input units; the deviation is referred to the input
    through the fitted slope.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size != outputs.size or inputs.size < 3:
        raise MeasureError("need at least three matched points")
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    if slope == 0:
        raise MeasureError("flat response")
    deviation = (outputs - (slope * inputs + intercept)) / slope
    return float(np.max(np.abs(deviation)) / full_scale * 100.0)


def worst(values, key=abs):
    """The value of largest magnitude (or largest key), whatever the order."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick from")
    return max(values, key=key)
