import numpy as np


class MeasureError(ValueError):
    pass


class NoPowerError(MeasureError):
    """The pins give power back at the fundamental, as a rectifier below its threshold does."""


def window_mean(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal on its own grid."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values differ in length or hold under two points")
    if not stop > start:
        raise MeasureError("the window is empty")
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run {time[0]:g} to {time[-1]:g}")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def cycles_window(period, total_cycles, measured_cycles):
    """The last `measured_cycles` whole cycles of a run of `total_cycles`."""
    if not 0 < measured_cycles <= total_cycles:
        raise MeasureError("measured cycles must be between 1 and the run's cycles")
    return (total_cycles - measured_cycles) * period, total_cycles * period


def crossing(x, y, level, rising=True, expect_points=None, span=None, settled=False):
    """The first x where y crosses level in the given direction, linearly interpolated.

    A sweep that ngspice cut short (fewer points than expected, or not reaching both ends
    of span) and a level that is never crossed are errors, never a value. With settled, the
    sweep must also start on the far side of the level and end past it, so a latch that
    started in the wrong state is an error too.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise MeasureError("sweep has under two points or unequal vectors")
    if not np.all(np.isfinite(y)):
        raise MeasureError("sweep holds a value that is not finite")
    if expect_points is not None and x.size != expect_points:
        raise MeasureError(f"sweep has {x.size} points, expected {expect_points}")
    if span is not None:
        low, high = min(span), max(span)
        step = abs(x[1] - x[0])
        if x.min() > low + step / 2 or x.max() < high - step / 2:
            raise MeasureError(f"sweep covers {x.min():g} to {x.max():g}, not {low:g} to {high:g}")
    sign = 1.0 if rising else -1.0
    above = sign * (y - level) > 0
    if settled and (above[0] or not above[-1]):
        raise MeasureError("the sweep does not start and end on the two sides of the level")
    for index in range(1, x.size):
        if above[index] and not above[index - 1]:
            y0, y1 = y[index - 1], y[index]
            fraction = (level - y0) / (y1 - y0)
            return float(x[index - 1] + fraction * (x[index] - x[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} in the sweep")


def worst(values, key=min):
    """The worst of named figures, as (name, value); key is min or max."""
    if not values:
        raise MeasureError("nothing to choose the worst of")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"figure {name} has no value")
    name = key(values, key=values.get)
    return name, values[name]
