# ------------------------------------------------------------------
# eye.py  Eyes at the pad and samplers, by superposition
# ------------------------------------------------------------------
import numpy as np

from . import budget
from .waves import InputError

BINS = 64            # phases for the eye height
WIDTH_BINS = 128     # phases for the eye width


def waveform(steps, victim, aggressor_a, aggressor_b, delay_a, delay_b, ui=budget.UI, node="pad"):
    """Voltage at node (the pad, or r or f for a sampler input) from the
    victim's own edges and its neighbours' crosstalk, each transition
    adding its measured step. Time zero is the driver input edge of the
    victim's first bit; the line rests low before it."""
    step = steps["step"]
    lead = steps["lead"]
    span = (len(victim) + 4) * ui
    time = np.arange(0.0, span, step)
    pad = steps["wires"]
    total = np.full_like(time, pad["v"][node]["rise"][0])
    for wire, bits, delay in (("v", victim, 0.0), ("a", aggressor_a, delay_a * ui),
                              ("b", aggressor_b, delay_b * ui)):
        rise = np.array(pad[wire][node]["rise"])
        fall = np.array(pad[wire][node]["fall"])
        grid = np.arange(rise.size) * step - lead
        level = 0
        for index, bit in enumerate(bits):
            if bit == level:
                continue
            edge = rise - rise[0] if bit else fall - fall[0]
            start = delay + index * ui
            total += np.interp(time - start, grid, edge, left=0.0, right=edge[-1])
            level = bit
    return time, total


def fold(time, values, ui, t0, bits, bins):
    """Samples at bins phases of every UI inside the waveform, split
    into the UIs that carry a 1 and those that carry a 0."""
    ones = []
    zeros = []
    for index, bit in enumerate(bits):
        start = t0 + index * ui
        if start < time[0] or start + ui > time[-1]:
            continue
        samples = np.interp(start + np.arange(bins) * ui / bins, time, values)
        (ones if bit else zeros).append(samples)
    if len(ones) < 8 or len(zeros) < 8:
        raise InputError(f"eye needs 8 UIs of each bit, got {len(ones)} ones and {len(zeros)} zeros")
    return np.array(ones), np.array(zeros)


def eye_height(time, values, ui, t0, bits):
    """Inner eye height at the best of BINS phases, as the lane's
    measure::eye_height defines it."""
    ones, zeros = fold(time, values, ui, t0, bits, BINS)
    return float(np.max(ones.min(axis=0) - zeros.max(axis=0)))


def eye_width(time, values, ui, threshold, t0, bits):
    """Longest circular run of the WIDTH_BINS phases at which every 1
    lies above the threshold and every 0 below it, in seconds."""
    return eye_opening(time, values, ui, threshold, t0, bits)[0]


def eye_opening(time, values, ui, threshold, t0, bits, bins=WIDTH_BINS):
    """Width of the longest circular run of open phases, as eye_width,
    and the time of its middle phase (None when shut or open at every
    phase)."""
    ones, zeros = fold(time, values, ui, t0, bits, bins)
    is_open = (ones.min(axis=0) > threshold) & (zeros.max(axis=0) < threshold)
    if is_open.all():
        return ui, None
    # start just after a shut phase, so no run crosses the end
    shift = int(np.argmin(is_open))
    rotated = np.roll(is_open, -shift)
    longest = run = 0
    first = 0
    for index, phase_open in enumerate(rotated):
        run = run + 1 if phase_open else 0
        if run > longest:
            longest = run
            first = index - run + 1
    if longest == 0:
        return 0.0, None
    middle = shift + first + (longest - 1) / 2
    return longest * ui / bins, t0 + middle * ui / bins


def predict(steps, victim, aggressor_a, aggressor_b, delay_a, delay_b, vdd, ui=budget.UI):
    for name, bits in (("victim", victim), ("aggressor a", aggressor_a), ("aggressor b", aggressor_b)):
        if not bits or any(bit not in (0, 1) for bit in bits):
            raise InputError(f"{name} bits must be a non-empty string of 0 and 1")
    time, pad = waveform(steps, victim, aggressor_a, aggressor_b, delay_a, delay_b, ui)
    t0 = steps["wires"]["v"]["pad_delay_rise"]
    height = eye_height(time, pad, ui, t0, victim)
    width = eye_width(time, pad, ui, vdd / 2, t0, victim)
    return height, width


def folded(delay, ui):
    """delay folded into [-ui/2, ui/2)."""
    return (delay + ui / 2) % ui - ui / 2


def sampler_eyes(steps, victim, aggressor_a, aggressor_b, delay_a, delay_b, thresholds,
                 ui=budget.UI, bins=2 * WIDTH_BINS):
    """Height, width and centre of the eye at each sampler input for a
    bit pattern, the centre taken from the pad eye's centre (both as the
    middle of the open run at the threshold). thresholds: the sampler
    side threshold of each half."""
    for name, bits in (("victim", victim), ("aggressor a", aggressor_a), ("aggressor b", aggressor_b)):
        if not bits or any(bit not in (0, 1) for bit in bits):
            raise InputError(f"{name} bits must be a non-empty string of 0 and 1")
    victim_steps = steps["wires"]["v"]
    t0 = victim_steps["pad_delay_rise"]
    time, pad = waveform(steps, victim, aggressor_a, aggressor_b, delay_a, delay_b, ui)
    _, pad_centre = eye_opening(time, pad, ui, steps["vdd_tx"] / 2, t0, victim, bins)
    if pad_centre is None:
        raise InputError("the model's pad eye has no edge to centre on")
    eyes = {}
    for half in ("r", "f"):
        time, values = waveform(steps, victim, aggressor_a, aggressor_b, delay_a, delay_b, ui, half)
        start = t0 + victim_steps[f"front_delay_{half}_rise"]
        width, centre = eye_opening(time, values, ui, thresholds[half], start, victim, bins)
        if centre is None or width <= 0:
            raise InputError(f"the model's eye at sampler {half} is shut or has no edge")
        eyes[half] = {"height": eye_height(time, values, ui, start, victim), "width": width,
                      "centre": folded(centre - pad_centre, ui)}
    return eyes
