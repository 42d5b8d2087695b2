"""DC bench: mean output over 128 cycles after the first 32 from reset, against the input."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from snotrim.bitstream import read_bitstream

SKIPPED = 32
AVERAGED = 128


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"${name} is not set")
    return value


def main():
    vddd = float(environment("SIGNOFF_VDDD"))
    path = os.path.join(environment("SIGNOFF_DIR"), "dc.dat")
    stream = read_bitstream(path, vddd, SKIPPED + AVERAGED, extra_vectors=1)

    output = np.mean(stream.codes[SKIPPED:])
    target = np.mean(stream.extra[0][SKIPPED:])
    print(f"mean_fs = {output:.5f}")
    print(f"mean_error_fs = {abs(output - target):.5f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"dc_post: {error}", file=sys.stderr)
        sys.exit(1)
