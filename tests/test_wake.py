import math

import pytest

from korladder import wake

DVDD = 1.2
LSB = 1e-3
DT = 5e-9


def level(code):
    return 0.4 + code * LSB


def build(tmp_path, wake_specs, codes, list_start, code_error=None, tau=50e-9, moves=None):
    """wake_specs: (t_en, t_ready, t_slew, code) with the output slewing from 0 V at t_slew.

    buf_en rises midway between EN and READY. moves maps a wake's index to the
    time and value of a change of the code input while the register holds.
    """
    code_error = code_error or {}
    moves = moves or {}
    end = list_start + len(codes) * 1e-6 + 0.5e-6
    rows = []
    for i in range(round(end / DT) + 1):
        t = i * DT
        vout, ready, en, buf_en, code, code_input = 0.0, 0.0, 0.0, 0.0, 0, 0
        for index, (t_en, t_ready, t_slew, held) in enumerate(wake_specs):
            later = [spec[0] for spec in wake_specs[index + 1:]]
            if later and t >= later[0] - 0.2e-6:
                vout, ready, en, buf_en = 0.0, 0.0, 0.0, 0.0
                continue
            if t >= t_en:
                en = DVDD
                code = code_input = held
                if index in moves and t >= moves[index][0]:
                    code_input = moves[index][1]
                buf_en = DVDD if t >= 0.5 * (t_en + t_ready) else 0.0
                ready = DVDD if t >= t_ready else 0.0
                target = level(held)
                vout = 0.0 if t < t_slew else target * (1 - math.exp(-(t - t_slew) / tau))
        if t >= list_start:
            k = min(int((t - list_start) / 1e-6), len(codes) - 1)
            code = code_input = codes[k]
            start = list_start + k * 1e-6
            before = level(codes[k - 1]) + code_error.get(codes[k - 1], 0) if k else vout
            target = level(code) + code_error.get(code, 0)
            vout = target + (before - target) * math.exp(-(t - start) / tau)
        bits = [DVDD if code >> b & 1 else 0.0 for b in range(10)]
        rows.append([t, vout, ready, en, buf_en, code_input] + bits)
    header = "time v(vout) v(ready_pin) v(en_pin) v(buf_en_pin) v(code) " + " ".join(f"v(q{b}_pin)" for b in range(10))
    path = tmp_path / "top.dat"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.12g}" for x in row) for row in rows) + "\n")
    return path


CODES = [0, 1023, 512, 511]


def test_code_error_against_the_endpoint_line(tmp_path):
    path = build(tmp_path, [(1e-6, 3.5e-6, 1.5e-6, 1023)], CODES, 5e-6, code_error={512: 0.3 * LSB})
    result = wake.figures(wake.read(path), 5e-6, 1e-6, CODES)
    assert result["error_max_lsb"] == pytest.approx(0.3, abs=0.01)
    assert result["error_code"] == 512
    assert result["lsb_mv"] == pytest.approx(1.0, rel=1e-3)


def test_ready_margin_and_wake_are_known(tmp_path):
    path = build(tmp_path, [(1e-6, 3.5e-6, 1.5e-6, 1023)], CODES, 5e-6)
    result = wake.figures(wake.read(path), 5e-6, 1e-6, CODES)
    settle_half = 50e-9 * math.log(level(1023) / (0.5 * LSB))
    assert result["ready_margin_ns"] == pytest.approx((3.5e-6 - 1.5e-6 - settle_half) * 1e9, abs=10)
    assert result["wake_us"] == pytest.approx(2.5, abs=0.01)


def test_ready_before_settling_is_negative(tmp_path):
    path = build(tmp_path, [(1e-6, 1.6e-6, 1.5e-6, 1023)], CODES, 5e-6)
    result = wake.figures(wake.read(path), 5e-6, 1e-6, CODES)
    assert result["ready_margin_ns"] < 0
    assert result["wake_us"] > 0.6


def test_output_entering_the_band_after_ready_sets_the_wake_time(tmp_path):
    path = build(tmp_path, [(1e-6, 2.5e-6, 2.6e-6, 1023)], CODES, 5e-6)
    result = wake.figures(wake.read(path), 5e-6, 1e-6, CODES)
    within_one = 50e-9 * math.log(level(1023) / LSB)
    assert result["wake_us"] == pytest.approx((2.6e-6 + within_one - 1e-6) * 1e6, abs=0.006)
    assert result["ready_margin_ns"] < 0


def test_worst_wake_is_taken_in_both_orders(tmp_path):
    early = (1e-6, 1.6e-6, 1.5e-6, 1023)
    late = (2.5e-6, 4.5e-6, 2.6e-6, 1023)
    one = wake.figures(wake.read(build(tmp_path, [early, late], CODES, 6e-6)), 6e-6, 1e-6, CODES)
    assert one["ready_margin1_ns"] < 0 < one["ready_margin2_ns"]
    assert one["ready_margin_ns"] == one["ready_margin1_ns"]
    early2 = (1e-6, 3.0e-6, 1.1e-6, 1023)
    late2 = (3.5e-6, 3.7e-6, 3.6e-6, 1023)
    two = wake.figures(wake.read(build(tmp_path, [early2, late2], CODES, 6e-6)), 6e-6, 1e-6, CODES)
    assert two["ready_margin1_ns"] > 0 > two["ready_margin2_ns"]
    assert two["ready_margin_ns"] == two["ready_margin2_ns"]


def test_missing_ready_rise_is_an_error(tmp_path):
    path = build(tmp_path, [(1e-6, 99e-6, 1.5e-6, 1023)], CODES, 5e-6)
    with pytest.raises(wake.WaveformError, match="READY never"):
        wake.figures(wake.read(path), 5e-6, 1e-6, CODES)


def test_falling_ready_edge_is_not_taken_for_a_rise(tmp_path):
    path = build(tmp_path, [(1e-6, 3.5e-6, 1.5e-6, 1023)], CODES, 5e-6)
    columns = wake.read(path)
    columns["ready"] = [1.2 - v for v in columns["ready"]]
    with pytest.raises(wake.WaveformError, match="READY never rises"):
        wake.figures(columns, 5e-6, 1e-6, CODES)


def test_code_list_needs_both_ends(tmp_path):
    path = build(tmp_path, [(1e-6, 3.5e-6, 1.5e-6, 1023)], CODES, 5e-6)
    with pytest.raises(wake.WaveformError, match="codes 0 and 1023"):
        wake.figures(wake.read(path), 5e-6, 1e-6, [1023, 1023, 512, 511])


def test_short_waveform_is_an_error(tmp_path):
    path = build(tmp_path, [(1e-6, 3.5e-6, 1.5e-6, 1023)], CODES, 5e-6)
    with pytest.raises(wake.WaveformError, match="outside the waveform"):
        wake.figures(wake.read(path), 5e-6, 1e-6, CODES + [0, 0, 0])


def test_garbled_and_missing_files(cases, tmp_path):
    with pytest.raises(wake.WaveformError, match="no column"):
        wake.read(cases / "garbled_sweep.dat")
    with pytest.raises(wake.WaveformError, match="garbled_top.dat:4: not a number"):
        wake.read(cases / "garbled_top.dat")
    lines = (cases / "garbled_top.dat").read_text().splitlines()
    lines[3] = lines[3].replace("0.4O2", "nan")
    (tmp_path / "nan.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(wake.WaveformError, match="nan.dat:4: not a finite number"):
        wake.read(tmp_path / "nan.dat")
    with pytest.raises(wake.WaveformError, match="no waveform file"):
        wake.read(tmp_path / "absent.dat")
    assert wake.main([str(tmp_path / "absent.dat"), "--start", "5e-6", "--codes", "0,1023"]) == 1


# CODE CHANGE WHILE THE REGISTER HOLDS

TWO_WAKES = [(1e-6, 3.0e-6, 1.5e-6, 1023), (4e-6, 6.5e-6, 4.5e-6, 0)]


def test_code_change_inside_the_hold_is_timed(tmp_path):
    path = build(tmp_path, TWO_WAKES, CODES, 7e-6, moves={1: (6.0e-6, 1023)})
    result = wake.figures(wake.read(path), 7e-6, 1e-6, CODES, code_change_wakes=[2])
    assert result["change_after_buf_en2_ns"] == pytest.approx(750, abs=6)
    assert result["change_before_ready2_ns"] == pytest.approx(500, abs=6)
    assert result["ready2_code"] == 0
    assert "change_after_buf_en1_ns" not in result


def test_code_change_after_ready_is_an_error(tmp_path):
    path = build(tmp_path, TWO_WAKES, CODES, 7e-6, moves={1: (6.52e-6, 1023)})
    with pytest.raises(wake.WaveformError, match="wake 2: the code does not change"):
        wake.figures(wake.read(path), 7e-6, 1e-6, CODES, code_change_wakes=[2])


def test_code_change_before_buf_en_is_an_error(tmp_path):
    path = build(tmp_path, TWO_WAKES, CODES, 7e-6, moves={1: (5.0e-6, 1023)})
    with pytest.raises(wake.WaveformError, match="wake 2: the code does not change"):
        wake.figures(wake.read(path), 7e-6, 1e-6, CODES, code_change_wakes=[2])


def test_register_following_the_code_inside_the_hold_is_an_error(tmp_path):
    path = build(tmp_path, TWO_WAKES, CODES, 7e-6, moves={1: (6.0e-6, 1023)})
    columns = wake.read(path)
    for k in range(10):
        columns[f"q{k}"] = [DVDD if code > 0.5 and t >= 6.0e-6 else q
                            for t, code, q in zip(columns["time"], columns["code"], columns[f"q{k}"])]
    with pytest.raises(wake.WaveformError, match="wake 2: the register moved from code 0 to 1023"):
        wake.figures(columns, 7e-6, 1e-6, CODES, code_change_wakes=[2])


def test_code_change_in_a_missing_wake_is_an_error(tmp_path):
    path = build(tmp_path, TWO_WAKES[:1], CODES, 7e-6)
    with pytest.raises(wake.WaveformError, match="wake 2 asked for, 1 found"):
        wake.figures(wake.read(path), 7e-6, 1e-6, CODES, code_change_wakes=[2])


def test_ready_before_buf_en_is_an_error(tmp_path):
    path = build(tmp_path, TWO_WAKES, CODES, 7e-6, moves={1: (6.0e-6, 1023)})
    columns = wake.read(path)
    columns["buf_en"] = [0.0] * len(columns["buf_en"])
    with pytest.raises(wake.WaveformError, match="buf_en does not rise"):
        wake.figures(columns, 7e-6, 1e-6, CODES)


def test_command_checks_the_code_change(tmp_path, capsys):
    inside = build(tmp_path, TWO_WAKES, CODES, 7e-6, moves={1: (6.0e-6, 1023)})
    arguments = ["--start", "7e-6", "--codes", "0,1023,512,511", "--code-change-wake", "2"]
    assert wake.main([str(inside)] + arguments) == 0
    assert "change_before_ready2_ns = " in capsys.readouterr().out
    late = build(tmp_path, TWO_WAKES, CODES, 7e-6, moves={1: (6.52e-6, 1023)})
    assert wake.main([str(late)] + arguments) == 1
    assert "does not change" in capsys.readouterr().err
