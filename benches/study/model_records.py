"""Recorded runs of the behavioural model outside CI: compression, intercept and dice."""

import concurrent.futures
import os
import shutil
import statistics
import sys
import threading

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)

from measure.p1db import compression_point, dbm  # noqa: E402
from measure.results import MeasurementError, read_table  # noqa: E402
from model.bench import BenchError, render, run_deck, write_spiceinit  # noqa: E402
from records import (MAIN, RecordError, check_corners, corners_of, figure, gain_band, only,  # noqa: E402
                     run_records, simulate, table, write_csv)

DICE = "benches/study/dice.toml"
DICE_CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "ss_bcs_hot"]
SAMPLES = 40
CORES = "3"
TONE_DECK = os.path.join(ROOT, "benches", "study", "model_tone.sp")
RECORDS = os.path.join(ROOT, "build", "records")
MODEL_RUN = os.path.join(ROOT, "build", "signoff", "unawideband.sim.model", "spec", "model", "tt")
TONE_LIMIT = 600
PRINTING = threading.Lock()

FREQUENCIES = [3.1e9, 6.5e9, 8.0e9]
SPACING = 50e6
SETTLE = 10e-9
WINDOW = 40e-9
STEP = 1 / (64 * (max(FREQUENCIES) + SPACING / 2))
SOURCE_OHM = 100.0
LOAD_OHM = 50.0
START_DBM = -40
LAST_DBM = 10
INTERCEPT_LEVELS = [-45, -40, -35]
INTERCEPT_AGREEMENT_DB = 1.0
SAME_DRAW_DB = 0.001


def say(text):
    """Print one line whole, since the frequencies run in threads."""
    with PRINTING:
        print(text, flush=True)


def tone_amplitudes(time, values, frequencies, start, stop):
    """Peak amplitude of each tone, by a DFT over the window from start to stop.

    The window must hold a whole number of periods of every tone, so that the
    tones do not leak into each other. The trace is resampled linearly onto a
    uniform grid of at least 64 points in the period of the highest tone.
    """
    span = stop - start
    if span <= 0:
        raise RecordError("the window is empty")
    for frequency in frequencies:
        periods = frequency * span
        if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * periods:
            raise RecordError(f"a window of {span * 1e9:g} ns holds {periods:.4f} periods of "
                              f"{frequency / 1e9:g} GHz, not a whole number")
    if time[0] > start or time[-1] < stop:
        raise RecordError(f"the trace from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns "
                          f"does not cover the window from {start * 1e9:g} to {stop * 1e9:g} ns")
    count = int(np.ceil(64 * max(frequencies) * span))
    grid = start + span * np.arange(count) / count
    trace = np.interp(grid, time, values)
    return [float(2 * abs(np.mean(trace * np.exp(-2j * np.pi * frequency * grid)))) for frequency in frequencies]


def third_order_intercept(time, values, first, second, start, stop, load_ohm=LOAD_OHM):
    """Output power of both tones and of both third-order products, and the intercept of each side, in dBm.

    Each side takes its own tone, OIP3 = Pout + (Pout - PIM3) / 2.
    """
    frequencies = [first, second, 2 * first - second, 2 * second - first]
    powers = [float(dbm(amplitude ** 2 / (2 * load_ohm)))
              for amplitude in tone_amplitudes(time, values, frequencies, start, stop)]
    tones, products = powers[:2], powers[2:]
    intercepts = [tone + (tone - product) / 2 for tone, product in zip(tones, products)]
    return tones, products, intercepts


def available_dbm(amplitude):
    """Available power of the 100 ohm differential source for a peak EMF."""
    return float(dbm(amplitude ** 2 / (8 * SOURCE_OHM)))


def emf_of(power_dbm):
    return float(np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10)))


def run_tones(folder, card, tones):
    """Transient of the model alone driven by one or two tones; returns the time, drive and output traces."""
    os.makedirs(folder, exist_ok=True)
    result_path = os.path.join(folder, "tone.dat")
    if os.path.isfile(result_path):
        os.remove(result_path)
    if len(tones) == 1:
        tones = [tones[0], (tones[0][0], 0.0)]
    (first, first_emf), (second, second_emf) = tones
    tokens = {"ROOT": ROOT, "MODEL_CARD": card,
              "FREQUENCY_1": f"{first:.6e}", "AMPLITUDE_1": f"{first_emf:.9e}",
              "FREQUENCY_2": f"{second:.6e}", "AMPLITUDE_2": f"{second_emf:.9e}",
              "STEP": f"{STEP:.9e}", "STOP": f"{SETTLE + WINDOW:.9e}"}
    with open(TONE_DECK) as handle:
        deck = render(handle.read(), tokens)
    with open(os.path.join(folder, "model_tone.sp"), "w") as handle:
        handle.write(deck)
    write_spiceinit(folder, with_model=True)
    run_deck(folder, "model_tone.sp", TONE_LIMIT)
    time, vectors = read_table(result_path, ["v(drive)", "v(rfout)"])
    return time, vectors["v(drive)"], vectors["v(rfout)"]


def model_card():
    """Model card of one model bench run at tt, copied beside the record's runs, and the run's figures."""
    figures = only(simulate(MAIN, "model", "tt"))
    source = os.path.join(MODEL_RUN, "model_parameters.inc")
    if not os.path.isfile(source):
        raise RecordError(f"the model run at tt left no {source}")
    folder = os.path.join(RECORDS, "compression")
    os.makedirs(folder, exist_ok=True)
    card = os.path.join(folder, "model_parameters.inc")
    shutil.copyfile(source, card)
    return card, figures


def compression_sweep(card, frequency):
    """Input and output power of one tone from START_DBM in 1 dB steps until the gain has fallen 3 dB."""
    levels, outputs = [], []
    level = START_DBM
    while True:
        folder = os.path.join(RECORDS, "compression", f"tone_{frequency / 1e9:g}g_{level}")
        time, drive, output = run_tones(folder, card, [(frequency, emf_of(level))])
        source, = tone_amplitudes(time, drive, [frequency], SETTLE, SETTLE + WINDOW)
        tone, = tone_amplitudes(time, output, [frequency], SETTLE, SETTLE + WINDOW)
        levels.append(available_dbm(source))
        outputs.append(float(dbm(tone ** 2 / (2 * LOAD_OHM))))
        gain = outputs[-1] - levels[-1]
        say(f"{frequency / 1e9:g} GHz: input {levels[-1]:7.2f} dBm, output {outputs[-1]:7.2f} dBm, "
            f"gain {gain:6.2f} dB")
        if gain <= outputs[0] - levels[0] - 3:
            return levels, outputs
        if level >= LAST_DBM:
            raise RecordError(f"the gain at {frequency / 1e9:g} GHz has not fallen 3 dB by {LAST_DBM} dBm")
        level += 1


def intercept_runs(card, frequency):
    """Two tones SPACING apart about one frequency, at each of the intercept levels."""
    first, second = frequency - SPACING / 2, frequency + SPACING / 2
    rows = []
    for level in INTERCEPT_LEVELS:
        folder = os.path.join(RECORDS, "compression", f"two_tone_{frequency / 1e9:g}g_{level}")
        time, drive, output = run_tones(folder, card, [(first, emf_of(level)), (second, emf_of(level))])
        source = tone_amplitudes(time, drive, [first, second], SETTLE, SETTLE + WINDOW)
        tones, products, intercepts = third_order_intercept(time, output, first, second, SETTLE, SETTLE + WINDOW)
        rows.append((available_dbm(min(source)), tones, products, intercepts))
        say(f"{frequency / 1e9:g} GHz two tones: input {rows[-1][0]:7.2f} dBm a tone, output "
            f"{min(tones):7.2f} dBm, IM3 {max(products):7.2f} dBm, OIP3 {min(intercepts):6.2f} dBm")
    return rows


def in_parallel(function, card):
    """One worker a frequency, so that at most three ngspice runs are alive at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(FREQUENCIES)) as pool:
        futures = [pool.submit(function, card, frequency) for frequency in FREQUENCIES]
        return [future.result() for future in futures]


def compression():
    print("compression and third-order intercept of the Verilog-A model at tt, "
          "and the transistors' input P1dB at 6.5 GHz", flush=True)

    # transistors, then the model card at tt
    transistor = figure(only(simulate(MAIN, "p1db", "tt")), "ip1db_dbm", "p1db at tt")
    card, figures = model_card()
    code = figure(figures, "trim_code", "model at tt")

    # compression curves and intercepts, one frequency a worker
    sweeps = dict(zip(FREQUENCIES, in_parallel(compression_sweep, card)))
    intercepts = dict(zip(FREQUENCIES, in_parallel(intercept_runs, card)))

    # compression curve table
    print()
    print(f"Figures from the Verilog-A model with its parameters from the extracted blocks at tt and trim code "
          f"{code:.0f} (signoff sim {MAIN} model --corner tt), in transient runs of the model alone from a "
          f"100 ohm differential source into 50 ohm. Input power is the available power of the source.")
    print()
    levels = sorted({round(level) for inputs, _ in sweeps.values() for level in inputs})
    header, rows, records = ["Input, dBm"], [], []
    for frequency in FREQUENCIES:
        header += [f"Output at {frequency / 1e9:g} GHz, dBm", f"Gain at {frequency / 1e9:g} GHz, dB"]
    for level in levels:
        row = [f"{level}"]
        for frequency in FREQUENCIES:
            inputs, outputs = sweeps[frequency]
            match = [index for index, value in enumerate(inputs) if round(value) == level]
            if match:
                output = outputs[match[0]]
                row += [f"{output:.2f}", f"{output - inputs[match[0]]:.2f}"]
                records.append(["compression", f"{frequency:.6e}", f"{inputs[match[0]]:.4f}", f"{output:.4f}",
                                "", ""])
            else:
                row += ["", ""]
        rows.append(row)
    print(table(header, rows))

    # compression point and intercept table
    print()
    print(f"Two tones {SPACING / 1e6:g} MHz apart are centred on each frequency. Every tone is measured by a DFT "
          f"over {WINDOW * 1e9:g} ns after {SETTLE * 1e9:g} ns, and OIP3 is the lesser of its two sides.")
    print()
    summary, input_points = [], {}
    for frequency in FREQUENCIES:
        inputs, outputs = sweeps[frequency]
        gains = np.array(outputs) - np.array(inputs)
        input_point = input_points[frequency] = compression_point(inputs, gains)
        output_point = input_point + float(np.interp(input_point, inputs, gains))
        runs = intercepts[frequency]
        oip3 = [min(run[3]) for run in runs]
        if max(oip3) - min(oip3) > INTERCEPT_AGREEMENT_DB:
            raise RecordError(f"OIP3 at {frequency / 1e9:g} GHz moves from {min(oip3):.2f} to {max(oip3):.2f} dBm "
                              f"over the input levels, more than {INTERCEPT_AGREEMENT_DB:g} dB")
        summary.append([f"{frequency / 1e9:g}", f"{gains[0]:.2f}", f"{input_point:.2f}", f"{output_point:.2f}",
                        ", ".join(f"{value:.2f}" for value in oip3), f"{statistics.mean(oip3) - gains[0]:.2f}"])
        records.append(["ip1db", f"{frequency:.6e}", f"{input_point:.4f}", f"{output_point:.4f}", "", ""])
        for level, tones, products, sides in runs:
            records.append(["oip3", f"{frequency:.6e}", f"{level:.4f}", f"{min(tones):.4f}", f"{max(products):.4f}",
                            f"{min(sides):.4f}"])
    levels_text = ", ".join(f"{level}" for level in INTERCEPT_LEVELS)
    print(table(["Frequency, GHz", "Gain at -40 dBm, dB", "Input P1dB, dBm", "Output P1dB, dBm",
                 f"OIP3 at {levels_text} dBm a tone, dBm", "IIP3, dBm"], summary))
    model_point = input_points[6.5e9]
    print()
    print(f"input P1dB at 6.5 GHz: model {model_point:.2f} dBm, transistors {transistor:.2f} dBm "
          f"(signoff sim {MAIN} p1db --corner tt), model minus transistors {model_point - transistor:+.2f} dB",
          flush=True)
    records.append(["transistor_ip1db", f"{6.5e9:.6e}", f"{transistor:.4f}", "", "", ""])
    write_csv("compression", ["kind", "frequency_hz", "input_dbm", "output_dbm", "im3_dbm", "oip3_dbm"], records)


def dice_of(runs, corner):
    """Sample runs of one corner by sample number."""
    samples = {int(name.rsplit("_", 1)[1]): figures for name, figures in runs.items()
               if name.startswith(f"{corner}_sample_")}
    if sorted(samples) != list(range(1, SAMPLES + 1)):
        raise RecordError(f"expected samples 1 to {SAMPLES} at {corner}, got {', '.join(runs)}")
    return samples


def statistics_row(label, values, typical):
    return [label, f"{statistics.mean(values):.2f}", f"{statistics.stdev(values):.3f}", f"{min(values):.2f}",
            f"{max(values):.2f}", f"{min(values) - typical:+.2f} to {max(values) - typical:+.2f}"]


def dice():
    print(f"gain at 6.5 GHz of {SAMPLES * len(DICE_CORNERS)} dice, before and after trim", flush=True)

    # check the study corners against the sign-off configuration
    signoff_corners = corners_of(MAIN)
    if list(signoff_corners) != DICE_CORNERS:
        raise RecordError(f"the sign-off corners are {', '.join(signoff_corners)}, not {', '.join(DICE_CORNERS)}")
    check_corners(DICE, [MAIN])

    # typical die at tt, then both benches on the samples, one corner at a time
    typical_before = figure(only(simulate(DICE, "model_code8", "tt")), "s21_6g5_db", "model_code8 at tt")
    dies = {}
    for corner in DICE_CORNERS:
        options = ["--samples", str(SAMPLES), "-j", CORES]
        runs = simulate(MAIN, "model", corner, options)
        after = dice_of(runs, corner)
        if corner == "tt":
            typical_after = figure(runs.get("tt", {}), "s21_6g5_db", "model at tt")
        before = dice_of(simulate(DICE, "model_code8", corner, options), corner)
        for sample in range(1, SAMPLES + 1):
            where = f"{corner} sample {sample}"
            if figure(before[sample], "trim_code", f"model_code8 {where}") != 8:
                raise RecordError(f"model_code8 {where} ran at code {before[sample]['trim_code']:g}")
            dies[corner, sample] = (figure(before[sample], "s21_6g5_db", f"model_code8 {where}"),
                                    figure(after[sample], "trim_code", f"model {where}"),
                                    figure(after[sample], "s21_6g5_db", f"model {where}"),
                                    figure(after[sample], "gain_error_db", f"model {where}"))
        print(f"{corner}: {SAMPLES} dice done", flush=True)

    # check the draw on the dice that the procedure left at code 8
    same = [(key, values) for key, values in dies.items() if values[1] == 8]
    if not same:
        raise RecordError("no die was left at code 8, so the draw of the two benches cannot be compared")
    worst = max(abs(values[0] - values[2]) for _, values in same)
    if worst > SAME_DRAW_DB:
        raise RecordError(f"dice at code 8 differ by up to {worst:.4f} dB between the benches: "
                          "the mismatch draw is not the same")
    print(f"same draw: {len(same)} dice picked code 8, and their gains agree within {worst:.4f} dB", flush=True)

    # tabulate per corner and in all
    print()
    print(f"Figures from the Verilog-A model with its parameters from the extracted blocks of each die, "
          f"{SAMPLES} mismatch samples with fixed seeds at each of {', '.join(DICE_CORNERS)}, at code 8 "
          f"(signoff sim {DICE} model_code8) and at the code that the procedure picks for the die "
          f"(signoff sim {MAIN} model).")
    rows = []
    for corner in DICE_CORNERS + ["all"]:
        chosen = [values for (where, _), values in dies.items() if corner in (where, "all")]
        rows.append(statistics_row(f"{corner}, code 8", [values[0] for values in chosen], typical_before))
        rows.append(statistics_row(f"{corner}, picked code", [values[2] for values in chosen], typical_after))
    print()
    print(table(["Dice", "Mean, dB", "Sigma, dB", "Least, dB", "Greatest, dB", "About tt typical, dB"], rows))
    print()
    codes = sorted({int(values[1]) for values in dies.values()})
    fall, rise = gain_band()
    outside = [sum(not typical - fall <= values[index] <= typical + rise for values in dies.values())
               for index, typical in ((0, typical_before), (2, typical_after))]
    error_key, error_values = max(dies.items(), key=lambda item: item[1][3])
    print(f"typical gain at tt: {typical_before:.2f} dB at code 8, {typical_after:.2f} dB at the picked code")
    print(f"picked codes: {', '.join(str(code) for code in codes)}")
    print(f"dice outside -{fall:g} to +{rise:g} dB about tt typical: {outside[0]} at code 8, "
          f"{outside[1]} at the picked code")
    print(f"greatest gain_error_db against the transistors: {error_values[3]:.4f} dB "
          f"({error_key[0]} sample {error_key[1]})", flush=True)

    records = [["typical", "tt", 0, f"{typical_before:.4f}", "", f"{typical_after:.4f}", ""]]
    records += [["die", corner, sample, f"{before:.4f}", f"{code:.0f}", f"{after:.4f}", f"{error:.4f}"]
                for (corner, sample), (before, code, after, error) in dies.items()]
    write_csv("dice", ["group", "corner", "sample", "gain_code8_db", "trim_code", "gain_trimmed_db",
                       "gain_error_db"], records)


def main():
    run_records({"compression": compression, "dice": dice}, (BenchError, MeasurementError))


if __name__ == "__main__":
    main()
