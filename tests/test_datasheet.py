import pytest

from halfrail import datasheet
from halfrail.waves import MeasureError


def write_values(path, records):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},V,schematic" for row, where, value in records]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_characteristics_take_least_typical_and_greatest_in_either_order(tmp_path, order):
    records = [("regulates", "ss_hot", 1.195), ("regulates", "tt", 1.212), ("regulates", "ff_cold", 1.221)]
    write_values(tmp_path / "values.csv", records[::order])
    table = datasheet.characteristics(datasheet.read_values(tmp_path / "values.csv"),
                                      {"regulates": "at least 1.155"})
    block = table.split("Mean output before trim")[1].split("   * -")[0]
    assert [line.strip("- ").strip() for line in block.splitlines()[2:6]] == ["1.195", "1.212", "1.221", "V"]
    assert "at least 1.155" in block


def test_row_not_in_the_run_reads_not_measured(tmp_path):
    write_values(tmp_path / "values.csv", [("regulates", "tt", 1.2)])
    table = datasheet.characteristics(datasheet.read_values(tmp_path / "values.csv"), {})
    assert "not measured" in table.split("Output error after trim")[1].split("   * -")[0]


def test_read_figures_known_answer_and_garbled(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: something\nefficiency_5ma_pct = 61.5\nvout_5ma_v = 1.19\n")
    assert datasheet.read_figures(log) == {"efficiency_5ma_pct": 61.5, "vout_5ma_v": 1.19}
    log.write_text("efficiency_5ma_pct = 6x1\n")
    with pytest.raises(MeasureError):
        datasheet.read_figures(log)
    log.write_text("nothing here\n")
    with pytest.raises(MeasureError):
        datasheet.read_figures(log)
    with pytest.raises(MeasureError):
        datasheet.read_figures(tmp_path / "missing.log")


def test_read_values_refuses_garbled(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nregulates,tt,one,V,schematic\n")
    with pytest.raises(MeasureError):
        datasheet.read_values(tmp_path / "values.csv")
