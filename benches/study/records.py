"""Recorded runs of the amplifier outside CI: gain terms, crossings, mismatch and gain spread."""

import csv
import glob
import os
import re
import statistics
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
MAIN = "signoff/unawideband.toml"
TERMS = "benches/study/terms.toml"
CROSSINGS = "benches/study/crossings.toml"
SPREAD = "benches/study/spread.toml"
LIMITS = "signoff/unawideband.limits.toml"
CROSSING_CORNERS = ["ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot", "ff_low_hot"]
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class RecordError(Exception):
    """A run of the record gave no figures."""


def figures_of(folder):
    """Figures that the deck and its post script, or a command bench, printed in one run folder."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def simulate(config, bench, corner, options=()):
    """Run one bench at one corner with signoff sim and return {run name: figures}."""
    command = ["signoff", "sim", config, bench, "--corner", corner, *options]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    name = os.path.splitext(os.path.basename(config))[0]
    pattern = os.path.join(ROOT, "build", "signoff", f"{name}.sim.{bench}", "spec", bench, "*")
    runs = {os.path.basename(folder): figures_of(folder) for folder in sorted(glob.glob(pattern))}
    if not runs or not all(runs.values()):
        raise RecordError(f"{' '.join(command)} left a run with no figures")
    return runs


def only(runs):
    if len(runs) != 1:
        raise RecordError(f"expected one run, got {', '.join(runs)}")
    return next(iter(runs.values()))


def table(header, rows):
    """reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def decomposition():
    print("gain at 6.5 GHz with one term moved at a time, at code 8 and at the picked code", flush=True)
    cases = [("supply", "tt", ["--at", "vdd=1.08,1.32"]), ("temperature", "tt", ["--at", "temp=-40,85"])]
    cases += [("MOS", corner, []) for corner in ("mos_ss", "mos_ff")]
    cases += [("rppd", corner, []) for corner in ("res_wcs", "res_bcs")]
    cases += [("MIM", corner, []) for corner in ("cap_wcs", "cap_bcs")]
    before_typical = only(simulate(TERMS, "gain_code", "tt"))["s21_6g5_db"]
    after_typical = only(simulate(TERMS, "sparams", "tt"))["s21_6g5_db"]
    rows = [["typical", "tt, 1.2 V, 27 C", f"{before_typical:.2f} dB", f"{after_typical:.2f} dB", "8"]]
    for term, corner, options in cases:
        before = simulate(TERMS, "gain_code", corner, options)
        after = simulate(TERMS, "sparams", corner, options)
        for where in sorted(before):
            moved = after[where]
            rows.append([term, where.replace("_", " "),
                         f"{before[where]['s21_6g5_db'] - before_typical:+.2f} dB",
                         f"{moved['s21_6g5_db'] - after_typical:+.2f} dB",
                         f"{moved['trim_code']:.0f}"])
    print(table(["Term", "Run", "Code 8", "Picked code", "Code"], rows))


def crossings():
    print("shortest bench of each block at the crossings, at the picked code", flush=True)
    rows = []
    for corner in CROSSING_CORNERS:
        sparams = only(simulate(CROSSINGS, "sparams", corner))
        noise = only(simulate(CROSSINGS, "noise", corner))
        startup = simulate(CROSSINGS, "startup", corner)
        settle = [run.get("settle_us") for run in startup.values()]
        rows.append([corner, f"{sparams['trim_code']:.0f}", f"{sparams['s21_min_db']:.2f}",
                     f"{sparams['s21_6g5_db']:.2f}", f"{sparams['sdd11_max_db']:.2f}",
                     f"{noise['nf_max_db']:.2f}", f"{sparams['headroom_mv']:.1f}",
                     f"{sparams['b1f_min']:.3f}",
                     ", ".join("none" if value is None else f"{value:.2f}" for value in settle)])
    print(table(["Crossing", "Code", "S21 least, dB", "S21 at 6.5 GHz, dB", "Sdd11 greatest, dB",
                 "NF greatest, dB", "Headroom, mV", "B1f least", "Settle, us"], rows))

    # keep the figures for the datasheet's table
    write_csv("crossings", ["crossing", "trim_code", "s21_min_db", "s21_6g5_db", "sdd11_max_db",
                            "nf_max_db", "headroom_mv", "b1f_min", "settle_us"],
              [row[:8] + [row[8].replace(", ", " ")] for row in rows])


def mismatch():
    print("10 mismatch samples at tt, each trimmed on its own draw", flush=True)
    runs = simulate(MAIN, "sparams", "tt", ["--samples", "10"])
    samples = {name: figures for name, figures in runs.items() if "_sample_" in name}
    if len(samples) != 10:
        raise RecordError(f"expected 10 samples, got {len(samples)}")
    rows = []
    for name, label in (("s21_6g5_db", "S21 at 6.5 GHz, dB"), ("sdd11_max_db", "Sdd11 greatest, dB"),
                        ("k_min", "Rollett K least"), ("b1f_min", "B1f least"), ("trim_code", "Trim code")):
        values = [figures[name] for figures in samples.values()]
        rows.append([label, f"{min(values):.3f}", f"{max(values):.3f}", f"{statistics.stdev(values):.3f}"])
    ratio = [figures["m1_ma"] * 1e3 / figures["irep_ua"] for figures in samples.values()]
    rows.append(["M1 current over IREP", f"{min(ratio):.2f}", f"{max(ratio):.2f}",
                 f"{100 * statistics.stdev(ratio) / statistics.mean(ratio):.2f} %"])
    print(table(["Figure", "Least", "Greatest", "Sigma"], rows))


def write_csv(name, header, rows):
    """Write a record's figures to build/records/NAME.csv."""
    folder = os.path.join(ROOT, "build", "records")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote build/records/{name}.csv", flush=True)


def check_corners(study, sources):
    """Refuse a study configuration whose copies of the sources' corners differ from them."""
    study_corners = corners_of(study)
    for source in sources:
        for name, corner in corners_of(source).items():
            if study_corners.get(name) != corner:
                raise RecordError(f"corner {name} of {study} differs from that of {source}")


def gain_band():
    """Allowed fall and rise of the gain at 6.5 GHz about its typical value, from the goals."""
    with open(os.path.join(ROOT, LIMITS), "rb") as handle:
        goals = {goal["figure"]: goal["max"] for goal in tomllib.load(handle).get("goal", [])}
    return goals["gain_6g5_fall_db"], goals["gain_6g5_rise_db"]


def corners_of(config):
    """Corners of a configuration and of the files that it includes, by name, in their order."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    corners = {}
    for path in [included] if isinstance(included, str) else included:
        corners.update(corners_of(path))
    corners.update((corner["name"], corner) for corner in data.get("corner", []))
    return corners


def figure(figures, name, where):
    if name not in figures:
        raise RecordError(f"{where} printed no {name}")
    return figures[name]


def spread_of(rows, typical):
    """Greatest minus least of a list of gains, and both ends about the typical gain."""
    return (f"{max(rows) - min(rows):.2f} dB "
            f"({min(rows) - typical:+.2f} to {max(rows) - typical:+.2f} dB about tt)")


def spread():
    print("gain at 6.5 GHz at code 8 and at the picked code, at the corners, crossings and samples", flush=True)

    # check the study corners against their sources
    check_corners(SPREAD, [MAIN, CROSSINGS])
    signoff_corners = corners_of(MAIN)
    crossing_corners = corners_of(CROSSINGS)

    # run both benches at every corner and crossing
    gains = {}
    for corner in dict.fromkeys([*signoff_corners, *crossing_corners]):
        before = only(simulate(SPREAD, "gain_code", corner))
        after = only(simulate(SPREAD, "sparams", corner))
        gains[corner] = (figure(before, "s21_6g5_db", f"gain_code at {corner}"),
                         figure(after, "trim_code", f"sparams at {corner}"),
                         figure(after, "s21_6g5_db", f"sparams at {corner}"))

    # run both benches on the mismatch samples at tt
    samples = {}
    before = simulate(SPREAD, "gain_code", "tt", ["--samples", "10"])
    after = simulate(SPREAD, "sparams", "tt", ["--samples", "10"])
    names = sorted((name for name in before if "_sample_" in name), key=lambda name: int(name.split("_")[-1]))
    if len(names) != 10 or sorted(name for name in after if "_sample_" in name) != sorted(names):
        raise RecordError(f"expected the same 10 samples of both benches, got {', '.join(before)} "
                          f"and {', '.join(after)}")
    for name in names:
        samples[name] = (figure(before[name], "s21_6g5_db", f"gain_code {name}"),
                         figure(after[name], "trim_code", f"sparams {name}"),
                         figure(after[name], "s21_6g5_db", f"sparams {name}"))

    # tabulate and write the CSV for the plot
    groups = [("corner", {name: gains[name] for name in signoff_corners}),
              ("crossing", {name: gains[name] for name in crossing_corners}),
              ("sample", samples)]
    rows, records = [], []
    for group, runs in groups:
        for name, (code_eight, code, trimmed) in runs.items():
            label = name.replace("_", " ") if group == "sample" else name
            if group == "crossing" and name in signoff_corners:
                label += " (also a corner)"
            rows.append([label, f"{code_eight:.2f}", f"{code:.0f}", f"{trimmed:.2f}"])
            records.append([group, name, f"{code_eight:.4f}", f"{code:.0f}", f"{trimmed:.4f}"])
    print(table(["Run", "Gain at code 8, dB", "Picked code", "Gain after trim, dB"], rows))
    print()
    typical_before, _, typical_after = gains["tt"]
    for group, runs in groups:
        values = list(runs.values())
        print(f"{group}s: spread before trim {spread_of([value[0] for value in values], typical_before)}, "
              f"after trim {spread_of([value[2] for value in values], typical_after)}")

    write_csv("spread", ["group", "run", "gain_code8_db", "trim_code", "gain_trimmed_db"], records)


def run_records(records, failures=()):
    """Run the records named on the command line, or all of them, and exit non-zero on a failure."""
    chosen = sys.argv[1:] or list(records)
    unknown = [name for name in chosen if name not in records]
    if unknown:
        print(f"unknown record {', '.join(unknown)}; choose from {', '.join(records)}")
        sys.exit(2)
    try:
        for name in chosen:
            records[name]()
            print(flush=True)
    except (RecordError, subprocess.TimeoutExpired, *failures) as error:
        print(f"record failed: {error}", flush=True)
        sys.exit(1)


def main():
    run_records({"decomposition": decomposition, "crossings": crossings, "mismatch": mismatch,
                 "spread": spread})


if __name__ == "__main__":
    main()
