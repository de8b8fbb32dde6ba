# vco_tank

vco_tank is the VCO's resonator without any active device of its own: the
spiral with its centre tap on VDD, the fixed capacitor, the 3-bit
switched-capacitor bank and the varactor pair. The pair, tail and bias that
make it oscillate are in vco_core and vco_bias. Its schematic is
`xschem/plutile/vco_tank.sch`, and every size in it comes from
`design/vco.sizes.json` (docs/sizing.md explains how they follow). It has no
layout yet.

| part | cells | connection |
|---|---|---|
| spiral | spiral (kit inductor3 in a p+ ring) | LA on OUTP, LB on OUTN, LC on VDD |
| fixed capacitor | two cap_cmim in antiparallel | across OUTP/OUTN, one top plate on each node |
| bank | capcell: B0 ×1, B1 ×2, B2 ×4 | P on OUTP, N on OUTN, switch S/D biased from VMID |
| varactor pair | varactor_pair | gates through a cap_cmim to OUTP and OUTN, and through rppd to VG; S/D on VTUNE, n-well on VDD |

## Ports

| port | direction | use |
|---|---|---|
| OUTP, OUTN | inout | tank nodes, the VCO's outputs |
| VDD | inout | spiral centre tap, n-wells of the varactors and bank inverters |
| VSS | inout | substrate rings, bank inverters |
| B0, B1, B2 | in | bank bits, rail to rail (1 adds C) |
| VTUNE | in | varactor S/D, 0 to 1.2 V |
| VMID | inout | off-state bias of the bank switches, VDD/2 from vco_bias |
| VG | inout | varactor gate bias, 0.3 V from vco_bias (the sizing's vg) |

## Tank bench

`benches/tank.sp` drives OUTP and OUTN in antiphase at 4.75 GHz, with both
held at VDD in DC as the centre tap holds them, and takes C = Im(Y)/ω of the
differential admittance at every code (Vtune 0) and every Vtune point from 0
to 1.2 V in 0.1 V steps (code 0). The spiral's susceptance is the same at
every point, so it cancels from the step between codes and from the
varactor's range. VMID and VG come from the sizing through
`build/bench/sizes.sp`, which `make netlists` writes. The bench gives the
varactor_range row, the varactor pair's range over the largest step between
adjacent codes, at least 1.2.

Run of `make test` (its `signoff run signoff/vco.toml`), 2026-12-23, on the
schematic, with the sizing's own figures beside it:

| corner | largest step (fF) | sizing | varactor range (fF) | var_to_step | sizing |
|---|---|---|---|---|---|
| tt | 38.67 | 35.87 | 65.72 | 1.699 | 1.831 |
| slow | 42.89 | 40.00 | 63.09 | 1.471 | 1.576 |
| fast | 34.39 | 31.69 | 68.38 | 1.989 | 2.157 |
| hot_lowr | 34.26 | 31.58 | 62.16 | 1.814 | 1.967 |
| cold_highr | 42.95 | 40.06 | 65.30 | 1.520 | 1.629 |

The row is met at every corner on the schematic. The item stands in
`signoff/pending` until the layout exists and the row is judged after
extraction.

The same bench gives the bank_step row. `plutile.post.tank` reads the eight
codes' C and divides each adjacent step by the unit step, (C7 − C0)/7, and the
least of the seven ratios must be at least 0.5. A bank that misses a switch or
a bit, or whose code takes capacitance away, fails it: with B2's four
capcells removed (the `msb_switch_removed` fault) the step from code 3 to 4
is −7 unit steps. On the schematic every step is 1.000 of the unit step at
every corner (`signoff sim signoff/vco.toml tank --schematic`, 2026-12-24, and
`make test` on a clean clone of a2bd5ae),
since the seven capcells are the same cell and the bank is linear at the
bench's small signal. The unit step there is the largest step of the table
above. The schematic's step is 7 to 9 % larger than the sizing's because the
schematic holds the bank's devices alone, while the sizing carries the
capcell's layout allowance, whose extra switch-node C raises C_off and so
narrows the step (docs/capcell.md). After extraction the step should come
near the sizing's. The varactor ranges of bench and sizing agree within 0.1 %
(65.72 fF against 65.67 fF at tt). The eight crossings of passives against
transistors are in `studies/tank_crossings/README.md`, and none is worse than
slow.

The fault `varactor_halved` halves the varactor's fingers in the sizes, which
both views read, and the row must then fail.
