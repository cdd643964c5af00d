"""Population bench: production trim of one mismatch sample, on the loop model.

Run by signoff once for each mismatch sample. The comparator, the divider
and a short stage run are simulated with the sample's mismatch; the model
then reads the output at the trim conditions, trim.py picks the code from
that reading, and the code is held for the loads at the corner.
"""

import os
import sys
from pathlib import Path

from halfrail import figures, fit, modelbench, svmodel, trim
from halfrail.decks import BenchError
from halfrail.waves import MeasureError

TRIM_CONDITIONS = {"temp": 25.0, "vdd": 3.3, "vcore": 1.2}
TRIM_LOAD_A = 1e-3
HELD_LOADS = (0.5e-3, 1e-3, 2e-3, 5e-3)
# the blocks whose figures set the output; the rail currents set only the efficiency
BLOCKS = ("stage", "comparator", "gate", "divider", "units")
RAILS = {"iqvin": 0.0, "iqvcore": 0.0}


def at_conditions(environment, conditions):
    """The environment moved to other conditions, with the same process and mismatch."""
    moved = dict(environment)
    moved.update({"SIGNOFF_TEMP": str(conditions["temp"]), "SIGNOFF_VDD": str(conditions["vdd"]),
                  "SIGNOFF_VCORE": str(conditions["vcore"])})
    return moved


def same_conditions(first, second):
    return all(abs(first[key] - second[key]) < 1e-9 for key in TRIM_CONDITIONS)


class Points:
    """Model runs of one sample, each made once for its inputs and load.

    At a corner that is the trim point, the trim reading is the untrimmed
    1 mA point, and a sample trimmed to code 8 holds the untrimmed loads.
    """

    def __init__(self, folder):
        self.folder = folder
        self.done = {}
        self.runs = 0

    def point(self, params, load, name):
        key = (tuple(sorted(params.items())), load)
        if key not in self.done:
            self.done[key] = modelbench.model_point(self.folder, params, load, name)
            self.runs += 1
        return self.done[key]


def reading(points, fitted, conditions, name):
    """The model's output at the trim point and code 8, written as a production measurement file."""
    params = modelbench.model_inputs(dict(fitted, **RAILS), conditions["vdd"], conditions["vcore"],
                                     trim.CENTRE_CODE)
    point = points.point(params, TRIM_LOAD_A, name)
    path = Path(points.folder) / f"{name}_measurement.txt"
    path.write_text(f"vout_v = {point['vout_v']:.6f}\n")
    return path


def held_errors(points, fitted, conditions, code, name):
    """Mean output error against the target at each held load, in mV."""
    params = modelbench.model_inputs(dict(fitted, **RAILS), conditions["vdd"], conditions["vcore"], code)
    errors = []
    for load in HELD_LOADS:
        point = points.point(params, load, f"{name}_{modelbench.label(load)}")
        errors.append((modelbench.label(load), 1e3 * (point["vout_v"] - trim.TARGET_V)))
    return errors


def largest(errors):
    """The error of largest magnitude among (label, mV) pairs."""
    if not errors:
        raise BenchError("no held load was measured")
    return max(errors, key=lambda item: abs(item[1]))


def trim_and_hold(folder, trim_fit, corner_fit, corner, name="population"):
    """Trim on the model, then hold the code at the corner; the figures of one sample."""
    points = Points(folder)
    measurement = reading(points, trim_fit, TRIM_CONDITIONS, f"{name}_trim")
    code, saturated = trim.pick_code_checked(trim.read_measurement(measurement))
    before = held_errors(points, corner_fit, corner, trim.CENTRE_CODE, f"{name}_untrimmed")
    after = held_errors(points, corner_fit, corner, code, f"{name}_trimmed")
    return {
        "trim_reading_v": trim.read_measurement(measurement),
        "trim_code": code,
        "trim_saturated": int(saturated),
        "error_before_trim_mv": abs(largest(before)[1]),
        "error_after_trim_mv": abs(largest(after)[1]),
        "error_after_trim_signed_mv": largest(after)[1],
        "model_runs": points.runs,
    }


def run(environment, folder):
    corner = modelbench.corner_conditions(environment)
    corner_fit = fit.block_parameters(environment, folder, blocks=BLOCKS)
    if same_conditions(corner, TRIM_CONDITIONS):
        trim_fit = corner_fit
    else:
        trim_fit = fit.block_parameters(at_conditions(environment, TRIM_CONDITIONS),
                                        Path(folder) / "trim_point", blocks=BLOCKS)
    svmodel.compile_model(folder)
    out = trim_and_hold(folder, trim_fit, corner_fit, corner)
    out.update({"offset_mv": 1e3 * corner_fit["offset"], "hysteresis_mv": 1e3 * corner_fit["hysteresis"],
                "rout_ohm": corner_fit["rout"]})
    if out["trim_saturated"]:
        print(f"note: trim code {out['trim_code']} is at the end of its range")
    return out


def main():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VCORE"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"error: not run by signoff, missing {', '.join(missing)}", file=sys.stderr)
        return 2
    try:
        result = run(os.environ, os.environ["SIGNOFF_DIR"])
    except (BenchError, MeasureError, trim.TrimError, svmodel.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
