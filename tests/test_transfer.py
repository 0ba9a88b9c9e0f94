from pathlib import Path

import pytest

from greyring import transfer
from greyring.waves import BadDump

ROOT = Path(__file__).resolve().parent.parent


def test_deck_sets_the_level_and_mode_after_the_shared_body():
    template = (ROOT / "benches/convert.sp").read_text()
    text = transfer.deck(template, ROOT, "/run/header.sp", "/run/cells.sp", 0.75, 0.85, 1, 640)
    lines = text.splitlines()
    assert lines[0] == template.splitlines()[0]
    assert lines[1:3] == [".include /run/header.sp", ".include /run/cells.sp"]
    assert "$ROOT" not in text
    assert 'sim_args=["logic.vvp"]' in text
    assert f".include {ROOT}/benches/converter.cir" in text
    # the settings come after the shared body, so that they win
    body = text.index("converter.cir")
    for setting in (".param vin = 0.75", ".param vforce = 0.85", ".param testmode = 1", ".param stop_ns = 640",
                    ".param vring_initial = 0.85"):
        assert text.index(setting) > body
    assert lines[-1] == ".end"


def test_a_deck_without_end_fails():
    with pytest.raises(BadDump):
        transfer.deck("title\n.include x\n", ROOT, "h", "n", 0.8, 0.8, 0, 480)


def test_test_mode_reads_each_force_level_after_it_settles():
    import numpy as np
    import synthetic

    step = transfer.FORCE_STEP_NS * 1e-9

    def laps(moments):
        moments = np.asarray(moments, dtype=float)
        low = 60e6 * np.clip(moments - 50e-9, 0, None)
        return np.where(moments < step, low, 60e6 * (step - 50e-9) + 110e6 * (moments - step))

    dump = synthetic.run(frequency=60e6, ramp=0, stop=730e-9, laps_of=laps)
    found = synthetic.samples(dump)
    figures = transfer.test_frequencies(dump, found, 1.2)
    assert figures["low_hz"] == pytest.approx(60e6 / 8, rel=2e-3)
    assert figures["high_hz"] == pytest.approx(110e6 / 8, rel=2e-3)
