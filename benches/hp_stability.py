"""Differential and common-mode loop gains of the headphone driver, both loads and three output levels, and the inner Miller loop, with the doubler outputs held."""

import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from linebuf import harness, hp, loop  # noqa: E402

LEVELS = {"zero": 0.0, "high": 0.8, "low": -0.8}
LOADS = {"32ohm": hp.LOAD_32, "unplugged": hp.UNPLUGGED}

# Each loop is opened inside the top cell: a large inductor closes it at DC, a large capacitor injects
# the test signal.
def injection(a, b, near_a, near_b, phase):
    return f"""lbreak_a {a} {near_a} 1e6
lbreak_b {b} {near_b} 1e6
cinject_a {near_a} probe_a 1
cinject_b {near_b} probe_b 1
vprobe_a probe_a vss dc 0 ac 0.5
vprobe_b probe_b vss dc 0 ac 0.5 {phase}"""


# Both loops open where the outputs meet what senses them: the feedback resistors and the common-mode
# sense. The injection is in antiphase for the differential loop and in phase for the common-mode loop,
# which so takes in the common mode's path through the pair's tail as well as the error amplifier's.
# The feedback resistors' load on the outputs stays in place through a second gain network to mid-supply.
SENSED = {"xgain": {"outp": "outp_fb", "outn": "outn_fb"}, "xcmfb": {"outp": "outp_fb", "outn": "outn_fb"}}
REPLICA = """xreplica mid mid outp outn replica_a replica_b 0 linebuf_hp_gain
vreplica_a replica_a mid dc 0
vreplica_b replica_b mid dc 0"""
DIFFERENTIAL = (SENSED, injection("outp", "outn", "outp_fb", "outn_fb", 180), REPLICA,
                "-(v(outp) - v(outn)) / (v(xdut.outp_fb) - v(xdut.outn_fb))")
COMMON = (SENSED, injection("outp", "outn", "outp_fb", "outn_fb", 0), REPLICA,
          "-(v(outp) + v(outn)) / (v(xdut.outp_fb) + v(xdut.outn_fb))")

# The inner loop: stages 2 and 3 from o1, with stage 1 taken off at AC.
INNER = ({"xinput": {"o1p": "o1p_in", "o1n": "o1n_in"}}, injection("o1p_in", "o1n_in", "o1p", "o1n", 180), "",
         "-(v(outp) - v(outn)) / (v(xdut.o1p) - v(xdut.o1n))")


def analysis(name, gain):
    return f""".control
set wr_vecnames
op
let level = v(outp) - v(outn)
echo "output_v_{name} = $&level"
ac dec 40 1 1g
let loop = {gain}
wrdata loop_{name}.txt loop
quit
.endc"""


def input_lines(differential_out):
    half = -differential_out / hp.GAIN / 2
    return f"vinput_p source_p 0 dc {{vdd/2 + {half:.6f}}}\nbinput_n source_n 0 v = {{vdd}} - v(source_p)"


# An operating point away from the pump transient's levels does not converge from that seed, and a DC
# sweep of the whole driver stalls, so the seeds for each output level come from one held transient
# that walks the input there and rests.
WALK_US = 3
REST_US = 2


def seeded_levels(held, name, load):
    vdd = harness.vdd()
    nets = list(held["nodeset"])
    points, windows, now = ["0 0"], {}, 0.0
    for level, volts in LEVELS.items():
        if volts == 0:
            continue
        half = -volts / hp.GAIN / 2
        points += [f"{now + WALK_US}u {half:.6f}", f"{now + WALK_US + REST_US}u {half:.6f}"]
        windows[level] = (now + WALK_US + REST_US / 2, now + WALK_US + REST_US)
        now += WALK_US + REST_US
    measures = []
    for level, (start, stop) in windows.items():
        measures.append(f".meas tran swept_{level} avg par('v(outp) - v(outn)') from={start}u to={stop}u")
        measures += [f".meas tran seed_{level}_{index} avg v({net}) from={start}u to={stop}u" for index, net in enumerate(nets)]
    line = f"vinput_p source_p mid pwl({' '.join(points)})\nbinput_n source_n 0 v = {{vdd}} - v(source_p)"
    # The seeds need only come near the solution, so the walk runs at the default tolerance.
    analysis = f".options reltol=1e-4\n.tran 20n {now}u\n" + "\n".join(measures)
    text = harness.run(f"seeds_{name}", harness.held_body(held, 16, analysis, input_line=line, product=harness.HEADPHONE, load=load))
    # The walk's input comes from the nominal gain. Its output, a few per cent short, corrects the
    # input of the AC run at that level.
    seeded = {level: (held, 1.0) for level, volts in LEVELS.items() if volts == 0}
    for level in windows:
        swept = harness.value(text, f"swept_{level}")
        if abs(swept - LEVELS[level]) > 0.2 * abs(LEVELS[level]):
            raise ValueError(f"seeds_{name}: the walk reached {swept:.4f} V for a {LEVELS[level]:.4f} V level")
        seeds = {net: harness.value(text, f"seed_{level}_{index}") for index, net in enumerate(nets)}
        seeded[level] = ({**held, "nodeset": seeds}, LEVELS[level] / swept)
    return seeded


def run(seeded, name, kind, load):
    instances, inside, outside, gain = kind
    netlist = hp.renamed(harness.cells(), instances, inside)
    figures = {}
    for level, volts in LEVELS.items():
        case = f"{name}_{level}"
        (harness.folder() / f"loop_{case}.txt").unlink(missing_ok=True)
        levels, scale = seeded[level]
        body = harness.held_body(levels, 16, outside + "\n" + analysis(case, gain), input_line=input_lines(volts * scale),
                                 netlist_text=netlist, product=harness.HEADPHONE, load=load)
        text = harness.run(case, body)
        output = harness.value(text, f"output_v_{case}")
        if abs(output - volts) > 0.02:
            raise ValueError(f"{case}: the output sits at {output:.4f} V for a {volts:.4f} V level")
        print(f"output_v_{case} = {output:.4f}")
        figures[case] = loop.figures(*loop.read_sweep(harness.folder() / f"loop_{case}.txt"))
    return figures


def main():
    held = harness.held_levels("AC analysis, the switching doublers left out,", product=harness.HEADPHONE)
    cases = {}
    for load_name, load in LOADS.items():
        seeded = seeded_levels(held, load_name, load)
        for kind_name, kind in (("differential", DIFFERENTIAL), ("common", COMMON)):
            cases.update(run(seeded, f"{kind_name}_{load_name}", kind, load))

    for case, values in cases.items():
        print(f"phase_margin_deg_{case} = {values['phase_margin_deg']:.2f}")
        print(f"ugb_mhz_{case} = {values['ugb_hz'] / 1e6:.3f}")
        print(f"gain_margin_db_{case} = {values['gain_margin_db']:.2f}")
        print(f"loop_gain_1khz_db_{case} = {values['audio_gain_db']:.2f}")

    worst = loop.worst(cases)
    differential = loop.worst({case: values for case, values in cases.items() if case.startswith("differential_32ohm")})
    common = loop.worst({case: values for case, values in cases.items() if case.startswith("common")})
    print(f"phase_margin_deg = {worst['phase_margin_deg'][0]:.2f}")
    print(f"* worst phase margin at {worst['phase_margin_deg'][1]}")
    print(f"ugb_mhz = {differential['ugb_hz'][0] / 1e6:.3f}")
    print(f"gain_margin_db = {worst['gain_margin_db'][0]:.2f}")
    print(f"loop_gain_1khz_db = {differential['audio_gain_db'][0]:.2f}")
    print(f"cm_ugb_mhz = {common['ugb_hz'][0] / 1e6:.3f}")
    print(f"cm_phase_margin_deg = {common['phase_margin_deg'][0]:.2f}")

    netlist = hp.renamed(harness.cells(), *INNER[:2])
    text = harness.run("inner", harness.held_body(held, 16, INNER[2] + "\n" + analysis("inner", INNER[3]), input_line=input_lines(0.0),
                                                  netlist_text=netlist, product=harness.HEADPHONE, load=hp.LOAD_32))
    inner_ugb, _ = loop.unity_gain(*loop.read_sweep(harness.folder() / "loop_inner.txt"))
    print(f"inner_ugb_mhz = {inner_ugb / 1e6:.3f}")


if __name__ == "__main__":
    main()
