"""Integrator charge transfers read off a clocked transient: rho at each trim code, a1 and a2."""

from dataclasses import dataclass, replace

import numpy as np

from .bitstream import read_wrdata, rising_crossings

HOLD = 0.45
INTEGRATE = 0.75
CODES = 8
CHARGE_VECTORS = ("clk", "reset", "up", "down", "trim2", "trim1", "trim0", "v2", "v1", "reference")
INT2_VECTORS = ("clk", "reset", "v1", "v2")


class TransferError(ValueError):
    pass


@dataclass(frozen=True)
class Transfer:
    cycle: int
    step: float         # output change over the cycle, V
    drive: float        # input level at the end of sampling, V
    select: int         # DAC level: +1 up, -1 down, 0 middle
    code: int           # trim code during integration
    reference: float    # vrefp - vrefn at the end of integration, V


@dataclass(frozen=True)
class ChargeResult:
    rho: tuple          # C_R / C_S1 at codes 0 to 7
    a1: float           # DAC transfer per volt of reference step
    spread_pct: float   # worst first-to-last difference against its class's signal
    output_after_reset: float
    direct: float = 0.0  # charge that a v2 step couples straight into C_I1, per volt, in units of rho


def _high(time, wave, instants, threshold):
    return np.interp(instants, time, wave) > threshold


def cycle_transfers(time, clock, reset, output, drive, up=None, down=None, trim=(), reference=None):
    """One Transfer for each clock cycle that the record holds whole, out of reset.

    A cycle starts at a rising clk edge, samples in its first half and integrates in its second. Its
    step is the output late in the next hold phase minus the output late in this one. Logic levels
    are read against half the clock's peak. A cycle counts only when reset is low in its own
    integration phase and the two before, because under mismatch the first transfer after reset
    still differs from the later ones by a few microvolts.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    half = float(np.max(clock)) / 2
    if half <= 0:
        raise TransferError("the clock never rises")
    edges = rising_crossings(time, clock, half)
    if len(edges) < 3:
        raise TransferError(f"the record holds {len(edges)} rising clock edges, three or more needed")
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.01):
        raise TransferError("the clock period is not steady")

    starts = edges[(edges - 1.25 * period >= time[0]) & (edges + (1 + HOLD) * period <= time[-1])]
    in_reset = np.zeros(len(starts), dtype=bool)
    for phase in (-1.25, -0.25, INTEGRATE):
        in_reset |= _high(time, reset, starts + phase * period, half)
    starts = starts[~in_reset]
    if len(starts) == 0:
        raise TransferError("no whole cycle out of reset in the record")

    before = np.interp(starts + HOLD * period, time, output)
    after = np.interp(starts + (1 + HOLD) * period, time, output)
    levels = np.interp(starts + HOLD * period, time, drive)
    phase = starts + INTEGRATE * period
    none = np.zeros(len(starts), dtype=bool)
    raised = _high(time, up, phase, half) if up is not None else none
    lowered = _high(time, down, phase, half) if down is not None else none
    if np.any(raised & lowered):
        raise TransferError("up and down are both asserted in one cycle")
    codes = np.zeros(len(starts), dtype=int)
    for bit in trim:
        codes = 2 * codes + _high(time, bit, phase, half)
    # The reference pins dip as the plates draw their charge and recover through phi2, and the charge
    # is frozen when phi2 ends, so the step is read at the next rising edge.
    ends = starts + period
    references = np.interp(ends, time, reference) if reference is not None else np.full(len(starts), np.nan)

    cycles = np.rint(starts / period).astype(int)
    return [Transfer(int(cycle), float(late - early), float(level), int(plus) - int(minus), int(code), float(volts))
            for cycle, early, late, level, plus, minus, code, volts
            in zip(cycles, before, after, levels, raised, lowered, codes, references)]


def output_after_reset(time, clock, reset, output):
    """The output late in the first hold phase that starts a tenth of a period or more after reset falls."""
    time = np.asarray(time, dtype=float)
    half = float(np.max(clock)) / 2
    releases = rising_crossings(time, -np.asarray(reset, dtype=float), -half)
    if len(releases) == 0:
        raise TransferError("reset never falls")
    edges = rising_crossings(time, np.asarray(clock, dtype=float), half)
    if len(edges) < 2:
        raise TransferError("the record holds fewer than two rising clock edges")
    period = float(np.median(np.diff(edges)))

    # the record may start inside a hold phase, ahead of its first rising edge
    first = edges[0] + HOLD * period
    first -= period * np.floor((first - time[0]) / period)
    instants = np.arange(first, time[-1], period)
    later = instants[instants > releases[-1] + 0.1 * period]
    if len(later) == 0:
        raise TransferError("the record ends before the first hold phase after reset")
    return float(np.interp(later[0], time, output))


def _split(transfers, what):
    """Transfers driven positive and negative, beyond half of the largest drive."""
    largest = max((abs(transfer.drive) for transfer in transfers), default=0.0)
    if largest == 0:
        raise TransferError(f"{what}: no transfer has a drive")
    plus = [transfer for transfer in transfers if transfer.drive > largest / 2]
    minus = [transfer for transfer in transfers if transfer.drive < -largest / 2]
    return plus, minus


def _first_to_last(group, signal):
    return abs(group[-1].step - group[0].step) / abs(signal)


def _mean(group, field):
    return float(np.mean([getattr(transfer, field) for transfer in group]))


def _same_class(first, second):
    return (first.select, first.code, np.sign(first.drive)) == (second.select, second.code, np.sign(second.drive))


def without_v2_steps(transfers):
    """The transfers with the direct coupling of v2 taken out, and that coupling in volts of output per volt.

    A transfer whose window ends after v2 has stepped to the next level carries charge that the v2 wiring
    couples straight into C_I1. In the loop that path acts on the change of v2, not on v2, so it is kept
    out of rho and of the memory check. Its size comes from every class of three or more in a row: the
    last transfer has the step and the one before it has not, and both follow a transfer of the same
    class.
    """
    changes = [0.0] * len(transfers)
    for index, (this, following) in enumerate(zip(transfers, transfers[1:])):
        if following.cycle == this.cycle + 1:
            changes[index] = following.drive - this.drive
    largest = max((abs(transfer.drive) for transfer in transfers), default=0.0)
    stepped = [abs(change) > largest for change in changes]
    if not any(stepped):
        return list(transfers), 0.0

    couplings = [(transfers[index].step - transfers[index - 1].step) / changes[index]
                 for index in range(2, len(transfers))
                 if stepped[index] and not stepped[index - 1] and not stepped[index - 2]
                 and _same_class(transfers[index - 2], transfers[index])
                 and _same_class(transfers[index - 1], transfers[index])
                 and transfers[index - 2].cycle == transfers[index].cycle - 2]
    if not couplings:
        raise TransferError("v2 steps between transfers, but no class of three transfers gives its direct coupling")
    coupling = float(np.mean(couplings))
    corrected = [replace(transfer, step=transfer.step - coupling * change) if step else transfer
                 for transfer, change, step in zip(transfers, changes, stepped)]
    return corrected, coupling


def charge_result(transfers, output_after_reset=float("nan")):
    """rho at every code, a1 and the worst first-to-last spread of the first integrator's transfers.

    Offsets, injection and the OTA's offset charge are the same in every transfer of a class, so they
    cancel in the differences between opposite drives. The resonator transfers of one code and sign
    and the DAC transfers of one level are compared first against last, each against half the
    difference of its pair of classes. The direct coupling of v2 is taken out first.
    """
    transfers, coupling = without_v2_steps(transfers)
    up = [transfer for transfer in transfers if transfer.select == 1]
    down = [transfer for transfer in transfers if transfer.select == -1]
    if len(up) < 2 or len(down) < 2:
        raise TransferError(f"{len(up)} DAC up and {len(down)} down transfers, two of each needed")
    dac = up + down
    if max(transfer.drive for transfer in dac) - min(transfer.drive for transfer in dac) > 1e-3:
        raise TransferError("v2 moves between the DAC transfers, so the resonator's share does not cancel")
    reference = _mean(dac, "reference")
    if not np.isfinite(reference) or reference <= 0:
        raise TransferError(f"reference step {reference} V is not a positive voltage")
    dac_signal = (_mean(down, "step") - _mean(up, "step")) / 2
    a1 = dac_signal / reference
    spreads = [_first_to_last(up, dac_signal), _first_to_last(down, dac_signal)]

    rho = []
    for code in range(CODES):
        resonator = [transfer for transfer in transfers if transfer.select == 0 and transfer.code == code]
        plus, minus = _split(resonator, f"code {code}") if resonator else ([], [])
        if len(plus) < 2 or len(minus) < 2:
            raise TransferError(f"code {code} has {len(plus)} transfers with v2 positive and {len(minus)} "
                                "negative, two of each needed")
        signal = (_mean(minus, "step") - _mean(plus, "step")) / 2
        swing = _mean(plus, "drive") - _mean(minus, "drive")
        rho.append(2 * signal / swing / a1)
        spreads += [_first_to_last(plus, signal), _first_to_last(minus, signal)]

    return ChargeResult(tuple(rho), a1, 100 * max(spreads), output_after_reset, -coupling / a1)


def int2_gain(transfers):
    """a2, the second integrator's output step per volt of v1, and its first-to-last spread in %."""
    middle = [transfer for transfer in transfers if transfer.select == 0]
    plus, minus = _split(middle, "int2")
    if len(plus) < 2 or len(minus) < 2:
        raise TransferError(f"{len(plus)} int2 transfers with v1 positive and {len(minus)} negative, "
                            "two of each needed")
    signal = (_mean(plus, "step") - _mean(minus, "step")) / 2
    a2 = 2 * signal / (_mean(plus, "drive") - _mean(minus, "drive"))
    spread = max(_first_to_last(plus, signal), _first_to_last(minus, signal))
    return a2, 100 * spread


def read_charge(path):
    """ChargeResult of a record that benches/charge.sp writes."""
    time, waves = read_wrdata(path, len(CHARGE_VECTORS))
    named = dict(zip(CHARGE_VECTORS, waves))
    transfers = cycle_transfers(time, named["clk"], named["reset"], named["v1"], named["v2"], named["up"],
                                named["down"], (named["trim2"], named["trim1"], named["trim0"]), named["reference"])
    return charge_result(transfers, output_after_reset(time, named["clk"], named["reset"], named["v1"]))


def read_int2(path):
    """(a2, spread in %) of a record that benches/int2_transfer.sp writes."""
    time, waves = read_wrdata(path, len(INT2_VECTORS))
    named = dict(zip(INT2_VECTORS, waves))
    return int2_gain(cycle_transfers(time, named["clk"], named["reset"], named["v2"], named["v1"]))


def charge_figures(result):
    """Printed figures of a ChargeResult, in order."""
    figures = {f"rho_code{code}": rho for code, rho in enumerate(result.rho)}
    figures |= {"a1": result.a1, "spread_pct": result.spread_pct, "v1_reset_mv": 1e3 * result.output_after_reset,
                "rho_direct": result.direct}
    return figures
