import math

import pytest

from halfrail import fit
from halfrail.decks import BenchError

LOG = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 7948
iout                =  1.423877e-02 from=  1.500000e-07 to=  3.500000e-07
vrefv               =  6.000000e-01 from=  5.000000e-07 to=  1.001000e-06
period_s = 2.500000000e-08
iout_a = 1.423877200e-02
ivin_a = -8.063525000e-03
hysteresis_mv = 3.987
Note: Simulation executed from .control section
"""

NETLIST = """\
.subckt level_shifter in inb out outb vin vss
xcfly a b cap_cmim w=73u l=73u m=4
.ends level_shifter
.subckt power_stage vin vout vss g1 g2 g3 g3s g4
xs1 ct g1 vin vin sg13_hv_pmos w=660u l=0.4u ng=66
xcfly ct cb cap_cmim w=73u l=73u m=25
xcout_mim cout vss cap_cmim w=23u l=23u m=3700
xcout_mos vss cout vss vss sg13_hv_nmos w=44u l=10u ng=2 m=3700
.ends power_stage
"""


# PARSING

def test_figures_read_print_echo_and_meas_lines():
    values = fit.figures(LOG, ["period_s", "iout_a", "ivin_a", "hysteresis_mv", "vrefv"])
    assert values == {"period_s": 25e-9, "iout_a": 1.423877200e-02, "ivin_a": -8.063525e-03,
                      "hysteresis_mv": 3.987, "vrefv": 0.6}


def test_figures_ignore_lines_not_asked_for():
    assert fit.figures(LOG, ["ivin_a"]) == {"ivin_a": -8.063525e-03}


@pytest.mark.parametrize("line", ["iout_a = abc", "iout_a = 1.2.3", "iout_a = nan", "iout_a = inf",
                                  "iout_a =", "iout_a = 1e-3 A", "iout_a = 1e-3 from= 1e-7"])
def test_figures_refuse_a_garbled_value(line):
    with pytest.raises(BenchError):
        fit.figures(f"{line}\nperiod_s = 25e-9\n", ["iout_a", "period_s"])


def test_figures_refuse_a_missing_name():
    with pytest.raises(BenchError, match="ivcore_a"):
        fit.figures(LOG, ["iout_a", "ivcore_a"])


def test_figures_refuse_a_name_printed_twice():
    with pytest.raises(BenchError):
        fit.figures("iout_a = 1e-3\niout_a = 2e-3\n", ["iout_a"])


def test_multiplier_reads_the_instance_in_its_subcircuit():
    assert fit.multiplier(NETLIST, "power_stage", "xcfly") == 25
    assert fit.multiplier(NETLIST, "level_shifter", "xcfly") == 4
    assert fit.multiplier(NETLIST, "power_stage", "xcout_mos") == 3700


def test_multiplier_refuses_a_missing_m():
    with pytest.raises(BenchError):
        fit.multiplier(NETLIST, "power_stage", "xs1")
    with pytest.raises(BenchError):
        fit.multiplier(NETLIST, "power_stage", "xcin_mos")
    with pytest.raises(BenchError):
        fit.multiplier(NETLIST.replace("m=25", "m=2.5"), "power_stage", "xcfly")


def test_units_multiplier_needs_one_count_per_unit():
    assert fit.units_multiplier(NETLIST, fit.OUTPUT_INSTANCES) == 3700
    with pytest.raises(BenchError):
        fit.units_multiplier(NETLIST.replace("ng=2 m=3700", "ng=2 m=1850"), fit.OUTPUT_INSTANCES)


# ARITHMETIC

def test_stage_parameters_known_answer():
    # 10 mA out, 20 pC of vin charge and 0.375 pC of core charge beyond the ideal a pulse
    period = 25e-9
    result = fit.stage_parameters(vin=3.3, vout=1.2, period=period, iout=10e-3,
                                  ivin=-(5e-3 + 20e-12 / period), ivcore=-20e-6, ivcore_quiet=-5e-6,
                                  latency=2.5e-9, latency_fall=4.5e-9)
    assert result["rout"] == pytest.approx(45.0, rel=1e-9)
    assert result["qvin"] == pytest.approx(20e-12, rel=1e-9)
    assert result["qvcore"] == pytest.approx(0.375e-12, rel=1e-9)
    assert result["latency"] == 2.5e-9
    assert result["latency_fall"] == 4.5e-9


def test_stage_parameters_catch_a_wrong_share_of_the_input_charge():
    # had the whole of iout T been taken as the phase-1 charge, qvin would be negative
    period = 25e-9
    result = fit.stage_parameters(3.3, 1.2, period, 10e-3, -6e-3, -20e-6, -5e-6, 2.5e-9, 4.5e-9)
    assert result["qvin"] == pytest.approx(6e-3 * period - 5e-3 * period, rel=1e-9)
    assert result["qvin"] > 0


def test_stage_parameters_refuse_currents_of_the_wrong_sign():
    with pytest.raises(BenchError):
        fit.stage_parameters(3.3, 1.2, 25e-9, -10e-3, -6e-3, -20e-6, -5e-6, 2.5e-9, 4.5e-9)
    with pytest.raises(BenchError):
        fit.stage_parameters(3.3, 1.2, 25e-9, 10e-3, 6e-3, -20e-6, -5e-6, 2.5e-9, 4.5e-9)
    with pytest.raises(BenchError):
        fit.stage_parameters(3.3, 1.2, 25e-9, 10e-3, -6e-3, 20e-6, -5e-6, 2.5e-9, 4.5e-9)


def test_stage_parameters_refuse_an_output_outside_the_stage_range():
    with pytest.raises(BenchError):
        fit.stage_parameters(3.3, 0.0, 25e-9, 10e-3, -6e-3, -20e-6, -5e-6, 2.5e-9, 4.5e-9)
    with pytest.raises(BenchError):
        fit.stage_parameters(3.3, 1.7, 25e-9, 10e-3, -6e-3, -20e-6, -5e-6, 2.5e-9, 4.5e-9)


def test_comparator_parameters_known_answer():
    result = fit.comparator_parameters(0.603, 0.599, 0.6, hysteresis_mv=4.0, offset_mv=1.0, delay_ns=4.7,
                                       delay_1mv_ns=4.7)
    assert result["offset"] == pytest.approx(1e-3, abs=1e-12)
    assert result["hysteresis"] == pytest.approx(4e-3, abs=1e-12)
    # equal delays at 1 and 5 mV leave no lag
    assert result["delay"] == pytest.approx(4.7e-9)
    assert result["lag"] == 0.0


def test_comparator_parameters_keep_the_sign_of_the_offset():
    result = fit.comparator_parameters(0.601, 0.597, 0.6, 4.0, -1.0, 4.7, 6.0)
    assert result["offset"] == pytest.approx(-1e-3, abs=1e-12)


def test_comparator_parameters_refuse_swapped_or_disagreeing_trips():
    with pytest.raises(BenchError):
        fit.comparator_parameters(0.599, 0.603, 0.6, -4.0, 1.0, 4.7, 6.0)
    with pytest.raises(BenchError):
        fit.comparator_parameters(0.603, 0.599, 0.6, 4.0, 2.0, 4.7, 6.0)
    with pytest.raises(BenchError):
        fit.comparator_parameters(0.603, 0.599, 0.6, 8.0, 1.0, 4.7, 6.0)


def divider_values(ratios, current=5e-6):
    values = {}
    for code, ratio in enumerate(ratios):
        values[f"vout_{code}"] = 1.2
        values[f"fb_{code}"] = 1.2 * ratio
        values[f"isupply_{code}"] = -current
    return values


def test_divider_parameters_known_answer():
    ratios = [0.6 / (1.155 + 0.006 * code) for code in range(16)]
    result = fit.divider_parameters(divider_values(ratios), code=8)
    assert result["ratio"] == pytest.approx(0.6 / 1.203, rel=1e-12)
    assert result["ratios"] == pytest.approx(ratios, rel=1e-12)
    assert result["rdiv"] == pytest.approx(240e3, rel=1e-9)
    assert fit.divider_parameters(divider_values(ratios), code=0)["ratio"] == pytest.approx(ratios[0])


def test_divider_parameters_refuse_bad_input():
    ratios = [0.6 / (1.155 + 0.006 * code) for code in range(16)]
    with pytest.raises(BenchError):
        fit.divider_parameters(divider_values(ratios[::-1]), code=8)
    with pytest.raises(BenchError):
        fit.divider_parameters(divider_values(ratios, current=-5e-6), code=8)
    with pytest.raises(BenchError):
        fit.divider_parameters(divider_values(ratios), code=16)
    values = divider_values(ratios)
    del values["fb_3"]
    with pytest.raises(BenchError, match="fb_3"):
        fit.divider_parameters(values, code=8)


# COMMAND

def test_unknown_block_is_refused(tmp_path):
    with pytest.raises(BenchError):
        fit.block_parameters({}, tmp_path, blocks=("stage", "pll"))


def test_main_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main([]) == 2
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("latency", [-1e-9, 0.0, 12.5e-9])
def test_stage_parameters_refuse_a_latency_outside_half_a_period(latency):
    with pytest.raises(BenchError):
        fit.stage_parameters(3.3, 1.2, 25e-9, 10e-3, -6e-3, -20e-6, -5e-6, latency, 4.5e-9)
    with pytest.raises(BenchError):
        fit.stage_parameters(3.3, 1.2, 25e-9, 10e-3, -6e-3, -20e-6, -5e-6, 2.5e-9, latency)


# COMPARATOR LAG
# hysteresis 4 mV: ln(1 + 4 / 2) = ln 3 at 1 mV and ln(1 + 4 / 10) = ln 1.4 at 5 mV
NEAR, FAR = math.log(3.0), math.log(1.4)


def test_comparator_lag_and_delay_give_back_both_delays():
    lag, fixed = 3e-9, 2e-9
    d5, d1 = fixed + lag * FAR, fixed + lag * NEAR
    result = fit.comparator_parameters(0.603, 0.599, 0.6, 4.0, 1.0, 1e9 * d5, 1e9 * d1)
    assert result["lag"] == pytest.approx(lag, rel=1e-6)
    assert result["delay"] == pytest.approx(fixed, rel=1e-6)
    assert result["delay_5mv"] == pytest.approx(d5)
    assert result["delay_1mv"] == pytest.approx(d1)


def test_comparator_lag_cut_where_the_delay_would_go_negative():
    # 1 ns at 5 mV and 20 ns at 1 mV would need a negative fixed delay
    result = fit.comparator_parameters(0.603, 0.599, 0.6, 4.0, 1.0, 1.0, 20.0)
    assert result["delay"] == pytest.approx(0.0, abs=1e-18)
    assert result["lag"] == pytest.approx(1e-9 / FAR)


def test_comparator_delay_falling_with_less_overdrive_gives_no_lag():
    result = fit.comparator_parameters(0.603, 0.599, 0.6, 4.0, 1.0, 5.0, 4.0)
    assert result["lag"] == 0.0
    assert result["delay"] == pytest.approx(5e-9)


@pytest.mark.parametrize("d5, d1", [(0.0, 5.0), (5.0, 0.0), (-1.0, 5.0)])
def test_comparator_refuses_a_delay_that_is_not_positive(d5, d1):
    with pytest.raises(BenchError):
        fit.comparator_parameters(0.603, 0.599, 0.6, 4.0, 1.0, d5, d1)


@pytest.mark.parametrize("setup, gck_delay", [(-1.1e-9, 1e-9), (12.5e-9, 1e-9), (0.5e-9, 0.0), (0.5e-9, 13e-9)])
def test_gate_refuses_a_setup_or_delay_outside_half_a_period(setup, gck_delay):
    with pytest.raises(BenchError):
        fit.gate_parameters(setup, gck_delay)


def test_gate_samples_pass_ahead_of_gck_by_setup_and_delay():
    result = fit.gate_parameters(0.5e-9, 1.2e-9)
    assert result["setup"] == pytest.approx(1.7e-9)
    assert result["gate_setup"] == 0.5e-9 and result["gck_delay"] == 1.2e-9
