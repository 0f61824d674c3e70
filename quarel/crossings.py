"""Crossings of the ranges."""

import argparse
import re
import shlex
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from quarel import run

CONFIG = "benches/crossings.toml"
OUT = "build/crossings"
MOST_JOBS = 2

# block, bench and whether the bench takes the corner's rail and the full load
BENCHES = [
    ("whole chain", "chain_minimum", False, False),
    ("rectifier", "efficiency", True, True),
    ("limiter", "limiter", False, False),
    ("reference", "bias_startup", True, False),
    ("regulator core, trim divider, power good", "regulation", True, True),
]
FULL_LOAD = "500e-6"

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)=(none|{NUMBER}(?:\.\.{NUMBER})?)(?:\(sigma [^)]*\))?$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
MORE = re.compile(r"^(.*) and ([0-9]+) more$")
NETLISTS = {"Schematic of": "schematic", "Extracted netlists": "extracted", "Configured netlists": "configured"}
PRINTING = threading.Lock()


class CrossingsError(RuntimeError):
    """A configuration that cannot be read."""


@dataclass
class Job:
    block: str
    bench: str
    corner: str
    command: list
    out: Path

    @property
    def name(self):
        return f"{self.bench}.{self.corner}"

    @property
    def shell(self):
        return shlex.join(self.command)


@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    netlist: str = "unknown"


def load(config):
    """Read one configuration file, without its includes."""
    path = run.ROOT / config
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {config}: {error}") from error


def scopes(config):
    """Rows of the configuration and its includes that are stretch or stated at fewer corners."""
    found, pending, seen = {}, [config], set()
    while pending:
        path = pending.pop()
        if str(path) in seen:
            continue
        seen.add(str(path))
        data = load(path)
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for row in data.get("spec", []):
            if row.get("stretch"):
                found[row["name"]] = "stretch, gates nothing"
            elif row.get("corners"):
                found[row["name"]] = "stated at " + ", ".join(row["corners"]) + " only"
    return found


def corners(config):
    """Name and rail of each corner that the configuration adds."""
    data = load(config)
    found = [(entry.get("name"), entry.get("vdd")) for entry in data.get("corner", [])]
    if not found or any(not name or vdd is None for name, vdd in found):
        raise CrossingsError(f"{config} adds no corner with a name and a rail")
    return found


def plan(config, out, chosen_benches=None, chosen_corners=None, program="signoff"):
    """Every bench at every crossing, longest benches first."""
    jobs = []
    for block, bench, takes_rail, takes_load in BENCHES:
        if chosen_benches and bench not in chosen_benches:
            continue
        for corner, vdd in corners(config):
            if chosen_corners and corner not in chosen_corners:
                continue
            target = Path(out) / f"{bench}.{corner}"
            command = [program, "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1"]
            if takes_rail:
                command += ["--at", f"vdd={vdd}"]
            if takes_load:
                command += ["--at", f"iload={FULL_LOAD}"]
            command += ["--out", str(target)]
            jobs.append(Job(block, bench, corner, command, target))
    if not jobs:
        raise CrossingsError("no bench and corner left to run")
    return jobs


def parse_summary(summary):
    """Split one summary into figures, or return None when it reports a fault."""
    notes = []
    match = MORE.match(summary)
    if match:
        summary = match.group(1)
        notes.append(f"{match.group(2)} more figures were printed than signoff shows")
    figures = {}
    for item in summary.split(", "):
        found = FIGURE.match(item.strip())
        if not found:
            return None, []
        figures[found.group(1)] = found.group(2)
    return figures, notes


def judge(text, returncode, bench, corner, limited=None):
    """Read the console record of one run into figures, rows and failures.

    A row in limited (stretch, or stated at other corners) is recorded but is no failure when missed.
    """
    limited = limited or {}
    outcome = Outcome()
    label = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)$")
    for line in text.splitlines():
        line = line.strip()

        # take a run summary
        match = label.match(line)
        if match:
            figures, notes = parse_summary(match.group(1))
            if figures is None:
                outcome.failures.append(f"run failed: {match.group(1)}")
                continue
            outcome.notes += notes
            for name, value in figures.items():
                if value == "none":
                    outcome.failures.append(f"figure {name} has no number")
                else:
                    outcome.figures[name] = value
            continue

        # take a row verdict
        match = ROW.match(line)
        if match:
            name, status, detail = match.groups()
            outcome.rows.append((name, status, detail))
            if status.startswith("met") or status.startswith("measured"):
                continue
            if name in limited and status.startswith("missed"):
                outcome.notes.append(f"row {name} {status} ({limited[name]}): {detail}")
            else:
                outcome.failures.append(f"row {name} {status}: {detail}")
            continue

        # take the kind of netlist
        if line.startswith("Not a sign-off. "):
            rest = line.removeprefix("Not a sign-off. ")
            outcome.netlist = next((kind for words, kind in NETLISTS.items() if rest.startswith(words)), "unknown")
            continue

        # take an error of the tool
        if line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            outcome.failures.append(line)

    if not outcome.figures:
        outcome.failures.append("no figure was printed")

    # A missed row that is stated elsewhere explains a non-zero exit, and nothing else does.
    explained = any(note.startswith("row ") for note in outcome.notes)
    if returncode != 0 and not outcome.failures and not explained:
        outcome.failures.append(f"signoff exited with {returncode}")
    return outcome


def say(text):
    with PRINTING:
        print(f"crossings: {text}", flush=True)


def execute(job, limited=None):
    """Run one job, keep its console record, and judge it."""
    (run.ROOT / job.out.parent).mkdir(parents=True, exist_ok=True)
    record = run.ROOT / job.out.parent / f"{job.name}.log"
    say(f"running {job.name}")
    try:
        result = subprocess.run(job.command, cwd=run.ROOT, capture_output=True, text=True)
        text, returncode = result.stdout + result.stderr, result.returncode
    except OSError as error:
        text, returncode = f"cannot start {job.command[0]}: {error}\n", 127
    record.write_text(f"$ {job.shell}\n{text}")
    outcome = judge(text, returncode, job.bench, job.corner, limited)
    if returncode == 127 and text.startswith("cannot start"):
        outcome.failures.insert(0, text.strip())
    verdict = "failed" if outcome.failures else "done"
    say(f"{job.name} {verdict}, {len(outcome.figures)} figures")
    return outcome


def table(bench, results):
    """One table of a bench's figures, a line for each corner."""
    names = list(dict.fromkeys(name for _, outcome in results for name in outcome.figures))
    lines = ["| Corner | Netlist | " + " | ".join(names or ["figures"]) + " |", "|---" * (len(names or [1]) + 2) + "|"]
    for job, outcome in results:
        cells = [outcome.figures.get(name, "") for name in names] or ["none"]
        lines.append(f"| {job.corner} | {outcome.netlist} | " + " | ".join(cells) + " |")
    return lines


def report(results, limited=None):
    """Write the figures, row verdicts and failures as Markdown."""
    limited = limited or {}
    lines = ["# Crossings", "", "Made by `python3 -m quarel.crossings`. Each bench at each corner is one `signoff sim` run.", ""]
    benches = list(dict.fromkeys(job.bench for job, _ in results))
    for bench in benches:
        mine = [(job, outcome) for job, outcome in results if job.bench == bench]
        lines += [f"## {bench} ({mine[0][0].block})", ""] + table(bench, mine) + [""]
        verdicts = [(job, row) for job, outcome in mine for row in outcome.rows]
        if verdicts:
            lines += ["| Corner | Row | Status | Figure | Scope |", "|---|---|---|---|---|"]
            lines += [f"| {job.corner} | {name} | {status} | {detail} | {limited.get(name, 'every corner')} |"
                      for job, (name, status, detail) in verdicts]
            lines.append("")

    failed = [(job, outcome) for job, outcome in results if outcome.failures]
    lines += ["## Failures", ""]
    if not failed:
        lines += ["No run failed and no row was missed.", ""]
    for job, outcome in failed:
        lines += [f"### {job.name}", "", f"Command: `{job.shell}`", "", f"Record: {job.out.parent / (job.name + '.log')}", ""]
        lines += [f"- {failure}" for failure in outcome.failures] + [""]
    noted = [(job, note) for job, outcome in results for note in outcome.notes]
    if noted:
        lines += ["## Notes", ""] + [f"- {job.name}: {note}" for job, note in noted] + [""]
    lines += ["## Commands", ""] + [f"- `{job.shell}`" for job, _ in results] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="run only this crossing (repeatable)")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    args = parser.parse_args(argv)
    try:
        jobs = plan(args.config, args.out, args.bench, args.corner)
        limited = scopes(args.config)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    # Cap the runs at two, because the machine is shared.
    workers = max(1, min(args.jobs, MOST_JOBS))
    say(f"{len(jobs)} runs, {workers} at a time")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(lambda job: execute(job, limited), jobs))

    # Keep the order of the plan in the record.
    results = list(zip(jobs, outcomes))
    path = run.ROOT / args.out / "results.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(results, limited))
    failed = sum(bool(outcome.failures) for outcome in outcomes)
    say(f"{failed} of {len(jobs)} runs failed or missed a row; see {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
