"""The whole buffer: power-up, pump start, idle, a 100 kHz tone, and the stress of every simulated MOSFET."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, system_post  # noqa: E402


def main():
    harness.system_bench("benches/system.spice", "system", system_post.report)


if __name__ == "__main__":
    main()
