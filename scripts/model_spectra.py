#!/usr/bin/env python3
"""In-band quantisation noise of an axis model run against the loop's
linearised noise transfer function, after "Design and noise analysis of a
sigma-delta capacitive micromachined accelerometer", Section 3.3.

    python3 scripts/model_spectra.py PARAMS TRACE [TRACE ...] [--bits N]
"""

import argparse
import math
import sys

import numpy as np
from scipy import linalg, signal

# sensor and clock, as in model/axis_model.sv
MASS = 5.0e-9
SPRING = 0.79
DAMPING = 63.0e-6
C0 = 2.0e-12
GAP = 2.0e-6
VS = 0.40
TCYCLE = 6.666667e-6
TSLOT = TCYCLE / 4.0
PULSE_START = 40.0e-9

BAND_HZ = 500.0
SEGMENT = 16384

NAMES = ("cv_gain_mv_per_ff", "kp", "a", "ki", "pulse_us", "vfb_v")


def read_params(path):
    """name = number lines; '#' starts a comment line."""
    figures = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            parts = text.split("=")
            if len(parts) != 2 or not parts[0].strip() or len(parts[0].split()) != 1:
                raise ValueError(f"{path}:{number}: not of the form name = number: {text}")
            value = float(parts[1])
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {parts[0].strip()} is not finite")
            figures[parts[0].strip()] = value
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return figures


def read_trace(path, bits):
    """Bits and y of the last `bits` cycles of a model trace."""
    rows = []
    with open(path) as file:
        for number, line in enumerate(file, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 9:
                raise ValueError(f"{path}:{number}: expected 9 columns, found {len(words)}")
            rows.append((int(words[1]), float(words[3])))
    if len(rows) < bits:
        raise ValueError(f"{path}: {len(rows)} cycles, {bits} needed")
    data = np.array(rows[-bits:], dtype=float)
    if not np.all((data[:, 0] == 0) | (data[:, 0] == 1)):
        raise ValueError(f"{path}: a bit is neither 0 nor 1")
    return 2.0 * data[:, 0] - 1.0, data[:, 1]


def inband_power(samples, rate, band=BAND_HZ, segment=SEGMENT):
    """Power of the samples between the first bin above DC and `band`, from
    a Welch estimate (Hann window, half-overlapping segments, mean removed)."""
    segment = min(segment, len(samples))
    frequency, density = signal.welch(samples, fs=rate, window="hann", nperseg=segment,
                                      noverlap=segment // 2, detrend="constant",
                                      scaling="density")
    chosen = (frequency > 0.0) & (frequency <= band)
    return float(np.sum(density[chosen]) * (frequency[1] - frequency[0])), frequency[chosen]


def comparator_gain(drive, bits):
    """Least-squares gain of the quantiser, bits = gain x drive + error."""
    gain = float(np.dot(drive, bits) / np.dot(drive, drive))
    error = bits - gain * drive
    return gain, float(np.var(error))


def softening(figures):
    """Mean electrostatic spring of the sense phases and the feedback pulse."""
    sense = 2.0 * C0 * VS ** 2 / GAP ** 2 * (2.0 * TSLOT / TCYCLE)
    feedback = C0 * figures["vfb_v"] ** 2 / GAP ** 2 * figures["pulse_us"] * 1.0e-6 / TCYCLE
    return sense + feedback


def sensor_model(figures):
    """Discrete sensor from the feedback force of cycle n to x at the end of
    phase 3 of every later cycle: x(z) = C (zI - Phi)^-1 s1 F(z)."""
    stiffness = SPRING - softening(figures)
    system = np.array([[0.0, 1.0], [-stiffness / MASS, -DAMPING / MASS]])
    drive = np.array([0.0, 1.0 / MASS])
    pulse = figures["pulse_us"] * 1.0e-6

    # state after a unit force pulse from rest, by the augmented exponential
    augmented = np.zeros((3, 3))
    augmented[:2, :2] = system
    augmented[:2, 2] = drive
    after_pulse = linalg.expm(augmented * pulse)[:2, 2]
    start = linalg.expm(system * (TCYCLE - PULSE_START - pulse)) @ after_pulse
    return linalg.expm(system * TCYCLE), start, stiffness


def loop_gain(figures, comparator, frequency):
    """Open-loop gain L of the linearised loop, so that QNTF = 1/(1 + L)."""
    transition, start, _ = sensor_model(figures)
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) * TCYCLE)
    sensor = np.array([np.array([1.0, 0.0]) @ np.linalg.solve(value * np.eye(2) - transition, start)
                       for value in z])
    pulse_force = 0.5 * C0 * figures["vfb_v"] ** 2 / GAP
    sense_mv_per_m = figures["cv_gain_mv_per_ff"] * 2.0 * C0 / GAP * 1.0e15
    lead = figures["kp"] * (1.0 - figures["a"] / z) + figures["ki"] / (1.0 - 1.0 / z)
    return comparator * lead * sense_mv_per_m * sensor * pulse_force


def phase_margin(figures, comparator):
    """180 degrees plus the phase of L where |L| falls through 1, the phase
    unwrapped from 10 Hz, where the integral branch holds it near -90."""
    frequency = np.logspace(1.0, math.log10(0.5 / TCYCLE), 4000)
    gain = loop_gain(figures, comparator, frequency)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossing = np.nonzero(np.abs(gain) < 1.0)[0]
    if len(crossing) == 0:
        raise ValueError("the loop gain stays above 1 up to fs/2")
    return float(180.0 + phase[crossing[0]])


def predicted_inband(figures, comparator, error_variance, frequency):
    """White quantisation error through |QNTF|^2 over the same bins."""
    shaped = np.abs(1.0 / (1.0 + loop_gain(figures, comparator, frequency))) ** 2
    step = frequency[1] - frequency[0] if len(frequency) > 1 else 1.0 / (SEGMENT * TCYCLE)
    return float(np.sum(shaped) * 2.0 * error_variance * TCYCLE * step)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params")
    parser.add_argument("traces", nargs="+", metavar="trace")
    parser.add_argument("--bits", type=int, default=65536)
    options = parser.parse_args(argv)

    figures = read_params(options.params)

    # each run with its own comparator gain, the powers summed over the runs
    measured = 0.0
    predicted = 0.0
    gains = []
    errors = []
    for trace in options.traces:
        bits, y = read_trace(trace, options.bits)

        # the comparator gives 1 for y below zero
        comparator, error_variance = comparator_gain(-y, bits)
        power, frequency = inband_power(bits, 1.0 / TCYCLE)
        measured += power
        predicted += predicted_inband(figures, comparator, error_variance, frequency)
        gains.append(comparator)
        errors.append(math.sqrt(error_variance))
    if measured <= 0.0 or predicted <= 0.0:
        raise ValueError("in-band noise power is not positive")
    ratio_db = 10.0 * math.log10(measured / predicted)

    print(f"comparator_gain_min_per_mv = {min(gains):.6g}")
    print(f"comparator_gain_max_per_mv = {max(gains):.6g}")
    print(f"quantisation_rms = {sum(errors) / len(errors):.6g}")
    print(f"inband_measured_db = {10.0 * math.log10(measured):.6g}")
    print(f"inband_predicted_db = {10.0 * math.log10(predicted):.6g}")
    print(f"ntf_phase_margin_deg = {phase_margin(figures, min(gains)):.6g}")
    print(f"ntf_ratio_db = {ratio_db:.6g}")
    print(f"ntf_error_db = {abs(ratio_db):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as problem:
        print(f"model_spectra: {problem}", file=sys.stderr)
        sys.exit(1)
