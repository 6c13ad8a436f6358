#!/usr/bin/env python3
"""SNDR of the sine bench from the CODE bits that the deck wrote."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from scripts.code_record import flash_codes, read_wrdata  # noqa: E402
from scripts.dsm_metrics import sndr_db  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=int, default=20)
    parser.add_argument("--record", type=int, default=640)
    parser.add_argument("--bin", type=int, default=3)
    parser.add_argument("--band-bins", type=int, default=10)
    parser.add_argument("--file", default="codes.txt")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    codes = flash_codes(read_wrdata(folder / args.file), args.settle, args.record, supply)
    print(f"sndr_db = {sndr_db(codes / 7.0, args.bin, args.band_bins):.2f}")
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")


if __name__ == "__main__":
    main()
