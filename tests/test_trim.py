import pytest

from halfrail import trim
from halfrail.trim import TrimError


@pytest.mark.parametrize("vout, code", [
    (1.200, 8),
    (1.212, 6),    # 12 mV high: two steps down
    (1.188, 10),   # 12 mV low: two steps up
    (1.2299, 3),
    (1.1701, 13),
    (1.300, 0),    # clamped
    (1.100, 15),   # clamped
])
def test_pick_code_known_offsets_both_signs(vout, code):
    assert trim.pick_code(vout, offset_v=0.0) == code


def test_offset_moves_the_pick():
    # an offset of +6 mV means a reading 6 mV high is already centred
    assert trim.pick_code(1.206, offset_v=0.006) == 8
    assert trim.pick_code(1.194, offset_v=-0.006) == 8


def test_half_step_rounds_the_same_way_on_both_sides():
    assert trim.pick_code(1.197, 0.0) == 9
    assert trim.pick_code(1.191, 0.0) == 10


@pytest.mark.parametrize("vout", [float("nan"), 0.0, 3.3, -1.2])
def test_pick_code_refuses_impossible_reading(vout):
    with pytest.raises(TrimError):
        trim.pick_code(vout)


def test_read_measurement(tmp_path):
    path = tmp_path / "m.txt"
    path.write_text("# 25 C, 3.3 V, 1 mA\nripple_mv = 40\nvout_v = 1.2034\n")
    assert trim.read_measurement(path) == pytest.approx(1.2034)


@pytest.mark.parametrize("text", [
    "vout_v = 1.2o3\n",
    "vout_v 1.203\n",
    "vout_v = 1.203\nvout_v = 1.204\n",
    "ripple_mv = 40\n",
    "vout_v = inf\n",
    "\x00\x01garbage\n",
])
def test_read_measurement_refuses_garbled(tmp_path, text):
    path = tmp_path / "m.txt"
    path.write_text(text)
    with pytest.raises(TrimError):
        trim.read_measurement(path)


def test_main_prints_code_and_fails_on_missing(tmp_path, capsys):
    path = tmp_path / "m.txt"
    path.write_text("vout_v = 1.218\n")
    assert trim.main([str(path), "--offset", "0"]) == 0
    assert capsys.readouterr().out.strip() == "trim_code = 5"
    # the product offset of +3 mV takes the 18 mV reading half a step higher
    assert trim.main([str(path)]) == 0
    assert capsys.readouterr().out.strip() == "trim_code = 6"
    assert trim.main([str(tmp_path / "none.txt")]) == 1


@pytest.mark.parametrize("vout, code, clipped", [
    (1.203, 8, False),
    (1.203 + 0.0475, 0, False),
    (1.203 + 0.060, 0, True),
    (1.203 - 0.0425, 15, False),
    (1.203 - 0.060, 15, True),
])
def test_pick_code_says_when_the_range_clips(vout, code, clipped):
    assert trim.pick_code_checked(vout) == (code, clipped)
