#!/usr/bin/env python3
"""Whole modulator at plus and minus half scale: error of the mean of 256 codes, and the model's mean beside it."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scripts.code_record import flash_codes, read_wrdata  # noqa: E402
from scripts.dsm_metrics import plain_mean  # noqa: E402
from scripts.model_bench import characterize  # noqa: E402
from model.run_model import run  # noqa: E402

SETTLE = 20
RECORD = 256
HALF_SCALE_V = 0.25
STOP = "8.66u"          # past the 276th rising edge and its CODE sample
MODEL_RECORD = 2 ** 14   # the model's mean, long enough that its own shaped noise is negligible


def deck_text(vin_dc, options="", control=""):
    fixture = (ROOT / "benches" / "modulator.inc").read_text().replace("$ROOT", str(ROOT))
    lines = [
        f"Modulator at {vin_dc:+.3f} V differential DC",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".param vdd_start={vdd} vdda_ramp=100p",
        f".param vin_dc={vin_dc} vin_amp=0 fin=150k t_reset=100n",
    ]
    if options:
        lines.append(f".options {options}")
    lines += [f".include {ROOT / 'cells' / name}.sp" for name in ("integ2", "flash", "dqdsm")]
    lines += [
        fixture,
        (ROOT / "benches" / "initial.inc").read_text(),
        ".save v(code2) v(code1) v(code0)",
        ".control",
        *([control] if control else []),
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.2n {STOP} 0 1n",
        "wrdata codes.txt v(code2) v(code1) v(code0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start(folder, name, vin_dc, options="", control=""):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text(deck_text(vin_dc, options, control))
    log = open(work / "run.log", "w")
    return work, log, subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)


def finish(work, log, process, vin_dc):
    returncode = process.wait()
    log.close()
    text = (work / "run.log").read_text()
    if returncode != 0 or "Error" in text or "error:" in text:
        sys.exit(f"halfscale: ngspice failed at {vin_dc:+} V, see {work / 'run.log'}")
    codes = flash_codes(read_wrdata(work / "codes.txt"), SETTLE, RECORD, float(os.environ["SIGNOFF_VDD"]))
    return plain_mean(codes) / 7.0


def error_pct(mean, ideal):
    return 100 * (mean - ideal) / 2


def main():
    parser = argparse.ArgumentParser()
    # The start-up bench's setting; the strict one is --options method=gear --control ''. Plain trapezoidal at
    # reltol 3e-4 stopped with 'timestep too small' at 7.43 us at -half scale at ff_hot, and xmu 0.45 damps it.
    parser.add_argument("--options", default="method=trap reltol=3e-4 xmu=0.45",
                        help=".options line of the integration setting")
    parser.add_argument("--control", default="set xtrtol=3", help="first line of the .control block, for the same")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    # MODEL AT THE SAME INPUTS
    params = characterize(folder)
    try:
        model_positive = run(params, codes=MODEL_RECORD, amplitude_dbfs=None, dc=HALF_SCALE_V)["mean_code"]
        model_negative = run(params, codes=MODEL_RECORD, amplitude_dbfs=None, dc=-HALF_SCALE_V)["mean_code"]
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"halfscale: model failed: {error}")

    # TRANSISTORS
    # one polarity after the other, so the bench holds one core as signoff counts it
    positive = finish(*start(folder, "pos", HALF_SCALE_V, args.options, args.control), HALF_SCALE_V)
    negative = finish(*start(folder, "neg", -HALF_SCALE_V, args.options, args.control), -HALF_SCALE_V)
    print(f"error_pos_pct = {error_pct(positive, 0.5):.4f}")
    print(f"error_neg_pct = {error_pct(negative, -0.5):.4f}")
    print(f"model_error_pos_pct = {error_pct(model_positive, 0.5):.4f}")
    print(f"model_error_neg_pct = {error_pct(model_negative, -0.5):.4f}")
    print(f"model_diff_pos_pct = {error_pct(model_positive, positive):.4f}")
    print(f"model_diff_neg_pct = {error_pct(model_negative, negative):.4f}")


if __name__ == "__main__":
    main()
