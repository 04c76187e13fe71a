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

The rows of the loop (run 1, 2 and 3), the ring, model, kvdd and power benches below come from
`.ci/run` of commit `f47cdf0` (2026-12-24, clean clone beside the specification's folder, empty
HOME, 8 cores); its verdict lines were `SIGNOFF FAIL vielo (not signed off): 3 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt` (lock_freq and lock_phase at ff and ctrl_pole at ss failed, not yet listed in `signoff/pending` at that commit; they are now) and `SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals`, in 5179 s and 554 core-minutes in vielo on a machine about 1.9 times slower than that of 2026-12-23. The other rows, and the rest of this paragraph, come from `.ci/run`
of commit `4d46f78` in a clean clone beside the
specification's folder with an empty HOME, run on 2026-12-23 on 8 cores (`signoff run
signoff/vielo.toml -j 16` and `signoff run signoff/ring.toml -j 2`, runs in `build/signoff/`).
It took 1932 s, and 211 core-minutes in vielo (loop 64, duty 54, model 28, ring 28, pump 16)
and 6 in the ring's configuration. Its verdict lines were `SIGNOFF OPEN vielo (not signed off):
3 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt` and `SIGNOFF
PASS ring: 6 passed; not applicable: lef, rebuilt, goals`. The ring is drawn (`layout/ring.tcl`), and every bench that contains it
simulates its extraction, with the parallel fingers and band units merged (`make extracted`).
Every other block is simulated from its schematic, with junction areas on every transistor. The
ring's own configuration signs off its DRC, LVS, extraction and `ring_span` at all 20 points
(least 3.47 at ff, 125 °C, 1.89 V). The range rows take each band's ends with vint at the
integral pump's flag thresholds, which the ring bench measures at each of its 20 points. Rows in
**bold** are unmet and stand in `signoff/pending`.

| row (limit) | figure | where | state |
|---|---|---|---|
| lock_freq_typical (≤ 100 ppm) | 2.97 ppm | tt, run 1 | met |
| lock_phase_typical (≤ 20 ps) | 1.11 ps | tt, run 1 | met |
| lock_freq (≤ 100 ppm) | tt 2.97, ss 2.92, **ff 112.2**, sf 3.67, fs 2.77 ppm; at ff run 1 stopped unsettled after 32 cycles | run 1 | **unmet** |
| lock_phase (≤ 20 ps) | tt 1.11, ss 1.10, **ff 28.96**, sf 1.39, fs 1.03 ps; ff as above | run 1 | **unmet** |
| step_agreement (≤ 20%) | tt 1.73, ss 1.15, ff 1.80, sf 1.75, fs 2.51% | run 1 against the model | met |
| lock_count (0) | 0 at every corner | run 2 | met |
| lock_correction (1) | 1 at every corner | run 2 against the fit alone | met |
| spur (≤ −32 dBc) | tt −51.3, ss −51.0, ff −57.5, sf −56.3, fs −52.3 dBc | run 3 | met |
| range_low (≤ 0.5 GHz) | 0.4867 GHz worst (ff, 125 °C, 1.89 V), vint at vlo | 20 points | met |
| range_high (≥ 1.0 GHz) | 1.0575 GHz worst (ss, −40 °C, 1.71 V), vint at vhi | 20 points | met |
| band_overlap (≥ 10%) | 77.5% least (ss, −40 °C, 1.89 V), between the flags | 20 points | met |
| bandwidth_min, bandwidth_max (1.5 … 5 MHz) | 2.08 MHz least (sf), 2.92 MHz greatest (ss) | model, N = 10 … 20 | met |
| lock_time (≤ 20 µs) | 12.60 µs worst (sf) | model with the logic in cocotb, the ring's start-up included | met |
| supply_jitter (≤ 100 ps) | tt 15.3, ss 21.9, ff 14.0, sf 21.7, fs 12.7 ps | model | met |
| jitter (≤ 14 ps) | tt 7.32, ss 9.57, ff 7.26, sf 8.99, fs 7.76 ps (an estimate; noiseless reference) | model | met |
| duty (48 … 52%) | 49.45 … 50.57% in all 200 runs | duty bench, 10 samples at every corner | met |
| power (≤ 18 mW, 1.0 GHz) | 8.15 mW | tt | met |
| logic_bench, logic_reset (0) | 0 failures, 0 unknown outputs | Icarus, cocotb | met |
| flow_setup, flow_hold (≥ 0 ns) | setup 0.783 ns, hold 0.111 ns | flow bench | met |
| flow_drc, flow_lvs (0) | 0 DRC errors (Magic), 0 LVS mismatches (Magic, Netgen) | flow bench | met |
| logic_power, total power (≤ 18 mW) | 0.696 mW, 8.85 mW in all | flow bench, goal | met |
| own: flow_slew, flow_cap, flow_fanout, flow_antenna (0) | 0 each | flow bench | met |
| own: kvdd (≤ 150 MHz/V) | tt 63.3, ss 91.5, ff 58.5, sf 92.4, fs 52.8 MHz/V | kvdd bench | met |
| own: band_step (≤ 9%) | 7.98% at ss, −40 °C, 1.71 V | ring bench | met |
| own: ctrl_pole (≥ 165 MHz) | **159.3 MHz** least (ss), 227.3 MHz greatest | model bench | **unmet** |
| own: supply_jitter_typical (≤ 100 ps) | 15.7 ps | model bench at tt | met |
| own: lock_time_band0_cold (≤ 20 µs) | 13.46 µs; N = 20 counts band 0 at 59 | model bench at ss, −40 °C, 1.71 V | met |
| own: band0_count_cold (≥ 58) | 59.07 counts for band 0 in band search's own six counts at N = 20 | ring bench at ss, −40 °C, 1.71 V, transistors from a rising `en` | met |
| own: pump_zero_cross (±10 ps) | **−24.9 … +69.6 ps** over codes 1 and 3, worst at sf, code 1, 0.40 V | pump bench | **unmet** |
| own: pump_gain, pump_gain_code1 | code 3 ≥ 0.0174 fC/ps, code 1 ≥ 0.0087 fC/ps | pump bench | met |
| own: pump_reset_pulse, pre_pulse | 173.4 … 276.9 ps; 0 ps | pfd bench | met |
| own: divider_count (0) | 0 at every corner | divider bench | met |
| own: ring_duty_min/max (46 … 54%) | 46.45 … 50.50% over every band | ring bench | met |
| own: duty_avg_vs_cross (±0.2%) | −0.128 … +0.066% | duty bench | met |
| own: duty_step (≤ 0.8%) | **2.876%** at ss, 1 GHz, codes 62 to 63 | duty_range bench | **unmet** |
| own: duty_range_lo, duty_range_hi (≤ 44%, ≥ 56%) | 43.35%, 57.40% at ff, 0.5 GHz | duty_range bench | met |
| own: duty_rise_ss, duty_rise_ff (≥ 0.01%) | 0.67%, 0.188% | duty_range bench | met |
| own: vprop_at_lock (±50 mV) | −0.66 … +0.06 mV | run 1 | met |

The landing CI of commit `d82ec60`, with the earlier ring and ring bench, ran 4668 s on the
landing machine, over the plan's 60 minutes (`dr9/ci_time` in `signoff/pending`). The machine of
2026-12-22 ran the same ring deck at 0.148 CPU-s a simulated ns, where the machine of the earlier
sessions took 0.547.

Run 1 is the settling run (transistor PFD, pumps and bias, the ring and divider as a fitted phase
integrator), with Gear integration at reltol 1e-4 and chgtol 1e-16. It stops at the first cycle
at which vint's slope over the last 20 cycles is within the limit, after 90 (ff) to 200 (sf)
cycles. Its numerical floor `floor1_ps`, the same run on behavioural PFD and pumps over as many
cycles, is 1.08 … 5.94 ps. Runs 2 and 3 are ten cycles of the whole transistor loop, started
from snapshots of the running ring, PFD and pumps at run 1's end state, at ngspice's default
tolerances, because the charge-accurate ones cost about 15 CPU-s a simulated ns. Their floor
`floor2_ps`, the same runs on behavioural blocks, printed 0.0 ps at every corner. The model for
the correction check starts from the same state with this corner's fit alone, and the loop's
band is fitted in a sweep that starts at its lock point. The transistor ring ran −72 … +143 ppm
off that fit at the hand-over (`fit_offset_ppm`).

The jitter and the phase noise by source are estimates from .noise and the ring's impulse
sensitivity. In the CI run of commit `4d46f78` the ring's control path gave 4.6 … 6.2 ps of it
and the bias (the mid-supply buffer through R_P) 4.9 … 6.8 ps; the ring's stages gave 0.7 …
1.1 ps and the fixed leg's filter resistor 0.26 … 0.60 ps. The cold start in the model follows the ring's start-up after
en at its own point (`make startup`, `tests/cases/ring_startup.json`), taken against the band
table's own reading from the operating point: from band search's first count on, the ring runs
within 0.57% of its settled frequency at the five corners and at ss, −40 °C, 1.71 V, and the
table reads 0.07 … 0.32% below it (circuits of commit `42c33d7`). The phase-noise plot below
comes from the model run at tt of the same CI run, and the tuning plot from `make plots` on the
drawn ring's extraction (tree of commit `b72ee38`). The
fit's reach from vmid to the window flags is 15.1 … 17.8% below and 12.0 … 15.1% above.

![phase noise by source at tt](doc/plots/phase_noise.png) ![ring tuning curves at tt](doc/plots/ring_tuning.png)

## The whole loop

`make sim` runs every block as transistors at tt, N = 16 (800 MHz), from the preset codes with
vint and vprop at mid-supply and the first reference edge 2 ns late, until vint's slope over 20
reference cycles is within 0.2 mV/µs. It then runs the same deck on behavioural blocks, started
in lock, over as many cycles and prints that run's phase wander as its numerical floor. It uses
ngspice's fast options (trap, vntol 10 µV, no device bypass); the charge-accurate options would
cost about ten times as much. Its run on the tree of commit `b72ee38`, with the drawn ring's
merged extraction and its 1.85 µm band units, settled in 269 reference cycles (5.4 µs) and took
1827 CPU-s on one core (1695 s of it in the whole-loop run) on the machine of 2026-12-23.

| figure | value |
|---|---|
| frequency error, last 20 cycles | 3.80 ppm |
| phase wander, last 20 cycles | 3.39 ps pp |
| spur, last 20 cycles | −62.7 dBc |
| model against transistors, first 100 cycles | 2.55% of the 2 ns step |
| floor run (behavioural blocks in lock, same options and length) | 0.0 ps pp |

The run stops at the first cycle at which vint's slope meets the criterion. The phase error
moved 3.41 ps pp over the 20 cycles before the last 20 as well. The earlier run on the tree of
commit `1f150ad`, with 1.75 µm band units, stopped after 99 cycles while its phase still
settled (29.4 ppm, 11.3 ps pp, −59.6 dBc, 2.25%).

![lock from a 2 ns phase step at tt](doc/plots/lock_transient.png)

## Commands

    make sim     # the whole transistor loop at tt, 800 MHz, from the 2 ns phase step until lock (20 to 50 CPU-minutes, by machine)
    make test    # the measurement, model and closure tests (pytest)

`make layout` builds the drawn ring's GDS from `layout/ring.tcl` (Magic) and its picture, and
`make extracted` the netlist that every bench with the ring simulates: Magic's extraction of
that GDS with its parallel fingers and band units merged (`layout/merge.py`). The simulation
targets build both first.
`make bringup` the C++ bring-up library (`bringup/`), which the logic bench builds and drives
through its register hooks. `make model` and `make duty` run the model and duty benches at
every corner on their own,
`make pump-mismatch` the pump's mismatch samples at tt, `make crossings` the block benches at the crossings of the specification's
ranges (doc/crossings.md), `make startup` the ring's start-up after a cold enable against the same ring from
its operating point, at every corner and at ss, −40 °C, 1.71 V, into `tests/cases/ring_startup.json`, which the model bench's cold start follows (rerun it when
the ring or the bias changes), `make behavioural` the reference loop of behavioural blocks, and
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

`signoff run signoff/vielo.toml --release` holds the release bars, where nothing may be open.
It ran on the tree of commit `d82ec60` on 2026-12-22 and ended
`SIGNOFF FAIL vielo (not signed off): 3 passed; failed: spec; not applicable: logic, liberty,
arcs, reference, rebuilt`. Its spec check failed on the two open rows, `duty_step` (2.876%) and
`pump_zero_cross` (69.62 ps), and every other row and all five planted faults passed. A row
with three recorded attempts can stand at a release only once the specification's owner marks
it `out_of_reach` in the locked limits, and neither is marked.

## Layout of the repository

`circuits/` holds the blocks, one `.subckt` a file, and `vielo_core.sp`, which joins them.
`circuits/behavioural/` holds the reference loop's ideal blocks and the settling run's fitted
phase integrator (`ringdiv.sp`). `benches/` has one script a bench, and `vielo/` the shared
code: deck writing and runs (`spice.py`), ring sweeps (`ringsweep.py`), fits (`fit.py`), the
edge-by-edge loop model (`model.py`), its noise estimate (`noise.py`), the pump-code table
(`pump_table.py`), the logic's closure around the model (`closure.py`) and the measurements
(`measure.py`). `rtl/` holds the logic, `bringup/` its C++ bring-up library, `layout/` the
ring's Magic script and the merge of its extraction, `tests/` the pytest and cocotb tests with their inputs in `tests/cases/`
and the planted faults in `tests/faults/`, and `doc/` the datasheet (`datasheet.md`, whose
table `doc/datasheet_table.py` writes from a sign-off run), the review table
(`design_review.rst`), the design failures, the crossings and the plots.
