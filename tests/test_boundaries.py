import pytest

from korladder import boundaries
from korladder.linearity import gray

LSB = 1e-3


def write_gray(path, by_code):
    """A sweep file in Gray order: index i holds the output at code gray(i)."""
    path.write_text("".join(f"{i} {by_code[gray(i)]:.9f}\n" for i in range(1024)))
    return str(path)


def boundary_steps(extra_lsb):
    """Every step into a code 32k is 1 + extra_lsb LSB, the others 1 LSB."""
    volts, level = [], 0.4
    for code in range(1024):
        if code:
            level += LSB * (1 + (extra_lsb if code % 32 == 0 else 0.0))
        volts.append(level)
    return volts


def test_boundary_step_is_found(tmp_path, capsys):
    clean = write_gray(tmp_path / "c.dat", boundary_steps(0.0))
    stepped = write_gray(tmp_path / "rc.dat", boundary_steps(0.1))
    assert boundaries.main([f"rc={stepped}", f"c={clean}"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the end-point line absorbs the extra height, so every step shrinks a little
    lsb = (1023 + 31 * 0.1) / 1023
    assert float(printed["rc_boundary_dnl_mean_lsb"]) == pytest.approx(1.1 / lsb - 1, abs=1e-4)
    assert float(printed["c_boundary_dnl_max_lsb"]) == pytest.approx(0.0, abs=1e-4)
    assert float(printed["rc_minus_c_boundary_dnl_max_lsb"]) == pytest.approx(1.1 / lsb - 1, abs=1e-4)


def test_short_sweep_fails(tmp_path):
    short = tmp_path / "short.dat"
    short.write_text("0 0.4\n1 0.401\n")
    assert boundaries.main([f"one={short}"]) == 1
