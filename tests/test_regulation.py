import pytest

from halfrail import regulation
from halfrail.regulation import BenchError


def test_model_lines_drop_temperature_and_rails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.option seed=2\n.temp -40\n.param vdd=2.97\n.param vcore=1.08\n")
    assert regulation.model_lines(header) == [".lib models.lib mos_ss", ".option seed=2"]


def test_model_lines_need_a_library(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    with pytest.raises(BenchError):
        regulation.model_lines(header)


def test_deck_places_conditions_and_overrides(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title line\n.include $ROOT/cells/halfrail.sp\n.param iload=1m code=8 tstop=3u\n.tran 0.5n {tstop}\n.end\n")
    text = regulation.deck(template, [".lib x.lib tt"], "/run/cells.spice",
                           {"temp": 25.0, "vdd": 3.3, "vcore": 1.2}, {"iload": 5e-3, "code": 11, "other": 1})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:5] == [".lib x.lib tt", ".temp 25.0", ".param vdd=3.3", ".param vcore=1.2"]
    assert ".include /run/cells.spice" in lines
    assert ".param iload=0.005 code=11 tstop=3u" in lines
    assert "other" not in text


def test_worst_picks_in_both_orders():
    values = [("0p5ma", 1.21), ("5ma", 1.18)]
    assert regulation.worst(values, min) == ("5ma", 1.18)
    assert regulation.worst(values[::-1], min) == ("5ma", 1.18)
    assert regulation.worst(values, max) == ("0p5ma", 1.21)
    assert regulation.worst(values[::-1], max) == ("0p5ma", 1.21)
    with pytest.raises(BenchError):
        regulation.worst([], max)


def test_main_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert regulation.main() == 2
    assert "missing" in capsys.readouterr().err
