"""Edge-by-edge loop model"""

import copy
import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

BANDS = 32
DUTY_CODES = 64
F_KVDD_HZ = 800e6           # the ring frequency at which kvdd_hz_per_v is given
F_RIPPLE_HZ = 10e6          # the supply sine of the supply_jitter row
GRID_STEP_S = 0.2e-9        # ring phase integral: trapezoid on this grid between events
F_RING_MIN_HZ = 1e6


class ModelError(RuntimeError):
    """Parameters that are missing or wrong, or a model run that loses its edges."""


def design_band_f0_hz():
    """Geometric band table of the design: 1.30 GHz (band 0) down to 0.40 GHz (band 31) at vmid."""
    return [1.30e9 * (0.40 / 1.30) ** (b / (BANDS - 1)) for b in range(BANDS)]


def design_duty_table():
    """Output duty for a 50% input: 0.4% a code around code 32."""
    return [0.5 + 0.004 * (code - 32) for code in range(DUTY_CODES)]


@dataclass
class Params:
    """One corner's loop, SI units. The defaults are the design's values at tt."""
    vdd_v: float = 1.8
    f_ref_hz: float = 50e6
    vmid_v: float = 0.9
    band_f0_hz: list = field(default_factory=design_band_f0_hz)
    band_ki: list = field(default_factory=lambda: [0.2875] * BANDS)
    band_kp: list = field(default_factory=lambda: [0.625] * BANDS)
    band_kii: list = field(default_factory=lambda: [0.0] * BANDS)
    tau_ctrl_s: float = 1.5e-9
    i_unit_int_a: float = 5e-6
    i_unit_prop_a: float = 5e-6
    c_i_f: float = 10e-12
    r_p_ohm: float = 10e3
    c_p_f: float = 1e-12
    t_reset_s: float = 200e-12
    t_div_s: float = 300e-12
    kvdd_hz_per_v: float = 150e6
    vhi_v: float = 1.25
    vlo_v: float = 0.45
    duty_table: list = field(default_factory=design_duty_table)
    t_preset_s: float = 30e-9       # pre ties vint to vmid through a transmission gate

    def check(self):
        """Raise ModelError unless every field has its length, is finite and has its sign."""
        for f in fields(self):
            value = getattr(self, f.name)
            values = value if isinstance(value, (list, tuple)) else [value]
            try:
                ok = all(math.isfinite(float(v)) for v in values)
            except (TypeError, ValueError):
                ok = False
            if not ok:
                raise ModelError(f"Params.{f.name}: not a finite number ({value!r})")
        for name in ("band_f0_hz", "band_ki", "band_kp", "band_kii"):
            if len(getattr(self, name)) != BANDS:
                raise ModelError(f"Params.{name}: {len(getattr(self, name))} values, need {BANDS}")
        if len(self.duty_table) != DUTY_CODES:
            raise ModelError(f"Params.duty_table: {len(self.duty_table)} values, need {DUTY_CODES}")
        for name in ("vdd_v", "f_ref_hz", "vmid_v", "i_unit_int_a", "i_unit_prop_a", "c_i_f",
                     "r_p_ohm", "c_p_f", "t_reset_s", "t_preset_s"):
            if getattr(self, name) <= 0:
                raise ModelError(f"Params.{name}: must be positive ({getattr(self, name)})")
        if min(self.band_f0_hz) <= 0 or min(self.band_kp) <= 0 or min(self.band_ki) <= 0:
            raise ModelError("Params: band frequencies and gains must be positive")
        if self.tau_ctrl_s < 0 or self.t_div_s < 0:
            raise ModelError("Params: tau_ctrl_s and t_div_s must not be negative")
        return self

    def to_json(self, path):
        self.check()
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as exc:
            raise ModelError(f"Params file {path}: {exc}") from exc
        if not isinstance(data, dict):
            raise ModelError(f"Params file {path}: not an object")
        names = {f.name for f in fields(cls)}
        missing, unknown = names - data.keys(), data.keys() - names
        if missing or unknown:
            raise ModelError(f"Params file {path}: missing {sorted(missing)}, "
                             f"unknown {sorted(unknown)}")
        return cls(**data).check()

    def t_ref_s(self):
        return 1.0 / self.f_ref_hz


@dataclass
class Cycle:
    fb_edges_s: list
    vint_v: float
    vprop_v: float
    vhi: bool
    vlo: bool
    dd: bool
    phase_error_s: float
    f_out_hz: float


# ---------------------------------------------------------------- the loop's equations

def pump_currents_a(params, up, dn, icp_i, icp_p):
    """i_I = (icp_i + 1)*I_unit_int*(up - dn),  i_P = (icp_p + 1)*I_unit_prop*(up - dn)"""
    sign = int(up) - int(dn)
    return (sign * (icp_i + 1) * params.i_unit_int_a, sign * (icp_p + 1) * params.i_unit_prop_a)


def integral_node_v(vint0_v, vring0_v, rate_v_per_s, tau_ctrl_s, t_s):
    """vint(t) = vint0 + (i_I/C_I)*t, and the ring's copy behind its control-node pole,
    tau*dv_r/dt = vint - v_r:  v_r(t) = vint0 + r*(t - tau) + (v_r0 - vint0 + r*tau)*exp(-t/tau)"""
    vint = vint0_v + rate_v_per_s * t_s
    if tau_ctrl_s <= 0:
        return vint, vint
    ring = (vint0_v + rate_v_per_s * (t_s - tau_ctrl_s)
            + (vring0_v - vint0_v + rate_v_per_s * tau_ctrl_s) * np.exp(-t_s / tau_ctrl_s))
    return vint, ring


def relaxed_node_v(v0_v, vring0_v, v_final_v, tau_s, tau_ctrl_s, t_s):
    """tau*dv/dt = v_final - v:  v(t) = v_final + (v0 - v_final)*exp(-t/tau), and the ring's copy
    behind its control-node pole:  v_r(t) = v_final + a*exp(-t/tau) + (v_r0 - v_final - a)*exp(-t/tau_c),
    a = (v0 - v_final)*tau/(tau - tau_c)"""
    decay = np.exp(-t_s / tau_s)
    v = v_final_v + (v0_v - v_final_v) * decay
    if tau_ctrl_s <= 0:
        return v, v
    if abs(tau_s - tau_ctrl_s) < 1e-9 * tau_s:
        ring = (v_final_v + (vring0_v - v_final_v) * decay
                + (v0_v - v_final_v) * (t_s / tau_s) * decay)
        return v, ring
    a = (v0_v - v_final_v) * tau_s / (tau_s - tau_ctrl_s)
    ring = v_final_v + a * decay + (vring0_v - v_final_v - a) * np.exp(-t_s / tau_ctrl_s)
    return v, ring


def proportional_node_v(params, vprop0_v, vring0_v, i_prop_a, t_s):
    """C_P*dvprop/dt = i_P - (vprop - vmid)/R_P:  vprop -> vmid + i_P*R_P with tau_P = R_P*C_P"""
    return relaxed_node_v(vprop0_v, vring0_v, params.vmid_v + i_prop_a * params.r_p_ohm,
                          params.r_p_ohm * params.c_p_f, params.tau_ctrl_s, t_s)


def start_profile_of(path, point):
    """(t after en, f/f_table - 1) of the ring at this point ("ss -40 C 1.71 V") from a start-up
    case file: the cold ring against its band table's reading."""
    try:
        entry = json.loads(Path(path).read_text())["points"][point]
        after = np.asarray(entry["t_after_en_s"], dtype=float)
        error = np.asarray(entry["error"], dtype=float)
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise ModelError(f"{path}: no start-up profile at {point} ({exc})") from exc
    if after.size < 2 or after.size != error.size or np.any(np.diff(after) <= 0):
        raise ModelError(f"{path}: start-up profile at {point} is not a rising time series")
    return after, error


def ring_frequency_hz(params, band, vint_ring_v, vprop_ring_v, drift_hz=0.0, ripple_v=0.0):
    """f = f0_b*(1 + ki_b*(vint - vmid) + kii_b*(vint - vmid)^2 + kp_b*(vprop - vmid))
    + drift + kvdd*(f/800 MHz)*v_ripple, with vint and vprop as the ring sees them"""
    x = np.asarray(vint_ring_v) - params.vmid_v
    y = np.asarray(vprop_ring_v) - params.vmid_v
    f = params.band_f0_hz[band] * (1 + params.band_ki[band] * x + params.band_kii[band] * x * x
                                   + params.band_kp[band] * y) + drift_hz
    f = f + params.kvdd_hz_per_v * (f / F_KVDD_HZ) * ripple_v
    return np.maximum(f, F_RING_MIN_HZ)


def lock_vint_v(params, band, f_hz):
    """vint at which the band runs at f with vprop = vmid:
    kii*x^2 + ki*x + (1 - f/f0) = 0, the root nearest vmid (x = vint - vmid)"""
    ki, kii = params.band_ki[band], params.band_kii[band]
    c = 1 - f_hz / params.band_f0_hz[band]
    if abs(kii) < 1e-12:
        return params.vmid_v - c / ki
    disc = ki * ki - 4 * kii * c
    if disc < 0:
        return params.vmid_v - c / ki
    roots = [(-ki + s * math.sqrt(disc)) / (2 * kii) for s in (1, -1)]
    return params.vmid_v + min(roots, key=abs)


def nearest_band(f0_hz, target_hz):
    """Band search's rule on band frequencies at (vmid, vmid), band 0 the fastest: binary search
    for the fastest band not above the target, then the nearer of it and its faster neighbour."""
    lo, hi = 0, len(f0_hz) - 1
    while lo < hi:
        mid = (lo + hi) // 2
        if f0_hz[mid] > target_hz:
            lo = mid + 1
        else:
            hi = mid
    candidates = [lo] + ([lo - 1] if lo > 0 else [])
    return min(candidates, key=lambda b: abs(f0_hz[b] - target_hz))


def band_search(params, ndiv, drift_hz=0.0):
    """The band that band search picks at (vmid, vmid) for N*f_ref."""
    return nearest_band([f + drift_hz for f in params.band_f0_hz], ndiv * params.f_ref_hz)


# ---------------------------------------------------------------- edge by edge

class LoopModel:
    """The loop from one reference edge to the next: PFD with its reset delay and pre, both
    pumps, the ring through its control-node pole, the divider and the supply term."""

    def __init__(self, params, ring_drift_hz=0.0, din=0.5, start_profile=None):
        self.params = params.check()
        self.ring_drift_hz = ring_drift_hz
        self.din = din
        # ring frequency after en relative to its band table: (t after en, f/f_table - 1)
        self.start_profile = start_profile
        self.ripple_v = 0.0          # peak of the 10 MHz supply sine (supply_jitter)
        self.trace = None            # a list to collect (t_s, ring cycles) arrays, or None
        self.reset()

    def reset(self):
        """Power-up: vint = vprop = vmid, ring and divider at a fixed arbitrary phase."""
        vmid = self.params.vmid_v
        self.t_s = 0.0
        self.t_ref_s = 0.0
        self.vint_v = self.vprop_v = vmid
        self.vint_ring_v = self.vprop_ring_v = vmid
        self.up = self.dn = False
        self.t_reset_end_s = None
        self.cycles_to_count = None      # ring cycles to the divider's terminal edge
        self.fb_due_s = []               # divider output edges on their way (t_div)
        self.last_fb_s = -math.inf       # the latest fb edge, for the nearest-edge compare
        self.ring_cycles = 0.0
        self._target_fb_s = None
        self.t_en_s = None               # when en rose, for the start-up profile

    def set_state(self, vint_v, vprop_v, phase_s):
        """Loop at rest at (vint, vprop) with the control node settled and the pumps idle; the
        next compare sees the fb edge phase_s after the ref edge (the divider's phase is solved
        for at the next step, which knows the band and N)."""
        self.reset()
        self.vint_v = self.vint_ring_v = float(vint_v)
        self.vprop_v = self.vprop_ring_v = float(vprop_v)
        self._target_fb_s = self.t_ref_s + float(phase_s)

    # ---- one period

    def step(self, en, pre, band, ndiv, icp_i, icp_p, dcc):
        """One reference period, from its ref edge to the next, edge by edge."""
        p = self.params
        t0 = self.t_ref_s
        t1 = t0 + p.t_ref_s()
        if not 0 <= band < BANDS or not 0 <= dcc < DUTY_CODES or ndiv < 2:
            raise ModelError(f"step: band {band}, ndiv {ndiv} or dcc {dcc} out of range")
        if self._target_fb_s is not None:
            self._place_divider(band, ndiv, icp_i, icp_p)
        if en and self.t_en_s is None:
            self.t_en_s = t0
        elif not en:
            self.t_en_s = None
        if self.cycles_to_count is None:
            # power-up divider phase: arbitrary, the same in every run
            self.cycles_to_count = 0.63 + ndiv // 2
        cycles_start = self.ring_cycles
        fb_before = self.last_fb_s
        fb_edges = []
        ref_done = False
        while True:
            events = [t1]
            if not ref_done:
                events.append(t0)
            if self.fb_due_s:
                events.append(self.fb_due_s[0])
            if self.t_reset_end_s is not None:
                events.append(self.t_reset_end_s)
            t_next = max(self.t_s, min(events))
            self._advance(t_next, en, pre, band, ndiv, icp_i, icp_p)
            if self.t_s < t_next:
                continue                 # stopped at a divider count: fb edge scheduled
            if self.t_reset_end_s is not None and self.t_s >= self.t_reset_end_s:
                self.up = self.dn = False
                self.t_reset_end_s = None
            while self.fb_due_s and self.fb_due_s[0] <= self.t_s:
                t_fb = self.fb_due_s.pop(0)
                self.last_fb_s = t_fb
                if t_fb >= t0:
                    fb_edges.append(t_fb)
                else:
                    fb_before = t_fb
                self._pfd_edge(en, pre, is_ref=False)
            if not ref_done and self.t_s >= t0:
                ref_done = True
                self._pfd_edge(en, pre, is_ref=True)
            if self.t_s >= t1:
                break
        self.t_ref_s = t1
        vint = self.vint_v
        duty = p.duty_table[dcc] + (self.din - 0.5)
        return Cycle(fb_edges_s=[float(t - t0) for t in fb_edges], vint_v=vint,
                     vprop_v=self.vprop_v,
                     vhi=vint > p.vhi_v, vlo=vint < p.vlo_v, dd=bool(duty > 0.5),
                     phase_error_s=self._phase_error_s(t0, fb_before, fb_edges, en, pre),
                     f_out_hz=float((self.ring_cycles - cycles_start) / p.t_ref_s()))

    def _phase_error_s(self, t_ref, fb_before, fb_edges, en, pre):
        """fb - ref, the fb edge nearest the ref edge within half a period; None without one."""
        if not en or pre:
            return None
        half = 0.5 * self.params.t_ref_s()
        candidates = [t for t in [fb_before] + fb_edges if abs(t - t_ref) <= half]
        if not candidates:
            return None
        return float(min(candidates, key=lambda t: abs(t - t_ref)) - t_ref)

    def _pfd_edge(self, en, pre, is_ref):
        """Tri-state PFD: ref sets up, fb sets dn; both set start the reset, which clears both
        t_reset later. pre (or the bias off) holds both flip-flops in reset."""
        if pre or not en:
            self.up = self.dn = False
            self.t_reset_end_s = None
            return
        if is_ref:
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn and self.t_reset_end_s is None:
            self.t_reset_end_s = self.t_s + self.params.t_reset_s

    def _advance(self, t_end, en, pre, band, ndiv, icp_i, icp_p):
        """Carry the loop's nodes and the ring phase from t_s to t_end, or to the ring edge that
        completes the divider's count when that comes first."""
        p = self.params
        span = t_end - self.t_s
        if span <= 0:
            return
        n = max(2, int(math.ceil(span / GRID_STEP_S)) + 1)
        t = np.linspace(0.0, span, n)
        active = en and not pre
        i_int, i_prop = (pump_currents_a(p, self.up, self.dn, icp_i, icp_p) if active
                         else (0.0, 0.0))
        if pre and en:
            vint, vint_ring = relaxed_node_v(self.vint_v, self.vint_ring_v, p.vmid_v,
                                             p.t_preset_s, p.tau_ctrl_s, t)
        else:
            vint, vint_ring = integral_node_v(self.vint_v, self.vint_ring_v, i_int / p.c_i_f,
                                              p.tau_ctrl_s, t)
        vprop, vprop_ring = proportional_node_v(p, self.vprop_v, self.vprop_ring_v, i_prop, t)
        vint = np.clip(vint, 0.0, p.vdd_v)
        vint_ring = np.clip(vint_ring, 0.0, p.vdd_v)
        if en:
            ripple = self.ripple_v * np.sin(2 * np.pi * F_RIPPLE_HZ * (self.t_s + t))
            f = ring_frequency_hz(p, band, vint_ring, vprop_ring, self.ring_drift_hz, ripple)
            f = f * (1 + self._start_error(self.t_s + t))
            cycles = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
        else:
            cycles = np.zeros_like(t)
        k = int(np.searchsorted(cycles, self.cycles_to_count))
        if en and k < n:
            # the divider's terminal ring edge inside this span: stop there
            if k == 0:
                t_hit = 0.0
            else:
                frac = (self.cycles_to_count - cycles[k - 1]) / (cycles[k] - cycles[k - 1])
                t_hit = t[k - 1] + frac * (t[k] - t[k - 1])
            vint_hit, vint_ring_hit = (relaxed_node_v(self.vint_v, self.vint_ring_v, p.vmid_v,
                                                      p.t_preset_s, p.tau_ctrl_s, t_hit)
                                       if pre else
                                       integral_node_v(self.vint_v, self.vint_ring_v,
                                                       i_int / p.c_i_f, p.tau_ctrl_s, t_hit))
            vprop_hit, vprop_ring_hit = proportional_node_v(p, self.vprop_v, self.vprop_ring_v,
                                                            i_prop, t_hit)
            if self.trace is not None:
                self.trace.append((self.t_s + np.append(t[:k], t_hit),
                                   self.ring_cycles + np.append(cycles[:k], self.cycles_to_count)))
            self._set_nodes(vint_hit, vint_ring_hit, vprop_hit, vprop_ring_hit)
            self.ring_cycles += self.cycles_to_count
            self.t_s += float(t_hit)
            self.cycles_to_count = float(ndiv)
            self.fb_due_s.append(float(self.t_s + p.t_div_s))
            return
        if self.trace is not None and en:
            self.trace.append((self.t_s + t, self.ring_cycles + cycles))
        self._set_nodes(vint[-1], vint_ring[-1], vprop[-1], vprop_ring[-1])
        self.ring_cycles += float(cycles[-1])
        self.cycles_to_count -= float(cycles[-1])
        self.t_s = t_end

    def _start_error(self, t_s):
        """The ring's start-up error at these times: the profile at the time after en, its last
        value past its end, zero without one."""
        if self.start_profile is None or self.t_en_s is None:
            return 0.0
        after, error = self.start_profile
        return np.interp(np.asarray(t_s) - self.t_en_s, after, error, left=error[0],
                         right=error[-1])

    def _set_nodes(self, vint, vint_ring, vprop, vprop_ring):
        vdd = self.params.vdd_v
        self.vint_v = float(min(max(vint, 0.0), vdd))
        self.vint_ring_v = float(min(max(vint_ring, 0.0), vdd))
        self.vprop_v = float(vprop)
        self.vprop_ring_v = float(vprop_ring)

    def _place_divider(self, band, ndiv, icp_i, icp_p):
        """Solve the divider's phase so that the first compare sees the set fb edge.

        A fb edge before the ref edge: the model starts at that edge, pumps idle until then.
        After it: the up pulse speeds the ring before the edge, so the ring cycles to the count
        are found by a secant search on trial runs of one period."""
        target = self._target_fb_s
        self._target_fb_s = None
        p = self.params
        f = float(ring_frequency_hz(p, band, self.vint_ring_v, self.vprop_ring_v,
                                    self.ring_drift_hz))
        t_cross = target - p.t_div_s
        if target <= self.t_ref_s:
            self.t_s = target
            self.fb_due_s = [target]
            self.cycles_to_count = ndiv - (target - t_cross) * f
            return
        if t_cross <= self.t_ref_s:
            self.fb_due_s = [target]
            self.cycles_to_count = ndiv - (self.t_ref_s - t_cross) * f
            return

        def first_error(cycles):
            trial = copy.deepcopy(self)
            trial.trace = None
            trial.cycles_to_count = cycles
            return trial.step(True, False, band, ndiv, icp_i, icp_p, 32).phase_error_s

        guess = [(t_cross - self.t_ref_s) * f, (t_cross - self.t_ref_s) * f * 0.98]
        errors = [first_error(c) for c in guess]
        for _ in range(8):
            if errors[-1] is None or errors[-2] is None:
                raise ModelError("set_state: no fb edge within half a period of the ref edge")
            if abs(errors[-1] - (target - self.t_ref_s)) < 1e-15 or errors[-1] == errors[-2]:
                break
            slope = (errors[-1] - errors[-2]) / (guess[-1] - guess[-2])
            guess.append(guess[-1] + (target - self.t_ref_s - errors[-1]) / slope)
            errors.append(first_error(guess[-1]))
        self.cycles_to_count = guess[-1]


def phase_errors_s(params, band, ndiv, icp_i, icp_p, vint_v, vprop_v, phase_s, cycles):
    """The phase error (fb - ref) of each of `cycles` compares with pre = 0, from a set state."""
    model = LoopModel(params)
    model.set_state(vint_v, vprop_v, phase_s)
    out = np.empty(cycles)
    for k in range(cycles):
        err = model.step(True, False, band, ndiv, icp_i, icp_p, 32).phase_error_s
        if err is None:
            raise ModelError(f"phase_errors_s: no fb edge within half a period at compare {k}")
        out[k] = err
    return out


# ---------------------------------------------------------------- linearised at lock

def loop_gains_hz_per_v(params, band, ndiv, vint_v=None):
    """K_I = f0_b*(ki_b + 2*kii_b*(vint - vmid)), K_P = f0_b*kp_b, at the lock value of vint"""
    if vint_v is None:
        vint_v = lock_vint_v(params, band, ndiv * params.f_ref_hz)
    x = vint_v - params.vmid_v
    f0 = params.band_f0_hz[band]
    return f0 * (params.band_ki[band] + 2 * params.band_kii[band] * x), f0 * params.band_kp[band]


def open_loop_gain(params, band, ndiv, icp_i, icp_p, f_hz, vint_v=None):
    """T(s) = [I_P*R_P*K_P/(1 + s*R_P*C_P) + I_I*K_I/(s*C_I)] * e^(-s*(T_ref/2 + t_div))
    / ((1 + s*tau_c) * N*s), K in Hz/V"""
    k_int, k_prop = loop_gains_hz_per_v(params, band, ndiv, vint_v)
    i_int, i_prop = pump_currents_a(params, True, False, icp_i, icp_p)
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    filter_hz_per_a = (i_prop * params.r_p_ohm * k_prop / (1 + s * params.r_p_ohm * params.c_p_f)
                       + i_int * k_int / (s * params.c_i_f))
    delay = np.exp(-s * (0.5 * params.t_ref_s() + params.t_div_s))
    return filter_hz_per_a * delay / ((1 + s * params.tau_ctrl_s) * ndiv * s)


def open_loop_phase_deg(params, band, ndiv, icp_i, icp_p, f_hz, vint_v=None):
    """Unwrapped phase of T: arg(filter) - 90 deg - w*(T_ref/2 + t_div) - atan(w*tau_c)"""
    k_int, k_prop = loop_gains_hz_per_v(params, band, ndiv, vint_v)
    i_int, i_prop = pump_currents_a(params, True, False, icp_i, icp_p)
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    s = 1j * w
    filter_hz_per_a = (i_prop * params.r_p_ohm * k_prop / (1 + s * params.r_p_ohm * params.c_p_f)
                       + i_int * k_int / (s * params.c_i_f))
    phase = (np.angle(filter_hz_per_a) - np.pi / 2 - w * (0.5 * params.t_ref_s() + params.t_div_s)
             - np.arctan(w * params.tau_ctrl_s))
    return np.degrees(phase)


def bandwidth_hz(params, band, ndiv, icp_i, icp_p, vint_v=None):
    """Unity-gain frequency of T: |T(j*2*pi*f)| = 1, bisection on log f in 1 kHz...f_ref/2."""
    def log_gain(f):
        return math.log(abs(open_loop_gain(params, band, ndiv, icp_i, icp_p, f, vint_v)))

    lo, hi = 1e3, 0.5 * params.f_ref_hz
    if log_gain(lo) < 0 or log_gain(hi) > 0:
        raise ModelError(f"bandwidth_hz: no unity gain between {lo:.0f} and {hi:.0f} Hz")
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if log_gain(mid) > 0:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def phase_margin_deg(params, band, ndiv, icp_i, icp_p, vint_v=None):
    """180 deg + arg T at the unity-gain frequency."""
    f_c = bandwidth_hz(params, band, ndiv, icp_i, icp_p, vint_v)
    return 180.0 + float(open_loop_phase_deg(params, band, ndiv, icp_i, icp_p, f_c, vint_v))


def error_transfer(params, band, ndiv, icp_i, icp_p, f_hz, vint_v=None):
    """|1 - H| = |1/(1 + T)| at f: how much of a disturbance of the ring's phase stays."""
    return np.abs(1.0 / (1.0 + open_loop_gain(params, band, ndiv, icp_i, icp_p, f_hz, vint_v)))


def closed_loop_gain(params, band, ndiv, icp_i, icp_p, f_hz, vint_v=None):
    """|H| = |T/(1 + T)| at f: the low-pass from the PFD's input (referred by N) to the output."""
    t = open_loop_gain(params, band, ndiv, icp_i, icp_p, f_hz, vint_v)
    return np.abs(t / (1.0 + t))
