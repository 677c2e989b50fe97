import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "join_loads"
sys.path.insert(0, str(ROOT / "layout"))

import join_loads  # noqa: E402


def leaves(folder):
    return {leaf: folder / f"{leaf}.spice" for leaf in join_loads.LEAVES}


def test_known_loads():
    # vout: 8.0 in the strip less 3.0 (core), 1.0 (reference) and 2.0 (latch's inn)
    # ref: 5.0 less 1.0 (reference) and 1.5 (latch's inp); az: 2.25 less 1.0 and 0.25
    loads = join_loads.join_loads(CASES / "channel.spice", leaves(CASES))
    assert loads["vout"] == pytest.approx(2.0)
    assert loads["ref"] == pytest.approx(2.5)
    assert loads["az"] == pytest.approx(1.0)


def test_latch_ports_count_on_their_strip_nets(tmp_path):
    # a larger load on the latch's inp must come off ref, not vout
    for path in CASES.glob("*.spice"):
        shutil.copy(path, tmp_path)
    latch = tmp_path / "latch.spice"
    latch.write_text(latch.read_text().replace("C1 inp vss 1.5e-15", "C1 inp vss 2.5e-15"))
    loads = join_loads.join_loads(tmp_path / "channel.spice", leaves(tmp_path))
    assert loads["ref"] == pytest.approx(1.5)
    assert loads["vout"] == pytest.approx(2.0)


def test_suffixes():
    assert join_loads.value("10f") == pytest.approx(1e-14)
    assert join_loads.value("1.5e-15") == pytest.approx(1.5e-15)
    assert join_loads.value("2p") == pytest.approx(2e-12)


def test_missing_leaf_fails(tmp_path):
    for path in CASES.glob("*.spice"):
        shutil.copy(path, tmp_path)
    (tmp_path / "reference.spice").unlink()
    with pytest.raises(join_loads.NetlistError):
        join_loads.join_loads(tmp_path / "channel.spice", leaves(tmp_path))


def test_garbled_value_fails(tmp_path):
    for path in CASES.glob("*.spice"):
        shutil.copy(path, tmp_path)
    core = tmp_path / "core.spice"
    core.write_text(core.read_text().replace("2.5e-15", "2.5e-1x5"))
    with pytest.raises(join_loads.NetlistError):
        join_loads.join_loads(tmp_path / "channel.spice", leaves(tmp_path))


def test_strip_without_the_net_fails(tmp_path):
    for path in CASES.glob("*.spice"):
        shutil.copy(path, tmp_path)
    strip = tmp_path / "channel.spice"
    strip.write_text("\n".join(line for line in strip.read_text().splitlines() if " ref " not in line) + "\n")
    with pytest.raises(join_loads.NetlistError):
        join_loads.join_loads(strip, leaves(tmp_path))


def test_command_fails_without_netlists(tmp_path, capsys):
    assert join_loads.main(["--folder", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
