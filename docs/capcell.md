# capcell — datasheet

capcell is the cell of the VCO's switched-capacitor bank (thesis "Design of a
5 GHz class-C oscillator with a stacked amplification stage in 22 nm FDSOI
CMOS technology", section 2.3.1, figure 2.5). Two equal cap_cmim connect the
tank nodes P and N to the source and drain of an sg13_lv_nmos switch, whose
gate is the bank bit B. Each switch node is biased through its own rppd from
the output of an inverter with input B, supplied from VMID. With B high the
switch is on and its source and drain sit at 0 V; with B low it is off and
they sit at VMID, about VDD/2, so that the off switch's gate never sees VDD
plus the tank swing (design review R4).

The generator takes a weight, `units` (1, 2 or 4), and the bank uses one cell
a bit: B0 is `capcell` (1 unit), B1 `capcell_x2` (2 units) and B2
`capcell_x4` (4 units). Against the seven equal cells of before, the vco
netlist holds 92 MOS and 26 rppd instead of 104 and 34.

![capcell](img/capcell.png)

![capcell_x2](img/capcell_x2.png)

![capcell_x4](img/capcell_x4.png)

The switch and the inverter's nmos sit in closed p+ rings on VSS. The
inverter's pmos sits in a closed n-well ring with n+ tap; the port VDD serves
only that well. Each cap's bottom plate (Metal5) is on the tank node and its
top plate (TopMetal1) on the switch node. The bottom plate carries the cap's
capacitance to the substrate: on the tank node it adds the same to C_on and
C_off, while on the switch node it would be in series with the off switch and
raise C_off, narrowing the bank's step C_on − C_off. P and N leave on
TopMetal2 pads beside the caps, joined to the bottom plates by TopVia2 and
TopVia1 arrays. Each top plate reaches the switch through a via stack from
TopMetal1 to Metal2 as tall as the cap. The switch's drain stripes leave at
their bottom ends for a Metal2 bus below the row, its source stripes at their
top ends for a bus above it, so that neither node's metal runs over the
other's stripes.

## Ports

| port | what |
|---|---|
| P | tank node, bottom plate of the first cap (TopMetal2 pad) |
| N | tank node, bottom plate of the second cap (TopMetal2 pad) |
| B | bank bit: high switches the cell on (Metal3) |
| VMID | the inverter's supply, about VDD/2, from vco_bias (Metal2) |
| VDD | the pmos's n-well ring only (Metal1) |
| VSS | the p+ rings, the switch's body, the inverter's nmos source (Metal1) |

## Sizes and weights

You do not set the sizes here: the generator and the schematics read the
unit's sizes from the sizing's output, `design/vco.sizes.json`
(`sizes.bank.unit`), through `plutile/cells.py`, and
`plutile.primitives.capcell.weighted` scales them to the cell's weight. The
layout, the schematics (`capcell_x2.sch` and `capcell_x4.sch` are written from
`capcell.sch` by `scripts/xschem_symbols.py`) and the sizing all call it.
A cell of u units has:

- each MIM u times the unit's area: its length doubles at 2 units, and its
  width too at 4;
- u times the switch's fingers, of the unit's finger width;
- each bias rppd u times as wide, so R / u;
- the inverter's devices u times as wide;
- its via stacks as many columns wide as the MIM is units wide, and the
  switch's two Metal2 buses u times as tall. A bus is fed from one end only,
  by its stack, so a bus of the unit's height would have grown its
  resistance with the row's length while the switch's R_on falls as 1/u:
  in the first run of the four-unit cell (unit cap 7.795 µm) that took its
  Q_on to 21.1 at tt against the unit's 25.7, and the taller buses brought it
  back to 23.9.

`units` outside 1, 2 and 4 is refused with a ValueError, as is a unit size
whose weighted size leaves the kit's bounds (an rppd or inverter device over
10 µm wide, more than 100 fingers, a MIM over 5625 µm²).

At the run below the unit's sizes and the three cells were:

| device | capcell (1 unit) | capcell_x2 (2 units) | capcell_x4 (4 units) |
|---|---|---|---|
| cap_cmim, each | 7.825 × 7.825 µm, 93.10 fF | 7.825 × 15.65 µm, 185.57 fF | 15.65 × 15.65 µm, 369.89 fF |
| switch, sg13_lv_nmos, L 0.13 µm | 27 µm in 9 fingers of 3 µm, R_on 23.8 Ω | 54 µm in 18 fingers, 11.9 Ω | 108 µm in 36 fingers, 5.95 Ω |
| rppd, each, 38.925 µm long | 0.5 µm wide, 20.0 kΩ | 1 µm, 10.0 kΩ | 2 µm, 5.0 kΩ |
| inverter nmos / pmos, L 0.13 µm | 0.5 / 1 µm | 1 / 2 µm | 2 / 4 µm |
| cell, width × height | 90.76 × 17.86 µm | 95.35 × 24.27 µm | 107.13 × 29.28 µm |

The MIM C are the cap_cmim model card's at tt (below); R_on is the device
table's at tt. The two straight rppd set every cell's width.

## Figures after extraction

The bench (`benches/capcell.sp`, and `capcell_x2.sp` and `capcell_x4.sp`,
which `python -m plutile.benches.capcell` writes from it with their cell)
drives P and N in antiphase at 4.75 GHz, both at VDD in DC as the spiral's
centre tap holds them, and takes the differential admittance
Y = I(P)/(V(P) − V(N)) with B high and with B low. C = Im(Y)/ω and
Q = Im(Y)/Re(Y). VMID is the sizing's fraction of VDD (0.5). The
post-processor `plutile.post.capcell CELL` compares each figure with the
sizing's figures for that cell (`tank.<corner>.bank_cells.<cell>` in the sizes
file) at the same corner and frequency, and C_on with the hand calculation
below.

Run: `signoff run signoff/primitives.toml` in `make test` on a clean clone of
commit 43a48ed (2026-12-24, signoff 1.6c, Magic RC extraction).

capcell, 1 unit:

| corner | C_on (fF) | sizing | C_off (fF) | sizing | Q_on | sizing | Q_off |
|---|---|---|---|---|---|---|---|
| tt | 49.54 | 49.57 | 14.08 | 13.36 | 25.5 | 27.9 | 25.6 |
| slow | 54.01 | 54.06 | 14.50 | 13.69 | 17.5 | 18.9 | 27.6 |
| fast | 44.99 | 45.01 | 13.64 | 13.02 | 33.9 | 37.7 | 23.6 |
| hot_lowr | 44.98 | 45.00 | 13.79 | 13.13 | 27.7 | 30.5 | 24.5 |
| cold_highr | 54.05 | 54.09 | 14.46 | 13.66 | 20.3 | 22.1 | 27.1 |

capcell_x2, 2 units:

| corner | C_on (fF) | sizing | C_off (fF) | sizing | Q_on | sizing | Q_off |
|---|---|---|---|---|---|---|---|
| tt | 97.70 | 97.27 | 26.18 | 25.15 | 24.8 | 27.6 | 23.8 |
| slow | 106.64 | 106.26 | 26.98 | 25.82 | 17.1 | 18.7 | 25.9 |
| fast | 88.59 | 88.15 | 25.34 | 24.47 | 32.8 | 37.2 | 21.9 |
| hot_lowr | 88.58 | 88.14 | 25.66 | 24.68 | 27.0 | 30.1 | 22.8 |
| cold_highr | 106.72 | 106.31 | 26.91 | 25.76 | 19.8 | 21.8 | 25.4 |

capcell_x4, 4 units:

| corner | C_on (fF) | sizing | C_off (fF) | sizing | Q_on | sizing | Q_off |
|---|---|---|---|---|---|---|---|
| tt | 190.38 | 190.82 | 48.26 | 47.18 | 23.7 | 27.3 | 21.4 |
| slow | 208.26 | 208.79 | 49.78 | 48.51 | 16.6 | 18.5 | 23.2 |
| fast | 172.17 | 172.57 | 46.68 | 45.80 | 31.1 | 36.7 | 19.6 |
| hot_lowr | 172.14 | 172.56 | 47.27 | 46.23 | 25.8 | 29.7 | 20.4 |
| cold_highr | 208.41 | 208.91 | 49.63 | 48.40 | 19.1 | 21.6 | 22.8 |

| row (each cell has its four) | tolerance | capcell | capcell_x2 | capcell_x4 |
|---|---|---|---|---|
| C_on against the sizing | −5 % … +10 % | −0.09 to −0.04 % | +0.36 to +0.51 % | −0.26 to −0.23 % |
| C_off against the sizing | ±15 % | +4.8 to +5.9 % | +3.6 to +4.5 % | +1.9 to +2.6 % |
| Q_on against the sizing | at most 20 % under | −10.1 to −7.5 % | −11.8 to −8.4 % | −15.3 to −10.4 % |
| C_on against the hand calculation | ±10 % | +5.6 to +7.2 % | +4.6 to +6.0 % | +2.4 to +3.4 % |

Every row is met at every corner. The post-processor states each tolerance
with its reason: what the bank's seven units in one state may move the tank's
C against the sizing's least band reach, and for Q_on the bank's share of the
tank's loss. Q_on falls with the weight because a part of each cell's series
resistance does not fall as 1/u: each switch-node bus is fed from one end, by
its stack, and its length grows with the fingers. At fast, where R_on is
lowest and that resistance weighs most, capcell_x4 sits 15.3 % under the
sizing, 4.7 points inside the tolerance.

With B high the switch nodes sit within 0.05 mV of 0 V, and with B low within
1 µV of VMID, in every cell at every corner: the bias of R4 holds.

## The layout allowance in the sizing

The sizing's first unit (97.8 fF caps, a 51 µm switch) took the switch node's
capacitance and the unit's resistance from device tables alone. Its first
extraction (the same command, 2026-12-23) gave C_off 19.61 fF against the
sizing's 11.42 fF at tt, and Q_on 42.2 against 54.4. At tt the extracted
netlist held, a side:

| between | fF | effect |
|---|---|---|
| SP and SN (the switch's interdigitated stripes) | 6.6 | across the off switch; its two nodes see it doubled |
| switch node and VSS (buses, stack, Metal4 strip) | 6.0 | in series with the cap when off |
| switch node and B | 0.9 to 1.7 | B is held by its driver, so the same |
| P and the switch node (top plate's fringe to the bottom plate) | 2.9 | in parallel with the cap |
| P and VSS (bottom plate, ports) | 3.3 | on the tank node in both states |

The off switch node thus carried about 50 fF instead of the tables' 29.8 fF,
and the via stacks and contacts about 3.6 Ω beside the switch's 12.6 Ω. With
seven units off at code 0 that C_off would have added about 57 fF to the
tank, more than the 43 fF that the sizing's least reach above 5.0 GHz left,
so the band's top would have fallen under 5.0 GHz after extraction.

The sizing carries this as a stated allowance (`plutile/sizing/tank.py`):
0.39 fF a µm of switch on each switch node, 6.2 fF on each tank node, and
3.6 Ω in series with the on switch. With it, a bank loss of a tenth of the
spiral's could not be had with a band that closes (a wider switch brings its
own node C), so the sizing holds the bank's loss to a fifth of the spiral's.

A cell of u units is taken as u units in parallel: each with a u-th of the
cell's drawn MIM C (the model card's area and perimeter terms at the cell's
sides), the node C per µm of switch and 3.6 Ω / u. The tank-node allowance
is the top plate's fringe to the bottom plate and the bottom plate's edge and
port, so it goes with the MIM's perimeter, 1.5 and 2 times the unit's at 2
and 4 units. Taken as u times the unit's instead (a first sizing of the
weighted cells, unit cap 7.81 µm), it put the extracted capcell_x4 3.4 %
under the sizing in C_on and 9.6 % in C_off at tt; with the perimeter all
three cells agree within 0.6 % in C_on and 6 % in C_off. The allowance was
measured at the first unit's sizes; if the tank is re-sized far from them, the
rows above show it.

## Hand calculation

With the switch on, a cell is its two caps in series, C/2. The cap_cmim
model card sets C = CJ·w·l + CJSW·2(w + l), with CJ = 1.5 fF/µm² times the
corner's factor (0.9 at bcs, 1.1 at wcs) and CJSW = 40 aF/µm. At tt:

| cell | MIM | CJ·w·l + CJSW·2(w + l) | C/2 | bench C_on |
|---|---|---|---|---|
| capcell | 7.825 × 7.825 µm | 91.85 + 1.25 = 93.10 fF | 46.55 fF | 49.54 fF, +6.4 % |
| capcell_x2 | 7.825 × 15.65 µm | 183.69 + 1.88 = 185.57 fF | 92.78 fF | 97.70 fF, +5.3 % |
| capcell_x4 | 15.65 × 15.65 µm | 367.38 + 2.50 = 369.89 fF | 184.94 fF | 190.38 fF, +2.9 % |

What the bench adds over C/2 is the plates' and ports' capacitance of the
table above, which grows with the MIM's perimeter and so takes a smaller share
of the larger cells. A bench that measured one side only, or one cap, or a
cell of the wrong weight, would be off by a factor of 2.

## Not judged here

The bench is small-signal: the off switch at a 0.9 V tank amplitude, where
the switch nodes swing with it, and device voltages are not checked here (the
VCO's device_stress row judges them). Nor are the inverter's switching time
(its pmos works from VMID with the well on VDD, so it is weak), leakage,
mismatch, or the MIM's voltage coefficient. Magic reports each rppd body as a
floating net with a few fF to VSS; the rppd model carries its own body
capacitance, and through 5 to 20 kΩ neither touches the figures above. The
guard rings of all three cells pass `make rings` (`python -m
plutile.checks.rings` on every GDS). `make extraction-form` checks the unit's
reduced netlist only, not yet those of capcell_x2 and capcell_x4 (the pending
row `unbuilt:check:extraction_form`).
