"""Block runs for the model fits"""

import shutil
import sys
from pathlib import Path

from .corners import run_ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "model"


def run_decks(folder, decks, required, error):
    """Copy each block deck into folder and run it, raising error when a run fails or writes no table.

    decks maps each deck under benches/model to the tables it must write, and
    required names the files that folder must hold first.
    """
    folder = Path(folder).resolve()
    for name in required:
        if not (folder / name).is_file():
            raise error(f"{folder}: no {name}")

    for deck, tables in decks.items():
        log = deck.replace(".spice", ".log")
        shutil.copy(BENCHES / deck, folder / deck)
        # drop old tables, so that one left from an earlier run is never read
        for table in tables:
            (folder / table).unlink(missing_ok=True)
        print(f"running {deck} in {folder}", file=sys.stderr, flush=True)
        try:
            run_ngspice(folder, deck, log)
        except SystemExit as failure:
            raise error(str(failure)) from None
        for table in tables:
            if not (folder / table).is_file():
                raise error(f"{deck} wrote no {table}; see {folder / log}")
