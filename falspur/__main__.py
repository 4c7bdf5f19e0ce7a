"""Command line: python3 -m falspur BENCH [FILE], or loop [FILE ...]."""

import os
import sys
from pathlib import Path

from .benches import BENCHES, worst_loop
from .errors import MeasureError

USAGE = (f"usage: python3 -m falspur {{{','.join(BENCHES)}}} [FILE], "
         "or python3 -m falspur loop [FILE ...]")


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
    if not args:
        return _fail(USAGE)
    bench = args[0]
    if bench not in BENCHES:
        return _fail(f"unknown bench '{bench}', expected one of {', '.join(BENCHES)}")
    if len(args) > 2 and bench != "loop":
        return _fail(USAGE)

    # default files
    folder = os.environ.get("SIGNOFF_DIR")
    if len(args) > 1:
        paths = [Path(arg) for arg in args[1:]]
    elif not folder:
        return _fail("no FILE given and SIGNOFF_DIR is not set")
    elif bench == "loop":
        # The loop deck writes one file a trim code.
        paths = sorted(Path(folder).glob("loop_code*.dat"))
        if not paths:
            return _fail(f"{folder} has no loop_code*.dat")
    else:
        paths = [Path(folder) / f"{bench}.dat"]

    try:
        figures = worst_loop(paths) if bench == "loop" else BENCHES[bench](paths[0])
    except MeasureError as error:
        return _fail(error)
    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
