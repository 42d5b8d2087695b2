"""Reader for the modulator output that transistor decks write with ngspice's wrdata."""

from dataclasses import dataclass
import math
import os

import numpy as np

LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7
CODES = {(1, 1): 1, (0, 1): 0, (0, 0): -1}


class BitstreamError(ValueError):
    pass


@dataclass(frozen=True)
class Bitstream:
    edges: np.ndarray           # rising clk edges after the reset release, s
    codes: np.ndarray           # y at those edges
    reset_release: float        # rst_n rising through vddd/2, s
    extra: tuple                # every further vector, sampled at the same edges


def read_wrdata(path, vectors):
    """Time and the values of each vector from a wrdata file of time/value pairs.

    A header line of vector names (set wr_vecnames) is accepted as the first
    line. The file must hold at least the given number of vectors, all on one
    time scale.
    """
    if not os.path.isfile(path):
        raise BitstreamError(f"{path}: no such file")

    rows = []
    columns = None
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and fields[0] == "time":
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise BitstreamError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}") from None
            if columns is None:
                columns = len(values)
                if columns % 2 or columns < 2 * vectors:
                    raise BitstreamError(f"{path}:{number}: {columns} columns, "
                                         f"time/value pairs for {vectors} vectors expected")
            elif len(values) != columns:
                raise BitstreamError(f"{path}:{number}: {len(values)} columns, {columns} expected")
            rows.append(values)

    if len(rows) < 2:
        raise BitstreamError(f"{path}: holds {len(rows)} data lines")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BitstreamError(f"{path}: holds a value that is not finite")

    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise BitstreamError(f"{path}: the vectors are not on one time scale")
    # wrdata prints nine digits, so steps near a breakpoint can repeat a time
    if np.any(np.diff(time) < 0):
        raise BitstreamError(f"{path}: time runs backwards")
    return time, [data[:, 2 * index + 1] for index in range(columns // 2)]


def rising_crossings(time, values, threshold):
    """Times at which values rise through threshold, interpolated between points."""
    above = values >= threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_bitstream(path, vddd, cycles, extra_vectors=0):
    """Output codes at the first cycles rising clk edges after rst_n rose.

    The file holds clk, rst_n, dout1, dout0 and then at least extra_vectors
    more vectors, each of which is sampled at the same edges. dout changes
    after the falling clk edges, so it is settled at every rising edge.
    """
    if not (isinstance(vddd, (int, float)) and math.isfinite(vddd) and vddd > 0):
        raise BitstreamError(f"digital supply {vddd!r} is not a positive voltage")
    time, (clk, rst_n, dout1, dout0, *extra) = read_wrdata(path, 4 + extra_vectors)

    clock_high = float(np.max(clk))
    if clock_high < HIGH_FRACTION * vddd:
        raise BitstreamError(f"{path}: clk peaks at {clock_high:.3f} V, below 70 % of vddd = {vddd} V")
    edges = rising_crossings(time, clk, clock_high / 2)

    if rst_n[-1] < HIGH_FRACTION * vddd:
        raise BitstreamError(f"{path}: rst_n is not high at the end of the record")
    releases = rising_crossings(time, rst_n, vddd / 2)
    if len(releases) == 0:
        raise BitstreamError(f"{path}: rst_n never rises, so the record has no reset")
    reset_release = float(releases[-1])

    edges = edges[edges > reset_release]
    if len(edges) < cycles:
        raise BitstreamError(f"{path}: {len(edges)} rising clk edges after reset, {cycles} asked for")
    edges = edges[:cycles]

    bits = []
    for name, wave in (("dout1", dout1), ("dout0", dout0)):
        level = np.interp(edges, time, wave)
        unsure = (level > LOW_FRACTION * vddd) & (level < HIGH_FRACTION * vddd)
        if np.any(unsure):
            cycle = int(np.argmax(unsure))
            raise BitstreamError(f"{path}: {name} reads {level[cycle]:.3f} V at cycle {cycle} "
                                 f"(t = {edges[cycle]:.4e} s), between 30 % and 70 % of vddd")
        bits.append((level >= HIGH_FRACTION * vddd).astype(int))

    pairs = list(zip(*bits))
    for cycle, pair in enumerate(pairs):
        if pair not in CODES:
            raise BitstreamError(f"{path}: code {pair[0]}{pair[1]} at cycle {cycle} "
                                 f"(t = {edges[cycle]:.4e} s) is not a thermometer code")
    codes = np.array([CODES[pair] for pair in pairs], dtype=int)

    sampled = tuple(np.interp(edges, time, wave) for wave in extra)
    return Bitstream(edges, codes, reset_release, sampled)
