# VIELO

VIELO is a dual-path integer-N ring PLL in SKY130 (1.8 V devices): a 50 MHz reference, divide
ratios N = 10…20, and a 0.5…1.0 GHz CK/DQS write clock for a DDR PHY, driving 0.5 pF. It has an
integral path (charge pump onto a MIM capacitor) and a separate proportional path (charge pump
into R_P to a buffered mid-supply, on a second starving input of the ring), a three-stage
current-starved ring with 32 capacitor bands, a constant-gm bias, a TSPC divider, and a duty
detector and code-trimmed output buffer. Band calibration, lock detection and duty trim are run
by its own logic (a later part). This is the first cut: every analog block at transistor level,
joined into one loop that locks at the typical corner.

```
                 pre                          vint (C_I, MIM), vhi/vlo window flags
 ref 50 MHz ->+-----+ up,upb  +--------+------------------+
       fb --->| PFD |-------->| CP_INT |                  v
          ^   +-----+-------->| CP_PROP|--vprop---->+-----------+ ck_ring  +--------+ ck (0.5 pF)
          |          dn,dnb   +--------+            | RING      |--------->| OUTBUF |---------+--> PHY
          |        +------+ ibias_*, vmid           | 3 starved |   |      +--------+         |
          |        | BIAS |-------------------------->| stages,   |   |        ^ dcc[5:0]      |
          |        +------+                          | band[4:0] |   |   +----------+         |
          |                                          +-----------+   |   | DUTY_DET |<--------+
          |   +-------------+  ndiv[4:0]                             |   +----------+
          +---| DIVIDER     |<-----------------------------------------+        | dd
              | TSPC /10…20 |                                                    v
              +-------------+          (logic: sequencer, band search, lock, duty trim; later part)
```

## Results

Figures of the CI run of commit `feab861` (`bash .ci/run` on a clean clone with an empty HOME,
2026-12-20, 4889 s in all; `signoff run signoff/vielo.toml`, runs in `build/signoff/vielo/spec/`).
Schematic with wire-load estimates; no layout yet. **Unmet** rows stand in `signoff/pending`.

| row (limit) | figure | where | state |
|---|---|---|---|
| lock_freq_typical (≤ 100 ppm) | 37.6 ppm | tt | met |
| lock_phase_typical (≤ 20 ps pp) | 12.3 ps | tt | met |
| lock_freq (≤ 100 ppm) | 1.8 … 37.6 ppm (tt 37.6, ss 1.8, ff 20.0, fs 9.9, sf 29.2¹) | all five | met |
| lock_phase (≤ 20 ps pp) | tt 12.3, ss 12.6, ff 17.4, fs 18.3, **sf 34.3¹** ps | all five | **unmet at sf** |
| spur (≤ −32 dBc) | −50.6¹ (sf) … −67.6 (ff) dBc | all five | met |
| range_low (≤ 0.5 GHz) | 0.473 GHz worst | ff, 125 °C, 1.89 V | met at 20 of 20 points |
| range_high (≥ 1.0 GHz) | 1.110 GHz worst | ss, −40 °C, 1.71 V | met at 20 of 20 points |
| band_overlap (≥ 10%) | 53.3% least | ss, −40 °C, 1.89 V | met at 20 of 20 points |
| power (≤ 18 mW, 1.0 GHz, tt) | 6.41 mW | tt | met |
| step_agreement, bandwidth_min/max, jitter, supply_jitter, lock_time | — | — | not built: the model and logic part |
| duty (48 … 52%) | — | — | not built: the duty bench comes with the logic's trim |
| logic_bench, flow_* , total power goal | — | — | not built: logic and flow parts |
| own: ring_duty_min/max (46 … 54%) | 49.4 … 53.3% | 20 points | met |
| own: vprop_at_lock (±50 mV, DR-4) | −1.1 … +0.8¹ mV | all five | met |
| own: band_step (≤ 9%, DR-8) | **14.5%** | ss, −40 °C, 1.71 V | **unmet** (9% or less at 11 of 20 points) |
| own: kvdd (≤ 150 MHz/V at 10 MHz, R2-1) | **255 … 606 MHz/V** (tt 350) | all five | **unmet** |

¹ sf: the loop bench of that run stopped on its settling figure (the phase had not settled
within 20 ps) before printing; these sf figures were measured from that run's waveform
(`build/signoff/vielo/spec/loop/sf/loop.raw`) with `vielo/measure.py`, and the bench now prints
them in that case.

Other figures of that run: settling of the 2 ns step to within 20 ps, tt 2.52 µs (ss 2.58, ff
1.68, fs 2.22; sf did not settle); vint at lock 0.88 V at tt (0.82 at sf … 1.04 V at fs); preset
bands 4 … 13; one whole-loop run takes 3028 … 3560 s of ngspice (`loop_run_s`), over the
plan's 40 min; the code spread of band 12 over the 20 ring points is 2.61 (`benches/ring_spread.py`).
Reference loop of behavioural blocks at tt (`make behavioural`): 28.1 ppm, 11.5 ps, −40.5 dBc
(`build/signoff/vielo.sim.behavioural/spec/behavioural/tt`).

![lock transient at tt](doc/plots/lock_transient.png) ![ring tuning curves at tt](doc/plots/ring_tuning.png)

## Commands

    make sim     # the whole transistor loop at tt, 800 MHz: lock figures and doc/plots/lock_transient.png
    make test    # the measurement code's tests (pytest)

`make behavioural` runs the reference loop of behavioural blocks (`circuits/behavioural/`), and
`make plots` the ring's tuning curves. CI is `.ci/run`: it installs what it uses, runs
`make test`, then `signoff run signoff/vielo.toml`, and prints `signoff/pending` and the time of
each stage.

## Sign-off

The project needs the tool `signoff` (the machine's tested sign-off command; its manual is
`signoff help`). `signoff run signoff/vielo.toml` judges every row of the specification; only a
last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands in
`signoff/pending` with its reason, which is where this first cut is. The specification's limits
are in the locked `signoff/vielo.limits.toml`, an unchanged copy of the specification's lock.

## Layout of the repository

`circuits/` blocks, one `.subckt` a file, and `vielo_core.sp`, which joins them ·
`circuits/behavioural/` the reference loop's ideal blocks · `benches/` the characterisation
bench (`characterise.py`: loop, power, ring, tuning) and plots · `vielo/` measurement code ·
`tests/` pytest, with inputs in `tests/cases/` (written here, with their generator) ·
`signoff/` configuration and `pending` · `docs/` review table, design failures, plots.
