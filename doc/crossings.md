# Crossings

The five sign-off corners pair every process corner with one supply and one temperature, and
move resistors and capacitors together with the transistors. Before you count the corners as
closed, run each block's shortest bench once at the crossings that the specification's ranges
also allow:

| crossing | transistors | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| slow and cold | ss | 1.71 V | −40 °C | high (as the ss corner) |
| fast and hot at low supply | ff | 1.71 V | 125 °C | low (as the ff corner) |
| passives high | ff | 1.89 V | −40 °C | high |
| passives low | ss | 1.71 V | 125 °C | low |

`make crossings` runs them outside CI, one bench run at a time (`-j 1`), and leaves each run in
`build/signoff/crossings/BENCH.CROSSING/`. It ends non-zero when a run fails or a row that
signoff judges is missed. You can run some benches alone with
`make crossings CROSSING_BENCHES="divider ring"`.

`signoff sim` sets supply and temperature with `--at`, but it takes the resistor and capacitor
corner from the transistor corner. The bench `passives` (`benches/passives.py`) therefore
writes a copy of the corner's model header with the kit's resistor and capacitor files moved
to `low` or `high`, and runs the named bench with it. signoff does not judge rows on those runs
(they run under the bench name `passives`), nor the duty rows, which carry mismatch samples and
are left out by `--samples 0`. For those runs the table below compares the figures with the
rows' limits by hand.

## The current-fed ring at the crossings

`make crossings CROSSING_BENCHES="ring divider"` ran on the tree of commit `6ca0736` (the
current-fed ring) on 2026-12-21. Every ring and divider row holds at all four crossings.

| block | bench | crossing | figures | works | run folder |
|---|---|---|---|---|---|
| ring, bias | ring | slow and cold | f_lo 0.188 GHz, f_hi 1.041 GHz, overlap 77.9%, step 8.76%, duty 49.4…51.0% | yes | `ring.ss_cold` |
| ring, bias | ring | fast and hot, 1.71 V | f_lo 0.438 GHz, f_hi 1.517 GHz, overlap 88.3%, step 4.54%, duty 48.6…50.1% | yes | `ring.ff_hot_low` |
| ring, bias | ring | passives high | f_lo 0.254 GHz, f_hi 1.361 GHz, overlap 78.1%, step 8.56%, duty 49.7…52.2% | yes | `ring.ff_passives_high` |
| ring, bias | ring | passives low | f_lo 0.363 GHz, f_hi 1.298 GHz, overlap 88.4%, step 4.60%, duty 48.2…49.8% | yes | `ring.ss_passives_low` |
| divider | divider | slow and cold | ring top 1.048 GHz, test clock 1.258 GHz, count_errors 0 | yes | `divider.ss_cold` |
| divider | divider | fast and hot, 1.71 V | ring top 1.524 GHz, test clock 1.829 GHz, count_errors 0 | yes | `divider.ff_hot_low` |
| divider | divider | passives high | ring top 1.371 GHz, test clock 1.645 GHz, count_errors 0 | yes | `divider.ff_passives_high` |
| divider | divider | passives low | ring top 1.303 GHz, test clock 1.564 GHz, count_errors 0 | yes | `divider.ss_passives_low` |

Slow and cold is one of the ring rows' 20 points in CI as well, with the same figures. The
pump and duty benches were not run again at the crossings (`case/crossings_ring2` in
`signoff/pending` lists the rest). The sections below are the crossings of the first-cut ring.

## Results of the first cut

The ring, bias, divider and PFD simulated here are those of commit `184c233`. The duty
detector, buffer and pumps were working copies not yet committed, and each run folder keeps the netlist
that it simulated (`cells.spice`). The bias has no bench of its own and runs inside the ring,
divider, duty and pump benches. In every ring run its vmid settled at vdd/2. The duty bench
runs without mismatch at its row's four conditions (0.5 and 1.0 GHz, input duty 46% and 54%).

| block | bench | crossing | figures | works | run folder |
|---|---|---|---|---|---|
| divider | divider | slow and cold | ring top 1.114 GHz, test clock 1.336 GHz, count_errors 0 | yes | `divider.ss_cold` |
| divider | divider | fast and hot, 1.71 V | ring top 1.702 GHz, test clock 2.042 GHz, count_errors 0 | yes | `divider.ff_hot_low` |
| divider | divider | passives high | ring top 1.550 GHz, test clock 1.860 GHz, count_errors 0 | yes | `divider.ff_passives_high` |
| divider | divider | passives low | ring top 1.443 GHz, test clock 1.731 GHz, count_errors 0 | yes | `divider.ss_passives_low` |
| ring, bias | ring | slow and cold | f_lo 0.155 GHz, f_hi 1.110 GHz, overlap 57.9%, duty 49.4…49.7%, **band step 14.5%** | range yes, band step no | `ring.ss_cold` |
| ring, bias | ring | fast and hot, 1.71 V | f_lo 0.428 GHz, f_hi 1.706 GHz, overlap 63.0%, step 6.9%, duty 52.0…52.7% | yes | `ring.ff_hot_low` |
| ring, bias | ring | passives high | f_lo 0.214 GHz, f_hi 1.539 GHz, overlap 52.4%, duty 50.9…51.7%, **band step 15.6%** | range yes, band step no | `ring.ff_passives_high` |
| ring, bias | ring | passives low | f_lo 0.372 GHz, f_hi 1.448 GHz, overlap 59.4%, step 6.4%, duty 51.4…52.2% | yes | `ring.ss_passives_low` |
| duty detector, buffer, bias | duty | slow and cold | duty 50.54…51.16%, **average less crossing duty −1.01…−0.47%** | duty yes, average against crossing no | `duty.ss_cold` |
| duty detector, buffer, bias | duty | fast and hot, 1.71 V | duty 49.78…50.10%, average less crossing duty −0.01…+0.09% | yes | `duty.ff_hot_low` |
| duty detector, buffer, bias | duty | passives high | duty 50.01…50.26%, average less crossing duty −0.17…−0.01% | yes | `duty.ff_passives_high` |
| duty detector, buffer, bias | duty | passives low | duty 49.90…50.30%, average less crossing duty −0.06…+0.07% | yes | `duty.ss_passives_low` |
| PFD, pumps, bias | pump | slow and cold | **zero crossing 6.3…29.7 ps**, vhi 1.249 V, vlo 0.464 V | no | `pump.ss_cold` |
| PFD, pumps, bias | pump | fast and hot, 1.71 V | **zero crossing −18.0…58.1 ps**, vhi 1.255 V, vlo 0.461 V | no | `pump.ff_hot_low` |
| PFD, pumps, bias | pump | passives high | **zero crossing 20.1…56.2 ps**, vhi 1.388 V, **vlo 0.511 V** | no | `pump.ff_passives_high` |
| PFD, pumps, bias | pump | passives low | **zero crossing −22.5…46.8 ps**, vhi 1.255 V, vlo 0.462 V | no | `pump.ss_passives_low` |

Both ring misses are of the project's own band-step row (at most 9%, from the design review's
band budget), which is already listed as unmet in `signoff/pending`. Slow and cold is also one
of the ring rows' 20 points in CI, where the CI run of commit `feab861` gave the same 14.5%.
Passives high on fast transistors is not a CI point, and its 15.6% is the largest step seen so
far. A likely cause is that high capacitors enlarge the band unit while the fast transistors
keep the stage's own capacitance low. No separate run has checked that.

The duty detector and buffer hold the duty row (48…52%) at every crossing. At slow and cold
transistors the mean duty of ck, which the detector reads, lies 0.47…1.01% below its duty at
the vdd/2 crossings, against ±0.2% for the project's own row on that difference, so the trim
lands up to 1.2% high there (51.16% at 1.0 GHz with 54% input duty). None of the five CI corners
has ss transistors at −40 °C.

The integral pump's zero crossing of charge against phase error (the project's row, within
±10 ps at vint 0.40, 0.85 and 1.30 V) is missed at all four crossings, by up to 58 ps. The pump
circuits were still being changed when these runs were made, so run `make crossings
CROSSING_BENCHES=pump` again once they are committed. With passives high on fast transistors,
vlo trips at 0.511 V, 0.11 V inside the lower window edge of 0.40 V, which is the case that the
ground-referenced vlo threshold was meant to remove. At the other three crossings it trips at
0.461…0.464 V.

Each divider run took 162…203 s of CPU, each ring run 275…343 s, each duty run 23…48 s and each
pump run 824…1024 s. The pump bench runs two ngspice processes side by side.

## The ring's duty with mismatch

`make ring-mismatch` runs the ring bench with five mismatch samples at each corner, at that
corner's own supply and temperature (review case R2-3), and leaves the runs in
`build/signoff/ring.mismatch.CORNER/`. Its runs of 2026-12-22 on the tree of commit `816c663`,
the current-fed ring's drawing simulated from its merged extraction, gave these figures over the
five samples:

| corner | supply, temperature | ck_ring duty, least … greatest | largest band step | fastest band, least | slowest band, greatest |
|---|---|---|---|---|---|
| tt | 1.8 V, 27 °C | 46.96 … 49.68% | 6.56 … 6.81% | 1.2921 GHz | 0.3371 GHz |
| ss | 1.71 V, 125 °C | 46.70 … 48.78% | 6.91 … 7.20% | 1.1225 GHz | 0.2698 GHz |
| ff | 1.89 V, −40 °C | 47.49 … 50.51% | 6.11 … 6.34% | 1.4987 GHz | 0.4369 GHz |
| sf | 1.71 V, −40 °C | 46.78 … 49.64% | 7.03 … 7.28% | 1.0749 GHz | 0.2716 GHz |
| fs | 1.89 V, 125 °C | 47.03 … 48.77% | 6.00 … 6.25% | 1.3296 GHz | 0.3858 GHz |

Every sample meets the ring duty rows (46 … 54%), the band step row (at most 9%) and both range
rows at its point. The mismatch is overstated for devices drawn as several fingers: the merged
netlist gives such a device one instance with `m`, and the kit scales its mismatch by the
device's own `mult` parameter, which `m` leaves at 1, so the fingers share one draw instead of
averaging theirs. The figures are therefore pessimistic.

The runs of 2026-12-21 on the first-cut ring (tree of commit `bdc194b`) gave 48.72 … 53.23%
duty and band steps up to 10.21% at sf.
