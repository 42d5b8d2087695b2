import numpy as np
import pytest

from snotrim.bitstream import BitstreamError
from snotrim.transfer import (CHARGE_VECTORS, INT2_VECTORS, TransferError, charge_result, cycle_transfers,
                              int2_gain, read_charge, read_int2)

PERIOD = 1 / 70.4e6
VDDD = 1.2
STEP = 10e-12
FIRST = 3
STEP_AT = 0.15
RHO = tuple(0.02592 * (1 + 0.023 * (3.5 - code)) for code in range(8))


def ramp(time, start, high):
    """Level from 0 to high with a 100 ps edge at start."""
    return high * np.clip((time - start) / 100e-12, 0, 1)


def held(time, levels, default, at):
    """Wave that takes levels[k] from (k + at) periods on, and default before the first."""
    wave, previous = np.full(len(time), float(default)), default
    for cycle in sorted(levels):
        wave += ramp(time, (cycle + at) * PERIOD, levels[cycle] - previous)
        previous = levels[cycle]
    return wave


def clock(time):
    """High from the start, as in the benches, with falling edges at T/2 and rising edges at whole periods."""
    edges = np.arange(0, time[-1], PERIOD)
    return VDDD - sum(ramp(time, edge + PERIOD / 2, VDDD) - ramp(time, edge + PERIOD, VDDD) for edge in edges)


def integrate(time, increments, start):
    """Output that moves by increments[k] in the integration phase of cycle k."""
    output = np.full(len(time), start)
    for cycle, increment in increments.items():
        output += increment * np.clip((time - (cycle + 0.55) * PERIOD) / (0.3 * PERIOD), 0, 1)
    return output


def charge_waves(rho=RHO, a1=0.25, reference=0.497, offset=4e-4, memory=None, start=0.2, cycles=None,
                 coupling=0.0, third=True, first=FIRST, idle=False):
    """Waves of a charge record in CHARGE_VECTORS order, made from the first integrator's loop equation.

    memory maps a cycle to an extra output step, as a branch that remembers the cycle before would give.
    coupling moves v1 by that many volts per volt of every v2 step, as the v2 wiring into C_I1 does.
    third gives code 0 its third +V transfer, as in the bench. idle holds v2 at zero ahead of it.
    """
    time = np.arange(0, (cycles or first + 36.5) * PERIOD, STEP)
    vtest = 0.5
    last = first + 36
    before = 0.0 if idle else -vtest
    codes = {cycle: 0 for cycle in range(last)} | {first + cycle: cycle // 4 for cycle in range(32)}
    drive = ({cycle: before for cycle in range(first - 1)} | {cycle: -vtest for cycle in range(first - 1, last)}
             | {first + cycle: vtest if cycle % 4 < 2 else -vtest for cycle in range(32)})
    if third:
        drive[first - 1] = vtest
    select = {cycle: 0 for cycle in range(last)} | {first + 32: 1, first + 33: -1, first + 34: 1, first + 35: -1}

    increments = {cycle: offset - a1 * select[cycle] * reference - rho[codes[cycle]] * a1 * drive[cycle]
                  + (memory or {}).get(cycle, 0) for cycle in range(last)}

    up = held(time, {cycle: VDDD * (level == 1) for cycle, level in select.items()}, 0, 0.03)
    down = held(time, {cycle: VDDD * (level == -1) for cycle, level in select.items()}, 0, 0.03)
    bits = [held(time, {cycle: VDDD * (code >> bit & 1) for cycle, code in codes.items()}, 0, 0.02)
            for bit in (2, 1, 0)]
    reset = VDDD - ramp(time, 0.2 * PERIOD, VDDD)
    v2 = held(time, drive, before, STEP_AT)
    v1 = integrate(time, increments, start) + coupling * (v2 + vtest)
    return time, [clock(time), reset, up, down, *bits, v2, v1, np.full(len(time), reference)]


def int2_waves(a2=1.987, offset=-3e-3, vtest=0.1, cycles=6.5):
    time = np.arange(0, cycles * PERIOD, STEP)
    level = {cycle: vtest if cycle in (2, 4) else -vtest for cycle in range(0, 6)}
    v2 = integrate(time, {cycle: a2 * value + offset for cycle, value in level.items()}, -0.05)
    reset = VDDD - ramp(time, 0.2 * PERIOD, VDDD)
    return time, [clock(time), reset, held(time, level, -vtest, -0.25), v2]


def write_wrdata(path, time, waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def transfers_of(time, waves):
    named = dict(zip(CHARGE_VECTORS, waves))
    return cycle_transfers(time, named["clk"], named["reset"], named["v1"], named["v2"], named["up"], named["down"],
                           (named["trim2"], named["trim1"], named["trim0"]), named["reference"])


def test_classes_follow_the_stimulus():
    transfers = transfers_of(*charge_waves())
    assert [transfer.cycle for transfer in transfers] == list(range(2, 39))
    assert [transfer.code for transfer in transfers[:33]] == [0] + [cycle // 4 for cycle in range(32)]
    assert [transfer.select for transfer in transfers[33:]] == [1, -1, 1, -1]
    assert all(transfer.select == 0 for transfer in transfers[:33])
    assert [np.sign(transfer.drive) for transfer in transfers[:5]] == [1, 1, 1, -1, -1]


def test_known_rho_and_a1(tmp_path):
    write_wrdata(tmp_path / "charge.dat", *charge_waves())
    result = read_charge(tmp_path / "charge.dat")
    # a1 per volt of the reference pins, so the 3 mV droop does not enter rho
    assert result.a1 == pytest.approx(0.25, rel=1e-6)
    np.testing.assert_allclose(result.rho, RHO, rtol=1e-6)
    assert result.spread_pct == pytest.approx(0, abs=1e-6)
    assert result.direct == pytest.approx(0, abs=1e-9)
    assert result.output_after_reset == pytest.approx(0.2, abs=1e-9)


def test_first_transfer_after_reset_is_left_out():
    result = charge_result(transfers_of(*charge_waves(memory={1: 50e-6})))
    np.testing.assert_allclose(result.rho, RHO, rtol=1e-6)
    assert result.spread_pct == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("coupling", [2.5e-4, -2.5e-4])
def test_v2_coupling_stays_out_of_rho_and_spread(coupling):
    result = charge_result(transfers_of(*charge_waves(coupling=coupling)))
    np.testing.assert_allclose(result.rho, RHO, rtol=1e-6)
    assert result.spread_pct == pytest.approx(0, abs=1e-6)
    assert result.direct == pytest.approx(-coupling / 0.25, rel=1e-4)


def test_memory_is_seen_beside_v2_coupling():
    result = charge_result(transfers_of(*charge_waves(coupling=2.5e-4, memory={FIRST + 8: 10e-6})))
    assert result.spread_pct == pytest.approx(100 * 10e-6 / resonator_signal(2), rel=1e-3)


@pytest.mark.parametrize("coupling", [2.5e-4, -2.5e-4])
def test_transfers_at_zero_are_in_no_class(coupling):
    transfers = transfers_of(*charge_waves(first=6, idle=True, coupling=coupling, memory={3: 40e-6, 4: -30e-6}))
    assert [transfer.drive for transfer in transfers[:3]] == pytest.approx([0, 0, 0], abs=1e-9)
    result = charge_result(transfers)
    np.testing.assert_allclose(result.rho, RHO, rtol=1e-6)
    assert result.spread_pct == pytest.approx(0, abs=1e-6)
    assert result.direct == pytest.approx(-coupling / 0.25, rel=1e-4)


def test_coupling_without_a_third_transfer_fails():
    with pytest.raises(TransferError, match="class of three"):
        charge_result(transfers_of(*charge_waves(coupling=2.5e-4, third=False)))


def test_reference_is_read_where_integration_ends():
    # the pins dip by 3 mV early in phi2 and are back by its end, where the charge is frozen
    time, waves = charge_waves()
    into_phase = (time / PERIOD) % 1
    waves[CHARGE_VECTORS.index("reference")] -= 3e-3 * ((into_phase > 0.5) & (into_phase < 0.9))
    assert charge_result(transfers_of(time, waves)).a1 == pytest.approx(0.25, rel=1e-6)


def test_rho_falls_with_code_and_keeps_its_sign():
    result = charge_result(transfers_of(*charge_waves()))
    assert all(np.diff(result.rho) < 0) and result.rho[0] > 0
    doubled = charge_result(transfers_of(*charge_waves(rho=tuple(2 * rho for rho in RHO))))
    np.testing.assert_allclose(doubled.rho, 2 * np.array(RHO), rtol=1e-6)


def resonator_signal(code):
    return RHO[code] * 0.25 * 0.5


@pytest.mark.parametrize("cycle", [FIRST + 8, FIRST + 9, FIRST + 10, FIRST + 11])
def test_spread_of_either_transfer_of_either_sign(cycle):
    # 10 uV on the first or second transfer of either sign of code 2
    result = charge_result(transfers_of(*charge_waves(memory={cycle: 10e-6})))
    assert result.spread_pct == pytest.approx(100 * 10e-6 / resonator_signal(2), rel=1e-3)


@pytest.mark.parametrize("large, small", [(FIRST + 4, FIRST + 28), (FIRST + 28, FIRST + 4)])
def test_worst_spread_in_both_orders(large, small):
    result = charge_result(transfers_of(*charge_waves(memory={large: 8e-6, small: 3e-6})))
    code = (large - FIRST) // 4
    assert result.spread_pct == pytest.approx(100 * 8e-6 / resonator_signal(code), rel=1e-3)


def test_dac_spread_counts():
    result = charge_result(transfers_of(*charge_waves(memory={FIRST + 35: 2.5e-4})))
    assert result.spread_pct == pytest.approx(100 * 2.5e-4 / (0.25 * 0.497), rel=2e-3)


def test_known_a2_with_offset(tmp_path):
    write_wrdata(tmp_path / "int2_transfer.dat", *int2_waves())
    a2, spread = read_int2(tmp_path / "int2_transfer.dat")
    assert a2 == pytest.approx(1.987, rel=1e-6)
    assert spread == pytest.approx(0, abs=1e-6)
    assert read_int2_waves(a2=-1.987) == pytest.approx(-1.987, rel=1e-6)


def read_int2_waves(**options):
    time, waves = int2_waves(**options)
    named = dict(zip(INT2_VECTORS, waves))
    return int2_gain(cycle_transfers(time, named["clk"], named["reset"], named["v2"], named["v1"]))[0]


def test_short_record_misses_codes(tmp_path):
    time, waves = charge_waves()
    keep = time < 30.5 * PERIOD
    write_wrdata(tmp_path / "charge.dat", time[keep], [wave[keep] for wave in waves])
    with pytest.raises(TransferError, match="DAC up"):
        read_charge(tmp_path / "charge.dat")


def test_missing_code_fails():
    time, waves = charge_waves()
    waves[CHARGE_VECTORS.index("trim0")] = np.zeros(len(time))
    with pytest.raises(TransferError, match="code 1 has 0"):
        charge_result(transfers_of(time, waves))


def test_both_selects_fail():
    time, waves = charge_waves()
    waves[CHARGE_VECTORS.index("down")] = waves[CHARGE_VECTORS.index("up")]
    with pytest.raises(TransferError, match="both asserted"):
        transfers_of(time, waves)


def test_record_without_clock_fails():
    time, waves = charge_waves(cycles=4)
    waves[0] = np.zeros(len(time))
    with pytest.raises(TransferError, match="clock"):
        transfers_of(time, waves)


def test_garbled_and_missing_records_fail(tmp_path):
    time, waves = charge_waves(cycles=8)
    write_wrdata(tmp_path / "charge.dat", time, waves)
    lines = (tmp_path / "charge.dat").read_text().split("\n")
    lines[500] = lines[500][:40] + " nan-ish"
    (tmp_path / "garbled.dat").write_text("\n".join(lines))
    with pytest.raises(BitstreamError, match="501"):
        read_charge(tmp_path / "garbled.dat")
    write_wrdata(tmp_path / "narrow.dat", time, waves[:6])
    with pytest.raises(BitstreamError, match="columns"):
        read_charge(tmp_path / "narrow.dat")
    with pytest.raises(BitstreamError, match="no such file"):
        read_charge(tmp_path / "absent.dat")
