# ------------------------------------------------------------------
# eye.py  Eye at the RX pad for a bit pattern, by superposition
# ------------------------------------------------------------------
import numpy as np

from . import budget
from .waves import InputError

BINS = 64            # phases for the eye height
WIDTH_BINS = 128     # phases for the eye width


def waveform(steps, victim, aggressor_a, aggressor_b, delay_a, delay_b, ui=budget.UI):
    """Pad voltage from the victim's own edges and its neighbours'
    crosstalk, each transition adding its measured step. Time zero is
    the driver input edge of the victim's first bit; the line rests low
    before it."""
    step = steps["step"]
    lead = steps["lead"]
    span = (len(victim) + 4) * ui
    time = np.arange(0.0, span, step)
    pad = steps["wires"]
    total = np.full_like(time, pad["v"]["pad"]["rise"][0])
    for wire, bits, delay in (("v", victim, 0.0), ("a", aggressor_a, delay_a * ui),
                              ("b", aggressor_b, delay_b * ui)):
        rise = np.array(pad[wire]["pad"]["rise"])
        fall = np.array(pad[wire]["pad"]["fall"])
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
    ones, zeros = fold(time, values, ui, t0, bits, WIDTH_BINS)
    is_open = (ones.min(axis=0) > threshold) & (zeros.max(axis=0) < threshold)
    if is_open.all():
        return ui
    # start just after a shut phase, so no run crosses the end
    rotated = np.roll(is_open, -int(np.argmin(is_open)))
    longest = run = 0
    for phase_open in rotated:
        run = run + 1 if phase_open else 0
        longest = max(longest, run)
    return longest * ui / WIDTH_BINS


def predict(steps, victim, aggressor_a, aggressor_b, delay_a, delay_b, vdd, ui=budget.UI):
    for name, bits in (("victim", victim), ("aggressor a", aggressor_a), ("aggressor b", aggressor_b)):
        if not bits or any(bit not in (0, 1) for bit in bits):
            raise InputError(f"{name} bits must be a non-empty string of 0 and 1")
    time, pad = waveform(steps, victim, aggressor_a, aggressor_b, delay_a, delay_b, ui)
    t0 = steps["wires"]["v"]["pad_delay_rise"]
    height = eye_height(time, pad, ui, t0, victim)
    width = eye_width(time, pad, ui, vdd / 2, t0, victim)
    return height, width
