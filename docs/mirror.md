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
`plutile/cells.py`, and is provisional until the core sizing sets it. At the
time of the runs below the file held:

| item | size |
|---|---|
| unit | 4 fingers of 10 µm, L = 1 µm (40 µm × 1 µm) |
| degeneration | rppd 1 µm × 1 µm in every unit, 327 Ω at tt (the bench's replica) |
| ratio | 1 : 20 |
| segments | 13 always on; EN1 1, EN2 2, EN3 4 units |
| switches | 16 µm per unit at L = 0.13 µm: 16, 32 and 64 µm |
| inputs | full scale 214.5 µA (4.29 mA out), least 44.5 µA (sizes: control) |
| array | 3 rows of 7, one dummy unit at each row end (27 units) |
| cell | 81.3 µm × 68.0 µm, 5529 µm² |

## Placement

The array is a 2-D common centroid about the input unit (I), shown top row
first. A is the always-on segment, 1 to 3 the switched segments, X a dummy:

    X  A  A  A  3  A  A  3  X
    X  2  A  A  I  1  A  2  X
    X  3  A  A  3  A  A  A  X

Every unit has a twin mirrored through the input unit. A segment with an even
number of units is made of such twins, so its centroid is the input's. The two
odd segments (A with 13, EN1 with 1) share the one split pair, which is placed
next to the input: EN1's centroid is one column pitch (6.82 µm) from the
input's, and A's 0.52 µm. The generator deals the pairs out by distance from
the centre, each to the segment furthest behind its share, so the pattern
follows whatever the sizes file asks. The dummy units have gate, drain and
source on VSS, and their resistors have both ends on VSS, so that the resistor
rows also end in dummies.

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
drop on its resistor. The bench's replica gives 258 mV at tt (188 mV + 70 mV),
218 to 229 mV at fast and cold_highr, and 286 to 297 mV at hot_lowr and slow.
At slow the output units therefore sit at the edge of saturation when the
tail is at 0.3 V. The input's drain sits at V_GS + I R, 291 to 540 mV over
the corners and inputs, so the output units see less drain voltage than the
input unit, except at the least input at tt and fast. The difference, through
the units' g_ds, is most of the ratio error below.

## Figures after extraction (Magic RC, through signoff)

Run: `taskset -c 0,1,2,3 signoff run build/try/mirror.toml` (signoff 1.6c),
on 2026-12-23, on a configuration that holds the mirror's section of
`signoff/primitives.toml` and the sizes listed above; from signoff's
`spec/values.csv`. DRC, LVS (15 devices and 6 ports match), extraction
(867 fF and 1032 resistors of wiring) and all six spec items pass. The lines
without a bound come from
`taskset -c 0,1,2,3 signoff sim build/try/mirror.toml mirror --corner C`, the
same day, layout and sizes. Ratio errors are 100 (I(IOUT)/I(IIN)/N − 1), with
N the drawn ratio (20, or 13 for the always-on segment alone).

| figure | bound | tt | slow | fast | hot_lowr | cold_highr | status |
|---|---|---|---|---|---|---|---|
| mirror_ratio_full (%) | −10 … +3 | −4.83 | −6.03 | −4.18 | −5.68 | −6.06 | met |
| mirror_ratio_least (%) | −10 … +3 | −0.15 | −0.78 | +0.26 | −0.61 | −4.52 | met |
| mirror_ratio_on (%) | −10 … +3 | −4.55 | −5.48 | −3.95 | −5.35 | −5.72 | met |
| err_vds_pct, IOUT at V(IIN) (%) | — | −0.57 | −0.88 | −0.54 | −0.51 | −1.31 | |
| V(IIN) at full scale (mV) | — | 477 | 516 | 443 | 504 | 540 | |
| V(IIN) at the least input (mV) | — | 298 | 310 | 291 | 307 | 376 | |
| V_dsat + I R of a unit at full scale (mV) | — | 258 | 297 | 218 | 286 | 229 | |
| hand estimate of mirror_ratio_full (%) | — | −3.82 | −4.23 | −3.40 | −4.24 | −4.81 | |
| hand estimate of mirror_ratio_least (%) | — | +0.10 | −0.52 | +0.54 | −0.39 | −4.13 | |

| row (40 fixed-seed mismatch samples, tt) | bound | σ | status |
|---|---|---|---|
| mirror_ratio_full_mismatch (%) | ≤ 0.96 | 0.850 | met |
| mirror_ratio_least_mismatch (%) | ≤ 1.16 | 1.143 | met |

## Bounds and their reasons

The reasons are stated in full beside the rows in `signoff/primitives.toml`.
The wake current is this ratio times IREF, open loop until the amplitude
detector first crosses its threshold, and the class-C amplitude goes with the
tail current. A ratio above the drawn one raises the wake amplitude of the
corner that sets the wake current: +3 % is 27 mV, under a tenth of the 0.3 V
the sizing leaves between the regulated 0.9 V and the ceiling. A ratio below it
lowers the start-up gain: −10 % takes the sizing's gain of 2.0 to 1.8 and
lengthens the envelope's growth by at most a quarter, while the regulated
amplitude stays the loop's. These arguments rest on the sizing's control
figures, not on the mirror's sizes, so the new unit leaves them as they were.
The spread bounds are the Pelgrom estimates below plus 25 %, two standard
errors of a σ taken from 40 samples, as for the pair, rounded down.

## Hand calculations against the runs

- **Ratio error from the drain-voltage difference.** At the least input at
  cold_highr the output drains sit V(IIN) − 0.3 V = 76.3 mV below the input's.
  The replica of one unit in the bench gives g_ds = 33.2 µS, g_m = 959 µS,
  g_mb = 110 µS and R = 354 Ω at 44.5 µA. Degeneration divides g_ds by
  1 + (g_m + g_mb) R = 1.38, so the error is −76.3 mV × 33.2 µS / 1.38 /
  44.5 µA = −4.13 %. The extracted run gives −4.52 %, 9 % more. At full scale
  the same estimate plus the switches' and wiring's share (err_vds_pct) gives
  −4.39 % at tt against −4.83 %, and −6.12 % at cold_highr against −6.06 %.
  The rest is the outputs' g_ds at their lower drain voltage, which is larger
  than the input's that the estimate uses. A factor of 2 in either would stand
  out. At the least input at tt and fast the drain-voltage difference is a few
  millivolts, so what is left there is the layout's share.
- **Mismatch.** The kit's mismatch models give, for one unit, σ(V_T) =
  3.9 mV·µm / √(W·L) = 0.62 mV (sg13_lv_nmos, delvto), σ(R)/R = 1.5 %·µm /
  √(W·L) = 1.5 % (rppd, smm_rsh) and σ(β)/β = 0.13 % (factuo, and dl and dw
  for each of the 4 fingers). The extracted netlist holds every finger as a
  device of its own, and the estimate counts them that way. One unit's current
  spreads σ(ΔI/I) = √((g_m/I · σ_VT)² + ((g_m + g_mb) R · σ_R/R)² + σ_β²) /
  (1 + (g_m + g_mb) R), and the ratio √(1 + 1/N) times that. At full scale
  (g_m/I = 10.06 /V, (g_m + g_mb) R = 0.79, the bench's gmi_max and gmr_max
  at tt) this is 0.750 % a unit and 0.769 % for the ratio. The run gives
  0.850 %, 11 % high (one standard error of a 40-sample σ). At the least input
  (g_m/I = 17.5 /V, 0.29) it is 0.933 %. The run gives 1.143 %, 23 % high, so
  this row passes its bound of 1.16 % by only 1.5 %.
- **Why the samples run high.** The ratio's variance is 95 % the input unit's,
  and the same 40 samples (the `signoff sim` run at tt) spread the input's
  own V(IIN) by 1.55 mV at full
  scale and 0.81 mV at the least input, against 1.34 mV and 0.67 mV from the
  same coefficients for a diode-connected unit (16 % and 22 % high). The
  replica's resistor spreads 1.67 % against the model's 1.5 %. The excess is
  most likely in this set of draws for the input unit rather than in the
  estimate's form, and another seed set could as well fall low.
- **What the degeneration buys.** Without the resistors the same estimate
  gives 0.65 % at full scale and 1.12 % at the least input. At full scale the
  resistors now cost spread, because their own 1.5 % times (g_m + g_mb) R =
  0.79 outweighs the 0.62 % that g_m/I · σ_VT contributes. At the least input
  they take a sixth off.
- **What the layout adds.** On the schematic (`signoff sim ... --schematic`,
  the same day) the full-scale error at tt is −4.32 % and err_vds_pct
  −0.19 %. The extracted layout's −4.83 % and −0.57 % add the drops on the
  drain tracks and VSS, which take headroom from output units close to the
  edge of saturation.

## Not judged here

- **The tail-node voltage.** The mirror is specified at 0.3 V on IOUT. That
  the core gives the tail at least this much at every corner is the core
  sizing's to show. At slow, 0.3 V is only just enough (see "Operating
  point").
- The least-input mismatch row passes by 1.5 %. Its 40-sample σ is 23 % over
  the Pelgrom estimate, which is two standard errors. Another layout or seed
  set draws other numbers for each device, so the σ can move either way.
- The schematic draws three switched segments; `plutile/cells.py` refuses a
  sizes file with another number.
- The wider variants above were checked in DRC only; the schematic has the
  sized cell's 20 units, so LVS runs on the sized cell alone.
- The top and bottom rows have no dummy row beside them, and layout-dependent
  stress (LOD, well proximity) is not in the extracted netlist.
- The bench's replica units are kit devices that are in no layout, which
  signoff notes; they only supply the hand estimates' device values.
