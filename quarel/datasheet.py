"""Datasheet curves"""

import argparse
import math
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.pyplot as pyplot
import numpy
from matplotlib.lines import Line2D

from quarel import sweeps

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/curves.toml"
OUT = Path("build/curves")
SWEEPS = Path("build/sweeps/sweeps.csv")
DOC = Path("doc")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
STYLES = ("-", "--", ":")
SIZE = (6, 3.5)
DPI = 100

LOADS = (10e-6, 500e-6)
RAILS = (1.5, 2.0, 3.0)
LOOP_RAIL = 2.0
TARGET = 1.1

# carrier onset of benches/startup.sp (ton of the link)
ONSET = 10e-9


class DatasheetError(RuntimeError):
    """A run that failed, or a data file that is missing or garbled."""


def say(text):
    print(f"datasheet: {text}", flush=True)


def load_label(load):
    return f"{load * 1e6:g} uA" if load < 1e-3 else f"{load * 1e3:g} mA"


def folder_label(load):
    return f"{load * 1e6:g}u"


def rail_label(rail):
    return f"{rail:.1f}".replace(".", "v")


# data files


def read_table(path, columns, least=2):
    """Numbers of a whitespace table, as ngspice's wrdata writes it."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text()
    if text and not text.endswith("\n"):
        raise DatasheetError(f"{path} is cut short inside its last line")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise DatasheetError(f"{path}:{number} has {len(fields)} columns, {columns} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{number} is not numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}:{number} is not finite")
        rows.append(values)
    if len(rows) < least:
        raise DatasheetError(f"{path} has {len(rows)} rows, at least {least} expected")
    return numpy.array(rows)


def read_wrdata(path, vectors, least=2):
    """Scale and vectors of a wrdata file that repeats the scale before each vector."""
    table = read_table(path, 2 * vectors, least)
    scale = table[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not numpy.allclose(table[:, column], scale, rtol=1e-9, atol=0):
            raise DatasheetError(f"{path} has scale columns that disagree")
    return scale, [table[:, column + 1] for column in range(0, 2 * vectors, 2)]


def find_data(folder, name):
    """The one data file of a name under a run folder."""
    found = sorted(Path(folder).rglob(name))
    if not found:
        raise DatasheetError(f"no {name} under {folder}")
    if len(found) > 1:
        raise DatasheetError(f"{len(found)} files {name} under {folder}, one expected")
    return found[0]


def check_span(path, scale, first, last, tolerance):
    if abs(scale[0] - first) > tolerance or abs(scale[-1] - last) > tolerance:
        raise DatasheetError(f"{path} runs from {scale[0]:g} to {scale[-1]:g}, not {first:g} to {last:g}")


def read_output(folder):
    """VOUT against load at each rail and against the rail at each load, from one curve_output run."""
    curves = {"load": {}, "rail": {}}
    for rail in RAILS:
        path = find_data(folder, f"load_{rail_label(rail)}.data")
        load, (vout,) = read_wrdata(path, 1)
        check_span(path, load, LOADS[0], LOADS[-1], 1e-9)
        curves["load"][rail] = (load, vout)
    for load in LOADS:
        halves = []
        for direction in ("down", "up"):
            path = find_data(folder, f"rail_{folder_label(load)}_{direction}.data")
            supply, (vrect, vout) = read_wrdata(path, 2)
            check_span(path, supply, 2.0, 1.2 if direction == "down" else 3.0, 1e-6)
            halves.append((vrect, vout))
        (down_rail, down_out), (up_rail, up_out) = halves

        # join both halves at 2.0 V, which each holds
        rail = numpy.concatenate([down_rail[::-1], up_rail[1:]])
        vout = numpy.concatenate([down_out[::-1], up_out[1:]])
        curves["rail"][load] = (rail, vout)
    return curves


def read_loop(folder):
    """Frequency, loop gain in dB and phase in degrees from one loop run."""
    path = find_data(folder, "loop_gain.data")
    frequency, (gain, phase) = read_wrdata(path, 2)
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DatasheetError(f"{path} has a frequency that does not rise")
    return frequency, gain, phase


def read_startup(folder):
    """Time from carrier onset, VRECT, VOUT and PG from one start-up run."""
    path = find_data(folder, "startup.data")
    seconds, (vrect, vout, pg) = read_wrdata(path, 3)
    if numpy.any(numpy.diff(seconds) < 0):
        raise DatasheetError(f"{path} has a time that runs back")
    return seconds - ONSET, vrect, vout, pg


def read_sweeps(path):
    """Rows of the received-power sweep, each with its corner and numbers."""
    try:
        rows = sweeps.read_csv(path, sweeps.SWEEP_COLUMNS)
    except sweeps.SweepError as error:
        raise DatasheetError(str(error)) from None
    if not rows:
        raise DatasheetError(f"{path} has no rows")
    return rows


# plots


def corner_handles(corners):
    return [Line2D([], [], color=COLOURS.get(corner, "black"), label=corner) for corner in corners]


def style_handles(labels):
    return [Line2D([], [], color="black", linestyle=STYLES[index % len(STYLES)], label=label)
            for index, label in enumerate(labels)]


def footer(figure, text):
    """Write the source of a figure under it and return the share of the height that it takes."""
    lines = textwrap.wrap(text, 125)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="dimgray", ha="left", va="bottom")
    return 0.015 + 9 * len(lines) / (figure.get_figheight() * DPI)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    say(f"wrote {shown} ({path.stat().st_size // 1024} kB)")
    return path


def plot_efficiency(rows, path, note="Verilog-A model figures from build/sweeps/sweeps.csv (make sweeps), not transistors"):
    """Efficiency and rail against received power, a line for each corner and load."""

    # group the points into lines
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["iload_a"]), []).append(row)
    for (corner, load), points in groups.items():
        if len(points) < 2:
            raise DatasheetError(f"{corner} at {load_label(load)} has {len(points)} point, at least 2 expected")
        points.sort(key=lambda row: row["received_power_w"])
    corners = list(dict.fromkeys(corner for corner, _ in groups))
    loads = sorted({load for _, load in groups})

    with pyplot.rc_context({"font.size": 7}):
        figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE)
        for (corner, load), points in groups.items():
            power = numpy.array([row["received_power_w"] for row in points]) * 1e3
            style = dict(color=COLOURS.get(corner, "black"), linestyle=STYLES[loads.index(load) % len(STYLES)])
            left.plot(power, [row["efficiency_pct"] for row in points], **style)
            right.plot(power, [row["vrect_v"] for row in points], **style)
        left.set_ylabel("rectifier efficiency (%)")
        right.set_ylabel("VRECT (V)")
        for axes in (left, right):
            axes.set_xlabel("received power (mW)")
            axes.grid(True, alpha=0.3)
        left.legend(handles=corner_handles(corners), loc="lower right")
        right.legend(handles=style_handles([load_label(load) for load in loads]), loc="lower right")
        figure.suptitle("Model: rectifier efficiency and rail against received power")
        figure.tight_layout(rect=(0, footer(figure, note), 1, 1))
    return save(figure, path)


def plot_output(curves, path, note=""):
    """VOUT against load and against the rail, a colour for each corner."""
    with pyplot.rc_context({"font.size": 7}):
        figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE)
        for corner, curve in curves.items():
            colour = COLOURS.get(corner, "black")
            for index, rail in enumerate(sorted(curve["load"])):
                load, vout = curve["load"][rail]
                left.plot(load * 1e3, vout, color=colour, linestyle=STYLES[index % len(STYLES)])
            for index, load in enumerate(sorted(curve["rail"])):
                rail, vout = curve["rail"][load]
                right.plot(rail, vout, color=colour, linestyle=STYLES[index % len(STYLES)])
        first = next(iter(curves.values()))

        # shade the rails below the specified range
        right.axvspan(1.2, 1.5, color="0.92", zorder=0)
        right.text(1.4, 0.5, "below\nrange", transform=right.get_xaxis_transform(), ha="center", fontsize=6)
        left.set_xlabel("load current (mA)")
        right.set_xlabel("VRECT (V)")
        for axes in (left, right):
            axes.set_ylabel("VOUT (V)")
            axes.grid(True, alpha=0.3)
        left.legend(handles=corner_handles(curves) + style_handles([f"{rail:.1f} V" for rail in sorted(first["load"])]),
                    loc="lower left", ncol=2)
        right.legend(handles=style_handles([load_label(load) for load in sorted(first["rail"])]), loc="lower right")
        left.set_title("against load")
        right.set_title("against rail")
        figure.suptitle("Transistors: regulated output")
        figure.tight_layout(rect=(0, footer(figure, note), 1, 1))
    return save(figure, path)


def plot_loop(curves, path, note=""):
    """Loop gain and phase against frequency, a colour for each corner and a line style for each load."""
    with pyplot.rc_context({"font.size": 7}):
        figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
        loads = sorted({load for curve in curves.values() for load in curve})
        for corner, curve in curves.items():
            for load, (frequency, gain, phase) in curve.items():
                style = dict(color=COLOURS.get(corner, "black"), linestyle=STYLES[loads.index(load) % len(STYLES)])
                top.semilogx(frequency, gain, **style)
                bottom.semilogx(frequency, phase, **style)
        top.axhline(0, color="black", linewidth=0.6)
        bottom.axhline(-180, color="black", linewidth=0.6)
        top.set_ylabel("loop gain (dB)")
        bottom.set_ylabel("phase (deg)")
        bottom.set_xlabel("frequency (Hz)")
        for axes in (top, bottom):
            axes.grid(True, which="both", alpha=0.3)
        top.legend(handles=corner_handles(curves) + style_handles([load_label(load) for load in loads]),
                   loc="upper right", ncol=2)
        figure.suptitle(f"Transistors: regulator loop gain at {LOOP_RAIL:.1f} V")
        figure.tight_layout(rect=(0, footer(figure, note), 1, 1))
    return save(figure, path)


def plot_startup(curves, path, note=""):
    """VRECT, VOUT and PG against time from carrier onset, a colour for each corner."""
    with pyplot.rc_context({"font.size": 7}):
        figure, panels = pyplot.subplots(3, 1, figsize=(SIZE[0], 4.5), sharex=True)
        for corner, (seconds, vrect, vout, pg) in curves.items():
            for axes, values in zip(panels, (vrect, vout, pg)):
                axes.plot(seconds * 1e6, values, color=COLOURS.get(corner, "black"), linewidth=0.8)
        for axes, name in zip(panels, ("VRECT", "VOUT", "PG")):
            axes.set_ylabel(f"{name} (V)")
            axes.grid(True, alpha=0.3)

        # shade the 8% band that ends the start-up time
        panels[1].axhspan(0.92 * TARGET, 1.08 * TARGET, color="0.9", zorder=0)
        panels[-1].set_xlabel("time from carrier onset (us)")
        panels[0].legend(handles=corner_handles(curves), loc="lower right", ncol=3)
        figure.suptitle("Transistors: start-up at 1.2 times the minimum drive, 10 uA")
        figure.tight_layout(rect=(0, footer(figure, note), 1, 1))
    return save(figure, path)


# runs


def configuration(path):
    """Benches and cells of a configuration and its includes, by name."""
    benches, cells, pending, seen = {}, {}, [path], set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        try:
            data = tomllib.loads((ROOT / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {name}: {error}") from error
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        cells.update({cell["name"]: cell for cell in data.get("cell", [])})
    return benches, cells


def netlists(bench, config=CONFIG):
    """Which cells of a bench are simulated from their extraction; every extraction must exist."""
    benches, cells = configuration(config)
    if bench not in benches:
        raise DatasheetError(f"{config} has no bench {bench}")
    blocks = benches[bench].get("cell", [])
    blocks = [blocks] if isinstance(blocks, str) else blocks
    extracted = [name for name in blocks if cells.get(name, {}).get("extracted")]
    for name in extracted:
        if not (ROOT / cells[name]["extracted"]).is_file():
            raise DatasheetError(f"{cells[name]['extracted']} is missing; run make extract")
    schematic = [name for name in blocks if name not in extracted]
    text = []
    if extracted:
        text.append("extracted " + ", ".join(extracted))
    if schematic:
        text.append("schematic " + ", ".join(schematic))
    return "; ".join(text)


def simulate(bench, corner, out, at=(), config=CONFIG):
    """One signoff sim of one bench at one corner in its own folder; its console goes to a log beside it."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    # keep the console beside the run folder, which signoff empties
    log = ROOT / f"{out}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    say(f"running {' '.join(command)}")
    start = time.monotonic()
    with log.open("w") as handle:
        handle.write("$ " + " ".join(command) + "\n")
        handle.flush()
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise DatasheetError(f"cannot start signoff: {error}") from error
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise DatasheetError(f"{bench} at {corner} exited with {result.returncode} after {seconds:.0f} s; see {log}")
    say(f"{bench} at {corner} done in {seconds:.0f} s")
    return ROOT / out


def corner_curves(bench, read, plot, name, corners=CORNERS):
    """One run of a bench at each corner, plotted together."""
    note = f"make datasheet, signoff sim {CONFIG} {bench}: {netlists(bench)}"
    curves = {}
    for corner in corners:
        folder = simulate(bench, corner, OUT / name / corner)
        curves[corner] = read(folder)
    return plot(curves, ROOT / DOC / f"curve-{name}.png", note)


def output_curves(corners=CORNERS):
    return corner_curves("curve_output", read_output, plot_output, "output", corners)


def loop_curves(corners=CORNERS):
    note = f"make datasheet, signoff sim {CONFIG} loop: {netlists('loop')}"
    curves = {}
    for corner in corners:
        curves[corner] = {}

        # run each load in a folder of its own
        for load in LOADS:
            out = OUT / "loop" / f"{corner}_{folder_label(load)}"
            folder = simulate("loop", corner, out, [("vdd", LOOP_RAIL), ("iload", f"{load:g}")])
            curves[corner][load] = read_loop(folder)
    return plot_loop(curves, ROOT / DOC / "curve-loop.png", note)


def startup_curves(corners=CORNERS):
    return corner_curves("startup", read_startup, plot_startup, "startup", corners)


def efficiency_curve(path=SWEEPS):
    say(f"reading {path}")
    rows = read_sweeps(ROOT / path)
    return plot_efficiency(rows, ROOT / DOC / "curve-efficiency.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=("all", "transistor", "model"), default="all",
                        help="transistor curves from their runs, the model curve from the sweep, or both")
    args = parser.parse_args(argv)
    start = time.monotonic()
    if args.part == "all" and not (ROOT / SWEEPS).is_file():
        say(f"{SWEEPS} is missing, so the efficiency curve will fail after the transistor curves "
            "(--part transistor makes those alone)")
    try:
        # make the transistor curves
        if args.part in ("all", "transistor"):
            output_curves()
            loop_curves()
            startup_curves()

        # make the model curve
        if args.part in ("all", "model"):
            efficiency_curve()
    except DatasheetError as error:
        say(f"failed: {error}")
        return 1
    say(f"done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
