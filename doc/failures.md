# Design failures

Each failure met while designing VIELO: symptom, cause, fix, and the run that shows the fix.
Runs are named by their bench, corner and folder (`signoff sim signoff/vielo.toml BENCH --corner C`
leaves them in `build/signoff/vielo.sim.BENCH/spec/BENCH/C/`; block runs of the first cut were
made in the designers' scratch benches, named here by deck).

## Ring (circuits/ring.sp)

1. **MOS-capacitor bands kept 30% when off.** Symptom: band 0 fell from 2.8 to 1.08 GHz and the
   band ratio reached only 2.6 at a 4.5% step. Cause: the floating channel of an off MOS
   capacitor still couples. Fix: kit MIM units switched by NMOS to vss; ratio 4.1 at an 8.2% step.
   Run: the ring designer's block bench (`ring_bench.py`, tt).
2. **Top of the vint window clipped.** Symptom: frequency flat above vint ≈ 1.1 V. Cause: the
   V-to-I drain sat on a plain PMOS diode at ≈ 0.65 V (kit |Vtp| ≈ 0.9 V). Fix: a level-shifted
   diode (an NMOS follower drives the mirror gate) puts that node at 1.3…1.5 V.
3. **Fine span collapsed to 15%.** Cause: the inverter switches, not the starving devices, set
   the current. Fix: switches widened to 24/8 µm.
4. **K_vdd of +846 MHz/V, then +335 MHz/V (static, tt).** Cause: the PMOS-side copy ran near
   triode and the vdd-tracking resistor share was large; the rest is this ring's delay being set
   by device thresholds, so frequency rises with vdd, opposite to the plan's premise (DR-7).
   Fix so far: wider PMOS diode and a small resistor share (+17 µA/V). Still open: K_vdd over its
   150 MHz/V budget (pending `vielo:spec:supply_jitter`); the plan's "fixed current rising with
   vdd" works against this ring.
5. **Slowest band too fast at ff and hot (0.609 GHz against 0.5).** Cause: the code spread over
   the 20 points is 2.36 (ganged kit R and C corners, temperature, positive K_vdd). Fix: the
   starving mirrors were cut from ×6 to ×4.5 (every band 25% lower); the 20-point ring run then
   gave 0.511 GHz at ff, 125 °C, 1.89 V, and the ratio went to ×4.25 (5.5% lower). The 20 points
   of the ring bench are in the README table.

6. **Ring did not tune at fs, −40 °C, 1.71 V** (ring bench: band frequencies the same at vint 0.40
   and 1.30 V; range_low 0.55 GHz and a nonsense overlap there). Cause: the kit's `res_xhigh_po`
   model has a voltage coefficient whose resistance falls at large voltage, and the operating
   point there converged to a false state with the V-to-I source node at 13.8 kV, where the
   degeneration resistor passes no signal current. Fix: the two V-to-I degeneration resistors
   are linear `res_high_po` (10.5 and 5.3 kΩ); band 0 then tunes 0.99…1.35 GHz over the window
   at that point.

7. **The stages themselves speed up with vdd.** Symptom: with the starving gates held, the
   stages' own K_vdd is +85 MHz/V at tt and +243 at sf (kvdd bench, `vielo.sim.kvdd_tt`,
   `vielo.sim.kvdd_sf`); a current-limited variant gave +237 to +506. Cause: the PMOS |Vth| is
   about 1.0 to 1.1 V when cold, so the switches, not the starving current, limit the stage, and
   the premise of about -f/vdd does not hold in this kit. Fix: none kept; a trim must take
   current away as vdd rises.
8. **Control-path repair, three attempts, none kept** (scratch runs). Attempt 1, current-limited
   stages: band 31 spread 0.16 to 1.0 GHz over the corners and the ring stopped in band 0 at
   vint 0.40 V at ff hot. Attempt 2, a threshold-referenced fixed current: the process spread of
   2.1x remained. Attempt 3, the first-cut stages with a repaired control path (level-shifted
   PMOS diode, 48/1 mirrors, 180 kHz filter, no vdd-tracking resistor, a trim out of vn): K_vdd
   95 MHz/V at tt, but overlap -40.8% at sf, -40 °C, 1.89 V, where the level-shifted diode
   starves the V-to-I at 1.71 V. The first-cut control path stays (pending `vielo:spec:kvdd`).
9. **A bias filter at 250 kHz or below upsets the start.** Symptom: the ring ran 30% off for
   microseconds after enable. Cause: the enable switch in the filtered mirrors' sources kicks the
   filter node by about 0.11 V through gate charge. Fix in the attempts: no source switch on the
   filtered mirror, and benches that start the ring from its operating point.
10. **Bench artefact at the first ring state.** Symptom: overlap -51% at ff, -40 °C, 1.89 V.
    Cause: the ring bench's 30 ns start was shorter than the ring's 64 ns bias filter. Fix:
    every ring sweep starts from the operating point and holds its first state 150 ns
    (`vielo/ringsweep.py`, `START_S`); the same point then passes (`vielo.sim.ring_ff_1.89_-40_b`).

## Bias (circuits/bias.sp)

1. **PMOS threshold ≈ 1 V.** A PMOS-input vmid buffer at 0.855 V was impossible; the input pair
   is NMOS.
2. **A cascoded core starved itself at start (≈ 1 µs).** Fix: no cascodes in the core.
3. **Filter capacitor held the core back ≈ 0.5 µs.** Fix: the start-up kick shorts the filter
   resistor while it lasts.
4. **vmid buffer rejected only 3…5 dB of 10 MHz ripple.** Fix: NMOS-input folded cascode driving
   an NMOS output, every current from vdd-referenced PMOS with gates filtered to vdd: 36…54 dB.

## Integral pump (circuits/cp_int.sp)

1. **Single-device steering switches off at one end of the window** (kit |Vtp| 0.7…1.15 V).
   Fix: transmission gates driven by the PFD's complementary pairs.
2. **Up/down offset −1.7% at vmid.** Fix: PMOS reference diode 1.75% narrower; −0.1% now.
3. **Lock drift −1.25 mV/µs.** Cause: the up side lost charge at the crossover of its steering
   gates. Fix: 4× NMOS width in the up-side gates; −0.18 mV/µs at tt, −1.36 mV/µs at ff (open).
4. Open: with up held for long (acquisition) the dummy follower sources only ≈ 10 µA and the up
   current runs ≈ 20% low for 0.1…0.15 µs.

5. **Zero crossing grows with vint after the balance by construction.** Pump bench at tt
   (`build/signoff/pump_tt`): 3.2 ps at vint 0.40 V, 11.0 at 0.85 V and 19.9 at 1.30 V (limit
   ±10), and 6.3 to 58.1 ps at the crossings (doc/crossings.md). Open, attempt 1 (pending
   `vielo:spec:pump_zero_cross`).

6. **First cut's offset at tt: -47 / +33 ps, and no crossing at vint 1.30 V** (pump bench,
   scratch run). Cause: the dummy follower sat up to 16 mV off vint (0.5 µA of mismatch through
   about 64 µS), with about 100 fF on the steered nodes, and the steering gates had unequal sizes.
   Fix (attempt 1 of FC-3): identical steering gates on both halves and a balance loop of two
   OTAs that holds the idle node at vint; entry 5 gives what remains.
7. **The balance loop's N-input OTA fell into triode at 1.30 V and sf, cold** (fna 0.51 V behind
   standard-Vt PMOS diodes). Fix: low-Vt PMOS diodes. Short-L low-Vt mirrors then gave a 28%
   mirror error. Fix: L = 2 µm.
8. **Pump bench start.** With en high at t = 0 the operating point chose the bias's off state,
   and pre, with vint held by a source, dragged vmid. Fix: en ramps up at 5 ns, pre only for
   the first 20 ns, then 800 ns of settling. The behavioural floor needed a 1 ps time step,
   because XSPICE edges at a 1 ns step quantised the phase (slope 0.0058 instead of 0.020 fC/ps).

## Proportional pump (circuits/cp_prop.sp)

1. **Pump dead ≈ 1 µs after pre released.** Cause: switching the cells off under pre kicked the
   bias lines. Fix: the cells run always; pre steers both currents into vmid in the drivers.
2. **440 µA crowbar.** Cause: a node named `gnd`, which ngspice takes as ground. Fix: renamed.
3. **Up < dn by 1.6%, and 7.1% at ss with the code at 15.** Fix: reference NMOS 1% wider; cells
   and switches widened for headroom at 1.71 V; 2.4% at ss now.

## PFD (circuits/pfd.sp)

1. **Kit flip-flop too slow.** Symptom: reset pulse 327 ps at tt with `dfrtp_1` and no added
   delay (its reset-to-Q is ≈ 150 ps). Fix: own static D = 1 flip-flop cleared in one gate; the
   reset delay is a kit resistor into the reset NAND; 162…287 ps over the corners.
2. **Flop never set** (master keeper as strong as the set stack). Fix: keeper L = 1 µm.
3. **Gain error up to +40 ps** (the lagging output not settled when reset came). Fix: buffered
   q node.
4. **Double pulse on every edge** (master cleared late in the reset pulse), **312 ps pulse at ss**
   and **−24 ps up/upb skew**: each fixed by sizing; all five corners pass.

## Divider (circuits/divider.sp)

1. **Bench, not circuit:** N = 10 appeared to fail at 2.2 GHz; the run was too short to see
   enough fb edges after start-up. Fix: longer runs; N = 10 divides correctly at 2.2 GHz.
2. **Glitch risk on the counter clock** (a TSPC output dips when it holds a 1 across an edge).
   Fix: sizing and a low-threshold inverter keep it below 0.01 V (tt probe at 1.8 GHz).

## Duty detector (circuits/duty_det.sp)

1. **Bench: duty quantised by PWL times printed to 6 digits.** Fix: times to 1 fs.
2. **Comparator kickback into the vdd/2 filter** made dd late or toggle near threshold. Fix: a
   preamp stage with matched poly loads.
3. **30 ns sections left too little margin at ss** (R and C both high). Fix: 20 ns sections
   (dominant pole ≈ 33 ns); dd correct 240 ns after every step at all corners.

4. **Gate current at 125 °C.** Symptom: with an ideal 50% clock the inputs sat 4.0 mV apart at ss
   (about 0.23% of duty). Cause: the input pair, four times larger, draws gate current through a
   240 kΩ filter. Fix: filter sections of 21 kΩ and 40 kΩ, leaving -0.8 mV (scratch deck).

## Output buffer (circuits/outbuf.sp)

1. **Range short at ff (±4.7%).** Fix: larger trim units and fixed centring units.
2. **End steps 3.65% at ss** (one trimmed node carried the whole swing and never reached the
   rail). Fix: each edge's trim split over two groups; largest ss step 0.741%.
3. **The specification's first stage, attempt 1.** The requirements ask for two CMOS inverter
   groups whose pull-up and pull-down strengths the code selects. A redesign in that form (binary
   legs, then the tapered chain) gave a largest step of 1.50% at ss 1 GHz (limit 0.8%) and
   42.8…50.4% at ff 0.5 GHz (range short), because delay goes as 1/strength and the stage after
   the trimmed node stretches its slow edge at ss (ss/ff ratio 1.86 at ck). The block kept is the
   first cut, which trims by code-selected capacitor banks; the deviation stands in
   `signoff/pending` (`block/outbuf_first_stage`). Next attempt: identical switch cells behind one
   input device per group, a segmented and linearised code, sized from an ss calibration.

4. **Average and crossing duty 0.80% apart at tt, 1 GHz** (FC-6) with the 48/24 last stage. Fix:
   a 4/2, 48/24, 192/64 tail; -0.136 to +0.074% over the corners (`duty_corners`), -1.01% at the
   ss, -40 °C crossing (open).
5. **The required first stage, attempts 2 to 4** (scratch sweeps). Each group an input pair fed
   by a fixed resistor and code-selected high-poly legs (7 thermometer and 3 binary bits).
   Attempt 2: step 1.52% at ss, 1 GHz. Attempt 3, switch width per weight: step 1.35%, range
   45.5 to 55.2% at ff, 0.5 GHz. Attempt 4, legs 1.5 times wider: ck stopped toggling at the end
   codes at ss. Cause: the high-poly legs are 1.45 times more resistive at ss, 125 °C than at ff,
   -40 °C, and the trimmed nodes do not reach the rails at ss and 1 GHz. The capacitor-bank first
   stage stays (pending `block/outbuf_first_stage`).
6. **Largest step 3.17% at ss, 1 GHz, codes 62 to 63** (`duty_range_ss`), and two small falls at
   ff, 0.5 GHz (`duty_range_ff`), after the new tail loaded the trimmed node. Open (pending
   `dr5/duty_step`).

## Benches and the whole loop (benches/)

1. **Band bits stepped in 50 ps stalled the time step** ("timestep too small" at a PWL corner in
   the ring sweep at tt). Fix: 1 ns ramps on the band and vint sources.
2. **T/200 in the spur window by a breakpoint train.** A whole-loop run (transistor ring, other
   blocks behavioural) with breakpoints every 6.25 ps in its last microsecond had not finished
   after 27 min; ngspice restarts after each breakpoint at a tenth of the gap. Fix: T/50 (25 ps)
   throughout; the spur figure is taken at that step.
3. **The whole transistor loop runs at ≈ 0.9 s of CPU per simulated ns at tt** (≈ 590 devices,
   4.3 ms a Newton iteration, 77% of it device evaluation). Fix: KLU, device bypass with
   vntol = 10 µV (1.3×), the pre-phase shortened to ≈ 60 ns (the bias's DC point is its running
   state at all five corners with en high), and a 3.6 µs lock run.
4. **The loop bench stopped its own whole-loop run at 40 min** (loop at tt with all eight blocks,
   seven other ngspice runs on the machine). Cause: a 40-minute time-out in the bench, taken
   from the plan's run-time budget, which is a figure to record, not a timed test. Fix: no
   time-out in the bench (signoff's `minutes` bounds it); the bench prints `loop_run_s`.
5. **The loop bench stopped at sf on its own settling figure** (CI run of feab861: "phase error
   not settled in the run"), so the sf rows had no figures. Cause: the settling time (a figure no
   row reads) raised before the rows' figures were printed. Fix: the rows' figures are printed
   and the settling time is left out, with the reason in the log, when the phase never stays
   within 20 ps of its final mean.

6. **The whole loop started from its own operating point ran 25% fast**, still 2% after 300 ns:
   the operating point was found only by gmin stepping, with the ring's bias filter node 0.15 V
   off. Fix: the ten-cycle runs start from a snapshot of 207 nodes of the loaded ring, warmed up
   at run 1's vint and vprop (flat at 801.5 to 802.0 MHz from 5 to 200 ns at tt).
7. **Fits enabled at 1 ns crept** about 0.1% per 100 ns behind the bias filter, and came out
   0.16% low. Fix: the fits start the ring from its operating point.
8. **vint and vprop sources referred to vmid moved vmid by 2.7 mV** through their gate currents.
   Fix: sources to ground.
9. **A three-point quadratic over 0.40 to 1.30 V left 0.56% at the V-to-I's turn-on.** Fix: the
   loop's band is fitted again within 0.25 V of vmid (382 ppm worst at tt).
10. **The whole loop at the charge-accurate options costs about 15 CPU-s a simulated ns** (a
    two-cycle scratch run of run 2 took 1150 CPU-s). Runs 2 and 3 therefore use the default
    tolerances without bypass, at about 1.7 CPU-s a simulated ns, and print their own floor
    (pending `fc4/ten_cycle_options`).
11. **Bypass gave a false operating point at ff** in the duty bench (vmid 1.11 V, comparator
    dead). Fix: no bypass in any run that starts from an operating point (`OPTIONS_PLAIN`).
12. **A start-up kick on the preset detector filter** made dd read 1 at a code whose mean duty
    was 49.73%. Fix: dd is read at the operating point with the ck path held at the measured
    mean duty of the code.
13. **Loop bandwidth 0.96 to 1.32 MHz at tt in the model bench.** Cause: the pump fit halved
    I_P·R_P, and the pump-code table had been computed from default parameters. Fix: the fit
    corrected, the table recomputed from the tt fit: 2.36 to 2.48 MHz (`model_tt`).
14. **The impulse-sensitivity fit left a 16 ps residual**: the first charge kick fell in the
    ring's start. Fix: 30 ns of settling and a local fit around each kick (10 to 90 fs residual).
15. **The fit sweep stopped at sf and ff** (model bench, `model_sf`, `model_ff`): two edges in a
    6.8 ns window of a slow band at sf, and a negative proportional gain of band 0 at ff raised
    an error. Fix: the sweep counts rising and falling edges over longer windows, and a band
    without positive gain is logged, so that a dead V-to-I shows in the rows rather than as a
    crash.

## Measurement code (vielo/measure.py)

1. **An extra feedback edge gave a normal phase error**: pairing to the nearest edge caught only
   lost edges. Fix: the feedback edges across the reference span must match the reference edges.
2. **Garbled edge lists gave numbers** (two edges swapped). Fix: every edge list must be finite
   and strictly increasing.
3. **A missing or garbled file raised FileNotFoundError or ValueError.** Fix: MeasurementError.
   Each is a case in `tests/test_measure.py`.

## Logic (rtl/) and its bench

1. **False loss of lock during duty trim (bench).** Feedback edges rounded into the next
   period's first picosecond were queued as falling edges, so an edge was dropped whenever the
   phase error sat near zero. Fix: the bench carries the edge itself into the next period.
2. **Icarus 13 counted one unknown bit where there was none** with `$countones()` of a function
   call inside `$display`. Fix: the mask is assigned to a variable first.

## The loop at sf

1. **Phase wander 34.3 ps pp at sf, −40 °C, 1.71 V** in the first cut's whole-loop run (CI run of
   feab861, limit 20). The settling run at the charge-accurate options, run until vint's slope
   is within 0.2 mV/µs, wanders 0.75 ps at sf (loop bench, CI run of commit 1d31b87), with a
   floor of 2.4 ps, and the pumps at sf are balanced to +0.11 fC a cycle at zero phase error
   (scratch pump fit). The first cut's figure is therefore attributed to its loose tolerances
   (FC-4) and to a run that ended before vint settled (FC-12). The row stays pending only for
   ff, where the loop bench stopped (next item).
2. **The loop bench stopped at ff** (CI run of commit 1d31b87): the warm-up of the transistor
   ring for runs 2 and 3 ran at 892 MHz against the fit's 800 MHz, and at ff the fit's vprop
   step came out slow and lopsided (8.6 ns up, 2.2 ns down). Not yet explained; pending.
