"""Datasheet plots from the last sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .decks import run_folder  # noqa: E402
from .measure import MeasureError  # noqa: E402
from .pulses import one_pulse  # noqa: E402
from .waves import WaveError, column, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]


def pulses(folders, target, title, span):
    """Pulses of the given run folders against the time from their charge, each less its baseline."""
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for name, folder in folders:
        table = read_table(folder / "pulse.txt")
        time = column(table, "time")
        _, arrival = one_pulse(time, column(table, "i(vq)"))
        out = column(table, "v(out)")
        base = out[time < arrival][-1]
        axes.plot((time - arrival) * 1e6, (out - base) * 1e3, label=name, linewidth=1.2)
    axes.set_xlim(-1, span)
    axes.set_xlabel("time from charge arrival (us)")
    axes.set_ylabel("output less baseline (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": "nephos/plots.py from the pulse runs of signoff run"})
    plt.close(figure)


def pulse_corners(runs, target):
    pulses([(corner, runs / "pulse" / corner) for corner in CORNERS], target,
           "20 fC at 10 pF, transistor channel with the core extracted", 12)


def pulse_modes(runs, target, corner="tt"):
    pulses([(name, run_folder(runs / "pulse", corner, fast))
            for fast, name in [(False, "slow, fast pin low"), (True, "fast, fast pin high")]],
           target, f"20 fC at 10 pF in both modes at {corner}, core extracted", 8)


def mode_change(runs, target, corner="tt"):
    table = read_table(runs / "mode_change" / corner / "mode_change.txt")
    time, pin, out = column(table, "time"), column(table, "v(fast)"), column(table, "v(out)")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.8), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [1, 3]})
    top.plot(time * 1e6, pin, color="0.3", linewidth=1)
    top.set_ylabel("fast (V)")
    level = out[time < 4.5e-6][-1]
    bottom.plot(time * 1e6, (out - level) * 1e3, linewidth=1)
    bottom.set_ylim(-30, 30)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("out less slow baseline (mV)")
    top.set_title(f"Idle output while the fast pin toggles at {corner}, core extracted", fontsize=10)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": "nephos/plots.py from the mode_change run of signoff run"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots from a sign-off run")
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/nephos/spec"))
    parser.add_argument("--output", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        for name, draw in [("pulse_corners.png", pulse_corners), ("pulse_modes.png", pulse_modes),
                           ("mode_change.png", mode_change)]:
            target = args.output / name
            print(f"drawing {target} from {args.runs}", flush=True)
            draw(args.runs, target)
    except (MeasureError, WaveError, OSError, ValueError) as error:
        print(f"plots: {error}; run make signoff first", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
