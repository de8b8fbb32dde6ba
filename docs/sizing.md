# Tank sizing and amplitude window

`make sizes` (`python -m plutile.sizing`) sizes the tank and the amplitude
control from the device tables (`design/devices.json`, `make devices`) and the
spiral's pi model (`plutile/model/spiral.py`), and writes
`design/vco.sizes.json`: every size and margin, the band at each corner, the
amplitude window at every code and corner, and the crossings. It is pure
Python and runs no simulator. Every figure on this page comes from that
command, run on 2026-12-23 on the device tables of commit 3d8ad70 (the tables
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
  pair's peak |Vgd| = (VDD − VB) + V with VB = VDD − 0.45 V (R5) gives
  V ≤ 1.2 V at every corner (the off switch and the varactor allow more). Each
  bound takes its pessimistic side, the floor with the conduction angle and
  gds, the ceiling with eq. 1.18 (factor 1) and no gds.
- **Tail mirror.** 1:20. Its unit device and segments are provisional until
  the core sizing: 2 fingers of 5 µm at L 0.5 µm, 20 output units as an
  always-on segment of 13 and switched segments of 1, 2 and 4, a 1 × 1 µm rppd
  in each unit's source, and a 4 µm drain switch a unit (`sizes.mirror`).

## Sizes (`make sizes`)

| size | value |
|---|---|
| spiral (inductor3) | w 15 µm, s 2.1 µm, d 200 µm, 2 turns; L(5 GHz) 1.793 nH, SRF 36.58 GHz, own C 10.6 fF |
| bank unit cap_cmim (2 a unit) | 7.89 × 7.89 µm, 94.64 fF at tt |
| bank unit switch sg13_lv_nmos | W 27 µm (9 fingers), L 0.13 µm |
| bank unit bias rppd (2 a unit) | 0.5 × 38.92 µm, 20 kΩ at tt |
| bank bits | B0 ×1, B1 ×2, B2 ×4 units |
| varactor sg13_lv_pmos (a side) | W 2 µm × 16 fingers, L 0.5 µm (16 µm²), vg 0.3 V |
| Cc cap_cmim (a side) | 37.03 × 37.03 µm, 2063 fF at tt |
| varactor gate rppd (a side) | 0.5 × 38.92 µm, 20 kΩ at tt |
| fixed capacitor cap_cmim (2 in antiparallel) | 9.865 × 9.865 µm each, 295.1 fF in all at tt |
| VMID | VDD/2: cold_highr 0.54 V, fast 0.66 V, hot_lowr 0.66 V, slow 0.54 V, tt 0.6 V |
| tail mirror | 1:20; loop command 0.891–4.29 mA (wake at full scale 4.29 mA) |
| regulated amplitude | 0.9 V |

## The band on paper

| corner | C_fixed (fF) | LSB step (fF) | varactor range (fF) | var/step | reach below 4.5 GHz (MHz) | reach above 5.0 GHz (MHz) | cover margin (MHz) | least overlap (MHz) |
|---|---|---|---|---|---|---|---|---|
| cold_highr | 73.91 | 41.23 | 65.24 | 1.58 | 474.8 | 223.5 | 223.5 | 60.98 |
| fast | 74.68 | 32.64 | 68.34 | 2.09 | 168.2 | 566.4 | 168.2 | 114.1 |
| hot_lowr | 71.97 | 32.53 | 62.12 | 1.91 | 139.8 | 583.5 | 139.8 | 95.92 |
| slow | 72.63 | 41.17 | 63.03 | 1.53 | 467 | 227.9 | 227.9 | 55.72 |
| tt | 73.42 | 36.94 | 65.67 | 1.78 | 325.2 | 390.7 | 325.2 | 81.72 |

Each code's range over the tables' 13 Vtune points from 0 to 1.2 V, and how
many codes reach into 4.5–5.0 GHz:

| corner | code 0 (GHz) | code 1 (GHz) | code 2 (GHz) | code 3 (GHz) | code 4 (GHz) | code 5 (GHz) | code 6 (GHz) | code 7 (GHz) | codes in band |
|---|---|---|---|---|---|---|---|---|---|
| cold_highr | 4.923–5.224 | 4.757–5.027 | 4.607–4.851 | 4.471–4.693 | 4.346–4.549 | 4.231–4.417 | 4.124–4.296 | 4.025–4.185 | 5 |
| fast | 5.191–5.566 | 5.037–5.377 | 4.895–5.206 | 4.765–5.050 | 4.645–4.908 | 4.533–4.777 | 4.429–4.655 | 4.332–4.543 | 6 |
| hot_lowr | 5.236–5.583 | 5.078–5.393 | 4.934–5.221 | 4.801–5.065 | 4.678–4.921 | 4.565–4.790 | 4.459–4.668 | 4.360–4.555 | 6 |
| slow | 4.936–5.228 | 4.769–5.031 | 4.618–4.856 | 4.481–4.697 | 4.355–4.552 | 4.239–4.421 | 4.132–4.300 | 4.033–4.188 | 5 |
| tt | 5.060–5.391 | 4.898–5.197 | 4.752–5.023 | 4.617–4.865 | 4.494–4.721 | 4.379–4.589 | 4.273–4.467 | 4.175–4.355 | 5 |

K_VCO in MHz/V at every code: the mean slope (f(1.2 V) − f(0 V))/1.2 V, and in
parentheses the steepest slope between adjacent Vtune points. It is negative
because the inversion-mode varactor's C grows with Vtune.

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| cold_highr | -251 (-1612) | -225 (-1443) | -203 (-1302) | -185 (-1182) | -169 (-1080) | -156 (-991) | -144 (-914) | -133 (-847) |
| fast | -313 (-2083) | -284 (-1891) | -259 (-1727) | -238 (-1586) | -219 (-1462) | -203 (-1354) | -189 (-1259) | -176 (-1174) |
| hot_lowr | -289 (-1627) | -262 (-1474) | -240 (-1344) | -220 (-1232) | -202 (-1134) | -187 (-1049) | -174 (-974) | -162 (-907) |
| slow | -244 (-1218) | -219 (-1094) | -198 (-989) | -180 (-900) | -164 (-823) | -151 (-757) | -139 (-699) | -129 (-648) |
| tt | -276 (-1591) | -249 (-1435) | -226 (-1303) | -206 (-1191) | -189 (-1093) | -175 (-1008) | -162 (-934) | -150 (-868) |

The fixed capacitor moves the band down onto 4.5–5.0 GHz. Without it (the
sizing of commit 3d8ad70) the top reached 1.53–1.75 GHz past 5.0 GHz, codes
0–2 lay above the band at every corner, 3 or 4 codes reached into the band
and K_VCO at code 0 was 640–740 MHz/V (mean). A first run with the fixed
capacitor and no layout allowance gave 307 fF of fixed MIM, a 97.8 fF unit
cap (was 172.6 fF), a 51 µm switch (was 162 µm) and 16 varactor fingers (was
24), which agrees with the probe of 350 fF quoted in the plan (100 fF, 51 µm,
17 fingers). With the bank's layout allowance the sizes above follow: 295 fF
of fixed MIM, a 94.6 fF unit cap, a 27 µm switch and 16 varactor fingers. 5 or
6 codes reach into the band at every corner, and K_VCO at code 0 is 244–313
MHz/V, about 2.5 times lower than before.

Not all eight codes reach into the band at any one corner, and no choice of
fixed C can make them. The MIM corners alone move every frequency by about
±5 %, so the bottom margin ranges from 140 MHz (hot_lowr) to 475 MHz
(cold_highr). A bank that covers the band at both ends of that spread has,
at each corner, two or three codes that lie wholly below or above it.

With the varactors at their large-signal C at the regulated 0.9 V (the
describing function over the tables' C–V, held flat past 0 and 1.2 V) the
cover margin falls by a few MHz (`tank.<corner>.band_at_v_reg` in the sizes
file).

## Amplitude window

| corner | code 0 (GHz) | code 7 (GHz) | R_p code 0, least C (Ω) | R_p code 7, most C (Ω) |
|---|---|---|---|---|
| cold_highr | 4.923–5.224 | 4.025–4.185 | 806.5 | 465.3 |
| fast | 5.191–5.566 | 4.332–4.543 | 862.7 | 558.5 |
| hot_lowr | 5.236–5.583 | 4.36–4.555 | 700.8 | 441.2 |
| slow | 4.936–5.228 | 4.033–4.188 | 638.6 | 364.5 |
| tt | 5.06–5.391 | 4.175–4.355 | 730.9 | 447 |

| corner | floor tail code 0 / 7 (mA) | Rael–Abidi at the floor, code 7 (mA) | ceiling tail code 0 / 7 (mA) | regulated tail code 0 / 7 (mA) | bias budget (mA) | start-up gain at wake |
|---|---|---|---|---|---|---|
| cold_highr | 1.27 / 1.91 | 2.7 | 1.31 / 2.17 | 1.45 / 2.17 | 1.72 | 2.93 |
| fast | 1.22 / 1.59 | 2.25 | 1.22 / 1.76 | 1.38 / 1.81 | 2.1 | 3.62 |
| hot_lowr | 1.47 / 2.01 | 2.85 | 1.51 / 2.26 | 1.67 / 2.28 | 1.6 | 2.43 |
| slow | 1.59 / 2.44 | 3.45 | 1.64 / 2.78 | 1.81 / 2.77 | 1.1 | 2 |
| tt | 1.41 / 1.99 | 2.81 | 1.43 / 2.22 | 1.6 / 2.26 | 1.63 | 2.72 |

Floor tails are the larger over the two Vtune ends, ceiling tails the smaller.
No fixed tail fits (R13): the window is −1.21 mA (floor 2.44 mA at slow,
ceiling 1.22 mA at fast), and R_p spans 364–863 Ω. The bank's lower Q target
costs R_p at the floor, so the floor tail rose from 2.26 to 2.44 mA and the
supply left for the bias fell from 1.30 to 1.10 mA. The amplitude control is
regulated at 0.9 V, 0.1 V above the floor and 0.3 V under the ceiling. Every
wake in this sizing still starts at the loop's full scale, 4.29 mA, the least
current whose small-signal loop gain k gm R_p/2 reaches the stated 2 at every
corner, code and crossing with the provisional 30 µm pair. That is more than
the 4.0 mA of the supply row, and the plan's revision 2 replaces it by a wake
current from below (R15, V1) with a pair sized for start-up at it, which the
core sizing of the next work item computes.

| margin | value | bound |
|---|---|---|
| band cover margin | 139.8 MHz (hot_lowr) | ≥ 0 (locked); sizing target 135 / 150 MHz |
| least reach above 5.0 GHz (sets the fixed C) | 223.5 MHz (cold_highr) | 150–300 MHz (one to two band margins) |
| varactor range / step | 1.531 (slow) | ≥ 1.2 (locked); sizing target 1.5 |
| regulated amplitude to floor | 0.1 V | 0.8 V (locked) |
| regulated amplitude to ceiling | 0.3 V | 1.65 V stress (locked) |
| bias budget | 1.1 mA (slow) | supply ≤ 4.0 mA (locked) |
| start-up gain at 4.29 mA | 2 (slow) | ≥ 2 (stated) |
| fixed-tail window | -1.21 mA (floor 2.44 at slow, ceiling 1.22 at fast) | negative: no fixed tail (R13) |

## Crossings (R12)

The band and the amplitude window at the 80 combinations of
`design/crossings_devices.json` (`make crossings`), with the sizes above and the
wake current 4.29 mA. No combination breaks a locked bound. These are worse
than the worst of the locked five:

| figure | worst of the locked five | combinations worse | worst combination |
|---|---|---|---|
| bias_budget_ma | 1.095 (slow) | 8 | 1.083 (sf_bcs_wcs_1.08_85) |
| cover_margin_mhz | 139.8 (hot_lowr) | 0 | 139.8 (ss_wcs_bcs_1.32_85) |
| i_ceiling_min_ma | 1.224 (fast) | 15 | 1.188 (ss_wcs_bcs_1.32_-40) |
| i_floor_max_ma | 2.438 (slow) | 6 | 2.447 (sf_bcs_wcs_1.08_85) |
| i_reg_max_ma | 2.767 (slow) | 8 | 2.778 (sf_bcs_wcs_1.08_85) |
| startup_gain_min | 2.005 (slow) | 2 | 2.001 (ss_bcs_wcs_1.08_85) |
| var_to_step | 1.531 (slow) | 0 | 1.531 (ss_wcs_wcs_1.08_85) |

- bias_budget_ma (locked worst 1.095): ff_bcs_wcs_1.08_85 1.089, ff_wcs_wcs_1.08_85 1.093, sf_bcs_wcs_1.08_85 1.083, sf_wcs_wcs_1.08_85 1.088, ss_bcs_wcs_1.08_85 1.09, ss_wcs_wcs_1.08_85 1.095, tt_bcs_wcs_1.08_85 1.088, tt_wcs_wcs_1.08_85 1.093
- i_ceiling_min_ma (locked worst 1.224): ff_wcs_bcs_1.08_-40 1.197, ff_wcs_bcs_1.32_-40 1.193, fs_bcs_bcs_1.32_-40 1.221, fs_wcs_bcs_1.08_-40 1.194, fs_wcs_bcs_1.32_-40 1.19, sf_bcs_bcs_1.32_-40 1.222, sf_wcs_bcs_1.08_-40 1.195, sf_wcs_bcs_1.32_-40 1.191, ss_bcs_bcs_1.08_-40 1.222, ss_bcs_bcs_1.32_-40 1.219, ss_wcs_bcs_1.08_-40 1.192, ss_wcs_bcs_1.32_-40 1.188, tt_bcs_bcs_1.32_-40 1.221, tt_wcs_bcs_1.08_-40 1.194, tt_wcs_bcs_1.32_-40 1.19
- i_floor_max_ma (locked worst 2.438): ff_bcs_wcs_1.08_85 2.442, sf_bcs_wcs_1.08_85 2.447, sf_wcs_wcs_1.08_85 2.443, ss_bcs_wcs_1.08_85 2.443, ss_wcs_wcs_1.08_85 2.439, tt_bcs_wcs_1.08_85 2.44
- i_reg_max_ma (locked worst 2.767): ff_bcs_wcs_1.08_85 2.773, ff_wcs_wcs_1.08_85 2.768, sf_bcs_wcs_1.08_85 2.778, sf_wcs_wcs_1.08_85 2.774, ss_bcs_wcs_1.08_85 2.771, ss_wcs_wcs_1.08_85 2.767, tt_bcs_wcs_1.08_85 2.773, tt_wcs_wcs_1.08_85 2.769
- startup_gain_min (locked worst 2.005): ss_bcs_wcs_1.08_85 2.001, ss_wcs_wcs_1.08_85 2.004

Every one is within 3 % of the locked worst. The hot (85 °C), 1.08 V, high-C
(wcs) combinations need the most tail at every MOS corner, and the cold
(−40 °C), low-C (bcs) ones allow the least. The bias's own current over the
crossings (a beta multiplier moves −31 % to +44 %, R12) is not in these
figures, because the bias is not designed yet.

## Second calculation

`python -m plutile.sizing.check_tank` (2026-12-23, ngspice-45, one thread)
builds the tank of `design/vco.sizes.json` at tt from the kit's devices:
inductor3 model, the two fixed cap_cmim, every bank cell as cap_cmim,
sg13_lv_nmos and rppd with ideal bit, VMID and VDD sources, the varactors as
sg13_lv_pmos behind cap_cmim with their gate rppd to an ideal vg, and VTUNE
ideal. The pair, load and wiring are the sizing's C_fixed in ideal
capacitors, and each bank unit carries the sizing's layout allowance as
ideal elements (its series R, and the node and plate C). It is driven by a 1 A
differential AC current, and the peak of
|Z| is compared with the sizing's f, tolerance 2 %.

| point | ngspice (GHz) | sizing (GHz) | difference | \|Z\| peak (Ω) | sizing R_p, no gds (Ω) |
|---|---|---|---|---|---|
| code 0, Vtune 0 | 5.36351 | 5.39069 | −0.504 % | 860.1 | 837.6 |
| code 0, Vtune 1.2 V | 5.03687 | 5.05981 | −0.453 % | 782.5 | 715.7 |
| code 7, Vtune 0 | 4.35124 | 4.35513 | −0.089 % | 546.6 | 540.1 |
| code 7, Vtune 1.2 V | 4.17125 | 4.17480 | −0.085 % | 521.1 | 499.6 |

All four are within 2 %. The R_p column gates nothing: the kit's MOS model
carries no varactor channel loss, which the sizing states as Q_var = 20, so
the sizing's R_p is the lower where the varactor holds most of the C.

## Open, with the best figure

Nothing the sizing enforces is unmet (`unmet` in the sizes file is empty).
For the next items:

- **Wake current.** The sizing still wakes at full scale, 4.29 mA, past the
  supply row. At that current the tank would settle well above the 1.2 V
  ceiling at code 0 if the loop stayed there (`v_wake_steady_v` in the sizes
  file), so the core sizing must set a wake current from below (R15, V1) and
  size the pair for start-up at it.
- **Varactor gate bias.** vg = 0.3 V is not VMID, so the bias must make it.
  Its gates charge through 20 kΩ into Cc + C_var (about 2.1 pF), which takes
  about 42 ns after a wake.
- **Stated values the benches replace:** wiring 25 fF a side, Cdec 1 pF, pair
  C at 1 mA a side, conduction angle 90°, Q_var = 20, VB = VDD − 0.45 V, and
  the mirror's unit and segments.
- **The spiral's L.** A Neumann sum over the drawn sized spiral reads 4.98 %
  under the closed form that the sizing uses (`make spiral-model`,
  2026-12-23). If the true L is that much lower, every f rises by 2.6 %
  (f ∝ 1/√L, a hand calculation), which takes hot_lowr's code 7 from 4.360 to
  about 4.474 GHz and leaves 26 MHz of the 140 MHz bottom margin.
