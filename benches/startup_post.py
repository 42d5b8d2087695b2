"""Start-up bench: time until both integrators' output common modes stay within 25 mV of vcm."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from snotrim.bitstream import read_wrdata
from snotrim.waveform import ready_time

LIMIT = 0.025


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("$SIGNOFF_DIR is not set")
    time, (first, second) = read_wrdata(os.path.join(folder, "startup.dat"), 2)
    print(f"ready_us = {ready_time(time, (first, second), LIMIT) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
