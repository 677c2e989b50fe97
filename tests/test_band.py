import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def ports(path, name):
    text = (ROOT / path).read_text()
    return re.search(rf"(?m)^\.subckt {name} (.*)$", text)[1].split()


def instances(text, name):
    """Node lists of every instance of subcircuit name, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and name in words[1:]:
            found.append(words[1:words.index(name, 1)])
    return found


DECKS = sorted((ROOT / "benches").glob("*.sp")) + [ROOT / "model" / "bench.py"]


# CORE AND CHANNEL PINS
@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_every_core_and_channel_instance_has_the_band_pin(deck):
    text = deck.read_text()
    for name, path in (("core", "cells/core.spice"), ("channel", "cells/channel.spice")):
        for nodes in instances(text, name):
            assert len(nodes) == len(ports(path, name)), f"{deck.name}: {name} with {nodes}"


def band_node(text):
    nodes = instances(text, "channel") or instances(text, "core")
    assert nodes, "no core or channel instance"
    position = ports("cells/channel.spice", "channel").index("band") if instances(text, "channel") \
        else ports("cells/core.spice", "core").index("band")
    return {tuple(node)[position] for node in nodes}


@pytest.mark.parametrize("deck", ["channel.sp", "channel_fine.sp", "channel_dcds.sp"])
def test_conversion_decks_take_the_band_from_the_column_logic(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert band_node(text) == {"band"}
    column = instances(text, "column_cosim")
    assert len(column) == 1
    assert column[0][ports("benches/column.inc", "column_cosim").index("band")] == "band"


@pytest.mark.parametrize("deck", ["noise.sp", "azloop.sp", "offset.sp", "overdrive_quiet.sp"])
def test_low_noise_benches_drive_the_band_pin(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert band_node(text) == {"band"}
    assert re.search(r"(?m)^vband band 0 \{.*vdd\}$", text)


def test_offset_bench_keeps_the_band_limit_out_of_its_analog_pass():
    # the first pass (fine = 0) gives the analog offset, the second the digital one with the load in
    text = (ROOT / "benches" / "offset.sp").read_text()
    assert re.search(r"(?m)^\.param fine=0$", text)
    assert re.search(r"(?m)^vband band 0 \{fine\*vdd\}$", text)


@pytest.mark.parametrize("deck", ["overdrive.sp", "overdrive_low.sp", "preamp.sp", "sink.sp",
                                  "startup.sp", "kickback.sp"])
def test_analog_benches_keep_the_band_limit_out(deck):
    path = ROOT / "benches" / deck
    assert path.exists(), f"{deck} is not a bench here"
    text = path.read_text()
    assert instances(text, "channel") or instances(text, "core"), f"{deck} instantiates neither the core nor the channel"
    assert band_node(text) == {"0"}


# COLUMN LOGIC WRAPPER
def test_wrapper_output_vector_follows_the_module_port_order():
    module = (ROOT / "rtl" / "column.sv").read_text()
    outputs = re.findall(r"(?m)^\s*output\s+logic\s+(?:signed\s+)?(?:\[[^\]]*\]\s*)?(\w+)", module)
    wrapper = re.sub(r"\n\+", " ", (ROOT / "benches" / "column.inc").read_text())
    vector = re.search(r"(?m)^acolumn \[[^\]]*\]\s*\[([^\]]*)\]", wrapper)[1].split()
    names = [re.sub(r"_d$", "", name) for name in vector]
    expanded = []
    for name in outputs:
        expanded += [f"code{bit}" for bit in range(11, -1, -1)] if name == "code" else [name]
    assert names == expanded
    assert "band" in names


# COLUMN TERM WITH THE BAND LIMIT IN
def column_lines():
    """The noise bench's lines that weight the column's density by the preamplifier's band."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    block = re.search(r"^(let frequency = real\((noise\d+\.)frequency\)\n.*?^let column_power = .*?$)", text,
                      re.MULTILINE | re.DOTALL)
    assert block, "noise.sp has no column weighting block"
    return block.group(1).replace(block.group(2), "")


@pytest.mark.parametrize("tau", [0.0, 20e-9, 145e-9])
def test_column_weighting_integrates_a_first_order_band(tmp_path, tau):
    density = 1e-8
    deck = tmp_path / "column.sp"
    deck.write_text(f"""column weighting
vin in 0 dc 0 ac 1
rin in 0 1k
.control
ac dec 20 10e3 10e9
let onoise_spectrum = {density} + 0*real(frequency)
let band_tau = {tau}
{column_lines()}
echo "column_power = $&column_power"
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"(?m)^column_power = (\S+)$", result.stdout)
    assert found, result.stdout
    low, high = 10e3, 10e9
    if tau == 0:
        expected = density**2 * (high - low)
    else:
        expected = density**2 * (math.atan(2 * math.pi * high * tau) - math.atan(2 * math.pi * low * tau)) \
            / (2 * math.pi * tau)
    assert float(found[1]) == pytest.approx(expected, rel=0.02)
