import pytest

from tools.crossings_table import markdown_rows
from tools.markers import list_table

TABLE = """| Row | Limit | Worst |
|---|---|---|
| a | at most 1 | 0.5 |
| b | at least 2 | 3 |
"""


def test_rows_keep_their_order_and_drop_the_rule():
    assert markdown_rows(TABLE) == [["Row", "Limit", "Worst"], ["a", "at most 1", "0.5"], ["b", "at least 2", "3"]]


def test_list_table_has_one_item_a_cell():
    text = list_table(markdown_rows(TABLE))
    assert text.splitlines()[3:6] == ["   * - Row", "     - Limit", "     - Worst"]
    assert text.count("   * - ") == 3


def test_an_escaped_pipe_stays_in_its_cell():
    rows = markdown_rows("| Row | Limit |\n|---|---|\n| largest \\|pw\\| | at most 50 |\n")
    assert rows[1] == ["largest \\|pw\\|", "at most 50"]


@pytest.mark.parametrize("text", ["", "| Row |\n|---|\n", "| a | b |\n| c |\n", "Row | Limit\n"])
def test_garbled_tables_fail(text):
    with pytest.raises(ValueError):
        markdown_rows(text)
