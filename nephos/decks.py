"""Testbench rewriting"""

import re


def rewrite(deck_text, kit, channel, instance=None, control=(), edit=None):
    """A channel testbench with its kit, its channel include, its instance and its control block replaced.

    edit, where given, maps every other line to the lines that stand in its place.
    """
    lines = []
    for line in deck_text.splitlines():
        if line.startswith(".lib "):
            lines += kit
        elif line.startswith(".include cells/channel.spice"):
            lines += channel
        elif instance and re.match(r"xdut .* channel\s*$", line):
            lines.append(re.sub(r"channel\s*$", instance, line))
        elif line.strip() == ".control":
            lines += [line, *control]
        else:
            lines += edit(line) if edit else [line]
    return "\n".join(lines) + "\n"


MODE_FILE = "mode.spice"
MODE_PARAM = re.compile(r"(?mi)^\.param\s+fast\s*=\s*(\S*)\s*$")
MODES = {0: "slow", 1: "fast"}


class ModeError(ValueError):
    pass


def mode_values(text):
    """The value of every .param fast line of a deck or header."""
    return MODE_PARAM.findall(text)


def mode_of(values, source):
    """0 for the slow mode or 1 for the fast one, from the .param fast values of one source."""
    if not values:
        raise ModeError(f"{source} sets no mode")
    modes = set()
    for value in values:
        try:
            number = float(value)
        except ValueError:
            raise ModeError(f"{source} sets the mode to {value!r}, not 0 or 1") from None
        if number not in MODES:
            raise ModeError(f"{source} sets the mode to {value!r}, not 0 or 1")
        modes.add(int(number))
    if len(modes) > 1:
        raise ModeError(f"{source} sets the mode twice, to {' and '.join(values)}")
    return modes.pop()


def mode_line(fast):
    if fast not in MODES:
        raise ModeError(f"the mode is {fast!r}, not 0 or 1")
    return f".param fast={int(fast)}"


def run_folder(runs, corner, fast):
    """A command testbench's folder of one corner in one mode; a fast run's name carries its parameter."""
    if not fast:
        return runs / corner
    found = sorted(runs.glob(f"{corner}_fast_1*"))
    if len(found) != 1:
        raise OSError(f"{len(found)} fast-mode runs of {corner} in {runs}, not one")
    return found[0]
