"""Cases of the control logic around the loop model"""

import cocotb

from loop_harness import (BAND, COUNT, CTRL, CTRL_BAND_OVERRIDE, CTRL_DCC_OVERRIDE,
                          CTRL_ENABLE, CTRL_RESTART, DCC, ICP, NDIV, STATE, STATE_ERROR, STATUS,
                          STATUS_ERROR, STATUS_LOL_SEEN, TABLE, Loop, LogicCaseError,
                          nearest_band, params_from_env)
from vielo import pump_table

NDIVS = range(10, 21)
COUNT_TARGET = 64
SEARCH_PERIODS = 700
READY_PERIODS = 2000


def check(condition, message):
    if not condition:
        raise LogicCaseError(message)


async def start(loop, ndiv):
    """Power up, set the divide ratio, enable, and wait for ready."""
    await loop.power_up()
    await loop.write(NDIV, ndiv)
    await loop.write(CTRL, CTRL_ENABLE)
    await loop.until(lambda r: r.ready, READY_PERIODS, f"ready at N = {ndiv}")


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
    dut._log.info(f"band 0 at {params.band_f0_hz[0] + drift_hz:.3e} Hz against "
                  f"{ndiv * params.f_ref_hz:.3e} Hz: status 0x{status:02x}, state {state}")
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
    """Pump-code table: reset values from the table file, a write, the read-back, and the
    applied codes, which change only while pre holds the loop open."""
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
    addr = TABLE + 4 * (16 - 10) + (last.band >> 3)
    check((last.icp_i, last.icp_p) == table[(16, last.band >> 3)],
          "applied pump codes are not the table's")
    applied = (last.icp_i, last.icp_p)
    await loop.write(addr, 0x5A)
    await loop.cycles(2)
    check(await loop.read(addr) == 0x5A, "table entry does not read back what was written")
    last = loop.records[-1]
    check((last.icp_i, last.icp_p) == applied, "pump codes changed while the loop was closed")
    check(await loop.read(ICP) == applied[0] << 4 | applied[1],
          "ICP register does not show the applied codes")
    await loop.write(CTRL, CTRL_ENABLE | CTRL_RESTART)
    await loop.until(lambda r: r.ready, READY_PERIODS, "ready after the restart")
    last = loop.records[-1]
    check((last.icp_i, last.icp_p) == (5, 10), "written table entry not applied at the restart")
    check(await loop.read(ICP) == 0x5A, "ICP register does not show the written entry")
    await loop.write(BAND, 7)
    check(await loop.read(BAND) == last.band, "BAND reads the override value, not the applied band")
    await loop.write(NDIV, 31)
    check(await loop.read(NDIV) == 20, "NDIV not clamped to 20")
    dut._log.info("table write, read-back and applied codes as expected")
