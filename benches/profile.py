"""Solver profile of an 8 us power-up: Magic's extraction of the macro against the merged netlist, Sparse against KLU."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness  # noqa: E402

MAGIC_NETLIST = harness.ROOT / "build/extracted/linebuf.spice"
CASES = (("magic", MAGIC_NETLIST, False), ("merged", None, False), ("merged_klu", None, True))
USAGE = {
    "analysis_s": "Total analysis time (seconds)",
    "load_s": "Transient load time",
    "factor_s": "Transient factor time",
    "solve_s": "Transient solve time",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
}


def body(netlist):
    return f"""
.include "{netlist}"
.include "{harness.ROOT}/cells/linebuf.spice"
.include "{harness.ROOT}/benches/environment.spice"
.options reltol=1e-4
xdut vdd 0 inp out out clk ibias vdd 0 0 0 0 vddx linebuf
vinput input_source 0 dc 0 pwl(0 0 2u {{vdd/2}})
rinput input_source inp 600
.tran 5n 8u 0 2n
.save v(vddx) v(vdd) v(out) i(vsupply)
.control
run
meas tran vddx_v avg v(vddx) from=7u to=8u
meas tran supply_a avg i(vsupply) from=7u to=8u
rusage all
quit
.endc"""


def main():
    if not MAGIC_NETLIST.exists():
        raise FileNotFoundError(f"{MAGIC_NETLIST} is missing; make netlist writes it")
    for name, netlist, klu in CASES:
        text = harness.run(name, body(netlist or os.environ["SIGNOFF_NETLIST"]), klu=klu)
        print(f"{name}_vddx_v = {harness.value(text, 'vddx_v'):.6f}")
        print(f"{name}_supply_ua = {-harness.value(text, 'supply_a') * 1e6:.4f}")
        for figure, label in USAGE.items():
            print(f"{name}_{figure} = {harness.value(text, re.escape(label)):g}")


if __name__ == "__main__":
    main()
