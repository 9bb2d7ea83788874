import numpy as np


def waveform(time, *signals):
    """Check that time and each signal are finite 1-D arrays of one length, time not decreasing."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be 1-D with at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("time is not finite or goes backwards")
    checked = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise ValueError(f"a signal has shape {signal.shape}, time {time.shape}")
        if not np.all(np.isfinite(signal)):
            raise ValueError("a signal holds values that are not finite")
        checked.append(signal)
    return time, checked


def crossings(time, signal, threshold, rising=True):
    """Times where signal crosses threshold, linearly interpolated."""
    time, (signal,) = waveform(time, signal)
    above = signal > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level(time, signal, at):
    return np.interp(at, time, signal)


def shifted_bits(time, clock, data, valid, threshold):
    """Bits on the serial output, sampled at each falling clock edge while valid is high."""
    falling = crossings(time, clock, threshold, rising=False)
    taken = falling[level(time, valid, falling) > threshold]
    return taken, (level(time, data, taken) > threshold).astype(int)


def latched_bits(time, left, right, at):
    """Cell states at the given time: 1 where VL is above VR."""
    return (level(time, left, at) > level(time, right, at)).astype(int)


def charge(time, current, start, stop):
    """Integral of current from start to stop, trapezoidal on the simulator's own points."""
    time, (current,) = waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def word(bits):
    """Integer whose bit k is bits[k]."""
    return int(sum(int(bit) << k for k, bit in enumerate(bits)))


def last_crossing(time, signal, threshold, before, rising=True):
    """The last crossing of threshold before the given time."""
    times = crossings(time, signal, threshold, rising)
    times = times[times < before]
    if times.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing before {before:.6g} s")
    return times[-1]


def single_crossing(time, signal, threshold, start, stop, rising=True):
    """The one crossing of threshold between start and stop; none or several is an error."""
    times = crossings(time, signal, threshold, rising)
    times = times[(times > start) & (times < stop)]
    if times.size != 1:
        raise ValueError(f"{times.size} {'rising' if rising else 'falling'} crossings "
                         f"between {start:.6g} and {stop:.6g} s, expected one")
    return times[0]


def edge_delays(time, first, second, threshold, rising=True):
    """Crossing of second less the matching crossing of first, for each edge of first.

    Edges are matched in order, and each must be the other's nearest, so a
    missing or extra edge on either line is an error rather than a shifted pair.
    """
    early = crossings(time, first, threshold, rising)
    late = crossings(time, second, threshold, rising)
    if early.size == 0 or early.size != late.size:
        raise ValueError(f"{early.size} edges on the first line and {late.size} on the second")
    for index, edge in enumerate(early):
        if np.argmin(np.abs(late - edge)) != index or np.argmin(np.abs(early - late[index])) != index:
            raise ValueError(f"edge {index} at {edge:.6g} s has no matching edge on the other line")
    return late - early


def pulse(time, gate, threshold, start, stop):
    """Rise and fall of the one pulse of gate above threshold between start and stop."""
    rise = single_crossing(time, gate, threshold, start, stop)
    fall = single_crossing(time, gate, threshold, rise, stop, rising=False)
    return rise, fall


def low_node_peak(time, left, right, start, stop):
    """Highest value of the lower of two nodes from start to stop."""
    time, (left, right) = waveform(time, left, right)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    lower = np.minimum(np.interp(points, time, left), np.interp(points, time, right))
    return float(lower.max())


def split_at(time, bitline, complement, at):
    """V(bitline) less V(complement) at the given time."""
    time, (bitline, complement) = waveform(time, bitline, complement)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at} is outside the record")
    return float(np.interp(at, time, bitline) - np.interp(at, time, complement))


def lowest_high(levels, threshold):
    """Lowest of the levels above threshold."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be a 1-D array of finite values")
    high = levels[levels > threshold]
    if high.size == 0:
        raise ValueError("no level is above the threshold")
    return float(high.min())


def idle_current(time, current, controls, threshold, near, margin):
    """Mean current over the idle stretch around near, less margin at each end.

    controls holds (signal, idle_high) pairs. The stretch is the run of points
    around near at which every control is on its idle side of threshold. It
    must be bounded by an edge at both ends, since the record's start is the
    operating point. Returns the mean and the window it was taken over.
    """
    time, (current,) = waveform(time, current)
    if not controls:
        raise ValueError("no controls given")
    idle = np.ones(time.shape, dtype=bool)
    for signal, idle_high in controls:
        _, (signal,) = waveform(time, signal)
        idle &= (signal > threshold) == idle_high

    index = int(np.searchsorted(time, near))
    if not 0 < index < time.size or not idle[index]:
        raise ValueError(f"the controls are not idle at {near:.6g} s")
    busy = np.flatnonzero(~idle)
    before, after = busy[busy < index], busy[busy > index]
    if before.size == 0 or after.size == 0:
        raise ValueError("the idle stretch reaches an end of the record")
    start = time[before[-1] + 1] + margin
    stop = time[after[0] - 1] - margin
    if stop <= start:
        raise ValueError(f"the idle stretch is shorter than twice the margin of {margin:.3g} s")
    return charge(time, current, start, stop) / (stop - start), (start, stop)
