"""Ring-down of the driver common mode after a differential kick."""

import os

import numpy as np

from measure.results import MeasurementError, main_guard, read_table, report
from measure.window import check_running, operating_point

EARLY = (1.5e-9, 4e-9)
LATE = (25e-9, 30e-9)
LEAST_EARLY_SWING = 10e-6


def peak_to_peak(time, trace, window):
    """Peak-to-peak swing of a trace inside a time window, in volts."""
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 100:
        raise MeasurementError(f"too few points from {window[0] * 1e9:g} to {window[1] * 1e9:g} ns")
    return float(np.ptp(trace[inside]))


def ring_frequency(time, trace, window):
    """Frequency of the strongest tone in a window, from a resampled spectrum padded 16 times."""
    inside = (time >= window[0]) & (time <= window[1])
    uniform = np.linspace(window[0], window[1], 4096, endpoint=False)
    samples = np.interp(uniform, time[inside], trace[inside])
    padded = 16 * len(samples)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * np.hanning(len(samples)), padded))
    frequencies = np.fft.rfftfreq(padded, uniform[1] - uniform[0])
    return float(frequencies[1 + np.argmax(spectrum[1:])])


def ringdown(time, common):
    """Late over early peak-to-peak drain common mode, with both swings in volts."""
    if time[-1] < LATE[1] - 1e-12:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the late window")
    early = peak_to_peak(time, common, EARLY)
    late = peak_to_peak(time, common, LATE)
    if early < LEAST_EARLY_SWING:
        raise MeasurementError(
            f"the kick moves the drain common mode only {early * 1e6:.2f} uV, too little to judge its ring-down")
    return late / early, early, late


def measure(folder):
    check_running(*operating_point(folder))
    time, vectors = read_table(
        os.path.join(folder, "kick.dat"), ["v(xdut.dp)", "v(xdut.dn)", "v(xdut.vss_die)"])
    common = 0.5 * (vectors["v(xdut.dp)"] + vectors["v(xdut.dn)"])
    ratio, early, late = ringdown(time, common)
    print(f"drain common mode {early * 1e3:.4f} mV peak to peak from 1.5 to 4 ns, ringing at "
          f"{ring_frequency(time, common, EARLY) / 1e9:.1f} GHz, and {late * 1e3:.4f} mV from 25 to 30 ns",
          flush=True)
    print(f"die VSS {peak_to_peak(time, vectors['v(xdut.vss_die)'], LATE) * 1e3:.4f} mV peak to peak "
          f"from 25 to 30 ns", flush=True)
    report("cm_early_mv", early * 1e3)
    report("cm_late_mv", late * 1e3)
    report("cm_ringdown", ratio)


if __name__ == "__main__":
    main_guard(measure)
