"""Results table of a signoff run, one column a corner."""

import csv
import os
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "ss_bcs_hot"]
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


def limits():
    """Bound text and unit of every row, from the sign-off configuration."""
    rows = {}
    for path in ("signoff/unawideband.limits.toml", "signoff/unawideband.toml"):
        with open(os.path.join(ROOT, path), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                bounds = []
                if "min" in row:
                    bounds.append(f"at least {row['min']:g}")
                if "max" in row:
                    bounds.append(f"at most {row['max']:g}")
                text = ", ".join(bounds)
                if row.get("stretch"):
                    text = f"stretch, {text}"
                rows[row["name"]] = (text, row.get("unit", ""))
    return rows


def read_values(folder):
    """Each row's values by corner from the run's values.csv."""
    values = {}
    with open(os.path.join(folder, "spec", "values.csv"), newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def cell(row, numbers, style):
    if not numbers:
        return ""
    if row in ("psrr_min", "headroom", "bias_headroom", "s21_min", "gain_6g5", "b1f",
               "rollett_k", "ip1db"):
        return style.format(min(numbers))
    if row in ("startup",) and len(numbers) > 1:
        return ", ".join(style.format(number) for number in numbers)
    return style.format(max(numbers))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "unawideband")
    values = read_values(folder)
    for corner, numbers in values.get("psrr_fifth", {}).items():
        values.setdefault("psrr_min", {}).setdefault(corner, []).extend(numbers)
    bounds = limits()
    print("| Figure | " + " | ".join(CORNERS) + " | Limit |")
    print("|---" * (len(CORNERS) + 2) + "|")
    for row, label, style in ROWS:
        if row not in values:
            print(f"row {row} has no values in {folder}", file=sys.stderr)
            sys.exit(1)
        text, unit = bounds[row]
        cells = [cell(row, values[row].get(corner, []), style) for corner in CORNERS]
        unit_text = f", {unit}" if unit else ""
        print(f"| {label}{unit_text} | " + " | ".join(cells) + f" | {text} |")


if __name__ == "__main__":
    main()
