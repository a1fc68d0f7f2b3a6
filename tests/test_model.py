# ------------------------------------------------------------------
# test_model.py  Tests of the peak-distortion model
# ------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import traceback

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import blocks, budget, drift, eye, pda, tables, trainer, waves  # noqa: E402
from model.__main__ import read_codes, slice_eye  # noqa: E402
from model.blocks import read_meta, read_results  # noqa: E402
from model.waves import InputError  # noqa: E402

STEP = 5e-12
UI = 800e-12


def ramp_step(levels=(0.8, 1.0)):
    """Step that ramps to levels[0] over the first UI and to levels[1]
    over the second, then holds."""
    time = np.arange(0, 8 * UI, STEP)
    first, second = levels
    return np.interp(time, [0, UI, 2 * UI], [0, first, second])


def raises(error, call, *args):
    try:
        call(*args)
    except error:
        return True
    return False


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ------------------------------------------------------------------
# Peak distortion
# ------------------------------------------------------------------
def test_known_pulse_eye():
    # Pulse cursors 0.8 and 0.2 with a linear precursor: by hand the
    # eye at 0.5 opens from 0.625 UI to 1.5 UI after the edge, and at
    # 1 UI a 1 sits no lower than 0.8 and a 0 no higher than 0.2.
    rise = ramp_step()
    fall = 1.0 - rise
    times = np.arange(0.2 * UI, 2.2 * UI, STEP)
    ones, zeros = pda.victim_contour(rise, fall, STEP, UI, times)
    left, right = pda.open_interval(times, ones, zeros, 0.5, 0.5)
    assert abs(left - 0.625 * UI) < 1e-12, left
    assert abs(right - 1.5 * UI) < 1e-12, right
    at_cursor = np.argmin(np.abs(times - UI))
    assert abs(ones[at_cursor] - 0.8) < 1e-6 and abs(zeros[at_cursor] - 0.2) < 1e-6


def test_threshold_band_narrows_eye():
    rise = ramp_step()
    times = np.arange(0.2 * UI, 2.2 * UI, STEP)
    ones, zeros = pda.victim_contour(rise, 1.0 - rise, STEP, UI, times)
    # a 0.1 band either way: 0.8 - 0.6 x > 0.6 gives x < 1/3
    left, right = pda.open_interval(times, ones, zeros, 0.4, 0.6)
    assert abs(right - (1 + 1 / 3) * UI) < 1e-12, right
    assert abs(left - 0.75 * UI) < 1e-12, left


def test_worse_edge_polarity_in_both_orders():
    # A slow fall shuts the eye earlier than the rise; the contour takes
    # the worse whichever polarity carries it.
    fast = ramp_step()
    slow = ramp_step((0.6, 1.0))
    times = np.arange(0.2 * UI, 2.2 * UI, STEP)
    one_a, zero_a = pda.victim_contour(fast, 1.0 - slow, STEP, UI, times)
    one_b, zero_b = pda.victim_contour(slow, 1.0 - fast, STEP, UI, times)
    one_c, zero_c = pda.victim_contour(slow, 1.0 - slow, STEP, UI, times)
    at_cursor = np.argmin(np.abs(times - UI))
    for ones, zeros in ((one_a, zero_a), (one_b, zero_b)):
        assert abs(ones[at_cursor] - one_c[at_cursor]) < 1e-9
        assert abs(zeros[at_cursor] - zero_c[at_cursor]) < 1e-9
    assert abs(one_c[at_cursor] - 0.6) < 1e-6


def test_shut_eye():
    # A ramp over three UIs makes every cursor 1/3: a 1 can sit at 1/3
    # and a 0 at 2/3.
    time = np.arange(0, 8 * UI, STEP)
    rise = np.interp(time, [0, 3 * UI], [0, 1])
    times = np.arange(0.2 * UI, 4.2 * UI, STEP)
    ones, zeros = pda.victim_contour(rise, 1.0 - rise, STEP, UI, times)
    assert pda.open_interval(times, ones, zeros, 0.5, 0.5) is None


# ------------------------------------------------------------------
# Crosstalk under DBI
# ------------------------------------------------------------------
def made_up_coupling(order):
    # Eight aggressors, each +c in one UI and -c in the next, c = 1..8 mV.
    pulses = []
    for c in order:
        pulses.append(np.array([[c * 1e-3], [-c * 1e-3]]))
    return pulses


def test_dbi_bounds_crosstalk():
    # Without DBI every aggressor adds its own c: 36 mV either way. With
    # at most 4 toggles a UI only the 4 largest can swing between the
    # two UIs, 8 + 7 + 6 + 5 = 26 mV.
    for order in (range(1, 9), range(8, 0, -1)):
        pulses = made_up_coupling(order)
        down, up = pda.crosstalk_bounds(pulses, None)
        assert abs(up[0] - 36e-3) < 1e-12 and abs(down[0] + 36e-3) < 1e-12
        down, up = pda.crosstalk_bounds(pulses, 4)
        assert abs(up[0] - 26e-3) < 1e-12, up
        assert abs(down[0] + 26e-3) < 1e-12, down


def dbi_wire_changes():
    """Most of a byte's nine wires that change in one UI under the
    encoder's rule, over every sent state and every next byte: the next
    byte is inverted when more than four DQ wires would change."""
    ones = np.array([bin(value).count("1") for value in range(256)])
    sent = np.arange(256)[:, None, None]
    flag = np.arange(2)[None, :, None]
    data = np.arange(256)[None, None, :]
    invert = ones[sent ^ data] > 4
    wires = np.where(invert, data ^ 0xFF, data)
    return (ones[sent ^ wires] + (flag != invert)).max()


def test_dbi_limit_counts_the_dbi_wire():
    # Four DQ changes with the DBI wire returning from an inverted byte
    # make five.
    assert dbi_wire_changes() == 5
    assert budget.DBI_TOGGLE_LIMIT == dbi_wire_changes(), budget.DBI_TOGGLE_LIMIT
    # eight aggressors of 1 to 8 mV under the limit: the five largest swing
    for order in (range(1, 9), range(8, 0, -1)):
        down, up = pda.crosstalk_bounds(made_up_coupling(order), budget.DBI_TOGGLE_LIMIT)
        assert abs(up[0] - 30e-3) < 1e-12 and abs(down[0] + 30e-3) < 1e-12, (up, down)


def test_dbi_limit_above_count_changes_nothing():
    pulses = made_up_coupling(range(1, 3))
    assert np.allclose(pda.crosstalk_bounds(pulses, 4), pda.crosstalk_bounds(pulses, None))


# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------
def test_budget_items():
    items = budget.timing_items(5e-12)
    assert abs(items["random jitter"] - 99.4e-12) < 0.1e-12
    assert items["half-to-half skew"] == 20e-12
    assert budget.timing_items(-26e-12)["half-to-half skew"] == 26e-12
    assert abs(sum(budget.timing_items(0.0).values()) - 239.4e-12) < 0.1e-12


def test_bathtub_known_answer():
    sigma = budget.random_jitter_sigma()
    assert abs(sigma - 7.07e-12) < 0.01e-12
    left, right, loss = 0.0, 400e-12, 100e-12
    # 1e-12 point: Q(7.03) is 1.03e-12
    at_edge = left + loss / 2 + budget.Q_1E12 * sigma
    assert 0.95e-12 < budget.bathtub_ber(at_edge, left, right, loss, sigma) < 1.1e-12
    # twice the jitter at the same point: Q(3.515) is 2.2e-4
    assert 2.0e-4 < budget.bathtub_ber(at_edge, left, right, loss, 2 * sigma) < 2.4e-4
    # on the edge less its loss, half the bits fail
    assert abs(budget.bathtub_ber(left + loss / 2, left, right, loss, sigma) - 0.5) < 1e-9
    assert budget.bathtub_ber(-100e-12, left, right, loss, sigma) == 0.5
    assert budget.bathtub_ber(200e-12, left, right, loss, sigma) < 1e-80


def test_bathtub_edges_in_both_orders():
    sigma = budget.random_jitter_sigma()
    left, right, loss = 0.0, 400e-12, 100e-12
    near_left = budget.bathtub_ber(90e-12, left, right, loss, sigma)
    near_right = budget.bathtub_ber(310e-12, left, right, loss, sigma)
    assert abs(near_left - near_right) < 1e-3 * near_left
    # further in from either edge is better, not worse
    assert budget.bathtub_ber(95e-12, left, right, loss, sigma) < near_left
    assert budget.bathtub_ber(305e-12, left, right, loss, sigma) < near_right
    assert raises(ValueError, budget.bathtub_ber, 0.0, 400e-12, 0.0, loss, sigma)
    assert raises(ValueError, budget.bathtub_ber, 0.0, 0.0, 400e-12, loss, 0.0)


class Bathtub:
    """Slice with made-up intervals and a strobe moving 10 ps a code,
    for its bathtub and eye."""
    from model.slice import Slice as _Slice

    class Model(_Slice):
        def __init__(self, intervals, strobe_offset):
            self.ui = budget.UI
            self.intervals = intervals
            self.strobe_offset = strobe_offset
            self.ladder_scale = 1.0

            class Front:
                ladder_step = 0.0
            self.front = Front()

        def interval(self, half, vref_code, residual, spread=0.0):
            return self.intervals[half]

        def sampling_time(self, half, code, swap):
            return code * 10e-12 + self.strobe_offset[half]


def test_slice_bathtub_takes_worse_half_in_both_orders():
    intervals = {"r": (100e-12, 500e-12), "f": (100e-12, 500e-12)}
    plain = Bathtub.Model(intervals, {"r": 0.0, "f": 0.0}).bathtub(0)
    for late in ("r", "f"):
        offsets = {"r": 0.0, "f": 0.0}
        offsets[late] = 20e-12
        rates = Bathtub.Model(intervals, offsets).bathtub(0)
        # the late half reaches the right edge two codes early
        assert np.argmax(rates[30:60] > 1e-12) + 30 == np.argmax(plain[30:60] > 1e-12) + 30 - 2
    # 1e-12 codes agree with a non-negative eye margin
    model = Bathtub.Model(intervals, {"r": 0.0, "f": 5e-12})
    for code in range(5, 60):
        margin = model.eye(0, code)[1]
        if margin > 1e-12:
            assert model.bathtub(0)[code] <= 1.1e-12, code
        elif margin < -1e-12:
            assert model.bathtub(0)[code] > 1.1e-12, code


def test_bathtub_command_needs_its_input():
    with tempfile.TemporaryDirectory() as folder:
        garbled = write(folder, "garbled.json", "{ not json")
        for path in (os.path.join(folder, "missing.json"), garbled):
            run = subprocess.run([sys.executable, "-m", "model", "bathtub", "--characterisation", path,
                                  "--vref-code", "16", "--strobe-code", "60",
                                  "--out", os.path.join(folder, "bathtub.txt")],
                                 cwd=ROOT, capture_output=True, text=True)
            assert run.returncode == 1 and "model:" in run.stderr, run.stderr
            assert not os.path.exists(os.path.join(folder, "bathtub.txt"))


class Bytes:
    """Stand-in for a corner's model: each byte's width, margin and
    budget items by its strobe code."""

    def __init__(self, eyes):
        self.eyes = eyes

    def eye(self, vref_code, strobe_code, swap):
        return self.eyes[strobe_code]


def test_slice_eye_takes_worst_byte_items():
    # Byte with the narrower eye carries 40 ps of half skew, the other
    # 20 ps; the margin is the smaller of the two whichever byte has it.
    narrow = (300e-12, 150e-12, budget.timing_items(40e-12))
    wide = (350e-12, 120e-12, budget.timing_items(0.0))
    for first, second in ((narrow, wide), (wide, narrow)):
        model = Bytes({10: first, 20: second})
        codes = {"vref": {0: 16, 1: 16}, "strobe": {0: 10, 1: 20}, "swap": {0: 0, 1: 0}}
        width, margin, items = slice_eye(model, codes)
        assert width == 300e-12 and margin == 120e-12, (width, margin)
        assert items["half-to-half skew"] == 40e-12, items


# ------------------------------------------------------------------
# Front end and trim
# ------------------------------------------------------------------
def made_up_front_end(gain=2.0):
    from model.frontend import FrontEnd
    pad = np.linspace(-0.6, 0.6, 241)
    sampler = {"dc_pad": (pad + 0.6).tolist(), "dc_vref": [0.6] * pad.size,
               "dc_diff_r": (gain * pad).tolist(), "dc_diff_f": (gain * pad).tolist(),
               "vref_0": 0.51, "vref_16": 0.603, "vref_31": 0.696, "output_noise": 2e-3,
               "strongarm_0": 0.004, "strongarm_31": -0.124, "strongarm_63": 0.128}
    return FrontEnd(sampler, 16)


def test_trim_transfer_and_offset():
    # Thresholds at the StrongARM of +4, -124 and +128 mV behind a gain
    # of 2 are +2, -62 and +64 mV at the pad: offset -2 mV, and the
    # transfer runs to +64 mV at code 31 and -62 mV at code 63.
    front = made_up_front_end()
    assert abs(front.offset["r"] + 2e-3) < 1e-9
    assert abs(front.transfer[31] - 64e-3) < 1e-9 and abs(front.transfer[63] + 62e-3) < 1e-9
    assert abs(front.transfer[16] - 64e-3 * 16 / 31) < 1e-9
    assert abs(front.noise - 1e-3) < 1e-9
    assert abs(front.ladder_step - 0.186 / 31) < 1e-12


def test_trim_takes_least_residual_in_both_orders():
    # An offset of 11.4 mV needs -11.4 mV: code 37 leaves +1.4 mV and
    # code 38 leaves -0.6 mV; and -11.4 mV mirrors it on the other sign.
    front = made_up_front_end()
    code, residual = front.best_trim(11.4e-3)
    assert code == 38 and abs(residual + 0.6e-3) < 1e-9, (code, residual)
    code, residual = front.best_trim(-11.4e-3)
    assert code in (5, 6) and abs(residual) < 1.5e-3, (code, residual)
    assert abs(front.best_trim(-11.4e-3)[1]) == min(abs(-11.4e-3 + front.transfer[c]) for c in range(64))


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------
def test_ranges_round_trip():
    passing = np.zeros(128, dtype=bool)
    passing[3:9] = True
    passing[100:128] = True
    text = tables.ranges(passing)
    assert text == "3:8,100:127", text
    assert np.array_equal(tables.parse_ranges(text), passing)
    assert tables.ranges(np.zeros(128, dtype=bool)) == "-"
    assert raises(InputError, tables.parse_ranges, "5:200")


def test_reference_trainer_takes_least_delay_whole_window():
    wire = np.zeros(128, dtype=bool)
    wire[0:10] = True        # touches code 0: not whole
    wire[30:51] = True
    wire[90:121] = True
    assert trainer.reference_strobe_code([wire, wire]) == 40
    other = wire.copy()
    other[30:51] = False
    assert trainer.reference_strobe_code([wire, other]) == 105
    assert trainer.reference_strobe_code([other, wire]) == 105


def table_text():
    lines = ["# test table", "corner typ", "ui_ps 833.333", "settle_ns 40.0", "noise_mv 0.8",
             "vref_mid 16", "vref_step_mv 5.8", "data_centre 16"]
    lines += [f"transfer {code} {code * 0.1:.1f}" for code in range(64)]
    lines += [f"offset {b} {w} {h} 1.0" for b in range(2) for w in range(9) for h in "rf"]
    lines += [f"window {b} {w} {s} {v} 10:40" for b in range(2) for w in range(9)
              for s in range(2) for v in range(32)]
    return "\n".join(lines) + "\n"


def test_table_missing_and_garbled():
    with tempfile.TemporaryDirectory() as folder:
        good = write(folder, "good.table", table_text())
        table = tables.read(good)
        assert table["window"][0, 1, 0, 16][25] and not table["window"][0, 1, 0, 16][41]
        assert raises(InputError, tables.read, os.path.join(folder, "missing.table"))
        garbled = write(folder, "garbled.table", table_text().replace("offset 1 3 r 1.0", "offset 1 3 r x"))
        assert raises(InputError, tables.read, garbled)
        short = write(folder, "short.table", table_text().replace("transfer 5 0.5\n", ""))
        assert raises(InputError, tables.read, short)


# ------------------------------------------------------------------
# Inputs from the simulations and the logic
# ------------------------------------------------------------------
def test_wave_table_missing_and_garbled():
    with tempfile.TemporaryDirectory() as folder:
        good = write(folder, "good.txt", " time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
        assert np.allclose(waves.read_table(good)["v(a)"], [1, 2, 3])
        assert raises(InputError, waves.read_table, os.path.join(folder, "missing.txt"))
        assert raises(InputError, waves.read_table, write(folder, "b.txt", " time v(a)\n 0 1\n 1e-9 2x\n 2e-9 3\n"))
        assert raises(InputError, waves.read_table, write(folder, "c.txt", " time v(a)\n 0 1\n 1e-9\n 2e-9 3\n"))
        assert raises(InputError, waves.read_table, write(folder, "d.txt", " 0 1\n 1e-9 2\n"))
        assert raises(InputError, waves.read_table, write(folder, "e.txt", " time v(a)\n 0 1\n 0 2\n 2e-9 3\n"))
        assert raises(InputError, waves.read_table, write(folder, "f.txt", ""))


def test_results_and_meta_missing_and_garbled():
    with tempfile.TemporaryDirectory() as folder:
        good = write(folder, "a.log", "noise\nresult vref_0 = 0.5\n")
        assert read_results(good) == {"vref_0": 0.5}
        assert raises(InputError, read_results, write(folder, "b.log", "result vref_0 = abc\n"))
        assert raises(InputError, read_results, write(folder, "c.log", "result vref_0 = 0.5\nresult failed = 1\n"))
        assert raises(InputError, read_results, write(folder, "d.log", "no results here\n"))
        assert raises(InputError, read_results, os.path.join(folder, "none.log"))
        assert read_meta(write(folder, "a.meta", "vdd 1.2\nedge v 1e-9 2e-9\n"))[1] == ("edge", ["v", 1e-9, 2e-9])
        assert raises(InputError, read_meta, write(folder, "b.meta", "# only a comment\n"))
        assert raises(InputError, read_meta, os.path.join(folder, "none.meta"))


def write_wave(folder, name, columns):
    names = list(columns)
    rows = zip(*(columns[key] for key in names))
    text = " " + " ".join(names) + "\n" + "".join(" " + " ".join(f"{v:.6e}" for v in row) + "\n"
                                                for row in rows)
    return write(folder, name, text)


def square(time, period, start, delay=0.0, high=1.2):
    """Square wave of the given period rising at start + delay, with 20 ps edges."""
    phase = np.mod(time - start - delay, period)
    wave = np.interp(phase, [0, 20e-12, period / 2, period / 2 + 20e-12, period], [0, 1, 1, 0, 0])
    return np.where(time < start + delay, 0.0, wave) * high


def test_strobe_delay_known_answer():
    # Two segments: 2.5 ps and 2.8 ns of clock delay in the first, 3.1 and
    # 3.3 ns after the code switch at 9 ns. The drivers' inputs switch
    # 300 ps (p) and 340 ps (n) before the pad, so the launch is 320 ps.
    period = 1.6667e-9
    time = np.arange(0, 20e-9, 5e-12)
    pad = square(time, period, 0.5e-9)
    drive_p = square(time, period, 0.2e-9)
    drive_n = 1.2 - square(time, period, 0.16e-9)
    switch = 9e-9

    def clock(start, before, after):
        """A clock edge for each pad edge at start + k periods, delayed by
        before or, for pad edges after the switch, by after."""
        pads = start + np.arange(12) * period
        rises = pads + np.where(pads < switch, before, after)
        wave = np.zeros(time.size)
        for rise in rises:
            wave += np.interp(time, [rise, rise + 20e-12, rise + period / 2, rise + period / 2 + 20e-12],
                              [0, 1, 1, 0], left=0, right=0)
        return 1.2 * wave

    columns = {"time": time, "v(xtx.sp)": drive_p, "v(xtx.sn)": drive_n,
               "v(pad_p)": pad, "v(pad_n)": 1.2 - pad,
               "v(ck_r)": clock(0.5e-9, 2.5e-9, 3.1e-9),
               "v(ckb_f)": clock(0.5e-9 + period / 2, 2.8e-9, 3.3e-9)}
    meta = ("vdd_tx 1.2\nsettle 0.5e-9\n"
            f"segment 7 1.2 0 {switch:.5e}\nsegment 90 1.26 {switch:.5e} 20e-9\n")
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "s.meta", meta)
        write_wave(folder, "s.wave.txt", columns)
        first, second = blocks.measure_strobe(folder, "s")
        assert first["code"] == 7 and second["code"] == 90 and second["vdd"] == 1.26, (first, second)
        assert abs(first["r"] - 2.5e-9) < 2e-12 and abs(first["f"] - 2.8e-9) < 2e-12, first
        assert abs(second["r"] - 3.1e-9) < 2e-12 and abs(second["f"] - 3.3e-9) < 2e-12, second
        for record in (first, second):
            for half in ("r", "f"):
                assert abs(record[f"launch_{half}"] - 320e-12) < 2e-12, record
        # a segment too short for a clock edge of its own
        write(folder, "s.meta", meta.replace("20e-9", "12e-9"))
        assert raises(InputError, blocks.measure_strobe, folder, "s")
        # a clock with a single edge in the run
        write(folder, "s.meta", meta)
        short = dict(columns, **{"v(ck_r)": np.where(time < 4e-9, columns["v(ck_r)"], 0.0)})
        write_wave(folder, "s.wave.txt", short)
        assert raises(InputError, blocks.measure_strobe, folder, "s")
        # no segments, and a missing column
        write_wave(folder, "s.wave.txt", columns)
        write(folder, "s.meta", "vdd_tx 1.2\nsettle 0.5e-9\n")
        assert raises(InputError, blocks.measure_strobe, folder, "s")
        write(folder, "s.meta", meta)
        del columns["v(ckb_f)"]
        write_wave(folder, "s.wave.txt", columns)
        assert raises(InputError, blocks.measure_strobe, folder, "s")


def test_strobe_from_launch():
    from model.timing import StrobeTiming
    # delay 2 ns plus 20 ps a code; the pad 300 ps (r) and 320 ps (f) after the launch
    records = [{"code": code, "vdd": 1.2, "r": 2e-9 + code * 20e-12, "f": 2.1e-9 + code * 20e-12,
                "launch_r": 300e-12, "launch_f": 320e-12} for code in (127, 0, 64)]
    records.append(dict(records[0], vdd=1.26, launch_r=900e-12))
    timing = StrobeTiming(records, 1.2)
    assert abs(timing.from_launch("r", 10) - 2.5e-9) < 1e-15, timing.from_launch("r", 10)
    assert abs(timing.from_launch("f", 10) - 2.62e-9) < 1e-15, timing.from_launch("f", 10)
    del records[1]["launch_f"]
    assert raises(InputError, StrobeTiming, records, 1.2)


def test_strobe_interpolation():
    from model.timing import StrobeTiming
    # a delay that bends over the lower codes: exact at the codes run,
    # between its neighbours elsewhere, and a straight line stays straight
    codes = (0, 32, 64, 127)
    bent = {0: 2.0e-9, 32: 2.9e-9, 64: 3.5e-9, 127: 4.6e-9}
    records = [{"code": code, "vdd": 1.2, "r": bent[code], "f": 2e-9 + code * 20e-12,
                "launch_r": 0.0, "launch_f": 0.0} for code in codes]
    timing = StrobeTiming(records, 1.2)
    for code in codes:
        assert abs(timing.at("r", code) - bent[code]) < 1e-15, code
    assert 2.9e-9 < timing.at("r", 48) < 3.5e-9 and np.all(np.diff(timing.delay["r"]) > 0)
    assert abs(timing.at("f", 100) - 4e-9) < 1e-15, timing.at("f", 100)
    # a delay that falls between two codes run
    records[1]["r"] = 3.6e-9
    assert raises(InputError, StrobeTiming, records, 1.2)
    # code 127 not run
    assert raises(InputError, StrobeTiming, records[:3], 1.2)


def test_data_delay_known_answer():
    ui = 833e-12
    time = np.arange(0, 6e-9, 5e-12)
    pad = 0.4 + 0.4 * square(time, 2 * ui, 0.6e-9, high=1.0)
    sampler = 0.1 * (square(time, 2 * ui, 0.6e-9, 120e-12, high=1.0) - 0.5)
    columns = {"time": time, "v(pad_rx_v)": pad, "v(vref)": np.full(time.size, 0.6),
               "v(sp_r)": 0.6 + sampler, "v(sn_r)": 0.6 - sampler}
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "d.meta", "vdd 1.26\n")
        write_wave(folder, "d.wave.txt", columns)
        record = blocks.measure_data(folder, "d", 3e-9)
        assert record["vdd"] == 1.26 and abs(record["data"] - 120e-12) < 2e-12, record
        assert raises(InputError, blocks.measure_data, folder, "d", 5.5e-9)
        write(folder, "d.meta", "\n")
        assert raises(InputError, blocks.measure_data, folder, "d", 3e-9)


def codes_text():
    lines = ["result trained", "flags 0 none", "flags 1 none", "swap 0 0", "swap 1 0",
             "strobe 0 40", "strobe 1 42", "vref 0 16", "vref 1 17"]
    lines += [f"trim {b} {w} {h} 3" for b in range(2) for w in range(9) for h in "rf"]
    lines += ["cycles 3000", "requests 4", "ack_cycles 64"]
    return "\n".join(lines) + "\n"


def test_codes_missing_and_garbled():
    with tempfile.TemporaryDirectory() as folder:
        codes = read_codes(write(folder, "good.codes", codes_text()))
        assert codes["strobe"] == {0: 40, 1: 42} and codes["cycles"] == 3000
        assert raises(InputError, read_codes, os.path.join(folder, "none.codes"))
        assert raises(InputError, read_codes, write(folder, "b.codes", codes_text().replace("strobe 1 42", "strobe 1")))
        assert raises(InputError, read_codes, write(folder, "c.codes", codes_text().replace("cycles 3000\n", "")))
        status = subprocess.run([sys.executable, "-m", "model", "figures", "--characterisation",
                                 os.path.join(folder, "none.json"), "--codes", "x", "--codes-up", "x",
                                 "--codes-down", "x"], cwd=ROOT, capture_output=True, text=True)
        assert status.returncode != 0 and "model:" in status.stderr
        # the full figures need the split codes
        status = subprocess.run([sys.executable, "-m", "model", "figures", "--characterisation",
                                 os.path.join(folder, "none.json"), "--codes", "x"],
                                cwd=ROOT, capture_output=True, text=True)
        assert status.returncode != 0 and "split codes" in status.stderr, status.stderr


# ------------------------------------------------------------------
# Eye at the pad
# ------------------------------------------------------------------
def square_wave(bits, ui, high=1.0, low=0.1, shift=None):
    time = np.arange(0, (len(bits) + 1) * ui, 1e-12)
    values = np.full(time.size, low)
    for index, bit in enumerate(bits):
        start = index * ui + (0 if shift is None else shift[index])
        values[(time >= start) & (time < start + ui)] = high if bit else low
    return time, values


def test_pad_eye_height_and_width():
    pattern = [0, 1] * 12 + [1, 1, 0, 0] * 4
    time, values = square_wave(pattern, 833e-12)
    height = eye.eye_height(time, values, 833e-12, 0.0, pattern)
    assert abs(height - 0.9) < 1e-9, height
    shifts = [(10e-12 if index % 3 else -10e-12) for index in range(len(pattern))]
    time, values = square_wave(pattern, 833e-12, shift=shifts)
    # edges 10 ps early and late leave 813 ps, in 6.5 ps phases
    width = eye.eye_width(time, values, 833e-12, 0.55, 0.0, pattern)
    assert abs(width - (833e-12 - 20e-12)) < 833e-12 / 128, width
    # a 40 ps dip through the threshold in mid-UI: the open phases either
    # side join across the UI boundary into one run
    time, values = square_wave(pattern, 833e-12)
    dip = np.abs(np.mod(time, 833e-12) - 416e-12) < 20e-12
    dipped = np.where(dip, 0.55 - 0.2 * (values - 0.55), values)
    wrapped = eye.eye_width(time, dipped, 833e-12, 0.55, 3e-12, pattern[:-1])
    assert abs(wrapped - (833e-12 - 40e-12)) < 2 * 833e-12 / 128, wrapped
    # threshold above every 1: shut
    assert eye.eye_width(time, values, 833e-12, 1.05, 0.0, pattern) == 0.0
    # bits one UI off: shut as well
    assert eye.eye_width(time, values, 833e-12, 0.55, 0.0, pattern[1:] + [0]) == 0.0
    assert raises(InputError, eye.eye_height, time, values, 833e-12, 0.0, [1] * 20)


# ------------------------------------------------------------------
# Eyes at the sampler inputs
# ------------------------------------------------------------------
RAMP = 400e-12
PAD_DELAY = 300e-12


def ramp_steps(delays, swings):
    """Victim steps that ramp linearly over RAMP from delays[node] after
    the driver edge, swinging swings[node] about the node's middle (the
    pad from 0 to 1 V); the aggressors couple nothing."""
    count = int(round(8 * budget.UI / STEP))
    grid = np.arange(count) * STEP - blocks.LEAD
    wires = {"v": {}, "a": {}, "b": {}}
    for node, delay in delays.items():
        low = 0.0 if node == "pad" else -swings[node] / 2
        rise = low + swings[node] * np.clip((grid - delay) / RAMP, 0, 1)
        wires["v"][node] = {"rise": rise.tolist(), "fall": (2 * low + swings[node] - rise).tolist()}
        for wire in ("a", "b"):
            wires[wire][node] = {"rise": [0.0] * count, "fall": [0.0] * count}
    wires["v"]["pad_delay_rise"] = delays["pad"] + RAMP / 2
    for half in ("r", "f"):
        wires["v"][f"front_delay_{half}_rise"] = delays[half] - delays["pad"]
    return {"step": STEP, "lead": blocks.LEAD, "vdd_tx": 1.0, "wires": wires}


def test_sampler_eye_known_answers():
    # Crossings at mid-ramp, so each eye is open at every phase but the
    # crossing's, and its centre lies half a UI from it. R lags the pad
    # by 150 ps and F by 180 ps.
    ui = budget.UI
    bins = 2 * eye.WIDTH_BINS
    steps = ramp_steps({"pad": PAD_DELAY, "r": PAD_DELAY + 150e-12, "f": PAD_DELAY + 180e-12},
                       {"pad": 1.0, "r": 0.8, "f": 0.6})
    pattern = [0, 1, 1, 0, 1, 0, 0, 1] * 6
    quiet = [0] * len(pattern)
    eyes = eye.sampler_eyes(steps, pattern, quiet, quiet, 0.0, 0.0, {"r": 0.0, "f": 0.0})
    assert abs(eyes["r"]["centre"] - 150e-12) <= ui / bins, eyes["r"]
    assert abs(eyes["f"]["centre"] - 180e-12) <= ui / bins, eyes["f"]
    assert abs(eyes["r"]["height"] - 0.8) < 1e-6 and abs(eyes["f"]["height"] - 0.6) < 1e-6, eyes
    for half in ("r", "f"):
        assert abs(eyes[half]["width"] - (ui - ui / bins)) < 1e-15, eyes[half]

    # R's threshold a quarter of its swing up: a 1 opens a quarter RAMP
    # after its rise's middle and shuts a quarter RAMP before its fall's,
    # so the eye is UI - RAMP / 2 wide about the same centre. F's a
    # quarter down shuts its 0s alike.
    eyes = eye.sampler_eyes(steps, pattern, quiet, quiet, 0.0, 0.0, {"r": 0.2, "f": -0.15})
    for half, lag in (("r", 150e-12), ("f", 180e-12)):
        assert abs(eyes[half]["width"] - (ui - 0.5 * RAMP)) <= ui / bins, eyes[half]
        assert abs(eyes[half]["centre"] - lag) <= ui / bins, eyes[half]


def test_sampler_eye_halves_in_both_orders():
    # F ahead of R and wider apart than before, halves' figures kept apart
    steps = ramp_steps({"pad": PAD_DELAY, "r": PAD_DELAY + 240e-12, "f": PAD_DELAY + 90e-12},
                       {"pad": 1.0, "r": 0.5, "f": 0.9})
    pattern = [0, 1, 1, 0, 1, 0, 0, 1] * 6
    quiet = [0] * len(pattern)
    eyes = eye.sampler_eyes(steps, pattern, quiet, quiet, 0.0, 0.0, {"r": 0.0, "f": 0.0})
    step = budget.UI / (2 * eye.WIDTH_BINS)
    assert abs(eyes["r"]["centre"] - 240e-12) <= step and abs(eyes["f"]["centre"] - 90e-12) <= step, eyes
    assert abs(eyes["r"]["height"] - 0.5) < 1e-6 and abs(eyes["f"]["height"] - 0.9) < 1e-6, eyes


def test_sampler_eye_shut_and_garbled():
    steps = ramp_steps({"pad": PAD_DELAY, "r": PAD_DELAY + 150e-12, "f": PAD_DELAY + 180e-12},
                       {"pad": 1.0, "r": 0.8, "f": 0.6})
    pattern = [0, 1, 1, 0, 1, 0, 0, 1] * 6
    quiet = [0] * len(pattern)
    # threshold above every 1 at F
    assert raises(InputError, eye.sampler_eyes, steps, pattern, quiet, quiet, 0.0, 0.0,
                  {"r": 0.0, "f": 0.5})
    assert raises(InputError, eye.sampler_eyes, steps, [], quiet, quiet, 0.0, 0.0, {"r": 0.0, "f": 0.0})
    assert raises(InputError, eye.sampler_eyes, steps, [0, 2] * 24, quiet, quiet, 0.0, 0.0,
                  {"r": 0.0, "f": 0.0})
    # too few bits of each kind to fold
    assert raises(InputError, eye.sampler_eyes, steps, [0, 1] * 4, [0] * 8, [0] * 8, 0.0, 0.0,
                  {"r": 0.0, "f": 0.0})


def test_folded_delay():
    ui = budget.UI
    assert abs(eye.folded(100e-12, ui) - 100e-12) < 1e-18
    assert abs(eye.folded(-100e-12, ui) + 100e-12) < 1e-18
    assert abs(eye.folded(ui + 50e-12, ui) - 50e-12) < 1e-18
    assert abs(eye.folded(ui - 50e-12, ui) + 50e-12) < 1e-18


class HalfWidths:
    """The parts of a Slice that half_widths reads: each half's open
    interval and a fixed half-to-half skew."""
    ui = budget.UI
    ladder_scale = 1.0

    def __init__(self, intervals, skew=0.0):
        self.intervals = intervals
        self.skew = skew
        self.front = type("Front", (), {"ladder_step": 20e-3})()

    def half_skew(self, code, swap=0):
        return self.skew

    def interval(self, half, vref_code, residual, spread=0.0):
        return self.intervals[half]


def test_half_widths():
    from model.slice import Slice
    loss = sum(budget.timing_items(0.0).values())
    model = HalfWidths({"r": (100e-12, 600e-12), "f": (150e-12, 550e-12)})
    widths = Slice.half_widths(model, 16, 60)
    assert abs(widths["r"] - (500e-12 - loss)) < 1e-18, widths
    assert abs(widths["f"] - (400e-12 - loss)) < 1e-18, widths
    # halves the other way round
    widths = Slice.half_widths(HalfWidths({"r": (150e-12, 550e-12), "f": (100e-12, 600e-12)}), 16, 60)
    assert widths["r"] < widths["f"], widths
    # a measured skew above the limit costs its excess on both halves
    skewed = Slice.half_widths(HalfWidths({"r": (100e-12, 600e-12), "f": (150e-12, 550e-12)},
                                          skew=35e-12), 16, 60)
    assert abs(skewed["r"] - (500e-12 - loss - 15e-12)) < 1e-18, skewed
    # a shut half
    shut = Slice.half_widths(HalfWidths({"r": None, "f": (150e-12, 550e-12)}), 16, 60)
    assert shut["r"] == -np.inf


# ------------------------------------------------------------------
# Retraining
# ------------------------------------------------------------------
class Line:
    ui = budget.UI
    vdd = 1.2

    class timing:
        data_delay = 100e-12

        @staticmethod
        def at(half, code):
            return 1e-9 + code * 20e-12


def drift_records(data_move=0.0, code=50):
    nominal = 1e-9 + code * 20e-12
    high = {"code": code, "vdd": 1.26, "temp": 25.0, "r": nominal - 100e-12, "f": nominal - 100e-12,
            "data": 100e-12 - data_move}
    low = {"code": code, "vdd": 1.14, "temp": 25.0, "r": nominal + 100e-12, "f": nominal + 100e-12,
           "data": 100e-12 + data_move}
    hot = {"code": code, "vdd": 1.2, "temp": 65.0, "r": nominal + 30e-12, "f": nominal + 50e-12,
           "data": 100e-12}
    return [high, low, hot]


def test_retraining_step():
    # 200 ps of strobe over 120 mV: -16.67 ps per 10 mV. 40 ps over
    # 40 C: 1 ps/C. A margin of 0.3 UI leaves 125 ps of room, 62.5 ps
    # to each: 35 mV (58.3 ps) and 60 C (60 ps).
    margin = 0.3 * budget.UI
    steps = drift.retraining(Line, drift_records(), 25.0, 40.0, 50, margin)
    assert abs(steps["per_10mv"] + 16.667e-12) < 0.01e-12, steps
    assert abs(steps["per_degree"] - 1e-12) < 1e-15, steps
    assert abs(steps["supply_step"] - 0.035) < 1e-9, steps
    assert abs(steps["temperature_step"] - 60.0) < 1e-9, steps
    assert abs(steps["margin_after"] - (margin - 58.33e-12 - 60e-12)) < 0.01e-12, steps
    # data moving with the strobe takes back part of the drift
    moved = drift.retraining(Line, drift_records(50e-12), 25.0, 40.0, 50, margin)
    assert abs(moved["per_10mv"] + 8.333e-12) < 0.01e-12, moved
    # no room: no step, the margin as it stands
    short = drift.retraining(Line, drift_records(), 25.0, 40.0, 50, 0.1 * budget.UI)
    assert short["supply_step"] == 0 and short["margin_after"] == 0.1 * budget.UI
    # a run at another code is not the trained code's
    assert raises(InputError, drift.retraining, Line, drift_records(code=49), 25.0, 40.0, 50, margin)


# ------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------
def main():
    tests = [value for name, value in sorted(globals().items()) if name.startswith("test_")]
    passed = failed = 0
    for test in tests:
        try:
            test()
            passed += 1
        except Exception:
            failed += 1
            print(f"FAIL {test.__name__}")
            traceback.print_exc()
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
