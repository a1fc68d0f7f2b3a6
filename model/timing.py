# ------------------------------------------------------------------
# timing.py  Strobe arrival at the samplers against code
# ------------------------------------------------------------------
import numpy as np
from scipy.interpolate import PchipInterpolator

from .waves import InputError

CODES = 128


class StrobeTiming:
    """Delay from the strobe pad to each sampler clock at every code,
    from the codes simulated, on a monotone piecewise cubic through
    them. The line's delay bends most over the lower codes, and one
    polynomial through all the points would swing between them."""

    def __init__(self, records, vdd):
        nominal = sorted((r for r in records if abs(r["vdd"] - vdd) < 1e-6), key=lambda r: r["code"])
        codes = [r["code"] for r in nominal]
        if len(set(codes)) < 2 or codes[0] != 0 or codes[-1] != CODES - 1:
            raise InputError(f"strobe delay simulated at codes {codes}; 0 and {CODES - 1} are needed")
        self.codes = np.array(codes)
        self.delay = {}
        for half in ("r", "f"):
            values = np.array([r[half] for r in nominal])
            if np.any(np.diff(values) <= 0):
                raise InputError(f"strobe delay of half {half} does not rise with code: "
                                 + ", ".join(f"{v * 1e12:.1f}" for v in values))
            table = PchipInterpolator(self.codes, values)(np.arange(CODES))
            if np.any(np.diff(table) <= 0):
                raise InputError(f"interpolated strobe delay of half {half} is not monotonic")
            self.delay[half] = table
        # strobe driver inputs to the pad, under the strobe's own edges
        if not all(f"launch_{half}" in r for r in nominal for half in ("r", "f")):
            raise InputError("strobe runs without the launch of their pad edges")
        self.launch = {half: float(np.mean([r[f"launch_{half}"] for r in nominal])) for half in ("r", "f")}
        # data delay only where the bench ran the data path (not when training alone)
        self.data_delay = None
        if all("data" in r for r in nominal):
            self.data_delay = float(np.mean([r["data"] for r in nominal]))

    def at(self, half, code):
        return self.delay[half][code]

    def from_launch(self, half, code):
        """Delay from the strobe drivers' inputs to a sampler clock."""
        return self.launch[half] + self.delay[half][code]

    def range(self):
        return min(self.delay[h][-1] - self.delay[h][0] for h in ("r", "f"))
