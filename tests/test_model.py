from pathlib import Path

import numpy as np
import pytest

import synthetic
from greyring import agreement, model, response, ringtable, spectrum
from greyring.waves import BadDump

CASES = Path(__file__).parent / "cases"
TAPS = [f"v(xcore.tap{tap})" for tap in range(31)]


# ring tables

def ramp_run(frequency=120e6, ramp=2e14, per_volt=400e6, offset=0.0):
    """A ring whose frequency rises with vring at per_volt Hz/V, through 0.80 V at frequency."""
    start = 20e-9
    vring = lambda time: 0.80 + offset + ramp * np.clip(time - start, 0, None) / per_volt
    return synthetic.run(frequency=frequency, ramp=ramp, start=start, stop=200e-9, vring=vring)


@pytest.fixture(scope="module")
def ramped():
    return ramp_run()


def test_lap_delays_follow_vring(ramped):
    levels, delays = ringtable.laps(ramped["time"], ramped["v(xcore.tap0)"], ramped["v(vring)"], after=25e-9)
    assert len(levels) > 20
    expected = 1 / (62 * (120e6 + 400e6 * (levels - 0.80)))
    assert delays == pytest.approx(expected, rel=2e-3)


def test_delay_fit_and_table_fall_with_vring(ramped):
    levels, delays = ringtable.laps(ramped["time"], ramped["v(xcore.tap0)"], ramped["v(vring)"], after=25e-9)
    fit = ringtable.delay_fit(levels, delays)
    grid, values = ringtable.delay_table(fit, 0.80, 0.85)
    assert values[0] == pytest.approx(1 / (62 * 120e6), rel=2e-3)
    assert np.all(np.diff(values) < 0)


def test_rising_delay_table_is_refused():
    levels = np.linspace(0.7, 0.9, 10)
    fit = ringtable.delay_fit(levels, 100e-12 + 50e-12 * (levels - 0.7))
    with pytest.raises(BadDump):
        ringtable.delay_table(fit, 0.7, 0.9)


def test_steady_ring_has_equal_units():
    dump = synthetic.run(frequency=150e6, ramp=0, start=20e-9, stop=120e-9)
    delays = ringtable.unit_delays(dump["time"], [dump[name] for name in TAPS], dump["v(vring)"], after=30e-9)
    assert delays == pytest.approx(np.full(31, 1 / (62 * 150e6)), rel=5e-3)
    assert np.max(np.abs(ringtable.mismatch(delays))) < 5e-3


def test_mismatch_is_relative_to_the_mean():
    delays = np.full(31, 100e-12)
    delays[3], delays[7] = 110e-12, 90e-12
    found = ringtable.mismatch(delays)
    assert found[3] == pytest.approx(0.1) and found[7] == pytest.approx(-0.1)
    with pytest.raises(BadDump):
        ringtable.mismatch(delays[:30])


def test_taps_out_of_order_are_refused():
    dump = synthetic.run(frequency=150e6, ramp=0, start=20e-9, stop=120e-9)
    taps = [dump[name] for name in TAPS]
    taps[4], taps[5] = taps[5], taps[4]
    with pytest.raises(BadDump):
        ringtable.unit_delays(dump["time"], taps, dump["v(vring)"], after=30e-9)


def test_bank_offsets_and_their_errors():
    frequency = 150e6
    dump = synthetic.run(frequency=frequency, ramp=0, start=20e-9, stop=140e-9, offsets=(0, 0.25, 0.75, 1.75))
    clk = synthetic.FIRST_CLK + 2 * synthetic.PERIOD
    cks = [ringtable.crossings(dump["time"], dump[f"v(ck{bank})"], 0.6) for bank in range(4)]
    offsets, base = ringtable.bank_offsets(dump["time"], [dump[name] for name in TAPS], dump["v(vring)"], clk, cks)
    assert offsets == pytest.approx([0, 0.25, 0.75, 1.75], abs=0.02)
    assert base == pytest.approx(synthetic.BANK_DELAY, abs=2e-12)
    assert ringtable.offset_errors(offsets) == pytest.approx([0, 0, 0.25, 0], abs=0.02)
    assert ringtable.offset_errors([0, 1.25, 2.5, 3.75]) == pytest.approx([0, 0, 0, 0])


# spectra

def test_sndr_of_a_tone_in_white_noise():
    count, rate = 4000, 25e6
    time = np.arange(count) / rate
    noise = np.random.default_rng(3).standard_normal(count) * 0.01
    record = np.sin(2 * np.pi * 250e3 * time) + noise
    # noise power 1e-4 spread over 12.5 MHz, 1 MHz of it in band
    assert spectrum.sndr_db(record, 250e3, rate, 1e6) == pytest.approx(10 * np.log10(0.5 / (1e-4 / 12.5)), abs=1.0)
    assert spectrum.tone_amplitude(0.3 * record, 250e3, rate) == pytest.approx(0.3, rel=1e-3)


def test_tone_between_bins_is_refused():
    record = np.sin(np.arange(4000) * 0.1)
    with pytest.raises(BadDump):
        spectrum.sndr_db(record, 251e3, 25e6, 1e6)
    with pytest.raises(BadDump):
        spectrum.sndr_db(np.full(4000, np.nan), 250e3, 25e6, 1e6)


def test_noise_sequence_has_its_density():
    step = 0.5e-9
    sequence = spectrum.noise_sequence([1e3, 1e9], [20e-9, 20e-9], step, 200000, seed=5)
    assert np.std(sequence) == pytest.approx(20e-9 * np.sqrt(0.5 / step), rel=0.03)


# buffer response

def two_poles(frequency, first=5e6, second=30e6):
    s = 2j * np.pi * frequency
    return 1 / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_buffer_fit_and_its_steady_state():
    frequency = np.logspace(3, 9, 121)
    numerator, denominator, error = response.best_fit(frequency, 0.99 * two_poles(frequency))
    assert error < 0.01
    assert np.abs(response.evaluate(numerator, denominator, 5e6)) == pytest.approx(0.99 / np.sqrt(2) / np.abs(1 + 5j / 30), rel=0.01)
    a, b, c, d, steady = response.discrete(numerator, denominator, 0.5e-9)
    assert c @ steady + d == pytest.approx(0.99, rel=1e-3)


def test_unstable_response_is_refused():
    frequency = np.logspace(3, 9, 121)
    s = 2j * np.pi * frequency
    with pytest.raises(BadDump):
        response.best_fit(frequency, 1 / ((1 - s / (2 * np.pi * 5e6)) * (1 + s / (2 * np.pi * 30e6))))


# model files

def test_codes_file_must_be_whole():
    with pytest.raises(BadDump):
        model.read_codes(CASES / "model_codes_garbled.txt")
    with pytest.raises(BadDump):
        model.read_codes(CASES / "model_codes_short_row.txt")


def test_level_means_skip_the_settling_samples():
    rows = [(40.0 * n, 0, 0) for n in range(5)]
    for level, code in enumerate([100, 130, 170]):
        rows += [(0.0, 999, 1)] * 2 + [(0.0, code, 1)] * 3
    assert model.level_means(np.array(rows), 3, 2, 3) == [100, 130, 170]


def test_mismatch_header_switches_the_mos_library():
    header = ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
    changed = model.mismatch_header(header, 7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in changed and "cornerMOShv.lib mos_ss\n" in changed
    assert ".option seed=7" in changed
    with pytest.raises(BadDump):
        model.mismatch_header(".lib /kit/cornerRES.lib res_typ\n", 7)


def test_unit_is_taken_from_the_ring():
    lines = model.unit_subckt((CASES / "model_ring_netlist.spice").read_text())
    assert lines[0] == ".subckt ring_unit in out vring vss" and lines[-1] == ".ends ring_unit"
    assert sum("sg13_lv_pmos" in line and line.startswith("xdevice") and " out in vring vring " in line for line in lines) == 1
    assert sum("sg13_lv_nmos" in line and " out in vss vss " in line for line in lines) == 1
    assert sorted(line.split()[-1] for line in lines if line.startswith("cwire")) == ["1.5e-15", "2e-16"]
    with pytest.raises(BadDump):
        model.unit_subckt((CASES / "model_ring_netlist_no_pmos.spice").read_text())


# agreement

def test_error_pct_both_ways():
    assert agreement.error_pct(103, 100) == pytest.approx(3)
    assert agreement.error_pct(97, 100) == pytest.approx(3)
    with pytest.raises(BadDump):
        agreement.error_pct(100, -250)


def test_model_sensitivity_on_transfer_tables(tmp_path):
    # three steady runs whose ring runs at 400 MHz/V through 120 MHz at 0.80 V, vring 2 mV above the input
    levels = [0.75, 0.80, 0.85]
    dumps = []
    for level in levels:
        frequency = 120e6 + 400e6 * (level - 0.80)
        dump = synthetic.run(frequency=frequency, ramp=0, start=20e-9, stop=240e-9,
                             vring=lambda time, level=level: np.full_like(time, level + 0.002))
        dumps.append(dump)
    fit, gain, offset, low, high = agreement.run_tables(dumps, levels)
    assert gain == pytest.approx(1, abs=1e-6) and offset == pytest.approx(0.002, abs=1e-6)
    means = agreement.model_codes(tmp_path, fit, gain, offset, low, high, [0.75, 0.85])
    expected = 248 * 40e-9 * np.array([100e6, 140e6])
    assert means == pytest.approx(expected, abs=1.0)
    sensitivity = 0.1 / (expected[1] - expected[0]) * 1e6
    found = 0.1 / (means[1] - means[0]) * 1e6
    assert agreement.error_pct(found, sensitivity) < 0.5
    assert agreement.error_pct(found, 2 * sensitivity) > 45


def test_transfer_tables_from_the_levels_of_one_run():
    # one run whose input steps from 0.75 to 0.80 to 0.85 V, vring 2 mV above it, read over each level's span
    levels = [0.75, 0.80, 0.85]
    steps = np.array([20e-9, 260e-9, 500e-9, 740e-9])

    def laps(moments):
        moments = np.asarray(moments, dtype=float)
        total = np.zeros_like(moments)
        for level, begin, end in zip(levels, steps, steps[1:]):
            total += (120e6 + 400e6 * (level - 0.80)) * np.clip(moments - begin, 0, end - begin)
        return total

    def vring(time):
        return np.select([time < steps[1], time < steps[2]], [0.752, 0.802], 0.852)

    dump = synthetic.run(frequency=120e6, ramp=0, start=20e-9, stop=740e-9, laps_of=laps, vring=vring)
    spans = [(begin + 40e-9, end) for begin, end in zip(steps, steps[1:])]
    fit, gain, offset, low, high = agreement.run_tables([dump] * 3, levels, spans)
    assert gain == pytest.approx(1, abs=1e-3) and offset == pytest.approx(0.002, abs=1e-3)
    assert low == pytest.approx(0.752, abs=1e-3) and high == pytest.approx(0.852, abs=1e-3)
    with pytest.raises(BadDump):
        agreement.run_tables([dump] * 3, levels, spans[:2])


def test_table_goes_on_straight_beyond_the_laps(ramped):
    levels, delays = ringtable.laps(ramped["time"], ramped["v(xcore.tap0)"], ramped["v(vring)"], after=25e-9)
    fit = ringtable.delay_fit(levels, delays)
    grid, values = ringtable.delay_table(fit, 0.70, 0.95, (levels.min(), levels.max()))
    beyond = grid > levels.max() + 1e-3
    assert np.allclose(np.diff(values[beyond]), np.diff(values[beyond])[0], rtol=1e-6)
    assert np.all(np.diff(values) < 0)
