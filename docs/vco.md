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
OTA's current over CL limits the rate at which the tail can rise.

EN low puts every node that holds a bias at a fixed level, so that each wake
starts from the same state however long the sleep. DET, VC, IREF, IREF2, NB1,
the common source CS, VB, VMID and VG go to VSS, PB and the comparator's
output to VDD, and MLS opens the comparator's loads. With VB at VSS the pair
is off and blocks the tail mirror's off current; with VB at VDD, as first
drawn, 2 to 35 µA leaked through the pair at 85 °C. At each wake the kick
capacitor lifts the mirror's gate line at once, and VB and the pair's gates
charge from the bias.

## Noise seed

Every bench that grows the oscillation from noise (`tune`, `wake`, `enable`)
drives a trrandom current source across OUTP and OUTN, the only seed of the
oscillation. It draws a Gaussian sample every 100 ps and holds it, so its
one-sided density is 2σ²·TS·sinc²(f·TS). σ is 0.4353 µA: the largest value,
rounded down, for which that density stays at or under the tank's thermal
4kT/R_p at every code, both Vtune ends and every corner (R_p being the tank's
own loss without the pair's output conductance, T the corner's temperature).
`python -m plutile.benches.seed` prints the ratio of the two densities at the
sizing's frequency of each point:

| corner | Vtune end | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|---|
| cold_highr | least C (0 V) | 1.000 | 0.973 | 0.952 | 0.936 | 0.922 | 0.909 | 0.898 | 0.887 |
| cold_highr | most C (1.2 V) | 0.970 | 0.950 | 0.933 | 0.919 | 0.906 | 0.894 | 0.883 | 0.872 |
| fast | least C (0 V) | 0.935 | 0.946 | 0.956 | 0.963 | 0.969 | 0.973 | 0.976 | 0.978 |
| fast | most C (1.2 V) | 0.923 | 0.932 | 0.940 | 0.945 | 0.949 | 0.951 | 0.953 | 0.953 |
| hot_lowr | least C (0 V) | 0.485 | 0.488 | 0.490 | 0.491 | 0.492 | 0.492 | 0.492 | 0.491 |
| hot_lowr | most C (1.2 V) | 0.483 | 0.485 | 0.486 | 0.486 | 0.486 | 0.485 | 0.484 | 0.482 |
| slow | least C (0 V) | 0.516 | 0.501 | 0.489 | 0.480 | 0.472 | 0.464 | 0.457 | 0.451 |
| slow | most C (1.2 V) | 0.505 | 0.492 | 0.482 | 0.473 | 0.465 | 0.458 | 0.451 | 0.444 |
| tt | least C (0 V) | 0.662 | 0.658 | 0.655 | 0.652 | 0.649 | 0.646 | 0.642 | 0.638 |
| tt | most C (1.2 V) | 0.650 | 0.647 | 0.644 | 0.641 | 0.637 | 0.633 | 0.629 | 0.625 |

The bound is set at cold_highr, code 0. At cold_highr, code 7, Vtune 1.2 V,
the wake that sets the start-up row, the seed is 0.87 of thermal. The hot
corners sit near half, since the source's σ does not follow the temperature.

ngspice draws a new trrandom sample only when a time point lands on a
multiple of the sample time, so a seed can be silently dead: with 50 ps
samples under the benches' 20 ps step it draws only now and then. Each bench
therefore reads the seed's current through the series source Vseed, and its
post-processor fails the run unless a new value was drawn in at least 99 % of
the 100 ps periods and the RMS over the record is within 10 % of σ. It prints
`seed_rms_ua`, `seed_rms_ratio` and `seed_drawn_pct`. (The source's own
`@inoise[c]` cannot serve: in a transient it holds the DC value.)

## Steady state

Run: `signoff run signoff/vco.toml` inside `make test` on a clean clone of
commit 43a48ed (2026-12-24, the bank as three cells), the `tune` bench at all
five corners: a cold
start, then every code at five Vtune points, 20 ps largest step, 1754 ns a
run. Frequencies are corrected for the trapezoidal rule with the steps
actually taken. Stress is taken over the measure windows, where the
oscillation is steady; on the tank's and the pair's nets each peak is refined
from the record on a parabola through its neighbouring samples.

| corner | cover margin (MHz) | supply, most (mA) | amplitude, least (V) | FFT vs zero crossings (%) | LC vs zero crossings (%) | stress, most (V) |
|---|---|---|---|---|---|---|
| tt | 245.1 | 3.13 | 0.946 | 0.108 | 3.8 | 1.528 |
| slow | 389.9 | 2.95 | 0.905 | 0.102 | 8.6 | 1.406 |
| fast | 86.0 | 3.16 | 0.988 | 0.184 | 11.1 | 1.746 |
| hot_lowr | 61.1 | 3.79 | 1.106 | 0.156 | 9.1 | 1.661 |
| cold_highr | 385.0 | 2.56 | 1.002 | 0.146 | 3.1 | 1.453 |
| bound | ≥ 0 | ≤ 4.0 | ≥ 0.8 | ≤ 0.5 | ≤ 5 | ≤ 1.65 |

The stress at fast and hot_lowr is the pair's |Vgd|. Every code's hold settled
(the project row `tune_settled`) except code 2 at fast, whose envelope moves
2.33 % over its last 100 ns (the ripple of the start-up section below).

Against the run of the seven-cell bank (a clean clone of 6aa85f6), the band's
bottom margin rose by 22 MHz at fast and hot_lowr (64.4 to 86.0 and 39.1 to
61.1 MHz) and its margin at slow and cold_highr by about 22 MHz: the sizing,
now taking each cell's plate capacitance with its MIM's perimeter, placed
7 fF more fixed C and a unit cap 0.8 % larger. Supply, amplitude and stress
moved by 0.03 mA and 0.011 V at most. Code 1 at tt, unsettled before
(1.34 %), settled, and the LC figure at tt fell from 8.6 to 3.8 %; at fast it
moved from 11.3 to 11.1 % and at hot_lowr from 10.3 to 9.1 %. Its C comes
from AC runs at a DC operating point solved after the transient, which is not
unique in a circuit with a comparator, and is the C that the large-signal
figure of the plan is to replace.

The per-code figures from here to the end of this page are those of the
seven-cell bank's runs named with them; they are not yet redone on the three
cells. The settled amplitude of each code (its hold at Vtune 1.2 V, the run of
6aa85f6) runs
from 1.000 V (code 0) to 0.986 V (code 7) at tt, 0.928 to 0.908 V at slow,
1.040 to 1.027 V at fast, 1.151 to 1.123 V at hot_lowr and 1.058 to 1.040 V
at cold_highr.

### Band (GHz, Vtune 1.2 V to 0 V, the run of 6aa85f6)

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 5.322–5.708 | 5.127–5.478 | 4.951–5.245 | 4.791–5.069 | 4.642–4.819 | 4.512–4.745 | 4.389–4.586 | 4.277–4.473 |
| slow | 5.197–5.544 | 4.999–5.308 | 4.816–5.074 | 4.654–4.902 | 4.499–4.688 | 4.369–4.571 | 4.245–4.420 | 4.132–4.303 |
| fast | 5.450–5.888 | 5.263–5.654 | 5.093–5.441 | 4.938–5.256 | 4.794–4.964 | 4.666–4.932 | 4.546–4.781 | 4.436–4.661 |
| hot_lowr | 5.500–5.896 | 5.309–5.664 | 5.132–5.434 | 4.976–5.262 | 4.825–4.989 | 4.697–4.936 | 4.574–4.777 | 4.461–4.665 |
| cold_highr | 5.182–5.539 | 4.986–5.299 | 4.802–5.079 | 4.650–4.902 | 4.486–4.700 | 4.367–4.572 | 4.245–4.430 | 4.137–4.312 |

The band sits above the sizing's figures, from 2.6 % (code 7 at hot_lowr) to
5.5 % (code 0 at cold_highr), which is why the bottom margin at fast and
hot_lowr was only 39 to 64 MHz in that run. The sizing has not been redone against these
runs. A spiral L 5 % under the closed form that the sizing uses, as the Neumann
sum over the drawn spiral reads (docs/sizing.md), would alone explain 2.6 %.

The LC figure moved from the previous design's run (3.1 % at tt, 10 ps step)
to 8.6 % at tt, while the band edges moved by less than 6 MHz. Its C comes
from small-signal AC runs at each point's DC operating point, and that
operating point is what the power-down resets changed; the cause is not
studied further.

## Start-up condition

The `smallsig` bench (`benches/smallsig.sp`) holds the whole vco at its wake
point: EN high at DC, so the bias runs and the mirror gives each code's wake
current, while the comparator holds the loop at VR (VC − VR is 3.5 µV at tt).
A unit AC current across OUTP and OUTN gives the admittance Y of the whole
vco, and the same across a second vco_tank on the vco's own VMID and VG gives
the tank's. At the frequency where Im(Y) of the whole vco crosses zero, the
start-up gain is the conductance that the pair, its gate bias and the tail
add, taken negative, over the tank's own loss conductance,
(G_tank − G_vco)/G_tank. Above 1 the oscillation grows from noise; the row
`startup_gain` asks at least 1.2 at every code and both Vtune ends.

Run: `signoff sim signoff/vco.toml smallsig --schematic -j 5` (2026-12-24;
`make test` on a clean clone of a2bd5ae gave the same figures),
post-processed by `plutile.post.smallsig`. Start-up gain, Vtune 0 V:

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.60 | 2.45 | 2.34 | 2.25 | 2.19 | 2.13 | 2.09 | 2.05 |
| slow | 2.10 | 1.92 | 1.80 | 1.71 | 1.64 | 1.59 | 1.54 | 1.51 |
| fast | 3.16 | 3.04 | 2.94 | 2.87 | 2.82 | 2.77 | 2.73 | 2.70 |
| hot_lowr | 2.98 | 2.83 | 2.71 | 2.63 | 2.55 | 2.50 | 2.45 | 2.41 |
| cold_highr | 2.06 | 1.90 | 1.79 | 1.71 | 1.64 | 1.59 | 1.56 | 1.52 |

Vtune 1.2 V:

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.35 | 2.25 | 2.17 | 2.10 | 2.05 | 2.01 | 1.97 | 1.94 |
| slow | 1.90 | 1.77 | 1.68 | 1.61 | 1.56 | 1.51 | 1.48 | 1.44 |
| fast | 2.85 | 2.77 | 2.71 | 2.67 | 2.63 | 2.60 | 2.57 | 2.55 |
| hot_lowr | 2.68 | 2.58 | 2.50 | 2.44 | 2.39 | 2.34 | 2.31 | 2.27 |
| cold_highr | 1.88 | 1.76 | 1.68 | 1.61 | 1.56 | 1.52 | 1.49 | 1.46 |

The least is 1.44, at slow, code 7, Vtune 1.2 V, the lowest frequency and so
the least R_p. Higher codes carry more wake current, but R_p falls faster.
At tt, code 0, Vtune 0 the active conductance, −2.78 mS, agrees within 7.3 %
with k·gm/2 − gds/2 − 1/(2R_G) = −2.58 mS from the device tables at the
sizing's wake current of 0.70 mA (tests/test_post_smallsig.py). Against the
sizing's own k·gm·R_p/2 the gain misses by 26 % (2.60 against 1.93), because
the sizing places that point at 5.36 GHz where the bench finds 5.72 GHz, and
keeps gds and the gate bias inside R_p. That listed miss stands in
`signoff/pending` until the sizing is redone on the new spiral model.

## Start-up

Run: the `wake` bench (`benches/wake.sp`, generated by `python -m
plutile.benches.wake wake`) at every locked corner with `signoff sim
signoff/vco.toml wake --schematic -j 5`, post-processed by `plutile.post.wake`
(2026-12-24, on the thermal, live seed above; `make test` on a clean clone of
a2bd5ae gave the same figures). One transient a corner: eight
wakes, one at each code with Vtune 1.2 V (each code's slow end), each after a
50 ns sleep except the first, which is from cold; then code 0 with Vtune 0 V
after a 50 ns sleep, and three more there after sleeps of 5, 20 and 40 ns. EN
is high 400 ns a wake: the 300 ns bound and 100 ns whose envelope is the
wake's own reference. The start-up time runs from EN at VDD/2 to the last rise
of the envelope through 90 % of that reference. A reference that moves 1 % or
more over its 100 ns, or a dead wake, prints the record length (399.95 ns).
The largest step is 20 ps (one run of an earlier design at 10 ps agreed within
0.6 ns in start-up and 1 % in stress).

Start-up time (ns), bound 300:

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | fast end | 5 ns sleep | 20 ns sleep | 40 ns sleep |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60.5 | 59.4 | 61.2 | 62.1 | 64.2 | 63.8 | 63.9 | 64.9 | 66.4 | 27.2 | 32.9 | 49.5 |
| slow | 98.2 | 89.9 | 93.5 | 95.2 | 98.9 | 98.2 | 100.7 | 102.3 | 91.9 | 53.0 | 59.0 | 74.4 |
| fast | 33.1 | 42.3 | 399.9 | 46.3 | 45.9 | 51.8 | 52.4 | 53.8 | 51.1 | 12.5 | 16.3 | 25.1 |
| hot_lowr | 45.4 | 44.5 | 46.8 | 45.4 | 49.4 | 46.0 | 46.5 | 46.0 | 55.1 | 23.3 | 27.8 | 37.6 |
| cold_highr | 151.1 | 145.7 | 149.9 | 150.4 | 155.9 | 155.0 | 157.5 | 157.9 | 148.4 | 67.2 | 100.9 | 128.3 |

The seed used before this one had 5.35 times the density of the present one
(2.4 to 5.4 times the tank's thermal density over the points of the table
above). On it every wake started 0.0 to 1.6 ns earlier: the longest regular
wake was 64.1 ns at tt, 100.9 at slow, 49.0 at hot_lowr and 156.3 at
cold_highr, against 64.9, 102.3, 49.4 and 157.9 now. Code 2 at fast has no
settled reference on either seed.

Peak stress from each EN rise to the next (V, the largest |Vgs|, |Vgd| or
|Vds| of any MOS), bound 1.65:

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | fast end | 5 ns sleep | 20 ns sleep | 40 ns sleep |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.60 | 1.64 | 1.61 | 1.63 | 1.56 | 1.61 | 1.59 | 1.59 | 1.55 | 1.56 | 1.63 | 1.63 |
| slow | 1.55 | 1.51 | 1.48 | 1.48 | 1.47 | 1.47 | 1.46 | 1.46 | 1.41 | 1.41 | 1.42 | 1.42 |
| fast | 1.86 | 1.90 | 1.81 | 2.05 | 1.77 | 2.20 | 2.11 | 2.40 | 1.73 | 1.88 | 2.27 | 2.29 |
| hot_lowr | 1.86 | 1.86 | 1.79 | 1.84 | 1.75 | 1.80 | 1.77 | 1.76 | 1.69 | 1.77 | 1.91 | 1.88 |
| cold_highr | 1.56 | 1.54 | 1.52 | 1.53 | 1.49 | 1.50 | 1.50 | 1.52 | 1.47 | 1.48 | 1.48 | 1.47 |

The stress at fast and hot_lowr is the pair's |Vgd| in the first cycles after
EN rises, when the mirror's wake current has grown the oscillation past its
regulated amplitude and the loop has not yet cut the tail; elsewhere it is the
varactors' |Vgs| or the start-up injector's |Vgd|. The stress of the tank's
and the pair's devices is taken from the record with each peak refined on a
parabola through its neighbouring samples; that of every other device is the
largest sample.

Before each regular wake after a sleep, every bias net had gone at least
93.5 % (slow; 94.7 % at cold_highr, 96.9 % at tt, 97.6 % at hot_lowr, 98.4 %
at fast) of the way from its value when EN fell to its power-down value; VB
is the last to arrive. The project row `wake_discharge` holds this to 90 %.

At fast, code 2's record has no settled reference: its envelope carries a
ripple of about 3 % at 40 to 90 MHz, and its 10 ns averages move 2.17 % over
the last 100 ns, so the bench prints the record length. The ripple is present
at fast in the other codes too, under the 1 % test there. The other wakes at
fast start in 33.1 to 53.8 ns. A single wake at fast, code 2, shows the same
ripple, and neither a 1.35 pF capacitor on VB nor a loop capacitor CL of two
or four times its area changed it (peak-to-peak envelope 0.069 to 0.077 V in
each case, `signoff sim` of one-wake decks on copies of the netlist,
2026-12-23), so it is not the OTA's loop; its cause is open.

The slowest regular wake at tt is code 7, so `enable` runs at code 7.

### Over mismatch

Run: the `enable` bench (`benches/enable.sp`) with `signoff sim
signoff/vco.toml enable --corner tt --schematic --samples 40 -j 3`
(2026-12-24, on the thermal, live seed; `make test` on a clean clone of
6aa85f6 gave the same figures): one wake from cold at code 7, Vtune 1.2 V, 40
fixed-seed mismatch samples, each its own reference.

| figure | least | mean | σ | most | bound |
|---|---|---|---|---|---|
| start-up (ns) | 52.0 | 67.6 | 5.3 | 77.1 | ≤ 300 |
| stress (V) | 1.550 | | | 2.469 | ≤ 1.65 |
| seed RMS over σ | 0.972 | | | 1.030 | 0.9 to 1.1 |

On the previous seed the start-up ran from 51.0 to 76.2 ns (mean 66.7 ns), so
the samples moved by about 1 ns. Six of the 40 samples pass 1.65 V (one at
1.656 V, five at 2.35 to 2.47 V), each the pair's |Vgd| near 55 ns after EN
rises, when the differential amplitude overshoots to about 1.55 V before the
loop cuts the tail.

## Power-down

Run: the `pd` bench (`benches/pd.sp`) with `signoff sim ... pd --schematic`
at every locked corner, at −40 and 85 °C (2026-12-23; `make test` on a clean
clone of bd55f5e gave 0.691 µA at most too). EN is low, and the
current is the largest of codes 0 and 7 at Vtune 0 and 1.2 V.

| corner | −40 °C (µA) | 85 °C (µA) |
|---|---|---|
| tt | 0.0007 | 0.153 |
| slow | 0.0001 | 0.022 |
| fast | 0.0050 | 0.691 |
| hot_lowr | 0.0003 | 0.024 |
| cold_highr | 0.0001 | 0.022 |
| bound | ≤ 1.0 | ≤ 1.0 |

Most of the 0.69 µA at fast and 85 °C is the pair's off current with its
gates at VSS. Two paths drew far more in the first draw of the power-down: the
comparator's pull-up on CO fed its own input pair into the nmos loads (23 to
65 µA, removed by the foot switch MLS), and the pair with VB at VDD carried
the tail mirror's off current (2 to 35 µA at 85 °C, removed by grounding VB).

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

- **LC agreement.** The LC figure misses 5 % at tt, slow, fast and hot_lowr.
  Its C comes from a small-signal AC run at each point's DC operating point,
  where the varactors and the pair sit at their bias, while the oscillation
  sees their swing-averaged C. A large-signal C from a driven transient of the
  same netlist is the next attempt.
- **Stress in steady oscillation.** The pair's |Vgd| reaches 1.763 V at fast
  and 1.660 V at hot_lowr. Its gate follows the opposite drain through Cdec on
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

- **Start-up at fast.** Code 2's wake prints the record length because the
  amplitude ripple of the loop at fast (about 3 % at 40 to 90 MHz) keeps its
  reference from passing the 1 % settling test.
- **Stress at wake.** The pair's |Vgd| reaches 2.41 V at fast and 1.91 V at
  hot_lowr in the first cycles after EN rises. The loop releases late (see
  the loop release item) and the mirror's wake current overshoots the
  regulated amplitude before the loop cuts it.

Every one of these is a row in `signoff/pending`.
