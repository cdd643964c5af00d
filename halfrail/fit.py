"""Block runs at one corner that give the loop model its parameters.

Run by signoff once for each corner and mismatch sample, or from Python through
block_parameters(). Each block is simulated in its own subfolder of the run.
"""

import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

from halfrail.decks import ROOT, BenchError, deck, model_lines, simulate

BENCHES = ROOT / "benches"
BLOCKS = ("stage", "comparator", "gate", "idle", "divider", "units")
CODES = 16

# what the power stage's m= multiplies in the one-unit deck
FLYING_INSTANCES = ("xcfly",)
OUTPUT_INSTANCES = ("xcout_mim", "xcout_mos")

# log lines that void a run besides those decks.simulate refuses
VOID = re.compile(r"undefined parameter|unable to open|is not a valid .* line|simulation\(s\) aborted|"
                  r"interrupted due to error|no such command", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a value as print and echo write it, or as meas writes it with its window
VALUE = re.compile(rf"({NUMBER})(?:\s+from=\s*{NUMBER}\s+to=\s*{NUMBER})?")


# PARSING

def figures(text, names):
    """The values of the lines 'name = number' for every one of names.

    A name that is missing, printed twice, or followed by anything but one
    finite number (and the window that meas adds) fails.
    """
    found = {}
    for line in text.splitlines():
        parts = line.split("=", 1)
        if len(parts) != 2:
            continue
        name = parts[0].strip()
        if name not in names:
            continue
        value = parts[1].strip()
        if name in found:
            raise BenchError(f"{name} printed twice")
        match = VALUE.fullmatch(value)
        if not match:
            raise BenchError(f"{name}: unparsed value '{value}'")
        number = float(match[1])
        if not math.isfinite(number):
            raise BenchError(f"{name}: value is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return found


def multiplier(netlist, subcircuit, instance):
    """The m= of one instance inside one subcircuit of a netlist's text."""
    inside = False
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == instance.lower():
            found += [word.split("=", 1)[1] for word in words[1:] if word.lower().startswith("m=")]
            if not any(word.lower().startswith("m=") for word in words[1:]):
                raise BenchError(f"{subcircuit}.{instance}: no m=")
    if len(found) != 1:
        raise BenchError(f"{subcircuit}.{instance}: {len(found)} m= values, expected one")
    if not re.fullmatch(r"\d+", found[0]) or int(found[0]) < 1:
        raise BenchError(f"{subcircuit}.{instance}: m={found[0]} is not a whole count")
    return int(found[0])


def units_multiplier(netlist, instances):
    """One m= shared by every instance that a unit of the one-unit deck stands for."""
    counts = {instance: multiplier(netlist, "power_stage", instance) for instance in instances}
    if len(set(counts.values())) != 1:
        raise BenchError(f"power_stage: unequal m= across one unit: {counts}")
    return next(iter(counts.values()))


# ARITHMETIC

def stage_parameters(vin, vout, period, iout, ivin, ivcore, ivcore_quiet, latency, latency_fall):
    """Output resistance, the charge a pulse beyond the ideal 2:1, and the latencies from the stage run.

    Currents are the deck's means: iout into the holding source, ivin and ivcore
    as ngspice gives a supply's current, negative when it delivers. latency runs
    from gck rising to phase 1, latency_fall from gck falling to phase 2.
    """
    if iout <= 0:
        raise BenchError(f"stage: output current {iout:.4g} A does not flow into the held output")
    if ivin >= 0 or ivcore >= 0:
        raise BenchError("stage: a supply takes current in")
    if not 0 < vout < vin / 2:
        raise BenchError(f"stage: held output {vout} V outside 0 to half of {vin} V")
    if not 0 < latency < period / 2:
        raise BenchError(f"stage: {latency:.4g} s from gck to the bottom plate, outside 0 to half a period")
    if not 0 < latency_fall < period / 2:
        raise BenchError(f"stage: {latency_fall:.4g} s from gck falling to S3, outside 0 to half a period")
    rout = (vin / 2 - vout) / iout
    qvin = -ivin * period - iout * period / 2
    qvcore = -(ivcore - ivcore_quiet) * period
    return {"rout": rout, "qvin": qvin, "qvcore": qvcore, "latency": latency, "latency_fall": latency_fall}


def comparator_parameters(trip_upper, trip_lower, vref, hysteresis_mv, offset_mv, delay_ns, delay_1mv_ns):
    """Offset and hysteresis at fb from the trip points, checked against the deck's own figures,
    and the lag and delay that give the delays at 5 and 1 mV.

    The deck steps fb from the middle of the hysteresis window to V beyond a
    trip point. A preamplifier of one pole (lag) that a fixed delay follows
    then switches after delay + lag ln(1 + hysteresis / 2V). A lag that would
    need a negative delay is cut to the one that gives the 5 mV delay alone,
    and delays that fall with the overdrive give no lag.
    """
    offset = (trip_upper + trip_lower) / 2 - vref
    hysteresis = trip_upper - trip_lower
    if abs(offset * 1e3 - offset_mv) > 0.01 or abs(hysteresis * 1e3 - hysteresis_mv) > 0.01:
        raise BenchError(f"comparator: trip points give {offset * 1e3:.4f} mV offset and "
                         f"{hysteresis * 1e3:.4f} mV hysteresis, the deck printed {offset_mv} and {hysteresis_mv}")
    if hysteresis <= 0:
        raise BenchError(f"comparator: upper trip {trip_upper} V is not above lower trip {trip_lower} V")
    if delay_ns <= 0 or delay_1mv_ns <= 0:
        raise BenchError(f"comparator: delay {delay_ns} ns at 5 mV, {delay_1mv_ns} ns at 1 mV")
    near, far = math.log(1 + hysteresis / 2e-3), math.log(1 + hysteresis / 10e-3)
    lag = max(0.0, (delay_1mv_ns - delay_ns) / (near - far))
    lag = min(lag, delay_ns / far)
    fixed = delay_ns - lag * far
    return {"offset": offset, "hysteresis": hysteresis, "delay": fixed * 1e-9, "lag": lag * 1e-9,
            "delay_5mv": delay_ns * 1e-9, "delay_1mv": delay_1mv_ns * 1e-9}


def divider_parameters(values, code):
    """Ratio at the code asked, every code's ratio, and the divider's resistance there."""
    if not 0 <= code < CODES:
        raise BenchError(f"code {code} outside 0 to {CODES - 1}")
    needed = [f"{kind}_{index}" for index in range(CODES) for kind in ("vout", "fb", "isupply")]
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"divider: no figure {', '.join(missing)}")
    ratios = []
    for index in range(CODES):
        vout, vfb = values[f"vout_{index}"], values[f"fb_{index}"]
        if not 0 < vfb < vout:
            raise BenchError(f"divider: code {index} gives fb {vfb} V at vout {vout} V")
        ratios.append(vfb / vout)
    # the trim raises vout with the code, so the ratio must fall at every step
    if any(later >= earlier for earlier, later in zip(ratios, ratios[1:])):
        raise BenchError("divider: ratio does not fall with the code")
    current = -values[f"isupply_{code}"]
    if current <= 0:
        raise BenchError(f"divider: supply current {current} A at code {code}")
    return {"ratio": ratios[code], "ratios": ratios, "rdiv": values[f"vout_{code}"] / current}


# RUNS

class Runner:
    """Decks at one corner, each in its own subfolder, with the CPU time of each."""

    def __init__(self, environment, folder):
        self.models = model_lines(environment["SIGNOFF_HEADER"])
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.corner = {"temp": float(environment["SIGNOFF_TEMP"]), "vdd": float(environment["SIGNOFF_VDD"]),
                       "vcore": float(environment["SIGNOFF_VCORE"])}
        self.folder = Path(folder)
        self.seconds = {}

    def run(self, name, template, names):
        text = deck(BENCHES / template, self.models, self.netlist, self.corner, {})
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        log = simulate(name, text, self.folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.seconds[name] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
                              time.monotonic() - start)
        void = [line.strip()[:160] for line in log.splitlines() if VOID.search(line)]
        if void:
            raise BenchError(f"{name}: {void[0]}; see {self.folder / name / 'run.log'}")
        try:
            return figures(log, names)
        except BenchError as error:
            raise BenchError(f"{name}: {error}; see {self.folder / name / 'run.log'}") from None


def units(runner):
    values = runner.run("units", "units.sp", ["cout_unit_pf", "cfly_unit_pf"])
    netlist = Path(runner.netlist).read_text()
    flying = units_multiplier(netlist, FLYING_INSTANCES)
    output = units_multiplier(netlist, OUTPUT_INSTANCES)
    return {"cfly": values["cfly_unit_pf"] * 1e-12 * flying, "cout": values["cout_unit_pf"] * 1e-12 * output}


def stage(runner):
    names = ["period_s", "vout_v", "iout_a", "ivin_a", "ivcore_a", "ivcore_quiet_a", "latency_s", "latency_fall_s"]
    values = runner.run("stage", "model_stage.sp", names)
    # vin is the corner's supply at the source, as the model is fed
    return stage_parameters(runner.corner["vdd"], values["vout_v"], values["period_s"], values["iout_a"],
                            values["ivin_a"], values["ivcore_a"], values["ivcore_quiet_a"], values["latency_s"],
                            values["latency_fall_s"])


def gate_parameters(setup, gck_delay, period=25e-9):
    """Time before gck rises by which pass must have fallen to drop that cycle.

    The deck gives the setup before the clock edge and the delay from the clock
    to gck. The model's gck rises on its clock edge, and the latencies of the
    stage run from gck, so the model samples pass the sum of the two ahead.
    """
    if not 0 < gck_delay < period / 2:
        raise BenchError(f"gate: {gck_delay:.4g} s from clk to gck, outside 0 to half a period")
    if not -gck_delay <= setup < period / 2:
        raise BenchError(f"gate: setup {setup:.4g} s outside {-gck_delay:.4g} s to half a period")
    return {"setup": setup + gck_delay, "gate_setup": setup, "gck_delay": gck_delay}


def gate(runner):
    values = runner.run("gate", "model_gate.sp", ["setup_s", "gck_delay_s"])
    return gate_parameters(values["setup_s"], values["gck_delay_s"])


def idle(runner):
    values = runner.run("idle", "model_idle.sp", ["ivin_a", "ivcore_a"])
    if values["ivin_a"] >= 0 or values["ivcore_a"] >= 0:
        raise BenchError("idle: a supply takes current in")
    return {"iqvin": -values["ivin_a"], "iqvcore": -values["ivcore_a"]}


def comparator(runner):
    names = ["trip_upper_v", "trip_lower_v", "vrefv", "hysteresis_mv", "offset_mv", "delay_5mv_ns", "delay_1mv_ns"]
    values = runner.run("comparator", "model_comparator.sp", names)
    return comparator_parameters(values["trip_upper_v"], values["trip_lower_v"], values["vrefv"],
                                 values["hysteresis_mv"], values["offset_mv"], values["delay_5mv_ns"],
                                 values["delay_1mv_ns"])


def divider(runner, code):
    names = [f"{kind}_{index}" for index in range(CODES) for kind in ("vout", "fb", "isupply")]
    return divider_parameters(runner.run("divider", "model_divider.sp", names), code)


def block_parameters(environment, folder, blocks=BLOCKS, code=8, seconds=None):
    """The loop model's parameters in SI units, from runs of the blocks asked for.

    seconds, where given, gets the CPU and wall time of each run.
    """
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        raise BenchError(f"no block {', '.join(sorted(unknown))}")
    runs = {"stage": stage, "comparator": comparator, "gate": gate, "idle": idle,
            "divider": lambda runner: divider(runner, code), "units": units}
    runner = Runner(environment, folder)
    result = {}
    try:
        for block in BLOCKS:
            if block in blocks:
                result.update(runs[block](runner))
    finally:
        if seconds is not None:
            seconds.update(runner.seconds)
    return result


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs for the loop model at signoff's corner")
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="comma-separated subset of " + ", ".join(BLOCKS))
    parser.add_argument("--code", type=int, default=8, help="trim code for the divider ratio")
    args = parser.parse_args(argv)
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VCORE"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"error: not run by signoff, missing {', '.join(missing)}", file=sys.stderr)
        return 2
    blocks = tuple(block.strip() for block in args.blocks.split(",") if block.strip())
    seconds = {}
    try:
        result = block_parameters(os.environ, os.environ["SIGNOFF_DIR"], blocks, args.code, seconds)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        for name, (cpu, wall) in seconds.items():
            print(f"{name}: {cpu:.1f} s CPU, {wall:.1f} s wall", file=sys.stderr)
    for name, value in result.items():
        if name == "ratios":
            for index, ratio in enumerate(value):
                print(f"ratio_code{index} = {ratio:.8g}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
