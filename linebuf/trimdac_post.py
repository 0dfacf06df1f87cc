"""Trim step and range from the trim DAC bench's log."""

import os
import re
from pathlib import Path

from linebuf import trimdac


def offsets(log_text):
    found = {int(k): float(v) for k, v in re.findall(r"(?m)^offset_(\d+)\s*=\s*(\S+)", log_text)}
    if sorted(found) != list(range(32)):
        raise ValueError("the trim DAC log lacks some codes")
    return [found[k] for k in range(32)]


def main():
    values = offsets((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text())
    print(f"step_mv = {trimdac.step_mv(values):.4f}")
    print(f"range_mv = {trimdac.range_mv(values):.4f}")
    print(f"offset_untrimmed_mv = {values[16] * 1e3:.4f}")


if __name__ == "__main__":
    main()
