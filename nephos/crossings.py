"""Channel figures over the grid of the specification's ranges."""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from datetime import date
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "crossings.toml"
LIMITS = [ROOT / "signoff" / "nephos.limits.toml", ROOT / "signoff" / "nephos.toml"]
SIGNOFF = ROOT / "signoff" / "nephos.toml"
DOCUMENT = ROOT / "doc" / "crossings.rst"
BENCHES = ["pulse", "noise", "baseline", "csa_loop", "dummy_loop", "integrator_loop", "startup"]
MODES = ("slow", "fast")

# run once, because the testbench itself toggles the mode
ONCE = ["mode_change"]

# grid axes
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
PASSIVES = [("typ", None, None), ("low", "low", "low"), ("high", "high", "high"),
            ("rlow_chigh", "low", "high"), ("rhigh_clow", "high", "low")]
TEMPERATURES = [(-20, "cold"), (85, "hot")]
SUPPLIES = [1.7, 1.9]

# figures of the grid table, in order
COLUMNS = [
    ("pulse", "peak_mv", "peak (mV)", 1), ("pulse", "gain_mv_per_fc", "gain (mV/fC)", 2),
    ("pulse", "peaking_us", "peaking (us)", 3), ("pulse", "undershoot_pct", "undershoot (%)", 2),
    ("pulse", "max_stage_swing_mv", "swing (mV)", 1), ("pulse", "sink_margin_pct", "sink margin (%)", 1),
    ("noise", "enc_e", "ENC (e-)", 1),
    ("baseline", "offset_mv", "baseline (mV)", 1), ("csa_loop", "phase_margin_deg", "CSA PM (deg)", 1),
    ("csa_loop", "loop_gain_csa_db", "CSA A0 (dB)", 1), ("dummy_loop", "phase_margin_deg", "dummy PM (deg)", 1),
    ("csa_loop", "cdet_min_pf", "least Cdet (pF)", 1), ("integrator_loop", "phase_margin_deg", "int. PM (deg)", 1),
    ("startup", "bias_ua", "bias (uA)", 2),
    ("startup", "settle_us", "settle (us)", 0), ("mode_change", "settle_4mv_us", "mode change (us)", 1),
]

FIGURES = re.compile(r"^(\w+) (\w+)((?: \w+=[^\s:]+)*): (.*)$")
ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) .* at (\w+)((?: \w+=[^\s;,]+)*)"
                 r"(; (\d+) values from [^\s,]+ to [^\s,]+(, (\d+) outside)?)?")
UNMEASURED = re.compile(r"^row (\w+), not measured")
THIN_PERCENT, THIN_DEGREES = 2.0, 3.0


class CrossingError(Exception):
    pass


class Row(NamedTuple):
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    mode: str = "slow"


class Worst(NamedTuple):
    row: Row
    point: str | None
    value: float | None
    left: float | None
    count: int | None


def grid():
    """Every point of the grid as a sign-off corner."""
    points = []
    for process in PROCESSES:
        for passives, res, cap in PASSIVES:
            for temp, word in TEMPERATURES:
                for vdd in SUPPLIES:
                    point = dict(name=f"{process}_{passives}_{word}_{vdd:.1f}".replace(".", "v"),
                                 process=process, vdd=vdd, temp=temp)
                    if res:
                        point.update(res=res, cap=cap)
                    point["params"] = {"vref": round(vdd / 2, 3)}
                    points.append(point)
    return points


def config_text(points):
    # The sign-off refuses a grid point that redefines one of its corners differently,
    # so the project corners among the points stay in step with signoff/nephos.toml.
    lines = ["# Grid of the specification's ranges, run by make crossings and never by CI.",
             "# Typed out by nephos/crossings.py (make crossings-config); change the axes there.",
             "# The sign-off's rows of both modes come with the include.",
             'include = ["signoff/nephos.toml"]']
    for point in points:
        lines += ["", "[[corner]]", f'name = "{point["name"]}"', f'process = "{point["process"]}"',
                  f"vdd = {point['vdd']}", f"temp = {point['temp']}"]
        if "res" in point:
            lines += [f'res = "{point["res"]}"', f'cap = "{point["cap"]}"']
        lines.append(f"params = {{vref = {point['params']['vref']}}}")
    return "\n".join(lines) + "\n"


def configuration(path=SIGNOFF, seen=None):
    """Tables of a configuration file and of every file it includes, includes first."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    tables = []
    for name in table.get("include", []):
        tables += configuration(ROOT / name, seen)
    return tables + [table]


def spec_rows(paths=LIMITS):
    """Every [[spec]] row of the configuration files, as the files give them."""
    for path in paths:
        with open(path, "rb") as handle:
            yield from tomllib.load(handle).get("spec", [])


def row_mode(at):
    """The mode that a row's at selects: slow without one, fast for fast = 1."""
    if not at:
        return "slow"
    if set(at) != {"fast"} or isinstance(at["fast"], bool) or at["fast"] not in (0, 1):
        raise CrossingError(f"the grid runs the slow and the fast mode only, not at = {at}")
    return MODES[int(at["fast"])]


def limits(paths=LIMITS):
    """Rows of the grid's testbenches held at every corner, each with its mode."""
    rows = []
    for row in spec_rows(paths):
        if row["figure"].split(".")[0] not in BENCHES + ONCE:
            continue
        # mismatch rows need samples, which the grid leaves out
        if row.get("stretch") or "samples" in row or "corners" in row and len(row["corners"]) < 5:
            continue
        rows.append(Row(row["name"], row["figure"], row.get("min"), row.get("max"), row.get("unit", ""),
                        row_mode(row.get("at"))))
    return rows


def fast_benches(paths=LIMITS):
    """Testbenches that the sign-off runs in the fast mode for a row of its own."""
    return sorted({row["figure"].split(".")[0] for row in spec_rows(paths)
                   if row["figure"].split(".")[0] in BENCHES and "samples" not in row
                   and row_mode(row.get("at")) == "fast"})


def margin(value, low, high, unit):
    """Distance to the nearer limit, in degrees for a phase margin and in % of the limit otherwise."""
    distances = []
    if low is not None:
        distances.append(value - low if unit == "deg" else 100 * (value - low) / abs(low))
    if high is not None:
        distances.append(high - value if unit == "deg" else 100 * (high - value) / abs(high))
    return min(distances)


def thin(value, unit):
    return value < (THIN_DEGREES if unit == "deg" else THIN_PERCENT)


def run_mode(words):
    """The mode of a run from the parameters printed after its corner."""
    settings = dict(word.split("=", 1) for word in words.split())
    if not settings:
        return "slow"
    try:
        fast = float(settings.pop("fast", "nan"))
    except ValueError:
        fast = float("nan")
    if settings or fast not in (0.0, 1.0):
        raise CrossingError(f"a run at{words} is neither mode")
    return MODES[int(fast)]


def parse(text):
    """Figures by mode, bench and point, and the sign-off's verdict on each row: (mode, points outside)."""
    figures, outside = {}, {}
    for line in text.splitlines():
        if line.startswith("row "):
            match = ROW.match(line)
            if match:
                count = int(match[9] or 0) if match[6] else int(match[2] == "missed")
                outside[match[1]] = (run_mode(match[5]), count)
            elif UNMEASURED.match(line):
                outside[UNMEASURED.match(line)[1]] = (None, None)
            else:
                raise CrossingError(f"unreadable verdict: {line[:200]}")
            continue
        match = FIGURES.match(line)
        if match and match[1] in BENCHES + ONCE:
            values = {}
            for item in match[4].split(", "):
                name, _, value = item.partition("=")
                if not re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", value):
                    raise CrossingError(f"{match[1]} at {match[2]}: unreadable figure {item!r}")
                values[name] = float(value)
            found = figures.setdefault(run_mode(match[3]), {}).setdefault(match[1], {})
            if match[2] in found:
                raise CrossingError(f"{match[1]} at {match[2]}{match[3]} printed twice")
            found[match[2]] = values
    if not figures:
        raise CrossingError("the run printed no figures")
    return figures, outside


def merge(*parts):
    """Figures of several runs in one table; a bench run twice at a point in one mode fails."""
    merged = {}
    for part in parts:
        for mode, benches in part.items():
            for bench, points in benches.items():
                found = merged.setdefault(mode, {}).setdefault(bench, {})
                for point, values in points.items():
                    if point in found:
                        raise CrossingError(f"{bench} at {point} in the {mode} mode came from two runs")
                    found[point] = values
    return merged


def judge(figures, names, rows):
    """Margins of every row at every point, by mode, and the worst point of each row."""
    margins, worst = {mode: {point: {} for point in names} for mode in MODES}, []
    for row in rows:
        row = Row(*row)
        bench, name = row.figure.split(".")
        if bench not in BENCHES + ONCE:
            continue
        printed = figures.get(row.mode, {}).get(bench, {})
        found = []
        for point in names:
            value = printed.get(point, {}).get(name)
            if value is None:
                raise CrossingError(f"{row.figure} has no figure at {point} in the {row.mode} mode")
            left = margin(value, row.low, row.high, row.unit)
            margins[row.mode][point][row.name] = (value, left, row.unit)
            found.append((left, point, value))
        left, point, value = min(found)
        worst.append(Worst(row, point, value, left, sum(1 for item in found if item[0] < 0)))
    return margins, worst


def check_counts(worst, outside):
    """The points found outside each row must agree with the sign-off's own count, in the row's mode."""
    for entry in worst:
        name = entry.row.name
        if name not in outside:
            raise CrossingError(f"the sign-off printed no verdict for row {name}")
        mode, count = outside[name]
        if count is None:
            raise CrossingError(f"row {name}: not measured by the sign-off")
        if mode != entry.row.mode:
            raise CrossingError(f"row {name}: judged in the {mode} mode by the sign-off, {entry.row.mode} here")
        if count != entry.count:
            raise CrossingError(f"row {name}: {entry.count} points outside here, {count} by the sign-off")


def same_point(corner, point):
    keys = ("process", "vdd", "temp")
    return all(corner.get(key) == point.get(key) for key in keys) and \
        corner.get("res", "typ") == point.get("res", "typ") and corner.get("cap", "typ") == point.get("cap", "typ")


def open_rows(path=ROOT / "signoff" / "pending"):
    """Rows that signoff/pending holds open, whose misses are recorded there."""
    return {match[1] for match in re.finditer(r"(?m)^nephos:spec:(\w+)\s", path.read_text())}


def signoff_corners(path=SIGNOFF):
    return [corner for table in configuration(path) for corner in table.get("corner", [])]


def row_corners(paths=LIMITS):
    """The corners that each row with a list of its own is judged at."""
    return {row["name"]: set(row["corners"]) for row in spec_rows(paths) if "corners" in row}


def thin_points(margins, points, skipped=frozenset(), corners=None, lists=None):
    """Grid points where a row comes within its thin margin, and the sign-off corner at each.

    A row with a list of corners of its own holds a point only where that list names the corner.
    """
    corners = signoff_corners() if corners is None else corners
    lists = row_corners() if lists is None else lists
    result = []
    for point in points:
        rows = sorted(row for row, (_, left, unit) in margins[point["name"]].items()
                      if thin(left, unit) and row not in skipped)
        if rows:
            held = [corner["name"] for corner in corners if same_point(corner, point)
                    and all(corner["name"] in lists.get(row, {corner["name"]}) for row in rows)]
            result.append((point["name"], rows, held[0] if held else None))
    return result


def rst(head, rows):
    widths = [max(len(str(row[i])) for row in [head] + rows) for i in range(len(head))]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(head), rule] + [line(row) for row in rows] + [rule])


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def worst_table(worst):
    head = ["row", "figure", "limit", "worst point", "value", "margin", "points outside"]
    rows = []
    for row, point, value, left, count in worst:
        cells = [row.name, row.figure, f"{limit_text(row.low, row.high)} {row.unit}"]
        cells += [point, f"{value:.4g}", f"{left:.1f} deg" if row.unit == "deg" else f"{left:.2f} %", str(count)]
        rows.append(cells)
    return rst(head, rows)


def largest(figures, names, bench, name, key=abs):
    """The point with the largest value of an unjudged figure."""
    found = [(key(figures[bench][point][name]), point, figures[bench][point][name]) for point in names
             if name in figures.get(bench, {}).get(point, {})]
    if len(found) != len(names):
        raise CrossingError(f"{bench}.{name} is missing at {len(names) - len(found)} points")
    return max(found)[1:]


def extra_lines(figures, names):
    detector_point, detector = largest(figures, names, "csa_loop", "cdet_min_pf")
    offset_point, offset = largest(figures, names, "baseline", "offset_mv")
    return (f"The smallest detector that keeps 45 degrees of CSA phase margin is largest at {detector_point}, "
            f"{detector:.2f} pF. The nominal baseline, without mismatch, is largest at {offset_point}, {offset:.1f} mV.")


def columns(figures):
    """The grid's columns of the testbenches run in one mode."""
    return [column for column in COLUMNS if column[0] in figures]


def grid_table(figures, names, margins):
    shown = columns(figures)
    head = ["point"] + [title for _, _, title, _ in shown] + ["rows missed"]
    rows = []
    for point in names:
        cells = [point]
        for bench, name, _, digits in shown:
            value = figures.get(bench, {}).get(point, {}).get(name)
            cells.append("none" if value is None else f"{value:.{digits}f}")
        missed = sorted(row for row, (_, left, _) in margins[point].items() if left < 0)
        cells.append(", ".join(missed) or "none")
        rows.append(cells)
    return rst(head, rows)


def thin_table(found, skipped):
    head = ["point", "rows within 2 % (3 deg)", "sign-off corner"]
    if not found:
        table = "No point comes within 2 % (3 degrees) of a limit."
    else:
        table = rst(head, [[name, ", ".join(rows), held or "not run by the sign-off"] for name, rows, held in found])
    if not skipped:
        return table
    return table + f"\n\nOpen rows of signoff/pending, not counted here: {', '.join(sorted(skipped))}."


def write_section(text, tag, body, name=DOCUMENT.name):
    begin, end = f".. begin {tag}", f".. end {tag}"
    if begin not in text or end not in text:
        raise CrossingError(f"{name} has no {tag} section")
    return text[:text.index(begin)] + "\n".join([begin, "", body, "", end]) + text[text.index(end) + len(end):]


def section(mode, kind, view):
    """The marker tag of a table: the slow mode keeps the tags it had before the fast mode."""
    return f"{kind} {view}" if mode == "slow" else f"{kind} {mode} {view}"


def commit():
    """The checkout's commit, marked where the tree differs from it."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def simulate(benches, names, jobs, schematic, out, at=()):
    """One signoff sim call; a missed or unmeasured row ends it with an error code, after its figures."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *benches, "--corner", ",".join(names),
               "-j", str(jobs), "--samples", "0", "--out", str(out), *at] + (["--schematic"] if schematic else [])
    print(f"running {', '.join(benches)} at {len(names)} points on {jobs} cores{' ' + ' '.join(at) if at else ''}",
          flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "crossings.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 and not re.search(r"(?m)^row \w+, (missed|not measured)", done.stdout):
        raise CrossingError(f"signoff sim failed, see {out}/crossings.log:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    print(f"took {time.monotonic() - start:.0f} s", flush=True)
    return done.stdout


def reuse(benches, names, jobs, schematic, out, at=()):
    """The output of an earlier signoff sim call into out, in place of a new one."""
    path = Path(out) / "crossings.log"
    print(f"reading {path} in place of running {', '.join(benches)}", flush=True)
    try:
        return path.read_text()
    except OSError as error:
        raise CrossingError(f"no earlier run to reuse: {error}") from None


def failed_runs(text):
    """(bench, mode) of every run of the grid's testbenches that printed an error in place of figures."""
    failed = set()
    for line in text.splitlines():
        match = FIGURES.match(line)
        if match and match[1] in BENCHES + ONCE and not re.match(r"\w+=", match[4]):
            failed.add((match[1], run_mode(match[3])))
    return sorted(failed)


def splice(text, again, bench, mode):
    """The log text with bench's figures in one mode, and the verdicts of its rows in that mode, from again."""
    rows = {row.name for row in limits() if row.figure.split(".")[0] == bench and row.mode == mode}

    def ours(line):
        figures = FIGURES.match(line)
        if figures and not line.startswith("row "):
            return figures[1] == bench and run_mode(figures[3]) == mode
        verdict = re.match(r"^row (\w+),", line)
        return bool(verdict) and verdict[1] in rows

    kept = [line for line in text.splitlines() if not ours(line)]
    return "\n".join(kept + [line for line in again.splitlines() if ours(line)]) + "\n"


def resumed(run, jobs, schematic):
    """A run function that reads each call's earlier log, runs it where there is none, and runs
    again every testbench of a call that lost a run (an ngspice crash or a time-out), in that mode,
    unless an earlier resume left that run's log."""
    def call(benches, names, _jobs, _schematic, out, at=()):
        path = Path(out) / "crossings.log"
        text = reuse(benches, names, jobs, schematic, out) if path.exists() else run(benches, names, jobs, schematic, out, at)
        for bench, mode in failed_runs(text):
            print(f"{bench} lost a run in the {mode} mode, so it runs again at every point", flush=True)
            folder = Path(out) / "again" / f"{bench}_{mode}"
            at = ("--at", "fast=1") if mode == "fast" else ()
            again = (reuse if (folder / "crossings.log").exists() else run)([bench], names, jobs, schematic, folder, at)
            text = splice(text, again, bench, mode)
        return text
    return call


def run_grid(names, jobs, schematic, out, run=simulate):
    """Both modes of every bench: each row in its own mode first, then the benches that no fast row runs."""
    both = fast_benches()
    figures, outside = parse(run(BENCHES + ONCE, names, jobs, schematic, out / "rows"))
    rest = [bench for bench in BENCHES if bench not in both]
    if rest:
        fast, _ = parse(run(rest, names, jobs, schematic, out / "fast", ("--at", "fast=1")))
        figures = merge(figures, fast)
    return figures, outside


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the channel testbenches over the grid in both modes")
    parser.add_argument("--config-only", action="store_true", help="write benches/crossings.toml and stop")
    parser.add_argument("--schematic", action="store_true", help="simulate the drawn core's schematic")
    parser.add_argument("--points", help="these grid points only, with commas")
    parser.add_argument("--document", type=Path, help="write the tables here (default doc/crossings.rst, "
                        "and none for a subset of points)")
    parser.add_argument("--out", type=Path, default=Path("build/crossings"), help="folder of the runs")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs that an earlier call left in --out instead of simulating, "
                             "for a design that has not changed since")
    parser.add_argument("--resume", action="store_true",
                        help="as --reuse, but run a call that left no log, and run again a testbench that lost a run")
    args = parser.parse_args(argv)

    points = grid()
    CONFIG.write_text(config_text(points))
    print(f"wrote {CONFIG.relative_to(ROOT)} with {len(points)} points")
    if args.config_only:
        return 0

    try:
        names = [point["name"] for point in points]
        if args.points:
            unknown = [name for name in args.points.split(",") if name not in names]
            if unknown:
                raise CrossingError(f"not grid points: {', '.join(unknown)}")
            names = args.points.split(",")
        document = args.document or (None if args.points else DOCUMENT)
        if args.points and document and document.resolve() == DOCUMENT:
            raise CrossingError(f"a subset of points would replace the full grid in {DOCUMENT.relative_to(ROOT)}")
        chosen = [point for point in points if point["name"] in names]

        run = resumed(simulate, args.jobs, args.schematic) if args.resume else reuse if args.reuse else simulate
        figures, outside = run_grid(names, args.jobs, args.schematic, args.out, run)
        margins, worst = judge(figures, names, limits())
        check_counts(worst, outside)
        for row, point, value, left, count in worst:
            print(f"{row.name} ({row.mode}): worst {value:.4g} at {point}, "
                  f"margin {left:.2f}{' deg' if row.unit == 'deg' else ' %'}, {count} outside")

        skipped = open_rows()
        found = {mode: thin_points(margins[mode], chosen, skipped) for mode in MODES}
        for mode in MODES:
            for name, rows, held in found[mode]:
                print(f"thin, {mode} mode: {name} ({', '.join(rows)}): {held or 'not a sign-off corner'}")
        if document is None:
            return 0

        view = "schematic" if args.schematic else "extracted"
        text = (document if document.exists() else DOCUMENT).read_text()
        subset = f", {len(names)} points only" if args.points else ""
        for mode in MODES:
            stamp = (f"Made by ``make crossings{' VIEW=schematic' if args.schematic else ''}`` at commit {commit()} "
                     f"on {date.today().isoformat()}, {view} core, {mode} mode{subset}.")
            own = [entry for entry in worst if entry.row.mode == mode]
            text = write_section(text, section(mode, "worst", view),
                                 stamp + "\n\n" + worst_table(own) + "\n\n" + extra_lines(figures[mode], names), document.name)
            text = write_section(text, section(mode, "thin", view), thin_table(found[mode], skipped), document.name)
            text = write_section(text, section(mode, "grid", view), grid_table(figures[mode], names, margins[mode]),
                                 document.name)
        document.parent.mkdir(parents=True, exist_ok=True)
        document.write_text(text)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"wrote {document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
