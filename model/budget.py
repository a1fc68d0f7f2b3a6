# ------------------------------------------------------------------
# budget.py  Timing and threshold budget at 1e-12
# ------------------------------------------------------------------
import math

UI = 833.333e-12                 # s, one bit at 1.2 Gb/s

# jitter and skew
Q_1E12 = 7.03                    # two-sided Gaussian multiple at 1e-12
RANDOM_JITTER = 5e-12            # s rms, on data and on strobe
STROBE_JITTER_PEAK = 30e-12      # s, deterministic, either side
HALF_SKEW_LIMIT = 20e-12         # s, the specification's limit between halves
BIT_SKEW = 15e-12                # s, each wire within a byte, either side
APERTURE = 30e-12                # s, sampler

# threshold
TRIM_RESIDUAL = 12e-3            # V, the specification's residual after trim

# crosstalk under DBI
# DBI holds the eight DQ wires to four changes, and the DBI wire itself
# can change in the same UI
DBI_TOGGLE_LIMIT = 5             # wires of a byte's nine that may change in one UI

# training windows, and retraining
EDGE_MARGIN = 0.15               # UI, trained strobe to the nearer edge


def random_jitter_width():
    """Width lost to random jitter on data and strobe together."""
    return 2 * Q_1E12 * math.hypot(RANDOM_JITTER, RANDOM_JITTER)


def random_jitter_sigma():
    """Random jitter of data and strobe together, rms."""
    return math.hypot(RANDOM_JITTER, RANDOM_JITTER)


def tail(x):
    """Gaussian tail probability Q(x)."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def bathtub_ber(moment, left, right, deterministic, sigma):
    """Error rate of a sampling moment inside the peak-distortion
    interval (left, right). Half the deterministic timing loss comes
    off each edge, and random jitter of rms sigma spreads what is left:
    Q(dl / sigma) + Q(dr / sigma), at most 0.5."""
    if right <= left or sigma <= 0:
        raise ValueError("bathtub needs an open interval and a positive sigma")
    to_left = moment - (left + deterministic / 2)
    to_right = (right - deterministic / 2) - moment
    return min(0.5, tail(to_left / sigma) + tail(to_right / sigma))


def timing_items(half_skew):
    """The timing budget's items in seconds, with the half-to-half
    skew at its limit or as measured, whichever is larger."""
    return {
        "random jitter": random_jitter_width(),
        "strobe deterministic jitter": 2 * STROBE_JITTER_PEAK,
        "half-to-half skew": max(HALF_SKEW_LIMIT, abs(half_skew)),
        "per-bit skew": 2 * BIT_SKEW,
        "sampler aperture": APERTURE,
    }


def threshold_error(ladder_step):
    """Threshold error either side: trim residual and half a ladder step."""
    return TRIM_RESIDUAL + ladder_step / 2
