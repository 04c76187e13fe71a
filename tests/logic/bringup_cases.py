"""Bring-up library cases around the loop model"""

import ctypes
import os
import subprocess
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume

from loop_harness import (CTRL, CTRL_ENABLE, ERROR_LOST, ERROR_REACH, ERROR_STOPPED, NDIV, STATE,
                          STATE_OFF, Loop, LogicCaseError, nearest_band, params_from_env)

ROOT = Path(__file__).resolve().parents[2]
COUNT_TARGET = 64
SETTLED_PERIODS = 200
PHASE_LIMIT_S = 100e-12

READ_HOOK = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint8,
                             ctypes.POINTER(ctypes.c_uint8))
WRITE_HOOK = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint8)
WAIT_HOOK = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32)


class Device(ctypes.Structure):
    _fields_ = [("read", READ_HOOK), ("write", WRITE_HOOK), ("wait", WAIT_HOOK),
                ("user", ctypes.c_void_p), ("error", ctypes.c_uint8)]


DEVICE = ctypes.POINTER(Device)
BYTE = ctypes.POINTER(ctypes.c_uint8)
SIGNATURES = {
    "vielo_init": [DEVICE, READ_HOOK, WRITE_HOOK, WAIT_HOOK, ctypes.c_void_p],
    "vielo_bring_up": [DEVICE, ctypes.c_uint, BYTE, BYTE],
    "vielo_set_divide_ratio": [DEVICE, ctypes.c_uint],
    "vielo_band_search": [DEVICE, BYTE],
    "vielo_duty_trim": [DEVICE, BYTE],
    "vielo_read_status": [DEVICE, BYTE],
}


def check(condition, message):
    if not condition:
        raise LogicCaseError(message)


def library_path():
    """The library that the bench built (VIELO_BRINGUP_LIB), else one built here by make."""
    path = os.environ.get("VIELO_BRINGUP_LIB")
    if path:
        if not Path(path).is_file():
            raise LogicCaseError(f"VIELO_BRINGUP_LIB names no file ({path!r})")
        return Path(path)
    build = subprocess.run(["make", "-s", "-C", str(ROOT), "bringup"], capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicCaseError(f"bring-up library does not build: {build.stderr.strip()[:400]}")
    return ROOT / "build" / "bringup" / "libvielo_bringup.so"


def load_library():
    """The bring-up library with its C signatures, and the name of each status code."""
    library = ctypes.CDLL(str(library_path()))
    for name, arguments in SIGNATURES.items():
        function = getattr(library, name)
        function.argtypes = arguments
        function.restype = ctypes.c_int
    library.vielo_status_name.argtypes = [ctypes.c_int]
    library.vielo_status_name.restype = ctypes.c_char_p
    names = {code: library.vielo_status_name(code).decode() for code in range(16)}
    codes = {name: code for code, name in names.items() if name != "unknown status"}
    check(len(codes) == 8 and codes.get("ok") == 0, f"status names of the library: {codes}")
    return library, names


class Board:
    """The library's hooks served by the logic around the model.

    Library calls run in a bridge thread; each hook blocks that thread while the bench runs the
    bus access or the wait in the simulator."""

    def __init__(self, loop):
        self.library, self.names = load_library()
        self.loop = loop
        self.accesses = []
        self.waited_cycles = 0
        self.hook_errors = []
        self.fail_reads = False

        @resume
        async def read_register(address):
            return await loop.read(address)

        @resume
        async def write_register(address, value):
            await loop.write(address, value)

        @resume
        async def run_cycles(count):
            await loop.cycles(count)

        def read(user, address, data):
            if self.fail_reads:
                return 1
            try:
                data[0] = read_register(address)
            except Exception as exc:  # a hook must not raise into C
                self.hook_errors.append(exc)
                return 1
            self.accesses.append(("read", address, data[0]))
            return 0

        def write(user, address, value):
            try:
                write_register(address, value)
            except Exception as exc:
                self.hook_errors.append(exc)
                return 1
            self.accesses.append(("write", address, value))
            return 0

        def wait(user, cycles):
            try:
                run_cycles(cycles)
            except Exception as exc:
                self.hook_errors.append(exc)
                return 1
            self.waited_cycles += cycles
            return 0

        # keep the C function pointers alive as long as the device
        self.hooks = (READ_HOOK(read), WRITE_HOOK(write), WAIT_HOOK(wait))
        self.device = Device()
        status = self.names[self.library.vielo_init(ctypes.byref(self.device), *self.hooks, None)]
        check(status == "ok", f"vielo_init: {status}")

    async def call(self, name, *arguments):
        """Run one library call in a bridge thread; the name of the status it returns."""
        function = getattr(self.library, name)
        code = await bridge(lambda: function(*arguments))()
        if self.hook_errors:
            raise LogicCaseError(f"{name}: a hook failed: {self.hook_errors[0]}")
        return self.names.get(code, f"code {code}")


def unset_byte():
    """An output byte that the library has not written (0xff)."""
    return ctypes.c_uint8(0xff)


def band_error_pct(params, band, ndiv):
    target = ndiv * params.f_ref_hz
    return 100.0 * (params.band_f0_hz[band] - target) / target


def check_band(params, band, ndiv):
    """The band is the nearest one, or within one count of the 64-cycle gate (1.6%) as near."""
    best = nearest_band(params, ndiv)
    got, want = band_error_pct(params, band, ndiv), band_error_pct(params, best, ndiv)
    check(band == best or abs(got) <= abs(want) + 100.0 / COUNT_TARGET,
          f"N = {ndiv}: band {band} ({got:+.2f}%), nearest {best} ({want:+.2f}%)")
    return best


async def check_locked(dut, board, ndiv):
    """Locked at ndiv after SETTLED_PERIODS more, with the library reporting lock."""
    loop = board.loop
    await loop.cycles(SETTLED_PERIODS)
    last = loop.records[-1]
    status = await board.call("vielo_read_status", ctypes.byref(board.device), None)
    dut._log.info(f"N = {last.ndiv}: lock {last.lock}, ready {last.ready}, band {last.band}, "
                  f"dcc {last.dcc}, phase {last.phase_error_s * 1e12:+.1f} ps, status {status}")
    check(status == "ok", f"vielo_read_status: {status}")
    check(last.ndiv == ndiv and last.lock and last.ready and not last.lol,
          f"not locked and ready at N = {ndiv}")
    check(abs(last.phase_error_s) < PHASE_LIMIT_S, "phase error above 100 ps after lock")


async def bring_up_case(dut, ndiv):
    params = params_from_env()
    loop = Loop(dut, params)
    await loop.power_up()
    board = Board(loop)
    band, dcc = unset_byte(), unset_byte()

    mark = len(loop.records)
    status = await board.call("vielo_bring_up", ctypes.byref(board.device), ndiv,
                              ctypes.byref(band), ctypes.byref(dcc))
    last = loop.records[-1]
    best = nearest_band(params, ndiv)
    dut._log.info(f"N = {ndiv}: {status} after {len(loop.records) - mark} periods, band "
                  f"{band.value} (nearest {best}), dcc {dcc.value}, {len(board.accesses)} bus "
                  f"accesses, {board.waited_cycles} cycles waited")
    check(status == "ok", f"vielo_bring_up: {status}")
    check(band.value == last.band and dcc.value == last.dcc,
          "band and duty codes returned are not the applied ones")
    check_band(params, band.value, ndiv)
    await check_locked(dut, board, ndiv)


@cocotb.test()
async def bring_up_ratio_10(dut):
    """Bring-up at N = 10: lock reported in the nearest band."""
    await bring_up_case(dut, 10)


@cocotb.test()
async def bring_up_ratio_16(dut):
    """Bring-up at N = 16: lock reported in the nearest band."""
    await bring_up_case(dut, 16)


@cocotb.test()
async def bring_up_ratio_20(dut):
    """Bring-up at N = 20: lock reported in the nearest band."""
    await bring_up_case(dut, 20)


@cocotb.test()
async def ratio_change_relock(dut):
    """A ratio change while locked: the library waits for the search and relock at the new N,
    and ndiv changes once, with the loop held open."""
    params = params_from_env()
    loop = Loop(dut, params)
    await loop.power_up()
    board = Board(loop)
    status = await board.call("vielo_bring_up", ctypes.byref(board.device), 20, None, None)
    check(status == "ok", f"vielo_bring_up at N = 20: {status}")

    mark = len(loop.records)
    status = await board.call("vielo_set_divide_ratio", ctypes.byref(board.device), 10)
    last = loop.records[-1]
    dut._log.info(f"N = 20 -> 10: {status} after {len(loop.records) - mark} periods, "
                  f"band {last.band}")
    check(status == "ok", f"vielo_set_divide_ratio: {status}")
    check(last.ready and last.lock, "library returned before the relock")
    changes = [k for k in range(mark, len(loop.records))
               if loop.records[k].ndiv != loop.records[k - 1].ndiv]
    check(len(changes) == 1, f"ndiv changed {len(changes)} times")
    k = changes[0]
    check(loop.records[k].pre and loop.records[k - 1].pre, "ndiv changed while the loop was closed")
    check_band(params, last.band, 10)
    await check_locked(dut, board, 10)


@cocotb.test()
async def search_and_trim_calls(dut):
    """The steps one at a time: the ratio stored while off, band search, the logic's trim after
    lock, then a trim again in the same band."""
    params = params_from_env()
    din = 0.5372
    loop = Loop(dut, params, din=din)
    await loop.power_up()
    board = Board(loop)
    device = ctypes.byref(board.device)
    ndiv = 14

    status = await board.call("vielo_set_divide_ratio", device, ndiv)
    check(status == "ok", f"vielo_set_divide_ratio while off: {status}")
    check(not any(r.en for r in loop.records), "a ratio stored while off enabled the IP")

    band = unset_byte()
    status = await board.call("vielo_band_search", device, ctypes.byref(band))
    state = loop.records[-1]
    dut._log.info(f"band search: {status}, band {band.value}, pre {state.pre}")
    check(status == "ok", f"vielo_band_search: {status}")
    check_band(params, band.value, ndiv)

    errors = [params.duty_table[c] + (din - 0.5) - 0.5 for c in range(len(params.duty_table))]
    best = min(range(len(errors)), key=lambda c: abs(errors[c]))
    for attempt in ("after lock", "again when ready"):
        dcc = unset_byte()
        status = await board.call("vielo_duty_trim", device, ctypes.byref(dcc))
        last = loop.records[-1]
        dut._log.info(f"duty trim {attempt}: {status}, code {dcc.value} (nearest {best}), "
                      f"band {last.band}")
        check(status == "ok", f"vielo_duty_trim {attempt}: {status}")
        check(dcc.value == best == last.dcc, f"trim code {dcc.value}, nearest {best}")
        check(last.band == band.value, "the band changed during the trim")
    check(await loop.read(CTRL) == CTRL_ENABLE, "CTRL does not read enable alone after the trim")
    await check_locked(dut, board, ndiv)


@cocotb.test()
async def bring_up_out_of_reach(dut):
    """No band reaches the target: the library reports the failure, lock never rises, and the IP
    is left off with the ratio that failed."""
    params = params_from_env()
    ndiv = 20
    loop = Loop(dut, params, ring_drift_hz=-0.5 * params.band_f0_hz[0])
    await loop.power_up()
    board = Board(loop)
    band, dcc = unset_byte(), unset_byte()

    status = await board.call("vielo_bring_up", ctypes.byref(board.device), ndiv,
                              ctypes.byref(band), ctypes.byref(dcc))
    dut._log.info(f"band 0 at {(0.5 * params.band_f0_hz[0]) / 1e6:.0f} MHz against "
                  f"{ndiv * params.f_ref_hz / 1e6:.0f} MHz: {status} after "
                  f"{len(loop.records)} periods")
    check(status == "calibration failed", f"vielo_bring_up: {status}, not calibration failed")
    check(board.device.error & (ERROR_REACH | ERROR_STOPPED),
          f"error causes 0x{board.device.error:02x} name no failed search")
    check(any(r.en for r in loop.records), "the IP was never enabled")
    check(band.value == 0xff and dcc.value == 0xff, "codes returned although calibration failed")

    await loop.cycles(20)
    last = loop.records[-1]
    ctrl, state, ratio = await loop.read(CTRL), await loop.read(STATE), await loop.read(NDIV)
    status = await board.call("vielo_read_status", ctypes.byref(board.device), None)
    dut._log.info(f"after the failure: CTRL 0x{ctrl:02x}, state {state}, NDIV {ratio}, en "
                  f"{last.en}, pre {last.pre}, status {status}")
    check(not any(r.lock or r.ready for r in loop.records), "lock or ready rose")
    check(ctrl == 0 and state == STATE_OFF and not last.en and last.pre,
          "the IP is not left off")
    check(ratio == ndiv, f"NDIV reads {ratio}, not the ratio that failed")
    check(status == "not locked", f"vielo_read_status: {status}")


@cocotb.test()
async def bad_arguments(dut):
    """Ratios 9 and 21, null hooks and a null device return their codes without a bus access;
    a failing read hook returns a bus error."""
    params = params_from_env()
    loop = Loop(dut, params)
    await loop.power_up()
    board = Board(loop)
    library = board.library
    device = ctypes.byref(board.device)
    results = []

    async def expect(want, name, *arguments):
        got = await board.call(name, *arguments)
        results.append(f"{name}: {got}")
        check(got == want, f"{name}{arguments[1:]}: {got}, not {want}")

    # ratios outside 10...20 and a null device
    for ratio in (9, 21, 0, 255):
        await expect("bad argument", "vielo_set_divide_ratio", device, ratio)
        await expect("bad argument", "vielo_bring_up", device, ratio, None, None)
    for name in ("vielo_band_search", "vielo_duty_trim", "vielo_read_status"):
        await expect("bad argument", name, None, None)
    await expect("bad argument", "vielo_bring_up", None, 16, None, None)
    check(board.names[library.vielo_init(None, *board.hooks, None)] == "bad argument",
          "vielo_init with a null device")

    # a null hook of each kind (a prototype called without a function is a null pointer)
    read, write, wait = board.hooks
    for hooks in ((READ_HOOK(), write, wait), (read, WRITE_HOOK(), wait), (read, write, WAIT_HOOK())):
        partial = Device()
        status = board.names[library.vielo_init(ctypes.byref(partial), *hooks, None)]
        check(status == "null hook", f"vielo_init with a null hook: {status}")
        await expect("null hook", "vielo_bring_up", ctypes.byref(partial), 16, None, None)
        await expect("null hook", "vielo_read_status", ctypes.byref(partial), None)

    check(not board.accesses and board.waited_cycles == 0,
          f"bus accessed on a bad argument: {board.accesses[:4]}")
    check(await loop.read(NDIV) == 16 and await loop.read(CTRL) == 0,
          "registers changed on a bad argument")
    dut._log.info(f"{len(results)} calls with bad arguments returned their codes, no bus access")

    # a bus fault
    board.fail_reads = True
    await expect("bus error", "vielo_read_status", device, None)
    await expect("bus error", "vielo_bring_up", device, 12, None, None)
    board.fail_reads = False
    dut._log.info("a failing read hook: bus error")


async def failed_bring_up(dut, loop, ndiv, causes, band_expected):
    """vielo_bring_up on a loop that cannot be calibrated: "calibration failed" with the given
    error causes, no lasting lock, and the IP left off. The band is returned (band_expected) once
    a search has accepted one, 0xff otherwise; the duty code only on success."""
    board = Board(loop)
    band, dcc = unset_byte(), unset_byte()
    mark = len(loop.records)
    status = await board.call("vielo_bring_up", ctypes.byref(board.device), ndiv,
                              ctypes.byref(band), ctypes.byref(dcc))
    run = loop.records[mark:]
    longest = run_lock = 0
    for record in run:
        run_lock = run_lock + 1 if record.lock else 0
        longest = max(longest, run_lock)
    dut._log.info(f"N = {ndiv}: {status} after {len(run)} periods, error causes "
                  f"0x{board.device.error:02x}, longest lock {longest} periods")
    check(status == "calibration failed", f"vielo_bring_up: {status}, not calibration failed")
    check(board.device.error == causes, f"error causes 0x{board.device.error:02x}, not 0x{causes:02x}")
    check(dcc.value == 0xff, "duty code returned although calibration failed")
    check(band.value == band_expected, f"band {band.value} returned, not {band_expected}")
    check(not any(r.ready for r in run) and longest <= COUNT_TARGET, "a lasting lock")
    await loop.cycles(20)
    last = loop.records[-1]
    check(not last.en and last.pre and await loop.read(STATE) == STATE_OFF, "the IP is not left off")


@cocotb.test()
async def bring_up_edge_of_reach(dut):
    """A band 11.5% fast at N = 10 with no slower band, which the reset window accepts and the
    loop cannot hold: the library reports calibration failed with the cause lock lost twice,
    not a time-out (SL-8)."""
    params = params_from_env()
    ndiv = 10
    drift_hz = 1.115 * ndiv * params.f_ref_hz - params.band_f0_hz[-1]
    loop = Loop(dut, params, ring_drift_hz=drift_hz)
    await loop.power_up()
    await failed_bring_up(dut, loop, ndiv, ERROR_LOST, len(params.band_f0_hz) - 1)


@cocotb.test()
async def bring_up_fb_stopped(dut):
    """fb never runs: the first count never completes, and the library reports calibration
    failed with the cause count stopped, not a time-out."""
    params = params_from_env()
    loop = Loop(dut, params)
    await loop.power_up()
    loop.drop_fb_periods = 10 ** 9
    await failed_bring_up(dut, loop, 16, ERROR_STOPPED, 0xff)
