# extraction_form: what each extraction of a cell costs and changes

This study repeats the comparison of design review R17 on xpair_x, capcell
and mirror. Each cell is extracted by Magic inside signoff (C only and RC) and
by klayout-pex (2.5D RC, as extracted and after its TICER reduction), and
each extraction is reduced by `plutile.pex_reduce`. Every form then runs on
the bench of `plutile.checks.extraction_form` for its cell, on one ngspice
thread at tt, and the study records the element counts, the analysis time
and the bench's figures.

| form | netlist |
|---|---|
| schematic | xschem's LVS netlist, with each kit device written as an instance and each m repeated |
| magic_c | `signoff run ... --only lvs,pex` with `parasitics = "c"`, the netlist that signoff writes |
| magic_rc | the same with `parasitics = "rc"` |
| kpex_rc | `kpex extract --pdk ihp-sg13g2 --2.5D --mode RC --threads 1 --blackbox y` |
| kpex_ticer | the same with `--reduce ticer --reduce-tau 0.1p --check-frequency 4.75G` |
| magic_c_merged | magic_c through `pex_reduce` with no net kept: parallel devices merged |
| magic_rc_reduced | magic_rc through `pex_reduce --form`, the cell's signed-off form |
| kpex_rc_merged | kpex_rc through `pex_reduce` with no net kept |
| kpex_ticer_reduced | kpex_ticer through `pex_reduce --form` |

The benches are those of the check. xpair_x drives an ideal tank (1.8 nH
differential, C for 4.75 GHz, 1.2 kΩ) from a 2 mA tail. Seven capcells, all
on or all off, sit across the same tank with its C cut by their C_on, driven
by the core's pair written as two kit devices. The mirror, with every segment
on and IOUT at 0.3 V, steps from the loop's least to its full-scale input.
The tank benches run 30 ns at a fixed 5 ps step and measure the last 10 ns.
The mirror bench runs 400 ns at 0.1 ns.

Run it from the repository root. Each step can run alone, and `--tag` names
the folder build/TAG and the try configurations build/try/TAG_c.toml and
TAG_rc.toml:

    .venv/bin/python studies/extraction_form/run.py                   # layouts magic kpex forms benches table
    .venv/bin/python studies/extraction_form/run.py forms benches table --forms "magic_rc_reduced kpex_ticer_reduced"

## Result

Two runs, both on this machine (8 cores), ngspice on one thread, at tt.

- Run A, build/xform: the layouts of HEAD 2654ea1 (xpair_x with 10 fingers a
  side, as in the probe of R17), made 2026-12-23 12:14 to 14:28 with
  `run.py` (all steps) and then `run.py forms benches table --forms
  "magic_c_merged magic_rc_reduced kpex_rc_merged kpex_ticer_reduced"`. Its
  xpair_x and mirror rows are below. Its capcell rows are not used, because
  the bank bench's pair changed between its runs.
- Run B, build/xform_pair30: `run.py --tag xform_pair30 --cells "xpair_x
  capcell"` at 13:05 to 13:28 on the work tree of that time, whose
  plutile/cells.py draws the sized pair (30 fingers of 3 µm a side), then the
  same rerun of the two reduced forms.

The mirror's kpex_rc ran once (5793 s of analysis). Its kpex_ticer form was
not run, since a run would take about as long. The analysis time is the
least of up to two runs of under 10 s each.

xpair_x, 10 fingers (run A):

| form | MOS | R | C | analysis (s) | × schematic | f (GHz) | amplitude (V) |
|---|---|---|---|---|---|---|---|
| schematic | 3 | 0 | 0 | 0.247 | 1.0 | 4.5716 | 1.5082 |
| magic_c | 22 | 0 | 6 | 1.475 | 6.0 | 4.5490 | 1.5143 |
| magic_rc | 22 | 160 | 24 | 3.256 | 13.2 | 4.5485 | 1.5056 |
| kpex_rc | 22 | 659 | 1992 | 17.063 | 69.1 | 4.5032 | 1.4649 |
| kpex_ticer | 22 | 137 | 729 | 2.967 | 12.0 | 4.5032 | 1.4649 |
| magic_c_merged | 3 | 0 | 6 | 0.247 | 1.0 | 4.5490 | 1.5143 |
| magic_rc_reduced | 5 | 39 | 15 | 0.453 | 1.8 | 4.5485 | 1.5058 |
| kpex_ticer_reduced | 5 | 12 | 59 | 0.438 | 1.8 | 4.5032 | 1.4651 |

xpair_x, 30 fingers (run B):

| form | MOS | R | C | analysis (s) | × schematic | f (GHz) | amplitude (V) |
|---|---|---|---|---|---|---|---|
| schematic | 3 | 0 | 0 | 0.242 | 1.0 | 4.2865 | 1.4952 |
| magic_c | 62 | 0 | 6 | 3.952 | 16.3 | 4.2194 | 1.5043 |
| magic_rc | 62 | 524 | 24 | 26.347 | 108.7 | 4.2217 | 1.4659 |
| kpex_rc | 62 | 1875 | 5655 | 53.942 | 222.4 | 4.1239 | 1.3778 |
| kpex_ticer | 62 | 442 | 2694 | 12.646 | 52.2 | 4.1239 | 1.3778 |
| magic_c_merged | 3 | 0 | 6 | 0.244 | 1.0 | 4.2194 | 1.5043 |
| magic_rc_reduced | 5 | 37 | 14 | 0.570 | 2.4 | 4.2215 | 1.4690 |
| kpex_ticer_reduced | 5 | 14 | 64 | 0.509 | 2.1 | 4.1240 | 1.3787 |

capcell, seven units with the 30-finger pair (run B):

| form | MOS | R | C | analysis (s) | × schematic | f on (GHz) | amplitude on (V) | f off (GHz) | amplitude off (V) |
|---|---|---|---|---|---|---|---|---|---|
| schematic | 3 | 0 | 0 | 4.454 | 1.0 | 4.3290 | 1.1523 | 5.3736 | 1.2977 |
| magic_c | 11 | 0 | 33 | 14.094 | 3.2 | 4.2694 | 1.1437 | 5.1295 | 1.3360 |
| magic_rc | 11 | 151 | 96 | 28.753 | 6.5 | 4.2764 | 1.0942 | 5.1376 | 1.3087 |
| kpex_rc | 11 | 838 | 1930 | 290.750 | 65.3 | 4.2775 | 1.0807 | 5.1146 | 1.3331 |
| kpex_ticer | 11 | 391 | 1000 | 82.835 | 18.6 | 4.2775 | 1.0807 | 5.1146 | 1.3331 |
| magic_c_merged | 3 | 0 | 33 | 4.886 | 1.1 | 4.2694 | 1.1437 | 5.1295 | 1.3360 |
| magic_rc_reduced | 4 | 34 | 33 | 8.133 | 1.8 | 4.2762 | 1.0956 | 5.1375 | 1.3093 |
| kpex_ticer_reduced | 4 | 18 | 102 | 10.354 | 2.3 | 4.2774 | 1.0811 | 5.1144 | 1.3338 |

mirror (run A):

| form | MOS | R | C | analysis (s) | × schematic | I(IOUT) least (µA) | I(IOUT) full (µA) | t90 (ns) |
|---|---|---|---|---|---|---|---|---|
| schematic | 9 | 0 | 0 | 0.691 | 1.0 | 1327.86 | 2988.57 | 28.217 |
| magic_c | 218 | 0 | 270 | 8.359 | 12.1 | 1327.86 | 2988.57 | 30.421 |
| magic_rc | 218 | 1926 | 759 | 63.530 | 92.0 | 1321.63 | 2966.92 | 30.559 |
| kpex_rc | 218 | 23742 | 59503 | 5793.260 | 8386 | 1325.03 | 2979.01 | 31.954 |
| magic_c_merged | 9 | 0 | 270 | 1.431 | 2.1 | 1327.86 | 2988.57 | 30.421 |
| magic_rc_reduced | 17 | 123 | 527 | 2.359 | 3.4 | 1320.14 | 2962.09 | 30.424 |
| kpex_ticer_reduced | 17 | 128 | 879 | 1.523 | 2.2 | 1322.05 | 2969.04 | 31.630 |

Each reduced form against the full netlist of its extraction, worst figure:

| cell | form | against | worst deviation | within 0.5 % |
|---|---|---|---|---|
| xpair_x (10) | magic_c_merged | magic_c | 0.000 % | yes |
| xpair_x (10) | magic_rc_reduced | magic_rc | amplitude +0.013 % | yes |
| xpair_x (10) | kpex_ticer_reduced | kpex_rc | amplitude +0.013 % | yes |
| xpair_x (30) | magic_rc_reduced | magic_rc | amplitude +0.214 % | yes |
| xpair_x (30) | kpex_ticer_reduced | kpex_rc | amplitude +0.066 % | yes |
| xpair_x (30) | kpex_rc_merged (no R kept) | kpex_rc | amplitude +7.455 % | no |
| capcell | magic_rc_reduced | magic_rc | amplitude on +0.122 % | yes |
| capcell | kpex_ticer_reduced | kpex_rc | amplitude off +0.055 % | yes |
| capcell | kpex_rc_merged (no R kept) | kpex_rc | amplitude on +5.752 % | no |
| mirror | magic_rc_reduced | magic_rc | t90 −0.442 % | yes |
| mirror | kpex_ticer_reduced | kpex_rc | t90 −1.014 % | no |
| mirror | kpex_rc_merged (no R kept) | kpex_rc | t90 −1.346 % | no |

Findings that set the form:

- Ten fingers merged into one sg13_lv_nmos with w = 30 µm and ng = 10 ran
  1.0 % faster than the ten fingers (4.596 against 4.549 GHz, run A before
  the change). At 4.75 GHz and 1.2 V the instance with ng = 10 shows about
  5.6 fF less drain C than ten single fingers of the same as, ad, ps and pd
  (a scratch ngspice run at Vgs 0.7 V, not kept),
  while its DC current is the same. One instance of the mean finger with
  m = 10 gives the ten fingers' drain admittance and current to six digits,
  so `pex_reduce` writes m, not ng.
- Joining VSS raised the bank's off amplitude by 1.9 % against Magic's RC
  and the 30-finger pair's by 0.2 %. Magic puts the bulk of each finger on
  its own VSS node, so VSS keeps its R.
- With all terminals of a row joined, the 30-finger pair's amplitude was
  0.36 % high. Cutting the row in two, by wiring resistance from the ports,
  brought it to 0.21 %. Three to five parts gave 0.32 to 0.29 % with only the
  drain nets kept.
- klayout-pex runs 2.3 % lower in f and 6 % lower in amplitude than Magic on
  the 30-finger pair. Its TICER step changed no figure by more than 0.002 %.
  Its admittance check passed at 4.75 GHz on xpair_x and capcell (relative
  error 1.7e-5 on xpair_x) and could not run on the mirror ("network exceeds
  the check limit of 100000 nodes and coupling entries").
