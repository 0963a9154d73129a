# =============================================================================
# test_bench_cpu.py         Run times from sign-off run folders
# =============================================================================

import os

import pytest

from scripts.bench_cpu import RunError, bench_runs, main, run_seconds, table

START = 1_700_000_000.0


# -----------------------------------------------------------------------------
# Written run folders
# -----------------------------------------------------------------------------

def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("*\n")
    os.utime(path, (START + seconds, START + seconds))


def deck_run(folder, seconds):
    touch(folder / "run.sp", 0)
    touch(folder / "run.log.cmd", 0)
    touch(folder / "run.log", seconds)


def command_run(folder, first, last):
    touch(folder / "command.log.cmd", 0)
    touch(folder / "sweep.sp", 2)
    touch(folder / "hold.log", first)
    touch(folder / "sweep.log", last)
    touch(folder / "command.log", min(first, last))


def spec(root, configuration="dinlo"):
    return root / "build" / "signoff" / configuration / "spec"


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

def test_deck_run_spans_deck_to_log(tmp_path):
    deck_run(tmp_path / "run", 125)
    assert run_seconds(tmp_path / "run") == pytest.approx(125)


@pytest.mark.parametrize("first, last", [(40, 190), (190, 40)])
def test_command_run_ends_at_its_last_log(tmp_path, first, last):
    command_run(tmp_path / "run", first, last)
    assert run_seconds(tmp_path / "run") == pytest.approx(190)


def test_missing_run_folder_raises(tmp_path):
    with pytest.raises(RunError):
        run_seconds(tmp_path / "absent")


def test_empty_run_folder_raises(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(RunError):
        run_seconds(tmp_path / "run")


def test_run_without_log_raises(tmp_path):
    touch(tmp_path / "run" / "run.sp", 0)
    with pytest.raises(RunError):
        run_seconds(tmp_path / "run")


# -----------------------------------------------------------------------------
# Benches and table
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("early, late", [("fast_temp_-40", "tt_temp_105"), ("tt_temp_105", "fast_temp_-40")])
def test_bench_sums_unequal_runs_in_either_order(tmp_path, early, late):
    deck_run(spec(tmp_path) / "step" / early, 30)
    deck_run(spec(tmp_path) / "step" / late, 90)
    deck_run(spec(tmp_path, "dinlo_core") / "core_loop" / "tt", 60)
    runs = bench_runs(tmp_path)
    assert sorted(runs) == [("dinlo", "step"), ("dinlo_core", "core_loop")]
    assert sorted(runs[("dinlo", "step")]) == pytest.approx([30, 90])
    lines = table(runs).splitlines()
    assert lines[2].split() == ["dinlo", "step", "2", "2.0", "60.0"]
    assert lines[3].split() == ["dinlo_core", "core_loop", "1", "1.0", "60.0"]
    assert lines[-1].split() == ["total", "3", "3.0", "60.0"]


def test_missing_signoff_folder_raises(tmp_path):
    with pytest.raises(RunError):
        bench_runs(tmp_path)


def test_empty_bench_folder_raises(tmp_path):
    (spec(tmp_path) / "loop").mkdir(parents=True)
    with pytest.raises(RunError):
        bench_runs(tmp_path)


def test_empty_run_under_a_bench_fails_the_command(tmp_path, capsys):
    deck_run(spec(tmp_path) / "psrr" / "tt", 50)
    (spec(tmp_path) / "psrr" / "slow").mkdir()
    assert main([str(tmp_path)]) == 1
    assert "slow" in capsys.readouterr().err
