# ------------------------------------------------------------------
# waves.py  Waveform tables and threshold crossings
# ------------------------------------------------------------------
import numpy as np


class InputError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file with one time scale and names."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    if not lines:
        raise InputError(f"{path}: empty file")

    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise InputError(f"{path}: no header line")
    if len(set(names)) != len(names):
        raise InputError(f"{path}: repeated column name")
    if len(lines) < 3:
        raise InputError(f"{path}: fewer than two data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path}: line {number} holds a field that is not a number")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{path}: {names[0]} does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise InputError(f"no column {name} (have {', '.join(table)})")
    return table[name]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, values, threshold, direction="both"):
    """Times where values cross threshold, linearly interpolated."""
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, got {direction}")
    above = np.asarray(values) > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise InputError(f"no {what} after {start:.4e} s")
    return later[0]


def last_before(times, end, what):
    earlier = times[times < end]
    if earlier.size == 0:
        raise InputError(f"no {what} before {end:.4e} s")
    return earlier[-1]


def resample(time, values, start, stop, step):
    grid = np.arange(start, stop, step)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise InputError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    return np.interp(grid, time, values)
