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
    for threshold in (-0.1483, -0.1787, -0.1227):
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


def flash_run(values, thresholds, chop, supply=1.2):
    """Columns of one run of the flash deck: each output holds its raw decision from 2 ns after
    every rising edge, inverted at chop 1."""
    cycles = len(values)
    time_points = np.arange(0, ch.FLASH_FIRST_RISE + cycles * ch.PERIOD, 0.25e-9)
    cycle = np.floor((time_points - ch.FLASH_FIRST_RISE - 2e-9) / ch.PERIOD).astype(int)
    held = np.where(cycle >= 0, np.asarray(values)[np.clip(cycle, 0, cycles - 1)], ch.FLASH_LEAD_VALUE)
    applied = np.asarray(values)[np.clip(np.floor((time_points - ch.FLASH_FIRST_RISE + ch.PERIOD / 2 - 0.05e-9)
                                                  / ch.PERIOD).astype(int), 0, cycles - 1)]
    columns = {"time": time_points, "vd": applied, "chop": np.full_like(time_points, chop * supply)}
    for k in range(7):
        columns[f"th{k}"] = np.where((held > thresholds[k]) ^ bool(chop), supply, 0.0)
    return columns


def flash_session(thresholds_by_chop, levels=ch.CHOP_LEVELS):
    """The runs of the flash deck, bisecting as its control loop does."""
    runs = []
    for chop in levels:
        brackets = [(nominal - ch.FLASH_SPAN, nominal + ch.FLASH_SPAN) for nominal in ch.THRESHOLDS_NOMINAL]
        for _ in range(ch.FLASH_STEPS):
            tests = [(low + high) / 2 for low, high in brackets]
            runs.append(flash_run(ch.flash_values(tests), thresholds_by_chop[chop], chop))
            brackets = [(low, value) if value > threshold else (value, high)
                        for (low, high), value, threshold in zip(brackets, tests, thresholds_by_chop[chop])]
    return runs


def write_session(path, runs):
    names = ["time", "vd", "chop"] + [f"th{k}" for k in range(7)]
    lines = []
    for columns in runs:
        lines.append(" " + "  ".join(f"{name:<14}" for name in names))
        lines += [" " + "  ".join(f"{columns[name][row]: .8e}" for name in names)
                  for row in range(len(columns["time"]))]
    Path(path).write_text("\n".join(lines) + "\n")


# Comparator 2 sits 10 mV high with its chop bit low and 10 mV low with it high.
CHOP0 = (-0.1483, -0.1102, -0.0401, 0.0031, 0.0466, 0.1112, 0.1523)
CHOP1 = (-0.1507, -0.0954, -0.0599, -0.0019, 0.0534, 0.0991, 0.1471)


def test_flash_thresholds_at_both_chop_levels():
    found = ch.flash_thresholds(flash_session((CHOP0, CHOP1)), 1.2)
    for k in range(7):
        assert found[(k, 0)] == pytest.approx(CHOP0[k], abs=0.25e-3)
        assert found[(k, 1)] == pytest.approx(CHOP1[k], abs=0.25e-3)


class FlashRunner:
    def __init__(self, folder, thresholds_by_chop, levels=ch.CHOP_LEVELS):
        self.folder = Path(folder)
        self.thresholds_by_chop = thresholds_by_chop
        self.levels = levels
        self.decks = []

    def run(self, name, text):
        self.decks.append(text)
        write_session(self.folder / "flash.txt", flash_session(self.thresholds_by_chop, self.levels))
        return ""


def test_measure_flash_gives_mean_threshold_and_signed_offset(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    (tmp_path / "flash.txt").write_text("left from an earlier run\n")
    runner = FlashRunner(tmp_path, (CHOP0, CHOP1))
    result, details = ch.measure_flash(runner, 1.2)
    assert len(runner.decks) == 1
    assert result["thr2"] == pytest.approx(-0.050, abs=0.25e-3)
    assert result["off2"] == pytest.approx(+0.0099, abs=0.25e-3)
    assert result["off5"] == pytest.approx(+0.0061, abs=0.25e-3)
    assert result["off1"] == pytest.approx(-0.0074, abs=0.25e-3)
    assert details["thr2_chop0"] == pytest.approx(-0.0401, abs=0.25e-3)
    assert details["thr2_chop1"] == pytest.approx(-0.0599, abs=0.25e-3)


def test_nominal_models_bisect_chop_zero_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert ch.flash_levels("") == (0,)
    assert ch.flash_levels(None) == (0,)
    assert ch.flash_levels("3") == (0, 1)
    runner = FlashRunner(tmp_path, (CHOP0, CHOP1), levels=(0,))
    result, details = ch.measure_flash(runner, 1.2, (0,))
    assert "while polarity lt 1" in runner.decks[0]
    assert result["thr2"] == pytest.approx(CHOP0[2], abs=0.25e-3)
    assert all(result[f"off{k}"] == 0 for k in range(7))
    assert "thr2_chop1" not in details
    # a session of both levels is not one of chop 0 alone
    with pytest.raises(CharacterizationError, match="runs written"):
        ch.flash_thresholds(flash_session((CHOP0, CHOP1)), 1.2, (0,))
    with pytest.raises(CharacterizationError, match="not 0 or 0 and 1"):
        ch.flash_deck(1.2, (1,))


def test_flash_deck_drives_every_chop_pin_from_one_source(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = ch.flash_deck(1.2)
    instance = next(line for line in text.splitlines() if line.startswith("xflash"))
    assert instance.split()[11:18] == ["chop"] * 7
    assert sum(line.strip().startswith("tran ") for line in text.splitlines()) == 1
    assert "set appendwrite" in text
    assert "alter vchop dc = 1.2*polarity" in text


def test_flash_thresholds_reject_a_run_off_the_bisection():
    runs = flash_session((CHOP0, CHOP1))
    # the deck read comparator 4 (0.0534 V) the other way after its first test at chop 1 (0.05 V),
    # so its second test went half a span below that instead of half a span above
    second = runs[ch.FLASH_STEPS + 1]["vd"]
    right, wrong = 0.05 + ch.FLASH_SPAN / 2, 0.05 - ch.FLASH_SPAN / 2
    assert np.count_nonzero(np.abs(second - right) < 1e-9) > 0
    second[np.abs(second - right) < 1e-9] = wrong
    with pytest.raises(CharacterizationError, match="other values"):
        ch.flash_thresholds(runs, 1.2)


def test_flash_thresholds_reject_missing_runs_and_swapped_chop_levels():
    runs = flash_session((CHOP0, CHOP1))
    with pytest.raises(CharacterizationError, match="runs written"):
        ch.flash_thresholds(runs[:-1], 1.2)
    swapped = runs[ch.FLASH_STEPS:] + runs[:ch.FLASH_STEPS]
    with pytest.raises(CharacterizationError, match="chop"):
        ch.flash_thresholds(swapped, 1.2)


def test_flash_thresholds_reject_one_out_of_the_span():
    far = list(CHOP1)
    far[6] = 0.15 + ch.FLASH_SPAN + 0.002
    with pytest.raises(CharacterizationError, match="threshold 6 at chop 1"):
        ch.flash_thresholds(flash_session((CHOP0, far)), 1.2)


def test_read_tables_splits_runs_and_fails_on_a_garbled_one(tmp_path):
    path = tmp_path / "flash.txt"
    runs = flash_session((CHOP0, CHOP1))
    write_session(path, runs[:3])
    tables = ch.read_tables(path, ["time", "vd", "th0"])
    assert len(tables) == 3
    assert np.allclose(tables[2]["vd"], runs[2]["vd"])
    lines = path.read_text().splitlines()
    lines[-5] = lines[-5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacterizationError, match="not a number"):
        ch.read_tables(path, ["time", "vd", "th0"])
    with pytest.raises(CharacterizationError, match="cannot read"):
        ch.read_tables(tmp_path / "none.txt", ["time"])


# PARAMETER FILE

def full_parameters():
    return {name: float(index + 1) for index, name in enumerate(ch.PARAMETERS)}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    ch.write_parameters(path, full_parameters(), comments=["corner tt"])
    text = path.read_text()
    assert text.startswith("# corner tt\n")
    assert ch.read_parameters(path) == full_parameters()
    assert len(ch.PARAMETERS) == len(set(ch.PARAMETERS)) == 69


def test_parameter_file_rejects_missing_unknown_repeated_and_garbled(tmp_path):
    values = full_parameters()
    del values["q_out_pz"]
    with pytest.raises(CharacterizationError, match="q_out_pz"):
        ch.write_parameters(tmp_path / "a.params", values)
    path = tmp_path / "b.params"
    ch.write_parameters(path, full_parameters())
    text = path.read_text()
    last = f"off6 {len(ch.PARAMETERS)}"
    assert last in text
    for bad, message in ((text + "off7 0.2\n", "unknown"), (text + "off6 0.2\n", "repeated"),
                         (text.replace(last, "off6"), "name and a value"),
                         (text.replace(last, "off6 6O"), "could not convert"),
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
    assert summary["error_mean_mv"][0] == pytest.approx(0.0, abs=1e-12)
    assert summary["error_sigma_mv"][0] == pytest.approx(2.0)
    assert summary["error_mean_mv"][3] == pytest.approx(2.0)
    assert summary["error_sigma_mv"][3] == pytest.approx(1.0)
    assert summary["error_mean_mv"][6] == pytest.approx(2.0)
    assert summary["error_sigma_mv"][6] == pytest.approx(2.0)
    # offsets of t0 and t3 are +/-3 and +/-4 mV about zero, t6 is 1 mV in every sample
    assert summary["offset_sigma_mv"][0] == pytest.approx(3.0)
    assert summary["offset_sigma_mv"][3] == pytest.approx(4.0)
    assert summary["offset_sigma_mv"][6] == pytest.approx(0.0, abs=1e-12)
    assert summary["offset_mean_mv"][6] == pytest.approx(1.0)
    assert summary["pooled_offset_sigma_mv"] == pytest.approx((25 / 7) ** 0.5)
    assert summary["worst"]["resolve_ns"] == (pytest.approx(2.4), 1)
    assert summary["wrong"] == 1
    text = flash_mismatch.report("tt", summary, logs)
    assert "| t3 | 4.00 | +0.00 | 1.00 | +2.00 |" in text
    assert "pooled offset sigma 1.89 mV" in text
    assert "2.400 ns (tt_sample_2)" in text
    assert "input 45.00 mV peak (tt_sample_10), 0.0300 mV at the edge (tt_sample_2)" in text
    assert "tap pair 2.50 mV peak (tt_sample_2), 0.3000 mV at the edge (tt_sample_10)" in text


def test_flash_mismatch_worst_in_either_order():
    runs = [flash_mismatch.read_run(log) for log in flash_mismatch.sample_logs(CASES / "flash_mismatch")]
    for order, second in ((runs, 1), (runs[::-1], 1)):
        worst = flash_mismatch.summarize(order)["worst"]
        assert worst["resolve_ns"] == (pytest.approx(2.4), second)
        assert worst["kick_tap_peak_mv"] == (pytest.approx(2.5), second)
    assert flash_mismatch.summarize(runs)["worst"]["kick_in_peak_mv"] == (pytest.approx(45), 2)
    assert flash_mismatch.summarize(runs[::-1])["worst"]["kick_in_peak_mv"] == (pytest.approx(45), 0)


def test_flash_mismatch_rejects_missing_figures_and_folders(tmp_path):
    with pytest.raises(ValueError, match="no resolve_ns$"):
        [flash_mismatch.read_run(log) for log in flash_mismatch.sample_logs(CASES / "flash_mismatch_garbled")]
    with pytest.raises(ValueError, match="no sample logs"):
        flash_mismatch.sample_logs(CASES / "no_such_folder")
    with pytest.raises(ValueError, match="two"):
        flash_mismatch.summarize([flash_mismatch.read_run(CASES / "flash_mismatch/spec/flash/tt_sample_1/run.log")])
    with pytest.raises(SystemExit):
        flash_mismatch.main([f"tt={CASES / 'flash_mismatch_garbled'}"])
    text = (CASES / "flash_mismatch/spec/flash/tt_sample_1/run.log").read_text()
    for bad, message in ((text.replace("offset_mv_t4 = 0", "offset_mv_t4 = 0.x"), "not a number"),
                         (text.replace("kick_tap_edge_mv = 0.2", "kick_tap_edge_mv = nan"), "not finite"),
                         (text + "offset_mv_t4 = 1\n", "twice")):
        path = tmp_path / "run.log"
        path.write_text(bad)
        with pytest.raises(ValueError, match=message):
            flash_mismatch.read_run(path)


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
