# ------------------------------------------------------------------
# slice.py  Corner model of the slice: eyes, windows and tables
# ------------------------------------------------------------------
import numpy as np

from . import budget, pda
from .frontend import LADDER_CODES, FrontEnd
from .timing import CODES, StrobeTiming

BYTES = 2
WIRES = 9                         # 8 DQ and DBI
VICTIM = (0, 1)                   # byte 0, DQ1: the transistor lane
OFFSET_SIGMA = 10e-3              # V, mismatch of the other samplers, pad-referred
SKEW_DELAYS = (-budget.BIT_SKEW, 0.0, budget.BIT_SKEW)


class Slice:
    """One corner, at nominal supplies or with the dies split."""

    def __init__(self, characterisation, variant="nominal", seed=1):
        self.source = characterisation
        self.corner = characterisation["corner"]
        self.vdd = characterisation["vdd"]
        self.ui = budget.UI
        self.variant = variant
        self.vref_mid = characterisation["vref_mid"]
        self.front = FrontEnd(characterisation["sampler"], self.vref_mid)
        self.timing = StrobeTiming(characterisation["strobe"], self.vdd)

        steps = characterisation["steps"]
        victim_steps = steps if variant == "nominal" else characterisation[variant]
        self.step = steps["step"]
        self.lead = steps["lead"]
        self.ladder_scale = victim_steps["vdd_rx"] / self.vdd
        aggressor_scale = victim_steps["vdd_tx"] / steps["vdd_tx"]

        self.victim = {}
        self.aggressors = {}
        for half in ("r", "f"):
            node = victim_steps["wires"]["v"][half]
            self.victim[half] = (np.array(node["rise"]), np.array(node["fall"]))
            self.aggressors[half] = [
                tuple(aggressor_scale * np.array(steps["wires"][wire][half][edge]) for edge in ("rise", "fall"))
                for wire in ("a", "b")]
        self.pad_delay = victim_steps["wires"]["v"]["pad_delay_rise"]
        self._contours = {}

        rng = np.random.default_rng(seed)
        self.offsets = {}
        self.skews = {}
        for byte in range(BYTES):
            for wire in range(WIRES):
                for half in ("r", "f"):
                    nominal = self.front.offset[half]
                    draw = 0.0 if (byte, wire) == VICTIM else rng.normal(0.0, OFFSET_SIGMA)
                    self.offsets[byte, wire, half] = nominal + draw
                self.skews[byte, wire] = 0.0 if (byte, wire) == VICTIM else \
                    rng.uniform(-budget.BIT_SKEW, budget.BIT_SKEW)

    # ------------------------------------------------------------------
    # Eye contour at the sampler
    # ------------------------------------------------------------------
    def contour(self, half):
        """Sampling times from the victim's launch edge, the lowest 1 and
        the highest 0 at each, with both aggressors under DBI at the
        worst of their skews."""
        if half in self._contours:
            return self._contours[half]
        rise, fall = self.victim[half]
        record = (rise.size - 1) * self.step
        times = np.arange(self.step, record - self.step, self.step)
        ones, zeros = pda.victim_contour(rise, fall, self.step, self.ui, times)

        down = np.zeros_like(times)
        up = np.zeros_like(times)
        for delay in SKEW_DELAYS:
            pulses = []
            for rise_a, fall_a in self.aggressors[half]:
                from_rise = pda.rising_pulse(pda.edge(rise_a), self.step, self.ui)
                from_fall = pda.falling_pulse(fall_a, self.step, self.ui)
                worse = np.where(np.abs(from_rise) >= np.abs(from_fall), from_rise, from_fall)
                pulses.append(pda.cursors(worse, self.step, self.ui, times - delay)[1])
            low, high = pda.crosstalk_bounds(pulses, budget.DBI_TOGGLE_LIMIT)
            down = np.minimum(down, low)
            up = np.maximum(up, high)
        times = times - self.lead
        result = (times, ones + down, zeros + up)
        self._contours[half] = result
        return result

    def threshold(self, half, vref_code, residual):
        """Sampler-side threshold for a ladder code and a pad-referred
        residual offset (decision 1 when pad - vref + residual > 0)."""
        shift = (self.front.vref(vref_code) - self.front.vref(self.vref_mid)) * self.ladder_scale
        return self.front.at_sampler(half, shift - residual)

    def interval(self, half, vref_code, residual, spread=0.0):
        """Open interval of sampling times, the threshold moved spread
        either way (pad-referred)."""
        times, ones, zeros = self.contour(half)
        low = self.threshold(half, vref_code, residual + spread)
        high = self.threshold(half, vref_code, residual - spread)
        return pda.open_interval(times, ones, zeros, low, high)

    # ------------------------------------------------------------------
    # Sampling times
    # ------------------------------------------------------------------
    def sampling_time(self, half, code, swap):
        """Sampler clock from the data's launch, which leaves the drivers'
        inputs with the strobe's, in the strobe's own run: its pad edges
        under a running clock cross earlier than a lone step does."""
        clock = half if not swap else {"r": "f", "f": "r"}[half]
        return self.timing.from_launch(clock, code)

    def placed(self, moment, interval):
        """moment moved by whole UIs to lie within half a UI of the
        interval's centre."""
        centre = 0.5 * (interval[0] + interval[1])
        return centre + (moment - centre + self.ui / 2) % self.ui - self.ui / 2

    # ------------------------------------------------------------------
    # Tables
    # ------------------------------------------------------------------
    def trim_residual(self, byte, wire, half):
        return self.front.best_trim(self.offsets[byte, wire, half])[1]

    def window(self, byte, wire, swap, vref_code):
        passing = np.zeros(CODES, dtype=bool)
        limits = {}
        for half in ("r", "f"):
            interval = self.interval(half, vref_code, self.trim_residual(byte, wire, half))
            if interval is None:
                return passing
            skew = self.skews[byte, wire]
            limits[half] = (interval[0] + skew, interval[1] + skew)
        for code in range(CODES):
            passing[code] = all(
                limits[h][0] < self.placed(self.sampling_time(h, code, swap), limits[h]) < limits[h][1]
                for h in ("r", "f"))
        return passing

    def data_centre(self):
        """Ladder code nearest the vertical centre of the eye at the
        sampler, at the widest opening."""
        times, ones, zeros = self.contour("r")
        best = int(np.argmax(ones - zeros))
        centre = self.front.at_pad("r", 0.5 * (ones[best] + zeros[best]))
        level = self.front.vref(self.vref_mid) * self.ladder_scale + centre
        code = round((level / self.ladder_scale - self.front.vref(0)) / self.front.ladder_step)
        return int(min(max(code, 0), LADDER_CODES - 1))

    # ------------------------------------------------------------------
    # Peak-distortion eye at 1e-12
    # ------------------------------------------------------------------
    def half_skew(self, code, swap=0):
        """Strobe and data skew between the halves, folded into one UI."""
        gap = self.sampling_time("r", code, swap) - self.sampling_time("f", code, swap)
        return (gap + self.ui / 2) % self.ui - self.ui / 2

    def half_widths(self, vref_code, strobe_code, swap=0):
        """Each half's own width at 1e-12, as eye() takes it, in seconds."""
        spread = budget.threshold_error(self.front.ladder_step * self.ladder_scale)
        loss = sum(budget.timing_items(self.half_skew(strobe_code, swap)).values())
        widths = {}
        for half in ("r", "f"):
            interval = self.interval(half, vref_code, 0.0, spread)
            widths[half] = -np.inf if interval is None else interval[1] - interval[0] - loss
        return widths

    def eye(self, vref_code, strobe_code, swap=0):
        """Width at 1e-12 common to all bits, and the margin of the
        strobe at strobe_code to the nearer edge, both in seconds."""
        spread = budget.threshold_error(self.front.ladder_step * self.ladder_scale)
        items = budget.timing_items(self.half_skew(strobe_code, swap))
        loss = sum(items.values())
        width = np.inf
        margin = np.inf
        for half in ("r", "f"):
            residual = 0.0
            interval = self.interval(half, vref_code, residual, spread)
            if interval is None:
                return -np.inf, -np.inf, items
            left, right = interval
            width = min(width, right - left - loss)
            moment = self.placed(self.sampling_time(half, strobe_code, swap), interval)
            margin = min(margin, moment - (left + loss / 2), (right - loss / 2) - moment)
        return width, margin, items

    def bathtub(self, vref_code, swap=0):
        """Error rate at every strobe code, the worse half's, from the
        same 1e-12 budget as eye(): the deterministic timing items come
        off the peak-distortion interval and random jitter spreads the
        rest. A shut interval counts as 0.5."""
        spread = budget.threshold_error(self.front.ladder_step * self.ladder_scale)
        sigma = budget.random_jitter_sigma()
        intervals = {half: self.interval(half, vref_code, 0.0, spread) for half in ("r", "f")}
        rates = np.full(CODES, 0.5)
        if any(interval is None for interval in intervals.values()):
            return rates
        for code in range(CODES):
            deterministic = sum(budget.timing_items(self.half_skew(code, swap)).values()) \
                - budget.random_jitter_width()
            rates[code] = max(
                budget.bathtub_ber(self.placed(self.sampling_time(half, code, swap), intervals[half]),
                                   *intervals[half], deterministic, sigma)
                for half in ("r", "f"))
        return rates
