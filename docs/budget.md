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

| bench | runs in `make test` | simulated per run (ns) | largest step (ps) | steps per run | MOS | rppd | nets at MOS terminals | deck lines |
|---|---|---|---|---|---|---|---|---|
| tune | 5 | 1674 | 20 | 83700 | 92 | 26 | 68 | 326 |
| wake | 5 | 5271 | 20 | 263550 | 92 | 26 | 68 | 36 |
| enable | 40 | 406 | 20 | 20300 | 92 | 26 | 68 | 36 |

The 5 runs of `tune` are its corners; no fault reruns it. Each run is one
transient from a cold start followed by 40 schedule points and 40 small AC
runs for the LC figure. The 5 runs of `wake` are its corners: twelve wakes of
400 ns with their sleeps. The 40 runs of `enable` are its mismatch samples at
tt, each one wake from cold held 400 ns, its own reference (V7). No fault
reruns `wake` or `enable`. In total the benches simulate 51.0 µs in 2.55
million steps.

The AC benches cost seconds a run, and `tests/test_budget.py` holds their
counts to the decks too:

| bench | runs in `make test` | operating points per run | AC sweeps per run | frequencies per sweep |
|---|---|---|---|---|
| smallsig | 10 | 16 | 32 | 451 |
| tank | 15 | 21 | 21 | 1 |

The 10 runs of `smallsig` are its five corners and those of `pair_gm_short`;
the 15 of `tank` add those of `varactor_halved` and `msb_switch_removed`.

The two faults that used to rerun `tune` at five corners each now fail cheap
rows: `pair_gm_short` the start-up gain of the `smallsig` bench (16 operating
points and 32 AC sweeps a corner, about 30 s a run) and `msb_switch_removed`
the bank step of the `tank` bench (seconds a run). That took 10 of the 15 tune
runs, about 50 CPU-minutes, out of `make test`.

The steps column is the record length over the largest step. ngspice takes
more: every 100 ps breakpoint of the noise source cuts the step to a tenth and
lets it grow back, so a 20 ps record holds about 1.65 points a nominal step
(434,714 points in the 5271 ns of a wake run).

The bias benches (`ramp`, `bias_pd`), the tank's AC bench and the primitives'
benches are cheap by comparison: each run takes seconds.

## Measured cost

In `make test` on a clean clone of commit 43a48ed (2026-12-24, this 8-core
machine, the bank as three cells, `bash .ci/run` 40 minutes of wall time),
each run took on one thread, in analysis time, with the time points of its
saved record:

| bench | runs | each (s) | all runs (CPU-minutes) | time points a run | per time point |
|---|---|---|---|---|---|
| tune | 5 | 461 to 585 | 43.5 | 144,070 to 151,631 | 3.2 to 3.9 ms |
| wake | 5 | 1277 to 1381 | 111.2 | 428,631 to 445,706 | 2.9 to 3.2 ms |
| enable | 40 | 72 to 122 | 63.8 | 32,485 to 32,577 | 2.2 to 3.7 ms |

That is 218.6 CPU-minutes of transients, against 227.5 in the same command on
a clean clone of c8e48d3 the same morning (the same bank, sized before its
plate allowance followed the MIM's perimeter) and 185 at bd55f5e. A point costs
more in `make test` than alone: the tune run at tt took 488 s there and 446 s
beside three other runs (the side-by-side runs below), because eight runs
share the machine's cores. The side-by-side runs are the fair comparison of
the decks; `make test`'s figures are what CI pays on this machine.

In `make test` on a clean clone of commit bd55f5e (2026-12-23, this 8-core
machine, `bash .ci/run` 40 minutes of wall time and 189 CPU-minutes), each run
took on one thread, in analysis time:

| bench | runs | each (s) | all runs (CPU-minutes) | per time point |
|---|---|---|---|---|
| tune | 5 of the spec check (the faults' 10 not read) | 291 to 323 | 75 for all 15, at the mean | about 2.1 ms |
| wake | 5 | 778 to 855 | 68 | 1.8 to 2.0 ms |
| enable | 40 | 55 to 70 | 41 | |

The build, pytest, the primitives' sign-off and the cheap benches take about
10 minutes more.

pytest runs in parallel workers (`make pytest` passes `-n auto`), each test
that runs a tool in its own folder. On this 8-core machine it took 161 s of
wall time and 8.2 CPU-minutes (2026-12-24, `.venv/bin/python -m pytest -q -n
auto tests`), against 289 s serial before. The longest test, which runs the
whole sizing again and compares its output with design/vco.sizes.json, takes
145 s alone and is started first (tests/conftest.py). The sizing itself went
from about 5 minutes to 2 minutes 18 s by remembering the spiral model's
geometry terms and the nmos table's look-ups, with the same output byte for
byte.

## Two cores

At the costs of `make test` on a clean clone of 43a48ed the transients come to
218.6 CPU-minutes, about 109 minutes on two cores, and `make test` about 120
minutes there with its 10 minutes of build, pytest and the cheap benches: past
CI's 90, at its 120-minute stop. Two runs on two cores share less than eight
on eight, so a two-core machine may pay nearer the side-by-side costs, about
10 % less; that is still past 90. The pending row `plutile:budget:two_cores`
stands with these figures, and the levers after the bank are the ones listed
below.

Before the bank's three cells, at the costs of bd55f5e, the transient benches
of that run took about 185 CPU-minutes, 92 minutes on two cores, and `make
test` about 100 minutes there. With the two tune faults moved onto cheap rows,
the runs of the planned table came to about 135 CPU-minutes at the same cost a run (5 tune runs of
about 307 s, 5 wake runs of about 817 s, 40 enable runs of about 62 s). That
is about 68 minutes on two cores and `make test` about 78 minutes there:
inside CI's 90, but 18 minutes past its hour.

The machine's speed moves more than that. In `make test` on a clean clone of
commit a2bd5ae (2026-12-24, this 8-core machine, `.ci/run` 37 minutes of
wall time and 234 CPU-minutes) the same decks took 466 to 550 s a tune run,
1150 to 1353 s a wake run and 78 to 115 s an enable run, about 1.6 times the
costs above. The enable deck of before and after this change, run side by
side at tt, took 76.9 and 81.1 s for the same 104,388 iterations, so the rise
is the machine's and not the decks'. At those costs the transients come to
about 207 CPU-minutes, about 104 minutes on two cores and `make test` about
114 minutes there, past CI's 90.

Every wake run must also finish inside the bench's 30-minute limit. A wake
run took 14 to 23 minutes in the clean-clone runs of bd55f5e, a2bd5ae and
43a48ed, and up to 26 minutes (the fast corner) in that of c8e48d3, so it has
little room,
but not when the machine is loaded past its cores: in a `make test` run beside other
simulations on this machine (2026-12-24) three of the five wake runs timed
out.

The first lever of plan section 8 is taken: the largest step that S6's
correction keeps exact. `tune` now runs at 20 ps, as `wake` and `enable` do,
and its stress on the tank's and pair's nets is taken from the record with
each peak refined on a parabola (at 20 ps the sampled peak of a 5 GHz sine
reads up to 4.9 % low). One wake run of an earlier design at 10 and 20 ps
agreed within 0.6 ns in start-up time and 1 % in stress. The tune runs went
from 338 to 346 s at 10 ps to 291 to 323 s at 20 ps.

The levers taken next, in the order of plan section 8 (revision 3):

1. Taken: the two faults that reran `tune` at five corners (`pair_gm_short`,
   `msb_switch_removed`) moved onto a small-signal start-up row and a
   bank-step row that cost seconds, about 50 CPU-minutes.
2. Taken: fewer simulated MOS. The bank as three binary cells (capcell,
   capcell_x2, capcell_x4, one a bit) took 12 of the 104 MOS and 8 of the 34
   rppd out of the vco. Run as four runs side by side at tt on this machine,
   started together, with no `make test` running (2026-12-24, one thread
   each, `signoff sim signoff/vco.toml BENCH --schematic --corner tt`, the
   enable bench at `--samples 0`; a short capcell sign-off ran beside them for
   a few minutes), the decks of commit 8ea8d6e (seven equal cells) and of
   commit 43a48ed took:

   | bench | seven cells: s, Newton iterations | three cells: s, Newton iterations | time an iteration |
   |---|---|---|---|
   | enable | 107.3 s, 104,388 | 87.9 s, 105,392 | −19 % |
   | tune | 509.0 s, 511,238 | 446.2 s, 514,165 | −13 % |

   Why the enable deck gains more than tune was not looked into.
3. Taken: tune holds no longer than the settled test needs (below).
4. Taken: every device's stress from the saved record. The decks write every
   MOS terminal net and the post-processors compute each MOS's peak |Vgs|,
   |Vgd| and |Vds| (`plutile.post.stress.record_stress`), so the generated
   sampling lines are gone: `wake.sp` from 10,895 to 36 lines, `enable.sp`
   from 1,105 to 36 and `tune.sp` from 1,258 to 326 (its LC runs stay). The
   cost of the transient is unchanged; the wake record grows to about 250 MB
   a corner.
5. Not taken: a 25 ps step (below).

The noise source's 100 ps breakpoints stay. They cost about 40 % of the time
points of every run, but they are what keeps the seed alive: with 50 ps
samples under a 20 ps step the source draws only now and then (docs/vco.md,
"Noise seed").

No row, corner or sample is cut to fit.

## Tune holds

A hold is the point at Vtune 1.2 V that ends each code: its last 100 ns are
the settled window of `tune.settled_all` (the envelope's 10 ns averages move
less than 1 %). Before that window the hold needs only the time in which the
envelope settles after the Vtune step. The tune records of the clean-clone
`make test` of 774613b (2026-12-24, five corners) were judged again with the
window started 0, 5, 10, 15 and 25 ns after the step: at 10 ns slow's code 4
moved 0.99 %, at 15 ns 0.75 %, and at 25 ns 0.49 %; every other hold moved
0.6 % at most from 10 ns on, but fast's code 2 (2.3 to 2.4 % at every start,
the 20 ps step's, below). So a hold settles 15 ns (`HOLD_SETTLE_S`), 5.4 of
the loop's slowest time constants, and a tune run simulates 1674 ns instead
of 1754.

## Largest step

`studies/largest_step` ran tune and wake at fast at 10, 20 and 25 ps
(2026-12-24). At 25 ps the least tune amplitude read 3.0 % and the steady
stress 3.3 % off the 10 ps run, the wake stress 6.4 % low, so the decks keep
20 ps. 20 ps is itself not within 1 % of 10 ps: its wake stress reads up to
4.6 % low, and the fast corner's unsettled code 2 (hold and wake) is the
step's, settled at 10 ps. A 10 ps wake run took 29 minutes, at signoff's
30-minute limit. The study's README holds the tables; the pending row
`plutile:bench:step_accuracy` carries the finding.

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
2. Taken since: the bank is drawn as one cell a bit (above), so its
   extraction holds three cells, not seven.
3. Take the reference amplitudes of the wake bench from the tune bench's holds
   (plan section 1, S3) so that no wake record needs a hold of its own.
4. Raise the step to 12 ps. The frequency correction is exact for any step
   sequence (`plutile.post.trap.correct_frequency_steps`), but the amplitude's
   sampled peak and the FFT agreement would need to be checked again.

No row, corner or sample is cut to fit.
