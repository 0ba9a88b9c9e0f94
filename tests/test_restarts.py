import numpy as np
import pytest

from greyring import codes, restarts
from greyring.waves import BadDump

VDD = 1.2


def dump_with_starts(spans):
    time = np.linspace(0, 1e-6, 10001)
    start = np.zeros_like(time)
    for rise, fall in spans:
        start[(time >= rise) & (time < fall)] = VDD
    return {"time": time, "v(start)": start}


def sample(opens, code, count, valid=True):
    return codes.Sample(opens + 40e-9, code, valid, count, opens, 40e-9)


SPANS = [(50e-9, 300e-9), (350e-9, 600e-9), (650e-9, 1e-6)]


@pytest.mark.parametrize("errors, expected", [((0.5, 1.5, 0.2), 1.5), ((1.5, 0.5, 0.2), 1.5), ((0.2, 0.5, 2.5), 2.5)])
def test_worst_error_over_every_restart(errors, expected):
    found = []
    for (rise, _), error in zip(SPANS, errors):
        found += [sample(rise + 100e-9, 100 + error, 100.0), sample(rise + 140e-9, 100, 100.0)]
    results = restarts.figures(dump_with_starts(SPANS), found, VDD)
    assert results["restart_error"] == pytest.approx(expected)
    assert results["restarts"] == 2


def test_only_the_first_checked_samples_count_and_invalid_ones_never():
    found = [sample(150e-9, 100, 100.0), sample(190e-9, 100, 100.0), sample(230e-9, 140, 100.0),
             sample(450e-9, 150, 100.0, valid=False), sample(460e-9, 101, 100.0), sample(500e-9, 100, 100.0)]
    results = restarts.figures(dump_with_starts(SPANS[:2]), found, VDD)
    assert results["restart_error"] == pytest.approx(1.0)
    assert results["restarts"] == 1


def test_a_restart_without_valid_samples_is_not_counted():
    found = [sample(150e-9, 100, 100.0), sample(190e-9, 100, 100.0), sample(460e-9, 100, 100.0)]
    with pytest.raises(BadDump):
        restarts.figures(dump_with_starts(SPANS[:2]), found, VDD)


def test_a_single_start_fails():
    with pytest.raises(BadDump):
        restarts.figures(dump_with_starts(SPANS[:1]), [sample(150e-9, 100, 100.0)], VDD)
