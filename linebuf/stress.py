"""Largest voltage between any two terminals of each kit MOSFET over a transient."""

import itertools
import re

from linebuf import netlist


def label(path):
    return re.sub(r"\W", "_", path.replace(".", "__"))


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def control_block(devices):
    """A .control block, run after the transient, that echoes dev_LABEL = largest terminal-pair voltage."""
    nets = sorted({net for device in devices for net in device.nets} - {"0"})
    lines = [".save " + " ".join(f"v({net})" for net in nets[start:start + 8]) for start in range(0, len(nets), 8)]
    lines += [".control", "setplot tran1", "define larger(x, y) 0.5 * (x + y + abs(x - y))"]
    for device in devices:
        pairs = [(a, b) for a, b in itertools.combinations(sorted(set(device.nets)), 2)]
        if not pairs:
            raise ValueError(f"{device.path} has all its terminals on one net")
        terms = [f"vecmax(abs({voltage(a)} - {voltage(b)}))" for a, b in pairs]
        expression = terms[0]
        for term in terms[1:]:
            expression = f"larger({expression}, {term})"
        lines += [f"let stress = {expression}", f'echo "dev_{label(device.path)} = $&stress"']
    lines += ["quit", ".endc"]
    return lines


def read_values(log_text):
    """The echoed device stresses of a run log, by device label."""
    values = {name: float(number) for name, number in re.findall(r"(?m)^dev_(\w+)\s*=\s*(\S+)", log_text)}
    if not values:
        raise ValueError("the run log holds no device stress")
    return values


def judged(devices):
    """The devices whose terminals can see a voltage: shorted dummies are left out."""
    return [device for device in devices if not device.shorted()]


def check_coverage(simulated, drawn, tolerance=0.01):
    """Raise unless the simulated devices hold the schematic's gate width of every model.

    Extraction may split a device into fingers and renames every device and inner net, so devices are
    matched by model and total width, not by name or count. A lost device or a wrong netlist fails.
    """
    if not judged(simulated):
        raise ValueError("the simulated netlist has no device to judge")
    found, wanted = widths(simulated), widths(drawn)
    problems = [f"{model}: {found.get(model, 0):.3f} um simulated against {wanted.get(model, 0):.3f} um drawn"
                for model in sorted(set(found) | set(wanted))
                if abs(found.get(model, 0) - wanted.get(model, 0)) > tolerance * max(wanted.get(model, 0), found.get(model, 0))]
    if problems:
        raise ValueError("the simulated devices differ from the schematic's: " + "; ".join(problems))


def widths(devices):
    totals = {}
    for device in judged(devices):
        totals[device.model] = totals.get(device.model, 0.0) + device.width_um()
    return totals


def worst(devices, values):
    """The largest stress among the devices, and the device that has it."""
    if not devices:
        raise ValueError("no devices to judge")
    found = []
    for device in devices:
        key = label(device.path)
        if key not in values:
            raise KeyError(f"no stress printed for {device.path}")
        found.append((values[key], device.path))
    return max(found)


KINDS = (("stress_v", netlist.HIGH_VOLTAGE, "5 V"), ("stress_1v8_v", netlist.LOW_VOLTAGE, "1.8 V"))


def bounds(devices, log_text):
    """{figure: (largest bound, device path)} for the 5 V and the 1.8 V devices."""
    values = read_values(log_text)
    return {figure: worst([device for device in devices if pattern.match(device.model)], values) for figure, pattern, _ in KINDS}


def print_figures(devices, log_text):
    """Print the largest bound of the 5 V and of the 1.8 V devices, each with the device that has it."""
    found = bounds(devices, log_text)
    for figure, _, kind in KINDS:
        bound, path = found[figure]
        print(f"{figure} = {bound:.4f}")
        print(f"* largest {kind} device bound at {path}")
