===================
Design review table
===================

Plutile builds an NMOS-only class-C LC VCO at 1.2 V for IHP SG13G2 from its
own layout primitives: a spiral, a switched capacitor bank, inversion-mode
varactors, a cross-coupled pair, a tail mirror under amplitude control and a
beta-multiplier bias. This table lists every fault and bench rule found by
"Design review of the Plutile plan" and says, for each, what in this project
covers it today.

The figures in the failing-case column are those of "Design review of the
Plutile plan", which names the run or hand calculation behind each. Section
numbers refer to "Plutile architecture and plan" unless another document is
named.

Severity and state
==================

Severity is given by one rule. A row is **serious** when, as the plan stood, a
locked row of the specification would fail on the design, could pass on a
design that fails it in silicon, or could not be judged at all (a run past its
time limit, a check that cannot fail). A row is **minor** when a figure, a
budget or a work estimate is off without any of these. The V rows carry the
severity that the review gave them. By the rule above V7 would be serious,
because a sample that regulates high reaches 90 % of the nominal amplitude
before 90 % of its own, so its start-up time reads short.

The state column takes one of four values.

- **covered**: a test or run of this project covers the whole row and
  passes. The test is named as ``file::function`` and the run by its command
  and date.
- **covered on paper**: the sizing code (``make sizes``) holds the row, but
  the circuit that the row concerns is not built.
- **covered on the schematic**: a bench of the block's schematic meets the
  row at every locked corner; the layout, and so the row on the extracted
  netlist, is still open under the key named.
- **open**: nothing covers the whole row yet. The key that holds it in the
  project's pending list (``signoff/pending``) is named. "open (in work: ...)"
  marks a row that the work now in progress is building.

The tests named below passed in ``make test`` on a clean clone of commit
a2bd5ae on 2026-12-24 (pytest: 1039 passed, two listed misses), and the runs
named are that command's
``signoff run signoff/primitives.toml`` and ``signoff run signoff/vco.toml``.
vco_tank, vco_core, vco_bias and vco have schematics and no layout, so a row
that needs the running oscillator is covered on the schematic at most.

Faults R1 to R17
================

R1 to R13 come from the first round of "Design review of the Plutile plan".
R14 to R17 come from its section "Revision 2 (after the first cells, the
spiral and the tank sizing)" and the probe that closes it.

.. list-table:: Faults R1 to R17
   :header-rows: 1
   :widths: 5 25 8 22 25 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - Every bench was priced at 60 ns, but a cold start from noise needs
       about 350–450 ns before a settled window. At the stand-in's 0.64 s per
       simulated ns the benches came to about 44,000 CPU-s before extraction,
       and one run of eight wakes outlasted signoff's 30-minute run limit.
     - serious
     - Bench shapes of section 5: one cold start per corner with codes and
       Vtune stepped by PWL, eight wakes in one run, one wake per mismatch
       sample. The budget is counted in simulated time (see R16).
     - The ``tune`` bench is one transient per corner: a cold start, then every
       code and five Vtune points stepped by PWL. The ``wake`` bench holds the
       eight wakes and four more in one run per corner, and ``enable`` is one
       wake per mismatch sample (``plutile/benches/wake.py``,
       ``tests/test_wake_bench.py``). All three are counted in docs/budget.md
       and held by ``tests/test_budget.py``. A wake run took 754–800 s on one
       thread (``signoff sim`` of ``benches/wake.sp`` at the five corners, 2026-12-23); in ``make test`` the transient benches took 185 CPU-minutes, about
       92 minutes on two cores, some 40 minutes past CI's hour.
     - open, ``plutile:budget:two_cores``, ``unbuilt:budget:cost_gate``
   * - R2
     - klayout-pex keeps the spiral as a device and writes only the pins' C,
       while signoff wants an own netlist to hold at least half of Magic's C.
       For the kit's inductor3 at w 5, s 2.1, d 60 µm it held 1.442 fF
       against 11.11 fF, so pex failed, and lc_err would miss that C too.
     - serious
     - The extracted netlist keeps the inductor3 at ``shunt=0`` and gets the
       spiral's shunt C and substrate R as elements from the model code. The
       model draws its shunt branch only at ``shunt=1``.
     - ``make pex`` (``plutile.pex_netlist``).
       ``tests/test_spiral_model.py::test_shunt_c_is_counted_once_with_shunt0_plus_elements``,
       ``tests/test_pex_netlist.py::test_shunt_elements_go_inside_the_subckt_once``.
       In a run of ``make gds netlists pex CELLS=spiral`` and then
       ``signoff run`` with ``--only lvs,pex`` on a scratch configuration
       holding the spiral's blocks of the primitives' configuration
       (2026-12-23), lvs and pex passed with 221.7 fF of wiring.
     - covered
   * - R3
     - The amplitude was budgeted at band centre (R_p ≈ 350 Ω). At slow,
       code 7, Vtune at most C (about 4.05 GHz, TopMetal2 at 1.22 times its
       27 °C resistance) R_p is about 200–230 Ω, so 0.8 V needs 3.8–4.5 mA of
       tail alone, past the 4 mA row.
     - serious
     - Size at the worst point with the metal's temperature coefficient, take
       a larger L (about 1.5–1.8 nH) with wide turns, and test the sizing just
       past each bound.
     - ``make sizes`` sets the floor at slow, code 7, most C at 85 °C with the
       metal's TC (``tests/test_sizing.py::test_floor_current_is_the_bound`` and
       the bounds after it). On the schematic the ``tune`` bench met the
       amplitude (least 0.907 V at slow) and supply (most 3.68 mA at hot_lowr)
       rows at all five corners in ``signoff run signoff/vco.toml -j 8`` (2026-12-23).
     - covered on the schematic; layout open, ``vco:spec:amplitude``, ``vco:spec:supply_current``
   * - R4
     - An off bank switch with its source and drain at VDD sees VDD plus the
       coupled swing across its gate: 1.67 V at fast with only 0.8 V of swing
       (ff, −40 °C, 120 fF MIM, 25 µm switch), and about 1.8 V at the larger
       swings of fast.
     - serious
     - The off switch's source and drain are biased from VMID ≈ VDD/2 through
       rppd, gated by EN, and the sizing computes an amplitude ceiling at
       fast, code 0.
     - The capcell primitive biases the off switch's source and drain from
       VMID through rppd (``plutile/primitives/capcell.py``, docs/capcell.md):
       with B low they sit within 1 µV of VMID at every corner in the benches
       of all three bank cells, capcell, capcell_x2 and capcell_x4
       (``signoff run signoff/primitives.toml`` in ``make test`` on a clean
       clone of 43a48ed, 2026-12-24). ``make sizes``
       holds VMID = VDD/2 and includes the off switch's voltages in the
       ceiling (``tests/test_sizing.py::test_committed_file_meets_the_targets``).
       The stress row on the running VCO is not judged yet.
     - open, ``vco:spec:device_stress``
   * - R5
     - A ground-referenced VB must be at most 0.72 V for saturation at slow
       and at least 0.685 V for \|Vgd\| at fast. A replica bias missed that
       35 mV window at both ends (0.727 V at ss 85 °C, 0.662 V at ff −40 °C).
     - serious
     - VB is referenced to VDD (about VDD − 0.45 V, made from IREF), and both
       inequalities are in the sizing code.
     - ``plutile/sizing/core.py`` computes both inequalities at every corner
       and crossing (``core.vb_window_v``, ``tests/test_core_sizing.py::test_vb_window_by_hand``,
       ``::test_vb_window_closes_as_the_amplitude_grows``): VDD − VB must lie
       in 0.612–0.704 V, and 0.66 V is stated (docs/sizing.md, ``make sizes``
       2026-12-23). The bias makes VDD − VB as IREF·R_VB, which spreads
       0.455–0.909 V, outside the window.
     - open, ``plutile:sizing:vb_window``
   * - R6
     - Work items 2, 3 and 5 of the first plan were each many times three
       hours. The schematic corner pass of item 3 alone was about 12
       CPU-hours at the stand-in's cost.
     - minor
     - The work order of section 10 is split into items of about three hours.
     - No test or run applies to a work order. Each issue's closing note
       records its wall time.
     - open, no pending key
   * - R7
     - Three faults could not be caught. A layout-only change made signoff
       report an error (no catch) or simulate a stale netlist, and a dead
       oscillator's start-up either passed against its own noise floor or
       printed nothing.
     - serious
     - Fault table of section 7: layout-only faults fail lvs, design twins
       fail spec rows by value, and layout faults rebuild with
       ``make gds netlists pex``. Post-processors print failing figures for
       dead runs.
     - ``tests/test_faults.py`` checks that each fault patch applies and is
       listed. varactor_halved, startup_removed, pair_gm_short and
       msb_switch_removed are caught by value on the schematic items
       (``signoff run signoff/vco.toml`` in ``make test``). The wake post-processor
       prints the record length for a dead wake
       (``tests/test_post_wake.py::test_dead_oscillator_prints_the_record_length``).
       The layout-only faults wait for the layout.
     - open, ``unbuilt:fault:startup_open``, ``unbuilt:fault:msb_switch_open``
   * - R8
     - A varactor with source, drain and n-well tied has a U-shaped C–V (121,
       29, 65 and 117 fF at V_GW −1.2, 0, +0.8 and +1.2 V for 10/1 µm at tt).
       The gate's swing enters accumulation near Vtune 0, so K_VCO changes
       sign inside a code.
     - serious
     - Inversion-mode primitive (n-well on VDD, S = D on VTUNE, gate
       AC-coupled and biased through rppd), a monotonic C–V check at every
       corner, and at least five Vtune points on the tank bench.
     - The varactor primitive is inversion-mode (``plutile/primitives/varactor.py``,
       docs/varactor.md). Its C–V check (``plutile/checks/varactor_cv.py``,
       ``tests/test_varactor_cv.py``) runs as the rows
       ``varactor_cv_monotonic`` and ``varactor_pair_cv_monotonic`` of
       ``signoff/primitives.toml`` at all five corners, and the tank bench
       sweeps 13 Vtune points (``benches/tank.sp``). ``make sizes`` chooses
       the gate bias where the tables' C–V is monotonic
       (``tests/test_sizing.py::test_choose_vg_follows_the_curve``).
     - covered
   * - R9
     - A beta multiplier without its start-up device restarted by itself from
       power-down (half current in 45–61 ns) and after both ramps at all
       three original corners, so a missing start-up would pass every bench.
     - serious
     - A copy without the start-up device is probed at every corner for
       10 µs before the topology is fixed. If it starts, the bias benches
       carry a stated leak that keeps the copy off.
     - ``studies/bias_selfstart`` ran a copy of vco_bias without its start-up
       from power-down and both ramps at every corner for 10 µs: it started by
       itself in 13 of 15 cases, so the ramp and bias_pd benches carry a
       stated 1 µA sink on the reference node, with which the copy stays off
       (docs/vco_bias.md). The fault ``startup_removed`` is caught by
       ``spec:bias_coldstart`` on the schematic (``signoff run signoff/vco.toml``
       in ``make test``, 2026-12-23).
     - covered on the schematic; layout open, ``unbuilt:cell:vco_bias``
   * - R10
     - The spiral model had no temperature term. At 85 °C it overstated R_p
       by about 22 % (a 0.8 V amplitude would be about 0.66 V in silicon),
       and at −40 °C it understated it by about 25 %, which hides stress. The
       TopMetal2 sheet spread lies in no kit corner.
     - serious
     - TC1 of 3800 and 3700 ppm/K ("SG13G2 Process Specification", section
       2.13) in the model, a SPICE against Python check at −40, 27 and
       85 °C, and a datasheet that states the sheet spread lies outside the
       corners.
     - The model part is covered:
       ``tests/test_spiral_model.py::test_temperature_scales_each_resistor_by_its_tc1``,
       ``::test_effective_tc_is_within_one_percent_of_the_skin_expression``,
       ``::test_ngspice_element_values_equal_python``, and the run
       ``.venv/bin/python -m plutile.checks.spiral_model spice``
       (2026-12-23, pass, worst error 3e-11 %). The datasheet is not built.
     - open, ``unbuilt:view:cace_datasheet``
   * - R11
     - A start-up time measured against the amplitude at the end of its own
       short window can never exceed that window, and "final" may be taken
       mid-growth, so such a bench cannot fail.
     - serious
     - The on-time is set from the bound, "final" holds only when the
       envelope moves less than 1 % over the last 100 ns, and otherwise the
       start-up time printed is the record length. The tests use records that
       settle slowly, never start, or settle at 299 and 301 ns. S3 shows that the slope test alone
       can still pass a slow creep.
     - ``plutile.post.wake`` takes each wake's reference from its own last
       100 ns, judged settled by ``plutile.post.osc.settled_amplitude``, and
       prints the record length for an unsettled or dead wake. EN is high
       400 ns, the bound plus the reference. Tests: a start-up at 299 ns
       passes, one at 301 ns fails, a creeping and a dead record print the
       record length, and an exponential envelope meets the hand figure
       (``tests/test_post_wake.py``). The rows are judged on the schematic
       (``signoff sim`` of ``benches/wake.sp`` at the five corners, 2026-12-23).
     - covered on the schematic for the bench; the row is open at fast, ``vco:spec:startup/schematic``
   * - R12
     - The original corners paired hot with high R and cold with low R, which
       cancels a beta multiplier's 1/(μCox·R²). A probe bias moved −3.5 % and
       −2 % there, but +44 % at ss/85 °C/low R/1.32 V and −31 % at
       ss/−40 °C/high R/1.08 V.
     - serious
     - Two crossing corners are locked (hot_lowr, cold_highr), and the sizing
       code sweeps every MOS × R × C × VDD × temperature combination and
       reports any worse than the locked five.
     - The tank and amplitude window at the 80 crossings (docs/sizing.md);
       the bias's IREF, VDD − VB and VREF at every crossing
       (``plutile/sizing/bias.py``, ``tests/test_bias_sizing.py``); the core's
       wake current and start-up gain over the corners and crossings with
       IREF's spread (16.4–37.8 µA at the locked corners); the ramp bench at
       11 crossings (``studies/bias_crossings``).
     - covered on paper and on the schematic
   * - R13
     - A fixed tail cannot hold the amplitude window. A schematic run with an
       ideal 3 mA tail gave 0.78 V at slow, code 7 and 1.89 V at fast, code 0,
       where the pair's \|Vgd\| reached 2.27 V. Holding 0.87–0.94 V took
       3.3–3.5 mA at slow, code 7 and 1.2 mA at fast, code 0.
     - serious
     - Amplitude control: a peak detector against a reference from the bias
       sets the tail mirror's input. The sizing code gives the current range
       it must command at each code and corner.
     - ``vco_core`` holds the loop: a peak detector with a replica, an OTA
       integrating onto CL and an adder on the tail (docs/vco.md). On the
       schematic the regulated amplitude lies between 0.907 and 1.148 V at
       every corner and code in ``signoff run signoff/vco.toml -j 8`` (2026-12-23).
     - covered on the schematic; layout open, ``vco:spec:amplitude``
   * - R14
     - Without the thesis's fixed capacitor, the least unit cap that reaches
       the bottom of the band left code 0 at 5.7–6.7 GHz. Codes 0 to 2 lay
       above 5.0 GHz at every corner, K_VCO was near 640 MHz/V at code 0, the
       bank switch was 162 µm, and the tail had to span R_p from 392 to
       1063 Ω.
     - minor
     - A fixed MIM across the tank, chosen by the sizing code so that the
       least top reach over the corners lies between the band margin and
       twice it.
     - ``make sizes`` chooses two antiparallel fixed MIMs (295 fF at tt) so that
       the least reach above 5.0 GHz is 223.5 MHz, inside 150–300 MHz
       (docs/sizing.md). ``tests/test_sizing.py::test_a_fixed_c_just_past_each_end_is_refused``,
       ``::test_committed_cfix_lies_in_its_window``; vco_tank's schematic
       carries the MIMs (``tests/test_views.py::test_vco_tank_netlist``). K_VCO
       at code 0 fell from 640–740 to 244–313 MHz/V, and 5 or 6 codes reach
       into the band at every corner. The band on the circuit waits for the
       tune bench.
     - covered on paper; circuit open, ``vco:spec:band``
   * - R15
     - Every wake started at the loop's full scale (3.61 mA). At code 0 that
       current settles the tank at 2.6–3.2 V, and the envelope grows in
       1–2 ns, so the amplitude passes the 1.2 V ceiling (pair \|Vgd\|
       1.65 V) long before a detector can cut the tail, at every wake.
     - serious
     - Wake from below: the wake current is made by mirror output segments
       that follow B[2:0], and the loop raises it (V1 revises the wake
       current).
     - The mirror's wake segments follow B[2:0] and the loop adds current on
       top from its held value; in the tune bench every corner approaches the
       regulated amplitude from below at its cold start. The wake bench that
       judges the stress from each EN edge is issue 11's.
     - open, ``unbuilt:case:wake_stress_transient``
   * - R16
     - The cost gate of R1 was a number of seconds per simulated ns, which a
       shared, noisy machine cannot hold from run to run.
     - minor
     - The budget is held in counts (simulated time, step count, MOS and node
       count per bench). The CPU time per step is recorded, not gated.
     - Nothing yet. No bench of the VCO exists. The pending row still
       describes the gate in seconds.
     - open, ``unbuilt:budget:cost_gate``
   * - R17
     - Every extractor writes one MOS instance per finger. xpair_x in an ideal
       LC tank, 20 ns at 5 ps, took 0.35 s as a schematic, 1.94 s from Magic
       C-only, 2.62 s from Magic RC, 13.5 s from klayout-pex RC and 3.31 s
       after its TICER reduction. At 80 µs of benches the extracted vco would
       take tens of CPU-hours, far past CI's 60 minutes.
     - serious
     - The extraction form is part of the design (section 8): the
       extractors' own reduction first, fingers merged where their terminals
       are joined, R kept on the tank nets and the pair's gates, and a check
       at every landing against the full RC netlist within 0.5 % in f and
       amplitude.
     - Nothing in this project yet. The pair is still signed off with
       signoff's Magic RC extraction, one instance per finger.
     - open, no pending key (nearest ``unbuilt:cell:vco``,
       ``unbuilt:budget:cost_gate``)

Bench rules S1 to S6
====================

S1 to S6 are the six cases of issue 6 ("Cases from a second review of the
plan"), which "Design review of the Plutile plan" lists in its section
"Revision 2". The reasoning and hand calculations for each case are on the
page "Issue 6: the six cases against the plan". Each is now a bench rule in
section 1 of the plan. None of the benches concerned exists yet.

.. list-table:: Bench rules S1 to S6
   :header-rows: 1
   :widths: 5 25 8 22 25 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - S1
     - Stress was judged only in steady oscillation. A wake at full current
       reached about 2.3 V of \|Vgd\| at fast, code 0, with every row
       passing.
     - serious
     - The peak \|Vgs\|, \|Vgd\| and \|Vds\| of every MOS over every wake and
       enable record, from each EN edge, are held to 1.65 V.
     - The wake bench prints the peak \|Vgs\|, \|Vgd\| and \|Vds\| of every
       MOS from each EN rise to the next, and ``enable`` the same for each
       sample; the project rows ``wake_stress`` and ``enable_stress`` hold
       them to 1.65 V (``tests/test_post_wake.py::test_one_cycle_past_the_stress_limit``).
       Missed at fast (2.41 V) and hot_lowr (1.91 V), the pair's \|Vgd\|
       just after EN rises (``signoff sim`` of ``benches/wake.sp`` at the five corners, 2026-12-23).
     - open, ``vco:spec:wake_stress/schematic``
   * - S2
     - The start-up benches fixed no code. R_p goes as ω², so code 7 grows
       about 4.3 times slower than code 0 at slow, and an untested slow code
       could miss 300 ns.
     - serious
     - The eight wakes run one at each code with Vtune at its slow end, and
       ``enable`` runs at the slowest code found.
     - The eight wakes run one at each code with Vtune 1.2 V, each code's
       slow end (``tests/test_wake_bench.py::test_eight_regular_wakes_one_a_code_at_the_slow_end``).
       Code 7 was the slowest at tt (64.1 ns), so ``enable`` runs at code 7.
     - covered on the schematic; layout open, ``vco:spec:startup``
   * - S3
     - A record that ends while the amplitude still creeps (a detector that
       droops slowly) gives a false 90 % reference. With a 2 µs recovery,
       a start-up over 1.1 µs passes the 1 % in 100 ns test while 15 % low.
     - serious
     - The 90 % reference comes from one long run per corner and code.
     - Each wake is held 400 ns and its last 100 ns are its reference, judged
       settled (the issue allowed a hold in the same record in place of the
       tune bench's). A creeping record prints the record length
       (``tests/test_post_wake.py::test_slow_settling_prints_the_record_length``).
       A creep slower than 1 % in 100 ns still passes the test.
     - covered on the schematic; layout open, ``vco:spec:startup``
   * - S4
     - A start-up device that never lets go raises IREF in the operating
       point too, so the IREF ratio of the same netlist reads 1.00 where it
       should read 1.20.
     - serious
     - The denominator is IREF of a copy without the start-up device, held
       in its running state by nodeset.
     - ``benches/ramp.sp``: the denominator is IREF of the same instance in the
       same run with the start-up's sense node held low by a bench switch,
       found from a nodeset of the transient's last voltages after alterparam
       and reset, so the mismatch sample is the same (docs/vco_bias.md). Rows
       bias_coldstart and bias_coldstart_mismatch met on the schematic.
     - covered on the schematic; layout open, ``vco:spec:bias_coldstart``
   * - S5
     - A short sleep leaves the detector's hold node and the start-up's sense
       node at their running values (99 % after 20 ns at a 2 µs droop), so
       the start-up does not inject and the tail stays low.
     - serious
     - EN low resets both nodes, and wakes after sleeps of 5, 20 and 40 ns
       are held to 300 ns.
     - EN low resets the start-up's sense node (vco_bias_startup), DET, the
       comparator and every other bias net of the core and the bias
       (docs/vco.md). The wakes after sleeps of 5, 20 and 40 ns at code 0's
       fast end are held to 300 ns by the project row ``startup_extra``: met,
       127.3 ns at most (cold_highr, 40 ns sleep) (``signoff sim`` of ``benches/wake.sp`` at the five corners, 2026-12-23).
     - covered on the schematic; layout open, ``vco:spec:startup_extra``
   * - S6
     - The trapezoidal rule runs a simulated oscillator slow by (ωh)²/12,
       7.5 MHz at 4.5 GHz with a 5 ps step and 19 MHz with 8 ps, and the band
       row absorbs that silently at the 4.5 GHz edge.
     - serious
     - The ``tune`` post-processor corrects each frequency for the step used
       before the margin, and fails a record whose step was not held.
     - ``plutile.post.trap.correct_frequency_steps`` corrects each point's
       frequency exactly for the steps the simulator took, including the
       shortened steps at source breakpoints, and the post-processor fails a
       window with a step longer than the deck's
       (``tests/test_post_osc.py::test_cut_steps_are_corrected_exactly``,
       ``::test_lengthened_step_fails``).
     - covered

Faults V1 to V7
===============

V1 to V7 come from one reviewer's reading of revision 2 at limits, errors and
mode changes, in "Design review of the Plutile plan", section "Revision 2".
The severity is the review's own.

.. list-table:: Faults V1 to V7
   :header-rows: 1
   :widths: 5 25 8 22 25 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - V1
     - R15's wake current is each code's least ceiling current, so the corner
       that sets it wakes at the ceiling itself: fast, code 0 at 1.29 mA gives
       1.2 V and a pair \|Vgd\| of 1.65 V, where 0.9 V needs about 0.97 mA.
       Any extra current (Ctail charging, IREF 44 % high at hot_lowr, a
       mismatch sample) passes 1.65 V.
     - serious
     - The wake current is the least current over corners and crossings, with
       IREF's spread, that gives the regulated amplitude. The loop moves both
       ways, and the pair is sized for start-up at that current on the
       extracted R_p.
     - ``core.wake_units`` sets each code's wake current from below
       (``tests/test_core_sizing.py::test_wake_units_stay_under_the_need``),
       and the loop moves the tail both ways from it (docs/vco.md). On the
       schematic every corner reaches its regulated amplitude from below at
       the tune bench's cold start; the wakes of issue 11 judge it at every
       code.
     - open, ``unbuilt:case:wake_every_code``
   * - V2
     - With the detector reset at each wake (S5), an integrating loop sees
       full error while the oscillation grows from noise (8–12 ns at fast,
       code 0) and adds 0.13–0.2 mA. That gives 1.32–1.39 V and a \|Vgd\| of
       1.77–1.84 V. A proportional loop sits at full scale, which is R15's
       case again.
     - serious
     - The loop is held at its wake value until the detector first crosses
       about 70 % of the reference, then released at a limited rate. The
       sizing checks the current the loop can add during the fastest growth
       against the ceiling margin.
     - The comparator holds VC until DET passes REP, and the OTA's current over
       CL limits the rate. ``plutile/sizing/loop.py`` checks the current added
       after the release during the fastest growth against the ceiling margin
       (0.07 of 0.44 mA, ``tests/test_loop_sizing.py``). The release sits at
       about 8 % of the regulated amplitude, not 70 %, because the least wake
       amplitude is about 22 % of it.
     - open, ``unbuilt:case:loop_release_threshold``
   * - V3
     - A reference made from IREF·R spans at least 1.77 times over the
       crossings, wider than the 1.5 times window from 0.8 to 1.2 V. A loop
       that holds 0.8 V at cold_highr then regulates near 1.42 V at hot_lowr
       (\|Vgd\| about 1.87 V).
     - serious
     - The reference is flat over temperature and supply within about ±7 %,
       the detector has a replica at the same bias, and the sizing computes
       the regulated amplitude and \|Vgd\| at every crossing.
     - The reference I·R + Vgs floats on the detector's replica, so the
       detector's offset tracks it; on the schematic the regulated amplitude
       spans 0.907–1.148 V over the five corners (``signoff run signoff/vco.toml -j 8`` (2026-12-23)), inside
       0.8–1.2 V. The reference's own process spread is not removed.
     - open, ``plutile:sizing:vref_flatness``
   * - V4
     - The budget left out S3's long runs and S5's wakes, about 25 µs more
       (about 73 µs, 43 min on 2 cores at 0.07 s/ns), and a count-only gate
       fails nothing before CI times out.
     - serious
     - S3's references come from ``tune``. Everything is counted, the
       faults' reruns and copies too (about 80 µs), and the cost per step is
       measured on the extracted vco before its layout closes.
     - The wake bench takes its references from its own holds, not from
       ``tune`` (the issue left the choice). docs/budget.md counts every
       transient bench with its fault reruns, held by ``tests/test_budget.py``.
       At the measured cost the count is about 40 minutes past CI's hour on
       two cores; the levers are proposed there. The extracted vco's cost is
       not measured.
     - open, ``plutile:budget:two_cores``, ``unbuilt:budget:cost_gate``
   * - V5
     - Wakes ran only at each code's lowest-frequency end, where R_p is least.
       At code 0 R_p is about 8 % higher at the other end, so a wake that
       peaks at 1.29 V there (\|Vgd\| 1.74 V) reads 1.19 V on the bench and
       passes.
     - serious
     - One more wake per corner at code 0 with Vtune at its highest-frequency
       end, and the short-sleep wakes there too.
     - One more wake per corner at code 0 with Vtune 0 V, and the short-sleep
       wakes there (``tests/test_wake_bench.py::test_fast_end_and_short_sleeps_at_code_0``);
       met in start-up at every corner, 147.1 ns at most (cold_highr); its
       stress is within the ``wake_stress`` row's misses (``signoff sim`` of ``benches/wake.sp`` at the five corners, 2026-12-23).
     - covered on the schematic; layout open, ``vco:spec:startup_extra``
   * - V6
     - The fixed-C rule leaves one to two band margins above 5.0 GHz, but
       about 25 fF of extracted wiring on the tank nodes lowers the top by
       about 100 MHz.
     - minor
     - The top end carries a wiring allowance from a first klayout-pex run of
       vco_tank, rerun on the extracted tank before its layout closes.
     - The sizing states a wiring allowance of 25 fF on each tank node
       (``plutile/sizing/tank.py``, docs/sizing.md); the klayout-pex run of
       vco_tank that replaces it waits for the layout.
     - open, ``unbuilt:cell:vco_tank``
   * - V7
     - Timing every ``enable`` sample against the nominal amplitude makes a
       sample that regulates 3 % low about 50 ns late and one 10 % low never
       start, while high samples pass early.
     - minor
     - Each ``enable`` sample runs long enough to be its own reference, and
       the budget counts it.
     - Each ``enable`` sample is held 400 ns and is its own reference, and
       docs/budget.md counts its 40 runs.
     - covered on the schematic; layout open, ``vco:spec:startup_mismatch``

Faults T1 to T9
===============

T1 to T8 come from a review of the landed block by runs on a clean clone and
by reading its records, and T9 from a held-out electromagnetic reference, in
"Design review of the Plutile plan", section "Revision 3". The review gives no
severity, so the rule above sets it. Work items are those of section 10 of the
plan, revision 3.

.. list-table:: Faults T1 to T9
   :header-rows: 1
   :widths: 5 25 8 22 25 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - T1
     - The trrandom seed was sized as if it interpolated (sinc⁴), but it holds
       each sample (sinc²), so at the sizing's point it was 2.9 times the
       thermal 4kT/R_p. A trrandom source also draws only when a time point
       lands on a multiple of its sample time, so a seed can be dead with
       nothing in the record to say so (50 ps samples under a 20 ps step).
     - serious
     - σ from the held-sample density, at most thermal at every code and
       corner. Each run proves its seed alive, and a test compares the
       density with a simulated spectrum.
     - ``plutile.benches.seed.sigma_a`` sets σ from the held-sample density,
       at most the tank's thermal density at every code, Vtune end and corner
       and 0.872 of it at the start-up row's point (cold_highr, code 7)
       (``tests/test_seed.py::test_sigma_is_at_most_thermal_everywhere_and_near_it_at_the_startup_point``,
       ``::test_startup_share_just_past_its_bound``). A 4 µs ngspice record
       agrees with the formula within 15 % from 4.3 to 5.9 GHz
       (``::test_spectrum_of_a_simulated_record``). Every tune, wake and
       enable run reads the seed's current through a series source and fails
       unless its RMS is within 10 % of σ with a new draw in 99 % of the
       periods (``plutile.post.seed``; ``::test_rms_just_past_each_bound``,
       ``::test_a_simulated_record_at_50_ps_samples_is_dead``).
     - covered
   * - T2
     - ``make test`` took 40 minutes on 8 cores, its transients 185
       CPU-minutes, about 100 minutes on two cores before any extraction.
       Device evaluation is 86 % of a run's time.
     - serious
     - The targets and levers of section 8: transients at most 100
       CPU-minutes on the schematic, the extracted vco at most 1.5 times its
       cost a point, ``.ci/run`` at most 90 minutes on two cores.
     - pytest runs in parallel workers (``make pytest``, ``-n auto``), each
       tool run in its own folder, and no fault reruns ``tune`` (T3). The
       bank is three binary cells: 92 MOS and 26 rppd in the vco instead of
       104 and 34. Tune's holds settle 15 ns before their settled window
       (1674 ns a run instead of 1754), each device's stress comes from the
       record (T7), and a 25 ps step failed its comparison with 10 ps
       (``studies/largest_step``). In ``make test`` on a clean clone of
       d81e118 the transients took 196.0 CPU-minutes and ``make test`` 231,
       at least 116 minutes on two cores (docs/budget.md, its measured-cost
       table checked by ``tests/test_budget.py::test_measured_costs_add_up``).
     - open (work items 7a to 7d: the levers on the extracted netlists),
       ``plutile:budget:two_cores``
   * - T3
     - pair_gm_short and msb_switch_removed each rerun ``tune`` at five
       corners, 50 of its 75 CPU-minutes.
     - minor
     - pair_gm_short fails a small-signal start-up row and
       msb_switch_removed a bank-step row of the tank bench, both of which
       cost seconds.
     - The ``smallsig`` bench holds the whole vco at its wake point and
       gives the start-up gain at every code and both Vtune ends
       (``plutile.post.smallsig``, ``tests/test_post_smallsig.py``), and the
       tank bench's post-processor gives each bank step over the unit step
       (``plutile.post.tank``, ``tests/test_post_tank.py``). pair_gm_short
       fails ``startup_gain`` and msb_switch_removed fails ``bank_step``
       (``signoff run signoff/vco.toml`` in ``make test``); no fault reruns
       ``tune``. Both rows are met on the schematic at five corners.
     - covered on the schematic; layout open, ``vco:spec:startup_gain``,
       ``vco:spec:bank_step``
   * - T4
     - Stress misses at fast and hot_lowr in steady oscillation and at wake,
       and in 6 of 40 enable samples, because the loop only adds current
       beside the mirror. The regulated amplitude spreads 0.91–1.15 V.
     - serious
     - The loop commands the whole tail both ways from a wake value under the
       least regulated current, and the sizing holds the stress inequality at
       every crossing. A code-step stress row is added.
     - Not built.
     - open (work item 6c), ``unbuilt:sizing:loop_whole_tail``,
       ``unbuilt:row:step_stress``, ``vco:spec:device_stress/schematic``,
       ``vco:spec:wake_stress/schematic``, ``vco:spec:enable_stress/schematic``
   * - T5
     - At fast the envelope carries a 3 % ripple at 40–90 MHz, so code 2's
       hold and wake never settle. Halving the gate rppd settled it in one
       run.
     - serious
     - The squegging condition of the gate bias (RG·Cdec) beside the tail's,
       in the sizing, with RG sized from it.
     - Not built.
     - open (work item 6c), ``unbuilt:sizing:gate_bias_squegging``,
       ``vco:spec:startup/schematic``, ``vco:spec:tune_settled/schematic``;
       at a 10 ps step code 2's hold and wake settle at fast
       (``studies/largest_step``, ``plutile:bench:step_accuracy``)
   * - T6
     - The LC figure's C is small-signal at the DC point, where the pair is
       biased on, so C is overstated and the LC row misses by 6–9 % at four
       corners.
     - serious
     - The tank's large-signal C at the oscillation amplitude for the LC row
       and the sizing.
     - Not built.
     - open (work item 6c), ``unbuilt:sizing:large_signal_c``,
       ``vco:spec:freq_lc_agree/schematic``
   * - T7
     - Each device's stress is computed twice, by generated sampling lines in
       the deck (12,400 lines of ``wake.sp``) and from the saved record.
     - minor
     - One place: the post-processor reads the record and the netlist's
       terminals for every device.
     - ``plutile.post.stress.record_stress`` takes every MOS's |Vgs|, |Vgd|
       and |Vds| from the record and the netlist's terminals, the tank's and
       pair's peaks refined; the decks write every terminal net and hold no
       sampling lines (``wake.sp`` 36 lines). Tests:
       ``tests/test_post_wake.py::test_stress_of_a_device_outside_the_tank_and_the_pair``,
       ``::test_bias_device_peak_is_its_largest_sample``,
       ``::test_missing_net_of_a_bias_device_fails``,
       ``tests/test_post_tune.py::test_stress_of_a_device_outside_the_tank_and_the_pair``,
       ``::test_nominal_stress_against_the_held_levels``,
       ``::test_missing_net_of_a_device_fails`` and the benches'
       ``::test_record_holds_every_terminal_net_and_the_deck_no_stress_probe``.
       The wake and enable figures of the clean-clone ``make test`` of
       d81e118 equal those of 774613b, which sampled every device in the
       deck.
     - covered
   * - T8
     - No layout plan: probes on an own extracted netlist, the tank's current,
       OUTP/OUTN balance and the layout-only faults had no plan.
     - serious
     - The layout paragraph of section 5.
     - Not built.
     - open (work items 7a to 7d), ``unbuilt:cell:vco_tank``,
       ``unbuilt:cell:vco_bias``, ``unbuilt:cell:vco_core``,
       ``unbuilt:cell:vco``
   * - T9
     - An independent electromagnetic simulation of a spiral close to the
       sized one puts its L below the model's and its series loss far below
       it at 5 GHz.
     - serious
     - L from the Neumann sum over the drawn polygons, series R from the
       turns' current distribution against frequency, the tank re-sized.
     - Not built.
     - open (work item 6b'), ``unbuilt:check:spiral_model_geometry``

Faults Q1 to Q5
===============

Q1 to Q5 come from one reviewer's reading of revision 3 against the next
phase's budgets, in "Design review of the Plutile plan", section "Revision 3".
The severity is the review's own.

.. list-table:: Faults Q1 to Q5
   :header-rows: 1
   :widths: 5 25 8 22 25 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - Q1
     - The whole vco's reduced netlist cannot be checked against its full RC
       netlist in CI: the mirror's full netlist alone took 5,793 s for 400 ns.
     - serious
     - CI checks the form on each cell and block whose full netlist is
       affordable. The whole vco's comparison runs outside CI with the GDS
       hash recorded, and a CI test fails when the built GDS differs.
     - ``make extraction-form`` runs the form check on xpair_x, the unit
       capcell and mirror outside ``make test``, not yet on capcell_x2 and
       capcell_x4. The whole vco is not laid out.
     - open (work item 7d), ``unbuilt:check:vco_form_outside_ci``,
       ``unbuilt:check:extraction_form``
   * - Q2
     - The budget closed only at 1.5 times the schematic's cost a point,
       while every reduced cell measured 1.6 to 3.4, and some costs were not
       counted.
     - serious
     - Everything is counted, the ratio is measured on the extracted vco_tank
       first, and a two-core estimate is written before a landing that adds
       extracted rows.
     - docs/budget.md counts the transient benches and the faults' reruns
       (``tests/test_budget.py``) and estimates ``make test`` at 175 to 350
       minutes on two cores at the measured 1.6 to 3.4 times a point, from
       the clean-clone run of d81e118; the next levers are one MOS a row of
       fingers and R only on tank-current nets. No extracted block exists
       yet.
     - open (work items 7a and 7d), ``unbuilt:budget:cost_gate``,
       ``plutile:budget:two_cores``
   * - Q3
     - Work items 6b, 6c, 7a and 7d each held several times three hours of
       work.
     - serious
     - Each is split into issues of about three hours.
     - No test or run applies to a work order. Each issue's closing note
       records its wall time.
     - open, no pending key
   * - Q4
     - Item 6b still ordered noise samples of 50 ps, which had been measured
       as a dead seed.
     - serious
     - Struck. The 100 ps live seed stays.
     - The seed keeps 100 ps samples (``plutile.benches.seed.SAMPLE_S``), and
       every tune, wake and enable run proves it alive. A 50 ps seed under
       the benches' 20 ps step fails the same check
       (``tests/test_seed.py::test_a_simulated_record_at_50_ps_samples_is_dead``).
     - covered
   * - Q5
     - Once vco_bias is laid out, startup_removed cannot be caught: the ramp
       bench's leak, nodesets and start-up switch sit on inner nets, one inside
       the deleted start-up instance, and only labelled nets resolve under a
       fault.
     - serious
     - Benches touch only nets present in every fault's copy, or labelled
       ones. vco_bias and vco_core get own reduced netlists, and
       startup_removed is shown caught on the extracted bias.
     - Not built. startup_removed is caught on the schematic
       (``signoff run signoff/vco.toml`` in ``make test``). The ``smallsig``
       bench, which pair_gm_short now fails, reads VC, VR, VMID and VG inside
       the vco too, so it joins the same case.
     - open (work items 7a to 7d), ``unbuilt:case:bench_nets_in_fault_copies``
