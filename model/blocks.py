# ------------------------------------------------------------------
# blocks.py  Block measurements from the bench's simulations
# ------------------------------------------------------------------
import json
import os

import numpy as np

from .waves import InputError, column, crossings, first_after, last_before, read_table

STEP = 5e-12          # s, grid of every response
LEAD = 0.5e-9         # s, response kept before its driver edge


# ------------------------------------------------------------------
# Run descriptions
# ------------------------------------------------------------------
def read_meta(path):
    """Key and values of each line of a .meta file the bench writes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    records = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) if _numeric(field) else field for field in fields[1:]]
        except ValueError:
            raise InputError(f"{path}: line {number} is garbled")
        records.append((fields[0], values))
    if not records:
        raise InputError(f"{path}: no records")
    return records


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def meta_value(records, key, path):
    found = [values for name, values in records if name == key]
    if len(found) != 1:
        raise InputError(f"{path}: expected one {key} line, found {len(found)}")
    return found[0]


# ------------------------------------------------------------------
# Step responses
# ------------------------------------------------------------------
def edge_time(table, name, level, near, direction):
    """The driver input crossing nearest after a scheduled source edge."""
    times = crossings(column(table, "time"), column(table, name), level, direction)
    return first_after(times, near - 1e-12, f"{direction} edge of {name}")


def step_pair(table, signal, rise_at, fall_at, length):
    """Rising and falling step responses on a common grid from LEAD
    before each driver edge, as offsets from the level before it."""
    time = column(table, "time")
    count = int(round(length / STEP))
    responses = []
    for start in (rise_at, fall_at):
        grid = start - LEAD + np.arange(count) * STEP
        if grid[0] < time[0] or grid[-1] > time[-1]:
            raise InputError(f"step window at {start:.4e} s runs outside the waveform")
        responses.append(np.interp(grid, time, signal))
    return responses


def measure_steps(folder, name):
    table = read_table(os.path.join(folder, f"{name}.wave.txt"))
    meta_path = os.path.join(folder, f"{name}.meta")
    meta = read_meta(meta_path)
    vdd_tx = meta_value(meta, "vdd_tx", meta_path)[0]
    vdd_rx = meta_value(meta, "vdd_rx", meta_path)[0]
    half = vdd_tx / 2
    time = column(table, "time")

    pad_v = column(table, "v(pad_rx_v)")
    vref = column(table, "v(vref)")
    sampler = {"r": column(table, "v(sp_r)") - column(table, "v(sn_r)"),
               "f": column(table, "v(sp_f)") - column(table, "v(sn_f)")}

    result = {"vdd_tx": vdd_tx, "vdd_rx": vdd_rx, "step": STEP, "lead": LEAD, "wires": {}}
    for _, values in (record for record in meta if record[0] == "edge"):
        wire, rise, fall, length = values
        rise_at = edge_time(table, f"v(in_{wire})", half, rise, "rise")
        fall_at = edge_time(table, f"v(in_{wire})", half, fall, "fall")
        entry = {}
        for node, signal in (("pad", pad_v), ("r", sampler["r"]), ("f", sampler["f"])):
            up, down = step_pair(table, signal, rise_at, fall_at, length - 0.1e-9)
            entry[node] = {"rise": up.tolist(), "fall": down.tolist()}
        result["wires"][wire] = entry

        if wire == "v":
            # pad arrival at the reference, and the front end's delay to
            # the zero crossing at each sampler
            for direction, start in (("rise", rise_at), ("fall", fall_at)):
                pad_cross = first_after(crossings(time, pad_v - vref, 0.0, direction), start,
                                        "victim pad crossing")
                entry[f"pad_delay_{direction}"] = pad_cross - start
                for half_name in ("r", "f"):
                    cross = first_after(crossings(time, sampler[half_name], 0.0, direction),
                                        pad_cross - 0.2e-9, "sampler crossing")
                    entry[f"front_delay_{half_name}_{direction}"] = cross - pad_cross
            result["vref"] = float(np.interp(rise_at, time, vref))
    for wire in ("v", "a", "b"):
        if wire not in result["wires"] and name == "steps":
            raise InputError(f"{name}: no step of wire {wire}")
    return result


# ------------------------------------------------------------------
# Strobe path
# ------------------------------------------------------------------
def measure_strobe(folder, name):
    """Strobe timing of each segment of a strobe run: the delay from the
    strobe pad to sampler R's clock (rising pad crossing to ck_r rising)
    and to sampler F's clock (falling pad crossing to ckb_f rising), and
    the time from the launch of that pad edge at the strobe drivers'
    inputs to the pad, which is where the data's step responses start.

    Edges pass through the line one for one, so clock edges are paired
    with pad edges by count from the start of the run, and the last pad
    edge of a segment that arrives after its settle time and has its
    clock edge inside the segment is timed; the first edge after
    start-up is never used. A pairing one period off (a pad edge lost at
    start-up) is the same at every code, because the path up to the
    line does not depend on the code, and it moves no phase. A launch is
    the mean of the two drivers' input crossings, one rising and one
    falling, before the pad edge."""
    table = read_table(os.path.join(folder, f"{name}.wave.txt"))
    meta_path = os.path.join(folder, f"{name}.meta")
    meta = read_meta(meta_path)
    vdd_tx = meta_value(meta, "vdd_tx", meta_path)[0]
    settle = meta_value(meta, "settle", meta_path)[0]
    segments = [values for key, values in meta if key == "segment"]
    if not segments:
        raise InputError(f"{meta_path}: no segment lines")
    time = column(table, "time")
    pad = column(table, "v(pad_p)") - column(table, "v(pad_n)")
    drive = {"p": column(table, "v(xtx.sp)"), "n": column(table, "v(xtx.sn)")}
    opposite = {"rise": "fall", "fall": "rise"}
    records = []
    for values in segments:
        if len(values) != 4:
            raise InputError(f"{meta_path}: a segment line needs code, supply, start and end")
        code, vdd, start, end = values
        record = {"code": int(code), "vdd": vdd}
        for half, direction, clock in (("r", "rise", "v(ck_r)"), ("f", "fall", "v(ckb_f)")):
            pads = crossings(time, pad, 0.0, direction)
            edges = crossings(time, column(table, clock), vdd / 2, "rise")
            count = min(edges.size, pads.size)
            timed = [k for k in range(1, count) if pads[k] >= start + settle and edges[k] <= end]
            if not timed:
                raise InputError(f"{name}: no timed edge of half {half} at code {int(code)} "
                                 f"between {start:.4e} and {end:.4e} s")
            k = timed[-1]
            record[half] = float(edges[k] - pads[k])
            if record[half] <= 0:
                raise InputError(f"{name}: half {half} clock edge precedes its pad edge")
            launch = 0.5 * (last_before(crossings(time, drive["p"], vdd_tx / 2, direction), pads[k],
                                        "strobe driver edge")
                            + last_before(crossings(time, drive["n"], vdd_tx / 2, opposite[direction]),
                                          pads[k], "strobe driver edge"))
            record[f"launch_{half}"] = float(pads[k] - launch)
        records.append(record)
    return records


def measure_data(folder, name, settle):
    """Delay of a toggling data lane from its pad crossing of the
    reference to the zero crossing at sampler R's input. Rising and
    falling edges after settle are taken apart and their medians
    averaged, so an odd count of edges weighs neither more."""
    table = read_table(os.path.join(folder, f"{name}.wave.txt"))
    meta_path = os.path.join(folder, f"{name}.meta")
    vdd = meta_value(read_meta(meta_path), "vdd", meta_path)[0]
    time = column(table, "time")
    pad = column(table, "v(pad_rx_v)") - column(table, "v(vref)")
    sampler = column(table, "v(sp_r)") - column(table, "v(sn_r)")
    pad_edges = crossings(time, pad, 0.0, "both")
    halves = []
    for direction in ("rise", "fall"):
        edges = crossings(time, sampler, 0.0, direction)
        late = edges[edges > settle]
        if late.size < 1:
            raise InputError(f"{name}: no {direction} data edge at the sampler after {settle:.3e} s")
        halves.append(np.median([edge - last_before(pad_edges, edge, "data pad edge") for edge in late]))
    return {"vdd": vdd, "data": float(np.mean(halves))}


# ------------------------------------------------------------------
# Sampler, ladder and divider
# ------------------------------------------------------------------
def read_results(path):
    """'result NAME = VALUE' lines that a deck echoes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    values = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "result":
            if len(fields) != 4 or fields[2] != "=" or not _numeric(fields[3]):
                raise InputError(f"{path}: unreadable result line: {line}")
            values[fields[1]] = float(fields[3])
    if "failed" in values:
        raise InputError(f"{path}: a measure failed")
    if not values:
        raise InputError(f"{path}: no results")
    return values


def measure_sampler(folder):
    values = read_results(os.path.join(folder, "frontend.log"))
    values.update(read_results(os.path.join(folder, "trim.log")))
    for key in ("vref_0", "common_mode", "output_noise", "strongarm_0"):
        if key not in values:
            raise InputError(f"{folder}: no result {key}")
    transfer = read_table(os.path.join(folder, "frontend.dc.txt"))
    values["dc_pad"] = column(transfer, "v(pad)").tolist()
    values["dc_vref"] = column(transfer, "v(vref)").tolist()
    for half in ("r", "f"):
        values[f"dc_diff_{half}"] = (column(transfer, f"v(sp_{half})")
                                     - column(transfer, f"v(sn_{half})")).tolist()
    return values


def measure_divider(folder, name, cal_edge, tolerance=1e-3):
    """Time from cal rising until the pad-side middle node stays within
    tolerance of its final value."""
    table = read_table(os.path.join(folder, f"{name}.wave.txt"))
    time = column(table, "time")
    node = column(table, "v(xamp.mid_p)")
    tail = node[time > time[-1] - 10e-9]
    if np.ptp(tail) > tolerance / 5:
        raise InputError(f"{name}: middle node still moves {np.ptp(tail) * 1e3:.2f} mV at the end")
    outside = np.nonzero(np.abs(node - node[-1]) > tolerance)[0]
    if outside.size == 0 or time[outside[-1]] < cal_edge:
        raise InputError(f"{name}: middle node never left its final value")
    return float(time[outside[-1] + 1] - cal_edge)


def save(path, data):
    with open(path, "w") as handle:
        json.dump(data, handle)


def load(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: garbled ({error.msg})")
