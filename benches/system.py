"""The whole buffer: power-up, pump start, idle, a 100 kHz tone, and the stress of every simulated MOSFET."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, stress, system_post  # noqa: E402


def main():
    text, devices = harness.whole_circuit("benches/system.spice", "system")
    system_post.report(harness.folder(), text)
    stress.print_figures(devices, text)


if __name__ == "__main__":
    main()
