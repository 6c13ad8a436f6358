import numpy as np
import pytest

from scripts import code_record, dsm_metrics, halfscale, offset_post, startup_post
from scripts.code_record import flash_codes, read_wrdata


# SNDR

def tone(n, bin_index, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(n) / n + phase)


def test_sndr_of_two_tones_is_their_ratio():
    record = tone(640, 3, 1.0) + tone(640, 7, 0.01) + 0.2
    assert dsm_metrics.sndr_db(record, 3, 10) == pytest.approx(40.0, abs=0.01)


def test_sndr_ignores_dc_and_out_of_band():
    record = tone(640, 3, 0.5) + tone(640, 9, 0.05) + tone(640, 40, 0.5) + 0.3
    assert dsm_metrics.sndr_db(record, 3, 10) == pytest.approx(20.0, abs=0.01)


def test_sndr_sign_follows_which_tone_is_the_signal():
    record = tone(640, 3, 0.01) + tone(640, 7, 1.0)
    assert dsm_metrics.sndr_db(record, 3, 10) == pytest.approx(-40.0, abs=0.01)
    assert dsm_metrics.sndr_db(record, 7, 10) == pytest.approx(40.0, abs=0.01)


def test_sndr_rejects_bad_records():
    with pytest.raises(ValueError):
        dsm_metrics.sndr_db(np.ones(8), 3, 10)
    with pytest.raises(ValueError):
        dsm_metrics.sndr_db(np.r_[tone(640, 3, 1.0)[:-1], np.nan], 3, 10)
    with pytest.raises(ValueError):
        dsm_metrics.sndr_db(tone(640, 3, 1.0), 12, 10)
    with pytest.raises(ValueError):
        dsm_metrics.sndr_db(tone(640, 3, 1.0), 3, 10000)


# MEANS

def test_plain_and_sinc2_means_weight_differently():
    codes = [0, 0, 3]
    assert dsm_metrics.plain_mean(codes) == pytest.approx(1.0)
    assert dsm_metrics.sinc2_mean(codes) == pytest.approx(0.75)
    assert dsm_metrics.sinc2_mean([3, 0, 0]) == pytest.approx(0.75)
    assert dsm_metrics.sinc2_mean([0, 3, 0]) == pytest.approx(1.5)


def test_sinc2_mean_of_constant_and_offset_scale():
    assert dsm_metrics.sinc2_mean(np.full(64, -1.0)) == pytest.approx(-1.0)
    assert dsm_metrics.sinc2_mean(np.full(64, 7.0)) * offset_post.UNIT_MV == pytest.approx(500.0)


def test_means_reject_bad_input():
    with pytest.raises(ValueError):
        dsm_metrics.plain_mean([])
    with pytest.raises(ValueError):
        dsm_metrics.sinc2_mean([1.0, float("nan"), 2.0])


def test_halfscale_error_sign_and_scale():
    assert halfscale.error_pct(0.51, 0.5) == pytest.approx(0.5)
    assert halfscale.error_pct(-0.49, -0.5) == pytest.approx(0.5)
    assert halfscale.error_pct(-0.52, -0.5) == pytest.approx(-1.0)


# CODE RECORD

def write_record(path, codes, supply=1.2, extra_line=None):
    """CODE bits that change 0.1 ns after each falling edge, as the logic gives them."""
    period = code_record.CLOCK_PERIOD
    lines = ["time v(code2) v(code1) v(code0)"]
    previous = 0
    for cycle, code in enumerate(codes):
        edge = code_record.FIRST_EDGE + (cycle + 0.5) * period
        for instant, value in ((edge, previous), (edge + 0.1e-9, code)):
            bits = [supply * ((value >> shift) & 1) for shift in (2, 1, 0)]
            lines.append(" ".join(f"{x:.6e}" for x in [instant] + bits))
        previous = code
    bits = [supply * ((previous >> shift) & 1) for shift in (2, 1, 0)]
    lines.append(" ".join(f"{x:.6e}" for x in [code_record.FIRST_EDGE + (len(codes) + 0.95) * period] + bits))
    if extra_line:
        lines.insert(3, extra_line)
    path.write_text("\n".join(lines) + "\n")


def test_flash_codes_bit_order_and_cycle(tmp_path):
    path = tmp_path / "codes.txt"
    write_record(path, [1, 4, 7, 0, 6])
    codes = flash_codes(read_wrdata(path), 0, 5, 1.2)
    assert list(codes) == [-5, 1, 7, -7, 5]
    assert list(flash_codes(read_wrdata(path), 2, 2, 1.2)) == [7, -7]


def test_flash_codes_fail_on_garbled_or_short(tmp_path):
    path = tmp_path / "codes.txt"
    write_record(path, [1, 2, 3], extra_line="1e-9 0.0 1.2")
    with pytest.raises(ValueError):
        read_wrdata(path)
    write_record(path, [1, 2, 3], extra_line="1e-9 0.0 1.2 abc")
    with pytest.raises(ValueError):
        read_wrdata(path)
    write_record(path, [1, 2, 3])
    with pytest.raises(ValueError):
        flash_codes(read_wrdata(path), 0, 10, 1.2)
    columns = read_wrdata(path)
    del columns["code1"]
    with pytest.raises(ValueError):
        flash_codes(columns, 0, 2, 1.2)
    columns = read_wrdata(path)
    columns["code0"] = np.full_like(columns["code0"], 0.6)
    with pytest.raises(ValueError):
        flash_codes(columns, 0, 2, 1.2)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "empty.txt")


# START-UP

def test_settle_time_takes_the_later_trace_in_either_order():
    time = np.linspace(0, 2e-6, 201)
    early = np.where(time < 0.5e-6, 1.0, 0.6)
    late = np.where(time < 1.2e-6, 0.0, 0.6)
    one = startup_post.settle_time(time, {"a": (early, 0.6, 0.01), "b": (late, 0.6, 0.01)})
    two = startup_post.settle_time(time, {"b": (late, 0.6, 0.01), "a": (early, 0.6, 0.01)})
    assert one == two == pytest.approx(1.2e-6, abs=1e-8)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        startup_post.settle_time(time, {"a": (np.zeros(11), 0.6, 0.01)})
