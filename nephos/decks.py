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
