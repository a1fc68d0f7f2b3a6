# ------------------------------------------------------------------
# drift.py  Strobe drift against supply and temperature
# ------------------------------------------------------------------
import math

from . import budget
from .waves import InputError

SUPPLY_SPAN_LIMIT = 0.12          # V, the whole +-5 % range
TEMPERATURE_SPAN_LIMIT = 165.0    # C, the whole junction range


def position(record):
    """Sampling time against the data at the sampler, both halves
    averaged: strobe pad to clock, less data pad to sampler input."""
    return 0.5 * (record["r"] + record["f"]) - record["data"]


def retraining(model, records, nominal_temperature, temperature_step, code, margin):
    """Drift per 10 mV and per degree at the trained code, from runs at
    that code with the compute die's supply up and down 5 % and at a
    moved temperature; the supply and temperature steps that keep the
    strobe EDGE_MARGIN from either edge when both happen at once, each
    given half of the room, in whole 5 mV and 5 C; and the margin left
    after both."""
    at_code = [r for r in records if r["code"] == code]
    high = [r for r in at_code if r["vdd"] > model.vdd + 1e-6 and r["temp"] == nominal_temperature]
    low = [r for r in at_code if r["vdd"] < model.vdd - 1e-6 and r["temp"] == nominal_temperature]
    moved = [r for r in at_code if abs(r["vdd"] - model.vdd) < 1e-6 and r["temp"] != nominal_temperature]
    if len(high) != 1 or len(low) != 1 or len(moved) != 1:
        raise InputError(f"drift needs one run at code {code} above and below the supply "
                         f"and one at a moved temperature")
    if model.timing.data_delay is None:
        raise InputError("no data delay at the nominal supply")
    span = high[0]["vdd"] - low[0]["vdd"]
    per_volt = (position(high[0]) - position(low[0])) / span
    nominal = {"r": model.timing.at("r", code), "f": model.timing.at("f", code),
               "data": model.timing.data_delay}
    per_degree = (position(moved[0]) - position(nominal)) / temperature_step

    room = margin - budget.EDGE_MARGIN * model.ui
    supply_step = temperature_step_c = 0.0
    if room > 0:
        supply_step = _step(room / 2, per_volt, 5e-3, SUPPLY_SPAN_LIMIT)
        temperature_step_c = _step(room / 2, per_degree, 5.0, TEMPERATURE_SPAN_LIMIT)
    after = margin - abs(per_volt) * supply_step - abs(per_degree) * temperature_step_c
    return {"per_10mv": per_volt * 10e-3, "per_degree": per_degree,
            "supply_step": supply_step, "temperature_step": temperature_step_c, "margin_after": after}


def _step(room, rate, unit, limit):
    if rate == 0:
        return limit
    return min(limit, unit * math.floor(room / abs(rate) / unit + 1e-9))
