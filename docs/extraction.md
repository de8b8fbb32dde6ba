# Extraction form

The benches of the VCO simulate the netlist that signoff's pex check accepts
for each cell. Every extractor writes one MOS instance per finger and, with
wire resistance, hundreds to tens of thousands of R and C. As extracted, the
sized pair costs 16 to 220 times its schematic on the same bench, and the
tail mirror 12 to 8400 times (see "Results"). The extraction form sets what
the signed-off netlist holds instead. Every capacitor is kept. The wiring R
of every net that carries tank current is kept, reduced onto the devices'
terminals. Parallel devices become one instance each. The wiring of static
control and supply nets is joined into one node. You hold the form against
the full RC netlist of the same layout with `plutile.checks.extraction_form`.

## The form

The form is made in two steps. The extractor writes the full netlist, and
`plutile.pex_reduce` reduces it.

| cell | extractor | reduction |
|---|---|---|
| vco, vco_tank (hold the spiral) | `kpex extract --pdk ihp-sg13g2 --2.5D --mode RC --threads 1 --blackbox y --reduce ticer --reduce-tau 0.1p --check-frequency 4.75G` | `python -m plutile.pex_reduce CELL KPEX_NETLIST SCHEMATIC OUT --form` |
| xpair_x, capcell, mirror | Magic inside signoff (`parasitics = "rc"`, or `signoff extract`) | the same |

`--blackbox y` keeps each MIM as the kit's cap_cmim. Without it, klayout-pex
writes the MIM as plain capacitors, which have no corner. Signoff offers no
choice of Magic's thresholds or merging, so the reduction is the project's
own code. It works as follows.

- Nodes joined by wire resistors form a net, named by its port. A resistor of
  1 GΩ or more, such as signoff's tie of a floating island, is no wire.
- Parallel devices with the same model, nets and sizes become one instance
  with m = N. A MOS finger may have source and drain swapped, and its
  diffusion areas and perimeters are averaged. The kit's sg13_lv_nmos with
  ng = N shows less drain C than N single fingers, so the reduction writes m
  on the mean finger, which is exact.
- Each row of fingers is cut into parts by its wiring resistance from the
  ports, so that the near and the far fingers stay apart.
- The wiring of a kept net is reduced onto its anchors, the ports and the
  merged devices' terminals (Kron reduction, exact at DC). Up to 12 anchors
  keep the whole reduced network, and more become a star from the port.
- Each capacitor moves with its nodes. A capacitor on an inner node moves to
  the anchor that node leans on most. Parallel capacitors are summed.
- The reduction refuses a line it cannot judge. That is an unknown element
  or model, a wrong node count, a value that is no number, m already on a
  device to be merged, two ports joined by wiring, a port on no element and
  the extractor's sub! without a VSS port.

Each cell's form is in `pex_reduce.FORMS`:

| cell | R kept on | joined | parts a row |
|---|---|---|---|
| xpair_x | every net | none | 2 |
| capcell | every net | VDD, B, VMID | 2 |
| mirror | every net | EN1, EN2, EN3 | 2 |

VSS keeps its R. The bulk of the pair and of the off bank switch returns tank
current through it, and joining it raised the off bank's amplitude by 1.9 %.
The vco's row belongs in FORMS once the vco is laid out. It joins only its
static nets (supplies other than VSS, the bank bits, EN and the bias
references).

## The check

    python -m plutile.checks.extraction_form CELL FULL_RC_NETLIST REDUCED_NETLIST [--workdir DIR]

The check runs both netlists on the cell's bench at tt, on one ngspice thread
and in a run folder each. It fails when any figure of the reduced netlist
differs from the full one's by more than 0.5 %, and when it cannot run. That
covers a missing netlist, an ngspice error, a waveform that is missing or
garbled, and a tank that does not oscillate.

| cell | bench | figures |
|---|---|---|
| xpair_x | ideal tank, 1.8 nH differential, C for 4.75 GHz, 1.2 kΩ, 2 mA tail; 30 ns at 5 ps, last 10 ns measured | frequency, differential amplitude |
| capcell | seven units across the same tank with its C cut by their C_on, driven by the core's pair; B high and B low | frequency and amplitude in each state |
| mirror | all segments on, IOUT at 0.3 V, input steps from the loop's least to its full scale; 400 ns at 0.1 ns | I(IOUT) before and after the step, time to 90 % of the step |

`make extraction-form` extracts the three cells with `signoff extract
signoff/primitives.toml`, reduces each with `--form` and runs the check on
each. To run it in `make test`, put it in the test target's list:

    for t in gds netlists pex spiral-model check-tank rings one-net extraction-form pytest signoff; do

The check's tests are in tests/test_extraction_form.py.

## Results

The figures come from the study extraction_form (its page holds every form
and run). They were run on 2026-12-23 on this machine (8 cores), one ngspice
thread, with `.venv/bin/python studies/extraction_form/run.py --tag
xform_pair30 --cells "xpair_x capcell"` (13:05 to 13:28, the work tree with
the 30-finger pair) and `.venv/bin/python studies/extraction_form/run.py`
(HEAD 2654ea1, mirror, 12:14 to 14:28), each followed by `run.py forms
benches table --forms "magic_c_merged magic_rc_reduced kpex_rc_merged
kpex_ticer_reduced"`.

| cell | form | MOS | R | C | cost × schematic | worst deviation from its full RC |
|---|---|---|---|---|---|---|
| xpair_x (30 fingers) | Magic RC | 62 | 524 | 24 | 108.7 | |
| xpair_x (30 fingers) | Magic RC, reduced | 5 | 37 | 14 | 2.4 | amplitude +0.214 % |
| xpair_x (30 fingers) | klayout-pex RC | 62 | 1875 | 5655 | 222.4 | |
| xpair_x (30 fingers) | klayout-pex TICER, reduced | 5 | 14 | 64 | 2.1 | amplitude +0.066 % |
| capcell (bank of 7) | Magic RC | 11 | 151 | 96 | 6.5 | |
| capcell (bank of 7) | Magic RC, reduced | 4 | 34 | 33 | 1.8 | amplitude on +0.122 % |
| capcell (bank of 7) | klayout-pex RC | 11 | 838 | 1930 | 65.3 | |
| capcell (bank of 7) | klayout-pex TICER, reduced | 4 | 18 | 102 | 2.3 | amplitude off +0.055 % |
| mirror | Magic RC | 218 | 1926 | 759 | 92.0 | |
| mirror | Magic RC, reduced | 17 | 123 | 527 | 3.4 | t90 −0.442 % |
| mirror | klayout-pex RC | 218 | 23742 | 59503 | 8386 | |
| mirror | klayout-pex TICER, reduced | 17 | 128 | 879 | 2.2 | t90 −1.014 % (fails) |

The capcell's cost counts the whole bank bench, whose pair is the same in
every form. Merging fingers without keeping any R moved the amplitude by
5.8 to 7.5 %, so the kept R matters. The two extractors disagree by more
than the form does. On the 30-finger pair, klayout-pex runs 2.3 % lower in
frequency and 6 % lower in amplitude than Magic.

## Choice

The vco is signed off in the klayout-pex form above, because Magic cannot
extract the spiral's inductor3. klayout-pex's TICER step goes first. It
changed no figure by more than 0.002 % and cut the pair's cost by a factor
of four. `pex_reduce` then does what the extractor does not, which is to
merge the fingers and to lump the R. On the pair and the bank this form stays
within 0.07 % of the full klayout-pex netlist. On the mirror it misses by
1.0 % in settling time. The kpex TICER mirror was not simulated, so it is
open whether TICER or the reduction loses it. The mirror's Magic form passes
at −0.44 %.

## Cost of the extracted vco

At the cell level the reduced forms cost 1.6 to 3.4 times the schematic per
simulated ns. The forms as extracted cost 6 to 220 times the schematic on the
pair and the bank, and up to 8400 times on the mirror. An extracted vco in
this form should therefore cost about two to three times its schematic per
simulated ns. This is an estimate from the cells. The vco itself is not laid
out, and nothing of it was run.
