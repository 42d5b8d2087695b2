"""Start-up bench: time until both integrators' output common modes stay within 25 mV of vcm.

The common modes are read at the end of every clock phase, where the next stage samples them, so the
injection spikes of the switches inside a phase do not count.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from snotrim.bitstream import read_wrdata
from snotrim.waveform import phase_end_samples, ready_time

LIMIT = 0.025
LEAD = 0.5e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("$SIGNOFF_DIR is not set")
    time, (first, second, clock) = read_wrdata(os.path.join(folder, "startup.dat"), 3)
    instants, first = phase_end_samples(time, clock, first, LEAD)
    _, second = phase_end_samples(time, clock, second, LEAD)
    print(f"ready_us = {ready_time(instants, (first, second), LIMIT) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
