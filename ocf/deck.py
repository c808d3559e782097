"""Deck templates"""

import re
from pathlib import Path

DECK_DIR = Path(__file__).resolve().parent.parent / "decks"
PLACEHOLDER = re.compile(r"<<([A-Z0-9_]+)>>")


class DeckError(Exception):
    pass


def template_path(name):
    return DECK_DIR / f"{name}.sp"


def with_options(text, options, why="this cell's own options at this corner"):
    """The deck with ngspice options right after its title line and a comment that says why, where a setting the
    deck makes for itself later in its text still wins; no options leave the text as it is."""
    if not options:
        return text
    title, _, rest = text.partition("\n")
    return f"{title}\n* {why}\n.options {options}\n{rest}"


def fill(name, values, options=""):
    """The template with every <<KEY>> replaced, and the cell's own options; a missing or unused key is an
    error."""
    path = template_path(name)
    if not path.is_file():
        raise DeckError(f"deck template not found: {path}")
    text = path.read_text()
    wanted = set(PLACEHOLDER.findall(text))
    missing = wanted - set(values)
    if missing:
        raise DeckError(f"{path.name}: no value for {', '.join(sorted(missing))}")
    unused = set(values) - wanted
    if unused:
        raise DeckError(f"{path.name}: no placeholder for {', '.join(sorted(unused))}")
    return with_options(PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text), options)


def spice_number(value):
    """A number in plain exponent form, which ngspice reads in netlists and in alterparam."""
    # twelve digits, so that a scaled settle window keeps the stop time that the measurement expects
    return f"{value:.12g}"
