"""Received-power sweeps of the model, with transistor spot checks."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy

from quarel import efficiency, model, run, tables

LOADS = (10e-6, 100e-6, 500e-6)
FIRST_FACTOR = 0.9
STEP = 1.08
MOST_POINTS = 30
RAIL_TOP = 3.0
SETTLE_RUNS = 3
DRIFT_LIMIT_V = 1e-3
MOST_FAILURES = 4

# Spot checks near these model rails, all under the limiter threshold, which the model leaves out
SPOT_RAILS = (1.6, 2.0, 2.4)
SPOT_START_MAX = 2.5

RECORD = "sweep_model.dat"
RECORD_COLUMNS = ("time", "v(rfp)", "v(rfn)", "i(vsense_p)", "i(vsense_n)", "v(vrect)", "v(vout)", "v(pg)")
SWEEP_COLUMNS = ("corner", "iload_a", "drive_v", "received_power_w", "vrect_v", "vout_v", "pg_v", "efficiency_pct")
SPOT_COLUMNS = ("corner", "iload_a", "drive_v", "vrect_model_v", "vrect_transistor_v", "vout_model_v",
                "vout_transistor_v")
FAILURE_COLUMNS = ("corner", "iload_a", "drive_v", "run", "reason")
TEXT_COLUMNS = ("corner", "run", "reason")
OUT = Path("build/sweeps")
RECORD_DOC = Path("doc/sweeps.rst")
COMMAND = "make sweeps"


class SweepError(RuntimeError):
    """A sweep point or record that cannot be used."""


def progress(text):
    print(f"sweeps: {text}", file=sys.stderr, flush=True)


# Model points

def supply_current(rail, out, load, params):
    """Current that the supply draws from VRECT in the model, which in steady state the rectifier delivers."""
    fixed = model.FIXED
    return load + params["iq"] * numpy.tanh(rail / fixed["vq"]) + out / fixed["rfeedback"]


def model_point(env, folder, params, drive, load, preset):
    """Settled rail, output, power good, received power and rectifier efficiency of the model at one drive."""
    for attempt in range(SETTLE_RUNS):
        model.simulate(run.ROOT / "benches" / "sweep_model.sp", env, folder,
                       {"drive": f"{drive:.6g}", "iload": f"{load:.6g}", "vrect_start": f"{preset:.6g}"})
        rows = model.read_table(Path(folder) / RECORD, RECORD_COLUMNS)
        rail, out = rows[:, 5], rows[:, 6]
        columns = numpy.column_stack([rows[:, :6], supply_current(rail, out, load, params)])
        try:
            eta, pin, _, _ = efficiency.efficiency(columns, drift_limit=DRIFT_LIMIT_V)
        except efficiency.EfficiencyError as error:
            if "not settled" not in str(error) or attempt == SETTLE_RUNS - 1:
                raise SweepError(str(error)) from None
            preset = float(rail[-1])
            continue
        last = rows[:, 0] >= rows[-1, 0] - model.PERIOD
        return {
            "received_power_w": pin,
            "vrect_v": float(numpy.mean(rail[last])),
            "vout_v": float(numpy.mean(out[last])),
            "pg_v": float(numpy.min(rows[last, 7])),
            "efficiency_pct": eta,
        }
    raise SweepError(f"the rail did not settle in {SETTLE_RUNS} runs")


def sweep(env, folder, params, corner, load, drive_min, failures):
    """Model points from below minimum drive until the rail reaches the top of its range."""
    points = []
    drive = FIRST_FACTOR * drive_min
    preset = 1.0
    missed = 0
    for _ in range(MOST_POINTS):
        try:
            point = model_point(env, folder, params, drive, load, preset)
        except (SweepError, model.ModelError, run.RunError) as error:
            failures.append({"corner": corner, "iload_a": load, "drive_v": drive, "run": "model",
                             "reason": str(error)})
            progress(f"{corner} {load * 1e3:.3g} mA drive {drive:.4g} V: model failed: {error}")
            missed += 1
            if missed == MOST_FAILURES:
                return points
            drive *= STEP
            continue
        missed = 0
        points.append({"corner": corner, "iload_a": load, "drive_v": drive, **point})
        progress(f"{corner} {load * 1e3:.3g} mA drive {drive:.4g} V: rail {point['vrect_v']:.4f} V, "
                 f"efficiency {point['efficiency_pct']:.2f}%")
        if point["vrect_v"] >= RAIL_TOP:
            return points
        preset = point["vrect_v"] + 0.1
        drive *= STEP
    failures.append({"corner": corner, "iload_a": load, "drive_v": drive, "run": "model",
                     "reason": f"the rail stayed under {RAIL_TOP} V after {MOST_POINTS} points"})
    return points


# Transistor spot checks

def spot_points(points):
    """The sweep points nearest each spot-check rail, each taken once."""
    chosen = []
    for rail in SPOT_RAILS:
        nearest = min(points, key=lambda point: abs(point["vrect_v"] - rail), default=None)
        if nearest is not None and nearest not in chosen:
            chosen.append(nearest)
    return chosen


def spot_check(env, folder, corner_params, point):
    """Whole chain on transistors at the drive and load of one model point."""
    params = {
        **corner_params,
        "drive_factor": f"{point['drive_v'] / corner_params['drive_min']:.6g}",
        "iload": f"{point['iload_a']:.6g}",
        "vrect_start": f"{min(point['vrect_v'], SPOT_START_MAX):.4g}",
    }
    log = model.simulate(run.ROOT / "benches" / "chain.sp", env, folder, params, name="spot", hint_scope="xquarel")
    found = dict(run.figures(log))
    for name in ("vrect_v", "vout_v"):
        if name not in found or not math.isfinite(found[name]):
            raise SweepError(f"the chain run printed no {name}")
    return found["vrect_v"], found["vout_v"]


# Files

def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row[key] for key in columns})


def read_csv(path, columns):
    """Rows of a sweep record, with every column but the text ones as numbers."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing; it is written by make sweeps")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(name.strip() for name in header) != tuple(columns):
            raise SweepError(f"{path} has the header {header}, not {','.join(columns)}")
        for fields in reader:
            if not "".join(fields).strip():
                continue
            where = f"{path}:{reader.line_num}"
            if len(fields) != len(columns):
                raise SweepError(f"{where} has {len(fields)} fields, {len(columns)} expected")
            row = {}
            for key, field in zip(columns, fields):
                field = field.strip()
                if key in TEXT_COLUMNS:
                    row[key] = field
                    continue
                try:
                    row[key] = float(field)
                except ValueError:
                    raise SweepError(f"{where} is not numbers: {','.join(fields)}") from None
                if not math.isfinite(row[key]):
                    raise SweepError(f"{where} is not finite")
            if not row["corner"]:
                raise SweepError(f"{where} has no corner")
            rows.append(row)
    return rows


# Bench

def bench():
    """Fit the model at the corner, sweep the drive at each load, and rerun three points on the transistors."""
    if not model.OSDI.is_file():
        raise SweepError(f"{model.OSDI.relative_to(run.ROOT)} is missing: run `make model`")
    env = run.environment()
    corner = env["SIGNOFF_CORNER"]
    folder = Path(env["SIGNOFF_DIR"])
    code = os.environ.get("SIGNOFF_TRIM_CODE")
    corner_params = run.corner_params(corner, code=None if code is None else int(float(code)))
    drive_min = corner_params["drive_min"]

    # fit the model at this corner
    params, _ = model.fit(env, folder, corner_params)
    progress(f"{corner}: model fitted")

    # sweep the drive at each load
    points, spots, failures = [], [], []
    for load in LOADS:
        found = sweep(env, folder, params, corner, load, drive_min, failures)
        points += found

        # rerun three points on the transistors
        for point in spot_points(found):
            try:
                rail, out = spot_check(env, folder, corner_params, point)
            except (SweepError, run.RunError) as error:
                failures.append({"corner": corner, "iload_a": load, "drive_v": point["drive_v"],
                                 "run": "transistors", "reason": str(error)})
                progress(f"{corner} {load * 1e3:.3g} mA drive {point['drive_v']:.4g} V: transistors failed: {error}")
                continue
            spots.append({"corner": corner, "iload_a": load, "drive_v": point["drive_v"],
                          "vrect_model_v": point["vrect_v"], "vrect_transistor_v": rail,
                          "vout_model_v": point["vout_v"], "vout_transistor_v": out})
            progress(f"{corner} {load * 1e3:.3g} mA drive {point['drive_v']:.4g} V: rail {point['vrect_v']:.4f} V "
                     f"(model) against {rail:.4f} V (transistors)")

    # write this corner's records
    write_csv(folder / f"sweep_{corner}.csv", SWEEP_COLUMNS, points)
    write_csv(folder / f"spot_{corner}.csv", SPOT_COLUMNS, spots)
    write_csv(folder / f"failures_{corner}.csv", FAILURE_COLUMNS, failures)
    print(f"points = {len(points)}")
    print(f"spot_checks = {len(spots)}")
    print(f"failures = {len(failures)}")
    if spots:
        worst = max(spots, key=lambda spot: abs(spot["vrect_model_v"] / spot["vrect_transistor_v"] - 1))
        print(f"spot_rail_error_pct = {100 * (worst['vrect_model_v'] / worst['vrect_transistor_v'] - 1):.4g}")
    return 1 if failures else 0


# Record

def collect(folder, corners=("tt", "ss_cold", "ff_hot"), out=OUT, document=RECORD_DOC):
    """Join the corners' records into build/sweeps and write the record of the sweep."""
    folder = Path(folder)
    points, spots, failures = [], [], []
    for corner in corners:
        found = sorted(folder.rglob(f"sweep_{corner}.csv"))
        if len(found) != 1:
            failures.append({"corner": corner, "iload_a": "", "drive_v": "", "run": "sweep",
                             "reason": f"{len(found)} records of this corner under {folder}"})
            continue
        where = found[0].parent
        points += read_csv(where / f"sweep_{corner}.csv", SWEEP_COLUMNS)
        spots += read_csv(where / f"spot_{corner}.csv", SPOT_COLUMNS)
        failures += read_csv(where / f"failures_{corner}.csv", FAILURE_COLUMNS)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "sweeps.csv", SWEEP_COLUMNS, points)
    write_csv(out / "spot_checks.csv", SPOT_COLUMNS, spots)
    write_csv(out / "failures.csv", FAILURE_COLUMNS, failures)
    Path(document).write_text(record_text(points, spots, failures, corners))
    progress(f"{len(points)} points, {len(spots)} spot checks and {len(failures)} failures written")
    return 1 if failures else 0


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def record_text(points, spots, failures, corners):
    """The committed record of a sweep, failures included."""
    drive_min = tables.minimum_drive()
    text = [
        "Received-power sweeps",
        "=====================",
        "",
        f".. Generated by `{COMMAND}` (python3 -m quarel.sweeps). Do not edit.",
        "",
        "The model is fitted at each corner from block runs of that corner, as the model bench fits it, and is "
        f"then driven on the link from {FIRST_FACTOR} times the minimum drive ({drive_min:.4f} V at tt) in steps "
        f"of {round(100 * (STEP - 1))}% until its rail reaches {RAIL_TOP} V, at each load. The model leaves out the "
        "limiter, so its rail above about 2.5 V is what the link would give without it, and the transistors "
        "of the macro hold their rail near the limiter threshold there. Received power is the power into RFP and "
        "RFN, and efficiency is the rectifier's DC output over it, all from the model.",
        "",
        "Sweeps",
        "------",
        "",
    ]
    rows = []
    for corner in corners:
        for load in LOADS:
            found = [point for point in points if point["corner"] == corner and point["iload_a"] == load]
            if not found:
                rows.append([corner, f"{load * 1e3:.3g}", "none", "", "", "", ""])
                continue
            top = [point for point in found if point["vrect_v"] >= RAIL_TOP]
            best = max(found, key=lambda point: point["efficiency_pct"])
            rows.append([
                corner, f"{load * 1e3:.3g}", str(len(found)),
                f"{found[0]['drive_v']:.3f} to {found[-1]['drive_v']:.3f}",
                f"{found[0]['vrect_v']:.3f} to {found[-1]['vrect_v']:.3f}",
                f"{top[0]['drive_v']:.3f}" if top else "not reached",
                f"{best['efficiency_pct']:.1f} at {best['vrect_v']:.2f} V",
            ])
    text.append(table(["Corner", "Load (mA)", "Points", "Drive (V)", "Rail (V)", f"Drive for {RAIL_TOP} V (V)",
                       "Best efficiency (%)"], rows))
    text += ["Transistor spot checks", "----------------------", "",
             "Three points of each sweep, those nearest rails of "
             + ", ".join(f"{rail}" for rail in SPOT_RAILS)
             + " V, are rerun on the whole macro (extracted rectifier and regulator core, the other blocks "
             "schematic) with the chain testbench at the same drive and load.", ""]
    rows = [[
        spot["corner"], f"{spot['iload_a'] * 1e3:.3g}", f"{spot['drive_v']:.3f}",
        f"{spot['vrect_model_v']:.4f}", f"{spot['vrect_transistor_v']:.4f}",
        f"{100 * (spot['vrect_model_v'] / spot['vrect_transistor_v'] - 1):+.2f}",
        f"{spot['vout_model_v']:.4f}", f"{spot['vout_transistor_v']:.4f}",
    ] for spot in spots]
    text.append(table(["Corner", "Load (mA)", "Drive (V)", "Rail, model (V)", "Rail, transistors (V)",
                       "Rail error (%)", "Output, model (V)", "Output, transistors (V)"], rows))
    text += ["Failures", "--------", ""]
    if failures:
        text.append(table(["Corner", "Load (mA)", "Drive (V)", "Run", "Reason"], [[
            failure["corner"],
            f"{failure['iload_a'] * 1e3:.3g}" if isinstance(failure["iload_a"], float) else "",
            f"{failure['drive_v']:.3f}" if isinstance(failure["drive_v"], float) else "",
            failure["run"], failure["reason"],
        ] for failure in failures]))
    else:
        text.append("No run failed.\n")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["bench", "collect"])
    parser.add_argument("folder", nargs="?", help="run folder of the sweep bench, for collect")
    args = parser.parse_args(argv)
    try:
        if args.action == "bench":
            return bench()
        if not args.folder:
            raise SweepError("collect needs the run folder of the sweep bench")
        return collect(args.folder)
    except (SweepError, model.ModelError, run.RunError, tables.TableError, OSError) as error:
        print(f"quarel.sweeps: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
