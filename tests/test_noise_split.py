import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def bench_text():
    return (ROOT / "benches" / "noise.sp").read_text()


def split_lines():
    """The bench's node analyses and the lines that refer them to the channel input."""
    text = bench_text()
    block = re.search(r"^\* AUTO-ZERO SAMPLE BY NODE\n(.*?)^\* COMPARE MODE$", text, re.MULTILINE | re.DOTALL)
    assert block, "noise.sp has no auto-zero split"
    terms = re.findall(r"^let az_(?:g1_uv|g2_uv|correlation|vaz_line|vaz_line_uv) = .*$", text, re.MULTILINE)
    assert len(terms) == 5, terms
    return block.group(1), "\n".join(terms)


def sample_line():
    found = re.search(r"^noise v\(xcore\.g2, xcore\.g1\) vramp .*$", bench_text(), re.MULTILINE)
    assert found, "noise.sp has no auto-zero sample"
    return found.group(0)


def run(tmp_path, core):
    """Runs the split on a core of the given body, with a noisy vaz line held by ctest as in the bench."""
    block, terms = split_lines()
    deck = tmp_path / "split.sp"
    deck.write_text(f"""auto-zero split
.subckt core vaz
{core}
.ends
xcore vaz core
rline vaz 0 1k
cline vaz 0 4p
vtest test 0 dc 0 ac 1
ctest test vaz 1e-18
vramp ramp 0 dc 0 ac 1
rramp ramp 0 1k noisy=0
.options temp=27 tnom=27
.control
let low_hz = 1
let high_hz = 1e12
{sample_line()}
{block}
let attenuation = 0.5
{terms}
print az_g1_uv az_g2_uv az_correlation az_vaz_line_uv
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {name: float(value) for name, value in
             re.findall(r"^(az_\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    assert set(found) == {"az_g1_uv", "az_g2_uv", "az_correlation", "az_vaz_line_uv"}, result.stdout
    return found


def ktc_uv(farads):
    """kT/C at the channel input through the test's attenuation of 0.5."""
    return 1e6 * math.sqrt(BOLTZMANN * KELVIN / farads) / 0.5


def test_independent_nodes_read_their_own_ktc(tmp_path):
    found = run(tmp_path, "r1 g1 0 10k\nc1 g1 0 6p\nr2 g2 0 10k\nc2 g2 0 3p")
    assert found["az_g1_uv"] == pytest.approx(ktc_uv(6e-12), rel=0.01)
    assert found["az_g2_uv"] == pytest.approx(ktc_uv(3e-12), rel=0.01)
    assert abs(found["az_correlation"]) < 0.01
    assert found["az_vaz_line_uv"] < 0.01 * ktc_uv(6e-12)


def test_line_common_to_both_nodes_correlates_and_cancels(tmp_path):
    # Both nodes copy vaz and add a kT/C of their own, so the line's noise is common and leaves g2 - g1.
    core = "e1 a1 0 vaz 0 1\nr1 a1 g1 10\nc1 g1 0 6p\ne2 a2 0 vaz 0 1\nr2 a2 g2 10\nc2 g2 0 6p"
    found = run(tmp_path, core)
    line = 1e6 * math.sqrt(BOLTZMANN * KELVIN / 4e-12) / 0.5
    own = ktc_uv(6e-12)
    assert found["az_g1_uv"] == pytest.approx(math.hypot(line, own), rel=0.02)
    assert found["az_correlation"] == pytest.approx(line**2 / (line**2 + own**2), rel=0.02)
    assert found["az_vaz_line_uv"] < 0.05 * own


def test_line_on_one_node_is_its_share(tmp_path):
    core = "e1 g1 0 vaz 0 1\nr2 g2 0 10k\nc2 g2 0 6p"
    found = run(tmp_path, core)
    assert found["az_vaz_line_uv"] == pytest.approx(ktc_uv(4e-12), rel=0.01)
    assert abs(found["az_correlation"]) < 0.01
