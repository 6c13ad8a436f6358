#!/usr/bin/env python3
"""Model records too long for CI: SNDR against input level, overload, a 10 kHz tone and the spectrum at each corner."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.run_model import run  # noqa: E402
from scripts.dsm_metrics import spectrum  # noqa: E402

RECORD = 2 ** 15
LEVELS = [-80, -70, -60, -50, -40, -30, -20, -10, -6, -4, -3, -2, -1.5, -1, -0.5, 0]
SLOW_TONE_HZ = 10e3
SLOW_RECORD = 2 ** 16
OVERLOAD_DROP_DB = 6.0   # overload: SNDR this far under its peak, above the peak's level


def overload_level(levels, sndrs):
    """Lowest level above the SNDR peak where SNDR has fallen OVERLOAD_DROP_DB under it, or None."""
    levels = np.asarray(levels, dtype=float)
    sndrs = np.asarray(sndrs, dtype=float)
    if levels.size != sndrs.size or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("need rising levels, one SNDR each")
    peak = int(np.nanargmax(sndrs))
    for level, value in zip(levels[peak + 1:], sndrs[peak + 1:]):
        if not np.isfinite(value) or value < sndrs[peak] - OVERLOAD_DROP_DB:
            return float(level)
    return None


def dynamic_range(levels, sndrs):
    """Input level below full scale at which SNDR extrapolates to 0 dB, from the two lowest levels."""
    slope = (sndrs[1] - sndrs[0]) / (levels[1] - levels[0])
    if slope <= 0:
        raise ValueError("SNDR does not rise with level at the low end")
    return -(levels[0] - sndrs[0] / slope)


def level_sweep(params):
    sndrs = []
    for level in LEVELS:
        try:
            sndrs.append(run(params, codes=RECORD, amplitude_dbfs=level)["sndr_db"])
        except (RuntimeError, ValueError) as error:
            print(f"  {level:+.1f} dBFS: failed ({error})")
            sndrs.append(float("nan"))
    return np.array(sndrs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="+", help="CORNER=FILE, parameter files that the model bench wrote")
    parser.add_argument("--plot", default="doc/sndr_vs_level.png")
    parser.add_argument("--spectra", default="doc/model_spectra.png")
    args = parser.parse_args()
    corners = []
    for item in args.params:
        corner, _, path = item.partition("=")
        if not path or not Path(path).exists():
            sys.exit(f"model_records: no parameter file in '{item}'")
        corners.append((corner, path))

    sweep_figure, sweep_axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    spectra_figure, spectra_axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    failed = False
    for corner, path in corners:
        print(f"== {corner} ({path})")
        sndrs = level_sweep(path)
        for level, value in zip(LEVELS, sndrs):
            print(f"  sndr at {level:+.1f} dBFS = {value:.2f} dB")
        failed |= bool(np.any(~np.isfinite(sndrs)))
        overload = overload_level(LEVELS, sndrs)
        print(f"  peak sndr = {np.nanmax(sndrs):.2f} dB at {LEVELS[int(np.nanargmax(sndrs))]:+.1f} dBFS")
        print(f"  overload = {'not reached by 0 dBFS' if overload is None else f'{overload:+.1f} dBFS'}")
        print(f"  dynamic range = {dynamic_range(LEVELS, sndrs):.1f} dB")
        sweep_axes.plot(LEVELS, sndrs, marker="o", ms=3, lw=1, label=corner)

        slow = run(path, codes=SLOW_RECORD, amplitude_dbfs=-3.0, frequency=SLOW_TONE_HZ)
        print(f"  10 kHz tone at -3 dBFS: sndr = {slow['sndr_db']:.2f} dB, sfdr = {slow['sfdr_db']:.2f} dB")

        codes_path = Path("build/model_records") / f"codes_{corner}.txt"
        codes_path.parent.mkdir(parents=True, exist_ok=True)
        tone = run(path, codes=RECORD, amplitude_dbfs=-3.0, out=codes_path)
        print(f"  150 kHz tone at -3 dBFS: sndr = {tone['sndr_db']:.2f} dB, sfdr = {tone['sfdr_db']:.2f} dB")
        codes = np.loadtxt(codes_path) / 7.0
        power = spectrum(codes)
        full_scale = power.max() / 10 ** (-3.0 / 10)
        frequency = np.arange(power.size) * 32e6 / codes.size
        spectra_axes.semilogx(frequency[1:], 10 * np.log10(np.maximum(power[1:] / full_scale, 1e-20)), lw=0.5,
                              label=f"{corner}, SNDR {tone['sndr_db']:.1f} dB")

    sweep_axes.set_xlabel("Input level (dBFS), 150 kHz")
    sweep_axes.set_ylabel("SNDR in 500 kHz (dB)")
    sweep_axes.set_title("Model, parameters from each corner's benches", fontsize=9)
    sweep_axes.grid(True, lw=0.3)
    sweep_axes.legend(fontsize=8)
    sweep_figure.tight_layout()
    sweep_figure.savefig(args.plot)
    spectra_axes.axvline(500e3, color="grey", ls="--", lw=0.8)
    spectra_axes.set_xlabel("Frequency (Hz)")
    spectra_axes.set_ylabel(f"dBFS (Hann, {RECORD} codes)")
    spectra_axes.set_title("Model at -3 dBFS, 150 kHz", fontsize=9)
    spectra_axes.set_ylim(-160, 5)
    spectra_axes.grid(True, which="both", lw=0.3)
    spectra_axes.legend(fontsize=7)
    spectra_figure.tight_layout()
    spectra_figure.savefig(args.spectra)
    print(f"wrote {args.plot} and {args.spectra}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
