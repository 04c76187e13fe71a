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

RESULTS_TABLE

## Commands

    make sim     # the whole transistor loop at tt, 800 MHz: lock figures and docs/plots/lock_transient.png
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
