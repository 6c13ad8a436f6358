#!/usr/bin/env python3
"""Output spectrum of a sine-bench run as a small PNG."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from scripts.code_record import flash_codes, read_wrdata  # noqa: E402
from scripts.dsm_metrics import sndr_db, spectrum  # noqa: E402

CLOCK = 32e6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("codes")
    parser.add_argument("png")
    parser.add_argument("--settle", type=int, default=20)
    parser.add_argument("--record", type=int, default=640)
    parser.add_argument("--bin", type=int, default=3)
    parser.add_argument("--supply", type=float, default=1.2)
    parser.add_argument("--title", default="Sine at tt, integ1 extracted")
    args = parser.parse_args()
    codes = flash_codes(read_wrdata(args.codes), args.settle, args.record, args.supply) / 7.0
    power = spectrum(codes)
    full_scale = spectrum(np.sin(2 * np.pi * args.bin * np.arange(args.record) / args.record))[args.bin]
    level = 10 * np.log10(np.maximum(power / full_scale, 1e-20))
    frequency = np.arange(power.size) * CLOCK / args.record
    sndr = sndr_db(codes, args.bin, round(500e3 * args.record / CLOCK))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency[1:], level[1:], lw=0.8)
    axes.axvline(500e3, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS (Hann, %d codes)" % args.record)
    axes.set_title(f"{args.title}: SNDR {sndr:.1f} dB in 500 kHz", fontsize=9)
    axes.set_ylim(-140, 5)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}, SNDR {sndr:.1f} dB")


if __name__ == "__main__":
    main()
