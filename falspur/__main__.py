"""Command line: python3 -m falspur BENCH [FILE]."""

import os
import sys
from pathlib import Path

from .benches import BENCHES
from .errors import MeasureError

USAGE = f"usage: python3 -m falspur {{{','.join(BENCHES)}}} [FILE]"


def _fail(message):
    print("error: " + " ".join(str(message).split()), file=sys.stderr)
    return 1


def _format(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if args[:1] in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    if not 1 <= len(args) <= 2:
        return _fail(USAGE)
    bench = args[0]
    if bench not in BENCHES:
        return _fail(f"unknown bench '{bench}', expected one of {', '.join(BENCHES)}")

    # default file
    if len(args) == 2:
        path = Path(args[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / f"{bench}.dat"
    else:
        return _fail("no FILE given and SIGNOFF_DIR is not set")

    try:
        figures = BENCHES[bench](path)
    except MeasureError as error:
        return _fail(error)
    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
