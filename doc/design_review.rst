.. ---------------------------------------------------------------------------
.. design_review.rst : review findings and what covers them
.. ---------------------------------------------------------------------------

==========================================
Design review of the Darlington gain block
==========================================

1 Findings of the plan's design review
======================================

The plan's design review lists ten findings. Each row below gives the failing
case in short, the severity, the fix that the design carries and the test or
run that covers it. Where the covering test is not built yet, the row names
its pending key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1.1
     - The P1dB sweep drove Q2 past 1.5 V before compression, because the
       upward swing ends only when Q2 cuts off.
     - high
     - Rest point near 0.85 V, Rbias near 150 ohm, Vceil at most 1.45 V.
     - The p1db bench prints vce_max_v at the nine corners on the
       extracted netlist, up to the first step past 1 dB compression. With
       the bias stand-in the run of commit b7b01ba gave 1.552 V at
       hbt_wcs_res_bcs_m40, because OUT rested at 1.11 V there. With the
       servo holding OUT the schematic run gave at most 1.337 V
       (section 5). The dc bench prints vceil_v, which own row vceil holds
       at 1.45 V. The sizing test is pending (``letloop:sizing``).
   * - 1.2
     - Rc1 carried Q1's signal current, and Vce1 reached 1.86 V one step
       past compression.
     - high
     - Cc1 from c1 to VSS, Vce1 at rest at most 1.0 V at the hot corners.
     - Cc1 is in the description and the layout. The p1db bench prints
       vce1_max_v at the nine corners. The run of commit b7b01ba gave at
       most 1.04 V (hbt_wcs_res_wcs_125).
   * - 1.3
     - Benches could not name the HBT terminals on the extracted netlist.
     - high
     - The layout writer labels every inner net at an HBT terminal (bias,
       d1, d2, c1, b1, e1, e2) in the top cell. klayout-pex turns such
       labels into ports, not plain net names, so layout/extract.sh adds
       them as ports to the schematic it hands over and removes them again
       from the result.
     - layout/extract.sh fails when any of those names is missing from
       build/pex/darlington.spice, on both extraction paths. The converter's
       cases are in tests/pex. The dc bench prints hbt_vce_max_v on the
       extracted netlist.
   * - 1.4
     - The current budget left out the resistor bcs corner at -40 C.
     - high
     - Rbias near 150 ohm, icc taken at the resistor bcs corner and -40 C.
     - Row icc at all nine corners (dc bench). The sizing test at the
       resistor bcs corner is pending (``letloop:sizing``).
   * - 1.5
     - The servo loop closed through the external DC blocks.
     - high
     - Cin on chip isolates Q1's base, so the bias loop stays on chip.
     - The servo ("Bias servo and start-up clamp") drives Q1's base through Rb, and the own
       row servo_margin holds its phase margin over 21 blocks from 100 pF
       to 1 uF at every corner (section 5). The startup bench runs the
       start-up rows at 100 pF, 63.1 nF and 1 uF; startup_ring still misses
       with 100 pF blocks (``darlington:spec:startup_ring``).
   * - 1.6
     - At power-up Q2 conducted with Vce near VCC.
     - high
     - Cin on chip, so the bias node charges in well under a microsecond.
     - The startup bench prints vce_on_max_v at both block values. The run
       of commit b7b01ba gave 1.73 to 2.27 V at the nine corners with
       100 pF blocks and at most 1.07 V with 1 uF, because OUT follows VCC
       through Rbias before Q2 turns on. Row vce_startup stands in
       ``darlington:spec:vce_startup`` until the start-up clamp is built.
   * - 1.7
     - Magic's own extraction misreads npn13G2, so the fallback could never
       match.
     - medium
     - The fallback is ``signoff extract``, copied to build/pex, with the
       extractor's name in build/pex/extractor.txt.
     - ``make test`` forces the fallback once and runs signoff's pex check
       on it.
   * - 1.8
     - Re2 in rsil spread S21 by 3.1 dB over the corners.
     - high
     - Each resistor keeps its kit model and corner in every run.
     - Row s21_1g at all nine corners and s21_1g_mc. ``letloop compare
       --corners`` holds the predicted S21 against ngspice's at the nine
       corners on the schematic and the extracted netlist (Analysis against
       simulation, section 4). The ``make compare`` run of 2026-12-25 agreed
       within 0.3 dB on the schematic and 0.8 dB on the extracted netlist.
   * - 1.9
     - The noise budget summed in dB and missed 5 dB at 125 C.
     - high
     - Q1 at Nx 10, Rs of a few ohms, budget kept in F - 1.
     - ``letloop compare --corners`` holds the predicted noise figure at
       2 GHz, kept as shares of F - 1 at the circuit's temperature, against
       the noise bench's deck on the extracted netlist at the two HBT-wcs
       125 C corners (Analysis against simulation, sections 1, 3 and 4).
       The ``make compare`` run of 2026-12-25 read 0.32 and 0.33 dB low
       there. The noise bench prints nf_2g_db at the
       nine corners on the extracted netlist, and its measurement gives a
       6 dB pad's loss at 290 K in ``cargo test``. The run of commit
       b7b01ba gave 3.85 to 4.97 dB at -40 C and 27 C and 5.71 to 6.43 dB
       at the four 125 C corners (``darlington:spec:nf_2g``).
   * - 1.10
     - A series feedback capacitor and a small Rs set mu below 1.
     - high
     - No series feedback capacitor, Cin at Q1's base.
     - Row mu at all nine corners on the extracted netlist (sp bench).

2 Cases from the second review
==============================

The second review of the plan raised three cases about the servo. They were
first checked against the bias stand-in (a divider from VCC into two
diode-connected npn13G2), which the servo and clamp ("Bias servo and start-up clamp") have
since replaced. The status column gives the finished bias.

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 32

   * - Case
     - Failing case
     - Status
     - Rule carried to the servo
   * - 1
     - The external block's pole and zero cost the servo up to 34 degrees
       near 17 nF, between the two block values that the start-up rows
       run.
     - Built: own row servo_margin sweeps 21 blocks at every corner, with
       50.7 degrees at worst on the schematic (section 5).
     - servo_margin sweeps the block from 100 pF to 1 uF at four points a
       decade or more and holds 45 degrees at the worst value. The start-up
       bench also runs at that value as an own check.
   * - 2
     - The servo holds Q2 off during the supply ramp, so Q2 turns on with
       about 3 V across it.
     - Holds for the stand-in. A schematic start-up transient (1 us ramp,
       100 pF blocks, schematic netlist) gave one Q2 conducting 1 mA at a
       Vce of 2.05 V at tt_27, 2.23 V at hbt_wcs_res_wcs_m40 and 1.79 V at
       hbt_bcs_res_bcs_125, because OUT follows VCC through Rbias until the
       bias reaches two Vbe. The clamp Qsh now holds OUT near 1.1 to 1.3 V
       until Q2 conducts; vce_startup is measured at three block values.
     - A start-up clamp holds OUT above 0.85 V and below 1.5 V until the
       bias loop has turned Q2 on. It is proved with 100 pF blocks before
       the servo's layout.
   * - 3
     - Servo transistors carry well under 1 mA, so vce_on_max_v never
       counts them, and lv_stress does not look at start-up.
     - The own row servo_vce_startup is built and misses (section 4.1).
       lv_stress is not built, because the block holds no sg13_lv device
       (``letloop:servo_stress``).
     - lv_stress also covers the start-up run at both block values, and an
       own check holds each servo HBT's Vce at 1.5 V while it carries more
       than a few percent of its rest current.

4 Review of the servo and clamp
===============================

The servo and the start-up clamp ("Bias servo and start-up clamp") were given, with the
specification and the plan's sections on headroom, bias loop and current
budget, to a reviewer who had no part in them, with the instruction to
break them with concrete cases on the schematic. The reviewer's decks lie
under build/review/work, which is not committed. The table gives each fault
that the reviewer could show, on the schematic as it stood then, with the
change made and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 4.1
     - Servo HBTs above 1.5 V of Vce while they carried more than 5 % of
       their rest current during start-up: Qib 1.90 V at 0.88 us
       (hbt_wcs_res_wcs_m40, 100 pF), Qka 1.83 V (hbt_bcs_res_bcs_m40,
       1 uF), Qkb 2.43 V on a 1 ns supply step. cf followed VCC while rl
       lagged behind Rfr.
     - high
     - The rail cf is one Vbe below VCC through the diode Qcd in place of a
       resistor, and the start-up capacitor on gi (30 pF) was removed.
       Still open: the schematic run of section 5 gives 1.65 to 2.25 V.
     - Own row servo_vce_startup at 100 pF, 63.1 nF and 1 uF, every corner
       (``darlington:spec:servo_vce_startup`` in signoff/pending).
   * - 4.2
     - With 100 pF blocks OUT fell to 0.1 V for about 120 us after the
       clamp let go, because the start-up capacitors preset the integrator
       at its upper end. The dip over the overshoot before it read 1.9 to
       5.9, and 2.5 to 11.4 on a supply step.
     - medium to high
     - The 30 pF capacitor from VCC to gi was removed and Cst and Csb were
       sized to start sl at 0.59 VCC. OUT still dips when Cbk lifts bias
       past its rest level, so the row stays open.
     - Rows startup_ring and startup_ring_worst
       (``darlington:spec:startup_ring`` in signoff/pending).
   * - 4.3
     - Phase margin 44.5 degrees at 44.7 nF (hbt_bcs_res_wcs_m40), 43.7
       degrees at 3.135 V.
     - medium
     - Rfs and Rfr from 6 to 8 Mohm, Cst and Csb larger than Rfr's share,
       so the direct path lags the integrator slightly. The servo_margin
       bench gives 50.7 degrees at worst on the schematic.
     - Own row servo_margin (21 blocks from 100 pF to 1 uF, every corner).
       The supply corners of 3.135 and 3.465 V are not run.
   * - 4.4
     - Crossover 104.7 kHz at hbt_bcs_res_bcs_m40 with 100 pF, 109.5 kHz at
       3.465 V.
     - low to medium
     - The same change; 57.2 kHz at worst on the schematic.
     - Own row servo_crossover.
   * - 4.5
     - Qsh drew 0.45 mA at rest at hbt_bcs_res_wcs_125, 0.94 mA at 3.465 V,
       against the note's "a few hundred microamperes". Not a row.
     - low
     - The note gives the figure. Qsh's current is taken from Q2's.
     - Row icc and the sp rows at that corner.
   * - 4.6
     - Qkb at 0.26 V of Vce at hbt_bcs_res_wcs_125 and 3.465 V; Qt and Q1
       near 0.3 V at hbt_wcs_res_bcs_m40 and 3.135 V.
     - low
     - None yet.
     - Own row vce_min at 3.3 V only; the supply corners are not run.

The reviewer found no locked wrong state from four forced starting points
at the nine corners, the rest point within 50 mV at the nine corners and
both supply extremes, and the clamp changing the output at +3 dBm by at
most 0.06 dB. The reviewer did not run mismatch, the extracted netlist or
the P1dB sweep, and the forced-state transients did not simulate.

5 Schematic runs of the finished bias
=====================================

The own rows were run with ``signoff sim signoff/darlington.toml BENCH
--schematic`` on 2026-12-24 on the description as committed. OUT rests
within 23.7 mV of 0.85 V at the nine corners and within 39.7 mV over the 20
mismatch samples, the smallest Vce of any HBT is 0.40 V, Vceil is at most
1.38 V, the servo's phase margin is at least 50.7 degrees and its crossover
at most 57.2 kHz. An earlier start-up run on the schematic, before the
divider and low-pass resistors were redrawn with shorter segments, gave
vce_startup 0.99 to 1.50 V, startup_state at most 5.9 mV and startup_ring
up to 22.8 with 100 pF blocks.

3 Findings from extraction
==========================

The first layouts passed drc and lvs but lost most of the schematic's
margins once klayout-pex added wiring resistance. Magic's extraction gives
the wires no resistance and hid the losses. The figures below come from
signoff runs on the klayout-pex netlist and from operating-point and sp runs
outside CI, made on 2026-12-24 with single nets' wiring resistance set to
zero in a copy of that netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Finding
     - Case
     - Change in the layout or the description
   * - Q2 emitter return
     - The Q2 emitters reached VSS through a long e2 track and a VSS pin at
       the far end of its track. About 9 ohm lay between e2 and the VSS pin
       against 2.5 ohm of Re2, so Ic2 fell and OUT rose to 1.89 V at tt.
     - Re2 sits beside Q2, VSS and e2 were the lowest tracks, each port's
       pin sits where its current enters, and Re2 is drawn at 1.7 ohm with
       Rd1 trimmed on the extracted netlist. The e2 path still cost 1.9 dB
       of gain at hbt_wcs_res_wcs_125 (pending row s21_1g). Since the
       servo's layout, OUT's track is the lowest and e2's the next.
   * - Q2 base resistance
     - The base strips reached e1 through a 0.24 um Metal1 run and a two-via
       pad, and e1 ran 2 um wide across the row. Setting e1's wiring
       resistance to zero improved S11 from -6.56 to -8.20 dB and the
       bandwidth from 9.7 to 12.2 GHz at hbt_wcs_res_wcs_125.
     - Each long base strip is widened on Metal1 and tied along its length
       to a Metal2 rail, and e1 has a 6 um track. Q1 sat beside Q2 until
       the servo's layout put Re2 between them.
   * - Output capacitance
     - OUT carried 291 fF, most of it in a 12 um track that ran past Q1's
       stage, Re2 and six Rbias segments.
     - Q2, Rf and Rbias sit together, Rbias is two 10.5 um segments and the
       OUT track is 8 um wide. S22 then met -10 dB at every corner.
   * - Output capacitance with the servo and clamp
     - The first drawing of the servo and clamp carried 271 fF on OUT. One
       29 um tall rhigh lengthened every strap, OUT's track ran past Re2 to
       the clamp, and the sense resistor's body sat at OUT. s22 missed at
       four corners (-7.74 dB at hbt_wcs_res_wcs_125) and s11_mc at tt_27.
     - Rfs and Rfr in halves, Rsa1 as a small head at OUT, the clamp
       between Q2 and Rf, OUT's track lowest and 5 um collector straps
       (Bias servo and start-up clamp, section 5). OUT carries 144 fF, and
       the signoff run gave s22 of -10.78 dB and s11_mc of -11.15 dB.
   * - Input path resistance
     - The wiring table gives 11.6 ohm from the IN pin to Cin, 5.4 ohm from
       Cin to Rs and 10.1 ohm from Rs to Q1's base, each within 3 percent of
       ngspice's DC solution on the extracted netlist (Analysis against
       simulation, section 5). About 27 ohm in series with the source is far
       past the noise budget of plan 1.6.
     - None yet. The input tracks are to be widened and shortened under the
       sizing step's input-route budget; row nf_2g stays pending.
   * - HBT terminal in the extraction
     - klayout-pex ties each npn13G2 terminal to one point, on one of the
       ten emitter fingers, so the extracted netlist sends all of a device's
       emitter current through one finger's Via1 cuts (1.15 ohm to the
       emitter plate for each Q2 device, about 0.34 ohm more for the three
       than the drawn metal gives).
     - Nothing is changed in the layout. The wiring check lists
       ``letloop:wiring:e2:Q2-Re2`` and ``letloop:wiring:e1:Q1-Q2`` with
       both figures, and the benches' S21 on the extracted netlist carries
       this extra emitter resistance.

6 Review of the sizing step's analysis
======================================

The plan's review of the sizing step's analysis has five findings. Each row
gives what covers it now and the step of the plan that is still to cover
the rest.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding
     - Covered now
     - Still to cover
   * - 5.1 loop transmission never compared
     - The loop-gain bench (tb/loopgain.sp) breaks the loop at Q1's base
       with Tian's double-injection probe, on the schematic
       (``letloop build --loop-probe``) and on the klayout-pex netlist
       (``letloop loop-probe``), in three terminations at nine corners.
       ``letloop compare --corners`` sets (9) against it: -T at 0.1, 1, 3
       and 10 GHz and the smallest abs(1 - T) with both ports in 50 ohm,
       and the unity crossing and phase margin with IN open and with OUT
       open (Analysis against simulation, section 7). The bench's post is
       held against a test loop of known gain and poles within 1 percent
       and 1 degree (measure::loopgain, hand_check_on_a_known_loop).
     - Three rows miss and stand in signoff/pending: the IN-open crossing
       on the schematic (56.8 against 38.8 GHz at worst), and the OUT-open
       crossing and margin on the extracted netlist (3.31 against
       2.60 GHz, 98.0 against 110.1 degrees).
   * - 5.2 emitter inductance with the wrong sign
     - ``letloop wiring`` estimates the loop of Q2's emitter return at
       86 pH, with Grover's bar formula checked against a hand value in a
       unit test (views::wiring, loop_against_hand_inductance). The
       analysis takes the emitter impedance as Re2 + Rwire + jwL, a pole of
       T, and every factor of (9) as 1 + j 2 pi f tau, each held against a
       single RC (darlington, each_factor_against_single_rc). The 50 pH
       test (drawn_block, fifty_picohenry_in_q2_emitter_lowers_the_bandwidth)
       gives a fall of 5.8 percent, short of the 10 to 30 percent asked,
       and stands in signoff/pending as ``letloop:analysis:emitter_50ph``.
       An ngspice run with the inductance in Q2's emitters gave 8.9 percent
       for 50 pH and 18.9 percent for 86 pH, where the analysis gives 19
       (Analysis against simulation, section 6).
     - The sp rows with the inductors inserted (floorplan step, plan 5b).
   * - 5.3 Q1 leaves the table at -40 C
     - The servo's own row vce_min at every corner (section 5). The HBT
       table reaches 0.3 to 1.6 V with absent points marked (hbt_table
       tests), every corner gets a prediction (drawn_block,
       every_corner_is_predicted), a point just outside the table on each
       side fails with the device's name (darlington,
       operating_point_just_outside_the_table_fails_with_the_device), and
       Q1's Vce agrees within 35 mV at the nine corners on both netlists.
     - A sizing test with a candidate that leaves the table (sizing step).
   * - 5.4 sizing ignores bandwidth
     - The analysis states bw_3db at nine corners with the drawn block's
       wiring, within -2 to +7 percent of the extracted netlist (Analysis
       against simulation, section 4). ``letloop:sizing`` is pending.
     - bw_3db of at least 8 GHz as a sizing constraint (sizing step).
   * - 5.5 input wiring resistance missing from the noise prediction
     - ``letloop wiring --check`` in ``make test`` states the input path's
       resistance and holds it against the extraction (27 ohm from the IN
       pin to Q1's base, section 3). The analysis puts that resistance in
       series with Rs and the emitter wiring in as noisy resistors, with a
       hand check for one ohm (darlington,
       one_ohm_of_input_wiring_by_hand), and the comparison's nf_2g rows on
       the extracted netlist agree within 0.33 dB at the two HBT-wcs 125 C
       corners.
     - The input-route resistance budget (floorplan step, plan 5b).

7 Review of the RF floorplan
============================

The plan's review of the RF floorplan, the inductance rows and the start-up
step has five findings. The floorplan covers two of them. The others belong
to the inductance rows, the sizing step and the start-up step.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding
     - Covered now
     - Still to cover
   * - 6.1 an inductor at the VSS pin forms a tank with the decoupling
     - Not covered. The review's 50 pH run at the VSS pin is still the
       reference of ``letloop:analysis:emitter_50ph``. README section 1
       names the ground that the figures hold under.
     - The sp rows with the loop inductances in series with Q2's emitter
       terminals, and the emitter-form 50 pH run (inductance rows).
   * - 6.2 the input-route budget called a noise allowance
     - The description states a budget on every branch and loop, and
       ``letloop wiring`` judges each on the drawn figures at every run,
       in ``make test`` too. The input route from the IN pin to Q1's base
       is 1.36 ohm against 2 ohm, Q1's emitter to the Q2 bases 0.94 against
       1 ohm, Q2's emitter to the VSS pin 0.27 against 0.3 ohm, and the
       loops 11.0, 6.5 and 6.1 pH against 25, 100 and 20 pH (Floorplan of
       the gain block, section 3). The wiring's cost in S21, S11 and noise
       figure at each corner is tabled there beside the channel layout's.
     - The noise margin, which is the sizing step's.
   * - 6.3 sizing on figures the analysis cannot state
     - Not covered.
     - The sizing step.
   * - 6.4 the core's boundary cut signal nets
     - Rb, Rkt, Rkb, Ck and Rsa1 are in the core, and only VCC, VSS, bias
       and sa leave it. The layout writer fails when a core device leaves
       the box that the description states, and the layout test
       ``core_devices_lie_inside_the_stated_core_box`` checks every core
       device inside the box and every other device outside it, the IN pin
       on the core's left edge and the OUT pin at its right edge, and that a
       box too small fails.
     -
   * - 6.5 a 3.135 V supply puts Q1 below the saturation limit
     - Not covered.
     - The dc run at 3.135 V at the four -40 C corners (start-up step).

