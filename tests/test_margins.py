import json

import pytest

from mallard import margins


def write_run(folder, verdict, records):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict}))
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},GHz,schematic" for row, where, value in records]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


LIMITS = {"range_low": {"name": "range_low", "max": 4.3, "unit": "GHz"},
          "spe": {"name": "spe", "min": -40, "max": 40, "unit": "ps"}}


def test_margin_is_inside_positive_and_takes_the_nearer_limit():
    assert margins.margin(LIMITS["range_low"], 3.8) == pytest.approx(0.5)
    assert margins.margin(LIMITS["range_low"], 4.5) == pytest.approx(-0.2)
    assert margins.margin(LIMITS["spe"], -35) == pytest.approx(5)


def test_table_takes_the_worst_of_each_corner_and_the_change(tmp_path):
    write_run(tmp_path / "one", "OPEN", [("range_low", "tt temp=-40", 3.5), ("range_low", "tt temp=125", 3.6)])
    write_run(tmp_path / "two", "FAIL", [("range_low", "tt temp=-40", 3.7), ("range_low", "tt temp=125", 3.9)])
    verdict, first = margins.run(tmp_path / "one")
    assert verdict == "OPEN"
    _, second = margins.run(tmp_path / "two")
    text = margins.table(LIMITS, first, second)
    assert "| range_low | tt | 3.6 GHz | 0.7 GHz | 3.9 GHz | 0.4 GHz | -0.3 GHz |" in text
    assert "spe" not in text


def test_a_missing_report_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(margins.MarginError):
        margins.run(tmp_path)


def test_every_locked_row_has_a_limit():
    for row in margins.rows().values():
        margins.margin(row, 0.0)


@pytest.mark.parametrize("values", [[3.6, 3.5, 3.55], [3.5, 3.6, 3.55], [3.55, 3.5, 3.6]])
def test_worst_is_the_least_margin_wherever_it_lies(values):
    assert margins.worst(LIMITS["range_low"], values) == 3.6
    assert margins.worst(LIMITS["spe"], [-value * 10 for value in values]) == -36.0


@pytest.mark.parametrize("order", [[3.7, 3.9], [3.9, 3.7]])
def test_table_takes_the_worst_in_either_order(tmp_path, order):
    write_run(tmp_path / "one", "OPEN", [("range_low", "tt temp=-40", order[0]), ("range_low", "tt temp=125", order[1])])
    _, first = margins.run(tmp_path / "one")
    assert "| range_low | tt | 3.9 GHz | 0.4 GHz | 3.9 GHz | 0.4 GHz | 0 GHz |" in margins.table(LIMITS, first, first)


@pytest.mark.parametrize("records", [
    [("range_low", "tt temp=-40", "nan"), ("range_low", "tt temp=125", 3.6)],
    [("range_low", "tt temp=-40", 3.6), ("range_low", "tt temp=125", "nan")],
    [("range_low", "tt temp=-40", 3.6), ("range_low", "tt temp=125", "")],
    [("range_low", "tt temp=-40", 3.6), ("range_low", "tt temp=125", "4.1 GHz")],
    [("range_low", "", 3.6)],
])
def test_a_missing_nan_or_garbled_value_fails(tmp_path, records):
    write_run(tmp_path, "OPEN", records)
    with pytest.raises(margins.MarginError):
        margins.run(tmp_path)
