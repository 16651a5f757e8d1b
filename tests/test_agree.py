import numpy as np
import pytest

from meas import agree, wave

VDDD = 1.2
EDGE = 2e-9
# windows of benches/model/agree.sp: number, first, last (s)
SPANS = {1: (6.01e-6, 9.6e-6), 2: (10.66e-6, 16e-6), 3: (17.06e-6, 19.8e-6),
         4: (20.86e-6, 23.5e-6), 5: (24.06e-6, 29.4e-6), 6: (29.96e-6, 40.6e-6),
         7: (41.16e-6, 67.8e-6)}
# transistor frequencies near the figures at tt, Hz
TRANSISTORS = {1: 734.1e3, 2: 495.3e3, 3: 974.2e3, 4: 978.8e3, 5: 489.4e3, 6: 244.7e3, 7: 97.9e3}


def deck_data(frequencies=TRANSISTORS, inputs=None, codes=None, stop=67.8e-6):
    """A tran.dat as the deck writes it: FOUT at a known frequency in each window, and the
    input and code lines that the window should hold."""
    inputs = inputs or {number: millivolts * 1e-3 for number, (_, millivolts) in agree.WINDOWS.items()}
    codes = codes or {number: code for number, (code, _) in agree.WINDOWS.items()}
    edges = []
    for number, (first, last) in SPANS.items():
        period = 1.0 / frequencies[number]
        # a phase that differs from window to window
        start = first + 0.37 * period * (number % 3 + 1) / 3
        while start + 0.3 * period + EDGE < last:
            edges.append((start, start + 0.3 * period))
            start += period
    fine = [np.linspace(instant - 2 * EDGE, instant + 2 * EDGE, 9) for pair in edges for instant in pair]
    time = np.unique(np.concatenate([np.arange(0.0, stop, 20e-9)] + fine))
    time = time[(time >= 0) & (time <= stop)]
    fout = np.zeros_like(time)
    for rise, fall in edges:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((fall - time) / EDGE + 0.5, 0, 1)
        fout += VDDD * np.minimum(up, down)
    win = np.zeros_like(time)
    vin = np.zeros_like(time)
    msb = np.zeros_like(time)
    lsb = np.zeros_like(time)
    for number, (first, last) in SPANS.items():
        # each window's input and code start 0.4 us before it opens
        held = (time >= first - 0.4e-6) & (time <= last)
        win[(time >= first) & (time <= last)] = number
        vin[held] = inputs[number]
        msb[held] = VDDD * (codes[number] >> 7 & 1)
        lsb[held] = VDDD * (codes[number] & 1)
    return {"time": time, "fout": fout, "win": win, "vin": vin, "msb": msb, "lsb": lsb}


# TRANSISTOR WINDOWS

def test_transistor_frequencies_known_answers():
    found = agree.transistor_frequencies(deck_data())
    assert set(found) == set(agree.WINDOWS)
    for number, frequency in TRANSISTORS.items():
        assert found[number] == pytest.approx(frequency, rel=1e-6)


def test_window_codes():
    table = deck_data()
    assert [agree.window_code(table, number) for number in (1, 2, 3, 7)] == [128, 0, 255, 128]


def test_wrong_code_fails():
    codes = {number: code for number, (code, _) in agree.WINDOWS.items()}
    codes[2], codes[3] = codes[3], codes[2]
    with pytest.raises(agree.AgreeError):
        agree.transistor_frequencies(deck_data(codes=codes))


def test_code_line_between_levels_fails():
    table = deck_data()
    table["lsb"] = np.where(table["win"] == 3, 0.5 * VDDD, table["lsb"])
    with pytest.raises(agree.AgreeError):
        agree.window_code(table, 3)


def test_dead_code_lines_fail():
    table = deck_data()
    table["msb"] = np.zeros_like(table["time"])
    table["lsb"] = np.zeros_like(table["time"])
    with pytest.raises(agree.AgreeError):
        agree.window_code(table, 1)


def test_wrong_input_fails():
    inputs = {number: millivolts * 1e-3 for number, (_, millivolts) in agree.WINDOWS.items()}
    inputs[6] = 0.52
    with pytest.raises(agree.AgreeError):
        agree.transistor_frequencies(deck_data(inputs=inputs))


def test_missing_column_or_window_fails():
    table = deck_data()
    del table["msb"]
    with pytest.raises(wave.MeasureError):
        agree.transistor_frequencies(table)
    table = deck_data()
    table["win"] = np.where(table["win"] == 7, 0, table["win"])
    with pytest.raises(wave.MeasureError):
        agree.transistor_frequencies(table)


def test_window_without_a_whole_period_fails():
    frequencies = dict(TRANSISTORS)
    frequencies[7] = 30e3
    with pytest.raises(wave.MeasureError):
        agree.transistor_frequencies(deck_data(frequencies))


# MODEL LINES

def test_model_frequencies_read_by_window():
    printed = {f"f_code{code}_mv{millivolts}_hz": 1000.0 * number
               for number, (code, millivolts) in agree.WINDOWS.items()}
    found = agree.model_frequencies(printed)
    assert found == {number: 1000.0 * number for number in agree.WINDOWS}
    del printed["f_code255_mv1500_hz"]
    with pytest.raises(agree.AgreeError):
        agree.model_frequencies(printed)


# FIGURES

def test_difference_sign_and_scale():
    assert agree.difference_pct(505e3, 500e3) == pytest.approx(1.0)
    assert agree.difference_pct(495e3, 500e3) == pytest.approx(-1.0)
    # twice the reading is +100%, not +50%
    assert agree.difference_pct(1000e3, 500e3) == pytest.approx(100.0)
    for model_f, transistor_f in ((0.0, 500e3), (500e3, 0.0), (float("nan"), 500e3)):
        with pytest.raises(agree.AgreeError):
            agree.difference_pct(model_f, transistor_f)


@pytest.mark.parametrize("first, second", [(0.03, -0.05), (-0.05, 0.03), (0.05, 0.03), (0.03, 0.05)])
def test_worst_in_both_orders(first, second):
    key, value = agree.worst({"a": first, "b": second})
    assert value == pytest.approx(0.05 if 0.05 in (first, second) else -0.05)
    assert key == ("a" if abs(first) > abs(second) else "b")
    with pytest.raises(agree.AgreeError):
        agree.worst({})


def model_with(differences):
    """Model frequencies that differ from TRANSISTORS by the given % of reading."""
    return {number: TRANSISTORS[number] * (1 + differences.get(number, 0.0) / 100)
            for number in agree.WINDOWS}


def test_figures_known_answers():
    differences = {1: 0.02, 2: -0.06, 3: 0.04, 4: 0.01, 5: 0.011, 6: -0.02, 7: 0.3}
    result = agree.figures(model_with(differences), TRANSISTORS)
    assert result["err_pct"] == pytest.approx(0.011, rel=1e-6)
    assert result["codes_pct"] == pytest.approx(0.06, rel=1e-6)
    assert result["codes_worst_code"] == 0
    assert result["transfer_pct"] == pytest.approx(0.3, rel=1e-6)
    assert result["transfer_worst_mv"] == 200
    # 0.3% of 97.9 kHz is 0.030% of the 978.8 kHz full scale; 0.02% of 734.1 kHz is 0.015%
    assert result["transfer_pct_fs"] == pytest.approx(0.3 * 97.9 / 978.8, rel=1e-6)
    assert result["transfer_fs_worst_mv"] == 200
    assert result["code0_mv1500_pct"] == pytest.approx(-0.06, rel=1e-6)
    assert result["f_model_khz"] == pytest.approx(489.4 * 1.00011, rel=1e-9)
    assert result["f_transistors_khz"] == pytest.approx(489.4, rel=1e-9)


def test_figures_pick_the_worse_code_and_input_in_either_order():
    for low, high in ((0.03, -0.07), (-0.07, 0.03)):
        result = agree.figures(model_with({2: low, 3: high}), TRANSISTORS)
        assert result["codes_pct"] == pytest.approx(0.07, rel=1e-6)
        assert result["codes_worst_code"] == (0 if abs(low) > abs(high) else 255)
    # in % FS the larger reading wins over the larger share of a small one
    for first, second in ((4, 7), (7, 4)):
        result = agree.figures(model_with({first: 0.04, second: 0.2}), TRANSISTORS)
        expected = max(abs(0.04 * TRANSISTORS[first]), abs(0.2 * TRANSISTORS[second])) / 978.8e3
        assert result["transfer_pct_fs"] == pytest.approx(expected, rel=1e-6)
        assert result["transfer_pct"] == pytest.approx(0.2, rel=1e-6)


def test_codes_leave_the_transfer_alone():
    # codes 0 and 255 are not transfer points, and the transfer points are not codes
    result = agree.figures(model_with({2: 0.5}), TRANSISTORS)
    assert result["transfer_pct"] == pytest.approx(0.0, abs=1e-9)
    result = agree.figures(model_with({7: 0.5}), TRANSISTORS)
    assert result["codes_pct"] == pytest.approx(0.0, abs=1e-9)


def test_figures_missing_window_fails():
    partial = dict(TRANSISTORS)
    del partial[6]
    with pytest.raises(agree.AgreeError):
        agree.figures(model_with({}), partial)


# DECK AND RUN

def test_deck_text_holds_header_netlist_and_converter(tmp_path):
    text = agree.deck_text("/run/header.spice", "/run/cells.spice", "/pdk")
    lines = text.splitlines()
    assert lines[0].startswith("mocvf against its model")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" in lines[3]
    assert f".include {agree.ROOT}/spice/mocvf.spice" in lines
    assert not any("core.spice" in line for line in lines)
    assert not any("oneshot.spice" in line for line in lines)
    assert not any("converter.inc" in line for line in lines)
    assert "Xdut" in text and text.rstrip().endswith(".end")


def test_run_without_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(agree.AgreeError):
        agree.run_transistors(str(tmp_path))
    assert agree.main(["agree"]) == 1
    assert agree.main(["agree", "extra"]) == 2
