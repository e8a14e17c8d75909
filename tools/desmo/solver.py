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
MICROVOLT = 1e-6


@dataclass(frozen=True)
class Solution:
    table: np.ndarray           # 16 codes
    openings: np.ndarray        # volts at early, centre, late
    key: tuple                  # outer capped, centre (uV), minus table swing
    floor: float                # volts
    sweeps: int                 # sweeps run from the winning start
    start: int                  # index of the winning start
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


# EYE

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
    """Lexicographic key of symmetric tables, given by their eight free entries."""

    def __init__(self, cursors, floor_fraction):
        if not 0.0 <= floor_fraction <= 1.0:
            raise ValueError("floor_fraction must lie in 0..1")

        # Keys are kept in whole microvolts so that equal openings tie exactly,
        # as they will in the logic.
        steps = np.rint(check_cursors(cursors) / MICROVOLT).astype(np.int64)
        self.total = TOP * steps.sum(axis=1)
        if self.total[CENTRE] <= 0:
            raise ValueError("the centre cursors give no swing")
        self.floor = int(round(floor_fraction * self.total[CENTRE]))

        # Symmetric tables mirror every zero pattern onto a one pattern, so the
        # opening is twice the lowest one less the full swing and only the 64
        # patterns with b[n] = 1 are scored.
        indices = pattern_indices()[patterns()[:, 2] == 1]
        upper = indices >= FREE
        entry = np.where(upper, ENTRIES - 1 - indices, indices)
        sign = np.where(upper, -1, 1)
        select = (entry[:, :, None] == np.arange(FREE)) * sign[:, :, None]
        self.weights = np.einsum("ptj,ft->fpj", select, steps)
        self.offset = TOP * np.einsum("pt,ft->fp", upper, steps)

        self.base = self.openings(two_level_table()[None, :FREE])[0, CENTRE]

    def openings(self, free):
        lowest = (np.einsum("fpj,nj->nfp", self.weights, free) + self.offset).min(axis=2)
        return 2 * lowest - self.total

    def keys(self, free):
        opening = self.openings(free)
        outer = np.minimum(np.minimum(opening[:, 0], opening[:, 2]), self.floor)
        swing = np.abs(2 * free - TOP).sum(axis=1)
        return np.stack([outer, opening[:, CENTRE], -swing], axis=1)

    def best(self, free):
        """Best feasible key and its row, or None when every row falls below the two-level centre."""
        keys = self.keys(free)
        feasible = np.flatnonzero(keys[:, 1] >= self.base)
        if feasible.size == 0:
            return None, None
        row = feasible[np.lexsort(keys[feasible].T[::-1])[-1]]
        return tuple(int(value) for value in keys[row]), row


def table_key(table, cursors, floor_fraction=0.15):
    scorer = _Scorer(cursors, floor_fraction)
    return tuple(int(value) for value in scorer.keys(check_symmetric(table)[None, :FREE])[0])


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


def _solution(scorer, free, key, cursors, **details):
    table = symmetric_table(free)
    return Solution(table=table, openings=openings(table, cursors), key=key,
                    floor=scorer.floor * MICROVOLT, **details)


def solve(cursors, floor_fraction=0.15, starts=None):
    """Coordinate direct search over the symmetric table, run from each start table.

    Tables are ranked by the worst outer opening capped at the floor, then the
    centre opening, then the smaller table swing, and a table whose centre
    opening is below the two-level one is never taken. The search follows the
    direct search of "Model Predictive Control Equalization for High-Speed IO
    Links" (chapter 5) with the extra sampling phases of its section 4.6.
    """
    cursors = check_cursors(cursors)
    scorer = _Scorer(cursors, floor_fraction)
    if starts is None:
        starts = [two_level_table()] + [deemphasis_table(step) for step in (1, 2, 3)]

    best = None
    candidates = 0
    for number, start in enumerate(starts):
        key, free, sweeps, count = _descend(scorer, check_symmetric(start)[:FREE], MAX_SWEEPS)
        candidates += count
        if key is not None and (best is None or key > best[0]):
            best = (key, free, sweeps, number)

    # Starts given by the caller may all lie below the two-level centre
    if best is None:
        free = two_level_table()[:FREE]
        best = (scorer.best(free[None])[0], free, 0, -1)
    key, free, sweeps, number = best
    return _solution(scorer, free, key, cursors, sweeps=sweeps, start=number, candidates=candidates)


def exhaustive_search(cursors, floor_fraction=0.15):
    """Best key over all 8**8 symmetric tables."""
    cursors = check_cursors(cursors)
    scorer = _Scorer(cursors, floor_fraction)

    # Split the free entries into halves of four, so every table's signal is
    # the sum of one row from each half.
    half = np.array(list(itertools.product(range(CODES), repeat=FREE // 2)))
    low = np.einsum("fpj,nj->fnp", scorer.weights[:, :, :FREE // 2], half)
    high = np.einsum("fpj,nj->fnp", scorer.weights[:, :, FREE // 2:], half) + scorer.offset[:, None, :]
    half_swing = np.abs(2 * half - TOP).sum(axis=1)

    # Upper bounds for each low half
    bound = 2 * (low + high.max(axis=1)[:, None, :]).min(axis=2) - scorer.total[:, None]
    bound_outer = np.minimum(np.minimum(bound[0], bound[2]), scorer.floor)

    # Halves are visited best bound first, and a half whose bound cannot beat
    # the key found so far is skipped, which keeps the search exact.
    best_key, best_free = None, None
    for row in np.lexsort((bound[CENTRE], bound_outer))[::-1]:
        if bound[CENTRE, row] < scorer.base:
            continue
        if best_key is not None and (bound_outer[row], bound[CENTRE, row]) < best_key[:2]:
            continue
        opening = 2 * (low[:, row, None, :] + high).min(axis=2) - scorer.total[:, None]
        feasible = np.flatnonzero(opening[CENTRE] >= scorer.base)
        if feasible.size == 0:
            continue
        outer = np.minimum(np.minimum(opening[0, feasible], opening[2, feasible]), scorer.floor)
        swing = -(half_swing[row] + half_swing[feasible])
        pick = np.lexsort((swing, opening[CENTRE, feasible], outer))[-1]
        key = (int(outer[pick]), int(opening[CENTRE, feasible[pick]]), int(swing[pick]))
        if best_key is None or key > best_key:
            best_key, best_free = key, np.concatenate([half[row], half[feasible[pick]]])

    return _solution(scorer, best_free, best_key, cursors, sweeps=0, start=-1, candidates=CODES ** FREE)
