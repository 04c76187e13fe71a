# VIELO

VIELO is a dual-path integer-N ring PLL in SKY130 (1.8 V devices). It takes a 50 MHz reference,
divides by N = 10…20 and makes the 0.5…1.0 GHz CK/DQS write clock of a DDR PHY, driving 0.5 pF.
The integral path is a charge pump onto a MIM capacitor, and a separate proportional pump drives
R_P to a buffered mid-supply on a second control input of the ring. The ring is current-fed:
three inverters of low-threshold NMOS and PMOS run between ground and their own supply node,
which three cascoded PMOS feeds supply from vdd (a fixed leg with its gate filtered at 15 kHz,
and an integral and a proportional leg, each a degenerated V-to-I pair against the ring's own
filtered mid-supply). Its frequency follows the feed current, so the supply reaches it only
through the feeds' output impedance, and 32 binary MIM bands on the three nodes set its range.
An AC-coupled, self-biased inverter restores the low swing to full CMOS levels. A constant-gm
bias, a TSPC divider, a duty detector and a code-trimmed output buffer complete the analog part.

The ring uses low-threshold PMOS because a standard PMOS, with |V_th| near 1.1 V at ss and
−40 °C, would need about 1.45 V on the ring's supply node for 1 GHz. Under a 1.71 V supply that
leaves no room for a cascoded feed, and without the cascode the feed current, and with it the
frequency, would follow the supply. Its own logic runs the
start-up sequence, band search by frequency count, lock and loss-of-lock detection, duty trim
and a register block with the pump-code table.

```
                 pre                          vint (C_I, MIM), vhi/vlo window flags
 ref 50 MHz ->+-----+ up,upb  +--------+------------------+
       fb --->| PFD |-------->| CP_INT |                  v
          ^   +-----+-------->| CP_PROP|--vprop---->+-----------+ ck_ring  +--------+ ck (0.5 pF)
          |          dn,dnb   +--------+            | RING      |--------->| OUTBUF |---------+--> PHY
          |        +------+ ibias_*, vmid           | 3 current-|   |      +--------+         |
          |        | BIAS |-------------------------->| fed stages|   |        ^ dcc[5:0]      |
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

The figures below come from `.ci/run` of commit `1d3dfca` in a clean clone with an empty HOME,
run on 2026-12-21 (`signoff run signoff/vielo.toml`, runs in `build/signoff/vielo/spec/`). It
took 4829 s and 539 core-minutes. Its verdict lines were
`SIGNOFF OPEN vielo (not signed off): 3 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt`
and `SIGNOFF OPEN ring (not signed off): 1 passed; open: spec; ...`, with the four planted
faults caught (`PASS faults 4 of 4`) and the total-power goal met. The commits after it change
documents only. Every figure is from the schematic with wire-load estimates: the ring is drawn
(`layout/ring.tcl`), but its extraction is not yet in the loop. Rows in **bold** are unmet and
stand in `signoff/pending`.

| row (limit) | figure | where | state |
|---|---|---|---|
| lock_freq_typical (≤ 100 ppm) | 0.96 ppm | tt, run 1 | met |
| lock_phase_typical (≤ 20 ps) | 0.36 ps | tt, run 1 | met |
| lock_freq (≤ 100 ppm) | tt 0.96, ss 1.10, ff 0.64, sf 2.10, fs 1.07 ppm | run 1 | met |
| lock_phase (≤ 20 ps) | tt 0.36, ss 0.41, ff 0.23, sf 0.78, fs 0.40 ps | run 1 | met |
| step_agreement (≤ 20%) | tt 1.2, ss 3.8, ff 1.6, sf 1.3, fs 2.2% | run 1 against the model | met |
| lock_count (0) | 0 at every corner | run 2 | met |
| lock_correction (1) | 1 at every corner; model within 19.0 … 26.8 ps of run 2, tenth error −23.5 … −64.6 ps | run 2 | met |
| spur (≤ −32 dBc) | tt −51.3, ss −50.7, ff −50.5, sf −47.7, fs −51.6 dBc | run 3 | met |
| range_low (≤ 0.5 GHz) | 0.472 GHz worst (ff, 125 °C, 1.89 V) | 20 points | met |
| range_high (≥ 1.0 GHz) | 1.114 GHz worst (ss, −40 °C, 1.71 V) | 20 points | met |
| band_overlap (≥ 10%) | 59.5% least (sf, 125 °C, 1.71 V) | 20 points | met |
| bandwidth_min, bandwidth_max (1.5 … 5 MHz) | 1.90 MHz least (sf), 3.22 MHz greatest (ff) | model, N = 10 … 20 | met |
| lock_time (≤ 20 µs) | 11.3 µs worst (ss) | model with the logic in cocotb | met |
| supply_jitter (≤ 100 ps) | tt 81.2, ss 96.1, ff 62.4, fs 63.2 ps; **138.9 ps at sf** | model | **unmet at sf** |
| jitter (≤ 14 ps) | 28.4 … 36.1 ps (an estimate; noiseless reference) | model | **unmet** |
| duty (48 … 52%) | 49.53 … 50.47% in all 200 runs | duty bench, 10 samples at every corner | met |
| power (≤ 18 mW, 1.0 GHz) | 8.17 mW | tt | met |
| logic_bench, logic_reset (0) | 0 failures in 16 cases (9 of the logic, 7 of the bring-up library), 0 unknown outputs | Icarus, cocotb | met |
| flow_setup, flow_hold (≥ 0 ns) | setup 0.836 ns, hold 0.111 ns (worst of the slow and fast corners, 5% derate) | flow bench | met |
| flow_drc, flow_lvs (0) | 0 DRC errors (Magic), 0 LVS mismatches (Magic, Netgen) | flow bench | met |
| logic_power, total power (≤ 18 mW) | 2.82 mW, 10.99 mW in all | flow bench, goal | met (logic over the plan's 1 mW) |
| own: kvdd (≤ 150 MHz/V) | tt 343, ss 408, ff 265, sf 592, fs 268 MHz/V | kvdd bench | **unmet** |
| own: band_step (≤ 9%) | 11.83% at ss, −40 °C, 1.71 V; over 9% at 8 of 20 points | ring bench | **unmet** |
| own: pump_zero_cross (±10 ps) | tt 3.4 / 11.0 / 19.7 ps at vint 0.40 / 0.85 / 1.30 V; worst +60.8 ps (ss, 1.30 V) | pump bench | **unmet** |
| own: pump_gain, pump_reset_pulse | slope ≥ 0.0169 fC/ps; reset pulse 172 … 285 ps | pump, pfd benches | met |
| own: divider_count (0) | 0 at every corner (test clock 1.53 … 2.26 GHz) | divider bench | met |
| own: ring_duty_min/max (46 … 54%) | 49.3 … 53.2% | ring bench | met |
| own: duty_avg_vs_cross (±0.2%) | −0.166 … +0.089% | duty bench | met |
| own: vprop_at_lock (±50 mV) | −0.72 … −0.03 mV | run 1 | met |
| own: pre_pulse (≤ 20 ps) | 0 ps at every corner | pfd bench | met |

Run 1 is the settling run (transistor PFD, pumps and bias, the ring and divider as a fitted phase
integrator), with Gear integration at reltol 1e-4 and chgtol 1e-16, and its numerical floor
`floor1_ps` of 0.8 … 7.2 ps. Runs 2 and 3 are ten cycles of the whole transistor loop, started
from snapshots of the running ring, PFD and pumps at run 1's end state, at ngspice's default
tolerances, because the charge-accurate ones cost about 15 CPU-s a simulated ns. The model for
the correction check starts from the same state with the ring at the frequency that its warm-up
measured (0.25 … 0.56 per mille off the fit). The jitter and the phase noise by source are
estimates from .noise and the ring's impulse sensitivity; the plot below comes from the model
run `model_tt` of an earlier commit (`1d31b87` working tree), whose tt figures differ from the
CI run's by under 1%. The ring's tuning curves come from the tuning bench of commit `feab861`
(the ring's devices have not changed since, but that run kept device bypass).

![phase noise by source at tt](doc/plots/phase_noise.png) ![ring tuning curves at tt](doc/plots/ring_tuning.png)

## Commands

    make sim     # the whole transistor loop at tt, 800 MHz, from the 2 ns phase step (about 14 CPU-hours)
    make test    # the measurement, model and closure tests (pytest)

`make layout` builds the drawn ring's GDS from `layout/ring.tcl` (Magic) and its picture,
`make bringup` the C++ bring-up library (`bringup/`), which the logic bench builds and drives
through its register hooks. `make model` and `make duty` run the model and duty benches at
every corner on their own,
`make pump-mismatch` the pump's mismatch samples at tt, `make crossings` the block benches at the crossings of the specification's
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
(`measure.py`). `rtl/` holds the logic, `bringup/` its C++ bring-up library, `layout/` the
ring's Magic script, `tests/` the pytest and cocotb tests with their inputs in `tests/cases/`
and the planted faults in `tests/faults/`, and `doc/` the datasheet (`datasheet.md`, whose
table `doc/datasheet_table.py` writes from a sign-off run), the review table
(`design_review.rst`), the design failures, the crossings and the plots.
