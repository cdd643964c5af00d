"""Building bench decks from benches/*.sp under signoff's header and netlist, and running them."""

import subprocess
from pathlib import Path

from halfrail import waves

ROOT = Path(__file__).resolve().parent.parent
CELLS_INCLUDE = ".include $ROOT/cells/halfrail.sp"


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
    """A bench deck with its title, the models, the conditions and the cells.

    The netlist takes the place of the template's include of cells/halfrail.sp.
    A template without that include gets the netlist after the conditions.
    """
    lines = Path(template).read_text().splitlines()
    body = []
    placed = False
    for line in lines[1:]:
        if line.startswith(CELLS_INCLUDE):
            body += [f".include {netlist}", f".include {ROOT / 'cells' / 'halfrail.sp'}"]
            placed = True
        elif line.startswith(".param ") and "=" in line:
            names = dict(item.split("=", 1) for item in line.split()[1:])
            unknown = set(params) - set(names)
            if unknown:
                raise BenchError(f"{template}: no parameter {', '.join(sorted(unknown))}")
            names.update({key: str(value) for key, value in params.items()})
            body.append(".param " + " ".join(f"{key}={value}" for key, value in names.items()))
        else:
            body.append(line)
    head = [lines[0], *models, f".temp {conditions['temp']}",
            f".param vdd={conditions['vdd']}", f".param vcore={conditions['vcore']}"]
    if not placed:
        head.append(f".include {netlist}")
    return "\n".join(head + body) + "\n"


def simulate(name, text, folder, table=None):
    """Run one deck in its own subfolder; an ngspice error or a missing table fails the bench.

    Returns the wrdata table, or the log's text where no table is named.
    """
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    # line-buffered, or a note on stderr can land inside a printed figure
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    output = (work / "run.log").read_text()
    # the transient fallback of a failed operating point drops the deck's .ic
    bad = [line.strip()[-160:] for line in output.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "transient op started" in line.lower()]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({bad[:2] or result.returncode}); see {work / 'run.log'}")
    if table is None:
        return output
    return waves.read_table(work / table)
