from pathlib import Path

import numpy as np
import pytest

from greyring import waves

CASES = Path(__file__).parent / "cases"


def test_read_a_good_dump():
    dump = waves.read(CASES / "dump_good.txt", wanted=["v(a)", "V(B)"])
    assert list(dump) == ["time", "v(a)", "v(b)"]
    assert dump["v(a)"].tolist() == [0, 0.5, 1]
    assert dump["time"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("name", ["dump_not_finite.txt", "dump_short_row.txt", "dump_no_time.txt",
                                  "dump_garbled.txt", "dump_backwards.txt"])
def test_a_bad_dump_fails(name):
    with pytest.raises(waves.BadDump):
        waves.read(CASES / name)


def test_a_missing_vector_or_file_fails():
    with pytest.raises(waves.BadDump):
        waves.read(CASES / "dump_good.txt", wanted=["v(c)"])
    with pytest.raises(OSError):
        waves.read(CASES / "no_such_dump.txt")


def test_crossings_in_each_direction():
    time = np.linspace(0, 1e-6, 10001)
    wave = np.sin(2 * np.pi * 5e6 * time)
    rising = waves.crossings(time, wave, 0.5)
    falling = waves.crossings(time, wave, 0.5, rising=False)
    # sin crosses 0.5 upward at 1/12 of a period and downward at 5/12
    assert rising[:2] == pytest.approx([200e-9 / 12, 200e-9 + 200e-9 / 12], abs=1e-12)
    assert falling[:2] == pytest.approx([1000e-9 / 12, 200e-9 + 1000e-9 / 12], abs=1e-12)
    assert len(rising) == 5 and len(falling) == 5


def test_analysis_seconds_sums_the_analyses():
    assert waves.analysis_seconds((CASES / "run_two_analyses.log").read_text()) == pytest.approx(121.75)
    with pytest.raises(waves.BadDump):
        waves.analysis_seconds((CASES / "run_no_analysis.log").read_text())
