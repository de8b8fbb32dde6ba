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

EN low pulls every node that holds a bias to a fixed level. DET, VC, IREF,
IREF2, NB1, the common source CS, VB, VMID and VG go to VSS, PB and the
comparator's output to VDD, and MLS opens the comparator's loads. A 50 ns
sleep brings every bias net nearly there (the project row `wake_discharge`),
so each such wake starts from nearly the same state; after a shorter sleep
CS, VB and VC are still falling, and the wake starts sooner (see Start-up).
With VB at VSS the pair is off and blocks the tail mirror's off current; with
VB at VDD, as first drawn, 2 to 35 µA leaked through the pair at 85 °C. At
each wake the kick capacitor lifts the mirror's gate line at once, and VB and
the pair's gates charge from the bias.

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
commit d81e118 (2026-12-24), the `tune` bench at all five corners: a cold
start, then every code at five Vtune points, 20 ps largest step, 1674 ns a
run. Frequencies are corrected for the trapezoidal rule with the steps
actually taken. Stress is taken over the measure windows for every MOS from
the saved record; on the tank's and the pair's nets each peak is refined on a
parabola through its neighbouring samples.

| corner | cover margin (MHz) | supply, most (mA) | amplitude, least (V) | FFT vs zero crossings (%) | LC vs zero crossings (%) | stress, most (V) |
|---|---|---|---|---|---|---|
| tt | 245.1 | 3.13 | 0.954 | 0.188 | 6.2 | 1.515 |
| slow | 389.9 | 2.95 | 0.905 | 0.070 | 8.6 | 1.406 |
| fast | 85.9 | 3.16 | 0.989 | 0.193 | 11.0 | 1.750 |
| hot_lowr | 61.0 | 3.79 | 1.106 | 0.245 | 10.2 | 1.658 |
| cold_highr | 385.0 | 2.56 | 0.999 | 0.082 | 3.0 | 1.453 |
| bound | ≥ 0 | ≤ 4.0 | ≥ 0.8 | ≤ 0.5 | ≤ 5 | ≤ 1.65 |

The supply and amplitude columns include the Vtune 0 window of codes 1 to 7,
which opens 10 ns after the code has stepped while running, when the
amplitude loop is still recovering from the step. At every corner the largest
supply is code 4's Vtune 0 window, just after the step from code 3, and the
least amplitude the Vtune 0 window of code 3, 4 or 7 (the post-processor's
notes in the clean-clone run of 91a289b, whose every figure in this table is
the same), so every settled hold drew less than the column shows.

The stress at tt, fast and hot_lowr is the pair's |Vgd|, at slow and
cold_highr a varactor's |Vgs|. Every code's hold settled (the project row
`tune_settled`) except code 2 at fast, whose envelope moves 2.32 % over its
last 100 ns; at a 10 ps step the same hold moves 0.48 % (studies/largest_step).

Against the clean-clone run of 774613b, whose holds settled 25 ns before
their window instead of 15, the band's margins moved by 0.1 MHz at most and
the supply by 0.002 mA, but the LC figure at tt rose from 3.8 to 6.2 % and at
hot_lowr from 9.1 to 10.2 %. Its C comes from AC runs at a DC operating point
solved after the transient, which is not unique in a circuit with a
comparator; the large-signal C of work item 6c is to replace it.

The settled amplitude of each code (its hold at Vtune 1.2 V) runs from
0.999 V (code 0) to 0.985 V (code 7) at tt, 0.926 to 0.907 V at slow, 1.039
to 1.027 V at fast, 1.148 to 1.122 V at hot_lowr and 1.056 to 1.040 V at
cold_highr.

### Band (GHz, Vtune 1.2 V to 0 V)

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 5.300–5.680 | 5.111–5.452 | 4.928–5.219 | 4.769–5.048 | 4.619–4.792 | 4.490–4.718 | 4.367–4.560 | 4.255–4.448 |
| slow | 5.173–5.515 | 4.977–5.279 | 4.793–5.048 | 4.632–4.876 | 4.475–4.661 | 4.346–4.545 | 4.222–4.394 | 4.110–4.277 |
| fast | 5.430–5.862 | 5.243–5.629 | 5.071–5.416 | 4.917–5.230 | 4.772–4.941 | 4.645–4.906 | 4.524–4.755 | 4.414–4.636 |
| hot_lowr | 5.480–5.869 | 5.289–5.639 | 5.112–5.409 | 4.955–5.238 | 4.803–4.965 | 4.675–4.911 | 4.551–4.751 | 4.439–4.639 |
| cold_highr | 5.158–5.510 | 4.964–5.274 | 4.778–5.050 | 4.627–4.876 | 4.462–4.674 | 4.345–4.546 | 4.222–4.404 | 4.115–4.287 |

Every end of every code sits above the sizing's figure for it
(design/vco.sizes.json), from 1.2 % (code 4's top at hot_lowr) to 6.9 %
(code 0's top at fast). A spiral L 5 % under the closed form that the sizing
uses, as the Neumann sum over the drawn spiral reads (docs/sizing.md), would
alone explain about 2.5 %; the spiral model of work item 6b' and the
large-signal C of 6c are to close the rest.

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

Run: `signoff run signoff/vco.toml` inside `make test` on a clean clone of
commit d81e118 (2026-12-24), the `wake` bench (`benches/wake.sp`, generated
by `python -m plutile.benches.wake wake`) at every locked corner,
post-processed by `plutile.post.wake`. One transient a corner: eight wakes,
one at each code with Vtune 1.2 V (each code's slow end), each after a 50 ns
sleep except the first, which is from cold; then code 0 with Vtune 0 V after
a 50 ns sleep, and three more there after sleeps of 5, 20 and 40 ns. EN is
high 400 ns a wake: the 300 ns bound and 100 ns whose envelope is the wake's
own reference. The start-up time runs from EN at VDD/2 to the last rise of
the envelope through 90 % of that reference. A reference that moves 1 % or
more over its 100 ns, or a dead wake, prints the record length (399.95 ns).
The largest step is 20 ps; studies/largest_step compares it with 10 and
25 ps at fast.

Start-up time (ns), bound 300:

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | fast end | 5 ns sleep | 20 ns sleep | 40 ns sleep |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 61.0 | 60.2 | 62.6 | 62.8 | 64.2 | 64.0 | 64.2 | 65.6 | 67.1 | 27.4 | 33.4 | 50.2 |
| slow | 98.2 | 90.1 | 93.7 | 94.6 | 98.7 | 99.1 | 101.0 | 103.4 | 91.9 | 53.1 | 59.0 | 74.6 |
| fast | 33.4 | 42.4 | 399.9 | 46.2 | 46.0 | 51.7 | 52.2 | 53.9 | 51.2 | 12.6 | 16.5 | 25.2 |
| hot_lowr | 45.5 | 44.6 | 47.1 | 45.4 | 49.4 | 46.5 | 46.9 | 46.2 | 55.4 | 23.4 | 27.9 | 37.8 |
| cold_highr | 151.6 | 147.2 | 150.3 | 150.7 | 156.9 | 156.1 | 159.1 | 158.1 | 148.7 | 67.0 | 101.0 | 128.9 |

Peak stress from each EN rise to the next (V, the largest |Vgs|, |Vgd| or
|Vds| of any MOS), bound 1.65:

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | fast end | 5 ns sleep | 20 ns sleep | 40 ns sleep |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.60 | 1.64 | 1.61 | 1.63 | 1.56 | 1.61 | 1.59 | 1.59 | 1.55 | 1.56 | 1.63 | 1.63 |
| slow | 1.54 | 1.50 | 1.48 | 1.48 | 1.46 | 1.47 | 1.46 | 1.46 | 1.41 | 1.41 | 1.42 | 1.42 |
| fast | 1.85 | 1.89 | 1.80 | 2.02 | 1.77 | 2.19 | 2.09 | 2.38 | 1.74 | 1.88 | 2.26 | 2.29 |
| hot_lowr | 1.85 | 1.86 | 1.79 | 1.84 | 1.75 | 1.79 | 1.77 | 1.76 | 1.69 | 1.77 | 1.91 | 1.88 |
| cold_highr | 1.55 | 1.53 | 1.51 | 1.53 | 1.49 | 1.50 | 1.50 | 1.52 | 1.47 | 1.48 | 1.48 | 1.48 |

The stress at fast and hot_lowr is the pair's |Vgd| in the first cycles after
EN rises, when the mirror's wake current has grown the oscillation past its
regulated amplitude and the loop has not yet cut the tail. Every MOS's stress
is taken from the saved record; on the tank's and the pair's nets each peak is
refined on a parabola through its neighbouring samples, elsewhere it is the
largest sample. These figures equal those of the clean-clone run of 774613b,
whose decks also sampled every device in ngspice's control language. At fast
a 10 ps step reads the wake stress up to 4.6 % higher (studies/largest_step),
so tt's 1.64 V is not shown to pass.

Before each regular wake after a sleep, every bias net had gone at least
93.5 % (slow; 94.7 % at cold_highr, 96.9 % at tt, 97.6 % at hot_lowr, 98.4 %
at fast) of the way from its value when EN fell to its power-down value; VB
is the last to arrive. The project row `wake_discharge` holds this to 90 %.

At fast, code 2's record has no settled reference: its envelope carries a
ripple of about 3 % at 40 to 90 MHz, and its 10 ns averages move 2.42 % over
the last 100 ns, so the bench prints the record length. The other wakes at
fast start in 33.4 to 53.9 ns. Neither a 1.35 pF capacitor on VB nor a loop
capacitor CL of two or four times its area changed the ripple (`signoff sim`
of one-wake decks on copies of the netlist, 2026-12-23). At a 10 ps step the
same wake settles and starts in 42.6 ns (studies/largest_step), so the
ripple is mostly the 20 ps step's.

The slowest regular wake at tt is code 7, so `enable` runs at code 7.

### Over mismatch

Run: the `enable` bench (`benches/enable.sp`) in the same `make test` of
d81e118: one wake from cold at code 7, Vtune 1.2 V, at tt, 40 fixed-seed
mismatch samples, each its own reference.

| figure | least | mean | σ | most | bound |
|---|---|---|---|---|---|
| start-up (ns) | 52.7 | 67.5 | 5.1 | 74.6 | ≤ 300 |
| stress (V) | 1.550 | | | 2.510 | ≤ 1.65 |
| seed RMS over σ | 0.964 | | | 1.020 | 0.9 to 1.1 |

Nine of the 40 samples pass 1.65 V (2.06 to 2.51 V), each the pair's |Vgd| in
the first cycles after EN rises, when the differential amplitude overshoots
before the loop cuts the tail.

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
