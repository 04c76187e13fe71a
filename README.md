# VIELO

VIELO is a dual-path integer-N ring PLL in SKY130 (1.8 V devices). It takes a 50 MHz reference,
divides by N = 10…20 and makes the 0.5…1.0 GHz CK/DQS write clock of a DDR PHY, driving 0.5 pF.
The integral path is a charge pump onto a MIM capacitor, and a separate proportional pump drives
R_P to a buffered mid-supply on a second starving input of the ring. The ring has three
current-starved stages and 32 capacitor bands. A constant-gm bias, a TSPC divider, a duty
detector and a code-trimmed output buffer complete the analog part. Its own logic runs the
start-up sequence, band search by frequency count, lock and loss-of-lock detection, duty trim
and a register block with the pump-code table.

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
              +-------------+   fb, dd, vhi, vlo --> +---------------------------------------+
                                                     | LOGIC (rtl/, clk = ref)               |
           register bus <--------------------------> | sequencer, band search, lock/LOL,     |
                                                     | duty trim, registers, pump-code table |
                                                     +---------------------------------------+
```

## Results

The figures below come from `.ci/run` of commit `1d31b87` in a clean clone with an empty HOME,
run on 2026-12-20 (`signoff run signoff/vielo.toml`, runs in `build/signoff/vielo/spec/`).
The run's verdict line had not been printed when this commit was made (its pump fault and the ring configuration were still running), so it is not quoted here; the figures are read from the bench logs of that run. Later commits changed no circuit: they moved the PFD's reset pulse into a short bench
of its own, shared two helper functions and rewrote the documents. Every figure is from the
schematic with wire-load estimates, since nothing is drawn yet. Rows in **bold** are unmet and
stand in `signoff/pending`.

| row (limit) | figure | where | state |
|---|---|---|---|
| lock_freq_typical (≤ 100 ppm) | 1.57 ppm | tt, run 1 | met |
| lock_phase_typical (≤ 20 ps) | 0.59 ps | tt, run 1 | met |
| lock_freq (≤ 100 ppm) | tt 1.57, ss 1.16, sf 2.00, fs 1.16 ppm | run 1 | **void at ff** |
| lock_phase (≤ 20 ps) | tt 0.59, ss 0.44, sf 0.75, fs 0.43 ps | run 1 | **void at ff** |
| step_agreement (≤ 20%) | tt 1.2, ss 4.2, sf 1.3, fs 2.3% | run 1 against the model | **void at ff** |
| lock_count (0) | 0 at tt, ss, sf and fs | run 2 | **void at ff** |
| lock_correction (1) | tt 0, ss 0, sf 1, fs 0 | run 2 | **unmet at tt, ss, fs**, void at ff |
| spur (≤ −32 dBc) | tt −45.3, ss −34.9, sf −51.0, fs −45.3 dBc | run 3 | **void at ff** |
| range_low (≤ 0.5 GHz) | 0.473 GHz worst (ff, 125 °C, 1.89 V) | 20 points | met at 20 of 20 points |
| range_high (≥ 1.0 GHz) | 1.114 GHz worst (ss, −40 °C, 1.71 V) | 20 points | met at 20 of 20 points |
| band_overlap (≥ 10%) | 59.1% least (ff, −40 °C, 1.71 V) | 20 points | met at 20 of 20 points |
| power (≤ 18 mW, 1.0 GHz) | 8.16 mW | tt | met |
| logic_bench, logic_reset (0) | 0 failures in 9 cases, 0 unknown outputs | Icarus, cocotb | met |
| bandwidth_min/max (1.5 … 5 MHz), lock_time (≤ 20 µs), supply_jitter (≤ 100 ps) | 2.36 … 2.48 MHz, 10.6 µs, 84.5 ps | tt only, `make model` outside CI ¹ | **not in CI** |
| jitter (≤ 14 ps) | 30.2 ps (an estimate) | tt only, `make model` ¹ | **unmet** |
| duty (48 … 52%) | 49.56 … 50.62% | `make duty` outside CI ² | **not in CI** |
| flow rows, total power | | | **not built** |
| own: kvdd (≤ 150 MHz/V) | tt 348, ss 413, ff 276, sf 606, fs 269 | kvdd bench | **unmet** |
| own: band_step (≤ 9%) | 16.35% at ff, −40 °C, 1.71 V; over 9% at 10 of 20 points | ring bench | **unmet** |
| own: pump_zero_cross (±10 ps) | tt 3.2 / 11.0 / 19.9 ps at vint 0.40 / 0.85 / 1.30 V; worst +61.1 ps (ss, 1.30 V) | pump bench | **unmet** |
| own: pump_gain, pump_reset_pulse | slope ≥ 0.0169 fC/ps; reset pulse 172 … 285 ps | pump, pfd benches | met |
| own: divider_count (0) | 0 at every corner (test clock 1.53 … 2.26 GHz) | divider bench | met |
| own: ring_duty_min/max (46 … 54%) | 49.3 … 53.3% | ring bench | met |

¹ Run `build/signoff/model_tt` of this session, on the working tree before commit `1d31b87`
(its ring table then loaded the whole divider). The bench costs about 2200 CPU-s a corner.

² Runs of this session on the working tree before commit `1d31b87`, folders
`build/signoff/duty_*`: tt, ss and ff with 10 mismatch samples at all four conditions, sf and fs
in part (`signoff/pending` says which).

Run 1 is the settling run (transistor PFD, pumps and bias, the ring and divider as a fitted phase
integrator) at the charge-accurate options, with its numerical floor `floor1_ps` of 1.2 … 4.9 ps.
Runs 2 and 3 are ten cycles of the whole transistor loop from run 1's end state, at ngspice's
default tolerances, because the charge-accurate ones cost about 15 CPU-s a simulated ns. At ff
the warm-up of the transistor ring for runs 2 and 3 ran at 892 MHz instead of 800, so the bench
stopped and signoff voids all its figures there. The phase-noise estimate by source at tt comes from the run
`model_tt` named above, and the ring's tuning curves from the tuning bench of an earlier commit
(`feab861`; the ring's devices have not changed since).

![phase noise by source at tt](doc/plots/phase_noise.png) ![ring tuning curves at tt](doc/plots/ring_tuning.png)

## Commands

    make sim     # the whole transistor loop at tt, 800 MHz, from the 2 ns phase step (about 14 CPU-hours)
    make test    # the measurement, model and closure tests (pytest)

`make model`, `make duty` and `make pump-mismatch` run the benches that stay outside CI for
its time budget, `make crossings` the block benches at the crossings of the specification's
ranges (doc/crossings.md), `make behavioural` the reference loop of behavioural blocks, and
`make plots` the ring's tuning curves. CI is `.ci/run`. It installs what it uses, runs
`make test`, then `signoff run` on `signoff/vielo.toml` and `signoff/ring.toml`, and prints the
CPU time of each bench, `signoff/pending` and the time of each stage.

## Sign-off

The project needs the tool `signoff`, the machine's tested sign-off command (`signoff help`).
`signoff run signoff/vielo.toml` judges every row of the specification, and
`signoff run signoff/ring.toml` the ring alone. Only a last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every miss stands in `signoff/pending` with its reason. The limits
are in the locked `signoff/vielo.limits.toml` and `signoff/ring.limits.toml`, unchanged copies
of the specification's lock. cocotb 2.1.0 is installed from PyPI by `.ci/run`, and Icarus
Verilog runs the logic.

## Layout of the repository

`circuits/` holds the blocks, one `.subckt` a file, and `vielo_core.sp`, which joins them.
`circuits/behavioural/` holds the reference loop's ideal blocks and the settling run's fitted
phase integrator (`ringdiv.sp`). `benches/` has one script a bench, and `vielo/` the shared
code: deck writing and runs (`spice.py`), ring sweeps (`ringsweep.py`), fits (`fit.py`), the
edge-by-edge loop model (`model.py`), its noise estimate (`noise.py`), the pump-code table
(`pump_table.py`), the logic's closure around the model (`closure.py`) and the measurements
(`measure.py`). `rtl/` holds the logic, `tests/` the pytest and cocotb tests with their inputs
in `tests/cases/` and the planted faults in `tests/faults/`, and `doc/` the review table
(`design_review.rst`), the design failures, the crossings and the plots.
