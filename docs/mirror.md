# mirror — datasheet

The mirror carries the VCO's tail current. It copies the current that the bias
and the amplitude loop sink into IIN, ratio_n times, into IOUT, the pair's
common source. One input unit is diode-connected on IIN; ratio_n identical
output units share its gate. Every unit is an sg13_lv_nmos of nf fingers with
its own rppd between its source and VSS, so the degeneration scales N:1 with
the units. The output units form an always-on segment and three switched
segments. Each switched segment's drains reach IOUT through its own
sg13_lv_nmos series switch, gated by EN1, EN2 or EN3 (the bank bits B0 to B2),
whose width grows with the segment's units. These segments make the wake
current that follows the selected code. The array, its dummies and the
switches sit in one closed p+ ring, with a p+ tie strip across the ring in
every row (picture: `docs/img/mirror.png`).

The units of one segment share a drain node and a source node. Each unit still
has its own resistor, so the segment is its units in parallel, which is what
lets the schematic draw one device and one rppd (m = units) per segment.

## Ports

Every port is labelled on Metal3, on a shape that you can reach from outside
the ring on Metal3.

| port | what | where |
|---|---|---|
| IIN | input: drain and gate of the input unit and the gate of every output unit; you sink the reference current into it | bar left of the array |
| IOUT | output: the tail node; the always-on drains and the three switches' drains | 3 µm bar right of the array |
| VSS | ground: the rows' rails, the tie strips and the p+ ring | bus under the switch row |
| EN1, EN2, EN3 | enables of the switched segments, high at VDD | pads beyond the bars, level with the switch gates (EN1 and EN2 left, EN3 right) |

## Sizes

Every size comes from `design/vco.sizes.json` (sizes.mirror) through
`plutile/cells.py`, where the core sizing (`make sizes`) puts them. At the time
of the runs below the file held:

| item | size |
|---|---|
| unit | 4 fingers of 10 µm, L = 1 µm (40 µm × 1 µm) |
| degeneration | rppd 1 µm × 1 µm in every unit, 327 Ω at tt (the bench's replica) |
| ratio | 1 : 44 |
| segments | 30 always on; EN1 2, EN2 4, EN3 8 units |
| switches | 16 µm per unit at L = 0.13 µm: 32, 64 and 128 µm |
| inputs | full scale 66.9 µA (2.94 mA out), least 29.7 µA (sizes: control) |
| array | 3 rows of 15, one dummy unit at each row end (51 units) |
| cell | 135.9 µm × 68.0 µm, 9237 µm² |

The wake current is made from below. At wake a unit carries IREF (25 µA at tt,
16.4 to 37.8 µA over the corners), and the always-on 30 units and the bits'
2, 4 and 8 give the core sizing's 30 + 2 × code wake units. The loop then
moves the input between about 1.0 and 3.3 times IREF. The least and the
full-scale input above are the least and the most current a unit carries
over the corners, crossings and codes.

The array keeps 3 rows (`rows` in the mirror's entry of `plutile/cells.py`).
The 45 units fill 3 rows of 15 exactly, so only the 6 end dummies are added.
Five rows of 9 also fill exactly and give a squarer cell (95.0 µm × 99.1 µm),
but they need 10 dummies and 2 % more area. Only the 3-row cell was signed
off.

## Placement

The array is a 2-D common centroid about the input unit (I), shown top row
first. A is the always-on segment, 1 to 3 the switched segments, X a dummy:

    X  A  A  A  A  A  A  A  3  A  A  A  1  A  2  3  X
    X  A  A  3  A  3  2  A  I  A  2  3  A  3  A  A  X
    X  3  2  A  1  A  A  A  3  A  A  A  A  A  A  A  X

Every unit has a twin mirrored through the input unit. A segment with an even
number of units is made of such twins, so its centroid is the input's. All
four segments are even at these sizes. When the sizes file asks for odd
segments, two of them share a split pair next to the input, and their
centroids then lie about a column pitch (6.82 µm) from the input's. The
generator deals the pairs out by distance from the centre, each to the segment
furthest behind its share, so the pattern follows whatever the sizes file
asks. The dummy units have gate, drain and source on VSS, and their resistors
have both ends on VSS, so that the resistor rows also end in dummies.

Each row holds, from the bottom, a p+ tie strip under a VSS rail (Metal1 and
Metal2), the resistors, the source plates with one Metal2 track a segment, the
devices with one Metal2 drain track a net (IIN, IOUT, D1 to D3), and the gate
straps with the Metal2 gate line. Metal3 bars beside the array join the rows'
tracks (IOUT 3 µm wide, D1 to D3 1.5 µm). Metal3 straps over the column gaps
join the rails to the VSS bus under the switch row. The switches sit in a row
of their own under the array, and their gates reach the EN pads on Metal2
lines above the switch row.

## Substrate ties

Every N+Activ must lie within 20 µm of a substrate tie ("SG13G2 Layout Rules"
7.2, LU.b). The array is wider than 40 µm, so the ring alone is not enough.
Each row therefore has a p+ strip (one contact row, under its VSS rail) that
runs across the whole ring and joins it on both sides. The strips are the same
in every row, so every unit sees the same ties and the common-centroid pattern
is not disturbed. Because the strips span the ring, only the heights of the
rows count: a unit's fingers lie between its own row's strip and the next
row's (or the ring), and the switches between the ring and the first row's
strip. The generator works out the farthest point of each finger from its two
ties and refuses, with a ValueError, a finger width that puts it beyond 20 µm.
With the sizes above that allows w_um up to 34.66 µm and
switch_w_um_per_unit up to 35.89 µm; today's 10 µm and 16 µm reach 7.7 µm and
10.1 µm.

The kit's DRC passes the drawn cell and four wider or taller variants, which
were checked with `signoff run` on a copy of the configuration that points at
their GDS, `--only drc`, on 2026-12-23: 5 rows of 9 for ratio 40, 3 rows of 21
for ratio 60, w_um = 34.66 and switch_w_um_per_unit = 35.89. The tests
(`tests/test_mirror.py`) measure the same distance on every variant they
build, and show that at the two limits the farthest finger lies at 20 µm and
not 10 nm less.

## Operating point

The 0.3 V at IOUT is the mirror's specification: the bench holds IOUT there,
and the core sizing must give the tail at least 0.3 V at every corner.

At the full-scale input a unit needs its V_dsat across its channel plus the
drop on its resistor. The bench's replica gives 164 mV at tt (142 mV + 22 mV),
135 to 138 mV at fast and cold_highr, and 187 to 190 mV at hot_lowr and slow,
so at 0.3 V on the tail every output unit keeps at least 110 mV above its
saturation edge. The input's drain sits at V_GS + I R, 270 to 406 mV over the
corners and inputs. At the full-scale input, and at cold_highr at both inputs,
the output units therefore see less drain voltage than the input unit. At the
least input at the other four corners they see 21 to 30 mV more. The
difference, through the units' g_ds, is most of the ratio error below, and it
sets its sign.

## Figures after extraction (Magic RC, through signoff)

Run: `taskset -c 0,1,2,3 signoff run build/try/mirror.toml -v` (signoff 1.6c),
on 2026-12-23, on a configuration that holds the mirror's section of
`signoff/primitives.toml` and the sizes listed above (ratio 44, segments 30, 2,
4 and 8, inputs 66.9 µA and 29.7 µA); from signoff's `spec/values.csv`. DRC,
LVS (15 devices and 6 ports match), extraction (1613 fF and 1963 resistors of
wiring) and all five spec rows pass. The lines without a bound come from
`taskset -c 0,1 signoff sim build/try/mirror.toml mirror --corner C`, the same
day, layout and sizes. Ratio errors are 100 (I(IOUT)/I(IIN)/N − 1), with N the
drawn ratio (44, or 30 for the always-on segment alone).

| figure | bound | tt | slow | fast | hot_lowr | cold_highr | status |
|---|---|---|---|---|---|---|---|
| mirror_ratio_full (%) | −10 … +3 | −2.12 | −2.71 | −1.69 | −2.59 | −5.52 | met |
| mirror_ratio_least (%) | −10 … +3 | +1.41 | +0.90 | +1.63 | +1.07 | −4.04 | met |
| mirror_ratio_on (%) | −10 … +3 | −1.83 | −2.42 | −1.40 | −2.33 | −5.19 | met |
| err_vds_pct, IOUT at V(IIN) (%) | — | −0.67 | −0.66 | −0.75 | −0.61 | −0.87 | |
| V(IIN) at full scale (mV) | — | 332 | 349 | 319 | 345 | 406 | |
| V(IIN) at the least input (mV) | — | 272 | 279 | 270 | 278 | 354 | |
| V_dsat + I R of a unit at full scale (mV) | — | 164 | 190 | 135 | 187 | 138 | |
| hand estimate of mirror_ratio_full (%) | — | −1.45 | −2.06 | −0.95 | −1.97 | −4.62 | |
| hand estimate of mirror_ratio_least (%) | — | +1.88 | +1.34 | +2.18 | +1.49 | −3.50 | |

| row (40 fixed-seed mismatch samples, tt) | bound | σ | status |
|---|---|---|---|
| mirror_ratio_full_mismatch (%) | ≤ 1.02 | 0.719 | met |
| mirror_ratio_least_mismatch (%) | ≤ 1.31 | 0.958 | met |

### At the final sizes of this issue

A last `make sizes` of 2026-12-23, which carries the mirror's own ratio error
into the wake current, moved the mirror to ratio 42 (segments 28, 2, 4 and 8)
with inputs of 72.4 µA and 31.1 µA. `make test` on those sizes (its
`signoff run signoff/primitives.toml`, same day) passes DRC, LVS, extraction
and all five rows, with these ratio errors:

| figure | tt | slow | fast | hot_lowr | cold_highr |
|---|---|---|---|---|---|
| mirror_ratio_full (%) | −2.38 | −2.98 | −1.94 | −2.86 | −5.61 |
| mirror_ratio_least (%) | +1.19 | +0.67 | +1.44 | +0.84 | −4.13 |
| mirror_ratio_on (%) | −2.09 | −2.68 | −1.65 | −2.60 | −5.27 |

The mismatch bounds and the tables above were derived at ratio 44 and inputs
of 66.9 µA and 29.7 µA. At the slightly higher inputs gm/I is a little lower,
so the Pelgrom estimate falls by a few per cent; the bounds were not redone at
ratio 42, and the rows were run against the ratio-44 bounds.

## Bounds and their reasons

The reasons are stated in full beside the rows in `signoff/primitives.toml`.
The wake current is this ratio times IREF, open loop until the amplitude
detector first crosses its threshold, and the class-C amplitude goes with the
tail current. The core sizing sets the wake from below the least regulated
tail, so a ratio 3 % above the drawn one wakes at most 27 mV over the
regulated 0.9 V. That is under a third of the 0.09 V that the sizing leaves
between the regulated amplitude and the ceiling (control.margin_to_ceiling_v),
and the loop, which moves both ways, takes it back once it is released.

A ratio below the drawn one lowers the wake current and with it the start-up
gain. The bound of −10 % rests on the growth time. The core sizing's own
`startup_gains` (in `plutile/sizing/core.py`) was run on 2026-12-23 on the
core that `size_core` gives for the locked corner tables and the crossings,
with every wake current of `core_figures` scaled by 1 + e. The sizing code and
the sizes file were not changed. As sized (e = 0) it reproduces the sizes
file's figures.

| e (%) | least start-up gain | longest envelope growth (ns) |
|---|---|---|
| +3 | 1.251 | 25.0 |
| 0 | 1.224 | 27.9 |
| −2 | 1.209 | 30.4 |
| −4 | 1.195 | 32.7 |
| −6 | 1.181 | 34.8 |
| −10 | 1.146 | 40.0 |

At −10 % the growth stays inside the 50 ns that the sizing allows for it, so
the start-up still meets its budget. Note that the gain falls under the
sizing's own target of 1.2 from about −3 %, which is less than the errors
measured at cold_highr (see "Not judged here"). The regulated amplitude is the
loop's and does not move with the ratio. These bounds replace the earlier
arguments (a start-up gain of 2.0 and 0.3 V to the ceiling), which the core
sizing no longer gives.

The spread bounds are the Pelgrom estimates below plus 25 %, two standard
errors of a σ taken from 40 samples, as for the pair, rounded down.

## Hand calculations against the runs

- **Ratio error from the drain-voltage difference.** At the least input at
  cold_highr the output drains sit V(IIN) − 0.3 V = 53.6 mV below the input's.
  The replica of one unit in the bench gives g_ds = 24.96 µS, g_m = 724.1 µS,
  g_mb = 83.8 µS and R = 354 Ω at 29.7 µA. Degeneration divides g_ds by
  1 + (g_m + g_mb) R = 1.29, so the error is −53.6 mV × 24.96 µS / 1.29 /
  29.7 µA = −3.50 %. The extracted run gives −4.04 %, 15 % more. At full scale
  the same estimate plus the switches' and wiring's share (err_vds_pct) gives
  −2.12 % at tt against −2.12 %, and −5.49 % at cold_highr against −5.52 %.
  At the least input at the other corners the input's drain sits below 0.3 V,
  so the estimate and the run are both positive (+1.88 % against +1.41 % at
  tt), and what the run has less is the layout's share. A factor of 2 in
  either term would stand out.
- **Mismatch.** The kit's mismatch models give, for one unit, σ(V_T) =
  3.9 mV·µm / √(W·L) = 0.62 mV (sg13_lv_nmos, delvto), σ(R)/R = 1.5 %·µm /
  √(W·L) = 1.5 % (rppd, smm_rsh) and σ(β)/β = 0.13 % (factuo, and dl and dw
  for each of the 4 fingers). The extracted netlist holds every finger as a
  device of its own, and the estimate counts them that way. One unit's current
  spreads σ(ΔI/I) = √((g_m/I · σ_VT)² + ((g_m + g_mb) R · σ_R/R)² + σ_β²) /
  (1 + (g_m + g_mb) R), and the ratio √(1 + 1/N) times that, with N = 44. At
  full scale (g_m/I = 15.42 /V, (g_m + g_mb) R = 0.378, the bench's gmi_max and
  gmr_max at tt) this is 0.809 % a unit and 0.818 % for the ratio. The run
  gives 0.719 %, 12 % low. At the least input (g_m/I = 19.71 /V, 0.215) it is
  1.052 %, and the run gives 0.958 %, 9 % low. Both lie within about one
  standard error (11 %) of a 40-sample σ.
- **Why the samples run low.** The ratio's variance is 98 % the input unit's.
  The same 40 samples (the `signoff sim` run at tt) spread the input's own
  V(IIN) by 0.683 mV at full scale and 0.603 mV at the least input, against
  0.72 mV and 0.64 mV from the same coefficients for a diode-connected unit
  (σ_VT, (1 + g_mb/g_m) I R σ_R/R and I/g_m σ_β), 6 % low in both. The
  replica's resistor spreads 1.36 % against the model's 1.5 %. This set of
  draws is simply a little low for the input unit, and another seed set could
  as well fall high.
- **What the degeneration buys.** Without the resistors the same estimate
  gives 0.970 % at full scale and 1.236 % at the least input, so the resistors
  take 16 % and 15 % off the spread. At these currents the drop on a resistor
  is small (22 mV at full scale), so their own 1.5 % counts for less than the
  V_T spread they divide.
- **What the layout adds.** On the schematic
  (`taskset -c 0,1 signoff sim build/try/mirror.toml mirror --corner tt --schematic --samples 0`,
  the same day) the full-scale error at tt is −1.41 % and err_vds_pct
  −0.07 %. The extracted layout's −2.12 % and −0.67 % add the drops on the
  drain tracks and VSS.

## Not judged here

- **The tail-node voltage.** The mirror is specified at 0.3 V on IOUT. That
  the core gives the tail at least this much at every corner is the core
  sizing's to show. At these currents the output units keep at least 110 mV
  above their saturation edge there (see "Operating point").
- **The wake point.** At wake a unit carries IREF, which is 16.4 µA at
  cold_highr and 21.0 µA at fast, under the bench's least input of 29.7 µA.
  The ratio error at those currents is not measured. Note that cold_highr is
  the corner whose error is negative at the least input (−4.04 %), and that
  the core sizing's wake current does not carry the mirror's ratio error. From
  about −3 % the start-up gain lies under the sizing's target of 1.2, though
  the growth time stays inside its budget (see "Bounds and their reasons").
- The schematic draws three switched segments; `plutile/cells.py` refuses a
  sizes file with another number.
- The wider variants above were checked in DRC only; the schematic has the
  sized cell's 44 units, so LVS runs on the sized cell alone. The 5-row
  arrangement of these sizes was drawn only to compare its size.
- The top and bottom rows have no dummy row beside them, and layout-dependent
  stress (LOD, well proximity) is not in the extracted netlist.
- The bench's replica units are kit devices that are in no layout, which
  signoff notes; they only supply the hand estimates' device values.
