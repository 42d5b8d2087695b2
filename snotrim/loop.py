"""The snotrim loop, stepped one clock cycle at a time."""

from dataclasses import dataclass, replace
import math

import numpy as np

SAMPLE_RATE = 70.4e6
OVERSAMPLING = 16
BANDWIDTH = SAMPLE_RATE / (2 * OVERSAMPLING)
FULL_SCALE = 0.5


def zero_frequency(g1, sample_rate=SAMPLE_RATE):
    """Frequency of the noise-transfer zero for the resonator coefficient g1."""
    return sample_rate / (2 * math.pi) * math.atan(math.sqrt(g1))


def g1_for_zero(frequency, sample_rate=SAMPLE_RATE):
    return math.tan(2 * math.pi * frequency / sample_rate) ** 2


# zero at the band edge over root three
G1_DESIGN = g1_for_zero(BANDWIDTH / math.sqrt(3))


@dataclass(frozen=True)
class LoopRecord:
    y: np.ndarray
    v1: np.ndarray
    v2: np.ndarray


@dataclass(frozen=True)
class Loop:
    a1: float = 0.25                    # C_S1 / C_I1
    a2: float = 2.0                     # C_S2 / C_I2
    d2: float = 1.0                     # DAC into the second integrator
    resonator: float = G1_DESIGN / 2.0  # C_R / C_I1
    full_scale: float = FULL_SCALE
    threshold: float = FULL_SCALE / 4

    @property
    def g1(self):
        return self.resonator * self.a2

    def with_g1(self, g1):
        return replace(self, resonator=g1 / self.a2)

    def quantize(self, v2):
        return np.where(v2 > self.threshold, 1, np.where(v2 < -self.threshold, -1, 0))

    def run(self, x, v1=0.0, v2=0.0):
        """Step the loop over the inputs x[..., n] in volts, from the given states.

        Leading axes of x are independent runs. The record holds the states at
        the start of each cycle and the output decided from them, so
        y[n] = quantize(v2[n]).
        """
        x = np.asarray(x, dtype=float)
        if x.ndim == 0 or x.shape[-1] == 0:
            raise ValueError("the loop needs at least one input sample")
        if not np.all(np.isfinite(x)):
            raise ValueError("the loop input holds a value that is not finite")

        y_record = np.empty(x.shape, dtype=np.int8)
        v1_record = np.empty_like(x)
        v2_record = np.empty_like(x)
        v1 = np.broadcast_to(np.asarray(v1, dtype=float), x.shape[:-1]).copy()
        v2 = np.broadcast_to(np.asarray(v2, dtype=float), x.shape[:-1]).copy()

        for n in range(x.shape[-1]):
            y = self.quantize(v2)
            y_record[..., n] = y
            v1_record[..., n] = v1
            v2_record[..., n] = v2

            feedback = y * self.full_scale
            v1, v2 = (v1 + self.a1 * (x[..., n] - feedback) - self.resonator * v2,
                      v2 + self.a2 * v1 - self.d2 * feedback)

        return LoopRecord(y_record, v1_record, v2_record)
