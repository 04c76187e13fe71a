# Design failures

Each failure met while designing VIELO: symptom, cause, fix, and the run that shows the fix.
Runs are named by their bench, corner and folder (`signoff sim signoff/vielo.toml BENCH --corner C`
leaves them in `build/signoff/vielo.sim.BENCH/spec/BENCH/C/`; block runs of the first cut were
made in the designers' scratch benches, named here by deck).

