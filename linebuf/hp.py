"""The headphone driver's held runs: loops broken inside the top cell, and the input levels."""

import re

from linebuf import harness

TOP = harness.HEADPHONE.top
GAIN = 10e3 / (10e3 + 600)
LOAD_32 = "rload outp outn 32\ncloadp outp 0 100p\ncloadn outn 0 100p"
LOAD_16 = "rload outp outn 16\ncloadp outp 0 100p\ncloadn outn 0 100p"
UNPLUGGED = "cloadp outp 0 100p\ncloadn outn 0 100p"


def renamed(netlist_text, instances, inside=""):
    """The netlist with nets of instances of the top cell renamed ({instance: {old: new}}) and the lines
    `inside` added to the top cell, so that a bench can open a connection there. Every old net must be
    on its instance, once."""
    match = re.search(rf"(?ims)^\.subckt\s+{TOP}\s.*?^\.ends", netlist_text)
    if not match:
        raise ValueError(f"the netlist has no {TOP}")
    lines = match[0].split("\n")
    for instance, pins in instances.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(found) != 1:
            raise ValueError(f"{TOP} has {len(found)} instances named {instance}")
        words = lines[found[0]].split()
        if any("=" in word for word in words):
            raise ValueError(f"can't read the nets of {instance}")
        nets = words[1:-1]
        for old, new in pins.items():
            if nets.count(old) != 1:
                raise ValueError(f"{instance} has {nets.count(old)} pins on {old}")
            nets[nets.index(old)] = new
        lines[found[0]] = " ".join([words[0], *nets, words[-1]])
    lines[-1:-1] = inside.split("\n") if inside else []
    return netlist_text[:match.start()] + "\n".join(lines) + netlist_text[match.end():]


def inputs(differential_out=0.0, ac=None):
    """Input sources for a differential output level set by a DC input (outp - outn), and an optional
    AC line on both inputs in antiphase."""
    half = -differential_out / GAIN / 2
    line = "" if ac is None else f" ac {ac / 2}"
    back = "" if ac is None else f" ac {ac / 2} 180"
    return (f"vinput_p source_p 0 dc {{vdd/2 + {half:.6f}}}{line}\n"
            f"vinput_n source_n 0 dc {{vdd/2 - {half:.6f}}}{back}")
