#!/usr/bin/env python3
"""Behavioral CT simulation of the loop with the bit-true requantizer, over the RC range."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.requantizer import Requantizer  # noqa: E402
from scripts.dsm_metrics import sndr_db  # noqa: E402
from scripts.loop_coefficients import (DELAY_INNER, DELAY_OUTER, T_OUTER,  # noqa: E402
                                       solve_coefficients, step_matrices)

THRESHOLDS = np.array([-6, -4, -2, 0, 2, 4, 6])
SUBSTEPS = 16          # input held over 1/16 of a period


def simulate(samples, amplitude_u, bin_index, rc_scale, delay_outer=DELAY_OUTER, delay_inner=DELAY_INNER,
             resonator_on=True):
    """Codes and peak states of the loop with every RC product at rc_scale of nominal.

    States are in units: x1 at the integ1 output, x2 on C2, y = x2 + rho i2 at the integ2 output.
    Inputs are u (input), o (outer DAC, T d), w (inner DAC, v) and h (correction, c in half units).
    """
    (k12, k_inner, rho, resonator), _ = solve_coefficients()
    k1 = 1.0
    if not resonator_on:
        resonator = 0.0
    k1, k12, k_inner, resonator = (k / rc_scale for k in (k1, k12, k_inner, resonator))
    rho = rho * rc_scale                       # Rz C2 grows with the RC product
    c_row = np.array([rho * k12, 1.0])
    # x' = a x + b (u, o, w, h), y = c_row x + d (u, o, w, h)
    d_row = np.array([0.0, 0.0, -rho * k_inner, -rho * k12 / 2])
    a = np.array([[0.0, 0.0], [k12, 0.0]]) - np.outer([resonator, 0.0], c_row)
    b = np.array([[k1, -k1, 0.0, 0.0], [0.0, 0.0, -k_inner, -k12 / 2]]) - np.outer([resonator, 0.0], d_row)

    cache = {}

    def advance(state, inputs, length):
        key = round(length, 12)
        if key not in cache:
            cache[key] = [step_matrices(a, b[:, j], length) for j in range(4)]
        matrices = cache[key]
        new = matrices[0][0] @ state
        for j in range(4):
            new = new + matrices[j][1] * inputs[j]
        return new

    # step edges within one period, DAC switching points included
    points = sorted(set(np.arange(SUBSTEPS + 1) / SUBSTEPS) | {delay_outer % 1.0, delay_inner % 1.0})
    requant = Requantizer()
    state = np.zeros(2)
    outer = inner = correction = 0.0
    pending = (0.0, 0.0, 0.0)
    codes = np.zeros(samples, dtype=int)
    peak_x1 = peak_y = 0.0
    omega = 2 * np.pi * bin_index / samples
    for n in range(samples):
        inputs = np.array([0.0, outer, inner, correction])
        inputs[0] = amplitude_u * np.sin(omega * n)
        y = c_row @ state + d_row @ inputs
        v = int(2 * np.sum(y > THRESHOLDS) - 7)
        d, c, _ = requant.step(v)
        codes[n] = v
        pending = (T_OUTER * d, v, c)
        for start, stop in zip(points[:-1], points[1:]):
            if abs(start - delay_outer % 1.0) < 1e-12:
                outer = pending[0]
            if abs(start - delay_inner % 1.0) < 1e-12:
                inner, correction = pending[1], pending[2]
            u = amplitude_u * np.sin(omega * (n + (start + stop) / 2))
            inputs = np.array([u, outer, inner, correction])
            state = advance(state, inputs, stop - start)
            y = c_row @ state + d_row @ inputs
            peak_x1 = max(peak_x1, abs(state[0]))
            peak_y = max(peak_y, abs(y))
    return codes, peak_x1, peak_y, requant.saturated


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=16384)
    parser.add_argument("--rc", type=float, nargs="*", default=[0.81, 1.0, 1.21])
    parser.add_argument("--delay-outer", type=float, default=DELAY_OUTER, help="outer DAC delay in periods")
    parser.add_argument("--delay-inner", type=float, default=DELAY_INNER, help="inner DAC delay in periods")
    parser.add_argument("--no-resonator", action="store_true")
    args = parser.parse_args()
    amplitude = 7 * 10 ** (-3 / 20)
    bin_index = round(150e3 / 32e6 * args.samples) | 1
    for rc in args.rc:
        codes, peak_x1, peak_y, saturated = simulate(args.samples, amplitude, bin_index, rc, args.delay_outer,
                                                     args.delay_inner, not args.no_resonator)
        sndr = sndr_db(codes / 7.0, bin_index, band_bins=args.samples // 64)
        print(f"rc {rc:.2f}: sqnr {sndr:.1f} dB, peak x1 {peak_x1:.1f} u, peak y {peak_y:.1f} u, "
              f"B saturated {saturated}")


if __name__ == "__main__":
    main()
