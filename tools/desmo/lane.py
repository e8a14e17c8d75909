import numpy as np

from . import measure, solver

UI = 125e-12
WORD = 4 * UI
STROBE_PERIOD = 2 * UI
CODES = 128


# TABLE AND CODES
def table_codes(table, bits):
    """Driver code of each UI from the table, indexed by b[n+1], b[n], b[n-1], b[n-2]."""
    table = np.asarray(table)
    padded = np.concatenate(([0, 0], np.asarray(bits), [0]))
    n = np.arange(len(bits)) + 2
    index = 8 * padded[n + 1] + 4 * padded[n] + 2 * padded[n - 1] + padded[n - 2]
    return table[index]


def code_bits(codes):
    """Code bits (b0, b1, b2) of each UI, array (3, n)."""
    codes = np.asarray(codes)
    if codes.min() < 0 or codes.max() > 7:
        raise ValueError("driver codes are 0..7")
    return np.array([(codes >> bit) & 1 for bit in range(3)])


def words(bits_of_ui):
    """Serialiser words: UI 4k+m goes to input m of word k; pads the tail with zeros."""
    bits = np.asarray(bits_of_ui)
    count = -(-bits.size // 4)
    return np.concatenate((bits, np.zeros(4 * count - bits.size, dtype=int))).reshape(count, 4)


def dac_code(level, vdd):
    """Nominal VREF code for a level: 0.1 vdd + code * 0.8 vdd / 127."""
    return int(np.clip(np.rint((level / vdd - 0.1) * 127 / 0.8), 0, CODES - 1))


def dac_step(vdd):
    return 0.8 * vdd / 127


# STIMULI
def pwl(times, values, edge):
    """PWL text for a level sequence that changes at the given times with linear edges."""
    points = [(0.0, values[0])]
    for time, previous, value in zip(times, values[:-1], values[1:]):
        if value != previous:
            points += [(time, previous), (time + edge, value)]
    return " ".join(f"{t:.4e} {v:.6g}" for t, v in points)


def clock_source(name, node, delay, vdd, resistance=50, edge=20e-12):
    """A 2 GHz phase through its source resistance; edge is 10-90%."""
    full = edge / 0.8
    return (f"v{name} {name}_s 0 pulse(0 {vdd} {delay:.4e} {full:.4e} {full:.4e} "
            f"{WORD / 2 - full:.4e} {WORD:.4e})\n"
            f"r{name} {name}_s {node} {resistance}\n")


# PULSE RESPONSES AND CURSORS
def periodic_part(t, v, origin, period, window, resolution=1e-12):
    """Mean of v at each phase of a period, from the samples inside window."""
    bins = np.arange(int(round(period / resolution))) * resolution
    index = np.minimum((np.mod(t[window] - origin, period) / resolution).astype(int), bins.size - 1)
    counts = np.bincount(index, minlength=bins.size)
    if np.any(counts == 0):
        raise measure.MeasureError("window too short for every phase of the period")
    return bins, np.bincount(index, weights=v[window], minlength=bins.size) / counts


def periodic_at(times, origin, period, bins, profile):
    return np.interp(np.mod(np.asarray(times) - origin, period), bins, profile, period=period)


def pulse_response(t, v, start, baseline, length):
    """v after a UI start, baseline removed, on a grid of 1 ps from -UI to length."""
    grid = np.arange(-UI, length, 1e-12)
    return grid, np.interp(start + grid, t, v) - baseline


def cursors(grid, pulse, phase, taps=(-1, 0, 1, 2)):
    """h[k] = p(phase + k UI), phase taken from the UI start."""
    return np.array([np.interp(phase + k * UI, grid, pulse) for k in taps])


def two_level_opening(grid, pulse, phase, taps=range(-1, 12)):
    """Worst-case opening of a full-swing two-level signal at a phase (per code unit x 7)."""
    h = cursors(grid, pulse, phase, taps)
    main = h[list(taps).index(0)]
    return 7 * (main - np.sum(np.abs(np.delete(h, list(taps).index(0)))))


def table_opening(grid, pulse, table, phase, tail=12):
    """Worst-case opening of a table at a phase: four taps exactly, later taps at their worst."""
    h = cursors(grid, pulse, phase, range(-1, tail))
    return solver.openings(table, np.tile(h[:4], (3, 1)))[1] - 7 * np.sum(np.abs(h[4:]))


def eye_centre(grid, pulse, table, resolution=1e-12):
    """Middle of the phase span, around the tallest point, where the table's eye is open."""
    phases = np.arange(-UI / 2, 1.5 * UI, resolution)
    opening = np.array([table_opening(grid, pulse, table, phase) for phase in phases])
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        raise measure.MeasureError("the eye is closed at every phase")
    left, right = best, best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    while right < phases.size - 1 and opening[right + 1] > 0:
        right += 1
    return 0.5 * (phases[left] + phases[right])


def superpose(grid, pulses, codes, phase, taps=range(-1, 12)):
    """Level at the phase of each UI, from per-bit pulse responses and the driver codes."""
    bits = code_bits(codes)
    taps = list(taps)
    levels = np.zeros(len(codes))
    for bit, pulse in enumerate(pulses):
        h = cursors(grid, pulse, phase, taps)
        for k, weight in zip(taps, h):
            shifted = np.zeros(len(codes))
            if k >= 0:
                shifted[k:] = bits[bit][:len(codes) - k]
            else:
                shifted[:k] = bits[bit][-k:]
            levels += weight * shifted
    return levels


# STROBE PATH DELAY
def delay_per_code(strobe_rise, clock_rise, changes, settle, strict=True):
    """Delay of an edge that entered after each code change and left before the next.

    strobe_rise and clock_rise are the rising crossings at the line's input and
    at the slicer clock. The first hold must start with the strobe, so its
    first edge is clean; after that each edge is paired by continuity, because
    an edge in flight at a code change can be lost or split. A code that
    passes no clean edge fails, or with strict=False gets NaN.
    """
    strobe_rise = np.asarray(strobe_rise)
    clock_rise = np.asarray(clock_rise)
    later = clock_rise[clock_rise > strobe_rise[0]] if strobe_rise.size else clock_rise[:0]
    if later.size == 0:
        raise measure.MeasureError("no strobe or clock edges")
    if np.any(clock_rise < strobe_rise[0]):
        raise measure.MeasureError("clock edge ahead of the first strobe edge")
    expected = later[0] - strobe_rise[0]
    out = []
    for begin, end in zip(changes[:-1], changes[1:]):
        found = None
        for edge in strobe_rise[(strobe_rise > begin + settle) & (strobe_rise < end)][::-1]:
            clock = clock_rise[np.argmin(np.abs(clock_rise - edge - expected))]
            if abs(clock - edge - expected) < STROBE_PERIOD / 2 and clock < end:
                found = clock - edge
                break
        if found is None and strict:
            raise measure.MeasureError(f"no clean edge in the hold from {begin:.3e} s")
        out.append(np.nan if found is None else found)
        expected = expected if found is None else found
    return np.array(out)


def choose_delay_code(delays, target_phase):
    """Code that puts both slicer clocks nearest phase + m UI, m nearest the middle of the range.

    delays holds one row a slicer clock, each clock timed from its own strobe edge;
    a code that does not pass the strobe is NaN and never chosen.
    """
    delays = np.atleast_2d(delays)
    middle = 0.5 * (np.nanmin(delays[0]) + np.nanmax(delays[0]))
    m = np.rint((middle - target_phase) / UI)
    target = target_phase + m * UI
    error = np.abs(delays - target).max(axis=0)
    if np.all(np.isnan(error)):
        raise measure.MeasureError("no delay code passes the strobe")
    return int(np.nanargmin(error)), float(target)
