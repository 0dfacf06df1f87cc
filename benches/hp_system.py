"""The whole headphone driver: power-up, pump start, the mute's release, idle, a 100 kHz tone into 32 Ohm, and the stress of every MOSFET."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, hp_system_post  # noqa: E402


def main():
    harness.system_bench("benches/hp_system.spice", "hp_system", hp_system_post.report)


if __name__ == "__main__":
    main()
