"""Command benches: decks on the sign-off header, the trim search and the mismatch pair."""

import os
import subprocess
import sys
import time
from pathlib import Path

from . import benches
from .errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TARGET_PS = 250.0
MIDDLE_CODE = 4
CODES = range(8)

# The width follows the tail current I = Iu (7 + code) less than inversely, because the NAND
# and the driver add a part that the trim does not scale. Across the model notes' table of
# width against code the exponent runs from 0.61 (ff_cold) to 0.80 (ss_cold).
WIDTH_EXPONENT = 0.7

# A neighbour beyond the target is left unmeasured when the code's own error is at most this
# share of the step that the law predicts. It can only be nearer beyond half the true step, so
# the law may overstate the step by up to two thirds before the search picks a worse code.
SKIP_SHARE = 0.3


class Setup:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            raise MeasureError("not set: " + ", ".join(missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist, self.folder):
            if not path.exists():
                raise MeasureError(f"{path} does not exist")


def simulate(setup, body, output, code, tag, header=None, netlist=None, extra=""):
    """Run one deck built from a bench body and return the path of its wrdata file.

    extra holds lines that the body needs ahead of it, such as parameters or model cards."""
    folder = setup.folder
    result = folder / output
    kept = folder / f"{Path(output).stem}_{tag}.dat"
    for path in (result, kept):
        path.unlink(missing_ok=True)

    deck = folder / f"{tag}.sp"
    deck.write_text(
        f"* Falspur {Path(body).stem} at code {code}\n"
        f".include {header or setup.header}\n"
        f".include {netlist or setup.netlist}\n"
        f".param code={code}\n"
        + (extra.rstrip() + "\n" if extra else "")
        + f".include {ROOT / body}\n"
        ".end\n")
    log = folder / f"{tag}.log"
    with open(log, "w") as stream:
        # The bench bodies include each other by paths from the project's root.
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                env={**os.environ, "NGSPICE_INPUT_DIR": str(ROOT)},
                                stdout=stream, stderr=subprocess.STDOUT).returncode

    # ngspice can exit 0 after a failed analysis, so the log is read as well
    text = log.read_text(errors="replace")
    if status != 0 or "fatal" in text.lower() or "simulation interrupted" in text.lower():
        raise MeasureError(f"ngspice failed on {deck}, see {log}")
    if not result.exists():
        raise MeasureError(f"{deck} wrote no {output}, see {log}")
    result.rename(kept)
    return kept


def spiceinit_above(run_folder):
    """The .spiceinit of the sign-off run that left run_folder, which loads the kit's models.

    signoff keeps it in the spice folder of its output, a few levels above each run."""
    run_folder = Path(run_folder).resolve()
    path = next((parent / "spice" / ".spiceinit" for parent in run_folder.parents
                 if (parent / "spice" / ".spiceinit").exists()), None)
    if path is None:
        raise MeasureError(f"{run_folder}: no spice/.spiceinit above it")
    text = path.read_text()
    if "num_threads=1" not in text.replace(" ", ""):
        raise MeasureError(f"{path}: does not set num_threads=1")
    return text


def progress(message):
    """A line on the progress file that `make run` shows, with the time since the run began.

    signoff keeps a command bench's own output until the bench ends, so the lines go to a file."""
    path = os.environ.get("FALSPUR_PROGRESS")
    if not path:
        return
    start = float(os.environ.get("FALSPUR_START", "0")) or time.time()
    with open(path, "a") as stream:
        stream.write(f"[{time.time() - start:7.1f} s] {message}\n")


def width_at(setup, code, tag=None, header=None, netlist=None):
    progress(f"width at code {code}: started")
    path = simulate(setup, "benches/pulses.sp", "width.dat", code, tag or f"code{code}", header,
                    netlist)
    figures = dict(benches.width(path))
    progress(f"width at code {code}: {figures['width_ps']:.1f} ps")
    return figures


def law_width(width, code, other):
    """The width at code `other`, scaled by the trim law from the width at `code`."""
    return width * ((7 + code) / (7 + other)) ** WIDTH_EXPONENT


def predicted_code(width_middle):
    """The code whose width the trim law puts nearest the target, a tie to the lower code."""
    return min(CODES, key=lambda code: (
        abs(law_width(width_middle, MIDDLE_CODE, code) - TARGET_PS), code))


def search(setup):
    """The code whose width is nearest the target, from the middle code and the trim law.

    The search starts at the code that the law predicts from the middle code's width, then
    steps across the target, one code at a time, until the neighbour beyond the target is
    either measured or too far to be nearer."""
    measured = {MIDDLE_CODE: width_at(setup, MIDDLE_CODE)}
    code = predicted_code(measured[MIDDLE_CODE]["width_ps"])
    while True:
        if code not in measured:
            measured[code] = width_at(setup, code)
        width = measured[code]["width_ps"]
        neighbour = code + 1 if width > TARGET_PS else code - 1
        if neighbour not in CODES or neighbour in measured:
            break
        step = abs(law_width(width, code, neighbour) - width)
        if abs(width - TARGET_PS) <= SKIP_SHARE * step:
            break
        code = neighbour
    best = min(measured, key=lambda key: (abs(measured[key]["width_ps"] - TARGET_PS), key))
    return best, measured


def trim(setup):
    best, measured = search(setup)
    return [
        ("width_ps", measured[best]["width_ps"]),
        ("code", best),
        ("peak_mv", measured[best]["peak_mv"]),
        ("width_mid_ps", measured[MIDDLE_CODE]["width_ps"]),
        ("port_rise_ps", measured[best]["rise_ps"]),
        ("port_fall_ps", measured[best]["fall_ps"]),
        ("port_edge_ps", max(measured[best]["rise_ps"], measured[best]["fall_ps"])),
    ]


def nominal_header(setup):
    """The sample's header with every mismatch library section swapped for its nominal one."""
    lines = setup.header.read_text().splitlines()
    swapped = [line.replace("_mismatch", "") if line.lower().startswith(".lib") else line
               for line in lines]
    if swapped == lines:
        raise MeasureError(f"{setup.header} selects no mismatch section")
    path = setup.folder / "header_nominal.spice"
    path.write_text("\n".join(swapped) + "\n")
    return path


MISMATCH_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil")


def block_with_leaves(lines, block):
    """The subcircuit `block` and every subcircuit that it instantiates, at any depth."""
    children = {}
    current = None
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if line.lower().startswith(".subckt"):
            current = words[1]
            children[current] = set()
        elif line.lower().startswith(".ends"):
            current = None
        elif current and words and words[0][0] in "xX":
            children[current].add(words[-1])
    keep, todo = set(), [block]
    while todo:
        name = todo.pop()
        if name not in keep:
            keep.add(name)
            todo.extend(child for child in children.get(name, ()) if child in children)
    return keep


def block_netlist(setup, block):
    """A copy of the netlist in which only the subcircuit `block` keeps its mismatch draws.

    mm_ok=0 makes a MOS exactly nominal, and leaves a resistor fixed at +1 sigma."""
    lines = setup.netlist.read_text().splitlines()
    names = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    if block not in names:
        raise MeasureError(f"{setup.netlist} has no subcircuit {block} (it has {', '.join(names)})")
    keep = block_with_leaves(lines, block)
    patched = []
    current = None
    for line in lines:
        words = line.split()
        if line.lower().startswith(".subckt"):
            current = words[1]
        elif line.lower().startswith(".ends"):
            current = None
        elif (current and current not in keep and words and words[0][0] in "xX"
              and any(word in MISMATCH_MODELS for word in words)):
            if "mm_ok" in line:
                raise MeasureError(f"{setup.netlist}: mm_ok already set in '{line}'")
            line += " mm_ok=0"
        patched.append(line)
    path = setup.folder / f"cells_{block}.spice"
    path.write_text("\n".join(patched) + "\n")
    return path


def mismatch(setup):
    # One block's draws alone, for the per-block table; no nominal run is needed for a sigma.
    block = os.environ.get("FALSPUR_MISMATCH_BLOCK")
    if block:
        sample = width_at(setup, MIDDLE_CODE, f"sample_{block}",
                          netlist=block_netlist(setup, block))
        return [("width_ps", sample["width_ps"])]

    sample = width_at(setup, MIDDLE_CODE, "sample")
    nominal = width_at(setup, MIDDLE_CODE, "nominal", nominal_header(setup))
    return [
        ("shift_ps", abs(sample["width_ps"] - nominal["width_ps"])),
        ("width_ps", sample["width_ps"]),
        ("width_nominal_ps", nominal["width_ps"]),
    ]


def trained(bench):
    def run(setup):
        best, _ = search(setup)
        progress(f"{bench} at code {best}: started")
        path = simulate(setup, f"benches/{bench}.sp", f"{bench}.dat", best, bench)
        figures = getattr(benches, bench)(path)
        progress(f"{bench} at code {best}: ended")
        return [("code", best)] + figures
    return run


def model(setup):
    # imported here, since the model bench builds on this module
    from . import model as bench
    return bench.run(setup)


RUNS = {"trim": trim, "mismatch": mismatch, "train": trained("train"),
        "ripple": trained("ripple"), "model": model}


def print_figures(figures):
    """One 'name = number' line a figure, as signoff reads a command bench."""
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1 or args[0] not in RUNS:
        print(f"error: usage: python3 -m falspur.runner {{{','.join(RUNS)}}}", file=sys.stderr)
        return 1
    try:
        figures = RUNS[args[0]](Setup())
    except MeasureError as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
