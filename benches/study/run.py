"""Run the design studies and print their results."""

import math
import os
import shutil
import subprocess
import sys

import stage1_variants
from bias_study import BiasStudyError, study_bias_restart, study_bias_sweep

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from measure.results import MeasurementError  # noqa: E402
from measure.sparams import sparameter_figures  # noqa: E402

STUDY = os.path.join(ROOT, "benches", "study")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
TYPICAL = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]
MISMATCH = [".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch",
            ".lib cornerCAP.lib cap_typ_mismatch"]
SAMPLES = 10
TIME_LIMIT = 600
BLOCKS = ["lna_stage1", "lna_driver", "lna_bias", "lna_trim"]
MIM_BLOCKS = ["lna_stage1", "lna_driver"]
M3_SIZES = [(5, 2), (20, 4), (40, 8), (60, 12)]
CB_PER_UM = 2e-15


class StudyError(Exception):
    """A study deck or its script did not run to the end."""


def prepare(folder, libraries, params=(), temp=27, vdd=1.2):
    """Fresh run folder with the kit's ngspice set-up and a corner file."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), folder)
    lines = list(libraries) + [f".temp {temp}", f".param vdd = {vdd}"] + list(params)
    with open(os.path.join(folder, "corner.inc"), "w") as handle:
        handle.write("* corner of a study run\n" + "\n".join(lines) + "\n")


def run(command, folder, log):
    """Run one command in a folder, keep its output in a log, and fail on any error."""
    environment = dict(os.environ, ROOT=ROOT, PDK="ihp-sg13g2", PYTHONPATH=ROOT)
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=TIME_LIMIT)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"{' '.join(command)} exited with {result.returncode}, see {folder}/{log}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error") or "simulation(s) aborted" in line:
            raise StudyError(f"{' '.join(command)} reported '{line.strip()}', see {folder}/{log}")
    return result.stdout


def deck(name, folder, libraries=TYPICAL, params=(), temp=27, vdd=1.2):
    prepare(folder, libraries, params, temp, vdd)
    return run(["ngspice", "-b", os.path.join(STUDY, f"{name}.sp")], folder, "ngspice.log")


def variant_deck(name, folder, copies=None, libraries=TYPICAL, params=()):
    """Run a deck that includes blocks.inc, with some block files replaced by copies."""
    prepare(folder, libraries, params)
    copies = copies or {}
    lines = ["* blocks of a study run"]
    for block in BLOCKS:
        if block in copies:
            path = os.path.join(folder, f"{block}.sp")
            with open(path, "w") as handle:
                handle.write(copies[block])
        else:
            path = os.path.join(ROOT, "circuits", f"{block}.sp")
        lines.append(f".include {path}")
    has_m3 = "xm3p" in copies.get("lna_stage1", block_text("lna_stage1"))
    lines.append(f".param has_m3 = {int(has_m3)}")
    with open(os.path.join(folder, "blocks.inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return run(["ngspice", "-b", os.path.join(STUDY, f"{name}.sp")], folder, "ngspice.log")


def block_text(block):
    with open(os.path.join(ROOT, "circuits", f"{block}.sp")) as handle:
        return handle.read()


def table_lines(output):
    """Lines that ngspice echoed, without its own chatter."""
    keep = []
    for line in output.splitlines():
        if not line.strip() or line.startswith((" Reference value", "Doing analysis", "Note:",
                                                 "Circuit:", "No. of Data", "Using ")):
            continue
        if line[0].isdigit() or line.split()[0] in ("vgs_v", "code", "supply_v", "device", "supply_ma"):
            keep.append(line)
    return keep


def study_operating_point(build):
    print("operating point of one half and of the supply", flush=True)
    print("\n".join(table_lines(deck("operating_point", os.path.join(build, "operating_point")))))


def study_gmid(build):
    print("gm/Id of sg13_lv_nmos, L = 0.13 um, VDS = 0.6 V", flush=True)
    print("\n".join(table_lines(deck("gmid", os.path.join(build, "gmid")))))


def study_cancellation(build):
    print("noise figure with M3 at several sizes and with M3 removed", flush=True)
    folder = os.path.join(build, "cancellation")
    shutil.rmtree(folder, ignore_errors=True)
    stage1 = block_text("lna_stage1")
    third = {"xm3p", "xm3n"}
    cases = {"built": stage1}
    for width, fingers in M3_SIZES:
        copy = stage1_variants.resized_mos(stage1, third, width, fingers)
        copy = stage1_variants.resized_capacitors(copy, {"xcbp", "xcbn"}, CB_PER_UM * width)
        cases[f"m3_{width:02d}um"] = copy
    widest = cases[f"m3_{M3_SIZES[-1][0]:02d}um"]
    for feed, nodes in (("pad", ("rfin_p", "rfin_n")), ("source", ("sp", "sn"))):
        copy = stage1_variants.reconnected(widest, "xcbp", "ap", nodes[0])
        cases[f"m3_{M3_SIZES[-1][0]:02d}um_{feed}"] = stage1_variants.reconnected(copy, "xcbn", "an", nodes[1])
    cases["removed"] = stage1_variants.without(stage1, third | {"xcbp", "xcbn", "xrb3p", "xrb3n"})
    for case, text in cases.items():
        print(f"  {case}", flush=True)
        variant_deck("cancellation", os.path.join(folder, case), {"lna_stage1": text})
    print(run([sys.executable, os.path.join(STUDY, "cancellation.py"), folder], folder, "post.log"))


def study_rezin(build):
    print("input conductance of node A against the first-order formula", flush=True)
    folder = os.path.join(build, "rezin")
    deck("rezin", folder)
    print(run([sys.executable, os.path.join(STUDY, "rezin.py"), folder], folder, "post.log"))


def study_mim_groups(build):
    print("S21 at 6.5 GHz with one MIM group moved by the capacitor corner alone", flush=True)
    folder = os.path.join(build, "mim_groups")
    shutil.rmtree(folder, ignore_errors=True)
    corners = {}
    for corner in ("typ", "wcs", "bcs"):
        libraries = TYPICAL[:2] + [f".lib cornerCAP.lib cap_{corner}"]
        corners[corner] = mim_gain(os.path.join(folder, f"cap_{corner}"), libraries=libraries)
    nominal = corners["typ"]
    print(f"typical {nominal:.2f} dB, whole corner wcs {corners['wcs'] - nominal:+.3f} dB,"
          f" bcs {corners['bcs'] - nominal:+.3f} dB")
    print("block       group     instances                      area_+10%  area_-10%")
    total = [0.0, 0.0]
    for block in MIM_BLOCKS:
        text = block_text(block)
        for group, names in stage1_variants.mim_groups(text).items():
            moved = []
            for sign, factor in (("up", math.sqrt(1.1)), ("down", math.sqrt(0.9))):
                copy = stage1_variants.scaled_capacitors(text, set(names), factor)
                moved.append(mim_gain(os.path.join(folder, f"{block}_{group}_{sign}"), {block: copy}) - nominal)
            total = [total[0] + moved[0], total[1] + moved[1]]
            print(f"{block:11s} {group:9s} {','.join(names):30s} {moved[0]:+9.3f}  {moved[1]:+9.3f}", flush=True)
    print(f"sum of the groups                                     {total[0]:+9.3f}  {total[1]:+9.3f}")


def mim_gain(folder, copies=None, libraries=TYPICAL):
    variant_deck("stage1_mim", folder, copies, libraries)
    try:
        return sparameter_figures(os.path.join(folder, "sparams.dat"))["s21_6g5_db"]
    except MeasurementError as error:
        raise StudyError(str(error)) from None


def study_supply_filter(build):
    print(f"supply rejection over {SAMPLES} mismatch samples, VDD3 filtered and tied to VDD", flush=True)
    for case, tie in (("filtered", "1e9"), ("tied", "1e-3")):
        least = []
        for seed in range(1, SAMPLES + 1):
            folder = os.path.join(build, "supply_filter", f"{case}_{seed}")
            deck("supply_filter", folder, MISMATCH, [f".param tie = {tie}", f".option seed={seed}"])
            output = run([sys.executable, "-m", "measure.psrr", folder], folder, "post.log")
            values = [float(line.split("=")[1]) for line in output.splitlines()
                      if line.startswith("psrr_min_db")]
            if len(values) != 1:
                raise StudyError(f"{folder}: no psrr_min_db in the post output")
            least.append(values[0])
        print(f"{case:9s} least {min(least):6.2f} dB, greatest {max(least):6.2f} dB")


def study_trim_range(build):
    print("trim DAC codes and the IREP replica", flush=True)
    print("\n".join(table_lines(deck("trim_range", os.path.join(build, "trim_range")))))


def main():
    build = os.path.join(ROOT, "build", "study")
    studies = [study_operating_point, study_gmid, study_cancellation, study_rezin, study_mim_groups,
               study_supply_filter, study_trim_range, study_bias_sweep, study_bias_restart]
    chosen = sys.argv[1:]
    unknown = [name for name in chosen if f"study_{name}" not in [study.__name__ for study in studies]]
    if unknown:
        print(f"no such study: {', '.join(unknown)}")
        sys.exit(2)
    if chosen:
        studies = [study for study in studies if study.__name__[len("study_"):] in chosen]
    failed = []
    for study in studies:
        try:
            study(build)
        except (StudyError, BiasStudyError, subprocess.TimeoutExpired) as error:
            print(f"study failed: {error}", flush=True)
            failed.append(study.__name__)
        print(flush=True)
    if failed:
        print(f"{len(failed)} studies failed: {', '.join(failed)}")
        sys.exit(1)
    print("every study ran")


if __name__ == "__main__":
    main()
