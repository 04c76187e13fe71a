VIELO design review
===================

This table carries every finding of the reviews of VIELO: the plan's review (DR-1 to DR-10),
the cases of the second review of the plan (R2-1 to R2-3), the review of the first cut (FC-1 to
FC-12), the review of the revised plan (AR-1 to AR-5), the review of the second landing (SL-1 to
SL-12), the review of the revised ring plan (RR-1 to RR-5) and findings made later while
designing (L-1 and on). Each row gives the failing case, its severity, the fix or the reason for none, the
test or run that covers it, and its state.

A run is named by its bench and corner. ``signoff sim signoff/vielo.toml BENCH --corner C``
leaves it in ``build/signoff/vielo.sim.BENCH/spec/BENCH/C/``, and ``signoff run`` in
``build/signoff/vielo/spec/``. The state is **shown** when the named run shows the fix in full,
**part shown** when only part is shown (the rest is said), and **open** when the fix is not yet
shown. Every open item is also a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 24 26 10

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - DR-1
     - Band search counts a loop that is still closed: pre held only CP_INT, so the proportional path pulled every band to the target.
     - major
     - pre holds the PFD in reset, stops CP_PROP and ties vprop and vint to vmid; the ring is counted open loop.
     - The pfd bench's row pre_pulse at every corner: no up or dn pulse while pre is high with the feedback 1 ns late and early (0 ps at tt and ss, signoff sim runs). The planted patch tests/faults/pfd_pre_ignored.patch (the reset NAND's pre input tied off) gives 1271 ps pulses at ss and is a [[fault]] of signoff/vielo.toml. The model's pre behaves the same, and the cocotb case band_nearest_every_ndiv picks a band within one count of the nearest at every N (logic bench).
     - part shown
   * - DR-2
     - A one-sided search lands up to a whole band step from the target.
     - major
     - One more count of the neighbour, the nearer kept; 64-cycle counts; fine span 24...28%.
     - Logic bench, band_nearest_every_ndiv (N = 11 takes the band one count away: a tie at the 64-cycle resolution). The model bench logs the band, its landing and vint at lock for every N at every corner (CI run of commit 65b3f05).
     - part shown
   * - DR-3
     - Loss of lock is blind to vint at a rail.
     - major
     - CP_INT's vhi and vlo flags; 16 cycles of a flag is loss of lock and restarts band search.
     - Logic bench, vint_drift_relock: loss of lock at vint 1.253 V, relock in band 10. Flag thresholds on transistors in the pump bench.
     - shown
   * - DR-4
     - The ports did not join: CP_PROP had no vmid, the ring no bias input.
     - major
     - Ports as the architecture lists them.
     - Loop bench, run 1: vprop - vmid at lock (project row vprop_at_lock, +-50 mV): -0.65...-0.01 mV at the five corners (CI run of commit 65b3f05).
     - shown
   * - DR-5
     - A 5-bit duty code could not give both step and range.
     - major
     - dcc[5:0], step <= 0.8% at ss 1 GHz, range >= +-6% at ff 0.5 GHz, final compare of the two bracketing codes.
     - Logic bench, duty_trim_lower_nearer and duty_trim_upper_nearer. Bench duty_range: largest step 3.17% at ss 1 GHz (codes 62 to 63), range 43.7...57.4% at ff 0.5 GHz with two small falls. The duty row's 200 runs land within 49.53...50.47% (CI run of commit 65b3f05).
     - open (dr5/duty_step)
   * - DR-6
     - The phase-margin target ignored the PFD's sampling.
     - major
     - T_ref/2 delay in T(s), f_3 about 16 MHz, f_z <= 0.375 MHz, design window 1.5...4.0 MHz.
     - Model bench at every corner (CI run of commit 65b3f05): bandwidth 1.90...3.22 MHz over N and corners, least phase margin 59.7 deg, the magnitude of 1 - H at 10 MHz at most 1.35.
     - shown
   * - DR-7
     - Supply cancellation fitted in DC is lost at 10 MHz.
     - major
     - K_vdd measured with a 10 MHz sine on the whole supply, pumps attached; filter capacitors to the mirror's source rail.
     - kvdd bench at every corner (project row kvdd, 150 MHz/V): 51.2 (tt), 54.5 (ss), 44.7 (ff), 69.0 (sf), 40.1 (fs) MHz/V on the current-fed ring (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it). See SL-3.
     - shown
   * - DR-8
     - The ring's range did not cover process, supply, temperature and extraction.
     - major
     - 32 bands, largest step <= 9%, code spread printed, bands re-centred after extraction.
     - Ring bench at all 20 points (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it): range_low 0.468 GHz, range_high 1.041 GHz, overlap >= 75.9%, band step <= 8.76% on junction areas and the drawing's wire budget; the code spread is printed by CI. Extraction comes with the second drawing.
     - part shown; open (dr8/code_spread, dr8/range_budget, layout/ring)
   * - DR-9
     - The checks did not fit CI.
     - major
     - Short faults, matched detector filter, T/200 only in measuring windows, stage times printed.
     - .ci/run prints each stage's time and each bench's CPU time. The CI run of commit 6061540 (clean clone, empty HOME, 8 cores) took 1787 s and 199 core-minutes, every core busy to the end of the spec check. The landing CI of commit d82ec60 took 4668 s on a machine about 3.5 times slower per CPU-second (doc/failures.md, benches, item 42).
     - part shown: met on 8 cores here, not on the landing machine (dr9/ci_time)
   * - DR-10
     - A divide-ratio change could load a mixed modulus.
     - minor
     - ndiv changes only while pre = 1; the divider loads n at its own terminal count.
     - Logic bench, ndiv_write_relock: an NDIV write while locked changes ndiv once, with pre high, and relocks at 600 MHz.
     - shown
   * - R2-1
     - The K_vdd bench missed ripple through vmid and R_P.
     - minor
     - The kvdd bench moves the whole supply with both pumps attached and idle.
     - kvdd bench at every corner; the model bench takes K_vdd the same way at every corner (CI run of commit 65b3f05).
     - shown
   * - R2-2
     - The direction of the duty code was undefined.
     - minor
     - A higher code raises the high share at ck.
     - Duty bench: it fails when a higher visited code lowers duty by more than 0.05%; the model's duty table rises with the code. Bench duty_range (by hand) still finds a 0.10% fall at codes 10 to 11 at ff, 0.5 GHz.
     - part shown (case/duty_range_r2_2)
   * - R2-3
     - No bench checked the ring's own duty.
     - minor
     - Ring duty at ck_ring at 0.5 and 1.0 GHz, project rows ring_duty_min and ring_duty_max (46...54%).
     - Ring bench at all 20 points on the drawn ring's extraction (CI run of commit 816c663); make ring-mismatch on that extraction, 5 samples at each corner at its own supply and temperature: 46.70...50.51% (runs of the tree of commit 816c663, doc/crossings.md).
     - shown
   * - FC-1
     - The ring's frequency rises with vdd (+255...+606 MHz/V), so the plan's cancellation adds to the error.
     - major
     - The current-fed ring (SL-3) in place of the first cut's starved stages: its frequency follows one cascoded feed current, not the supply.
     - kvdd bench at every corner: 51.2 (tt), 54.5 (ss), 44.7 (ff), 69.0 (sf), 40.1 (fs) MHz/V (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it). Three attempts on the first-cut stages are in doc/failures.md.
     - shown
   * - FC-2
     - Flicker of a tiny reference diode sets the ring's jitter.
     - major
     - The current-fed ring's fixed leg filtered at 15 kHz on 22 pF with 120 um2 of feed; the first cut's diodes are gone (SL-2).
     - Model bench at every corner: 8.33 (tt), 9.56 (ss), 8.33 (ff), 9.74 (sf), 8.55 (fs) ps, the ring's control path 5.2...6.5 ps (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it).
     - shown
   * - FC-3
     - CP_INT loses charge every cycle at sf (zero crossing +78 ps).
     - major
     - Charge balance by construction.
     - Pump bench at every corner (project row pump_zero_cross, +-10 ps): 3.4, 11.0 and 19.7 ps at vint 0.40, 0.85, 1.30 V at tt, up to +60.8 ps at ss. Attempt 2 measured the cause (the balance loop's offset on the steered nodes, the dn switch's turn-on) and tried five variants, none kept; attempt 3 (idle legs' gates to their rails, aligned local steering drive) reached +23.6 ps worst on a scratch copy, not kept (doc/failures.md).
     - open (vielo:spec:pump_zero_cross)
   * - FC-4
     - The lock runs did not resolve charge a cycle.
     - major
     - Charge-accurate options wherever lock or charge is judged, with the floor printed.
     - Loop bench, run 1 at reltol 1e-4 and chgtol 1e-16 by Gear integration (within 0.04 ps of trap at a factor of 1), with its floor (floor1_ps, 0.8...7.2 ps); pump bench at trap with a factor of 7. Runs 2 and 3 use default tolerances with their own floor (floor2_ps) for CPU.
     - part shown (fc4/ten_cycle_options, fc4/settle_options)
   * - FC-5
     - The whole-loop run did not fit CI at five corners.
     - major
     - The specification's two runs: a settling run with a fitted phase integrator, then ten cycles on transistors.
     - Loop bench at every corner (CI run of commit 6061540, the ring's extraction): every lock row met at all five corners, 61 core-minutes and 13.7 minutes its largest run, inside a CI of 1787 s.
     - part shown (the landing machine's CI over 60 min: dr9/ci_time)
   * - FC-6
     - The detector reads the average, the row reads the crossings.
     - major
     - Last stage with equal rise and fall; 8 + 8 common-centroid divider; larger input pair.
     - Duty bench prints average less crossing duty (project rows duty_avg_vs_cross): -0.166...+0.089% in the 200 runs of the CI run of commit 65b3f05; -1.01% at the ss, -40 C crossing. The planted swapped output stage is caught (fault entry).
     - shown
   * - FC-7
     - The buffer's first stage is not the required form.
     - major
     - Two inverter groups with code-selected pull-up and pull-down legs.
     - Attempts 2 to 4 in that form missed step or range (doc/failures.md); the capacitor-bank stage stays.
     - open (block/outbuf_first_stage)
   * - FC-8
     - vlo follows vdd.
     - minor
     - None now. The current-fed ring's integral pair compares vint with vq, which follows vmid = vdd/2, so the window's lower edge moves with vdd as the ladder's vlo does, and a ground-referenced threshold would miss it. A PTAT threshold drifted 80...155 mV over temperature (doc/failures.md, integral pump, item 14).
     - Pump bench: vlo 0.456...0.511 V over the corners and crossings (doc/crossings.md). Frequency against vint in band 8 at tt and at ss, 125 C, at 1.71 and 1.89 V (scratch sweeps of the tree of commit 36422ac): the leg loses its gain between 0.25 and 0.45 V at 1.71 V, about 0.05 V higher at 1.89 V, and the ladder's vlo moves 0.048 V.
     - shown (reason for no fix)
   * - FC-9
     - No run showed the divider at the ring's top frequency at any corner.
     - minor
     - Divider bench at N = 10, 11, 19, 20 at 1.2 times the ring's fastest frequency.
     - Divider bench at every corner, project row divider_count (CI run of commit 1d31b87).
     - shown
   * - FC-10
     - The measurement tests missed a factor of 2.
     - minor
     - White-jitter case at 3%, a full and truncated pair, duty from a falling edge, the spur's 100 MHz part, the phase error's sign.
     - make test: tests/test_measure.py.
     - shown
   * - FC-11
     - Reported figures came from a run that was not the landed one.
     - minor
     - Every figure from the CI run of the commit that reports it, with its verdict line.
     - README results table.
     - shown
   * - FC-12
     - The lock figures were taken while vint still moved.
     - major
     - The settling run goes on until vint's slope over the last 20 cycles is within 0.2 mV/us, and prints it.
     - Loop bench, vint_slope_mv_per_us beside the lock rows.
     - shown (run 1 at every corner: slope within 0.08 mV/us)
   * - AR-1
     - The corner lock rows could pass with the ring's control dead.
     - major
     - 200 ps offset; correction only when the pumps oppose it, the error halves and the cycles follow the model; fits with vprop and the step response; hand-over error printed.
     - Loop bench, run 2 at every corner (lock_count, lock_correction against the fit alone, handover_ppm, fit_offset_ppm): correction_ok 1 at tt, ss, ff and fs (model within 26.5...37.5 ps), 0 at sf (48.8 ps); fit_offset_ppm 252...593 (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it). The model-row fault is the ring's filter capacitor on the wrong rail (tests/faults/ring_filter_cap_to_vss.patch), caught by supply_jitter: 387 ps at ff and 497 ps at sf (signoff sim runs of the patched tree of commit 3c4228b).
     - part shown (vielo:spec:lock_correction at sf)
   * - AR-2
     - The supply trim had the wrong sign for a current-limited ring.
     - major
     - No trim: the current-fed ring has no term in vdd of its own.
     - kvdd bench: the stages' own K_vdd with the feed gates held is -25.5 (tt), +29.0 (ss), -21.1 (ff), -40.9 (sf), +17.7 (fs) MHz/V (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it).
     - shown
   * - AR-3
     - CI could not fit.
     - major
     - The settling run's ring and divider give only feedback edges; the whole transistor run is make sim; per-bench CPU printed.
     - Loop bench run 1 (about 0.1 CPU-s a simulated ns by Gear integration, 2.1 s a reference cycle, in the CI run of commit 6061540); .ci/run prints CPU by bench. CI of commit 6061540: 1787 s on 8 cores; the landing machine's CI of commit d82ec60: 4668 s.
     - part shown (dr9/ci_time)
   * - AR-4
     - The whole transistor run had no accuracy floor.
     - minor
     - Floors printed beside every lock figure.
     - Loop bench prints floor1_ps (0.66...5.58 ps) and floor2_ps (0.0 ps) at every corner (CI run of commit 6061540). make sim prints floor_ps from behavioural blocks started in lock over as many cycles: 0.0 ps pp beside a wander of 11.3 ps pp (tree of commit 1f150ad; doc/failures.md, benches, item 40).
     - shown
   * - AR-5
     - Two length rules for the ring collided; control-node poles near the loop.
     - major
     - One length rule, control-node poles >= 25 f_c, a vprop step response in the fits.
     - Model bench at every corner: the fitted control-node pole 181 (ss) ... 244 (ff) MHz, least phase margin 58.4 deg (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it); project row ctrl_pole.
     - shown
   * - SL-1
     - No junction areas in seven of the eight blocks: the ring ran 14% fast at ss, -40 C, 1.71 V, which hid a range_high near 0.96 GHz.
     - major
     - Junction areas and perimeters on every transistor of every block (W x 0.29 um and 2(W + 0.29) um an end, a diffusion shared by two fingers or a series pair halved between them). With them the PFD's reset pulse reached 306.4 ps at ss; its NAND stack was widened to 0.84 um and its delay resistor lengthened to 1.1 um.
     - Every block's bench at tt before and after (signoff sim runs of commit 42f9170): reset pulse 221.6 / 276.8 / 173.6 / 262.3 / 207.1 ps at tt / ss / ff / sf / fs, divider 0 count errors, duty unchanged, pump zero crossing -8.2 / 9.0 / 19.4 ps at tt. Every row on junction areas in CI run of commit 6ca0736; ff from a signoff sim run of the commit after it.
     - shown
   * - SL-2
     - The ring's control-path flicker set the jitter: a 2/0.3 um diode at gm/I 3.8 /V gave 19.5 ps, and a 2.5 MHz reference filter let the constant-gm core add 13 ps.
     - critical
     - The current-fed ring: its fixed leg from a reference filtered at 15 kHz on 22 pF (144 um2 of feed at gm/I about 6 /V), both V-to-I legs degenerated pairs with their tails and cascode gates filtered at 60 and 90 kHz.
     - Model bench at every corner, jitter by source and device: 8.33 (tt), 9.56 (ss), 8.33 (ff), 9.74 (sf), 8.55 (fs) ps, the ring's control path 5.2...6.5 ps (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it).
     - shown
   * - SL-3
     - The first-cut stages were switch-limited under standard PMOS, so their own K_vdd moved -46...+240 MHz/V, a spread that no trim of one sign cancels.
     - critical
     - Three LVT inverters on their own supply node vrs, fed from vdd by cascoded PMOS sources whose gates return to vdd; no term in vdd of the ring's own.
     - kvdd bench at every corner: 51.2 (tt), 54.5 (ss), 44.7 (ff), 69.0 (sf), 40.1 (fs) MHz/V (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it).
     - shown
   * - SL-4
     - The jitter estimate counted vmid twice, named the constant-gm core as the vmid buffer, took the kick-derived gain 13.5% above the fitted K_I and weighted pump flicker by D.
     - major
     - vprop on a quiet source in the ring's noise run, the ring's common sources scaled by the square of the fitted over the kick-derived gain (printed), pump flicker by D squared, the divider and PFD figure called a lower bound, shares printed by device.
     - Model bench: ring_gain_ratio 0.898...0.939 (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it); 30.38 to 26.10 ps at tt on the first-cut ring (commit 95bc5b9).
     - shown
   * - SL-5
     - The ring's drawing carried a general channel router and 68...73 fF of wire on each ring node against a 3 fF estimate.
     - major
     - Second drawing (layout/ring.tcl): kit generators placed by hand, three stages in a row with point-to-point nodes, each band switch under its bit's bottom plate through a via stack, feed and control inside a closed substrate guard ring; none of the first drawing's routing procedures. Its extraction gives 42.2, 42.2 and 48.5 fF on x1, x2, x3 and 1.33...1.79 fF a unit on the bottom plates, of which the kit's MIM unit alone accounts for about 16 fF a node and 1.1 fF a unit, so the budget cannot be met with that unit; its fastest band at vint 1.30 V falls to 0.910 GHz at ss, -40 C, 1.71 V.
     - signoff run of signoff/ring.toml in the CI run of commit 07bdf13 (SIGNOFF PASS: DRC, LVS, extraction, ring_span on the extraction at 20 points, least 3.32 at ff, 125 C, 1.89 V, and the planted narrow-NMOS fault caught by LVS); signoff extract of the drawing of commit 0bb212f for the wire; ringcell band 0 at 20 points on the drawing of commit e500829.
     - open (sl5/ring_drawing_budget; layout/ring_in_loop: range_high on the extraction, the loop on the extracted ring)
   * - SL-6
     - The duty bench reads the detector through an ideal source set to the integrated mean.
     - major
     - Each decision is dd from the comparator at the end of a transient of buffer and detector on the rippled supply, started with the detector's filter at the code's mean and buffer, bias and driver at the state that a short run of the code reached (alterparam and reset), read after three periods of ck; no source between buffer and detector.
     - Duty row at all five corners with 10 samples, 0.5 and 1 GHz, 46 and 54%: 49.447...50.566% (signoff sim runs of commit c817e4c).
     - shown
   * - SL-7
     - The agreement rows did not test the transistor ring: lock_correction handed the model the transistor ring's offset from its fit.
     - major
     - lock_correction judged against the model with this corner's fit alone, the ring's offset from the fit printed beside it. Its main cause was the fit sweep's history (L-13): the band refit now starts at the lock point. make sim recorded.
     - Loop bench, run 2 at every corner: correction_ok 1, the model within 14.1...20.9 ps, the ring 71...144 ppm off its fit (CI run of commit 1df15f3; 252...593 ppm and 48.8 ps at sf before); make sim at tt on the tree of commit 9e2efea: 1.96 ppm, 4.81 ps wander (floor 11.5 ps), model within 2.71% of the step.
     - shown (sl7/fit_offset_cause: the ring's creep after its start remains)
   * - SL-8
     - A calibration at the edge of reach never reports failure; band search accepts any count within 7 of the target.
     - major
     - Band search keeps a band only within ACCEPT_LO...ACCEPT_HI, the reach to the window flags less one count (reset 57...76 from the tt reach of 17.1% and 14.5%). The error state follows a second loss or lock time-out without ready, or a count not completed within 32 cycles; ERROR gives the cause, and the bring-up library returns calibration failure with it.
     - Logic bench (signoff sim run of commit 091c1fb): a band 11.5% fast at N = 10 ends in the error state after two closings, the longest lock 12 periods; with the model's own reach as window it is refused at once; fb stopped during a count gives the error after 77 periods (bound 98); the library's edge-of-reach and fb-stopped cases.
     - shown
   * - SL-9
     - The band override leaves the pump codes stale, and a BAND write while locked moves the band with the loop closed.
     - major
     - The applied band is loaded only while pre is high, the pump codes are taken as pre falls for the ratio and band about to apply, and an override preset holds pre for 12 cycles.
     - Logic bench (signoff sim run of commit 091c1fb): a ratio change under the override holds pre 12 periods and applies (2, 8) for N = 12 where the stale entry gave (4, 11); a BAND write while locked leaves band, codes and lock unchanged for 300 periods, and the restart moves the band with pre held 12 periods.
     - shown
   * - SL-10
     - The pump-code table costs three times the logic's power budget (2.82 mW routed).
     - minor
     - A constant table with one writable override entry, six dlclkp_1 clock gates, and a clock tree of clkbuf_4 and clkbuf_8.
     - Flow bench (signoff sim run of commit 091c1fb): 0.739 mW with 231 flip-flops (0.973 mW with reset held at the flow's stock input activity).
     - shown
   * - SL-11
     - The pump row is measured at integral code 3 only, with the idle legs' channels on the steered node.
     - minor
     - CP_INT's binary legs are passed to their bias line when selected and held at their rails otherwise, with the source switches on pre alone; CP_PROP's cells are selected at their gates and its source switches are gone. The pump bench sweeps integral codes 1 and 3.
     - Pump bench at every corner (signoff sim runs of the tree of commit 680ed0d): code 3 worst +32.3 ps (before, +59.8), code 1 worst +69.6 ps; pump_gain_code1 met (0.0087 fC/ps least).
     - shown (the row stays open: vielo:spec:pump_zero_cross)
   * - SL-12
     - The buffer's required form cannot meet step and range with MOS-strength legs.
     - major
     - Attempt 5 (starved leg cells, scratch, not kept): the off halves' starving devices stay on and their nodes float near the rail, so every edge shares 40...180 fF of charge with them; switching the starving gates too removes the sharing (17...27% span at ff, 0.5 GHz) but the top codes no longer settle at ss, 1 GHz, and the form needs about 270 transistors against 62. The capacitor-bank buffer stays.
     - doc/failures.md, output buffer, item 7.
     - open (block/outbuf_first_stage)
   * - RR-1
     - A fixed-leg filter slower than 100 kHz holds the ring tens of percent off for microseconds after en and sends band search to the wrong bands.
     - major
     - A start-up kick, timed from the ring's own reference, shorts the fixed leg's, the tails' and the cascodes' filters while en is low and for 0.52...0.95 us after it rises; a booster of three diode units settles fg within it, a native switch ntf, and 25 fF from en keeps vq's dip out of fd (L-24).
     - make startup (benches/startup.py: band 12, the ring with its bias from a cold enable, 12 us, against its own last microsecond and against the band table's reading from the operating point; the drawn ring's merged extraction; circuits of commit 42c33d7): from the first count on, the ring runs within 0.46 (tt), 0.43 (ss), 0.32 (ff), 0.52 (sf), 0.16 (fs) and 0.57% (ss, -40 C, 1.71 V) of its settled frequency, and the table reads 0.07...0.32% below it. The model bench's cold start follows the ring against that reading: lock_time 12.60 us worst over the corners (CI run of commit f47cdf0). The kick ends 0.21 us before the first count at ss, -40 C, 1.71 V, under the 0.3 us asked.
     - open (rr1/kick_end_margin)
   * - RR-2
     - Reading the detector after 8 tau in every decision does not fit CI.
     - major
     - As SL-6: each read starts from the code's settled state and runs three periods.
     - The 220 runs of the duty row print cpu_s: 30.9 CPU-s a run on average, against about 36 in the CI run of commit 6ca0736 (signoff sim runs of commit c817e4c).
     - shown
   * - RR-3
     - The fixed-leg filter resistor's own noise was missing from the budget.
     - major
     - Pole at 15 kHz on 22 pF; the resistor's share printed as jitter_ring_filter_ps.
     - Model bench at every corner: 0.35...0.66 ps (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it).
     - shown
   * - RR-4
     - A vrs pole at 25 f_c costs the phase margin.
     - major
     - 0.3 pF on vrs, the proportional mirror's diode small at L = 0.35 um, and a project row on the fitted control-node pole (ctrl_pole, at least 165 MHz).
     - Model bench at every corner: 181 (ss) ... 244 (ff) MHz (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it).
     - shown
   * - RR-5
     - The integral leg is dead at the bottom of the window when cold.
     - major
     - A native NMOS pair against the ring's own vdd/2 reference: it conducts down to vint 0.2 V at -40 C; the fit prints the reach from vmid to each window flag.
     - Model bench at every corner: 15.6...18.5% below vmid, 12.4...15.7% above (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it).
     - shown
   * - L-1
     - The kit's xhigh-poly model has a false high-voltage operating point.
     - major
     - Linear high-poly V-to-I resistors; the ring bench fails an untuned band.
     - Ring bench at all 20 points.
     - shown
   * - L-2
     - Phase wander of 34.3 ps at sf in the first cut's whole-loop run.
     - major
     - Charge-accurate options (FC-4) and a settling run that ends only when vint is still (FC-12).
     - Loop bench at sf, run 1 (CI run of commit 1d31b87).
     - shown (sf 0.75 ps)
   * - L-3
     - Bypass with a loose vntol gives a false operating point of the bias and detector at ff.
     - major
     - No run uses device bypass (vielo/spice.py). The same false point had made the ring creep by up to 35% behind its bias filter in every ring deck, voided the loop at ff and put five ring points off.
     - Loop bench at ff, ring bench at 20 points, duty bench at ff (CI run of commit 65b3f05).
     - shown
   * - L-4
     - The ten-cycle runs started off the loop's state: a pump on in the PFD's operating point (130 fC into C_I in 2 ns at fs), and a refit at another time step than the whole loop (0.15% apart).
     - major
     - Snapshots of the running PFD and pumps beside the ring's; the band refit at the whole loop's step, centred on the lock vint; the model started at the ring's measured frequency.
     - Loop bench, run 2 at every corner: correction_ok 1, model within 15.8...27.9 ps (CI run of commit 65b3f05).
     - shown
   * - L-5
     - The pump codes followed the table at every clock, so a table write or a band override changed both pump currents in a closed loop, where a code change disturbs the pumps' bias lines for about 0.33 us.
     - minor
     - The logic loads the pump codes only while pre holds the loop open, as it does the divide ratio; a write takes effect at the next search or restart.
     - Logic bench, pump_table_registers (codes unchanged after a write while locked, the written entry applied after a restart).
     - shown
   * - L-6
     - The loop and power benches ran fixed pump codes (3 and 9), where the register table gives a proportional code of 10 at N = 16 in band group 1 (ff and fs) and at N = 20 in group 0.
     - minor
     - Both benches take the preset codes from rtl/vielo_pump_table.svh for their ratio and band, as the model bench does.
     - Loop bench at ff (band 13, codes 3 and 10): freq error 0.64 ppm, wander 0.23 ps, count 0, correction_ok 1 with the model within 26.8 ps, spur -50.5 dBc (signoff sim run); the other corners in the whole CI run of the commit.
     - part shown
   * - L-7
     - The kit's res_xhigh_po body expression overflows while ngspice seeks the ring's operating point at tt, 1.8 V, 27 C (not one of the CI points).
     - minor
     - The current-fed ring has no res_xhigh_po.
     - Ring bench at all 20 points (CI run of commit 6ca0736; ff from a signoff sim run of the commit after it).
     - shown
   * - L-8
     - The routed logic draws 2.82 mW at 50 MHz against the architecture's 1 mW for the logic: 542 flip-flops clocked every cycle, most of them the pump-code table.
     - minor
     - As SL-10.
     - As SL-10.
     - shown
   * - L-9
     - At T/50 (40 ps) the duty runs at 0.5 GHz were numerically noisy: +-4 ps on high times and +-0.15% on one-period means, which also made the ff sweep fall at codes 10 to 11 (review case R2-2).
     - minor
     - A largest step of 20 ps in the duty benches.
     - Rows duty_rise_ss 0.67% and duty_rise_ff 0.188% (least steps, both rising; signoff sim runs of commit c817e4c).
     - shown
   * - L-10
     - Three wrong measurements passed every test: duty_pct ignoring its end time, phase_wander_ps taking the first window, settling_time_s two cycles late.
     - minor
     - A duty step at a known time, a phase ramp flat only in its last window, a settling case exact to the reference edge.
     - make test (tests/test_measure.py): each slip, applied to a scratch copy of vielo/measure.py, fails the new cases and passes the earlier ones.
     - shown
   * - L-11
     - The pump bench's 800 ns start left the balance loop ringing at vint 0.40 V (+-0.035 fC a cycle, 0.8 us period), which moved the code-1 crossing at tt by 4 ps.
     - minor
     - Every sweep starts from the saved state of one warm-up run.
     - Scratch runs at tt, 60 cycles at a fixed phase from each start.
     - shown
   * - L-12
     - Since SL-11 a pump-code change kicks CP_PROP's bias lines harder: 12% of its current 80 ns after pre falls, 92% after 280 ns (73% and 99% before; code 9 to 15, scratch runs at tt).
     - minor
     - None yet: pre held about 0.5 us after a code change.
     - None yet.
     - open (cp_prop/code_change_kick)
   * - L-13
     - The band fit carried its sweep's history: each vint or vprop step kicks the ring's slow nodes (vq, the fixed leg's gate), which keep it for microseconds, so the fit ran 252...593 ppm off the ring at its lock point and lock_correction missed at sf (SL-7).
     - major
     - The band refit starts its sweep at the lock point, the one state at its own operating point.
     - Loop bench at sf (signoff sim run of commit 688c255): correction_ok 1, model within 19.2 ps (48.8 before, limit 40), ring 128 ppm off its fit (593 before).
     - shown
   * - L-14
     - CI at -j 16 failed on time-outs (CI run of commit 8215200, 5300 s): runs waiting for an ngspice slot polled for it and the first to poll took it, so while the settling and model runs held most slots a duty run waited 10.8 minutes against its 10 and was stopped (clean-clone run of the same commit here).
     - major
     - Slots served in turn from a ticket queue, the settling runs on at most five of eight slots, every bench's minutes at least twice its longest run at -j 8.
     - CI run of commit 07bdf13: 4876 s, no time-out, no duty run over 5.2 minutes; make test (tests/test_spice.py: served in turn, the long-run cap, a dead ticket skipped).
     - shown
   * - L-15
     - On the drawing's extraction the fastest band at vint 1.30 V falls to 0.9096 GHz at ss, -40 C, 1.71 V (0.9728 at sf, -40 C, 1.71 V; 0.9798 at ss, 125 C, 1.71 V), under range_high's 1.0 GHz; vielo's ring bench on the extraction gives 0.8665 GHz there.
     - major
     - The feed legs' output devices and cascodes 1.275 times wider, drawn (finger counts kept), with the pump-code table refitted on the extraction at tt (unreachable groups take the nearest reachable group's codes).
     - Ring bench at all 20 points on the merged extraction in the CI run of commit 816c663: range_high 1.0346 GHz least (ss, -40 C, 1.71 V), range_low 0.4827 GHz greatest (ff, 125 C, 1.89 V), band step at most 7.59%; ringcell on Magic's own extraction in signoff/ring.toml, ring_span least 3.27.
     - shown
   * - L-16
     - The model bench stops on the extracted ring: its noise run names the schematic's filter resistor xring.xrfix, which the extraction splits into segments; and the extracted ring costs 2.7 times the schematic's CPU a simulated ns, as every parallel device and resistor segment is its own instance.
     - major
     - The filter resistor is found as the resistor-only path between fd and fg in the simulated netlist; make extracted merges Magic's parallel fingers and band units into one instance with m (layout/merge.py, 449 instances into 199), and signoff matches that netlist with the schematic before each run.
     - Model bench at all five corners on the merged extraction in the CI run of commit 816c663; ringcell at ss, -40 C, 1.71 V gave 0.9096 and 0.1762 GHz on Magic's and on the merged netlist alike, at 0.547 and 0.146 CPU-s a simulated ns (signoff sim runs of commit ccfeac3).
     - shown
   * - L-17
     - On the extraction the control pole at ss falls to 150.6 MHz against the row's 165 (model bench, CI run of commit 378f7b4, stopped before its end): the drawing puts about 125 fF of wire on vrs beside XCvrs's 0.2 pF.
     - major
     - XCvrs 5 um square (about 55 fF), drawn, so that vrs carries about the planned 0.2 pF with its wire; the same fitted step rerun by hand gave 150.7, 164.9, 169.0, 172.7 and 182.1 MHz for XCvrs 10, 7, 6, 5 and 0 um square.
     - Model bench in the CI run of commit 816c663: ctrl_pole 173.7 MHz least (ss).
     - shown
   * - L-18
     - The pump-code table could not be refitted on the re-centred ring: entries for band groups that cannot reach a ratio inside the vint window were fitted at an extrapolated vint, where K_I came out negative (math domain error).
     - minor
     - Such entries take the codes of the nearest group that can reach the ratio; the table now holds integral codes 1 to 3 and proportional codes 7 to 9.
     - Model bench in the CI run of commit 816c663: bandwidth 2.00 ... 2.75 MHz over N and corners, phase margin at least 58.4 degrees; logic bench met.
     - shown
   * - L-19
     - The divider bench stops at sf on the extracted ring: it reads the ring's output pair's middle node against vdd, and that node swings only 0.05...1.21 V there (CI run of commit 816c663).
     - minor
     - The middle node's rise time is taken on its own settled swing.
     - Divider bench at sf (signoff sim run of commit 5378f36): divider_count 0; divider_count 0 at every corner in the CI run of commit 6061540.
     - shown
   * - L-20
     - The pump bench stops at ss transistors with resistors and capacitors low, a crossing outside the five corners: vmid moves 1.08 mV from the warm-up's snapshot in its first sweep, over the bench's 1 mV bound (make crossings on the tree of commit 4966220).
     - minor
     - None yet: the bound stays. A 3 us scratch warm-up shows vmid still creeping 0.34 mV from 0.8 to 3 us there, less than the sweep's move, so the cause is not yet known.
     - make crossings CROSSING_BENCHES=pump (doc/crossings.md).
     - open (case/crossings_pump_passives_low)
   * - L-21
     - CI's last minutes ran on few cores: the power bench, which signoff starts after the duty row's 200 runs, ran alone for its last 90 s, and the planted ring filter fault reran the model at five corners (295 s; CI run of commit d82ec60).
     - minor
     - The fault reruns a tt-only copy of the supply-jitter row, and the power bench's ngspice runs go ahead in the queue.
     - CI run of commit 6061540: every core busy to the end of the spec check, faults 176 s, 1787 s in all.
     - shown
   * - L-22
     - make sim's floor run measured the behavioural loop's own settling (48.3 ps pp, not settled), not the options' floor (make sim on the tree of commit 816c663).
     - minor
     - The floor run starts the behavioural blocks in lock and runs as many cycles with the same options.
     - make sim on the tree of commit 1f150ad: floor_ps 0.0 beside a wander of 11.3 ps pp.
     - shown
   * - L-23
     - Band 31 at vlo ran 0.5094 GHz at ff, 125 C, 1.89 V: N = 10 could not lock.
     - major
     - Bands read at the flags; units 1.85 um, XRq3 2% shorter.
     - CI run of commit 1b5ab9c: range_low 0.481 GHz.
     - shown
   * - L-24
     - After a cold enable the ring ran up to 3.35% slow through band search: the kick ended before fg, ntf and vq had settled.
     - major
     - Kick booster on fd, native switch on ntf, 25 fF from en to vq.
     - make startup: within 0.47% from the first count.
     - shown
   * - L-25
     - N = 20 at ss, -40 C, 1.71 V: band search's own sequence counted band 0 57.84, under ACCEPT_LO; XMf sat at triode's edge.
     - major
     - XRc 30 kohm, XRq3 60 um.
     - band0_count_cold 59.07 (CI, f47cdf0); ctrl_pole at ss fell to 159.3 MHz.
     - open (vielo:spec:ctrl_pole)
