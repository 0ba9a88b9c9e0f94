from pathlib import Path

import pytest

from greyring import logic

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_bench_figures_and_cases_with_misses():
    text = read("logic_bench_misses.txt")
    found = logic.figures(text, ["cases", "failures"])
    assert found == {"cases": 3, "failures": 14}
    assert logic.check_cases(text, found) == ["wrap_0.078_5000", "test_0.032"]


def test_reset_unknowns_are_read():
    assert logic.figures(read("logic_reset_unknowns.txt"), ["checks", "reset_unknowns"]) == {
        "checks": 146, "reset_unknowns": 13}


@pytest.mark.parametrize("name", ["logic_bench_garbled.txt", "logic_bench_cut.txt"])
def test_a_garbled_or_cut_log_fails(name):
    with pytest.raises(logic.BenchError):
        logic.figures(read(name), ["cases", "failures"])


def test_case_lines_that_disagree_with_failures_fail():
    text = read("logic_bench_wrong_sum.txt")
    with pytest.raises(logic.BenchError):
        logic.check_cases(text, logic.figures(text, ["cases", "failures"]))


def test_a_figure_printed_twice_fails():
    text = read("logic_reset_unknowns.txt").replace("checks = 146", "checks = 146\nreset_unknowns = 0")
    with pytest.raises(logic.BenchError):
        logic.figures(text, ["checks", "reset_unknowns"])


def test_a_missing_model_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="missing source"):
        logic.simulate(Path.cwd(), tmp_path / "out", tmp_path / "no_model")


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.run(["iverilog", "-V"], tmp_path, "build.log")
