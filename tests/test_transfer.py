from pathlib import Path

import pytest

from greyring import transfer
from greyring.waves import BadDump

ROOT = Path(__file__).resolve().parent.parent


def test_deck_sets_the_schedule_after_the_shared_body():
    template = (ROOT / "benches/convert.sp").read_text()
    text = transfer.deck(template, ROOT, "/run/header.sp", "/run/cells.sp")
    lines = text.splitlines()
    assert lines[0] == template.splitlines()[0]
    assert lines[1:3] == [".include /run/header.sp", ".include /run/cells.sp"]
    assert "$ROOT" not in text
    assert 'sim_args=["logic.vvp"]' in text
    assert f".include {ROOT}/benches/converter.cir" in text
    # the settings come after the shared body, so that they win
    body = text.index("converter.cir")
    for setting in (".param vin = 0.75", ".param vin_second = 0.8", ".param vin_third = 0.85",
                    ".param vforce = 0.75", ".param vforce_second = 0.85", ".param testmode = 1",
                    ".param test_second = 0", ".param test_third = 1", f".param stop_ns = {transfer.SLOW.stop}",
                    ".param vring_initial = 0.75"):
        assert text.index(setting) > body
    assert lines[-1] == ".end"


def test_schedules_are_in_order():
    for times in (transfer.SLOW, transfer.OTHERS):
        moments = [times.test_low_end, times.test_off, *times.sense_steps, times.test_on, times.stop]
        assert moments == sorted(moments)


def test_schedule_follows_the_mos_corner():
    header = "* {name}\n.lib /kit/cornerMOSlv.lib mos_{corner}\n.lib /kit/cornerMOShv.lib mos_{corner}\n"
    assert transfer.schedule(header.format(name="slow", corner="ss")) is transfer.SLOW
    assert transfer.schedule(header.format(name="fast", corner="ff")) is transfer.OTHERS
    assert transfer.schedule(header.format(name="tt", corner="tt")) is transfer.OTHERS
    with pytest.raises(BadDump):
        transfer.schedule("* nokit\n.lib /kit/models.lib tt\n")


def test_a_deck_without_end_fails():
    with pytest.raises(BadDump):
        transfer.deck("title\n.include x\n", ROOT, "h", "n")


def stepped_run(frequencies):
    """A run on the transfer schedule, shortened, whose ring runs at one frequency in each level."""
    import numpy as np
    import synthetic

    times = transfer.Schedule(330, 350, (572, 812), 1052, 1380)
    bounds = np.array([50, 572, 812]) * 1e-9
    low, middle, high = frequencies

    def laps(moments):
        moments = np.asarray(moments, dtype=float)
        first = low * np.clip(moments - bounds[0], 0, bounds[1] - bounds[0])
        second = middle * np.clip(moments - bounds[1], 0, bounds[2] - bounds[1])
        third = high * np.clip(moments - bounds[2], 0, None)
        return first + second + third

    dump = synthetic.run(frequency=middle, ramp=0, stop=times.stop * 1e-9, laps_of=laps)
    return dump, synthetic.samples(dump), times


def test_levels_and_test_mode_read_from_one_run():
    frequencies = (100e6, 120e6, 140e6)
    dump, found, times = stepped_run(frequencies)
    results, settled = transfer.figures(dump, found, 1.2, times)
    codes = [248 * 40e-9 * frequency for frequency in frequencies]
    assert [results["code_075"], results["code_080"], results["code_085"]] == pytest.approx(codes, abs=1)
    assert results["sensitivity_uv"] == pytest.approx(0.1 / (codes[2] - codes[0]) * 1e6, rel=0.01)
    assert results["test_075_mhz"] == pytest.approx(100 / 8, rel=2e-3)
    assert results["test_085_mhz"] == pytest.approx(140 / 8, rel=2e-3)
    assert results["testmode_error_pct"] < 0.2
    assert results["code_error"] < 0.5
    assert [end for _, end in settled] == pytest.approx([572e-9, 812e-9, 1052e-9])
    # no read window of the 0.75 V level holds the test pin's fall
    assert settled[0][0] > times.test_off * 1e-9


def test_swapped_levels_read_as_a_falling_code():
    dump, found, times = stepped_run((140e6, 120e6, 100e6))
    results, _ = transfer.figures(dump, found, 1.2, times)
    assert results["code_075"] > results["code_085"]
    assert results["min_step"] < 0
    assert results["test_075_mhz"] == pytest.approx(140 / 8, rel=2e-3)
    assert results["test_085_mhz"] == pytest.approx(100 / 8, rel=2e-3)
