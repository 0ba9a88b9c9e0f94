import numpy as np
import pytest

import synthetic
from greyring import supply
from greyring.waves import BadDump

START, SUPPLY_STEP, SENSE_STEP = 50e-9, 400e-9, 700e-9


def stepped_run(low_vdd_hz, high_vdd_hz, high_sense_hz, supply_step=SUPPLY_STEP):
    """A ring whose frequency steps with vdd and then with the input."""
    def laps(moments):
        moments = np.asarray(moments, dtype=float)
        first = np.clip(moments, START, supply_step) - START
        second = np.clip(moments, supply_step, SENSE_STEP) - supply_step
        third = np.clip(moments, SENSE_STEP, None) - SENSE_STEP
        return low_vdd_hz * first + high_vdd_hz * second + high_sense_hz * third

    extra = {"v(vdd)": lambda time: np.where(time < supply_step, 1.08, 1.32),
             "v(sense_source)": lambda time: np.where(time < SENSE_STEP, 0.80, 0.81)}
    return synthetic.run(start=START, stop=1000e-9, laps_of=laps, extra=extra)


def test_shift_referred_to_the_input(tmp_path):
    # 10 mV of input adds 1 MHz (0.992 codes a mV) and the supply step adds 0.1 MHz, which is 1 mV at the input
    dump = stepped_run(150.0e6, 150.1e6, 151.1e6)
    found = synthetic.samples(dump)
    results = supply.figures(dump, found)
    assert results["code_per_mv"] == pytest.approx(248 * 1e6 * 40e-9 / 10, abs=0.03)
    assert results["shift_mv"] == pytest.approx(1.0, abs=0.1)
    assert results["code_high_vdd"] - results["code_low_vdd"] == pytest.approx(0.992, abs=0.3)


def test_a_falling_code_is_an_error(tmp_path):
    dump = stepped_run(150.0e6, 150.1e6, 149.1e6)
    found = synthetic.samples(dump)
    with pytest.raises(BadDump):
        supply.figures(dump, found)


def test_steps_out_of_order_fail():
    dump = stepped_run(150.0e6, 150.1e6, 151.1e6, supply_step=800e-9)
    with pytest.raises(BadDump):
        supply.figures(dump, [])
