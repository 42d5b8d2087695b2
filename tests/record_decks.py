"""ngspice decks of ideal sources that write output records the way the transistor benches do."""

import subprocess

PERIOD = 1 / 70.4e6
EDGE = 100e-12
SETTLE = 200e-12
RESET_CYCLES = 2
CODE_BITS = {1: (1, 1), 0: (0, 1), -1: (0, 0)}


def level_pwl(levels, before):
    """PWL that holds before during reset and levels[n] over cycle n.

    Cycle n starts at the rising edge (n + 2) T, and each level is applied
    SETTLE after the falling edge ahead of it, as the output register does.
    """
    points = [(0.0, before)]
    previous = before
    for n, level in enumerate(levels):
        start = (n + RESET_CYCLES - 0.5) * PERIOD + SETTLE
        points += [(start, previous), (start + EDGE, level)]
        previous = level
    return "pwl(" + " ".join(f"{time:.9e} {value:.6g}" for time, value in points) + ")"


def deck_text(name, codes, vddd=1.2, xin=None, bits=None, reset=True):
    """Deck writing NAME.dat with clk, rst_n, dout1, dout0 and, when given, xin.

    bits, a list of (dout1, dout0) levels in volts, replaces the codes when a
    test needs a level or a pair that the modulator must never produce.
    """
    if bits is None:
        bits = [(vddd * high, vddd * low) for high, low in (CODE_BITS[code] for code in codes)]
    cycles = len(bits)
    release = (RESET_CYCLES - 0.5) * PERIOD
    reset_source = f"pwl(0 0 {release:.9e} 0 {release + EDGE:.9e} {vddd})" if reset else f"dc {vddd}"
    vectors = "v(clk) v(rst_n) v(dout1) v(dout0)" + (" v(xin)" if xin else "")
    lines = [
        f"{name}: ideal output record for the post-processing tests",
        f"vclk clk 0 pulse(0 {vddd} {PERIOD:.12e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.12e} {PERIOD:.12e})",
        f"vrst rst_n 0 {reset_source}",
        f"vdout1 dout1 0 {level_pwl([pair[0] for pair in bits], 0.0)}",
        f"vdout0 dout0 0 {level_pwl([pair[1] for pair in bits], vddd)}",
    ]
    if xin:
        lines.append(f"vxin xin 0 {xin}")
    lines += [
        ".control",
        f"tran 1n {(cycles + RESET_CYCLES + 0.75) * PERIOD:.9e}",
        f"wrdata {name}.dat {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_deck(folder, name, *args, **options):
    """Write and run the deck in folder, and return the path of the record."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, *args, **options))
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=300)
    return folder / f"{name}.dat"
