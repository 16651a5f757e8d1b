import os

import numpy as np
import pytest

from meas import product, wave
from tables import write_table

VDDD = 1.2
PERIOD = 1.0219e-6
# far from half a period, so a swapped edge reads 0.7 of the period instead of 0.3
HIGH = 0.3 * PERIOD
RISE_EDGE, FALL_EDGE = 0.4e-9, 1.5e-9


def grid(events, stop, coarse=20e-9, fine=0.05e-9, span=3e-9):
    """A time grid, coarse everywhere and fine around each event."""
    points = [np.arange(0.0, stop, coarse)]
    for event in events:
        points.append(np.arange(event - span, event + span, fine))
    # rounded to 1 fs, so that points of the two grids never fall a rounding error apart
    time = np.unique(np.round(np.concatenate(points), 15))
    return time[(time >= 0) & (time <= stop)]


def pulses(time, starts, highs, level=VDDD):
    """FOUT: high from each start for its high time, linear edges centred on each instant."""
    out = np.zeros_like(time)
    for start, high in zip(starts, highs):
        rise = np.clip((time - start) / RISE_EDGE + 0.5, 0, 1)
        fall = np.clip((start + high - time) / FALL_EDGE + 0.5, 0, 1)
        out = np.maximum(out, level * np.minimum(rise, fall))
    return out


def waveform(count=6, period=PERIOD, high=HIGH, first=0.3e-6, level=VDDD, highs=None):
    starts = first + period * np.arange(count)
    highs = [high] * count if highs is None else highs
    events = list(starts) + [s + h for s, h in zip(starts, highs)]
    time = grid(events, starts[-1] + 0.6 * period)
    return time, pulses(time, starts, highs, level)


# MEASUREMENT

def test_known_frequency_and_high_time():
    time, fout = waveform()
    found = product.product(time, fout, 0.5 * VDDD)
    assert found["periods"] == 5
    assert found["f_hz"] == pytest.approx(1 / PERIOD, rel=1e-7)
    assert found["high_s"] == pytest.approx(HIGH, abs=1e-13)
    assert found["product"] == pytest.approx(0.3, rel=1e-6)
    assert found["spread_ppm"] < 0.1


def test_high_time_from_rising_to_falling_edge():
    # a pulse of 0.7 of the period must read 0.7, not the low time 0.3
    time, fout = waveform(high=0.7 * PERIOD)
    found = product.product(time, fout, 0.5 * VDDD)
    assert found["high_s"] == pytest.approx(0.7 * PERIOD, abs=1e-13)
    assert found["product"] == pytest.approx(0.7, rel=1e-6)


def test_threshold_at_half_of_vddd_on_slow_edges():
    # a 20 ns rise starting at each instant crosses half of VDDD 10 ns late; at a quarter of
    # VDDD it would cross 5 ns late
    starts = 0.3e-6 + PERIOD * np.arange(4)
    time = grid(list(starts) + list(starts + 20e-9) + list(starts + HIGH), starts[-1] + PERIOD,
                fine=0.1e-9, span=25e-9)
    fout = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / 20e-9, 0, 1)
        fall = np.clip((start + HIGH - time) / FALL_EDGE + 0.5, 0, 1)
        fout = np.maximum(fout, VDDD * np.minimum(rise, fall))
    found = product.product(time, fout, 0.5 * VDDD)
    assert found["high_s"] == pytest.approx(HIGH - 10e-9, abs=2e-12)


def test_unsettled_window_fails():
    highs = [HIGH] * 6
    highs[2] *= 1 + 50e-6
    table = table_for(*waveform(highs=highs))
    with pytest.raises(product.ProductError, match="not settled"):
        product.window_product(table, 1)


def test_single_period_fails():
    time, fout = waveform(count=2)
    with pytest.raises(product.ProductError, match="1 whole periods"):
        product.product(time, fout, 0.5 * VDDD)


def test_single_period_where_allowed():
    # at corners other than the typical one a window may hold one whole period
    time, fout = waveform(count=2)
    found = product.product(time, fout, 0.5 * VDDD, product.MIN_PERIODS_OTHER_CORNERS)
    assert found["periods"] == 1
    assert found["product"] == pytest.approx(0.3, rel=1e-6)


def test_glitch_inside_a_period_fails():
    # a glitch high in the low part makes a short period of its own
    time, fout = waveform()
    glitch = (time > 0.3e-6 + 0.6 * PERIOD) & (time < 0.3e-6 + 0.62 * PERIOD)
    table = table_for(time, np.where(glitch, VDDD, fout))
    with pytest.raises(product.ProductError, match="not settled"):
        product.window_product(table, 1)


def test_flat_output_fails():
    time = np.linspace(0, 5e-6, 100)
    with pytest.raises(product.ProductError, match="does not cross"):
        product.product(time, np.zeros_like(time), 0.6)


def table_for(time, fout, vddd=VDDD, number=1, chop=0.0):
    return {"time": time, "fout": fout, "win": np.full_like(time, number),
            "vddd": np.full_like(time, vddd), "vdd": np.full_like(time, 3.3),
            "vin": np.full_like(time, 2.0), "chop": np.full_like(time, chop)}


def test_window_from_a_written_table(tmp_path):
    time, fout = waveform(level=1.08)
    path = tmp_path / "tran.dat"
    write_table(path, table_for(time, fout, vddd=1.08))
    found = product.window_product(wave.read_table(str(path)), 1)
    assert found["product"] == pytest.approx(0.3, rel=1e-6)


def test_missing_column_fails():
    table = table_for(*waveform())
    del table["vddd"]
    with pytest.raises(product.ProductError, match="vddd"):
        product.window_product(table, 1)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text("time fout win vddd\n0 0 1 1.2\n1e-9 x 1 1.2\n2e-9 0 1 1.2\n")
    with pytest.raises(wave.MeasureError):
        wave.read_table(str(path))


def test_window_plan_checked():
    table = table_for(*waveform())
    product.check_window(table, 1, 3.3, VDDD)
    # window 2 is at 0.2 V, window 3 at VDD 3.0 V
    with pytest.raises(product.ProductError, match="input 2.0000 V, need 0.2"):
        product.check_window(table_for(*waveform(), number=2), 2, 3.3, VDDD)
    with pytest.raises(product.ProductError, match="vdd 3.3000 V, need 3"):
        product.check_window(table_for(*waveform(), number=3), 3, 3.3, VDDD)
    with pytest.raises(product.ProductError, match="window 2 has no samples"):
        product.check_window(table, 2, 3.3, VDDD)
    # window 8 is 2.0 V with CHOP high, window 1 with CHOP low
    product.check_window(table_for(*waveform(), number=8, chop=VDDD), 8, 3.3, VDDD)
    with pytest.raises(product.ProductError, match="CHOP at 0.000 V, need it high"):
        product.check_window(table_for(*waveform(), number=8), 8, 3.3, VDDD)
    with pytest.raises(product.ProductError, match="need it low"):
        product.check_window(table_for(*waveform(), chop=VDDD), 1, 3.3, VDDD)


# FIGURES

def test_ppm_per_c_both_orders():
    assert product.ppm_per_c(1.0001, 1.0, 125.0) == pytest.approx(100 / 98, rel=1e-6)
    assert product.ppm_per_c(1.0, 1.0001, 125.0) == pytest.approx(-99.99 / 98, rel=1e-4)
    # cold: a higher product at -40 C is a negative coefficient
    assert product.ppm_per_c(1.0001, 1.0, -40.0) == pytest.approx(-100 / 67, rel=1e-6)
    assert product.ppm_per_c(1.0, 1.0001, -40.0) == pytest.approx(99.99 / 67, rel=1e-4)
    with pytest.raises(product.ProductError):
        product.ppm_per_c(1.0, 1.0, 27.0)
    with pytest.raises(product.ProductError):
        product.ppm_per_c(1.0, 0.0, 125.0)


def test_ppm():
    assert product.ppm(0.49663804, 0.49638743) == pytest.approx(504.86, abs=0.01)
    assert product.ppm(0.49638743, 0.49663804) == pytest.approx(-504.61, abs=0.01)


def result(value):
    return {"f_hz": 1e6, "high_s": value * 1e-6, "product": value, "periods": 3,
            "spread_ppm": 0.1}


def sweep_results(cold_fs, hot_fs, cold_tenth, hot_tenth, states_ppm=0.0):
    """Products that drift by the given ppm/C from 1.0 (100% FS) and 0.1 (10% FS), the CHOP
    high window states_ppm above and the CHOP low one as far below, so that the means drift
    as given."""
    low, high = 1 - 0.5e-6 * states_ppm, 1 + 0.5e-6 * states_ppm
    out = {}
    for temp, fs, tenth in ((27.0, 0.0, 0.0), (-40.0, cold_fs, cold_tenth),
                            (125.0, hot_fs, hot_tenth)):
        out[(temp, 1)] = result(1.0 * (1 + 1e-6 * fs * (temp - 27)) * low)
        out[(temp, 8)] = result(1.0 * (1 + 1e-6 * fs * (temp - 27)) * high)
        out[(temp, 2)] = result(0.1 * (1 + 1e-6 * tenth * (temp - 27)) * low)
        out[(temp, 7)] = result(0.1 * (1 + 1e-6 * tenth * (temp - 27)) * high)
    return out


@pytest.mark.parametrize("drifts, worst", [((1.0, -2.0, 0.5, 3.5), 3.5),
                                            ((3.5, 0.5, -2.0, 1.0), 3.5),
                                            ((0.2, -7.25, 0.1, 0.3), 7.25)])
def test_worst_drift_both_orders(drifts, worst):
    found = product.figures(sweep_results(*drifts), {27.0: 1.0}, True)
    assert found["drift_ppm_per_c"] == pytest.approx(worst, rel=1e-6)
    assert found["fs_cold_ppm_per_c"] == pytest.approx(drifts[0], rel=1e-6)
    assert found["tenth_hot_ppm_per_c"] == pytest.approx(drifts[3], rel=1e-6)


def test_drift_is_the_mean_of_the_chopper_states():
    # a 10% FS offset that flips with CHOP: 2000 ppm between the states, its drift cancels in
    # the mean
    results = sweep_results(1.0, -2.0, 0.5, 3.5, states_ppm=2000.0)
    # the CHOP high window alone drifts by 100 ppm/C more at 10% FS, 125 C
    results[(125.0, 7)] = result(results[(125.0, 7)]["product"] * (1 + 98e-4))
    found = product.figures(results, {27.0: 1.0}, True)
    assert found["tenth_hot_ppm_per_c"] == pytest.approx(3.5 + 50.0, rel=2e-3)
    assert found["fs_cold_ppm_per_c"] == pytest.approx(1.0, rel=1e-4)
    assert found["states_fs_27c_ppm"] == pytest.approx(2002.0, rel=1e-4)
    # the means, not either state: a single state would read 1000 ppm off at 27 C
    assert found["product_fs_27c"] == pytest.approx(1.0, rel=1e-9)


def test_one_chopper_state_missing_fails():
    results = sweep_results(1.0, -2.0, 0.5, 3.5)
    del results[(125.0, 7)]
    with pytest.raises(product.ProductError, match="one chopper state"):
        product.figures(results, {27.0: 1.0}, True)


def test_worst_picks_magnitude():
    assert product.worst({"a": 1.5, "b": -2.0}) == ("b", -2.0)
    assert product.worst({"b": -2.0, "a": 1.5}) == ("b", -2.0)
    with pytest.raises(product.ProductError):
        product.worst({})


def test_bias_share_and_rest():
    # R_B's top 98 ppm higher at 125 C: i0 up by 98 ppm, the product down by 1 ppm/C
    bias = {27.0: (0.8, 0.8), 125.0: (0.8 * (1 + 98e-6), 0.8), -40.0: (0.8 * (1 - 67e-6), 0.8)}
    assert product.bias_share(bias, 125.0) == pytest.approx(-1.0, rel=1e-6)
    assert product.bias_share(bias, -40.0) == pytest.approx(-1.0, rel=1e-6)
    found = product.figures(sweep_results(2.0, 3.0, 0.5, 0.5), {27.0: 1.0}, True, bias)
    assert found["rest_hot_ppm_per_c"] == pytest.approx(4.0, rel=1e-6)
    assert found["rest_cold_ppm_per_c"] == pytest.approx(3.0, rel=1e-6)
    assert found["bias_offset_hot_mv"] == pytest.approx(0.0784, rel=1e-4)


def test_supply_figures_in_ppm():
    results = sweep_results(0, 0, 0, 0, states_ppm=400.0)
    # against the supply deck's own window 9, not the temperature runs' windows 1 and 8
    results[(27.0, 9)] = result(1.003)
    results[(27.0, 5)] = result(1.003 * 1.0005)
    results[(27.0, 6)] = result(1.003 * 0.9997)
    found = product.figures(results, {27.0: 1.0}, True)
    assert found["vddd108_ppm"] == pytest.approx(500, rel=1e-6)
    assert found["vddd132_ppm"] == pytest.approx(-300, rel=1e-6)
    assert "vdd30_ppm" not in found


# THE DECK AND THE PLAN

def test_window_ends_of_the_decks():
    ends = product.deck_windows(product.DECK)
    assert set(ends) == {1, 2}
    assert ends[1] < ends[2]
    supply = product.deck_windows(product.SUPPLY_DECK)
    assert set(supply) == {9, 3, 4, 5, 6}
    assert supply[9] < supply[3] < supply[4] < supply[5] < supply[6]
    # every logical window is read from some run
    logical = {w for run in product.CHOP_RUNS + (product.SUPPLY_RUN,) for w in run[3].values()}
    assert logical == set(product.WINDOWS)


def test_deck_text_sets_the_chopper_state(tmp_path):
    text = product.deck_text("/h.spice", "/n.spice", "/pdk", 54e-6, product.DECK, 1)
    assert ".param chop_high=1" in text
    assert ".param chop_high=0" not in text
    assert ".tran 20n 54.0000u" in text
    assert f".include {product.ROOT}/benches/step_guide.inc" in text
    assert "spice/core.spice" not in text and "spice/oneshot.spice" not in text
    assert f".include {product.ROOT}/spice/mocvf.spice" in text
    low = product.deck_text("/h.spice", "/n.spice", "/pdk", None, product.DECK, 0)
    assert ".param chop_high=0" in low
    # the supply deck has no chopper parameter: asking to set one fails
    with pytest.raises(product.ProductError, match="chop_high"):
        product.deck_text("/h.spice", "/n.spice", "/pdk", None, product.SUPPLY_DECK, 1)


def test_window_marker_read_with_continuation_lines():
    text = ("title\nBWIN win 0 V = pwl(time, 0, 0, 7u, 0, 7.01u, 1, 10.2u, 1,\n"
            "+ 10.21u, 0, 21.91u, 2, 54u, 2)\n.end\n")
    assert product.window_ends(text) == {1: pytest.approx(10.2e-6), 2: pytest.approx(54e-6)}
    # a pwl voltage source is no longer read: its corners are breakpoints
    with pytest.raises(product.ProductError, match="window marker"):
        product.window_ends("title\nVWIN win 0 pwl(0 0 7u 0 7.01u 1 10.2u 1)\n.end\n")
    with pytest.raises(product.ProductError, match="odd"):
        product.window_ends("title\nBWIN win 0 V = pwl(time, 0, 0, 7u)\n.end\n")


def test_deck_without_windows_fails():
    with pytest.raises(product.ProductError, match="window marker"):
        product.window_ends("title\nVIN a 0 1\n.end\n")
    with pytest.raises(product.ProductError):
        product.spice_number("7.0x")


@pytest.mark.parametrize("env, temps, supplies", [
    ({"SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""},
     [-40.0, 27.0, 125.0], True),
    ({"SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "3"},
     [-40.0, 27.0, 125.0], False),
    ({"SIGNOFF_PROCESS": "ff", "SIGNOFF_RES": "bcs", "SIGNOFF_TEMP": "125", "SIGNOFF_SEED": ""},
     [125.0], False)])
def test_run_plan(env, temps, supplies):
    plan, _ = product.run_plan(env)
    assert sorted({temp for temp, _ in plan}) == temps
    # both chopper states at every temperature
    for temp in temps:
        assert sorted(run[2] for t, run in plan if t == temp and run[0] != "supply") == [0, 1]
    windows = [number for _, run in plan for number in run[3].values()]
    assert (5 in windows) == supplies


# THE RECORD

def sample_log(folder, number, drifts):
    path = folder / "spec" / "product" / f"tt_sample_{number}"
    path.mkdir(parents=True)
    found = product.figures(sweep_results(*drifts), {27.0: 1.0}, True)
    lines = [f"{name} = {value:.9g}" for name, value in found.items()]
    (path / "command.log").write_text("product: a line of text\n" + "\n".join(lines) + "\n")


def test_record_names_the_worst_sample(tmp_path):
    sample_log(tmp_path, 1, (1.0, -2.0, 0.5, 3.5))
    sample_log(tmp_path, 2, (-12.5, 2.0, 0.5, 3.5))
    doc = tmp_path / "record.md"
    worst, over = product.record(str(doc), str(tmp_path))
    assert worst == pytest.approx(-12.5, rel=1e-6)
    assert over == [2]
    text = doc.read_text()
    assert "Generated by make product-mismatch" in text
    assert "extracted core" in text
    assert "| 2 |" in text


def test_record_with_a_missing_sample_fails(tmp_path):
    sample_log(tmp_path, 1, (1.0, -2.0, 0.5, 3.5))
    sample_log(tmp_path, 3, (1.0, -2.0, 0.5, 3.5))
    with pytest.raises(product.ProductError, match=r"\[2\]"):
        product.record(str(tmp_path / "record.md"), str(tmp_path))


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("drift_ppm_per_c = 1.2.3\n")
    with pytest.raises(product.ProductError, match="unreadable"):
        product.read_figures(str(path))
    path.write_text("f_fs_27c_khz = 978.6\n")
    with pytest.raises(product.ProductError, match="no drift_ppm_per_c"):
        product.read_figures(str(path))
    with pytest.raises(product.ProductError, match="cannot read"):
        product.read_figures(str(tmp_path / "absent.log"))


# CPU TIME OF A CHILD RUN SIDE BY SIDE WITH OTHERS

BUSY = [os.sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < {}: pass"]


def busy(seconds):
    return [BUSY[0], BUSY[1], BUSY[2].format(seconds)]


def test_child_exit_code_and_own_cpu_time(tmp_path):
    with open(tmp_path / "log", "w") as log:
        code, seconds = product.run_child(busy(0.6), str(tmp_path), log, 30)
    assert code == 0
    assert 0.55 < seconds < 1.2


def test_children_side_by_side_keep_their_own_time(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    def one(spend):
        with open(tmp_path / f"log{spend}", "w") as log:
            return product.run_child(busy(spend), str(tmp_path), log, 30)[1]

    # unequal runs in both orders: each reads its own time, not its neighbour's
    for spends in ((0.3, 1.0), (1.0, 0.3)):
        with ThreadPoolExecutor(max_workers=2) as pool:
            times = list(pool.map(one, spends))
        for spend, seconds in zip(spends, times):
            assert spend * 0.9 < seconds < spend + 0.5


def test_child_failure_code_is_kept(tmp_path):
    with open(tmp_path / "log", "w") as log:
        code, _ = product.run_child(["sh", "-c", "exit 3"], str(tmp_path), log, 30)
    assert code == 3


def test_child_past_its_time_fails(tmp_path):
    with open(tmp_path / "log", "w") as log:
        with pytest.raises(product.ProductError, match="longer than"):
            product.run_child(["sleep", "5"], str(tmp_path), log, 0.5)


def test_missing_program_fails(tmp_path):
    with open(tmp_path / "log", "w") as log:
        with pytest.raises(FileNotFoundError):
            product.run_child(["no-such-program-here"], str(tmp_path), log, 5)
