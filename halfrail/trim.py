"""Production trim: pick the divider code from one measurement of the output.

The measurement file holds "vout_v = <volts>", the mean output over whole
pulse periods at 25 C, 3.3 V, vcore 1.2 V and 1 mA, taken at code 8.
"""

import argparse
import math
import re
import sys

TARGET_V = 1.200
STEP_V = 0.006
CENTRE_CODE = 8
CODES = range(16)
# Fixed for every corner and sample. A positive offset raises the trimmed
# output: +3 mV centres the spread seen at code 8 (1 mA at ss_hot reads 12 mV
# under the trim point, ff_cold 11 mV over, and the load moves the mean down).
OFFSET_V = 0.003

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TrimError(Exception):
    """A measurement that cannot give a trim code."""


def read_measurement(path, name="vout_v"):
    """The value of one named figure; any other line must be blank or a comment."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    found = None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _LINE.match(line)
        if not match:
            raise TrimError(f"{path}:{number}: unparsed line {line!r}")
        key, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise TrimError(f"{path}:{number}: {key} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise TrimError(f"{path}:{number}: {key} is not finite")
        if key == name:
            if found is not None:
                raise TrimError(f"{path}: {name} given twice")
            found = value
    if found is None:
        raise TrimError(f"{path}: no {name}")
    return found


def pick_code_checked(vout_v, offset_v=OFFSET_V):
    """The code for a reading taken at code 8, and whether the range clipped it.

    code = clamp(round(8 - (error - offset) / step))
    """
    if not math.isfinite(vout_v) or not 0.5 < vout_v < 2.0:
        raise TrimError(f"reading {vout_v!r} V is not an output of this converter")
    error = vout_v - TARGET_V
    # half steps round up, so the pick does not depend on the parity of the code
    steps = round((error - offset_v) / STEP_V, 9)
    code = math.floor(CENTRE_CODE - steps + 0.5)
    clipped = max(CODES[0], min(CODES[-1], code))
    return clipped, clipped != code


def pick_code(vout_v, offset_v=OFFSET_V):
    return pick_code_checked(vout_v, offset_v)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("measurement")
    parser.add_argument("--offset", type=float, default=OFFSET_V, help="V")
    args = parser.parse_args(argv)
    try:
        code, saturated = pick_code_checked(read_measurement(args.measurement), args.offset)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if saturated:
        print(f"note: the reading asks for a code beyond 0 to 15; {code} is the nearest")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
