"""Loop benches: phase margins of the OTA loops from the double-injection runs."""

import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from snotrim.loopgain import loop_gain, margin, amplifier_gain_db, read_wrdata

BENCHES = ("loop1", "loop2")
STATES = {1: "integration", 2: "hold", 3: "reset in phi1", 4: "reset in phi2"}
DIFFERENTIAL, COMMON = 1, 0
SWEEP = (1e3, 1e10)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"${name} is not set")
    return value


def which_bench(folder):
    found = [name for name in BENCHES if glob.glob(os.path.join(folder, f"{name}_s*_m*_i*.txt"))]
    if len(found) != 1:
        raise RuntimeError(f"{folder} holds the runs of {' and '.join(found) or 'no loop bench'}")
    return found[0]


def run(folder, bench, state, mode, kind):
    return read_wrdata(os.path.join(folder, f"{bench}_s{state}_m{mode}_i{kind}.txt"), span=SWEEP)


def loop_margin(folder, bench, state, mode):
    voltage = run(folder, bench, state, mode, 1)
    current = run(folder, bench, state, mode, 2)
    try:
        return margin(voltage.frequency, loop_gain(voltage, current))
    except ValueError as error:
        kind = "differential" if mode == DIFFERENTIAL else "common-mode"
        raise RuntimeError(f"{kind} loop in {STATES[state]}: {error}") from None


def main():
    folder = environment("SIGNOFF_DIR")
    bench = which_bench(folder)

    # Reset shorts the outputs, so only the common-mode loop is closed there.
    integration = loop_margin(folder, bench, 1, DIFFERENTIAL)
    hold = loop_margin(folder, bench, 2, DIFFERENTIAL)
    common = {state: loop_margin(folder, bench, state, COMMON) for state in STATES}
    reset = min(common[3].phase_margin_deg, common[4].phase_margin_deg)
    worst_common = min(result.phase_margin_deg for result in common.values())
    gain = amplifier_gain_db(run(folder, bench, 1, DIFFERENTIAL, 1))

    if bench == "loop1":
        print(f"pm_deg = {integration.phase_margin_deg:.2f}")
    else:
        print(f"pm_deg = {min(integration.phase_margin_deg, hold.phase_margin_deg, reset):.2f}")
        print(f"pm_int_deg = {integration.phase_margin_deg:.2f}")
    print(f"gain_db = {gain:.2f}")
    print(f"ugf_mhz = {integration.crossover_hz / 1e6:.1f}")
    print(f"loop_gain_db = {integration.peak_gain_db:.2f}")
    print(f"pm_hold_deg = {hold.phase_margin_deg:.2f}")
    print(f"ugf_hold_mhz = {hold.crossover_hz / 1e6:.1f}")
    print(f"pm_reset_deg = {reset:.2f}")
    print(f"cm_pm_deg = {worst_common:.2f}")
    for state, name in ((1, "int"), (2, "hold"), (3, "reset1"), (4, "reset2")):
        print(f"cm_pm_{name}_deg = {common[state].phase_margin_deg:.2f}")
        print(f"cm_ugf_{name}_mhz = {common[state].crossover_hz / 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
