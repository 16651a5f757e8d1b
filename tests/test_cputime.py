import os

import pytest

from meas import cputime


def make_run(folder, seconds_by_deck):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    open(deck, "w").close()
    lines = ["Circuit: bench", "    TIME COMMAND"]
    for path, seconds in seconds_by_deck.items():
        lines.append(f"{seconds:8d} ngspice -b {path if path else deck}")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return deck


def test_own_line_among_others(tmp_path):
    folder = tmp_path / "spec" / "half" / "tt"
    make_run(str(folder), {"/elsewhere/run.sp": 900, "": 42})
    assert cputime.run_seconds(str(folder / "run.log"), str(folder / "run.sp")) == 42


def test_sum_over_corners_and_benches(tmp_path):
    make_run(str(tmp_path / "spec" / "half" / "tt"), {"": 10})
    make_run(str(tmp_path / "spec" / "half" / "fast_hot"), {"": 30})
    make_run(str(tmp_path / "spec" / "trim" / "tt"), {"": 7})
    times = cputime.bench_times(str(tmp_path / "spec"))
    assert times == {"half": (2, 40), "trim": (1, 7)}


def test_missing_line_fails(tmp_path):
    folder = tmp_path / "spec" / "half" / "tt"
    make_run(str(folder), {"/elsewhere/run.sp": 900})
    with pytest.raises(cputime.CpuTimeError):
        cputime.bench_times(str(tmp_path / "spec"))


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "spec" / "half" / "tt"
    make_run(str(folder), {"": 5})
    os.remove(folder / "run.log")
    with pytest.raises(cputime.CpuTimeError):
        cputime.bench_times(str(tmp_path / "spec"))


def test_empty_run_fails(tmp_path):
    os.makedirs(tmp_path / "spec")
    assert cputime.main(["cputime", str(tmp_path)]) == 1


def test_total_over_configurations(tmp_path, capsys):
    make_run(str(tmp_path / "core" / "spec" / "core_loop" / "tt"), {"": 3})
    make_run(str(tmp_path / "mocvf" / "spec" / "half" / "tt"), {"": 3600})
    make_run(str(tmp_path / "mocvf" / "spec" / "half" / "slow_cold"), {"": 1797})
    assert cputime.main(["cputime", str(tmp_path / "core"), str(tmp_path / "mocvf")]) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last == "CPU time of every bench run: 3 runs, 5400 s (1.50 CPU-hours)"


def test_one_missing_configuration_fails(tmp_path):
    make_run(str(tmp_path / "mocvf" / "spec" / "half" / "tt"), {"": 10})
    assert cputime.main(["cputime", str(tmp_path / "core"), str(tmp_path / "mocvf")]) == 1


def test_command_bench_time_and_missing_line(tmp_path):
    folder = tmp_path / "spec" / "cal" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("cal: code 136\nsf_err_pct = 0.11\ncpu_s = 96.6\n")
    make_run(str(tmp_path / "spec" / "half" / "tt"), {"": 10})
    times = cputime.bench_times(str(tmp_path / "spec"))
    assert times["cal"] == (1, 97)
    assert times["half"] == (1, 10)
    (folder / "command.log").write_text("cal: code 136\nsf_err_pct = 0.11\n")
    with pytest.raises(cputime.CpuTimeError):
        cputime.bench_times(str(tmp_path / "spec"))
