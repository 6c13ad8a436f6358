#!/usr/bin/env python3
"""Model benches: the blocks characterized at this corner and sample, then the real-number model run on them."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.run_model import REPORTED, read_parameters, run  # noqa: E402

RECORD = 2 ** 15
TONE_DBFS = -3.0
TONE_HZ = 150e3
NOISE_SEED = 1


def characterize(folder):
    """Parameter file of the blocks as simulated at this corner; exits when a simulation fails."""
    params = folder / "model.params"
    result = subprocess.run([sys.executable, "-m", "model.characterize", str(params)], cwd=ROOT)
    if result.returncode != 0 or not params.exists():
        sys.exit(f"model bench: characterization failed (exit {result.returncode}), see {folder}")
    return params


def print_parameters(params):
    for name, value in read_parameters(params).items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", type=int, default=RECORD)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    params = characterize(folder)
    print_parameters(params)
    try:
        figures = run(params, codes=args.codes, amplitude_dbfs=TONE_DBFS, frequency=TONE_HZ, seed=NOISE_SEED,
                      out=folder / "codes.txt")
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"model bench: {error}")
    for name in ("sndr_db", "sfdr_db"):
        print(f"{name} = {figures[name]:.3f}")
    for name in REPORTED:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
