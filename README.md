# Plutile

Plutile is a Python library of analog layout primitives for IHP SG13G2, written
with klayout.db on the kit's SG13_dev PCells and run under `klayout -zz -r`.
It holds guard rings, a common-centroid NMOS pair, a ratioed tail mirror, a
switched MIM cell, an inversion-mode varactor and a centre-tapped spiral, each
with its xschem schematic and symbol and clean in DRC and LVS. The block built
from them is an NMOS-only class-C LC VCO at 1.2 V for duty-cycled radios,
whose figure of merit is start-up time after enable. The whole block (vco) has
a schematic, judged on it by the `tune`, `wake`, `enable`, `smallsig` and
`pd` benches at five corners and 40 mismatch samples; its layout is not built
yet (see `signoff/pending`).

## Use

On a fresh machine of the project's kind (ihp-sg13g2 under `$PDK_ROOT`, KLayout,
xschem, ngspice, Magic and Netgen on PATH, pyenv's Python 3.12), two commands
do all the set-up. Each makes the project venv (`.venv`, from the pinned
versions of `pyproject.toml`) when it is missing:

    make              # build every layout and netlist and sign them off
    make test         # the tests: layouts, netlists, checks, pytest, sign-off

CI (`.ci/run`) installs the few Debian tools it needs and runs `make test`.

Other targets: `make gds` (build/gds/CELL.gds; `CELLS=...` builds only those),
`make netlists` (build/netlist/CELL.spice, xschem's LVS netlists, and
build/bench/sizes.sp, the sizing's bias points for the benches), `make pex`
(klayout-pex on cells that hold the spiral, build/pex/CELL.spice), `make models`
(models/inductor3.lib, the spiral's pi model), `make spiral-model` (its checks),
`make sizes` (design/vco.sizes.json), `make check-tank` (the tank's second
calculation), `make rings` (the guard-ring check), `make one-net` (LVS of the
device-free rings), `make signoff`, `make pictures` (docs/img/CELL.png),
`make symbols` and `make clean`. Everything built goes under `build/`.

## Sign-off

The project needs the `signoff` command of this machine. `make signoff` runs
`signoff run signoff/primitives.toml` (the primitives) and then
`signoff run signoff/vco.toml` (the VCO block). Only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that what failed stands in
`signoff/pending`, the project's list of what is open (unmet figures, and every
cell, row, fault, check and view of the plan not built yet). CI prints that
list.

The specification is locked: `signoff/*.limits.toml` are copies of the lock,
compared by `signoff run`.

## Cells

| cell | what | ports | picture |
|---|---|---|---|
| ring_p | closed p+ substrate-tie ring | VSS | docs/img/ring_p.png |
| ring_n | closed n+ tap ring in its n-well | W | docs/img/ring_n.png |
| xpair | two matched sg13_lv_nmos, ABBA common centroid, dummies, p+ ring | D1 D2 G1 G2 S VSS | docs/img/xpair.png |
| xpair_x | xpair with G1 tied to D2 and G2 to D1 inside the cell | D1 D2 S VSS | docs/img/xpair_x.png |
| xpair_2d | xpair in two rows, ABBA over BAAB (2-D common centroid) | D1 D2 G1 G2 S VSS | docs/img/xpair_2d.png |
| spiral | the kit's inductor3 (differential octagonal spiral, centre tap) in a p+ ring | LA LB LC VSS | docs/img/spiral.png |
| varactor, varactor_pair | inversion-mode sg13_lv_pmos array (source = drain on SD, n-well W), dummies, n-well ring; the pair's two arrays ABBA in one row | G SD W; G1 G2 SD W | docs/img/varactor.png, varactor_pair.png |
| mirror | 1:N sg13_lv_nmos tail mirror of rppd-degenerated units, 2-D common centroid, dummies, switched output segments, p+ ring with a tie strip in every row | IIN IOUT VSS EN1 EN2 EN3 | docs/img/mirror.png |
| capcell, capcell_x2, capcell_x4 | bank cell of 1, 2 or 4 units (parameter `units`): cap_cmim, sg13_lv_nmos switch, cap_cmim; switch source and drain biased through rppd from an inverter on VMID; p+ and n-well rings | P N B VMID VDD VSS | docs/img/capcell.png, capcell_x2.png, capcell_x4.png |

Blocks with a schematic and no layout yet:

| block | what | ports |
|---|---|---|
| vco_tank | spiral, two fixed MIMs, the bank of three cells (B0 capcell, B1 capcell_x2, B2 capcell_x4), the varactor pair with its coupling MIMs and gate rppd | OUTP OUTN VDD VSS B0 B1 B2 VTUNE VMID VG |
| vco_bias | beta multiplier on rppd with its start-up (vco_bias_startup) and EN gating; IREF, IREF2, VB (a pair replica on rppd), VMID, VG, VREF | VDD VSS EN IREF IREF2 VB VMID VG VREF |
| vco_core | the pair (xpair) cross-coupled through Cdec, gate bias from VB, Ctail, the tail mirror on B[2:0], and the amplitude loop (peak detector with replica, OTA, adder, hold comparator) | VDD VSS EN B0 B1 B2 IREF IREF2 VB OUTP OUTN |
| vco | vco_tank, vco_core and vco_bias | VDD VSS EN B0 B1 B2 VTUNE OUTP OUTN |

Every size comes from `design/vco.sizes.json`, which the sizing code writes
(`make sizes`; docs/sizing.md), read through `plutile/cells.py` by the layout
generators and, as a generated Tcl include, by the schematics. The datasheets
are docs/xpair.md, docs/spiral.md, docs/capcell.md, docs/varactor.md,
docs/mirror.md, docs/vco_tank.md, docs/vco_bias.md and docs/vco.md; the
simulation budget is docs/budget.md and the extraction form docs/extraction.md. The review table, `doc/design_review.rst`,
lists every finding of the plan's design review with the test or run that
covers it.

## Layout of the repository

    plutile/kit.py pcells.py route.py cells.py   layers and rules, PCells, wiring, cells and sizes
    plutile/primitives/                          one draw() a primitive
    plutile/checks/                              rings, one_net, spiral_model, spiral_neumann, varactor_cv
    plutile/model/spiral.py  models/             the spiral's pi model and its generated SPICE lib
    plutile/sizing/  design/                     device tables and sizing; their generated JSON
    plutile/post/                                post-processing of bench records
    studies/                                     short studies with their own README
    scripts/build_layout.py picture.py           run under klayout -zz -r
    scripts/pex.sh  xschem_symbols.py            klayout-pex for coil cells; symbol writer
    xschem/xschemrc  xschem/plutile/*.sch *.sym  schematics and symbols
    benches/*.sp                                 ngspice benches that signoff runs
    signoff/                                     configurations, locked limits, pending
    doc/ docs/                                   review table; datasheets and reports
    tests/  cases/ faults/                       pytest, own inputs, deliberate test bugs
