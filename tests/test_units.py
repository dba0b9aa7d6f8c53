"""Known answers of the measurement code on written signals."""

import os
import subprocess
import sys

import numpy as np
import pytest

from measure import rf
from measure.noise import noise_figures
from measure.p1db import amplitude, compression_point, settled_amplitude
from measure.results import MeasurementError, read_table
from measure.settling import running_guard, settle_time
from measure.window import ripple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_table(path, scale, vectors):
    """Write a file as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    header = ["frequency"]
    columns = [scale]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    return str(path)


# band edges

FREQ = np.linspace(1e9, 10e9, 91)


@pytest.mark.parametrize("edge", [3.1e9, 8.0e9])
def test_worst_finds_either_band_edge(edge):
    values = np.where(np.isclose(FREQ, edge), -3.0, 0.0)
    values[0] = values[-1] = -9.0  # outside the band, never picked
    assert rf.worst(FREQ, values, pick="min") == -3.0
    assert rf.worst(FREQ, -values, pick="max") == 3.0


def test_worst_refuses_an_empty_band():
    with pytest.raises(MeasurementError):
        rf.worst(np.array([1e9, 2e9]), np.array([0.0, 1.0]))


@pytest.mark.parametrize("rising", [True, False])
def test_noise_figure_spread_in_both_orders(tmp_path, rising):
    freq = np.linspace(3.1e9, 8e9, 50)
    nf_db = np.linspace(2.0, 3.0, 50) if rising else np.linspace(3.0, 2.0, 50)
    gain = np.full(50, 2.0 + 0j)
    noise = np.sqrt(10 ** (nf_db / 10) * 4 * rf.BOLTZMANN * rf.T0 * 100 * 4)
    figures = noise_figures(write_table(tmp_path / "noise.dat", freq, {"onoise_spectrum": noise}),
                            write_table(tmp_path / "gain.dat", freq, {"v(rfout)": gain}))
    assert figures["nf_max_db"] == pytest.approx(3.0, abs=1e-6)
    assert figures["nf_spread_db"] == pytest.approx(1.0, abs=1e-6)


# stability, rejection

def test_rollett_of_a_matched_pad():
    pad = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    k, b1f = rf.rollett(pad)
    assert k[0] == pytest.approx(2.125)
    assert b1f[0] == pytest.approx(0.9375)


def test_rollett_of_an_unstable_two_port():
    two_port = np.array([[[0.9, 0.1], [2.0, 0.9]]], dtype=complex)
    k, b1f = rf.rollett(two_port)
    assert k[0] == pytest.approx(-0.61975)
    assert b1f[0] == pytest.approx(0.6279)


def test_supply_rejection_is_signal_over_supply():
    assert rf.supply_rejection_db(np.array([4.0]), np.array([0.04]))[0] == pytest.approx(40.0)
    assert rf.supply_rejection_db(np.array([0.04]), np.array([4.0]))[0] == pytest.approx(-40.0)


# compression

def test_amplitude_of_a_tone():
    time = np.linspace(0, 10e-9, 20001)
    trace = 0.3 + 0.25 * np.sin(2 * np.pi * 6.5e9 * time + 0.4)
    assert amplitude(time, trace) == pytest.approx(0.25, rel=1e-3)


def test_settled_amplitude_of_a_steady_tone():
    time = np.linspace(0, 40e-9, 80001)
    trace = 0.25 * np.sin(2 * np.pi * 6.5e9 * time)
    assert settled_amplitude(time, trace) == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("time_constant", [15e-9, -60e-9])
def test_settled_amplitude_refuses_a_drifting_tone(time_constant):
    # rising towards its final value, or slowly falling
    time = np.linspace(0, 40e-9, 80001)
    envelope = 0.25 * (1 - 0.2 * np.exp(-time / time_constant)) if time_constant > 0 \
        else 0.25 * np.exp(time / time_constant)
    with pytest.raises(MeasurementError, match="settled"):
        settled_amplitude(time, envelope * np.sin(2 * np.pi * 6.5e9 * time))


@pytest.mark.parametrize("reverse", [False, True])
def test_compression_point_of_a_known_curve(reverse):
    power = np.arange(-40.0, 0.1, 2.0)
    gain = 12.0 - np.clip(power + 20.0, 0, None) * 0.25  # 1 dB down at -16 dBm
    if reverse:
        power, gain = power[::-1], gain[::-1]
    assert compression_point(power, gain) == pytest.approx(-16.0)


def test_compression_point_refuses_a_sweep_that_never_compresses():
    with pytest.raises(MeasurementError):
        compression_point(np.array([-40.0, -30.0, -20.0]), np.array([12.0, 12.0, 11.9]))


# start-up

def start_up_record(delay):
    time = np.linspace(0, 20e-6, 20001)
    vdd = np.clip(time / 1e-6, 0, 1) * 1.2
    current = np.where(time > 0.9e-6 + delay, 12e-3, 1e-6)
    return time, vdd, current


@pytest.mark.parametrize("delay", [2e-6, 5e-6])
def test_settle_time_counts_from_vdd_at_90_percent(delay):
    time, vdd, current = start_up_record(delay)
    settle, final = settle_time(time, vdd, current)
    assert settle == pytest.approx(delay, abs=2e-9)
    assert final == pytest.approx(12e-3)


def test_settle_time_refuses_a_current_still_moving():
    time, vdd, current = start_up_record(18.6e-6)
    with pytest.raises(MeasurementError):
        settle_time(time, vdd, current)


def test_guard_passes_a_running_core():
    running_guard(12e-3, 12.2e-3, 13e-3, 0.2e-6)


@pytest.mark.parametrize("final, operating, startup", [
    (5e-6, 5e-6, 0.0),        # the core never started
    (12e-3, 12e-3, 30e-6),    # the start-up branch never lets go
    (12e-3, 14e-3, 0.0),      # settled away from the operating point
])
def test_guard_refuses(final, operating, startup):
    with pytest.raises(MeasurementError):
        running_guard(final, operating, 13e-3, startup)


def test_ripple_sees_a_late_oscillation():
    time = np.linspace(0, 150e-9, 15001)
    quiet = 0.9 + 1e-6 * np.sin(2 * np.pi * 4e9 * time)
    ringing = 0.9 + 5e-3 * np.sin(2 * np.pi * 4e9 * time)
    assert ripple(time, [quiet]) < 2e-6
    assert ripple(time, [quiet, ringing]) == pytest.approx(5e-3, rel=0.01)


# result files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(str(tmp_path / "noise.dat"), ["onoise_spectrum"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "noise.dat").write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_table(str(tmp_path / "noise.dat"), ["onoise_spectrum"])


@pytest.mark.parametrize("body", [
    "frequency onoise_spectrum\n3.1e9 1e-9\n3.2e9 garbled\n",
    "frequency onoise_spectrum\n3.1e9 1e-9\n3.2e9\n",
    "frequency onoise_spectrum\n3.1e9 1e-9\n3.2e9 nan\n",
    "frequency something_else\n3.1e9 1e-9\n3.2e9 1e-9\n",
])
def test_garbled_file_fails(tmp_path, body):
    (tmp_path / "noise.dat").write_text(body)
    with pytest.raises(MeasurementError):
        read_table(str(tmp_path / "noise.dat"), ["onoise_spectrum"])


@pytest.mark.parametrize("module", ["sparams", "noise", "psrr", "startup", "p1db", "cmstab", "kick", "trim", "restart"])
def test_post_script_fails_clearly_on_an_empty_run(tmp_path, module):
    result = subprocess.run([sys.executable, "-m", f"measure.{module}", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "measurement failed" in result.stderr
    assert " = " not in result.stdout


def write_startup_run(folder, settled):
    time = np.linspace(0, 21e-6, 2101)
    vdd = np.clip(time / 1e-6, 0, 1) * 1.2
    current = np.where(time > 2e-6, 12e-3, 2e-6) if settled else np.full_like(time, 2e-6)
    rows = ["time v(vdd) i(vsupply) istartup"]
    rows += [f"{t:.9e} {v:.6e} {-i:.6e} 0" for t, v, i in zip(time, vdd, current)]
    (folder / "startup.dat").write_text("\n".join(rows) + "\n")
    (folder / "op.dat").write_text("index isupply typical_current\n0 12e-3 13e-3\n")
    window = np.linspace(0, 150e-9, 1501)
    rows = ["time v(rfout) v(xdut.yp) v(xdut.yn) i(vsupply)"]
    rows += [f"{t:.9e} 0 0.9 0.9 -12e-3" for t in window]
    (folder / "window.dat").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("settled", [True, False])
def test_startup_prints_settle_time_only_for_a_running_core(tmp_path, settled):
    write_startup_run(tmp_path, settled)
    result = subprocess.run([sys.executable, "-m", "measure.startup", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "ripple_mv = " in result.stdout
    assert ("settle_us = " in result.stdout) == settled
    assert ("power_mw = " in result.stdout) == settled


def write_window(path, swing):
    """A quiet window with a decaying differential ring of a known peak after 40 ns."""
    time = np.linspace(0, 150e-9, 15001)
    ring = np.where(time >= 40e-9, swing * np.exp(-(time - 40e-9) / 1e-9)
                    * np.cos(2 * np.pi * 5e9 * (time - 40e-9)), 0.0)
    rows = ["time v(rfout) v(xdut.yp) v(xdut.yn) i(vsupply)"]
    rows += [f"{t:.9e} 0 {0.9 + r / 2:.9e} {0.9 - r / 2:.9e} -12e-3" for t, r in zip(time, ring)]
    path.write_text("\n".join(rows) + "\n")
    return str(path)


@pytest.mark.parametrize("swing", [0.02, 0.3])
def test_odd_kick_response_reads_the_peak(tmp_path, swing):
    from measure.cmstab import odd_kick_response
    assert odd_kick_response(write_window(tmp_path / "window.dat", swing)) == pytest.approx(swing, rel=1e-3)


# kick

def write_kick_run(folder, early_amplitude, late_amplitude, end=30e-9):
    """Drains whose common mode rings at 11 GHz with one amplitude before 10 ns and another after,
    under a larger differential ring of the same size throughout."""
    time = np.arange(0, end + 1e-13, 2e-12)
    amplitude = np.where(time < 10e-9, early_amplitude, late_amplitude)
    common = np.where(time >= 1e-9, amplitude * np.sin(2 * np.pi * 11e9 * time), 0.0)
    differential = np.where(time >= 1e-9, 0.1 * np.sin(2 * np.pi * 6.5e9 * time), 0.0)
    rows = ["time v(drive) v(xdut.dp) v(xdut.dn) v(xdut.vss_die) i(vsupply)"]
    rows += [f"{t:.9e} 0 {1.19 + c + d / 2:.9e} {1.19 + c - d / 2:.9e} {c / 3:.9e} -15e-3"
             for t, c, d in zip(time, common, differential)]
    (folder / "kick.dat").write_text("\n".join(rows) + "\n")
    (folder / "op.dat").write_text("index isupply typical_current\n0 15e-3 14.7e-3\n")


def run_kick(folder):
    return subprocess.run([sys.executable, "-m", "measure.kick", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("early, late, ratio", [(2e-3, 0.2e-3, 0.1), (2e-3, 20e-3, 10.0)])
def test_kick_reads_the_common_mode_ring_down(tmp_path, early, late, ratio):
    write_kick_run(tmp_path, early, late)
    result = run_kick(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["cm_early_mv"]) == pytest.approx(2e3 * early, rel=1e-3)
    assert float(figures["cm_late_mv"]) == pytest.approx(2e3 * late, rel=1e-3)
    assert float(figures["cm_ringdown"]) == pytest.approx(ratio, rel=1e-3)
    assert "ringing at 11.0 GHz" in result.stdout


@pytest.mark.parametrize("early, end", [(2e-6, 30e-9), (2e-3, 20e-9)])
def test_kick_refuses_an_unexcited_loop_or_a_short_run(tmp_path, early, end):
    write_kick_run(tmp_path, early, early / 10, end=end)
    result = run_kick(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_kick_refuses_a_core_that_is_off(tmp_path):
    write_kick_run(tmp_path, 2e-3, 0.2e-3)
    (tmp_path / "op.dat").write_text("index isupply typical_current\n0 1e-3 14.7e-3\n")
    result = run_kick(tmp_path)
    assert result.returncode != 0
    assert "not running" in result.stderr


# trim post

def write_trim_run(folder, raw):
    for code in range(16):
        (folder / f"trim_{code}.dat").write_text(
            "v(vdd) trim_code irep_current supply temperature\n"
            f"1.2 {code} {(17 + code) * 1.1e-6:.6e} 1.2 27\n")
    (folder / "picked.raw").write_text(raw)


def test_trim_post_reports_the_picked_reading(tmp_path):
    write_trim_run(tmp_path, "Title: trim code\nVariables:\n\t0\tpicked\tnotype\nValues:\n 0\t9\n")
    result = subprocess.run([sys.executable, "-m", "measure.trim", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "irep_ua = 28.6000" in result.stdout


@pytest.mark.parametrize("raw", ["", "Values:\n", "Values:\n 0\tnine\n"])
def test_trim_post_fails_on_a_garbled_code(tmp_path, raw):
    write_trim_run(tmp_path, raw)
    result = subprocess.run([sys.executable, "-m", "measure.trim", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout


# restart

def write_restart_run(folder, restarts):
    time = np.linspace(0, 14e-6, 1401)
    gate = np.where(time < 2e-6, 1.2, 0.0)
    current = np.where(time < 2e-6, 0.1e-3, np.where(time > 3.5e-6, 12e-3, 0.1e-3)) if restarts \
        else np.full_like(time, 0.1e-3)
    rows = ["time v(clamp_gate) i(vsupply) istartup"]
    rows += [f"{t:.9e} {g:.4f} {-i:.6e} 0" for t, g, i in zip(time, gate, current)]
    (folder / "restart.dat").write_text("\n".join(rows) + "\n")
    (folder / "op.dat").write_text("index isupply typical_current\n0 12e-3 13e-3\n")


@pytest.mark.parametrize("restarts", [True, False])
def test_restart_time_counts_from_the_release(tmp_path, restarts):
    write_restart_run(tmp_path, restarts)
    result = subprocess.run([sys.executable, "-m", "measure.restart", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    if restarts:
        assert "restart_us = 1.50" in result.stdout
    else:
        assert "restart_us" not in result.stdout.replace("restart_us is not printed", "")


def test_release_time_of_a_falling_gate():
    from measure.restart import release_time
    time = np.linspace(0, 4e-6, 401)
    assert release_time(time, np.where(time < 2e-6, 1.2, 0.0)) == pytest.approx(2e-6, abs=1e-8)
    with pytest.raises(MeasurementError):
        release_time(time, np.full_like(time, 1.2))
