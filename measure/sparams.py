"""S-parameter figures: gain, input match, stability and headroom."""

import os


from measure import rf
from measure.results import MeasurementError, main_guard, read_table, report
from measure.sweep import picked_reading

S_NAMES = [f"s_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)]
STABILITY_BAND = (1.0e9, 20.0e9)


def differential_network(path):
    """Frequencies and the differential-to-single-ended two-port of a three-port run.

    The run's ports are RFIN_P, RFIN_N and RFOUT.
    """
    freq, vectors = read_table(path, S_NAMES)
    return freq, rf.differential_two_port(rf.mixed_mode(rf.three_port(freq, vectors)))


def sparameter_figures(path):
    """Figures of a three-port run: ports RFIN_P, RFIN_N and RFOUT."""
    freq, two_port = differential_network(path)
    s21_db = rf.db20(two_port[:, 1, 0])
    sdd11_db = rf.db20(two_port[:, 0, 0])
    k, b1f = rf.rollett(two_port)
    return {
        "s21_min_db": rf.worst(freq, s21_db, pick="min"),
        "s21_6g5_db": rf.at_frequency(freq, s21_db, 6.5e9),
        "sdd11_max_db": rf.worst(freq, sdd11_db, pick="max"),
        "k_min": rf.worst(freq, k, STABILITY_BAND, pick="min"),
        "b1f_min": rf.worst(freq, b1f, STABILITY_BAND, pick="min"),
    }


BIAS_FILES = ["bias_nmos.dat", "bias_pmos.dat"]


def headroom_margins(path):
    """VDS - VDSAT in mV of every device written as vds_NAME and vdsat_NAME."""
    _, vectors = read_table(path)
    devices = sorted(name[len("vds_"):] for name in vectors if name.startswith("vds_"))
    if not devices:
        raise MeasurementError(f"{path}: no device voltages")
    missing = [device for device in devices if f"vdsat_{device}" not in vectors]
    if missing:
        raise MeasurementError(f"{path}: no saturation voltage for {', '.join(missing)}")
    return {device: 1e3 * (abs(vectors[f"vds_{device}"][0]) - abs(vectors[f"vdsat_{device}"][0]))
            for device in devices}


def headroom_figure(paths):
    """Least VDS - VDSAT, in mV, over every device of the given files, and that device."""
    margins = {}
    for path in paths:
        margins.update(headroom_margins(path))
    least = min(margins, key=margins.get)
    return margins[least], least


def input_current(path):
    """Mean drain current of the two M1 devices, in amperes."""
    _, vectors = read_table(path, ["id_m1p", "id_m1n"])
    return 0.5 * float(vectors["id_m1p"][0] + vectors["id_m1n"][0])


def measure(folder):
    figures = sparameter_figures(os.path.join(folder, "sparams.dat"))
    headroom, device = headroom_figure([os.path.join(folder, "headroom.dat")])
    bias_headroom, bias_device = headroom_figure([os.path.join(folder, name) for name in BIAS_FILES])
    print(f"least headroom on {device}, and on {bias_device} in the bias", flush=True)
    for name, value in figures.items():
        report(name, value)
    report("headroom_mv", headroom, digits=1)
    report("bias_headroom_mv", bias_headroom, digits=1)

    # bias current of M1 against the replica that the trim reads
    report("m1_ma", 1e3 * input_current(os.path.join(folder, "current.dat")))
    report("irep_ua", 1e6 * picked_reading(folder)[1])


if __name__ == "__main__":
    main_guard(measure)
