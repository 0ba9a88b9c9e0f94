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
