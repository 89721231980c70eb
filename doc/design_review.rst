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
       extracted netlist, up to the first step past 1 dB compression. The
       run of commit b7b01ba gave 1.552 V at hbt_wcs_res_bcs_m40 and
       1.458 V at hbt_wcs_res_bcs_125 (Q2 in both), because the bias
       stand-in rests OUT at 1.11 and 1.02 V there. Row vce_p1db stands in
       ``darlington:spec:vce_p1db`` until the servo holds OUT. The sizing
       test is pending (``letloop:sizing``).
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
     - The servo is not built. Q1's base is biased by a diode-referenced
       divider for now (``letloop:servo``). The startup bench runs the
       three start-up rows at 100 pF and 1 uF on the extracted netlist.
       The run of commit b7b01ba met startup_state (at most 6.0 mV) and
       missed startup_ring at every corner with 100 pF blocks (0.86 to
       3.32, ``darlington:spec:startup_ring``). servo_margin is pending.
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
       --corners`` prints the predicted S21 beside ngspice's at the nine
       corners (doc/analysis.md section 4). On the schematic the product
       gives no prediction, because the stand-in lets Q2 saturate or rest
       below the HBT table's 0.6 V at every corner. The case
       darlington_active is predicted at three corners, within 0.06 dB,
       with a spread of 0.35 dB against 0.36 dB in ngspice.
   * - 1.9
     - The noise budget summed in dB and missed 5 dB at 125 C.
     - high
     - Q1 at Nx 10, Rs of a few ohms, budget kept in F - 1.
     - ``letloop compare --corners`` prints the predicted noise figure at
       2 GHz, kept as shares of F - 1 at the circuit's temperature, beside
       ngspice's ``.noise`` result on the schematic (doc/analysis.md
       sections 1 and 4). The prediction reads 0.46 to 0.55 dB low at the
       three corners it covers. The noise bench prints nf_2g_db at the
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

The second review of the plan raised three cases about the servo. The servo
is not built yet. The core is biased by a stand-in, a divider from VCC whose
lower leg holds two diode-connected npn13G2 (Qd1, Qd2), so the cases were
checked against the stand-in where that was possible.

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
     - Not built yet. Pending row ``letloop:servo_margin_sweep``.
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
       bias reaches two Vbe. Still open, pending row
       ``letloop:startup_clamp``.
     - A start-up clamp holds OUT above 0.85 V and below 1.5 V until the
       bias loop has turned Q2 on. It is proved with 100 pF blocks before
       the servo's layout.
   * - 3
     - Servo transistors carry well under 1 mA, so vce_on_max_v never
       counts them, and lv_stress does not look at start-up.
     - Not built yet. Pending row ``letloop:servo_stress``. The stand-in's
       diodes are diode-connected, so their Vce is one Vbe.
     - lv_stress also covers the start-up run at both block values, and an
       own check holds each servo HBT's Vce at 1.5 V while it carries more
       than a few percent of its rest current.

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
     - Re2 sits beside Q2, VSS and e2 are the lowest tracks, each port's
       pin sits where its current enters, and Re2 is drawn at 1.7 ohm with
       Rd1 trimmed on the extracted netlist. The e2 path still costs 1.9 dB
       of gain at hbt_wcs_res_wcs_125 (pending row s21_1g).
   * - Q2 base resistance
     - The base strips reached e1 through a 0.24 um Metal1 run and a two-via
       pad, and e1 ran 2 um wide across the row. Setting e1's wiring
       resistance to zero improved S11 from -6.56 to -8.20 dB and the
       bandwidth from 9.7 to 12.2 GHz at hbt_wcs_res_wcs_125.
     - Each long base strip is widened on Metal1 and tied along its length
       to a Metal2 rail, e1 has a 6 um track, and Q1 sits beside Q2.
   * - Output capacitance
     - OUT carried 291 fF, most of it in a 12 um track that ran past Q1's
       stage, Re2 and six Rbias segments.
     - Q2, Rf and Rbias sit together, Rbias is two 10.5 um segments and the
       OUT track is 8 um wide. S22 now meets -10 dB at every corner.
