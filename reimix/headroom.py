# ===========================================================================
# headroom.py: VDS less VDSAT of every MOS by schematic name
# ===========================================================================

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from reimix import spectrum

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
INSTANTS    = 8
F_LO        = 76.9e9
MIN_CURRENT = 1e-6
# The deck's largest time step: each stop lands at the first time point past
# its instant, so within this of it.
MAX_STEP    = 1e-12
PARAMETERS  = ("ids", "vds", "vdss", "vsat")

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MOS_NAME   = re.compile(r"n\.\S+\.n(" + "|".join(MOS_MODELS) + ")")

# Block of each subcircuit that holds MOS devices
BLOCKS = {"bias": "bias", "quad": "quad", "gm_stage": "gm_stage", "tia_core": "tia"}

# The drawn core, simulated flat from its extraction, and the cells it holds
CORE = "core"
CORE_CELLS = ("cells/core.spice", "cells/gm_stage.spice", "cells/quad.spice",
              "cells/bias.spice")

# Switches and logic, which run in triode or carry no bias current by design.
# Every other MOS carrying more than MIN_CURRENT counts.
EXEMPT = (
    ("bias", ("xsw", "xswb", "xsw0", "xsw1", "xsw2"),
     "trim switches in the legs' sources, in triode when on"),
    ("bias", ("xip0", "xin0", "xip1", "xin1", "xip2", "xin2"),
     "trim bit inverters"),
    ("bias", ("xpip", "xpin"),
     "power-down inverter"),
    ("bias", ("xsrp", "xsrn", "xscl", "xsm"),
     "switches in the reference and mirror paths, in triode when on"),
    ("bias", ("xscp", "xsrl", "xsml", "xsbh", "xsrs", "xkh"),
     "power-down switches and holders, off while running"),
    ("bias", ("xsbg", "xsbn", "xsbp", "xsgt", "xsfd"),
     "power-down switches, off while running"),
    ("bias", ("xk", "xkc", "xks"),
     "start-up kick, idle once the master runs"),
    ("tia", ("xmpi", "xmni"),
     "power-down inverter"),
    ("tia", ("xmoq", "xmoc", "xmom", "xmon", "xmoe", "xmod", "xmot"),
     "power-down switches, off while running"),
    ("tia", ("xmsz", "xmts"),
     "power-down switches in series, in triode when on"),
)

# Bench subcircuits whose MOS stand for circuits of the chip around the
# mixer, not for the mixer itself, and are left out by name.
BENCH_SUBCIRCUITS = {
    "controls": "the bench's reference mirror, which stands for the chip's",
}

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "": 1.0}


class HeadroomError(spectrum.MeasurementError):
    """A print-out or netlist that cannot be read or mapped."""


# ---------------------------------------------------------------------------
# show print-outs
# ---------------------------------------------------------------------------
def parse_show(text, source="show"):
    """(time, {device: {parameter: value}}) of one instant's print-out.

    The print-out is 'print instant_s' followed by 'show all : ids vds vdss
    vsat' with altshow set, which heads each device with its whole name. Only
    the kit's MOS are read, since the other devices have none of these values.
    """
    instant = None
    devices = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "instant_s" and len(fields) == 3 and fields[1] == "=":
            instant = _float(fields[2], source, number)
        elif not line[0].isspace() and len(fields) == 1 and fields[0].endswith(":"):
            name = fields[0][:-1]
            current = None
            if MOS_NAME.fullmatch(name):
                if name in devices:
                    raise HeadroomError(f"{source}: line {number}: {name} listed twice")
                current = devices[name] = {}
        elif fields[0] == "model" and len(fields) == 3 and fields[1] == "=":
            continue
        elif fields[0] in PARAMETERS and len(fields) == 2:
            if current is not None:
                current[fields[0]] = _float(fields[1], source, number)
        else:
            raise HeadroomError(f"{source}: line {number}: unreadable line '{line.strip()}'")

    if instant is None:
        raise HeadroomError(f"{source}: no instant_s line")
    if not devices:
        raise HeadroomError(f"{source}: no MOS")
    for name, values in devices.items():
        missing = [parameter for parameter in PARAMETERS if parameter not in values]
        if missing:
            raise HeadroomError(f"{source}: {name} has no {', '.join(missing)}")
    return instant, devices


def _float(text, source, number):
    try:
        value = float(text)
    except ValueError:
        raise HeadroomError(f"{source}: line {number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise HeadroomError(f"{source}: line {number}: '{text}' is not finite")
    return value


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: dict = field(default_factory=dict)


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)[a-z]*", text.lower())
    if not match:
        raise HeadroomError(f"unreadable value '{text}'")
    return float(match.group(1)) * UNITS[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_netlist(path, subcircuits=None, top=None):
    """Subcircuits and top-level X instances of a deck and of the files it
    includes by a relative path; the kit's own files are left out."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path}: no such netlist")
    subcircuits = {} if subcircuits is None else subcircuits
    top = {} if top is None else top
    current = None
    in_control = False
    for line in logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0]
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".include" and len(fields) == 2:
            included = Path(fields[1].strip("'\""))
            if not included.is_absolute():
                read_netlist(path.parent / included, subcircuits, top)
        elif keyword == ".subckt":
            if len(fields) < 2:
                raise HeadroomError(f"{path}: unreadable line '{line}'")
            ports = []
            for token in fields[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = Subcircuit(fields[1], ports)
            subcircuits[current.name] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            instance = parse_instance(line, path)
            (current.instances if current else top)[instance.name] = instance
    return subcircuits, top


def parse_instance(line, source):
    fields = line.split()
    positional = [token for token in fields[1:] if "=" not in token and token != "params:"]
    parameters = dict(token.split("=", 1) for token in fields[1:] if "=" in token)
    if len(positional) < 2:
        raise HeadroomError(f"{source}: unreadable instance '{line}'")
    return Instance(fields[0], positional[:-1], positional[-1], parameters)


# ---------------------------------------------------------------------------
# Schematic devices of the drawn core
# ---------------------------------------------------------------------------
@dataclass
class Device:
    block: str
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float


def mos(block, instance, rename):
    kind = MOS_MODELS[instance.model]
    if len(instance.nodes) != 4:
        raise HeadroomError(f"{block}.{instance.name}: a MOS needs four nodes")
    try:
        width, length = value(instance.parameters["w"]), value(instance.parameters["l"])
    except KeyError as missing:
        raise HeadroomError(f"{block}.{instance.name}: no {missing.args[0]}") from None
    drain, gate, source, bulk = (rename(node) for node in instance.nodes)
    return Device(block, instance.name, kind, drain, gate, source, bulk, width, length)


def core_devices(cells):
    """Every MOS of the schematic core, its nets named as in the extraction.

    A net inside a cell instance xname is 'xname_net' and the core's own nets
    keep their names.
    """
    core = cells.get(CORE)
    if core is None:
        raise HeadroomError("no schematic subcircuit 'core'")
    devices = []
    for instance in core.instances.values():
        cell = cells.get(instance.model)
        if cell is None:
            if instance.model in MOS_MODELS:
                devices.append(mos(CORE, instance, lambda node: node))
            continue
        if len(cell.ports) != len(instance.nodes):
            raise HeadroomError(f"core.{instance.name}: {len(instance.nodes)} nodes for "
                                f"{len(cell.ports)} ports of {cell.name}")
        ports = dict(zip(cell.ports, instance.nodes))
        for device in cell.instances.values():
            if device.model in MOS_MODELS:
                devices.append(mos(BLOCKS.get(cell.name, cell.name), device,
                                   lambda node: ports.get(node, f"{instance.name}_{node}")))
    return devices


def close(first, second, tolerance=0.02):
    return abs(first - second) <= tolerance * max(abs(first), abs(second))


def match(extracted, devices, nets):
    """The schematic device of an extracted MOS, by its terminal nets.

    A net that the schematic does not name (an unlabelled net of the layout)
    matches any net, so the width decides between devices that it leaves.
    """
    def fits(schematic_net, extracted_net):
        return extracted_net not in nets or schematic_net == extracted_net

    candidates = [device for device in devices
                  if device.kind == extracted.kind
                  and close(device.length, extracted.length)
                  and fits(device.gate, extracted.gate)
                  and fits(device.bulk, extracted.bulk)
                  and ((fits(device.drain, extracted.drain) and fits(device.source, extracted.source))
                       or (fits(device.drain, extracted.source)
                           and fits(device.source, extracted.drain)))]
    if len(candidates) > 1:
        candidates = [device for device in candidates if close(device.width, extracted.width)]
    if len(candidates) != 1:
        found = ", ".join(f"{device.block}.{device.name}" for device in candidates) or "none"
        raise HeadroomError(
            f"extracted {extracted.name} ({extracted.kind} d={extracted.drain} "
            f"g={extracted.gate} s={extracted.source} b={extracted.bulk}) matches "
            f"{len(candidates)} schematic devices ({found})")
    return candidates[0]


# ---------------------------------------------------------------------------
# Device names
# ---------------------------------------------------------------------------
class Namer:
    """Schematic name (block, device) of each simulated MOS."""

    def __init__(self, netlist, cells):
        self.subcircuits, self.top = netlist
        self.devices = core_devices(cells)
        self.nets = ({name for device in self.devices
                      for name in (device.drain, device.gate, device.source, device.bulk)}
                     | set(cells[CORE].ports))
        self.taken = {}

    def name(self, simulated):
        """(block, device) of a mixer MOS, or None for a bench device."""
        parts = simulated.split(".")
        if len(parts) < 3 or parts[0] != "n" or parts[-1][1:] not in MOS_MODELS:
            raise HeadroomError(f"{simulated}: not a MOS of the kit")
        path = parts[1:-1]

        instances, parent = self.top, None
        for depth, part in enumerate(path):
            instance = instances.get(part)
            if instance is None:
                raise HeadroomError(f"{simulated}: no instance {part} in "
                                    f"{parent.name if parent else 'the deck'}")
            if depth == len(path) - 1:
                break
            if depth == 0 and instance.model in BENCH_SUBCIRCUITS:
                return None
            parent = self.subcircuits.get(instance.model)
            if parent is None:
                raise HeadroomError(f"{simulated}: no subcircuit {instance.model}")
            instances = parent.instances
        if instance.model not in MOS_MODELS:
            raise HeadroomError(f"{simulated}: {instance.name} is a {instance.model}")

        if parent is None:
            raise HeadroomError(f"{simulated}: a MOS outside the mixer")
        if parent.name in BLOCKS:
            return BLOCKS[parent.name], instance.name
        if parent.name != CORE:
            raise HeadroomError(f"{simulated}: no block for subcircuit {parent.name}")

        device = match(mos(CORE, instance, lambda node: node), self.devices, self.nets)
        key = (device.block, device.name)
        if key in self.taken and self.taken[key] != simulated:
            raise HeadroomError(f"{simulated} and {self.taken[key]} both map to "
                                f"{device.block}.{device.name}")
        self.taken[key] = simulated
        return key


def exemptions():
    reasons = {}
    for block, names, reason in EXEMPT:
        for name in names:
            reasons[(block, name)] = reason
    return reasons


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------
@dataclass
class Margin:
    block: str
    name: str
    simulated: str
    margin: float
    instant: float
    current: float


def margins(instants, namer):
    """Worst vsat of each counted device over the instants, by schematic name."""
    if len(instants) < 4:
        raise HeadroomError(f"{len(instants)} instants, at least four are needed")
    times = [time for time, _ in instants]
    if len(set(times)) != len(times):
        raise HeadroomError("two print-outs share an instant")
    period = 1 / F_LO
    if max(times) - min(times) < (len(times) - 1) / len(times) * period - MAX_STEP:
        raise HeadroomError(f"the instants span {max(times) - min(times):.3g} s, "
                            f"less than one LO period less one sample and one time step")
    names = set(instants[0][1])
    for time, devices in instants[1:]:
        if set(devices) != names:
            raise HeadroomError(f"the print-out at {time:.6g} s lists other devices")
    if all(devices == instants[0][1] for _, devices in instants[1:]):
        raise HeadroomError("every instant prints the same values")

    reasons = exemptions()
    counted = []
    for simulated in sorted(names):
        named = namer.name(simulated)
        if named is None:
            continue
        block, name = named
        current = max(abs(devices[simulated]["ids"]) for _, devices in instants)
        if (block, name) in reasons or current <= MIN_CURRENT:
            continue
        time, worst = min(((time, devices[simulated]["vsat"]) for time, devices in instants),
                          key=lambda pair: pair[1])
        counted.append(Margin(block, name, simulated, worst, time, current))
    if not counted:
        raise HeadroomError("no device carries bias current")
    return sorted(counted, key=lambda margin: margin.margin)


def read_instants(folder):
    instants = []
    for index in range(INSTANTS):
        path = Path(folder) / f"headroom{index}.txt"
        if not path.is_file():
            raise HeadroomError(f"{path}: no such file")
        instants.append(parse_show(path.read_text(), path.name))
    return instants


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def bench():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise HeadroomError("SIGNOFF_DIR is not set")
    folder = Path(folder)

    instants = read_instants(folder)
    cells = {}
    for path in CORE_CELLS:
        read_netlist(path, cells)
    namer = Namer(read_netlist(folder / "run.sp"), cells)
    counted = margins(instants, namer)

    lines = [f"{'device':<14} {'margin_mv':>9} {'ids_ua':>9} {'at_ns':>10}  simulated as"]
    lines += [f"{item.block + '.' + item.name:<14} {1e3 * item.margin:9.1f} "
              f"{1e6 * item.current:9.2f} {1e9 * item.instant:10.5f}  {item.simulated}"
              for item in counted]
    (folder / "headroom_devices.txt").write_text("\n".join(lines) + "\n")

    worst = counted[0]
    print(f"worst device: {worst.block}.{worst.name}, {1e3 * worst.margin:.1f} mV "
          f"at {1e9 * worst.instant:.5f} ns ({worst.simulated})")
    print(f"margin_mv = {1e3 * worst.margin:.6g}")
    for block in sorted({item.block for item in counted}):
        block_worst = min(item.margin for item in counted if item.block == block)
        print(f"margin_{block}_mv = {1e3 * block_worst:.6g}")
    print(f"counted_devices = {len(counted)}")


def main():
    try:
        bench()
    except spectrum.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
