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

Run: `signoff run signoff/vco.toml -j 8` (2026-12-23), the `tune` bench at
all five corners, with the bench's earlier schedule (8 ps step, 1594 ns a run)
and device stress taken over the whole record. Frequencies are corrected for
the trapezoidal rule with the steps actually taken.

| corner | cover margin (MHz) | supply, most (mA) | amplitude, least (V) | amplitude, codes 0 to 7 (V) | FFT vs zero crossings (%) | LC vs zero crossings (%) | stress, most (V) |
|---|---|---|---|---|---|---|---|
| tt | 220.1 | 3.06 | 0.957 | 0.997 to 0.986 | 0.015 | 3.0 | 1.563 |
| slow | 365.1 | 2.89 | 0.907 | 0.925 to 0.907 | 0.009 | 3.7 | 1.425 |
| fast | 61.0 | 3.07 | 0.998 | 1.036 to 1.028 | 0.027 | 10.9 | 1.861 |
| hot_lowr | 35.4 | 3.68 | 1.110 | 1.148 to 1.123 | 0.010 | 9.1 | 1.701 |
| cold_highr | 359.7 | 2.50 | 0.999 | 1.053 to 1.041 | 0.009 | 8.2 | 1.494 |
| bound | ≥ 0 | ≤ 4.0 | ≥ 0.8 | | ≤ 0.5 | ≤ 5 | ≤ 1.65 |

The amplitude column of codes is the settled amplitude at each code's hold
(Vtune 1.2 V). The stress column of this run includes the transient after each
code step; the `tune` bench now takes it only in the measure windows, where the
oscillation is steady.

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

## What is open

- **LC agreement.** The LC figure misses 5 % at fast, hot_lowr and cold_highr.
  Its C comes from a small-signal AC run at each point's DC operating point,
  where the varactors and the pair sit at their bias, while the oscillation
  sees their swing-averaged C. A large-signal C from a driven transient of the
  same netlist is the next attempt.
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
