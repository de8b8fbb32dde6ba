# Tank sizing and amplitude window

`make sizes` (`python -m plutile.sizing`) sizes the tank and the amplitude
control from the device tables (`design/devices.json`, `make devices`) and the
spiral's pi model (`plutile/model/spiral.py`), and writes
`design/vco.sizes.json`: every size and margin, the band at each corner, the
amplitude window at every code and corner, and the crossings. It is pure
Python and runs no simulator. Every figure on this page comes from that
command, run on 2026-12-24 on the device tables of commit 3d8ad70 (the tables
below are what `python -m plutile.sizing --markdown` prints from the written
file), except the second calculation, whose command is given with it. The
equations are those of "Design of a 5 GHz class-C oscillator with a stacked
amplification stage in 22 nm FDSOI CMOS technology" (the thesis below).

## How the sizes follow

- **Tank, differential.** f = 1/(2π√(L C)) with L the spiral winding's L at
  5 GHz (the model's series network) and C = C_fixed + fixed MIMs + bank +
  varactors. C_fixed holds the parts that no control moves: the pair (30 µm a
  side, the provisional size of `plutile/cells.py`) from the nmos table at
  Id = 1 mA a side (Cdb, (1 + k) Cgd from the drain, and the opposite gate
  through Cdec, provisional 1 pF, k = Cdec/(Cdec + Cgg) ≈ 0.95), the 20 fF load
  a side, a wiring allowance of 25 fF a side, and the spiral's own C from its
  model's self-resonance, 1/((2π f_SRF)² L), counted once. On the committed
  sizes at tt this f lies within 0.5 % of the zero of Im(Y) of the full spiral
  model with the same C outside it (a test holds it).
- **Wiring allowance** (design review V6). The leads from the spiral to the
  pair, bank and varactors are taken as 25 fF on each tank node, the figure
  of the review. It is an estimate, not a run. The first klayout-pex run of
  vco_tank replaces it when that layout exists.
- **Spiral.** Even turns only, 8–15 µm turns, s ≥ 2.1 µm, d ≥ 150 µm: the
  primitive, run under KLayout at w 15 µm, s 2.1 µm, 2 turns, measured the
  kit PCell's least diameter as 133.03 µm and refused 130 µm, and 4 turns at
  the diameters run through LVS lie above 4.5 nH. Of the geometries with
  L(5 GHz) in 1.5–1.8 nH, the one with the largest parallel R at slow (85 °C,
  the metal's TC, R10) at the amplitude floor's frequency, whose band closes,
  is taken.
- **Fixed capacitor** (R14; thesis section 2.3.1, figure 2.1). Two equal
  cap_cmim in antiparallel across OUTP/OUTN, so that each node carries one top
  and one bottom plate. Their side is searched so that the least reach of the
  band above 5.0 GHz over the five corners comes to the middle of its window,
  one band margin to two (150–300 MHz). The bank and varactor are re-sized at
  every step of that search, because more fixed C lets a smaller bank reach
  the bottom. The sizing refuses a fixed C whose reach falls outside the
  window (`check_cfix`; a test moves the fixed MIMs 2 MHz past each end).
- **Bank** (thesis section 2.3.1): unit = cap_cmim – sg13_lv_nmos – cap_cmim,
  B0 ×1, B1 ×2, B2 ×4 units. Each switch node goes to its VMID inverter
  through 20 kΩ of rppd, so it sits at 0 V on and VMID = VDD/2 off (R4). The
  switch width is set so that at the floor (slow, code 7) the unit's loss is
  a fifth of the spiral's (eq. 1.27). The unit cap is the least that reaches
  4.5 GHz less 3 % (135 MHz) at every corner. Switch fingers are 3 µm wide, as
  the tables measured. The inverter drives only the two rppd and the switch's
  leakage, so it takes a 0.5 µm nmos and a 1 µm pmos.
- **Bank layout allowance.** The first extraction of the capcell (docs/capcell.md)
  found each switch node at 50 fF where the device table gives 29.8 fF, each
  tank node 6.2 fF more to ground and 3.6 Ω of vias and contacts beside the
  switch. The sizing carries these as 0.39 fF a µm of switch on each switch
  node, 6.2 fF on each tank node and 3.6 Ω in series, so that the unit it sizes
  is the one drawn. With them a bank loss of a tenth of the spiral's, the
  earlier target, cannot be had with a band that closes: the switch then grows
  until its own node C takes the bank's range. The capcell's datasheet rows
  hold the extraction to the sized unit.
- **Bank cells.** The bank is drawn as three capcells of 1, 2 and 4 units
  (B0, B1, B2). A cell of u units has u times the unit's MIM area (its
  length doubles first, then its width), switch fingers, bias rppd width and
  inverter widths (`plutile.primitives.capcell.weighted`, which the layout,
  the schematics and the sizing all call). The sizing takes such a cell as u
  units in parallel, each with a u-th of the cell's drawn MIM C and the
  unit's node C per µm of switch and series R. The plate allowance goes with
  the MIM's perimeter (1.5 and 2 times the unit's at 2 and 4 units), since it
  is the top plate's fringe to the bottom plate and the bottom plate's edge
  and port. docs/capcell.md compares the three extracted cells with this.
- **Varactor** (section 2.3.2; R8): sg13_lv_pmos in inversion (n-well VDD,
  S = D on VTUNE), gate through Cc = 10 × its largest C and DC-biased at vg
  through 20 kΩ. vg is the tables' bias with a monotonic C–V at every corner,
  gate stress under 1.65 V at the ceiling's swing and the largest least tuning
  ratio: 0.3 V (0 V is not monotonic at tt, and 0.6 V gives 2.58 against
  2.86). Its area makes range / largest step ≥ 1.5 at every corner. The locked
  row asks 1.2, and the rest is for the plate and wiring C at the gates that
  the models leave out.
- **R_p** (eq. 1.23, 1.27, 1.29): every loss across the tank in parallel, that
  is the spiral (model at the corner's temperature), bank, varactors (their Q
  is not in the tables, so Q_var = 20 at 5 GHz is stated, eq. 1.29 lowering
  its weight) and the pair's gds/2 at Id = I_tail/2. The fixed MIMs' 55 mΩ is
  left out of R_p.
- **Amplitude** (eq. 1.17): V = I R_p sinc(Φ/π) at a stated conduction angle
  2Φ = 90° (factor 0.900), with eq. 2.3's Rael–Abidi current πV/(2R_p) beside
  it. The floor is 0.8 V (locked). The ceiling comes from the stress row: the
  pair's peak |Vgd| = (VDD − VB) + V with VDD − VB = 0.66 V (R5, from the
  core sizing below) gives V ≤ 0.99 V at every corner (the off switch and the varactor allow more). Each
  bound takes its pessimistic side, the floor with the conduction angle and
  gds, the ceiling with eq. 1.18 (factor 1) and no gds.
- **Tail mirror.** Its ratio and segments are the core sizing's (below). Its
  unit is 4 fingers of 10 µm at L 1 µm with a 1 × 1 µm rppd in each unit's
  source and a 16 µm drain switch a unit, stated until a layout of the core
  asks otherwise (`sizes.mirror`).

## Sizes (`make sizes`)

| size | value |
|---|---|
| spiral (inductor3) | w 15 µm, s 2.1 µm, d 200 µm, 2 turns; L(5 GHz) 1.793 nH, SRF 36.58 GHz, own C 10.6 fF |
| bank unit cap_cmim (2 a unit) | 7.825 × 7.825 µm, 93.1 fF at tt |
| bank unit switch sg13_lv_nmos | W 27 µm (9 fingers), L 0.13 µm |
| bank unit bias rppd (2 a unit) | 0.5 × 38.92 µm, 20 kΩ at tt |
| bank cells | B0 capcell (1 unit), B1 capcell_x2 (2 units), B2 capcell_x4 (4 units): MIM area, switch fingers, bias rppd width and inverter widths times the units |
| varactor sg13_lv_pmos (a side) | W 2 µm × 16 fingers, L 0.5 µm (16 µm²), vg 0.3 V |
| Cc cap_cmim (a side) | 37.03 × 37.03 µm, 2063 fF at tt |
| varactor gate rppd (a side) | 0.5 × 38.92 µm, 20 kΩ at tt |
| fixed capacitor cap_cmim (2 in antiparallel) | 8.735 × 8.735 µm each, 231.7 fF in all at tt |
| VMID | VDD/2: cold_highr 0.54 V, fast 0.66 V, hot_lowr 0.66 V, slow 0.54 V, tt 0.6 V |
| tail mirror | 1:42; loop command 0.904–2.93 mA (full scale 2.93 mA) |
| regulated amplitude | 0.9 V |

## The band on paper

| corner | C_fixed (fF) | LSB step (fF) | varactor range (fF) | var/step | reach below 4.5 GHz (MHz) | reach above 5.0 GHz (MHz) | cover margin (MHz) | least overlap (MHz) |
|---|---|---|---|---|---|---|---|---|
| cold_highr | 151.7 | 40.42 | 65.24 | 1.61 | 458.2 | 223.6 | 223.6 | 63.81 |
| fast | 153.4 | 31.99 | 68.34 | 2.14 | 189.6 | 485.4 | 189.6 | 114.3 |
| hot_lowr | 144.8 | 31.88 | 62.12 | 1.95 | 144.4 | 537.1 | 144.4 | 97.64 |
| slow | 146.8 | 40.37 | 63.03 | 1.56 | 441.7 | 246.5 | 246.5 | 58.9 |
| tt | 149.3 | 36.21 | 65.67 | 1.81 | 319.5 | 366.4 | 319.5 | 84.1 |

Each code's range over the tables' 13 Vtune points from 0 to 1.2 V, and how
many codes reach into 4.5–5.0 GHz:

| corner | code 0 (GHz) | code 1 (GHz) | code 2 (GHz) | code 3 (GHz) | code 4 (GHz) | code 5 (GHz) | code 6 (GHz) | code 7 (GHz) | codes in band |
|---|---|---|---|---|---|---|---|---|---|
| cold_highr | 4.923–5.224 | 4.760–5.031 | 4.614–4.859 | 4.480–4.703 | 4.359–4.564 | 4.245–4.433 | 4.140–4.314 | 4.042–4.204 | 5 |
| fast | 5.125–5.485 | 4.979–5.308 | 4.846–5.147 | 4.722–5.000 | 4.610–4.867 | 4.503–4.742 | 4.404–4.627 | 4.310–4.518 | 7 |
| hot_lowr | 5.198–5.537 | 5.046–5.355 | 4.908–5.191 | 4.780–5.040 | 4.665–4.905 | 4.554–4.777 | 4.452–4.660 | 4.356–4.550 | 6 |
| slow | 4.951–5.247 | 4.786–5.052 | 4.638–4.878 | 4.502–4.720 | 4.379–4.580 | 4.264–4.448 | 4.158–4.328 | 4.058–4.216 | 5 |
| tt | 5.040–5.366 | 4.883–5.179 | 4.742–5.011 | 4.611–4.857 | 4.493–4.720 | 4.381–4.590 | 4.277–4.472 | 4.180–4.362 | 5 |

K_VCO in MHz/V at every code: the mean slope (f(1.2 V) − f(0 V))/1.2 V, and in
parentheses the steepest slope between adjacent Vtune points. It is negative
because the inversion-mode varactor's C grows with Vtune.

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| cold_highr | -251 (-1612) | -226 (-1446) | -204 (-1308) | -186 (-1190) | -171 (-1090) | -157 (-1002) | -145 (-926) | -135 (-858) |
| fast | -300 (-2000) | -274 (-1823) | -251 (-1673) | -231 (-1541) | -214 (-1429) | -199 (-1326) | -185 (-1237) | -173 (-1156) |
| hot_lowr | -283 (-1588) | -257 (-1444) | -236 (-1322) | -217 (-1215) | -201 (-1124) | -186 (-1041) | -173 (-969) | -162 (-904) |
| slow | -246 (-1231) | -221 (-1106) | -200 (-1002) | -182 (-913) | -167 (-837) | -154 (-770) | -142 (-712) | -132 (-661) |
| tt | -272 (-1571) | -246 (-1421) | -224 (-1295) | -205 (-1185) | -189 (-1092) | -175 (-1009) | -162 (-936) | -151 (-872) |

The fixed capacitor moves the band down onto 4.5–5.0 GHz. Without it (the
sizing of commit 3d8ad70) the top reached 1.53–1.75 GHz past 5.0 GHz, codes
0–2 lay above the band at every corner, 3 or 4 codes reached into the band
and K_VCO at code 0 was 640–740 MHz/V (mean). A first run with the fixed
capacitor and no layout allowance gave 307 fF of fixed MIM, a 97.8 fF unit
cap (was 172.6 fF), a 51 µm switch (was 162 µm) and 16 varactor fingers (was
24), which agrees with the probe of 350 fF quoted in the plan (100 fF, 51 µm,
17 fingers). With the bank's layout allowance the sizes above follow, with the
core's 90 µm pair and the bank as three weighted cells: 232 fF of fixed MIM, a 93.1 fF unit cap, a 27 µm switch and
16 varactor fingers. 5 to 7 codes reach into the band at every corner, and
K_VCO at code 0 is 246–300
MHz/V, about 2.5 times lower than before.

All eight codes reach into the band at no corner, and no choice of fixed C
can make them. The MIM corners alone move every frequency by about
±5 %, so the bottom margin ranges from 147 MHz (hot_lowr) to 455 MHz
(cold_highr). A bank that covers the band at both ends of that spread has,
at each corner, one to three codes that lie wholly below or above it.

With the varactors at their large-signal C at the regulated 0.9 V (the
describing function over the tables' C–V, held flat past 0 and 1.2 V) the
cover margin falls by a few MHz (`tank.<corner>.band_at_v_reg` in the sizes
file).

## Amplitude window

| corner | code 0 (GHz) | code 7 (GHz) | R_p code 0, least C (Ω) | R_p code 7, most C (Ω) |
|---|---|---|---|---|
| cold_highr | 4.923–5.224 | 4.042–4.204 | 753.9 | 446.1 |
| fast | 5.125–5.485 | 4.31–4.518 | 794.6 | 528.1 |
| hot_lowr | 5.198–5.537 | 4.356–4.55 | 648.4 | 417.8 |
| slow | 4.951–5.247 | 4.058–4.216 | 595.9 | 348 |
| tt | 5.04–5.366 | 4.18–4.362 | 676.1 | 423.6 |

| corner | floor tail code 0 / 7 (mA) | Rael–Abidi at the floor, code 7 (mA) | ceiling tail code 0 / 7 (mA) | regulated tail code 0 / 7 (mA) | bias budget (mA) | start-up gain at wake |
|---|---|---|---|---|---|---|
| cold_highr | 1.36 / 1.99 | 2.82 | 1.08 / 1.77 | 1.55 / 2.27 | 1.68 | 3.64 |
| fast | 1.31 / 1.68 | 2.38 | 1.03 / 1.45 | 1.49 / 1.92 | 2.04 | 4.13 |
| hot_lowr | 1.58 / 2.13 | 3.01 | 1.26 / 1.86 | 1.81 / 2.42 | 1.52 | 2.97 |
| slow | 1.7 / 2.55 | 3.61 | 1.35 / 2.26 | 1.94 / 2.91 | 1.02 | 2.53 |
| tt | 1.52 / 2.1 | 2.97 | 1.19 / 1.82 | 1.74 / 2.39 | 1.55 | 3.19 |

Floor tails are the larger over the two Vtune ends, ceiling tails the smaller.
No fixed tail fits (R13): the window is −1.52 mA (floor 2.55 mA at slow,
ceiling 1.03 mA at fast), and R_p spans 349–793 Ω. The bank's lower Q target
and the lower ceiling cost current, so the supply left for the bias is 1.03 mA
at slow. The amplitude control is regulated at 0.9 V, 0.1 V above the floor
and 0.09 V under the 0.99 V ceiling. The loop's top is 2.92 mA, the most
regulated tail over the corners and crossings; every wake starts from below it
at the core's wake current (next section).

| margin | value | bound |
|---|---|---|
| band cover margin | 144.4 MHz (hot_lowr) | ≥ 0 (locked); sizing target 135 / 150 MHz |
| least reach above 5.0 GHz (sets the fixed C) | 223.6 MHz (cold_highr) | 150–300 MHz (one to two band margins) |
| varactor range / step | 1.561 (slow) | ≥ 1.2 (locked); sizing target 1.5 |
| regulated amplitude to floor | 0.1 V | 0.8 V (locked) |
| regulated amplitude to ceiling | 0.09 V | 1.65 V stress (locked) |
| bias budget | 1.02 mA (slow) | supply ≤ 4.0 mA (locked) |
| start-up gain at 2.93 mA | 2.53 (slow) | ≥ 2 (stated) |
| fixed-tail window | -1.53 mA (floor 2.55 at slow, ceiling 1.03 at fast) | negative: no fixed tail (R13) |

## Core (plutile/sizing/core.py)

The core sizing takes IREF of the bias block at every corner and crossing
(`plutile/sizing/bias.py`, docs/vco_bias.md) and sizes the pair, Cdec, the gate
rppd, Ctail and the tail mirror's wake segments together with the tank, whose
band it re-sizes with each pair's capacitance until the pair no longer
changes.

- **Wake current from below** (R15, V1). For each code the wake current is a
  whole number of mirror units, each carrying IREF. It is the most that stays
  under the least regulated tail (0.9 V by eq. 1.18, no gds, over both Vtune
  ends) divided by IREF, over the five corners and the 80 crossings, with 3 %
  left for the mirror's positive ratio error. The units grow linearly with the
  code, so an always-on segment and segments of 1, 2 and 4 steps on B0, B1, B2
  make them, and their total is even, as the mirror's common centroid needs.
- **Pair width.** The narrowest pair, in steps of two 3 µm fingers, whose
  start-up gain k gm R_p/2 at the wake current, taken 6 % low for the mirror's
  worst measured ratio error and with R_p 10 % low for extraction, is at least
  1.2 at every corner, crossing, code and Vtune end, whose envelope grows from
  the thermal level to 0.9 V within 50 ns, and whose class-C peak current
  (3.03 times the tail at a 90° conduction angle) stays inside the nmos table.
  A wake from below sets the current near V/R_p, so the gain is about
  k (gm/Id) V/4 and cannot reach the tank sizing's earlier 2 at any width.
- **Cdec** keeps k = Cdec/(Cdec + Cgg) at 0.95 against the table's largest
  Cgg + Cgd. **The gate rppd** is at least 5 R_p (a tenth of the tank's
  conductance) and at most 20 ns over Cdec + Cgg; 20 kΩ does not fit, so the
  upper end is taken.
- **Ctail** (thesis section 1.3.2) lies between two bounds: its reactance at
  2 f0 under a third of the pair's source impedance at the regulated current,
  and, against squegging, a 10 % step of the amplitude followed within half of
  the tank's envelope time constant with the wake current recharging it. It is
  their geometric mean.
- **VB** (R5). At every corner and crossing, saturation at the peak current at
  the reference's upper spread (0.963 V) asks VDD − VB ≥ (1 + k) V/2 −
  (Vgs − Vdsat), and the pair's |Vgd| asks VDD − VB ≤ 1.65 − (1 + k) V/2. The
  window is 0.612–0.704 V, so VDD − VB is stated as 0.66 V in the middle of it,
  and the amplitude ceiling falls from 1.2 V to 0.99 V.

| core | value |
|---|---|
| pair sg13_lv_nmos (a side) | 30 fingers of 3 µm (90 µm), L 0.13 µm |
| Cdec cap_cmim (a side) | 49.785 × 49.785 µm, 3726 fF at tt |
| gate rppd from VB (a side) | 0.5 × 10.05 µm, 5.17 kΩ at tt (window 4.82–5.17 kΩ) |
| Ctail cap_cmim | 41.425 × 41.425 µm, 2581 fF at tt (window 1801–3697 fF) |
| wake segments | 28 units always on, then 2, 4 and 8 on B0, B1, B2 |
| loop command | 1.06 to 3.59 × IREF a unit (31.1–72.4 µA) |
| VDD − VB | 0.66 V stated; window 0.613 (ff_wcs_bcs_1.32_85) to 0.704 V (ss_bcs_bcs_1.32_85) |

| corner | IREF (µA) | wake code 0 / 7 (mA) | start-up gain, least | growth, longest (ns) |
|---|---|---|---|---|
| cold_highr | 16.4 | 0.458 / 0.687 | 1.31 | 23.3 |
| fast | 21 | 0.589 / 0.884 | 1.71 | 10 |
| hot_lowr | 37.8 | 1.06 / 1.59 | 1.79 | 6.8 |
| slow | 27.9 | 0.782 / 1.17 | 1.25 | 21.2 |
| tt | 25 | 0.7 / 1.05 | 1.47 | 13.1 |

The least start-up gain is 1.21 (ff_wcs_wcs_1.08_85, code 7) and the longest
growth 28.7 ns. The loop must move each unit from 1.06 to 3.59 times IREF,
so it moves the tail both ways from the wake current.

The bias does not yet hold VB in the window: it makes VDD − VB as IREF·R_VB,
which spreads from 0.455 V (ff_wcs_bcs_1.32_−40) to 0.909 V (hot_lowr) with
IREF. `unmet` in the sizes file and `signoff/pending` carry it.

## Amplitude loop (plutile/sizing/loop.py)

The loop's devices are stated in `plutile/sizing/loop.py` and written under
`sizes.loop`; docs/vco_core.md describes the circuit. Two figures are checked
there, each with tests just past its bound (`tests/test_loop_sizing.py`).

- **Rate after the release (V2).** The comparator releases the loop when the
  detector passes the replica by its offset, about 25 mV, which is an
  amplitude near 0.08 V at the stated detector gain of 0.31. From there to
  0.9 V the envelope still grows for ln(0.9/0.08) of the ln(0.9/1e-4) time
  constants that the core sizing's growth time spans, 2.7 of 10 ns at fast,
  code 0. Slewing VC from its held value at the OTA's current over CL, the
  adder adds 0.071 mA in that time, against a ceiling margin of 0.44 mA
  (i_ceiling less the wake current at fast, code 0).
- **Slowest time constant.** The small-signal loop, C_L over the OTA's gm, the
  adder's gm at the regulated current, dA/dI and the detector gain, is
  slowest at cold_highr, code 7 (2.8 ns). Each hold of the tune bench settles
  for 15 ns after its Vtune step before its 100 ns settled window, 5.4 of
  these time constants (the sizing's check asks for 3). The model leaves out
  the mirror's gate line and Ctail; how long the holds of the tune records
  took to settle is in docs/budget.md ("Tune holds").

VB is now a replica of the pair on an rppd (docs/vco_bias.md). Its
VDD − VB of 0.23 to 0.71 V over the corners and crossings leaves R5's window,
which the `unmet` list of the sizes file and `signoff/pending` carry.

## Crossings (R12)

The band and the amplitude window at the 80 combinations of
`design/crossings_devices.json` (`make crossings`), with the sizes above and the
loop's top, 2.92 mA. No combination breaks a locked bound. These are worse
than the worst of the locked five:

| figure | worst of the locked five | combinations worse | worst combination |
|---|---|---|---|
| bias_budget_ma | 1.022 (slow) | 10 | 1.005 (sf_bcs_wcs_1.08_85) |
| cover_margin_mhz | 144.4 (hot_lowr) | 1 | 144.4 (ss_wcs_bcs_1.32_85) |
| i_ceiling_min_ma | 1.028 (fast) | 16 | 0.9945 (ss_wcs_bcs_1.32_-40) |
| i_floor_max_ma | 2.553 (slow) | 10 | 2.566 (sf_bcs_wcs_1.08_85) |
| i_reg_max_ma | 2.909 (slow) | 10 | 2.926 (sf_bcs_wcs_1.08_85) |
| startup_gain_min | 2.532 (slow) | 9 | 2.497 (ff_bcs_wcs_1.08_85) |
| var_to_step | 1.561 (slow) | 0 | 1.561 (ss_wcs_wcs_1.08_85) |

- bias_budget_ma (locked worst 1.027): ff_bcs_wcs_1.08_85 1.016, ff_wcs_wcs_1.08_85 1.021, fs_bcs_wcs_1.08_85 1.02, fs_wcs_wcs_1.08_85 1.024, sf_bcs_wcs_1.08_85 1.01, sf_wcs_wcs_1.08_85 1.015, ss_bcs_wcs_1.08_85 1.021, ss_wcs_wcs_1.08_85 1.026, tt_bcs_wcs_1.08_85 1.01, tt_wcs_wcs_1.08_85 1.015
- cover_margin_mhz (locked worst 146.5): ss_wcs_bcs_1.32_85 146.5
- i_ceiling_min_ma (locked worst 1.029): ff_bcs_bcs_1.32_-40 1.029, ff_wcs_bcs_1.08_-40 1.009, ff_wcs_bcs_1.32_-40 1.004, fs_bcs_bcs_1.32_-40 1.026, fs_wcs_bcs_1.08_-40 1.006, fs_wcs_bcs_1.32_-40 1, sf_bcs_bcs_1.32_-40 1.025, sf_wcs_bcs_1.08_-40 1.004, sf_wcs_bcs_1.32_-40 0.9995, ss_bcs_bcs_1.08_-40 1.026, ss_bcs_bcs_1.32_-40 1.021, ss_wcs_bcs_1.08_-40 1.001, ss_wcs_bcs_1.32_-40 0.9962, tt_bcs_bcs_1.32_-40 1.025, tt_wcs_bcs_1.08_-40 1.005, tt_wcs_bcs_1.32_-40 0.9998
- i_floor_max_ma (locked worst 2.549): ff_bcs_wcs_1.08_85 2.558, ff_wcs_wcs_1.08_85 2.554, fs_bcs_wcs_1.08_85 2.553, fs_wcs_wcs_1.08_85 2.549, sf_bcs_wcs_1.08_85 2.562, sf_wcs_wcs_1.08_85 2.558, ss_bcs_wcs_1.08_85 2.556, ss_wcs_wcs_1.08_85 2.552, tt_bcs_wcs_1.08_85 2.56, tt_wcs_wcs_1.08_85 2.555
- i_reg_max_ma (locked worst 2.904): ff_bcs_wcs_1.08_85 2.914, ff_wcs_wcs_1.08_85 2.91, fs_bcs_wcs_1.08_85 2.911, fs_wcs_wcs_1.08_85 2.906, sf_bcs_wcs_1.08_85 2.921, sf_wcs_wcs_1.08_85 2.916, ss_bcs_wcs_1.08_85 2.909, ss_wcs_wcs_1.08_85 2.905, tt_bcs_wcs_1.08_85 2.92, tt_wcs_wcs_1.08_85 2.916
- startup_gain_min (locked worst 2.534): ff_bcs_wcs_1.08_85 2.498, ff_wcs_wcs_1.08_85 2.501, fs_bcs_wcs_1.08_85 2.51, fs_wcs_wcs_1.08_85 2.514, sf_bcs_wcs_1.08_85 2.513, sf_wcs_wcs_1.08_85 2.517, tt_bcs_wcs_1.08_85 2.5, tt_wcs_wcs_1.08_85 2.504

Every one is within 3 % of the locked worst. The hot (85 °C), 1.08 V, high-C
(wcs) combinations need the most tail at every MOS corner, and the cold
(−40 °C), low-C (bcs) ones allow the least. The bias's own current over the
crossings (a beta multiplier moves −31 % to +44 %, R12) is not in these
figures, because the bias is not designed yet.

## Second calculation

`python -m plutile.sizing.check_tank` (2026-12-24, ngspice-45, one thread)
builds the tank of `design/vco.sizes.json` at tt from the kit's devices:
inductor3 model, the two fixed cap_cmim, each of the three bank cells at its
weight as cap_cmim, sg13_lv_nmos and rppd with ideal bit, VMID and VDD sources, the varactors as
sg13_lv_pmos behind cap_cmim with their gate rppd to an ideal vg, and VTUNE
ideal. The pair, load and wiring are the sizing's C_fixed in ideal
capacitors, and each bank cell carries the sizing's layout allowance of its
units as ideal elements (its series R, and the node and plate C). It is driven by a 1 A
differential AC current, and the peak of
|Z| is compared with the sizing's f, tolerance 2 %.

| point | ngspice (GHz) | sizing (GHz) | difference | \|Z\| peak (Ω) | sizing R_p, no gds (Ω) |
|---|---|---|---|---|---|
| code 0, Vtune 0 | 5.35278 | 5.36639 | −0.254 % | 858.9 | 833.2 |
| code 0, Vtune 1.2 V | 5.02798 | 5.03969 | −0.232 % | 781.3 | 712.8 |
| code 7, Vtune 0 | 4.35769 | 4.36155 | −0.088 % | 551.0 | 544.9 |
| code 7, Vtune 1.2 V | 4.17693 | 4.18045 | −0.084 % | 524.9 | 503.4 |

All four are within 2 %. The R_p column gates nothing: the kit's MOS model
carries no varactor channel loss, which the sizing states as Q_var = 20, so
the sizing's R_p is the lower where the varactor holds most of the C.

## Open, with the best figure

Nothing the sizing enforces is unmet (`unmet` in the sizes file is empty).
For the next items:

- **VB.** The core needs VDD − VB within 0.612–0.704 V; the bias's IREF·R_VB
  spreads 0.455–0.909 V. VB needs a source that does not follow IREF·R.
- **VREF.** It spreads ±17 % over the corners and crossings against about
  ±7 % (docs/vco_bias.md).
- **Varactor gate bias.** vg = 0.3 V is not VMID, so the bias must make it.
  Its gates charge through 20 kΩ into Cc + C_var (about 2.1 pF), which takes
  about 42 ns after a wake.
- **Stated values the benches replace:** wiring 25 fF a side, Cdec 1 pF, pair
  C at 1 mA a side, conduction angle 90°, Q_var = 20, and
  the mirror's unit.
- **The spiral's L.** A Neumann sum over the drawn sized spiral reads 4.98 %
  under the closed form that the sizing uses (`make spiral-model`,
  2026-12-23). If the true L is that much lower, every f rises by 2.6 %
  (f ∝ 1/√L, a hand calculation), which takes hot_lowr's code 7 from 4.353 to
  about 4.467 GHz and leaves 33 MHz of the 147 MHz bottom margin.
