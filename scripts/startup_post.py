#!/usr/bin/env python3
"""Start-up settling time: the last moment any watched node is outside its band."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from scripts.code_record import CLOCK_PERIOD, FIRST_EDGE, read_wrdata  # noqa: E402

CM_BAND = 0.010          # V about the settled common mode
BIAS_BAND = 0.01         # share of the end value
END_CYCLES = 10          # last ten clock cycles set the end values
BEFORE_EDGE = 1e-9       # read just before each rising edge, after the kickback of the last decision
# Peak differential swings of both integrators at -3 dBFS in the sine bench (tt, schematic).
X1_PEAK = 0.40
Y_PEAK = 0.25


def settle_time(time, traces):
    """traces: name -> (values, target, band). Returns the last time any trace leaves its band."""
    last_out = 0.0
    for name, (values, target, band) in traces.items():
        outside = np.abs(np.asarray(values) - target) > band
        if outside[-1]:
            raise ValueError(f"{name} has not settled by the end of the run")
        if np.any(outside):
            last_out = max(last_out, time[np.nonzero(outside)[0][-1] + 1])
    return last_out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = read_wrdata(folder / "settle.txt")
    for name in ("time", "cm1", "cm2", "ib1", "ib2", "x1", "y"):
        if name not in columns:
            sys.exit(f"startup: column {name} missing")
    edges = FIRST_EDGE + np.arange(1, int((columns["time"][-1] - FIRST_EDGE) / CLOCK_PERIOD) + 1) * CLOCK_PERIOD
    time = edges - BEFORE_EDGE
    sampled = {name: np.interp(time, columns["time"], columns[name]) for name in ("cm1", "cm2", "ib1", "ib2", "x1", "y")}
    end = {name: float(np.mean(sampled[name][-END_CYCLES:])) for name in ("cm1", "cm2", "ib1", "ib2")}
    traces = {
        "integ1 common mode": (sampled["cm1"], end["cm1"], CM_BAND),
        "integ2 common mode": (sampled["cm2"], end["cm2"], CM_BAND),
        "OTA1 bias": (sampled["ib1"], end["ib1"], BIAS_BAND * end["ib1"]),
        "OTA2 bias": (sampled["ib2"], end["ib2"], BIAS_BAND * end["ib2"]),
        "integ1 differential output": (sampled["x1"], 0.0, X1_PEAK),
        "integ2 differential output": (sampled["y"], 0.0, Y_PEAK),
    }
    for name, value in end.items():
        print(f"{name}_end_v = {value:.4f}")
    print(f"settle_ns = {settle_time(time, traces) * 1e9:.1f}")


if __name__ == "__main__":
    main()
