#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_channel.py  Interposer loss and pulse against its own S21
# ------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "channel", "interposer.spice")

# pad_esd at VDD/2 and typ, esd_ff of the channel bench
ESD_CAPACITANCE   = 51.8e-15

LOSS_TARGET_DB    = -2.0
LOSS_TOLERANCE_DB = 0.05
PULSE_TOLERANCE   = 0.02
CHECKS            = 5

UNIT_INTERVAL     = 833e-12
EDGE              = 50e-12
PULSE_START       = 200e-12
TIME_STEP         = 1e-12
RECORD            = 16384 * TIME_STEP
SWEEP_STOP        = 20e9


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
# Victim driven by an ideal source, neighbours at AC ground at the near
# end, and the plate plus the ESD constant on every far pad.
FIXTURE = """\
.include {model}
xchannel na nv nb fa fv fb interposer_dq
vna na 0 0
vnb nb 0 0
cfa fa 0 {esd}
cfv fv 0 {esd}
cfb fb 0 {esd}
"""

AC_DECK = """\
interposer S21
{fixture}
vnv nv 0 dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
ac lin 1 600meg 600meg
wrdata {workdir}/point.txt v(fv)
ac dec 200 1meg {stop}
wrdata {workdir}/sweep.txt v(fv)
.endc
.end
"""

TRAN_DECK = """\
interposer pulse response
{fixture}
vnv nv 0 pwl(0 0 {t1} 0 {t2} 1 {t3} 1 {t4} 0)
.control
set num_threads=1
set wr_singlescale
tran {step} {record} 0 {step}
linearize v(nv) v(fv)
wrdata {workdir}/pulse.txt v(nv) v(fv)
.endc
.end
"""


# The model needs no kit models, so -n keeps any .spiceinit (and its OSDI
# loads) out of the run.
def run_ngspice(deck_text, workdir, name):
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", "-n", deck], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed on {name}:\n{log[-2000:]}"
    assert "error" not in log.lower(), f"ngspice reported an error on {name}:\n{log[-2000:]}"


def read_table(path, columns):
    assert os.path.exists(path), f"ngspice wrote no {os.path.basename(path)}"
    table = np.loadtxt(path, ndmin=2)
    assert table.shape[1] == columns and table.shape[0] > 0, \
        f"{os.path.basename(path)} has shape {table.shape}, expected {columns} columns"
    assert np.all(np.isfinite(table)), f"{os.path.basename(path)} holds a non-finite value"
    return table


# ------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------
def simulate(workdir):
    fixture = FIXTURE.format(model=MODEL, esd=ESD_CAPACITANCE)

    run_ngspice(AC_DECK.format(fixture=fixture, workdir=workdir, stop=SWEEP_STOP),
                workdir, "ac")
    point = read_table(os.path.join(workdir, "point.txt"), 3)
    sweep = read_table(os.path.join(workdir, "sweep.txt"), 3)

    corners = [PULSE_START, PULSE_START + EDGE,
               PULSE_START + UNIT_INTERVAL, PULSE_START + UNIT_INTERVAL + EDGE]
    run_ngspice(TRAN_DECK.format(fixture=fixture, workdir=workdir, step=TIME_STEP,
                                 record=RECORD - TIME_STEP,
                                 t1=corners[0], t2=corners[1], t3=corners[2], t4=corners[3]),
                workdir, "tran")
    pulse = read_table(os.path.join(workdir, "pulse.txt"), 3)

    return point, sweep, pulse


# ------------------------------------------------------------------
# Inverse FFT of S21 times the pulse spectrum
# ------------------------------------------------------------------
def pulse_spectrum(frequency):
    centre = PULSE_START + EDGE / 2 + UNIT_INTERVAL / 2
    return (UNIT_INTERVAL * np.sinc(frequency * UNIT_INTERVAL) * np.sinc(frequency * EDGE)
            * np.exp(-2j * np.pi * frequency * centre))


def s21_on_grid(sweep, frequency):
    # Magnitude and unwrapped phase are interpolated, not real and imaginary
    # parts, because the phase turns quickly between log points at high
    # frequency. Above the sweep S21 is taken as zero.
    sweep_frequency = np.concatenate(([0.0], sweep[:, 0]))
    s21 = np.concatenate(([1.0 + 0j], sweep[:, 1] + 1j * sweep[:, 2]))
    magnitude = np.interp(frequency, sweep_frequency, np.log(np.abs(s21)))
    phase = np.interp(frequency, sweep_frequency, np.unwrap(np.angle(s21)))
    grid = np.exp(magnitude + 1j * phase)
    grid[frequency > sweep_frequency[-1]] = 0.0
    return grid


def predicted_pulse(sweep, count):
    frequency = np.fft.rfftfreq(count, TIME_STEP)
    spectrum = s21_on_grid(sweep, frequency) * pulse_spectrum(frequency)
    return np.fft.irfft(spectrum, n=count) / TIME_STEP


# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------
def main():
    with tempfile.TemporaryDirectory(prefix="channel_") as workdir:
        point, sweep, pulse = simulate(workdir)

    loss_db = 20 * np.log10(np.hypot(point[0, 1], point[0, 2]))
    print(f"loss_db_600mhz = {loss_db:.4f}")

    count = int(round(RECORD / TIME_STEP))
    assert pulse.shape[0] >= count, f"transient has {pulse.shape[0]} points, expected {count}"
    time = pulse[:count, 0]
    near = pulse[:count, 1]
    far = pulse[:count, 2]
    assert np.allclose(np.diff(time), TIME_STEP, rtol=1e-3), "transient grid is not uniform"

    frequency = np.fft.rfftfreq(count, TIME_STEP)
    applied = np.fft.irfft(pulse_spectrum(frequency), n=count) / TIME_STEP
    source_error = np.max(np.abs(applied - near))
    predicted = predicted_pulse(sweep, count)

    peak = np.max(far)
    pulse_error = np.max(np.abs(predicted - far)) / peak
    print(f"pulse_peak_v = {peak:.4f}")
    print(f"pulse_peak_time_ps = {time[np.argmax(far)] * 1e12:.0f}")
    print(f"pulse_error_pct = {100 * pulse_error:.3f}")

    failures = []
    if abs(sweep[0, 1] - 1.0) > 1e-3 or abs(sweep[0, 2]) > 1e-2:
        failures.append(f"S21 at {sweep[0, 0]:.3g} Hz is {sweep[0, 1]:.4f}{sweep[0, 2]:+.4f}j, "
                        "expected 1 for an unterminated line")
    if source_error > 0.02:
        failures.append(f"the analytic pulse differs from the applied PWL by {source_error:.3f} V")
    if abs(loss_db - LOSS_TARGET_DB) > LOSS_TOLERANCE_DB:
        failures.append(f"loss at 600 MHz is {loss_db:.3f} dB, "
                        f"expected {LOSS_TARGET_DB} +- {LOSS_TOLERANCE_DB} dB")
    if not 0.3 < peak < 1.0:
        failures.append(f"pulse peak {peak:.3f} V is not plausible for a 1 V pulse")
    if pulse_error > PULSE_TOLERANCE:
        failures.append(f"transient and inverse-FFT pulses differ by {100 * pulse_error:.2f} % "
                        f"of the peak, limit {100 * PULSE_TOLERANCE:.0f} %")

    for failure in failures:
        print("FAIL: " + failure)
    print(f"{CHECKS - len(failures)} passed, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
