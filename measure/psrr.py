"""Supply rejection against the board-side RFIN and die-side VDD voltages."""

import os

from measure import rf
from measure.results import MeasurementError, main_guard, read_table, report

SIGNAL = ["v(rfout)", "v(rfin_p)", "v(rfin_n)"]
SUPPLY = ["v(rfout)", "v(xdut.vdd_die)"]


def psrr_figure(signal_path, supply_path):
    """Least supply rejection in the band, in dB."""
    freq, signal = read_table(signal_path, SIGNAL)
    supply_freq, supply = read_table(supply_path, SUPPLY)
    if len(freq) != len(supply_freq) or abs(freq - supply_freq).max() > 1e-6 * freq.max():
        raise MeasurementError("signal and supply runs use different frequencies")
    signal_gain = signal["v(rfout)"] / (signal["v(rfin_p)"] - signal["v(rfin_n)"])
    supply_gain = supply["v(rfout)"] / supply["v(xdut.vdd_die)"]
    return rf.worst(freq, rf.supply_rejection_db(signal_gain, supply_gain), pick="min")


def measure(folder):
    report("psrr_min_db", psrr_figure(os.path.join(folder, "signal.dat"),
                                      os.path.join(folder, "supply.dat")))


if __name__ == "__main__":
    main_guard(measure)
