"""Running ngspice for the command benches: the pump transient, and the circuit with its doubler outputs held."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

from linebuf import netlist, stress, tail

ROOT = Path(__file__).resolve().parent.parent
# The warm start puts the pump within a few tens of mV of its levels. On the merged macro at tt, slow
# and fast, the levels averaged over 4 to 6 us agree with those over 13 to 16 us to 0.5 mV, and the
# offset to 0.2 uV.
PUMP_TRANSIENT_US = 6
LEVEL_WINDOW_US = 2


@dataclasses.dataclass(frozen=True)
class Product:
    """What the shared runs need to know of one top cell: its instance with the sources around it, where
    its pump's doubler outputs sit, and how its output offset is read."""
    top: str
    dut: str                # instance and input network, with {inputs} for the input source lines
    broken_dut: str         # the same with the loop opened at the product's loop break
    inputs: str             # default input source lines, at mid-supply
    pump: str               # instance path of the subcircuit that holds vx and vg, as the schematic names it
    pump_cell: str          # that subcircuit's name
    environment: str        # bench file prefix: PREFIX.spice, PREFIX_warm.spice, PREFIX_held.spice
    warm_start: str
    outputs: tuple          # the two nets whose difference is the output offset
    load: str = ""          # default load lines, for a product whose environment leaves the load out
    nodeset: tuple = ()     # nets whose pump-transient levels seed the held runs' operating points

    @property
    def offset(self):
        """The output offset as an ngspice expression."""
        return f"v({self.outputs[0]}) - v({self.outputs[1]})"


# The loop is broken at inn: a large inductor closes it at DC, a large capacitor injects the test signal.
LOOP_BREAK = """lbreak out inn 1e6
cinject inn probe 1
vprobe probe 0 dc 0 ac 1"""

LINEBUF = Product(
    top="linebuf",
    dut="xdut vdd 0 inp out out clk ibias trim4 trim3 trim2 trim1 trim0 vddx linebuf\n{inputs}\nrinput input_source inp 600",
    broken_dut=f"xdut vdd 0 inp inn out clk ibias trim4 trim3 trim2 trim1 trim0 vddx linebuf\n{LOOP_BREAK}\n{{inputs}}\nrinput input_source inp 600",
    inputs="vinput input_source 0 dc {vdd/2}",
    pump="xdut.xcore",
    pump_cell="linebuf_core",
    environment="environment",
    warm_start="warm_start.spice",
    outputs=("out", "inp"),
)

# The headphone driver's loops are opened inside its top cell by the stability bench (linebuf.hp), so
# its instance is the same with the loop closed or broken.
HEADPHONE_DUT = ("xdut vdd 0 inp inn outp outn clk ibias trim4 trim3 trim2 trim1 trim0 vddx linebuf_hp\n{inputs}\n"
                 "rinput_p source_p inp 600\nrinput_n source_n inn 600\n{load}")
HEADPHONE = Product(
    top="linebuf_hp",
    dut=HEADPHONE_DUT,
    broken_dut=HEADPHONE_DUT,
    inputs="vinput_p source_p 0 dc {vdd/2}\nvinput_n source_n 0 dc {vdd/2}",
    pump="xdut",
    pump_cell="linebuf_hp",
    environment="hp_environment",
    warm_start="hp_warm_start.spice",
    outputs=("outp", "outn"),
    load="rload outp outn 32\ncloadp outp 0 100p\ncloadn outn 0 100p",
    # The mute's detector and gate drive are bistable, so a held operating point with no seed can find
    # no solution or the muted one.
    nodeset=("xdut.o1p", "xdut.o1n", "xdut.o2p", "xdut.o2n", "xdut.cmctl", "xdut.vcm", "xdut.ga", "xdut.gb",
             "xdut.fold_a", "xdut.fold_b", "xdut.xsidep.gatep", "xdut.xsiden.gatep",
             *(f"xdut.xmute.{net}" for net in ("compare", "muting", "releasing", "mute", "mute_b", "mute_up",
                                               "mute_down", "mute_b_up", "mute_b_down", "hold", "copy", "reference"))),
)


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def run(name, body, klu=True):
    """Run one deck in the bench's folder and return its output. Any ngspice error raises.
    KLU solves the large extracted matrix faster than Sparse, but it breaks .noise, so noise runs
    pass klu=False."""
    deck = folder() / f"{name}.sp"
    if klu and re.search(r"(?im)^\s*\.?noise\b", body):
        raise ValueError(f"{name} runs .noise, which needs klu=False")
    solver = ".options klu\n" if klu else ""
    deck.write_text(f"* {name}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n{solver}{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder(), capture_output=True, text=True)
    (folder() / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).split("\n") if re.match(r"\s*(Error|.*fatal)", line, re.I)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {name}: {errors[:2] or done.returncode}; see {folder() / name}.log")
    return done.stdout


def value(text, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not match:
        raise ValueError(f"ngspice printed no {name}")
    number = float(match[1])
    if number != number:
        raise ValueError(f"{name} is not a number")
    return number


def cells(path=None):
    """The netlist that signoff gave the bench."""
    return Path(path or os.environ["SIGNOFF_NETLIST"]).read_text()


def flat(netlist_text):
    """True when the macro is one extracted subcircuit, whose inner nets are named as x1_n."""
    match = re.search(r"(?ims)^\.subckt\s+linebuf\s.*?^\.ends", netlist_text)
    return bool(match) and not re.search(r"(?im)^x\S*\s[^\n]*\slinebuf_core\s*$", match[0])


def probes(text, netlist_text=None):
    """Deck text with inner nets named as in the schematic (v(xdut.xcore.vx)) renamed as the simulated
    netlist has them (v(xdut.xcore_vx) in the flat extracted macro)."""
    if not flat(cells() if netlist_text is None else netlist_text):
        return text
    return re.sub(r"\bxdut\.((?:x\w+\.)+)(\w+)", lambda match: "xdut." + match[1].replace(".", "_") + match[2], text)


def held(netlist_text, vx, vg, ripple=False, product=LINEBUF, doubled=False):
    """Insert sources on the doubler outputs into the subcircuit that holds them. The nets vx and vg are
    labelled in the drawn core, so they keep their names in the extraction; a netlist without them raises,
    since a source on a new net would hold nothing. With `ripple`, the vx source carries a unit AC signal."""
    # The doublers sit in the core's own subcircuit (the schematic, or the core extracted alone), or on
    # the flattened core's nets in the extracted macro.
    name, prefix = ("linebuf", "xcore_") if product is LINEBUF and flat(netlist_text) else (product.pump_cell, "")
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^(?=\.ends)", netlist_text)
    if not match:
        raise ValueError(f"the netlist has no {name}")
    body = re.sub(r"(?m)^\s*\*.*$", "", match[0]).lower()
    for net in ("vx", "vg"):
        if not re.search(rf"(?m)^[xmc]\S*\s(?:[^\n=]*\s)?{prefix}{net}(?=\s)", body):
            raise ValueError(f"no device of {name} is on the net {prefix}{net}")
    # With `doubled`, both sources carry twice a unit AC line on the supply, as the doublers would.
    doubling = " ac 2" if doubled else ""
    sources = f"vhold_x {prefix}vx vss dc {vx:.6f}{' ac 1' if ripple else doubling}\nvhold_g {prefix}vg vss dc {vg:.6f}{doubling}\n"
    return netlist_text[:match.end()] + sources + netlist_text[match.end():]


def trim_sources(code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 dc {{vdd*{(code >> bit) & 1}}}" for bit in range(5))


def pump_transient(code=16, reltol="1e-5", waves=None, product=LINEBUF):
    """The whole circuit, warm-started, at mid-supply input: vx, vg, the outputs and the offset, averaged
    over the last 20 clock periods. `waves` names a file in the bench's folder for the first output and
    Vddx of the whole run."""
    stop = PUMP_TRANSIENT_US
    record = "" if waves is None else f"""
.control
run
wrdata {waves} v({product.outputs[0]}) v(vddx)
quit
.endc"""
    window = f"from={stop - LEVEL_WINDOW_US}u to={stop}u"
    probed = {"vx": f"{product.pump}.vx", "vg": f"{product.pump}.vg", "vddx": "vddx", **{net: net for net in product.outputs}}
    probed.update({f"seed{index}": net for index, net in enumerate(product.nodeset)})
    measures = "\n".join(f".meas tran level_{name} avg v({net}) {window}" for name, net in probed.items())
    body = f"""
.include "{os.environ['SIGNOFF_NETLIST']}"
.include "{ROOT}/cells/{product.top}.spice"
{(ROOT / f"benches/{product.environment}_warm.spice").read_text()}
{(ROOT / "benches" / product.warm_start).read_text()}
.options reltol={reltol} vntol=1e-9
{product.dut.format(inputs=product.inputs, load=product.load)}
{trim_sources(code)}
.tran 10n {stop}u 0 2n
.save {" ".join(f"v({net})" for net in probed.values())}
{measures}
{record}
"""
    text = run(f"pump_code{code}", probes(body))
    levels = {name: value(text, f"level_{name}") for name in probed}
    levels["offset"] = levels[product.outputs[0]] - levels[product.outputs[1]]
    levels["nodeset"] = {net: levels.pop(f"seed{index}") for index, net in enumerate(product.nodeset)}
    return levels


def held_levels(analysis, product=LINEBUF):
    """One loosely-toleranced pump transient for the levels at which an analysis holds vx and vg, printed."""
    levels = pump_transient(reltol="1e-4", product=product)
    print(f"* {analysis} with vx and vg held at the levels of one pump transient")
    print(f"held_vx_v = {levels['vx']:.4f}")
    print(f"held_vg_v = {levels['vg']:.4f}")
    return levels


def held_body(levels, code, analysis, input_line=None, broken_loop=False, netlist_text=None, ripple=False, product=LINEBUF, load=None, doubled=False):
    """A deck body of the circuit with the clock stopped and vx, vg held at a pump transient's levels.
    With `broken_loop`, the product's broken instance is used (the line buffer's loop gain is then
    -v(out) / v(inn)). `netlist_text` replaces signoff's netlist, for a bench that plants a deliberate offset
    or breaks a loop inside the cell; `load` replaces the product's default load."""
    netlist = folder() / ("held_cells_ripple.spice" if ripple else "held_cells.spice")
    netlist.write_text(held(netlist_text or cells(), levels["vx"], levels["vg"], ripple, product, doubled))
    dut = product.broken_dut if broken_loop else product.dut
    return f"""
.include "{netlist}"
.include "{ROOT}/cells/{product.top}.spice"
.include "{ROOT}/benches/{product.environment}_held.spice"
{dut.format(inputs=product.inputs if input_line is None else input_line, load=product.load if load is None else load)}
{trim_sources(code)}
{seeds(levels)}
{analysis}
"""


def seeds(levels):
    """.nodeset lines from the levels of a pump transient, where its product names any."""
    nodeset = levels.get("nodeset", {})
    return "\n".join(f".nodeset v({net})={volts:.6f}" for net, volts in nodeset.items())


def system_bench(deck, name, report):
    """A whole-circuit bench: run the deck with the stress of every MOSFET, and print the deck's own
    figures through `report` (folder, log text) and the stress figures. Returns the run's output and the
    judged devices."""
    text, devices = whole_circuit(deck, name)
    report(folder(), text)
    stress.print_figures(devices, text)
    return text, devices


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def operating_points(levels, steps, prints, name, netlist_text=None, product=LINEBUF):
    """One run of several operating points with vx and vg held. Each step is a list of alter or option
    commands; the expressions in `prints` are echoed as NAME_STEP = value."""
    lines = [".control"]
    for index, alters in enumerate(steps):
        lines += [*alters, "op"]
        for label, expression in prints.items():
            lines += [f"let result = {expression}", f'echo "{label}_{index} = $&result"']
    lines += ["quit", ".endc"]
    text = run(name, held_body(levels, 16, "\n".join(lines), netlist_text=netlist_text, product=product))
    return [{label: value(text, f"{label}_{index}") for label in prints} for index in range(len(steps))]


def code_alters(code):
    return [f"alter vtrim{bit} dc = {vdd() * ((code >> bit) & 1):.6f}" for bit in range(5)]


def offset(levels, code, name, temp=None, netlist_text=None, product=LINEBUF):
    """The product's output offset at mid-supply and one trim code, on an operating point with vx and vg held."""
    step = code_alters(code) + ([] if temp is None else [f"option temp={temp}"])
    return operating_points(levels, [step], {"offset": product.offset}, name, netlist_text, product)[0]["offset"]


def whole_circuit(deck, name):
    """Run a whole-circuit deck body on the simulated netlist, with the stress of every MOSFET in it.

    The devices are read from the netlist that is simulated, so an extracted core is judged on its own
    devices, and they must hold the schematic's gate width of every model. Parameters that the body
    declares take the values that signoff sets for the run (--at NAME=VALUE). Returns the run's output
    and the judged devices.
    """
    body = ROOT / deck
    nets, top = netlist.deck_instance(body)
    top_file = ROOT / "cells" / f"{top}.spice"
    simulated = netlist.flatten(netlist.read([os.environ["SIGNOFF_NETLIST"], top_file]), top, "xdut", nets)
    drawn = netlist.flatten(netlist.read([top_file]), top, "xdut", nets)
    stress.check_coverage(simulated, drawn)
    devices = stress.judged(simulated)
    print(f"stress_devices = {len(devices)}")
    declared = re.findall(r"(?im)^\.param\s+(\w+)\s*=", body.read_text())
    parameters = [f".param {name}={os.environ[f'SIGNOFF_{name.upper()}']}" for name in declared if f"SIGNOFF_{name.upper()}" in os.environ]
    translated = folder() / f"{name}_body.spice"
    relative = re.sub(r"(?im)^(\.include\s+)(?![\"'/])", rf"\g<1>{body.parent}/", body.read_text())
    translated.write_text(probes(relative))
    lines = [f'.include "{os.environ["SIGNOFF_NETLIST"]}"', f'.include "{translated}"', *parameters, *stress.control_block(devices)]
    return run(name, "\n".join(lines)), devices


def with_pair_offset(netlist_text, offset):
    """Move the gates of the inp-side pair fingers onto a source `offset` above inp, which stands for a
    threshold offset of that side. The fingers are found as the tail finder finds the tail: by their
    nets (gate on inp, drain or source on the tail), so the schematic's input stage and an extracted
    core serve alike, and the tail reference's replica, whose gates are on inp too, is left alone."""
    lines, shifted, inside, total = [], False, False, 0
    for line in netlist_text.split("\n"):
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            inside, shifted = True, False
        elif words[:1] == [".ends"] and inside:
            if shifted:
                lines.append(f"voffset inp_shifted inp dc {offset}")
            inside = False
        elif inside and words and words[0][0] == "x":
            plain = [word for word in words if "=" not in word]
            if (len(plain) == 6 and plain[5] == tail.TAIL_MODEL and plain[2] == "inp"
                    and (tail.named(plain[1], tail.TAIL_NET) or tail.named(plain[3], tail.TAIL_NET))):
                line = re.sub(r"^(\s*\S+\s+\S+\s+)\S+", r"\1inp_shifted", line)
                shifted, total = True, total + 1
        lines.append(line)
    if total == 0:
        raise ValueError("no pair finger has its gate on inp and a terminal on the tail")
    return "\n".join(lines)
