#!/usr/bin/env python3
"""Comparator offsets drawn on each corner's model parameters: SFDR and SNDR over the draws."""
import argparse
import concurrent.futures
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.characterize import read_parameters, write_parameters  # noqa: E402
from model.run_model import run  # noqa: E402
from scripts import flash_mismatch  # noqa: E402

DRAWS = 32
RECORD = 2 ** 15
TONE_DBFS = -3.0
TONES_HZ = (150e3, 165e3)
CHARGES = ("measured", "zero")
KINDS = ("chopped", "static")
SFDR_ROW_DB = 75.0
FLASH_RUNS = ROOT / "build" / "flash_mismatch"


# STATISTICS

def statistics(values):
    """Worst (lowest), 12.5th percentile and median of one case's figures.

    The percentile is the lowest value that at least 12.5% of the draws reach or fall under,
    the 4th lowest of 32.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no figures to take statistics of")
    if not np.all(np.isfinite(values)):
        raise ValueError("a figure is not a number")
    return {"worst": float(values.min()),
            "p12_5": float(np.percentile(values, 12.5, method="inverted_cdf")),
            "median": float(np.median(values))}


# DRAWS

def unit_draws(seed, draws=DRAWS):
    """Normal draws of the seven offsets, one row a draw. Every corner and kind takes the same
    rows, scaled by its own sigma, so the cases compare draw by draw."""
    return np.random.default_rng(seed).standard_normal((draws, 7))


def variant(values, kind, offsets, charges):
    """Parameters with one draw of offsets (V) applied as chopped or static, and the transition
    charges as measured or zero."""
    result = dict(values)
    for k, offset in enumerate(offsets):
        if kind == "chopped":
            result[f"off{k}"] = float(offset)
        elif kind == "static":
            result[f"thr{k}"] = values[f"thr{k}"] + float(offset)
            result[f"off{k}"] = 0.0
        else:
            raise ValueError(f"unknown kind {kind}")
    if charges == "zero":
        for name in result:
            if name.startswith("q_out_"):
                result[name] = 0.0
    elif charges != "measured":
        raise ValueError(f"unknown charges {charges}")
    return result


# SIGMA

def pooled_sigma_mv(folder):
    """Pooled offset sigma (half the threshold with the chop pins low less that with them high)
    of the flash bench's mismatch samples in one signoff sim --out folder."""
    logs = flash_mismatch.sample_logs(folder)
    summary = flash_mismatch.summarize([flash_mismatch.read_run(log) for log in logs])
    return float(math.sqrt(np.mean(np.square(summary["offset_sigma_mv"]))))


def sigmas_mv(corners, given):
    """Sigma of each corner: from --sigma (CORNER=MV, or MV for every corner), else from the
    runs of make flash-mismatch."""
    result = {}
    for item in given:
        corner, separator, text = item.rpartition("=")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"sigma '{item}' is not CORNER=MV or MV") from None
        if not value > 0:
            raise ValueError(f"sigma '{item}' must be positive")
        for name in ([corner] if separator else corners):
            result[name] = value
    for corner in corners:
        if corner not in result:
            result[corner] = pooled_sigma_mv(FLASH_RUNS / f"run.{corner}")
    return result


# RUNS

def model_case(job):
    corner, values, kind, draw, offsets, charges, tone = job
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "draw.params"
        write_parameters(path, variant(values, kind, offsets, charges),
                         [f"{corner}, {kind} draw {draw}, charges {charges}"])
        figures = run(path, codes=RECORD, amplitude_dbfs=TONE_DBFS, frequency=tone, seed=draw + 1)
    return figures["sfdr_db"], figures["sndr_db"]


def table(results, corners, sigma, kind, draws, seed):
    lines = [f"Model Monte Carlo, {kind} offsets, {draws} draws a case (seed {seed}), {RECORD} codes "
             f"at {TONE_DBFS:g} dBFS",
             "", "| Corner | Sigma | Tone | Charges | SFDR worst | 12.5% | median | under 75 dB "
             "| SNDR worst | 12.5% | median |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for tone in TONES_HZ:
            for charges in CHARGES:
                figures = results[(corner, tone, charges)]
                sfdr = statistics([pair[0] for pair in figures])
                sndr = statistics([pair[1] for pair in figures])
                under = sum(pair[0] < SFDR_ROW_DB for pair in figures)
                lines.append(f"| {corner} | {sigma[corner]:.2f} mV | {tone / 1e3:g} kHz | {charges} "
                             f"| {sfdr['worst']:.2f} | {sfdr['p12_5']:.2f} | {sfdr['median']:.2f} | {under} "
                             f"| {sndr['worst']:.2f} | {sndr['p12_5']:.2f} | {sndr['median']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="+", metavar="CORNER=FILE", help="a parameter file of the model bench")
    parser.add_argument("--kind", choices=KINDS, default="chopped")
    parser.add_argument("--sigma", action="append", default=[], metavar="[CORNER=]MV",
                        help="offset sigma; default, the pooled offset sigma of make flash-mismatch")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "model_monte_carlo"))
    args = parser.parse_args(argv)

    try:
        files = {}
        for item in args.params:
            corner, _, path = item.partition("=")
            if not path:
                raise ValueError(f"'{item}' is not CORNER=FILE")
            files[corner] = read_parameters(path)
        corners = list(files)
        sigma = sigmas_mv(corners, args.sigma)
    except (ValueError, OSError) as error:
        sys.exit(f"model_monte_carlo: {error}")
    if args.draws < 1 or args.jobs < 1:
        sys.exit("model_monte_carlo: need at least one draw and one job")

    draws = unit_draws(args.seed, args.draws)
    jobs = [(corner, files[corner], args.kind, draw, draws[draw] * sigma[corner] * 1e-3, charges, tone)
            for corner in corners for tone in TONES_HZ for charges in CHARGES for draw in range(args.draws)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(model_case, job) for job in jobs]
        try:
            outcomes = [future.result() for future in futures]
        except (RuntimeError, ValueError, OSError) as error:
            for future in futures:
                future.cancel()
            sys.exit(f"model_monte_carlo: {error}")

    results = {}
    rows = ["corner kind tone_hz charges draw sfdr_db sndr_db " + " ".join(f"offset{k}_mv" for k in range(7))]
    for job, (sfdr, sndr) in zip(jobs, outcomes):
        corner, _, kind, draw, offsets, charges, tone = job
        results.setdefault((corner, tone, charges), []).append((sfdr, sndr))
        rows.append(f"{corner} {kind} {tone:g} {charges} {draw} {sfdr:.3f} {sndr:.3f} "
                    + " ".join(f"{1e3 * offset:+.3f}" for offset in offsets))
    text = table(results, corners, sigma, args.kind, args.draws, args.seed)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"summary_{args.kind}.txt").write_text(text + "\n")
    (out / f"draws_{args.kind}.txt").write_text("\n".join(rows) + "\n")
    print(text)
    print(f"wrote {out / f'summary_{args.kind}.txt'} and {out / f'draws_{args.kind}.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
