import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from desmo import lane, measure

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "datapath"
MODULES = ("prbs", "dbi_enc", "ramdac", "gear84")

TABLE_A = [1, 0, 2, 1, 7, 6, 6, 5]
TABLE_B = [1, 0, 3, 2, 6, 4, 7, 5]
CHANGE_WORD = 13
RAMDAC_WORDS = 32


# BUILD AND RUN
def compile_bench(bench, modules):
    BUILD.mkdir(parents=True, exist_ok=True)
    binary = BUILD / f"{bench}.vvp"
    sources = [BENCHES / f"datapath_{bench}_tb.sv"] + [RTL / f"{module}.sv" for module in modules]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return binary


def run_bench(binary, *plusargs):
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise RuntimeError(f"{binary.name} failed:\n{result.stdout}{result.stderr}")
    return figures(result.stdout)


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\S+) = (-?\d+)$", text, re.M)}


def write_lines(name, lines):
    path = BUILD / name
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


# PRBS
LINE_WORDS = 360
LINE_SEED = 0x15
FLIP_LATENCY = 5
FLIP_START = 196
FLIP_SPACING = 5
STUCK_E = (306, 8)                        # first word, words: slicer E's decisions forced to 0
STUCK_O = (324, 8)                        # the same with slicer O's decisions forced to 1


def prbs_files(garble=None):
    BUILD.mkdir(parents=True, exist_ok=True)
    paths = []
    for label, seed in (("a", 0x7F), ("b", LINE_SEED)):
        bits = measure.prbs7(seed, 320)
        if garble == label:
            bits[83] ^= 1
        suffix = "_garbled" if garble == label else ""
        paths.append(write_lines(f"prbs_{label}{suffix}.mem", bits))
    return paths


class Line:
    """Latency and flips of each word of the checker's line, and the decisions they give."""

    def __init__(self):
        self.bits = measure.prbs7(LINE_SEED, 8 * LINE_WORDS)
        self.latency = np.zeros(LINE_WORDS, dtype=int)
        self.flip = np.zeros((LINE_WORDS, 8), dtype=int)
        self.flips = []                   # stream indices of single flipped decisions
        self.stuck = []                   # (first word, words, slicer)

    def decisions(self):
        """decisions[c, j] as the checker sees them, -1 where the line has no bit yet."""
        ui = 8 * np.arange(LINE_WORDS)[:, None] + np.arange(8) - self.latency[:, None]
        seen = np.where(ui >= 0, self.bits[np.clip(ui, 0, None)], -1)
        return np.where(seen >= 0, seen ^ self.flip, -1)

    def zero_run(self, word, slicer):
        """The slicer's seven latest decisions up to the end of the word are all 0."""
        stream = self.decisions().reshape(-1)
        last = 8 * word + 6 + slicer
        return last >= 12 and all(stream[last - 2 * k] == 0 for k in range(7))


def line_schedule():
    line = Line()

    # every latency from 0 to 31 UI, six words each
    sweep = 32 * 6
    line.latency[:sweep] = np.arange(sweep) // 6
    line.latency[sweep:] = FLIP_LATENCY

    # one flip of a 0 and one of a 1 at every slot, then an even and an odd one in one word
    wanted = [(slot, value) for slot in range(8) for value in (0, 1)]
    word = FLIP_START
    while wanted:
        for slot, value in wanted:
            if line.decisions()[word, slot] != value:
                continue
            line.flip[word, slot] = 1
            if any(line.zero_run(w, s) for w in range(word - 1, word + 4) for s in (0, 1)):
                line.flip[word, slot] = 0
                continue
            line.flips.append(8 * word + slot)
            wanted.remove((slot, value))
            break
        word += FLIP_SPACING
    line.flip[word, 2] = line.flip[word, 3] = 1
    line.flips += [8 * word + 2, 8 * word + 3]
    assert word + FLIP_SPACING <= STUCK_E[0]

    # a slicer stuck at 0 and one stuck at 1
    decisions = line.decisions()
    first, count = STUCK_E
    line.flip[first:first + count, 0::2] = decisions[first:first + count, 0::2]
    first, count = STUCK_O
    line.flip[first:first + count, 1::2] = 1 - decisions[first:first + count, 1::2]
    line.stuck = [(*STUCK_E, 0), (*STUCK_O, 1)]
    return line


def expected_flags(line, swap_slicers=False):
    """Known flags per word and slicer (1 or 0), None where the word is not compared.

    A word is compared when its window of 22 decisions lies on one latency and on bits
    the line has sent. A flipped decision m fails the checks m, m + 12 and m + 14 of its
    own slicer, and a stuck slicer fails from its third word to its last.
    """
    expected = [[None, None] for _ in range(LINE_WORDS)]
    for word in range(2, LINE_WORDS):
        if len(set(line.latency[word - 2:word + 1])) == 1 and 8 * word - 14 - line.latency[word] >= 0:
            expected[word] = [0, 0]
    for m in line.flips:
        slicer = (m % 2) ^ swap_slicers
        for check in (m, m + 12, m + 14):
            if expected[check // 8][slicer] is not None:
                expected[check // 8][slicer] = 1
    for first, count, slicer in line.stuck:
        for word in range(first, first + count + 2):
            expected[word][slicer] = 1 if first + 2 <= word < first + count else None
    return expected


def mismatches(flags, expected, words=LINE_WORDS):
    return sum(1 for word, pair in enumerate(expected[:words]) for slicer in (0, 1)
               if pair[slicer] is not None and (flags[word] >> slicer) & 1 != pair[slicer])


def write_line(line, drop=None):
    files = {"latency": write_lines("prbs_latency.mem", (f"{value:02x}" for value in line.latency)),
             "flip": write_lines("prbs_flip.mem",
                                 (f"{sum(int(b) << j for j, b in enumerate(row)):02x}" for row in line.flip))}
    if drop:
        files[drop] = BUILD / "missing.mem"
    return [f"+{name}={path}" for name, path in files.items()]


def run_prbs(garble=None, drop=None):
    expected_a, expected_b = prbs_files(garble)
    return run_bench(compile_bench("prbs", ["prbs"]), f"+expected_a={expected_a}",
                     f"+expected_b={expected_b}", *write_line(line_schedule(), drop))


def flags_of(result):
    flags = [result.get(f"datapath.prbs.flags.{word}") for word in range(LINE_WORDS)]
    if None in flags:
        raise RuntimeError("the PRBS bench printed no flags for some words")
    return flags


@pytest.fixture(scope="module")
def prbs_run():
    return run_prbs()


def test_prbs_generator_matches_reference_for_two_seeds(prbs_run):
    # 40 words and the cycle in which generator_a pauses
    assert prbs_run["datapath.prbs.words"] == 41
    assert prbs_run["datapath.prbs.failures"] == 0


def test_prbs_bench_sees_one_wrong_bit():
    assert run_prbs(garble="b")["datapath.prbs.failures"] == 1


def test_prbs_checker_is_clean_at_every_latency(prbs_run):
    line = line_schedule()
    flags = flags_of(prbs_run)
    expected = expected_flags(line)
    clean = [word for word in range(32 * 6) if expected[word] == [0, 0]]
    assert sorted(set(line.latency[clean])) == list(range(32))
    assert len(clean) >= 32 * 3
    assert [flags[word] for word in clean] == [0] * len(clean)
    assert prbs_run["datapath.prbs.unknown_flags"] == 0


def test_prbs_checker_flags_three_checks_of_a_flip_on_its_own_slicer(prbs_run):
    line = line_schedule()
    flags = flags_of(prbs_run)
    expected = expected_flags(line)
    assert len(line.flips) == 18
    assert sum(1 for pair in expected if pair == [1, 0]) >= 10
    assert mismatches(flags, expected, STUCK_E[0]) == 0
    assert mismatches(flags, expected_flags(line, swap_slicers=True), STUCK_E[0]) > 0


def test_prbs_checker_flags_a_stuck_slicer(prbs_run):
    flags = flags_of(prbs_run)
    for (first, count), slicer in ((STUCK_E, 0), (STUCK_O, 1)):
        assert [(flags[word] >> slicer) & 1 for word in range(first + 2, first + count)] == [1] * (count - 2)
        assert [(flags[word] >> (1 - slicer)) & 1 for word in range(first - 2, first + count + 4)] == [0] * (count + 6)


def test_prbs_missing_input_fails():
    expected_a, _ = prbs_files()
    with pytest.raises(RuntimeError):
        run_bench(compile_bench("prbs", ["prbs"]), f"+expected_a={expected_a}",
                  f"+expected_b={BUILD / 'missing.mem'}", *write_line(line_schedule()))
    with pytest.raises(RuntimeError):
        run_prbs(drop="flip")


# DBI
def test_dbi_inverts_five_ones_and_passes_four():
    result = run_bench(compile_bench("dbi", ["dbi_enc"]))
    assert result["datapath.dbi.inverted_uis"] == 4
    assert result["datapath.dbi.failures"] == 0


# RAMDAC
def full_table(free):
    table = list(free) + [0] * 8
    for entry, code in enumerate(free):
        table[15 - entry] = 7 - code
    return np.array(table)


def packed(free):
    return sum(code << (3 * entry) for entry, code in enumerate(free))


def ramdac_codes(bits, change_word):
    old = lane.table_codes(full_table(TABLE_A), bits)
    new = lane.table_codes(full_table(TABLE_B), bits)
    return np.concatenate((old[:8 * change_word], new[8 * change_word:]))


def run_ramdac(codes, name, drop=None):
    bits = measure.prbs7(0x7F, 8 * RAMDAC_WORDS)
    BUILD.mkdir(parents=True, exist_ok=True)
    words = write_lines("ramdac_words.mem",
                        (f"{sum(int(b) << ui for ui, b in enumerate(word)):02x}"
                         for word in bits.reshape(-1, 8)))
    expected = write_lines(name, (f"{sum(int(c) << (3 * ui) for ui, c in enumerate(word)):06x}"
                                  for word in codes.reshape(-1, 8)))
    if drop == "words":
        words = BUILD / "missing.mem"
    return run_bench(compile_bench("ramdac", ["gear84", "ramdac"]), f"+words={words}",
                     f"+expected={expected}", f"+table_a={packed(TABLE_A):06x}",
                     f"+table_b={packed(TABLE_B):06x}", f"+change={CHANGE_WORD}")


def test_ramdac_matches_lane_table_codes_across_a_table_change():
    bits = measure.prbs7(0x7F, 8 * RAMDAC_WORDS)
    result = run_ramdac(ramdac_codes(bits, CHANGE_WORD), "ramdac_expected.mem")
    assert result["datapath.ramdac.halves"] == 2 * RAMDAC_WORDS
    assert result["datapath.ramdac.failures"] == 0
    assert result["datapath.ramdac.user_failures"] == 0
    assert result["datapath.ramdac.swaps"] == 1
    assert result["datapath.ramdac.swap_word"] == CHANGE_WORD
    assert result["datapath.ramdac.second_half_swaps"] == 0
    assert result["datapath.ramdac.unknown"] == 0


def test_ramdac_sends_direct_codes_from_a_word_edge():
    bits = measure.prbs7(0x7F, 8 * RAMDAC_WORDS)
    assert run_ramdac(ramdac_codes(bits, CHANGE_WORD), "ramdac_expected.mem")["datapath.ramdac.direct_failures"] == 0


def test_ramdac_table_change_one_word_late_is_seen():
    bits = measure.prbs7(0x7F, 8 * RAMDAC_WORDS)
    codes = ramdac_codes(bits, CHANGE_WORD + 1)
    differing = np.any((codes != ramdac_codes(bits, CHANGE_WORD)).reshape(-1, 4), axis=1).sum()
    assert differing > 0
    assert run_ramdac(codes, "ramdac_late.mem")["datapath.ramdac.failures"] == differing


def test_ramdac_bench_sees_one_wrong_code():
    bits = measure.prbs7(0x7F, 8 * RAMDAC_WORDS)
    codes = ramdac_codes(bits, CHANGE_WORD)
    codes[8 * 20 + 7] ^= 4
    assert run_ramdac(codes, "ramdac_garbled.mem")["datapath.ramdac.failures"] == 1


def test_ramdac_missing_input_fails():
    bits = measure.prbs7(0x7F, 8 * RAMDAC_WORDS)
    with pytest.raises(RuntimeError):
        run_ramdac(ramdac_codes(bits, CHANGE_WORD), "ramdac_expected.mem", drop="words")


# GEAR
def test_gear84_sends_first_half_first():
    result = run_bench(compile_bench("gear84", ["gear84"]))
    assert result["datapath.gear84.halves"] == 48
    assert result["datapath.gear84.first_halves"] == 24
    assert result["datapath.gear84.failures"] == 0


def test_gear84_bench_sees_swapped_halves():
    result = run_bench(compile_bench("gear84", ["gear84"]), "+second_first")
    assert result["datapath.gear84.failures"] >= 48


# LINT AND FRONT ENDS
@pytest.mark.parametrize("module", MODULES)
def test_verilator_lint_is_clean(module):
    result = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL / f"{module}.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr


@pytest.mark.parametrize("module", MODULES)
def test_yosys_slang_reads(module):
    result = subprocess.run(["yosys", "-q", "-p", f"read_slang {RTL / f'{module}.sv'}; hierarchy -top {module}"],
                            capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout + result.stderr
