import numpy as np
import pytest

import synthetic
from greyring import convert
from greyring.waves import BadDump


def figures_of(dump, tmp_path):
    synthetic.write(dump, tmp_path / "convert.dump")
    loaded, found = convert.load(tmp_path, synthetic.VDD)
    return convert.figures(loaded, found, synthetic.VDD)


def test_steady_run(tmp_path):
    quiet, results = figures_of(synthetic.run(frequency=150e6, ramp=0), tmp_path)
    assert results["mean_code"] == pytest.approx(248 * 150e6 * 40e-9, abs=0.3)
    assert results["code_error"] < 0.3
    assert results["startup_error"] < 1
    # the ring starts at 50 ns and the synthetic logic reads six valid samples, 170 to 370 ns
    assert results["startup_samples"] == 6


def test_settling_moves_the_counted_samples(tmp_path):
    settle = lambda time: 0.8 - 0.05 * np.exp(-np.clip(time - 50e-9, 0, None) / 30e-9)
    quiet, results = figures_of(synthetic.run(frequency=150e6, ramp=0, vring=settle, stop=500e-9), tmp_path)
    # 0.05 (30 / 40) (1 - exp(-40 / 30)) exp(-a / 30 ns) falls under 0.5 mV at a = 120 ns
    assert 120e-9 <= results["settle_ns"] * 1e-9 < 160e-9
    assert quiet > 170e-9


def test_too_few_samples_after_settling_fails(tmp_path):
    settle = lambda time: 0.8 - 0.05 * np.exp(-np.clip(time - 50e-9, 0, None) / 60e-9)
    with pytest.raises(BadDump):
        figures_of(synthetic.run(frequency=150e6, ramp=0, vring=settle), tmp_path)


def test_a_missing_vector_fails(tmp_path):
    dump = synthetic.run(frequency=150e6, ramp=0)
    del dump["v(ck2)"]
    with pytest.raises(BadDump):
        figures_of(dump, tmp_path)


def test_spacing_and_vring_move_in_the_window(tmp_path):
    # the dip starts between the second and third bank edges (1.327 and 1.348 ns after clk)
    dip = lambda time: 0.8 - 0.02 * ((((time - 10e-9) % 40e-9) > 1.335e-9) & (((time - 10e-9) % 40e-9) < 3e-9))
    quiet, results = figures_of(synthetic.run(frequency=150e6, ramp=0, offsets=(0, 0.25, 0.45, 0.75), vring=dip), tmp_path)
    assert results["spacing_units"] == pytest.approx(0.0375, abs=0.005)
    assert results["spacing_bank0_units"] == pytest.approx(0.05, abs=0.005)
    assert results["window_move_mv"] == pytest.approx(20, abs=0.5)
