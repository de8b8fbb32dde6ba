# bias_selfstart: does vco_bias start without its start-up?

A beta multiplier has two operating points, the running one and the one at
zero current. If the zero point is not stable in simulation, a bias whose
start-up is missing still starts, and no bench can show that the start-up is
needed. This study runs a copy of vco_bias with the start-up instance
(`xsu`, vco_bias_startup) taken out of the netlist, at the five locked
corners, in three cases:

| case | what happens |
|---|---|
| powerdown | VDD at the corner's value from t = 0, every node at 0 V (`uic`), EN low, then EN high at 100 ns |
| ramp_10n | VDD ramps from 0 V in 10 ns with EN tied to VDD |
| ramp_100u | the same ramp in 100 µs |

Each case simulates 10 µs past the EN edge or the end of the ramp, in 4000
steps of equal length, one ngspice thread a run and one run folder each under
`build/bias_selfstart/`. IREF and IREF2 flow into diode-connected units of the
tail mirror's input, as in the `ramp` bench. The copy counts as started when
IREF exceeds 1 µA at the end. Run it from the repository root after
`make netlists`:

    .venv/bin/python studies/bias_selfstart/probe.py            # no leak
    .venv/bin/python studies/bias_selfstart/probe.py --leak 1e-6

`--leak` adds a constant current sink from the beta multiplier's reference
node NB (M1's gate and drain) to VSS.

## Result

Runs of 2026-12-23 (ngspice-45, the kit's corner libraries, sizes of
`design/vco.sizes.json` at that date).

Without a leak the copy started in 13 of the 15 cases. It stayed off only
from power-down at fast and at cold_highr. It started from both ramps at every
corner and from power-down at tt, slow and hot_lowr, reaching its full current
(23.9 µA at tt) within the 10 µs. So the plan's finding R9 holds for this
design, and the benches need a leak.

| leak on NB | cases started | which |
|---|---|---|
| none | 13 of 15 | all but powerdown at fast and cold_highr |
| 30 nA | 4 of 15 | ramp_10n at tt, slow, fast, hot_lowr |
| 300 nA | 4 of 15 | ramp_10n at tt, slow, fast, hot_lowr |
| 500 nA | 1 of 15 | ramp_10n at hot_lowr |
| 700 nA | 1 of 15 | ramp_10n at hot_lowr |
| 1 µA | 0 of 15 | none |

A resistor from NB to VSS does not do it. On the first version of the
design, before the EN switches MSR and MSV were added, a 1 MΩ resistor still
left 10 of 15 cases started (the resistor was not tried again after), because M2's off current at Vgs = 0 (about 14 nA at tt, L = 1 µm)
flows through the pmos mirror into NB and the resistor turns it into a
voltage that raises M2's current further. Up to 300 nA the sink stops the
leakage start but not the 10 ns ramp, which couples VDD onto the pmos gates
through their capacitance and turns the mirror on.

The `ramp` and `pd` benches therefore carry a 1 µA sink on NB at every
corner, the least of the values tried that holds the copy off in every case
at every corner (hot_lowr's 10 ns ramp sets it). It is 4 % of IREF at tt and
3 % at hot_lowr, and it is in both the numerator and the denominator of
`ramp.iref_ratio`, so the ratio compares like with like. With it the
`startup_removed` fault gives ratios of 2e-5 to 3e-4 at every corner and both
ramps (`signoff run signoff/vco.toml --only faults`, 2026-12-23), and the
design with its start-up meets the row.

## What the study does not cover

The leak is one value for all corners, not one sized per corner. It was not
run over mismatch samples; the `bias_coldstart_mismatch` row runs the design
with the leak over 40 samples, but the copy without start-up was run only at
the nominal models. The sink is a bench element, so the design's own
power-down and running currents are measured without it in mind: in `pd` it
returns through MND to VSS and never through VDD.
