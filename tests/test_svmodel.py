import shutil
import subprocess
from pathlib import Path

import pytest

from halfrail import figures, modelbench, svmodel, waves
from halfrail.svmodel import ModelError

# schematic values at tt, 3.3 V
TYPICAL = {
    "vin": 3.3, "vcore": 1.2, "cfly": 2.0e-10, "cout": 9.9e-9, "rout": 36.0,
    "qvin": 40e-12, "qvcore": 1.5e-12, "iqvin": 2e-6, "iqvcore": 50e-6,
    "offset": 0.0, "hysteresis": 4e-3, "delay": 4.7e-9, "ratio": 0.5, "rdiv": 240e3,
    "vstart": 1.2, "ten": 0.0, "tstop": 2e-6,
}
LEVEL = 0.6
TARGET = 0.6 / 0.5


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("svmodel")
    svmodel.compile_model(str(path))
    return str(path)


def run(folder, name, schedule=((0.0, 1e-3),), **changes):
    return svmodel.simulate(folder, {**TYPICAL, **changes}, list(schedule), name)


@pytest.fixture(scope="module")
def regulated(folder):
    """Closed loop at 1 mA with the comparator offset at -5, 0 and +5 mV."""
    return {offset: figures.regulation(run(folder, f"offset_{index}", offset=offset),
                                       0.5e-6, 2e-6, LEVEL)
            for index, offset in enumerate((-5e-3, 0.0, 5e-3))}


# EVERY CYCLE PASSED
# vref over fb holds pass high. The quiescent currents and pulse charges are
# raised so that a factor of 2 in any one of them moves the efficiency by more
# than the tolerance.
LOAD = 5e-3
CHARGES = {"iqvin": 0.5e-3, "iqvcore": 1e-3, "qvin": 40e-12, "qvcore": 20e-12}
PASSED = {"vref": 1.0, **CHARGES}
PASSED_VOUT = (3.3 / 2 - 36.0 * LOAD) / (1 + 36.0 / 240e3)   # 1.46978 V


@pytest.fixture(scope="module")
def every_cycle(folder):
    return run(folder, "passed", schedule=((0.0, LOAD),), vstart=PASSED_VOUT, tstop=1.5e-6,
               **PASSED)


def test_header_matches_the_loop_bench(folder, every_cycle):
    with open(f"{folder}/passed.txt") as handle:
        assert handle.readline().split() == [
            "time", "v(vout)", "v(vin)", "v(vcore)", "v(xdut.gck)", "i(vvin)", "i(vvcore)",
            "v(fb)", "v(pass)"]
    assert every_cycle["time"][1] == pytest.approx(100e-12)
    assert every_cycle["v(xdut.gck)"].max() == pytest.approx(1.2)


def test_every_cycle_passed_sits_at_half_vin_less_rout_drop(every_cycle):
    result = figures.regulation(every_cycle, 0.5e-6, 1.5e-6, LEVEL)
    assert result["vout_v"] == pytest.approx(PASSED_VOUT, abs=2e-3)


def test_efficiency_from_known_charges(every_cycle):
    # phase 1 carries half of what vout draws, load and divider together
    vout = PASSED_VOUT
    rate = 40e6
    stage = (LOAD + vout / 240e3) / 2
    power_in = (3.3 * (PASSED["iqvin"] + stage + PASSED["qvin"] * rate)
                + 1.2 * (PASSED["iqvcore"] + PASSED["qvcore"] * rate))
    expected = 100 * vout * LOAD / power_in                          # 42.4 %
    result = figures.efficiency(every_cycle, 0.5e-6, 1.5e-6, LEVEL, LOAD)
    assert result["efficiency_pct"] == pytest.approx(expected, rel=0.02)


# CLOSED LOOP
def test_regulated_efficiency_from_counted_pulses(folder):
    table = run(folder, "regulated_5ma", schedule=((0.0, LOAD),), **CHARGES)
    time = table["time"]
    edges = [edge for edge in waves.rising_edges(time, table["v(xdut.gck)"], LEVEL)
             if 0.5e-6 <= edge <= 2e-6]
    rate = (len(edges) - 1) / (edges[-1] - edges[0])
    assert 0.2 * 40e6 < rate < 0.9 * 40e6
    vout = waves.mean(time, table["v(vout)"], edges[0], edges[-1])
    stage = (LOAD + vout / 240e3) / 2
    power_in = (3.3 * (CHARGES["iqvin"] + stage + CHARGES["qvin"] * rate)
                + 1.2 * (CHARGES["iqvcore"] + CHARGES["qvcore"] * rate))
    result = figures.efficiency(table, 0.5e-6, 2e-6, LEVEL, LOAD)
    assert result["efficiency_pct"] == pytest.approx(100 * vout * LOAD / power_in, rel=0.02)


def test_regulated_mean_within_hysteresis_and_ripple(regulated):
    result = regulated[0.0]
    bound = 4e-3 / 2 / 0.5 + result["ripple_mv"] / 1e3
    assert abs(result["vout_v"] - TARGET) <= bound
    assert 10 < result["ripple_mv"] < 100


def test_positive_offset_raises_the_mean(regulated):
    shift = regulated[5e-3]["vout_v"] - regulated[0.0]["vout_v"]
    assert shift == pytest.approx(5e-3 / 0.5, rel=0.3)


def test_negative_offset_lowers_the_mean(regulated):
    shift = regulated[-5e-3]["vout_v"] - regulated[0.0]["vout_v"]
    assert shift == pytest.approx(-5e-3 / 0.5, rel=0.3)


def test_default_step_agrees_with_a_finer_one(folder, regulated):
    fine = figures.regulation(run(folder, "fine", step=10e-12), 0.5e-6, 2e-6, LEVEL)
    assert svmodel.OPTIONAL["step"] == 20e-12
    assert regulated[0.0]["vout_v"] == pytest.approx(fine["vout_v"], abs=0.5e-3)
    assert regulated[0.0]["ripple_mv"] == pytest.approx(fine["ripple_mv"], rel=0.03)


def test_startup_from_zero(folder):
    table = run(folder, "startup", schedule=((0.0, 5e-3),), vstart=0.0, ten=100e-9, tstop=2.5e-6)
    time = table["time"]
    assert table["v(xdut.gck)"][time < 100e-9].max() == 0.0
    result = figures.startup(table, 100e-9)
    # 1.2 V on 10.1 nF at no more than (1.65 V - 0) / 36 ohm takes at least 0.2 us
    assert 0.2 < result["startup_us"] < 5.0
    assert 1.2 < result["startup_peak_v"] < 1.3


# BAD INPUTS
def test_missing_parameter_fails(folder):
    params = dict(TYPICAL)
    del params["rout"]
    with pytest.raises(ModelError, match="rout"):
        svmodel.simulate(folder, params, [(0.0, 1e-3)], "missing")


def test_model_refuses_missing_plusarg(folder):
    command = ["vvp", "-n", f"{folder}/halfrail.vvp"] + [
        f"+{name}={value!r}" for name, value in TYPICAL.items() if name != "delay"]
    result = subprocess.run(command + [f"+out={folder}/none.txt", f"+schedule={folder}/none"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing +delay" in result.stdout + result.stderr


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.2", True])
def test_non_finite_parameter_fails(folder, value):
    with pytest.raises(ModelError):
        run(folder, "nonfinite", vstart=value)


def test_unknown_parameter_fails(folder):
    with pytest.raises(ModelError, match="rdivider"):
        run(folder, "unknown", rdivider=240e3)


@pytest.mark.parametrize("text, reason", [
    ("0 1e-3\n1e-6 5mA\n", "'5mA' is not a number"),
    ("0 1e-3 2e-3\n", "expected 'time_s load_a'"),
    ("0,1e-3\n", "expected 'time_s load_a'"),
    ("1e-9 1e-3\n", "first load must be at time 0"),
    ("0 1e-3\n1e-6 5e-3\n0.5e-6 1e-3\n", "does not follow"),
    ("0 -1e-3\n", "negative"),
    ("# nothing\n\n", "holds no load"),
    ("0 nan\n", "'nan' is not a number"),
])
def test_garbled_schedule_fails(folder, text, reason):
    with pytest.raises(ModelError, match=reason):
        svmodel.simulate(folder, TYPICAL, text, "garbled")


def test_schedule_comments_and_blank_lines_are_read(folder):
    text = "# light load\n0 1e-3\n\n  2e-7 2e-3   # heavier\n"
    table = svmodel.simulate(folder, {**TYPICAL, "tstop": 3e-7}, text, "comments")
    assert table["time"][-1] == pytest.approx(3e-7)


@pytest.mark.parametrize("rout", [31.25, 30.0])
def test_rout_at_or_under_the_floor_fails(folder, rout):
    # T / (4 Cfly) = 31.25 ohm is the least output resistance of the stage
    with pytest.raises(ModelError, match="rout"):
        run(folder, "floor", rout=rout)


def test_uncompiled_folder_fails(tmp_path):
    with pytest.raises(ModelError):
        svmodel.simulate(str(tmp_path), TYPICAL, [(0.0, 1e-3)], "nothing")


def test_garbled_table_fails(folder, every_cycle):
    path = f"{folder}/garbled.txt"
    with open(f"{folder}/passed.txt") as source, open(path, "w") as target:
        lines = source.readlines()
        target.writelines(lines[:50] + ["1.0e-9 garbled\n"] + lines[50:])
    with pytest.raises(waves.MeasureError):
        waves.read_table(path)


# PLANTED X
# tests/faults/model_pass_reset_dropped.patch leaves pass out of the model's
# power-up state, so it is X from reset on.
ROOT = Path(__file__).resolve().parent.parent
X_PATCH = ROOT / "tests" / "faults" / "model_pass_reset_dropped.patch"


@pytest.fixture(scope="module")
def patched_model(tmp_path_factory):
    copy = tmp_path_factory.mktemp("patched")
    shutil.copytree(ROOT / "model", copy / "model")
    with open(X_PATCH) as patch:
        result = subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=patch, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "model"


def test_x_patch_is_marked_as_a_test_bug():
    assert X_PATCH.read_text().startswith("Deliberate test bug")


def test_testbench_fails_on_planted_x(patched_model):
    image = patched_model / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_halfrail",
                    str(patched_model / "halfrail.sv"), str(patched_model / "tb_halfrail.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode != 0
    flagged = [line for line in result.stdout.splitlines() if line.strip().startswith("steps with X")]
    assert len(flagged) == 3 and all(line.endswith("FAIL") for line in flagged)


def test_table_writer_stops_on_planted_x(patched_model, tmp_path):
    svmodel.compile_model(str(tmp_path), patched_model / "halfrail.sv")
    with pytest.raises(ModelError, match="X on gck or pass"):
        svmodel.simulate(str(tmp_path), TYPICAL, [(0.0, 1e-3)], "unknown")


# PHASES OF UNEQUAL LENGTH
# Phase 1 from 2.5 ns after gck rises to 5 ns after it falls leaves 14.9 ns
# against 10.1 ns. The phase resistance is solved for those times, so the
# output with every cycle passed must still sit at vin/2 - Rout I.
def test_unequal_phases_keep_the_output_resistance(folder):
    table = run(folder, "unequal", schedule=((0.0, LOAD),), vstart=PASSED_VOUT, tstop=1.5e-6,
                latency=2.5e-9, latency_fall=5e-9, **PASSED)
    result = figures.regulation(table, 0.5e-6, 1.5e-6, LEVEL)
    assert result["vout_v"] == pytest.approx(PASSED_VOUT, abs=2e-3)


@pytest.mark.parametrize("changes", [{"latency": 3e-9, "latency_fall": 0.0, "high": 3e-9},
                                     {"latency_fall": 13e-9}, {"setup": 13e-9}, {"lag": -1e-9}])
def test_phase_and_comparator_times_out_of_range_fail(folder, changes):
    with pytest.raises(ModelError):
        run(folder, "times", **changes)


# COMPARATOR LAG AND GATE SETUP
# A lag and a setup hold pass up for longer after the output crosses the upper
# trip, so at 5 mA a burst takes two cycles where it took one.
def pulses_a_burst(table):
    edges = [edge for edge in waves.rising_edges(table["time"], table["v(xdut.gck)"], LEVEL)
             if 0.5e-6 <= edge <= 2e-6]
    return len(edges) / len(figures.refresh_starts(edges, 1.5 * 25e-9))


def test_lag_and_setup_lengthen_the_bursts(folder):
    plain = run(folder, "plain_5ma", schedule=((0.0, LOAD),))
    slow = run(folder, "slow_5ma", schedule=((0.0, LOAD),), delay=2e-9, lag=7e-9, setup=1.5e-9,
               latency=2.5e-9, latency_fall=3.5e-9)
    assert pulses_a_burst(plain) < 1.4
    assert pulses_a_burst(slow) > 1.8
    assert figures.regulation(slow, 0.5e-6, 2e-6, LEVEL)["ripple_mv"] > \
        1.2 * figures.regulation(plain, 0.5e-6, 2e-6, LEVEL)["ripple_mv"]


# AGREEMENT FIGURES
@pytest.mark.parametrize("model, loop", [((1.210, 30.0), (1.205, 40.0)), ((1.205, 50.0), (1.210, 40.0))])
def test_agreement_gives_magnitudes_in_either_order(model, loop):
    error_mv, ripple_pct = modelbench.agreement({"vout_v": model[0], "ripple_mv": model[1]},
                                                {"vout_v": loop[0], "ripple_mv": loop[1]})
    assert error_mv == pytest.approx(5.0)
    assert ripple_pct == pytest.approx(25.0)


@pytest.mark.parametrize("ripple", [0.0, -10.0, float("nan")])
def test_agreement_refuses_a_transistor_ripple_that_is_not_positive(ripple):
    with pytest.raises(waves.MeasureError):
        modelbench.agreement({"vout_v": 1.2, "ripple_mv": 30.0}, {"vout_v": 1.2, "ripple_mv": ripple})
