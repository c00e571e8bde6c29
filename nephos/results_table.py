"""Results by corner from a sign-off run"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from .crossings import LIMITS, limit_text, margin, spec_rows
from .decks import run_folder

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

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
    ("csa_stability_small_detector", "CSA phase margin, 2 pF detector", "deg", 1, "extracted"),
    ("csa_open_loop_gain", "CSA open-loop gain", "dB", 1, "extracted"),
    ("dummy_stability", "dummy phase margin", "deg", 1, "extracted"),
    ("integrator_stability", "integrator phase margin", "deg", 1, "extracted"),
    ("bias_startup", "bias after power-up", "uA", 2, "extracted"),
    ("channel_startup", "settling after power-up, 1 ms supply ramp", "us", 0, "extracted"),
    ("model_agreement", "model peak error", "%", 2, "model"),
    ("model_linearity_64", "model nonlinearity, 64 charges", "% FS", 3, "model"),
    ("sink_margin", "output sink over its demand, worst stage", "%", 1, "extracted"),
]

# the same figures with the fast pin high, under the slow rows' labels
LABELS = {row: rest for row, *rest in ROWS}
FAST_ROWS = [(f"{row.removesuffix('_corners')}_fast", *LABELS[row]) for row in (
    "conversion_gain", "peaking_time", "nonlinearity", "noise", "undershoot", "stage_swing", "sink_margin",
    "power", "baseline_corners", "integrator_stability", "model_agreement", "model_linearity_64")]


class TableError(RuntimeError):
    pass


def read_values(path):
    """Values by row and corner; a mismatch row is keyed by the corner before its comma, and a
    row run with a parameter (tt fast=1) by the corner before the parameter."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line in reader:
            corner = line["where"].split(",")[0].split()[0] if line["where"].strip() else ""
            try:
                values[(line["row"], corner)] = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: unreadable value {line['value']!r} in row {line['row']}") from None
    if not values:
        raise TableError(f"{path}: no values")
    return values


def project_corners(path=ROOT / "signoff" / "nephos.toml"):
    with open(path, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def row_corners(name, path=ROOT / "signoff" / "nephos.toml"):
    """The corners that judge a project row: its own list, or every corner of the sign-off."""
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row["name"] == name]
    if not rows:
        raise TableError(f"no row {name} in {path}")
    return rows[0].get("corners") or CORNERS + project_corners(path)


def bounds(paths=LIMITS):
    """Limits of each row: (min, max, unit)."""
    return {row["name"]: (row.get("min"), row.get("max"), row.get("unit", "")) for row in spec_rows(paths)}


def worst(values, row, corners, limits):
    """The value nearest its limit over the corners, with its corner, or None where none was judged."""
    low, high, unit = limits[row]
    found = [(margin(values[(row, corner)], low, high, unit), corner) for corner in corners if (row, corner) in values]
    if not found:
        return None
    corner = min(found)[1]
    return values[(row, corner)], corner


def table(values, rows=ROWS, corners=CORNERS, extra=(), limits=None):
    """Values at the given corners, and the worst over the extra corners with where it falls."""
    head = "| figure | unit | source | " + " | ".join(corners) + (" | worst of the other corners" if extra else "") + " |"
    lines = [head, "|" + "---|" * (3 + len(corners) + bool(extra))]
    for row, label, unit, digits, source in rows:
        cells = [f"{values[(row, corner)]:.{digits}f}" if (row, corner) in values else "" for corner in corners]
        if extra:
            found = worst(values, row, extra, limits)
            cells.append("" if found is None else f"{found[0]:.{digits}f} ({found[1]})")
        if not any(cells):
            raise TableError(f"row {row} has no value at any corner")
        lines.append(f"| {label} | {unit} | {source} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


SUMMARY = ["function_corners", "conversion_gain", "peaking_time", "nonlinearity", "noise", "undershoot",
           "baseline", "power", "stage_swing", "csa_stability", "dummy_stability", "integrator_stability",
           "bias_startup", "channel_startup", "model_agreement", "csa_open_loop_gain"]


def summary(values, limits, rows=ROWS, names=SUMMARY):
    """One line a row: its limit and the worst value over every corner that judged it."""
    labels = {row: (label, unit, digits) for row, label, unit, digits, _ in rows}
    labels.setdefault("baseline", ("baseline, mean and 3 sigma, tt", "mV", 1))
    lines = ["| figure | limit | worst | where |", "|---|---|---|---|"]
    for row in names:
        label, unit, digits = labels[row]
        corners = sorted({corner for name, corner in values if name == row})
        found = worst(values, row, corners, limits)
        if found is None:
            raise TableError(f"row {row} has no value at any corner")
        low, high, _ = limits[row]
        lines.append(f"| {label} | {limit_text(low, high)} {unit} | {found[0]:.{digits}f} | {found[1]} |")
    return "\n".join(lines) + "\n"


MODEL_COLUMNS = [("transistor_peak_mv", "transistors' peak (mV)", ".1f"), ("model_peak_mv", "model's peak (mV)", ".1f"),
                 ("model_minus_transistor_pct", "difference (%)", "+.2f"),
                 ("transistor_peaking_us", "transistors' peaking (us)", ".3f"), ("model_peaking_us", "model's peaking (us)", ".3f"),
                 ("inl64_pct", "model, 64 charges (% FS)", ".3f")]


def model_figures(log_text):
    """The name = value lines that the model testbench printed."""
    found = {}
    for line in log_text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                found[name] = float(value)
            except ValueError:
                raise TableError(f"unreadable model figure {line!r}") from None
    return found


def model_table(runs, corners, fast=False):
    """The model against the transistors at each corner of one mode, from the model testbench's logs."""
    lines = ["| corner | " + " | ".join(title for _, title, _ in MODEL_COLUMNS) + " |", "|---|" + "---|" * len(MODEL_COLUMNS)]
    for corner in corners:
        figures = model_figures((run_folder(Path(runs), corner, fast) / "command.log").read_text())
        missing = [name for name, _, _ in MODEL_COLUMNS if name not in figures]
        if missing:
            raise TableError(f"the model log at {corner} has no {', '.join(missing)}")
        lines.append(f"| {corner} | " + " | ".join(f"{figures[name]:{form}}" for name, _, form in MODEL_COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the results by corner from a sign-off run's values.csv")
    parser.add_argument("values", type=Path, nargs="?", default=Path("build/signoff/nephos/spec/values.csv"))
    parser.add_argument("--summary", action="store_true", help="the worst value of each row over every corner")
    parser.add_argument("--model", action="store_true", help="the model against the transistors at each corner")
    parser.add_argument("--fast", action="store_true", help="the fast mode's rows, or with --model its runs")
    args = parser.parse_args(argv)
    try:
        if args.model:
            corners = row_corners("model_agreement_fast") if args.fast else CORNERS + project_corners()
            sys.stdout.write(model_table(args.values.parent / "model", corners, args.fast))
            return 0
        values = read_values(args.values)
        rows = FAST_ROWS if args.fast else ROWS
        if args.summary:
            names = [row for row, *_ in FAST_ROWS] if args.fast else SUMMARY
            sys.stdout.write(summary(values, bounds(), rows=rows, names=names))
        else:
            sys.stdout.write(table(values, rows=rows, extra=project_corners(), limits=bounds()))
    except (TableError, OSError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
