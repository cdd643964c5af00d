from pathlib import Path

import numpy as np
import pytest

from halfrail import figures
from halfrail.waves import MeasureError


def loop_table(load=1e-3, vin=3.3, iin=-2e-3, vcore=1.2, icore=-0.1e-3):
    """Triangle ripple of 40 mV peak to peak about 1.2 V, one pulse each 100 ns."""
    time = np.linspace(0, 1e-6, 100001)
    phase = (time % 100e-9) / 100e-9
    vout = 1.18 + 0.04 * (1 - np.abs(2 * phase - 1))
    gck = np.where(phase < 0.125, 1.2, 0.0)
    ones = np.ones_like(time)
    return {"time": time, "v(vout)": vout, "v(xdut.gck)": gck,
            "v(vin)": vin * ones, "i(vvin)": iin * ones,
            "v(vcore)": vcore * ones, "i(vvcore)": icore * ones}


def test_regulation_known_triangle():
    result = figures.regulation(loop_table(), 0.1e-6, 0.95e-6, 0.6)
    assert result["vout_v"] == pytest.approx(1.2, abs=1e-5)
    assert result["ripple_mv"] == pytest.approx(40.0, rel=1e-3)


def burst_table(burst=2, period=125e-9, load=5e-3):
    """Bursts of pulses 25 ns apart every period; vout a sine of that period about 1.2 V."""
    time = np.linspace(0, 1e-6, 200001)
    phase = time % period
    vout = 1.2 + 0.02 * np.sin(2 * np.pi * phase / period)
    gck = np.zeros_like(time)
    for pulse in range(burst):
        gck[(phase >= pulse * 25e-9) & (phase < pulse * 25e-9 + 12.4e-9)] = 1.2
    ones = np.ones_like(time)
    return {"time": time, "v(vout)": vout, "v(xdut.gck)": gck,
            "v(vin)": 3.3 * ones, "i(vvin)": -2e-3 * ones,
            "v(vcore)": 1.2 * ones, "i(vvcore)": -0.1e-3 * ones}


def test_regulation_window_runs_from_burst_to_burst():
    # the window opens between the two pulses of the burst at 0.25 us and closes
    # after the first pulse at 0.875 us: edge to edge it would hold 4.8 periods
    table = burst_table()
    assert figures.pulse_window(table, 0.26e-6, 0.89e-6, 0.6)[0] == pytest.approx((0.375e-6, 0.875e-6), abs=1e-10)
    result = figures.regulation(table, 0.26e-6, 0.89e-6, 0.6)
    assert result["vout_v"] == pytest.approx(1.2, abs=1e-6)
    assert result["ripple_mv"] == pytest.approx(40.0, rel=1e-3)


def test_efficiency_window_runs_from_burst_to_burst():
    result = figures.efficiency(burst_table(), 0.26e-6, 0.89e-6, 0.6, 5e-3)
    assert result["efficiency_pct"] == pytest.approx(100 * 6.0 / 6.72, rel=1e-5)


def test_every_cycle_passed_uses_every_edge():
    # pulses every 25 ns with no gap: each edge is a window edge
    table = burst_table(burst=1, period=25e-9)
    assert figures.pulse_window(table, 0.26e-6, 0.89e-6, 0.6)[0] == pytest.approx((0.275e-6, 0.875e-6), abs=1e-10)
    assert figures.regulation(table, 0.26e-6, 0.89e-6, 0.6)["vout_v"] == pytest.approx(1.2, abs=1e-6)


def test_regulation_window_needs_two_bursts():
    with pytest.raises(MeasureError):
        figures.regulation(burst_table(), 0.26e-6, 0.45e-6, 0.6)


def test_regulation_needs_two_pulses():
    with pytest.raises(MeasureError):
        figures.regulation(loop_table(), 0.1e-6, 0.15e-6, 0.6)


def test_efficiency_known_powers():
    # 1.2 V x 5 mA out, 3.3 V x 2 mA + 1.2 V x 0.1 mA in
    result = figures.efficiency(loop_table(), 0.1e-6, 0.95e-6, 0.6, 5e-3)
    assert result["efficiency_pct"] == pytest.approx(100 * 6.0 / 6.72, rel=1e-4)


def drifting_table():
    """vout rising linearly from 1.19 to 1.21 V over 1 us, one pulse each 100 ns."""
    table = loop_table()
    table["v(vout)"] = 1.19 + 0.02 * table["time"] / 1e-6
    return table


def test_efficiency_counts_the_energy_cout_gains():
    # pulse edges at 0.2 and 0.9 us bound the window: vout 1.194 and 1.208 V, mean 1.201 V;
    # 10 nF gains 0.5 * 10n * (1.208^2 - 1.194^2) over 0.7 us
    table = drifting_table()
    assert figures.pulse_window(table, 0.15e-6, 0.95e-6, 0.6)[0] == pytest.approx((0.2e-6, 0.9e-6), abs=1e-11)
    plain = figures.efficiency(table, 0.15e-6, 0.95e-6, 0.6, 5e-3)["efficiency_pct"]
    assert plain == pytest.approx(100 * 1.201 * 5e-3 / 6.72e-3, rel=1e-4)
    gained = 0.5 * 10e-9 * (1.208 ** 2 - 1.194 ** 2) / 0.7e-6
    corrected = figures.efficiency(table, 0.15e-6, 0.95e-6, 0.6, 5e-3, cout_f=10e-9)["efficiency_pct"]
    assert corrected == pytest.approx(100 * (1.201 * 5e-3 + gained) / 6.72e-3, rel=1e-4)
    # falling vout: the energy that Cout gives up is taken off
    table["v(vout)"] = 2.4 - table["v(vout)"]
    falling = figures.efficiency(table, 0.15e-6, 0.95e-6, 0.6, 5e-3, cout_f=10e-9)["efficiency_pct"]
    assert falling == pytest.approx(100 * (1.199 * 5e-3 - 0.5 * 10e-9 * (1.206 ** 2 - 1.192 ** 2) / 0.7e-6) / 6.72e-3,
                                    rel=1e-4)


def test_efficiency_refuses_a_negative_capacitance():
    with pytest.raises(MeasureError):
        figures.efficiency(drifting_table(), 0.1e-6, 0.95e-6, 0.6, 5e-3, cout_f=-10e-9)


def test_efficiency_refuses_sign_swap():
    with pytest.raises(MeasureError):
        figures.efficiency(loop_table(iin=2e-3, icore=0.1e-3), 0.1e-6, 0.95e-6, 0.6, 5e-3)


def test_startup_step_and_peak():
    time = np.linspace(0, 4e-6, 40001)
    vout = np.where(time >= 1e-6, 1.2, 0.0)
    vout[(time > 1.1e-6) & (time < 1.12e-6)] = 1.27
    table = {"time": time, "v(vout)": vout}
    result = figures.startup(table, 0.2e-6)
    # 1.2 (t - 1 us) + 0.07 V x 0.02 us = 1.176 V x 0.5 us gives t = 1.4888 us
    assert result["startup_us"] == pytest.approx(1.4888 - 0.2, abs=0.002)
    assert result["startup_peak_v"] == pytest.approx(1.27)


def test_startup_never_settles():
    time = np.linspace(0, 4e-6, 4001)
    table = {"time": time, "v(vout)": 1.1 * np.ones_like(time)}
    with pytest.raises(MeasureError):
        figures.startup(table, 0.2e-6)


def test_main_fails_on_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["regulation", "none.txt"]) == 1
    assert "error" in capsys.readouterr().err


def test_settled_mean_extrapolates_exponential():
    time = np.linspace(0, 1.2e-6, 120001)
    values = 1.25 + 0.05 * np.exp(-time / 400e-9) + 0.01 * np.sin(2 * np.pi * 40e6 * time)
    edges = list(np.arange(0.3e-6, 1.2e-6 + 1e-12, 25e-9))
    assert figures.settled_mean(time, values, edges) == pytest.approx(1.25, abs=2e-4)
    # a rising approach from below gives the same final value
    rising = 1.25 - 0.05 * np.exp(-time / 400e-9)
    assert figures.settled_mean(time, rising, edges) == pytest.approx(1.25, abs=2e-4)


def stage_table(overlap=0.0, late_overlap=0.0, vstart=1.2):
    """Phase 1 from 0 to 11 ns, phase 2 from 13 ns to 24 ns, each 25 ns; S4 leads S3 by 0.5 ns and its start-up segment by 0.8 ns.

    overlap moves every entry into phase 2 earlier and late_overlap every exit
    from it later. S1 and S2 carry 10 mA while on, S4 20 mA, each S3 segment 5 mA.
    """
    time = np.linspace(0, 500e-9, 50001)
    phase = time % 25e-9
    high = 3.3
    on1 = (phase < 11e-9 + overlap) | (phase >= 25e-9 - late_overlap)
    on4 = (phase >= 13e-9 - overlap) & (phase < 24e-9)
    on3 = (phase >= 13.5e-9 - overlap) & (phase < 24e-9)
    on3s = (phase >= 13.8e-9 - overlap) & (phase < 24e-9)
    ones = np.ones_like(time)
    return {"time": time, "v(vin)": high * ones, "v(vout)": vstart * ones,
            "ic_vout": 1.2 * ones,
            "v(xdut.g1)": np.where(on1, 0.0, high), "v(xdut.g2)": np.where(on1, high, 0.0),
            "v(xdut.g3)": np.where(on3, high, 0.0), "v(xdut.g4)": np.where(on4, high, 0.0),
            "v(xdut.g3s)": np.where(on3s, high, 0.0),
            "v(xdut.gck)": np.where(phase < 11e-9, 1.2, 0.0),
            "v(xdut.xstage.ct)": np.where(on1, high, 1.2), "v(xdut.xstage.cb)": -0.1 * on4,
            "i(vvin)": -2e-3 * ones,
            "i_s1": np.where(on1, -10e-3, 0.0), "i_s2": np.where(on1, 10e-3, 0.0),
            "i_s3": np.where(on3, 5e-3, 0.0), "i_s3s": np.where(on3s, 5e-3, 0.0),
            "i_s4": np.where(on4, -20e-3, 0.0)}


def test_stage_dead_time_and_order():
    result = figures.stage(stage_table(), 50e-9, 450e-9, 0.6, 5e-3)
    assert result["dead_min_ns"] == pytest.approx(1.0, abs=0.05)   # 24 -> 25 ns
    assert result["dead_max_ns"] == pytest.approx(2.0, abs=0.05)   # 11 -> 13 ns
    assert result["s4_lead_min_ns"] == pytest.approx(0.5, abs=0.05)
    assert result["cb_min_v"] == pytest.approx(-0.1)
    assert result["rout_ohm"] == pytest.approx((1.65 - 1.2) / 5e-3, rel=1e-3)
    assert result["input_charge_pc"] == pytest.approx(2e-3 * 25e-9 * 1e12, rel=1e-3)
    assert result["overlap_max_pc"] == pytest.approx(0.0, abs=1e-9)


def test_stage_overlap_is_negative_dead_time():
    result = figures.stage(stage_table(overlap=2.5e-9), 50e-9, 450e-9, 0.6, 5e-3)
    assert result["dead_min_ns"] < -0.5


def test_stage_overlap_charge_known_answer():
    # phase 1 runs to 13.5 ns, S4 from 10.5 ns, S3 from 11 ns, S3s from 11.3 ns:
    # 10 mA x 3 ns twice, 5 mA x 2.5 ns twice and 5 mA x 2.2 ns twice
    result = figures.stage(stage_table(overlap=2.5e-9), 50e-9, 450e-9, 0.6, 5e-3)
    assert result["overlap_into_2_pc"] == pytest.approx(60 + 25 + 22, rel=0.01)
    assert result["overlap_into_1_pc"] == pytest.approx(0.0, abs=1e-9)
    assert result["overlap_max_pc"] == pytest.approx(107, rel=0.01)


def test_stage_overlap_charge_either_direction():
    # phase 1 back at 23 ns, phase 2 on to 24 ns: S1 and S2 each meet S4
    # (10 mA, the smaller), S3 and S3s for 1 ns
    late = figures.stage(stage_table(late_overlap=2e-9), 50e-9, 450e-9, 0.6, 5e-3)
    assert late["overlap_into_1_pc"] == pytest.approx(2 * (10 + 5 + 5), rel=0.02)
    assert late["overlap_into_2_pc"] == pytest.approx(0.0, abs=1e-9)
    assert late["overlap_max_pc"] == pytest.approx(40, rel=0.02)
    both = figures.stage(stage_table(overlap=2.5e-9, late_overlap=2e-9), 50e-9, 450e-9, 0.6, 5e-3)
    assert both["overlap_max_pc"] == pytest.approx(107, rel=0.01)
    assert both["overlap_into_1_pc"] == pytest.approx(40, rel=0.02)


def test_stage_overlap_charge_needs_the_currents():
    table = stage_table()
    del table["i_s4"]
    with pytest.raises(MeasureError):
        figures.stage(table, 50e-9, 450e-9, 0.6, 5e-3)


def test_stage_overlap_picks_the_worst_change():
    # 1 A through S1 and S4 for 1 ns in one phase change only: early in the
    # window into phase 2, then late in the window into phase 1
    for when, into in ((110e-9, "overlap_into_2_pc"), (374.5e-9, "overlap_into_1_pc")):
        table = stage_table()
        burst = (table["time"] > when) & (table["time"] < when + 1e-9)
        table["i_s1"] = np.where(burst, -1.0, table["i_s1"])
        table["i_s4"] = np.where(burst, 1.0, table["i_s4"])
        result = figures.stage(table, 50e-9, 450e-9, 0.6, 5e-3)
        # 1000 pC, and up to 10 pC more where S2 also meets the 1 A of S4
        assert result["overlap_max_pc"] == pytest.approx(1005, abs=6)
        assert result[into] == result["overlap_max_pc"]


def test_stage_s2_judged_against_the_bottom_plate():
    # S2's gate ramps 1 V/ns from 25 ns; with cb at -0.05 V it conducts at 0.85 V
    # (25.85 ns), with vout at 1.2 V it would be 27.1 ns. S4 turns off at 24 ns.
    table = stage_table()
    time = table["time"]
    phase = time % 25e-9
    table["v(xdut.g2)"] = np.where(phase < 11e-9, np.minimum(3.3, phase * 1e9), 0.0)
    table["v(xdut.g1)"] = 3.3 * np.ones_like(time)
    table["v(xdut.xstage.cb)"] = np.where(phase < 13e-9, -0.05, -0.1)
    result = figures.stage(table, 50e-9, 450e-9, 0.6, 5e-3)
    assert result["dead_min_ns"] == pytest.approx(1.85, abs=0.02)


def test_stage_s4_judged_against_the_bottom_plate():
    # g4 falls 1 V/ns from 24 ns with cb at -0.2 V, so S4 stops at g4 = 0.2 V
    # (27.1 ns), not at 0.4 V (26.9 ns)
    table = stage_table()
    time = table["time"]
    phase = time % 25e-9
    falling = (phase >= 24e-9) | (phase < 3e-9)
    since = np.where(phase >= 24e-9, phase - 24e-9, phase + 1e-9)
    g4 = np.where(falling, np.maximum(0.0, 3.3 - since * 1e9), table["v(xdut.g4)"])
    table["v(xdut.g4)"] = g4
    table["v(xdut.xstage.cb)"] = np.where(falling | (phase >= 13e-9), -0.2, 0.0)
    # S1 and S2 back on at 29 ns
    on1 = (phase >= 4e-9) & (phase < 11e-9)
    table["v(xdut.g1)"] = np.where(on1, 0.0, 3.3)
    table["v(xdut.g2)"] = np.where(on1, 3.3, 0.0)
    result = figures.stage(table, 50e-9, 450e-9, 0.6, 5e-3)
    assert result["dead_min_ns"] == pytest.approx(1.9, abs=0.02)


def test_main_stage_fails_when_the_ic_was_dropped(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["stage", "stage.txt", "--start", "50e-9", "--stop", "450e-9", "--level", "0.6",
                 "--load", "5e-3", "--vstart-from", "ic_vout"]
    for vstart, code in ((1.2, 0), (0.0, 1)):
        table = stage_table(vstart=vstart)
        names = list(table)
        rows = np.column_stack([table[name] for name in names])
        np.savetxt(tmp_path / "stage.txt", rows, header=" ".join(names), comments="")
        assert figures.main(arguments) == code
    assert "not at the 1.2000 V" in capsys.readouterr().err
    # a table without the .ic column fails too
    del table["ic_vout"]
    names = list(table)
    np.savetxt(tmp_path / "stage.txt", np.column_stack([table[n] for n in names]),
               header=" ".join(names), comments="")
    assert figures.main(arguments) == 1


def noload_table(pulses=(0.1e-6,)):
    """Idle current 40 uA with a clock-period square wave, one refresh of 100 pC
    that lifts vout by 40 mV, and a droop of 0.5 mV/us."""
    time = np.arange(0, 3e-6, 0.5e-9)
    vout = 1.19 - 500.0 * time
    current = np.where(((time - 5e-9) % 25e-9) < 12.5e-9, 50e-6, 30e-6)
    gck = np.zeros_like(time)
    for start in pulses:
        vout += np.clip((time - start) / 25e-9, 0, 1) * 0.04
        current += np.where((time >= start) & (time < start + 20e-9), 5e-3, 0.0)
        gck += np.where((time >= start) & (time < start + 12.5e-9), 1.2, 0.0)
    return {"time": time, "v(vout)": vout, "v(xdut.gck)": gck,
            "i(vvin)": -0.75 * current, "i(vvcore)": -0.25 * current}


def test_noload_idle_plus_refresh_rate():
    result = figures.noload(noload_table(), 0.6)
    # 40 uA idle, plus 100 pC every 40 mV / 0.5 mV/us = 80 us
    assert result["refresh_period_us"] == pytest.approx(80.0, rel=0.01)
    assert result["current_ua"] == pytest.approx(41.25, abs=0.05)
    assert result["current_other_window_ua"] == pytest.approx(41.25, abs=0.05)
    # 100 pC of refresh plus 40 uA over the 250 ns window around it
    assert result["refresh_charge_pc"] == pytest.approx(110.0, rel=0.01)


def test_noload_needs_exactly_one_refresh():
    with pytest.raises(MeasureError):
        figures.noload(noload_table(pulses=()), 0.6)
    with pytest.raises(MeasureError):
        figures.noload(noload_table(pulses=(0.1e-6, 2.0e-6)), 0.6)


def test_undershoot_both_orders():
    time = np.linspace(0, 3e-6, 30001)
    gck = np.where((time % 0.5e-6) < 12.5e-9, 1.2, 0.0)
    vout = 1.2 + 0.0 * time
    vout[(time > 2.2e-6) & (time < 2.3e-6)] = 1.13
    vout[(time > 2.5e-6) & (time < 2.6e-6)] = 1.15
    table = {"time": time, "v(vout)": vout, "v(xdut.gck)": gck}
    assert figures.undershoot(table, 2e-6, 0.6)["undershoot_mv"] == pytest.approx(70.0, abs=0.5)
    vout2 = vout.copy()
    vout2[(time > 2.2e-6) & (time < 2.3e-6)] = 1.15
    vout2[(time > 2.5e-6) & (time < 2.6e-6)] = 1.13
    table["v(vout)"] = vout2
    assert figures.undershoot(table, 2e-6, 0.6)["undershoot_mv"] == pytest.approx(70.0, abs=0.5)


def test_noload_refuses_a_start_from_far_below():
    table = noload_table()
    table["v(vout)"] = table["v(vout)"] - 0.5
    with pytest.raises(MeasureError):
        figures.noload(table, 0.6)


def droop_table(capacitance=9.2e-9, load=1e-3, gap=400e-9):
    """One pulse a gap: vout jumps 30 mV in 5 ns, then droops at load / capacitance."""
    time = np.linspace(0, 4 * gap, 40001)
    phase = time % gap
    slope = load / capacitance
    vout = np.where(phase < 5e-9, 1.18 + 0.03 * phase / 5e-9, 1.21 - slope * (phase - 5e-9))
    gck = np.where(phase < 12.5e-9, 1.2, 0.0)
    return {"time": time, "v(vout)": vout, "v(xdut.gck)": gck}


def test_output_capacitance_known_droop():
    result = figures.output_capacitance(droop_table(), 0.0, 1.6e-6, 0.6, 1e-3)
    assert result["cvout_nf"] == pytest.approx(9.2, rel=1e-3)
    half = figures.output_capacitance(droop_table(capacitance=4.6e-9), 0.0, 1.6e-6, 0.6, 1e-3)
    assert half["cvout_nf"] == pytest.approx(4.6, rel=1e-3)


def test_output_capacitance_refuses_a_rising_gap():
    table = droop_table()
    table["v(vout)"] = 2.4 - table["v(vout)"]
    with pytest.raises(MeasureError):
        figures.output_capacitance(table, 0.0, 1.6e-6, 0.6, 1e-3)


def test_output_capacitance_needs_a_gap():
    # a pulse every 25 ns leaves no gap to fit
    table = droop_table(gap=25e-9)
    with pytest.raises(MeasureError):
        figures.output_capacitance(table, 0.0, 1e-7, 0.6, 1e-3)
    with pytest.raises(MeasureError):
        figures.output_capacitance(droop_table(), 0.0, 1.6e-6, 0.6, 0.0)


def test_recovery_known_dip():
    time = np.linspace(0, 5e-6, 50001)
    vout = np.full_like(time, 1.2)
    # falls to 0.7 V while en is low, back at 1.2 V from 2.5 us
    dip = (time >= 1e-6) & (time < 2.5e-6)
    vout[dip] = 0.7
    result = figures.recovery({"time": time, "v(vout)": vout}, 2e-6)
    # the running mean is 1.176 V when 0.5 us x 1.176 = 1.2 (t - 2.5 us) + 0.7 (3 us - t), t = 2.976 us
    assert result["recovery_us"] == pytest.approx(0.976, abs=0.002)
    assert result["dip_v"] == pytest.approx(0.7)


def test_recovery_fails_when_trapped():
    time = np.linspace(0, 5e-6, 5001)
    vout = np.where(time < 1e-6, 1.2, 0.73)
    with pytest.raises(MeasureError):
        figures.recovery({"time": time, "v(vout)": vout}, 2e-6)


def test_recovery_needs_time_after_resume():
    time = np.linspace(0, 2.2e-6, 2201)
    with pytest.raises(MeasureError):
        figures.recovery({"time": time, "v(vout)": np.full_like(time, 1.2)}, 2e-6)


def test_check_start_holds_the_initial_condition():
    table = droop_table()
    figures.check_start(table, 1.18)
    with pytest.raises(MeasureError):
        figures.check_start(table, 1.19 + 0.03)
    empty = {"time": table["time"], "v(vout)": np.zeros_like(table["time"])}
    with pytest.raises(MeasureError):
        figures.check_start(empty, 1.19)
    with pytest.raises(MeasureError):
        figures.check_start({"time": table["time"]}, 1.19)


def test_s3_early_driver_is_the_product_driver():
    # the variant's copy may differ from cells/gate_driver.sp only in its name, its
    # extra pin and the h3b inputs of the two S3 NORs
    root = Path(__file__).resolve().parents[1]
    product = (root / "cells" / "gate_driver.sp").read_text()
    deck = (root / "benches" / "stage_s3_early.sp").read_text()
    begin = deck.index(".subckt gate_driver_s3_early")
    copy = deck[begin:deck.index(".ends gate_driver_s3_early", begin)].splitlines()
    original = product[:product.index(".ends gate_driver")].splitlines()
    assert len(copy) == len(original)
    moved = 0
    for mine, theirs in zip(copy[1:], original[1:]):
        if mine != theirs:
            assert mine.split()[0] in ("xa3n1", "xa3p1", "xa5n1", "xa5p1")
            assert mine.replace(" h3b ", " h2b ", 1) == theirs
            moved += 1
    assert moved == 4
    assert copy[0].replace(" h3b", "", 1).replace("gate_driver_s3_early", "gate_driver") == original[0]
