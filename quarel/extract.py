"""Extracted netlist with the fingers of each MOS joined into one device.

Magic extracts every finger of a MOS as a device of its own. Fingers that share all four nets and the length are
joined into one device of their summed width, with ng fingers and summed junction areas and perimeters, as the
schematic draws them. Wiring capacitance and every other element are kept as extracted.
"""

import argparse
import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")


class ExtractError(RuntimeError):
    """A netlist line that cannot be read."""


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractError(f"{text!r} is not a number")
    number = float(match.group(1))
    return number * SUFFIX[match.group(2).lower()] if match.group(2) else number


def parse_mos(line):
    """Nets, model and parameters of one extracted MOS line, or None for another element."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep:
            raise ExtractError(f"parameter {word!r} has no value in: {line}")
        params[key.lower()] = text
    missing = [key for key in ("w", "l") if key not in params]
    if missing:
        raise ExtractError(f"{' and '.join(missing)} missing in: {line}")
    return {"name": words[0], "nets": words[1:5], "model": words[5], "params": params}


def join(netlist):
    """Join parallel fingers; return the new text and the device counts before and after."""
    groups = {}
    order = []
    others = []
    for line in netlist.splitlines():
        mos = parse_mos(line) if line.strip() else None
        if mos is None:
            others.append(line)
            continue
        drain, gate, source, bulk = mos["nets"]
        key = (mos["model"], gate, bulk, tuple(sorted((drain, source))), value(mos["params"]["l"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
            others.append(key)
        groups[key].append(mos)

    lines = []
    for item in others:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        drain, gate, source, bulk = first["nets"]
        params = dict(first["params"])
        for key in SUMMED:
            if key in params:
                params[key] = f"{sum(value(finger['params'][key]) for finger in fingers):.6g}"
        count = sum(int(value(finger["params"].get("ng", "1"))) for finger in fingers)
        params["ng"] = str(count)
        text = " ".join(f"{key}={text}" for key, text in params.items())
        lines.append(f"{first['name']} {drain} {gate} {source} {bulk} {first['model']} {text}")
    devices = sum(len(fingers) for fingers in groups.values())
    return "\n".join(lines) + "\n", devices, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="netlist with joined fingers")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
        if ".subckt" not in text.lower():
            raise ExtractError(f"{args.source} holds no subcircuit")
        joined, before, after = join(text)
        if before == 0:
            raise ExtractError(f"{args.source} holds no MOS")
        Path(args.target).write_text(joined)
        print(f"extract: {args.source}: {before} MOS fingers joined into {after} devices -> {args.target}")
    except (ExtractError, OSError) as error:
        print(f"quarel.extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
