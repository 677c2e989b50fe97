import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402

DECKS = sorted((ROOT / "benches").glob("*.sp")) + [ROOT / "cells" / "channel.spice"]
TEMPLATES = {name: getattr(bench, name) for name in ("PREAMP", "APPROACH", "KICKBACK", "SUPPLY")}


def instances(text, cell):
    """Node lists of every instance of a cell, by its last field."""
    return [line.split()[1:-1] for line in text.splitlines()
            if line[:1].lower() == "x" and line.split()[-1] == cell]


def texts():
    yield from ((deck.name, deck.read_text()) for deck in DECKS)
    yield from TEMPLATES.items()


@pytest.mark.parametrize("name, text", list(texts()))
def test_latch_beside_a_core_reads_the_held_reference(name, text):
    # the latch's inp must be ref, the reference cell's output, wherever the core drives its inn
    for latch in instances(text, "latch"):
        if instances(text, "core") and latch[3] == "vout":
            references = instances(text, "reference")
            assert references, f"{name}: a latch on vout with no reference cell"
            assert latch[2] == references[0][4], f"{name}: the latch's inp is {latch[2]}, not the reference"
            assert references[0][2] == "vout"


def test_reference_ports():
    text = (ROOT / "cells" / "reference.spice").read_text()
    assert re.search(r"^\.subckt reference vdd vss vout az ref$", text, re.MULTILINE)


def test_hold_returns_to_the_supply():
    # the held reference follows VDD only through caps returned to vdd
    text = (ROOT / "cells" / "reference.spice").read_text() + (ROOT / "cells" / "latch.spice").read_text()
    holds = [line.split() for line in text.splitlines() if "cap_mim" in line and line.split()[1] in ("ref", "copy", "gate_p")]
    assert len(holds) == 4
    assert all(fields[2] == "vdd" for fields in holds)
