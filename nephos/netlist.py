"""Checks on typed-out netlists."""


def duplicates(text):
    """Instance names that stand twice in one subcircuit, in the order found."""
    found, names = [], set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0].lower() == ".subckt":
            names = set()
        elif not words[0].startswith("."):
            if words[0].lower() in names:
                found.append(words[0])
            names.add(words[0].lower())
    return found
