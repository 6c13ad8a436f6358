import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import run_model
from scripts import dsm_metrics

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"


@pytest.fixture(scope="module")
def model():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    return run_model.MODEL


def tone(n, bin_index, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(n) / n + phase)


# SFDR

def test_sfdr_is_tone_over_largest_spur():
    record = tone(4096, 21, 1.0) + tone(4096, 63, 1e-3) + tone(4096, 40, 1e-4) + 0.2
    assert dsm_metrics.sfdr_db(record, 21, 64) == pytest.approx(60.0, abs=0.01)


def test_sfdr_takes_the_largest_spur_in_either_order():
    low_large = tone(4096, 21, 1.0) + tone(4096, 30, 1e-2) + tone(4096, 50, 1e-3)
    high_large = tone(4096, 21, 1.0) + tone(4096, 30, 1e-3) + tone(4096, 50, 1e-2)
    assert dsm_metrics.sfdr_db(low_large, 21, 64) == pytest.approx(40.0, abs=0.01)
    assert dsm_metrics.sfdr_db(high_large, 21, 64) == pytest.approx(40.0, abs=0.01)


def test_sfdr_ignores_dc_and_out_of_band():
    record = tone(4096, 21, 1.0) + tone(4096, 45, 1e-3) + tone(4096, 300, 0.5) + 0.4
    assert dsm_metrics.sfdr_db(record, 21, 64) == pytest.approx(60.0, abs=0.01)


def test_sfdr_is_negative_when_the_spur_is_larger():
    record = tone(4096, 21, 0.01) + tone(4096, 40, 1.0)
    assert dsm_metrics.sfdr_db(record, 21, 64) == pytest.approx(-40.0, abs=0.01)


def test_sfdr_rejects_bad_records():
    with pytest.raises(ValueError):
        dsm_metrics.sfdr_db(np.ones(8), 3, 10)
    with pytest.raises(ValueError):
        dsm_metrics.sfdr_db(np.r_[tone(4096, 21, 1.0)[:-1], np.nan], 21, 64)
    with pytest.raises(ValueError):
        dsm_metrics.sfdr_db(tone(4096, 21, 1.0), 70, 64)


# PARAMETER FILE

def with_value(lines, name, text):
    return [f"{name} {text}" if line.split()[:1] == [name] else line for line in lines]


def write_variant(tmp_path, edit):
    lines = NOMINAL.read_text().splitlines()
    path = tmp_path / "variant.params"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("g12 ")], "g12 is missing"),
    (lambda lines: lines + ["g13 1e-5"], "unknown parameter g13"),
    (lambda lines: lines + ["thr3 0.0"], "thr3 given twice"),
    (lambda lines: [line for line in lines if not line.startswith("off4 ")], "off4 is missing"),
    (lambda lines: lines + ["off7 0.0"], "unknown parameter off7"),
    (lambda lines: lines + ["off0 0.0"], "off0 given twice"),
    (lambda lines: with_value(lines, "off2", "3m"), "off2 is not a number"),
    (lambda lines: with_value(lines, "rz", "5.18k"), "rz is not a number"),
    (lambda lines: with_value(lines, "vg1", "0.6.1"), "vg1 is not a number"),
    (lambda lines: with_value(lines, "c1", "4.46e-12 4.46e-12"), "expected a name and a value"),
])
def test_model_refuses_a_bad_parameter_file(model, tmp_path, edit, message):
    path = write_variant(tmp_path, edit)
    with pytest.raises(RuntimeError, match=message):
        run_model.run(path, codes=256, model=model)


def test_runner_fails_on_a_missing_file(model, tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), str(tmp_path / "none.params"),
                             "--codes", "256"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_runner_fails_when_the_model_is_not_built(tmp_path):
    with pytest.raises(RuntimeError, match="not built"):
        run_model.run(NOMINAL, codes=256, model=tmp_path / "Vmodel_tb")


# MODEL RUNS

def test_nominal_sndr(model):
    figures = run_model.run(NOMINAL, model=model)
    assert figures["sndr_db"] > 60.0
    assert figures["sfdr_db"] > figures["sndr_db"]
    # the sine bench on transistors peaks at 361 and 213 mV
    assert 0.33 < figures["peak_x1"] < 0.41
    assert 0.19 < figures["peak_y"] < 0.24
    assert figures["requant_saturated"] == 0


def test_ideal_loop_sqnr(model):
    # scripts/loop_check.py reads 77.5 dB for this loop, and a factor of 2 on the inner or
    # correction DAC costs 10 dB or more
    figures = run_model.run(IDEAL, model=model)
    assert figures["sndr_db"] > 75.5


def expected_mean(path, vin):
    """Mean of codes / 7 where the input current meets the outer DAC's and the resonator's.

    The outer element gives T d = v on average, 0.5 V across g per side for d = 1, and the
    integ2 output follows the flash code at its threshold spacing.
    """
    values = run_model.read_parameters(path)
    spacing = (values["thr6"] - values["thr0"]) / 6
    outer = 0.5 * values["g_outp_refn"] * 7 / 8
    resonator = values["g_res"] * 3.5 * spacing
    return values["g_in"] * vin / (outer + resonator)


@pytest.mark.parametrize("vin", [0.25, -0.25])
def test_half_scale_mean(model, vin):
    mean = run_model.run(NOMINAL, codes=2048, amplitude_dbfs=None, dc=vin, model=model)["mean_code"]
    # 0.1 %FS, which the reference droop and OTA gain stay inside
    assert mean == pytest.approx(expected_mean(NOMINAL, vin), abs=0.002)
    assert abs(mean) == pytest.approx(0.5, abs=0.01)


def test_ideal_loop_half_scale_mean(model):
    mean = run_model.run(IDEAL, codes=2048, amplitude_dbfs=None, dc=0.25, model=model)["mean_code"]
    assert mean == pytest.approx(expected_mean(IDEAL, 0.25), abs=0.0005)


def test_rc_scale_moves_the_loop(model):
    nominal = run_model.run(IDEAL, codes=4096, model=model)
    fast = run_model.run(IDEAL, codes=4096, rc_scale=0.81, model=model)
    # smaller RC products give a larger quantizer input
    assert fast["peak_y"] > 1.2 * nominal["peak_y"]


@pytest.mark.parametrize("charge", [1e-15, -1e-15])
def test_transition_charge_acts_as_input_current(model, tmp_path, charge):
    path = write_variant(tmp_path, lambda lines: [
        f"{line.split()[0]} {charge}" if line.startswith("q_out_") else line for line in lines])
    mean = run_model.run(path, codes=8192, amplitude_dbfs=None, model=model)["mean_code"]
    values = run_model.read_parameters(NOMINAL)
    # one charge a cycle is an input of q f_clk / g_in, and code 7 stands for 0.5 V
    expected = charge * values["f_clk"] / values["g_in"] / 0.5
    assert mean == pytest.approx(expected, rel=0.15)


# CHOPPED COMPARATORS

def with_offsets(tmp_path, base, changes, name="offsets.params"):
    lines = []
    for line in base.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in changes:
            line = f"{words[0]} {float(words[1]) + changes[words[0]]:.9g}"
        lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_each_decision_takes_the_offset_sign_of_its_chop_bit(model, tmp_path):
    signs = (1, -1, 1, -1, 1, -1, 1)
    path = with_offsets(tmp_path, NOMINAL, {f"off{k}": 0.02 * signs[k] for k in range(7)})
    trace = tmp_path / "trace.txt"
    run_model.run(path, codes=4096, model=model, trace=trace)
    values = run_model.read_parameters(path)
    threshold = np.array([values[f"thr{k}"] for k in range(7)])
    offset = np.array([values[f"off{k}"] for k in range(7)])
    rows = [line.split() for line in trace.read_text().splitlines()]
    assert len(rows) == 4096
    y = np.array([float(row[0]) for row in rows])
    # the bits are printed most significant first, comparator 6 to 0
    chop = np.array([[int(row[1][6 - k]) for k in range(7)] for row in rows])
    decisions = np.array([[int(row[2][6 - k]) for k in range(7)] for row in rows])
    assert 0.4 < chop.mean() < 0.6
    expected = y[:, None] > threshold + offset * (1 - 2 * chop)
    swapped = y[:, None] > threshold - offset * (1 - 2 * chop)
    # the requantizer's decisions follow the chop bits it undoes, and the swapped rule would
    # differ in hundreds of samples
    assert np.array_equal(decisions, expected)
    assert np.count_nonzero(decisions != swapped) > 300


def test_chopped_offset_makes_no_spur_where_a_static_one_does(model, tmp_path):
    # 25 mV on t4 of the ideal loop (86.8 dB with ideal thresholds): static 71.5 dB,
    # chopped 84.8 dB
    static = run_model.run(with_offsets(tmp_path, IDEAL, {"thr4": 0.025}, "static.params"), model=model)
    chopped = run_model.run(with_offsets(tmp_path, IDEAL, {"off4": 0.025}, "chopped.params"), model=model)
    assert static["sfdr_db"] < 75.0
    assert chopped["sfdr_db"] > 81.0
