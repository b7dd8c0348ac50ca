import pytest

from korladder import gmid, sizing


def table():
    """A square-law device: ID/W = 10 uA/um * Vov^2 above 0.5 V, gm/ID = 2/Vov."""
    rows = []
    for step in range(1, 200):
        vov = step * 0.01
        rows.append({"l_um": 1.0, "vgs": 0.5 + vov, "id_per_um": 10e-6 * vov ** 2, "gm_id": 2 / vov,
                     "gm_gds": 100.0, "ft_hz": 1e9, "vth": 0.5, "vdsat": vov, "cgg_per_um": 1e-15})
    # weak-inversion side below the peak, which must be skipped
    rows.insert(0, {"l_um": 1.0, "vgs": 0.4, "id_per_um": 1e-9, "gm_id": 20.0,
                    "gm_gds": 100.0, "ft_hz": 1e6, "vth": 0.5, "vdsat": 0.05, "cgg_per_um": 1e-15})
    return rows


def test_width_follows_from_current_density():
    result = sizing.size(table(), "nmos", 1.0, 10.0, 40e-6)
    # gm/ID 10 is Vov 0.2 V, so 0.4 uA/um and 100 um for 40 uA
    assert result["w_um"] == pytest.approx(100.0, rel=0.01)
    assert result["vgs"] == pytest.approx(0.7, abs=0.005)
    assert result["sigma_vth_mv"] == pytest.approx(7.0 / 10.0, rel=0.01)


def test_doubled_current_doubles_width():
    one = sizing.size(table(), "pmos", 1.0, 8.0, 10e-6)["w_um"]
    two = sizing.size(table(), "pmos", 1.0, 8.0, 20e-6)["w_um"]
    assert two / one == pytest.approx(2.0, rel=1e-6)


def test_unknown_length_and_range_are_errors():
    with pytest.raises(ValueError, match="no table at L"):
        sizing.size(table(), "nmos", 2.0, 10.0, 1e-6)
    with pytest.raises(ValueError, match="outside the table"):
        sizing.size(table(), "nmos", 1.0, 500.0, 1e-6)


def test_wrdata_parse_and_garbled_line():
    line = "0.5 1e-6 0.5 2e-5 0.5 1e-7 0.5 1e-14 0.5 0.4 0.5 0.1\n"
    rows = gmid.parse(line, 1.0, 1.0)
    assert rows[0]["gm_id"] == pytest.approx(20.0)
    assert rows[0]["id_per_um"] == pytest.approx(1e-7)
    with pytest.raises(ValueError, match="unexpected wrdata line"):
        gmid.parse("0.5 1e-6 0.5\n", 1.0, 1.0)


def test_table_file_round_trip_and_wrong_file(tmp_path):
    path = tmp_path / "nmos.csv"
    gmid.write(table(), path)
    assert gmid.read(path)[5]["gm_id"] == pytest.approx(table()[5]["gm_id"])
    bad = tmp_path / "bad.csv"
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError, match="not a gm/ID table"):
        gmid.read(bad)
