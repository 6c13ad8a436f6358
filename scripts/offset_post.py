#!/usr/bin/env python3
"""Input-referred offset from the sinc2-weighted mean of the settled codes."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from scripts.code_record import flash_codes, read_wrdata  # noqa: E402
from scripts.dsm_metrics import sinc2_mean  # noqa: E402

UNIT_MV = 500.0 / 7      # code +7 stands for +0.5 V differential


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=int, default=10)
    parser.add_argument("--record", type=int, default=64)
    parser.add_argument("--file", default="codes.txt")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    codes = flash_codes(read_wrdata(folder / args.file), args.settle, args.record, supply)
    print(f"vos_mv = {sinc2_mean(codes) * UNIT_MV:.4f}")


if __name__ == "__main__":
    main()
