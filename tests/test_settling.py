import math

import pytest

from korladder import settling

STEP = 1.024
BAND = 0.5e-3


def decay(s, tau, ring):
    """Share of the step still to go after s seconds; ring is the period of an underdamped response."""
    share = math.exp(-s / tau)
    return share * math.cos(2 * math.pi * s / ring) if ring else share


def waveform(tau_rise, tau_fall, dt=1e-9, ring=None):
    """0.4 V, a full-scale rise at 1 us and a fall at 4 us."""
    times, volts = [], []
    for i in range(round(7e-6 / dt) + 1):
        t = i * dt
        if t < 1e-6:
            v = 0.4
        elif t < 4e-6:
            v = 0.4 + STEP * (1 - decay(t - 1e-6, tau_rise, ring))
        else:
            top = 0.4 + STEP * (1 - decay(3e-6, tau_rise, ring))
            v = 0.4 + (top - 0.4) * decay(t - 4e-6, tau_fall, ring)
        times.append(t)
        volts.append(v)
    return times, volts


def expected(tau):
    return tau * math.log(STEP / BAND)


def last_exit(tau, ring):
    """Last exit from the band of a ringing step, found on the analytic waveform.

    The envelope leaves the band for good at expected(tau), so the last exit
    follows the last peak before that by less than a quarter period.
    """
    def outside(s):
        return STEP * abs(decay(s, tau, ring)) > BAND

    low = math.floor(expected(tau) / (ring / 2)) * ring / 2
    high = low + ring / 4
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if outside(middle) else (low, middle)
    return low


def test_exponential_settling_time():
    times, volts = waveform(100e-9, 100e-9)
    result = settling.step_figures(times, volts, (1e-6, 4e-6), (4e-6, 7e-6), BAND)
    assert result["settle_rise_ns"] == pytest.approx(expected(100e-9) * 1e9, rel=0.01)
    assert result["settle_fall_ns"] == pytest.approx(expected(100e-9) * 1e9, rel=0.01)


def test_ringing_step_is_timed_at_its_last_exit():
    times, volts = waveform(100e-9, 100e-9, ring=50e-9)
    result = settling.step_figures(times, volts, (1e-6, 4e-6), (4e-6, 7e-6), BAND)
    exit_ns = last_exit(100e-9, 50e-9) * 1e9
    assert exit_ns == pytest.approx(753.3, abs=0.1)
    assert result["settle_rise_ns"] == pytest.approx(exit_ns, abs=1.5)
    assert result["settle_fall_ns"] == pytest.approx(exit_ns, abs=1.5)


def test_worse_edge_is_taken_in_both_orders():
    slow_rise = settling.step_figures(*waveform(150e-9, 60e-9), (1e-6, 4e-6), (4e-6, 7e-6), BAND)
    slow_fall = settling.step_figures(*waveform(60e-9, 150e-9), (1e-6, 4e-6), (4e-6, 7e-6), BAND)
    assert slow_rise["full_scale_ns"] == pytest.approx(slow_rise["settle_rise_ns"])
    assert slow_fall["full_scale_ns"] == pytest.approx(slow_fall["settle_fall_ns"])
    assert slow_rise["full_scale_ns"] == pytest.approx(expected(150e-9) * 1e9, rel=0.01)
    assert slow_fall["full_scale_ns"] == pytest.approx(expected(150e-9) * 1e9, rel=0.01)


def test_doubled_time_constant_doubles_the_figure():
    one = settling.step_figures(*waveform(80e-9, 80e-9), (1e-6, 4e-6), (4e-6, 7e-6), BAND)
    two = settling.step_figures(*waveform(160e-9, 160e-9), (1e-6, 4e-6), (4e-6, 7e-6), BAND)
    assert two["full_scale_ns"] / one["full_scale_ns"] == pytest.approx(2.0, rel=0.01)


def test_swapped_edges_are_rejected():
    times, volts = waveform(100e-9, 100e-9)
    with pytest.raises(settling.WaveformError, match="rising step"):
        settling.step_figures(times, volts, (4e-6, 7e-6), (1e-6, 4e-6), BAND)


def test_short_waveform_is_rejected():
    times, volts = waveform(100e-9, 100e-9)
    cut = len(times) // 2
    with pytest.raises(settling.WaveformError, match="does not cover"):
        settling.step_figures(times[:cut], volts[:cut], (1e-6, 4e-6), (4e-6, 7e-6), BAND)


def test_backwards_time_is_rejected(cases):
    with pytest.raises(settling.WaveformError, match="backwards"):
        settling.read_waveform(cases / "backwards_waveform.dat")


def test_garbled_and_missing_files_are_rejected(cases, tmp_path):
    with pytest.raises(settling.WaveformError, match="not a number"):
        settling.read_waveform(cases / "garbled_sweep.dat")
    with pytest.raises(settling.WaveformError, match="no waveform file"):
        settling.read_waveform(tmp_path / "absent.dat")


def test_command_fails_on_a_bad_file(cases):
    assert settling.main([str(cases / "backwards_waveform.dat")]) == 1
