"""Input 1 dB compression point from a power sweep of transients."""

import glob
import os
import re

import numpy as np

from measure.results import MeasurementError, main_guard, read_table, report

FREQUENCY = 6.5e9
PERIODS = 20
SETTLE_LOOKBACK = 5e-9
SETTLE_DB = 0.01
SOURCE_OHM = 100.0
LOAD_OHM = 50.0


def amplitude(time, values, frequency=FREQUENCY, periods=PERIODS):
    """Peak amplitude of one tone over the last whole periods of a transient."""
    span = periods / frequency
    if time[-1] - time[0] < span:
        raise MeasurementError("the transient is shorter than the analysis window")
    samples = periods * 64
    uniform = np.linspace(time[-1] - span, time[-1], samples, endpoint=False)
    trace = np.interp(uniform, time, values)
    phasor = np.exp(-2j * np.pi * frequency * uniform)
    return float(2.0 * abs(np.mean(trace * phasor)))


def settled_amplitude(time, values, frequency=FREQUENCY, periods=PERIODS):
    """Amplitude at the end of a transient, refused while it still drifts.

    The last window is compared with one that ends SETTLE_LOOKBACK earlier.
    """
    earlier = time <= time[-1] - SETTLE_LOOKBACK
    final = amplitude(time, values, frequency, periods)
    before = amplitude(time[earlier], values[earlier], frequency, periods)
    if final <= 0 or before <= 0:
        raise MeasurementError("no output tone")
    drift = 20.0 * np.log10(final / before)
    if abs(drift) > SETTLE_DB:
        raise MeasurementError(
            f"the output amplitude still moves {drift:+.3f} dB in the last "
            f"{SETTLE_LOOKBACK * 1e9:.0f} ns: the run is too short to have settled")
    return final


def dbm(power_watt):
    return 10.0 * np.log10(power_watt / 1e-3)


def compression_point(input_dbm, gain_db):
    """Input power where the gain has fallen 1 dB below its value at the lowest power."""
    order = np.argsort(input_dbm)
    power = np.asarray(input_dbm, dtype=float)[order]
    gain = np.asarray(gain_db, dtype=float)[order]
    if len(power) < 3:
        raise MeasurementError("fewer than three power levels")
    target = gain[0] - 1.0
    below = np.nonzero(gain <= target)[0]
    if not len(below):
        raise MeasurementError(f"no 1 dB compression up to {power[-1]:.1f} dBm")
    index = below[0]
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(power[index - 1] + fraction * (power[index] - power[index - 1]))


def sweep(folder):
    """Available input power and output power of every level of the sweep."""
    paths = sorted(glob.glob(os.path.join(folder, "p1db_*.dat")))
    if not paths:
        raise MeasurementError(f"{folder}: no power sweep results")
    inputs, outputs = [], []
    for path in paths:
        if not re.fullmatch(r"p1db_-?\d+(\.\d+)?\.dat", os.path.basename(path)):
            raise MeasurementError(f"{path}: unexpected result file")
        time, vectors = read_table(path, ["v(drive)", "v(rfout)"])
        source = amplitude(time, vectors["v(drive)"])
        output = settled_amplitude(time, vectors["v(rfout)"])
        inputs.append(dbm(source ** 2 / (8.0 * SOURCE_OHM)))
        outputs.append(dbm(output ** 2 / (2.0 * LOAD_OHM)))
    return np.array(inputs), np.array(outputs)


def measure(folder):
    inputs, outputs = sweep(folder)
    for level, gain in sorted(zip(inputs, outputs - inputs)):
        print(f"input {level:7.2f} dBm  gain {gain:6.2f} dB", flush=True)
    report("ip1db_dbm", compression_point(inputs, outputs - inputs), digits=2)


if __name__ == "__main__":
    main_guard(measure)
