"""Characterize the modulator's blocks at one corner and sample, and write the model's parameter file."""
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# BENCH CONSTANTS
F_CLK = 32e6
PERIOD = 1 / F_CLK
JITTER_RMS = 2e-12
VREFP = 0.85
VREFN = 0.35
VCM = 0.6
R_REF = 20.0
FIRST_RISE = 5e-9       # start of the first rising clock ramp
RAMP = 100e-12
LOGIC_DELAY = 0.471e-9  # clock crossing at 30% or 70% of the supply, bridge and d_cosim delay

PARAMETERS = (
    "f_clk", "jitter_rms", "t_outer", "t_inner", "vrefp", "vrefn", "vcm", "r_ref", "c_ref",
    "g_in", "c1", "vg1", "g_res", "ota1_a0", "ota1_fu", "ota1_fp2", "ota1_swing", "noise_in",
    "g_outp_refp", "g_outp_refn", "g_outp_vcm", "g_outn_refp", "g_outn_refn", "g_outn_vcm",
    *(f"q_out_{x}{y}" for x in "nzp" for y in "nzp"),
    "c2", "rz", "g12", "vg2", "ota2_a0", "ota2_fu", "ota2_fp2", "ota2_swing",
    "g_inner_refp", "g_inner_refn",
    *(f"g_corr{w}_{r}" for w in (1, 2, 4, 8) for r in ("refp", "refn", "vcm")),
    *(f"thr{k}" for k in range(7)),
    *(f"off{k}" for k in range(7)),
)

# Static codes of the loop decks: four inner elements high and the 2-half-unit correction
# element low, which leaves integ1's output about 16 mV from zero.
INNER_CODE = (0, 0, 0, 1, 1, 1, 1)                  # T6 .. T0
CORRECTION_CODE = ("z", "n", "z", "z")             # weights 1, 2, 4, 8 (CP0 .. CP3)
CORRECTION_WEIGHTS = (1, 2, 4, 8)

# Sequences of the transient, one state a falling edge
OUTER_SEQUENCE = "zzzpnnppznzz"
INNER_SEQUENCE = (1, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1)
OUTER_WINDOWS = {"zp": 3, "pn": 4, "nn": 5, "np": 6, "pp": 7, "pz": 8, "zn": 9, "nz": 10, "zz": 11}
STATIC_WINDOWS = {"n": 5, "p": 7, "z": 11}
INNER_STATIC = {1: 2, 0: 7}
LAST_WINDOW = 11

# Flash search
THRESHOLDS_NOMINAL = tuple(-0.15 + 0.05 * k for k in range(7))
# The 24 mismatch samples of the CI run of commit e4943f5 put every threshold of the chopped flash
# within 18.25 mV of its nominal value at both chop levels; 32 mV is about 4.9 sigma of its offset.
# On the same 0.5 mV grid as the earlier 64 mV span in 8 steps, the nominal tt deck and the deck
# of tt sample 1 (both chop levels) read the same thresholds in one step less. A threshold outside
# the span fails the characterization, as one 33 to 40 mV off did before the comparator resize.
FLASH_SPAN = 0.032
FLASH_STEPS = 7          # 0.5 mV brackets
FLASH_LEAD_VALUE = -0.2  # so every test follows an input 50 mV below it
FLASH_FIRST_RISE = 10e-9
FLASH_LEAD = 2           # the first decision after the operating point reads 1 mV off
FLASH_SAMPLE = 25e-9     # decisions read this long after the rising edge
CHOP_LEVELS = (0, 1)
# On the corner's nominal models (no mismatch sample) the comparators are symmetric, and the two
# chop levels read the same thresholds to the last bracket at every corner (CI run of commit
# dfd0c60), so those runs bisect chop 0 alone and take every offset as zero.
NOMINAL_CHOP_LEVELS = (0,)


class CharacterizationError(Exception):
    pass


# RUNNING NGSPICE

class Runner:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu = {}
        self.last = None

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        self.last = (deck, log)
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.monotonic()
        with open(log, "w") as handle:
            code = subprocess.call(["ngspice", "-b", deck.name], cwd=self.folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime,
                          time.monotonic() - started)
        output = log.read_text(errors="replace")
        problem = failure_of(output)
        if code != 0 or problem:
            raise CharacterizationError(f"deck {deck} failed ({problem or f'exit {code}'}), see {log}")
        return output


def failure_of(log):
    for pattern in (r"^Error", r"\berror:", r"Simulation interrupted", r"doAnalyses", r"[Tt]imestep too small",
                    r"^ERROR"):
        match = re.search(pattern, log, re.MULTILINE)
        if match:
            line = log[log.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
            return line.strip()
    return ""


# PARSING

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def figures(log, names):
    """Values printed as 'name = number'; every name must appear exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise CharacterizationError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise CharacterizationError(f"{name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise CharacterizationError(f"{name} = {text} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterizationError(f"not printed: {', '.join(missing)}")
    return found


def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name, real vectors only."""
    lines = table_lines(path)
    return table_columns(path, lines, 1, names)


def read_tables(path, names):
    """Columns of each run that a wrdata with appendwrite added to one file, split at its header lines."""
    lines = table_lines(path)
    starts = [index for index, line in enumerate(lines) if line == lines[0]]
    ends = starts[1:] + [len(lines)]
    return [table_columns(path, lines[:end], start + 1, names) for start, end in zip(starts, ends)]


def table_lines(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacterizationError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise CharacterizationError(f"{path} is empty")
    return lines


def table_columns(path, lines, first, names):
    """Columns of the rows lines[first:], named by the header lines[first - 1]."""
    header = [name.lower() for name in lines[first - 1].split()]
    rows = []
    for number, line in enumerate(lines[first:], start=first + 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise CharacterizationError(f"{path}:{number}: {len(fields)} fields where {len(header)} are named")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacterizationError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise CharacterizationError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CharacterizationError(f"{path}: a value is not finite")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise CharacterizationError(f"{path}: no column {', '.join(missing)}")
    return columns


def complex_column(columns, name):
    return columns[name + "_re"] + 1j * columns[name + "_im"]


# OTA OPEN-LOOP GAIN

TOP_POLE = 11.0

def ota_figures(frequency, gain, dc_frequency=10.0, top_gain=2.0):
    """DC gain, unity-gain frequency and second pole of a loaded open-loop gain.

    a0 is read at dc_frequency. a0 f1 and f2 come from a fit of a0 / ((1 + j f/f1) (1 + j f/f2))
    in log magnitude and phase, from ten times the first pole up to where the measured gain
    falls to top_gain, above which the feed-forward through the integrating capacitor takes
    over. fu is the unity-gain frequency of the fit, so f1 = fu / sqrt(a0^2 / (1 + (fu/f2)^2) - 1).
    A gain whose phase stays above -90 deg there (a compensation zero) has no second pole to
    fit, and f2 comes out at 10^TOP_POLE Hz.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise CharacterizationError("gain: frequencies are not rising")
    low = int(np.argmin(np.abs(np.log(frequency / dc_frequency))))
    if gain[low].real <= 0:
        raise CharacterizationError("gain: negative at low frequency, so an input or output is swapped")
    a0 = abs(gain[low])
    if a0 <= 2 * top_gain:
        raise CharacterizationError(f"gain: {a0:.3g} at low frequency, no gain")
    magnitude = np.abs(gain)
    falling = np.nonzero(magnitude[low:] < top_gain)[0]
    if len(falling) == 0:
        raise CharacterizationError(f"gain: never falls to {top_gain}")
    pole = np.nonzero(magnitude[low:] < a0 / math.sqrt(2))[0]
    if len(pole) == 0:
        raise CharacterizationError("gain: no first pole in the sweep")
    start = np.nonzero(frequency >= 10 * frequency[low + pole[0]])[0][0]
    band = slice(start, low + falling[0] + 1)
    if band.stop - band.start < 5:
        raise CharacterizationError("gain: too few frequencies between the first pole and the crossing")
    measured = np.log(gain[band])
    measured = measured.real + 1j * (np.unwrap(measured.imag))
    band_frequency = frequency[band]
    centre = (np.log10(frequency[low + pole[0]] * a0), np.log10(band_frequency[-1]) + 1.0)
    width = (1.0, 3.0)
    for _ in range(5):
        grid1 = centre[0] + np.linspace(-width[0], width[0], 41)
        grid2 = np.minimum(centre[1] + np.linspace(-width[1], width[1], 41), TOP_POLE)
        f1 = 10 ** grid1[:, None, None] / a0
        f2 = 10 ** grid2[None, :, None]
        model = math.log(a0) - np.log1p(1j * band_frequency / f1) - np.log1p(1j * band_frequency / f2)
        cost = np.sum(np.abs(model - measured) ** 2, axis=2)
        i, j = np.unravel_index(np.argmin(cost), cost.shape)
        if i in (0, len(grid1) - 1) or j == 0 or (j == len(grid2) - 1 and grid2[j] < TOP_POLE):
            raise CharacterizationError("gain: the two-pole fit runs off its range")
        centre = (grid1[i], grid2[j])
        width = (width[0] / 8, width[1] / 8)
    centre = (centre[0] - np.log10(a0), centre[1])
    f1, f2 = 10 ** centre[0], 10 ** centre[1]
    lo, hi = math.log(f1), math.log(f1 * a0 * 10)
    for _ in range(100):
        mid = (lo + hi) / 2
        f = math.exp(mid)
        if a0 / math.hypot(1, f / f1) / math.hypot(1, f / f2) > 1:
            lo = mid
        else:
            hi = mid
    return a0, math.exp(lo), f2


# OUTPUT SWING

def swing_at_compression(output, summing, compression=0.01):
    """Differential output peak, from the operating point, where the large-signal gain
    (output step over summing-node step) has fallen by the given fraction of the
    small-signal gain. The sweep must run through the operating point at its middle."""
    output = np.asarray(output, dtype=float)
    summing = np.asarray(summing, dtype=float)
    count = len(output)
    if count < 11 or len(summing) != count:
        raise CharacterizationError("swing: sweep too short")
    middle = count // 2
    # the cubic term of the fit keeps the compression out of the small-signal slope
    near = slice(middle - 5, middle + 6)
    small = np.polyfit(summing[near] - summing[middle], output[near], 3)[2]
    if small <= 0:
        raise CharacterizationError("swing: gain at the operating point is not positive")
    peaks = []
    for direction in (1, -1):
        previous_amplitude, previous_loss = 0.0, 0.0
        index = middle + 3 * direction
        reached = None
        while 0 <= index < count:
            step = summing[index] - summing[middle]
            amplitude = abs(output[index] - output[middle])
            loss = 1 - (output[index] - output[middle]) / step / small if step != 0 else 1.0
            if loss >= compression:
                weight = (compression - previous_loss) / (loss - previous_loss) if loss > previous_loss else 1.0
                reached = previous_amplitude + min(max(weight, 0.0), 1.0) * (amplitude - previous_amplitude)
                break
            previous_amplitude, previous_loss = amplitude, loss
            index += direction
        if reached is None:
            raise CharacterizationError("swing: the sweep ends before the gain is compressed")
        peaks.append(reached)
    return min(peaks), small


# CONDUCTANCES

def element_conductances(states, drops, currents, slopes):
    """Per-state conductances of one element's path on one side.

    states: the element's states, the first being the base of the run. For each state,
    drops[s] is V(reference) - V(summing node), currents[s] the DC current that all paths
    deliver into the summing node and slopes[s] their small-signal conductance. Each
    difference from the base isolates this element: dI = g_s d_s - g_0 d_0, dG = g_s - g_0.
    """
    base = states[0]
    rows, values = [], []
    for state in states[1:]:
        current_row = [0.0] * len(states)
        slope_row = [0.0] * len(states)
        current_row[states.index(state)] = drops[state]
        current_row[0] = -drops[base]
        slope_row[states.index(state)] = 1.0
        slope_row[0] = -1.0
        rows += [current_row, slope_row]
        values += [currents[state] - currents[base], slopes[state] - slopes[base]]
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < len(states):
        raise CharacterizationError("conductance: the drops do not separate the states")
    solution = np.linalg.lstsq(matrix, np.array(values), rcond=None)[0]
    result = dict(zip(states, solution))
    for state, value in result.items():
        if not value > 0:
            raise CharacterizationError(f"conductance: path to {state} comes out at {value:.4g} S")
    return result


def path_conductance(current, drop):
    """Chord conductance of a path that delivers current (A) into a node below its source by drop (V)."""
    if abs(drop) < 1e-3:
        raise CharacterizationError(f"conductance: drop of {drop:.3g} V is too small to read")
    value = current / drop
    if not value > 0:
        raise CharacterizationError(f"conductance: {value:.4g} S, current and drop of opposite sign")
    return value


# TRANSITION CHARGES

def crossings(time_points, signal, level):
    """Times at which signal rises through level, interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time_points[index] + fraction * (time_points[index + 1] - time_points[index])


def window_charges(time_points, charge, edges):
    """Charge delivered between consecutive edges."""
    at_edges = np.interp(edges, time_points, charge)
    return np.diff(at_edges), np.diff(edges)


def mean_between(time_points, signal, start, stop):
    inside = (time_points >= start) & (time_points <= stop)
    if np.count_nonzero(inside) < 2:
        raise CharacterizationError(f"no time points between {start:.4g} and {stop:.4g} s")
    return np.trapezoid(signal[inside], time_points[inside]) / (time_points[inside][-1] - time_points[inside][0])


def switching_times(charges, lengths, transitions, static):
    """Switching instant, from the window's start, of each transition between unequal
    states: Q = I_X t + I_Y (T - t)."""
    times = {}
    for (old, new), window in transitions.items():
        if old == new:
            continue
        step = static[old] - static[new]
        if abs(step) < 1e-9:
            raise CharacterizationError(f"transition {old}{new}: the two static currents are equal")
        times[old + new] = (charges[window] - static[new] * lengths[window]) / step
    return times


def excess_charges(charges, lengths, transitions, static, instant):
    """Charge of each window beyond static levels switching at the given instant."""
    return {old + new: charges[window] - static[old] * instant - static[new] * (lengths[window] - instant)
            for (old, new), window in transitions.items()}


# FLASH THRESHOLDS

def bisect(low, high, value, above):
    """Bracket of a threshold after a comparator read the input value as above it or not."""
    if not low < value < high:
        raise CharacterizationError(f"threshold: {value:.5f} V lies outside its bracket")
    return (low, value) if above else (value, high)


def flash_decisions(columns, supply, cycles, chop=0):
    """True decisions of each comparator, from its output sampled FLASH_SAMPLE after each rising
    clock edge at the pin. A chop bit of 1 inverts every output."""
    instants = FLASH_FIRST_RISE + 0.05e-9 + (np.arange(cycles) * PERIOD) + FLASH_SAMPLE
    if instants[-1] > columns["time"][-1]:
        raise CharacterizationError("flash: the run ends before the last decision")
    result = []
    for k in range(7):
        level = np.interp(instants, columns["time"], columns[f"th{k}"])
        if np.any(np.abs(level - supply / 2) < 0.3 * supply):
            raise CharacterizationError(f"flash: output {k} is neither low nor high at a sample")
        result.append((level > supply / 2) ^ bool(chop))
    return result


def flash_values(tests):
    """Input of each cycle of a run: FLASH_LEAD cycles of lead, then one test a threshold."""
    return [FLASH_LEAD_VALUE] * FLASH_LEAD + list(tests)


def flash_thresholds(runs, supply, levels=CHOP_LEVELS):
    """Thresholds at each chop level, bisected again from the decisions of the deck's runs.

    The deck bisects in its own control loop, and every run's input must be the value that
    this bisection asks for, so a decision read differently here fails the search.
    """
    if len(runs) != len(levels) * FLASH_STEPS:
        raise CharacterizationError(f"flash: {len(runs)} runs written, {len(levels) * FLASH_STEPS} expected")
    cycles = FLASH_LEAD + 7
    edges = FLASH_FIRST_RISE + np.arange(cycles) * PERIOD
    result = {}
    for index, chop in enumerate(levels):
        brackets = [(nominal - FLASH_SPAN, nominal + FLASH_SPAN) for nominal in THRESHOLDS_NOMINAL]
        for step in range(FLASH_STEPS):
            columns = runs[index * FLASH_STEPS + step]
            tests = [(low + high) / 2 for low, high in brackets]
            applied = np.interp(edges, columns["time"], columns["vd"])
            if np.any(np.abs(applied - flash_values(tests)) > 1e-6):
                raise CharacterizationError(f"flash: run {step + 1} at chop {chop} tested other values than the "
                                            "bisection asks for")
            level = np.mean(columns["chop"])
            if abs(level - chop * supply) > 0.01 * supply or np.ptp(columns["chop"]) > 0.01 * supply:
                raise CharacterizationError(f"flash: run {step + 1} has its chop pins at {level:.3g} V, "
                                            f"not chop {chop}")
            decisions = flash_decisions(columns, supply, cycles, chop)
            brackets = [bisect(low, high, value, decisions[k][FLASH_LEAD + k])
                        for k, ((low, high), value) in enumerate(zip(brackets, tests))]
        for k, ((low, high), nominal) in enumerate(zip(brackets, THRESHOLDS_NOMINAL)):
            if low <= nominal - FLASH_SPAN or high >= nominal + FLASH_SPAN:
                raise CharacterizationError(f"threshold {k} at chop {chop} lies outside "
                                            f"{nominal:+.3f} +/- {FLASH_SPAN} V")
            result[(k, chop)] = (low + high) / 2
    return result


# NOISE

NOISE_LINE = re.compile(r"^inoise_total_(\S+)\s*=\s*(\S+)\s*$")


def noise_shares(log):
    """Input-referred noise power of each device over the band, from the summary that ngspice
    prints. The OSDI models add sub-terms named after the device, and list them out of step
    with their values, so only the device totals are kept."""
    total = None
    entries = {}
    for line in log.splitlines():
        line = line.strip()
        if re.match(r"^inoise_total\s*=", line):
            total = float(line.split("=")[1])
            continue
        match = NOISE_LINE.match(line)
        if match:
            entries[match.group(1).lower()] = float(match.group(2)) ** 2
    if total is None or not entries:
        raise CharacterizationError("noise: no summary of the input-referred noise")
    devices = {}
    for name, power in entries.items():
        parts = name.split("_")
        if any("_".join(parts[:cut]) in entries for cut in range(1, len(parts))):
            continue
        devices[name] = power
    listed = sum(devices.values())
    if abs(listed - total ** 2) > 0.02 * total ** 2:
        raise CharacterizationError(f"noise: devices sum to {math.sqrt(listed):.4g}, total is {total:.4g}")
    return devices


def noise_groups(devices):
    groups = {"integ1 resistors": 0.0, "integ1 transistors": 0.0, "integ2": 0.0, "flash": 0.0,
              "bias and clock": 0.0, "bench": 0.0}
    for name, power in devices.items():
        path = name.split(".", 1)[1] if "." in name else name
        if path.startswith("xi1."):
            resistor = name.startswith("r") or path.endswith(".nr1")
            groups["integ1 resistors" if resistor else "integ1 transistors"] += power
        elif path.startswith("xi2."):
            groups["integ2"] += power
        elif path.startswith("xflash."):
            groups["flash"] += power
        elif path.startswith(("xbias.", "xclk.", "xdecap.")):
            groups["bias and clock"] += power
        else:
            groups["bench"] += power
    return groups


# DECKS

def header_lines(title, sparse=False):
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}"]
    if sparse:
        # KLU breaks .noise, and loses some operating points
        lines.append(".options sparse")
    lines += [f".include {os.environ['SIGNOFF_NETLIST']}",
              f".include {ROOT / 'cells' / 'integ2.sp'}",
              f".include {ROOT / 'cells' / 'flash.sp'}"]
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def stepped(initial, changes):
    """PWL points of a level that ramps to new values at the given instants."""
    points = [(0.0, initial)]
    level = initial
    for instant, value in changes:
        if value != level:
            points += [(instant, level), (instant + RAMP, value)]
            level = value
    return points


def fixture(forced=None, rref=R_REF, vin=0.0, clock="vclk clk_src 0 0", reset="vrst rstn_src 0 0",
            inner=INNER_CODE, corrections=CORRECTION_CODE, sources=(), flash=True):
    """The analog part of the modulator, its blocks in the same order in every deck, with the
    outer element at zero until reset is released. forced = (vg1, vg2, drop) holds the summing
    nodes and drives the paths from sources; without it the loop closes through probes."""
    vdd = "{vdd}"
    lines = [
        "* SUPPLY AND REFERENCES",
        "vdda vdda 0 {vdd}",
        f"vrefp vrefp_src 0 {VREFP}", f"rrefp vrefp_src vrefp {rref}",
        f"vrefn vrefn_src 0 {VREFN}", f"rrefn vrefn_src vrefn {rref}",
        f"vvcm vcm_src 0 {VCM}", f"rvcm vcm_src vcm {rref}",
        "ibias 0 ibias 10u", "rbias ibias 0 20meg",
        "* CLOCK AND RESET", clock, "rclk clk_src clk 50", reset, "rrst rstn_src rstn 1k",
    ]
    controls = {"op": 0, "oz": 1, "on": 0}
    for k, bit in zip(range(6, -1, -1), inner):
        controls[f"t{k}"] = bit
    for k, state in enumerate(corrections):
        for name in "pzn":
            controls[f"c{name}{k}"] = state == name
    driven = {source.split()[1] for source in sources}
    lines.append("* CONTROLS")
    for node, level in controls.items():
        if node not in driven:
            lines.append(f"v{node} {node} 0 {vdd if level else 0}")
    lines += list(sources)
    if forced is None:
        lines += [
            "* INPUT THROUGH 50 OHM",
            f"vinp inp_src 0 dc {VCM + vin / 2:.9f} ac 0.5", "rinp inp_src inp 50",
            f"vinn inn_src 0 dc {VCM - vin / 2:.9f} ac 0.5 180", "rinn inn_src inn 50",
            "* PROBES",
            "vresp yp resp 0", "vresn yn resn 0", "v12p x1p x2p 0", "v12n x1n x2n 0",
        ]
    else:
        vg1, vg2, drop = forced
        lines += [
            "* SUMMING NODES HELD",
            f"vf1p xi1.sump 0 {vg1:.9f}", f"vf1n xi1.sumn 0 {vg1:.9f}",
            f"vf2p xi2.sump 0 {vg2:.9f}", f"vf2n xi2.sumn 0 {vg2:.9f}",
            "* PATHS DRIVEN",
            f"vinp inp_src 0 {vg1 + drop:.9f}", "rinp inp_src inp 50",
            f"vinn inn_src 0 {vg1 - drop:.9f}", "rinn inn_src inn 50",
            f"vresp resp 0 {vg1 + drop:.9f}", f"vresn resn 0 {vg1 - drop:.9f}",
            f"v12p x2p 0 {vg2 + drop:.9f}", f"v12n x2n 0 {vg2 - drop:.9f}",
            "* OTA OUTPUTS HELD NEAR VCM",
            "* With their inputs held, the OTAs would sit at their rails, where no stepping finds",
            "* the initial point at ss_cold.",
            f"vhold hold 0 {VCM}",
            "rhold1p x1p hold 100", "rhold1n x1n hold 100", "rhold2p yp hold 100", "rhold2n yn hold 100",
        ]
    lines += [
        "* MODULATOR, ANALOG PART",
        "xbias ibias ib1 ib2 vdda 0 bias",
        "xclk clk clkc vdda 0 clkbuf",
        "xdecap vrefp vrefn vcm 0 refdecap",
        "xi1 inp inn x1p x1n x1p x1n resp resn op oz on clkc rstn vrefp vrefn vcm ib1 vdda 0 integ1",
        "xi2 x2p x2n yp yn yp yn t6 t5 t4 t3 t2 t1 t0 cp3 cp2 cp1 cp0 cz3 cz2 cz1 cz0 cn3 cn2 cn1 cn0",
        "+ vrefp vrefn vcm ib2 vdda 0 integ2",
    ]
    if flash:
        lines += ["xflash yp yn clkc th6 th5 th4 th3 th2 th1 th0 0 0 0 0 0 0 0 vrefp vrefn vdda 0 flash",
                  *(f"cl_th{k} th{k} 0 10f" for k in range(7))]
    else:
        # The comparators cost two thirds of a transient. 58 fF puts the CLKC edges within
        # 3 ps of those with the flash (tt, schematic).
        lines.append("cflash clkc 0 58f")
    lines += ["cw_x1p x1p 0 30f", "cw_x1n x1n 0 30f", "cw_yp yp 0 40f", "cw_yn yn 0 40f", "cw_clkc clkc 0 30f"]
    return lines


SERVO_GAIN = 20.0 / 1365.0   # Rin over the resonator, only to hold integ2 off its rails
SERVO_ROUNDS = 6
SERVO_TOLERANCE = 3e-3

LOOP_FIGURES = ("vg1", "vg2", "vin_servo", "x1_op", "y_op", "vs1_op", "vs2_op")


def loop_deck(sweep_x1=24e-6, sweep_vin=9e-3):
    lines = header_lines("Loop of both integrators, static codes: operating point, AC and DC sweeps")
    lines += fixture()
    lines += [
        "iinj xi2.sump xi2.sumn dc 0",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "* OPERATING POINT",
        "* integ2 holds the OTA1 offset times the resonator's gain, so the input takes it off.",
        "* At DC the resonator balances the input, y = vin Rres/Rin, so integ2 holds the OTA1",
        "* offset times that gain. The input takes the offset off, in a round or two.",
        "let vin = 0",
        "let ydiff = 1",
        "let round = 0",
        f"while round lt {SERVO_ROUNDS}",
        "  op",
        "  let ydiff = v(yp) - v(yn)",
        f"  if abs(ydiff) lt {SERVO_TOLERANCE}",
        "    break",
        "  end",
        f"  let vin = vin - ydiff*{SERVO_GAIN:.6f}",
        f"  let vplus = {VCM} + vin/2",
        f"  let vminus = {VCM} - vin/2",
        "  alter @vinp[dc] = $&vplus",
        "  alter @vinn[dc] = $&vminus",
        "  let round = round + 1",
        "end",
        "let vg1 = (v(xi1.sump) + v(xi1.sumn))/2",
        "let vg2 = (v(xi2.sump) + v(xi2.sumn))/2",
        "let x1_op = v(x1p) - v(x1n)",
        "let y_op = v(yp) - v(yn)",
        "let vs1_op = v(xi1.sump) - v(xi1.sumn)",
        "let vs2_op = v(xi2.sump) - v(xi2.sumn)",
        "wrnodev loop_op.txt",
        "echo \"vg1 = $&vg1\"", "echo \"vg2 = $&vg2\"", "echo \"vin_servo = $&vin\"",
        "echo \"x1_op = $&x1_op\"", "echo \"y_op = $&y_op\"",
        "echo \"vs1_op = $&vs1_op\"", "echo \"vs2_op = $&vs2_op\"",
        "* AC, DIFFERENTIAL INPUT",
        "ac dec 20 1 10g",
    ]
    vectors = {
        "x1": "v(x1p) - v(x1n)", "vs1": "v(xi1.sump) - v(xi1.sumn)",
        "y": "v(yp) - v(yn)", "vs2": "v(xi2.sump) - v(xi2.sumn)",
        "iin": "i(vinn) - i(vinp)", "ires": "i(vresn) - i(vresp)", "i12": "i(v12p) - i(v12n)",
        "sump": "v(xi1.sump)", "sumn": "v(xi1.sumn)", "sump2": "v(xi2.sump)", "sumn2": "v(xi2.sumn)",
        "vcm": "v(vcm)",
    }
    names = []
    for name, expression in vectors.items():
        lines += [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
        names += [f"{name}_re", f"{name}_im"]
    lines.append("wrdata ac.txt " + " ".join(names))
    lines += [
        "* OTA1 SWEPT BY A CURRENT INTO INTEG2",
        f"dc iinj {-sweep_x1:.6g} {sweep_x1:.6g} {sweep_x1 / 30:.6g}",
        "let x1 = v(x1p) - v(x1n)", "let vs1 = v(xi1.sump) - v(xi1.sumn)",
        "wrdata dc_ota1.txt x1 vs1",
        "* OTA2 SWEPT BY THE INPUT",
        f"let lo = {VCM} + vin/2 - {sweep_vin:.6g}",
        f"let hi = {VCM} + vin/2 + {sweep_vin:.6g}",
        f"let st = {sweep_vin / 30:.6g}",
        "dc vinp $&lo $&hi $&st",
        "let y = v(yp) - v(yn)", "let vs2 = v(xi2.sump) - v(xi2.sumn)",
        "wrdata dc_ota2.txt y vs2",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", names


def dc_configurations():
    """Codes of the conductance deck: the base, then each element in each other state."""
    configurations = [("base", INNER_CODE, CORRECTION_CODE)]
    for position in range(7):
        code = list(INNER_CODE)
        code[position] = 1 - code[position]
        configurations.append((f"t{6 - position}", tuple(code), CORRECTION_CODE))
    for index in range(4):
        for state in "pzn":
            if state == CORRECTION_CODE[index]:
                continue
            code = list(CORRECTION_CODE)
            code[index] = state
            configurations.append((f"c{index}{state}", INNER_CODE, tuple(code)))
    return configurations


PATH_COLUMNS = ("sel", "delta", "i(vf1p)", "i(vf1n)", "i(vf2p)", "i(vf2n)", "i(vinp)", "i(vinn)", "i(vresp)",
                "i(vresn)", "i(v12p)", "i(v12n)", "v(vrefp)", "v(vrefn)", "v(vcm)")
PATH_STEP = 1e-3


def dc_deck(vg1, vg2, supply, drop=0.1):
    """One DC sweep through the codes, each taken twice, the second time with every held
    summing node 1 mV higher, which gives the small-signal conductance at that node."""
    configurations = dc_configurations()
    levels = {}
    for inner, corrections in ((inner, corrections) for _, inner, corrections in configurations):
        for k, bit in zip(range(6, -1, -1), inner):
            levels.setdefault(f"t{k}", []).append(bit * supply)
        for k, state in enumerate(corrections):
            for name in "pzn":
                levels.setdefault(f"c{name}{k}", []).append(supply * (state == name))
    sources = []
    for node, values in levels.items():
        table = ", ".join(f"{index}, {value:g}" for index, value in enumerate(values))
        sources.append(f"b{node} {node} 0 v = pwl(v(sel), {table})")
    lines = header_lines("Path conductances with the summing nodes held at their operating point")
    # Ideal references, so one element's switching does not move the others' currents.
    fixed = fixture(forced=(vg1, vg2, drop), rref="1m", sources=sources, flash=False)
    lines += [line.replace(" 0 ", " delta ", 1) if line.startswith("vf") else line for line in fixed]
    lines += [
        "vsel sel 0 0", "vdelta delta 0 0",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"dc vdelta 0 {PATH_STEP} {PATH_STEP} vsel 0 {len(configurations) - 1} 1",
        "let delta = v(delta)", "let sel = v(sel)",
        "wrdata paths.txt " + " ".join(PATH_COLUMNS),
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", configurations


def path_values(columns, configurations, vg2):
    """Currents delivered into each held summing node and the conductance there, by code."""
    selection = np.rint(columns["sel"]).astype(int)
    stepped = columns["delta"] > PATH_STEP / 2
    values = {}
    for index, (label, _, _) in enumerate(configurations):
        low = np.nonzero((selection == index) & ~stepped)[0]
        high = np.nonzero((selection == index) & stepped)[0]
        if len(low) != 1 or len(high) != 1:
            raise CharacterizationError(f"paths: code {label} is not in the sweep exactly twice")
        low, high = low[0], high[0]
        for side in ("p", "n"):
            current = columns[f"i(vf2{side})"]
            values[f"{label}_i{side}"] = current[low]
            values[f"{label}_g{side}"] = -(current[high] - current[low]) / PATH_STEP
            if index == 0:
                current = columns[f"i(vf1{side})"]
                values[f"sum1_g{side}"] = -(current[high] - current[low]) / PATH_STEP
        if index == 0:
            values.update({
                "in_p": -columns["i(vinp)"][low], "in_n": -columns["i(vinn)"][low],
                "res_p": -columns["i(vresn)"][low], "res_n": -columns["i(vresp)"][low],
                "r12_p": -columns["i(v12p)"][low], "r12_n": -columns["i(v12n)"][low],
                "dp2": columns["v(vrefp)"][low] - vg2, "dn2": columns["v(vrefn)"][low] - vg2,
                "dc2": columns["v(vcm)"][low] - vg2,
            })
    return values


def reset_state(supply, netlist_text):
    """Initial conditions of the outer element's flip-flops in reset with the clock low, named
    as in the extracted netlist or in the schematic, whichever the netlist holds."""
    flat = "xdac_xffp_a" in netlist_text.lower()
    levels = {"clkb": supply, "clki": 0.0}
    for flop, output in (("xffp", "p"), ("xffz", "z"), ("xffn", "n")):
        levels.update({f"{flop}.{node}": level for node, level in
                       (("a", 0.0), ("b", supply), ("c", 0.0), ("s", 0.0), ("sb", supply),
                        ("align", 0.0), ("alignb", supply))})
        levels.update({f"{output}q": 0.0, f"{output}qb": supply})
    names = {node: ("xi1.xdac_" + node.replace(".", "_")) if flat else f"xi1.xdac.{node}" for node in levels}
    return [f".ic v({names[node]})={level:g}" for node, level in levels.items()]


def transient_times():
    rises = FIRST_RISE + np.arange(len(OUTER_SEQUENCE) + 1) * PERIOD
    return rises, rises + PERIOD / 2


def transient_deck(vg1, vg2, sparse=False):
    rises, falls = transient_times()
    supply = float(os.environ["SIGNOFF_VDD"])
    outer_changes = {name: [] for name in "pzn"}
    for k, state in enumerate(OUTER_SEQUENCE):
        for name in "pzn":
            outer_changes[name].append((rises[k] + LOGIC_DELAY, supply if state == name else 0.0))
    inner_changes = [(falls[k] + LOGIC_DELAY, supply * bit) for k, bit in enumerate(INNER_SEQUENCE)][1:]
    stop = rises[LAST_WINDOW + 1] + 1e-9
    sources = [f"vo{name} o{name} 0 {pwl(stepped(supply if OUTER_SEQUENCE[0] == name else 0.0, outer_changes[name][1:]))}"
               for name in "pzn"]
    sources.append(f"vt0 t0 0 {pwl(stepped(supply * INNER_SEQUENCE[0], inner_changes))}")
    lines = header_lines("Transitions of the outer and an inner element into held summing nodes", sparse)
    clock = f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_RISE:.6e} {RAMP:.3e} {RAMP:.3e} 15.525n {PERIOD:.6e})"
    reset = "vrst rstn_src 0 pwl(0 0 8n 0 8.1n {vdd})"
    lines += fixture(forced=(vg1, vg2, 0.0), clock=clock, reset=reset,
                     inner=(0, 0, 0, 1, 1, 1, INNER_SEQUENCE[0]), sources=sources, flash=False)
    # the flip-flops' reset state, without which no stepping finds the initial point at
    # ss_cold (KLU cannot place a .nodeset)
    lines += reset_state(supply, Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    lines += [
        "* CHARGE METERS, 1 V PER PC",
        "fq1p 0 q1 vf1p 1", "fq1n q1 0 vf1n 1", "cq1 q1 0 1p", "rq1 q1 0 1e12",
        "fq2p 0 q2 vf2p 1", "fq2n q2 0 vf2n 1", "cq2 q2 0 1p", "rq2 q2 0 1e12",
        ".control",
        "save v(clkc) v(q1) v(q2) i(vf1p) i(vf1n) v(vrefp) v(vrefn) v(vcm)",
        f"tran 5p {stop:.6e} 0 1n",
        "set wr_singlescale", "set wr_vecnames",
        "let i1p = i(vf1p)", "let i1n = i(vf1n)",
        "wrdata tran.txt v(clkc) v(q1) v(q2) i1p i1n v(vrefp) v(vrefn) v(vcm)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def nodesets(path):
    """The loop deck's operating point as .nodeset lines, which spare Sparse its gmin
    stepping, eight times the cost of the noise analysis itself."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.ic\s+v\(([^)#]+)\)\s*=\s*(\S+)\s*$", line)
        if match:
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise CharacterizationError(f"{path} holds no node voltage")
    return lines


def noise_deck(vin, band, operating_point):
    lines = header_lines("Input-referred noise of the loop, static codes", sparse=True)
    lines += fixture(vin=vin)
    lines += nodesets(operating_point)
    low, high = band
    lines += [
        ".control",
        f"noise v(yp, yn) vinp lin 4 {low:.6g} {high:.6g} 1",
        "print all",
        "noise v(yp, yn) vinp dec 10 100 10meg",
        "setplot noise3",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata noise.txt inoise_spectrum",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def flash_deck(supply, levels=CHOP_LEVELS):
    """Every threshold bisected at each chop level in one session, with the seven chop pins
    driven together. Each run's outputs, input and chop level go to flash.txt in turn."""
    if tuple(levels) != tuple(range(len(levels))):
        raise CharacterizationError(f"flash: chop levels {levels} are not 0 or 0 and 1")
    cycles = FLASH_LEAD + 7
    stop = FLASH_FIRST_RISE + cycles * PERIOD
    lines = [
        "Flash thresholds at both chop levels, one input value a cycle",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'flash.sp'}",
        "* Trapezoidal integration gave the flash bench's thresholds and offsets at tt to the last",
        "* bracket in three quarters of the CPU of gear.",
        ".options method=trap",
        "vdda vdda 0 {vdd}",
        f"vrefp vrefp_src 0 {VREFP}", f"rrefp vrefp_src vrefp {R_REF}",
        f"vrefn vrefn_src 0 {VREFN}", f"rrefn vrefn_src vrefn {R_REF}",
        f"vvcm vcm_src 0 {VCM}", f"rvcm vcm_src vcm {R_REF}",
        "xdecap vrefp vrefn vcm 0 refdecap",
        f"vclk clk_src 0 pulse(0 {{vdd}} {FLASH_FIRST_RISE:.6e} {RAMP:.3e} {RAMP:.3e} 15.525n {PERIOD:.6e})",
        "rclk clk_src clk 50",
        "xclk clk clkc vdda 0 clkbuf",
        "vchop chop 0 0",
        "* INPUT THROUGH THE OUTPUT RESISTANCE OF OTA2",
        f"vdiff vd 0 pwl(0 {FLASH_LEAD_VALUE} 1n {FLASH_LEAD_VALUE})",
        f"binp inps 0 v = {VCM} + 0.5*v(vd)",
        f"binn inns 0 v = {VCM} - 0.5*v(vd)",
        "rinp inps yp 1k", "rinn inns yn 1k",
        "xflash yp yn clkc th6 th5 th4 th3 th2 th1 th0 " + " ".join(["chop"] * 7) + " vrefp vrefn vdda 0 flash",
        "cw_yp yp 0 40f", "cw_yn yn 0 40f", "cw_clkc clkc 0 30f",
        *(f"cl_th{k} th{k} 0 10f" for k in range(7)),
        ".control",
        "save vd chop " + " ".join(f"th{k}" for k in range(7)),
        "set wr_singlescale", "set wr_vecnames", "set appendwrite",
        "* Vectors made after a run belong to its plot, so every one that must last is made here.",
        "let low = vector(7)", "let high = vector(7)",
        f"let values = vector({cycles})", f"let pts = vector({4 * cycles - 2})",
        "let polarity = 0", "let step = 0", "let c = 0", "let instant = 0", "let level = 0", "let one = 0",
        f"while polarity lt {len(levels)}",
        f"  alter vchop dc = {supply:.6g}*polarity",
        "  let c = 0",
        "  while c lt 7",
        f"    let low[c] = {THRESHOLDS_NOMINAL[0]:.6g} + {THRESHOLDS_NOMINAL[1] - THRESHOLDS_NOMINAL[0]:.6g}*c"
        f" - {FLASH_SPAN:.6g}",
        f"    let high[c] = low[c] + {2 * FLASH_SPAN:.6g}",
        "    let c = c + 1",
        "  end",
        "  let step = 0",
        f"  while step lt {FLASH_STEPS}",
        "* INPUT OF EACH CYCLE, CHANGED HALF A PERIOD BEFORE ITS EDGE",
        "    let c = 0",
        f"    while c lt {cycles}",
        f"      let values[c] = {FLASH_LEAD_VALUE:.6g}",
        f"      if c ge {FLASH_LEAD}",
        f"        let values[c] = (low[c - {FLASH_LEAD}] + high[c - {FLASH_LEAD}])/2",
        "      end",
        "      let c = c + 1",
        "    end",
        "    let pts[0] = 0",
        "    let pts[1] = values[0]",
        "    let c = 1",
        f"    while c lt {cycles}",
        f"      let instant = {FLASH_FIRST_RISE - PERIOD / 2 + 0.05e-9:.6e} + c*{PERIOD:.6e}",
        "      let pts[4*c - 2] = instant",
        "      let pts[4*c - 1] = values[c - 1]",
        f"      let pts[4*c] = instant + {RAMP:.3e}",
        "      let pts[4*c + 1] = values[c]",
        "      let c = c + 1",
        "    end",
        "    alter @vdiff[pwl] = pts",
        f"    tran 0.25n {stop:.6e} 0 1n",
        "    wrdata flash.txt vd chop " + " ".join(f"th{k}" for k in range(7)),
        "* BISECTION",
        "* A failed meas keeps its old value, so the level is set to -1 first. An output",
        "* undershoots ground by far less than that.",
    ]
    for k in range(7):
        instant = FLASH_FIRST_RISE + 0.05e-9 + (FLASH_LEAD + k) * PERIOD + FLASH_SAMPLE
        lines += [
            "    let level = -1",
            f"    meas tran level find v(th{k}) at={instant:.6e}",
            "    if level lt -0.5",
            f"      echo ERROR: output {k} not read",
            "    end",
            f"    let one = (level gt {supply / 2:.6g}) ne polarity",
            "    if one",
            f"      let high[{k}] = values[{FLASH_LEAD + k}]",
            "    else",
            f"      let low[{k}] = values[{FLASH_LEAD + k}]",
            "    end",
        ]
    lines += [
        "    let step = step + 1",
        "  end",
        "  let polarity = polarity + 1",
        "end",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def measure_loop(runner):
    text, names = loop_deck()
    log = runner.run("loop", text)
    operating = figures(log, LOOP_FIGURES)
    for name, limit in (("x1_op", 0.15), ("y_op", SERVO_TOLERANCE)):
        if abs(operating[name]) > limit:
            raise CharacterizationError(f"loop: {name} = {operating[name]:.4g} V, the loop is off its operating point")
    ac = read_table(runner.folder / "ac.txt", ["frequency"] + names)
    frequency = ac["frequency"]
    x1, vs1 = complex_column(ac, "x1"), complex_column(ac, "vs1")
    y, vs2 = complex_column(ac, "y"), complex_column(ac, "vs2")
    result = dict(operating)
    result["ota1_a0"], result["ota1_fu"], result["ota1_fp2"] = ota_figures(frequency, x1 / vs1)
    result["ota2_a0"], result["ota2_fu"], result["ota2_fp2"] = ota_figures(frequency, y / vs2)
    sweep1 = read_table(runner.folder / "dc_ota1.txt", ["x1", "vs1"])
    sweep2 = read_table(runner.folder / "dc_ota2.txt", ["y", "vs2"])
    result["ota1_swing"], result["ota1_a_dc"] = swing_at_compression(sweep1["x1"], sweep1["vs1"])
    result["ota2_swing"], result["ota2_a_dc"] = swing_at_compression(sweep2["y"], sweep2["vs2"])
    return result, ac


def measure_paths(runner, vg1, vg2, supply, drop=0.1):
    text, configurations = dc_deck(vg1, vg2, supply, drop)
    runner.run("paths", text)
    values = path_values(read_table(runner.folder / "paths.txt", PATH_COLUMNS), configurations, vg2)
    result = {
        "g_in": (path_conductance(values["in_p"], drop) + path_conductance(values["in_n"], -drop)) / 2,
        "g_res": (path_conductance(values["res_p"], -drop) + path_conductance(values["res_n"], drop)) / 2,
        "g12": (path_conductance(values["r12_p"], drop) + path_conductance(values["r12_n"], -drop)) / 2,
    }
    drops = {"p": values["dp2"], "n": values["dn2"], "z": values["dc2"]}
    details = {}
    inner = {"refp": [], "refn": []}
    for position in range(7):
        label = f"t{6 - position}"
        base_bit = INNER_CODE[position]
        for side in ("p", "n"):
            # T = 1 takes SUMP's side to VREFN and SUMN's side to VREFP
            state_of = {1: "n" if side == "p" else "p", 0: "p" if side == "p" else "n"}
            states = [state_of[base_bit], state_of[1 - base_bit]]
            currents = {states[0]: values[f"base_i{side}"], states[1]: values[f"{label}_i{side}"]}
            slopes = {states[0]: values[f"base_g{side}"], states[1]: values[f"{label}_g{side}"]}
            solved = element_conductances(states, drops, currents, slopes)
            for state, value in solved.items():
                name = "refp" if state == "p" else "refn"
                inner[name].append(value)
                details[f"g_{label}_{side}_{name}"] = value
    corrections = {}
    for index, weight in enumerate(CORRECTION_WEIGHTS):
        base_state = CORRECTION_CODE[index]
        others = [state for state in "pzn" if state != base_state]
        collected = {"refp": [], "refn": [], "vcm": []}
        for side in ("p", "n"):
            # CORR_P takes SUMP's side to VREFN and SUMN's side to VREFP
            reference_of = {"p": "n" if side == "p" else "p", "n": "p" if side == "p" else "n", "z": "z"}
            states = [reference_of[base_state]] + [reference_of[state] for state in others]
            currents = {reference_of[base_state]: values[f"base_i{side}"]}
            slopes = {reference_of[base_state]: values[f"base_g{side}"]}
            for state in others:
                currents[reference_of[state]] = values[f"c{index}{state}_i{side}"]
                slopes[reference_of[state]] = values[f"c{index}{state}_g{side}"]
            solved = element_conductances(states, drops, currents, slopes)
            for state, value in solved.items():
                name = {"p": "refp", "n": "refn", "z": "vcm"}[state]
                collected[name].append(value)
                details[f"g_corr{weight}_{side}_{name}"] = value
        for name, items in collected.items():
            corrections[f"g_corr{weight}_{name}"] = float(np.mean(items))
    # integ1's summing node in the zero state: input, resonator and the outer element on VCM
    for side, sign in (("p", 1), ("n", -1)):
        outer = (values[f"sum1_g{side}"] - path_conductance(values[f"in_{side}"], sign * drop)
                 - path_conductance(values[f"res_{side}"], -sign * drop))
        if not outer > 0:
            raise CharacterizationError(f"conductance: the {side} side's VCM path comes out at {outer:.4g} S")
        result[f"g_out{side}_vcm"] = outer
    result["g_inner_refp"] = float(np.mean(inner["refp"]))
    result["g_inner_refn"] = float(np.mean(inner["refn"]))
    result.update(corrections)
    result["dac2_gp"], result["dac2_gn"] = values["base_gp"], values["base_gn"]
    return result, details


def measure_transitions(runner, vg1, vg2, supply):
    # KLU lost this initial point once at ss_cold, with a correction bar off its length, where
    # Sparse found it. Sparse costs about twice as much here, so it is only the second try.
    try:
        runner.run("transitions", transient_deck(vg1, vg2))
    except CharacterizationError as error:
        if "operating point" not in str(error):
            raise
        runner.run("transitions_sparse", transient_deck(vg1, vg2, sparse=True))
    columns = read_table(runner.folder / "tran.txt", ["time", "v(clkc)", "v(q1)", "v(q2)", "i1p", "i1n",
                                                      "v(vrefp)", "v(vrefn)", "v(vcm)"])
    return transition_figures(columns, vg1, supply)


def transition_figures(columns, vg1, supply):
    time_points = columns["time"]
    edges = crossings(time_points, columns["v(clkc)"], supply / 2)
    if len(edges) < LAST_WINDOW + 2:
        raise CharacterizationError(f"transitions: {len(edges)} rising clock edges, {LAST_WINDOW + 2} expected")
    edges = edges[:LAST_WINDOW + 2]
    if np.any(np.abs(np.diff(edges) - PERIOD) > 0.05 * PERIOD):
        raise CharacterizationError("transitions: the clock edges are not one period apart")

    def quiet(window, signal):
        return mean_between(time_points, signal, edges[window] + 4e-9, edges[window] + 14e-9)

    result = {}
    # outer element, integ1
    charge1, lengths = window_charges(time_points, columns["v(q1)"] * 1e-12, edges)
    difference = columns["i1p"] - columns["i1n"]
    static = {state: quiet(window, difference) for state, window in STATIC_WINDOWS.items()}
    if not static["p"] < static["z"] < static["n"]:
        raise CharacterizationError("transitions: the outer levels are not in the order N above Z above P "
                                    f"({static['n']:.4g}, {static['z']:.4g}, {static['p']:.4g} A)")
    transitions = {(key[0], key[1]): window for key, window in OUTER_WINDOWS.items()}
    times = switching_times(charge1, lengths, transitions, static)
    instant = float(np.mean(list(times.values())))
    result["t_outer"] = instant
    result["t_outer_spread"] = max(times.values()) - min(times.values())
    for key, value in excess_charges(charge1, lengths, transitions, static, instant).items():
        result[f"q_out_{key}"] = value
    references = {"p": "v(vrefn)", "n": "v(vrefp)"}
    for state, window in (("p", STATIC_WINDOWS["p"]), ("n", STATIC_WINDOWS["n"])):
        # state P takes SUMP's side to VREFN and SUMN's side to VREFP
        near, far = ("refn", "refp") if state == "p" else ("refp", "refn")
        result[f"g_outp_{near}"] = path_conductance(quiet(window, columns["i1p"]),
                                                    quiet(window, columns[references[state]]) - vg1)
        other = "v(vrefp)" if state == "p" else "v(vrefn)"
        result[f"g_outn_{far}"] = path_conductance(quiet(window, columns["i1n"]), quiet(window, columns[other]) - vg1)
    # inner element, integ2
    charge2, lengths2 = window_charges(time_points, columns["v(q2)"] * 1e-12, edges)
    levels = {str(bit): charge2[window] / lengths2[window] for bit, window in INNER_STATIC.items()}
    inner_transitions = {}
    for k in range(1, LAST_WINDOW + 1):
        old, new = INNER_SEQUENCE[k - 1], INNER_SEQUENCE[k]
        if old != new:
            inner_transitions.setdefault((str(old), str(new)), []).append(k)
    inner_times = []
    for (old, new), windows in inner_transitions.items():
        for window in windows:
            inner_times.append(switching_times(charge2, lengths2, {(old, new): window}, levels)[old + new])
    result["t_inner"] = float(np.mean(inner_times))
    result["t_inner_spread"] = max(inner_times) - min(inner_times)
    return result


def integrator_capacitance(frequency, current, voltage, low=3e5, high=5e6):
    """Capacitance C of i = j w C v, averaged over a band."""
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3:
        raise CharacterizationError("capacitance: too few frequencies in the band")
    ratio = current[band] / (2j * np.pi * frequency[band] * voltage[band])
    if np.any(ratio.real <= 0):
        raise CharacterizationError("capacitance: negative, so a current or voltage is swapped")
    return float(np.mean(ratio.real)), float(np.max(np.abs(ratio.real / np.mean(ratio.real) - 1)))


def series_rc(frequency, current, voltage, low=1e5, high=2e7):
    """R and C of v = (R + 1/(j w C)) i, fitted over a band."""
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3:
        raise CharacterizationError("series RC: too few frequencies in the band")
    impedance = voltage[band] / current[band]
    omega = 2 * np.pi * frequency[band]
    resistance = float(np.mean(impedance.real))
    elastance = -impedance.imag * omega
    if resistance <= 0 or np.any(elastance <= 0):
        raise CharacterizationError("series RC: negative, so a current or voltage is swapped")
    return resistance, float(1 / np.mean(elastance))


def loop_passives(ac, paths):
    frequency = ac["frequency"]
    x1, vs1 = complex_column(ac, "x1"), complex_column(ac, "vs1")
    y, vs2 = complex_column(ac, "y"), complex_column(ac, "vs2")
    vcm = complex_column(ac, "vcm")
    # the outer element sits at zero, on VCM
    outer = (paths["g_outp_vcm"] * (vcm - complex_column(ac, "sump"))
             - paths["g_outn_vcm"] * (vcm - complex_column(ac, "sumn")))
    current1 = complex_column(ac, "iin") + complex_column(ac, "ires") + outer
    c1, c1_spread = integrator_capacitance(frequency, current1, x1 + vs1)
    # the inner and correction paths, with their references held by the decoupling
    dac2 = -(paths["dac2_gp"] - paths["g12"]) * complex_column(ac, "sump2") \
        + (paths["dac2_gn"] - paths["g12"]) * complex_column(ac, "sumn2")
    current2 = complex_column(ac, "i12") + dac2
    rz, c2 = series_rc(frequency, current2, y + vs2)
    return {"c1": c1, "c1_spread": c1_spread, "c2": c2, "rz": rz}


def measure_noise(runner, vin, band=(2e5, 5e5)):
    """White input-referred density of integ1's devices: the density of the whole deck over
    a band above the flicker corner, times the share of integ1 in that band. The share comes
    from ngspice's summary, whose absolute value over a linear sweep runs high."""
    log = runner.run("noise", noise_deck(vin, band, runner.folder / "loop_op.txt"))
    devices = noise_shares(log)
    groups = noise_groups(devices)
    if groups["integ1 resistors"] <= 0:
        raise CharacterizationError("noise: the resistors of integ1 make no noise")
    shares = {name: power / sum(groups.values()) for name, power in groups.items()}
    columns = read_table(runner.folder / "noise.txt", ["frequency", "inoise_spectrum"])
    frequency, density = columns["frequency"], columns["inoise_spectrum"]
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise CharacterizationError("noise: too few frequencies in the band")
    white = math.sqrt(np.mean(density[inside] ** 2))
    spectrum = {f"{value:g} Hz": float(np.interp(value, frequency, density)) for value in (1e3, 1e4, 1e5, 1e6)}
    integ1 = shares["integ1 resistors"] + shares["integ1 transistors"]
    return {"noise_in": white * math.sqrt(integ1), "noise_all": white}, spectrum, shares


def flash_levels(seed):
    """Chop levels to bisect: both in a mismatch sample, chop 0 alone on the corner's nominal
    models, where signoff leaves SIGNOFF_SEED empty."""
    return CHOP_LEVELS if seed else NOMINAL_CHOP_LEVELS


def measure_flash(runner, supply, levels=CHOP_LEVELS):
    """Each threshold at the chop levels given: with both, thr{k} their mean and off{k} half of
    chop 0 less chop 1; with chop 0 alone, thr{k} its threshold and off{k} zero."""
    table = runner.folder / "flash.txt"
    table.unlink(missing_ok=True)   # appendwrite would add to an old file
    runner.run("flash", flash_deck(supply, levels))
    thresholds = flash_thresholds(read_tables(table, ["time", "vd", "chop"] + [f"th{k}" for k in range(7)]),
                                  supply, levels)
    details = {f"thr{k}_chop{chop}": value for (k, chop), value in thresholds.items()}
    result = {}
    for k in range(7):
        at_zero = thresholds[(k, 0)]
        at_one = thresholds.get((k, 1), at_zero)
        result[f"thr{k}"] = (at_zero + at_one) / 2
        result[f"off{k}"] = (at_zero - at_one) / 2
    return result, details


DECAP_FREQUENCY = 1e6


def decap_deck():
    lines = header_lines("On-chip decoupling of the references")
    lines += [
        f"vrefp vrefp 0 dc {VREFP} ac 1", f"vrefn vrefn 0 {VREFN}", f"vvcm vcm 0 {VCM}",
        "xdecap vrefp vrefn vcm 0 refdecap",
        ".control",
        f"ac lin 1 {DECAP_FREQUENCY:g} {DECAP_FREQUENCY:g}",
        f"let c_ref = -imag(i(vrefp))/(2*pi*{DECAP_FREQUENCY:g})",
        "let leak = real(i(vrefp))",
        "echo \"c_ref = $&c_ref\"",
        "echo \"decap_leak = $&leak\"",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_decap(runner):
    values = figures(runner.run("decap", decap_deck()), ("c_ref", "decap_leak"))
    if not values["c_ref"] > 0:
        raise CharacterizationError(f"decap: {values['c_ref']:.4g} F, the current has the wrong sign")
    return {"c_ref": values["c_ref"]}


# PARAMETER FILE

def write_parameters(path, values, comments=()):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise CharacterizationError(f"figures missing: {', '.join(missing)}")
    lines = [f"# {comment}" for comment in comments]
    for name in PARAMETERS:
        value = values[name]
        if not math.isfinite(value):
            raise CharacterizationError(f"{name} is not finite")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected a name and a value")
        name, text = fields
        if name not in PARAMETERS:
            raise ValueError(f"{path}:{number}: unknown name {name}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} repeated")
        values[name] = float(text)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m model.characterize OUT.params")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            sys.exit(f"characterize: {name} is not set; run it as a signoff command bench")
    supply = float(os.environ["SIGNOFF_VDD"])
    runner = Runner(os.environ["SIGNOFF_DIR"])
    try:
        loop, ac = measure_loop(runner)
        paths, details = measure_paths(runner, loop["vg1"], loop["vg2"], supply)
        transitions = measure_transitions(runner, loop["vg1"], loop["vg2"], supply)
        noise, spectrum, shares = measure_noise(runner, loop["vin_servo"])
        levels = flash_levels(os.environ.get("SIGNOFF_SEED"))
        flash, flash_details = measure_flash(runner, supply, levels)
        decap = measure_decap(runner)
        passives = loop_passives(ac, paths)
    except CharacterizationError as error:
        message = str(error)
        if runner.last and str(runner.last[1]) not in message:
            message += f" (last deck {runner.last[0]}, log {runner.last[1]})"
        sys.exit(f"characterize: {message}")
    values = {"f_clk": F_CLK, "jitter_rms": JITTER_RMS, "vrefp": VREFP, "vrefn": VREFN, "vcm": VCM,
              "r_ref": R_REF}
    for group in (loop, paths, transitions, noise, flash, passives, decap):
        values.update(group)
    comments = [f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, "
                f"{supply} V, {os.environ.get('SIGNOFF_TEMP', '?')} C"]
    comments += [f"cpu {name} {cpu:.1f} s, wall {wall:.1f} s" for name, (cpu, wall) in runner.cpu.items()]
    comments += [f"noise share {name} {share:.3f}" for name, share in shares.items()]
    comments += [f"inoise {name} {value:.4g}" for name, value in spectrum.items()]
    comments += [f"{name} {values[name]:.6g}" for name in ("t_outer_spread", "t_inner_spread", "c1_spread",
                                                             "ota1_a_dc", "ota2_a_dc", "noise_all", "vin_servo", "x1_op", "y_op",
                                                             "vs1_op", "vs2_op")]
    comments += [f"{name} {value:.6g}" for name, value in details.items()]
    comments += [f"{name} {value:.6g}" for name, value in flash_details.items()]
    if levels == NOMINAL_CHOP_LEVELS:
        comments.append("flash bisected at chop 0 alone, on nominal models, with every offset zero")
    try:
        write_parameters(argv[0], values, comments)
    except CharacterizationError as error:
        sys.exit(f"characterize: {error}")
    total = sum(cpu for cpu, _ in runner.cpu.values())
    for name, (cpu, _) in runner.cpu.items():
        print(f"cpu_{name}_s = {cpu:.2f}")
    print(f"cpu_total_s = {total:.2f}")


if __name__ == "__main__":
    main()
