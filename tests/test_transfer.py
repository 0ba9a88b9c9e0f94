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
