"""Results by corner from a sign-off run"""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_rclow_cold", "ff_rchigh_hot_1v7"]

# row, label, unit, digits, source
ROWS = [
    ("function_corners", "output peak, 20 fC", "mV", 1, "extracted"),
    ("conversion_gain", "conversion gain", "mV/fC", 2, "extracted"),
    ("peaking_time", "peaking time", "us", 3, "extracted"),
    ("nonlinearity", "nonlinearity, 8 charges", "% FS", 3, "extracted"),
    ("noise", "ENC at 10 pF", "e- rms", 1, "extracted"),
    ("undershoot", "undershoot", "% of peak", 2, "extracted"),
    ("stage_swing", "largest stage swing", "mV", 1, "extracted"),
    ("power", "idle power", "mW", 3, "extracted"),
    ("baseline_corners", "baseline, mean and 3 sigma", "mV", 1, "extracted"),
    ("csa_stability", "CSA phase margin", "deg", 1, "extracted"),
    ("csa_open_loop_gain", "CSA open-loop gain", "dB", 1, "extracted"),
    ("dummy_stability", "dummy phase margin", "deg", 1, "extracted"),
    ("integrator_stability", "integrator phase margin", "deg", 1, "extracted"),
    ("bias_startup", "bias after power-up", "uA", 2, "extracted"),
    ("channel_startup", "settling after power-up", "us", 0, "extracted"),
    ("model_agreement", "model peak error", "%", 2, "model"),
    ("model_linearity_64", "model nonlinearity, 64 charges", "% FS", 3, "model"),
]


class TableError(RuntimeError):
    pass


def read_values(path):
    """Values by row and corner; a mismatch row is keyed by the corner before its comma."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line in reader:
            corner = line["where"].split(",")[0].strip()
            try:
                values[(line["row"], corner)] = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: unreadable value {line['value']!r} in row {line['row']}") from None
    if not values:
        raise TableError(f"{path}: no values")
    return values


def table(values, rows=ROWS, corners=CORNERS):
    head = "| figure | unit | source | " + " | ".join(corners) + " |"
    lines = [head, "|" + "---|" * (3 + len(corners))]
    for row, label, unit, digits, source in rows:
        cells = [f"{values[(row, corner)]:.{digits}f}" if (row, corner) in values else "" for corner in corners]
        if not any(cells):
            raise TableError(f"row {row} has no value at any corner")
        lines.append(f"| {label} | {unit} | {source} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the results by corner from a sign-off run's values.csv")
    parser.add_argument("values", type=Path, nargs="?", default=Path("build/signoff/nephos/spec/values.csv"))
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(table(read_values(args.values)))
    except (TableError, OSError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
