#!/usr/bin/env python3
"""Model parameter files: nominal from the drawn values in cells/*.sp, and the near-ideal loop."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scripts import loop_coefficients as loop  # noqa: E402
from scripts.loop_coefficients import DELAY_INNER, DELAY_OUTER, TS  # noqa: E402

# RPPD AND CMIM, TYPICAL
RPPD_SHEET = 260.0          # ohm per square
RPPD_WIDTH_GROWTH = 0.012e-6  # weff of the subcircuit plus xw of the model
RPPD_END = 35e-6            # ohm m, one contact end over the width
CMIM_AREA = 1.5e-3          # F/m2
CMIM_PERIMETER = 40e-12     # F/m

# SWITCHES AT TT
# On-resistances from the cells' own sizing notes, since a DC bench is needed to read them.
SWITCH_OUTER = 270.0
SWITCH_INNER = 2.0e3
SWITCH_CORRECTION = {1: 4.1e3, 2: 4.1e3, 4: 2.0e3, 8: 1.0e3}

# BENCH AND REFERENCES
SOURCE_PER_SIDE = 50.0
VREFP, VREFN, VCM = 0.85, 0.35, 0.60
R_REF = 20.0
C_REF = 20e-12
JITTER_RMS = 2e-12

# OTAS
# Open-loop figures taken from the ota1_loop and ota2_loop readings in the design notes: DC gain
# in the middle of 60.8 to 69.7 dB, unity gain near the integrators' crossover, and the second
# pole where it leaves 70 and 81 degrees of phase margin. The swing is an estimate that sits
# above the 361 and 213 mV peaks of the sine bench.
OTA1 = {"a0": 10 ** (65 / 20), "fu": 65e6, "fp2": 179e6, "swing": 0.5}
OTA2 = {"a0": 10 ** (65 / 20), "fu": 80e6, "fp2": 505e6, "swing": 0.5}

# NOISE
# The budget's allowance for the resistors and OTA1, 55 uV in 500 kHz, until a .noise run
# gives the figure.
NOISE_IN = 55e-6 / (500e3 ** 0.5)


def instance_line(cell, name):
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    match = re.search(rf"^{re.escape(name)}\s+(.*)$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no instance {name} in cells/{cell}.sp")
    return match.group(1).split(";")[0]


def size(line, key):
    match = re.search(rf"\b{key}=([0-9.]+)u\b", line)
    if not match:
        raise ValueError(f"no {key}= in '{line}'")
    return float(match.group(1)) * 1e-6


def rppd(cell, name):
    line = instance_line(cell, name)
    if " rppd " not in f" {line} ":
        raise ValueError(f"{name} in cells/{cell}.sp is not an rppd")
    width, length = size(line, "w"), size(line, "l")
    return RPPD_SHEET * length / (width + RPPD_WIDTH_GROWTH) + 2 * RPPD_END / width


def cmim(cell, name):
    line = instance_line(cell, name)
    width, length = size(line, "w"), size(line, "l")
    return CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)


def chain(cell, prefix, count):
    return sum(rppd(cell, f"{prefix}{k}") for k in range(1, count + 1))


def thresholds():
    """Differential flash thresholds from the ladder: tap pair k against its mirror."""
    top = rppd("ladder", "xrtop")
    bottom = rppd("ladder", "xrbot")
    units = [rppd("ladder", f"xr{k}") for k in range(1, 7)]
    total = top + bottom + sum(units)
    current = (VREFP - VREFN) / total
    taps = [VREFP - current * (top + sum(units[:k])) for k in range(7)]  # TP3, TP2, TP1, TMID, TN1, TN2, TN3
    return [taps[6 - k] - taps[k] for k in range(7)]


def nominal():
    g_outer = 1.0 / (chain("dac_tri", "xrp", 12) + SWITCH_OUTER)
    g_inner = 1.0 / (rppd("dac_inner", "xrp") + SWITCH_INNER)
    corr_bars = {8: rppd("dac_inner", "xrc3p"), 4: rppd("dac_inner", "xrc2p"), 2: rppd("dac_inner", "xrc1p"),
                 1: rppd("dac_inner", "xrc0pa") + rppd("dac_inner", "xrc0pb")}
    values = {
        "f_clk": 1.0 / TS,
        "jitter_rms": JITTER_RMS,
        "t_outer": DELAY_OUTER * TS,
        "t_inner": DELAY_INNER * TS,
        "vrefp": VREFP,
        "vrefn": VREFN,
        "vcm": VCM,
        "r_ref": R_REF,
        "c_ref": C_REF,
        "g_in": 1.0 / (chain("integ1", "xrinp", 14) + SOURCE_PER_SIDE),
        "c1": cmim("integ1", "xc1p"),
        "vg1": VCM,
        "g_res": 1.0 / chain("integ1", "xresp", 8),
    }
    values.update({f"ota1_{key}": value for key, value in OTA1.items()})
    values["noise_in"] = NOISE_IN
    for side in ("p", "n"):
        for reference in ("refp", "refn", "vcm"):
            values[f"g_out{side}_{reference}"] = g_outer
    for start in "nzp":
        for end in "nzp":
            values[f"q_out_{start}{end}"] = 0.0
    values.update({
        "c2": cmim("integ2", "xc2p"),
        "rz": rppd("integ2", "xrzp"),
        "g12": 1.0 / rppd("integ2", "xr12p"),
        "vg2": VCM,
    })
    values.update({f"ota2_{key}": value for key, value in OTA2.items()})
    values["g_inner_refp"] = g_inner
    values["g_inner_refn"] = g_inner
    for weight in (1, 2, 4, 8):
        g_corr = 1.0 / (corr_bars[weight] + SWITCH_CORRECTION[weight])
        for reference in ("refp", "refn", "vcm"):
            values[f"g_corr{weight}_{reference}"] = g_corr
    for k, threshold in enumerate(thresholds()):
        values[f"thr{k}"] = threshold
    for k in range(7):
        values[f"off{k}"] = 0.0
    return values


def ideal():
    """The loop of scripts/loop_coefficients.py with near-ideal OTAs, references and thresholds.

    This is the loop that scripts/loop_check.py simulates, so the two can be compared.
    """
    (k12, k_inner, rho, resonator), _ = loop.solve_coefficients()
    unit_ratio = loop.UNIT_IN / loop.UNIT_STATE
    values = nominal()
    values.update({
        "jitter_rms": 0.0, "noise_in": 0.0, "r_ref": 1e-3,
        "g_in": 1.0 / loop.R_IN,
        "c1": unit_ratio * TS / loop.R_IN,
        "g_res": resonator * unit_ratio / loop.R_IN,
        "c2": loop.C2,
        "rz": rho * TS / loop.C2,
        "g12": k12 * loop.C2 / TS,
    })
    for ota in ("ota1", "ota2"):
        values.update({f"{ota}_a0": 1e6, f"{ota}_fu": 10e9, f"{ota}_fp2": 1e12, f"{ota}_swing": 100.0})
    g_outer = loop.T_OUTER * loop.UNIT_IN / (loop.R_IN * loop.VREF_DIFF)
    g_inner = k_inner * loop.UNIT_STATE * loop.C2 / (loop.VREF_DIFF * TS)
    for name in values:
        if name.startswith("g_out"):
            values[name] = g_outer
        elif name.startswith("g_inner"):
            values[name] = g_inner
        elif name.startswith("g_corr"):
            weight = int(name[6:].split("_")[0])
            values[name] = k12 * 0.5 * weight * loop.UNIT_STATE * loop.C2 / (loop.VREF_DIFF * TS)
    for k in range(7):
        values[f"thr{k}"] = (k - 3) * 2 * loop.UNIT_STATE
    return values


def write(values, path, kind="Nominal"):
    lines = [f"# {kind} model parameters, generated by model/nominal_params.py from cells/*.sp",
             "# and scripts/loop_coefficients.py. Regenerate rather than edit."]
    if kind == "Nominal":
        lines.append("# Transition charges and offsets are zero, and the OTA figures, swing and noise are estimates.")
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nominal", default=str(ROOT / "tests" / "cases" / "model_nominal.params"))
    parser.add_argument("--ideal", default=str(ROOT / "tests" / "cases" / "model_ideal.params"))
    args = parser.parse_args()
    write(nominal(), args.nominal)
    write(ideal(), args.ideal, "Near-ideal")


if __name__ == "__main__":
    main()
