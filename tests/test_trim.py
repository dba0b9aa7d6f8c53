"""Trim procedure on known currents."""

import os
import subprocess
import sys

import pytest

from trim.procedure import (TrimError, parse_readings, pick_code, read_table,
                            target_current)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PICK = os.path.join(ROOT, "trim", "pick.py")

# a DAC of (17 + code)/25 around 28 uA at code 8
STEP = 1.12e-6
CURRENTS = [19.04e-6 + STEP * code for code in range(16)]


def pairs(currents, descending=False):
    rows = list(enumerate(currents))
    return rows[::-1] if descending else rows


# picking

@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("offset, expected", [(0.3, 8), (0.7, 9), (-0.3, 8), (-0.7, 7)])
def test_pick_nearest_neighbour_in_both_orders(descending, offset, expected):
    currents = parse_readings(pairs(CURRENTS, descending))
    target = CURRENTS[8] + offset * STEP
    assert pick_code(currents, target) == (expected, "")


def test_tie_takes_the_lower_code():
    # powers of two, so that the target lies exactly halfway
    currents = [(17 + code) * 2.0 ** -22 for code in range(16)]
    assert pick_code(currents, 22.5 * 2.0 ** -22)[0] == 5


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("target, expected, where", [
    (CURRENTS[0] - 2 * STEP, 0, "below code 0"),
    (CURRENTS[15] + 2 * STEP, 15, "above code 15"),
])
def test_target_outside_the_readings_uses_the_end_code(descending, target, expected, where):
    code, note = pick_code(parse_readings(pairs(CURRENTS, descending)), target)
    assert code == expected
    assert where in note


def test_dead_core_gives_no_code():
    dead = [2e-9 * (code + 1) for code in range(16)]
    with pytest.raises(TrimError, match="dead"):
        pick_code(parse_readings(pairs(dead)), CURRENTS[8])


def test_a_reading_under_half_the_target_gives_no_code():
    currents = list(CURRENTS)
    currents[0] = 0.4 * CURRENTS[8]
    with pytest.raises(TrimError, match="under half"):
        pick_code(currents, CURRENTS[8])


@pytest.mark.parametrize("swap", [(3, 4), (14, 15), (0, 1)])
def test_non_monotonic_dac_gives_no_code(swap):
    currents = list(CURRENTS)
    first, second = swap
    currents[first], currents[second] = currents[second], currents[first]
    with pytest.raises(TrimError, match="monotonic"):
        pick_code(currents, CURRENTS[8])


# bad readings

@pytest.mark.parametrize("rows, message", [
    (pairs(CURRENTS)[:-1], "no reading for code 15"),
    (pairs(CURRENTS) + [(3, 22e-6)], "read twice"),
    ([(code, "garbled" if code == 6 else current) for code, current in pairs(CURRENTS)], "not numeric"),
    ([(code, "nan" if code == 6 else current) for code, current in pairs(CURRENTS)], "not finite"),
    ([(code + 0.5, current) for code, current in pairs(CURRENTS)], "whole number"),
    ([(code + 1, current) for code, current in pairs(CURRENTS)], "whole number"),
])
def test_bad_readings_fail(rows, message):
    with pytest.raises(TrimError, match=message):
        parse_readings(rows)


# target table

GRID = {(-40.0, 1.08): 20e-6, (-40.0, 1.32): 22e-6, (27.0, 1.08): 26e-6,
        (27.0, 1.32): 30e-6, (85.0, 1.08): 33e-6, (85.0, 1.32): 37e-6}


@pytest.mark.parametrize("temperature, supply, expected", [
    (27.0, 1.08, 26e-6),
    (27.0, 1.2, 28e-6),
    (-6.5, 1.08, 23e-6),
    (56.0, 1.32, 33.5e-6),
    (56.0, 1.2, 31.5e-6),
])
def test_target_interpolates_in_temperature_and_supply(temperature, supply, expected):
    assert target_current(temperature, supply, GRID) == pytest.approx(expected)


@pytest.mark.parametrize("temperature, supply", [(-41.0, 1.2), (27.0, 1.4), (125.0, 1.2)])
def test_target_outside_the_table_fails(temperature, supply):
    with pytest.raises(TrimError, match="outside the table"):
        target_current(temperature, supply, GRID)


@pytest.mark.parametrize("body, message", [
    ("temperature_c,supply_v\n27,1.2\n", "expected columns"),
    ("temperature_c,supply_v,irep_ua\n27,1.2,x\n27,1.32,1\n85,1.2,1\n85,1.32,1\n", "not numeric"),
    ("temperature_c,supply_v,irep_ua\n27,1.2,1\n27,1.32,1\n85,1.2,1\n", "full grid"),
    ("temperature_c,supply_v,irep_ua\n27,1.2,1\n27,1.2,2\n85,1.2,1\n85,1.32,1\n", "twice"),
])
def test_bad_table_fails(tmp_path, body, message):
    path = tmp_path / "targets.csv"
    path.write_text(body)
    with pytest.raises(TrimError, match=message):
        read_table(str(path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(TrimError, match="missing"):
        read_table(str(tmp_path / "targets.csv"))


def test_committed_table_is_a_full_grid():
    targets = read_table()
    assert sorted({key[0] for key in targets}) == [-40.0, 27.0, 85.0]
    assert sorted({key[1] for key in targets}) == [1.08, 1.2, 1.32]


# the script that the benches call

def write_readings(folder, currents, supply=1.2, temperature=27.0, order=None):
    paths = []
    for code in order if order is not None else range(len(currents)):
        path = folder / f"trim_{code}.dat"
        path.write_text("v(vdd) trim_code irep_current supply temperature\n"
                        f"{supply} {code} {currents[code]:.6e} {supply} {temperature}\n")
        paths.append(str(path))
    return paths


def run_pick(folder, paths):
    output = folder / "picked.raw"
    result = subprocess.run([sys.executable, PICK, str(output)] + paths, cwd=folder,
                            capture_output=True, text=True, timeout=60)
    return result, output


@pytest.mark.parametrize("order", [list(range(16)), list(range(15, -1, -1))])
def test_script_writes_the_picked_code(tmp_path, order):
    target = target_current(27.0, 1.2, read_table())
    currents = [target * (17 + code) / 25 / 1.01 for code in range(16)]
    result, output = run_pick(tmp_path, write_readings(tmp_path, currents, order=order))
    assert result.returncode == 0, result.stderr
    assert "trim_code = 8" in result.stdout
    lines = output.read_text().splitlines()
    assert lines[-1] == " 0\t8"
    assert "\t0\tpicked\tnotype" in lines


def test_script_writes_nothing_for_a_dead_core(tmp_path):
    (tmp_path / "picked.raw").write_text("stale")
    paths = write_readings(tmp_path, [1e-9 * (code + 1) for code in range(16)])
    result, output = run_pick(tmp_path, paths)
    assert result.returncode != 0
    assert "dead" in result.stderr
    assert not output.exists()
    assert "trim_code" not in result.stdout


@pytest.mark.parametrize("damage", ["missing", "garbled", "other_supply"])
def test_script_fails_on_bad_files(tmp_path, damage):
    target = target_current(27.0, 1.2, read_table())
    paths = write_readings(tmp_path, [target * (17 + code) / 25 for code in range(16)])
    if damage == "missing":
        os.remove(paths[4])
    elif damage == "garbled":
        with open(paths[4], "w") as handle:
            handle.write("v(vdd) trim_code irep_current\n1.2 4\n")
    else:
        write_readings(tmp_path, [target] * 16, supply=1.32, order=[4])
    result, output = run_pick(tmp_path, paths)
    assert result.returncode != 0
    assert "trim failed" in result.stderr
    assert not output.exists()
