#!/usr/bin/env python3
"""Requantizer bench: model vectors and a seeded run through Verilator, 10^7 cycles in all."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 10_000_000
SEED = 1


def bench_failures(text, cycles=CYCLES):
    """Failed cycles from the bench's log, which must have checked every cycle."""
    counted = re.search(r"^cycles (\d+) ", text, re.M)
    failures = re.search(r"^failures = (\d+)$", text, re.M)
    if not counted or not failures:
        raise ValueError("the bench gave no count of its cycles and failures")
    if int(counted.group(1)) != cycles:
        raise ValueError(f"the bench checked {counted.group(1)} cycles and not {cycles}")
    return int(failures.group(1))


def run(command, work, log_name):
    with open(work / log_name, "w") as log:
        status = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (work / log_name).read_text()
    if status != 0:
        print(text[-3000:])
        raise SystemExit(f"{command[0]} failed with exit {status}, see {work / log_name}")
    return text


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # model vectors, made afresh on every run
    print(run([sys.executable, str(ROOT / "scripts" / "requant_vectors.py"), "vectors.txt"], work, "vectors.log"),
          end="")

    # Verilator build
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", "requant_bench", "-Mdir", "obj", "-j", "1",
         str(ROOT / "rtl" / "dq_requant.sv"), str(ROOT / "tests" / "rtl" / "requant_bench.sv")], work, "verilate.log")

    text = run([str(work / "obj" / "Vrequant_bench"), "+vectors=vectors.txt", f"+cycles={CYCLES}", f"+seed={SEED}"],
               work, "bench.log")
    lines = [line for line in text.splitlines() if line.startswith(("FAIL", "cycles "))]
    print("\n".join(lines))
    try:
        failures = bench_failures(text)
    except ValueError as error:
        raise SystemExit(f"{work / 'bench.log'}: {error}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
