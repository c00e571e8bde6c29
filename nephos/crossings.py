"""Channel figures over the grid of the specification's ranges."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "crossings.toml"
LIMITS = [ROOT / "signoff" / "nephos.limits.toml", ROOT / "signoff" / "nephos.toml"]
SIGNOFF = ROOT / "signoff" / "nephos.toml"
DOCUMENT = ROOT / "doc" / "crossings.rst"
BENCHES = ["pulse", "noise", "baseline", "csa_loop", "dummy_loop", "integrator_loop", "startup"]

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
    ("pulse", "max_stage_swing_mv", "swing (mV)", 1), ("noise", "enc_e", "ENC (e-)", 1),
    ("baseline", "offset_mv", "baseline (mV)", 1), ("csa_loop", "phase_margin_deg", "CSA PM (deg)", 1),
    ("csa_loop", "loop_gain_csa_db", "CSA A0 (dB)", 1), ("dummy_loop", "phase_margin_deg", "dummy PM (deg)", 1),
    ("csa_loop", "cdet_min_pf", "least Cdet (pF)", 1), ("integrator_loop", "phase_margin_deg", "int. PM (deg)", 1),
    ("startup", "bias_ua", "bias (uA)", 2),
    ("startup", "settle_us", "settle (us)", 0),
]
FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) .* at (\w+)(; (\d+) values from [^\s,]+ to [^\s,]+(, (\d+) outside)?)?")
THIN_PERCENT, THIN_DEGREES = 2.0, 3.0


class CrossingError(Exception):
    pass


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
    lines = ["# Grid of the specification's ranges, run by make crossings and never by CI.",
             "# Typed out by nephos/crossings.py (make crossings-config); change the axes there.",
             'include = ["signoff/nephos.limits.toml", "benches/channel.toml"]']
    for point in points:
        lines += ["", "[[corner]]", f'name = "{point["name"]}"', f'process = "{point["process"]}"',
                  f"vdd = {point['vdd']}", f"temp = {point['temp']}"]
        if "res" in point:
            lines += [f'res = "{point["res"]}"', f'cap = "{point["cap"]}"']
        lines.append(f"params = {{vref = {point['params']['vref']}}}")
    return "\n".join(lines) + "\n"


def spec_rows(paths=LIMITS):
    """Every [[spec]] row of the configuration files, as the files give them."""
    for path in paths:
        with open(path, "rb") as handle:
            yield from tomllib.load(handle).get("spec", [])


def limits(paths=LIMITS):
    """Rows held at every corner, by figure: (row, min, max, unit)."""
    rows = []
    for row in spec_rows(paths):
        # mismatch rows need samples, which the grid leaves out
        if row.get("stretch") or "samples" in row or "corners" in row and len(row["corners"]) < 5:
            continue
        rows.append((row["name"], row["figure"], row.get("min"), row.get("max"), row.get("unit", "")))
    return rows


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


def parse(text):
    """Figures by bench and point, and the sign-off's count of points outside each row."""
    figures, outside = {}, {}
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            outside[match[1]] = int(match[8] or 0) if match[5] else int(match[2] == "missed")
            continue
        match = FIGURES.match(line)
        if match and match[1] in BENCHES:
            values = {}
            for item in match[3].split(", "):
                name, _, value = item.partition("=")
                if not re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", value):
                    raise CrossingError(f"{match[1]} at {match[2]}: unreadable figure {item!r}")
                values[name] = float(value)
            figures.setdefault(match[1], {})[match[2]] = values
    if not figures:
        raise CrossingError("the run printed no figures")
    return figures, outside


def judge(figures, names, rows):
    """Margins of every row at every point, and the worst point of each row."""
    margins, worst = {}, []
    for row, figure, low, high, unit in rows:
        bench, name = figure.split(".")
        if bench not in BENCHES:
            continue
        found = []
        for point in names:
            value = figures.get(bench, {}).get(point, {}).get(name)
            if value is None:
                raise CrossingError(f"{figure} has no figure at {point}")
            left = margin(value, low, high, unit)
            margins.setdefault(point, {})[row] = (value, left, unit)
            found.append((left, point, value))
        left, point, value = min(found)
        worst.append((row, figure, low, high, unit, point, value, left, sum(1 for item in found if item[0] < 0)))
    return margins, worst


def check_counts(worst, outside):
    """The points found outside each locked row must agree with the sign-off's own count."""
    locked = {row[0] for row in limits(LIMITS[:1])}
    for row, _, _, _, _, point, _, _, count in worst:
        if row not in locked:
            continue
        if row not in outside:
            raise CrossingError(f"the sign-off printed no verdict for row {row}")
        if outside[row] != count:
            raise CrossingError(f"row {row}: {count} points outside here, {outside[row]} by the sign-off")


def same_point(corner, point):
    keys = ("process", "vdd", "temp")
    return all(corner.get(key) == point.get(key) for key in keys) and \
        corner.get("res", "typ") == point.get("res", "typ") and corner.get("cap", "typ") == point.get("cap", "typ")


def open_rows(path=ROOT / "signoff" / "pending"):
    """Rows that signoff/pending holds open, whose misses are recorded there."""
    return {match[1] for match in re.finditer(r"(?m)^nephos:spec:(\w+)\s", path.read_text())}


def thin_points(margins, points, skipped=frozenset()):
    """Grid points where a row comes within its thin margin, and whether the sign-off runs each."""
    corners = []
    for path in LIMITS:
        with open(path, "rb") as handle:
            corners += tomllib.load(handle).get("corner", [])
    result = []
    for point in points:
        rows = sorted(row for row, (_, left, unit) in margins[point["name"]].items()
                      if thin(left, unit) and row not in skipped)
        if rows:
            held = [corner["name"] for corner in corners if same_point(corner, point)]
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
    rows = [[row, figure, f"{limit_text(low, high)} {unit}", point, f"{value:.4g}",
             f"{left:.1f} deg" if unit == "deg" else f"{left:.2f} %", str(count)]
            for row, figure, low, high, unit, point, value, left, count in worst]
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


def grid_table(figures, names, margins):
    head = ["point"] + [title for _, _, title, _ in COLUMNS] + ["rows missed"]
    rows = []
    for point in names:
        cells = [point]
        for bench, name, _, digits in COLUMNS:
            value = figures.get(bench, {}).get(point, {}).get(name)
            cells.append("none" if value is None else f"{value:.{digits}f}")
        missed = sorted(row for row, (_, left, _) in margins[point].items() if left < 0)
        cells.append(", ".join(missed) or "none")
        rows.append(cells)
    return rst(head, rows)


def thin_table(found, skipped):
    head = ["point", "rows within 2 % (3 deg)", "sign-off corner"]
    table = rst(head, [[name, ", ".join(rows), held or "not run by the sign-off"] for name, rows, held in found])
    if not skipped:
        return table
    return table + f"\n\nOpen rows of signoff/pending, not counted here: {', '.join(sorted(skipped))}."


def write_section(text, tag, body):
    begin, end = f".. begin {tag}", f".. end {tag}"
    if begin not in text or end not in text:
        raise CrossingError(f"{DOCUMENT.name} has no {tag} section")
    return text[:text.index(begin)] + "\n".join([begin, "", body, "", end]) + text[text.index(end) + len(end):]


def commit():
    """The checkout's commit, marked where the tree differs from it."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def run(names, jobs, schematic):
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *BENCHES, "--corner", ",".join(names),
               "-j", str(jobs), "--samples", "0"] + (["--schematic"] if schematic else [])
    print(f"running {len(BENCHES)} testbenches at {len(names)} points on {jobs} cores", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "crossings.log").write_text(done.stdout + done.stderr)
    # a missed row ends the run with an error code, after its figures
    if done.returncode != 0 and not re.search(r"(?m)^row \w+, missed", done.stdout):
        raise CrossingError(f"signoff sim failed, see build/crossings.log:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the channel testbenches over the grid")
    parser.add_argument("--config-only", action="store_true", help="write benches/crossings.toml and stop")
    parser.add_argument("--schematic", action="store_true", help="simulate the drawn core's schematic")
    parser.add_argument("--points", help="these grid points only, with commas, and no document")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    points = grid()
    CONFIG.write_text(config_text(points))
    print(f"wrote {CONFIG.relative_to(ROOT)} with {len(points)} points")
    if args.config_only:
        return 0
    names = args.points.split(",") if args.points else [point["name"] for point in points]

    try:
        figures, outside = parse(run(names, args.jobs, args.schematic))
        margins, worst = judge(figures, names, limits())
        check_counts(worst, outside)
        for row, figure, _, _, unit, point, value, left, count in worst:
            print(f"{row}: worst {value:.4g} at {point}, margin {left:.2f}{' deg' if unit == 'deg' else ' %'}, {count} outside")
        if args.points:
            return 0
        skipped = open_rows()
        found = thin_points(margins, points, skipped)
        view = "schematic" if args.schematic else "extracted"
        stamp = (f"Made by ``make crossings{' VIEW=schematic' if args.schematic else ''}`` at commit {commit()} "
                 f"on {date.today().isoformat()}, {view} core.")
        text = DOCUMENT.read_text()
        text = write_section(text, f"worst {view}", stamp + "\n\n" + worst_table(worst) + "\n\n" + extra_lines(figures, names))
        text = write_section(text, f"thin {view}", thin_table(found, skipped))
        text = write_section(text, f"grid {view}", grid_table(figures, names, margins))
        DOCUMENT.write_text(text)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    for name, rows, held in found:
        print(f"thin: {name} ({', '.join(rows)}): {held or 'not a sign-off corner'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
