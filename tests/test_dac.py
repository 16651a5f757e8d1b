import numpy as np
import pytest

from meas import dac, post, wave
from tables import write_table

LSB = 16e-9  # one LSB of current
BASE = 4.25e-6


def ideal():
    """Seven segments of 32 LSB and bits 4..0 of 16..1 LSB."""
    return [32 * LSB] * 7, [LSB * 2 ** bit for bit in range(5)]


def current(code, segments, bits, base=BASE):
    """The DAC's current at a code, counted segment by segment and bit by bit."""
    total = base
    for number in range(code // 32):
        total += segments[number]
    for bit in range(5):
        if code % 32 // 2 ** bit % 2 == 1:
            total += bits[bit]
    return total


def every_step(segments, bits):
    """Largest step error over all 255 steps and its lower code, counted code by code."""
    levels = [current(code, segments, bits) for code in range(256)]
    lsb = (levels[255] - levels[0]) / 255
    errors = [(levels[code + 1] - levels[code]) / lsb - 1 for code in range(255)]
    worst = max(range(255), key=lambda code: abs(errors[code]))
    return abs(errors[worst]), worst


def dac_table(path, segments, bits, sign=-1.0, code255=None):
    """A dac.dat with the bench's fourteen 2 us states, read in 0.5 us windows."""
    codes = [0, 32, 64, 96, 128, 160, 192, 224, 1, 2, 4, 8, 16, 255]
    time, iout, win = [], [], []
    for number, code in enumerate(codes, start=1):
        level = current(code, segments, bits)
        if code == 255 and code255 is not None:
            level = code255
        start = 2e-6 * number
        for instant in np.linspace(start, start + 2e-6, 81, endpoint=False):
            # the first 0.2 us after a code change rings far from the level
            time.append(instant)
            iout.append(sign * level + (5e-6 if instant - start < 0.2e-6 else 0.0))
            win.append(number if start + 1.4e-6 <= instant <= start + 1.9e-6 else 0)
    write_table(path / "dac.dat", {"time": time, "iout": iout, "win": win})


# KNOWN ANSWERS

def test_ideal_currents_give_no_step_error(tmp_path):
    segments, bits = ideal()
    dac_table(tmp_path, segments, bits)
    figures = post.dac(tmp_path)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["base_ua"] == pytest.approx(4.25, rel=1e-9)
    assert figures["mid_ua"] == pytest.approx(4.25 + 128 * 0.016, rel=1e-9)
    assert figures["lsb_na"] == pytest.approx(16.0, rel=1e-9)
    assert figures["check255_rel"] == pytest.approx(0.0, abs=1e-12)


def test_segment_three_high_fails_at_the_step_into_96(tmp_path):
    segments, bits = ideal()
    segments[2] += 0.6 * LSB
    dac_table(tmp_path, segments, bits)
    figures = post.dac(tmp_path)
    # the step into code 96 is 1.6 LSB against an LSB of 255.6 / 255
    assert figures["dnl_lsb"] == pytest.approx(1.6 / (255.6 / 255) - 1, rel=1e-9)
    assert figures["dnl_lsb"] > 0.5
    assert figures["dnl_code"] == 95
    assert (figures["dnl_lsb"], figures["dnl_code"]) == pytest.approx(every_step(segments, bits))


def test_reading_sign_cancels(tmp_path):
    segments, bits = ideal()
    segments[4] -= 0.3 * LSB
    bits[2] += 0.1 * LSB
    dac_table(tmp_path, segments, bits, sign=-1.0)
    backward = post.dac(tmp_path)
    dac_table(tmp_path, segments, bits, sign=1.0)
    forward = post.dac(tmp_path)
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward["dnl_code"] == 159


# WORST STEP

@pytest.mark.parametrize("low, high", [(0.45, 0.3), (0.3, 0.45), (-0.45, 0.3), (0.3, -0.45)])
def test_worst_step_in_both_orders(tmp_path, low, high):
    # a larger error in segment 1, then in segment 6: a finder that keeps the first or the last
    # step over the limit misses one of them
    segments, bits = ideal()
    segments[0] += low * LSB
    segments[5] += high * LSB
    dac_table(tmp_path, segments, bits)
    figures = post.dac(tmp_path)
    expected, code = every_step(segments, bits)
    assert figures["dnl_lsb"] == pytest.approx(expected, rel=1e-9)
    assert figures["dnl_code"] == code == (31 if abs(low) > abs(high) else 191)
    assert figures["dnl_lsb"] > 0.4


def test_worst_step_between_bits(tmp_path):
    # bit 3 high by 0.35 LSB and bit 1 low by 0.2: the steps into 8 + 16 k are the worst, 16
    # equal ones, so only the code within 16 is checked
    segments, bits = ideal()
    bits[3] += 0.35 * LSB
    bits[1] -= 0.2 * LSB
    dac_table(tmp_path, segments, bits)
    figures = post.dac(tmp_path)
    assert figures["dnl_lsb"] == pytest.approx(every_step(segments, bits)[0], rel=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(1.55 / (255.15 / 255) - 1, rel=1e-9)
    assert figures["dnl_code"] % 16 == 7


# FACTOR-2 SLIPS

def test_segment_of_eight_units_is_caught(tmp_path):
    segments, bits = ideal()
    segments[4] = 64 * LSB
    dac_table(tmp_path, segments, bits)
    figures = post.dac(tmp_path)
    assert figures["dnl_lsb"] > 20
    assert figures["dnl_code"] == 159


def test_bit_of_twice_its_weight_is_caught(tmp_path):
    segments, bits = ideal()
    bits[4] = 32 * LSB
    dac_table(tmp_path, segments, bits)
    assert post.dac(tmp_path)["dnl_lsb"] > 0.5


# DECODE

def test_decode_turns_on_segments_in_order():
    currents = {0: 0.0}
    for number, code in enumerate(dac.SEGMENT_CODES, start=1):
        currents[code] = 10.0 ** number  # each segment its own decade
    for bit, code in enumerate(dac.BIT_CODES):
        currents[code] = 0.001 * 2 ** bit
    built = dac.build(currents)
    # code 95 is segments 1 and 2 with bits 4..0, code 96 one segment more
    assert built[95] == pytest.approx(100.031)
    assert built[96] == pytest.approx(1000.0)
    assert built[255] == pytest.approx(1e7 + 0.031)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        post.dac(tmp_path)


def test_missing_column_fails(tmp_path):
    segments, bits = ideal()
    dac_table(tmp_path, segments, bits)
    table = wave.read_table(tmp_path / "dac.dat")
    del table["iout"]
    write_table(tmp_path / "dac.dat", table)
    with pytest.raises(wave.MeasureError):
        post.dac(tmp_path)


def test_garbled_value_fails(tmp_path):
    segments, bits = ideal()
    dac_table(tmp_path, segments, bits)
    lines = (tmp_path / "dac.dat").read_text().splitlines()
    assert "e-06" in lines[500]
    lines[500] = lines[500].replace("e-06", "e-0x", 1)
    (tmp_path / "dac.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.MeasureError):
        post.dac(tmp_path)


def test_missing_window_fails(tmp_path):
    segments, bits = ideal()
    dac_table(tmp_path, segments, bits)
    table = wave.read_table(tmp_path / "dac.dat")
    table["win"] = np.where(table["win"] == 14, 0, table["win"])
    write_table(tmp_path / "dac.dat", table)
    with pytest.raises(wave.MeasureError):
        post.dac(tmp_path)


def test_code_255_far_from_the_built_one_fails(tmp_path):
    segments, bits = ideal()
    dac_table(tmp_path, segments, bits, code255=BASE + 258 * LSB)
    with pytest.raises(wave.MeasureError):
        post.dac(tmp_path)


def test_code_255_check_is_reported(tmp_path):
    segments, bits = ideal()
    built = BASE + 255 * LSB
    dac_table(tmp_path, segments, bits, code255=built + 0.5 * LSB)
    assert post.dac(tmp_path)["check255_rel"] == pytest.approx(0.5 * LSB / built, rel=1e-6)


def test_missing_read_code_fails():
    currents = {code: 0.0 for code in dac.READ_CODES if code != 96}
    with pytest.raises(wave.MeasureError):
        dac.build(currents)
