"""Bench runner with the corner's trim code and the committed drive."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from quarel import tables

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
FAILURE = re.compile(
    r"(^\s*error\b|\berror:|simulation\(s\) aborted|timestep too small|"
    r"no such vector|measure .* failed|could not find|unknown subckt|"
    r"iteration limit reached|source stepping failed|transient op)",
    re.IGNORECASE,
)


HINTS = ROOT / "benches" / "nodesets.spice"

# Nets of the supply that are pins of the whole macro keep their names when the hints move into it.
MACRO_PORTS = {"vrect", "vout", "pg"}


class RunError(RuntimeError):
    """A bench that could not run or gave no figure."""


def spiceinit(folder):
    """Write the ngspice start-up file that a run folder needs."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = kit / "models"
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"setcs sourcepath = ( $sourcepath {models} {ROOT} )",
    ]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {kit / 'osdi' / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def split_title(text):
    """Return the title line and the body of a deck."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise RunError("the deck has no title line")
    return lines[0], "\n".join(lines[1:])


def scoped_hints(scope, path=HINTS):
    """The supply's operating-point hints, moved under the instance that holds the supply."""
    text = Path(path).read_text()

    def move(match):
        net = match.group(1)
        if net.lower() in MACRO_PORTS:
            return match.group(0)
        return f"v({scope}.{net})"

    return re.sub(r"v\(([A-Za-z_][A-Za-z0-9_.]*)\)", move, text)


def compose(deck, header, netlist, params, hint_scope=None):
    """Build a whole deck: title, corner header, cells, parameters, bench body."""
    title, body = split_title(Path(deck).read_text())
    if hint_scope:
        include = f".include {HINTS.relative_to(ROOT)}"
        if include not in body.splitlines():
            raise RunError(f"the deck has no line '{include}' to move under {hint_scope}")
        body = body.replace(include, scoped_hints(hint_scope))

    # A later .param wins in ngspice, so a default in the deck would hide the value given here.
    for line in body.splitlines():
        if line.lower().startswith(".param"):
            for name in re.findall(r"([A-Za-z_][A-Za-z0-9_]*)\s*=", line):
                if name in params:
                    raise RunError(f"the deck sets {name} itself, which would hide the given value")
    parts = [title, Path(header).read_text(), f".include {netlist}"]
    if params:
        parts.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    parts.append(body)
    return "\n".join(parts) + "\n"


def figures(text):
    """Pick the 'name = number' lines out of a log."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def check_log(text, returncode):
    """Raise when ngspice failed, whatever its exit code says."""
    if returncode != 0:
        raise RunError(f"ngspice exited with {returncode}")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise RunError(f"ngspice reported: {line.strip()}")


def simulate(deck_text, folder, name, minutes=30):
    """Run one deck in a folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            env=env,
            capture_output=True,
            text=True,
            timeout=minutes * 60,
        )
    except FileNotFoundError as error:
        raise RunError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise RunError(f"ngspice ran past {minutes} minutes") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, result.returncode)
    return log


def corner_params(corner, given=(), code=None):
    """Trim bits and link drive for one corner, unless given on the command line.

    A corner outside the trim table (a crossing of the ranges) names its code with the corner parameter trim_code.
    """
    params = {}
    bits = [f"trim{bit}" in given for bit in range(4)]
    if any(bits) and not all(bits):
        raise RunError("give all four trim bits or none")
    if not any(bits):
        if code is None:
            code = tables.trim_code(corner)
        elif code not in range(16):
            raise RunError(f"trim_code {code} is not 0 to 15")
        params.update({f"trim{bit}": (code >> bit) & 1 for bit in range(4)})
    if "drive_min" not in given:
        params["drive_min"] = tables.minimum_drive()
    return params


def environment():
    """Read the sign-off variables that a command bench is given."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="bench deck under benches/")
    parser.add_argument("--param", action="append", default=[], help="extra NAME=VALUE")
    parser.add_argument("--hint-scope", help="instance that holds the supply, for its operating-point hints")
    args = parser.parse_args(argv)
    try:
        env = environment()
        given = {}
        for item in args.param:
            key, _, value = item.partition("=")
            if not key or not value:
                raise RunError(f"bad parameter {item!r}")
            given[key] = value
        code = os.environ.get("SIGNOFF_TRIM_CODE")
        if code is not None:
            try:
                code = int(float(code))
            except ValueError as error:
                raise RunError(f"trim_code {code!r} is not a number") from error
        params = corner_params(env["SIGNOFF_CORNER"], given, code)
        params.update(given)
        name = Path(args.deck).stem
        code = sum(int(params[f"trim{bit}"]) << bit for bit in range(4))
        print(f"running {name} at {env['SIGNOFF_CORNER']} with code {code}", file=sys.stderr)
        text = compose(args.deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params, args.hint_scope)
        log = simulate(text, env["SIGNOFF_DIR"], name)
        found = figures(log)
        if not found:
            raise RunError("the bench printed no figure")
        for key, value in found:
            print(f"{key} = {value:.6g}")
    except (RunError, tables.TableError, OSError) as error:
        print(f"quarel.run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
