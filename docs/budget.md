# Simulation budget

The VCO's transient benches cost far more than everything else in `make
test`, so their size is planned in counts: simulated time, largest step, step
count, and the MOS and net count of the netlist they run. The CPU time per step
is measured and recorded beside them. It gates nothing, because the machines
are shared and their speed varies from run to run.

## Planned counts

`tests/test_budget.py` recomputes every number of this table from the bench
generator (`plutile/benches/tune.py`), the signoff configuration and the vco
netlist, and fails when they differ.

| bench | runs in `make test` | simulated per run (ns) | largest step (ps) | steps per run | MOS | nets at MOS terminals |
|---|---|---|---|---|---|---|
| tune | 15 | 1754 | 10 | 175400 | 95 | 78 |

The 15 runs of `tune` are its five corners and the five corners of each fault
that fails a tune row (`pair_gm_short` and `msb_switch_removed`). Each run is
one transient from a cold start followed by 40 schedule points and 40 small
AC runs for the LC figure. In total the benches simulate 26.3 µs in 2.63
million steps.

The bias benches (`ramp`, `bias_pd`), the tank's AC bench and the primitives'
benches are cheap by comparison: each run takes seconds.

## Measured cost

In `make test` on a clean clone (2026-12-23, an 8-core machine shared with a
study running three more tune runs), each of the five tune runs of the spec
check took 338 to 346 s of analysis time on one thread, 1.93 to 1.97 ms per
step. An earlier run at 8 ps and 1594 ns a run, with less else on the machine,
took 290 to 296 s, 1.46 ms per step (`signoff run signoff/vco.toml -j 8`,
2026-12-23). At 1.46 to 1.97 ms per step the 15 runs of the table take 64 to 86
CPU-minutes, 32 to 43 minutes on two cores, which leaves 17 to 28 minutes of
the hour for everything else that `make test` does.

## What the extracted vco will cost

The extraction form of docs/extraction.md is expected to run at 2 to 3 times
the schematic's cost per simulated ns, an estimate from the pair, the capcell
and the mirror alone. Extracted, the 15 tune runs would take 130 to 190
CPU-minutes, 65 to 95 minutes on two cores, before the wake and enable benches
of the next issue are added. That is past the 60 minutes that CI has on two
cores by about 10 to 40 minutes for `tune` alone.

The levers, in the order they are proposed:

1. Simulate each fault only at the corner where its row is weakest instead of
   all five. signoff does not offer this now, so it would be a 'tool:' request.
2. Merge the bank's four B2 capcells (and the two of B1) into one cell each in
   the netlist that is simulated, as the extraction form already merges
   parallel fingers. This removes 12 of the 95 MOS.
3. Take the reference amplitudes of the wake bench from the tune bench's holds
   (plan section 1, S3) so that no wake record needs a hold of its own.
4. Raise the step to 12 ps. The frequency correction is exact for any step
   sequence (`plutile.post.trap.correct_frequency_steps`), but the amplitude's
   sampled peak and the FFT agreement would need to be checked again.

No row, corner or sample is cut to fit.
