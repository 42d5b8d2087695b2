"""Charge bench: rho at every trim code, a1 and the worst first-to-last spread."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from snotrim.transfer import charge_figures, read_charge


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("$SIGNOFF_DIR is not set")
    for name, value in charge_figures(read_charge(os.path.join(folder, "charge.dat"))).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"charge_post: {error}", file=sys.stderr)
        sys.exit(1)
