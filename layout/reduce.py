# ===========================================================================
# reduce.py: parallel-device reduction of the extracted core
# ===========================================================================
"""Merge the extracted core's MOS fingers back into multi-finger devices.

Magic extracts every gate stripe of a drawn MOS as a device of its own, so
the core's 43 MOS become over 260 PSP instances and a transient of the mixer
runs about five times slower than the schematic. Fingers that share their
gate, bulk and length and join the same two nets are one device with ng
fingers. npn13G2 are kept one by one, because each draws its own area
factor in a mismatch run. Devices whose every terminal sits on one net carry
no current and are dropped. Capacitors, resistors and MIMs pass unchanged.

Usage: python3 layout/reduce.py EXTRACTED.spice REDUCED.spice
"""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ReduceError(Exception):
    """An extracted netlist that cannot be reduced."""


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------
def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ReduceError(f"unreadable value '{text}'")
    return float(match.group(1)) * UNITS[match.group(2)]


def spice(value):
    return f"{value:.6g}"


# ---------------------------------------------------------------------------
# Netlist lines
# ---------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_instance(line):
    """Nodes, model and parameters of an X line."""
    fields = line.split()
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if len(positional) < 2:
        raise ReduceError(f"unreadable instance '{line}'")
    return fields[0], positional[:-1], positional[-1], parameters


def reduce_mos(instances):
    """Group parallel fingers; returns the merged instance lines."""
    groups = {}
    for name, nodes, model, parameters in instances:
        if len(nodes) != 4:
            raise ReduceError(f"{name}: a MOS needs four nodes")
        drain, gate, source, bulk = nodes
        key = (model, gate, bulk, frozenset((drain, source)), parameters.get("l"))
        fingers = int(number(parameters.get("ng", "1")))
        if key not in groups:
            groups[key] = {"name": name, "nodes": nodes, "model": model,
                           "parameters": dict(parameters), "sum": dict.fromkeys(SUMMED, 0.0)}
        group = groups[key]
        swapped = drain != group["nodes"][0]
        total = group["sum"]
        total["w"] += number(parameters["w"])
        total["ng"] += fingers
        for area, other in (("as", "ad"), ("ps", "pd")):
            first, second = (other, area) if swapped else (area, other)
            total[first] += number(parameters.get(area, "0"))
            total[second] += number(parameters.get(other, "0"))

    lines = []
    for group in groups.values():
        parameters = group["parameters"]
        total = group["sum"]
        for key in SUMMED:
            parameters[key] = str(int(total[key])) if key == "ng" else spice(total[key])
        text = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"{group['name']} {' '.join(group['nodes'])} {group['model']} {text}")
    return lines


# ---------------------------------------------------------------------------
# Whole netlist
# ---------------------------------------------------------------------------
def reduce_netlist(text):
    header = None
    kept = []
    mos = []
    dropped = 0
    for line in logical_lines(text):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            if header is not None:
                raise ReduceError("more than one .subckt")
            header = stripped
            continue
        if lowered.startswith(".ends") or not stripped:
            continue
        if stripped[0] in "xX":
            name, nodes, model, parameters = parse_instance(stripped)
            if len(set(nodes)) == 1:
                dropped += 1
                continue
            if model.lower() in MOS_MODELS:
                mos.append((name, nodes, model.lower(), parameters))
                continue
        kept.append(stripped)
    if header is None:
        raise ReduceError("no .subckt line")
    if not mos:
        raise ReduceError("no MOS device found")

    merged = reduce_mos(mos)
    out = [f"* reduced by layout/reduce.py: {len(mos)} MOS fingers into "
           f"{len(merged)} devices, {dropped} shorted devices dropped", header]
    out += merged + kept + [".ends"]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/reduce.py EXTRACTED.spice REDUCED.spice", file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
        Path(argv[2]).write_text(reduce_netlist(text))
    except (OSError, ReduceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
