from pathlib import Path

import numpy as np
import pytest

from greyring import words
from greyring.waves import BadDump

CASES = Path(__file__).parent / "cases"


def test_ring_of_seven_gives_fourteen_states():
    found = words.figures(CASES / "ring7_words.txt")
    assert (found["states"], found["bubbles"]) == (14, 0)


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


VDD = 1.2
UNIT = 100e-12


def lap_dump(path, shifters=31, skew=0.0, merged=False, laps=3):
    """t outputs of a ring of equal units, rising outputs `skew` unit delays late.

    Event j of the travelling edge flips tap j mod N, one unit after event j - 1. Shifter k falls when
    tap k + 1 rises and rises when it falls. With merged set, shifter k rises on tap k rising instead,
    as an edge triggered by whichever input rises would.
    """
    count = 2 * shifters * laps + 2
    taps_rise = {}
    for event in range(count):
        tap = event % shifters
        rising = event % 2 == 0
        taps_rise.setdefault(tap, []).append((event * UNIT + 1e-9, rising))

    edges = {}
    for index in range(shifters):
        later = taps_rise[(index + 1) % shifters]
        moments = []
        for moment, rising in later:
            if rising:
                moments.append((moment, False))
            elif not merged:
                moments.append((moment + skew * UNIT, True))
        if merged:
            moments += [(moment, True) for moment, rising in taps_rise[index] if rising]
        edges[index] = sorted(moments)

    time = np.arange(0, (count + 2) * UNIT + 1e-9, 2e-12)
    columns = [time, np.full_like(time, VDD)]
    for index in range(shifters):
        wave = np.full_like(time, VDD if not edges[index][0][1] else 0.0)
        for moment, rising in edges[index]:
            ramp = np.clip((time - moment) / 10e-12 + 0.5, 0, 1)
            wave = np.where(time >= moment - 5e-12, VDD * ramp if rising else VDD * (1 - ramp), wave)
        columns.append(wave)
    names = ["time", "v(vdd)"] + [f"v(t{index})" for index in range(shifters)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


@pytest.mark.parametrize("skew", [0.2, -0.2, 0.0])
def test_skew_of_a_known_lap(tmp_path, skew):
    found = words.figures(lap_dump(tmp_path / "lap_words.txt", skew=skew))
    assert found["states"] == 62
    assert found["bubbles"] == 0
    assert found["skew_units"] == pytest.approx(skew, abs=0.01)


def test_skew_beyond_a_unit_shows_bubbles(tmp_path):
    found = words.figures(lap_dump(tmp_path / "lap_words.txt", skew=1.3))
    assert found["bubbles"] > 0
    assert found["skew_units"] == pytest.approx(1.3, abs=0.01)


def test_edges_on_the_earlier_tap_leave_31_words(tmp_path):
    vectors = words.read(lap_dump(tmp_path / "lap_words.txt", merged=True))
    bits = words.outputs(vectors)
    assert len(set(words.lap_words(vectors["time"], bits, VDD / 2))) == 31


def test_a_shifter_that_never_switches_fails(tmp_path):
    path = lap_dump(tmp_path / "lap_words.txt")
    table = np.loadtxt(path, skiprows=1)
    table[:, 2 + 5] = VDD
    np.savetxt(path, table, header=path.read_text().split("\n")[0], comments="")
    with pytest.raises(BadDump, match="t5"):
        words.figures(path)
