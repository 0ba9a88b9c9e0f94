import pytest

from greyring import datasheet
from greyring.waves import BadDump


def test_bench_figures_are_read_and_other_lines_skipped(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code_075 = 764.25\nnote: not a figure\ncode_085 = 1167.75\n")
    assert datasheet.figures_of(log) == {"code_075": 764.25, "code_085": 1167.75}


def test_a_missing_log_or_table_fails(tmp_path):
    with pytest.raises(BadDump):
        datasheet.figures_of(tmp_path / "command.log")
    (tmp_path / "table.md").write_text("not a table\n")
    with pytest.raises(BadDump):
        datasheet.table_rows(tmp_path)


def test_routed_power_is_read_from_the_run_and_a_missing_figure_fails(tmp_path):
    (tmp_path / "flow" / "tt").mkdir(parents=True)
    (tmp_path / "power" / "tt").mkdir(parents=True)
    (tmp_path / "flow" / "tt" / "command.log").write_text("setup_slack = 1.2\nlogic_mw = 1.16815\n")
    (tmp_path / "power" / "tt" / "run.log").write_text("analog_mw = 0.4973\n")
    routed, row = datasheet.routed_power(tmp_path)
    assert routed == pytest.approx(1.16815)
    assert row == pytest.approx(1.66545)
    (tmp_path / "flow" / "tt" / "command.log").write_text("setup_slack = 1.2\n")
    with pytest.raises(KeyError):
        datasheet.routed_power(tmp_path)
