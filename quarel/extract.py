"""Extracted netlist with the fingers of each MOS joined into one device.

Magic extracts every finger of a MOS as a device of its own. Fingers that share all four nets and the length are
joined into one device of their summed width, with ng fingers and summed junction areas and perimeters, as the
schematic draws them. The straight rhigh segments of one resistor, joined end to end through nets that nothing
else uses, become one resistor of their summed length, as the schematic draws it. The wiring capacitance of such an
inner net is split equally between the two ends of its resistor, so the total is kept. Every other element is kept
as extracted. Coupling capacitors under 0.1 fF are moved to ground at both of their nets, which keeps each net's
total capacitance, and the capacitors between each pair of nets are summed into one. Hundreds of attofarad couplings
had doubled the time of a whole-chain transient.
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


def parameters(words, line):
    """Named parameters of an element line, of which w and l must be given."""
    params = {}
    for word in words:
        key, sep, text = word.partition("=")
        if not sep:
            raise ExtractError(f"parameter {word!r} has no value in: {line}")
        params[key.lower()] = text
    missing = [key for key in ("w", "l") if key not in params]
    if missing:
        raise ExtractError(f"{' and '.join(missing)} missing in: {line}")
    return params


def parse_mos(line):
    """Nets, model and parameters of one extracted MOS line, or None for another element."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    params = parameters(words[6:], line)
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


def parse_resistor(line):
    """Nets, width, length and bulk of one extracted rhigh line, or None for another element."""
    words = line.split()
    if len(words) < 5 or not words[0].upper().startswith("X") or words[4] != "rhigh":
        return None
    params = parameters(words[5:], line)
    return {"name": words[0], "ends": words[1:3], "bulk": words[3], "w": value(params["w"]), "l": value(params["l"])}


def element_nets(line):
    """Nets that one element line touches, with the kind of element."""
    words = line.split()
    if not words or words[0].startswith(("*", ".", "+")):
        return None, []
    head = words[0][0].upper()
    if head == "C":
        return "C", words[1:3]
    if head == "R" and words[0].lower().startswith("rfloat"):
        return "float", words[1:2]
    if head == "X":
        nets = [word for word in words[1:] if "=" not in word][:-1]
        return "X", nets
    return head, words[1:3]


def join_series(netlist):
    """Join rhigh segments in series; return the new text and the resistor counts before and after."""
    lines = netlist.splitlines()
    ports = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports.update(line.split()[2:])
    resistors = {}
    touches = {}
    for number, line in enumerate(lines):
        resistor = parse_resistor(line)
        if resistor:
            resistors[number] = resistor
        kind, nets = element_nets(line)
        for net in nets:
            touches.setdefault(net, []).append((kind, number))

    # inner nets: two segments of the same width and bulk, and only wiring capacitance besides
    inner = set()
    for net, uses in touches.items():
        ends = [number for kind, number in uses if number in resistors]
        others = [kind for kind, number in uses if number not in resistors]
        if net in ports or len(ends) != 2 or any(kind not in ("C", "float") for kind in others):
            continue
        first, second = (resistors[number] for number in ends)
        if (first["w"], first["bulk"]) == (second["w"], second["bulk"]) and ends[0] != ends[1]:
            inner.add(net)

    # walk each chain from an outer end
    chains = []
    seen = set()
    for number, resistor in resistors.items():
        if number in seen or all(net in inner for net in resistor["ends"]):
            continue
        start = resistor["ends"][0] if resistor["ends"][0] not in inner else resistor["ends"][1]
        chain, net, current = [], start, number
        while True:
            seen.add(current)
            chain.append(current)
            ends = resistors[current]["ends"]
            net = ends[1] if ends[0] == net else ends[0]
            if net not in inner:
                break
            current = next(other for kind, other in touches[net] if other in resistors and other != current)
        chains.append((start, net, chain))
    if len(seen) != len(resistors):
        raise ExtractError("an rhigh loop has no outer end")

    # one resistor per chain; inner-net capacitance split between its ends
    outer = {}
    replaced = {}
    for start, end, chain in chains:
        first = resistors[chain[0]]
        length = sum(resistors[number]["l"] for number in chain)
        replaced[chain[0]] = f"{first['name']} {start} {end} {first['bulk']} rhigh l={length * 1e6:.6g}u w={first['w'] * 1e6:.6g}u"
        for number in chain[1:]:
            replaced[number] = None
        for number in chain:
            for net in resistors[number]["ends"]:
                if net in inner:
                    outer[net] = (start, end)
    out = []
    for number, line in enumerate(lines):
        if number in replaced:
            if replaced[number]:
                out.append(replaced[number])
            continue
        kind, nets = element_nets(line)
        if kind == "float" and nets[0] in outer:
            continue
        if kind == "C" and (nets[0] in outer or nets[1] in outer):
            words = line.split()
            capacitance = value(words[3])
            for side in (0, 1):
                a = outer[nets[0]][side] if nets[0] in outer else nets[0]
                b = outer[nets[1]][side] if nets[1] in outer else nets[1]
                if a != b:
                    out.append(f"{words[0]}_{side} {a} {b} {capacitance / 2:.6g}")
            continue
        out.append(line)
    return "\n".join(out) + "\n", len(resistors), len(chains)


def lump_capacitors(netlist, ground="VSS", threshold=0.1e-15):
    """Ground small coupling capacitors and sum parallel ones; return the text and the counts before and after."""
    totals = {}
    out = []
    first = None
    before = 0
    for line in netlist.splitlines():
        kind, nets = element_nets(line)
        if kind != "C":
            out.append(line)
            continue
        before += 1
        if first is None:
            first = len(out)
        capacitance = value(line.split()[3])
        a, b = nets
        if a == b:
            continue
        if ground not in (a, b) and capacitance < threshold:
            pairs = [(a, ground), (b, ground)]
        else:
            pairs = [(a, b)]
        for pair in pairs:
            key = tuple(sorted(pair))
            totals[key] = totals.get(key, 0.0) + capacitance
    lumped = [f"Cw{number} {a} {b} {capacitance:.6g}" for number, ((a, b), capacitance) in enumerate(totals.items())]
    if first is None:
        return netlist, 0, 0
    out[first:first] = lumped
    return "\n".join(out) + "\n", before, len(lumped)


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
        joined, segments, resistors = join_series(joined)
        joined, extracted, lumped = lump_capacitors(joined)
        Path(args.target).write_text(joined)
        print(f"extract: {args.source}: {before} MOS fingers joined into {after} devices, "
              f"{segments} rhigh segments into {resistors} resistors, "
              f"{extracted} capacitors into {lumped} -> {args.target}")
    except (ExtractError, OSError) as error:
        print(f"quarel.extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
