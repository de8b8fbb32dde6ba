# tank_crossings: the tank bench where passives and transistors part

The locked corners pair slow MOS with high passives (wcs) and fast MOS with low
passives (bcs). This study runs the `tank` bench of `signoff/vco.toml` on the
vco_tank schematic at the eight crossings that the specification's ranges also
allow: MIM and rppd at wcs with ff MOS, and at bcs with ss MOS, each at 1.08 V
and 1.32 V and at −40 °C and 85 °C. It runs outside CI:

    make netlists
    signoff run studies/tank_crossings/crossings.toml --only spec -v

The configuration holds its own copy of the varactor_range row (≥ 1.2), since
a configuration with other corners cannot include the locked limits file.

## Result

Run of 2026-12-23 (signoff 1.6c, ngspice-45), sizes of `design/vco.sizes.json`
at that date. The step is the largest C(code + 1) − C(code) at Vtune 0 and the
range is the varactor pair's over Vtune 0–1.2 V at code 0, both differential at
4.75 GHz.

| corner | largest step (fF) | varactor range (fF) | var_to_step |
|---|---|---|---|
| ff, wcs, 1.08 V, 85 °C | 43.03 | 67.25 | 1.563 |
| ff, wcs, 1.08 V, −40 °C | 43.07 | 69.48 | 1.613 |
| ff, wcs, 1.32 V, 85 °C | 43.22 | 67.78 | 1.568 |
| ff, wcs, 1.32 V, −40 °C | 43.25 | 69.98 | 1.618 |
| ss, bcs, 1.08 V, 85 °C | 34.09 | 61.74 | 1.811 |
| ss, bcs, 1.08 V, −40 °C | 34.13 | 63.88 | 1.872 |
| ss, bcs, 1.32 V, 85 °C | 34.26 | 62.16 | 1.814 |
| ss, bcs, 1.32 V, −40 °C | 34.29 | 64.29 | 1.875 |
| tt | 38.67 | 65.72 | 1.699 |

Every crossing meets the row. The least, 1.563, lies above the least of the
locked corners (1.471 at slow in `make test` of the same date), because the step follows the MIM corner and
the varactor's range follows the MOS corner, and slow pairs the larger MIM
with the smaller range. No crossing needs a row of its own.
