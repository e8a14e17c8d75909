import numpy as np
import pytest

from desmo import solver

# Made-up cursors in mV per code step (phases early, centre, late by taps -1, 0, 1, 2).
# They are typed in to look like the 45 ohm driver into the 4 mm unterminated line
# with 200 fF pads at 8 Gb/s, not taken from a simulation.
CURSORS_MV = {
    "typical": [[1, 70, 24, 5], [3, 80, 14, 3], [9, 74, 13, 4]],
    "slow": [[0, 60, 28, 7], [2, 70, 18, 5], [8, 66, 15, 6]],
    "heavy": [[0, 58, 30, 9], [3, 70, 21, 6], [12, 62, 18, 8]],
    "late": [[0, 60, 30, 8], [0, 72, 21, 5], [20, 60, 15, 4]],
    "review": [[0, 58, 30, 7], [3, 67, 20, 5], [28, 52, 12, 3]],
    "precursor": [[0, 72, 19, 3], [3, 81, 13, 2], [31, 57, 7, 0]],
    "closed": [[0, 46, 40, 11], [0, 60, 30, 8], [9, 62, 21, 5]],    # heavier than the nominal line
}
CURSORS = {name: np.array(values) * 1e-3 for name, values in CURSORS_MV.items()}


# EARLIER RULES

def microvolts(volts):
    return np.rint(np.asarray(volts) * 1e6).astype(int)


def peak_swing(table):
    return int(table.max() - table.min())


# Lexicographic key as first specified, with the swing rule left open
def plan_key(cursors, swing):
    floor = microvolts(0.15 * solver.channel_swing(cursors))
    base = microvolts(solver.openings(solver.two_level_table(), cursors)[1])

    def key(table):
        early, centre, late = microvolts(solver.openings(table, cursors))
        if centre < base:
            return None
        return (min(early, late, floor), centre, -swing(table))
    return key


# Worst opening over all three phases, ties to the smaller swing
def review_rule_key(cursors):
    def key(table):
        return (microvolts(solver.openings(table, cursors).min()), -solver.table_swing(table))
    return key


# Single entries from the two-level table only
def coordinate_search(key):
    table = solver.two_level_table()
    best = key(table)
    for sweep in range(1, solver.MAX_SWEEPS + 1):
        changed = False
        for entry in range(solver.FREE):
            for level in range(solver.CODES):
                free = table[:solver.FREE].copy()
                free[entry] = level
                trial = solver.symmetric_table(free)
                trial_key = key(trial)
                if trial_key is not None and trial_key > best:
                    best, table, changed = trial_key, trial, True
        if not changed:
            break
    return table, sweep


# TABLE INDEX

@pytest.mark.parametrize("tap, moved", [
    (-1, [88, 89, 90, 91, 92, 93, 94, 95]),
    (0, [44, 45, 46, 47, 108, 109, 110, 111]),
    (1, [22, 23, 54, 55, 86, 87, 118, 119]),
    (2, [11, 27, 43, 59, 75, 91, 107, 123]),
])
def test_one_entry_moves_its_patterns(tap, moved):
    cursors = np.zeros((3, 4))
    cursors[:, tap + 1] = [0.01, 0.02, 0.03]
    table = solver.two_level_table()
    changed = table.copy()
    changed[solver.table_index(1, 0, 1, 1)] += 3

    step = solver.samples(changed, cursors) - solver.samples(table, cursors)
    assert np.flatnonzero(step[1]).tolist() == moved
    assert step[:, moved] == pytest.approx(np.repeat([[0.03], [0.06], [0.09]], 8, axis=1))


def test_patterns_match_a_bit_stream():
    rng = np.random.default_rng(7)
    table = rng.integers(0, 8, 16)
    cursors = CURSORS["heavy"]
    bits = rng.integers(0, 2, 300)
    drive = {m: table[8 * bits[m + 1] + 4 * bits[m] + 2 * bits[m - 1] + bits[m - 2]]
             for m in range(2, len(bits) - 1)}
    signal = solver.samples(table, cursors)

    for n in range(5, len(bits) - 2):
        pattern = int("".join(str(bit) for bit in bits[n + 2:n - 5:-1]), 2)
        expected = sum(cursors[:, tap + 1] * drive[n - tap] for tap in (-1, 0, 1, 2))
        assert signal[:, pattern] == pytest.approx(expected)


# EYE

def test_two_level_eye_levels():
    one, zero = solver.eye_levels(solver.two_level_table(), CURSORS["typical"])
    assert one == pytest.approx([0.490, 0.560, 0.518])
    assert zero == pytest.approx([0.210, 0.140, 0.182])
    assert solver.openings(solver.two_level_table(), CURSORS["typical"]) == pytest.approx([0.280, 0.420, 0.336])


def test_no_isi_keeps_two_level_drive():
    cursors = np.zeros((3, 4))
    cursors[:, 1] = [0.09, 0.1, 0.08]
    result = solver.solve(cursors)
    assert result.table.tolist() == solver.two_level_table().tolist()
    assert result.openings == pytest.approx([0.63, 0.70, 0.56], abs=1e-12)
    assert result.floor == pytest.approx(0.105)
    assert solver.channel_swing(cursors) == pytest.approx(0.7)


def test_start_tables():
    assert solver.two_level_table().tolist() == [0, 0, 0, 0, 7, 7, 7, 7] * 2
    assert solver.deemphasis_table(1).tolist() == [1, 1, 0, 0, 7, 7, 6, 6] * 2
    assert solver.table_swing(solver.deemphasis_table(2)) == 40


# KNOWN BEST TABLE

def test_review_cursors_give_known_table():
    result = solver.solve(CURSORS["review"])
    assert result.table.tolist() == [1, 2, 0, 0, 7, 7, 6, 6, 1, 1, 0, 0, 7, 7, 5, 6]
    assert result.openings == pytest.approx([0.207, 0.313, 0.087])
    assert solver.table_swing(result.table) == 46
    assert result.floor == pytest.approx(0.15 * 7 * 0.095)


# REVIEW FINDING R2

@pytest.mark.parametrize("name, two_level, shrunk, solved", [
    ("heavy", [133, 280, 168], [133, 184, 156], [193, 322, 204]),
    ("review", [147, 273, 63], [95, 95, 81], [207, 313, 87]),
])
def test_review_rule_shrinks_centre_and_solver_does_not(name, two_level, shrunk, solved):
    cursors = CURSORS[name]
    assert solver.openings(solver.two_level_table(), cursors) == pytest.approx(np.array(two_level) * 1e-3)

    table, _ = coordinate_search(review_rule_key(cursors))
    assert solver.openings(table, cursors) == pytest.approx(np.array(shrunk) * 1e-3)
    assert solver.solve(cursors).openings == pytest.approx(np.array(solved) * 1e-3)


@pytest.mark.parametrize("name", CURSORS)
def test_centre_never_below_two_level(name):
    cursors = CURSORS[name]
    result = solver.solve(cursors)
    assert np.array_equal(result.table[::-1], 7 - result.table)
    assert result.openings[1] >= solver.openings(solver.two_level_table(), cursors)[1] - 1e-9


# STALL OF THE SINGLE-ENTRY SEARCH

@pytest.mark.parametrize("name", CURSORS)
def test_plan_search_stalls_on_two_level(name):
    cursors = CURSORS[name]
    table, sweeps = coordinate_search(plan_key(cursors, peak_swing))
    assert table.tolist() == solver.two_level_table().tolist()
    assert sweeps == 1
    assert solver.solve(cursors).key > solver.table_key(solver.two_level_table(), cursors)


@pytest.mark.parametrize("name, stalled, solved", [
    ("late", (102900, 328000), (102900, 364000)),
    ("precursor", (103950, 445000), (103950, 461000)),
    ("closed", (77000, 186000), (97000, 214000)),
])
def test_sum_swing_alone_stops_short(name, stalled, solved):
    cursors = CURSORS[name]
    key = plan_key(cursors, solver.table_swing)
    table, _ = coordinate_search(key)
    assert key(table)[:2] == stalled
    assert key(solver.solve(cursors).table)[:2] == solved


def test_deemphasis_starts_reach_closed_eye():
    cursors = CURSORS["closed"]
    assert solver.solve(cursors, starts=[solver.two_level_table()]).key == (75000, 234000, -40)
    assert solver.solve(cursors).key == (97000, 214000, -38)


# EXHAUSTIVE SEARCH

@pytest.mark.parametrize("name", CURSORS)
def test_solver_reaches_exhaustive_optimum(name):
    cursors = CURSORS[name]
    best = solver.exhaustive_search(cursors)
    assert best.key[:2] > solver.table_key(solver.two_level_table(), cursors)[:2]
    assert solver.solve(cursors).key == best.key


def test_exhaustive_beats_random_tables():
    cursors = CURSORS["heavy"]
    best = solver.exhaustive_search(cursors)
    assert solver.table_key(best.table, cursors) == best.key

    key = plan_key(cursors, solver.table_swing)
    rng = np.random.default_rng(3)
    for free in rng.integers(0, 8, (500, 8)):
        trial_key = key(solver.symmetric_table(free))
        assert trial_key is None or trial_key <= best.key


# BAD INPUT

@pytest.mark.parametrize("cursors, message", [
    (np.zeros((4, 3)), "shape"),
    (np.zeros((3, 4, 1)), "shape"),
    (np.zeros(12), "shape"),
    (np.where(np.eye(3, 4) > 0, np.nan, 0.05), "finite"),
    (np.where(np.eye(3, 4) > 0, np.inf, 0.05), "finite"),
    (np.zeros((3, 4)), "swing"),
])
def test_bad_cursors_raise(cursors, message):
    with pytest.raises(ValueError, match=message):
        solver.solve(cursors)


@pytest.mark.parametrize("table", [
    np.zeros(15, int),
    np.full(16, 8),
    np.full(16, -1),
    np.full(16, 3.5),
])
def test_bad_table_raises(table):
    with pytest.raises(ValueError):
        solver.openings(table, CURSORS["typical"])


@pytest.mark.parametrize("floor_fraction", [np.nan, -0.1, 1.5])
def test_bad_floor_raises(floor_fraction):
    with pytest.raises(ValueError):
        solver.solve(CURSORS["typical"], floor_fraction)


def test_asymmetric_start_raises():
    with pytest.raises(ValueError):
        solver.solve(CURSORS["typical"], starts=[np.arange(16) // 3])
