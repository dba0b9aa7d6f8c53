"""Results table of a signoff run, one column a corner."""

import csv
import os
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
ROWS = [
    ("s21_min", "S21, least from 3.1 to 8 GHz", "{:.2f}"),
    ("gain_6g5", "S21 at 6.5 GHz", "{:.2f}"),
    ("sdd11_max", "Sdd11, greatest from 3.1 to 8 GHz", "{:.2f}"),
    ("nf_max", "Noise figure, greatest from 3.1 to 8 GHz", "{:.2f}"),
    ("nf_spread", "Noise figure spread", "{:.2f}"),
    ("psrr_min", "Supply rejection, least of 10 mismatch samples (psrr_fifth at ss_bcs_hot)", "{:.2f}"),
    ("power", "Power after start-up", "{:.2f}"),
    ("rollett_k", "Rollett K, least from 1 to 20 GHz", "{:.0f}"),
    ("b1f", "B1f, least from 1 to 20 GHz", "{:.3f}"),
    ("startup", "Start-up, 1 us and 100 us ramps", "{:.2f}"),
    ("restart", "Restart from a held-off core", "{:.2f}"),
    ("ip1db", "Input 1 dB compression at 6.5 GHz", "{:.2f}"),
    ("ripple", "Ripple after a supply kick", "{:.3f}"),
    ("ripple_cm", "Ripple after both kicks, three source common modes", "{:.3f}"),
    ("headroom", "Headroom of the signal devices", "{:.1f}"),
    ("bias_headroom", "Headroom of the bias and DAC devices", "{:.1f}"),
    ("trim_code", "Trim code picked", "{:.0f}"),
    ("trim_table", "Trim table against a fresh typical run", "{:.2f}"),
]


def configuration():
    """Corners and rows of the sign-off configuration."""
    corners, rows = [], {}
    for path in ("signoff/unawideband.limits.toml", "signoff/unawideband.toml"):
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
    return f"stretch, {text}" if row.get("stretch") else text


def read_values(folder):
    """Each row's values by corner from the run's values.csv."""
    values = {}
    with open(os.path.join(folder, "spec", "values.csv"), newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def cell(row, numbers, style):
    """Worst value at one corner: the least for a row with only a lower bound."""
    if not numbers:
        return ""
    if len(numbers) > 1 and row["name"] == "startup":
        return ", ".join(style.format(number) for number in numbers)
    worst = min(numbers) if "max" not in row else max(numbers)
    return style.format(worst)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "unawideband")
    values = read_values(folder)
    for corner, numbers in values.get("psrr_fifth", {}).items():
        values.setdefault("psrr_min", {}).setdefault(corner, []).extend(numbers)
    corners, rows = configuration()
    print("| Figure | " + " | ".join(corners) + " | Limit |")
    print("|---" * (len(corners) + 2) + "|")
    for row, label, style in ROWS:
        if row not in values:
            print(f"row {row} has no values in {folder}", file=sys.stderr)
            sys.exit(1)
        cells = [cell(rows[row], values[row].get(corner, []), style) for corner in corners]
        unit = rows[row].get("unit")
        unit_text = f", {unit}" if unit else ""
        print(f"| {label}{unit_text} | " + " | ".join(cells) + f" | {bound_text(rows[row])} |")


if __name__ == "__main__":
    main()
