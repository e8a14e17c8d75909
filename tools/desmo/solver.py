import itertools
from dataclasses import dataclass

import numpy as np

CODES = 8
TOP = CODES - 1
ENTRIES = 16
FREE = 8                        # entries with b[n+1] = 0
PHASES = ("early", "centre", "late")
CENTRE = 1
TAPS = (-1, 0, 1, 2)
MAX_SWEEPS = 4
FLOOR_NUM = 38                  # floor is 38/256 of the centre swing
LINEAR_LEVELS = tuple(range(CODES))
MICROVOLT = 1e-6

# Port widths of the logic's solver
CURSOR_BITS = 8
LEVEL_BITS = 12
FLOOR_BITS = 8

# int64 sums stay exact below this size of a cursor times a level
LARGEST_PRODUCT = 1 << 56


@dataclass(frozen=True)
class Inputs:
    cursors: np.ndarray         # p[phase][tap], integers
    levels: np.ndarray          # L[0..7], integers in the cursors' frame
    floor_num: int              # floor = (floor_num * centre swing) >> 8


@dataclass(frozen=True)
class Solution:
    table: np.ndarray           # 16 codes
    openings: np.ndarray        # early, centre, late
    key: tuple                  # outer capped, centre, minus table swing
    floor: int
    sweeps: int                 # sweeps run from the winning start
    start: int                  # index of the winning start, -1 for the fallback
    candidates: int             # tables scored over all starts


# TABLE AND PATTERNS

def table_index(next_bit, bit, last_bit, bit_before_last):
    return 8 * next_bit + 4 * bit + 2 * last_bit + bit_before_last


def patterns():
    """Bits b[n+2] down to b[n-4], one row per pattern, row p spelling p in binary."""
    return (np.arange(128)[:, None] >> np.arange(6, -1, -1)) & 1


def pattern_indices():
    """Table index of v[n+1], v[n], v[n-1] and v[n-2] for every pattern."""
    bits = patterns()
    return np.stack([table_index(*bits[:, tap + 1:tap + 5].T) for tap in TAPS], axis=1)


def one_indices():
    """Table indices of the 64 patterns with b[n] = 1, in pattern order."""
    return pattern_indices()[patterns()[:, 2] == 1]


def symmetric_table(free):
    free = np.asarray(free)
    return np.concatenate([free, TOP - free[..., ::-1]], axis=-1)


def two_level_table():
    return np.where(np.arange(ENTRIES) & 4, TOP, 0)


def deemphasis_table(step):
    """Two-level drive with a repeated bit moved step codes toward mid-level."""
    index = np.arange(ENTRIES)
    bit = (index >> 2) & 1
    repeated = bit == ((index >> 1) & 1)
    return TOP * bit + step * repeated * (1 - 2 * bit)


def start_tables():
    return [two_level_table()] + [deemphasis_table(step) for step in (1, 2, 3)]


def table_swing(table):
    """Sum over all entries of the distance from mid-level, in code steps."""
    return int(np.abs(2 * check_table(table) - TOP).sum()) // 2


# CHECKS

def check_cursors(cursors):
    cursors = np.asarray(cursors, dtype=float)
    if cursors.shape != (len(PHASES), len(TAPS)):
        raise ValueError(f"cursors must have shape (3, 4), not {cursors.shape}")
    if not np.isfinite(cursors).all():
        raise ValueError("cursors must be finite")
    return cursors


def check_table(table):
    table = np.asarray(table)
    if table.shape != (ENTRIES,):
        raise ValueError(f"a table has 16 entries, not shape {table.shape}")
    if not np.isfinite(table).all() or not np.array_equal(table, np.round(table)):
        raise ValueError("table entries must be whole codes")
    if table.min() < 0 or table.max() > TOP:
        raise ValueError("table entries must lie in 0..7")
    return table.astype(np.int64)


def check_symmetric(table):
    table = check_table(table)
    if not np.array_equal(table[::-1], TOP - table):
        raise ValueError("table must satisfy T[15 - i] = 7 - T[i]")
    return table


def _whole(values, name, shape):
    values = np.asarray(values)
    if values.shape != shape:
        raise ValueError(f"{name} must have shape {shape}, not {values.shape}")
    if values.dtype.kind not in "iu":
        if values.dtype.kind != "f" or not np.isfinite(values).all() or not np.array_equal(values, np.round(values)):
            raise ValueError(f"{name} must be integers")
    return values.astype(np.int64)


def inputs(cursors, levels=LINEAR_LEVELS, floor_num=FLOOR_NUM):
    """Checked integer inputs of one pin."""
    cursors = _whole(cursors, "cursors", (len(PHASES), len(TAPS)))
    levels = _whole(levels, "levels", (CODES,))
    if not isinstance(floor_num, (int, np.integer)) or not 0 <= floor_num < 1 << FLOOR_BITS:
        raise ValueError("floor_num must be an integer in 0..255")
    if np.abs(cursors).max(initial=0) * np.abs(levels).max(initial=0) >= LARGEST_PRODUCT:
        raise ValueError("cursors and levels too large for exact sums")
    return Inputs(cursors=cursors, levels=levels, floor_num=int(floor_num))


def from_volts(cursors, floor_num=FLOOR_NUM):
    """Integer inputs from cursors in volts per code step: microvolts on linear levels."""
    cursors = check_cursors(cursors)
    steps = np.rint(cursors / MICROVOLT).astype(np.int64)
    if steps[CENTRE].sum() <= 0:
        raise ValueError("the centre cursors give no swing")
    return inputs(steps, LINEAR_LEVELS, floor_num)


def port_fields(pin):
    """Port values of the logic's solver for one pin's inputs (unsigned words)."""
    def pack(values, bits):
        low, high = -(1 << bits - 1), (1 << bits - 1) - 1
        if values.min() < low or values.max() > high:
            raise ValueError(f"values outside a signed {bits}-bit port: {values.tolist()}")
        return sum((int(value) & ((1 << bits) - 1)) << (bits * number)
                   for number, value in enumerate(values.ravel()))
    return {"cursors": pack(pin.cursors, CURSOR_BITS), "levels": pack(pin.levels, LEVEL_BITS),
            "floor_num": pin.floor_num}


def table_word(table):
    """Free entries packed three bits each, entry 0 lowest."""
    return sum(int(code) << (3 * entry) for entry, code in enumerate(check_symmetric(table)[:FREE]))


def table_from_word(word):
    return symmetric_table(np.array([(word >> (3 * entry)) & 7 for entry in range(FREE)]))


# EYE ON LINEAR LEVELS (volts)

def samples(table, cursors):
    """Sampled signal of every pattern at every phase, shape (3, 128), in volts."""
    codes = check_table(table)[pattern_indices()]
    return check_cursors(cursors) @ codes.T


def eye_levels(table, cursors):
    """Lowest one and highest zero at each phase, in volts."""
    signal = samples(table, cursors)
    ones = patterns()[:, 2] == 1
    return signal[:, ones].min(axis=1), signal[:, ~ones].max(axis=1)


def openings(table, cursors):
    one, zero = eye_levels(table, cursors)
    return one - zero


def channel_swing(cursors):
    """Settled step at the centre phase from a long run of zeros to a long run of ones."""
    return TOP * check_cursors(cursors)[CENTRE].sum()


# SCORING

class _Scorer:
    """Keys of symmetric tables, given by their eight free entries."""

    def __init__(self, pin):
        self.cursors = pin.cursors
        levels = pin.levels
        rails = levels[0] + levels[TOP]
        self.levels = levels
        self.mirror = rails - levels[::-1]                # M[c] = L[0] + L[7] - L[7 - c]
        self.rails = self.cursors.sum(axis=1) * rails
        self.total = self.cursors.sum(axis=1) * (levels[TOP] - levels[0])
        self.floor = (pin.floor_num * int(self.total[CENTRE])) >> 8
        self.indices = one_indices()
        self.base = int(self.openings(two_level_table()[None, :FREE])[0, CENTRE])

    def _lowest(self, tables, levels):
        signal = np.einsum("fk,nqk->nfq", self.cursors, levels[tables[:, self.indices]])
        return signal.min(axis=2)

    def openings(self, free):
        tables = symmetric_table(np.asarray(free))
        return self._lowest(tables, self.levels) + self._lowest(tables, self.mirror) - self.rails

    def keys(self, free):
        opening = self.openings(free)
        outer = np.minimum(np.minimum(opening[:, 0], opening[:, 2]), self.floor)
        swing = np.abs(2 * np.asarray(free) - TOP).sum(axis=1)
        return np.stack([outer, opening[:, CENTRE], -swing], axis=1)

    def best(self, free):
        """Best feasible key and its row (ties to the later row), or None when none is feasible."""
        keys = self.keys(free)
        best, row = None, None
        for number, key in enumerate(keys):
            key = tuple(int(value) for value in key)
            if key[1] >= self.base and (best is None or key >= best):
                best, row = key, number
        return best, row


def level_openings(table, pin):
    """Openings at early, centre and late of a symmetric table, exact integers."""
    return _Scorer(pin).openings(check_symmetric(table)[None, :FREE])[0]


def table_key(table, pin):
    scorer = _Scorer(pin)
    return tuple(int(value) for value in scorer.keys(check_symmetric(table)[None, :FREE])[0])


def base_opening(pin):
    return _Scorer(pin).base


# SEARCH

def _moves(free):
    for entry in range(FREE):
        trial = np.repeat(free[None], CODES, axis=0)
        trial[:, entry] = np.arange(CODES)
        yield trial

    # Pair moves of one code each let the search leave plateaus where the
    # worst opening is shared by patterns that no single entry reaches.
    for first, second in itertools.combinations(range(FREE), 2):
        trial = np.repeat(free[None], 4, axis=0)
        trial[:, [first, second]] += np.array([[-1, -1], [-1, 1], [1, -1], [1, 1]])
        yield trial[((trial >= 0) & (trial <= TOP)).all(axis=1)]


def _descend(scorer, free, max_sweeps):
    key, _ = scorer.best(free[None])
    candidates = 0
    sweeps = 0
    while sweeps < max_sweeps:
        sweeps += 1
        changed = False
        for trial in _moves(free):
            candidates += len(trial)
            trial_key, row = scorer.best(trial)
            if trial_key is not None and (key is None or trial_key > key):
                key, free, changed = trial_key, trial[row].copy(), True
        if not changed:
            break
    return key, free, sweeps, candidates


def search(pin, starts=None):
    """Coordinate direct search over the symmetric table, run from each start table.

    Tables are ranked by the worst outer opening capped at the floor, then the
    centre opening, then the smaller table swing, and a table whose centre
    opening is below the two-level one is never taken. The search follows the
    direct search of "Model Predictive Control Equalization for High-Speed IO
    Links" (chapter 5) with the extra sampling phases of its section 4.6.
    """
    scorer = _Scorer(pin)
    if starts is None:
        starts = start_tables()

    best = None
    candidates = 0
    for number, start in enumerate(starts):
        key, free, sweeps, count = _descend(scorer, check_symmetric(start)[:FREE], MAX_SWEEPS)
        candidates += count
        if key is not None and (best is None or key > best[0]):
            best = (key, free, sweeps, number)

    # A warm start below the two-level centre may find nothing feasible
    if best is None:
        free = two_level_table()[:FREE]
        best = (scorer.best(free[None])[0], free, 0, -1)
    key, free, sweeps, number = best
    return Solution(table=symmetric_table(free), openings=scorer.openings(free[None])[0], key=key,
                    floor=scorer.floor, sweeps=sweeps, start=number, candidates=candidates)


def exhaustive_search(pin):
    """Best key over all 8**8 symmetric tables."""
    scorer = _Scorer(pin)
    half = np.array(list(itertools.product(range(CODES), repeat=FREE // 2)))
    half_swing = np.abs(2 * half - TOP).sum(axis=1)

    # Each pattern's signal is a sum of one term per free entry, so every
    # table's signal is the sum of one row from each half of the entries.
    indices = scorer.indices
    sides = []
    for levels in (scorer.levels, scorer.mirror):
        terms = []
        for entries in (range(FREE // 2), range(FREE // 2, FREE)):
            part = np.zeros((len(half), len(PHASES), len(indices)), dtype=np.int64)
            for column, entry in enumerate(entries):
                direct = (indices == entry).astype(np.int64)
                mirrored = (indices == ENTRIES - 1 - entry).astype(np.int64)
                code = half[:, column]
                part += np.einsum("fk,qk,n->nfq", scorer.cursors, direct, levels[code])
                part += np.einsum("fk,qk,n->nfq", scorer.cursors, mirrored, levels[TOP - code])
            terms.append(part)
        sides.append(terms)

    # Upper bounds for each low half
    bound = -scorer.rails[None, :]
    for low, high in sides:
        bound = bound + (low + high.max(axis=0)[None]).min(axis=2)
    bound_outer = np.minimum(np.minimum(bound[:, 0], bound[:, 2]), scorer.floor)

    # Halves are visited best bound first, and a half whose bound cannot beat
    # the key found so far is skipped, which keeps the search exact.
    best_key, best_free = None, None
    for row in np.lexsort((bound[:, CENTRE], bound_outer))[::-1]:
        if bound[row, CENTRE] < scorer.base:
            continue
        if best_key is not None and (bound_outer[row], bound[row, CENTRE]) < best_key[:2]:
            continue
        opening = -scorer.rails[None, :]
        for low, high in sides:
            opening = opening + (low[row][None] + high).min(axis=2)
        feasible = np.flatnonzero(opening[:, CENTRE] >= scorer.base)
        if feasible.size == 0:
            continue
        outer = np.minimum(np.minimum(opening[feasible, 0], opening[feasible, 2]), scorer.floor)
        swing = -(half_swing[row] + half_swing[feasible])
        pick = np.lexsort((swing, opening[feasible, CENTRE], outer))[-1]
        key = (int(outer[pick]), int(opening[feasible[pick], CENTRE]), int(swing[pick]))
        if best_key is None or key > best_key:
            best_key, best_free = key, np.concatenate([half[row], half[feasible[pick]]])

    return Solution(table=symmetric_table(best_free), openings=scorer.openings(best_free[None])[0],
                    key=best_key, floor=scorer.floor, sweeps=0, start=-1, candidates=CODES ** FREE)


# CURSORS IN VOLTS

def solve(cursors, floor_num=FLOOR_NUM, starts=None):
    """Search on cursors in volts per code step, taken as microvolts on linear levels.

    Openings and floor come back in volts; the key stays in microvolts.
    """
    result = search(from_volts(cursors, floor_num), starts)
    return Solution(table=result.table, openings=result.openings * MICROVOLT, key=result.key,
                    floor=result.floor * MICROVOLT, sweeps=result.sweeps, start=result.start,
                    candidates=result.candidates)
