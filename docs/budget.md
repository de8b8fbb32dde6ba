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

In `make test` on a clean clone of commit d81e118 (2026-12-24, this 8-core
machine, `bash .ci/run` 37 minutes 45 s of wall time and 231 CPU-minutes),
each run took on one thread, in analysis time, with the time points of its
saved record:

| bench | runs | each (s) | all runs (CPU-minutes) | time points a run | per time point |
|---|---|---|---|---|---|
| tune | 5 | 405 to 467 | 36.3 | 137,666 to 145,029 | 2.9 to 3.2 ms |
| wake | 5 | 1118 to 1276 | 100.7 | 428,631 to 445,706 | 2.6 to 2.9 ms |
| enable | 40 | 70 to 110 | 58.9 | 32,485 to 32,577 | 2.2 to 3.4 ms |

That is 196.0 CPU-minutes of transients, against 185 at bd55f5e (where plan
section 8 set the target of 100), 218.6 at 43a48ed and 194.4 at 774613b, the
commit before this one, whose clean-clone `make test` the same day gave tune
32.8, wake 100.1 and enable 61.5 CPU-minutes. The target of 100 is missed by
96 CPU-minutes. The tune runs simulate 4.6 % less than at 774613b and hold
4.4 % fewer time points, yet took 36.3 CPU-minutes against 32.8: a time point
cost 2.9 to 3.2 ms against 2.4 to 3.0. The machine's load moves the cost a
point by more than the decks do, so the counts above are the budget and these
seconds only its measure. `tests/test_budget.py` checks that each row's
minutes and cost a point follow from its seconds and points, and that the
total is their sum.

The rest of `make test` (building, pytest's 339 s on eight workers, the
primitives' sign-off, the AC and bias benches and the four faults) took
about 35 CPU-minutes.

## Two cores

`make test` took 231 CPU-minutes in all, so on two cores it takes at least
116 minutes, past CI's 90 and near its 120-minute stop. Two runs on two
cores share less than eight on eight (a tune run at tt took 446 s beside
three others and 488 s in `make test`), so a two-core machine may pay about
10 % less: still about 104 minutes. The pending row
`plutile:budget:two_cores` stands with these figures.

## What the extracted vco will cost

Every extracted and reduced cell measured so far cost 1.6 to 3.4 times its
schematic a time point (docs/extraction.md). At those ratios the transients
of the table above would take 314 to 666 CPU-minutes, and `make test` 175 to
350 minutes on two cores, before the LC row's driven transients of work item
6c and the faults' extractions are counted. A single wake run, 21 minutes at
most here, would pass signoff's 30-minute limit at any ratio over 1.4.

## Levers

Taken, in the order of plan section 8 (revision 3):

1. The two faults that reran `tune` at five corners (`pair_gm_short`,
   `msb_switch_removed`) fail a small-signal start-up row and a bank-step
   row, which cost seconds: about 50 CPU-minutes.
2. Fewer simulated MOS: the bank as three binary cells (capcell, capcell_x2,
   capcell_x4) took 12 of the 104 MOS and 8 of the 34 rppd out of the vco.
   Run side by side at tt on this machine, with no `make test` running
   (2026-12-24, one thread each, `signoff sim signoff/vco.toml BENCH
   --schematic --corner tt`, the enable bench at `--samples 0`), the decks of
   commit 8ea8d6e (seven equal cells) and of commit 43a48ed took:

   | bench | seven cells: s, Newton iterations | three cells: s, Newton iterations | time an iteration |
   |---|---|---|---|
   | enable | 107.3 s, 104,388 | 87.9 s, 105,392 | −19 % |
   | tune | 509.0 s, 511,238 | 446.2 s, 514,165 | −13 % |

3. Tune holds no longer than the settled test needs (below): 80 ns less a
   tune run.
4. Every device's stress from the saved record. The decks write every MOS
   terminal net and the post-processors compute each MOS's peak |Vgs|, |Vgd|
   and |Vds| (`plutile.post.stress.record_stress`), so the generated sampling
   lines are gone: `wake.sp` from 10,895 to 36 lines, `enable.sp` from 1,105
   to 36 and `tune.sp` from 1,258 to 326 (its LC runs stay). The transient
   costs the same; the wake record grows to about 250 MB a corner. The wake
   and enable figures of d81e118's `make test` equal those of 774613b, which
   took the stress both ways.
5. pytest in parallel workers, one run folder a worker.

Not taken: a 25 ps step (below).

Next, on the extracted netlists, in the order of plan section 8: one MOS a
row of fingers where the extraction-form check allows it, then R only on the
nets that carry tank current. The ratio measured on the extracted vco_tank
(work item 7a) decides how far they must go. The wake bench is half of the
transient time, so it is where a lever pays most.

The noise source's 100 ps breakpoints stay. They cost about 40 % of the time
points of every run, but they keep the seed alive: with 50 ps samples under a
20 ps step the source draws only now and then (docs/vco.md, "Noise seed").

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
step's, settled at 10 ps. A 10 ps step cost 36 % more a tune run and 46 %
more a wake run, and a 10 ps wake run took 29 minutes, at signoff's
30-minute limit. The study's README holds the tables; the pending row
`plutile:bench:step_accuracy` carries the finding.
