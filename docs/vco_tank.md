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
| bank | one cell a bit: B0 capcell (1 unit), B1 capcell_x2 (2 units), B2 capcell_x4 (4 units) | P on OUTP, N on OUTN, switch S/D biased from VMID |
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

Run of `make test` (its `signoff run signoff/vco.toml`) on a clean clone of
commit 43a48ed, 2026-12-24, on the schematic, with the sizing's own figures
beside it:

| corner | largest step (fF) | sizing | varactor range (fF) | var_to_step | sizing |
|---|---|---|---|---|---|
| tt | 39.59 | 36.21 | 65.72 | 1.660 | 1.814 |
| slow | 43.90 | 40.37 | 63.09 | 1.437 | 1.561 |
| fast | 35.21 | 31.99 | 68.38 | 1.942 | 2.136 |
| hot_lowr | 35.14 | 31.88 | 62.16 | 1.769 | 1.949 |
| cold_highr | 43.94 | 40.42 | 65.30 | 1.486 | 1.614 |

With the bank as seven equal cells (the same command on a clean clone of
a2bd5ae) the least var_to_step was 1.471 at slow; the binary cells' larger
steps take it to 1.437 there, 0.24 over the row's 1.2.

The row is met at every corner on the schematic. The item stands in
`signoff/pending` until the layout exists and the row is judged after
extraction.

The same bench gives the bank_step row. `plutile.post.tank` reads the eight
codes' C and divides each adjacent step by the unit step, (C7 − C0)/7, and the
least of the seven ratios must be at least 0.5. A bank that misses a switch or
a bit, or whose code takes capacitance away, fails it: with B2's capcell_x4
removed (the `msb_switch_removed` fault) the step from code 3 to 4 is −7 unit
steps. On the schematic the steps lie within 0.7 % under and 1.0 % over the
unit step at every corner, least 0.993 at hot_lowr (the run above): a cell of
two or four units is not exactly two or four units, because its MIM's
perimeter term and its device parasitics do not scale with its area. The bank
is linear at the bench's small signal. The largest step of the table above is
the step from code 1 to 2 (and 5 to 6), where B1's cell replaces B0's. The
schematic's step is 9 to 10 % larger than the sizing's because the schematic
holds the bank's devices alone, while the sizing carries the
capcell's layout allowance, whose extra switch-node C raises C_off and so
narrows the step (docs/capcell.md). After extraction the step should come
near the sizing's. The varactor ranges of bench and sizing agree within 0.1 %
(65.72 fF against 65.67 fF at tt). The eight crossings of passives against
transistors are in `studies/tank_crossings/README.md`, and none is worse than
slow.

The fault `varactor_halved` halves the varactor's fingers in the sizes, which
both views read, and the row must then fail.
