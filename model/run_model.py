#!/usr/bin/env python3
"""Run the compiled real-number model on a parameter file and print its figures."""
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scripts.dsm_metrics import plain_mean, sfdr_db, sndr_db  # noqa: E402

MODEL = ROOT / "build" / "model" / "Vmodel_tb"
FULL_SCALE = 1.0        # V peak-to-peak differential, code +7 at +0.5 V
BAND = 500e3
REPORTED = ("peak_x1", "peak_y", "requant_saturated")


def read_parameters(path):
    """The name and value pairs of a parameter file that parse.

    The model itself judges the file and fails on a bad line, so its message reaches the user.
    """
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        try:
            if len(words) == 2:
                values[words[0]] = float(words[1])
        except ValueError:
            pass
    return values


def scaled_copy(path, rc_scale, folder):
    """The parameter file with c1 and c2 scaled, so every RC product of the loop moves by rc_scale."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 2 and words[0] in ("c1", "c2"):
            line = f"{words[0]} {float(words[1]) * rc_scale:.9g}"
        lines.append(line)
    scaled = Path(folder) / "scaled.params"
    scaled.write_text("\n".join(lines) + "\n")
    return scaled


def coherent_bin(frequency, f_clk, codes):
    """Odd bin nearest the frequency, so the tone shares no factor with the record length."""
    bin_index = int(round(frequency / f_clk * codes))
    if bin_index % 2 == 0:
        bin_index += 1 if frequency / f_clk * codes >= bin_index else -1
    return max(bin_index, 1)


def run(params, codes=2 ** 14, settle=64, amplitude_dbfs=-3.0, frequency=150e3, dc=0.0, seed=1,
        rc_scale=1.0, out=None, model=MODEL, trace=None):
    """Runs the model and returns its figures as a dict; raises RuntimeError when the model fails."""
    if not Path(model).exists():
        raise RuntimeError(f"{model} is not built (make model)")
    values = read_parameters(params)
    if "f_clk" not in values:
        raise RuntimeError(f"{params}: parameter f_clk is missing")
    f_clk = values["f_clk"]

    amplitude = 0.0 if amplitude_dbfs is None else FULL_SCALE / 2 * 10 ** (amplitude_dbfs / 20)
    bin_index = coherent_bin(frequency, f_clk, codes) if amplitude > 0 else 0
    tone = bin_index * f_clk / codes

    with tempfile.TemporaryDirectory() as folder:
        if rc_scale != 1.0:
            params = scaled_copy(params, rc_scale, folder)
        out_path = Path(out) if out else Path(folder) / "codes.txt"
        command = [str(model), f"+params={params}", f"+codes={codes}", f"+settle={settle}",
                   f"+amplitude={amplitude:.12g}", f"+frequency={tone:.12g}", f"+dc={dc:.12g}",
                   f"+seed={seed}", f"+out={out_path}"]
        if trace:
            command.append(f"+trace={trace}")
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or "%Error" in result.stdout + result.stderr:
            message = (result.stdout + result.stderr).strip().splitlines()
            raise RuntimeError("model failed: " + " / ".join(message[-4:]))
        record = np.loadtxt(out_path, ndmin=1)

    if record.size != codes or not np.all(np.isin(record, np.arange(-7, 8, 2))):
        raise RuntimeError(f"model wrote {record.size} codes, or a code that is not odd within +/-7")
    figures = {}
    for name in REPORTED:
        match = re.search(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
        if not match:
            raise RuntimeError(f"model printed no {name}")
        figures[name] = float(match.group(1))

    normalized = record / 7.0
    band_bins = int(BAND / f_clk * codes)
    if amplitude > 0:
        figures["sndr_db"] = sndr_db(normalized, bin_index, band_bins)
        figures["sfdr_db"] = sfdr_db(normalized, bin_index, band_bins)
    figures["mean_code"] = plain_mean(normalized)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("--codes", type=int, default=2 ** 14)
    parser.add_argument("--settle", type=int, default=64)
    parser.add_argument("--amplitude", type=float, default=-3.0, help="tone in dBFS")
    parser.add_argument("--no-tone", action="store_true", help="DC input only")
    parser.add_argument("--frequency", type=float, default=150e3, help="moved to the nearest odd coherent bin")
    parser.add_argument("--dc", type=float, default=0.0, help="V differential")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--rc-scale", type=float, default=1.0, help="scales C1 and C2")
    parser.add_argument("--out", help="keep the codes in this file")
    parser.add_argument("--model", default=str(MODEL))
    args = parser.parse_args()
    try:
        figures = run(args.params, args.codes, args.settle, None if args.no_tone else args.amplitude,
                      args.frequency, args.dc, args.seed, args.rc_scale, args.out, args.model)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "sfdr_db", "mean_code") + REPORTED:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
