"""Input supply and hv device voltages of the halfrail input-transient benches."""

import argparse
import os
import sys

import numpy as np

from halfrail import waves
from halfrail.waves import MeasureError

VIN_PIN = "v(vin)"
VIN_CELL = "v(xdut.xstage.cin)"
GATES = ("v(xdut.g1)", "v(xdut.g2)", "v(xdut.g3)", "v(xdut.g3s)", "v(xdut.g4)")

# drain, gate, source, bulk of each power switch; "0" is ground
SWITCHES = {
    "s1": ("v(xdut.xstage.ct)", "v(xdut.g1)", "v(vin)", "v(vin)"),
    "s2": ("v(xdut.xstage.cb)", "v(xdut.g2)", "v(vout)", "0"),
    "s3": ("v(xdut.xstage.ct)", "v(xdut.g3)", "v(vout)", "0"),
    "s3s": ("v(xdut.xstage.ct)", "v(xdut.g3s)", "v(vout)", "0"),
    "s4": ("v(xdut.xstage.cb)", "v(xdut.g4)", "0", "0"),
}


def node(table, name):
    if name == "0":
        return np.zeros_like(waves.column(table, "time"))
    return waves.column(table, name)


def across(table, terminals):
    """Highest magnitude between any two terminals of one device."""
    values = [node(table, name) for name in terminals]
    worst = 0.0
    for first in range(len(values)):
        for second in range(first + 1, len(values)):
            worst = max(worst, float(np.max(np.abs(values[first] - values[second]))))
    return worst


def driver_bound(table):
    """Bound on the voltage across any driver device.

    Every driver and shifter device sits between the vin pin and ground, and
    its nodes are held between those rails except where the switch gates are
    kicked by coupling. So the span from the higher of vin and the gates to
    the lower of ground and the gates bounds every terminal pair.
    """
    rails = [node(table, VIN_PIN), node(table, "0")]
    rails += [node(table, gate) for gate in GATES]
    stack = np.vstack(rails)
    return float(np.max(stack.max(axis=0) - stack.min(axis=0)))


def input_transient(table, start=0.0):
    time = waves.column(table, "time")
    if start >= time[-1]:
        raise MeasureError("start lies past the end of the run")
    window = time >= start
    if window.sum() < 2:
        raise MeasureError("fewer than two samples after the start")
    part = {name: values[window] for name, values in table.items()}
    pin = waves.column(part, VIN_PIN)
    cell = waves.column(part, VIN_CELL)
    figures = {
        "vin_pin_max_v": float(pin.max()),
        "vin_pin_min_v": float(pin.min()),
        "vin_cell_max_v": float(cell.max()),
        "vin_cell_min_v": float(cell.min()),
    }
    switches = {name: across(part, terminals) for name, terminals in SWITCHES.items()}
    for name, value in switches.items():
        figures[f"{name}_max_v"] = value
    figures["driver_max_v"] = driver_bound(part)
    figures["vin_max_v"] = max(figures["vin_pin_max_v"], figures["vin_cell_max_v"])
    figures["device_max_v"] = max(max(switches.values()), figures["driver_max_v"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--start", type=float, default=0.0, help="first time judged, s")
    parser.add_argument("--log", default=None, help="ngspice log whose operating point must hold the .ic")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, args.table)
    try:
        if args.log is not None:
            waves.check_operating_point(os.path.join(folder, args.log))
        figures = input_transient(waves.read_table(path), args.start)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
