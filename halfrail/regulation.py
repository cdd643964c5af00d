"""Regulation bench: trim at 25 C, 3.3 V, vcore 1.2 V and 1 mA, then hold the code at the corner.

Run by signoff once for each corner and mismatch sample. Every run of one
sample uses the same header and netlist, so it keeps one mismatch draw.
"""

import os
import sys
from pathlib import Path

from halfrail import figures, trim, waves
from halfrail.decks import ROOT, BenchError, deck, model_lines, simulate
from halfrail.waves import MeasureError

TRIM_CONDITIONS = {"temp": 25.0, "vdd": 3.3, "vcore": 1.2}
TRIM_LOAD_A = 1e-3
TRIM_STOP_S = 2.0e-6
TRIM_WINDOW = (0.4e-6, TRIM_STOP_S)
EFFICIENCY_VIN = 3.3
EFFICIENCY_LOAD_A = 5e-3
DROOP_LOAD_A = 0.5e-3
DIVIDER_A = 5e-6
GCK_LEVEL = 0.5

# SCHEDULE
# Times in s. Each load is held for its settling time and then a window of
# 2.5 pulse periods at ff_cold, where the pulses are largest (0.55 us apart at
# 1 mA, 1.05 us at 0.5 mA), so that it always holds two pulse edges. Windows
# scaled down by vin - 2 vout held a single burst at ss_hot, 0.5 mA, because
# there the pulses come in pairs 0.6 to 0.7 us apart
# (doc/notes/regulation-window-scaling.md), so every corner keeps these.
# Start-up (0.8 to 1.2 us) runs from the enable edge until the hand-over to
# the sink, and its running mean is followed on through the 5 mA window.
ENABLE_S = 0.2e-6
STARTUP_S = 2.0e-6
SETTLE_S = 0.25e-6
LOADS = ((5e-3, 0.5e-6), (2e-3, 0.7e-6), (1e-3, 1.4e-6), (0.5e-3, 2.7e-6))
VIN_SETTLE_S = 0.4e-6
EFFICIENCY_WINDOW_S = 0.5e-6
# the deck's parameter for the end of each load, in the order of LOADS
LOAD_ENDS = ("t2", "t1", "t05", "teff")


def worst(values, pick):
    """The worst of a list of (label, value) pairs by pick (min or max)."""
    if not values:
        raise BenchError("nothing to pick from")
    return pick(values, key=lambda item: item[1])


def schedule(startup, efficiency_run):
    """Deck parameters and measuring windows for one run of benches/regulation.sp."""
    params = {"ten": ENABLE_S if startup else 1e-9}
    time = ENABLE_S + STARTUP_S if startup else 0.1e-6
    params["tload"] = time
    windows = []
    for (load, window), end in zip(LOADS, LOAD_ENDS):
        start = time + SETTLE_S
        time = start + window
        windows.append((load, start, time))
        params[end] = time
    efficiency_window = None
    if efficiency_run:
        start = time + VIN_SETTLE_S
        efficiency_window = (start, start + EFFICIENCY_WINDOW_S)
        time = efficiency_window[1]
    params["tstop"] = time
    return params, windows, efficiency_window


def power_up_from_zero(text):
    """The start-up run's deck, powered up from zero with no operating point.

    At ss_cold the operating point of the whole converter with every node at
    rest failed in gmin and source stepping, and the transient fallback leaves
    latches where it puts them (doc/notes/regulation-ss-cold-operating-point.md).
    Started with uic, every node starts at 0 V and the rails rise in 20 ns.
    """
    line = ".tran 0.5n {tstop} 0 70p"
    if text.count(line + "\n") != 1:
        raise BenchError(f"regulation deck: expected one line '{line}'")
    return text.replace(line + "\n", line + " uic\n")


def label(load):
    return f"{load * 1e3:g}ma".replace(".", "p")


def run(environment, folder):
    models = model_lines(environment["SIGNOFF_HEADER"])
    netlist = environment["SIGNOFF_NETLIST"]
    corner = {"temp": float(environment["SIGNOFF_TEMP"]), "vdd": float(environment["SIGNOFF_VDD"]),
              "vcore": float(environment["SIGNOFF_VCORE"])}
    # a mismatch sample feeds only the trimmed-mean rows, so it skips start-up and efficiency
    sample = bool(environment.get("SIGNOFF_SEED"))
    out = {}

    # TRIM
    text = deck(ROOT / "benches" / "loop.sp", models, netlist, TRIM_CONDITIONS,
                {"iload": TRIM_LOAD_A, "tstop": TRIM_STOP_S, "code": trim.CENTRE_CODE,
                 "vstart": f"{trim.TARGET_V - 0.01:.4f}"})
    table = simulate("trim_read", text, folder, "loop.txt")
    reading = figures.regulation(table, *TRIM_WINDOW, GCK_LEVEL)
    measurement = Path(folder) / "trim_measurement.txt"
    measurement.write_text(f"vout_v = {reading['vout_v']:.6f}\n")
    code = trim.pick_code(trim.read_measurement(measurement))
    out["trim_reading_v"] = reading["vout_v"]
    out["trim_code"] = code

    # CORNER RUN
    # at 3.3 V the 5 mA window is the efficiency window
    separate_efficiency = not sample and abs(corner["vdd"] - EFFICIENCY_VIN) > 1e-6
    params, windows, efficiency_window = schedule(not sample, separate_efficiency)
    params["code"] = code
    if sample:
        guess = trim.TARGET_V + trim.STEP_V * (code - trim.CENTRE_CODE) - 0.01
        params["vstart"] = f"{guess:.4f}"
    else:
        params["rail0"] = 0
    text = deck(ROOT / "benches" / "regulation.sp", models, netlist, corner, params)
    if not sample:
        text = power_up_from_zero(text)
    table = simulate("corner", text, folder, "regulation.txt")

    # LOADS
    means, ripples = [], []
    for load, start, stop in windows:
        result = figures.regulation(table, start, stop, GCK_LEVEL)
        means.append((label(load), result["vout_v"]))
        ripples.append((label(load), result["ripple_mv"]))
        out[f"vout_{label(load)}_v"] = result["vout_v"]
        out[f"ripple_{label(load)}_mv"] = result["ripple_mv"]
    out["vout_min_v"] = worst(means, min)[1]
    out["vout_max_v"] = worst(means, max)[1]
    out["ripple_mv"] = worst(ripples, max)[1]
    if sample:
        return out

    # EFFICIENCY
    # the capacitance on vout, from its droop between the sparse pulses at
    # 0.5 mA (the sink plus the divider's 5 uA), counts the energy that it
    # gains or gives up across the efficiency window
    light = next((start, stop) for load, start, stop in windows if load == DROOP_LOAD_A)
    cvout = figures.output_capacitance(table, *light, GCK_LEVEL, DROOP_LOAD_A + DIVIDER_A)["cvout_nf"]
    out["cvout_nf"] = cvout
    if efficiency_window is None:
        efficiency_window = next((start, stop) for load, start, stop in windows
                                 if load == EFFICIENCY_LOAD_A)
    out.update(figures.efficiency(table, *efficiency_window, GCK_LEVEL, EFFICIENCY_LOAD_A,
                                  cout_f=1e-9 * cvout))

    # START-UP
    # 240 Ohm at 1.2 V is 5 mA, so the running mean may be followed through the 5 mA window
    first_load_end = windows[0][2]
    time = waves.column(table, "time")
    early = {name: values[time <= first_load_end] for name, values in table.items()}
    out["startup_peak_v"] = float(waves.column(early, "v(vout)")[early["time"] >= ENABLE_S].max())
    out["startup_cb_min_v"] = float(waves.column(early, "v(xdut.xstage.cb)").min())
    try:
        out["startup_us"] = figures.startup(early, ENABLE_S)["startup_us"]
    except MeasureError as error:
        # the run itself is sound, so the other figures stand and only this one is missing
        print(f"note: no start-up time: {error}")
    return out


def main():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VCORE"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"error: not run by signoff, missing {', '.join(missing)}", file=sys.stderr)
        return 2
    try:
        result = run(os.environ, os.environ["SIGNOFF_DIR"])
    except (BenchError, MeasureError, trim.TrimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
