"""Measurements on simulated waveforms and edge lists, used by every VIELO bench.

SI units inside (s, Hz, V); every figure that leaves a function carries its unit in its name.
A function returns a number only when it could measure it: a truncated or too-short
waveform, an edge sequence that does not alternate, or a non-finite sample raises
MeasurementError, never a zero.
"""

import warnings

import numpy as np


class MeasurementError(ValueError):
    """A figure could not be measured from the data given."""


def _finite(name, *arrays):
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise MeasurementError(f"{name}: non-finite samples in the waveform")


def _increasing(name, edges):
    """Edge times as a float array; non-finite or not strictly increasing times raise."""
    edges = np.asarray(edges, dtype=float)
    _finite(name, edges)
    if edges.ndim != 1:
        raise MeasurementError(f"{name}: edge times must be one list")
    if np.any(np.diff(edges) <= 0):
        k = int(np.nonzero(np.diff(edges) <= 0)[0][0])
        raise MeasurementError(f"{name}: edge times not increasing at edge {k}")
    return edges


def read_waveform(path, t_stop=None, columns=None):
    """Read an ngspice `wrdata` file: time, value pairs per signal.

    Returns (t, [v1, v2, ...]). With t_stop given, a waveform that ends more than 0.1% of
    t_stop early is truncated and raises.
    """
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)     # an empty file: its size raises below
            data = np.loadtxt(path, ndmin=2)
    except OSError as exc:
        raise MeasurementError(f"{path}: {exc}") from exc
    except ValueError as exc:
        raise MeasurementError(f"{path}: unreadable waveform ({exc})") from exc
    if data.shape[0] < 3 or data.shape[1] < 2:
        raise MeasurementError(f"{path}: waveform has {data.shape[0]} samples")
    t = data[:, 0]
    values = [data[:, i] for i in range(1, data.shape[1], 2)]
    if columns is not None and len(values) != columns:
        raise MeasurementError(f"{path}: {len(values)} signals, expected {columns}")
    _finite(path, t, *values)
    if np.any(np.diff(t) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    if t_stop is not None and t[-1] < t_stop * (1 - 1e-3):
        raise MeasurementError(
            f"{path}: waveform truncated at {t[-1]:.4g} s, run was to {t_stop:.4g} s")
    return t, values


def read_raw(path, t_stop=None):
    """Read an ngspice binary raw file of one real transient: returns {name: array}.

    Names are as ngspice writes them (time, v(ref), i(vdd), ...). With t_stop given, a run
    that ends more than 0.1% of t_stop early is truncated and raises.
    """
    try:
        blob = open(path, "rb").read()
    except OSError as exc:
        raise MeasurementError(f"{path}: {exc}") from exc
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasurementError(f"{path}: no binary section (run failed or ascii file)")
    header = blob[:mark].decode("ascii", "replace").splitlines()
    nvar = npts = None
    names = []
    try:
        for i, line in enumerate(header):
            if line.startswith("No. Variables:"):
                nvar = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":")[1])
            elif line.startswith("Flags:") and "complex" in line:
                raise MeasurementError(f"{path}: complex data, expected a transient")
            elif line.startswith("Variables:"):
                names = [h.split()[1] for h in header[i + 1:i + 1 + (nvar or 0)]]
    except (ValueError, IndexError) as exc:
        raise MeasurementError(f"{path}: unreadable raw header ({exc})") from exc
    if not nvar or npts is None or len(names) != nvar:
        raise MeasurementError(f"{path}: unreadable raw header")
    data = np.frombuffer(blob[mark + 8:], dtype="<f8")
    have = data.size // nvar
    if have < npts or have < 3:
        raise MeasurementError(f"{path}: {have} of {npts} points written (truncated)")
    data = data[:npts * nvar].reshape(npts, nvar)
    out = {name.lower(): data[:, k].copy() for k, name in enumerate(names)}
    _finite(path, *out.values())
    t = out["time"] = np.abs(out["time"])
    if np.any(np.diff(t) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    if t_stop is not None and t[-1] < t_stop * (1 - 1e-3):
        raise MeasurementError(
            f"{path}: waveform truncated at {t[-1]:.4g} s, run was to {t_stop:.4g} s")
    return out


def edge_times(t, v, level, direction="rise"):
    """Times where v crosses level (linear interpolation between samples).

    direction: "rise", "fall" or "both". With "both", returns (times, signs) with
    sign +1 for a rising and -1 for a falling crossing.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 3:
        raise MeasurementError("edge_times: waveform too short or mismatched")
    _finite("edge_times", t, v)
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    times = t[idx] + frac * (t[idx + 1] - t[idx])
    signs = np.where(above[idx + 1], 1, -1)
    if direction == "rise":
        return times[signs > 0]
    if direction == "fall":
        return times[signs < 0]
    if direction == "both":
        return times, signs
    raise ValueError(f"direction {direction!r}")


def _window(edges, t_from, t_to, least, what):
    edges = _increasing(what, edges)
    sel = edges[(edges >= t_from) & (edges <= t_to)]
    if sel.size < least:
        raise MeasurementError(
            f"{what}: {sel.size} edges in [{t_from:.4g}, {t_to:.4g}] s, need {least}")
    return sel


def mean_frequency_hz(edges, t_from, t_to):
    """Mean frequency from the rising edges inside [t_from, t_to]: (n - 1) / span."""
    sel = _window(edges, t_from, t_to, 3, "mean_frequency_hz")
    return (sel.size - 1) / (sel[-1] - sel[0])


def frequency_error_ppm(edges, t_from, t_to, f0_hz):
    """abs(f / f0 - 1) * 1e6 of the mean frequency inside the window."""
    return abs(mean_frequency_hz(edges, t_from, t_to) / f0_hz - 1.0) * 1e6


def phase_error_s(ref_edges, fb_edges):
    """Feedback edge minus reference edge, one value a reference edge.

    Each reference edge is paired with the feedback edge nearest to it. A reference edge with
    no feedback edge within half a reference period raises (a lost edge), and so does a count
    of feedback edges across the reference edges' span that differs from theirs (an extra edge).
    Returns (ref_times, errors).
    """
    ref = _increasing("phase_error_s", ref_edges)
    fb = _increasing("phase_error_s", fb_edges)
    if ref.size < 2 or fb.size < 2:
        raise MeasurementError("phase_error_s: fewer than two edges")
    period = np.median(np.diff(ref))
    j = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    nearest = np.where(np.abs(fb[j] - ref) < np.abs(fb[j - 1] - ref), fb[j], fb[j - 1])
    err = nearest - ref
    if np.any(np.abs(err) > period / 2):
        k = int(np.argmax(np.abs(err) > period / 2))
        raise MeasurementError(
            f"phase_error_s: no feedback edge within half a period of reference edge {k}")
    inside = np.count_nonzero((fb > ref[0] - period / 2) & (fb < ref[-1] + period / 2))
    if inside != ref.size:
        raise MeasurementError(
            f"phase_error_s: {inside} feedback edges against {ref.size} reference edges "
            "(an extra or lost edge)")
    return ref, err


def phase_wander_ps(ref_edges, fb_edges, cycles):
    """Peak-to-peak phase error over the last `cycles` reference edges, in ps."""
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < cycles:
        raise MeasurementError(f"phase_wander_ps: {ref.size} reference edges, need {cycles}")
    _, err = phase_error_s(ref[-cycles:], fb_edges)
    return float(np.ptp(err) * 1e12)


def settling_time_s(ref_edges, fb_edges, t_start, band_s, final_cycles=20):
    """Time from t_start until the phase error stays within band_s of its final mean."""
    ref, err = phase_error_s(ref_edges, fb_edges)
    if ref.size < final_cycles + 2:
        raise MeasurementError("settling_time_s: too few reference edges")
    final = np.mean(err[-final_cycles:])
    outside = np.nonzero(np.abs(err - final) > band_s)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k >= ref.size - final_cycles:
        raise MeasurementError("settling_time_s: phase error not settled in the run")
    return float(ref[k + 1] - t_start)


def time_deviation_s(edges):
    """Edge-time deviation from a straight-line fit against the edge index."""
    edges = _increasing("time_deviation_s", edges)
    if edges.size < 8:
        raise MeasurementError("time_deviation_s: fewer than 8 edges")
    k = np.arange(edges.size)
    slope, offset = np.polyfit(k, edges, 1)
    return edges - (offset + slope * k), slope


def tone_amplitude_s(edges, f_hz):
    """Peak amplitude of the component at f_hz in the edge-time deviation (least squares)."""
    dev, _ = time_deviation_s(edges)
    t = np.asarray(edges, dtype=float)
    basis = np.column_stack([np.cos(2 * np.pi * f_hz * t), np.sin(2 * np.pi * f_hz * t),
                             np.ones_like(t)])
    coef, *_ = np.linalg.lstsq(basis, dev, rcond=None)
    return float(np.hypot(coef[0], coef[1]))


def spur_dbc(edges, f_out_hz, f_ref_hz, t_from, t_to, min_cycles=50):
    """Reference spur as the specification defines it.

    Output edges in the locked window; deviation from a straight-line fit, as phase; the
    larger of its components at f_ref and 2 f_ref, as 20 log10(beta / 2), with beta the peak
    phase deviation in radians (2 pi f_out times the peak time deviation).
    """
    sel = _window(edges, t_from, t_to, int(min_cycles * f_out_hz / f_ref_hz * 0.95),
                  "spur_dbc")
    if sel[-1] - sel[0] < (min_cycles - 1) / f_ref_hz:
        raise MeasurementError("spur_dbc: window shorter than the required reference cycles")
    amps = [tone_amplitude_s(sel, m * f_ref_hz) for m in (1, 2)]
    beta = 2 * np.pi * f_out_hz * max(amps)
    if beta <= 0:
        raise MeasurementError("spur_dbc: zero deviation (no numeric noise at all)")
    return float(20 * np.log10(beta / 2))


def rms_period_jitter_ps(edges):
    """rms deviation of the periods between successive edges, in ps."""
    edges = _increasing("rms_period_jitter_ps", edges)
    if edges.size < 16:
        raise MeasurementError("rms_period_jitter_ps: fewer than 16 edges")
    return float(np.std(np.diff(edges)) * 1e12)


def integrated_jitter_ps(edges, f_lo_hz, f_hi_hz):
    """rms time jitter integrated from f_lo to f_hi (both sidebands), in ps.

    The edge-time deviation from a straight-line fit is the time-interval error x[k], sampled
    at the mean edge rate f_s. Its one-sided spectrum (periodogram, Hann window, scaled so that
    the sum equals the variance) is summed over f_lo <= f <= f_hi. f_hi must lie below f_s / 2
    and the record must be long enough to resolve f_lo.
    """
    dev, period = time_deviation_s(edges)
    n = dev.size
    fs = 1.0 / period
    if f_hi_hz > fs / 2:
        raise MeasurementError("integrated_jitter_ps: f_hi above the edge Nyquist rate")
    if n * period < 2.0 / f_lo_hz:
        raise MeasurementError("integrated_jitter_ps: record too short for f_lo")
    win = np.hanning(n)
    spec = np.abs(np.fft.rfft(dev * win)) ** 2
    spec /= np.sum(win ** 2) * n / 1.0
    spec[1:] *= 2.0
    if n % 2 == 0:
        spec[-1] /= 2.0
    freqs = np.fft.rfftfreq(n, d=period)
    sel = (freqs >= f_lo_hz) & (freqs <= f_hi_hz)
    return float(np.sqrt(np.sum(spec[sel])) * 1e12)


def duty_pct(times, signs, t_from=None, t_to=None):
    """High share of each full period, in %, averaged over the window.

    times, signs as from edge_times(..., "both"). Edges must alternate rise, fall, rise...;
    two rising or two falling edges in a row (a swapped or lost edge) raise.
    """
    times = np.asarray(times, dtype=float)
    signs = np.asarray(signs)
    _finite("duty_pct", times)
    if t_from is not None:
        keep = (times >= t_from) & (times <= (t_to if t_to is not None else np.inf))
        times, signs = times[keep], signs[keep]
    if times.size < 5:
        raise MeasurementError(f"duty_pct: {times.size} edges, need 5")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("duty_pct: edge times not increasing")
    if np.any(signs[1:] == signs[:-1]):
        k = int(np.nonzero(signs[1:] == signs[:-1])[0][0])
        raise MeasurementError(f"duty_pct: edges {k} and {k + 1} have the same direction")
    if signs[0] < 0:
        times, signs = times[1:], signs[1:]
    nper = (times.size - 1) // 2
    rise = times[0:2 * nper + 1:2]
    fall = times[1:2 * nper:2]
    high = np.sum(fall - rise[:-1])
    return float(100.0 * high / (rise[-1] - rise[0]))


def window_integral(t, v, t_from, t_to):
    """Trapezoidal integral of v from t_from to t_to, the ends interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 3:
        raise MeasurementError("window_integral: waveform too short or mismatched")
    _finite("window_integral", t, v)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasurementError(f"window_integral: window {t_from:.4g}...{t_to:.4g} s outside "
                               f"the waveform's {t[0]:.4g}...{t[-1]:.4g} s")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    vv = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    return float(np.trapezoid(vv, tt))


def mean_duty_pct(t, v, supply, t_from, t_to):
    """Mean of v over the mean of the supply from t_from to t_to, in %: the duty that an RC
    filter reads from a clock whose high level is the supply."""
    return 100.0 * window_integral(t, v, t_from, t_to) / window_integral(t, supply, t_from, t_to)


def rise_time_s(t, v, vdd_v, t_from, floor_v=0.0):
    """Mean 20...80% rise time, between floor_v and vdd_v, of the rising edges after t_from."""
    low = edge_times(t, v, floor_v + 0.2 * (vdd_v - floor_v), "rise")
    high = edge_times(t, v, floor_v + 0.8 * (vdd_v - floor_v), "rise")
    low = low[low > t_from]
    pairs = [h - lo for lo in low for h in high[np.searchsorted(high, lo):][:1]]
    if len(pairs) < 3:
        raise MeasurementError(f"rise_time_s: {len(pairs)} rising edges after {t_from:.4g} s, need 3")
    return float(np.mean(pairs))


def swing_rise_time_s(t, v, t_from):
    """Mean 20...80% rise time of the rising edges after t_from, on the node's own swing after
    t_from (an inner node that does not reach the rails)."""
    after = np.asarray(v)[np.asarray(t) > t_from]
    if after.size == 0 or np.ptp(after) <= 0:
        raise MeasurementError(f"swing_rise_time_s: no swing after {t_from:.4g} s")
    return rise_time_s(t, v, float(np.max(after)), t_from, float(np.min(after)))
