#!/usr/bin/env python3
"""Ring supply sensitivity at 10 MHz"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402
from vielo.spice import F_REF_HZ, BenchError, log, print_cpu, workdir  # noqa: E402
from vielo.ringsweep import SHORT_START_S, kvdd_fit, preset_band, vint_for_frequency  # noqa: E402

F_TARGET_HZ = 16 * F_REF_HZ
# Each band count settles for 4 ns and counts 8 ns. It keeps the 12 ps step: at fs two bands
# lie 18 and 21 MHz either side of the target, and 25 ps reads 0.25% low, enough to swap them.
BAND_COUNT = (SHORT_START_S, 12e-9, 4e-9, 12e-12)


def main():
    folder = workdir()

    # band and vint at 800 MHz, as band search and lock leave them
    band, f_band = preset_band(folder, [], F_TARGET_HZ, BAND_COUNT)
    log(f"band {band}: {f_band / 1e6:.1f} MHz at vmid")
    vint_v = vint_for_frequency(folder, [], band, F_TARGET_HZ, "lock")
    log(f"vint for {F_TARGET_HZ / 1e6:.0f} MHz: {vint_v:.4f} V")

    # whole supply moved, both pumps attached and idle
    pumps = kvdd_fit(folder, [], band, vint_v, "kvdd_pumps")
    log(f"pumps attached: {pumps['f_hz'] / 1e6:.1f} MHz, {pumps['kvdd_hz_per_v'] / 1e6:+.1f} MHz/V, "
        f"phase {pumps['phase_deg']:.0f} deg, vint moved {pumps['vint_drift_v'] * 1e3:.2f} mV")

    # the stages alone: feed gates held at their mean Vsg
    held = kvdd_fit(folder, [], band, vint_v, "kvdd_held", held_gates=pumps["vsg_v"])
    log(f"gates held: {held['f_hz'] / 1e6:.1f} MHz, {held['kvdd_hz_per_v'] / 1e6:+.1f} MHz/V")

    # a false operating point shows as a ring far from the frequency found for this vint
    if abs(pumps["f_hz"] / F_TARGET_HZ - 1) > 0.02:
        raise BenchError(f"ring at {pumps['f_hz'] / 1e6:.1f} MHz with the pumps attached, "
                         f"not {F_TARGET_HZ / 1e6:.0f} MHz")

    scale_pumps = F_TARGET_HZ / pumps["f_hz"]
    scale_held = F_TARGET_HZ / held["f_hz"]
    print(f"kvdd_pumps_mhz_per_v = {pumps['magnitude_hz_per_v'] * scale_pumps / 1e6:.2f}")
    print(f"kvdd_signed_mhz_per_v = {pumps['kvdd_hz_per_v'] * scale_pumps / 1e6:.2f}")
    print(f"kvdd_phase_deg = {pumps['phase_deg']:.1f}")
    print(f"kvdd_stages_mhz_per_v = {held['kvdd_hz_per_v'] * scale_held / 1e6:.2f}")
    print(f"kvdd_band = {band}")
    print(f"kvdd_vint_v = {vint_v:.4f}")
    print(f"kvdd_f_mhz = {pumps['f_hz'] / 1e6:.2f}")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError) as exc:
        print(f"kvdd: {exc}", file=sys.stderr)
        sys.exit(1)
