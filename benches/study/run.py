"""Run the design studies, most at the typical corner, and print their results."""

import os
import shutil
import subprocess
import sys

from bias_study import BiasStudyError, study_bias_restart, study_bias_sweep, study_bias_trim

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
STUDY = os.path.join(ROOT, "benches", "study")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
TYPICAL = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]
MISMATCH = [".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch",
            ".lib cornerCAP.lib cap_typ_mismatch"]
SAMPLES = 10
TIME_LIMIT = 600


class StudyError(Exception):
    """A study deck or its script did not run to the end."""


def prepare(folder, libraries, params=()):
    """Fresh run folder with the kit's ngspice set-up and a corner file."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), folder)
    lines = list(libraries) + [".temp 27", ".param vdd = 1.2"] + list(params)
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


def deck(name, folder, libraries=TYPICAL, params=()):
    prepare(folder, libraries, params)
    return run(["ngspice", "-b", os.path.join(STUDY, f"{name}.sp")], folder, "ngspice.log")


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
    print("noise figure with and without the M3 cancellation path", flush=True)
    folder = os.path.join(build, "cancellation")
    deck("cancellation", folder)
    print(run([sys.executable, os.path.join(STUDY, "cancellation.py"), folder], folder, "post.log"))


def study_rezin(build):
    print("input conductance of node A against the first-order formula", flush=True)
    folder = os.path.join(build, "rezin")
    deck("rezin", folder)
    print(run([sys.executable, os.path.join(STUDY, "rezin.py"), folder], folder, "post.log"))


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
    studies = [study_operating_point, study_gmid, study_cancellation, study_rezin, study_supply_filter, study_trim_range,
               study_bias_sweep, study_bias_trim, study_bias_restart]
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
