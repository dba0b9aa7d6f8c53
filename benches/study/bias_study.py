"""Bias studies: supply and temperature sweeps, the trim pick at every corner, restart."""

import os
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
STUDY = os.path.join(ROOT, "benches", "study")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
TIME_LIMIT = 600

# MOS, resistor and capacitor corner, supply and temperature
CORNERS = {
    "tt": ("tt", "typ", "typ", 1.2, 27),
    "slow_cold": ("ss", "wcs", "wcs", 1.08, -40),
    "slow_hot": ("ss", "wcs", "wcs", 1.08, 85),
    "fast_cold": ("ff", "bcs", "bcs", 1.32, -40),
    "ss_bcs_cold": ("ss", "bcs", "bcs", 1.08, -40),
    "ss_bcs_hot": ("ss", "bcs", "bcs", 1.08, 85),
    "ff_wcs_cold": ("ff", "wcs", "wcs", 1.32, -40),
    "ff_wcs_hot": ("ff", "wcs", "wcs", 1.32, 85),
    "ff_low_hot": ("ff", "typ", "typ", 1.08, 85),
}
TRIM_CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "ss_bcs_cold", "ss_bcs_hot",
                "ff_wcs_cold", "ff_wcs_hot", "ff_low_hot"]
RESTART_CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]


class BiasStudyError(Exception):
    """A bias study deck did not run to the end or printed too little."""


def prepare(folder, corner, vdd=None, temp=None, params=(), cap=None):
    """Fresh run folder with the kit's ngspice set-up and the corner's libraries."""
    mos, res, corner_cap, corner_vdd, corner_temp = CORNERS[corner]
    cap = cap or corner_cap
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), folder)
    lines = [f".lib cornerMOSlv.lib mos_{mos}", f".lib cornerRES.lib res_{res}",
             f".lib cornerCAP.lib cap_{cap}",
             f".temp {corner_temp if temp is None else temp}",
             f".param vdd = {corner_vdd if vdd is None else vdd}"] + list(params)
    with open(os.path.join(folder, "corner.inc"), "w") as handle:
        handle.write(f"* {corner} for a bias study\n" + "\n".join(lines) + "\n")
    shutil.copy(os.path.join(STUDY, "amplifier.inc"), folder)


def run_deck(deck, folder):
    """Run one deck in its folder, keep the log, and fail on any ngspice error."""
    environment = dict(os.environ, ROOT=ROOT, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=TIME_LIMIT)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BiasStudyError(f"{deck} exited with {result.returncode}, see {folder}/ngspice.log")
    for line in output.splitlines():
        if line.lower().startswith("error") or "simulation(s) aborted" in line:
            raise BiasStudyError(f"{deck} reported '{line.strip()}', see {folder}/ngspice.log")
    return output


def point(folder, corner, vdd=None, temp=None, target=0.0, devices=None, cap=None):
    """IREP at every code, the picked code, headroom, currents and gain of one run."""
    prepare(folder, corner, vdd, temp, [f".param target = {target:.6e}"], cap)
    deck = os.path.join(STUDY, "bias_point.sp")
    if devices:
        # Swap the headroom list for another netlist's devices.
        with open(deck) as handle:
            text = handle.read()
        start = text.index("foreach device xbias.")
        end = text.index("\n", start)
        text = text[:start] + "foreach device " + " ".join(devices) + text[end:]
        deck = os.path.join(folder, "bias_point.sp")
        with open(deck, "w") as handle:
            handle.write(text)
    output = run_deck(deck, folder)

    result = {"readings": [], "headroom": {}}
    for line in output.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "reading" and len(words) == 3:
            result["readings"].append(float(words[2]))
        elif words[0] == "picked" and len(words) == 2:
            result["code"] = int(float(words[1]))
        elif words[0] == "headroom" and len(words) == 3:
            result["headroom"][words[1].split(".")[1]] = float(words[2])
        elif words[0] == "current" and len(words) == 5:
            result["m1_ma"], result["gm1_ms"], result["ms_ma"], result["supply_ma"] = map(float, words[1:])
        elif words[0] == "gain" and len(words) == 2:
            result["gain_db"] = float(words[1])
    if len(result["readings"]) != 16 or "code" not in result or "gain_db" not in result:
        raise BiasStudyError(f"{folder}: the bias point deck printed too little")
    return result


def netlist_devices():
    """Every MOS instance of the bias and the DAC, as paths for the headroom list."""
    devices = []
    for block, name in (("xbias", "lna_bias.sp"), ("xtrim", "lna_trim.sp")):
        with open(os.path.join(ROOT, "circuits", name)) as handle:
            for line in handle:
                words = line.split()
                if len(words) > 5 and words[0].startswith("xm") and words[5].startswith("sg13_lv_"):
                    kind = words[5].replace("sg13_lv_", "nsg13_lv_")
                    devices.append(f"{block}.{words[0]}.{kind}")
    return devices


def study_bias_sweep(build, devices=None):
    print("IREP, M1 and gain at 6.5 GHz over supply and temperature, tt, code 8", flush=True)
    print("supply_v  temp_c  irep_ua  m1_ma  gm1_ms  ms_ma  gain_db")
    for vdd, temp in ((1.08, 27), (1.2, 27), (1.32, 27), (1.2, -40), (1.2, 85)):
        folder = os.path.join(build, "bias_sweep", f"v{vdd}_t{temp}")
        result = point(folder, "tt", vdd, temp, devices=devices)
        print(f"{vdd:8.2f}  {temp:6d}  {result['readings'][8]:7.2f}  {result['m1_ma']:5.3f}  "
              f"{result['gm1_ms']:6.2f}  {result['ms_ma']:5.3f}  {result['gain_db']:7.2f}", flush=True)


def study_bias_trim(build, devices=None, cap=None):
    note = ", capacitors typical" if cap else ""
    print(f"trim pick at every corner and crossing, IREP held at 0.3 V{note}", flush=True)
    print("corner       code  irep8_vs_target  gain_db  typical_db  difference_db  least_bias_headroom")
    headroom = {}
    for corner in TRIM_CORNERS:
        _, _, _, vdd, temp = CORNERS[corner]
        typical = point(os.path.join(build, "bias_trim", f"{corner}_typical"), "tt", vdd, temp,
                        devices=devices)
        target = typical["readings"][8] * 1e-6
        picked = point(os.path.join(build, "bias_trim", corner), corner, target=target, devices=devices,
                       cap=cap)
        code = picked["code"]
        if code in (0, 15):
            print(f"{corner}: the trim picked the end code {code}")
        bias = {name: value for name, value in picked["headroom"].items()
                if name not in ("xm1p", "xm2p", "xm3p", "xmsp")}
        least = min(bias, key=bias.get)
        headroom[corner] = picked["headroom"]
        print(f"{corner:12s} {code:4d}  {picked['readings'][8] / typical['readings'][8]:15.3f}  "
              f"{picked['gain_db']:7.2f}  {typical['gain_db']:10.2f}  "
              f"{picked['gain_db'] - typical['gain_db']:+13.2f}  {least} {bias[least]:.0f} mV", flush=True)
    print("VDS - VDSAT in mV at the picked code")
    print("device     " + " ".join(f"{corner[:11]:>11s}" for corner in TRIM_CORNERS))
    for name in headroom[TRIM_CORNERS[0]]:
        print(f"{name:10s} " + " ".join(f"{headroom[corner][name]:11.0f}" for corner in TRIM_CORNERS))


def study_bias_code8(build, devices=None):
    print("headroom at code 8 at every corner and crossing, as the corner benches run", flush=True)
    headroom = {}
    for corner in TRIM_CORNERS:
        headroom[corner] = point(os.path.join(build, "bias_code8", corner), corner, devices=devices)["headroom"]
    print("device     " + " ".join(f"{corner[:11]:>11s}" for corner in TRIM_CORNERS))
    for name in headroom[TRIM_CORNERS[0]]:
        print(f"{name:10s} " + " ".join(f"{headroom[corner][name]:11.0f}" for corner in TRIM_CORNERS))


def study_bias_restart(build):
    print("restart from a held-off core", flush=True)
    with open(os.path.join(STUDY, "bias_restart.sp")) as handle:
        lines = handle.read().splitlines()
    # The deck is written for signoff, which supplies the corner and the block
    # files, so both are put in after its title.
    blocks = [f".include $ROOT/circuits/{name}.sp" for name in ("lna_stage1", "lna_driver", "lna_bias", "lna_trim")]
    text = "\n".join([lines[0], ".include corner.inc"] + blocks + lines[1:]) + "\n"
    for corner in RESTART_CORNERS:
        folder = os.path.join(build, "bias_restart", corner)
        prepare(folder, corner)
        deck = os.path.join(folder, "bias_restart.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        output = run_deck(deck, folder)
        figures = [line for line in output.splitlines() if line.startswith("restart_us")]
        notes = [line for line in output.splitlines() if line.startswith("restart_us is not printed")]
        print(f"{corner:10s} " + (figures[0] if figures else notes[0] if notes else "no figure"), flush=True)


def main():
    build = os.path.join(ROOT, "build", "study")
    devices = netlist_devices() if "--every-device" in sys.argv else None
    cap = "typ" if "--typical-capacitors" in sys.argv else None
    studies = {"sweep": lambda: study_bias_sweep(build, devices),
               "trim": lambda: study_bias_trim(build, devices, cap),
               "code8": lambda: study_bias_code8(build, devices),
               "restart": lambda: study_bias_restart(build)}
    chosen = [name for name in sys.argv[1:] if name in studies] or ["sweep", "trim", "restart"]
    for name in chosen:
        studies[name]()
        print(flush=True)


if __name__ == "__main__":
    main()
