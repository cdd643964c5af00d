"""Figures of the halfrail benches, read from the tables that the decks write.

Every mean, ripple and efficiency is taken over whole pulse periods: from the
first rising edge of the gated clock in one burst to the first of a later
burst, or from edge to edge where every cycle is passed.
"""

import argparse
import os
import sys

import numpy as np

from halfrail import waves
from halfrail.waves import MeasureError

BAND = (1.176, 1.224)
CLOCK_PERIOD_S = 25e-9
RUNNING_MEAN_S = 0.5e-6


def pulse_window(table, start, stop, level, period=CLOCK_PERIOD_S):
    """First and last window edge inside [start, stop], and the count of all pulse edges.

    Where the loop skips, pulses come in bursts of one, two or three, and the
    window runs from the first pulse of one burst to the first of a later one,
    where the comparator has made the same decision and vout stands at the same
    point of its cycle. Where every cycle inside the window is passed, every
    edge is such a point.
    """
    time = waves.column(table, "time")
    edges = waves.rising_edges(time, waves.column(table, "v(xdut.gck)"), level)
    inside = [edge for edge in edges if start <= edge <= stop]
    skipping = any(later - earlier > 1.5 * period for earlier, later in zip(inside, inside[1:]))
    marks = refresh_starts(edges, 1.5 * period) if skipping else edges
    return waves.whole_periods(marks, start, stop), len(edges)


def regulation(table, start, stop, level):
    """Mean output and ripple over whole pulse periods inside [start, stop]."""
    (first, last), _ = pulse_window(table, start, stop, level)
    time = waves.column(table, "time")
    vout = waves.column(table, "v(vout)")
    return {
        "vout_v": waves.mean(time, vout, first, last),
        "ripple_mv": 1e3 * waves.peak_to_peak(time, vout, first, last),
    }


def output_capacitance(table, start, stop, level, load_a, quiet=30e-9, guard=5e-9, least_gap=100e-9):
    """Capacitance on vout from its droop between pulses: load current over the slope.

    The slope is fitted in every gap of at least least_gap between pulse edges
    inside [start, stop], leaving out quiet after a pulse and guard before the
    next. The median of the gaps is returned.
    """
    if load_a <= 0:
        raise MeasureError("the droop needs a positive load")
    time = waves.column(table, "time")
    vout = waves.column(table, "v(vout)")
    edges = [edge for edge in waves.rising_edges(time, waves.column(table, "v(xdut.gck)"), level)
             if start <= edge <= stop]
    readings = []
    for begin, end in zip(edges[:-1], edges[1:]):
        if end - begin < least_gap + quiet + guard:
            continue
        inside = (time > begin + quiet) & (time < end - guard)
        if inside.sum() < 4:
            continue
        slope = np.polyfit(time[inside], vout[inside], 1)[0]
        if slope >= 0:
            raise MeasureError(f"vout rises between pulses at {begin:.4g} s")
        readings.append(load_a / -slope)
    if not readings:
        raise MeasureError("no gap between pulses long enough to read the droop")
    return {"cvout_nf": 1e9 * float(np.median(readings))}


def efficiency(table, start, stop, level, load_a, cout_f=None):
    """Output power over the power drawn from vin and vcore, in percent.

    The first pulse of a burst waits for a clock edge, so vout at the two ends
    of the window differs by up to the droop of one clock period (13 mV at
    5 mA). Where cout_f is given, the energy that the output capacitance gains
    over the window counts as delivered, which takes that difference out.
    """
    (first, last), _ = pulse_window(table, start, stop, level)
    if load_a <= 0:
        raise MeasureError("efficiency needs a positive load")
    time = waves.column(table, "time")
    vout = waves.column(table, "v(vout)")
    power_out = waves.mean(time, vout * load_a, first, last)
    if cout_f is not None:
        if cout_f <= 0:
            raise MeasureError("the output capacitance must be positive")
        ends = np.interp([first, last], time, vout)
        power_out += 0.5 * cout_f * (ends[1] ** 2 - ends[0] ** 2) / (last - first)
    power_in = 0.0
    for rail, source in (("v(vin)", "i(vvin)"), ("v(vcore)", "i(vvcore)")):
        # a source delivering power carries negative current in ngspice
        drawn = -waves.column(table, rail) * waves.column(table, source)
        power_in += waves.mean(time, drawn, first, last)
    if power_in <= 0:
        raise MeasureError("no power drawn from the rails")
    return {"efficiency_pct": 100.0 * power_out / power_in}


def startup(table, enable_time):
    """Time from enable until a 0.5 us running mean enters the band for good, and the peak."""
    time = waves.column(table, "time")
    vout = waves.column(table, "v(vout)")
    after = time >= enable_time
    if after.sum() < 2:
        raise MeasureError("no samples after the enable edge")
    mean_time, mean_vout = waves.running_mean(time, vout, RUNNING_MEAN_S)
    settled = waves.settle_time(mean_time, mean_vout, *BAND)
    if not np.isfinite(settled):
        raise MeasureError("the running mean is outside the band at the end of the run")
    return {
        "startup_us": 1e6 * (settled - enable_time),
        "startup_peak_v": float(vout[after].max()),
    }


def recovery(table, resume_time):
    """Time from resume_time until a 0.5 us running mean is back in the band for good, and the dip."""
    time = waves.column(table, "time")
    vout = waves.column(table, "v(vout)")
    if time[-1] < resume_time + RUNNING_MEAN_S:
        raise MeasureError("the run ends too soon after the resume time")
    mean_time, mean_vout = waves.running_mean(time, vout, RUNNING_MEAN_S)
    settled = waves.settle_time(mean_time, mean_vout, *BAND)
    if not np.isfinite(settled):
        raise MeasureError("the running mean is outside the band at the end of the run")
    return {
        "recovery_us": 1e6 * max(0.0, settled - resume_time),
        "dip_v": float(vout.min()),
    }


def on_intervals(time, margin):
    """Intervals where margin > 0, ends interpolated; runs that touch the ends are cut there."""
    on = margin > 0
    change = np.nonzero(on[1:] != on[:-1])[0]
    crossings = time[change] + (0 - margin[change]) / (margin[change + 1] - margin[change]) * (
        time[change + 1] - time[change])
    edges = list(crossings)
    if on[0]:
        edges.insert(0, time[0])
    if on[-1]:
        edges.append(time[-1])
    return list(zip(edges[0::2], edges[1::2]))


PHASE_ONE = ("s1", "s2")
PHASE_TWO = ("s3", "s3s", "s4")


# Thresholds at the switch gates, each taken from the terminal that acts as the
# source at that moment. On entry into phase 1 the bottom plate sits below vout,
# so S2 turns on at cb + 0.9 V, and S4 turns on 0.4 V above the lower of ground
# and cb.
def switch_margins(table):
    vin = waves.column(table, "v(vin)")
    vout = waves.column(table, "v(vout)")
    top = waves.column(table, "v(xdut.xstage.ct)")
    bottom = waves.column(table, "v(xdut.xstage.cb)")
    return {
        "s1": (np.maximum(vin, top) - 0.5) - waves.column(table, "v(xdut.g1)"),
        "s2": waves.column(table, "v(xdut.g2)") - (np.minimum(vout, bottom) + 0.9),
        "s3": waves.column(table, "v(xdut.g3)") - (np.minimum(vout, top) + 0.9),
        "s3s": waves.column(table, "v(xdut.g3s)") - (np.minimum(vout, top) + 0.9),
        "s4": waves.column(table, "v(xdut.g4)") - (np.minimum(0.0, bottom) + 0.4),
    }


def dead_times(time, intervals, start, stop, first=PHASE_ONE, second=PHASE_TWO):
    """Phase changes between the last switch of one phase turning off and the first of the other turning on.

    Returns the changes as (last turn-off, first turn-on, entered phase), whose
    difference is the dead time (negative where they overlap), and, for each
    entry into the second phase, how long S4 conducted before S3.
    """
    # each phase change is keyed by the last turn-off of the leaving phase
    changes = {}
    s4_leads = []
    for leaving, entering, phase in ((first, second, 2), (second, first, 1)):
        for switch in entering:
            for on_start, _ in intervals[switch]:
                if not start <= on_start <= stop:
                    continue
                ends = [end for other in leaving for (_, end) in intervals[other]
                        if end <= on_start + 5e-9 and end >= on_start - 20e-9]
                if ends:
                    last_off = max(ends)
                    key = round(last_off * 1e12)
                    if key not in changes or on_start < changes[key][1]:
                        changes[key] = (last_off, on_start, phase)
    for segment in ("s3", "s3s"):
        for on_start, _ in intervals[segment]:
            if start <= on_start <= stop:
                before = [begin for begin, _ in intervals["s4"] if begin <= on_start + 5e-9]
                s4_leads.append(on_start - max(before) if before else -np.inf)
    if not changes:
        raise MeasureError("no phase change between start and stop")
    return sorted(changes.values()), s4_leads


def overlap_charges(time, currents, changes, start, stop):
    """Charge that opposite switches carry at once, for each phase change.

    For each pair of a phase-1 and a phase-2 switch the smaller of their two
    channel currents flows through both, and its integral is the pair's overlap
    charge. The pairs are summed. Each phase change owns the time from halfway
    to the change before it to halfway to the one after, and the first and last
    are cut at start and stop. Returns a list of (entered phase, charge).
    """
    both = np.zeros_like(time)
    for one in PHASE_ONE:
        for two in PHASE_TWO:
            both = both + np.minimum(np.abs(currents[one]), np.abs(currents[two]))
    centres = [0.5 * (last_off + on_start) for last_off, on_start, _ in changes]
    bounds = [start] + [0.5 * (a + b) for a, b in zip(centres, centres[1:])] + [stop]
    charges = []
    for (_, _, phase), low, high in zip(changes, bounds, bounds[1:]):
        if high <= low:
            raise MeasureError("phase changes out of order or outside the window")
        charges.append((phase, waves.mean(time, both, low, high) * (high - low)))
    return charges


def settled_mean(time, values, edges):
    """Final value of a mean still settling exponentially, from three equal runs of periods.

    Aitken's extrapolation of the three window means; it falls back to the
    last window when the means no longer move.
    """
    count = (len(edges) - 1) // 3
    if count < 1:
        raise MeasureError("settled_mean needs at least four pulse edges")
    means = [waves.mean(time, values, edges[k * count], edges[(k + 1) * count]) for k in range(3)]
    first_step = means[1] - means[0]
    second_step = means[2] - means[1]
    curvature = second_step - first_step
    if abs(second_step) < 1e-6 or abs(curvature) < 1e-9 or abs(second_step) >= abs(first_step):
        return means[2]
    return means[2] - second_step ** 2 / curvature


def stage(table, start, stop, level, load_a):
    """Output resistance with every cycle passed, order, dead time and overlap charge at the switches."""
    (first, last), pulses = pulse_window(table, start, stop, level)
    time = waves.column(table, "time")
    edges = [e for e in waves.rising_edges(time, waves.column(table, "v(xdut.gck)"), level)
             if first <= e <= last]
    vout = settled_mean(time, waves.column(table, "v(vout)"), edges)
    vin = waves.mean(time, waves.column(table, "v(vin)"), first, last)
    if load_a <= 0:
        raise MeasureError("output resistance needs a positive load")
    intervals = {name: on_intervals(time, margin) for name, margin in switch_margins(table).items()}
    changes, s4_leads = dead_times(time, intervals, first, last)
    gaps = [on_start - last_off for last_off, on_start, _ in changes]
    currents = {name: waves.column(table, f"i_{name}") for name in PHASE_ONE + PHASE_TWO}
    charges = overlap_charges(time, currents, changes, first, last)
    into_two = [charge for phase, charge in charges if phase == 2]
    into_one = [charge for phase, charge in charges if phase == 1]
    if not into_two or not into_one:
        raise MeasureError("the window holds no phase change of one direction")
    cb = waves.span(time, waves.column(table, "v(xdut.xstage.cb)"), first, last)[1]
    periods = len([e for e in waves.rising_edges(time, waves.column(table, "v(xdut.gck)"), level)
                   if first <= e < last])
    charge = waves.mean(time, -waves.column(table, "i(vvin)"), first, last) * (last - first)
    return {
        "rout_ohm": (vin / 2 - vout) / load_a,
        "dead_min_ns": 1e9 * min(gaps),
        "dead_max_ns": 1e9 * max(gaps),
        "s4_lead_min_ns": 1e9 * min(s4_leads),
        "cb_min_v": float(cb.min()),
        "input_charge_pc": 1e12 * charge / periods,
        "overlap_into_2_pc": 1e12 * max(into_two),
        "overlap_into_1_pc": 1e12 * max(into_one),
        "overlap_max_pc": 1e12 * max(into_two + into_one),
    }


def refresh_starts(edges, gap):
    """First edge of each burst of pulses; bursts are more than gap apart."""
    starts = []
    for edge in edges:
        if not starts or edge - last > gap:
            starts.append(edge)
        last = edge
    return starts


def noload(table, level, period=25e-9):
    """Supply current of both rails at no load, from an idle window and one refresh.

    A refresh every 90 us or so is too rare to simulate edge to edge, so the
    average is the idle current plus the input charge of one refresh times the
    refresh rate. The rate is the droop of vout between refreshes over the rise
    that one refresh gives. The idle current is read over two windows of whole
    clock periods, and both readings are given.
    """
    time = waves.column(table, "time")
    vout = waves.column(table, "v(vout)")
    current = -(waves.column(table, "i(vvin)") + waves.column(table, "i(vvcore)"))
    edges = waves.rising_edges(time, waves.column(table, "v(xdut.gck)"), level)
    starts = refresh_starts(edges, 1e-6)
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} refreshes; the bench expects exactly one")
    burst = [edge for edge in edges if edge >= starts[0]]
    before, after = burst[0] - 2 * period, burst[-1] + 8 * period
    if not BAND[0] - 0.05 < np.interp(before, time, vout) < BAND[1]:
        raise MeasureError("the refresh does not start from regulation")
    idle_stop = time[-1] - period
    cycles = int((idle_stop - after) / period) // 2
    if cycles < 20:
        raise MeasureError("idle window shorter than 40 clock periods")
    middle = after + cycles * period
    windows = [(after, middle), (middle, middle + cycles * period)]

    # droop by a straight-line fit over the whole idle window
    idle = (time >= after) & (time <= windows[-1][1])
    slope = np.polyfit(time[idle], vout[idle], 1)[0]
    if slope >= 0:
        raise MeasureError("vout does not droop between refreshes")
    rise = (np.interp(after, time, vout) - np.interp(before, time, vout)
            - slope * (after - before))
    if rise <= 0:
        raise MeasureError("the refresh did not raise vout")
    refresh_period = rise / -slope

    readings = []
    for start, stop in windows:
        idle_current = waves.mean(time, current, start, stop)
        charge = waves.mean(time, current - idle_current, before, after) * (after - before)
        readings.append(idle_current + charge / refresh_period)
    return {
        "current_ua": 1e6 * max(readings),
        "current_other_window_ua": 1e6 * min(readings),
        "idle_ua": 1e6 * waves.mean(time, current, *windows[0]),
        "refresh_charge_pc": 1e12 * waves.mean(time, current, before, after) * (after - before),
        "refresh_period_us": 1e6 * refresh_period,
    }


def undershoot(table, step_time, level):
    """Mean output over whole periods before the load step, less the lowest output after it."""
    time = waves.column(table, "time")
    vout = waves.column(table, "v(vout)")
    edges = waves.rising_edges(time, waves.column(table, "v(xdut.gck)"), level)
    first, last = waves.whole_periods(edges, 0.0, step_time)
    before = waves.mean(time, vout, first, last)
    after = vout[time >= step_time]
    if len(after) < 2:
        raise MeasureError("no samples after the load step")
    return {"undershoot_mv": 1e3 * (before - float(after.min())), "vout_before_v": before}


def check_start(table, vstart, tolerance=0.02):
    """Fail when the run did not start from its initial condition on vout.

    A failed operating point falls back to a transient one, which drops the
    deck's .ic and starts the converter from an empty output.
    """
    first = float(waves.column(table, "v(vout)")[0])
    if abs(first - vstart) > tolerance:
        raise MeasureError(f"vout starts at {first:.4f} V, not at the {vstart:.4f} V of the deck's .ic")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["regulation", "efficiency", "startup", "stage",
                                         "noload", "undershoot", "recovery"])
    parser.add_argument("--step", type=float, default=0.0, help="load step time, s")
    parser.add_argument("table", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--stop", type=float, default=float("inf"))
    parser.add_argument("--level", type=float, default=0.6, help="gck threshold, V")
    parser.add_argument("--load", type=float, default=0.0, help="load current, A")
    parser.add_argument("--enable", type=float, default=0.0, help="enable edge, s")
    parser.add_argument("--vstart", type=float, default=None,
                        help="vout that the deck's .ic sets, V; the first sample must hold it")
    parser.add_argument("--vstart-from", default=None,
                        help="column whose first sample is the vout that the deck's .ic sets")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.table)
    try:
        table = waves.read_table(path)
        if args.vstart is not None:
            check_start(table, args.vstart)
        if args.vstart_from is not None:
            check_start(table, float(waves.column(table, args.vstart_from)[0]))
        if args.kind == "regulation":
            figures = regulation(table, args.start, args.stop, args.level)
            if args.load > 0:
                figures.update(output_capacitance(table, args.start, args.stop, args.level, args.load))
        elif args.kind == "efficiency":
            figures = efficiency(table, args.start, args.stop, args.level, args.load)
        elif args.kind == "noload":
            figures = noload(table, args.level)
        elif args.kind == "undershoot":
            figures = undershoot(table, args.step, args.level)
        elif args.kind == "recovery":
            figures = recovery(table, args.enable)
        elif args.kind == "stage":
            figures = stage(table, args.start, args.stop, args.level, args.load)
        else:
            figures = startup(table, args.enable)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
