# Floorplan of the gain block

The block is drawn in two parts. The RF core holds every device that carries
signal current or touches a signal net, and is placed by src/views/core.rs
as one compact group. The servo and the supply decoupling sit in one row to
its right, routed by the channel router of src/views/layout.rs, and reach
the core only through VCC, VSS, bias and the sense node sa. The description
names the core and the box that must hold it in its `[floorplan]` table,
and the layout writer fails when a core device leaves that box.

## 1 Core

Signal enters at the IN pin on the core's left edge and leaves at the OUT
pin on its right edge. Cin stands as a column of two plates on the left,
75 by 44.9 um each, with their top plates (IN) on the left and their bottom
plates (inb) on the right. Rs sits beside the lower plate at the height of
Q1's base rail, so IN, inb and b1 lie on one line. The rest of the core is
built up in horizontal lanes, listed below from the bottom.

| Lane | Contents | Metal |
|---|---|---|
| VSS bus | 8 um bus with a p+ tie strip, the VSS pin under the Re2 comb | Metal3 and Metal4 |
| Re2 comb | the eight segments side by side, neighbours head to head on shared pads, e2 and VSS alternating | Metal1 to Metal4 pads |
| Re1 | under Q1's emitter | Metal3 |
| e2 bus | 4 um bus joining the three Q2 emitter drops and the comb's e2 fingers | Metal3 and Metal4 |
| transistor row | Q1, then the three Q2 devices; each base rail runs out to a pad on the left of its cell | Metal2 rails |
| e1 bar | over the transistor row, from Q1's emitter plate to the three Q2 base pads | Metal4 |
| OUT bus | 6 um bus over the Q2 collector bars, the OUT pin at its right end | Metal3 and Metal4 |
| upper row | Rc1 over Q1's collector, Rf, the two Rbias segments, Rsa1, Rkb, Rkt and Qsh (mirrored, collector down) | Metal3 drops |
| VCC bus | 8 um bus over the upper row, the VCC pin between the Rbias segments | TopMetal1 |
| VSS bar | 8 um bar, tied to the VSS bus down the core's right edge | Metal5 |
| capacitors | the two Cc1 plates over the Cin column and Q1, and Ck over the clamp | MIM |

Q2's emitters drop straight onto the e2 bus, and the comb that is Re2 lies
directly under the middle Q2, so the emitter return runs from each emitter
down through Re2 to the VSS bus and the VSS pin below it. Rf stands on the
OUT bus over the first Q2 and reaches IN by a TopMetal2 run from the Cin
rail, so the feedback path crosses the core once above the
transistor row. Qsh, Rkt and Rkb share the kn line on Metal4, and Ck drops
onto Rkt's upper head.

The tracks of the Q2 branch are held to the current ratings of the plan's
current budget (1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on
TopMetal1) at the branch's largest current, 18.4 mA at the resistor bcs
corner and -40 C. The OUT bus carries the whole branch on 6 um of Metal3
and 6 um of Metal4, the e2 bus carries an outer Q2's third of it on 4 um
of each, each finger of the comb about a fifth of it on 2.5 um of each, and
the VCC bus all of it on 8 um of TopMetal1. No own check measures the
current density yet (letloop:own_checks).

## 2 Pins and exits

The pins of the four ports sit in the core, each on the metal that carries
its current.

| Port | Metal | Place |
|---|---|---|
| IN | TopMetal1 | left edge, on the rail of Cin's top plates, level with Rs |
| OUT | Metal3 | right edge, at the end of the OUT bus |
| VCC | TopMetal1 | VCC bus, between the Rbias segments |
| VSS | Metal3 | VSS bus, under the Re2 comb |

The servo's row faces the core's right edge, so OUT lies on the core's edge
but inside the block's outline. Four straps carry VCC, VSS, bias and sa from
the core into the servo's channel. VCC leaves from the end of the VCC bus,
VSS from the end of the VSS bus, bias along a Metal2 line under the VSS bus
from Rb's lower head, and sa over the top of the core from Rsa1's head. The
layout writer fails when a strap that enters from above would cross the
channel's tracks.

## 3 Wiring budgets

The description states a budget on every branch and loop, and `letloop
wiring` judges the drawn figures against them. The budgets of the input
route, Q1's emitter, Q2's emitter return and the three loops are the plan's
for this floorplan. The others are set here, at about a percent of the
resistor each branch feeds (Rf) or with room over the drawing. They are the
floorplan's best effort, never a share of the specification's limits, and
the noise margin is left to the sizing step. The table gives each figure as
`letloop wiring design/darlington.toml` printed it for the channel layout
(commit 92413b5) and for the floorplan (commit dd69019), with the
extraction's figure that `letloop wiring --check build/pex` measured on the
same floorplan (the check compares a branch only above 0.5 ohm).

| Figure | Budget | Channel layout | Floorplan, drawn | Floorplan, extracted |
|---|---|---|---|---|
| in:route (IN pin to Q1's base) | 2 ohm | 27.05 ohm | 1.36 ohm | 1.57 ohm |
| IN:pin-Cin | 0.5 ohm | 11.63 ohm | 0.01 ohm | 0.11 ohm |
| inb:Cin-Rs | 0.5 ohm | 5.37 ohm | 0.40 ohm | 0.51 ohm |
| b1:Rs-Q1 | 1.5 ohm | 10.06 ohm | 0.95 ohm | 0.95 ohm |
| e1:Q1-Q2 | 1 ohm | 4.52 ohm | 0.94 ohm | 1.93 ohm |
| q2_emitter:route (Q2's emitter to the VSS pin) | 0.3 ohm | 0.91 ohm | 0.27 ohm | 0.70 ohm |
| e2:Q2-Re2 | 0.2 ohm | 0.67 ohm | 0.15 ohm | 0.59 ohm |
| VSS:Re2-pin | 0.15 ohm | 0.24 ohm | 0.12 ohm | 0.11 ohm |
| OUT:pin-Q2 | 0.5 ohm | 0.46 ohm | 0.28 ohm | 0.40 ohm |
| OUT:Rbias-Q2 | 1 ohm | 2.08 ohm | 0.38 ohm | 0.48 ohm |
| OUT:pin-Rf | 4 ohm | 5.28 ohm | 2.99 ohm | 2.91 ohm |
| IN:pin-Rf | 4 ohm | 7.30 ohm | 3.55 ohm | 3.60 ohm |
| e1:Q1-Re1 | 2 ohm | 4.94 ohm | 1.23 ohm | 2.34 ohm |
| c1:Rc1-Q1 | 2 ohm | 8.27 ohm | 1.31 ohm | 1.78 ohm |
| VCC:pin-Rbias | 0.5 ohm | 1.03 ohm | 0.33 ohm | 0.35 ohm |
| VCC:pin-Rc1 | 2 ohm | 5.90 ohm | 1.58 ohm | 1.59 ohm |
| q2_emitter loop | 25 pH | 85.9 pH | 11.0 pH | |
| in loop | 100 pH | 651.7 pH | 6.5 pH | |
| out loop | 20 pH | 10.2 pH | 6.1 pH | |

Every budget is met on the drawn figures. On the extraction Q1's emitter
branches and Q2's emitter return lie above their budgets, because
klayout-pex ties each npn13G2 emitter terminal to one of the cell's ten
fingers, which puts about 1.15 ohm in series with each Q2 emitter that the
drawn metal does not have (Analysis against simulation, section 5). The
benches simulate the extracted netlist, so its figures carry that
resistance.

## 4 What the floorplan bought

The table sets the signoff run of the channel layout (commit 92413b5,
`signoff run --only drc,spec`, 2026-12-25) against that of the floorplan
(layout of commit dd69019 with the decks of commit 087e9c3, which run on
ngspice's KLU solver, `signoff run --only drc,lvs,pex,spec`, 2026-12-25), both on the klayout-pex netlist at the nine
corners. The noise figure of the floorplan comes from the noise deck on the
default solver in a run of the same netlist, because ngspice does not run
noise analysis under KLU. Each figure is the worst over the nine corners.

| Figure | Limit | Channel layout | Floorplan |
|---|---|---|---|
| S21 at 1 GHz | 14 to 17 dB | 13.52 dB (missed) | 14.22 dB |
| 3 dB bandwidth | at least 8 GHz | 9.76 GHz | 15.21 GHz |
| largest S11 | at most -10 dB | -7.39 dB (missed) | -10.16 dB |
| largest S22 | at most -10 dB | -10.78 dB | -12.14 dB |
| smallest mu | at least 1 | 1.183 | 1.069 |
| noise figure at 2 GHz | at most 5 dB | 6.98 dB (missed) | 5.29 dB (missed) |
| OIP3 at 2 GHz | at least 12 dBm | 16.33 dBm | 16.47 dBm |
| block area (signoff's figure) | | 0.292 mm² | 0.208 mm² |
| block outline | | 1282 by 228 um | 1150 by 180 um |
| core's devices | | strung along the row | 198 by 171 um |
| IN pin to Q1's base, drawn | 2 ohm | 27.05 ohm | 1.36 ohm |
| input loop, drawn | 100 pH | 651.7 pH | 6.5 pH |
| Q2's emitter return, drawn | 0.3 ohm and 25 pH | 0.91 ohm and 85.9 pH | 0.27 ohm and 11.0 pH |

S21 and S11 now meet their limits at every corner, and the bandwidth rose
by half. S11 meets its limit by 0.16 dB at hbt_wcs_res_wcs_125, and mu, at
1.069 at hbt_bcs_res_bcs_m40, keeps less margin than the channel layout's
1.183. The noise figure still misses at the two wcs corners at 125 C
(5.29 and 5.19 dB), where the schematic alone reads 5.00 and 4.91 dB. Every
branch and loop against its budget is given in section 3.

## 5 Cost of the wiring

The cost of the wiring at each corner is the klayout-pex figure less the
schematic's, for S21 at 1 GHz, the largest S11 from 0.1 to 6 GHz and the
noise figure at 2 GHz. The schematic figures come from `signoff sim
signoff/darlington.toml sp noise --schematic` of each commit, and the
extracted ones from the runs of section 4. The two schematics differ only in
the shape of Cin's plates, and their figures agree to 0.001 dB.

| Corner | S21 dB, channel | S21 dB, floorplan | S11 dB, channel | S11 dB, floorplan | NF dB, channel | NF dB, floorplan |
|---|---|---|---|---|---|---|
| tt_27 | -1.40 | -0.69 | +5.34 | -0.08 | +1.92 | +0.28 |
| hbt_wcs_res_wcs_m40 | -1.40 | -0.69 | +5.81 | +1.28 | +1.65 | +0.25 |
| hbt_wcs_res_wcs_125 | -1.32 | -0.62 | +4.52 | +1.75 | +1.91 | +0.28 |
| hbt_wcs_res_bcs_m40 | -1.42 | -0.71 | +2.62 | -3.06 | +1.72 | +0.26 |
| hbt_wcs_res_bcs_125 | -1.35 | -0.65 | +5.21 | +0.87 | +1.98 | +0.29 |
| hbt_bcs_res_bcs_m40 | -1.48 | -0.74 | -3.10 | -3.13 | +1.88 | +0.28 |
| hbt_bcs_res_bcs_125 | -1.39 | -0.68 | +4.85 | -0.57 | +2.15 | +0.32 |
| hbt_bcs_res_wcs_m40 | -1.47 | -0.73 | +5.34 | -1.25 | +1.81 | +0.27 |
| hbt_bcs_res_wcs_125 | -1.35 | -0.64 | +5.40 | +1.92 | +2.07 | +0.31 |

The floorplan halves the wiring's cost in S21 and cuts its cost in noise
figure to about a seventh. The S21 that is left was not broken down. The
largest differences between the extraction and the drawing lie in the
emitter paths, 0.59 ohm in Q2's emitter and 1.93 ohm from Q1's emitter to
the Q2 bases against 0.15 and 0.94 ohm drawn (section 3).

## 6 Area

The block measures 1150 by 180 um, 0.208 mm² by signoff's figure, against
1282 by 228 um and 0.292 mm² for the channel layout. The core's devices fit
in 198 by 171 um (0.034 mm²), and with the exits and the bias line the core
spans 247 by 180 um. The rest, about 0.166 mm², is the servo's row: its
rhigh resistors take about 590 um of the row (Rrb 157 um, Rra 105 um, the
four halves of the sense low-pass and integrator input 68 um each, Rsb and
Rsa2), and its ten MIM plates (Cdec, Cm, Cbk, Crl, Cst and Csb) 720 um of
the capacitor row above the channel. Halving the block needs that row
folded, with the capacitors over the channel or the resistors in two rows
around it, which this floorplan does not do. The row stands open in
signoff/pending as `letloop:floorplan:servo_row`.
