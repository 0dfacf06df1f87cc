"""Tail fingers of the input pair, found by their nets in a netlist."""

import math
import re
from dataclasses import dataclass, field

TAIL_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
HOLDERS = ("linebuf_input", "linebuf_core", "linebuf")
TAIL_NET = "tail"
SOURCE_NET = "vddx"


class TailError(RuntimeError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    nets: list
    model: str
    multiplier: int = 1


def logical_lines(text):
    """Join continuations, drop comments, fold to lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise TailError("netlist begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise TailError(f"subckt {words[1]} opens inside {current.name}")
            # ngspice keeps a subcircuit's first definition, and signoff puts an extracted cell first.
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            subcircuits.setdefault(current.name, current)
        elif words[0] == ".ends":
            if current is None:
                raise TailError(".ends without .subckt")
            current = None
        elif current is not None and words[0][0] in "xm":
            current.devices.append(device(words))
    if current is not None:
        raise TailError(f"subckt {current.name} is not closed")
    return subcircuits


def device(words):
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise TailError(f"instance {words[0]} has no model")
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    multiplier = parameters.get("m", "1")
    if not multiplier.isdigit() or int(multiplier) < 1:
        raise TailError(f"instance {words[0]} has the multiplier m={multiplier}")
    return Device(words[0], positional[:-1], positional[-1], int(multiplier))


def named(net, name):
    """True for the net `name` itself and for its hierarchical forms (xinput/tail, xinput.tail, and
    xinput_tail as a flattened extraction writes it)."""
    return re.fullmatch(rf"(x[^/._]*[/._])*{re.escape(name)}", net) is not None


def is_finger(device):
    if device.model != TAIL_MODEL or len(device.nets) != 4:
        return False
    drain, _, source, _ = device.nets

    # Extraction may name either diffusion the drain, so both orders count.
    return (named(drain, TAIL_NET) and named(source, SOURCE_NET)) or (named(source, TAIL_NET) and named(drain, SOURCE_NET))


def fingers(subcircuit):
    return [device for device in subcircuit.devices if is_finger(device)]


def count_expected(schematic_text):
    """Number of tail fingers drawn in the input stage's schematic."""
    subcircuits = parse(schematic_text)
    if "linebuf_input" not in subcircuits:
        raise TailError("schematic has no subckt linebuf_input")
    count = sum(device.multiplier for device in fingers(subcircuits["linebuf_input"]))
    if count == 0:
        raise TailError("schematic of linebuf_input has no tail finger")
    return count


def vector(path, device):
    if device.name.startswith("x"):
        return f"@m.{path}.{device.name}.m{TAIL_MODEL}[id]"
    return f"@m.{path}.{device.name}[id]"


def tail_vectors(netlist_text, top_instance, expected, top="linebuf"):
    """Drain-current vectors of every tail finger below top_instance.

    top_instance is the bench's instance of subckt `top` (for example xdut).
    A merged device with m = N counts as N fingers, and its vector reads the current of all N.
    Raises unless exactly `expected` fingers are found.
    """
    subcircuits = parse(netlist_text)
    if top not in subcircuits:
        raise TailError(f"netlist has no subckt {top}")
    found, count = [], 0

    def walk(name, path, depth):
        if depth > len(subcircuits):
            raise TailError(f"subckt {name} instantiates itself")
        subcircuit = subcircuits[name]
        nonlocal count
        if name in HOLDERS:
            found.extend(vector(path, device) for device in fingers(subcircuit))
            count += sum(device.multiplier for device in fingers(subcircuit))
        for device in subcircuit.devices:
            if device.name.startswith("x") and device.model in subcircuits:
                walk(device.model, f"{path}.{device.name}", depth + 1)

    walk(top, top_instance.lower(), 0)
    if not found:
        raise TailError(f"no tail finger (drain {TAIL_NET}, source {SOURCE_NET}) below {top_instance}")
    if count != expected:
        raise TailError(f"found {count} tail fingers below {top_instance}, the schematic has {expected}")
    return found


def total(currents):
    """Tail current from the fingers' drain currents.

    A finger listed with drain and source swapped reads with the opposite
    sign, so magnitudes are summed.
    """
    values = list(currents.values()) if hasattr(currents, "values") else list(currents)
    if not values:
        raise TailError("no finger current")
    for value in values:
        if value is None or isinstance(value, bool) or not math.isfinite(value):
            raise TailError(f"finger current {value!r}")
    return sum(abs(value) for value in values)
