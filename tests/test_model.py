import math

import numpy
import pytest

from korladder import distribution, model
from korladder.model import ModelError
from korladder.settling import WaveformError

LSB = 1e-3
TAU = 30e-9


def ideal_taps():
    return {f"tap{k}": 0.400 + 0.032 * k for k in range(33)}


def coarse_figures(taps):
    names = model.tap_names()
    return {name: taps[f"tap{k}"] for k, name in enumerate(names)}


def buffer_figures(prefix, offset=0.0, slew=4e6, tau=TAU, low=0.400, high=1.424):
    """Figures of a buffer whose step obeys the model's own equation."""
    swing = high - low
    large = model.tanh_settling(swing, slew, tau)
    small = tau * math.log(16e-3 / model.BAND)
    values = {
        "in_low": low, "out_low": low + offset, "in_high": high, "out_high": high + offset,
        "out_end": low + offset,
        "rise_20": 1.1e-6, "rise_80": 1.1e-6 + 0.6 * swing / slew,
        "fall_80": 2.6e-6, "fall_20": 2.6e-6 + 0.6 * swing / slew,
        "large_rise": model.LARGE_RISE + large, "large_fall": model.LARGE_FALL + large,
        "mid": 0.912 + offset, "up": 0.928 + offset, "down": 0.912 + offset,
        "small_rise": model.SMALL_RISE + small, "small_fall": model.SMALL_FALL + small,
    }
    return {f"{prefix}_{key}": value for key, value in values.items()}


def block_figures(even=0.0, odd=0.0, out=0.0):
    interstage = {**buffer_figures("even", even), **buffer_figures("odd", odd, low=0.432, high=1.392)}
    return coarse_figures(ideal_taps()), interstage, buffer_figures("out", out, slew=15e6, tau=20e-9)


# PARAMETER EXTRACTION

def test_extraction_recovers_known_blocks():
    params, _ = model.parameters(*block_figures(even=0.3e-3, odd=-0.2e-3, out=0.7e-3))
    assert params["tap0"] == pytest.approx(0.400)
    assert params["tap32"] == pytest.approx(1.424)
    assert params["even_offset_low"] == pytest.approx(0.3e-3)
    assert params["odd_offset_high"] == pytest.approx(-0.2e-3)
    assert params["out_offset_low"] == pytest.approx(0.7e-3)
    assert params["even_tau_rise"] == pytest.approx(TAU, rel=1e-6)
    assert params["even_slew_rise"] == pytest.approx(4e6, rel=1e-3)
    assert params["out_slew_fall"] == pytest.approx(15e6, rel=1e-3)


def test_offset_is_output_less_input():
    params, _ = model.parameters(*block_figures(even=-0.5e-3))
    assert params["even_offset_low"] == pytest.approx(-0.5e-3)
    assert params["even_offset_high"] == pytest.approx(-0.5e-3)


def test_offset_line_is_taken_at_the_model_levels():
    coarse, interstage, output = block_figures()
    interstage["odd_out_low"] += 1e-3
    params, _ = model.parameters(coarse, interstage, output)
    slope = -1e-3 / (1.392 - 0.432)
    assert params["odd_offset_low"] == pytest.approx(1e-3 + slope * (0.400 - 0.432))
    assert params["odd_offset_high"] == pytest.approx(1e-3 + slope * (1.424 - 0.432))


def test_linear_step_gets_the_top_slew():
    settle = TAU * math.log(1.0 / model.BAND)
    assert model.large_signal_slew(1.0, settle, TAU) == model.SLEW_RANGE[1]


def test_slower_block_step_gives_lower_slew():
    fast = model.large_signal_slew(1.0, 300e-9, TAU)
    slow = model.large_signal_slew(1.0, 600e-9, TAU)
    assert slow < fast / 1.5


def test_missing_figure_fails():
    coarse, interstage, output = block_figures()
    del interstage["odd_small_fall"]
    with pytest.raises(ModelError, match="odd_small_fall"):
        model.parameters(coarse, interstage, output)


def test_missing_tap_fails():
    coarse, interstage, output = block_figures()
    del coarse["v(t17)"]
    with pytest.raises(ModelError, match="t17"):
        model.parameters(coarse, interstage, output)


def test_non_finite_figure_fails():
    coarse, interstage, output = block_figures()
    output["out_up"] = float("nan")
    with pytest.raises(ModelError, match="finite"):
        model.parameters(coarse, interstage, output)


def test_garbled_log_line_leaves_the_figure_out():
    figures = model.read_figures("even_in_low = 4.0e-01\neven_out_low = garbled\nv(t3) = 4.96e-01\n")
    assert figures == {"even_in_low": 0.4, "v(t3)": 0.496}


def test_falling_taps_fail():
    coarse, interstage, output = block_figures()
    coarse["v(t9)"], coarse["v(t10)"] = coarse["v(t10)"], coarse["v(t9)"]
    with pytest.raises(ModelError, match="taps"):
        model.parameters(coarse, interstage, output)


def test_step_in_wrong_order_fails():
    coarse, interstage, output = block_figures()
    interstage["even_rise_80"] = interstage["even_rise_20"] - 1e-9
    with pytest.raises(ModelError, match="even step"):
        model.parameters(coarse, interstage, output)


# COMPARISON AND SPECTRUM

def test_settle_error_takes_the_worse_edge_in_both_orders():
    transistors = {"settle_rise_ns": 400.0, "settle_fall_ns": 500.0}
    assert model.settle_error_pct({"settle_rise_ns": 440.0, "settle_fall_ns": 525.0}, transistors) == pytest.approx(10)
    assert model.settle_error_pct({"settle_rise_ns": 420.0, "settle_fall_ns": 450.0}, transistors) == pytest.approx(10)


def test_small_step_error_takes_the_worst_step_in_both_orders():
    transistors = {"mid_rise": 100.0, "mid_fall": 200.0, "boundary_rise": 50.0, "boundary_fall": 80.0}
    close = {"mid_rise": 110.0, "mid_fall": 190.0, "boundary_rise": 60.0, "boundary_fall": 80.0}
    assert model.small_step_error_pct(close, transistors) == pytest.approx(20)
    assert model.small_step_error_pct(transistors, close) == pytest.approx(100 / 6)


def test_small_step_that_settles_at_once_fails():
    transistors = {"mid_rise": 100.0, "mid_fall": 0.0, "boundary_rise": 50.0, "boundary_fall": 80.0}
    with pytest.raises(ModelError, match="mid_fall"):
        model.small_step_error_pct(transistors, transistors)


def test_small_steps_of_a_known_waveform():
    times = [k * 1e-9 for k in range(9001)]
    volts = []
    for t in times:
        if t < 4e-6:
            volts.append(0.911)
        elif t < 5e-6:
            volts.append(0.912 - 1e-3 * math.exp(-(t - 4e-6) / 20e-9))
        else:
            volts.append(0.912)
    figures = model.small_step_figures(times, volts)
    assert figures["mid_rise"] == pytest.approx(50 + 20 * math.log(2), abs=1.5)
    assert figures["mid_fall"] == pytest.approx(0, abs=1e-9)


def test_truncated_small_steps_fail():
    times = [k * 1e-9 for k in range(8000)]
    with pytest.raises(WaveformError):
        model.small_step_figures(times, [0.9] * len(times))


def test_spectrum_of_a_known_harmonic():
    samples, cycles = 4096, 41
    k = numpy.arange(samples)
    tone = 0.5 * numpy.sin(2 * numpy.pi * cycles * k / samples)
    spur = 0.5e-3 * numpy.sin(2 * numpy.pi * 3 * cycles * k / samples)
    figures, _ = model.spectrum_figures(tone + spur, cycles)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sinad_db"] == pytest.approx(60.0, abs=0.01)


def test_tone_codes_span_the_range():
    codes = model.tone_codes()
    assert len(codes) == model.TONE_SAMPLES
    assert min(codes) <= 1 and max(codes) >= 1022


def test_bit_sources_switch_at_each_update():
    text = model.bit_sources([0, 1023, 0], high=1.2)
    assert "Vd9 d9 0 pwl(0 0 1e-06 0 1.001e-06 1.2 2e-06 1.2 2.001e-06 0)" in text


# DC TRANSFER OF THE VERILOG-A MODEL

def transfer(tmp_path, **changes):
    params = {**ideal_taps(), **changes}
    return numpy.array(model.dc_transfer(params, tmp_path))


def ideal_line():
    return 0.400 + LSB * numpy.arange(1024)


def test_ideal_model_is_the_ideal_line(tmp_path):
    assert numpy.abs(transfer(tmp_path) - ideal_line()).max() < 1e-6


def test_odd_offset_reverses_at_odd_coarse_codes(tmp_path):
    error = transfer(tmp_path, odd_offset_low=1e-3, odd_offset_high=1e-3) - ideal_line()
    codes = numpy.arange(1024)
    coarse, fine = codes // 32, codes % 32
    position = numpy.where(coarse % 2 == 0, fine, 32 - fine)
    assert numpy.abs(error - 1e-3 * position / 32).max() < 1e-6
    assert error[32] == pytest.approx(1e-3, abs=1e-6)
    assert error[64] == pytest.approx(0.0, abs=1e-6)
    assert error[1023] == pytest.approx(1e-3 / 32, abs=1e-6)


def test_swapped_offset_sign_is_seen(tmp_path):
    positive = transfer(tmp_path, even_offset_low=0.5e-3, even_offset_high=0.5e-3)
    negative = transfer(tmp_path, even_offset_low=-0.5e-3, even_offset_high=-0.5e-3)
    assert positive[0] - 0.400 == pytest.approx(0.5e-3, abs=1e-6)
    assert negative[0] - 0.400 == pytest.approx(-0.5e-3, abs=1e-6)
    assert negative[64] - positive[64] == pytest.approx(-1e-3, abs=1e-6)


def test_tap_error_moves_its_codes(tmp_path):
    error = transfer(tmp_path, tap5=0.560 + 2e-3) - ideal_line()
    assert error[160] == pytest.approx(2e-3, abs=1e-6)
    assert error[128] == pytest.approx(0.0, abs=1e-6)
    assert error[129] == pytest.approx(2e-3 / 32, abs=1e-6)
    assert error[176] == pytest.approx(2e-3 * 16 / 32, abs=1e-6)
    assert abs(error[300]) < 1e-6


def test_output_offset_gain_shifts_every_code(tmp_path):
    error = transfer(tmp_path, out_offset_low=-1e-3, out_offset_high=1e-3) - ideal_line()
    assert error[0] == pytest.approx(-1e-3, abs=1e-6)
    assert error[1023] == pytest.approx(-1e-3 + 2e-3 * 1023 / 1024, abs=1e-6)


# MISMATCH DRAWS

def test_unit_sigma_of_known_samples():
    samples = []
    for sign in (1, -1):
        taps = numpy.concatenate([[0.0], numpy.cumsum(1 + sign * 0.01 * (-1) ** numpy.arange(32))])
        sample = {f"tap{k}": 0.400 + 0.032 * v for k, v in enumerate(taps)}
        sample.update({f"{b}_offset_low": sign * 1e-4 for b in distribution.BUFFERS})
        samples.append(sample)
    sigma = distribution.sigmas(samples)
    assert sigma["unit"] == pytest.approx(0.01 * math.sqrt(64 / 63))
    assert sigma["even"] == pytest.approx(math.sqrt(2) * 1e-4)


def test_draw_keeps_the_end_taps():
    nominal = {**ideal_taps(), **{f"{b}_offset_{end}": 0.0 for b in distribution.BUFFERS for end in ("low", "high")}}
    sigma = {"unit": 0.01, "even": 1e-4, "odd": 1e-4, "out": 1e-4}
    drawn = distribution.draw(nominal, sigma, numpy.random.default_rng(1))
    assert drawn["tap0"] == pytest.approx(0.400)
    assert drawn["tap32"] == pytest.approx(1.424)
    assert drawn["tap16"] != pytest.approx(0.912, abs=1e-6)
    assert drawn["even_offset_high"] - drawn["even_offset_low"] == pytest.approx(0.0)


def test_incomplete_parameter_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"tap0": 0.4}')
    with pytest.raises(distribution.RecordError, match="tap1"):
        distribution.read_parameters(path)
    path.write_text("{garbled")
    with pytest.raises(distribution.RecordError):
        distribution.read_parameters(path)
    with pytest.raises(distribution.RecordError, match="no parameter file"):
        distribution.read_parameters(tmp_path / "missing.json")


# OUTPUT SWITCH OF THE VERILOG-A MODEL

def test_output_keeps_its_level_while_track_is_low(tmp_path):
    params = {**ideal_taps(), "hold_tau": 8e-9}
    run = model.run_model(params, tmp_path, "model_steps.sp", "model_steps", {"$TRACK": model.STEPS_TRACK})
    times, volts = (numpy.array(v) for v in model.read_waveform(run / "model_steps.dat"))
    held = volts[(times > 4.05e-6) & (times < 4.19e-6)]
    assert numpy.abs(held - 0.911).max() < 1e-5
    assert volts[numpy.searchsorted(times, 4.9e-6)] == pytest.approx(0.912, abs=1e-5)
    assert volts[numpy.searchsorted(times, 8.9e-6)] == pytest.approx(0.431, abs=1e-5)
