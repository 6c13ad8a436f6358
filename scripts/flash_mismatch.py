#!/usr/bin/env python3
"""Flash offsets, static thresholds, resolve time and chop kickback over mismatch, from the logs of the flash bench's samples."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

NOMINAL_MV = tuple(-150 + 50 * k for k in range(7))
KICKBACK = ("kick_in_peak_mv", "kick_in_edge_mv", "kick_tap_peak_mv", "kick_tap_edge_mv")
FIGURES = (tuple(f"thr_mv_t{k}" for k in range(7)) + tuple(f"offset_mv_t{k}" for k in range(7))
           + ("resolve_ns", "unstable_count", "wrong_count") + KICKBACK)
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
        if not np.isfinite(found[name]):
            raise ValueError(f"{path}: {name} = {value} is not finite")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def summarize(runs):
    """Sigma of each offset and pooled, mean and sigma of each static threshold error, and the
    worst resolve time and kickback with their runs."""
    if len(runs) < 2:
        raise ValueError(f"{len(runs)} samples, a sigma needs two")
    offsets = np.array([[run[f"offset_mv_t{k}"] for k in range(7)] for run in runs])
    errors = np.array([[run[f"thr_mv_t{k}"] - NOMINAL_MV[k] for k in range(7)] for run in runs])
    offset_sigma = offsets.std(axis=0, ddof=1)
    worst = {}
    for name in ("resolve_ns",) + KICKBACK:
        values = np.array([run[name] for run in runs])
        index = int(np.argmax(values))
        worst[name] = (float(values[index]), index)
    return {
        "samples": len(runs),
        "offset_mean_mv": offsets.mean(axis=0),
        "offset_sigma_mv": offset_sigma,
        "pooled_offset_sigma_mv": float(np.sqrt(np.mean(offset_sigma ** 2))),
        "error_mean_mv": errors.mean(axis=0),
        "error_sigma_mv": errors.std(axis=0, ddof=1),
        "worst": worst,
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
    def sample(name):
        value, index = summary["worst"][name]
        return value, logs[index].parent.name

    lines = [f"{corner}: {summary['samples']} samples, pooled offset sigma {summary['pooled_offset_sigma_mv']:.2f} mV",
             "| threshold | offset sigma (mV) | offset mean (mV) | static error sigma (mV) | static error mean (mV) |",
             "|---|---|---|---|---|"]
    for k in range(7):
        lines.append(f"| t{k} | {summary['offset_sigma_mv'][k]:.2f} | {summary['offset_mean_mv'][k]:+.2f} "
                     f"| {summary['error_sigma_mv'][k]:.2f} | {summary['error_mean_mv'][k]:+.2f} |")
    lines.append("worst resolve time {:.3f} ns ({})".format(*sample("resolve_ns")))
    lines.append("worst kickback: input {:.2f} mV peak ({}), {:.4f} mV at the edge ({}); "
                 "tap pair {:.2f} mV peak ({}), {:.4f} mV at the edge ({})".format(
                     *sample("kick_in_peak_mv"), *sample("kick_in_edge_mv"),
                     *sample("kick_tap_peak_mv"), *sample("kick_tap_edge_mv")))
    lines.append(f"{summary['unstable']} unstable and {summary['wrong']} wrong decisions")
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
