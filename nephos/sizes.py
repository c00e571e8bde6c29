"""Device sizes of the drawn core, shared by its generator and its layout."""

import tomllib
from pathlib import Path

CORE = Path(__file__).resolve().parent.parent / "cells" / "csa_core.toml"


class SizeError(Exception):
    pass


def core_sizes(path=CORE):
    """The sizes of csa_core, each MOS unit as a (w, l, nf) tuple."""
    try:
        sizes = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"{path}: {error}") from error
    for key, value in sizes.items():
        if isinstance(value, list):
            if len(value) != 3 or not all(isinstance(item, (int, float)) for item in value):
                raise SizeError(f"{path}: {key} must be [w, l, nf]")
            sizes[key] = tuple(value)
        elif isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizeError(f"{path}: {key} must be a number")
    return sizes


def mim_side(pf):
    """Side in um of a square cap_mim_m3_1 of pf picofarads, at 2 fF/um^2 and 0.15 um of edge growth."""
    return round((pf / 2e-3) ** 0.5 - 0.15, 2)
