# varactor, varactor_pair — datasheet

The varactor is an array of sg13_lv_pmos fingers whose source and drain are tied
to one net, SD, with the n-well on W and the gate on G. In the VCO, W is on VDD,
SD is driven from VTUNE, and the gate is AC-coupled to the tank and biased at a
fixed DC voltage vg. The gate-to-channel voltage vg − Vtune then runs from
+0.3 V (depletion, small C) at Vtune 0 to −0.9 V (inversion, large C) at
Vtune 1.2 V, while the gate stays below the well, so the device never enters
accumulation. A varactor with source, drain and well tied together has a U-shaped
C–V instead, and K_VCO would change sign inside a code (design review R8).

`varactor` is one array, the size that the tank uses on each side.
`varactor_pair` holds the tank's two arrays in one row, one well and one ring,
with their fingers in common-centroid order. Pictures: `docs/img/varactor.png`,
`docs/img/varactor_pair.png`.

## Ports

| cell | port | what |
|---|---|---|
| varactor | G | gate of every finger (Metal1 strap above the row) |
| | SD | sources and drains of every finger (Metal2 track over the row) |
| | W | n-well and its n+ ring tap (ring Metal1); also the dummies |
| varactor_pair | G1, G2 | gates of half A (strap above) and half B (strap below) |
| | SD, W | as for varactor, shared by both halves |

## Sizes

The sizes come from the sizing code's output, `design/vco.sizes.json`, read by
`plutile/cells.py`; the figures below were made with these:

| size | value |
|---|---|
| finger width w_um | 2.0 µm |
| channel length l_um | 0.5 µm |
| fingers a side nf | 16 |
| gate bias vg_v (bench and tank) | 0.3 V |

## Layout

Each row is one multi-finger pmos PCell of the kit with nf + 2 fingers
(2 nf + 2 for the pair). Every gate is contacted finger by finger into a Metal1
strap, and every inner source/drain stripe goes through Via1 to one Metal2
track. The row sits in a closed n-well ring with an n+ tap
(`plutile/primitives/ring.py`, kind "n"), and the well fills the ring.

The pair's fingers run ABBA ABBA and so on, as in xpair. With an even nf the
two halves share one centroid. With an odd nf the row ends in AB, so each half
takes one end of the row and the centroids lie 1/nf of a finger pitch apart
(52 nm at nf = 17 and L = 0.5 µm), which is the least that any order in one row
can reach.

One dummy finger sits at each end of the row, with its gate and outer stripe on
W, so that every active finger has a gate beside it on both sides and the same
poly surroundings. Without dummies, both ends of an ABBA row with an even nf would fall on one half.
The single array carries them too, so that it is the same device as each half
of the pair. A dummy is off (its gate is at VDD), and it adds only an
SD-to-W capacitance, which the VCO sees between two AC grounds.

| parameter | range | bound |
|---|---|---|
| w_um | 0.43 to 10 µm, 5 nm grid | a stripe's 0.21 µm Via1 pad must hold M1.d (0.09 µm²), and the pmos PCell's limit |
| l_um | 0.13 to 10 µm, 5 nm grid | Gat.a1 and the pmos PCell's limit |
| nf | 1 to 98, or 2 to 49 with pair | ABBA needs two fingers a side; the PCell takes at most 100 fingers |
| ring_width_um, ring_cont_rows | as ring_n | Cnt.a, Cnt.b, Cnt.c |

A value outside its range is refused with a ValueError that names the parameter,
the value and the bound. The same parameters give the same GDS bytes.

## Sign-off

The figures below come from `signoff run build/try/varactor.toml` (signoff 1.6c,
2026-12-23), a configuration holding the `varactor` blocks of `signoff/primitives.toml` with
the two cells as its library. DRC, LVS (2 and 3 devices, ports in order), pex
(Magic RC, 10.9 fF and 26.7 fF of wiring) and the three spec rows passed. The
ring check (`python -m plutile.checks.rings`) finds 18 and 34 PMOS gates, all
inside a closed n ring. Seven more geometries at the parameter bounds (w 0.43
and 10 µm, l 0.13 and 10 µm, nf 1 and 98, pairs of 2, 5 and 49 a side, four
ring contact rows) passed DRC and LVS on a scratch configuration
(`signoff run --only drc` and `--only lvs`, 2026-12-23).

Magic's resistance extraction succeeded on both cells, so they are signed off
with `parasitics = "rc"`.

## C–V at the five corners

The bench `benches/varactor.sp` holds the gate at vg with 1 V AC and the well
at VDD, sweeps SD from 0 to 1.2 V in 10 mV steps, and takes C = Im(Y)/ω at
4.75 GHz. It reads vg as `vg_tank` from `build/bench/sizes.sp`, which
`make netlists` writes from the sizes. The pair is measured one half at a time,
with the other gate at the same DC and at AC ground. The table gives every tenth
point of the RC-extracted `varactor` in fF, from the spec run above.

| Vtune (V) | tt | slow | fast | hot_lowr | cold_highr |
|---|---|---|---|---|---|
| 0.0 | 52.2 | 52.3 | 52.4 | 51.1 | 52.0 |
| 0.1 | 52.6 | 52.6 | 52.8 | 51.4 | 52.4 |
| 0.2 | 52.9 | 52.9 | 53.3 | 51.7 | 52.7 |
| 0.3 | 53.2 | 53.2 | 53.7 | 51.9 | 53.0 |
| 0.4 | 53.5 | 53.4 | 54.0 | 52.2 | 53.3 |
| 0.5 | 53.9 | 53.8 | 54.3 | 52.5 | 53.6 |
| 0.6 | 55.3 | 56.7 | 55.0 | 53.7 | 53.8 |
| 0.7 | 85.5 | 90.1 | 83.0 | 71.6 | 57.0 |
| 0.8 | 151.7 | 144.7 | 164.0 | 131.0 | 125.3 |
| 0.9 | 174.9 | 166.6 | 186.0 | 161.8 | 169.2 |
| 1.0 | 183.2 | 175.2 | 192.8 | 173.3 | 180.2 |
| 1.1 | 186.8 | 179.3 | 195.6 | 178.4 | 184.3 |
| 1.2 | 188.5 | 181.4 | 196.6 | 181.0 | 186.0 |

| figure | tt | slow | fast | hot_lowr | cold_highr |
|---|---|---|---|---|---|
| C_max / C_min | 3.61 | 3.47 | 3.75 | 3.54 | 3.58 |
| cv_turnback_pct (row ≤ 1e-4) | 0 | 0 | 0 | 0 | 0 |
| pair_cv_turnback_pct (row ≤ 1e-4) | 0 | 0 | 0 | 0 | 0 |
| pair G1 at 0 / 1.2 V (fF) | 56.1 / 192.4 | 56.1 / 185.3 | 56.3 / 200.5 | 54.9 / 184.9 | 55.9 / 189.9 |
| pair_imbalance_pct, G1 against G2 | 0.78 | 0.78 | 0.78 | 0.79 | 0.78 |
| c_hand_ratio (row 0.6 to 1.0) | 0.821 | 0.821 | 0.822 | 0.819 | 0.842 |

Every curve rises at every 10 mV step, by at least 0.018 % of the curve's range
(cold_highr). Most of the range lies between 0.6 and 0.9 V, so
K_VCO is largest there. Each half of the pair has about 4 fF more than the single
array, because its gate strap runs the length of the longer row, and G1 has
0.43 fF more than G2 at every point (its strap sits on the other side of the
row). The schematic, simulated with the same bench (`signoff sim
build/try/varactor.toml varactor --corner tt --schematic`, 2026-12-23), gives
48.1 fF at 0 V and 195.7 fF at 1.2 V (C_max/C_min 4.06). The extracted netlist
adds wiring C and marks the devices `pre_layout=0`, which gives the model a
30 nm shorter charge length.

## The monotonic check

`plutile/checks/varactor_cv.py` is the bench's post-processor. It reads the
printed table and, for each curve, takes the largest fall below an earlier
maximum and the largest rise above an earlier minimum. The smaller of the two,
in % of the curve's range, is the turn-back: 0 for a rising or a falling curve,
and the smaller arm of a U. A curve fails when its turn-back exceeds
1e-4 % of its range, which is 0.14 aF on this cell.

The tolerance is set by the simulator's accuracy on this bench. Every bias
point is set by a source and no DC current flows, so the operating point is
exact. Going from reltol 1e-3 to 1e-6 moved no point by more than 2e-13 of the
range, and the table is printed to 13 digits. The tolerance sits six orders
above that noise and far under a turn-back that matters. With vg at 0 V, which
the sizing rejected, the same check reads a turn-back of 0.07 % at tt and
0.39 % at fast and fails (the bench with its gate source at 0 V, `signoff run
--only spec` on a scratch configuration, 2026-12-23).

The check fails with an error, and prints no figure, when the run log holds no
table or two, a value that is not a finite number, fewer than 5 points, a
Vtune that does not rise from point to point or does not cover 0 to 1.2 V, a
flat curve, or an unknown process.

## Hand calculation

At Vtune 1.2 V the channel is inverted, and C should stay under the oxide
capacitance over the channel plus the two gate overlaps. From the kit's
sg13_lv_pmos model card (at `pre_layout=0`, as the extracted netlists set it),
toxo is 1.9704 nm and epsroxo 3.9, so C_ox = 17.52 fF/µm². The model's charge
geometry is W + 15 nm by L − 125.9 nm, and the overlap length is 16.4 nm.

| term | value (tt) |
|---|---|
| channel, C_ox · 2.015 µm · 0.374 µm · 16 | 211.4 fF |
| overlaps, 2 · C_ox · 16.4 nm · 2 µm · 16 | 18.4 fF |
| hand total | 229.8 fF |
| extracted C at 1.2 V | 188.5 fF |
| ratio | 0.82 |

The simulated C lies 18 % under the hand value, because the quasi-static model
adds poly depletion and the depth of the inversion layer (together about
0.6 nm of oxide) and the channel is not fully inverted at |Vgs| = 0.9 V. The
row `varactor_c_hand` holds the ratio between 0.6 and 1.0 at every corner, with
the corner's oxide factor of the kit's corner library (1.04 at ss, 0.96 at ff),
so that a factor of 2 in the model, the netlist or the bench fails. With the
drawn W and L in place of the model's charge geometry, the hand value would be
299 fF and the ratio 0.63.

## Not judged here

The kit's MOS model is quasi-static here, so the channel's resistance and the
varactor's Q at 4.75 GHz are not in these figures. The check judges the curve at
its 121 points, and a turn-back narrower than 10 mV between two of them is not
seen. The cells hold no substrate tie, so Magic's extraction leaves the
substrate as a node of its own, and the varactor's share of the tank's loss and
the C of its connections belong to the tank's bench. Mismatch is not simulated.
