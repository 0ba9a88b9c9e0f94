import numpy as np
import pytest

import synthetic
from greyring import codes
from greyring.waves import BadDump



def found_in(dump):
    return synthetic.samples(dump)


@pytest.fixture(scope="module")
def chirp():
    return synthetic.run()


def test_ring_count_is_exact_between_bank_edges(chirp):
    found = [sample for sample in found_in(chirp) if sample.opens > 60e-9]
    assert len(found) >= 6
    for sample in found:
        number = int(round((sample.edge - synthetic.FIRST_CLK) / synthetic.PERIOD))
        assert sample.ring_count == pytest.approx(synthetic.exact_count(number), abs=0.02)


def test_code_is_read_after_its_clk_edge():
    # A slow ramp keeps the banks a quarter unit apart, so each code is within one of the count.
    found = [sample for sample in found_in(synthetic.run(ramp=1e12)) if sample.valid]
    assert len(found) >= 6
    for sample in found:
        assert abs(sample.code - sample.ring_count) < 1


def test_steady_ring_gives_248_f_ts():
    dump = synthetic.run(frequency=150e6, ramp=0)
    chosen = codes.counted(found_in(dump), 4)
    expected = 248 * 150e6 * 40e-9
    assert np.mean([sample.ring_count for sample in chosen]) == pytest.approx(expected, abs=0.02)
    assert codes.mean_code(chosen) == pytest.approx(expected, abs=0.3)
    assert codes.code_error(chosen) < 0.3


def test_code_error_sees_a_lost_bank():
    dump = synthetic.run(frequency=150e6, ramp=0)
    found = found_in(dump)
    for sample in found:
        sample.code -= 1
    assert codes.code_error(codes.counted(found, 4)) > 0.7


def test_counted_takes_the_last_valid_after_a_time():
    found = [codes.Sample(edge, code, valid, code, edge - 40e-9, 40e-9)
             for edge, code, valid in [(1, 10, True), (2, 11, False), (3, 12, True), (4, 13, True), (5, 14, True)]]
    assert [sample.code for sample in codes.counted(found, 2, after=2.5)] == [13, 14]
    with pytest.raises(BadDump):
        codes.counted(found, 4, after=2.5)


def test_worst_sample_error_either_order():
    make = lambda code, count: codes.Sample(0, code, True, count, 0, 40e-9)
    assert codes.worst_sample_error([make(10, 10.2), make(12, 10.5)]) == pytest.approx(1.5)
    assert codes.worst_sample_error([make(12, 10.5), make(10, 10.2)]) == pytest.approx(1.5)


def test_sensitivity_known_and_signed():
    assert codes.sensitivity_uv([0.75, 0.80, 0.85], [1000, 1360, 1714]) == pytest.approx(0.1 / 714 * 1e6)
    assert codes.sensitivity_uv([0.75, 0.80, 0.85], [1714, 1360, 1000]) == pytest.approx(-0.1 / 714 * 1e6)
    with pytest.raises(BadDump):
        codes.sensitivity_uv([0.75, 0.85], [1000, 1000])


def test_min_step_either_order():
    assert codes.min_step([0.75, 0.80, 0.85], [1000, 1300, 1700]) == 300
    assert codes.min_step([0.75, 0.80, 0.85], [1000, 1400, 1700]) == 300
    assert codes.min_step([0.85, 0.75, 0.80], [1700, 1000, 1400]) == 300
    assert codes.min_step([0.75, 0.80, 0.85], [1000, 1400, 1350]) == -50


def test_predicted_code_from_the_test_clock():
    assert codes.predicted_code(10e6, 40e-9) == pytest.approx(793.6)


def test_testmode_error_worst_of_either_order():
    good, bad = (10e6, 793.6), (20e6, 1587.2 * 1.02)
    assert codes.testmode_error_pct([good, bad], 40e-9) == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-6)
    assert codes.testmode_error_pct([bad, good], 40e-9) == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-6)
    with pytest.raises(BadDump):
        codes.testmode_error_pct([], 40e-9)
    with pytest.raises(BadDump):
        codes.testmode_error_pct([(10e6, 0)], 40e-9)


def test_frequency_of_the_divided_clock(chirp):
    dump = synthetic.run(frequency=150e6, ramp=0)
    assert codes.frequency(dump["time"], dump["v(test_clk)"], 0.6, after=60e-9) == pytest.approx(150e6 / 8, rel=1e-3)
    with pytest.raises(BadDump):
        codes.frequency(dump["time"], dump["v(test_clk)"], 0.6, after=390e-9)


def test_settled_finds_the_first_quiet_window():
    tau = 30e-9
    dump = synthetic.run(frequency=150e6, ramp=0, vring=lambda time: 0.8 - 0.05 * np.exp(-np.clip(time - 50e-9, 0, None) / tau))
    found = [sample for sample in found_in(dump) if sample.opens > 50e-9]
    quiet = codes.settled(dump["time"], dump["v(vring)"], found, 0.5e-3)
    # A window opening at a has a mean 0.05 (tau / T) (1 - exp(-T / tau)) exp(-a / tau) below its final level.
    period = 40e-9
    opens = tau * np.log(0.05 * tau / period * (1 - np.exp(-period / tau)) / 0.5e-3)
    assert opens <= quiet.opens - 50e-9 < opens + period


def test_settled_fails_on_a_moving_wave():
    dump = synthetic.run(frequency=150e6, ramp=0, vring=lambda time: 0.8 + 1e4 * time)
    with pytest.raises(BadDump):
        codes.settled(dump["time"], dump["v(vring)"], found_in(dump), 0.5e-3)


def test_a_ring_that_never_ran_fails():
    dump = synthetic.run(start=500e-9)
    with pytest.raises(BadDump):
        found_in(dump)


def test_spacing_of_quarter_banks_is_small():
    found = codes.counted(found_in(synthetic.run(frequency=150e6, ramp=0)), 4)
    assert codes.spacing_error(found) < 0.01


@pytest.mark.parametrize("offsets, expected, after_bank0", [((0, 0.25, 0.6, 0.75), 0.075, 0.1),
                                                            ((0, 0.25, 0.5, 0.6), 0.1125, 0.15),
                                                            ((0.1, 0.25, 0.5, 0.75), 0.075, 0.1),
                                                            ((0, 1.25, 0.5, 0.75), 0.0, 0.0),
                                                            ((0.2, 0.45, 0.7, 0.95), 0.0, 0.0)])
def test_spacing_reads_the_worst_bank_modulo_one_unit(offsets, expected, after_bank0):
    found = codes.counted(found_in(synthetic.run(frequency=150e6, ramp=0, offsets=offsets)), 4)
    assert codes.spacing_error(found) == pytest.approx(expected, abs=0.01)
    assert codes.spacing_after_bank0(found) == pytest.approx(after_bank0, abs=0.01)


@pytest.mark.parametrize("offsets, expected", [((0.1, 0.0, 0.0), 0.075), ((0.0, 0.0, 0.1), 0.075),
                                               ((-0.1, -0.1, -0.1), 0.075), ((0.1, -0.1, 0.0), 0.1),
                                               ((0.49, 0.49, 0.49), 0.3675)])
def test_grid_error_takes_the_banks_mean_as_origin(offsets, expected):
    assert codes.grid_error(offsets) == pytest.approx(expected, abs=1e-6)


def test_spacing_needs_four_bank_phases():
    sample = codes.Sample(1e-6, 10, True, 10.0, 0.96e-6, 40e-9, (1, 2, 3), (0.0, 0.25, 0.5))
    with pytest.raises(BadDump):
        codes.spacing_error([sample])
    with pytest.raises(BadDump):
        codes.spacing_error([])


def test_window_move_sees_only_the_window():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where((time > 4e-9) & (time < 5e-9), 0.7, 0.8)
    inside = codes.Sample(8e-9, 0, True, 0.0, 3e-9, 40e-9, (3e-9, 4.5e-9, 5.5e-9, 6e-9), (0, 0, 0, 0))
    outside = codes.Sample(8e-9, 0, True, 0.0, 6e-9, 40e-9, (6e-9, 7e-9, 8e-9, 9e-9), (0, 0, 0, 0))
    assert codes.window_move(time, wave, [outside]) == pytest.approx(0.0)
    assert codes.window_move(time, wave, [inside, outside]) == pytest.approx(0.1, abs=1e-3)
    assert codes.window_move(time, wave, [outside, inside]) == pytest.approx(0.1, abs=1e-3)


def test_ring_phase_ignores_alternating_edge_intervals():
    # Edges alternate 1.15 and 0.85 unit apart, as a ring whose rise and fall delays differ.
    unit = 100e-12
    steps = np.tile([1.15, 0.85], 200) * unit
    edges = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.linspace(0, edges[-1], 400001)
    taps = []
    for tap in range(31):
        passed = np.searchsorted(edges[tap::31], time, side="right")
        taps.append(((tap + passed) % 2).astype(float))
    phase = codes.ring_phase(time, taps, 0.5)
    # Bank edges a quarter apart anywhere in a pair of edges read a quarter apart in phase.
    for start in (50.0, 50.3, 50.6, 121.1, 200.9):
        moments = (start + np.arange(4) / 4) * unit
        assert np.diff(phase(moments)) == pytest.approx([0.25] * 3, abs=0.02)
    # A straight line through every edge would bend by 0.15 unit within a pair.
    moments = np.array([100.0, 100.5]) * unit
    assert np.diff(phase(moments))[0] == pytest.approx(0.5, abs=0.02)


def test_frequency_from_both_edges_of_a_short_record():
    # a 10 MHz clock with edges at 50, 100 and 150 ns: one and a half periods, read from a rise and two falls
    time = np.linspace(0, 170e-9, 17001)
    square = np.where(np.floor(time / 50e-9) % 2 == 0, 0.0, 1.2)
    assert codes.frequency(time, square, 0.6, after=0) == pytest.approx(10e6, rel=1e-3)
    with pytest.raises(BadDump):
        codes.frequency(time, square, 0.6, after=60e-9)
