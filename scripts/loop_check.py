#!/usr/bin/env python3
"""Behavioral CT simulation of the loop with the bit-true requantizer, for the coefficients."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.requantizer import Requantizer  # noqa: E402
from scripts.loop_coefficients import solve_coefficients  # noqa: E402
from scripts.dsm_metrics import sndr_db  # noqa: E402

THRESHOLDS = np.array([-6, -4, -2, 0, 2, 4, 6])


def simulate(samples, amplitude_u, bin_index, rc_scale, substeps=32):
    k12_product, k_inner, rho = solve_coefficients()
    k1, k12 = 1.0 / rc_scale, k12_product / rc_scale
    k_inner = k_inner / rc_scale
    rho = rho / rc_scale
    requant = Requantizer()
    x1 = x2 = 0.0
    dac_outer = dac_inner = dac_corr = 0.0
    codes = np.zeros(samples, dtype=int)
    peak_x1 = peak_y = 0.0
    dt = 1.0 / substeps
    for n in range(samples):
        for k in range(substeps):
            if k == substeps // 2 and n > 0:
                dac_outer, dac_inner, dac_corr = pending
            t = n + k * dt
            u = amplitude_u * np.sin(2 * np.pi * bin_index * t / samples)
            i2 = k12 * x1 - k_inner * dac_inner - k12 * dac_corr / 2
            if k == 0:
                y = x2 + rho * i2
                v = int(2 * np.sum(y > THRESHOLDS) - 7)
                d, c, _ = requant.step(v)
                pending = (8 * d, v, c)
                codes[n] = v
            x1 += k1 * (u - dac_outer) * dt
            x2 += i2 * dt
            peak_x1 = max(peak_x1, abs(x1))
            peak_y = max(peak_y, abs(x2 + rho * i2))
    return codes, peak_x1, peak_y, requant.saturated


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=8192)
    parser.add_argument("--rc", type=float, nargs="*", default=[0.81, 1.0, 1.21])
    args = parser.parse_args()
    amplitude = 7 * 10 ** (-3 / 20)
    bin_index = round(150e3 / 32e6 * args.samples) | 1
    for rc in args.rc:
        codes, peak_x1, peak_y, saturated = simulate(args.samples, amplitude, bin_index, rc)
        sndr = sndr_db(codes / 7.0, bin_index, band_bins=args.samples // 64)
        print(f"rc {rc:.2f}: sndr {sndr:.1f} dB, peak x1 {peak_x1:.1f} u, peak y {peak_y:.1f} u, B saturated {saturated}")


if __name__ == "__main__":
    main()
