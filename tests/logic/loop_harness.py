"""Control logic closed around the loop model"""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from cocotb.triggers import Timer

from vielo.model import LoopModel, Params

T_REF_PS = 20000
FB_PULSE_PS = 2000
READ_DELAY_PS = 1
TAU_DETECTOR_S = 30e-9

# register map
CTRL = 0x00
STATUS = 0x01
NDIV = 0x02
BAND = 0x03
DCC = 0x04
COUNT = 0x05
STATE = 0x06
ICP = 0x07
ACCEPT_LO = 0x08
ACCEPT_HI = 0x09
OVR_INDEX = 0x0A
OVR_CODES = 0x0B
ERROR = 0x0C
TABLE = 0x10

CTRL_ENABLE = 0x01
CTRL_BAND_OVERRIDE = 0x02
CTRL_DCC_OVERRIDE = 0x04
CTRL_RESTART = 0x08
STATUS_LOCK = 0x01
STATUS_READY = 0x02
STATUS_LOL = 0x04
STATUS_ERROR = 0x08
STATUS_LOL_SEEN = 0x10
OVR_VALID = 0x80
ERROR_REACH = 0x01
ERROR_STOPPED = 0x02
ERROR_LOST = 0x04

STATE_OFF, STATE_BIAS, STATE_SEARCH, STATE_LOCK_WAIT, STATE_TRIM, STATE_READY, STATE_ERROR = range(7)


class LogicCaseError(AssertionError):
    """A case of the logic's bench did not hold."""


def params_from_env():
    """The case's loop parameters: the JSON file named by VIELO_PARAMS."""
    path = os.environ.get("VIELO_PARAMS")
    if not path or not Path(path).is_file():
        raise LogicCaseError(f"VIELO_PARAMS names no file ({path!r})")
    return Params.from_json(path)


@dataclass
class Record:
    """One reference period as the bench saw it."""
    t_s: float
    en: int
    pre: int
    band: int
    ndiv: int
    icp_i: int
    icp_p: int
    dcc: int
    lock: int
    ready: int
    lol: int
    phase_error_s: float
    vint_v: float
    vhi: bool
    vlo: bool
    f_out_hz: float


class Loop:
    """One reference period a call: the logic's outputs go to the model, whose feedback edges,
    window flags and duty compare come back to the logic's inputs.

    The model's dd compares the duty of one period. The bench puts the detector's two-pole
    filter (tau about 30 ns) between the model's duty and the compare, because the trim's
    bracketing compare alternates codes every period and reads their filtered mean."""

    def __init__(self, dut, params, ring_drift_hz=0.0, din=0.5, start_profile=None):
        if round(params.t_ref_s() * 1e12) != T_REF_PS:
            raise LogicCaseError(f"reference period {params.t_ref_s()} s, the bench drives {T_REF_PS} ps")
        self.dut = dut
        self.params = params
        self.model = LoopModel(params, ring_drift_hz=ring_drift_hz, din=din,
                               start_profile=start_profile)
        self.din = din
        self.records = []
        self.pending = []
        self.time_ps = 0
        self.detector = [0.5, 0.5]
        self.bus = None
        self.drop_fb_periods = 0

    # ---- reset and bus

    async def power_up(self, reset_cycles=4):
        """Inputs idle, reset held for some periods, then released."""
        dut = self.dut
        dut.clk_ref.value = 0
        dut.rst_n.value = 0
        for name in ("fb", "dd", "vhi", "vlo", "reg_we", "reg_re"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await Timer(T_REF_PS // 2, unit="ps")
        self.time_ps = T_REF_PS // 2
        await self.cycles(reset_cycles)
        dut.rst_n.value = 1
        await self.cycles(2)

    async def write(self, addr, value):
        self.bus = ("write", addr, value)
        await self.cycles(2)

    async def read(self, addr):
        self.bus = ("read", addr, 0)
        await self.cycles(2)
        return int(self.dut.reg_rdata.value)

    # ---- periods

    def _outputs(self):
        dut = self.dut
        names = ("en", "pre", "band", "ndiv", "icp_i", "icp_p", "dcc", "lock", "ready", "lol")
        try:
            return {name: int(getattr(dut, name).value) for name in names}
        except ValueError as exc:
            raise LogicCaseError(f"unknown logic output at {self.time_ps} ps: {exc}") from exc

    def _detector_dd(self, dcc):
        """Two-pole RC of the detector on the period's duty, then the compare with half."""
        duty = self.params.duty_table[dcc] + (self.din - 0.5)
        alpha = 1.0 - math.exp(-self.params.t_ref_s() / TAU_DETECTOR_S)
        self.detector[0] += alpha * (duty - self.detector[0])
        self.detector[1] += alpha * (self.detector[0] - self.detector[1])
        return self.detector[1] > 0.5

    async def cycles(self, count, watch=None):
        """Run count reference periods; watch(record) is called after each."""
        for _ in range(count):
            await self._period()
            if watch is not None:
                watch(self.records[-1])

    async def _period(self):
        dut = self.dut
        start_ps = self.time_ps

        # rising reference edge, then the logic's outputs for this period
        dut.clk_ref.value = 1
        await Timer(READ_DELAY_PS, unit="ps")
        if int(dut.rst_n.value):
            out = self._outputs()
        else:
            out = dict(en=0, pre=1, band=0, ndiv=16, icp_i=0, icp_p=0, dcc=32, lock=0,
                       ready=0, lol=0)
        cycle = self.model.step(bool(out["en"]), bool(out["pre"]), out["band"], out["ndiv"],
                                out["icp_i"], out["icp_p"], out["dcc"])
        dd = self._detector_dd(out["dcc"])
        self.records.append(Record(t_s=start_ps * 1e-12, phase_error_s=cycle.phase_error_s,
                                   vint_v=cycle.vint_v, vhi=cycle.vhi, vlo=cycle.vlo,
                                   f_out_hz=cycle.f_out_hz, **out))

        # feedback pulses, the falling reference edge, flags and bus at mid-period
        events = list(self.pending)
        self.pending = []
        rises = [start_ps + max(2 * READ_DELAY_PS, round(t * 1e12)) for t in cycle.fb_edges_s]
        if self.drop_fb_periods > 0:
            # the logic misses this period's feedback edges; the model's loop keeps them
            self.drop_fb_periods -= 1
            rises = []
        for k, rise in enumerate(rises):
            gap = (rises[k + 1] - rise) if k + 1 < len(rises) else 2 * FB_PULSE_PS
            events.append((rise, "fb", 1))
            events.append((rise + min(FB_PULSE_PS, gap // 2), "fb", 0))
        events.append((start_ps + T_REF_PS // 2, "half", 0))
        events.sort(key=lambda e: e[0])

        now = start_ps + READ_DELAY_PS
        end_ps = start_ps + T_REF_PS
        for when, what, value in events:
            if when >= end_ps:
                # an edge that rounds into the next period
                self.pending.append((when, what, value))
                continue
            if when > now:
                await Timer(when - now, unit="ps")
                now = when
            if what == "fb":
                dut.fb.value = value
            else:
                dut.clk_ref.value = 0
                dut.dd.value = int(dd)
                dut.vhi.value = int(cycle.vhi)
                dut.vlo.value = int(cycle.vlo)
                self._drive_bus()
        await Timer(end_ps - now, unit="ps")
        self.time_ps = end_ps

    def _drive_bus(self):
        dut = self.dut
        dut.reg_we.value = 0
        dut.reg_re.value = 0
        if self.bus is None:
            return
        kind, addr, value = self.bus
        self.bus = None
        dut.reg_addr.value = addr
        dut.reg_wdata.value = value
        if kind == "write":
            dut.reg_we.value = 1
        else:
            dut.reg_re.value = 1

    # ---- figures

    async def until(self, predicate, limit, what):
        """Run until predicate(record) holds; at most limit periods, else the case fails."""
        for _ in range(limit):
            await self._period()
            if predicate(self.records[-1]):
                return self.records[-1]
        raise LogicCaseError(f"{what}: not within {limit} reference periods")


def sequencer_state(dut):
    """The sequencer's state, as STATE reads it."""
    return int(dut.u_seq.state_q.value)


def nearest_band(params, ndiv, drift_hz=0.0):
    """The band whose frequency at vmid lies nearest N*f_ref."""
    target = ndiv * params.f_ref_hz
    return min(range(len(params.band_f0_hz)),
               key=lambda b: abs(params.band_f0_hz[b] + drift_hz - target))
