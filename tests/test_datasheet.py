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


def write_logs(spec, bench, text):
    for corner in datasheet.CORNERS:
        folder = spec / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "command.log").write_text(text(corner))


MODEL_LOG = ("vin_v = {vin}\nloop_vout_v = 1.21\nloop_ripple_mv = 35\nloop_vout_5ma_v = 1.2\n"
             "loop_ripple_5ma_mv = 50\n")
VIN = {"tt": 3.3, "ss_hot": 2.97, "ss_cold": 2.97, "ff_cold": 3.63}


def test_loop_points_known_answer(tmp_path):
    write_logs(tmp_path, "model", lambda corner: MODEL_LOG.format(vin=VIN[corner]))
    points = datasheet.loop_points(tmp_path)
    assert points["ff_cold"] == (3.63, [(1, 1.21, 35.0), (5, 1.2, 50.0)])
    assert points["ss_hot"][0] == 2.97


def test_loop_points_refuse_a_missing_or_garbled_figure(tmp_path):
    write_logs(tmp_path, "model", lambda corner: MODEL_LOG.format(vin=VIN[corner]).replace(
        "loop_ripple_5ma_mv = 50\n", "" if corner == "ss_cold" else "loop_ripple_5ma_mv = 50\n"))
    with pytest.raises(KeyError):
        datasheet.loop_points(tmp_path)
    write_logs(tmp_path, "model", lambda corner: MODEL_LOG.format(vin="3.3x"))
    with pytest.raises(MeasureError):
        datasheet.loop_points(tmp_path)


def test_regulation_ripple_in_load_order(tmp_path):
    write_logs(tmp_path, "regulation",
               lambda corner: "ripple_5ma_mv = 53\nripple_0p5ma_mv = 41\nripple_2ma_mv = 45\nripple_1ma_mv = 43\n")
    assert datasheet.regulation_ripple(tmp_path)["tt"] == [41.0, 43.0, 45.0, 53.0]
    (tmp_path / "regulation" / "tt" / "command.log").unlink()
    with pytest.raises(MeasureError):
        datasheet.regulation_ripple(tmp_path)
