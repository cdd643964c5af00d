"""Model bench: the loop model fitted from block runs at the corner, against one transistor loop.

Run by signoff once for each corner. The blocks are simulated here through
the signoff header and netlist, so the fit and the loop share one corner.
"""

import os
import sys
from pathlib import Path

from halfrail import figures, fit, svmodel, trim
from halfrail.decks import BenchError, deck, model_lines, simulate
from halfrail.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
GCK_LEVEL = 0.5
VREF = 0.6

# COMPARISON POINTS
# as the loop bench: code 8, started parked just under the set point
LOOP_LOAD_A = 1e-3
LOOP_STOP_S = 2.0e-6
LOOP_WINDOW = (0.4e-6, LOOP_STOP_S)
HEAVY_LOAD_A = 5e-3
HEAVY_STOP_S = 0.9e-6
HEAVY_WINDOW = (0.2e-6, HEAVY_STOP_S)
VSTART = 1.19

# LOAD SWEEP
# efficiency, mean and ripple against load at 3.3 V, for the datasheet, with
# the stage fitted again at 3.3 V. The idle vin current (1 to 4 uA) stays at
# the corner's supply, to save a converter run a corner.
SWEEP_VIN = 3.3
SWEEP_BLOCKS = ("stage",)
SWEEP_LOADS = (0.1e-3, 0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3)
SETTLE_S = 1.0e-6
LEAST_WINDOW_S = 1.0e-6
WINDOW_PULSES = 6


def corner_conditions(environment):
    return {"temp": float(environment["SIGNOFF_TEMP"]), "vdd": float(environment["SIGNOFF_VDD"]),
            "vcore": float(environment["SIGNOFF_VCORE"])}


PERIOD_S = 25e-9
SETTLED = 1.001

# block figures that the model takes as they are fitted
FITTED = ("cfly", "cout", "rout", "qvin", "qvcore", "iqvin", "iqvcore", "offset", "hysteresis", "delay", "lag",
          "latency", "latency_fall", "setup", "rdiv")


def flying_capacitance(cfly, rout, period=PERIOD_S):
    """Cfly for the model: the unit deck's, or the least that the measured rout allows.

    The model's stage cannot go under Rout = T / (4 Cfly). Where the switches
    settle fully in each phase (ff_cold) the stage run reads up to about 1 %
    under that floor, because the switch gates couple charge into the
    output, so the model then takes Cfly = T / (4 Rout) with the phases
    settled to 0.1 %.
    """
    least = SETTLED * period / (4 * rout)
    return max(cfly, least)


def model_inputs(fitted, vin, vcore, code):
    """Model parameters at one input and code from the fitted block figures."""
    params = {name: fitted[name] for name in FITTED}
    params.update({"vin": vin, "vcore": vcore, "vref": VREF, "ratio": fitted["ratios"][code],
                   "cfly": flying_capacitance(fitted["cfly"], fitted["rout"])})
    return params


def steady_window(params, load):
    """Settling time and a window that holds several pulse periods at this load."""
    # one pulse from the parked state moves about Cfly (vin - 2 vout) into the output
    charge = params["cfly"] * max(params["vin"] - 2 * trim.TARGET_V, 0.2)
    window = max(LEAST_WINDOW_S, WINDOW_PULSES * charge / load)
    return SETTLE_S, SETTLE_S + window


def model_point(folder, params, load, name, start=None, stop=None, vstart=trim.TARGET_V - 0.01):
    """Mean, ripple and efficiency of the model held at one load."""
    if start is None:
        start, stop = steady_window(params, load)
    run = dict(params, vstart=vstart, ten=1e-9, tstop=stop)
    table = svmodel.simulate(folder, run, [(0.0, load)], name)
    result = figures.regulation(table, start, stop, GCK_LEVEL)
    # the model's Cout is known, so the energy it gains across the window counts as delivered
    result.update(figures.efficiency(table, start, stop, GCK_LEVEL, load, cout_f=params["cout"]))
    return result


def transistor_loop(environment, folder, corner, load, window, name):
    models = model_lines(environment["SIGNOFF_HEADER"])
    text = deck(ROOT / "benches" / "loop.sp", models, environment["SIGNOFF_NETLIST"], corner,
                {"iload": load, "tstop": window[1], "code": trim.CENTRE_CODE, "vstart": VSTART})
    table = simulate(name, text, folder, "loop.txt")
    figures.check_start(table, VSTART)
    return figures.regulation(table, *window, GCK_LEVEL)


def label(load):
    return f"{load * 1e3:g}ma".replace(".", "p")


def agreement(model, loop):
    """Mean difference in mV and ripple difference in percent of the transistor ripple, as magnitudes."""
    if not loop["ripple_mv"] > 0:
        raise MeasureError(f"transistor ripple {loop['ripple_mv']} mV")
    return (1e3 * abs(model["vout_v"] - loop["vout_v"]),
            100 * abs(model["ripple_mv"] - loop["ripple_mv"]) / loop["ripple_mv"])


def sweep_fit(environment, folder, corner, fitted):
    """The fitted figures with the blocks that vin moves fitted again at the sweep's vin."""
    if abs(corner["vdd"] - SWEEP_VIN) < 1e-9:
        return fitted
    moved = dict(environment, SIGNOFF_VDD=str(SWEEP_VIN))
    again = fit.block_parameters(moved, Path(folder) / "sweep_fit", blocks=SWEEP_BLOCKS)
    return dict(fitted, **again)


def run(environment, folder):
    corner = corner_conditions(environment)
    fitted = fit.block_parameters(environment, folder, code=trim.CENTRE_CODE)
    svmodel.compile_model(folder)
    out = {
        "vin_v": corner["vdd"],
        "rout_ohm": fitted["rout"],
        "cfly_pf": 1e12 * fitted["cfly"],
        "cfly_model_pf": 1e12 * flying_capacitance(fitted["cfly"], fitted["rout"]),
        "cout_nf": 1e9 * fitted["cout"],
        "qvin_pc": 1e12 * fitted["qvin"],
        "qvcore_pc": 1e12 * fitted["qvcore"],
        "iqvin_ua": 1e6 * fitted["iqvin"],
        "iqvcore_ua": 1e6 * fitted["iqvcore"],
        "offset_mv": 1e3 * fitted["offset"],
        "hysteresis_mv": 1e3 * fitted["hysteresis"],
        "delay_ns": 1e9 * fitted["delay"],
        "delay_5mv_ns": 1e9 * fitted["delay_5mv"],
        "delay_1mv_ns": 1e9 * fitted["delay_1mv"],
        "lag_ns": 1e9 * fitted["lag"],
        "setup_ns": 1e9 * fitted["setup"],
        "gate_setup_ns": 1e9 * fitted["gate_setup"],
        "gck_delay_ns": 1e9 * fitted["gck_delay"],
        "latency_ns": 1e9 * fitted["latency"],
        "latency_fall_ns": 1e9 * fitted["latency_fall"],
        "ratio": fitted["ratios"][trim.CENTRE_CODE],
    }

    # AGREEMENT
    # the model over the same windows as the transistor loop, from the same start
    params = model_inputs(fitted, corner["vdd"], corner["vcore"], trim.CENTRE_CODE)
    for load, window, suffix in ((LOOP_LOAD_A, LOOP_WINDOW, ""), (HEAVY_LOAD_A, HEAVY_WINDOW, "_5ma")):
        loop = transistor_loop(environment, folder, corner, load, window, f"loop{suffix}")
        model = model_point(folder, params, load, f"agreement{suffix}", *window, vstart=VSTART)
        out[f"loop_vout{suffix}_v"] = loop["vout_v"]
        out[f"loop_ripple{suffix}_mv"] = loop["ripple_mv"]
        out[f"model_vout{suffix}_v"] = model["vout_v"]
        out[f"model_ripple{suffix}_mv"] = model["ripple_mv"]
        out[f"vout_error{suffix}_mv"], out[f"ripple_error_{label(load)}_pct"] = agreement(model, loop)

    # LOAD SWEEPS
    # at 3.3 V for the efficiency, and at the corner's own supply, where the
    # transistor loops above and the regulation bench put their points
    swept = sweep_fit(environment, folder, corner, fitted)
    out["sweep_rout_ohm"] = swept["rout"]
    sweeps = ((model_inputs(swept, SWEEP_VIN, corner["vcore"], trim.CENTRE_CODE), ""),
              (params, "corner_"))
    points = {}
    for inputs, prefix in sweeps:
        for load in SWEEP_LOADS:
            # at 3.3 V the corner's sweep is the same run
            key = (tuple(sorted(inputs.items())), load)
            if key not in points:
                points[key] = model_point(folder, inputs, load, f"sweep_{prefix}{label(load)}")
            point = points[key]
            out[f"efficiency_{prefix}{label(load)}_pct"] = point["efficiency_pct"]
            out[f"vout_{prefix}{label(load)}_v"] = point["vout_v"]
            out[f"ripple_{prefix}{label(load)}_mv"] = point["ripple_mv"]
    return out


def main():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VCORE"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"error: not run by signoff, missing {', '.join(missing)}", file=sys.stderr)
        return 2
    try:
        result = run(os.environ, os.environ["SIGNOFF_DIR"])
    except (BenchError, MeasureError, svmodel.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
