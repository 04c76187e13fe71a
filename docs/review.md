# VIELO review table

The findings of the plan's design review (DR-1…DR-10), the cases of the second review of the plan
(R2-1…R2-3), and later findings, each with the test or run that shows it and its state. A run is
named by its bench and corner; `signoff sim signoff/vielo.toml BENCH --corner C` leaves it in
`build/signoff/vielo.sim.BENCH/spec/BENCH/C/`, and `signoff run` in `build/signoff/vielo/spec/`.

States: **shown** (the named run shows it, in full); **part shown** (what is shown and what is
not is said); **pending** (the part that brings it; also a row of `signoff/pending`).

| finding | test or run | state |
|---|---|---|
| DR-1 Band search counts a loop that is still closed | Transistor part: `pre` = 1 holds the PFD's flip-flops in reset, stops CP_PROP and ties vprop and vint to vmid (circuits/pfd.sp, cp_prop.sp, cp_int.sp). Every whole-loop run (`loop`, `power`) holds pre = 1 until 5 ns before the feedback edge that the reference follows (about 60 to 90 ns), and its pre-phase run shows the ring free at its band with vint = vprop = vmid. The logic closed around the model picking the nearest band at every N comes with the logic. | part shown (transistor part); logic part pending (`case/pre_leaves_loop_closed`) |
| DR-2 One-sided search lands a full step away | The loop bench's own band preset counts the neighbour and keeps the nearer band (benches/characterise.py, `preset_band`); the model's landing error for every N and corner comes with the model. | pending (`case/band_landing`) |
| DR-3 Loss of lock blind to vint at a rail | CP_INT's vhi/vlo comparators on a kit-resistor ladder (thresholds 0.733·vdd and 0.267·vdd). The cocotb drift case comes with the logic. | part shown (flags); pending (`case/vint_drift_lol`) |
| DR-4 The ports did not join | Ports as the architecture lists them, joined in circuits/vielo_core.sp; `loop` at tt prints vprop − vmid at lock (row `vprop_at_lock`, ±50 mV). | see README results |
| DR-5 A 5-bit duty code could not give step and range | OUTBUF has the 6-bit code d0…d5; its step at ss 1 GHz and range at ff 0.5 GHz were measured on the block bench (docs/failures.md names it); the duty row's bench comes with the logic's trim. | part shown; pending (`vielo:spec:duty`) |
| DR-6 Phase margin ignored the PFD's sampling | The loop values of the architecture (f_c 2.45 MHz, f_z 0.3 MHz, f_3 16 MHz) are set by the pump codes 3 and 9, C_I = 10 pF, R_P = 10 kΩ, C_P = 1 pF. The model's least phase margin and |1 − H(10 MHz)| come with the model. | pending (`vielo:spec:bandwidth_min`) |
| DR-7 Supply cancellation fitted in DC | The ring's fixed current has a vdd-tracking part from a kit resistor straight into the control diode, after the only filter (circuits/ring.sp); mirror-gate filter capacitors return to the mirror's source rail in ring and bias. The ring's static K_vdd at tt is positive (+335 MHz/V, ring designer's block bench): this ring's delay is set by device thresholds, not by vdd, so the plan's premise (≈ −f/vdd) does not hold, and the resistor part was kept small. The 10 MHz supply-sine bench comes with the model. | open: K_vdd over budget in the first cut; pending (`vielo:spec:supply_jitter`) |
| DR-8 Ring range over process, supply, temperature and extraction | `ring` bench at all 20 points: range rows, overlap, largest step (row `band_step`) and band 12's frequency at vmid, whose spread CI prints (benches/ring_spread.py). After extraction: layout part. | see README results; extraction pending (`layout/ring`) |
| DR-9 The checks did not fit CI | `.ci/run` prints each stage's time; the whole-loop run's ngspice time is printed by the loop bench (`loop_run_s`). | see README results |
| DR-10 A divide-ratio change could load a mixed modulus | The divider loads n at its own terminal count (circuits/divider.sp); the block bench's change of n from 16 to 20 at an arbitrary time gave only 16- and 20-cycle periods. The cocotb relock case comes with the logic. | part shown; pending (`case/ndiv_write_relock`) |
| R2-1 K_vdd bench misses ripple through vmid and R_P | Held for the plan: the K_vdd bench must have both pumps attached and idle, vprop through the real R_P and C_P to the bias's vmid, vint on the real C_I, and the whole analog supply moved. The bias's vmid is a filtered vdd/2 (pole ~130 kHz) behind a buffer whose currents come from vdd-referenced PMOS with gates filtered to vdd. The bench comes with the model. | pending (`case/kvdd_through_vmid_rp`) |
| R2-2 Direction of the duty code undefined | Held for the plan: OUTBUF's header states that a higher d[5:0] raises the high share at ck, and its block bench measured duty rising with the code. The duty bench's check and the model's fitted dcc-to-duty table come with the duty bench and the logic. | part shown; pending (`case/duty_code_direction`) |
| R2-3 No bench checks the ring's own duty | Held for the plan: the `ring` bench measures duty at ck_ring at the states nearest 0.5 and 1.0 GHz at all 20 points, gated by the project's rows `ring_duty_min` (≥ 46%) and `ring_duty_max` (≤ 54%). Mismatch samples and the extracted ring come later. | part shown; pending (`case/ring_duty_mismatch`) |
