import numpy as np
import pytest

from greyring import mc
from greyring.waves import BadDump

UNIT = 150e-12


def ring_dump(ck_phases, unit=UNIT, edges=400):
    """A 31-tap ring with one edge every unit delay, and ck edges at given ring phases."""
    time = np.linspace(0, (edges + 2) * unit, 40 * (edges + 2) + 1)
    dump = {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(vring)": np.full_like(time, 0.8)}
    count = np.floor(time / unit).astype(int)
    for tap in range(31):
        toggles = np.where(count >= tap, (count - tap) // 31 + 1, 0)
        dump[f"v(tap{tap})"] = np.where((toggles + tap) % 2 == 0, 0.8, 0.0)
    for bank, phase in enumerate(ck_phases):
        dump[f"v(ck{bank})"] = np.where(time >= (phase + 0.5) * unit, 1.2, 0.0)
    return dump


def test_quarters_read_as_zero_and_a_late_bank_as_its_delay():
    exact = mc.offsets(ring_dump([200.3, 202.55, 202.8, 205.05]), after=0)
    assert exact == pytest.approx([0, 0, 0], abs=0.01)
    late = mc.offsets(ring_dump([200.3, 202.55, 202.9, 204.95]), after=0)
    assert late == pytest.approx([0, 0.1, -0.1], abs=0.01)


def test_edge_error_takes_the_banks_mean_as_origin():
    shifted = mc.figures_from(ring_dump([200.3, 202.45, 202.7, 204.95]), after=0)
    assert shifted["edge_error"] == pytest.approx(0.075, abs=0.01)
    assert shifted["edge_error_bank0"] == pytest.approx(0.1, abs=0.01)


def test_a_bank_that_never_rises_fails():
    dump = ring_dump([200.3, 202.55, 202.8, 205.05])
    dump["v(ck2)"] = np.zeros_like(dump["time"])
    with pytest.raises(BadDump):
        mc.offsets(dump, after=0)
