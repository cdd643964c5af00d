"""Runs of the real-number SystemVerilog model of the skip loop under Icarus.

Every run lives in its own folder: the compiled image, the load schedule, the
log and the table. The table has the columns of the loop bench's wrdata file,
so halfrail.figures reads it unchanged.
"""

import math
import os
import subprocess

from halfrail import waves

SOURCE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "model", "halfrail.sv")
IMAGE = "halfrail.vvp"

REQUIRED = ("vin", "vcore", "cfly", "cout", "rout", "qvin", "qvcore", "iqvin", "iqvcore",
            "offset", "hysteresis", "delay", "ratio", "rdiv", "vstart", "ten", "tstop")
# a 20 ps step gave the 10 ps figures within 0.01 mV at half the run time
OPTIONAL = {"period": 25e-9, "high": 12.4e-9, "vref": 0.6, "lag": 0.0, "latency": 0.0, "latency_fall": 0.0,
            "setup": 0.0, "step": 20e-12, "dtout": 100e-12}

# what vvp prints on a $fatal, a runtime error or an unreadable plusarg
LOG_ERRORS = ("FATAL", "ERROR", "WARNING", "error:", "warning:")


class ModelError(Exception):
    """A model run that cannot be set up, did not finish, or reported an error."""


def compile_model(folder, source=SOURCE):
    """Compile the model into folder and return the path of the image."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, IMAGE)
    if os.path.exists(image):
        os.remove(image)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "halfrail", "-o", image, str(source)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(image):
        raise ModelError(f"iverilog failed on {source}:\n{result.stdout}{result.stderr}")
    return image


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is not finite")
    return float(value)


def plusargs(params):
    unknown = sorted(set(params) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ModelError(f"missing model parameters: {', '.join(missing)}")
    return [f"+{name}={finite(name, value)!r}" for name, value in params.items()]


def schedule_text(schedule):
    """Schedule lines from (time_s, load_a) pairs; text is passed on as written."""
    if isinstance(schedule, str):
        return schedule
    lines = []
    for entry in schedule:
        if len(entry) != 2:
            raise ModelError(f"schedule entry {entry!r} is not (time_s, load_a)")
        time, load = (finite("schedule time", entry[0]), finite("schedule load", entry[1]))
        lines.append(f"{time!r} {load!r}")
    if not lines:
        raise ModelError("empty load schedule")
    return "\n".join(lines) + "\n"


def simulate(folder, params, schedule, name):
    """Run the compiled model in folder and return its table.

    params holds the model's plusargs in SI units. schedule is a list of
    (time_s, load_a) pairs, or the text of a schedule file.
    """
    image = os.path.join(folder, IMAGE)
    if not os.path.isfile(image):
        raise ModelError(f"no compiled model in {folder}; run compile_model first")
    arguments = plusargs(params)
    schedule_path = os.path.join(folder, f"{name}.schedule")
    table_path = os.path.join(folder, f"{name}.txt")
    log_path = os.path.join(folder, f"{name}.log")
    with open(schedule_path, "w") as handle:
        handle.write(schedule_text(schedule))
    if os.path.exists(table_path):
        os.remove(table_path)

    command = ["vvp", "-n", image] + arguments + [f"+schedule={schedule_path}", f"+out={table_path}"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(" ".join(command) + "\n" + log)

    if result.returncode != 0:
        raise ModelError(f"model run {name} exited with {result.returncode}; see {log_path}:\n{log}")
    flagged = [line for line in log.splitlines() if any(word in line for word in LOG_ERRORS)]
    if flagged:
        raise ModelError(f"model run {name} reported: {flagged[0]}")
    if "halfrail: " not in log:
        raise ModelError(f"model run {name} did not reach tstop; see {log_path}")
    return waves.read_table(table_path)
