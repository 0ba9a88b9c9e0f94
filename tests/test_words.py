from pathlib import Path

import pytest

from greyring import words
from greyring.waves import BadDump

CASES = Path(__file__).parent / "cases"


def test_ring_of_seven_gives_fourteen_states():
    assert words.figures(CASES / "ring7_words.txt") == {"states": 14, "bubbles": 0}


def test_repeated_pair_loses_two_states():
    assert words.figures(CASES / "ring7_repeated_pair_words.txt")["states"] == 12


def test_late_shifter_shows_bubbles():
    found = words.figures(CASES / "ring7_late_shifter_words.txt")
    assert found["bubbles"] == 2


def test_single_front_words():
    assert words.bubbles([(1, 0, 1, 1, 0), (0, 1, 0, 1, 0)]) == 0
    assert words.bubbles([(1, 1, 0, 0, 1), (0, 1, 0, 1, 0)]) == 1
    assert words.bubbles([(0, 1, 0, 1, 0), (1, 1, 0, 0, 1)]) == 1


def test_gap_in_outputs_fails():
    with pytest.raises(BadDump, match="without a gap"):
        words.figures(CASES / "ring7_gap_words.txt")


def test_garbled_dump_fails():
    with pytest.raises(BadDump, match="not a number"):
        words.figures(CASES / "ring7_garbled_words.txt")


def test_missing_dump_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as raised:
        words.main(["words", "ring"])
    assert raised.value.code != 0


def test_command_prints_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    words.main(["words", "ring7"])
    assert capsys.readouterr().out.split("\n")[:2] == ["states = 14", "bubbles = 0"]
