# VIELO review table

The findings of the plan's design review (DR-1…DR-10), the cases of the second review of the plan
(R2-1…R2-3), and later findings, each with the test or run that shows it and its state. A run is
named by its bench and corner; `signoff sim signoff/vielo.toml BENCH --corner C` leaves it in
`build/signoff/vielo.sim.BENCH/spec/BENCH/C/`, and `signoff run` in `build/signoff/vielo/spec/`.

States: **shown** (the named run shows it, in full); **part shown** (what is shown and what is
not is said); **pending** (the part that brings it; also a row of `signoff/pending`).

| finding | test or run | state |
|---|---|---|
| DR-1 Band search counts a loop that is still closed | Transistor part: `pre` = 1 holds the PFD's flip-flops in reset (up, dn ≤ 74 µV with both clocks running, all five corners), steers CP_PROP's currents away and ties vprop to vmid (within 0.07 mV with up held; tt, ss, ff), and ties vint to vmid in CP_INT (within 0.02 mV; tt, ss, ff): first-cut block benches (scratch decks, docs/failures.md). Every whole-loop run holds pre = 1 until 5 ns before the feedback edge that the reference follows. The logic closed around the model picking the nearest band at every N comes with the logic. | part shown (transistor part, block benches); pending (`case/pre_leaves_loop_closed`) |
| DR-2 One-sided search lands a full step away | The loop bench's own band preset counts the neighbour and keeps the nearer band (benches/characterise.py, `preset_band`); the model's landing error for every N and corner comes with the model. | pending (`case/band_landing`) |
| DR-3 Loss of lock blind to vint at a rail | CP_INT's vhi/vlo comparators on a kit-resistor ladder (thresholds 0.733·vdd and 0.267·vdd). The cocotb drift case comes with the logic. | part shown (flags); pending (`case/vint_drift_lol`) |
| DR-4 The ports did not join | Ports as the architecture lists them, joined in circuits/vielo_core.sp. CI run of feab861, `loop` at all five corners: vprop − vmid at lock −0.34 mV at tt, −1.07 … +0.80 mV over the corners (own row `vprop_at_lock`, ±50 mV); the loop locks in frequency at all five. | shown |
| DR-5 A 5-bit duty code could not give step and range | OUTBUF has the 6-bit code d0…d5; its step at ss 1 GHz and range at ff 0.5 GHz were measured on the block bench (docs/failures.md names it); the duty row's bench comes with the logic's trim. | part shown; pending (`vielo:spec:duty`) |
| DR-6 Phase margin ignored the PFD's sampling | The loop values of the architecture (f_c 2.45 MHz, f_z 0.3 MHz, f_3 16 MHz) are set by the pump codes 3 and 9, C_I = 10 pF, R_P = 10 kΩ, C_P = 1 pF. The model's least phase margin and |1 − H(10 MHz)| come with the model. | pending (`vielo:spec:bandwidth_min`) |
| DR-7 Supply cancellation fitted in DC | The ring's fixed current has a vdd-tracking part from a kit resistor straight into the control diode, after the only filter (circuits/ring.sp); mirror-gate filter capacitors return to the mirror's source rail in ring and bias. The `kvdd` bench moves the whole supply with a 10 MHz sine on ring, bias and both idle pumps: 255 … 606 MHz/V (tt 350), in phase with vdd, against the 150 MHz/V budget. This ring's delay is set by device thresholds, so its frequency rises with vdd and the plan's premise (≈ −f/vdd) does not hold: the vdd-rising fixed current adds to the error. | open (own row `kvdd`, pending; `vielo:spec:supply_jitter` with the model) |
| DR-8 Ring range over process, supply, temperature and extraction | `ring` bench at all 20 points (CI run of feab861): range_low ≤ 0.473 GHz, range_high ≥ 1.110 GHz, overlap ≥ 53%: the rows are met. Largest step 14.5% at ss, −40 °C (own row `band_step`, unmet at 9 of 20 points). Code spread of band 12: 2.61 (printed by CI), so the plan asks for band ratio × fine ratio ≥ 7.45 and the ring gives 3.98; the plan's 0.42 … 1.20 GHz schematic budget is missed at both ends. After extraction: layout part. | part shown (rows met); open (`vielo:spec:band_step`, `dr8/code_spread`, `dr8/range_budget`, `layout/ring`) |
| DR-9 The checks did not fit CI | `.ci/run` prints each stage's time: the CI run of feab861 took 4889 s (81.5 min ≤ 90). One whole-loop run took 3028 … 3560 s of ngspice (`loop_run_s`), over the plan's 40 min. The plan's T/200 spur window is not used (docs/failures.md). | part shown; open (`dr9/loop_run_time`) |
| DR-10 A divide-ratio change could load a mixed modulus | The divider loads n at its own terminal count (circuits/divider.sp); the block bench's change of n from 16 to 20 at an arbitrary time gave only 16- and 20-cycle periods. The cocotb relock case comes with the logic. | part shown; pending (`case/ndiv_write_relock`) |
| R2-1 K_vdd bench misses ripple through vmid and R_P | Held for the plan. The `kvdd` bench moves the whole supply with both pumps attached and idle (vprop through the real R_P and C_P to the bias's vmid, vint on the real C_I) and, beside it, with vint and vprop on ideal sources: 350 against 341 MHz/V at tt, 1.5 … 3% more at the five corners (CI run of feab861). The path is small here because vmid is a filtered vdd/2 (pole ≈ 130 kHz) behind a buffer fed from vdd-referenced PMOS with gates filtered to vdd (−36 … −54 dB of 10 MHz ripple at vmid). The ring's own K_vdd is over budget (DR-7). The bench's figure goes to the model with the model part. | fixed in the bench (own row `kvdd`, unmet for the ring's own K_vdd); pending (`case/kvdd_through_vmid_rp`) |
| R2-2 Direction of the duty code undefined | Held for the plan: OUTBUF's header states that a higher d[5:0] raises the high share at ck, and its block bench measured duty rising with the code. The duty bench's check and the model's fitted dcc-to-duty table come with the duty bench and the logic. | part shown; pending (`case/duty_code_direction`) |
| R2-3 No bench checks the ring's own duty | Held for the plan. The `ring` bench measures duty at ck_ring at the states nearest 0.5 and 1.0 GHz at all 20 points, gated by the project's rows `ring_duty_min` (≥ 46%) and `ring_duty_max` (≤ 54%): 49.4 … 53.3% (CI run of feab861). Mismatch samples and the extracted ring come later. | part shown; pending (`case/ring_duty_mismatch`) |
| L-1 (later) The kit's xhigh-poly model has a false high-voltage operating point | The ring did not tune at fs, −40 °C, 1.71 V: its V-to-I source node converged to 13.8 kV. The V-to-I resistors are linear high-poly now; the ring bench fails a band whose fine span is under 5%. Ring bench at all 20 points (CI run of feab861). | fixed |
| L-2 (later) Phase wander at sf | `loop` at sf: 34.3 ps pp over the last 20 cycles (limit 20), frequency locked. Cause not yet shown. | open (`vielo:spec:lock_phase`) |
| L-3 (later) The buffer's first stage is not the specified form | The specification asks for two CMOS inverter groups whose pull-up and pull-down strengths the code selects; the first cut trims by code-selected capacitor banks. An attempt in the specified form missed the step and the range (docs/failures.md). | open (`block/outbuf_first_stage`) |
