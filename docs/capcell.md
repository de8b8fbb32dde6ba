# capcell — datasheet

capcell is one unit of the VCO's switched-capacitor bank (thesis "Design of a
5 GHz class-C oscillator with a stacked amplification stage in 22 nm FDSOI
CMOS technology", section 2.3.1, figure 2.5). Two equal cap_cmim connect the
tank nodes P and N to the source and drain of an sg13_lv_nmos switch, whose
gate is the bank bit B. Each switch node is biased through its own rppd from
the output of an inverter with input B, supplied from VMID. With B high the
switch is on and its source and drain sit at 0 V; with B low it is off and
they sit at VMID, about VDD/2, so that the off switch's gate never sees VDD
plus the tank swing (design review R4). The bank uses one unit for B0, two
for B1 and four for B2.

![capcell](img/capcell.png)

The switch and the inverter's nmos sit in closed p+ rings on VSS. The
inverter's pmos sits in a closed n-well ring with n+ tap; the port VDD serves
only that well. Each cap's bottom plate (Metal5) is on the tank node and its
top plate (TopMetal1) on the switch node. The bottom plate carries the cap's
capacitance to the substrate, about 3.3 fF a side in the extraction: on the
tank node it adds the same to C_on and C_off, while on the switch node it
would be in series with the off switch and raise C_off, narrowing the bank's
step C_on − C_off. P and N leave on TopMetal2 pads beside the caps, joined to
the bottom plates by TopVia2 and TopVia1 arrays. Each top plate reaches the
switch through a via stack from TopMetal1 to Metal2 as tall as the cap. The
switch's drain stripes leave at their bottom ends for a Metal2 bus below the
row, its source stripes at their top ends for a bus above it, so that neither
node's metal runs over the other's stripes.

## Ports

| port | what |
|---|---|
| P | tank node, bottom plate of the first cap (TopMetal2 pad) |
| N | tank node, bottom plate of the second cap (TopMetal2 pad) |
| B | bank bit: high switches the unit on (Metal3) |
| VMID | the inverter's supply, about VDD/2, from vco_bias (Metal2) |
| VDD | the pmos's n-well ring only (Metal1) |
| VSS | the p+ rings, the switch's body, the inverter's nmos source (Metal1) |

## Sizes

You do not set the sizes here: the generator and the schematic read them from
the sizing's output, `design/vco.sizes.json` (`sizes.bank.unit`), through
`plutile/cells.py`. At the run below they were:

| device | size | at tt |
|---|---|---|
| cap_cmim, each | 7.795 µm × 7.795 µm | 92.4 fF |
| switch, sg13_lv_nmos | 27 µm in 9 fingers of 3 µm, L 0.13 µm | R_on 23.8 Ω |
| rppd, each | 0.5 µm × 38.925 µm, straight | 20.0 kΩ |
| inverter nmos | 0.5 µm / 0.13 µm | |
| inverter pmos | 1.0 µm / 0.13 µm | |

The cell measures 90.8 µm × 17.9 µm; the two straight rppd set its width.

## Figures after extraction

The bench (`benches/capcell.sp`) drives P and N in antiphase at 4.75 GHz, both
at VDD in DC as the spiral's centre tap holds them, and takes the
differential admittance Y = I(P)/(V(P) − V(N)) with B high and with B low.
C = Im(Y)/ω and Q = Im(Y)/Re(Y). VMID is the sizing's fraction of VDD (0.5).
The post-processor `plutile.post.capcell` compares each figure with the
sizing's unit at the same corner and frequency, and C_on with the hand
calculation below.

Run: `make test` (its `signoff run signoff/primitives.toml`, Magic RC
extraction), signoff 1.6c, 2026-12-23, on the sizes above.

| corner | C_on (fF) | sizing | C_off (fF) | sizing | Q_on | sizing | Q_off |
|---|---|---|---|---|---|---|---|
| tt | 49.18 | 49.21 | 14.05 | 13.34 | 25.7 | 28.2 | 25.6 |
| slow | 53.62 | 53.67 | 14.47 | 13.67 | 17.6 | 19.1 | 27.7 |
| fast | 44.66 | 44.69 | 13.61 | 13.00 | 34.2 | 38.0 | 23.6 |
| hot_lowr | 44.66 | 44.68 | 13.76 | 13.11 | 27.9 | 30.8 | 24.5 |
| cold_highr | 53.66 | 53.70 | 14.43 | 13.65 | 20.5 | 22.2 | 27.1 |

| row | tolerance | result |
|---|---|---|
| capcell_c_on_vs_sizing | −5 % … +10 % | -0.10 to -0.05 %, met |
| capcell_c_off_vs_sizing | ±15 % | +4.7 to +5.8 %, met |
| capcell_q_on_vs_sizing | at most 20 % under | -10.1 to -7.5 %, met |
| capcell_c_on_hand | ±10 % | +5.6 to +7.3 %, met |

The post-processor states each tolerance with its reason: what seven units in
one state may move the tank's C against the sizing's least band reach, and for
Q_on the bank's share of the tank's loss.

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

The sizing now carries this as a stated allowance (`plutile/sizing/tank.py`):
0.39 fF a µm of switch on each switch node, 6.2 fF on each tank node, and
3.6 Ω in series with the on switch. With it, a bank loss of a tenth of the
spiral's could not be had with a band that closes (a wider switch brings its
own node C), so the sizing holds the bank's loss to a fifth of the spiral's.
The re-sized unit above is the one drawn, and the rows hold the extraction to
it. The allowance was measured at the first unit's sizes; if the tank is
re-sized far from them, the rows above show it.

With B high the switch nodes sit within 0.1 mV of 0 V, and with B low at VMID,
at every corner of the first run: the bias of R4 holds.

## Hand calculation

With the switch on, the unit is the two caps in series, C/2. The cap_cmim
model card sets C = CJ·w·l + CJSW·2(w + l), with CJ = 1.5 fF/µm² times the
corner's factor (0.9 at bcs, 1.1 at wcs) and CJSW = 40 aF/µm. For 7.795 µm
square at tt, C = 91.14 + 1.25 = 92.39 fF and C/2 = 46.20 fF. The bench gives
49.18 fF, +6.5 %, which is the plates' and ports' capacitance of the table
above. A bench that measured one side only, or one cap, would be off by a
factor of 2.

## Not judged here

The bench is small-signal: the off switch at a 0.9 V tank amplitude, where
the switch nodes swing with it, and device voltages are not checked here (the
VCO's device_stress row judges them). Nor are the inverter's switching time
(its pmos works from VMID with the well on VDD, so it is weak), leakage,
mismatch, or the MIM's voltage coefficient. Magic reports each rppd body as a
floating net with 5.2 fF to VSS; the rppd model carries its own body
capacitance, and through 20 kΩ neither touches the figures above. The guard
rings pass `python -m plutile.checks.rings build/gds/capcell.gds`.
