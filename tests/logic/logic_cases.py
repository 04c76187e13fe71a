"""Cases of the control logic around the loop model"""

import math

import cocotb

from loop_harness import (ACCEPT_HI, ACCEPT_LO, BAND, COUNT, CTRL, CTRL_BAND_OVERRIDE,
                          CTRL_DCC_OVERRIDE, CTRL_ENABLE, CTRL_RESTART, DCC, ERROR, ERROR_LOST,
                          ERROR_REACH, ERROR_STOPPED, ICP, NDIV, OVR_CODES, OVR_INDEX, OVR_VALID,
                          STATE, STATE_ERROR, STATE_READY, STATUS, STATUS_ERROR, STATUS_LOL_SEEN,
                          TABLE, Loop, LogicCaseError, nearest_band, params_from_env,
                          sequencer_state)
from vielo import model, pump_table

NDIVS = range(10, 21)
COUNT_TARGET = 64
SEARCH_PERIODS = 700
READY_PERIODS = 2000
LOCK_CYCLES = 64
PRESET_CYCLES = 12
# fine reach of the 800 MHz band (model bench at tt, ring with 1.85 um band units), from which
# the logic's reset window of accepted counts is derived
RESET_REACH_BELOW = 0.165
RESET_REACH_ABOVE = 0.140
# a count that fb stops ends in the error state within CountCycles + AckTimeout + 2 cycles
STOPPED_COUNT_PERIODS = 64 + 32 + 2


def check(condition, message):
    if not condition:
        raise LogicCaseError(message)


async def start(loop, ndiv):
    """Power up, set the divide ratio, enable, and wait for ready."""
    await loop.power_up()
    await loop.write(NDIV, ndiv)
    await loop.write(CTRL, CTRL_ENABLE)
    await loop.until(lambda r: r.ready, READY_PERIODS, f"ready at N = {ndiv}")


def accept_window(reach_below, reach_above, target=COUNT_TARGET):
    """(least, greatest) count that band search accepts for a fine reach below and above vmid:
    the counts from which vint can pull the band to the target inside the flags, less one."""
    return (math.ceil(target / (1 + reach_above)) + 1,
            math.floor(target / (1 - reach_below)) - 1)


def fine_reach(params, band, drift_hz):
    """The model's (below, above) reach of a band from vmid to the vint flags."""
    vmid = params.vmid_v
    f_mid = float(model.ring_frequency_hz(params, band, vmid, vmid, drift_hz))
    f_lo = float(model.ring_frequency_hz(params, band, params.vlo_v, vmid, drift_hz))
    f_hi = float(model.ring_frequency_hz(params, band, params.vhi_v, vmid, drift_hz))
    return 1 - f_lo / f_mid, f_hi / f_mid - 1


def longest_run(flags):
    """Longest run of consecutive true flags."""
    longest = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest


async def until_state(loop, state, limit, what):
    """Run until the sequencer is in state; the number of periods that took."""
    for count in range(1, limit + 1):
        await loop.cycles(1)
        if sequencer_state(loop.dut) == state:
            return count
    raise LogicCaseError(f"{what}: not within {limit} reference periods")


def band_error_pct(params, band, ndiv, drift_hz=0.0):
    target = ndiv * params.f_ref_hz
    return 100.0 * (params.band_f0_hz[band] + drift_hz - target) / target


@cocotb.test()
async def band_nearest_every_ndiv(dut):
    """Band search lands on the band nearest N*f_ref at every N (DR-1, DR-2)."""
    params = params_from_env()
    misses = []
    for ndiv in NDIVS:
        loop = Loop(dut, params)
        await loop.power_up()
        await loop.write(NDIV, ndiv)
        await loop.write(CTRL, CTRL_ENABLE)
        await loop.until(lambda r: not r.pre, SEARCH_PERIODS, f"end of band search at N = {ndiv}")
        band = loop.records[-1].band
        best = nearest_band(params, ndiv)
        count = await loop.read(COUNT)
        got, want = band_error_pct(params, band, ndiv), band_error_pct(params, best, ndiv)
        # one count of the 64-cycle gate is 1.6%: a band within that of the nearest one is as near
        ok = band == best or abs(got) <= abs(want) + 100.0 / COUNT_TARGET
        dut._log.info(f"N = {ndiv}: band {band} ({got:+.2f}%), nearest {best} ({want:+.2f}%), "
                      f"last count {count}: {'ok' if ok else 'MISS'}")
        if not ok:
            misses.append(ndiv)
        status = await loop.read(STATUS)
        check(not status & STATUS_ERROR, f"N = {ndiv}: calibration error reported")
        await loop.write(CTRL, 0)
    check(not misses, f"band not the nearest at N = {misses}")


@cocotb.test()
async def calibration_out_of_reach(dut):
    """No band reaches the target: the error bit is set and lock never rises."""
    params = params_from_env()
    ndiv = 20
    drift_hz = -0.5 * params.band_f0_hz[0]
    loop = Loop(dut, params, ring_drift_hz=drift_hz)
    await loop.power_up()
    await loop.write(NDIV, ndiv)
    await loop.write(CTRL, CTRL_ENABLE)
    await loop.until(lambda r: r.en, 4, "enable")
    await loop.cycles(1500)
    check(not any(r.lock for r in loop.records), "lock rose although no band reaches the target")
    check(all(r.pre for r in loop.records), "the loop was closed although calibration failed")
    status = await loop.read(STATUS)
    state = await loop.read(STATE)
    cause = await loop.read(ERROR)
    dut._log.info(f"band 0 at {params.band_f0_hz[0] + drift_hz:.3e} Hz against "
                  f"{ndiv * params.f_ref_hz:.3e} Hz: status 0x{status:02x}, state {state}, "
                  f"error cause 0x{cause:02x}")
    check(status & STATUS_ERROR, "calibration error not reported in status")
    check(state == STATE_ERROR, f"sequencer in state {state}, not error")


@cocotb.test()
async def vint_drift_relock(dut):
    """The ring drifts until vint leaves its window: loss of lock, a new search, relock (DR-3)."""
    params = params_from_env()
    ndiv = 16
    loop = Loop(dut, params)
    await start(loop, ndiv)
    band_before = loop.records[-1].band

    # slow the ring by 2 MHz a microsecond until the logic reports the loss
    rate_hz_per_period = -2e6 * params.t_ref_s() * 1e6
    lost = []

    def ramp(record):
        loop.model.ring_drift_hz += rate_hz_per_period
        if record.lol:
            lost.append(record)

    for _ in range(200):
        await loop.cycles(25, watch=ramp)
        if lost:
            break
    check(lost, f"no loss of lock while the ring drifted {loop.model.ring_drift_hz / 1e6:.0f} MHz")
    vint_at_loss = max(r.vint_v for r in loop.records[-200:])
    dut._log.info(f"loss of lock at drift {loop.model.ring_drift_hz / 1e6:.1f} MHz, "
                  f"vint up to {vint_at_loss:.3f} V (flags at {params.vlo_v} / {params.vhi_v} V)")

    # hold the drift and relock
    await loop.until(lambda r: r.ready, READY_PERIODS, "ready after the loss of lock")
    await loop.cycles(200)
    last = loop.records[-1]
    status = await loop.read(STATUS)
    dut._log.info(f"relocked in band {last.band} (was {band_before}), vint {last.vint_v:.3f} V, "
                  f"status 0x{status:02x}")
    check(last.lock and not last.lol, "not locked after the relock")
    check(status & STATUS_LOL_SEEN, "loss of lock not kept in status")
    check(params.vlo_v < last.vint_v < params.vhi_v, f"vint {last.vint_v:.3f} V outside the window")
    check(last.band != band_before, "band search kept the band whose vint left the window")


@cocotb.test()
async def ndiv_write_relock(dut):
    """A divide-ratio write while locked: ndiv changes only with pre high, relock at the new
    ratio (DR-10)."""
    params = params_from_env()
    loop = Loop(dut, params)
    await start(loop, 16)
    mark = len(loop.records)
    await loop.write(NDIV, 12)
    await loop.until(lambda r: r.ready, READY_PERIODS, "ready at N = 12")
    await loop.cycles(200)
    changes = [k for k in range(mark, len(loop.records))
               if loop.records[k].ndiv != loop.records[k - 1].ndiv]
    check(len(changes) == 1, f"ndiv changed {len(changes)} times")
    k = changes[0]
    check(loop.records[k].pre and loop.records[k - 1].pre, "ndiv changed while the loop was closed")
    last = loop.records[-1]
    f_ppm = (last.f_out_hz / (12 * params.f_ref_hz) - 1) * 1e6
    dut._log.info(f"ndiv 16 -> {last.ndiv} with pre high, band {last.band}, "
                  f"f_out {last.f_out_hz / 1e6:.3f} MHz ({f_ppm:+.0f} ppm), "
                  f"phase {last.phase_error_s * 1e12:+.1f} ps")
    check(last.ndiv == 12 and last.lock, "not locked at N = 12")
    check(abs(last.phase_error_s) < 100e-12, "phase error above 100 ps after the relock")


@cocotb.test()
async def missed_edges_lol(dut):
    """One missed fb edge, or two 21 periods apart, keep lock; two within 16 periods are a loss
    of lock, and the logic searches and locks again (DR-3)."""
    params = params_from_env()
    loop = Loop(dut, params)
    await start(loop, 16)

    async def miss(first_gap, second_gap=None):
        loop.drop_fb_periods = 1
        await loop.cycles(first_gap)
        if second_gap is not None:
            loop.drop_fb_periods = 1
            await loop.cycles(second_gap)

    mark = len(loop.records)
    await miss(40)
    await miss(21, 40)
    check(all(r.lock and not r.lol for r in loop.records[mark:]),
          "lock lost on one missed edge or on two 21 periods apart")
    dut._log.info("one miss, and two misses 21 periods apart: lock held")

    mark = len(loop.records)
    await miss(8, 8)
    check(any(r.lol and not r.lock for r in loop.records[mark:]),
          "two misses 8 periods apart did not report a loss of lock")
    lost_at = next(k for k in range(mark, len(loop.records)) if loop.records[k].lol) - mark
    dut._log.info(f"two misses 8 periods apart: loss of lock {lost_at} periods after the first")
    await loop.until(lambda r: r.ready, READY_PERIODS, "ready after the loss of lock")
    check(await loop.read(STATUS) & STATUS_LOL_SEEN, "loss of lock not kept in status")
    await loop.write(STATUS, STATUS_LOL_SEEN)
    check(not await loop.read(STATUS) & STATUS_LOL_SEEN, "status bit of the loss does not clear")


async def duty_case(dut, din):
    params = params_from_env()
    loop = Loop(dut, params, din=din)
    await start(loop, 16)
    code = loop.records[-1].dcc
    errors = [params.duty_table[c] + (din - 0.5) - 0.5 for c in range(len(params.duty_table))]
    best = min(range(len(errors)), key=lambda c: abs(errors[c]))
    dut._log.info(f"din {100 * din:.2f}%: code {code} (duty error {100 * errors[code]:+.3f}%), "
                  f"nearest {best} ({100 * errors[best]:+.3f}%)")
    check(code == best, f"trim code {code}, nearest {best}")
    check(await loop.read(DCC) == code, "DCC register does not read back the applied code")


@cocotb.test()
async def duty_trim_lower_nearer(dut):
    """Duty trim: of the bracketing codes, the lower one is nearer half (DR-5)."""
    await duty_case(dut, 0.4628)


@cocotb.test()
async def duty_trim_upper_nearer(dut):
    """Duty trim: of the bracketing codes, the upper one is nearer half (DR-5)."""
    await duty_case(dut, 0.5372)


@cocotb.test()
async def band_and_dcc_override(dut):
    """Band and duty codes from their registers skip the searches; a restart without the
    overrides searches again."""
    params = params_from_env()
    loop = Loop(dut, params)
    await loop.power_up()
    await loop.write(NDIV, 16)
    await loop.write(BAND, 14)
    await loop.write(DCC, 20)
    await loop.write(CTRL, CTRL_ENABLE | CTRL_BAND_OVERRIDE | CTRL_DCC_OVERRIDE)
    mark = len(loop.records)
    search_states = set()
    for _ in range(READY_PERIODS):
        await loop.cycles(1)
        search_states.add(int(dut.u_band_search.state_q.value))
        if loop.records[-1].ready:
            break
    run = loop.records[mark:]
    check(run[-1].ready, "not ready with both overrides")
    check(all(r.band == 14 and r.dcc == 20 for r in run), "override codes not applied throughout")
    check(search_states == {0}, "band search left its idle state")
    dut._log.info(f"overrides: ready {len(run)} periods after enable in band 14, dcc 20")

    await loop.write(CTRL, CTRL_ENABLE | CTRL_RESTART)
    mark = len(loop.records)
    await loop.until(lambda r: r.pre, 4, "restart")
    await loop.until(lambda r: r.ready, READY_PERIODS, "ready after the restart")
    last = loop.records[-1]
    best = nearest_band(params, 16)
    dut._log.info(f"restart without overrides: band {last.band} (nearest {best}), dcc {last.dcc}")
    check(last.band == best and last.dcc == 32, "restart did not search band and duty again")
    check(await loop.read(CTRL) == CTRL_ENABLE, "CTRL does not read back enable alone")


@cocotb.test()
async def pump_table_registers(dut):
    """Pump-code table: constant reset values from the table file, the override entry and its
    read-back, and the applied codes, which change only as pre falls (SL-9, SL-10)."""
    params = params_from_env()
    table = pump_table.read_svh()
    loop = Loop(dut, params)
    await loop.power_up()
    wrong = []
    for (ndiv, group), (icp_i, icp_p) in sorted(table.items()):
        addr = TABLE + 4 * (ndiv - 10) + group
        value = await loop.read(addr)
        if value != (icp_i << 4 | icp_p):
            wrong.append((ndiv, group, value))
    check(not wrong, f"table reset values differ from the table file: {wrong[:4]}")
    dut._log.info(f"{len(table)} table entries read back at their reset values")

    await start(loop, 16)
    last = loop.records[-1]
    index = 4 * (16 - 10) + (last.band >> 3)
    check((last.icp_i, last.icp_p) == table[(16, last.band >> 3)],
          "applied pump codes are not the table's")
    applied = (last.icp_i, last.icp_p)

    # the table reads only; the override entry replaces one entry
    await loop.write(TABLE + index, 0x33)
    check(await loop.read(TABLE + index) == applied[0] << 4 | applied[1],
          "a write to the table changed an entry")
    await loop.write(OVR_CODES, 0x5A)
    await loop.write(OVR_INDEX, OVR_VALID | index)
    await loop.cycles(2)
    check(await loop.read(TABLE + index) == 0x5A, "the override entry does not read in the table")
    check(await loop.read(OVR_INDEX) == OVR_VALID | index, "OVR_INDEX does not read back")
    check(await loop.read(OVR_CODES) == 0x5A, "OVR_CODES does not read back")
    last = loop.records[-1]
    check((last.icp_i, last.icp_p) == applied, "pump codes changed while the loop was closed")
    check(await loop.read(ICP) == applied[0] << 4 | applied[1],
          "ICP register does not show the applied codes")
    await loop.write(CTRL, CTRL_ENABLE | CTRL_RESTART)
    await loop.until(lambda r: r.ready, READY_PERIODS, "ready after the restart")
    last = loop.records[-1]
    check(last.band >> 3 == index % 4, "the restart landed in another band group")
    check((last.icp_i, last.icp_p) == (5, 10), "override entry not applied at the restart")
    check(await loop.read(ICP) == 0x5A, "ICP register does not show the override entry")

    # cleared valid: the constant entry again
    await loop.write(OVR_INDEX, index)
    check(await loop.read(TABLE + index) == applied[0] << 4 | applied[1],
          "the entry does not return to its reset value when the override is cleared")
    await loop.write(BAND, 7)
    check(await loop.read(BAND) == last.band, "BAND reads the override value, not the applied band")
    await loop.write(NDIV, 31)
    check(await loop.read(NDIV) == 20, "NDIV not clamped to 20")
    dut._log.info("table read-only, override entry written, read back, applied at the restart "
                  "and cleared")


@cocotb.test()
async def band_edge_of_reach(dut):
    """A band 11.5% fast at N = 10 with no slower band. With the reset window the band is
    accepted, the loop cannot hold it inside the flags, and the second loss ends in the error
    state; with the window set from this ring's reach it is refused at once. Neither leaves a
    lasting lock (SL-8)."""
    params = params_from_env()
    ndiv = 10
    target_hz = ndiv * params.f_ref_hz
    slowest = len(params.band_f0_hz) - 1
    drift_hz = 1.115 * target_hz - params.band_f0_hz[slowest]
    below, above = fine_reach(params, slowest, drift_hz)
    count = COUNT_TARGET * 1.115
    dut._log.info(f"band {slowest} at {(params.band_f0_hz[slowest] + drift_hz) / 1e6:.1f} MHz "
                  f"against {target_hz / 1e6:.0f} MHz (count {count:.1f}), reach -{100 * below:.1f}% "
                  f"+{100 * above:.1f}%")

    cases = [("reset window", None, ERROR_LOST),
             ("window from this reach", accept_window(below, above), ERROR_REACH)]
    for name, window, cause_expected in cases:
        loop = Loop(dut, params, ring_drift_hz=drift_hz)
        await loop.power_up()
        reset_window = (await loop.read(ACCEPT_LO), await loop.read(ACCEPT_HI))
        check(reset_window == accept_window(RESET_REACH_BELOW, RESET_REACH_ABOVE),
              f"reset window {reset_window}, not the one of the tt reach")
        if window is not None:
            await loop.write(ACCEPT_LO, window[0])
            await loop.write(ACCEPT_HI, window[1])
        else:
            window = reset_window
        await loop.write(NDIV, ndiv)
        await loop.write(CTRL, CTRL_ENABLE)
        mark = len(loop.records)
        periods = await until_state(loop, STATE_ERROR, 4 * READY_PERIODS, f"error state ({name})")
        await loop.cycles(200)
        run = loop.records[mark:]
        status, cause = await loop.read(STATUS), await loop.read(ERROR)
        closed = sum(1 for k in range(1, len(run)) if run[k - 1].pre and not run[k].pre)
        dut._log.info(f"{name} {window}: error state after {periods} periods, loop closed "
                      f"{closed} times, longest lock {longest_run(r.lock for r in run)} periods, "
                      f"status 0x{status:02x}, error cause 0x{cause:02x}")
        check(not any(r.ready for r in run), f"{name}: ready rose")
        check(longest_run(r.lock for r in run) <= LOCK_CYCLES, f"{name}: a lasting lock")
        check(all(r.pre for r in run[-200:]), f"{name}: the loop is closed in the error state")
        check(sequencer_state(dut) == STATE_ERROR, f"{name}: the error state did not hold")
        check(status & STATUS_ERROR, f"{name}: calibration error not reported in status")
        check(cause == cause_expected, f"{name}: error cause 0x{cause:02x}, not 0x{cause_expected:02x}")
        if cause_expected == ERROR_REACH:
            check(closed == 0, f"{name}: the loop was closed on a band out of reach")
        else:
            check(closed == 2, f"{name}: the loop was closed {closed} times, not twice")
        await loop.write(CTRL, 0)


@cocotb.test()
async def fb_stopped_during_count(dut):
    """fb stops in the middle of a count: the error state within CountCycles + AckTimeout + 2
    periods, with the loop open; fb back and a restart search and lock again."""
    params = params_from_env()
    ndiv = 16
    loop = Loop(dut, params)
    await loop.power_up()
    await loop.write(NDIV, ndiv)
    await loop.write(CTRL, CTRL_ENABLE)

    # stop fb twenty periods into the first count window
    gate = 2
    for _ in range(SEARCH_PERIODS):
        await loop.cycles(1)
        if int(dut.u_band_search.state_q.value) == gate and int(dut.u_band_search.timer_q.value) >= 20:
            break
    check(int(dut.u_band_search.state_q.value) == gate, "band search never counted")
    loop.drop_fb_periods = 10 ** 9
    mark = len(loop.records)
    periods = await until_state(loop, STATE_ERROR, 4 * STOPPED_COUNT_PERIODS, "error state")
    run = loop.records[mark:]
    status, cause = await loop.read(STATUS), await loop.read(ERROR)
    dut._log.info(f"fb stopped during a count: error state after {periods} periods "
                  f"(bound {STOPPED_COUNT_PERIODS}), status 0x{status:02x}, cause 0x{cause:02x}")
    check(periods <= STOPPED_COUNT_PERIODS, f"error state after {periods} periods")
    check(all(r.pre and not r.lock for r in run), "the loop closed while fb was stopped")
    check(status & STATUS_ERROR and cause == ERROR_STOPPED, "error not reported as a stopped count")

    loop.drop_fb_periods = 0
    await loop.cycles(10)
    check(sequencer_state(dut) == STATE_ERROR, "the error state did not hold")
    await loop.write(CTRL, CTRL_ENABLE | CTRL_RESTART)
    await loop.until(lambda r: r.ready, READY_PERIODS, "ready after fb returned and a restart")
    last = loop.records[-1]
    best = nearest_band(params, ndiv)
    dut._log.info(f"fb back, restart: ready in band {last.band} (nearest {best})")
    check(last.lock and last.band == best, "not locked in the nearest band after the restart")
    check(await loop.read(ERROR) == 0, "error cause not cleared by the restart")


def pre_runs(records):
    """(start, length) of each run of pre high."""
    runs, start = [], None
    for k, record in enumerate(records):
        if record.pre and start is None:
            start = k
        elif not record.pre and start is not None:
            runs.append((start, k - start))
            start = None
    if start is not None:
        runs.append((start, len(records) - start))
    return runs


@cocotb.test()
async def ratio_change_under_override(dut):
    """A ratio change under the band override: the restart holds pre for at least 12 periods,
    and the pump codes taken as pre falls are those of the new ratio and band, not of the old
    ratio (SL-9)."""
    params = params_from_env()
    table = pump_table.read_svh()
    loop = Loop(dut, params)
    await loop.power_up()
    old_band, new_band = nearest_band(params, 16), nearest_band(params, 12)
    await loop.write(NDIV, 16)
    await loop.write(BAND, old_band)
    await loop.write(CTRL, CTRL_ENABLE | CTRL_BAND_OVERRIDE)
    await loop.until(lambda r: r.ready, READY_PERIODS, "ready at N = 16 under the override")
    check(loop.records[-1].band == old_band, "override band not applied")

    mark = len(loop.records)
    await loop.write(BAND, new_band)
    await loop.cycles(20)
    check(all(r.band == old_band and not r.pre for r in loop.records[mark:]),
          "a BAND write moved the band of the locked loop")
    await loop.write(NDIV, 12)
    await loop.until(lambda r: r.ready, READY_PERIODS, "ready at N = 12 under the override")
    await loop.cycles(100)
    run = loop.records[mark:]
    runs = pre_runs(run)
    check(len(runs) == 1, f"pre rose {len(runs)} times")
    first, length = runs[0]
    closed = run[first + length]
    new_codes = table[(12, new_band >> 3)]
    stale_codes = table[(16, new_band >> 3)]
    dut._log.info(f"N = 16 -> 12 under the override: pre held {length} periods, band "
                  f"{old_band} -> {closed.band}, codes {closed.icp_i},{closed.icp_p} "
                  f"(table for N = 12 {new_codes}, for N = 16 {stale_codes})")
    check(length >= PRESET_CYCLES, f"pre held {length} periods, not {PRESET_CYCLES}")
    check(closed.ndiv == 12 and closed.band == new_band, "ratio or band not applied as pre fell")
    check((closed.icp_i, closed.icp_p) == new_codes, "pump codes are not those of the new ratio")
    changes = [k for k in range(1, len(run))
               if (run[k].icp_i, run[k].icp_p, run[k].band, run[k].ndiv)
               != (run[k - 1].icp_i, run[k - 1].icp_p, run[k - 1].band, run[k - 1].ndiv)]
    check(all(run[k].pre or k == first + length for k in changes),
          "codes, band or ratio changed with the loop closed")
    last = loop.records[-1]
    check(last.lock and last.ndiv == 12, "not locked at N = 12")


@cocotb.test()
async def band_write_while_locked(dut):
    """A BAND write and the band override set while locked leave the band, the codes and the
    lock alone; the override band applies at the next restart, with pre held for at least 12
    periods (SL-9)."""
    params = params_from_env()
    table = pump_table.read_svh()
    loop = Loop(dut, params)
    await start(loop, 16)
    before = loop.records[-1]
    other = before.band + 1

    mark = len(loop.records)
    await loop.write(BAND, other)
    await loop.write(CTRL, CTRL_ENABLE | CTRL_BAND_OVERRIDE)
    await loop.cycles(300)
    run = loop.records[mark:]
    dut._log.info(f"BAND {other} written and the override set while locked in band "
                  f"{before.band}: bands seen {sorted(set(r.band for r in run))}, pre "
                  f"{'rose' if any(r.pre for r in run) else 'stayed low'}")
    check(all(r.band == before.band and not r.pre and r.lock for r in run),
          "the band moved or the loop opened")
    check(all((r.icp_i, r.icp_p) == (before.icp_i, before.icp_p) for r in run), "pump codes moved")
    check(await loop.read(BAND) == before.band, "BAND does not read the applied band")

    mark = len(loop.records)
    await loop.write(CTRL, CTRL_ENABLE | CTRL_BAND_OVERRIDE | CTRL_RESTART)
    await loop.until(lambda r: r.ready, READY_PERIODS, "ready in the override band")
    run = loop.records[mark:]
    runs = pre_runs(run)
    check(len(runs) == 1, f"pre rose {len(runs)} times")
    first, length = runs[0]
    moved = [k for k in range(1, len(run)) if run[k].band != run[k - 1].band]
    last = loop.records[-1]
    dut._log.info(f"restart under the override: pre held {length} periods, band "
                  f"{before.band} -> {last.band}, codes {last.icp_i},{last.icp_p}")
    check(length >= PRESET_CYCLES, f"pre held {length} periods, not {PRESET_CYCLES}")
    check(all(run[k].pre for k in moved), "the band moved with the loop closed")
    check(last.band == other and last.lock, "not locked in the override band")
    check((last.icp_i, last.icp_p) == table[(16, other >> 3)], "pump codes not the table's")
