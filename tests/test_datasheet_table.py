# =============================================================================
# test_datasheet_table.py   Run folders and figures of the datasheet table
# =============================================================================

import pytest

from scripts import datasheet_table as table


def test_partial_steps_and_other_arrays_are_kept_out():
    assert table.swept("tt_cload_1n_istep_5m_temp_27.0_vdd_3.3") == []
    assert table.swept("tt_temp_-40_vdd_2.7") == []
    assert table.swept("slow_cload_0.5n_temp_105_vdd_3.6") == ["cload_0.5n"]
    assert table.swept("fast_istep_2.5m_temp_-40_vdd_2.7") == ["istep_2.5m"]
    assert table.swept("tt_cload_1n_istep_5m_tedge_10n_temp_27.0_vdd_3.3") == []
    assert table.swept("tt_cload_1n_istep_5m_tedge_3n_temp_27.0_vdd_3.3") == ["tedge_3n"]


def make_run(root, name, run_log, post_log=None):
    folder = root / "step" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def test_figures_of_the_post_command_are_read(tmp_path):
    make_run(tmp_path, "slow_temp_105_vdd_2.7", "undershoot_mv = 87.5\n", "ring_decay = 0.366\n")
    make_run(tmp_path, "slow_cload_0.5n_temp_105_vdd_3.6", "undershoot_mv = 113.9\n", "ring_decay = 0.687\n")
    logs = table.run_logs(tmp_path, "step", "")
    assert table.values(logs, "ring_decay") == [0.366]
    assert table.values(logs, "undershoot_mv") == [87.5]
    assert table.values(table.run_logs(tmp_path, "step", "cload_0.5n"), "ring_decay") == [0.687]


def test_a_figure_missing_from_a_run_stops_the_table(tmp_path):
    make_run(tmp_path, "tt_temp_-40_vdd_2.7", "undershoot_mv = 76.0\n")
    with pytest.raises(SystemExit, match="ring_decay not printed"):
        table.values(table.run_logs(tmp_path, "step", ""), "ring_decay")
