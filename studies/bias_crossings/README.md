# bias_crossings: the ramp bench where the locked corners do not reach

The locked corners pair slow MOS with high rppd and fast MOS with low rppd,
which partly cancels a beta multiplier's spread. This study runs the `ramp`
bench of `signoff/vco.toml` on the vco_bias schematic at tt and at the ten
crossings that the specification's ranges also allow: rppd and MIM at wcs
with ff MOS and at bcs with ss MOS, each at 1.08 V and 1.32 V and at −40 °C
and 85 °C; ss at −40 °C with wcs at 1.32 V (slow and cold at the high
supply); ff at 85 °C and 1.08 V with bcs (fast and hot at the low supply).
It runs outside CI:

    make netlists
    signoff run studies/bias_crossings/crossings.toml --only spec -v

The configuration holds its own copy of the bias_coldstart row (0.95–1.05 at
both ramps), since a configuration with other corners cannot include the
locked limits file. It simulates no mismatch.

## Result

Run of 2026-12-23 (signoff 1.6c, ngspice-45), sizes of `design/vco.sizes.json`
at that date. IREF, VDD − VB and VREF are read at the end of the 100 µs ramp's
record.

| corner | ratio, 10 ns | ratio, 100 µs | IREF (µA) | VDD − VB (V) | VREF (V) |
|---|---|---|---|---|---|
| tt | 0.9982 | 1.0000 | 22.93 | 0.466 | 0.376 |
| ff, wcs, 1.08 V, −40 °C | 0.9970 | 1.0000 | 15.34 | 0.354 | 0.331 |
| ff, wcs, 1.08 V, 85 °C | 1.0003 | 1.0000 | 24.41 | 0.524 | 0.320 |
| ff, wcs, 1.32 V, −40 °C | 0.9893 | 1.0000 | 17.49 | 0.430 | 0.347 |
| ff, wcs, 1.32 V, 85 °C | 1.0007 | 1.0001 | 27.27 | 0.614 | 0.343 |
| ss, bcs, 1.08 V, −40 °C | 1.0028 | 1.0000 | 17.40 | 0.315 | 0.414 |
| ss, bcs, 1.08 V, 85 °C | 1.0000 | 1.0000 | 28.42 | 0.483 | 0.408 |
| ss, bcs, 1.32 V, −40 °C | 1.0012 | 1.0000 | 20.62 | 0.396 | 0.434 |
| ss, bcs, 1.32 V, 85 °C | 1.0000 | 1.0000 | 32.70 | 0.580 | 0.435 |
| ss, wcs, 1.32 V, −40 °C | 1.0040 | 1.0000 | 15.95 | 0.382 | 0.420 |
| ff, bcs, 1.08 V, 85 °C | 1.0003 | 1.0000 | 31.21 | 0.538 | 0.341 |

Every crossing meets the row. The least ratio, 0.9893 at ff, wcs, 1.32 V,
−40 °C after the 10 ns ramp, is a current still settling 1 µs after the ramp,
not a start-up that holds on. IREF ranges from 15.3 µA (ff, wcs, 1.08 V,
−40 °C) to 32.7 µA (ss, bcs, 1.32 V, 85 °C), inside the locked corners' span
of 13.5 µA (cold_highr) to 32.7 µA (hot_lowr). VREF's lowest, 0.320 V at ff,
wcs, 1.08 V, 85 °C, lies under the locked corners' least (0.361 V at fast).
No crossing needs a row of its own.
