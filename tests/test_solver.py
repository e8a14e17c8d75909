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

# Made-up code levels in eighths of a VREF step, rails at -15.9 and 142.9 steps
# as at ss. Codes 6 and 7 sit 40 to 53 eighths (19 to 26 mV) above the sum of
# their bit pulses, and code 3 and 5 a little above theirs.
LEVELS = {
    "ss": [-127, 46, 220, 398, 560, 745, 947, 1133],
    "ss_wide": [-131, 38, 214, 389, 556, 742, 951, 1139],
}

# Made-up cursors in VREF steps for a code-5 pulse on code 3 (about 45 steps)
CURSOR_STEPS = {
    "typical": [[0, 30, 10, 2], [1, 35, 6, 1], [4, 32, 6, 2]],
    "heavy": [[0, 25, 13, 4], [1, 30, 9, 3], [5, 27, 8, 3]],
    "review": [[0, 25, 13, 3], [1, 29, 9, 2], [12, 23, 5, 1]],
    "closed": [[0, 20, 17, 5], [0, 26, 13, 3], [4, 27, 9, 2]],
}
LEVEL_CASES = {f"{cursor}/{level}": (cursor, level) for cursor in CURSOR_STEPS for level in LEVELS}


def level_inputs(name):
    cursor, level = LEVEL_CASES[name]
    return solver.inputs(CURSOR_STEPS[cursor], LEVELS[level])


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


# Opening straight from its definition: lowest one less highest zero over all 128 patterns
def brute_openings(table, pin):
    levels = pin.levels[solver.check_table(table)[solver.pattern_indices()]]
    signal = np.einsum("fk,qk->fq", pin.cursors, levels)
    ones = solver.patterns()[:, 2] == 1
    return signal[:, ones].min(axis=1) - signal[:, ~ones].max(axis=1)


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
    assert result.floor == pytest.approx(0.103906)
    assert solver.channel_swing(cursors) == pytest.approx(0.7)


def test_start_tables():
    assert solver.two_level_table().tolist() == [0, 0, 0, 0, 7, 7, 7, 7] * 2
    assert solver.deemphasis_table(1).tolist() == [1, 1, 0, 0, 7, 7, 6, 6] * 2
    assert solver.table_swing(solver.deemphasis_table(2)) == 40


# INTEGER OPENINGS ON MEASURED LEVELS

def test_main_cursor_alone_spans_the_levels_in_use():
    levels = LEVELS["ss"]
    pin = solver.inputs([[0, 5, 0, 0], [0, 7, 0, 0], [0, 3, 0, 0]], levels, floor_num=64)
    assert solver.level_openings(solver.two_level_table(), pin).tolist() == [5 * 1260, 7 * 1260, 3 * 1260]

    # Ones at code 6 and zeros at code 1 with de-emphasis 1
    assert solver.level_openings(solver.deemphasis_table(1), pin).tolist() == [5 * 901, 7 * 901, 3 * 901]
    assert solver.base_opening(pin) == 7 * 1260
    assert solver.table_key(solver.two_level_table(), pin) == (64 * 7 * 1260 >> 8, 7 * 1260, -56)


def test_mirror_side_uses_the_far_levels():
    # Only code 6 moved up: the one side at code 6 rises, the zero side at code 1 is unchanged
    levels = np.array(solver.LINEAR_LEVELS) * 100
    raised = levels.copy()
    raised[6] += 30
    pin = solver.inputs([[0, 1, 0, 0]] * 3, levels)
    moved = solver.inputs([[0, 1, 0, 0]] * 3, raised)
    table = solver.deemphasis_table(1)
    assert solver.level_openings(table, pin).tolist() == [500] * 3
    assert solver.level_openings(table, moved).tolist() == [530] * 3


@pytest.mark.parametrize("name", LEVEL_CASES)
def test_openings_match_all_patterns(name):
    pin = level_inputs(name)
    rng = np.random.default_rng(11)
    for free in rng.integers(0, 8, (20, 8)):
        table = solver.symmetric_table(free)
        assert solver.level_openings(table, pin).tolist() == brute_openings(table, pin).tolist()


def test_linear_levels_give_volts_keys():
    pin = solver.from_volts(CURSORS["heavy"])
    assert pin.levels.tolist() == list(range(8))
    assert pin.cursors[1].tolist() == [3000, 70000, 21000, 6000]
    assert solver.search(pin).key == solver.solve(CURSORS["heavy"]).key
    assert solver.level_openings(solver.two_level_table(), pin).tolist() == [133000, 280000, 168000]


def test_floor_rounds_down():
    pin = solver.inputs([[0, 1, 0, 0], [0, -3, 0, 0], [0, 1, 0, 0]], solver.LINEAR_LEVELS, floor_num=38)
    # centre swing -21, floor -21 * 38 / 256 = -3.12 rounds down to -4
    assert solver.table_key(solver.two_level_table(), pin)[:2] == (-4, -21)
    assert solver._Scorer(pin).floor == -4
    assert solver._Scorer(solver.inputs([[0, 1, 0, 0]] * 3, solver.LINEAR_LEVELS, 38)).floor == 1


# KNOWN BEST TABLE

def test_review_cursors_give_known_table():
    result = solver.solve(CURSORS["review"])
    assert result.table.tolist() == [1, 2, 0, 0, 7, 7, 6, 6, 1, 1, 0, 0, 7, 7, 5, 6]
    assert result.openings == pytest.approx([0.207, 0.313, 0.087])
    assert solver.table_swing(result.table) == 46
    assert result.floor == pytest.approx(0.098710)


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


@pytest.mark.parametrize("name", LEVEL_CASES)
def test_centre_never_below_two_level_on_levels(name):
    pin = level_inputs(name)
    result = solver.search(pin)
    assert result.openings[1] >= solver.base_opening(pin)
    assert result.key == solver.table_key(result.table, pin)


# STALL OF THE SINGLE-ENTRY SEARCH

@pytest.mark.parametrize("name", CURSORS)
def test_plan_search_stalls_on_two_level(name):
    cursors = CURSORS[name]
    table, sweeps = coordinate_search(plan_key(cursors, peak_swing))
    assert table.tolist() == solver.two_level_table().tolist()
    assert sweeps == 1
    assert solver.solve(cursors).key > solver.table_key(solver.two_level_table(), solver.from_volts(cursors))


@pytest.mark.parametrize("name, stalled, solved", [
    ("late", (102900, 328000), (102900, 364000)),
    ("precursor", (103950, 445000), (103000, 461000)),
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


# UNEQUAL CODE LEVELS

@pytest.mark.parametrize("cursor, levels, linear_pick, solved, key", [
    ("closed", "ss", [2, 2, 0, 0, 7, 7, 5, 5], [1, 1, 0, 0, 6, 7, 4, 4], (7855, 16812, -38)),
    ("heavy", "ss", [1, 2, 0, 0, 7, 7, 6, 6], [1, 1, 0, 0, 7, 7, 6, 6], (8042, 24651, -48)),
])
def test_linear_levels_pick_a_worse_table(cursor, levels, linear_pick, solved, key):
    pin = solver.inputs(CURSOR_STEPS[cursor], LEVELS[levels])
    shortcut = solver.search(solver.inputs(CURSOR_STEPS[cursor]))
    result = solver.search(pin)
    assert shortcut.table[:8].tolist() == linear_pick
    assert result.table[:8].tolist() == solved
    assert result.key == key
    assert solver.table_key(shortcut.table, pin) < result.key


def test_same_cursors_on_linear_levels_agree_with_volts():
    # Cursors in mV per code on levels 0..7 scale every key by 1000 from microvolts
    for name, values in CURSORS_MV.items():
        pin = solver.inputs(values)
        assert solver.search(pin).table.tolist() == solver.solve(CURSORS[name]).table.tolist(), name


def test_warm_start_from_solution_stays():
    pin = level_inputs("review/ss")
    result = solver.search(pin)
    warm = solver.search(pin, starts=[result.table])
    assert warm.table.tolist() == result.table.tolist()
    assert warm.sweeps == 1


def test_warm_start_below_base_falls_back_to_two_level():
    # A flat table has no opening and no neighbour reaches the two-level centre
    pin = solver.inputs([[0, 30, 0, 0]] * 3)
    flat = np.full(16, 3)
    flat[8:] = 4
    result = solver.search(pin, starts=[flat])
    assert result.start == -1
    assert result.table.tolist() == solver.two_level_table().tolist()


# EXHAUSTIVE SEARCH

@pytest.mark.parametrize("name", CURSORS)
def test_solver_reaches_exhaustive_optimum(name):
    pin = solver.from_volts(CURSORS[name])
    best = solver.exhaustive_search(pin)
    assert best.key[:2] > solver.table_key(solver.two_level_table(), pin)[:2]
    assert solver.search(pin).key == best.key


@pytest.mark.parametrize("name", ["heavy/ss", "closed/ss_wide"])
def test_exhaustive_on_levels_bounds_the_search(name):
    pin = level_inputs(name)
    best = solver.exhaustive_search(pin)
    assert solver.table_key(best.table, pin) == best.key
    assert best.key >= solver.search(pin).key

    rng = np.random.default_rng(5)
    for free in rng.integers(0, 8, (300, 8)):
        key = solver.table_key(solver.symmetric_table(free), pin)
        assert key[1] < solver.base_opening(pin) or key <= best.key


def test_exhaustive_beats_random_tables():
    pin = solver.from_volts(CURSORS["heavy"])
    best = solver.exhaustive_search(pin)
    assert solver.table_key(best.table, pin) == best.key

    key = plan_key(CURSORS["heavy"], solver.table_swing)
    rng = np.random.default_rng(3)
    for free in rng.integers(0, 8, (500, 8)):
        trial_key = key(solver.symmetric_table(free))
        assert trial_key is None or trial_key <= best.key


# PORT WORDS

def test_port_fields_pack_signed_fields():
    cursors = np.zeros((3, 4), int)
    cursors[0, 0], cursors[2, 3] = -1, 127
    fields = solver.port_fields(solver.inputs(cursors, [-2048, 1, 2, 3, 4, 5, 6, 2047], 200))
    assert fields["cursors"] == 0xFF | 127 << 88
    assert fields["levels"] & 0xFFF == 0x800
    assert fields["levels"] >> 84 == 0x7FF
    assert (fields["levels"] >> 12) & 0xFFF == 1
    assert fields["floor_num"] == 200


@pytest.mark.parametrize("cursors, levels", [
    ([[0, 128, 0, 0]] * 3, solver.LINEAR_LEVELS),
    ([[0, -129, 0, 0]] * 3, solver.LINEAR_LEVELS),
    ([[0, 50, 0, 0]] * 3, [0, 1, 2, 3, 4, 5, 6, 2048]),
])
def test_port_fields_refuse_wide_values(cursors, levels):
    with pytest.raises(ValueError, match="signed"):
        solver.port_fields(solver.inputs(cursors, levels))


def test_table_word_round_trip():
    table = solver.deemphasis_table(2)
    assert solver.table_word(table) == 2 | 2 << 3 | 7 << 12 | 7 << 15 | 5 << 18 | 5 << 21
    assert solver.table_from_word(solver.table_word(table)).tolist() == table.tolist()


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


@pytest.mark.parametrize("floor_num", [np.nan, -1, 256, 3.5])
def test_bad_floor_raises(floor_num):
    with pytest.raises(ValueError):
        solver.solve(CURSORS["typical"], floor_num)


@pytest.mark.parametrize("cursors, levels, message", [
    ([[0, 1.5, 0, 0]] * 3, solver.LINEAR_LEVELS, "integers"),
    ([[0, 1, 0, 0]] * 3, [0, 1, 2, 3, 4, 5, 6], "shape"),
    ([[0, 1, 0, 0]] * 3, [0, 1, 2, 3, 4, 5, 6, np.nan], "integers"),
])
def test_bad_integer_inputs_raise(cursors, levels, message):
    with pytest.raises(ValueError, match=message):
        solver.inputs(cursors, levels)


def test_asymmetric_start_raises():
    with pytest.raises(ValueError):
        solver.solve(CURSORS["typical"], starts=[np.arange(16) // 3])
