from pathlib import Path

import pytest

from lna import results

CASES = Path(__file__).resolve().parent / "cases" / "results"


@pytest.mark.parametrize("values", ["values_worst_last.csv", "values_worst_first.csv"])
def test_worst_pick_in_both_orders(values):
    rows, records = results.load(CASES / values, CASES / "limits.toml")
    picks = {row["name"]: results.worst(row, records[row["name"]]) for row in rows}
    assert picks["gain"] == (14.7, "ss_hot")
    assert picks["noise"] == (3.6, "ss_hot")
    assert picks["window"] == (7.9, "ff_cold")


def test_summary_has_typical_and_worst():
    rows, records = results.load(CASES / "values_worst_first.csv", CASES / "limits.toml")
    table = results.summary(rows, records)
    assert "| gain (binding) | sp.gain_db | ≥ 14 dB | 16.9 | 14.7 (ss_hot) | schematic |" in table


def test_missing_values_file_fails(tmp_path):
    assert results.main(["summary", "--values", str(tmp_path / "none.csv"), "--limits", str(CASES / "limits.toml")]) == 1
