"""Model linearity table and plot"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402
from .decks import run_folder  # noqa: E402
from .pulses import pulse_heights  # noqa: E402
from .waves import WaveError, column, read_table  # noqa: E402

RUNS = Path("build/signoff/nephos.sim.model/spec/model")


def residuals_pct(charges, heights):
    """Distance of each height from the least-squares line, in percent of full scale."""
    charges = np.asarray(charges, dtype=float)
    heights = np.asarray(heights, dtype=float)
    worst = measure.inl_pct(charges, heights)
    slope, offset = np.polyfit(charges, heights, 1)
    full_scale = slope * np.max(charges) + offset
    residuals = (heights - (slope * charges + offset)) / full_scale * 100.0
    if not np.isclose(np.max(np.abs(residuals)), worst):
        raise measure.MeasureError("residuals disagree with the nonlinearity measure")
    return residuals


def linearity_heights(path):
    """Charge in fC and peak in mV of each pulse of a linearity testbench table."""
    table = read_table(path)
    return pulse_heights(column(table, "time"), column(table, "v(out)"), column(table, "i(vq)"))


def sweep_heights(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise measure.MeasureError(f"{path}: expected two columns of three or more rows")
    return data[:, 0], data[:, 1]


def table(corner, charges, heights, residuals):
    lines = [f"Model linearity at {corner}, {len(charges)} charges", "",
             "| charge (fC) | peak (mV) | from the line (% FS) |", "|---|---|---|"]
    lines += [f"| {q:.3f} | {h:.3f} | {r:+.4f} |" for q, h, r in zip(charges, heights, residuals)]
    return "\n".join(lines) + "\n"


def plot(corner, model, transistors, target):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(model[0], model[1], marker=".", markersize=4, linewidth=0.8, label="model, 64 charges")
    if transistors is not None:
        axes.plot(transistors[0], transistors[1], linestyle="none", marker="o", markersize=6,
                  fillstyle="none", label="transistors, 8 charges")
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("peak less best line (% FS)")
    axes.set_title(f"Linearity at {corner}, each set against its own line", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": "nephos/model_sweep.py from a model testbench run"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tabulate and plot the model's 64-charge sweep of one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--table", type=Path, default=None)
    parser.add_argument("--plot", type=Path, default=None)
    parser.add_argument("--fast", action="store_true", help="the fast mode's run")
    parser.add_argument("--transistors", type=Path, default=None,
                        help="linearity.txt of a linearity testbench run at the same corner and mode, to overlay")
    args = parser.parse_args(argv)
    name = f"{args.corner}{'_fast' if args.fast else ''}"
    table_path = args.table or Path("build/model") / f"sweep_{name}.md"
    plot_path = args.plot or Path("build/model") / f"linearity_{name}.png"

    try:
        folder = run_folder(args.runs, args.corner, args.fast)
        print(f"reading the model run in {folder}", flush=True)
        charges, heights = sweep_heights(folder / "model_sweep" / "heights.txt")
        residuals = residuals_pct(charges, heights)
        points = point_residuals = None
        if args.transistors:
            points = linearity_heights(args.transistors)
            point_residuals = residuals_pct(*points)
    except (measure.MeasureError, WaveError, OSError, ValueError) as error:
        print(f"model_sweep: {error}; run the model testbench at {args.corner} first", file=sys.stderr)
        return 1

    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text(table(f"{args.corner}{', fast mode' if args.fast else ''}", charges, heights, residuals))
    plot_path.parent.mkdir(parents=True, exist_ok=True)
    plot(f"{args.corner}{', fast mode' if args.fast else ''}", (charges, residuals),
         None if points is None else (points[0], point_residuals), plot_path)
    print(f"model: {np.max(np.abs(residuals)):.4f}% FS over {len(charges)} charges", flush=True)
    if points is not None:
        print(f"transistors: {np.max(np.abs(point_residuals)):.4f}% FS over {len(points[0])}", flush=True)
    print(f"wrote {table_path} and {plot_path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
