import argparse
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", re.ASCII)  # ASCII digits and no underscores, unlike float()


class MeasureError(ValueError):
    pass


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
    # a cut last line can still hold a number, only a shorter one
    if text and not text.endswith("\n"):
        raise MeasureError("the last line has no newline, so the file is cut short")
    return {name: found[name] for name in wanted}


def read_text(path, error, named=False):
    """The text of a file that must be UTF-8. A file that can't be read or decoded raises error, whose message
    names the path where named is set."""
    try:
        data = Path(path).read_bytes()
    except OSError as problem:
        raise error(f"can't read {path if named else 'the file'} ({problem.strerror})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as problem:
        line = data[:problem.start].count(b"\n") + 1
        where = f"line {line} of {path}" if named else f"line {line}"
        raise error(f"{where} holds the byte {data[problem.start]:#04x}, which is not UTF-8") from None


def read_file(path, names, every_line=False):
    return read_values(read_text(path, MeasureError), names, every_line)


def post(compute, error):
    """A post step's exit status: the figures that compute returns, printed as "name = value" lines for
    sign-off, or one "error:" line where it raises error."""
    try:
        found = compute()
    except error as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.10g}")
    return 0


def bench_main(argv, module, bench, summary, stimulus, figures, errors, figures_help):
    """The command line of a bench module: "stimulus PATH" writes the deck's include with a header that names
    its generator, and "figures FOLDER" prints the figures of a run."""
    parser = argparse.ArgumentParser(prog=f"python3 -m meridian_mac.bench.{module}")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("stimulus", help=f"write the include of {bench}").add_argument("path")
    commands.add_parser("figures", help=figures_help).add_argument("folder", help="the run's folder")
    args = parser.parse_args(argv)
    if args.command == "stimulus":
        header = [
            f"* Written by python3 -m meridian_mac.bench.{module} stimulus; the schedule is in meridian_mac/bench/{module}.py.",
            summary,
        ]
        Path(args.path).write_text("\n".join(header + stimulus()) + "\n")
        return 0
    return post(lambda: figures(args.folder), errors)
