"""The model's FOUT high time, period jitter and temperature interpolation, run in Icarus on a
bench of the model alone with the hand-written parameter set of tests/cases."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "mocvf_model.sv")
NOMINAL = os.path.join(ROOT, "tests", "cases", "model_nominal.params")

# The model alone: power up, set the input and code, then one of
#   periods  print the first rise and the high time of `count` pulses, and the packets
#   widths   print packet_width and fout_high_s at codes 0, 128 and 255
#   temps    store the sets of plusargs set_N / temp_N, then print packet_width(128) and the
#            jitter at each temperature of plusargs at_N
BENCH = r"""
`timescale 1ns / 1fs
module bench;
    real vin = 1.0, vcal = 1.5;
    logic powered = 1'b0, sel_cal = 1'b0, chop = 1'b0;
    logic [7:0] trim = 8'd128;
    logic fout;
    string mode, file_name;
    integer count, code, sets, temps;
    real value, rise_ns, fall_ns;

    mocvf_model converter (.vin(vin), .vcal(vcal), .powered(powered), .sel_cal(sel_cal),
                           .chop(chop), .trim(trim), .fout(fout));

    // FOUT's rising edges, for the merge mode
    integer rises = 0;
    always @(posedge fout) rises++;

    // after the model has read its parameters at time 0
    initial begin
        #1;
        void'($value$plusargs("mode=%s", mode));
        if ($value$plusargs("vin=%f", value)) vin = value;
        if ($value$plusargs("code=%d", code)) trim = code[7:0];
        count = 100;
        void'($value$plusargs("count=%d", count));
        if (mode == "periods") begin
            #1000 powered = 1'b1;
            repeat (3) @(posedge fout);
            for (int k = 0; k < count; k++) begin
                @(posedge fout);
                rise_ns = $realtime;
                @(negedge fout);
                fall_ns = $realtime;
                $display("pulse %.6f %.6f", rise_ns, fall_ns - rise_ns);
            end
            $display("packets %0d", converter.packets);
        end else if (mode == "merge") begin
            #1000 powered = 1'b1;
            #(count * 1000.0);
            $display("packets %0d", converter.packets);
            $display("rises %0d", rises);
        end else if (mode == "widths") begin
            $display("width 0 %.9e %.9e", converter.packet_width(8'd0), converter.fout_high_s(8'd0));
            $display("width 128 %.9e %.9e", converter.packet_width(8'd128),
                     converter.fout_high_s(8'd128));
            $display("width 255 %.9e %.9e", converter.packet_width(8'd255),
                     converter.fout_high_s(8'd255));
        end else if (mode == "temps") begin
            sets = 0;
            while ($value$plusargs($sformatf("set_%0d=%%s", sets), file_name)) begin
                void'($value$plusargs($sformatf("temp_%0d=%%f", sets), value));
                converter.load_params_at(file_name, value);
                sets++;
            end
            $display("before %.9e", converter.packet_width(8'd128));
            temps = 0;
            while ($value$plusargs($sformatf("at_%0d=%%f", temps), value)) begin
                converter.set_temperature(value);
                $display("at %.3f %.9e %.9e %0d", value, converter.packet_width(8'd128),
                         converter.period_jitter_rel, converter.rate_points);
                temps++;
            end
        end
        $display("bench_end");
        $finish;
    end
endmodule
"""

@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the model's tests cannot run")
    folder = tmp_path_factory.mktemp("model")
    bench = folder / "bench.sv"
    bench.write_text(BENCH)
    target = folder / "bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), MODEL, str(bench)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return str(target)


def params_file(folder, name, **extra):
    """The nominal set with extra or replaced parameters."""
    with open(NOMINAL) as handle:
        lines = [line for line in handle.read().splitlines()
                 if line.split()[:1] not in ([key] for key in extra)]
    lines += [f"{key} {value!r}" if isinstance(value, float) else f"{key} {value}"
              for key, value in extra.items()]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run(vvp, *args, fails=False):
    result = subprocess.run(["vvp", "-n", vvp] + [f"+{arg}" for arg in args],
                            capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    ended = "bench_end" in text and "model:" not in text
    if fails:
        assert not ended and "model:" in text, text[-2000:]
    else:
        assert ended and result.returncode == 0, text[-2000:]
    return text


def pulses(text):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("pulse ")]
    return np.array([[float(value) for value in row] for row in rows])


def widths(text):
    return {int(line.split()[1]): (float(line.split()[2]), float(line.split()[3]))
            for line in text.splitlines() if line.startswith("width ")}


# FOUT'S HIGH TIME

@pytest.mark.parametrize("skew", [0.65e-9, -2.0e-9])
def test_fout_high_time_is_the_width_and_the_skew(vvp, tmp_path, skew):
    path = params_file(tmp_path, "skew.params", fout_skew_s=skew)
    known = widths(run(vvp, "mode=widths", f"model_params={path}"))
    assert sorted(known) == [0, 128, 255]
    for code, (width, high) in known.items():
        assert high - width == pytest.approx(skew, abs=1e-15)
    # the width falls with the code: a swapped code order would not
    assert known[0][0] > known[128][0] > known[255][0]
    high = pulses(run(vvp, "mode=periods", "count=20", f"model_params={path}"))[:, 1]
    assert high * 1e-9 == pytest.approx(np.full(len(high), known[128][1]), abs=1e-15)


def test_fout_high_time_without_skew_is_the_width(vvp):
    known = widths(run(vvp, "mode=widths", f"model_params={NOMINAL}"))
    for code, (width, high) in known.items():
        assert high == width
    high = pulses(run(vvp, "mode=periods", "count=10", f"model_params={NOMINAL}"))[:, 1]
    assert high * 1e-9 == pytest.approx(np.full(len(high), known[128][0]), abs=1e-15)


def test_fout_pulses_merge_when_the_next_packet_comes_before_the_fall(vvp, tmp_path):
    # over range, TRIG stays high and the one-shot restarts t_restart after each packet: with
    # a skew longer than that, FOUT stays high from the first packet on
    merged = params_file(tmp_path, "merged.params", t_restart_s=80e-9, fout_skew_s=120e-9)
    text = run(vvp, "mode=merge", "vin=4.0", "count=20", f"model_params={merged}")
    packets = int(text.split("packets ")[1].split()[0])
    assert packets > 20
    assert int(text.split("rises ")[1].split()[0]) == 1
    apart = params_file(tmp_path, "apart.params", t_restart_s=80e-9, fout_skew_s=40e-9)
    text = run(vvp, "mode=merge", "vin=4.0", "count=20", f"model_params={apart}")
    assert int(text.split("rises ")[1].split()[0]) == int(text.split("packets ")[1].split()[0])


def test_fout_high_time_not_positive_fails(vvp, tmp_path):
    path = params_file(tmp_path, "bad.params", fout_skew_s=-1e-6)
    run(vvp, "mode=periods", "count=5", f"model_params={path}", fails=True)


# PERIOD JITTER

JITTER = 1e-3
COUNT = 3000


def period_errors(vvp, path, *args):
    rises = pulses(run(vvp, "mode=periods", f"count={COUNT}", f"model_params={path}", *args))[:, 0]
    periods = np.diff(rises)
    return periods, periods / np.mean(periods) - 1.0


def test_jitter_size_and_independent_periods(vvp, tmp_path):
    path = params_file(tmp_path, "jitter.params", period_jitter_rel=JITTER)
    periods, errors = period_errors(vvp, path)
    # three sigma of the estimate of an rms from 3000 draws is 4%
    assert np.std(errors) == pytest.approx(JITTER, rel=0.06)
    # each period's error is its own, so the phase walks: an error on the edges alone would
    # correlate neighbouring periods by -0.5
    lag = np.corrcoef(errors[:-1], errors[1:])[0, 1]
    assert abs(lag) < 0.1
    # zero mean: the mean period is that of no jitter
    quiet, _ = period_errors(vvp, NOMINAL)
    assert np.mean(periods) == pytest.approx(np.mean(quiet), abs=4 * JITTER * np.mean(quiet) / math.sqrt(COUNT))


def test_no_jitter_parameter_gives_no_jitter(vvp):
    _, errors = period_errors(vvp, NOMINAL)
    assert np.std(errors) < 1e-9


def test_jitter_seed_fixed_and_chosen(vvp, tmp_path):
    path = params_file(tmp_path, "jitter.params", period_jitter_rel=JITTER)
    first, _ = period_errors(vvp, path)
    again, _ = period_errors(vvp, path, "jitter_seed=1")
    other, _ = period_errors(vvp, path, "jitter_seed=7")
    assert np.array_equal(first, again)
    assert not np.allclose(first[:50], other[:50], rtol=0, atol=1e-3)


def test_negative_jitter_fails(vvp, tmp_path):
    path = params_file(tmp_path, "negative.params", period_jitter_rel=-1e-4)
    run(vvp, "mode=periods", "count=5", f"model_params={path}", fails=True)


# TEMPERATURE INTERPOLATION

CV = {-40.0: 3.00e-12, 27.0: 3.10e-12, 125.0: 3.40e-12}
JITTERS = {-40.0: 2.0e-4, 27.0: 2.6e-4, 125.0: 3.1e-4}


def three_sets(folder, rate_points=(0, 0, 0)):
    """Plusargs of three sets, stored out of temperature order; every set holds a rate table
    as long as the longest, so that they differ in rate_points alone."""
    args = []
    for number, (temp, points) in enumerate(zip((27.0, 125.0, -40.0), rate_points)):
        extra = {"cv_c": CV[temp], "period_jitter_rel": JITTERS[temp], "rate_points": points}
        for k in range(max(rate_points)):
            extra[f"rate_dt_s_{k}"] = 1e-6 * (k + 1)
            extra[f"rate_q_rel_{k}"] = 1.0
        args += [f"set_{number}={params_file(folder, f'set{number}.params', **extra)}",
                 f"temp_{number}={temp:g}"]
    return args


def interpolated(table, temp):
    temps = sorted(table)
    return float(np.interp(temp, temps, [table[t] for t in temps]))


def at_lines(text):
    return [[float(value) for value in line.split()[1:]] for line in text.splitlines()
            if line.startswith("at ")]


def test_set_temperature_interpolates_and_holds(vvp, tmp_path):
    temps = (-60.0, -40.0, -6.5, 27.0, 76.0, 125.0, 150.0)
    text = run(vvp, "mode=temps", f"model_params={NOMINAL}", *three_sets(tmp_path),
               *[f"at_{k}={temp}" for k, temp in enumerate(temps)])
    # loading the sets leaves the parameters as they were
    nominal = widths(run(vvp, "mode=widths", f"model_params={NOMINAL}"))[128][0]
    assert float(text.split("before ")[1].split()[0]) == pytest.approx(nominal, rel=1e-12)
    rows = at_lines(text)
    assert [row[0] for row in rows] == list(temps)
    ramp = nominal - 12.2e-9  # cv_c / I_ramp(128) of the nominal set, t_d 12.2 ns
    for temp, width, jitter, _ in rows:
        cv = interpolated(CV, temp)
        assert width == pytest.approx(12.2e-9 + ramp * cv / 3.05e-12, rel=1e-9)
        assert jitter == pytest.approx(interpolated(JITTERS, temp), rel=1e-9)
    # held beyond the ends, halfway between on each side
    assert rows[0][1] == rows[1][1] and rows[5][1] == rows[6][1]
    assert interpolated(CV, -6.5) == pytest.approx(0.5 * (CV[-40.0] + CV[27.0]))


def test_a_set_at_a_stored_temperature_replaces_it(vvp, tmp_path):
    args = three_sets(tmp_path)
    again = params_file(tmp_path, "again.params", cv_c=CV[125.0], period_jitter_rel=JITTERS[125.0],
                        rate_points=0)
    text = run(vvp, "mode=temps", f"model_params={NOMINAL}", *args, f"set_3={again}",
               "temp_3=27", "at_0=27")
    assert at_lines(text)[0][2] == pytest.approx(JITTERS[125.0], rel=1e-9)


def test_unequal_integer_parameter_fails(vvp, tmp_path):
    run(vvp, "mode=temps", f"model_params={NOMINAL}", *three_sets(tmp_path, (2, 2, 3)),
        "at_0=27", fails=True)
    text = run(vvp, "mode=temps", f"model_params={NOMINAL}", *three_sets(tmp_path, (2, 2, 2)),
               "at_0=100")
    assert at_lines(text)[0][3] == 2


def test_sets_naming_other_parameters_fail(vvp, tmp_path):
    args = three_sets(tmp_path)
    other = params_file(tmp_path, "other.params", cv_c=3.2e-12, fout_skew_s=1e-9)
    run(vvp, "mode=temps", f"model_params={NOMINAL}", args[0], args[1], f"set_1={other}",
        "temp_1=125", "at_0=27", fails=True)


def test_a_fourth_temperature_fails(vvp, tmp_path):
    args = three_sets(tmp_path)
    run(vvp, "mode=temps", f"model_params={NOMINAL}", *args, f"set_3={NOMINAL}", "temp_3=60",
        "at_0=27", fails=True)


def test_set_temperature_without_sets_fails(vvp):
    run(vvp, "mode=temps", f"model_params={NOMINAL}", "at_0=27", fails=True)


def test_missing_or_garbled_set_fails(vvp, tmp_path):
    run(vvp, "mode=temps", f"model_params={NOMINAL}", f"set_0={tmp_path}/none.params",
        "temp_0=27", fails=True)
    garbled = tmp_path / "garbled.params"
    garbled.write_text("cv_c 3e-12\nt_d_s\n")
    run(vvp, "mode=temps", f"model_params={NOMINAL}", f"set_0={garbled}", "temp_0=27",
        fails=True)
    unknown = params_file(tmp_path, "unknown.params", c_os_farad=1e-12)
    run(vvp, "mode=temps", f"model_params={NOMINAL}", f"set_0={unknown}", "temp_0=27",
        fails=True)
