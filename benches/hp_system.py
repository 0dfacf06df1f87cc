"""The whole headphone driver: power-up, pump start, the mute's release, idle, a 100 kHz tone into 32 Ohm, and the stress of every MOSFET."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, hp_system_post, stress  # noqa: E402

# The rating row holds both device kinds at once: each bound over its kind's rating, the larger of the two.
RATINGS = {"stress_v": 5.0, "stress_1v8_v": 1.98}


def main():
    text, devices = harness.system_bench("benches/hp_system.spice", "hp_system", hp_system_post.report)
    found = stress.bounds(devices, text)
    print(f"rating_fraction = {max(found[figure][0] / rating for figure, rating in RATINGS.items()):.4f}")


if __name__ == "__main__":
    main()
