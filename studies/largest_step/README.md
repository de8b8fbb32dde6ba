# Largest step: tune and wake at 10, 20 and 25 ps

The tune and wake decks run at a largest step of 20 ps. This study runs both
at one corner at 10, 20 and 25 ps and compares every figure of their
post-processors with the 10 ps run. The rule, from issue 19: take 25 ps if,
after the trapezoidal correction of the frequencies (S6), every frequency
agrees within 0.5 % and every amplitude, start-up time and stress within 1 %
of the 10 ps run; otherwise keep 20 ps.

The corner is fast (ff, 1.32 V, −40 °C), the highest frequencies of the band,
where a step costs the most phase per cycle.

## How it was run

    python3 studies/largest_step/run.py build/signoff/vco/spec --corner fast --temp -40 --vdd 1.32

`run.py` takes signoff's corner header (model libraries, temperature,
supply and the sizes' parameters) and the netlist from the run folders of a
`signoff run signoff/vco.toml`, puts the committed deck's body after it with
the tran step changed, runs the six decks at once on one thread each, and
judges each record with the project's post-processors, the 25 ps records
with the post's step bound raised to 25 ps.

The figures below are from the decks of the commit that takes stress from
the record (issue 19; tune's holds of 15 ns settling), with the corner header
and netlist of the clean-clone `make test` of commit 774613b (2026-12-24),
run on this 8-core machine. A pytest run on four workers shared the machine
with the three wake runs for six of their 29 minutes, so the times are
rough.

## Results

| bench | step (ps) | analysis (s) | time points |
|---|---|---|---|
| tune | 10 | 566 | 217,863 |
| tune | 20 | 416 | 143,689 |
| tune | 25 | 398 | 142,170 |
| wake | 10 | 1744 | 685,241 |
| wake | 20 | 1192 | 440,970 |
| wake | 25 | 1259 | 429,095 |

Largest difference from the 10 ps run, of each kind:

| bench | kind | 20 ps | 25 ps |
|---|---|---|---|
| tune | frequency (corrected) | −0.198 % (code 4, Vtune 0) | −0.260 % (code 4, Vtune 0) |
| tune | amplitude | −0.80 % (least, code 7, Vtune 0) | −3.04 % (least) |
| tune | stress | +0.11 % | +3.32 % |
| tune | code 2's hold | moves 2.32 %: unsettled | moves 1.92 %: unsettled |
| wake | start-up | code 2: 399.95 ns (no settled reference) against 42.55 ns | the same |
| wake | start-up, the other wakes | within 1.13 ns (+3.5 %, code 0) | within 1.36 ns (code 7); +6.3 % (1.01 ns) after the 20 ns sleep |
| wake | amplitude | +0.24 % | −0.84 % |
| wake | stress | −4.6 % (code 1: 1.895 against 1.986 V) | −6.4 % (code 1) |

At 10 ps code 2's hold moves 0.48 % and its wake settles; every hold moves
0.02 to 0.48 % there, against 0.13 to 2.32 % at 20 ps.

Wake stress per wake (V), 10 / 20 / 25 ps: c0 1.893 / 1.850 / 1.851, c1
1.986 / 1.895 / 1.858, c3 2.112 / 2.019 / 1.999, c5 2.257 / 2.192 / 2.180, c7
2.425 / 2.380 / 2.352, sleep20 2.340 / 2.260 / 2.262. In steady oscillation
(the tune bench) 20 ps reads the stress within 0.11 % of 10 ps; in the first
cycles after EN, where the overshoot makes the wake's stress, it reads 2 to
5 % low.

## What was taken

25 ps misses every kind of the rule but frequency, so the decks keep 20 ps.
20 ps itself misses the rule's 1 % against 10 ps in three places. Its
start-up times run up to 1.13 ns (3.5 %) longer, which judges the start-up
rows more strictly, never less. The other two matter to the rows' verdicts:

- the wake stress reads up to 4.6 % low at 20 ps, so a wake_stress or
  enable_stress figure within 5 % under 1.65 V is not shown to pass (tt's
  wake stress was 1.636 V in the clean-clone `make test` of 43a48ed);
- the fast corner's misses of tune_settled (code 2's hold) and start-up
  (code 2's wake unsettled) are the 20 ps step's: at 10 ps both are met.

A 10 ps step on both benches costs about 36 % more a tune run and 46 % more a
wake run here, and a wake run at 10 ps took 29 minutes, at signoff's 30-minute
limit for one run. The pending list carries both findings
(`plutile:bench:step_accuracy`).
