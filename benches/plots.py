#!/usr/bin/env python3
"""Small PNG plots for the docs, from the files a bench left in its run folder.

    plots.py lock RUN_DIR OUT.png     phase error, vint and vprop of the whole transistor loop (lock bench)
    plots.py tuning RUN_DIR OUT.png   ring tuning curves (tuning bench) and the band table
    plots.py noise RUN_DIR OUT.png    output phase noise by source at 800 MHz (model bench)

RUN_DIR is the bench's run folder under build/signoff/ (signoff sim names it in its last line).
The plot's title names the run folder, so each figure says which run made it.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vielo import measure  # noqa: E402


def lock_plot(run, out):
    ref_err = np.loadtxt(run / "phase_error.txt")
    data = measure.read_raw(run / "lock.raw")
    t = data["time"]
    step = max(1, t.size // 20000)
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    ax[0].plot(ref_err[:, 0] * 1e6, ref_err[:, 1] * 1e12, ".-", ms=2, lw=0.8)
    ax[0].set_ylabel("fb - ref (ps)")
    ax[0].axhline(0, color="k", lw=0.5)
    ax[1].plot(t[::step] * 1e6, data["v(xc.vint)"][::step], lw=0.8)
    ax[1].set_ylabel("vint (V)")
    ax[2].plot(t[::step] * 1e6, data["v(xc.vprop)"][::step], lw=0.5, label="vprop")
    ax[2].plot(t[::step] * 1e6, data["v(xc.vmid)"][::step], lw=0.8, label="vmid")
    ax[2].set_ylabel("V")
    ax[2].legend(loc="upper right", fontsize=7)
    ax[2].set_xlabel("time (us)")
    fig.suptitle(f"Lock from a 2 ns phase step, N = 16, 800 MHz\nrun: {rel(run)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def tuning_plot(run, out):
    rows = np.loadtxt(run / "tuning.txt")
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for b in np.unique(rows[:, 0]):
        sel = rows[:, 0] == b
        ax.plot(rows[sel, 1], rows[sel, 2] / 1e9, ".-", lw=0.8, label=f"band {int(b)}")
    ax.axhspan(0.5, 1.0, color="0.9", zorder=0)
    ax.set_xlabel("vint (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.legend(fontsize=6, ncol=3)
    ax.set_title(f"Ring tuning curves (vprop = vmid)\nrun: {rel(run)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def noise_plot(run, out):
    rows = np.loadtxt(run / "phase_noise.txt")
    sources = ("ring stages", "ring control", "pumps", "bias", "divider and PFD")
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for k, label in enumerate(sources):
        ax.semilogx(rows[:, 0], 10 * np.log10(rows[:, k + 1] / 2), lw=0.9, label=label)
    ax.semilogx(rows[:, 0], 10 * np.log10(rows[:, 1:].sum(axis=1) / 2), "k", lw=1.4,
                label="total")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"Output phase noise at 800 MHz by source (estimate, noiseless reference)\n"
                 f"run: {rel(run)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def rel(run):
    """The run folder as the project names it (from build/ on), wherever the clone lies."""
    parts = run.resolve().parts
    return "/".join(parts[parts.index("build"):]) if "build" in parts else str(run)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("lock", "tuning", "noise"):
        raise SystemExit(__doc__)
    run, out = Path(sys.argv[2]), Path(sys.argv[3])
    {"lock": lock_plot, "tuning": tuning_plot, "noise": noise_plot}[sys.argv[1]](run, out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
