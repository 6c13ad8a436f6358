#!/usr/bin/env python3
"""Share of each comparator device in the threshold variance, from the runs of the comparator_offset bench."""
import argparse
import math
import re
import sys
from pathlib import Path

# sg13g2_moslv_mismatch.lib: threshold and current-factor sigma over sqrt(m W L) in um,
# and absolute width and length draws whatever the area
KIT = {
    "sg13_lv_nmos": {"delvto": 3.9e-3, "factuo": 0.005},
    "sg13_lv_pmos": {"delvto": 2.2e-3, "factuo": 0.0033},
}
WIDTH_SIGMA = 4e-9
LENGTH_SIGMA = 2e-9
PARAMETERS = ("delvto", "factuo", "w", "l")
THRESHOLDS = ("t3", "t6")
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")

GROUPS = (
    ("input devices", r"xin[12]|xref[12]"),
    ("reset PMOS at the pair drains", r"xrs[34]"),
    ("reset PMOS at the outputs", r"xrs[12]"),
    ("latch NMOS", r"xnl[12]"),
    ("latch PMOS", r"xpl[12]"),
    ("tail", r"xtail"),
    ("inverters", r"xip[12]|xin[34]"),
    ("SR latch", r"xs[pn]\d+"),
    ("chop switches", r"xsw\d+|xcb\d+"),
)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text} is not a SPICE number")
    value = float(match.group(1))
    return value * SUFFIX[match.group(2).lower()] if match.group(2) else value


def group_of(device):
    for name, pattern in GROUPS:
        if re.fullmatch(pattern, device):
            return name
    raise ValueError(f"{device} belongs to no group")


def read_devices(netlist, subcircuit="comparator"):
    """Model, total width, length and multiplier of every MOS of a subcircuit, in metres."""
    devices = {}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or len(words) < 6 or words[5] not in KIT:
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            devices[words[0]] = {"model": words[5], "w": spice_number(values["w"]), "l": spice_number(values["l"]),
                                 "m": spice_number(values.get("m", "1"))}
        except KeyError as missing:
            raise ValueError(f"{netlist}: {words[0]} has no {missing.args[0]}") from None
    if not devices:
        raise ValueError(f"{netlist}: no MOS in subcircuit {subcircuit}")
    return devices


def sigmas(device):
    """The kit's one-sigma draw of each parameter, in the unit that the bench steps it by."""
    area = device["m"] * device["w"] * device["l"] * 1e12
    kit = KIT[device["model"]]
    return {"delvto": kit["delvto"] / math.sqrt(area), "factuo": kit["factuo"] / math.sqrt(area),
            "w": WIDTH_SIGMA, "l": LENGTH_SIGMA}


def read_log(path):
    """Steps, nominal thresholds and threshold shifts (mV) that one run of the bench printed."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    steps, nominal, shifts, counts = {}, {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0].startswith("ERROR"):
                raise ValueError(f"{path}: {line.strip()}")
            if words[0] == "step" and len(words) == 3:
                steps[words[1]] = float(words[2])
            elif words[0] == "shift" and len(words) == 5:
                key = (words[1], words[2].split(".")[0], words[3])
                if key in shifts:
                    raise ValueError(f"{path}: {' '.join(key)} printed twice")
                shifts[key] = float(words[4])
            elif len(words) == 3 and words[1] == "=" and words[0].startswith("thr_mv_"):
                nominal[words[0][len("thr_mv_"):]] = float(words[2])
            elif len(words) == 3 and words[1] == "=" and words[0] in ("unresolved_count", "inconsistent_count"):
                counts[words[0].split("_")[0]] = int(float(words[2]))
        except ValueError as error:
            if str(error).startswith(str(path)):
                raise
            raise ValueError(f"{path}: cannot read '{line.strip()}'") from None
    missing = [name for name in PARAMETERS if name not in steps]
    missing += [f"thr_mv_{name}" for name in THRESHOLDS if name not in nominal]
    missing += [f"{name}_count" for name in ("unresolved", "inconsistent") if name not in counts]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in list(shifts.values()) + list(steps.values())):
        raise ValueError(f"{path}: a figure is not finite")
    return {"steps": steps, "nominal": nominal, "shifts": shifts, **counts}


def breakdown(run, devices):
    """One-sigma threshold shift of every device and parameter, and the variance by device and group."""
    seen = {device for _, device, _ in run["shifts"]}
    unknown = sorted(seen - set(devices))
    if unknown:
        raise ValueError(f"shifts of devices that the netlist lacks: {', '.join(unknown)}")
    result = {}
    for threshold in THRESHOLDS:
        terms, by_device, by_group = {}, {}, {}
        for device, sizes in devices.items():
            sigma = sigmas(sizes)
            for parameter in PARAMETERS:
                key = (threshold, device, parameter)
                if key not in run["shifts"]:
                    raise ValueError(f"no shift of {device} {parameter} at {threshold}")
                terms[device, parameter] = run["shifts"][key] * sigma[parameter] / run["steps"][parameter]
            variance = sum(terms[device, parameter] ** 2 for parameter in PARAMETERS)
            by_device[device] = variance
            by_group[group_of(device)] = by_group.get(group_of(device), 0.0) + variance
        total = sum(by_device.values())
        if total <= 0:
            raise ValueError(f"no threshold variance at {threshold}")
        result[threshold] = {"nominal_mv": run["nominal"][threshold], "sigma_mv": math.sqrt(total), "terms": terms,
                             "device_share": {name: value / total for name, value in by_device.items()},
                             "group_share": {name: by_group.get(name, 0.0) / total for name, _ in GROUPS}}
    return result


def report(corner, result, devices, unresolved, inconsistent):
    lines = [f"{corner}: t3 at {result['t3']['nominal_mv']:+.3f} mV, sigma {result['t3']['sigma_mv']:.2f} mV; "
             f"t6 at {result['t6']['nominal_mv']:+.3f} mV, sigma {result['t6']['sigma_mv']:.2f} mV; "
             f"{unresolved} unresolved decisions, {inconsistent} against the sign of the late difference",
             "",
             "| group | share at t3 | share at t6 |",
             "|---|---|---|"]
    for name, _ in GROUPS:
        lines.append(f"| {name} | {100 * result['t3']['group_share'][name]:.1f}% "
                     f"| {100 * result['t6']['group_share'][name]:.1f}% |")
    lines += ["",
              "| device | W / L (um) | share at t3 | share at t6 | one-sigma shift at t3, delvto / factuo / w / l (mV) |",
              "|---|---|---|---|---|"]
    order = sorted(devices, key=lambda name: -result["t3"]["device_share"][name])
    for name in order:
        sizes = devices[name]
        multiplier = f" m={sizes['m']:g}" if sizes["m"] != 1 else ""
        terms = " / ".join(f"{result['t3']['terms'][name, parameter]:+.2f}" for parameter in PARAMETERS)
        lines.append(f"| {name} | {sizes['w'] * 1e6:g} / {sizes['l'] * 1e6:g}{multiplier} "
                     f"| {100 * result['t3']['device_share'][name]:.1f}% "
                     f"| {100 * result['t6']['device_share'][name]:.1f}% | {terms} |")
    return "\n".join(lines)


def corner_runs(folder):
    """run.log and netlist of each corner under a signoff sim --out folder, tt first."""
    runs = sorted(Path(folder).glob("spec/comparator_offset/*/run.log"))
    if not runs:
        raise ValueError(f"{folder}: no runs of comparator_offset")

    def rank(path):
        corner = path.parent.name
        return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)

    return [(path.parent.name, path, path.parent / "cells.spice") for path in sorted(runs, key=rank)]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="a signoff sim --out folder of the comparator_offset bench")
    args = parser.parse_args(argv)
    try:
        for corner, log, netlist in corner_runs(args.folder):
            devices = read_devices(netlist)
            run = read_log(log)
            print(report(corner, breakdown(run, devices), devices, run["unresolved"], run["inconsistent"]))
            print()
    except ValueError as error:
        sys.exit(f"offset_breakdown: {error}")


if __name__ == "__main__":
    main()
