# vco_bias

vco_bias is the bias block of the VCO. A beta multiplier on rppd makes the
reference current IREF, and copies of it give the pair's gate bias VB (tied to
VDD), the amplitude reference VREF and a second current IREF2. An rppd divider
gives the bank's off bias VMID and the varactors' gate bias VG. EN gates
everything, and a start-up circuit of its own (vco_bias_startup) starts the
multiplier at every wake. The block has a schematic and no layout yet.

## Circuit

The multiplier is M1 (diode, W1) and M2 (K × W1 with RBM in its source), with
the pmos mirror MP1/MP2 on top. Its running point solves
Vgs1(I) = Vgs2(I) + I·R. MP3, MP4 and MP5 copy the current to IREF, IREF2
and the VREF branch. Every device in a current path is L = 1 µm, so the
drains of M1 and M2, which sit at different voltages, see little DIBL.

- **IREF and IREF2** are pmos drains that source current from VDD. You connect
  IREF to the IIN of the `mirror` cell. The amplitude control of the next
  issue is meant to scale IREF2 (or IREF) into the mirror. 25 µA at tt was
  chosen so that the bias's own branches stay near 0.16 mA of the 4 mA supply
  row and the loop scales IREF 2 to 9 times into the mirror's input range
  (44.5–214.5 µA in the sizes file).
- **VB** is a copy of the pair (MVBR, two 3 µm fingers at L 0.13 µm),
  diode-connected over RVBH and fed by MPVB, four pmos copies of IREF. VB is
  thus the pair's Vgs at a scaled current plus an I·R drop, which sets the
  pair's common source, and with it the tail's headroom, at every corner. An
  earlier VB, VDD − I·RVB, left the tail no headroom at slow and 1.08 V, where
  the oscillation died in the first run of the core. VB drives only the pair's
  gate rppd.
- **VREF** is I·RREF + Vgs(MREF). The rppd term rises with temperature and
  the diode's Vgs falls. The sizing picks MREF's width and RREF for the least
  spread over the five corners and the 80 crossings. VREF is meant to equal
  the regulated 0.9 V differential amplitude times the detector's gain, and
  the gain this fixes is `sizes.bias.detector_gain` (0.42 at tt). VREF drives
  only a gate.
- **VMID and VG** come from four equal rppd from VDD (through MPS) to VSS: VMID
  at VDD/2 and VG at VDD/4, which is `sizes.varactor.vg_v` (0.3 V) at 1.2 V.
  The chain draws 10 µA at 1.2 V and shows VMID about 30 kΩ. Both follow
  VDD, so VG lies at 0.27 V at 1.08 V and at 0.33 V at 1.32 V.
- **Start-up** (vco_bias_startup). MS1 pulls the pmos gates PG low while its
  gate SN is high. MS2 (L = 10 µm), on while EN is high, charges SN, and MS3 on
  the multiplier's gate NB discharges it once the bias runs, so MS1 lets go.
  With EN low, MS4 grounds SN.

### Power-down

With EN low no branch conducts. MPD lifts PG to VDD, so every pmos copy is
off, and MND grounds NB. MSR and MVBS, under RBM and under RVBH, open, so that
M2 and MVBR stand on floating sources (without them the L = 1 µm nmos leaked
0.76 µA at fast and 85 °C). MNR grounds VREF and MPS opens the divider, so
VMID and VG are grounded by MVMD and MVGD. MVBD grounds VB, so that the pair
is off and blocks the tail mirror's off current. The start-up's sense node SN and the gate node NB are
both grounded, so a wake after even a short sleep injects again (S5).

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 1.08–1.32 V |
| VSS | supply | ground |
| EN | in | high runs the block, low powers it down |
| IREF | out | current sourced from VDD into the tail mirror's IIN |
| IREF2 | out | a second copy of IREF for the amplitude control |
| VB | out | the pair's gate bias, a pair replica's Vgs over an rppd; VSS in power-down |
| VMID | out | VDD/2, the bank switches' off bias; VSS in power-down |
| VG | out | VDD/4, the varactors' gate bias; VSS in power-down |
| VREF | out | the amplitude reference; VSS in power-down |

## Sizes

Every size comes from `sizes.bias` of `design/vco.sizes.json`, which
`plutile/sizing/bias.py` writes (called from `python -m plutile.sizing`),
and reaches the schematic through `plutile/cells.py`.

| device | size |
|---|---|
| M1 | sg13_lv_nmos 10 µm (2 fingers), L 1 µm |
| MPVB | sg13_lv_pmos 40 µm (8 fingers), L 1 µm (four copies) |
| MVBR | sg13_lv_nmos 6 µm (2 fingers), L 0.13 µm |
| RVBH | rppd 1 µm wide, 1.5 kΩ at tt |
| MVBS, MVBD | sg13_lv_nmos 10 µm (2 fingers) and 1 µm, L 0.13 µm |
| MVMD, MVGD | sg13_lv_nmos 1 µm, L 0.13 µm |
| M2 | sg13_lv_nmos 40 µm (8 fingers), L 1 µm (K = 4) |
| MP1–MP5 | sg13_lv_pmos 10 µm (2 fingers), L 1 µm |
| MREF | sg13_lv_nmos 20 µm (4 fingers), L 1 µm |
| RBM | rppd 1 × 12.825 µm, 3.295 kΩ at tt |
| RREF | rppd 1 × 13.235 µm, 3.4 kΩ at tt |
| RC1–RC4 | rppd 0.5 × 58.385 µm, 30 kΩ at tt each |
| MSR | sg13_lv_nmos 20 µm (4 fingers), L 0.13 µm |
| MPS | sg13_lv_pmos 2 µm, L 0.13 µm |
| MPD, MINVP | sg13_lv_pmos 1 µm, L 0.13 µm |
| MND, MNR, MINVN | sg13_lv_nmos 0.5 µm, L 0.13 µm |
| MS1 (injector) | sg13_lv_nmos 2 µm, L 0.13 µm |
| MS2 (pull-up) | sg13_lv_pmos 0.5 µm, L 10 µm |
| MS3 (sense) | sg13_lv_nmos 5 µm, L 1 µm |
| MS4 (reset) | sg13_lv_nmos 0.5 µm, L 0.13 µm |

The sizing solves the multiplier on the `bias_mos` tables of
`design/devices.json` (nmos and pmos at L = 1 µm, id per µm against |Vgs| at
|Vds| = VDD/2, bulk on source). RBM is the rppd that, with MSR's R_on from the
switch table, puts IREF at 25 µA at tt. Two things of the table err in the
same direction. M1's Vds is its own Vgs, not VDD/2, and M2's source sits
I·R above its bulk while the table has no body effect, so the real M2 needs
more Vgs than the table gives. The simulated IREF therefore lies under the
sizing's, by 8 % at tt and 18 % at cold_highr (tables below).

## Figures at the corners

### Sizing (`make sizes`)

The VDD − VB columns in this section and the next are of the earlier VB
(VDD − I·RVB) and were not rerun after VB became the pair replica. The
sizing's VDD − VB of the replica spans 0.23 to 0.71 V over the corners and
crossings (`make sizes`, 2026-12-23).

From `size_bias` of `plutile/sizing/bias.py` on the device tables of
2026-12-23, as held under `bias` in `design/vco.sizes.json` on that date.

| corner | IREF (µA) | VDD − VB (V) | VREF (V) | VMID (V) | VG (V) | headroom (V) |
|---|---|---|---|---|---|---|
| tt | 25.00 | 0.450 | 0.378 | 0.60 | 0.30 | 0.374 |
| slow | 27.93 | 0.559 | 0.421 | 0.54 | 0.27 | 0.179 |
| fast | 21.05 | 0.338 | 0.340 | 0.66 | 0.33 | 0.580 |
| hot_lowr | 37.83 | 0.620 | 0.452 | 0.66 | 0.33 | 0.359 |
| cold_highr | 16.36 | 0.321 | 0.416 | 0.54 | 0.27 | 0.270 |

Headroom is VDD less the pmos diode's |Vgs|, I·R and 0.15 V for M2. Over the
80 crossings (R12), 18 give less IREF than cold_highr, the least being
15.81 µA at ff_wcs_bcs_1.32_-40, and none gives more than hot_lowr. VDD − VB
follows IREF (least 0.310 V at the same crossing). Six crossings have less
headroom than slow (least 0.120 V at ss_bcs_bcs_1.08_85). The full lists are
under `bias.crossings` in the sizes file.

VREF over every corner and crossing lies within 0.322–0.455 V (±17 %). Over
temperature and supply at one process and passive corner it varies by ±2.6 %
at most (ss_bcs_bcs).

### Simulation (`ramp` bench)

From `signoff run signoff/vco.toml --only spec -v` and
`signoff run studies/bias_crossings/crossings.toml --only spec -v`, both on
2026-12-23, on the vco_bias schematic. The figures are at the end of the
100 µs ramp's record, with the bench's 1 µA sink on NB (see below).

| corner | IREF (µA) | VDD − VB (V) | VREF (V) | VMID (V) | VG (V) |
|---|---|---|---|---|---|
| tt | 22.93 | 0.466 | 0.376 | 0.595 | 0.298 |
| slow | 22.16 | 0.468 | 0.388 | 0.534 | 0.267 |
| fast | 22.48 | 0.442 | 0.361 | 0.656 | 0.328 |
| hot_lowr | 32.70 | 0.580 | 0.435 | 0.653 | 0.327 |
| cold_highr | 13.47 | 0.302 | 0.401 | 0.535 | 0.267 |
| ff, wcs, 1.08 V, −40 °C | 15.34 | 0.354 | 0.331 | 0.537 | 0.268 |
| ff, wcs, 1.08 V, 85 °C | 24.41 | 0.524 | 0.320 | 0.536 | 0.268 |
| ff, wcs, 1.32 V, −40 °C | 17.49 | 0.430 | 0.347 | 0.657 | 0.328 |
| ff, wcs, 1.32 V, 85 °C | 27.27 | 0.614 | 0.343 | 0.656 | 0.328 |
| ss, bcs, 1.08 V, −40 °C | 17.40 | 0.315 | 0.414 | 0.534 | 0.267 |
| ss, bcs, 1.08 V, 85 °C | 28.42 | 0.483 | 0.408 | 0.533 | 0.267 |
| ss, bcs, 1.32 V, −40 °C | 20.62 | 0.396 | 0.434 | 0.654 | 0.327 |
| ss, bcs, 1.32 V, 85 °C | 32.70 | 0.580 | 0.435 | 0.653 | 0.327 |
| ss, wcs, 1.32 V, −40 °C | 15.95 | 0.382 | 0.420 | 0.655 | 0.328 |
| ff, bcs, 1.08 V, 85 °C | 31.21 | 0.538 | 0.341 | 0.535 | 0.268 |

VMID sits 0.8 % under VDD/2 because MPS's R_on adds to the upper half. At tt
over the 40 mismatch samples, IREF spans 21.60–24.51 µA, VDD − VB
0.437–0.501 V and VREF 0.365–0.385 V.

### Second calculation

The square law with µCox from the table's strong-inversion slope (297 µA/V²
at tt, Vgs 0.7–0.9 V), W/L = 10, K = 4 and R = RBM + R_on(MSR) = 3.33 kΩ gives
I = 2 (1 − 1/√K)² / (µCox (W/L) R²) = 15.2 µA. The sizing's table solution is
25.0 µA and the bench's operating point 22.9 µA. The square law ignores the
weak-inversion part of the current, so it reads low in moderate inversion.
`tests/test_bias_sizing.py` holds the table solution between the hand figure
and twice it.

## Cold start and power-down

| row | figure | bound | result on the schematic |
|---|---|---|---|
| bias_coldstart | ramp.iref_ratio, ramps of 10 ns and 100 µs | 0.95–1.05 | 0.9946–1.0031 at the five corners |
| bias_coldstart_mismatch | the same, 40 samples at tt | 0.95–1.05 | 0.9975–1.0013 (80 runs) |
| bias_coldstart at 11 crossings | the same | 0.95–1.05 | 0.9893–1.0040 |
| bias_powerdown | bias_pd.bias_idd_ua, EN low, −40 and 85 °C | ≤ 0.3 µA | 0.048 µA at fast, 85 °C; 17 pA at slow, −40 °C |

Runs: `signoff run signoff/vco.toml --only spec -v` and
`signoff run studies/bias_crossings/crossings.toml --only spec -v`,
2026-12-23. The bias_powerdown row is the project's own: it gives the bias
0.3 µA of the locked 1.0 µA for the whole VCO. The locked powerdown_current
row is judged on the whole vco and is not measured yet.

The `ramp` bench ramps VDD from 0 V in `tramp` with EN tied to VDD and reads
IREF 1 µs after the ramp ends. It then closes a bench switch from the
start-up's sense node SN to VSS, so that the injector MS1 carries only its off
leakage, and finds the operating point of the same instance with the
transient's last voltages as nodeset. The ratio of the two currents is
`ramp.iref_ratio` (S4). Because it is one instance in one run, the
denominator shares the numerator's corner, supply and mismatch sample. Note
the limits of this. The injector is held off rather than taken out of the
netlist. The switch reaches SN by its hierarchical name (`xb.xsu.sn`), which
only the schematic netlist keeps, so the bench must be revisited when the
block is extracted. When the transient did not start (IREF under 2 µA) the
nodeset falls back to a fixed guess near the running point.

Both benches carry a 1 µA current sink from NB to VSS. Without it a copy with
no start-up started by itself in 13 of 15 cases (`studies/bias_selfstart`,
design review R9), so the row could not show that the start-up works. With
it the `startup_removed` fault, which deletes the start-up from the
schematic, gives ratios of 2e-5 to 3e-4 at every corner and ramp and is
caught by spec:bias_coldstart (`signoff run signoff/vco.toml --only faults`,
2026-12-23).

## What is not judged

- The layout. Every row above is a ROW/schematic item.
- VREF's flatness over process. It holds ±2.6 % over temperature and supply
  at each process and passive corner in the sizing (±4 % in the crossings
  run), but it spans ±17 % over all of them, because the diode's Vgs follows
  the MOS corner. A detector with a replica removes its own Vgs, not VREF's.
- VDD − VB against R5's window, which the core sizing computes. VDD − VB
  spans 0.30–0.61 V over the corners and crossings simulated.
- Wake time from EN. Only supply ramps with EN high are benched here, and the
  start-up after a short sleep (S5) is left to the `wake` bench.
- VMID's and VG's loads. The benches leave them open. VMID's settling into
  the bank's switch nodes belongs to the vco benches.
- The leakage estimate of the sizing (`leak_ua`, 0.26 µA at fast) uses the
  table's L = 0.13 µm figure at 85 °C for every off device. It is a bound,
  not the simulated 0.048 µA.
