import numpy as np
import pytest

from halfrail import stress
from halfrail.waves import MeasureError


def stress_table(vin_peak=3.9, vin_dip=3.1, cb_low=-0.2, g1_kick=0.0):
    """Phase 1 in the first half of each 25 ns period, with one ring on vin at 60 ns."""
    time = np.linspace(0, 200e-9, 20001)
    phase1 = (time % 25e-9) < 12.5e-9
    vin = 3.63 * np.ones_like(time)
    vin[(time > 60e-9) & (time < 61e-9)] = vin_peak
    vin[(time > 80e-9) & (time < 81e-9)] = vin_dip
    cell = vin - 0.01
    vout = 1.2 * np.ones_like(time)
    # flying capacitor holds 1.8 V: top plate at vin or at vout, bottom plate 1.8 V below
    ct = np.where(phase1, vin, vout)
    cb = np.where(phase1, vin - 1.8, cb_low)
    g1 = np.where(phase1, 0.0, vin + g1_kick)
    g2 = np.where(phase1, vin, 0.0)
    g34 = np.where(phase1, 0.0, vin)
    return {"time": time, "v(vin)": vin, "v(xdut.xstage.cin)": cell, "v(vout)": vout,
            "v(xdut.xstage.ct)": ct, "v(xdut.xstage.cb)": cb, "v(xdut.g1)": g1,
            "v(xdut.g2)": g2, "v(xdut.g3)": g34, "v(xdut.g3s)": g34, "v(xdut.g4)": g34}


def test_known_peaks_and_dip():
    result = stress.input_transient(stress_table())
    assert result["vin_pin_max_v"] == pytest.approx(3.9)
    assert result["vin_pin_min_v"] == pytest.approx(3.1)
    assert result["vin_cell_max_v"] == pytest.approx(3.89)
    assert result["vin_cell_min_v"] == pytest.approx(3.09)
    assert result["vin_max_v"] == pytest.approx(3.9)


def test_switch_terminals():
    result = stress.input_transient(stress_table())
    # S1 gate to source at 3.9 V on the ring, with g1 at 0
    assert result["s1_max_v"] == pytest.approx(3.9)
    # S3 drain at vin (3.9 V) against ground bulk, gate low
    assert result["s3_max_v"] == pytest.approx(3.9)
    # S2 drain at vin - 1.8 against gate at vin is 1.8; gate to bulk is the full vin
    assert result["s2_max_v"] == pytest.approx(3.9)
    # S4 gate at vin over the bottom plate at -0.2 V in phase 2
    assert result["s4_max_v"] == pytest.approx(3.63 + 0.2)


def test_bottom_plate_sign_matters():
    low = stress.input_transient(stress_table(cb_low=-0.5))
    high = stress.input_transient(stress_table(cb_low=0.5))
    assert low["s4_max_v"] == pytest.approx(3.63 + 0.5)
    # with the plate above ground the gate to source voltage is the worst
    assert high["s4_max_v"] == pytest.approx(3.63)
    assert low["s4_max_v"] > high["s4_max_v"]


def test_driver_bound_takes_gate_kick_above_vin():
    result = stress.input_transient(stress_table(vin_peak=3.63, g1_kick=0.3))
    assert result["driver_max_v"] == pytest.approx(3.93)
    assert result["device_max_v"] == pytest.approx(3.93)


def test_worst_of_pin_and_cell_in_both_orders():
    table = stress_table()
    table["v(xdut.xstage.cin)"] = table["v(vin)"] + 0.05
    assert stress.input_transient(table)["vin_max_v"] == pytest.approx(3.95)
    table["v(xdut.xstage.cin)"] = table["v(vin)"] - 0.05
    assert stress.input_transient(table)["vin_max_v"] == pytest.approx(3.9)


def test_start_leaves_out_earlier_ring():
    result = stress.input_transient(stress_table(), start=70e-9)
    assert result["vin_pin_max_v"] == pytest.approx(3.63)


def test_missing_column_fails():
    table = stress_table()
    del table["v(xdut.g3s)"]
    with pytest.raises(MeasureError):
        stress.input_transient(table)


def test_start_past_end_fails():
    with pytest.raises(MeasureError):
        stress.input_transient(stress_table(), start=1e-6)


def test_main_fails_on_garbled_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "garbled.txt").write_text("time v(vin)\n0 3.3\n1e-9 abc\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["garbled.txt"]) == 1
    assert stress.main(["none.txt"]) == 1
    assert "error" in capsys.readouterr().err


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_main_checks_the_operating_point(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "run.txt", stress_table())
    (tmp_path / "good.log").write_text("Doing analysis at TEMP = -40\nNote: Starting dynamic gmin stepping\n")
    (tmp_path / "fallback.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    (tmp_path / "empty.log").write_text("")
    assert stress.main(["run.txt", "--log", "good.log"]) == 0
    assert "vin_max_v = 3.9" in capsys.readouterr().out
    assert stress.main(["run.txt", "--log", "fallback.log"]) == 1
    assert "transient" in capsys.readouterr().err
    assert stress.main(["run.txt", "--log", "empty.log"]) == 1
    assert stress.main(["run.txt", "--log", "missing.log"]) == 1
