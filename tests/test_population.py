import pytest

from halfrail import population, trim
from halfrail import svmodel

# typical block figures at tt, and the divider's ratio at each code
TYPICAL = {
    "cfly": 2.0e-10, "cout": 9.9e-9, "rout": 36.0, "qvin": 40e-12, "qvcore": 1.5e-12,
    "iqvin": 2e-6, "iqvcore": 50e-6, "offset": 0.0, "hysteresis": 4e-3, "delay": 2.0e-9, "lag": 6.7e-9,
    "latency": 2.5e-9, "latency_fall": 3.3e-9, "setup": 1.2e-9, "rdiv": 240e3, "ratios": [0.6 / (1.155 + 0.006 * code) for code in range(16)],
}
CORNER = {"temp": 25.0, "vdd": 3.3, "vcore": 1.2}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("population")
    svmodel.compile_model(path)
    return path


def trimmed(folder, offset, name):
    fitted = dict(TYPICAL, offset=offset)
    return population.trim_and_hold(folder, fitted, fitted, CORNER, name)


@pytest.fixture(scope="module")
def centred(folder):
    return trimmed(folder, 0.0, "centred")


def test_centred_sample_needs_little_trim(centred):
    assert abs(centred["trim_code"] - trim.CENTRE_CODE) <= 2
    assert centred["error_after_trim_mv"] < 12
    assert not centred["trim_saturated"]


@pytest.mark.parametrize("offset, shift", [(0.015, -5), (-0.015, 5)])
def test_synthetic_offset_moves_the_code_by_its_size_and_sign(folder, centred, offset, shift):
    # 15 mV at fb is 15 mV / ratio at vout, about 30 mV or five 6 mV steps
    result = trimmed(folder, offset, f"offset_{offset:+.3f}")
    assert abs(result["trim_code"] - (centred["trim_code"] + shift)) <= 1
    assert result["error_before_trim_mv"] > 20
    assert result["error_after_trim_mv"] < 12
    assert not result["trim_saturated"]
    # the trim reading is the untrimmed 1 mA point at this corner
    assert result["model_runs"] == 8


# code 8 holds the untrimmed points, and only a corner fit equal to the trim fit shares the reading
@pytest.mark.parametrize("same_fit, runs", [(True, 4), (False, 5)])
def test_each_model_point_runs_once(monkeypatch, tmp_path, same_fit, runs):
    from halfrail import modelbench
    calls = []

    def fake_point(folder, params, load, name):
        calls.append((params["offset"], load))
        return {"vout_v": trim.TARGET_V + 0.5e-3 * load / 1e-3}

    monkeypatch.setattr(modelbench, "model_point", fake_point)
    corner_fit = dict(TYPICAL) if same_fit else dict(TYPICAL, offset=1e-3)
    result = population.trim_and_hold(tmp_path, TYPICAL, corner_fit, CORNER, "counted")
    assert result["trim_code"] == trim.CENTRE_CODE
    assert result["model_runs"] == len(calls) == runs


@pytest.mark.parametrize("offset, code", [(0.040, 0), (-0.040, 15)])
def test_offset_past_the_range_saturates_and_says_so(folder, offset, code):
    result = trimmed(folder, offset, f"saturated_{offset:+.3f}")
    assert result["trim_code"] == code
    assert result["trim_saturated"] == 1


def test_garbled_measurement_fails(folder, monkeypatch, tmp_path):
    bad = tmp_path / "bad_measurement.txt"
    bad.write_text("vout_v = 1.2O3\n")
    monkeypatch.setattr(population, "reading", lambda *args: bad)
    with pytest.raises(trim.TrimError):
        trimmed(folder, 0.0, "garbled")


def test_missing_measurement_fails(folder, monkeypatch, tmp_path):
    monkeypatch.setattr(population, "reading", lambda *args: tmp_path / "absent.txt")
    with pytest.raises(trim.TrimError):
        trimmed(folder, 0.0, "missing")


@pytest.mark.parametrize("errors, worst", [
    ([("0p5ma", 3.0), ("5ma", -7.5)], ("5ma", -7.5)),
    ([("5ma", -7.5), ("0p5ma", 3.0)], ("5ma", -7.5)),
    ([("0p5ma", 9.0), ("5ma", -2.0)], ("0p5ma", 9.0)),
])
def test_largest_error_by_magnitude_in_either_order(errors, worst):
    assert population.largest(errors) == worst


def test_flying_capacitance_follows_the_unit_deck_above_the_floor():
    from halfrail import modelbench
    # 25 ns / (4 x 200 pF) is 31.25 Ohm, so 36 Ohm keeps the unit deck's value
    assert modelbench.flying_capacitance(200e-12, 36.0) == 200e-12
    # 28.18 Ohm is under the floor of 220 pF (28.41 Ohm): the model takes 25 ns / (4 x 28.18) x 1.001
    assert modelbench.flying_capacitance(220e-12, 28.18) == pytest.approx(222.0e-12, rel=1e-3)
