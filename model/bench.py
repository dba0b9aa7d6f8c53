"""Model bench: block runs, model parameters and the model against the transistors."""

import glob
import os
import re
import subprocess
import sys

from measure import rf
from measure.noise import noise_figures
from measure.results import MeasurementError, read_table, report
from measure.sparams import differential_network
from measure.sweep import picked_code
from model import parameters as extraction

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "unawideband.osdi")
KIT_OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
NODES = ["rfin", "ap", "an", "sp", "sn", "xp", "xn", "gp", "gn", "yp", "yn", "rp", "rn",
         "vb1", "vcas", "vb3", "vdd3", "vdd_die", "vss_die", "gsp", "gsn", "msp", "msn",
         "dp", "dn", "vb4", "out", "ref"]
RUN_LIMIT = 1800
TRIM_INCLUDE = ".include $ROOT/benches/trim.inc\n"
FAILURE = re.compile(r"^\s*(error|fatal)|.*\b(aborted|singular matrix|timestep too small)", re.IGNORECASE)


class BenchError(Exception):
    """A block or model run failed."""


def environment():
    """Paths that signoff gives a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def render(text, tokens):
    """Deck text with the signoff paths filled in and project includes that name them inlined.

    ngspice expands no $ROOT of its own, so an included project file that
    uses it in control lines (the trim sweep) is copied in with it replaced.
    """
    for token, value in tokens.items():
        text = text.replace("$" + token, value)
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and match.group(1).startswith(ROOT) and os.path.isfile(match.group(1)):
            with open(match.group(1)) as handle:
                included = handle.read()
            if "$ROOT" in included:
                lines.append(render(included, tokens))
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_spiceinit(folder, with_model):
    """ngspice start-up file of a run folder: the kit's devices, and the model where it runs."""
    osdi_folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                               "ngspice", "osdi")
    files = [os.path.join(osdi_folder, name) for name in KIT_OSDI]
    if with_model:
        files.append(OSDI)
    for path in files:
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in files]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(folder, deck, limit=RUN_LIMIT):
    """Run one deck in batch in its folder, keep its log beside it, and refuse a failed run."""
    name = os.path.splitext(deck)[0]
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{os.path.join(folder, deck)} ran past {limit} s") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if FAILURE.match(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{os.path.join(folder, deck)} failed (exit {result.returncode}): "
                         + "; ".join(errors[:5]))


def simulate(name, paths, outputs, with_model=False, untrimmed=False):
    """Run one deck of benches/model in its own folder and check that it wrote its outputs.

    An untrimmed run drops the trim sweep, so the deck stays at its own code 8.
    """
    folder = os.path.join(paths["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    for stale in glob.glob(os.path.join(folder, "*.dat")) + glob.glob(os.path.join(folder, "*.raw")):
        os.remove(stale)
    tokens = {"SIGNOFF_HEADER": paths["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": paths["SIGNOFF_NETLIST"],
              "SIGNOFF_DIR": paths["SIGNOFF_DIR"], "ROOT": ROOT}
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        text = handle.read()
    if untrimmed:
        if TRIM_INCLUDE not in text:
            raise BenchError(f"{name} has no trim sweep to drop")
        text = text.replace(TRIM_INCLUDE, "")
    deck = render(text, tokens)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    write_spiceinit(folder, with_model)

    print(f"running {name}", flush=True)
    run_deck(folder, f"{name}.sp")
    missing = [output for output in outputs if not os.path.isfile(os.path.join(folder, output))]
    if missing:
        raise BenchError(f"{name} wrote no {', '.join(missing)}")
    return folder


def write_operating_point(folder, paths):
    """Node voltages of the biased amplifier as parameters of the block fixtures."""
    _, vectors = read_table(os.path.join(folder, "nodes.dat"), NODES)
    lines = [f".param {name} = {float(vectors[name][0]):.9e}" for name in NODES]
    with open(os.path.join(paths["SIGNOFF_DIR"], "operating_point.inc"), "w") as handle:
        handle.write("* node voltages of the amplifier at the picked code\n" + "\n".join(lines) + "\n")


def write_model_parameters(values, paths):
    """Model card of the Verilog-A model with the extracted parameters."""
    fields = " ".join(f"{name}={value:.6e}" for name, value in sorted(values.items()))
    with open(os.path.join(paths["SIGNOFF_DIR"], "model_parameters.inc"), "w") as handle:
        handle.write(f".model lna_model unawideband {fields}\n")


def band(folder, name):
    """Frequencies, S21 and Sdd11 in dB of a three-port run, differential to single-ended."""
    freq, two_port = differential_network(os.path.join(folder, name))
    return freq, rf.db20(two_port[:, 1, 0]), rf.db20(two_port[:, 0, 0])


def write_band(path, model, transistors):
    """Model and transistor curves side by side, for the model's records."""
    if len(model[0]) != len(transistors[0]) or abs(model[0] - transistors[0]).max() > 1.0:
        raise BenchError("the model and transistor runs use different frequencies")
    with open(path, "w") as handle:
        handle.write("frequency_ghz,model_s21_db,transistor_s21_db,model_sdd11_db,transistor_sdd11_db\n")
        for index, freq in enumerate(model[0]):
            handle.write(f"{freq / 1e9:.3f},{model[1][index]:.3f},{transistors[1][index]:.3f},"
                         f"{model[2][index]:.3f},{transistors[2][index]:.3f}\n")


def main(arguments):
    paths = environment()
    if not os.path.isfile(OSDI):
        raise BenchError(f"{OSDI} is missing; run make model")
    if arguments not in ([], ["--untrimmed"]):
        raise BenchError(f"unknown arguments {' '.join(arguments)}; the only one is --untrimmed")
    untrimmed = arguments == ["--untrimmed"]

    # biased amplifier at the picked code, or at code 8 untrimmed, then the blocks at that point
    if untrimmed:
        blocks = simulate("operating_point", paths, ["nodes.dat", "devices.dat"], untrimmed=True)
        code = 8
    else:
        blocks = simulate("operating_point", paths, ["nodes.dat", "devices.dat", "picked.raw"])
        code = picked_code(os.path.join(blocks, "picked.raw"))
    write_operating_point(blocks, paths)
    for fixture, count in extraction.FIXTURE_NODES.items():
        folder = simulate(fixture, paths, [f"{fixture}_{node}.dat" for node in range(1, count + 1)])
        for path in glob.glob(os.path.join(folder, "*.dat")):
            os.replace(path, os.path.join(blocks, os.path.basename(path)))

    # model parameters, then the model
    values = extraction.all_parameters(blocks)
    for name, value in sorted(values.items()):
        print(f"parameter {name} {value:.6g}", flush=True)
    write_model_parameters(values, paths)
    model = simulate("model", paths, ["model_sparams.dat", "model_noise.dat", "model_gain.dat"],
                     with_model=True)
    model_band = band(model, "model_sparams.dat")
    model_s21 = rf.at_frequency(model_band[0], model_band[1], extraction.F0)
    model_sdd11 = rf.at_frequency(model_band[0], model_band[2], extraction.F0)
    noise = noise_figures(os.path.join(model, "model_noise.dat"), os.path.join(model, "model_gain.dat"))
    report("trim_code", code)
    report("s21_6g5_db", model_s21)
    report("sdd11_6g5_db", model_sdd11)
    report("nf_6g5_db", noise["nf_6g5_db"])
    if untrimmed:
        return

    # transistors at their own picked code
    amplifier = simulate("amplifier", paths, ["amplifier.dat", "picked.raw"])
    amplifier_code = picked_code(os.path.join(amplifier, "picked.raw"))
    if amplifier_code != code:
        raise BenchError(f"the block run picked code {code} and the transistor run {amplifier_code}")

    transistor_band = band(amplifier, "amplifier.dat")
    write_band(os.path.join(paths["SIGNOFF_DIR"], "band.csv"), model_band, transistor_band)
    transistor_s21 = rf.at_frequency(transistor_band[0], transistor_band[1], extraction.F0)
    report("transistor_s21_6g5_db", transistor_s21)
    report("gain_error_db", abs(model_s21 - transistor_s21))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasurementError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
