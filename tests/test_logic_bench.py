import pytest

from model.requantizer import CHOP_SEED, Requantizer, chop_step
from scripts import logic_bench, logic_reset, requant_vectors

LOG = """FAIL cycle 20: outer p/z/n 100, want d 0 at v 3
cycles {cycles} (292400 from the model's vectors, 9707600 seeded from 1), peak |A| 8, peak |B| 22, peak |c| 15 half units
failures = {failures}
- requant_bench.sv:262: Verilog $finish
"""


# BENCH LOG

def test_failures_of_a_full_run():
    assert logic_bench.bench_failures(LOG.format(cycles=10_000_000, failures=0)) == 0
    assert logic_bench.bench_failures(LOG.format(cycles=10_000_000, failures=653979)) == 653979


def test_short_run_fails():
    with pytest.raises(ValueError):
        logic_bench.bench_failures(LOG.format(cycles=9_999_999, failures=0))


def test_log_without_counts_fails():
    with pytest.raises(ValueError):
        logic_bench.bench_failures("")
    with pytest.raises(ValueError):
        logic_bench.bench_failures(LOG.format(cycles=10_000_000, failures="x"))


# VECTORS

def test_square_waves_start_high():
    assert requant_vectors.square(4, repeats=2) == [7, 7, -7, -7, 7, 7, -7, -7]
    assert requant_vectors.square(3, repeats=1) == [7, -7, -7]


def test_vector_file_from_reset(tmp_path):
    path = tmp_path / "vectors.txt"
    count = requant_vectors.write_vectors(path, [("dc", [7, 7]), ("negative", [-7])])
    assert count == 3
    assert path.read_text().splitlines() == ["3", "1 7 1 -1 7", "0 7 1 -3 32", "1 -7 -1 1 7"]


def test_review_sequences_hold_every_code_and_period():
    segments = dict(requant_vectors.review_segments())
    assert all(f"square {period}" in segments for period in range(2, 81))
    assert all(segments[f"dc {v:+d}"] == [v] * requant_vectors.DC_LENGTH for v in requant_vectors.CODES)
    assert set(segments["random"]) == set(requant_vectors.CODES)


def test_bad_flash_code_is_refused(tmp_path):
    with pytest.raises(ValueError):
        requant_vectors.write_vectors(tmp_path / "vectors.txt", [("even", [7, 4])])


# CHOP SEQUENCE

def chop_bits(words):
    return [(word >> j) & 1 for word in words for j in range(7)]


def test_first_chop_words_from_the_seed():
    lfsr, words = CHOP_SEED, []
    for _ in range(4):
        lfsr, word = chop_step(lfsr)
        words.append(word)
    assert words == [0b0000111, 0b0100000, 0b1001111, 0b1100101]


def test_chop_bits_follow_the_prbs31_recurrence():
    seed = [(CHOP_SEED >> (30 - k)) & 1 for k in range(31)]
    lfsr, words = CHOP_SEED, []
    for _ in range(1000):
        lfsr, word = chop_step(lfsr)
        words.append(word)
    bits = seed + chop_bits(words)
    assert all(bits[k] == bits[k - 31] ^ bits[k - 28] for k in range(31, len(bits)))
    assert 0.45 < sum(bits[31:]) / 7000 < 0.55


def test_twin_chop_words_and_reset():
    requantizer = Requantizer()
    assert (requantizer.chop, requantizer.chop_applied) == (0, 0)
    requantizer.step(1)
    assert (requantizer.chop_applied, requantizer.chop) == (0, 0b0000111)
    requantizer.step(-1)
    assert (requantizer.chop_applied, requantizer.chop) == (0b0000111, 0b0100000)
    requantizer.reset()
    requantizer.step(7)
    assert (requantizer.chop_applied, requantizer.chop) == (0, 0b0000111)


def test_reset_test_reads_the_twin_words():
    lines = logic_reset.chop_words().splitlines()
    assert len(lines) == logic_reset.CHOP_WORDS
    assert lines[:3] == ["0000111", "0100000", "1001111"]
