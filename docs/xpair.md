# xpair, xpair_x, xpair_2d — datasheet

Two matched sg13_lv_nmos halves in a closed p+ ring (pictures: `docs/img/`).
xpair and xpair_x carry the core's pair at the size that the sizing code gives
(`make sizes`, read through `plutile/cells.py`), 90 µm × 0.13 µm a half.
xpair_2d is a layout study of the two-row arrangement at the provisional
30 µm a half, and the VCO does not place it.

| cell | fingers a half | finger w_um | l_um | rows | order | dummies | outline (µm) | ports |
|---|---|---|---|---|---|---|---|---|
| xpair | 30 | 3.0 | 0.13 | 1 | ABBA | one each row end, drain on D1's end stripes | 34.18 × 6.18 | D1 D2 G1 G2 S VSS |
| xpair_x | 30 | 3.0 | 0.13 | 1 | ABBA, G1 = D2, G2 = D1 | as xpair | 34.18 × 6.18 | D1 D2 S VSS |
| xpair_2d | 12 | 2.5 | 0.13 | 2 | ABBA over BAAB | drain on D1 in row 1, on D2 in row 2 | 14.86 × 10.46 | D1 D2 G1 G2 S VSS |

Gates are contacted finger by finger into a Metal1 strap (G1 above the row, G2
below), drains and sources go to three Metal2 tracks over the row, and the two
rows of xpair_2d meet on Metal3 bars. In vco_core you keep the gates of xpair
separate and cross-couple them through the Cdec capacitors.

## Dummies

Each row ends in a dummy finger on each side. Its inner stripe is the drain of
the neighbouring finger, and its gate and outer stripe are on S. The dummy is
therefore off at V_GS = 0, and across its gate and drain it sees the same
D − S as the pair's own devices. Its body is the p+ ring on VSS. In the VCO
the drains are the tank nodes, which swing to about VDD + A/2. A dummy gate on
VSS would see all of that across gate and drain, which is over the 1.65 V
gate-voltage bound of "SG13G2 Process Specification", section "MOS
parameters". The outer stripe meets the S track through a Via1 like every
inner source stripe, and the dummy's gate contact joins the outer stripe in
Metal1. The S track runs past the outer vias by the Metal2 endcap of "SG13G2
Layout Rules", section 5.17.

## Figures after extraction (Magic RC, through signoff)

Run: `signoff run build/try/pair.toml --out build/signoff/pair -j 2`
(signoff 1.6c), 2026-12-23, on the working tree after Plutile commit "One
ring-argument dict for the cell list" with the pair read from the sizes and
the dummies on S. The try configuration holds the three cells with their
cells, benches and rows copied from `signoff/primitives.toml`. DRC, LVS,
extraction and every row passed. The figures come from that run's
`spec/table.md`, `spec/values.csv` and bench logs. Offsets are taken at 1 mA a
half.

| cell | wiring C after extraction (fF) | wiring resistors | area (µm²) |
|---|---|---|---|
| xpair | 59.87 | 422 | 211.23 |
| xpair_x | 57.72 | 454 | 211.23 |
| xpair_2d | 31.48 | 142 | 155.44 |

| row | bound | tt | slow | fast | hot_lowr | cold_highr | status |
|---|---|---|---|---|---|---|---|
| xpair_offset (mV) | −0.28 … 0.28 | −0.00070 | −0.00073 | −0.00061 | −0.00073 | −0.00051 | met |
| xpair_2d_offset (mV) | −0.28 … 0.28 | 0.0015 | 0.0018 | 0.0011 | 0.0018 | 0.0010 | met |
| xpair_x_offset (mV) | −0.28 … 0.28 | 0.00105 | 0.00105 | 0.00090 | 0.00112 | 0.00069 | met |
| xpair_x_gneg (mS, stretch) | ≥ 5 | 5.50 | 5.28 | 5.93 | 5.17 | 6.31 | met (stretch) |

| row (40 fixed-seed mismatch samples, tt) | bound | σ | status |
|---|---|---|---|
| xpair_offset_mismatch (mV) | ≤ 2.0 | 1.65 | met |
| xpair_2d_offset_mismatch (mV) | ≤ 3.5 | 3.00 | met |
| xpair_x_offset_mismatch (mV) | ≤ 2.0 | 1.87 | met |

An earlier run of the same command on the same date, with the dummies' gates
and outer stripes on VSS and without the xpair_2d rows in the try
configuration, gave the figures below where they moved. The other figures
agree to the digits shown above, and so do the xpair_2d figures that its
xpair bench printed. The xpair_x shift comes mostly from the S wiring, which
now also reaches the outer stripes. Deleting the two dummies from the
extracted netlist of xpair_x moves its offset at tt by 0.0015 µV only (a copy
of the run's tt deck, `ngspice -b` in a scratch folder, 2026-12-23).

| figure | dummies on VSS | dummies on S | change |
|---|---|---|---|
| xpair_x_offset at tt (µV) | 1.064 | 1.045 | −0.019 |
| xpair_x_offset at hot_lowr (µV) | 1.143 | 1.115 | −0.028 |
| xpair_x_offset at fast (µV) | 0.905 | 0.900 | −0.004 |
| xpair_offset, every corner (µV) | | | under 0.0001 |
| wiring C of xpair, xpair_x, xpair_2d (fF) | 59.19, 57.03, 31.02 | 59.87, 57.72, 31.48 | +0.68, +0.69, +0.46 |

Other figures of the same run's xpair bench, for half 1 at 1 mA:

| corner | V_GS (mV) | g_m (mS) |
|---|---|---|
| tt | 539 | 13.06 |
| slow | 563 | 12.40 |
| fast | 522 | 13.91 |
| hot_lowr | 563 | 12.40 |
| cold_highr | 626 | 14.10 |

The xpair_x bench holds its common source at 0.605 V at tt, so a dummy there
sits at V_GD = −0.595 V. This was read from a copy of the run's tt deck for
xpair_x with `op` and `print v(s)` added, run with `ngspice -b` in a scratch
folder on 2026-12-23. The same probe on the 30 µm pair's extracted netlist
from the previous `signoff run signoff/primitives.toml` (2026-12-23) gave
0.509 V.

## Operating point

The benches run each half at 1 mA. The sizing's regulated tail spans 1.5 to
2.9 mA over the corners ("Tank sizing and amplitude window", section
"Amplitude window"), which is 0.75 to 1.45 mA a half, and the sizing reads the
pair's capacitances at 1 mA a side. 1 mA therefore stays the benches' point
at the sized width.

## Hand calculations against the runs

- **Mismatch.** The kit's mismatch model sets σ(ΔV_T) = 3.9 mV·µm / √(W·L) for
  one device (sg13_lv_nmos, parameter delvto). A 90 µm × 0.13 µm half has
  3.9 / √11.7 = 1.14 mV, and the difference of two halves has 1.14 × √2 =
  1.61 mV. The runs give 1.65 mV (xpair) and 1.87 mV (xpair_x). A σ taken from
  40 samples carries a standard error of 1/√80 = 11 %, so the two lie at +0.2
  and +1.4 standard errors. The single-half V_GS spread of xpair over the same
  samples is 0.93 mV against 1.14 mV, or −1.6 standard errors. The bound is
  the estimate plus two standard errors, 1.61 × 1.22 = 1.97 mV, rounded up to
  2.0 mV. xpair_2d keeps 3.5 mV, the same rule at its 30 µm × 0.13 µm halves
  (2.79 × 1.22 = 3.42 mV).
- **Negative conductance.** The xpair bench puts each half at 1 mA with
  V_DS = V_GS = 0.539 V and the source on VSS. The xpair_x bench puts each half
  at 1 mA with its gate and drain at VDD, so V_DS = V_GS = 0.595 V with the
  source 0.605 V above the body. The xpair bench's g_m = 13.06 mS and
  xpair_x's (g_m − g_ds)/2 = 5.50 mS give g_ds ≈ 13.06 − 2 × 5.50 = 2.06 mS
  and g_m/g_ds ≈ 6. At 30 µm the same subtraction gave 1.09 mS and 8, with
  xpair_x's halves at a higher V_DS (0.69 V). Because the two benches bias the
  body differently, the subtraction checks sign and scale, not g_ds itself. A
  sign or factor-2 error in either bench would have given g_ds ≤ 0 or g_m/g_ds
  near 1.
- **Systematic offset.** With every finger's V_T equal in the extracted netlist,
  what is left is wiring, that is source and drain track resistance seen
  unequally by the two halves. The ABBA row leaves 0.5 to 0.7 µV in xpair and
  0.7 to 1.1 µV in xpair_x, against 5 to 8 µV at 30 µm, where each finger
  carried three times the current. That is under a thousandth of the random σ.
  The bound of 0.28 mV was set at a tenth of the 30 µm pair's 2.79 mV and is
  kept. Inside it, what the layout adds raises the sized pair's total spread
  by 1.5 % at most.

## Not judged here

The stretch row xpair_x_gneg is met at every corner, 5.17 to 6.31 mS at 1 mA a
half against the 5 mS that start-up from a 200 Ω tank needs (thesis "Design of
a 5 GHz class-C oscillator with a stacked amplification stage in 22 nm FDSOI
CMOS technology", eq. 1.3). It is printed and gates nothing. The VCO's tune
bench, whose stress row judges the largest |V_GS|, |V_GD| or |V_DS| of any
device, was not run again with the dummies on S. A dummy there now sees the
pair's own D − S across gate and drain. Layout-dependent stress effects (LOD,
well proximity) are not in the extracted netlist, so the systematic offsets
above hold for wiring only. The mismatch samples are drawn with fixed seeds,
but a change to any netlist in a bench draws them anew. This run's xpair_2d σ
of 3.00 mV differs from the 2.82 mV of the previous primitives sign-off. The
earlier try run with the dummies on VSS gave 3.00 mV too, so the change came
with the wider xpair in the same bench and not with the dummies.
