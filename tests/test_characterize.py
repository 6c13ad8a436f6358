import math
from pathlib import Path

import numpy as np
import pytest

from model import characterize as ch
from model.characterize import CharacterizationError
from scripts import flash_mismatch

CASES = Path(__file__).parent / "cases"


# PRINTED FIGURES

def test_figures_reads_every_name():
    values = ch.figures((CASES / "characterize_loop.log").read_text(), ch.LOOP_FIGURES)
    assert values["vg1"] == pytest.approx(0.59988)
    assert values["vs1_op"] == pytest.approx(9.50193e-06)
    assert values["y_op"] == pytest.approx(-0.00542527)


def test_figures_rejects_missing_garbled_and_repeated():
    with pytest.raises(CharacterizationError, match="vs2_op"):
        ch.figures((CASES / "characterize_loop_missing.log").read_text(), ch.LOOP_FIGURES)
    with pytest.raises(CharacterizationError, match="not a number"):
        ch.figures((CASES / "characterize_loop_garbled.log").read_text(), ch.LOOP_FIGURES)
    with pytest.raises(CharacterizationError, match="twice"):
        ch.figures("vg1 = 0.6\nvg1 = 0.61\n", ("vg1",))
    with pytest.raises(CharacterizationError, match="finite"):
        ch.figures("vg1 = nan\n", ("vg1",))


def test_failure_of_finds_errors_and_passes_clean_logs():
    assert ch.failure_of((CASES / "characterize_loop.log").read_text()) == ""
    assert "Timestep too small" in ch.failure_of("x\ndoAnalyses: TRAN:  Timestep too small; time = 1e-08\n")
    assert ch.failure_of("Error: no such vector y\n").startswith("Error")


def test_read_table_by_name_and_bad_tables():
    columns = ch.read_table(CASES / "characterize_table.txt", ["y", "vs2"])
    assert columns["y"][0] == pytest.approx(0.6)
    assert columns["vs2"][2] == pytest.approx(-2.5e-4)
    with pytest.raises(CharacterizationError, match="fields"):
        ch.read_table(CASES / "characterize_table_short_row.txt", ["y"])
    with pytest.raises(CharacterizationError, match="no column"):
        ch.read_table(CASES / "characterize_table.txt", ["x1"])
    with pytest.raises(CharacterizationError, match="cannot read"):
        ch.read_table(CASES / "no_such_table.txt", ["y"])


# OTA GAIN

def two_pole(frequency, a0, f1, f2):
    return a0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def test_ota_figures_recover_a_two_pole_gain():
    frequency = np.logspace(0, 10, 201)
    a0, f1, f2 = 2000.0, 3e4, 150e6
    fu_expected = 56.19e6
    a0_read, fu, fp2 = ch.ota_figures(frequency, two_pole(frequency, a0, f1, f2))
    assert a0_read == pytest.approx(a0, rel=1e-3)
    assert fp2 == pytest.approx(f2, rel=0.01)
    assert abs(two_pole(fu, a0, f1, f2)) == pytest.approx(1.0, rel=0.01)
    assert fu == pytest.approx(fu_expected, rel=0.02)


def test_ota_figures_tell_the_poles_apart():
    frequency = np.logspace(0, 10, 201)
    slow = ch.ota_figures(frequency, two_pole(frequency, 2000.0, 3e4, 75e6))
    fast = ch.ota_figures(frequency, two_pole(frequency, 2000.0, 3e4, 150e6))
    assert slow[2] == pytest.approx(75e6, rel=0.01)
    assert fast[2] == pytest.approx(150e6, rel=0.01)
    assert ch.ota_figures(frequency, two_pole(frequency, 4000.0, 3e4, 150e6))[0] == pytest.approx(4000.0, rel=1e-3)


def test_ota_figures_reject_swapped_sign_and_no_gain():
    frequency = np.logspace(0, 10, 201)
    with pytest.raises(CharacterizationError, match="swapped"):
        ch.ota_figures(frequency, -two_pole(frequency, 2000.0, 3e4, 150e6))
    with pytest.raises(CharacterizationError, match="no gain"):
        ch.ota_figures(frequency, two_pole(frequency, 3.0, 3e4, 150e6))


def test_ota_figures_without_a_second_pole_give_the_top_of_the_range():
    frequency = np.logspace(0, 10, 201)
    gain = 2000.0 / (1 + 1j * frequency / 3e4)
    a0, fu, fp2 = ch.ota_figures(frequency, gain)
    assert fp2 == pytest.approx(10 ** ch.TOP_POLE)
    assert fu == pytest.approx(6e7, rel=0.01)


# SWING

def tanh_sweep(scale_positive, scale_negative, gain=2000.0):
    summing = np.linspace(-1e-3, 1e-3, 201)
    scale = np.where(summing > 0, scale_positive, scale_negative)
    return scale * np.tanh(gain * summing / scale), summing


def test_swing_of_a_tanh_output():
    # tanh(u)/u = 0.99 at u = 0.17366, where the output is 0.17193 of the scale
    output, summing = tanh_sweep(1.0, 1.0)
    swing, small = ch.swing_at_compression(output, summing)
    assert small == pytest.approx(2000.0, rel=1e-3)
    assert swing == pytest.approx(0.17193, rel=0.01)


def test_swing_takes_the_side_that_compresses_first_in_either_order():
    output, summing = tanh_sweep(1.0, 0.5)
    assert ch.swing_at_compression(output, summing)[0] == pytest.approx(0.5 * 0.17193, rel=0.01)
    output, summing = tanh_sweep(0.5, 1.0)
    assert ch.swing_at_compression(output, summing)[0] == pytest.approx(0.5 * 0.17193, rel=0.01)


def test_swing_rejects_short_or_inverted_sweeps():
    output, summing = tanh_sweep(1.0, 1.0)
    with pytest.raises(CharacterizationError, match="not positive"):
        ch.swing_at_compression(-output, summing)
    with pytest.raises(CharacterizationError, match="ends before"):
        ch.swing_at_compression(2000.0 * summing, summing)
    with pytest.raises(CharacterizationError, match="too short"):
        ch.swing_at_compression(output[:5], summing[:5])


# CONDUCTANCES

def test_element_conductances_of_a_two_level_element():
    g = {"p": 6.40e-6, "n": 6.30e-6}
    drops = {"p": 0.25, "n": -0.25, "z": 0.001}
    rest_current, rest_slope = 1.3e-6, 1.2e-4
    currents = {state: rest_current + g[state] * drops[state] for state in g}
    slopes = {state: rest_slope + g[state] for state in g}
    solved = ch.element_conductances(["n", "p"], drops, currents, slopes)
    assert solved["p"] == pytest.approx(6.40e-6, rel=1e-9)
    assert solved["n"] == pytest.approx(6.30e-6, rel=1e-9)


def test_element_conductances_of_a_three_level_element():
    g = {"p": 15.5e-6, "n": 15.4e-6, "z": 15.0e-6}
    drops = {"p": 0.25, "n": -0.25, "z": -0.0005}
    currents = {state: -2e-6 + g[state] * drops[state] for state in g}
    slopes = {state: 1e-4 + g[state] for state in g}
    solved = ch.element_conductances(["z", "p", "n"], drops, currents, slopes)
    for state in g:
        assert solved[state] == pytest.approx(g[state], rel=1e-9)


def test_element_conductances_reject_a_negative_path():
    drops = {"p": 0.25, "n": -0.25}
    currents = {"p": -6.4e-6 * 0.25, "n": 6.3e-6 * -0.25}
    slopes = {"p": 6.4e-6, "n": 6.3e-6}
    with pytest.raises(CharacterizationError):
        ch.element_conductances(["n", "p"], drops, currents, slopes)


def test_path_conductance_signs():
    assert ch.path_conductance(5e-6, 0.1) == pytest.approx(5e-5)
    assert ch.path_conductance(-5e-6, -0.1) == pytest.approx(5e-5)
    with pytest.raises(CharacterizationError, match="opposite"):
        ch.path_conductance(5e-6, -0.1)
    with pytest.raises(CharacterizationError, match="too small"):
        ch.path_conductance(5e-9, 1e-4)


def sweep_table(configurations, conductance, supply_drops, rest=1e-4):
    """Paths sweep of a circuit whose held nodes see only the listed elements."""
    rows = []
    for index, (label, inner, corrections) in enumerate(configurations):
        for delta in (0.0, ch.PATH_STEP):
            row = {"sel": float(index), "delta": delta}
            for side in ("p", "n"):
                current, slope = 0.0, rest
                for position, bit in enumerate(inner):
                    state = ("n" if bit else "p") if side == "p" else ("p" if bit else "n")
                    current += conductance * supply_drops[state]
                    slope += conductance
                row[f"i(vf2{side})"] = current - slope * delta
                row[f"i(vf1{side})"] = -2e-4 * delta
            row.update({"i(vinp)": -5e-6, "i(vinn)": 5e-6, "i(vresp)": 7e-8, "i(vresn)": -7e-8,
                        "i(v12p)": -7.7e-6, "i(v12n)": 7.7e-6, "v(vrefp)": 0.85, "v(vrefn)": 0.35, "v(vcm)": 0.6})
            rows.append(row)
    return {name: np.array([row[name] for row in rows]) for name in ch.PATH_COLUMNS}


def test_path_values_read_currents_and_slopes_by_code():
    configurations = ch.dc_configurations()
    columns = sweep_table(configurations, 6.4e-6, {"p": 0.25, "n": -0.25})
    values = ch.path_values(columns, configurations, 0.6)
    assert values["base_gp"] == pytest.approx(1e-4 + 7 * 6.4e-6)
    assert values["t0_ip"] - values["base_ip"] == pytest.approx(6.4e-6 * 0.5)
    assert values["in_p"] == pytest.approx(5e-6)
    assert values["res_p"] == pytest.approx(7e-8)
    assert values["sum1_gp"] == pytest.approx(2e-4)
    assert values["dp2"] == pytest.approx(0.25)
    columns["sel"][3] = 0.0
    with pytest.raises(CharacterizationError, match="exactly twice"):
        ch.path_values(columns, configurations, 0.6)


# TRANSITIONS

def synthetic_transient(delays, static_p=-28.5e-6, static_n=28.5e-6, inner_delay=16.2e-9, step=0.5e-12):
    """Clock, charge meters and side currents of an element that switches at the given
    delay after each rising edge of CLKC; the delays are keyed by transition."""
    stop = ch.FIRST_RISE + (ch.LAST_WINDOW + 2) * ch.PERIOD
    time_points = np.arange(0, stop, step)
    edges = ch.FIRST_RISE + 0.1e-9 + np.arange(ch.LAST_WINDOW + 3) * ch.PERIOD
    phase = (time_points - ch.FIRST_RISE - 0.1e-9) % ch.PERIOD
    clock = np.where(phase < ch.PERIOD / 2, 1.2, 0.0)
    level = {"p": static_p, "z": 0.0, "n": static_n}
    current = np.zeros_like(time_points)
    inner = np.zeros_like(time_points)
    inner_level = {1: -3.2e-6, 0: 3.2e-6}
    for k in range(len(ch.OUTER_SEQUENCE)):
        old = ch.OUTER_SEQUENCE[k - 1] if k else ch.OUTER_SEQUENCE[0]
        new = ch.OUTER_SEQUENCE[k]
        start = edges[k]
        instant = start + delays.get(old + new, 16.0e-9)
        window = (time_points >= start) & (time_points < start + ch.PERIOD)
        current[window & (time_points < instant)] = level[old]
        current[window & (time_points >= instant)] = level[new]
        old_bit = ch.INNER_SEQUENCE[k - 1] if k else ch.INNER_SEQUENCE[0]
        new_bit = ch.INNER_SEQUENCE[k]
        inner[window & (time_points < start + inner_delay)] = inner_level[old_bit]
        inner[window & (time_points >= start + inner_delay)] = inner_level[new_bit]
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time_points))])
    charge2 = np.concatenate([[0.0], np.cumsum((inner[1:] + inner[:-1]) / 2 * np.diff(time_points))])
    side_p, side_n = current / 2, -current / 2
    vrefn = np.full_like(time_points, 0.3503)
    vrefp = np.full_like(time_points, 0.8497)
    return {"time": time_points, "v(clkc)": clock, "v(q1)": charge * 1e12, "v(q2)": charge2 * 1e12,
            "i1p": side_p, "i1n": side_n, "v(vrefp)": vrefp, "v(vrefn)": vrefn, "v(vcm)": np.full_like(time_points, 0.6)}


def test_transitions_of_an_ideal_element():
    columns = synthetic_transient({})
    result = ch.transition_figures(columns, 0.6, 1.2)
    assert result["t_outer"] == pytest.approx(16.0e-9, abs=5e-12)
    assert result["t_inner"] == pytest.approx(16.2e-9, abs=5e-12)
    for x in "nzp":
        for y in "nzp":
            assert abs(result[f"q_out_{x}{y}"]) < 0.1e-15
    assert result["g_outp_refn"] == pytest.approx(28.5e-6 / 2 / (0.6 - 0.3503), rel=1e-3)
    assert result["g_outn_refp"] == pytest.approx(28.5e-6 / 2 / (0.8497 - 0.6), rel=1e-3)


def test_transitions_charge_of_a_late_step():
    # Z to P 40 ps late: the window keeps 40 ps more of zero, so it delivers less negative charge
    # than a step at the mean of the six delays. P to Z, on time, is early against that mean, so
    # it keeps less of P and comes out positive too.
    columns = synthetic_transient({"zp": 16.04e-9})
    result = ch.transition_figures(columns, 0.6, 1.2)
    mean = 16.0e-9 + 0.04e-9 / 6
    assert result["t_outer"] == pytest.approx(mean, abs=2e-12)
    assert result["q_out_zp"] == pytest.approx(28.5e-6 * (16.04e-9 - mean), rel=0.05)
    assert result["q_out_pz"] == pytest.approx(-28.5e-6 * (16.0e-9 - mean), rel=0.05)
    assert result["q_out_zp"] > result["q_out_pz"] > 0


def test_transitions_reject_swapped_levels():
    columns = synthetic_transient({}, static_p=28.5e-6, static_n=-28.5e-6)
    with pytest.raises(CharacterizationError, match="order"):
        ch.transition_figures(columns, 0.6, 1.2)


def test_transitions_reject_a_short_run():
    columns = synthetic_transient({})
    short = {name: values[: len(values) // 2] for name, values in columns.items()}
    with pytest.raises(CharacterizationError, match="rising clock edges"):
        ch.transition_figures(short, 0.6, 1.2)


# PASSIVES

def test_capacitance_and_series_rc():
    frequency = np.logspace(4, 8, 41)
    voltage = np.exp(1j * np.linspace(0, 1, 41))
    current = 2j * np.pi * frequency * 4.46e-12 * voltage
    capacitance, spread = ch.integrator_capacitance(frequency, current, voltage)
    assert capacitance == pytest.approx(4.46e-12, rel=1e-9)
    assert spread < 1e-9
    with pytest.raises(CharacterizationError, match="swapped"):
        ch.integrator_capacitance(frequency, -current, voltage)
    impedance = 5180 + 1 / (2j * np.pi * frequency * 4e-12)
    resistance, c2 = ch.series_rc(frequency, current, impedance * current)
    assert resistance == pytest.approx(5180, rel=1e-9)
    assert c2 == pytest.approx(4e-12, rel=1e-9)
    with pytest.raises(CharacterizationError, match="swapped"):
        ch.series_rc(frequency, -current, impedance * current)


# NOISE

def test_noise_keeps_device_totals_and_groups_them():
    devices = ch.noise_shares((CASES / "characterize_noise.log").read_text())
    assert set(devices) == {"n.xi1.x68.nsg13_lv_pmos", "n.xi1.x49.nr1", "r.xi1.xdac.rw",
                            "n.xi2.xota.xm1.nsg13_lv_nmos", "n.xflash.xc0.xm1.nsg13_lv_nmos",
                            "n.xbias.xm1.nsg13_lv_nmos", "r.rinp"}
    groups = ch.noise_groups(devices)
    assert groups["integ1 transistors"] == pytest.approx(9e-10)
    assert groups["integ1 resistors"] == pytest.approx(5e-10)
    assert groups["integ2"] == pytest.approx(4e-10)
    assert groups["bench"] == pytest.approx(1e-10)


def test_noise_rejects_a_summary_that_does_not_add_up_or_is_missing():
    with pytest.raises(CharacterizationError, match="sum to"):
        ch.noise_shares((CASES / "characterize_noise_unbalanced.log").read_text())
    with pytest.raises(CharacterizationError, match="no summary"):
        ch.noise_shares((CASES / "characterize_loop.log").read_text())


# FLASH

def test_bisect_keeps_the_half_with_the_threshold():
    assert ch.bisect(-0.182, -0.118, -0.15, True) == (-0.182, -0.15)
    assert ch.bisect(-0.182, -0.118, -0.15, False) == (-0.15, -0.118)
    with pytest.raises(CharacterizationError, match="outside"):
        ch.bisect(-0.182, -0.118, -0.1, True)


def test_bisection_converges_on_a_threshold():
    for threshold in (-0.1483, -0.2013, -0.0927):
        low, high = -0.15 - ch.FLASH_SPAN, -0.15 + ch.FLASH_SPAN
        for _ in range(ch.FLASH_STEPS):
            value = (low + high) / 2
            low, high = ch.bisect(low, high, value, value > threshold)
        assert low < threshold < high
        assert high - low == pytest.approx(2 * ch.FLASH_SPAN / 2 ** ch.FLASH_STEPS)
        assert high - low < 0.5e-3 + 1e-12


def test_flash_decisions_sample_each_cycle():
    time_points = np.linspace(0, ch.FLASH_FIRST_RISE + 3 * ch.PERIOD, 4001)
    cycle = np.floor((time_points - ch.FLASH_FIRST_RISE - 1e-9) / ch.PERIOD)
    columns = {"time": time_points}
    for k in range(7):
        columns[f"th{k}"] = np.where(cycle >= k % 3, 1.2, 0.0)
    decisions = ch.flash_decisions(columns, 1.2, 3)
    assert list(decisions[0]) == [True, True, True]
    assert list(decisions[1]) == [False, True, True]
    assert list(decisions[2]) == [False, False, True]
    columns["th3"] = np.full_like(time_points, 0.6)
    with pytest.raises(CharacterizationError, match="neither"):
        ch.flash_decisions(columns, 1.2, 3)
    with pytest.raises(CharacterizationError, match="ends before"):
        ch.flash_decisions(columns, 1.2, 5)


# PARAMETER FILE

def full_parameters():
    return {name: float(index + 1) for index, name in enumerate(ch.PARAMETERS)}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    ch.write_parameters(path, full_parameters(), comments=["corner tt"])
    text = path.read_text()
    assert text.startswith("# corner tt\n")
    assert ch.read_parameters(path) == full_parameters()
    assert len(ch.PARAMETERS) == len(set(ch.PARAMETERS)) == 62


def test_parameter_file_rejects_missing_unknown_repeated_and_garbled(tmp_path):
    values = full_parameters()
    del values["q_out_pz"]
    with pytest.raises(CharacterizationError, match="q_out_pz"):
        ch.write_parameters(tmp_path / "a.params", values)
    path = tmp_path / "b.params"
    ch.write_parameters(path, full_parameters())
    text = path.read_text()
    last = f"thr6 {len(ch.PARAMETERS)}"
    assert last in text
    for bad, message in ((text + "thr7 0.2\n", "unknown"), (text + "thr6 0.2\n", "repeated"),
                         (text.replace(last, "thr6"), "name and a value"),
                         (text.replace(last, "thr6 6O"), "could not convert"),
                         (text.replace(last + "\n", ""), "missing")):
        path.write_text(bad)
        with pytest.raises(ValueError, match=message):
            ch.read_parameters(path)


# FLASH OVER MISMATCH

def test_flash_mismatch_statistics_of_three_samples():
    logs = flash_mismatch.sample_logs(CASES / "flash_mismatch")
    assert [log.parent.name for log in logs] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    summary = flash_mismatch.summarize([flash_mismatch.read_run(log) for log in logs])
    assert summary["samples"] == 3
    assert summary["mean_mv"][0] == pytest.approx(0.0, abs=1e-12)
    assert summary["sigma_mv"][0] == pytest.approx(2.0)
    assert summary["mean_mv"][3] == pytest.approx(2.0)
    assert summary["sigma_mv"][3] == pytest.approx(1.0)
    assert summary["mean_mv"][6] == pytest.approx(2.0)
    assert summary["sigma_mv"][6] == pytest.approx(2.0)
    assert summary["worst_resolve_ns"] == pytest.approx(2.4)
    assert logs[summary["worst_run"]].parent.name == "tt_sample_2"
    assert summary["wrong"] == 1
    text = flash_mismatch.report("tt", summary, logs)
    assert "| t3 | +2.00 | 1.00 |" in text
    assert "2.400 ns (tt_sample_2)" in text


def test_flash_mismatch_worst_resolve_in_either_order():
    runs = [flash_mismatch.read_run(log) for log in flash_mismatch.sample_logs(CASES / "flash_mismatch")]
    assert flash_mismatch.summarize(runs)["worst_resolve_ns"] == pytest.approx(2.4)
    assert flash_mismatch.summarize(runs[::-1])["worst_resolve_ns"] == pytest.approx(2.4)
    assert flash_mismatch.summarize(runs[::-1])["worst_run"] == 1


def test_flash_mismatch_rejects_missing_figures_and_folders():
    with pytest.raises(ValueError, match="resolve_ns"):
        [flash_mismatch.read_run(log) for log in flash_mismatch.sample_logs(CASES / "flash_mismatch_garbled")]
    with pytest.raises(ValueError, match="no sample logs"):
        flash_mismatch.sample_logs(CASES / "no_such_folder")
    with pytest.raises(ValueError, match="two"):
        flash_mismatch.summarize([flash_mismatch.read_run(CASES / "flash_mismatch/spec/flash/tt_sample_1/run.log")])
    with pytest.raises(SystemExit):
        flash_mismatch.main([f"tt={CASES / 'flash_mismatch_garbled'}"])


class SweepRunner:
    """Writes the paths sweep of a circuit with known conductances, in place of ngspice."""

    def __init__(self, folder, inner, corrections, outer_vcm=57e-6, vg2=0.6005):
        self.folder = folder
        self.inner = inner
        self.corrections = corrections
        self.outer_vcm = outer_vcm
        self.vg2 = vg2

    def run(self, name, text):
        drops = {"refp": 0.85 - self.vg2, "refn": 0.35 - self.vg2, "vcm": 0.6 - self.vg2}
        rows = []
        for index, (_, inner, corrections) in enumerate(ch.dc_configurations()):
            for delta in (0.0, ch.PATH_STEP):
                row = {"sel": float(index), "delta": delta}
                for side in ("p", "n"):
                    current, slope = 0.0, 77.5e-6
                    for position, bit in enumerate(inner):
                        reference = ("refn" if bit else "refp") if side == "p" else ("refp" if bit else "refn")
                        g = self.inner[side][reference] * (1 + 0.001 * position)
                        current += g * drops[reference]
                        slope += g
                    for weight, state in zip(ch.CORRECTION_WEIGHTS, corrections):
                        reference = {"p": "refn", "n": "refp", "z": "vcm"}[state] if side == "p" else \
                            {"p": "refp", "n": "refn", "z": "vcm"}[state]
                        g = self.corrections[side][reference] * weight
                        current += g * drops[reference]
                        slope += g
                    row[f"i(vf2{side})"] = current - slope * delta
                    row[f"i(vf1{side})"] = -(49.6e-6 + 0.737e-6 + self.outer_vcm) * delta
                row.update({"i(vinp)": -49.6e-6 * 0.1, "i(vinn)": 49.6e-6 * 0.1, "i(vresp)": -0.737e-6 * 0.1,
                            "i(vresn)": 0.737e-6 * 0.1, "i(v12p)": -77.5e-6 * 0.1, "i(v12n)": 77.5e-6 * 0.1,
                            "v(vrefp)": 0.85, "v(vrefn)": 0.35, "v(vcm)": 0.6})
                rows.append(row)
        table = ["  ".join(ch.PATH_COLUMNS)]
        table += ["  ".join(f"{row[name]:.12e}" for name in ch.PATH_COLUMNS) for row in rows]
        (self.folder / "paths.txt").write_text("\n".join(table) + "\n")
        return ""


def test_paths_tell_references_and_sides_apart(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    inner = {"p": {"refp": 6.45e-6, "refn": 6.33e-6}, "n": {"refp": 6.47e-6, "refn": 6.31e-6}}
    corrections = {side: {"refp": 1.94e-6, "refn": 1.93e-6, "vcm": 1.90e-6} for side in ("p", "n")}
    runner = SweepRunner(tmp_path, inner, corrections)
    result, details = ch.measure_paths(runner, 0.5999, 0.6005, 1.2)
    scale = np.mean([1 + 0.001 * position for position in range(7)])
    assert result["g_inner_refp"] == pytest.approx(6.46e-6 * scale, rel=1e-6)
    assert result["g_inner_refn"] == pytest.approx(6.32e-6 * scale, rel=1e-6)
    assert details["g_t0_p_refp"] == pytest.approx(6.45e-6 * 1.006, rel=1e-6)
    assert details["g_t0_n_refn"] == pytest.approx(6.31e-6 * 1.006, rel=1e-6)
    for weight in ch.CORRECTION_WEIGHTS:
        assert result[f"g_corr{weight}_refp"] == pytest.approx(1.94e-6 * weight, rel=1e-6)
        assert result[f"g_corr{weight}_refn"] == pytest.approx(1.93e-6 * weight, rel=1e-6)
        assert result[f"g_corr{weight}_vcm"] == pytest.approx(1.90e-6 * weight, rel=1e-6)
    assert result["g_in"] == pytest.approx(49.6e-6)
    assert result["g_res"] == pytest.approx(0.737e-6)
    assert result["g12"] == pytest.approx(77.5e-6)
    assert result["g_outp_vcm"] == pytest.approx(57e-6, rel=1e-6)
    runner.outer_vcm = -57e-6
    with pytest.raises(CharacterizationError, match="VCM path"):
        ch.measure_paths(runner, 0.5999, 0.6005, 1.2)


def test_main_names_the_deck_and_log_of_a_missing_figure(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)

    def garbled_run(self, name, text):
        self.last = (self.folder / f"{name}.sp", self.folder / f"{name}.log")
        return (CASES / "characterize_loop_missing.log").read_text()

    monkeypatch.setattr(ch.Runner, "run", garbled_run)
    with pytest.raises(SystemExit) as exit_info:
        ch.main([str(tmp_path / "model.params")])
    message = str(exit_info.value.code)
    assert "vs2_op" in message and "loop.sp" in message and "loop.log" in message
    assert not (tmp_path / "model.params").exists()
