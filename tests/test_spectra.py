#!/usr/bin/env python3
"""Tests of scripts/model_spectra.py."""

import importlib.util
import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("model_spectra",
                                              os.path.join(ROOT, "scripts", "model_spectra.py"))
spectra = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spectra)

DEV_PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_dev.txt")
RATE = 1.0 / spectra.TCYCLE
results = {"passed": 0, "failed": 0}


def report(name, ok, detail=""):
    if ok:
        results["passed"] += 1
        print(f"PASS {name}")
    else:
        results["failed"] += 1
        print(f"FAIL {name} {detail}")


def near(name, value, expected, tolerance):
    report(name, abs(value - expected) <= tolerance, f"got {value}, expected {expected}")


def fails(name, action):
    try:
        action()
    except (ValueError, OSError) as problem:
        report(name, True, str(problem))
        return
    report(name, False, "no error")


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as file:
        file.write(text)
    return path


def trace_text(bits, y):
    return "".join(f"{cycle} {bit} 0.0 {value} 0.0 0 1 128 0.0\n"
                   for cycle, (bit, value) in enumerate(zip(bits, y)))


def main():
    generator = np.random.default_rng(7)

    # white noise of variance 1 puts 2 x 500 Hz / fs of its power below 500 Hz
    white = generator.standard_normal(1 << 18)
    power, frequency = spectra.inband_power(white, RATE)
    expected = 2.0 * (frequency[-1] + (frequency[1] - frequency[0]) / 2 - frequency[0] / 2) / RATE
    near("white noise in band, relative", power / expected, 1.0, 0.08)

    # a 200 Hz sine of amplitude 0.1 carries 0.005, one at 2 kHz none of it
    time = np.arange(1 << 16) * spectra.TCYCLE
    near("sine in band", spectra.inband_power(0.1 * np.sin(2 * math.pi * 200.0 * time), RATE)[0],
         0.005, 0.0003)
    report("sine above the band", spectra.inband_power(
        0.1 * np.sin(2 * math.pi * 2000.0 * time), RATE)[0] < 1e-6)

    # a sign quantiser on a Gaussian of sigma s has gain sqrt(2/pi)/s
    drive = 3.0 * generator.standard_normal(1 << 16)
    gain, variance = spectra.comparator_gain(drive, np.sign(drive))
    near("comparator gain", gain, math.sqrt(2.0 / math.pi) / 3.0, 0.004)
    near("quantisation error variance", variance, 1.0 - 2.0 / math.pi, 0.01)
    report("comparator gain takes the sign", spectra.comparator_gain(-drive, np.sign(drive))[0] < 0)

    figures = spectra.read_params(DEV_PARAMS)

    # static sensor: a force F pulsed every cycle holds x at F pulse / (T k_eff)
    transition, start, stiffness = spectra.sensor_model(figures)
    static = (np.linalg.solve(np.eye(2) - transition, start))[0]
    expected = figures["pulse_us"] * 1.0e-6 / spectra.TCYCLE / stiffness
    near("sensor at DC, relative", static / expected, 1.0, 1e-3)
    near("mean softening, N/m", spectra.softening(figures), 0.18, 0.005)

    # the loop gain is large in band, so QNTF is small there, and the loop
    # is stable with the sign it has and unstable with the other
    low = spectra.loop_gain(figures, 0.6, [10.0])[0]
    shaped = abs(1.0 / (1.0 + low))
    report("quantisation noise suppressed in band", shaped < 0.01, f"|QNTF| = {shaped}")
    margin = spectra.phase_margin(figures, 0.6)
    report("phase margin of the linearised loop", 20.0 < margin < 60.0, f"{margin} deg")
    swapped = spectra.phase_margin(figures, -0.6)
    report("a swapped loop sign shows as unstable", not 0.0 < swapped < 180.0, f"{swapped} deg")

    # white error through the QNTF: doubling the gain quarters the in-band power
    grid = np.arange(1, 28) * (RATE / spectra.SEGMENT)
    once = spectra.predicted_inband(figures, 0.6, 0.3, grid)
    twice = spectra.predicted_inband(figures, 1.2, 0.3, grid)
    near("prediction against comparator gain", once / twice, 4.0, 0.1)
    near("prediction against error variance",
         spectra.predicted_inband(figures, 0.6, 0.6, grid) / once, 2.0, 1e-9)

    with tempfile.TemporaryDirectory() as folder:
        # a whole run through the command line
        y = generator.standard_normal(4096)
        bits = (y < 0.0).astype(int)
        trace = write(folder, "trace.txt", trace_text(bits, y))
        spectra.main([DEV_PARAMS, trace, "--bits", "4096"])
        report("command line on a short trace", True)

        # missing and garbled input
        fails("params file missing", lambda: spectra.read_params(os.path.join(folder, "none.txt")))
        with open(DEV_PARAMS) as file:
            text = file.read()
        lacking = write(folder, "lacking.txt", text.replace("kp = 1.994\n", ""))
        fails("params without kp", lambda: spectra.read_params(lacking))
        garbled = write(folder, "garbled.txt", text.replace("ki = 0.0205", "ki = 0.02o5"))
        fails("params with a garbled number", lambda: spectra.read_params(garbled))
        nameless = write(folder, "nameless.txt", text + "= 3\n")
        fails("params line with no name", lambda: spectra.read_params(nameless))
        short = write(folder, "short.txt", trace_text(bits[:100], y[:100]))
        fails("trace shorter than asked", lambda: spectra.read_trace(short, 4096))
        columns = write(folder, "columns.txt", "0 1 0.0\n" * 10)
        fails("trace with missing columns", lambda: spectra.read_trace(columns, 10))
        badbit = write(folder, "badbit.txt", trace_text([2] * 10, [0.0] * 10))
        fails("trace with a bit that is not 0 or 1", lambda: spectra.read_trace(badbit, 10))

    print(f"{results['passed']} passed, {results['failed']} failed")
    return 1 if results["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
