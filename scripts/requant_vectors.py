#!/usr/bin/env python3
"""Flash code sequences for the requantizer bench, with the model's decision, correction and chop word each cycle."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.requantizer import Requantizer  # noqa: E402
from scripts.loop_check import simulate  # noqa: E402

LOOP_RC = (0.81, 1.0, 1.21)
LOOP_SAMPLES = 8192
TONE_DBFS = -3.0
TONE_HZ = 150e3
CLOCK_HZ = 32e6
SQUARE_PERIODS = range(2, 81)
SQUARE_REPEATS = 8
DC_LENGTH = 2000
RANDOM_LENGTH = 200000
SEED = 20240611
CODES = (-7, -5, -3, -1, 1, 3, 5, 7)


def loop_codes(rc, samples=LOOP_SAMPLES):
    amplitude = 7 * 10 ** (TONE_DBFS / 20)
    bin_index = round(TONE_HZ / CLOCK_HZ * samples) | 1
    codes, _, _, _ = simulate(samples, amplitude, bin_index, rc)
    return [int(v) for v in codes]


def square(period, repeats=SQUARE_REPEATS):
    return [7 if k % period < period // 2 else -7 for k in range(repeats * period)]


def review_segments(seed=SEED):
    """Square waves of every period, DC at every code and random codes, each from reset."""
    segments = [(f"square {period}", square(period)) for period in SQUARE_PERIODS]
    segments.append(("squares in a row", [v for period in SQUARE_PERIODS for v in square(period)]))
    segments += [(f"dc {v:+d}", [v] * DC_LENGTH) for v in CODES]
    generator = np.random.default_rng(seed)
    segments.append(("random", [int(v) for v in generator.choice(CODES, RANDOM_LENGTH)]))
    return segments


def model_rows(codes):
    """(v, d, c, chop) of each cycle from reset, and the peak |B| of the model."""
    requantizer = Requantizer()
    rows = []
    peak_b = 0
    for v in codes:
        d, c, _ = requantizer.step(v)
        rows.append((v, d, c, requantizer.chop))
        peak_b = max(peak_b, abs(requantizer.b_prev))
    if requantizer.saturated:
        raise RuntimeError("the model's B saturated on a bench sequence")
    return rows, peak_b


def write_vectors(path, segments):
    """One line a cycle: restart flag, v, d, c and the chop word registered on its falling edge.

    The first line gives the number of cycles.
    """
    lines = []
    for _, codes in segments:
        rows, _ = model_rows(codes)
        for index, (v, d, c, chop) in enumerate(rows):
            lines.append(f"{int(index == 0)} {v} {d} {c} {chop}")
    Path(path).write_text(f"{len(lines)}\n" + "\n".join(lines) + "\n")
    return len(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("--loop-samples", type=int, default=LOOP_SAMPLES)
    args = parser.parse_args()

    segments = [(f"loop rc {rc}", loop_codes(rc, args.loop_samples)) for rc in LOOP_RC]
    segments += review_segments()
    count = write_vectors(args.output, segments)
    for name, codes in segments:
        if name.startswith("loop") or name in ("squares in a row", "random"):
            _, peak_b = model_rows(codes)
            print(f"{name}: {len(codes)} cycles, peak |B| {peak_b}")
    print(f"{count} cycles of model vectors in {args.output}")


if __name__ == "__main__":
    main()
