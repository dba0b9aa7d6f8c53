"""Run the design studies and print their results."""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
STUDY = os.path.join(ROOT, "benches", "study")
sys.path.insert(0, ROOT)
from measure.sparams import sparameter_figures  # noqa: E402
from measure.startup import window_traces  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
TYPICAL = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]
MISMATCH = [".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch",
            ".lib cornerCAP.lib cap_typ_mismatch"]
SAMPLES = 10
TIME_LIMIT = 600

# driver MIM groups and the area factor of each capacitor corner
CAP_CORNERS = {"cap_wcs": 1.1, "cap_bcs": 0.9}
DRIVER_GROUPS = {
    "C4 coupling": ["xc4p", "xc4n"],
    "VB4 decoupling": ["xcdec"],
}

# the four signoff corners, for the stability study
SLOW = [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs"]
FAST = [".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_bcs"]
CORNERS = {
    "tt": (TYPICAL, 27, 1.2),
    "slow_cold": (SLOW, -40, 1.08),
    "slow_hot": (SLOW, 85, 1.08),
    "fast_cold": (FAST, -40, 1.32),
}
SOURCE_CASES = {0: "25 ohm", 1: "shorted", 2: "open"}
KICK_TIME = 20e-9


class StudyError(Exception):
    """A study deck or its script did not run to the end."""


def prepare(folder, libraries, params=(), temperature=27, supply=1.2):
    """Fresh run folder with the kit's ngspice set-up and a corner file."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), folder)
    lines = list(libraries) + [f".temp {temperature}", f".param vdd = {supply}"] + list(params)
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


def deck(name, folder, libraries=TYPICAL, params=(), temperature=27, supply=1.2):
    prepare(folder, libraries, params, temperature, supply)
    return run(["ngspice", "-b", os.path.join(STUDY, f"{name}.sp")], folder, "ngspice.log")


def scaled_driver(folder, instances, factor):
    """Copy lna_driver.sp into a run folder with the named capacitors' area scaled by factor."""
    side = math.sqrt(factor)
    found = set()
    lines = []
    with open(os.path.join(ROOT, "circuits", "lna_driver.sp")) as handle:
        for line in handle:
            name = line.split()[0].lower() if line.strip() else ""
            if name in instances and "cap_cmim" in line:
                found.add(name)
                line = re.sub(r"\b([wl])=([0-9.]+)u",
                              lambda match: f"{match.group(1)}={float(match.group(2)) * side:.6g}u", line)
            lines.append(line)
    missing = set(instances) - found
    if missing:
        raise StudyError(f"lna_driver.sp has no cap_cmim named {', '.join(sorted(missing))}")
    with open(os.path.join(folder, "scaled_driver.sp"), "w") as handle:
        handle.writelines(lines)


def driver_gain(folder, libraries, instances=(), factor=1.0):
    """S21 at 6.5 GHz of the amplifier with one driver group scaled."""
    prepare(folder, libraries)
    scaled_driver(folder, instances, factor)
    run(["ngspice", "-b", os.path.join(STUDY, "driver_mim.sp")], folder, "ngspice.log")
    return sparameter_figures(os.path.join(folder, "sparams.dat"))["s21_6g5_db"]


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


def study_driver_mim(build):
    print("S21 at 6.5 GHz with the MIM of one driver group moved by +10% and -10%", flush=True)
    base = driver_gain(os.path.join(build, "driver_mim", "typical"), TYPICAL)
    print(f"{'group':18s} {'+10% dB':>8s} {'-10% dB':>8s}")
    groups = dict(DRIVER_GROUPS)
    groups["every driver MIM"] = [name for names in DRIVER_GROUPS.values() for name in names]
    for group, instances in groups.items():
        moves = []
        for corner, factor in CAP_CORNERS.items():
            folder = os.path.join(build, "driver_mim", f"{group.replace(' ', '_')}_{corner}")
            gain = driver_gain(folder, TYPICAL, instances, factor)
            moves.append(gain - base)
        print(f"{group:18s} {moves[0]:+8.3f} {moves[1]:+8.3f}", flush=True)
    moves = []
    for corner in CAP_CORNERS:
        libraries = [line.replace("cap_typ", corner) for line in TYPICAL]
        gain = driver_gain(os.path.join(build, "driver_mim", f"amplifier_{corner}"), libraries)
        moves.append(gain - base)
    print(f"{'whole MIM corner':18s} {moves[0]:+8.3f} {moves[1]:+8.3f}")
    print(f"typical S21 at 6.5 GHz {base:.2f} dB")


def study_driver_stability(build):
    print("deviation at RFOUT and node Y 2 to 5 ns after a kick, and the ripple row's 120 to 150 ns", flush=True)
    print(f"{'corner':10s} {'kick':7s} " + " ".join(f"{name + ' uV, mV':>16s}" for name in SOURCE_CASES.values()))
    for corner, (libraries, temperature, supply) in CORNERS.items():
        for odd, kick in ((0, "supply"), (1, "odd")):
            cells = []
            for source in SOURCE_CASES:
                folder = os.path.join(build, "driver_stability", f"{corner}_{kick}_{source}")
                deck("driver_cmstab", folder, libraries, [f".param source_cm = {source}", f".param odd = {odd}"],
                     temperature, supply)
                output = run([sys.executable, "-m", "measure.cmstab", folder], folder, "post.log")
                values = [float(line.split("=")[1]) for line in output.splitlines()
                          if line.startswith("ripple_cm_mv")]
                if len(values) != 1:
                    raise StudyError(f"{folder}: no ripple_cm_mv in the post output")
                time, traces, _ = window_traces(os.path.join(folder, "window.dat"))
                early = (time >= KICK_TIME + 2e-9) & (time <= KICK_TIME + 5e-9)
                ring = max(float(np.max(np.abs(trace[early] - np.mean(trace[early])))) for trace in traces)
                cells.append(f"{1e6 * ring:8.2f}, {values[0]:.3f}")
            print(f"{corner:10s} {kick:7s} " + " ".join(f"{cell:>16s}" for cell in cells), flush=True)


def main():
    build = os.path.join(ROOT, "build", "study")
    studies = [study_operating_point, study_gmid, study_cancellation, study_rezin, study_supply_filter,
               study_trim_range, study_driver_mim, study_driver_stability]

    # run only the studies named on the command line, if any
    chosen = [f"study_{name}" for name in sys.argv[1:]]
    unknown = set(chosen) - {study.__name__ for study in studies}
    if unknown:
        print(f"no such study: {', '.join(sorted(name[len('study_'):] for name in unknown))}")
        sys.exit(2)
    if chosen:
        studies = [study for study in studies if study.__name__ in chosen]

    failed = []
    for study in studies:
        try:
            study(build)
        except (StudyError, subprocess.TimeoutExpired) as error:
            print(f"study failed: {error}", flush=True)
            failed.append(study.__name__)
        print(flush=True)
    if failed:
        print(f"{len(failed)} studies failed: {', '.join(failed)}")
        sys.exit(1)
    print("every study ran")


if __name__ == "__main__":
    main()
