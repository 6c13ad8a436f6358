"""Flash codes of a transient run, read from the CODE bits that ngspice wrote with wrdata."""
import numpy as np

CLOCK_PERIOD = 31.25e-9
FIRST_EDGE = 5e-9          # first rising edge of the bench clock
SAMPLE_PHASE = 0.9         # CODE settles half a period after the rising edge
CODE_BITS = ("code2", "code1", "code0")


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path}: empty file")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields where {len(header)} are named")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    table = np.array(rows)
    names = [name.lower() for name in header]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    return {name: table[:, index] for index, name in enumerate(names)}


def flash_codes(columns, first, count, supply):
    """Odd flash codes v = 2 CODE - 7 of cycles first .. first + count - 1."""
    for name in ("time",) + CODE_BITS:
        if name not in columns:
            raise ValueError(f"column {name} missing")
    time = columns["time"]
    instants = FIRST_EDGE + (np.arange(first, first + count) + SAMPLE_PHASE) * CLOCK_PERIOD
    if instants[-1] > time[-1]:
        raise ValueError(f"run ends at {time[-1]:.4g} s, before cycle {first + count - 1} was sampled")
    code = np.zeros(count, dtype=int)
    for weight, name in zip((4, 2, 1), CODE_BITS):
        level = np.interp(instants, time, columns[name])
        undecided = np.abs(level - supply / 2) < 0.3 * supply
        if np.any(undecided):
            raise ValueError(f"{name} is neither low nor high at {np.count_nonzero(undecided)} samples")
        code += weight * (level > supply / 2)
    return 2 * code - 7
