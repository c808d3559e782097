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
