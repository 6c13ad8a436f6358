import math
from pathlib import Path

import numpy as np
import pytest

from model import characterize
from scripts import model_monte_carlo as mc
from scripts.model_records import dynamic_range, overload_level

CASES = Path(__file__).parent / "cases"
PARAMS = CASES / "model_monte_carlo_tt.params"
LEVELS = [-20, -10, -3, -1, 0]


def test_overload_is_the_first_level_past_the_peak_that_drops_six_db():
    assert overload_level(LEVELS, [50, 60, 66, 64, 55]) == 0
    assert overload_level(LEVELS, [50, 60, 66, 55, 64]) == -1


def test_overload_not_reached():
    assert overload_level(LEVELS, [50, 60, 66, 64, 61]) is None


def test_overload_counts_a_failed_run():
    assert overload_level(LEVELS, [50, 60, 66, math.nan, 64]) == -1


def test_overload_needs_rising_levels():
    with pytest.raises(ValueError):
        overload_level([0, -1, -3, -10, -20], [55, 64, 66, 60, 50])
    with pytest.raises(ValueError):
        overload_level(LEVELS, [50, 60])


def test_dynamic_range_from_the_low_end():
    # 1 dB of SNDR per dB of level, 10 dB at -80 dBFS: 0 dB at -90 dBFS
    assert dynamic_range([-80, -70], [10, 20]) == pytest.approx(90)
    assert dynamic_range([-80, -70], [20, 30]) == pytest.approx(100)


def test_dynamic_range_rejects_a_falling_low_end():
    with pytest.raises(ValueError):
        dynamic_range([-80, -70], [20, 10])


# MONTE CARLO STATISTICS

def test_statistics_of_32_draws_in_either_order():
    values = [60.0 + 0.5 * k for k in range(32)]
    for order in (values, values[::-1], values[1::2] + values[::2]):
        figures = mc.statistics(order)
        assert figures["worst"] == pytest.approx(60.0)
        assert figures["p12_5"] == pytest.approx(61.5)    # the 4th lowest
        assert figures["median"] == pytest.approx(67.75)


def test_statistics_take_the_lowest_as_worst():
    assert mc.statistics([80.0, 71.0, 90.0])["worst"] == pytest.approx(71.0)
    assert mc.statistics([71.0, 80.0, 90.0])["worst"] == pytest.approx(71.0)


def test_statistics_reject_empty_and_garbled_figures():
    with pytest.raises(ValueError, match="no figures"):
        mc.statistics([])
    with pytest.raises(ValueError, match="not a number"):
        mc.statistics([80.0, math.nan, 75.0])


# DRAWS AND VARIANTS

def test_draws_are_seeded():
    first = mc.unit_draws(1)
    assert first.shape == (mc.DRAWS, 7)
    assert np.array_equal(first, mc.unit_draws(1))
    assert not np.array_equal(first, mc.unit_draws(2))
    assert 0.7 < first.std() < 1.3


def test_chopped_draw_moves_the_offsets_and_static_the_thresholds():
    values = characterize.read_parameters(PARAMS)
    offsets = [0.001 * k for k in range(7)]
    chopped = mc.variant(values, "chopped", offsets, "measured")
    static = mc.variant(values, "static", offsets, "measured")
    for k in range(7):
        assert chopped[f"thr{k}"] == values[f"thr{k}"]
        assert chopped[f"off{k}"] == pytest.approx(0.001 * k)
        assert static[f"thr{k}"] == pytest.approx(values[f"thr{k}"] + 0.001 * k)
        assert static[f"off{k}"] == 0.0
    assert chopped["q_out_zp"] == values["q_out_zp"] != 0.0
    zero = mc.variant(values, "chopped", offsets, "zero")
    assert all(zero[f"q_out_{x}{y}"] == 0.0 for x in "nzp" for y in "nzp")
    with pytest.raises(ValueError):
        mc.variant(values, "trimmed", offsets, "measured")


# INPUTS

def test_sigma_from_the_command_line_or_the_flash_runs():
    assert mc.sigmas_mv(["tt", "ss_cold"], ["6"]) == {"tt": 6.0, "ss_cold": 6.0}
    assert mc.sigmas_mv(["tt", "ss_cold"], ["6", "ss_cold=12.3"]) == {"tt": 6.0, "ss_cold": 12.3}
    # offsets of t0 are 3, 0 and -3 mV, of t3 -4, 0 and 4 mV, of every other threshold equal
    assert mc.pooled_sigma_mv(CASES / "flash_mismatch") == pytest.approx(math.sqrt(25 / 7))


def test_sigma_fails_without_runs_or_on_a_garbled_value(monkeypatch):
    monkeypatch.setattr(mc, "FLASH_RUNS", CASES / "no_such_folder")
    with pytest.raises(ValueError, match="no sample logs"):
        mc.sigmas_mv(["tt"], [])
    with pytest.raises(ValueError, match="CORNER=MV"):
        mc.sigmas_mv(["tt"], ["tt=6 mV"])
    with pytest.raises(ValueError, match="positive"):
        mc.sigmas_mv(["tt"], ["tt=-6"])
    with pytest.raises(ValueError, match="resolve_ns"):
        mc.pooled_sigma_mv(CASES / "flash_mismatch_garbled")


def test_main_fails_on_a_missing_or_garbled_parameter_file(tmp_path):
    with pytest.raises(SystemExit, match="No such file"):
        mc.main([f"tt={tmp_path / 'none.params'}", "--sigma", "6", "--out", str(tmp_path)])
    garbled = tmp_path / "garbled.params"
    garbled.write_text(PARAMS.read_text().replace("off3 ", "off3 x"))
    with pytest.raises(SystemExit, match="could not convert"):
        mc.main([f"tt={garbled}", "--sigma", "6", "--out", str(tmp_path)])
    short = tmp_path / "short.params"
    short.write_text("\n".join(line for line in PARAMS.read_text().splitlines() if not line.startswith("off6")))
    with pytest.raises(SystemExit, match="missing off6"):
        mc.main([f"tt={short}", "--sigma", "6", "--out", str(tmp_path)])
    assert not list(tmp_path.glob("summary_*"))


def test_main_fails_when_a_model_run_fails(tmp_path, monkeypatch):
    def failing(*args, **kwargs):
        raise RuntimeError("model failed: the model diverged")

    monkeypatch.setattr(mc, "run", failing)
    with pytest.raises(SystemExit, match="diverged"):
        mc.main([f"tt={PARAMS}", "--sigma", "6", "--draws", "2", "--out", str(tmp_path)])
    assert not list(tmp_path.glob("summary_*"))


def test_main_writes_the_table_and_the_draws(tmp_path, monkeypatch):
    def fake_run(path, codes, amplitude_dbfs, frequency, seed):
        values = characterize.read_parameters(path)
        assert codes == mc.RECORD and amplitude_dbfs == -3.0
        assert values["off1"] != 0.0 and values["thr1"] == characterize.read_parameters(PARAMS)["thr1"]
        return {"sfdr_db": 70.0 + seed, "sndr_db": 60.0 + seed + frequency / 1e6}

    monkeypatch.setattr(mc, "run", fake_run)
    arguments = [f"tt={PARAMS}", "--sigma", "6", "--draws", "8", "--out", str(tmp_path)]
    assert mc.main(arguments) == 0
    summary = (tmp_path / "summary_chopped.txt").read_text()
    assert summary.startswith("Model Monte Carlo, chopped offsets, 8 draws a case (seed 1)")
    assert "| tt | 6.00 mV | 150 kHz | zero | 71.00 | 71.00 | 74.50 | 4 | 61.15 | 61.15 | 64.65 |" in summary
    assert "| tt | 6.00 mV | 165 kHz | measured | 71.00 |" in summary
    draws = (tmp_path / "draws_chopped.txt").read_text()
    assert len(draws.splitlines()) == 1 + 8 * 4
    mc.main(arguments)
    assert (tmp_path / "draws_chopped.txt").read_text() == draws
