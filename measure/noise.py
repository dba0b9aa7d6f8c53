"""Noise figure from .noise and the differential gain."""

import os

from measure import rf
from measure.results import MeasurementError, main_guard, read_table, report

SOURCE_OHM = 100.0


def noise_figures(noise_path, gain_path, source_ohm=SOURCE_OHM):
    """Noise figure across the band, from the output noise and the source-voltage gain."""
    freq, noise = read_table(noise_path, ["onoise_spectrum"])
    gain_freq, gain = read_table(gain_path, ["v(rfout)"])
    if len(freq) != len(gain_freq) or abs(freq - gain_freq).max() > 1e-6 * freq.max():
        raise MeasurementError("noise and gain runs use different frequencies")
    nf_db = rf.noise_figure_db(noise["onoise_spectrum"], gain["v(rfout)"], source_ohm)
    greatest = rf.worst(freq, nf_db, pick="max")
    least = rf.worst(freq, nf_db, pick="min")
    return {
        "nf_max_db": greatest,
        "nf_spread_db": greatest - least,
        "nf_6g5_db": rf.at_frequency(freq, nf_db, 6.5e9),
    }


def measure(folder):
    figures = noise_figures(os.path.join(folder, "noise.dat"), os.path.join(folder, "gain.dat"))
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main_guard(measure)
