"""Loop benches: phase margins of the OTA loops from the double-injection runs."""

import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from snotrim.loopgain import LoopGainError, amplifier_gain_db, loop_gain, margin, read_wrdata

BENCHES = ("loop1", "loop2")
STATES = {1: "integration", 2: "hold", 3: "reset in phi1", 4: "reset in phi2"}
NAMES = {1: "int", 2: "hold", 3: "reset1", 4: "reset2"}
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


def read_runs(folder, bench):
    """Every run of the bench, so that a missing or garbled file stops the post before anything is judged."""
    runs = {}
    for state in STATES:
        for mode in (DIFFERENTIAL, COMMON):
            voltage, current = (read_wrdata(os.path.join(folder, f"{bench}_s{state}_m{mode}_i{kind}.txt"), span=SWEEP)
                                for kind in (1, 2))
            runs[state, mode] = voltage, loop_gain(voltage, current)
    return runs


def judge(runs):
    """Margin of every loop that has one. A loop that can't be judged gets the reason instead."""
    results = {}
    # Reset shorts the outputs, so only the common-mode loop is closed there.
    loops = [(1, DIFFERENTIAL), (2, DIFFERENTIAL)] + [(state, COMMON) for state in STATES]
    for state, mode in loops:
        voltage, gain = runs[state, mode]
        try:
            results[state, mode] = margin(voltage.frequency, gain)
        except LoopGainError as error:
            results[state, mode] = str(error)
    return results


def describe(state, mode):
    kind = "differential" if mode == DIFFERENTIAL else "common-mode"
    return f"{kind} loop in {STATES[state]}"


def worst(results, loops):
    """The lowest margin of the loops, or None when one of them has no margin."""
    margins = [results[loop] for loop in loops]
    if any(isinstance(found, str) for found in margins):
        return None
    return min(found.phase_margin_deg for found in margins)


def report(bench, runs, results):
    lines = []

    def figure(name, value, digits=2):
        if value is not None:
            lines.append(f"{name} = {value:.{digits}f}")

    def judged(loop):
        return None if isinstance(results[loop], str) else results[loop]

    integration, hold = judged((1, DIFFERENTIAL)), judged((2, DIFFERENTIAL))
    resets = [(3, COMMON), (4, COMMON)]
    if bench == "loop1":
        figure("pm_deg", integration and integration.phase_margin_deg)
    else:
        figure("pm_deg", worst(results, [(1, DIFFERENTIAL), (2, DIFFERENTIAL)] + resets))
        figure("pm_int_deg", integration and integration.phase_margin_deg)
    figure("gain_db", amplifier_gain_db(runs[1, DIFFERENTIAL][0]))
    figure("ugf_mhz", integration and integration.crossover_hz / 1e6, 1)
    figure("loop_gain_db", integration and integration.peak_gain_db)
    figure("pm_hold_deg", hold and hold.phase_margin_deg)
    figure("ugf_hold_mhz", hold and hold.crossover_hz / 1e6, 1)
    figure("pm_reset_deg", worst(results, resets))
    figure("cm_pm_deg", worst(results, [(state, COMMON) for state in STATES]))
    for state, name in NAMES.items():
        common = judged((state, COMMON))
        figure(f"cm_pm_{name}_deg", common and common.phase_margin_deg)
        figure(f"cm_ugf_{name}_mhz", common and common.crossover_hz / 1e6, 1)

    for loop, found in results.items():
        if isinstance(found, str):
            lines.append(f"not judged, {describe(*loop)}: {found}")
    return lines


def main():
    folder = environment("SIGNOFF_DIR")
    bench = which_bench(folder)
    runs = read_runs(folder, bench)
    for line in report(bench, runs, judge(runs)):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
