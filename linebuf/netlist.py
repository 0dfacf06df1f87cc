"""Read the macro's SPICE netlist and list its devices with the nets they touch."""

import dataclasses
import re
from pathlib import Path

LOW_VOLTAGE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
HIGH_VOLTAGE = re.compile(r"sky130_fd_pr__([np]fet_g5v0d10v5|nfet_05v0_nvt|nfet_03v3_nvt)$")
GROUND = {"0", "gnd"}


SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = dataclasses.field(default_factory=list)  # (name, nodes, model, parameters)


@dataclasses.dataclass
class Device:
    path: str
    model: str
    nets: list
    parameters: dict = dataclasses.field(default_factory=dict)

    def width_um(self):
        """Total gate width in um, with any multiplier. The kit's cells give w in um; a value with a unit
        suffix (100u) or a bare value in metres is converted."""
        if "w" not in self.parameters:
            raise ValueError(f"{self.path} has no w")
        multiplier = number(self.parameters.get("m", self.parameters.get("mult", "1")))
        return length_um(self.parameters["w"]) * multiplier

    def shorted(self):
        return len(set(self.nets)) == 1


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"can't read the number '{text}'")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def length_um(text):
    value = number(text)
    suffixed = re.search(r"\d(meg|[kmunpf])", text.lower()) is not None
    return value * 1e6 if suffixed or value < 1e-3 else value


def logical_lines(path, root, seen=()):
    """Lines with comments removed and continuations joined. Project includes are read in."""
    path = Path(path)
    text = path.read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.split("\n"):
        line = re.sub(r"(\s\$\s.*|;.*)$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if include:
            name = include[1]
            other = path.parent / name if (path.parent / name).exists() else Path(root) / name
            if "/libs.tech/" in str(other) or "/sky130_fd_pr/" in str(other):
                continue
            if not other.exists():
                raise FileNotFoundError(f"{path}: included file {name} not found")
            if other.resolve() not in seen:
                yield from logical_lines(other, root, (*seen, path.resolve(), other.resolve()))
            continue
        yield line


def read(paths, root="."):
    """Subcircuits by lower-case name. A second, identical definition is ignored, as ngspice does."""
    found, inside = {}, None
    for path in paths:
        for line in logical_lines(path, root):
            words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if word.lower() != "params:"]
            first = words[0].lower()
            if first == ".subckt":
                inside = Subcircuit(words[1].lower(), [word.lower() for word in words[2:] if "=" not in word])
            elif first == ".ends":
                if inside is None:
                    raise ValueError(f"{path}: .ends without .subckt")
                found.setdefault(inside.name, inside)
                inside = None
            elif inside is not None and first[0] in "xm":
                plain = [word.lower() for word in words[1:] if "=" not in word]
                if len(plain) < 2:
                    raise ValueError(f"{path}: can't read the instance line '{line}'")
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                inside.instances.append((first, plain[:-1], plain[-1], parameters))
        if inside is not None:
            raise ValueError(f"{path}: .subckt {inside.name} has no .ends")
    return found


def flatten(subcircuits, top, instance, nodes):
    """Every kit MOSFET below one instance of `top`, with ngspice's names for its nets."""
    cell = subcircuits[top.lower()]
    if len(nodes) != len(cell.ports):
        raise ValueError(f"{instance} connects {len(nodes)} nodes to {top}, which has {len(cell.ports)} ports")
    mapping = dict(zip(cell.ports, nodes))

    def net(name):
        if name in GROUND:
            return "0"
        return mapping.get(name, f"{instance}.{name}")

    devices = []
    for name, pins, model, parameters in cell.instances:
        if model in subcircuits:
            devices += flatten(subcircuits, model, f"{instance}.{name}", [net(pin) for pin in pins])
        elif LOW_VOLTAGE.match(model) or HIGH_VOLTAGE.match(model):
            if len(pins) != 4:
                raise ValueError(f"{instance}.{name}: a MOSFET needs four nets, found {len(pins)}")
            devices.append(Device(f"{instance}.{name}", model, [net(pin) for pin in pins], parameters))
    return devices


def deck_instance(deck_path, name="xdut", root="."):
    """The nets and cell of one instance line of a deck."""
    for line in logical_lines(deck_path, root):
        words = line.lower().split()
        if words[0] == name:
            return words[1:-1], words[-1]
    raise ValueError(f"{deck_path} has no instance {name}")
