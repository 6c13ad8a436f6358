import pytest

from scripts import logic_bench, requant_vectors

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
    assert path.read_text().splitlines() == ["3", "1 7 1 -1", "0 7 1 -3", "1 -7 -1 1"]


def test_review_sequences_hold_every_code_and_period():
    segments = dict(requant_vectors.review_segments())
    assert all(f"square {period}" in segments for period in range(2, 81))
    assert all(segments[f"dc {v:+d}"] == [v] * requant_vectors.DC_LENGTH for v in requant_vectors.CODES)
    assert set(segments["random"]) == set(requant_vectors.CODES)


def test_bad_flash_code_is_refused(tmp_path):
    with pytest.raises(ValueError):
        requant_vectors.write_vectors(tmp_path / "vectors.txt", [("even", [7, 4])])
