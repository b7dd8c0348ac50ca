import math

import pytest

from korladder import glitch

DT = 1e-9


def write(path, segments, end):
    """A wrdata file of vout and code; segments are (start, code, level function of time)."""
    lines = ["time v(vout) v(code)"]
    for i in range(round(end / DT) + 1):
        t = i * DT
        current = [s for s in segments if s[0] <= t][-1]
        lines.append(f"{t:.12e} {current[2](t):.12e} {current[1]:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def bump(t, start, width, height):
    """Half a sine of the given height over start to start + width."""
    if start <= t <= start + width:
        return height * math.sin(math.pi * (t - start) / width)
    return 0.0


def bump_area(width, height):
    return 2 / math.pi * height * width


def step(old, new, at, tau=20e-9):
    return lambda t: new + (old - new) * math.exp(-(t - at) / tau)


def test_known_overshoot(tmp_path):
    rise = step(0.5, 0.6, 1e-6)
    path = write(tmp_path / "g.dat", [
        (0, 100, lambda t: 0.5),
        (1e-6, 200, lambda t: rise(t) + bump(t, 1.2e-6, 100e-9, 5e-3)),
    ], 2e-6)
    result = glitch.figures(glitch.read(path), end=2e-6)
    assert result["peak_lsb"] == pytest.approx(5.0, rel=0.05)
    assert result["area_nvs"] == pytest.approx(bump_area(100e-9, 5e-3) * 1e9, rel=0.05)
    assert result["step_100_200_peak_lsb"] == result["peak_lsb"]


def test_dip_before_a_rising_step(tmp_path):
    """The output first falls below its old level, then overshoots the new one."""
    rise = step(0.5, 0.6, 1.3e-6)
    path = write(tmp_path / "g.dat", [
        (0, 100, lambda t: 0.5),
        (1e-6, 101, lambda t: 0.5 - bump(t, 1e-6, 200e-9, 48e-3) if t < 1.3e-6
         else rise(t) + bump(t, 1.4e-6, 100e-9, 17e-3)),
    ], 2e-6)
    result = glitch.figures(glitch.read(path), end=2e-6)
    assert result["peak_lsb"] == pytest.approx(48.0, rel=0.05)
    expected = bump_area(200e-9, 48e-3) + bump_area(100e-9, 17e-3)
    assert result["area_nvs"] == pytest.approx(expected * 1e9, rel=0.05)


def test_clean_step_has_no_glitch(tmp_path):
    path = write(tmp_path / "g.dat", [(0, 0, lambda t: 0.4), (1e-6, 1023, step(0.4, 1.423, 1e-6, 80e-9))], 3e-6)
    result = glitch.figures(glitch.read(path), end=3e-6)
    assert result["peak_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["area_nvs"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("order", ["rise_first", "fall_first"])
def test_worst_of_both_directions(tmp_path, order):
    """A 3 mV overshoot on the rising step and an 8 mV undershoot on the falling one."""
    rise = lambda at: (lambda t: step(0.5, 0.6, at)(t) + bump(t, at + 100e-9, 100e-9, 3e-3))
    fall = lambda at: (lambda t: step(0.6, 0.5, at)(t) - bump(t, at + 100e-9, 100e-9, 8e-3))
    if order == "rise_first":
        segments = [(0, 100, lambda t: 0.5), (1e-6, 200, rise(1e-6)), (2e-6, 100, fall(2e-6))]
    else:
        segments = [(0, 200, lambda t: 0.6), (1e-6, 100, fall(1e-6)), (2e-6, 200, rise(2e-6))]
    result = glitch.figures(glitch.read(write(tmp_path / "g.dat", segments, 3e-6)), end=3e-6)
    assert result["peak_lsb"] == pytest.approx(8.0, rel=0.05)
    assert result["area_nvs"] == pytest.approx(bump_area(100e-9, 8e-3) * 1e9, rel=0.05)
    assert result["step_100_200_peak_lsb"] == pytest.approx(3.0, rel=0.05)
    assert result["step_200_100_peak_lsb"] == pytest.approx(8.0, rel=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(glitch.WaveformError, match="no waveform file"):
        glitch.read(tmp_path / "absent.dat")


def test_truncated_file_fails(tmp_path):
    path = write(tmp_path / "g.dat", [(0, 100, lambda t: 0.5), (1e-6, 200, step(0.5, 0.6, 1e-6))], 1.5e-6)
    with pytest.raises(glitch.WaveformError, match="ends at"):
        glitch.figures(glitch.read(path), end=2e-6)
    assert glitch.main([str(path), "--end", "2e-6"]) == 1


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "g.dat", [(0, 100, lambda t: 0.5), (1e-6, 200, step(0.5, 0.6, 1e-6))], 2e-6)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(glitch.WaveformError, match="not a number"):
        glitch.read(path)
    lines[500] = "1.0e-6 0.5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(glitch.WaveformError, match="fields"):
        glitch.read(path)


def test_no_code_change_fails(tmp_path):
    path = write(tmp_path / "g.dat", [(0, 100, lambda t: 0.5)], 1e-6)
    with pytest.raises(glitch.WaveformError, match="never changes"):
        glitch.figures(glitch.read(path), end=1e-6)


def test_output_that_does_not_move_fails(tmp_path):
    path = write(tmp_path / "g.dat", [(0, 100, lambda t: 0.5), (1e-6, 200, lambda t: 0.5)], 2e-6)
    with pytest.raises(glitch.WaveformError, match="does not move"):
        glitch.figures(glitch.read(path), end=2e-6)


def test_code_edge_through_other_values(tmp_path):
    """The code number passes 463 and 300 on its way from 511 to 31."""
    fall = step(0.911, 0.431, 1e-6)
    path = write(tmp_path / "g.dat", [
        (0, 511, lambda t: 0.911), (1e-6, 463, fall), (1.001e-6, 300, fall), (1.002e-6, 31, fall),
    ], 2e-6)
    result = glitch.figures(glitch.read(path), end=2e-6)
    assert list(result) == ["step_511_31_peak_lsb", "step_511_31_area_nvs", "peak_lsb", "area_nvs"]
