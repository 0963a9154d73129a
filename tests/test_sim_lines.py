# =============================================================================
# test_sim_lines.py         Run lines of signoff sim and rst tables
# =============================================================================

from dinlo.sim_lines import checked, failed_runs, reported, revision, runs, table

TEXT = """\
signoff sim signoff/dinlo.toml step --corner tt
step tt cload=1n istep=5m tedge=3n temp=27.0 vdd=3.3: vpre=1.2006, undershoot_mv=77.03, ring_decay=0.37488
loop tt iload=10u temp=27.0 vdd=3.3: pm_fast_deg=60.1
step slow tedge=30n temp=105.0 vdd=2.7: could not read step_vout.txt
row undershoot, met on the schematic: 77.03 mV (at most 100) at tt
"""


def test_runs_read_the_point_and_figures_of_one_bench():
    found = runs(TEXT, "step")
    assert len(found) == 2
    point, figures = found[0]
    assert point == {"corner": "tt", "cload": "1n", "istep": "5m", "tedge": "3n", "temp": "27.0", "vdd": "3.3"}
    assert figures == {"vpre": 1.2006, "undershoot_mv": 77.03, "ring_decay": 0.37488}


def test_a_run_line_without_figures_is_kept_as_an_error():
    point, figures = runs(TEXT, "step")[1]
    assert point["tedge"] == "30n"
    assert figures == {"error": "could not read step_vout.txt"}


def test_a_garbled_figure_makes_the_line_an_error():
    point, figures = runs("step tt vdd=3.3: undershoot_mv=nan?, settle_mv=1\n", "step")[0]
    assert "error" in figures


def test_other_benches_and_rows_are_left_out():
    assert [point["corner"] for point, _ in runs(TEXT, "loop")] == ["tt"]
    assert runs(TEXT, "psrr") == []


def test_table_columns_fit_their_widest_cell():
    lines = table(["A", "Long header"], [["wide cell", "1"]])
    assert lines[0] == "=========  ==========="
    assert lines[1] == "A          Long header"
    assert lines[3] == "wide cell  1"
    assert lines[-1] == lines[0]


class Done:
    def __init__(self, stdout="", stderr="", returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, stderr, returncode


def test_checked_names_a_run_that_printed_no_line():
    figures = checked(None, ["undershoot_mv"], Done("step tt\n", "SIGNOFF ERROR: no layout\n", 2))
    assert figures == {"error": "no run line (exit 2): SIGNOFF ERROR: no layout"}
    assert checked(None, [], Done())["error"] == "no run line (exit 0): no output"


def test_checked_names_a_figure_that_was_not_printed():
    assert checked({"settle_mv": 1.0}, ["undershoot_mv", "settle_mv"], Done()) == {
        "settle_mv": 1.0, "error": "not printed: undershoot_mv"}
    assert checked({"undershoot_mv": 80.0}, ["undershoot_mv"], Done()) == {"undershoot_mv": 80.0}
    assert checked({"error": "garbled"}, ["undershoot_mv"], Done()) == {"error": "garbled"}


def test_reported_fails_when_a_run_gave_no_figure(tmp_path, capsys):
    output = tmp_path / "doc" / "records.rst"
    assert reported([], output, tmp_path) == 0
    assert reported([{"figures": {"error": "x"}}], output, tmp_path) == 1
    assert "1 runs gave no figure" in capsys.readouterr().err


def test_failed_runs_lists_each_failure_or_says_there_was_none():
    assert failed_runs([], ["Point"], lambda entry: [entry]) == ["Every run printed its figures."]
    lines = failed_runs(["tt 1n"], ["Point"], lambda entry: [entry])
    assert lines[0] == "The following runs printed no figure."
    assert "tt 1n" in lines


def test_revision_names_the_last_commit_of_the_paths(tmp_path):
    import subprocess
    git = lambda *words: subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git("add", "deck.sp")
    git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "deck")
    commit = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=tmp_path, capture_output=True,
                            text=True).stdout.strip()
    assert revision(tmp_path, ["deck.sp"]) == commit
    (tmp_path / "deck.sp").write_text("* changed\n")
    assert revision(tmp_path, ["deck.sp"]) == commit + " with uncommitted changes"
