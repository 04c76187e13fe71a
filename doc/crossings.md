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

## The drawn ring at the crossings

`make crossings` ran all four benches on 2026-12-22 on the tree of commit `4966220`, with the
ring simulated from its merged extraction, one make for each bench side by side. The ring and
divider rows below come from `make crossings CROSSING_BENCHES=ring` and
`CROSSING_BENCHES=divider` on 2026-12-23 on the tree of commit `b72ee38`, whose ring has 1.85 µm
band units and whose ring bench takes each band's ends at the flag thresholds that it measures
at the same crossing. Every ring, divider and duty row holds at all four crossings. The integral
pump misses its zero-crossing row at each crossing where it ran, as it does at the five corners.

| block | bench | crossing | figures | works | run folder |
|---|---|---|---|---|---|
| ring, bias, integral pump's flags | ring | slow and cold | f_lo 0.1998 GHz, f_hi 1.027 GHz, overlap 76.8%, step 8.00%, duty 46.83…49.22%, flags 0.4645 / 1.2497 V | yes | `ring.ss_cold` |
| ring, bias, integral pump's flags | ring | fast and hot, 1.71 V | f_lo 0.4407 GHz, f_hi 1.4947 GHz, overlap 82.0%, step 6.09%, duty 48.12…49.24%, flags 0.4617 / 1.2548 V | yes | `ring.ff_hot_low` |
| ring, bias, integral pump's flags | ring | passives high | f_lo 0.2707 GHz, f_hi 1.3468 GHz, overlap 78.3%, step 7.74%, duty 48.63…51.20%, flags 0.5113 / 1.3884 V, vmid 0.945 V | yes | `ring.ff_passives_high` |
| ring, bias, integral pump's flags | ring | passives low | f_lo 0.3725 GHz, f_hi 1.2904 GHz, overlap 81.9%, step 6.20%, duty 47.01…48.53%, flags 0.4617 / 1.2548 V | yes | `ring.ss_passives_low` |
| divider | divider | slow and cold | ring top 1.047 GHz, test clock 1.256 GHz, count_errors 0 | yes | `divider.ss_cold` |
| divider | divider | fast and hot, 1.71 V | ring top 1.517 GHz, test clock 1.821 GHz, count_errors 0 | yes | `divider.ff_hot_low` |
| divider | divider | passives high | ring top 1.328 GHz, test clock 1.594 GHz, count_errors 0 | yes | `divider.ff_passives_high` |
| divider | divider | passives low | ring top 1.307 GHz, test clock 1.568 GHz, count_errors 0 | yes | `divider.ss_passives_low` |
| duty detector, buffer, bias | duty | slow and cold | duty 50.03…50.17%, average less crossing duty −0.139…−0.053% | yes | `duty.ss_cold` |
| duty detector, buffer, bias | duty | fast and hot, 1.71 V | duty 49.77…49.98%, average less crossing duty +0.029…+0.057% | yes | `duty.ff_hot_low` |
| duty detector, buffer, bias | duty | passives high | duty 49.91…50.03%, average less crossing duty −0.111…−0.035% | yes | `duty.ff_passives_high` |
| duty detector, buffer, bias | duty | passives low | duty 49.65…50.06%, average less crossing duty −0.025…0.000% | yes | `duty.ss_passives_low` |
| PFD, pumps, bias | pump | slow and cold | **zero crossing 12.4…42.9 ps**, gain 0.0156 fC/ps (code 3), 0.0076 fC/ps (code 1) | pump yes, zero crossing no | `pump.ss_cold` |
| PFD, pumps, bias | pump | fast and hot, 1.71 V | **zero crossing −6.2…61.8 ps**, gain 0.0323 and 0.0162 fC/ps | pump yes, zero crossing no | `pump.ff_hot_low` |
| PFD, pumps, bias | pump | passives high | **zero crossing 14.0…68.5 ps**, gain 0.0148 and 0.0074 fC/ps, vhi 1.388 V, **vlo 0.511 V** | pump yes, zero crossing no | `pump.ff_passives_high` |
| PFD, pumps, bias | pump | passives low | **stopped by the bench's own check**: vmid moved 1.08 mV from the warm-up's snapshot in the first sweep (its bound is 1 mV) | no figures | `pump.ss_passives_low` |

Slow and cold is one of the ring rows' 20 points in CI as well, with the same range figures.
Its least ring duty, 46.83%, lies 0.83% inside the project's row. With passives high on fast
transistors, the bias's vmid sits at 0.945 V, 90 mV above its value at the other crossings,
and the ring still holds every row there.

The pump's zero-crossing row (±10 ps) is missed by up to 68.5 ps, which is the miss that
`signoff/pending` lists for the five corners (`vielo:spec:pump_zero_cross`). The gains hold
their rows at every crossing. With passives low on slow transistors the bench stopped at its
first sweep, because vmid moved 1.08 mV from the snapshot that the warm-up took after 800 ns.
A scratch warm-up of 3 µs on the same header shows vmid still creeping there, 0.34 mV from
0.8 to 3 µs. The check stays as it is, and this crossing stays a listed miss
(`case/crossings_pump_passives_low` in `signoff/pending`). vlo trips at 0.511 V with passives
high, as in the first cut. At 1.89 V the integral leg's lower edge lies about 0.05 V higher
as well, because the leg is referenced to vdd/2 (doc/failures.md, integral pump, item 14).

Each ring run took 51…70 CPU-s, each divider run 69…83 CPU-s, each duty run 12…16 CPU-s and
each pump run 156…186 CPU-s.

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
