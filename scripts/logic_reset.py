#!/usr/bin/env python3
"""Reset test of the requantizer in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.requantizer import CHOP_SEED, chop_step  # noqa: E402

CHOP_WORDS = 16


def chop_words(count=CHOP_WORDS):
    """The twin's first chop words after reset, as the reset test reads them."""
    lfsr, words = CHOP_SEED, []
    for _ in range(count):
        lfsr, word = chop_step(lfsr)
        words.append(f"{word:07b}")
    return "\n".join(words) + "\n"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_reset")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "chop_words.txt").write_text(chop_words())
    binary = work / "requant_reset"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "dq_requant.sv"),
                            str(ROOT / "tests" / "rtl" / "requant_reset.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr)
        raise SystemExit(f"iverilog failed with exit {build.returncode}")
    result = subprocess.run(["vvp", "-n", str(binary), "+words=chop_words.txt"], cwd=work, capture_output=True,
                            text=True)
    (work / "reset.log").write_text(result.stdout + result.stderr)
    print(result.stdout + result.stderr, end="")
    if result.returncode != 0 or not re.search(r"^unknowns = \d+$", result.stdout, re.M):
        raise SystemExit(f"the reset test ended without its count (exit {result.returncode})")


if __name__ == "__main__":
    main()
