import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import gmid  # noqa: E402

UT = gmid.thermal_voltage(27.0)
N = 1.35


def acm_curve(vt0=0.4, ispec=1e-6, ic_range=(-4, 3), points=3000):
    """VGS and ID of the ACM model, whose gm/ID is 2 / (n UT (1 + sqrt(1 + 4 IC))) exactly"""
    ic = np.logspace(*ic_range, points)
    root = np.sqrt(1 + 4 * ic)
    vgs = vt0 + N * UT * (root - 2 + np.log(root - 1))
    return vgs, ispec * ic, ic, 2 / (N * UT * (1 + root))


def raw_text(plotname, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: * test",
        "Date: today",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


VALID_RAW = raw_text("DC transfer characteristic", {
    "v(v-sweep)": [0.0, 0.5, 1.0],
    "i(@m.xm1.msky130_fd_pr__nfet_01v8[id])": [1e-12, 1e-8, 1e-5],
    "v(g)": [0.0, 0.5, 1.0],
})


# EQUATIONS
def test_exponential_gives_one_over_n_ut():
    vgs = np.linspace(0.0, 0.4, 201)
    current = 1e-12 * np.exp(vgs / (N * UT))
    assert np.allclose(gmid.gm_over_id(vgs, current), 1 / (N * UT), rtol=1e-9)


def test_square_law_gives_two_over_overdrive():
    vth = 0.45
    vgs = np.arange(0.6, 1.8, 0.001)
    current = 2e-4 * (vgs - vth) ** 2
    assert np.allclose(gmid.gm_over_id(vgs, current), 2 / (vgs - vth), rtol=1e-4)


def test_gm_id_of_acm_curve_and_inversion_coefficient():
    vgs, current, ic, exact = acm_curve()
    assert np.allclose(gmid.gm_over_id(vgs, current), exact, rtol=1e-3)
    assert gmid.slope_factor(exact.max(), UT) == pytest.approx(N, rel=1e-3)
    assert np.allclose(gmid.inversion_coefficient(exact, N, UT), ic, rtol=1e-6)


def test_thermal_voltage():
    assert gmid.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


# TABLE AND LOOKUP
def test_table_and_lookup_follow_acm_curve():
    width, length = 5.0, 1.0
    vgs, current, _, exact = acm_curve(ispec=1e-6 * width / length)
    gm = exact * current
    table, n = gmid.build_table(vgs, current, gm, gm / 150, 0.1 + 0 * vgs, width, UT)

    assert n == pytest.approx(N, rel=1e-3)
    assert table["id_w"][0] >= gmid.ID_W_FLOOR
    assert np.allclose(table["gm_gds"], 150)

    for target in (8, 10, 15, 20):
        (row,) = gmid.interpolate(table, target)
        root = 2 / (N * UT * target) - 1
        ic = (root ** 2 - 1) / 4
        assert row["id_w"] == pytest.approx(1e-6 * ic, rel=1e-3)
        assert row["vgs"] == pytest.approx(0.4 + N * UT * (root - 2 + np.log(root - 1)), abs=1e-4)
        assert row["ic"] == pytest.approx(ic, rel=1e-2)


def test_lookup_returns_every_crossing_of_a_hump():
    vgs = np.linspace(0.5, 1.5, 11)
    gm_id = np.array([30, 25, 20, 18, 19, 20, 19, 15, 10, 6, 3], dtype=float)
    table = {"gm_id": gm_id, "id_w": np.logspace(-10, -5, 11), "gm_gds": 100 + vgs,
             "vgs": vgs, "vdsat": 0.1 * vgs, "ic": vgs}
    rows = gmid.interpolate(table, 19.5)
    assert [round(row["vgs"], 4) for row in rows] == [0.725, 0.95, 1.05]
    assert [round(row["vgs"], 4) for row in gmid.interpolate(table, 20.0)] == [0.7, 1.0]

    with pytest.raises(gmid.GmidError, match="outside the table"):
        gmid.interpolate(table, 31)


def test_table_round_trip(tmp_path):
    vgs, current, _, exact = acm_curve()
    table, _ = gmid.build_table(vgs, current, exact * current, exact * current / 80, 0.1 + 0 * vgs, 5.0, UT)
    path = tmp_path / "table.csv"
    gmid.write_table(path, table)
    back = gmid.read_table(path)
    for key in gmid.KEYS:
        assert np.allclose(back[key], table[key], rtol=1e-6)


def test_build_table_refuses_wrong_device_gm():
    vgs, current, _, exact = acm_curve()
    with pytest.raises(gmid.GmidError, match="differs"):
        gmid.build_table(vgs, current, 2 * exact * current, exact * current / 80, 0.1 + 0 * vgs, 5.0, UT)


def test_magnitude_refuses_sign_change():
    assert np.array_equal(gmid.magnitude(np.array([-1.0, -2.0]), "ID"), [1.0, 2.0])
    with pytest.raises(gmid.GmidError, match="changes sign"):
        gmid.magnitude(np.array([-1e-15, 0.0, 1e-6]), "ID")


# NGSPICE OUTPUT
def test_read_raw_accepts_valid_output(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(VALID_RAW)
    plot, data = gmid.read_raw(path)
    assert plot == "DC transfer characteristic"
    assert np.allclose(data["@m.xm1.msky130_fd_pr__nfet_01v8[id]"], [1e-12, 1e-8, 1e-5])
    assert np.allclose(data["v(g)"], [0.0, 0.5, 1.0])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    VALID_RAW[: VALID_RAW.index("Values:")],
    VALID_RAW.rstrip().rsplit("\n", 2)[0],
    VALID_RAW.replace("1.000000000000000e-08", "1.0000000e-0x"),
    VALID_RAW.replace("1.000000000000000e-08", "nan"),
    VALID_RAW.replace("No. Points: 3", "No. Points: 4"),
    VALID_RAW.replace("Flags: real", "Flags: complex"),
    VALID_RAW.replace("No. Variables: 3\n", ""),
    VALID_RAW.replace(" 1\t", " 7\t"),
    VALID_RAW + " 3\t1.0\n",
], ids=["empty", "blank", "no values", "truncated", "garbled", "nan", "short",
        "complex", "no count", "index", "trailing"])
def test_read_raw_refuses_bad_output(tmp_path, text):
    path = tmp_path / "sweep.raw"
    path.write_text(text)
    with pytest.raises(gmid.GmidError):
        gmid.read_raw(path)


def test_read_raw_refuses_missing_output(tmp_path):
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.read_raw(tmp_path / "sweep.raw")


def test_check_log():
    gmid.check_log(0, "No. of Data Rows : 1001\nNote: Simulation executed from .control section\n")
    with pytest.raises(gmid.GmidError, match="code 1"):
        gmid.check_log(1, "")
    with pytest.raises(gmid.GmidError, match="reported"):
        gmid.check_log(0, "Error on line 4 :\n")
    with pytest.raises(gmid.GmidError, match="reported"):
        gmid.check_log(0, " Reference value :  0.00000e+00Warning from checkvalid: vector x is not available\n")


def test_extract_refuses_run_without_output(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "run_ngspice", lambda folder, deck: folder.mkdir(parents=True))
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.extract("nfet_01v8", "tt", tmp_path)


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "* broken\nXM1 d g 0 0 no_such_model w=1 l=1\nvg g 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(gmid.GmidError):
        gmid.run_ngspice(tmp_path / "run", deck)


# COMMANDS
def test_lookup_fails_on_missing_table(tmp_path, capsys):
    code = gmid.main(["lookup", "nfet_01v8", "--l", "2", "--corner", "tt", "--gmid", "10", "--out", str(tmp_path)])
    assert code == 1
    assert "table is missing" in capsys.readouterr().err


def test_extraction_through_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid, "DEVICES", {
        "nfet_01v8": {"polarity": "n", "lengths": [1]},
        "pfet_01v8": {"polarity": "p", "lengths": [1]},
    })
    monkeypatch.setattr(gmid, "CORNERS", {"tt": gmid.CORNERS["tt"]})
    monkeypatch.setattr(gmid, "VGS_STEP", 0.005)

    assert gmid.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "gmid.png").stat().st_size < 150_000

    for device in ("nfet_01v8", "pfet_01v8"):
        table = gmid.read_table(gmid.table_path(tmp_path, device, 1, "tt"))
        assert 20 < table["gm_id"].max() < 1 / UT
        (row,) = gmid.interpolate(table, 10)
        assert 0.4 < row["vgs"] < 1.3
        assert 1e-8 < row["id_w"] < 1e-4
        assert 0.05 < row["vdsat"] < 0.3
        assert row["gm_gds"] > 10

    capsys.readouterr()
    assert gmid.main(["lookup", "pfet_01v8", "--l", "1", "--gmid", "10", "--out", str(tmp_path)]) == 0
    assert "VGS" in capsys.readouterr().out
