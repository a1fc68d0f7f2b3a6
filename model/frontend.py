# ------------------------------------------------------------------
# frontend.py  Pad-referred thresholds, trim transfer and ladder
# ------------------------------------------------------------------
import numpy as np

from .waves import InputError

TRIM_CODES = 64
LADDER_CODES = 32


class FrontEnd:
    """DC transfer of the front end (sampler input against pad, less the
    reference at the middle ladder code) and the sampler thresholds."""

    def __init__(self, sampler, vref_mid):
        self.pad = np.asarray(sampler["dc_pad"]) - np.asarray(sampler["dc_vref"])
        self.diff = {"r": np.asarray(sampler["dc_diff_r"]), "f": np.asarray(sampler["dc_diff_f"])}
        for half, curve in self.diff.items():
            if np.any(np.diff(curve) <= 0):
                raise InputError(f"front-end transfer of half {half} is not monotonic")
        self.vref_mid = vref_mid
        self.ladder = {0: sampler["vref_0"], vref_mid: sampler[f"vref_{vref_mid}"],
                       LADDER_CODES - 1: sampler[f"vref_{LADDER_CODES - 1}"]}
        self.ladder_step = (self.ladder[LADDER_CODES - 1] - self.ladder[0]) / (LADDER_CODES - 1)
        self.gain = {half: float(np.interp(0.0, self.pad, np.gradient(curve, self.pad)))
                     for half, curve in self.diff.items()}
        self.noise = sampler["output_noise"] / min(self.gain.values())
        self._trim(sampler)

    # pad level less reference <-> sampler input
    def at_sampler(self, half, pad_level):
        return np.interp(pad_level, self.pad, self.diff[half])

    def at_pad(self, half, sampler_level):
        return np.interp(sampler_level, self.diff[half], self.pad)

    def vref(self, code, scale=1.0):
        """Ladder output, linear between its measured ends, scaled for a
        die supply that differs from the corner's."""
        return scale * (self.ladder[0] + code * self.ladder_step)

    # ------------------------------------------------------------------
    # Trim
    # ------------------------------------------------------------------
    # The table's sign convention: with both inputs at the reference the
    # sampler decides 1 when offset + transfer[code] > 0. A threshold
    # theta (pad above reference at which it tips) gives
    # offset + transfer[code] = -theta(code).
    def _trim(self, sampler):
        measured = sorted(int(key.split("_")[1]) for key in sampler if key.startswith("strongarm_"))
        if 0 not in measured or len(measured) < 3:
            raise InputError(f"trim measured at codes {measured}; code 0 and both signs are needed")
        self.threshold = {}
        for half in ("r", "f"):
            points = {code: float(self.at_pad(half, sampler[f"strongarm_{code}"])) for code in measured}
            self.threshold[half] = points
        self.offset = {half: -points[0] for half, points in self.threshold.items()}
        self.transfer = self._transfer_table(measured)

    def _transfer_table(self, measured):
        table = np.zeros(TRIM_CODES)
        for sign in (0, 1):
            codes = [code for code in measured if code >> 5 == sign and code & 31]
            magnitudes = [0] + [code & 31 for code in codes]
            shifts = [0.0] + [np.mean([-(self.threshold[h][code] - self.threshold[h][0])
                                       for h in ("r", "f")]) for code in codes]
            if len(magnitudes) < 2:
                raise InputError(f"no trim code measured with sign bit {sign}")
            order = np.argsort(magnitudes)
            for magnitude in range(32):
                table[(sign << 5) | magnitude] = np.interp(
                    magnitude, np.array(magnitudes)[order], np.array(shifts)[order])
        return table

    def best_trim(self, offset):
        """Code the calibration lands on: least residual."""
        residual = offset + self.transfer
        code = int(np.argmin(np.abs(residual)))
        return code, float(residual[code])

    def trim_step(self):
        return float(np.max(np.abs(np.diff(self.transfer[:32]))))
