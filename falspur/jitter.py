"""Jitter estimate of the delay line from .noise at its balanced point and its crossing slope."""

import re
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import waves
from .errors import MeasureError
from .pulses import rising_edges
from .runner import MIDDLE_CODE, ROOT, simulate

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
BAND = (1e6, 100e9)
RESISTOR_BAND = (1e6, 100e6)
RESISTOR_TOLERANCE = 0.05
RESISTORS = ("rppd", "rsil")
TOTAL_TOLERANCE = 0.02
BALANCE_LIMIT = 2e-3
BALANCES = ("balance_e", "balance_d", "balance_n1", "balance_n2", "balance_n3", "balance_n4",
            "balance_l")
FIT_SPAN = 5e-12
STAGE = 3
LIMITS = ROOT / "signoff" / "falspur.limits.toml"
SECTIONS = {
    "cornermoslv.lib": "mos_{process}",
    "cornermoshv.lib": "mos_{process}",
    "cornerres.lib": "res_{res}",
    "cornercap.lib": "cap_{cap}",
    "cornerhbt.lib": "hbt_{hbt}",
    "cornerdio.lib": "dio_{process}",
}
FIGURE = re.compile(r"^(\S.*?)\s+=\s+(\S+)\s*$")
TEMPERATURE = re.compile(r"TEMP\s*=\s*(\S+)")
MOS_MODEL = re.compile(r"sg13_\w+_[np]mos")
MOS_NOISE = re.compile(r"nsg13_\w+_[np]mos")
FIGURES = ("noise_mv", "resistor_pct", "mos_pct", "slope_mv_per_ps", "jitter_estimate_fs",
           "stage_noise_mv", "stage_slope_mv_per_ps", "stage_jitter_estimate_fs")


# spectra

def integrate_rms(frequency, density, start, stop):
    """Rms of a noise density (per root hertz) over [start, stop], trapezoids on the power."""
    f = np.asarray(frequency, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.size < 2 or f.shape != d.shape:
        raise MeasureError("a spectrum needs at least two points and one density per frequency")
    if not stop > start:
        raise MeasureError(f"empty band {start:.4g} Hz to {stop:.4g} Hz")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency does not increase")
    if not np.all(np.isfinite(d)) or np.any(d < 0):
        raise MeasureError("density is negative or not finite")

    # A relative slack of 1e-6 lets the last point of a decade sweep count as the band's end.
    if f[0] > start * (1 + 1e-6):
        raise MeasureError(
            f"spectrum starts at {f[0]:.4g} Hz, after the band's start {start:.4g} Hz")
    if f[-1] < stop * (1 - 1e-6):
        raise MeasureError(
            f"spectrum ends at {f[-1]:.4g} Hz, before the band's end {stop:.4g} Hz")

    power = d ** 2
    inner = (f > start) & (f < stop)
    x = np.concatenate([[start], f[inner], [stop]])
    y = np.concatenate([[np.interp(start, f, power)], power[inner], [np.interp(stop, f, power)]])
    return float(np.sqrt(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))))


def spectrum(path):
    data = waves.read(path, ["onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"]


def resistor_error(frequency, density, ohms, kelvin, start, stop):
    """Worst relative distance of a density from sqrt(4kTR) inside the band."""
    f = np.asarray(frequency, dtype=float)
    d = np.asarray(density, dtype=float)
    if not ohms > 0 or not kelvin > 0:
        raise MeasureError(f"resistance {ohms:g} ohm and temperature {kelvin:g} K must be positive")
    inside = (f >= start * (1 - 1e-6)) & (f <= stop * (1 + 1e-6))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} Hz and {stop:.4g} Hz")
    expected = np.sqrt(4 * BOLTZMANN * kelvin * ohms)
    ratio = d[inside] / expected - 1
    return float(ratio[np.argmax(np.abs(ratio))]), float(expected)


# transient

def crossing_slope(t, v, after, direction, span=FIT_SPAN):
    """Time and slope of the first zero crossing of v after a time, in one direction.

    The slope is that of a parabola through the samples within span of the crossing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= 0
    if direction == "falling":
        hits = above[:-1] & ~above[1:]
    elif direction == "rising":
        hits = ~above[:-1] & above[1:]
    else:
        raise ValueError(f"direction must be rising or falling, not {direction!r}")
    index = np.flatnonzero(hits & (t[:-1] >= after))
    if index.size == 0:
        raise MeasureError(f"no {direction} zero crossing after {after * 1e9:.4f} ns")

    i = index[0]
    crossing = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    near = np.abs(t - crossing) <= span
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than three samples within {span * 1e12:g} ps of the crossing "
                           f"at {crossing * 1e9:.4f} ns")
    # Fit in picoseconds to keep the fit well conditioned.
    x = (t[near] - crossing) * 1e12
    slope = np.polyfit(x, v[near], 2)[1] * 1e12
    if (slope < 0) != (direction == "falling"):
        raise MeasureError(f"the fitted slope at {crossing * 1e9:.4f} ns is not {direction}")
    return float(crossing), float(slope)


def slopes(path):
    """Slopes of the line output and of the third stage after the second trigger edge."""
    stage = f"n{STAGE}"
    names = ["v(trigsrc)", "v(xdut.xcore.l)", "v(xdut.xcore.lb)",
             f"v(xdut.xcore.{stage}p)", f"v(xdut.xcore.{stage}n)"]
    data = waves.read(path, names)
    t = data["time"]
    trigger = data["v(trigsrc)"]
    edges = rising_edges(t, trigger, np.max(trigger) / 2)
    if edges.size < 2:
        raise MeasureError(f"{path}: {edges.size} rising trigger edges, needs two")
    line = data["v(xdut.xcore.l)"] - data["v(xdut.xcore.lb)"]
    middle = data[names[3]] - data[names[4]]
    try:
        _, line_slope = crossing_slope(t, line, edges[1], "falling")
        _, stage_slope = crossing_slope(t, middle, edges[1], "rising")
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return line_slope, stage_slope


# ngspice printouts

def _lines(path):
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def _number(path, number, name, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: line {number}: '{text}' is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}: line {number}: '{name}' is not finite")
    return value


def read_figures(path, names):
    """The named values of a file of 'name = value' lines, such as an ngspice print."""
    found = {}
    for number, line in enumerate(_lines(path), 1):
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            found[match[1]] = _number(path, number, match[1], match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def device_noise(path):
    """Total output noise and each device's part, from 'print all' after a .noise run.

    A device lists its noise sources under its own name followed by '_' or a space. The total
    that ngspice 45 prints under the bare name of an OSDI device does not match its sources
    (the sources do add up to onoise_total), so each device is summed from its sources."""
    entries = []
    for number, line in enumerate(_lines(path), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: line {number} is not 'name = value'")
        if match[1].startswith("onoise_total"):
            entries.append((match[1], _number(path, number, match[1], match[2])))
    totals = [value for name, value in entries if name == "onoise_total"]
    if len(totals) != 1:
        raise MeasureError(f"{path}: {len(totals)} lines of onoise_total, expected one")
    total = totals[0]

    entries = [(name[len("onoise_total_"):], value) for name, value in entries
               if name.startswith("onoise_total_")]
    names = {name for name, _ in entries}
    parents = {}
    for name, _ in entries:
        cuts = [index for index, letter in enumerate(name) if letter in "_ "]
        parents[name] = next((name[:index] for index in cuts if name[:index] in names), None)
    power = {}
    for name, value in entries:
        if parents[name] is not None:
            power[parents[name]] = power.get(parents[name], 0.0) + value ** 2
    for name, value in entries:
        if parents[name] is None and name not in power:
            power[name] = value ** 2
    if not power:
        raise MeasureError(f"{path}: no device noise")

    devices = {name: float(np.sqrt(value)) for name, value in power.items()}
    summed = np.sqrt(sum(power.values()))
    if not total > 0 or abs(summed / total - 1) > TOTAL_TOLERANCE:
        raise MeasureError(f"{path}: the devices add up to {summed:.4g} V, "
                           f"onoise_total is {total:.4g} V")
    return total, devices


def kind(device):
    last = device.rsplit(".", 1)[-1]
    if last == "nr1":
        return "resistor"
    if MOS_NOISE.fullmatch(last):
        return "mos"
    return "other"


def shares(devices):
    """Fraction of the noise power from kit resistors, MOS and the rest."""
    power = {"resistor": 0.0, "mos": 0.0, "other": 0.0}
    for name, value in devices.items():
        power[kind(name)] += value ** 2
    total = sum(power.values())
    if not total > 0:
        raise MeasureError("every device is silent")
    return {key: value / total for key, value in power.items()}


def stage_devices(netlist, nets, subckt="core"):
    """Instances of a subcircuit whose channel or resistor body touches one of the nets."""
    wanted = {net.lower() for net in nets}
    lines = []
    for line in _lines(netlist):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside = False
    found = set()
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] == "x":
            if any(MOS_MODEL.fullmatch(word) for word in words):
                touched = {words[1], words[3]}
            elif "rppd" in words or "rsil" in words or "rhigh" in words:
                touched = {words[1], words[2]}
            else:
                continue
            if touched & wanted:
                found.add(words[0])
    if not found:
        raise MeasureError(f"{netlist}: no device of {subckt} on {', '.join(sorted(wanted))}")
    return found


def own_noise(devices, instances, prefix="xcore"):
    """Rms of the contributions of the listed instances."""
    chosen = [value for name, value in devices.items()
              if name.startswith("n.") and name[2:].rsplit(".", 1)[0] in
              {f"{prefix}.{instance}" for instance in instances}]
    if not chosen:
        raise MeasureError(f"no noise from the instances {', '.join(sorted(instances))}")
    return float(np.sqrt(sum(value ** 2 for value in chosen)))


# runs

def corner_header(base, name, target, limits=LIMITS):
    """The sign-off header of one corner, written from another corner's header."""
    corners = {corner["name"]: corner
               for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    if name not in corners:
        raise MeasureError(f"{limits} has no corner {name} (it has {', '.join(corners)})")
    corner = corners[name]

    lines = _lines(base)
    result = []
    seen = set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        key = words[0].lower() if words else ""
        if number == 1 and line.startswith("*"):
            result.append(f"* {name}")
        elif key == ".lib":
            library = Path(words[1]).name.lower()
            if len(words) != 3 or library not in SECTIONS:
                raise MeasureError(f"{base}: line {number}: unknown library line '{line}'")
            result.append(f"{words[0]} {words[1]} {SECTIONS[library].format(**corner)}")
            seen.add(library)
        elif key == ".temp":
            result.append(f".temp {corner['temp']:g}")
            seen.add(key)
        elif key == ".param" and words[1].lower().startswith("vdd="):
            result.append(f".param vdd={corner['vdd']:g}")
            seen.add("vdd")
        else:
            result.append(line)
    missing = sorted({*SECTIONS, ".temp", "vdd"} - seen)
    if missing:
        raise MeasureError(f"{base}: no line for {', '.join(missing)}")
    Path(target).write_text("\n".join(result) + "\n")
    return Path(target)


def copy_spiceinit(base, folder):
    """The sign-off run's .spiceinit, which loads the kit's compact models, into a run folder."""
    source = Path(base) / ".spiceinit"
    if not source.exists():
        raise MeasureError(f"{source} does not exist; copy it from the sign-off run's spice folder")
    (Path(folder) / ".spiceinit").write_text(source.read_text())


def run(folder, header, netlist, body, outputs, tag):
    """Run a bench and return its output files, the first renamed with the tag."""
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    setup = SimpleNamespace(folder=folder, header=header, netlist=netlist)
    kept = simulate(setup, body, outputs[0], MIDDLE_CODE, tag)

    # A later analysis that gives up leaves the earlier plot current, so its prints would
    # repeat the earlier figures under the new file names.
    if "aborted" in (folder / f"{tag}.log").read_text(errors="replace"):
        raise MeasureError(f"an analysis of {folder / tag}.sp was aborted, see {folder / tag}.log")
    others = [folder / name for name in outputs[1:]]
    for path in others:
        if not path.exists():
            raise MeasureError(f"{folder / tag}.sp wrote no {path.name}, see {folder / tag}.log")
    return [kept, *others]


def _inputs(base):
    base = Path(base)
    for name in ("header.spice", "cells.spice"):
        if not (base / name).exists():
            raise MeasureError(f"{base / name} does not exist")
    return base / "header.spice", base / "cells.spice"


def resistors(base):
    base_header, netlist = _inputs(base)
    folder = Path(base) / "resistors"
    folder.mkdir(parents=True, exist_ok=True)
    header = corner_header(base_header, "tt", folder / "header.spice")
    copy_spiceinit(base, folder)
    paths = run(folder, header, netlist, "benches/noise_resistors.sp",
                ["noise_rppd.dat", "noise_rsil.dat", "resistors.txt"], "resistors")
    return resistor_figures(paths[:2], paths[2], folder / "resistors.log")


def resistor_figures(spectra, values, log):
    """Each resistor's noise against sqrt(4kTR), and the resistors that miss it."""
    temperatures = {float(match) for line in _lines(log) for match in TEMPERATURE.findall(line)}
    if len(temperatures) != 1:
        raise MeasureError(f"{log}: expected one analysis temperature, "
                           f"found {sorted(temperatures)}")
    kelvin = temperatures.pop() + ZERO_CELSIUS

    ohms = read_figures(values, [f"r_{name}" for name in RESISTORS])
    figures = [("temperature_c", kelvin - ZERO_CELSIUS)]
    failures = []
    for name, path in zip(RESISTORS, spectra):
        frequency, density = spectrum(path)
        error, expected = resistor_error(frequency, density, ohms[f"r_{name}"], kelvin,
                                         *RESISTOR_BAND)
        figures += [(f"{name}_ohm", ohms[f"r_{name}"]), (f"{name}_expected_nv", expected * 1e9),
                    (f"{name}_error_pct", error * 100)]
        if abs(error) > RESISTOR_TOLERANCE:
            failures.append(f"{name} noise is {error * 100:+.1f}% off sqrt(4kTR)")
    return figures, failures


def check_balance(path):
    """Fail unless every stage's differential output sits within the limit of zero."""
    balance = read_figures(path, BALANCES)
    off = [name for name in BALANCES if abs(balance[name]) > BALANCE_LIMIT]
    if off:
        raise MeasureError(f"{path}: not balanced, " + ", ".join(
            f"{name} = {balance[name] * 1e3:.2f} mV" for name in off))
    return balance


def corner(base, name):
    base_header, netlist = _inputs(base)
    folder = Path(base) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "jitter.txt").unlink(missing_ok=True)
    header = corner_header(base_header, name, folder / "header.spice")
    copy_spiceinit(base, folder)

    # balanced line
    noise_path, balance_path, line_path, stage_path = run(
        folder, header, netlist, "benches/noise_line.sp",
        ["noise_l.dat", "balance.txt", "devices_l.txt", "devices_n3.txt"], "noise")
    check_balance(balance_path)

    # line noise
    noise = integrate_rms(*spectrum(noise_path), *BAND)
    total, devices = device_noise(line_path)
    if abs(noise / total - 1) > TOTAL_TOLERANCE:
        raise MeasureError(
            f"{noise_path}: integrates to {noise:.4g} V, ngspice gives {total:.4g} V")
    parts = shares(devices)

    # one stage, its own devices only
    _, stage_devices_noise = device_noise(stage_path)
    instances = stage_devices(netlist, [f"n{STAGE}p", f"n{STAGE}n", f"xs{STAGE}_cs"])
    stage_noise = own_noise(stage_devices_noise, instances)

    # crossing slopes
    slope_path = run(folder, header, netlist, "benches/noise_slope.sp", ["slope.dat"], "slope")[0]
    line_slope, stage_slope = slopes(slope_path)

    figures = [
        ("noise_mv", noise * 1e3),
        ("resistor_pct", parts["resistor"] * 100),
        ("mos_pct", parts["mos"] * 100),
        ("slope_mv_per_ps", line_slope * 1e3 * 1e-12),
        ("jitter_estimate_fs", noise / abs(line_slope) * 1e15),
        ("stage_noise_mv", stage_noise * 1e3),
        ("stage_slope_mv_per_ps", stage_slope * 1e3 * 1e-12),
        ("stage_jitter_estimate_fs", stage_noise / abs(stage_slope) * 1e15),
    ]
    (folder / "jitter.txt").write_text("".join(f"{key} = {value:.6g}\n" for key, value in figures))
    return figures


def table(base, names):
    rows = ["| corner | line noise (mV rms) | resistors (% of power) | MOS (% of power) "
            "| slope (mV/ps) | line jitter estimate (fs rms) "
            f"| stage {STAGE} jitter estimate (fs rms) |",
            "|---|---|---|---|---|---|---|"]
    for name in names:
        values = read_figures(Path(base) / name / "jitter.txt", FIGURES)
        rows.append(
            f"| {name} | {values['noise_mv']:.2f} | {values['resistor_pct']:.0f} "
            f"| {values['mos_pct']:.0f} | {values['slope_mv_per_ps']:.2f} "
            f"| {values['jitter_estimate_fs']:.0f} | {values['stage_jitter_estimate_fs']:.0f} |")
    return rows


USAGE = ("usage: python3 -m falspur.jitter resistors FOLDER | corner NAME FOLDER | "
         "table FOLDER NAME...")


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    try:
        if args[:1] == ["resistors"] and len(args) == 2:
            figures, failures = resistors(args[1])
            for key, value in figures:
                print(f"{key} = {value:.6g}")
            if failures:
                raise MeasureError(
                    "; ".join(failures) + ", so the jitter estimate cannot be trusted")
        elif args[:1] == ["corner"] and len(args) == 3:
            for key, value in corner(args[2], args[1]):
                print(f"{key} = {value:.6g}")
        elif args[:1] == ["table"] and len(args) >= 3:
            print("\n".join(table(args[1], args[2:])))
        else:
            print("error: " + USAGE, file=sys.stderr)
            return 1
    except MeasureError as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
