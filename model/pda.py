# ------------------------------------------------------------------
# pda.py  Pulse responses and the peak-distortion eye
# ------------------------------------------------------------------
import itertools

import numpy as np


# ------------------------------------------------------------------
# Pulses from step responses
# ------------------------------------------------------------------
def shifted(wave, step, delay):
    """wave(t - delay) on the same grid, holding the first value before
    the start and the last after the end."""
    grid = np.arange(wave.size) * step
    return np.interp(grid - delay, grid, wave, left=wave[0], right=wave[-1])


def rising_pulse(rise, step, ui):
    """Response to one UI high in a field of lows, above the low level:
    p(t) = s(t) - s(t - UI)."""
    return (rise - shifted(rise, step, ui))


def falling_pulse(fall, step, ui):
    """Response to one UI low in a field of highs, below the high level:
    q(t) = s(t - UI) - s(t)."""
    return shifted(fall, step, ui) - fall


def edge(wave):
    """Step response as an offset from its starting level."""
    return wave - wave[0]


# ------------------------------------------------------------------
# Samples one UI apart
# ------------------------------------------------------------------
def cursors(pulse, step, ui, times):
    """pulse(t + k UI) for each t in times and every k that keeps t + k UI
    inside the record: rows are k, columns are t. Outside the record
    the pulse is taken as settled to zero."""
    span = pulse.size * step
    first = -int(np.ceil(times.max() / ui)) - 1
    last = int(np.ceil((span - times.min()) / ui)) + 1
    shifts = np.arange(first, last + 1)
    grid = np.arange(pulse.size) * step
    points = times[None, :] + shifts[:, None] * ui
    values = np.interp(points, grid, pulse, left=0.0, right=0.0)
    return shifts, values


# ------------------------------------------------------------------
# Victim: worst ones and zeros
# ------------------------------------------------------------------
def victim_contour(rise, fall, step, ui, times):
    """Lowest level a 1 and highest level a 0 can take at each sampling
    time, over every bit pattern, from both edge polarities. Times are
    from the driver's input edge of the bit sampled."""
    low, high = rise[0], fall[0]
    shifts, p = cursors(rising_pulse(rise, step, ui), step, ui, times)
    _, q = cursors(falling_pulse(fall, step, ui), step, ui, times)
    others = shifts != 0
    main = shifts == 0

    one_r = low + p[main][0] + np.minimum(p[others], 0).sum(axis=0)
    zero_r = low + np.maximum(p[others], 0).sum(axis=0)
    one_f = high - np.maximum(q[others], 0).sum(axis=0)
    zero_f = high - q[main][0] - np.minimum(q[others], 0).sum(axis=0)
    return np.minimum(one_r, one_f), np.maximum(zero_r, zero_f)


# ------------------------------------------------------------------
# Aggressors: crosstalk with transition-limiting inversion
# ------------------------------------------------------------------
def crosstalk_bounds(pulses, toggle_limit=None):
    """Most negative and most positive sum of aggressor pulses at each
    sampling time. pulses: one array per aggressor, rows k (one UI
    apart) by columns t, as cursors() gives. toggle_limit: the most
    aggressors that may change state in one UI, or None.

    With no limit, or a limit no lower than the count of aggressors,
    each aggressor picks its own worst bit in every UI. Otherwise the
    worst pattern is found by dynamic programming over the aggressors'
    joint state, one UI at a time."""
    pulses = np.asarray(pulses, dtype=float)
    count = pulses.shape[0]
    if toggle_limit is None or toggle_limit >= count:
        return (np.minimum(pulses, 0).sum(axis=(0, 1)),
                np.maximum(pulses, 0).sum(axis=(0, 1)))
    if toggle_limit < 0:
        raise ValueError("toggle_limit must not be negative")

    states = np.array(list(itertools.product((0, 1), repeat=count)))
    changes = (states[:, None, :] != states[None, :, :]).sum(axis=2)
    allowed = changes <= toggle_limit
    bounds = []
    for sign in (-1.0, 1.0):
        best = None
        for k in range(pulses.shape[1]):
            gain = sign * (states @ pulses[:, k, :])
            if best is None:
                best = gain
            else:
                options = np.where(allowed[:, :, None], best[:, None, :], -np.inf)
                best = options.max(axis=0) + gain
        bounds.append(sign * best.max(axis=0))
    return bounds[0], bounds[1]


# ------------------------------------------------------------------
# Eye opening
# ------------------------------------------------------------------
def open_interval(times, ones, zeros, low_threshold, high_threshold):
    """Left and right edge of the open region around the widest opening,
    where every 1 stays above high_threshold and every 0 below
    low_threshold. Returns None when the eye is shut."""
    margin = np.minimum(ones - high_threshold, low_threshold - zeros)
    centre = int(np.argmax(margin))
    if margin[centre] <= 0:
        return None
    left = centre
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = centre
    while right < margin.size - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == margin.size - 1:
        raise ValueError("eye opening reaches the end of the time grid")
    t_left = _root(times[left - 1], times[left], margin[left - 1], margin[left])
    t_right = _root(times[right], times[right + 1], margin[right], margin[right + 1])
    return t_left, t_right


def _root(t0, t1, m0, m1):
    return t0 + (0.0 - m0) * (t1 - t0) / (m1 - m0)
