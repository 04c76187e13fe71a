"""Cold-start lock time of the logic around the loop model"""

import json
import os

import cocotb

from loop_harness import (BAND, COUNT, CTRL, CTRL_ENABLE, ERROR, NDIV, STATE, Loop,
                          LogicCaseError, params_from_env)
from vielo.closure import ClosureError, lock_time_s
from vielo.model import start_profile_of

RUN_S = 40e-6
STATE_NAMES = dict(enumerate(("off", "bias", "search", "lock wait", "trim", "ready", "error")))


@cocotb.test()
async def lock_time(dut):
    """From power-up and enable, 40 us at each N: the later of the last rise of lock and the
    phase error entering +-100 ps for good; the ring follows its start-up profile where one
    is named."""
    params = params_from_env()
    ndivs = [int(n) for n in os.environ["VIELO_NDIVS"].split(",")]
    profile = None
    if os.environ.get("VIELO_START_PROFILE"):
        path, _, point = os.environ["VIELO_START_PROFILE"].rpartition(":")
        profile = start_profile_of(path, point)
        dut._log.info(f"ring start-up from {path} at {point}: {profile[1][0] * 100:+.1f}% "
                      f"{profile[0][0] * 1e6:.2f} us after en")
    results = {}
    failures = []
    for ndiv in ndivs:
        loop = Loop(dut, params, start_profile=profile)
        await loop.power_up()
        await loop.write(NDIV, ndiv)
        await loop.write(CTRL, CTRL_ENABLE)
        await loop.until(lambda r: r.en, 4, "enable")
        start = len(loop.records) - 1
        await loop.cycles(round(RUN_S / params.t_ref_s()))
        run = loop.records[start:]

        try:
            t_us = lock_time_s([r.lock for r in run], [r.phase_error_s for r in run],
                               params.t_ref_s()) * 1e6
        except ClosureError as exc:
            failures.append(ndiv)
            results[ndiv] = None
            status = {name: await loop.read(addr) for name, addr in
                      (("STATE", STATE), ("ERROR", ERROR), ("BAND", BAND), ("COUNT", COUNT))}
            status["STATE"] = STATE_NAMES.get(status["STATE"], status["STATE"])
            dut._log.info(f"N = {ndiv}: {exc} ({RUN_S * 1e6:.0f} us run); at its end "
                          + ", ".join(f"{name} {value}" for name, value in status.items()))
            continue
        results[ndiv] = t_us
        steps = ", ".join(f"{run[k].band} at {k * params.t_ref_s() * 1e6:.2f}"
                          for k in range(1, len(run)) if run[k].band != run[k - 1].band)
        dut._log.info(f"N = {ndiv}: band steps (us after en): {steps or 'none'}")
        count = await loop.read(COUNT)
        dut._log.info(f"N = {ndiv}: band {run[-1].band} (count {count}), pump codes "
                      f"{run[-1].icp_i},{run[-1].icp_p}: lock time {t_us:.2f} us")

    with open(os.environ["VIELO_RESULTS"], "w") as handle:
        json.dump({str(n): t for n, t in results.items()}, handle, indent=1)
    if failures:
        raise LogicCaseError(f"no lock at N = {failures}")
