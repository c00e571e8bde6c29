"""Channel figures at the crossings of the specification's ranges."""

import argparse
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
LIMITS = ROOT / "signoff" / "nephos.limits.toml"
DOCUMENT = ROOT / "doc" / "crossings.rst"
BENCHES = ["pulse", "linearity", "noise", "baseline", "power", "csa_loop", "dummy_loop", "integrator_loop", "startup"]

# judged figures, in the order of the table
COLUMNS = [
    ("pulse", "peak_mv", "peak (mV)", 1), ("pulse", "peaking_us", "peaking (us)", 3),
    ("pulse", "undershoot_pct", "undershoot (%)", 2), ("pulse", "max_stage_swing_mv", "swing (mV)", 1),
    ("linearity", "inl_pct", "INL (% FS)", 3), ("noise", "enc_e", "ENC (e-)", 1),
    ("baseline", "offset_mv", "baseline (mV)", 1), ("power", "power_mw", "power (mW)", 3),
    ("csa_loop", "phase_margin_deg", "CSA PM (deg)", 1), ("csa_loop", "loop_gain_csa_db", "CSA A0 (dB)", 1),
    ("dummy_loop", "phase_margin_deg", "dummy PM (deg)", 1), ("integrator_loop", "phase_margin_deg", "int. PM (deg)", 1),
    ("startup", "bias_ua", "bias (uA)", 2), ("startup", "settle_us", "settle (us)", 0),
]
STATISTIC = {"baseline": "offset_mv"}
FIGURES = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) .* at (\w+)")


class CrossingError(Exception):
    pass


def crossing_names():
    with open(ROOT / CONFIG, "rb") as handle:
        own = tomllib.load(handle)["corner"]
    return [entry["name"] for entry in own]


def unjudged_rows():
    """Stretch rows, and rows held at typical only whose figure no project row holds everywhere."""
    with open(LIMITS, "rb") as handle:
        locked = tomllib.load(handle)["spec"]
    with open(ROOT / "signoff" / "nephos.toml", "rb") as handle:
        everywhere = {row["figure"] for row in tomllib.load(handle).get("spec", []) if len(row.get("corners", "all")) > 1}
    return {row["name"] for row in locked
            if row.get("stretch") or row.get("corners") == ["tt"] and row["figure"] not in everywhere}


def parse(bench, text):
    """Figures and row verdicts by corner from the printout of one signoff sim run."""
    figures, verdicts = {}, {}
    for line in text.splitlines():
        match = FIGURES.match(line)
        if match and match[1] == bench:
            values = {}
            # a mismatch run prints ranges, and its judged figure comes from the row below
            for item in ([] if match[3] else match[4].split(", ")):
                name, _, value = item.partition("=")
                number = re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", value)
                if not number:
                    raise CrossingError(f"{bench} at {match[2]}: unreadable figure {item!r}")
                values[name] = float(value)
            figures[match[2]] = values
            continue
        match = ROW.match(line)
        if match:
            verdicts.setdefault(match[4], []).append((match[1], match[2] == "met", float(match[3])))
            if "3sigma" in line:
                figures.setdefault(match[4], {})[STATISTIC[bench]] = float(match[3])
    if not figures:
        raise CrossingError(f"{bench}: the run printed no figures")
    return figures, verdicts


def printed(bench, corner, text):
    """Whether a run's printout holds the bench's figures at this corner."""
    return re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}( mismatch)?:", text) is not None


def run(bench, schematic, corner=None):
    command = ["signoff", "sim", CONFIG, bench] + (["--schematic"] if schematic else []) + (["--corner", corner] if corner else [])
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # a missed row ends the run with an error code, after its figures
    if done.returncode != 0 and not re.search(r"(?m)^row \w+, missed", done.stdout):
        raise CrossingError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def table(figures, verdicts, names, unjudged):
    head = ["crossing"] + [title for _, _, title, _ in COLUMNS] + ["rows missed"]
    rows = []
    for corner in names:
        cells = [corner]
        for bench, name, _, digits in COLUMNS:
            value = figures.get(bench, {}).get(corner, {}).get(name)
            cells.append("no figure" if value is None else f"{value:.{digits}f}")
        missed = sorted({row for row, met, _ in verdicts.get(corner, []) if not met and row not in unjudged})
        absent = [title for (bench, name, title, _), cell in zip(COLUMNS, cells[1:]) if cell == "no figure"]
        cells.append(", ".join(missed + [f"{title} not measured" for title in absent]) or "none")
        rows.append(cells)
    return head, rows


def rst(head, rows):
    widths = [max(len(str(row[i])) for row in [head] + rows) for i in range(len(head))]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(head), rule] + [line(row) for row in rows] + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the channel testbenches at the crossings")
    parser.add_argument("--schematic", action="store_true", help="simulate the drawn core's schematic")
    args = parser.parse_args(argv)
    view = "schematic" if args.schematic else "extracted"
    names, unjudged = crossing_names(), unjudged_rows()

    figures, verdicts = {}, {}
    try:
        for bench in BENCHES:
            # a bench whose rows name fewer corners runs at each crossing alone
            texts = [run(bench, args.schematic)]
            texts += [run(bench, args.schematic, corner) for corner in names if not printed(bench, corner, texts[0])]
            found, judged = parse(bench, "\n".join(texts))
            figures[bench] = found
            for corner, rows in judged.items():
                verdicts.setdefault(corner, []).extend(rows)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    head, rows = table(figures, verdicts, names, unjudged)
    command = "make crossings" + (" VIEW=schematic" if args.schematic else "")
    section = [f".. begin {view}", "", f"Made by ``{command}`` on {date.today().isoformat()}.", "", rst(head, rows), "", f".. end {view}"]
    text = DOCUMENT.read_text()
    begin, end = f".. begin {view}", f".. end {view}"
    if begin not in text or end not in text:
        print(f"crossings: {DOCUMENT} has no {view} section", file=sys.stderr)
        return 1
    text = text[:text.index(begin)] + "\n".join(section) + text[text.index(end) + len(end):]
    DOCUMENT.write_text(text)
    print(f"wrote the {view} table of {DOCUMENT}")
    for cells in rows:
        print(f"{cells[0]}: {cells[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
