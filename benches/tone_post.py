"""Tone bench: SNDR of the transistor bitstream and of the ideal loop on the same stimulus."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from snotrim.bitstream import read_bitstream
from snotrim.loop import FULL_SCALE, SAMPLE_RATE
from snotrim.sndr import measure
from snotrim.stimulus import CYCLES, RECORD, ideal_sndr, read_include

STIMULUS = os.path.join(ROOT, "benches", "tone_stimulus.inc")
PERIOD_TOLERANCE = 1e-3
PHASE_TOLERANCE = 3.0
AMPLITUDE_TOLERANCE = 0.03


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"${name} is not set")
    return value


def check_alignment(tone, xin):
    """Fit the tone to the input seen at each cycle's rising edge, in FS units.

    Cycle n must start at time n*T of the SIN source, or the ideal loop would
    see another phase than the transistors did.
    """
    angle = 2 * np.pi * tone.frequency * np.arange(len(xin)) / SAMPLE_RATE
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, xin * FULL_SCALE, rcond=None)
    amplitude = np.hypot(in_phase, quadrature)
    phase = np.degrees(np.arctan2(quadrature, in_phase))
    phase_error = (phase - tone.phase + 180) % 360 - 180
    if abs(phase_error) > PHASE_TOLERANCE or abs(amplitude / tone.amplitude - 1) > AMPLITUDE_TOLERANCE:
        raise RuntimeError(f"input tone reads {amplitude:.4f} V at {phase:.2f} deg, "
                           f"stimulus is {tone.amplitude:.4f} V at {tone.phase:.2f} deg")
    return phase_error


def main():
    tone = read_include(STIMULUS)
    vddd = float(environment("SIGNOFF_VDDD"))
    stream = read_bitstream(os.path.join(environment("SIGNOFF_DIR"), "tone.dat"), vddd, CYCLES)

    period = float(np.median(np.diff(stream.edges)))
    if abs(period * SAMPLE_RATE - 1) > PERIOD_TOLERANCE:
        raise RuntimeError(f"clk period {period:.5e} s, {1 / SAMPLE_RATE:.5e} s expected")
    if stream.extra:
        phase_error = check_alignment(tone, stream.extra[0])
        print(f"input tone within {abs(phase_error):.2f} deg of the stimulus phase")

    result = measure(stream.codes[-RECORD:], tone_bin=tone.bin, length=RECORD, levels=(-1, 0, 1))
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"ideal_sndr_db = {ideal_sndr(tone):.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"tone_post: {error}", file=sys.stderr)
        sys.exit(1)
