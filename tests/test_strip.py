import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHARED = ["vdd", "vss", "ramp", "clk", "az", "band", "en"]


def subcircuits(path):
    """Body lines of each subcircuit in a file, by name, with its ports first."""
    found = {}
    name = None
    for line in (ROOT / path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = [words[2:]]
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name].append(words)
    return found


def test_strip_holds_only_the_three_leaves():
    strip = subcircuits("cells/strip.spice")["channel"]
    assert sorted(words[-1] for words in strip[1:]) == ["core", "latch", "reference"]
    assert all(words[0].lower().startswith("x") for words in strip[1:])


def test_benches_channel_is_the_strip_plus_wire_loads():
    cells = subcircuits("cells/channel.spice")
    strip = subcircuits("cells/strip.spice")["channel"]
    channel = cells["channel"]
    assert channel[0] == strip[0]
    leaves = [words for words in channel[1:] if words[-1] in ("core", "reference", "latch")]
    assert leaves == strip[1:]
    loads = [words[-1] for words in channel[1:] if words not in leaves]
    assert loads, "no wire loads between the leaves"
    for name in loads:
        assert all(words[0].lower().startswith("c") for words in cells[name][1:]), f"{name} holds more than capacitors"


def test_wire_loads_name_their_run():
    text = (ROOT / "cells" / "channel.spice").read_text()
    values = [line for line in text.splitlines() if line[:1].lower() == "c"]
    assert values
    assert all("$" in line and "extraction" in line.split("$", 1)[1] for line in values)


def test_pair_shares_the_tracks_and_keeps_each_column_apart():
    pair = subcircuits("cells/pair.spice")["pair"]
    ports = subcircuits("cells/strip.spice")["channel"][0]
    strips = [dict(zip(ports, words[1:-1])) for words in pair[1:] if words[-1] == "channel"]
    assert len(strips) == 2
    left, right = strips
    for net in SHARED:
        assert left[net] == right[net] == net
    for net in ("col", "iref", "dec"):
        assert left[net] != right[net]
        assert {left[net], right[net]} <= set(pair[0])


def test_pair_includes_the_clean_strip():
    text = (ROOT / "cells" / "pair.spice").read_text()
    assert re.search(r"(?m)^\.include strip\.spice$", text)
