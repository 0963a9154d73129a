# =============================================================================
# test_step_deck.py         The nominal load step read from the step deck
# =============================================================================

import pytest

from dinlo.step_deck import DeckError, at_words, nominal, params


def test_the_step_deck_gives_its_nominal_step():
    assert nominal() == {"istep": "5m", "tedge": "10n", "cload": "1n"}
    assert at_words() == ["--at", "istep=5m", "--at", "tedge=10n", "--at", "cload=1n"]


def test_a_later_param_line_wins(tmp_path):
    first = tmp_path / "fixture.spice"
    first.write_text(".param cload=1n\n")
    second = tmp_path / "step.sp"
    second.write_text(".param vdd=3.3 istep=5m tedge=10n\n.PARAM cload = 2n\n")
    assert params([first, second])["cload"] == "2n"
    assert nominal([first, second]) == {"istep": "5m", "tedge": "10n", "cload": "2n"}


def test_a_deck_without_its_edge_time_fails(tmp_path):
    deck = tmp_path / "step.sp"
    deck.write_text(".param vdd=3.3 istep=5m cload=1n\n")
    with pytest.raises(DeckError, match="tedge"):
        nominal([deck])
