# vco

vco is Plutile's NMOS-only class-C LC oscillator for 4.5 to 5.0 GHz at 1.2 V.
It is the tank (`vco_tank`), the core with its amplitude loop (`vco_core`) and
the bias (`vco_bias`), each with its own datasheet. The block has a schematic
and no layout yet, so every figure below is of the schematic.

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| EN | in | high runs the oscillator, low powers it down |
| B0, B1, B2 | in | bank code, B2 the most significant bit; high adds capacitance |
| VTUNE | in | 0 to 1.2 V; a higher voltage lowers the frequency |
| OUTP, OUTN | out | the tank nodes, swinging about VDD |

## How it works

The pair in `vco_core` is cross-coupled through the Cdec capacitors and biased
from VB, a replica of the pair on an rppd in `vco_bias`. Its common source sits
on Ctail and is fed by two tail paths. The mirror gives the wake current, IREF
times the units that B[2:0] switch in. The adder MA, a short nmos beside the
mirror, gives whatever the amplitude loop asks on top of it.

The loop detects the peak of OUTP and OUTN with two source followers
(AC-coupled, biased at X) that charge the hold node DET. A replica follower at
the same bias gives REP. A reference of I R + Vgs, the bias's VREF structure,
floats on REP as RTOP. The OTA integrates DET - RTOP onto the loop capacitor
CL, whose voltage VC drives the adder. A comparator holds VC at its wake value
VR until DET first passes REP by its built-in offset, then releases it. The
OTA's current over CL limits the rate at which the tail can rise. EN low
resets DET and the comparator, so every wake starts from the same state.

At each wake the kick capacitor lifts the mirror's gate line at once, and VB,
held at VDD in power-down, falls to its running value through the replica.
Both shorten the time before the oscillation grows.

## Steady state

Run: `signoff run signoff/vco.toml` inside `make test` on a clean clone
(2026-12-23), the `tune` bench at all five corners: a cold start, then every
code at five Vtune points, 10 ps largest step, 1754 ns a run. Frequencies are
corrected for the trapezoidal rule with the steps actually taken. Stress is
taken over the measure windows, where the oscillation is steady.

| corner | cover margin (MHz) | supply, most (mA) | amplitude, least (V) | FFT vs zero crossings (%) | LC vs zero crossings (%) | stress, most (V) |
|---|---|---|---|---|---|---|
| tt | 220.5 | 3.06 | 0.956 | 0.016 | 3.1 | 1.516 |
| slow | 365.4 | 2.90 | 0.907 | 0.012 | 8.0 | 1.396 |
| fast | 61.5 | 3.08 | 0.995 | 0.037 | 9.8 | 1.749 |
| hot_lowr | 36.0 | 3.68 | 1.109 | 0.011 | 10.0 | 1.656 |
| cold_highr | 360.2 | 2.50 | 1.001 | 0.015 | 7.8 | 1.438 |
| bound | ≥ 0 | ≤ 4.0 | ≥ 0.8 | ≤ 0.5 | ≤ 5 | ≤ 1.65 |

The stress at fast and hot_lowr is the pair's |Vgd|. Every code's hold settled
(the project row `tune_settled`) at all five corners.

The settled amplitude of each code, from an earlier run of the same bench
(`signoff run signoff/vco.toml -j 8`, 2026-12-23, 8 ps step and shorter
holds), ran from 0.997 V (code 0) to 0.986 V (code 7) at tt, 0.925 to 0.907 V
at slow, 1.036 to 1.028 V at fast, 1.148 to 1.123 V at hot_lowr and 1.053 to
1.041 V at cold_highr. The band table below is of that run too; the clean
clone's run moved no band edge by more than 2 MHz.

### Band (GHz, Vtune 1.2 V to 0 V)

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 5.328–5.714 | 5.134–5.484 | 4.955–5.253 | 4.796–5.077 | 4.645–4.828 | 4.515–4.748 | 4.392–4.591 | 4.280–4.476 |
| slow | 5.202–5.549 | 5.003–5.311 | 4.820–5.080 | 4.658–4.906 | 4.501–4.694 | 4.372–4.573 | 4.247–4.424 | 4.135–4.306 |
| fast | 5.457–5.895 | 5.269–5.661 | 5.098–5.448 | 4.943–5.262 | 4.798–4.977 | 4.670–4.937 | 4.550–4.787 | 4.439–4.665 |
| hot_lowr | 5.507–5.903 | 5.316–5.671 | 5.139–5.442 | 4.981–5.269 | 4.829–5.000 | 4.701–4.942 | 4.577–4.782 | 4.465–4.669 |
| cold_highr | 5.189–5.545 | 4.991–5.306 | 4.807–5.082 | 4.654–4.907 | 4.490–4.709 | 4.370–4.575 | 4.249–4.424 | 4.140–4.315 |

The band sits above the sizing's figures, from 2.6 % (code 7 at hot_lowr) to
5.5 % (code 0 at cold_highr), which is why the bottom margin at fast and
hot_lowr is only 35 to 61 MHz. The sizing has not been redone against these
runs. A spiral L 5 % under the closed form that the sizing uses, as the Neumann
sum over the drawn spiral reads (docs/sizing.md), would alone explain 2.6 %.

## Crossings

The `tune` bench also ran at five crossings that the locked corners leave out,
chosen from the sizing's worst crossing figures (`signoff run
studies/tune_crossings/crossings.toml --only spec -v -j 3`, 2026-12-23).

| crossing | why | cover margin (MHz) | supply (mA) | amplitude (V) | stress (V) | holds settled |
|---|---|---|---|---|---|---|
| ff_wcs_wcs_1.08_85 | least start-up gain | 386.2 | 2.78 | 0.767 | 1.351 | yes |
| sf_bcs_wcs_1.08_85 | most regulated tail | 380.0 | 3.18 | 0.933 | 1.402 | yes |
| ss_wcs_bcs_1.32_-40 | least current under the ceiling | 22.6 | 2.92 | 1.073 | 1.785 | no (code 7, 2.3 %) |
| ss_wcs_bcs_1.32_85 | least band margin | 34.9 | 3.33 | 1.036 | 1.646 | yes |
| ff_bcs_bcs_1.32_-40 | fastest and coldest | 61.5 | 3.08 | 0.995 | 1.749 | yes |

The amplitude miss at ff_wcs_wcs_1.08_85 is at code 4, Vtune 0, the point
10 ns after the code steps from 3 to 4, so the loop had not finished there.
These cases stand in `signoff/pending` as `plutile:crossings:tune`.

## What is open

- **LC agreement.** The LC figure misses 5 % at fast, hot_lowr and cold_highr.
  Its C comes from a small-signal AC run at each point's DC operating point,
  where the varactors and the pair sit at their bias, while the oscillation
  sees their swing-averaged C. A large-signal C from a driven transient of the
  same netlist is the next attempt.
- **Stress in steady oscillation.** The pair's |Vgd| reaches 1.749 V at fast
  and 1.656 V at hot_lowr. Its gate follows the opposite drain through Cdec on
  top of VB, and VB, a pair replica, rises at −40 °C. A lower VB there costs
  the tail headroom that slow needs, so the trade is open.
- **Stress after a code step.** For a few nanoseconds after the code steps
  from 0 to 1 the amplitude overshoots to 1.26 V at fast and the pair's |Vgd|
  reaches 1.86 V. No row judges a code change while running yet.
- **Loop release.** The comparator releases the loop at about 8 % of the
  regulated amplitude, not at the plan's 70 %, because the least wake
  amplitude (cold_highr, code 7) is about 22 % of the regulated one and a 70 %
  threshold would never release there.
- **VB.** The pair leaves saturation near its peak current (R5's window is not
  held), which the tail's headroom at 1.08 V required.

Every one of these is a row in `signoff/pending`.
