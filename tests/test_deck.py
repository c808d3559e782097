"""Deck template tests"""

import pytest

from ocf.deck import DeckError, fill


def test_fill_replaces_every_placeholder():
    values = {k: "1" for k in ("CELL", "PIN", "TEMP", "VDD", "SLEW", "SETTLE", "PORTS",
                               "LOAD", "SIDE_LEVELS", "STEP", "STOP")}
    text = fill("pincap", values)
    assert "<<" not in text and ">>" not in text


def test_missing_value_fails():
    with pytest.raises(DeckError, match="no value for"):
        fill("pincap", {"CELL": "x"})


def test_unused_value_fails():
    values = {k: "1" for k in ("CELL", "PIN", "TEMP", "VDD", "SLEW", "SETTLE", "PORTS",
                               "LOAD", "SIDE_LEVELS", "STEP", "STOP", "EXTRA")}
    with pytest.raises(DeckError, match="EXTRA"):
        fill("pincap", values)


def test_missing_template_fails():
    with pytest.raises(DeckError, match="not found"):
        fill("nokit", {})


def test_options_follow_the_title_and_none_leave_the_text():
    values = {k: "1" for k in ("CELL", "PIN", "TEMP", "VDD", "SLEW", "SETTLE", "PORTS",
                               "LOAD", "SIDE_LEVELS", "STEP", "STOP")}
    plain = fill("pincap", values)
    assert fill("pincap", values, options="") == plain
    text = fill("pincap", values, options="abstol=1e-11")
    lines = text.splitlines()
    print("\n".join(lines[:4]))
    assert lines[0] == plain.splitlines()[0] and lines[2] == ".options abstol=1e-11"
    assert "\n".join(lines[:1] + lines[3:]) == plain.rstrip("\n")
    # the deck's own abstol comes later, so it wins for the capacitance deck
    assert lines.index(".options abstol=1e-11") < lines.index(".options abstol=1e-10")
