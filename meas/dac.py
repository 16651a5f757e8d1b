import os

import numpy as np

from meas import wave

# CODES THE BENCH READS
SEGMENT_CODES = (32, 64, 96, 128, 160, 192, 224)
BIT_CODES = (1, 2, 4, 8, 16)
READ_CODES = (0,) + SEGMENT_CODES + BIT_CODES
CHECK_CODE = 255
# bench windows: 1 code 0, 2 to 8 the segment codes, 9 to 13 the bit codes, 14 code 255
WINDOWS = {code: number for number, code in enumerate(READ_CODES + (CHECK_CODE,), start=1)}

# A measured code 255 further than this from the built one means that the currents do not add
# as the decode assumes, and the built steps cannot be trusted: the step row's own limit
CHECK_MAX_LSB = 0.5


def build(currents):
    """I_ramp(code) for the 256 codes from the currents at READ_CODES (a mapping by code).

    Code c turns on segments 1 to c >> 5 and the bits of c & 31. Segment k is the difference
    I(32 k) - I(32 (k - 1)); bit j is I(2^j) - I(0).
    """
    missing = [code for code in READ_CODES if code not in currents]
    if missing:
        raise wave.MeasureError(f"no current at code {', '.join(map(str, missing))}")
    values = {code: float(currents[code]) for code in READ_CODES}
    if not all(np.isfinite(value) for value in values.values()):
        raise wave.MeasureError("non-finite current")
    base = values[0]
    levels = [base] + [values[code] for code in SEGMENT_CODES]
    segments = np.diff(levels)
    bits = np.array([values[code] - base for code in BIT_CODES])
    built = np.empty(256)
    for code in range(256):
        low = code & 31
        built[code] = (base + np.sum(segments[:code >> 5])
                       + sum(bits[bit] for bit in range(5) if low >> bit & 1))
    return built


def lsb(built):
    """One LSB, (I(255) - I(0)) / 255; it carries the sign in which the bench reads the current."""
    step = (built[255] - built[0]) / 255.0
    if step == 0 or not np.isfinite(step):
        raise wave.MeasureError("code 255 and code 0 give the same current")
    return step


def step_errors(built):
    """Error in LSB of each step c to c + 1, c = 0 to 254."""
    built = np.asarray(built, float)
    if built.shape != (256,):
        raise wave.MeasureError(f"{built.size} codes, need 256")
    return np.diff(built) / lsb(built) - 1.0


def worst_step(errors):
    """Lower code and signed error of the step with the largest magnitude."""
    code = int(np.argmax(np.abs(errors)))
    return code, float(errors[code])


def figures(currents, code255):
    """The dac bench's figures from the currents at READ_CODES and the measured code 255."""
    built = build(currents)
    errors = step_errors(built)
    code, error = worst_step(errors)
    one = lsb(built)
    check_lsb = (code255 - built[255]) / one
    if not abs(check_lsb) <= CHECK_MAX_LSB:
        raise wave.MeasureError(
            f"code 255 reads {check_lsb:+.3g} LSB off the built one: the currents do not add")
    return {
        "dnl_lsb": abs(error),
        "dnl_code": code,
        "base_ua": abs(built[0]) * 1e6,
        "mid_ua": abs(built[128]) * 1e6,
        "lsb_na": abs(one) * 1e9,
        "check255_rel": float((code255 - built[255]) / built[255]),
    }


def read(folder):
    """Figures from the bench's dac.dat in folder."""
    table = wave.read_table(os.path.join(folder, "dac.dat"))
    means = {code: wave.window_mean(table, number, "iout") for code, number in WINDOWS.items()}
    return figures({code: means[code] for code in READ_CODES}, means[CHECK_CODE])
