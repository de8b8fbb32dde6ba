# vco_core

vco_core is the active half of the VCO: the pair that makes the negative
resistance, its tail, and the loop that holds the amplitude. The tank is
`vco_tank` and the bias `vco_bias`; docs/vco.md describes the whole block and
its figures. vco_core has a schematic and no layout yet.

## Circuit

| part | devices | what it does |
|---|---|---|
| pair | xp (`xpair`, the sized pair) | cross-coupled through CD1 and CD2 (Cdec), gates biased from VB through RG1 and RG2 |
| tail | CT (Ctail), xm (`mirror`), MA | the mirror gives IREF times the units that B[2:0] switch in; the adder MA adds what the loop asks |
| detector | CC1, CC2, RD1, RD2, MD1, MD2, CH, MSD | two followers, AC-coupled to OUTP and OUTN and biased at X (IREF2's stack MX over MNB), charge the hold node DET |
| replica and reference | MR, MSR, MPCH, RR, MRD | the replica at the same bias gives REP; the reference I R + Vgs floats on it as RTOP |
| loop | MOT, MOSW, MO1, MO2, MOL1, MOL2, CL | an OTA integrates DET - RTOP onto CL; its tail current over CL limits the rate |
| hold | MC1, MC2, ML1, ML2, MLS, MCT, MCPU, MI1P..MI2N, MVCR, MPVR, MVR | the comparator holds VC at VR until DET passes REP by its offset, then releases the OTA; MLS, its loads' foot, opens with EN low |
| wake | MEP, MEN, MKP, MKN, CK, MDRST, MVCD, MIRR, MI2R, MNBR, MCSR, MPBU | EN low resets DET, VC, IREF, IREF2, NB1 and CS to VSS and PB to VDD, and the comparator's output high; at EN rising the kick cap CK lifts the mirror's gate line |

The amplitude regulates where DET equals RTOP, that is where the detector's
gain times the amplitude equals I R + Vgs of MRD. The gain (0.31 V/V) was read
from the first runs of the core and is stated in `plutile/sizing/loop.py`.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| EN | in | high runs the loop, low resets it |
| B0, B1, B2 | in | the mirror's wake segments |
| IREF | in | the mirror's input current, from vco_bias |
| IREF2 | in | the loop's bias current, from vco_bias |
| VB | in | the pair's gate bias |
| OUTP, OUTN | inout | the tank nodes |

## Sizes

Every size comes from `design/vco.sizes.json`: the pair, Cdec, the gate rppd
and Ctail from `plutile/sizing/core.py` (`sizes.pair`, `sizes.core`), and the
loop's devices from `plutile/sizing/loop.py` (`sizes.loop`). The loop sizing
also checks that the current the loop adds after its release during the
fastest growth (fast, code 0) stays inside the ceiling margin, and that the
bench's holds last at least three of the loop's slowest time constants.

| figure (`make sizes`, 2026-12-23) | value |
|---|---|
| OTA current at tt | 20 µA |
| loop capacitor | 998 fF |
| current added after the release, fast, code 0 | 0.071 mA of a 0.44 mA margin |
| slowest small-signal time constant | 2.8 ns (cold_highr, code 7) |

The time constant is the small-signal model's. The runs of the core settled in
20 to 30 ns after a step, so the model leaves out poles (the mirror's gate
line, Ctail) that the benches include.
