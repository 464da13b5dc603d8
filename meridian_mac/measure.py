import argparse
import math
import re
import sys
from pathlib import Path

from meridian_mac.design import BITS, code_value

LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(ValueError):
    pass


# BENCH OUTPUT
def read_values(text, names, every_line=False):
    """Take the lines "name = number" for the given names.

    With every_line, as for a file that a deck wrote for us, any other line
    except a blank one is an error. Otherwise, as for an ngspice log, other
    lines are passed over.
    """
    wanted = [name.lower() for name in names]
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not every_line and not (match and match[1].lower() in wanted):
            continue
        if not match:
            raise MeasureError(f"line {number} is not 'name = number': {line.strip()!r}")
        name, word = match[1].lower(), match[2]
        if name not in wanted:
            raise MeasureError(f"line {number} gives {name}, which is not expected here")
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise MeasureError(f"line {number}: {name} = {word!r} is not a finite number")
        if name in found:
            raise MeasureError(f"line {number}: {name} is given a second time")
        found[name] = float(word)
    if missing := [name for name in wanted if name not in found]:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def read_file(path, names, every_line=False):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read the file ({error.strerror})") from None
    return read_values(text, names, every_line)


# LINEARITY
def endpoint_linearity(currents):
    """LSB, INL and DNL of {value: current} against the line through the lowest and highest value."""
    values = sorted(currents)
    if len(values) < 2 or values != list(range(values[0], values[-1] + 1)):
        raise MeasureError(f"the values {values} are not a run of whole numbers without gaps")
    if bad := [value for value in values if not math.isfinite(currents[value])]:
        raise MeasureError(f"no finite current at the values {bad}")
    low, high = values[0], values[-1]
    lsb = (currents[high] - currents[low]) / (high - low)
    if not lsb > 0:
        raise MeasureError(f"LSB is {lsb:.6g}, so value {high} gives no more current than value {low}")
    inl = max(abs((currents[value] - currents[low]) / lsb - (value - low)) for value in values)
    dnl = max(abs((currents[value + 1] - currents[value]) / lsb - 1) for value in values[:-1])
    return lsb, inl, dnl


def code_names():
    return [f"i_code{code}_ua" for code in range(2 ** BITS)]


def row_linearity(path):
    found = read_file(path, code_names(), every_line=True)
    return endpoint_linearity({code_value(code): found[name] for code, name in enumerate(code_names())})


# POST STEP
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meridian_mac.measure")
    parser.add_argument("codes", help="the code currents that gm_weights writes")
    args = parser.parse_args(argv)
    try:
        lsb, inl, dnl = row_linearity(args.codes)
    except MeasureError as error:
        print(f"error: {args.codes}: {error}", file=sys.stderr)
        return 1
    print(f"lsb_ua = {lsb:.10g}")
    print(f"inl_lsb = {inl:.10g}")
    print(f"dnl_lsb = {dnl:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
