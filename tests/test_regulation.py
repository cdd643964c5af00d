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
                           {"temp": 25.0, "vdd": 3.3, "vcore": 1.2}, {"iload": 5e-3, "code": 11})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:5] == [".lib x.lib tt", ".temp 25.0", ".param vdd=3.3", ".param vcore=1.2"]
    assert ".include /run/cells.spice" in lines
    assert ".param iload=0.005 code=11 tstop=3u" in lines


def test_deck_refuses_a_parameter_the_template_lacks(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title line\n.param iload=1m\n.end\n")
    with pytest.raises(BenchError):
        regulation.deck(template, [".lib x.lib tt"], "/run/cells.spice",
                        {"temp": 25.0, "vdd": 3.3, "vcore": 1.2}, {"ilaod": 5e-3})


def test_schedule_with_start_up_and_efficiency():
    params, windows, efficiency = regulation.schedule(startup=True, efficiency_run=True)
    assert params["ten"] == pytest.approx(0.2e-6)
    assert params["tload"] == pytest.approx(2.2e-6)
    assert [load for load, _, _ in windows] == [5e-3, 2e-3, 1e-3, 0.5e-3]
    # each window starts 0.25 us after its load is applied and ends where the next load starts
    assert windows[0][1] == pytest.approx(2.45e-6)
    assert windows[0][2] == pytest.approx(params["t2"])
    assert windows[1][1] == pytest.approx(params["t2"] + 0.25e-6)
    assert windows[3][2] == pytest.approx(params["teff"])
    assert efficiency[0] == pytest.approx(params["teff"] + 0.4e-6)
    assert params["tstop"] == pytest.approx(efficiency[1])
    for (_, start, stop), (_, next_start, _) in zip(windows, windows[1:]):
        assert start < stop < next_start


def test_schedule_for_a_sample_runs_loads_only():
    params, windows, efficiency = regulation.schedule(startup=False, efficiency_run=False)
    assert efficiency is None
    assert params["ten"] < 1e-8
    assert windows[0][1] == pytest.approx(0.35e-6)
    assert params["tstop"] == pytest.approx(windows[-1][2])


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


def test_power_up_from_zero_marks_the_start_up_run_uic():
    text = regulation.deck(regulation.ROOT / "benches" / "regulation.sp", [".lib x.lib tt"], "/run/cells.spice",
                           {"temp": 25.0, "vdd": 3.3, "vcore": 1.2}, {"rail0": 0})
    started = regulation.power_up_from_zero(text)
    assert ".tran 0.5n {tstop} 0 70p uic" in started.splitlines()
    assert started.count("uic") == text.count("uic") + 1
    assert any(line.startswith(".param") and "rail0=0" in line for line in started.splitlines())


def test_power_up_from_zero_needs_the_tran_line():
    with pytest.raises(BenchError):
        regulation.power_up_from_zero("title\n.tran 0.5n 3u\n.end\n")

