#!/usr/bin/env python3
"""Flash thresholds and resolve time over mismatch, from the logs of the flash bench's samples."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

NOMINAL_MV = tuple(-150 + 50 * k for k in range(7))
FIGURES = tuple(f"thr_mv_t{k}" for k in range(7)) + ("resolve_ns", "unstable_count", "wrong_count")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_run(path):
    """Figures of one sample's run.log; each must be printed once, as a number."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{path}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} = {value} is not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def summarize(runs):
    """Mean and sigma of each threshold's error, and the worst resolve time with its run."""
    if len(runs) < 2:
        raise ValueError(f"{len(runs)} samples, a sigma needs two")
    errors = np.array([[run[f"thr_mv_t{k}"] - NOMINAL_MV[k] for k in range(7)] for run in runs])
    resolve = np.array([run["resolve_ns"] for run in runs])
    worst = int(np.argmax(resolve))
    return {
        "samples": len(runs),
        "mean_mv": errors.mean(axis=0),
        "sigma_mv": errors.std(axis=0, ddof=1),
        "worst_resolve_ns": float(resolve[worst]),
        "worst_run": worst,
        "unstable": int(sum(run["unstable_count"] for run in runs)),
        "wrong": int(sum(run["wrong_count"] for run in runs)),
    }


def sample_logs(folder):
    """run.log of every sample under a signoff sim --out folder, in sample order."""
    logs = list(Path(folder).glob("spec/flash/*_sample_*/run.log"))
    if not logs:
        raise ValueError(f"{folder}: no sample logs")
    return sorted(logs, key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))


def report(corner, summary, logs):
    lines = [f"{corner}: {summary['samples']} samples",
             "| threshold | mean error (mV) | sigma (mV) |",
             "|---|---|---|"]
    for k in range(7):
        lines.append(f"| t{k} | {summary['mean_mv'][k]:+.2f} | {summary['sigma_mv'][k]:.2f} |")
    lines.append(f"worst resolve time {summary['worst_resolve_ns']:.3f} ns ({logs[summary['worst_run']].parent.name}), "
                 f"{summary['unstable']} unstable and {summary['wrong']} wrong decisions")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER", help="a signoff sim --out folder for each corner")
    args = parser.parse_args(argv)
    try:
        for entry in args.runs:
            corner, _, folder = entry.partition("=")
            if not folder:
                raise ValueError(f"{entry}: expected CORNER=FOLDER")
            logs = sample_logs(folder)
            print(report(corner, summarize([read_run(log) for log in logs]), logs))
            print()
    except ValueError as error:
        sys.exit(f"flash_mismatch: {error}")


if __name__ == "__main__":
    main()
