import pytest

from korladder import linearity

LSB = 1e-3


def ideal():
    return [0.4 + k * LSB for k in range(1024)]


def write(path, volts):
    path.write_text("".join(f"{k} {v:.9f}\n" for k, v in enumerate(volts)))
    return path


def two_step(tap_error_v, tap):
    """Two-step ladder with one coarse tap moved: the segments on each side interpolate to it."""
    volts = []
    for code in range(1024):
        coarse, fine = divmod(code, 32)
        low = 0.4 + coarse * 32 * LSB + (tap_error_v if coarse == tap else 0.0)
        high = 0.4 + (coarse + 1) * 32 * LSB + (tap_error_v if coarse + 1 == tap else 0.0)
        volts.append(low + fine / 32 * (high - low))
    return volts


def test_ideal_ladder_is_clean(tmp_path):
    result = linearity.figures(linearity.read_sweep(write(tmp_path / "s.dat", ideal())))
    assert result["lsb_mv"] == pytest.approx(1.0, rel=1e-6)
    assert result["inl_max_lsb"] < 1e-6
    assert result["dnl_max_lsb"] < 1e-6
    assert result["step_min_lsb"] == pytest.approx(1.0, rel=1e-6)


def test_moved_tap_gives_known_inl_and_dnl(tmp_path):
    volts = two_step(0.64e-3, tap=5)
    result = linearity.figures(linearity.read_sweep(write(tmp_path / "s.dat", volts)))
    assert result["inl_max_lsb"] == pytest.approx(0.64, abs=1e-6)
    assert result["inl_code"] == 160
    assert result["dnl_max_lsb"] == pytest.approx(0.02, abs=1e-6)


def test_single_code_error_signs(tmp_path):
    volts = ideal()
    volts[300] += 0.25 * LSB
    result = linearity.endpoint(volts)
    assert result["inl"][300] == pytest.approx(0.25, abs=1e-9)
    assert result["dnl"][299] == pytest.approx(0.25, abs=1e-9)
    assert result["dnl"][300] == pytest.approx(-0.25, abs=1e-9)


def test_missing_code_step_is_negative(tmp_path):
    volts = ideal()
    volts[512] -= 1.5 * LSB
    result = linearity.figures(volts)
    assert result["step_min_lsb"] < 0
    assert result["step_min_code"] == 512


def test_worst_is_taken_by_magnitude_in_both_orders():
    assert linearity.worst([0.1, 0.2, -0.3]) == (2, -0.3)
    assert linearity.worst([-0.3, 0.2, 0.1]) == (0, -0.3)
    assert linearity.worst([-0.2, 0.4]) == (1, 0.4)
    assert linearity.worst([0.4, -0.2]) == (0, 0.4)


def test_worst_code_is_found_in_both_orders():
    first = ideal()
    first[300] += 0.25 * LSB
    first[700] -= 0.40 * LSB
    second = ideal()
    second[300] -= 0.40 * LSB
    second[700] += 0.25 * LSB
    one = linearity.figures(first)
    two = linearity.figures(second)
    assert (one["inl_code"], one["inl_max_lsb"]) == (700, pytest.approx(0.40, abs=1e-6))
    assert (two["inl_code"], two["inl_max_lsb"]) == (300, pytest.approx(0.40, abs=1e-6))
    # A point error makes equal and opposite steps on its two sides, so either code may be named.
    assert one["dnl_code"] in (700, 701) and one["dnl_max_lsb"] == pytest.approx(0.40, abs=1e-6)
    assert two["dnl_code"] in (300, 301) and two["dnl_max_lsb"] == pytest.approx(0.40, abs=1e-6)


def test_gain_of_two_is_seen(tmp_path):
    volts = [0.4 + k * 2 * LSB for k in range(1024)]
    assert linearity.figures(volts)["lsb_mv"] == pytest.approx(2.0, rel=1e-6)


def test_falling_sweep_is_rejected():
    with pytest.raises(linearity.SweepError):
        linearity.endpoint(ideal()[::-1])


def test_truncated_sweep_is_rejected(cases):
    with pytest.raises(linearity.SweepError, match="4 codes"):
        linearity.read_sweep(cases / "truncated_sweep.dat")


def test_garbled_sweep_is_rejected(cases):
    with pytest.raises(linearity.SweepError, match="not a number"):
        linearity.read_sweep(cases / "garbled_sweep.dat")


def test_sweep_with_nan_is_rejected(tmp_path):
    volts = ideal()
    volts[17] = float("nan")
    with pytest.raises(linearity.SweepError, match="s.dat:18: not a finite number"):
        linearity.read_sweep(write(tmp_path / "s.dat", volts))


def test_missing_sweep_is_rejected(tmp_path):
    with pytest.raises(linearity.SweepError, match="no sweep file"):
        linearity.read_sweep(tmp_path / "absent.dat")


def test_command_fails_on_a_bad_file(cases, capsys):
    assert linearity.main([str(cases / "truncated_sweep.dat")]) == 1
    assert "4 codes" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    assert linearity.main([str(write(tmp_path / "s.dat", two_step(0.64e-3, tap=5)))]) == 0
    out = capsys.readouterr().out
    assert "inl_max_lsb = 0.64" in out
    assert "dnl_max_lsb = 0.02" in out


def test_gray_order_is_undone(tmp_path):
    volts = two_step(0.64e-3, tap=5)
    path = tmp_path / "gray.dat"
    path.write_text("".join(f"{i} {volts[linearity.gray(i)]:.9f}\n" for i in range(1024)))
    assert linearity.read_sweep(path, gray_order=True) == pytest.approx(volts, abs=1e-9)
    assert linearity.figures(linearity.read_sweep(path, gray_order=True))["inl_code"] == 160
    assert linearity.figures(linearity.read_sweep(path))["inl_max_lsb"] > 100


def test_gray_code_is_a_permutation():
    assert sorted(linearity.gray(i) for i in range(1024)) == list(range(1024))
    assert [linearity.gray(i) for i in range(4)] == [0, 1, 3, 2]
