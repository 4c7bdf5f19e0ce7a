"""Spread of one printed figure over the sample folders of a mismatch run."""

import re
import sys
from pathlib import Path

import numpy as np

from .errors import MeasureError


def read_samples(folder, figure="width_ps"):
    folder = Path(folder)
    logs = sorted(folder.glob("*sample_*/command.log"))
    if not logs:
        raise MeasureError(f"{folder}: no sample folders with a command.log")
    pattern = re.compile(rf"^{re.escape(figure)} = (\S+)$", re.MULTILINE)
    values = []
    for log in logs:
        found = pattern.findall(log.read_text(errors="replace"))
        if not found:
            raise MeasureError(f"{log}: no line '{figure} = number'")
        try:
            values.append(float(found[-1]))
        except ValueError:
            raise MeasureError(f"{log}: '{figure} = {found[-1]}' is not a number") from None
    return np.array(values)


def spread(values):
    if values.size < 2:
        raise MeasureError(f"needs at least two samples, got {values.size}")
    mean = float(np.mean(values))
    return {
        "samples": int(values.size),
        "mean": mean,
        "sigma": float(np.std(values, ddof=1)),
        "worst": float(values[np.argmax(np.abs(values - mean))] - mean),
    }


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 2:
        print("error: usage: python3 -m falspur.spread LABEL FOLDER", file=sys.stderr)
        return 1
    label, folder = args
    try:
        result = spread(read_samples(folder))
    except MeasureError as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    print(f"| {label} | {result['samples']} | {result['mean']:.1f} | {result['sigma']:.2f} "
          f"| {result['worst']:+.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
