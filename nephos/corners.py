"""Corner headers for running a deck by hand."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "nephos.limits.toml"


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def section_lines(library, name):
    text = library.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise SystemExit(f"no section {name} in {library}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section_lines(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, pdk_root, mismatch=False, seed=1):
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    section = corner["process"] + ("_mm" if mismatch else "")
    lines = list(section_lines(library, section))

    # swap the passive corner; the kit pairs passives with tt only
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        lines = [line.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
                 .replace("res_typical__cap_typical", f"res_{res}__cap_{cap}") for line in lines]

    lines += [f".option seed={seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return f"* {corner['name']} models and parameters\n" + "\n".join(lines) + "\n"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return root


# the start-up lines of the sign-off command, which read the kit as the judged runs do
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def run_ngspice(folder, deck, log):
    """Run one deck in batch mode in its folder, failing with the log's path."""
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / log, "w") as handle:
        # Line buffering keeps ngspice's notes on stderr out of the printed numbers.
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {deck}; see {folder / log}")

    # ngspice exits 0 after an error inside .control, such as wrdata of a missing vector
    errors = [line for line in (folder / log).read_text(errors="replace").splitlines() if line.startswith("Error")]
    if errors:
        raise SystemExit(f"ngspice reported {errors[0]!r} on {deck}; see {folder / log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a corner header for hand runs")
    parser.add_argument("corner")
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("-o", "--output", type=Path)
    args = parser.parse_args(argv)

    root = args.pdk_root or pdk_root()
    table = corners()
    if args.corner not in table:
        raise SystemExit(f"unknown corner {args.corner}; known: {', '.join(table)}")
    text = header(table[args.corner], root, args.mismatch, args.seed)
    if args.output:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(text)
        print(f"wrote {args.output}")
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
