"""Known answers of the measurement code from real ngspice runs."""

import math
import os

import pytest

from measure import rf
from measure.noise import noise_figures
from measure.results import read_table
from measure.sparams import sparameter_figures

PAD_DB = -20 * math.log10(2)


def test_pad_3db_reads_6db(ngspice):
    # the 3.01 dB pad from RFIN_P, RFIN_N terminated: Sds21 = 1/2
    folder = ngspice("harness_sparams.sp", "pad_3db.sp")
    figures = sparameter_figures(os.path.join(folder, "sparams.dat"))
    assert figures["s21_min_db"] == pytest.approx(PAD_DB, abs=0.01)
    assert figures["s21_6g5_db"] == pytest.approx(PAD_DB, abs=0.01)

    # noisy source at T0, pad at T0, noiseless load: F = 4
    folder = ngspice("harness_noise.sp", "pad_3db.sp")
    figures = noise_figures(os.path.join(folder, "noise.dat"), os.path.join(folder, "gain.dat"))
    assert figures["nf_max_db"] == pytest.approx(-PAD_DB, abs=0.01)
    assert figures["nf_spread_db"] == pytest.approx(0.0, abs=0.01)


def test_pad_6db_between_equal_impedances(ngspice):
    folder = ngspice("pad_6db_sparams.sp")
    _, vectors = read_table(os.path.join(folder, "sparams.dat"), ["s_2_1"])
    assert rf.db20(vectors["s_2_1"]) == pytest.approx(PAD_DB, abs=0.01)

    folder = ngspice("pad_6db_noise.sp")
    figures = noise_figures(os.path.join(folder, "noise.dat"), os.path.join(folder, "gain.dat"),
                            source_ohm=50.0)
    assert figures["nf_6g5_db"] == pytest.approx(-PAD_DB, abs=0.01)


# Nodal analysis of tests/cases/three_port.sp (100 ohm from RFIN_P and 300 ohm
# from RFIN_N to RFOUT, 100 ohm from RFIN_P and from RFOUT to ground), in exact
# fractions with 50 ohm ports:
#   S = [[7, 4, 28], [4, 83, 16], [28, 16, -1]] / 113
#   Sdd11 = (S11 - S12 - S21 + S22) / 2 = 41/113
#   Sds21 = (S31 - S32) / sqrt(2) = 6 sqrt(2) / 113
#   Hdd = (14/113 - 8/113) / 2 = 3/113, Rth at RFOUT = 2800/57 ohm
#   F = Rth (50 / (Rth + 50))^2 / (100 Hdd^2) = 532/3
THREE_PORT_SDD11_DB = 20 * math.log10(41 / 113)
THREE_PORT_SDS21_DB = 20 * math.log10(6 * math.sqrt(2) / 113)
THREE_PORT_NF_DB = 10 * math.log10(532 / 3)


def test_three_port_with_unequal_paths(ngspice):
    folder = ngspice("harness_sparams.sp", "three_port.sp")
    figures = sparameter_figures(os.path.join(folder, "sparams.dat"))
    assert figures["sdd11_max_db"] == pytest.approx(THREE_PORT_SDD11_DB, abs=0.01)
    assert figures["s21_min_db"] == pytest.approx(THREE_PORT_SDS21_DB, abs=0.01)

    folder = ngspice("harness_noise.sp", "three_port.sp")
    figures = noise_figures(os.path.join(folder, "noise.dat"), os.path.join(folder, "gain.dat"))
    assert figures["nf_max_db"] == pytest.approx(THREE_PORT_NF_DB, abs=0.01)
