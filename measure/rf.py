"""Mixed-mode S-parameters, stability, noise figure and supply rejection."""

import numpy as np
import skrf

from measure.results import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND = (3.1e9, 8.0e9)


def db20(value):
    return 20.0 * np.log10(np.abs(value))


def db10(value):
    return 10.0 * np.log10(value)


def in_band(freq, values, band=BAND):
    """Return the values whose frequency lies inside the band, ends included."""
    freq = np.asarray(freq)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two points between {band[0]:.4g} and {band[1]:.4g} Hz")
    return np.asarray(values)[inside]


def worst(freq, values, band=BAND, pick="min"):
    """Least or greatest value inside the band."""
    selected = in_band(freq, values, band)
    return float(selected.min() if pick == "min" else selected.max())


def at_frequency(freq, values, target):
    """Value at one frequency, interpolated linearly between points."""
    freq = np.asarray(freq)
    if not freq[0] <= target <= freq[-1]:
        raise MeasurementError(f"{target:.4g} Hz lies outside the swept range")
    return float(np.interp(target, freq, np.asarray(values)))


def three_port(freq, s_vectors, z0=50.0):
    """Build a three-port network from vectors named s_i_j (ports 1 to 3)."""
    count = len(freq)
    s = np.zeros((count, 3, 3), dtype=complex)
    for row in range(3):
        for column in range(3):
            s[:, row, column] = s_vectors[f"s_{row + 1}_{column + 1}"]
    frequency = skrf.Frequency.from_f(np.asarray(freq), unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0)


def mixed_mode(network):
    """Convert ports 1 and 2 to a differential and a common-mode port.

    The result is ordered (differential, common, single-ended), with port
    impedances of 100, 25 and 50 ohm for 50 ohm single-ended ports.
    """
    converted = network.copy()
    converted.se2gmm(p=1)
    return converted


def differential_two_port(mixed):
    """The differential-input to single-ended-output two-port, as a 2x2 array."""
    s = mixed.s
    return np.stack([
        np.stack([s[:, 0, 0], s[:, 0, 2]], axis=-1),
        np.stack([s[:, 2, 0], s[:, 2, 2]], axis=-1),
    ], axis=-2)


def rollett(two_port):
    """Rollett K and B1f of a two-port S-matrix array."""
    s11 = two_port[:, 0, 0]
    s12 = two_port[:, 0, 1]
    s21 = two_port[:, 1, 0]
    s22 = two_port[:, 1, 1]
    delta = s11 * s22 - s12 * s21

    # a unilateral point has K = inf, which never sets the least value
    with np.errstate(divide="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    b1f = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2
    return k, b1f


def noise_figure_db(output_noise, gain, source_ohm):
    """Noise figure from the output noise density and the source-voltage gain.

    output_noise is the total output noise in V/sqrt(Hz) with the source
    resistance at T0 and the load noiseless; gain is from the open-circuit
    source voltage to the same output.
    """
    reference = 4 * BOLTZMANN * T0 * source_ohm * np.abs(gain) ** 2
    return db10(np.asarray(output_noise) ** 2 / reference)


def supply_rejection_db(signal_gain, supply_gain):
    """Ratio of the signal gain to the supply gain, in dB."""
    return db20(np.asarray(signal_gain) / np.asarray(supply_gain))
