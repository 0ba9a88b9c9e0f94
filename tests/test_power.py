from pathlib import Path

import pytest

from greyring import power
from greyring.waves import BadDump

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_total_power_in_watts():
    assert power.total_power_w(case("flow_power_report.txt")) == pytest.approx(1.841836e-3)


def test_a_missing_or_inconsistent_total_fails():
    text = case("flow_power_report.txt")
    with pytest.raises(BadDump):
        power.total_power_w(text.replace("Total ", "Totals "))
    with pytest.raises(BadDump):
        power.total_power_w(text.replace("1.841836e-03 100.0%", "3.683672e-03 100.0%"))
    with pytest.raises(BadDump):
        power.total_power_w(text.replace("1.841836e-03 100.0%", "nan 100.0%"))


def test_analog_figures_from_the_deck():
    figures = power.analog_figures(case("flow_power_deck.log"))
    assert figures == pytest.approx({"analog_mw": 0.46912, "vring_uw": 171.3, "taps_uw": 215.2, "ck_uw": 82.62})


def test_a_missing_repeated_or_garbled_analog_figure_fails():
    text = case("flow_power_deck.log")
    with pytest.raises(BadDump):
        power.analog_figures(text.replace("analog_mw = 0.46912\n", ""))
    with pytest.raises(BadDump):
        power.analog_figures(text + "analog_mw = 0.5\n")
    with pytest.raises(BadDump):
        power.analog_figures(text.replace("taps_uw = 215.2", "taps_uw = 2l5.2"))
    with pytest.raises(BadDump):
        power.analog_figures(text.replace("analog_mw = 0.46912", "analog_mw = -0.46912"))


VCD = """$var wire 4 ! ck [3:0] $end
$var wire 1 " clk $end
$enddefinitions $end
#0
b0 !
0"
#1500
b11 !
bx1 !
1"
"""


def test_vectors_are_written_at_full_width():
    lines = power.full_width(VCD).splitlines()
    assert lines[4] == "b0000 !"
    assert lines[7] == "b0011 !"
    assert lines[8] == "bxxx1 !"
    assert lines[9] == '1"'


def test_a_vector_wider_than_declared_fails():
    with pytest.raises(BadDump):
        power.full_width(VCD.replace("b11 !", "b10011 !"))
    with pytest.raises(BadDump):
        power.full_width("#0\nb1 !\n")
