"""Regulation bench: trim at 25 C, 3.3 V, vcore 1.2 V and 1 mA, then hold the code at the corner.

Run by signoff once for each corner and mismatch sample. Every run of one
sample uses the same header and netlist, so it keeps one mismatch draw.
"""

import os
import subprocess
import sys
from pathlib import Path

from halfrail import figures, trim, waves
from halfrail.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TRIM_CONDITIONS = {"temp": 25.0, "vdd": 3.3, "vcore": 1.2}
TRIM_LOAD_A = 1e-3
EFFICIENCY_VIN = 3.3
EFFICIENCY_LOAD_A = 5e-3
ENABLE_S = 0.2e-6
# load current, start and stop of the window, in s; lighter loads pulse more rarely
LOADS = (
    (0.5e-3, 0.5e-6, 4.0e-6),
    (1e-3, 0.5e-6, 2.5e-6),
    (2e-3, 0.5e-6, 2.0e-6),
    (5e-3, 0.5e-6, 1.5e-6),
)
TRIM_WINDOW = (0.5e-6, 2.5e-6)
EFFICIENCY_WINDOW = (0.5e-6, 1.5e-6)
STARTUP_STOP_S = 4e-6
GCK_LEVEL = 0.5


class BenchError(Exception):
    """A simulation that did not run or did not give its figure."""


def model_lines(header_path):
    """The header's model and option lines, without its temperature and rails."""
    lines = Path(header_path).read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith((".temp", ".param"))]
    if not any(line.lower().startswith(".lib") for line in kept):
        raise BenchError(f"{header_path}: no model libraries")
    return kept


def deck(template, models, netlist, conditions, params):
    """A bench deck with its title, the models, the conditions and the cells in place of its include."""
    lines = Path(template).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include $ROOT/cells/halfrail.sp"):
            body += [f".include {netlist}", f".include {ROOT / 'cells' / 'halfrail.sp'}"]
        elif line.startswith(".param ") and "=" in line:
            names = dict(item.split("=", 1) for item in line.split()[1:])
            names.update({key: str(value) for key, value in params.items() if key in names})
            body.append(".param " + " ".join(f"{key}={value}" for key, value in names.items()))
        else:
            body.append(line)
    head = [lines[0], *models, f".temp {conditions['temp']}",
            f".param vdd={conditions['vdd']}", f".param vcore={conditions['vcore']}"]
    return "\n".join(head + body) + "\n"


# ngspice's step control sometimes collapses at a switching edge of the whole
# converter. Such a run is repeated once with a tighter relative tolerance, which
# has always run through; any other error fails the bench at once.
RETRY_OPTIONS = ".options reltol=1e-4"
RETRIES = []


def run_ngspice(work):
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    output = (work / "run.log").read_text()
    bad = [line.strip()[-160:] for line in output.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    return result.returncode, bad


def simulate(name, text, folder, table):
    """Run one deck in its own subfolder; an ngspice error or a missing table fails the bench."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    code, bad = run_ngspice(work)
    if any("timestep too small" in line.lower() for line in bad):
        (work / "first.log").write_text((work / "run.log").read_text())
        (work / "run.sp").write_text(text.replace("\n.tran ", f"\n{RETRY_OPTIONS}\n.tran ", 1))
        RETRIES.append(name)
        code, bad = run_ngspice(work)
    if code != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({bad[:2] or code}); see {work / 'run.log'}")
    return waves.read_table(work / table)


def worst(values, pick):
    """The worst of a list of (label, value) pairs by pick (min or max)."""
    if not values:
        raise BenchError("nothing to pick from")
    return pick(values, key=lambda item: item[1])


def run(environment, folder):
    models = model_lines(environment["SIGNOFF_HEADER"])
    netlist = environment["SIGNOFF_NETLIST"]
    corner = {"temp": float(environment["SIGNOFF_TEMP"]), "vdd": float(environment["SIGNOFF_VDD"]),
              "vcore": float(environment["SIGNOFF_VCORE"])}
    loop = ROOT / "benches" / "loop.sp"
    out = {}

    def regulate(name, conditions, code, load, start, stop):
        guess = trim.TARGET_V + trim.STEP_V * (code - trim.CENTRE_CODE) - 0.01
        text = deck(loop, models, netlist, conditions,
                    {"iload": load, "tstart": start, "tstop": stop, "code": code,
                     "vstart": f"{guess:.4f}"})
        table = simulate(name, text, folder, "loop.txt")
        return table, figures.regulation(table, start, stop, GCK_LEVEL)

    # TRIM
    _, reading = regulate("trim_read", TRIM_CONDITIONS, trim.CENTRE_CODE, TRIM_LOAD_A, *TRIM_WINDOW)
    measurement = Path(folder) / "trim_measurement.txt"
    measurement.write_text(f"vout_v = {reading['vout_v']:.6f}\n")
    code = trim.pick_code(trim.read_measurement(measurement))
    _, check = regulate("trim_check", TRIM_CONDITIONS, code, TRIM_LOAD_A, *TRIM_WINDOW)
    out["trim_reading_v"] = reading["vout_v"]
    out["trim_code"] = code
    out["trim_check_v"] = check["vout_v"]

    # LOADS AT THE CORNER
    means, ripples = [], []
    for load, start, stop in LOADS:
        label = f"{load * 1e3:g}ma".replace(".", "p")
        _, result = regulate(f"load_{label}", corner, code, load, start, stop)
        means.append((label, result["vout_v"]))
        ripples.append((label, result["ripple_mv"]))
        out[f"vout_{label}_v"] = result["vout_v"]
        out[f"ripple_{label}_mv"] = result["ripple_mv"]
    out["vout_min_v"] = worst(means, min)[1]
    out["vout_max_v"] = worst(means, max)[1]
    out["ripple_mv"] = worst(ripples, max)[1]

    # EFFICIENCY
    conditions = dict(corner, vdd=EFFICIENCY_VIN)
    table, _ = regulate("efficiency", conditions, code, EFFICIENCY_LOAD_A, *EFFICIENCY_WINDOW)
    out.update(figures.efficiency(table, *EFFICIENCY_WINDOW, GCK_LEVEL, EFFICIENCY_LOAD_A))

    # START-UP
    text = deck(ROOT / "benches" / "startup.sp", models, netlist, corner,
                {"code": code, "ten": ENABLE_S, "tstop": STARTUP_STOP_S})
    table = simulate("startup", text, folder, "startup.txt")
    time = waves.column(table, "time")
    out["startup_peak_v"] = float(waves.column(table, "v(vout)")[time >= ENABLE_S].max())
    try:
        out["startup_us"] = figures.startup(table, ENABLE_S)["startup_us"]
    except MeasureError as error:
        # the run itself is sound, so the other figures stand and only this one is missing
        print(f"error: start-up time: {error}", file=sys.stderr)
    cb = waves.column(table, "v(xdut.xstage.cb)")
    out["startup_cb_min_v"] = float(cb.min())
    out["solver_retries"] = len(RETRIES)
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
