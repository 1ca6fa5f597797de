import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_time  # noqa: E402


def written(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (when, when))


def deck_run(folder, start, seconds):
    written(folder / "run.sp", start)
    written(folder / "run.log", start + seconds)


def test_deck_and_command_benches(tmp_path):
    spec = tmp_path / "spec"
    deck_run(spec / "adc_dc" / "tt_vin_0.1", 1000, 120)
    deck_run(spec / "adc_dc" / "ff_cold_vin_0.1", 1000, 240)
    written(spec / "model" / "tt" / "command.log.cmd", 1000)
    written(spec / "model" / "tt" / "command.log", 1400)
    deck_run(spec / "model" / "tt" / "mdac_gain", 1000, 180)
    deck_run(spec / "model" / "tt" / "noise", 1000, 6)
    written(spec / "flow" / "run" / "command.log.cmd", 1000)
    written(spec / "flow" / "run" / "command.log", 1090)

    times = bench_time.bench_times(spec)
    assert times["adc_dc"] == [2, pytest.approx(6.0)]
    assert times["model"] == [2, pytest.approx(3.1)]
    assert times["flow"] == [1, pytest.approx(1.5)]


def test_report_puts_the_longest_first(tmp_path, capsys):
    spec = tmp_path / "spec"
    deck_run(spec / "short" / "tt", 1000, 60)
    deck_run(spec / "long" / "tt", 1000, 600)
    assert bench_time.main([str(spec)]) == 0
    rows = [line.split()[0] for line in capsys.readouterr().out.splitlines()[2:]]
    assert rows == ["long", "short", "all"]


def test_deck_without_log_fails(tmp_path):
    spec = tmp_path / "spec"
    deck_run(spec / "adc_dc" / "tt", 1000, 60)
    written(spec / "adc_dc" / "ss_hot" / "run.sp", 1000)
    with pytest.raises(bench_time.RunError, match="no run.log"):
        bench_time.bench_times(spec)


def test_log_older_than_deck_fails(tmp_path):
    spec = tmp_path / "spec"
    deck_run(spec / "adc_dc" / "tt", 1000, -5)
    with pytest.raises(bench_time.RunError, match="older"):
        bench_time.bench_times(spec)


def test_missing_or_empty_folder_fails(tmp_path):
    assert bench_time.main([str(tmp_path / "absent")]) == 1
    (tmp_path / "spec" / "logic").mkdir(parents=True)
    assert bench_time.main([str(tmp_path / "spec")]) == 1


def test_a_command_whose_runs_are_all_shared_counts_none(tmp_path):
    spec = tmp_path / "spec"
    deck_run(spec / "shared" / "0123456789abcdef", 1000, 300)
    written(spec / "trim_search" / "tt_temp_25" / "command.log.cmd", 1000)
    written(spec / "trim_search" / "tt_temp_25" / "command.log", 1400)
    written(spec / "trim_search" / "tt_temp_25" / bench_time.SHARED_LIST, 1400)

    times = bench_time.bench_times(spec)
    assert times["shared"] == [1, pytest.approx(5.0)]
    assert times["trim_search"] == [0, 0.0]
