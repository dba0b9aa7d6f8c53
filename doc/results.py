"""Electrical characteristics of the datasheet, from the signoff runs and the crossings record.

With --schematic it gives the table of the amplifier on schematic transistors instead.
"""

import csv
import os
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CROSSINGS = os.path.join(ROOT, "build", "records", "crossings.csv")

# row of the configuration, column of the crossings record, label, format
ROWS = [
    ("s21_min", "s21_min_db", "S21, least from 3.1 to 8 GHz", "{:.2f}"),
    ("gain_6g5", "s21_6g5_db", "S21 at 6.5 GHz", "{:.2f}"),
    ("sdd11_max", "sdd11_max_db", "Sdd11, greatest from 3.1 to 8 GHz", "{:.2f}"),
    ("nf_max", "nf_max_db", "Noise figure, greatest from 3.1 to 8 GHz", "{:.2f}"),
    ("nf_spread", None, "Noise figure spread across the band", "{:.2f}"),
    ("psrr_min", None, "Supply rejection, least from 3.1 to 8 GHz", "{:.2f}"),
    ("power", None, "Power after start-up", "{:.2f}"),
    ("rollett_k", None, "Rollett K, least from 1 to 20 GHz", "{:.0f}"),
    ("b1f", "b1f_min", "B1f, least from 1 to 20 GHz", "{:.3f}"),
    ("startup", "settle_us", "Start-up after a 1 us or 100 us supply ramp", "{:.2f}"),
    ("restart", None, "Restart from a held-off core", "{:.2f}"),
    ("ip1db", None, "Input 1 dB compression at 6.5 GHz, extracted blocks", "{:.2f}"),
    ("ripple", None, "Ripple after a supply kick", "{:.3f}"),
    ("ripple_cm", None, "Ripple after both kicks, three source common modes", "{:.3f}"),
    ("ringdown", None, "Ring-down of the drain common mode after a differential kick, two source common modes",
     "{:.4f}"),
    ("headroom", "headroom_mv", "Headroom of the signal devices", "{:.1f}"),
    ("bias_headroom", None, "Headroom of the bias and DAC devices", "{:.1f}"),
    ("trim_code", "trim_code", "Trim code picked", "{:.0f}"),
    ("trim_table", None, "Trim table against a fresh typical run", "{:.2f}"),
    ("model_gain_error", None, "Model S21 at 6.5 GHz less the transistors'", "{:.2f}"),
    ("model_s21", None, "Model S21 at 6.5 GHz", "{:.2f}"),
    ("model_sdd11", None, "Model Sdd11 at 6.5 GHz", "{:.2f}"),
    ("model_nf", None, "Model noise figure at 6.5 GHz", "{:.2f}"),
]

SCHEMATIC_ROWS = [
    ("ringdown", None, "Ring-down of the drain common mode after a differential kick", "{:.4f}"),
    ("ip1db", None, "Input 1 dB compression at 6.5 GHz, schematic transistors", "{:.2f}"),
]

CONFIGURATIONS = {
    "unawideband": ("signoff/unawideband.limits.toml", "signoff/unawideband.toml"),
    "schematic": ("signoff/schematic.toml",),
}


def configuration(paths=CONFIGURATIONS["unawideband"]):
    """Corners and rows of a sign-off configuration."""
    corners, rows = [], {}
    for path in paths:
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
        corners += [corner["name"] for corner in data.get("corner", [])]
        rows.update((row["name"], row) for row in data.get("spec", []))
    return corners, rows


def bound_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    text = ", ".join(bounds)
    if row.get("stretch"):
        return f"stretch, {text}"
    if row["name"] in ("headroom", "bias_headroom", "ripple", "ripple_cm", "ringdown", "restart",
                       "trim_code", "trim_table") or row["name"].startswith("model_") and row["name"] != "model_gain_error":
        return f"project, {text}"
    return text


def read_values(folder):
    """Each row's values by corner from the run's values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        sys.exit(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    for corner, numbers in values.get("psrr_fifth", {}).items():
        values.setdefault("psrr_min", {}).setdefault(corner, []).extend(numbers)
    return values


def read_crossings(path=CROSSINGS):
    """Figures of the crossings record by column, every crossing's values in one list."""
    if not os.path.isfile(path):
        sys.exit(f"{path} is missing; run make crossings")
    columns = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            for name, text in record.items():
                if name == "crossing":
                    continue
                columns.setdefault(name, []).extend(float(field) for field in text.split())
    return columns


def worst(row, numbers):
    """The value that a row's bound would fail first."""
    return min(numbers) if "max" not in row else max(numbers)


def main():
    arguments = sys.argv[1:]
    name = "unawideband"
    if arguments[:1] == ["--schematic"]:
        name = "schematic"
        arguments = arguments[1:]
    folder = arguments[0] if arguments else os.path.join(ROOT, "build", "signoff", name)
    values = read_values(folder)
    crossings = read_crossings() if name == "unawideband" else {}
    corners, rows = configuration(CONFIGURATIONS[name])
    table = ROWS if name == "unawideband" else SCHEMATIC_ROWS
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cell in ("Figure", "Least", "Typical", "Greatest", "Limit", "Over"):
        print(f"   {'* -' if cell == 'Figure' else '  -'} {cell}")
    for row_name, column, label, style in table:
        if row_name not in values:
            sys.exit(f"row {row_name} has no values in {folder}")
        row = rows[row_name]
        by_corner = values[row_name]
        numbers = [number for corner in corners for number in by_corner.get(corner, [])]
        over = "tt" if set(by_corner) == {"tt"} else f"{len(by_corner)} corners"
        if row.get("samples"):
            over += f", {row['samples']} mismatch samples each"
        if column is not None and set(by_corner) != {"tt"}:
            if column not in crossings:
                sys.exit(f"the crossings record has no column {column}")
            numbers += crossings[column]
            over += f" and {len(crossings[column])} crossing runs"
        typical = worst(row, by_corner["tt"])
        unit = row.get("unit")
        unit_text = f", {unit}" if unit else ""
        least, greatest = style.format(min(numbers)), style.format(max(numbers))
        if over == "tt" and len(numbers) == 1:
            least = greatest = ""
        cells = [f"{label}{unit_text}", least, style.format(typical), greatest, bound_text(row), over]
        print(f"   * - {cells[0]}")
        for cell in cells[1:]:
            print(f"     - {cell}")


if __name__ == "__main__":
    main()
