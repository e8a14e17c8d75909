import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform needs equal 1-D time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def prbs7(seed=0x7f, count=127):
    """x^7 + x^6 + 1, Fibonacci form, first bit is the register's top bit."""
    if not 0 < seed < 128:
        raise MeasureError("PRBS7 seed must be 1..127")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7f
    return np.array(bits, dtype=int)


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    t, v = _waveform(t, v)
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def pair_crossings(near, far):
    """Each far-end crossing with the near-end crossing just before it, as rows (near, far).

    A far crossing with no near crossing before it is left out. Two far
    crossings after one near crossing mean that an edge was lost on the way.
    """
    near = np.sort(np.asarray(near, dtype=float))
    far = np.sort(np.asarray(far, dtype=float))
    if near.size == 0 or far.size == 0:
        raise MeasureError("no crossings to pair")
    index = np.searchsorted(near, far, side="right") - 1
    keep = index >= 0
    if np.any(np.diff(index[keep]) == 0):
        raise MeasureError("two far-end crossings follow one near-end crossing")
    return np.stack([near[index[keep]], far[keep]], axis=1)


def decisions(t, q, qb, edges, delay, vdd):
    """Slicer decisions read `delay` after each clock edge: 1, 0, or -1 where undecided."""
    t, q = _waveform(t, q)
    _, qb = _waveform(t, qb)
    edges = np.asarray(edges, dtype=float)
    if edges.size and (edges[0] < t[0] or edges[-1] + delay > t[-1]):
        raise MeasureError("clock edge outside the waveform")
    difference = np.interp(edges + delay, t, q) - np.interp(edges + delay, t, qb)
    out = np.where(difference > 0, 1, 0)
    out[np.abs(difference) < 0.5 * vdd] = -1
    return out


def eye_height(t, v, instants, bits):
    """min(ones) - max(zeros) of v at the sampling instants."""
    t, v = _waveform(t, v)
    instants = np.asarray(instants, dtype=float)
    bits = np.asarray(bits)
    if instants.shape != bits.shape or not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("eye needs ones and zeros at as many instants as bits")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise MeasureError("sampling instant outside the waveform")
    samples = np.interp(instants, t, v)
    return float(samples[bits == 1].min() - samples[bits == 0].max())


def eye_width(t, v, instants, bits, unit_interval, step=0.25e-12):
    """Phase span around the sampling instants where the eye stays open at its centre level."""
    t, v = _waveform(t, v)
    instants = np.asarray(instants, dtype=float)
    bits = np.asarray(bits)
    samples = np.interp(instants, t, v)
    if eye_height(t, v, instants, bits) <= 0:
        return 0.0
    level = 0.5 * (samples[bits == 1].min() + samples[bits == 0].max())

    def open_at(shift):
        shifted = instants + shift
        if shifted.min() < t[0] or shifted.max() > t[-1]:
            raise MeasureError("eye scan runs off the waveform")
        values = np.interp(shifted, t, v)
        return values[bits == 1].min() > level and values[bits == 0].max() < level

    edges = []
    for direction in (-1, 1):
        shift = 0.0
        while abs(shift) < unit_interval and open_at(shift + direction * step):
            shift += direction * step
        edges.append(shift)
    return (edges[1] - edges[0]) / unit_interval


def energy_per_bit(t, supplies, start, stop, bits):
    """Energy drawn from the supplies between start and stop, divided by bits.

    supplies: list of (voltage, current) arrays, current as ngspice gives it for
    a source (negative while the source delivers power).
    """
    if bits <= 0 or not supplies:
        raise MeasureError("energy needs supplies and a positive bit count")
    t = np.asarray(t, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("energy window outside the waveform")
    total = 0.0
    for voltage, current in supplies:
        _, voltage = _waveform(t, voltage)
        _, current = _waveform(t, current)
        grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
        power = -np.interp(grid, t, voltage) * np.interp(grid, t, current)
        total += np.trapezoid(power, grid)
    return total / bits


# SUPPLY AND STROBE PATH
def supply_droop(t, v, bench, start, stop):
    """Worst dip of a supply pin below its bench source's level between start and stop."""
    t, v = _waveform(t, v)
    if not np.isfinite(bench) or bench <= 0:
        raise MeasureError("droop needs the bench supply's level")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("droop window outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return float(bench - np.interp(grid, t, v).min())


def edge_spread(residuals):
    """Peak-to-peak and rms spread of edge times about their curve, worst over the clocks.

    residuals: per clock, each edge's time less its characterised time. The
    rms is taken about the clock's own mean, so a steady offset from the
    curve is not counted; the two worsts may come from different clocks.
    """
    if not residuals:
        raise MeasureError("no clock edges to spread")
    peak, rms = [], []
    for name, values in residuals.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise MeasureError(f"clock {name} needs at least two edges")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"clock {name} holds NaN or inf")
        peak.append(float(np.ptp(values)))
        rms.append(float(values.std()))
    return max(peak), max(rms)
