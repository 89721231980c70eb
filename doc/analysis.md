# Analysis against simulation

## 1 The analysis

The Darlington analysis in src/analysis/darlington.rs follows the gain-block
article. The loop is broken at Q1's base. The mid-band loop transmission is
equation (1), the closed-loop gain is (2) and (3), the port resistances are
Blackman's relation (4) and (5), and the sensitivities are (6) and (7). T(f)
is (9) with the high-pass of Cin in front, and the closed-loop response is
(3) with (9) in place of T_mid. The article's terms are read for this block
as given below.

| Term of the article | In the block |
|---|---|
| R_1 | Re1 |
| R_in2 | rb2 + rpi2 + (beta2 + 1)(re2 + Re2), the three Q2 devices as one |
| r_e1, r_e2 | 1/gm plus the ohmic re and the base-side resistance over beta + 1 |
| R_L | the 50 ohm load in parallel with Rbias |
| R_in1 | the 50 ohm source in parallel with Rs and Q1's base, the base node in parallel with Rb |
| R_F2 | Rf plus R_in1 |
| R_e | Re2 plus Q2's ohmic re |
| R_S of (2) | the 50 ohm port, never Rs |
| tau_in | the IN node and Q1's base (Cmu1, Cpi1 bootstrapped, the wiring at IN, inb and b1) |
| tau_out | OUT (Q2's ccs, the wiring at OUT) and Cmu2 across Q2's gain |
| tau_mid, tau_emitter | Q1's emitter node, and the inductance of Q2's emitter return; not in the article |
| tau_z1, tau_z2 | zero, because Rf has no Cmu across it here |

Each time constant is a capacitance times the resistance it sees with the
loop broken at Q1's base and every other capacitance open. Cmu2 sees Q2's
base side (Q1's emitter, the e1 wiring and rb2), OUT and the stage's gain
between them, R_b + R_out + G_m R_b R_out, and at tt_27 this term alone is
about 8.7 ps of tau_out. The article prints each factor of (9) as
(1 + j f tau / 2 pi). The analysis uses (1 + j 2 pi f tau), and a unit test
holds every factor against a single RC.

Cc1 holds Q1's collector at AC ground above 1/(2 pi Rc1 Cc1), 31 MHz at
tt_27 (509 ohm and 10.1 pF), so Cmu1 is taken to ground. S21 is twice the
article's A_CL, the gain from the source's open-circuit
voltage. Blackman's relation uses the loop transmission with the port in
question open, which is what the article's |T_mid| stands for there.

The operating point starts from OUT at the servo's target (vout_rest_v,
0.85 V), which fixes Q2's current through Rbias. Q2's emitter, Q1's emitter,
Q1's collector and Q1's base follow, with each HBT's Vbe and Ib from the
table, and every device is looked up again at the solution. The servo does
not hold Q1. Vce1 falls by about 1 + Rc1/Re1 times any rise of Q1's emitter,
and Q1 rests at 0.40 to 0.54 V at the -40 C corners (section 4). A point outside the table,
or in a cell with an absent point, is an error that names the corner, the
device and the value, and the analysis gives no figure there.

The drawn block's wiring enters where it lies. `letloop wiring` gives each
net's capacitance, counted to AC ground with its coupling, and each
branch's resistance (section 5). The branches from the IN pin to Q1's base
add to Rs, those of Q2's emitter return to Re2, the e1 branch from Q1 to
Q2 to Q2's base resistance, Rf's, Rbias's and Rc1's branches to their
resistors, and Q1's emitter branch to Re1, both at DC and in the small
signal. The loop inductance of Q2's emitter return makes the emitter
impedance Re2 + Rwire + jwL, a pole of T at (Re2 + re2 + Rwire) / (2 pi L),
and it is set to zero wherever the prediction is held against the RC
extraction.

The noise figure at 2 GHz comes from a nodal solve of the same hybrid-pi
network, with the 50 ohm source, Cin, the wiring and a noiseless 50 ohm load,
as in the noise bench. Every resistor, the wiring included, is a thermal
source at the corner's temperature, each transistor has the shot noise of
Ic and Ib and the thermal noise of rb and re, and F - 1 is summed against
the source referred to 290 K. Correlation between base and collector shot
noise, the bias node's own noise and the VBIC parasitic base resistance rbp
are left out.

The single-transistor stage of the amplifier lecture notes (section
"Single-stage feedback amplifier design") is predicted in
src/analysis/feedback_stage.rs by a nodal solve of the hybrid-pi model with
the same table.

HBT parameters come from tables/npn13g2.csv and resistor and capacitor
values from tables/passives.csv, both written by `letloop characterize` from
the kit's models. The HBT table holds Nx 1 to 10, nine currents from 0.1 to
2.8 mA per emitter and Vce of 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.4 and 1.6 V at
the five HBT corners. The table described here was written by `letloop
characterize` on this machine on 2026-12-25 at commit c6046d4, in about
8 s, and written again at commit 18a9a0f with the same rows and a corrected
header line.

A point where the kit's model gives no usable values is written as absent.
Its measured columns read `absent`, and its state column names the first of
the criteria below that it fails.

| State | Criterion |
|---|---|
| op_fails | ngspice's op does not converge at the last bias step |
| ic_off_target | Ic ends more than 0.1 % from its target after 20 fixed-point steps on Ib |
| beta_runaway | Ic/Ib exceeds twice gm rpi |
| h21_slope | \|h21\| at 40 GHz falls by less than 16 or more than 24 dB per decade |

Beta falling with current keeps Ic/Ib below 1.5 times gm rpi wherever
avalanche is weak, so beta_runaway marks points where the avalanche current
cancels much of the base current, which the hybrid-pi columns leave out. The
bound is a choice on a smooth curve, and at hbt_typ the point at 1.6 V and
0.3 mA stays in at 1.99 times. No op failed in this run. Every absent point
is absent at all ten Nx, and the table below lists them per corner, with
currents per emitter.

| Corner | Absent | At 0.3 and 0.45 V | At 1.4 and 1.6 V |
|---|---|---|---|
| hbt_typ, 27 C | 30 | 2.8 mA at 0.3 V (ic_off_target) | 0.1 and 0.2 mA at 1.6 V (beta_runaway) |
| hbt_wcs, -40 C | 30 | 2.0 and 2.8 mA at 0.3 V, 2.8 mA at 0.45 V (ic_off_target) | none |
| hbt_wcs, 125 C | 30 | 2.0 and 2.8 mA at 0.3 V (ic_off_target) | 0.1 mA at 1.6 V (beta_runaway) |
| hbt_bcs, -40 C | 70 | 2.8 mA at 0.3 V (h21_slope) | 0.1 to 0.5 mA at 1.6 V (ic_off_target), 0.7 and 1.0 mA at 1.6 V (beta_runaway) |
| hbt_bcs, 125 C | 80 | 2.8 mA at 0.3 V (ic_off_target) | 0.1 to 0.5 mA at 1.6 V (ic_off_target), 0.7 and 1.0 mA at 1.6 V and 0.1 mA at 1.4 V (beta_runaway) |

The points at low Vce are saturated. The collector resistance rcx plus rci,
104 ohm for Nx of 1 at hbt_typ, drops 0.29 V at 2.8 mA, so the B-C junction
conducts and Ic grows slowly with Ib. At hbt_typ and Nx of 1 the steps stop
with Ic/Ib at 91, against 382 at 1.0 V. These points mark where 20 steps
fall short rather than a hard limit of the model, and most of them would
also fail the h21 criterion. At 1.6 V in hbt_bcs the collector current at open base is
0.35 mA per emitter at -40 C and 0.45 mA at 125 C. A lower target would need
a negative base current, and the steps drive Ib towards zero. Between that
current and 1.0 mA, Ic/Ib is still 2.1 to 12 times gm rpi. The point at
1.4 V and 0.1 mA of hbt_bcs at 125 C, which the earlier table held, is now
absent at 2.1 times.

A lookup whose interpolation cell gives weight to an absent point fails and
names the device, corner, current and Vce. HbtModel::limits still returns
the outer bounds of the grid, which keep the trial points of the operating
point solve on the grid, but a lookup inside them can fail. At Nx 10 and 0.3
to 0.5 mA per emitter, where Q1 rests at the -40 C corners, every point from
0.3 to 1.6 V is reached at hbt_wcs and from 0.3 to 1.4 V at hbt_bcs.

The column ccs_f is the collector-substrate capacitance, cbcp of the VBIC
instance at the operating point in series with the subcircuit's Csub, both
read from ngspice. Rsub, 300 ohm plus 100 ohm per emitter across Csub, is
left out. This holds well above 1/(2 pi Rsub Csub), which lies between
12.6 GHz for Nx of 6 and 18.5 GHz for Nx of 1. Well below it Rsub carries
the current and the branch tends towards cbcp alone, so near 10 GHz ccs_f
reads low. ccs_f ranges from 0.90 to 4.97 fF. It grows with Nx up to Nx of
8 or 9 and falls at Nx of 10, because Csub shrinks by 1.5 fF per emitter.
The analysis puts Q2's ccs_f at OUT.

## 2 Results at the typical corner

The tables of sections 2 and 4 were printed by `make compare` (`letloop
compare` with both descriptions and `--corners`) on 2026-12-25, at the code
of commit e270f47, with the extraction of that commit by klayout-pex 0.11.1.
The `.ci/run` of commit e899cf0 on a fresh clone (CI budget, section 9)
printed the same tables, figure for figure.
The comparison's own sweep runs from 50 MHz to 105.7 GHz, and the
prediction searches for the 3 dB fall up to 100 GHz. A figure that one side
cannot state is "not compared", which counts as a miss and stands in
signoff/pending. The feedback stage is compared at tt_27 on its schematic.

| Design | Figure | Predicted | ngspice | Difference |
|---|---|---|---|---|
| feedback_stage | S21 at 1 GHz | 9.89 dB | 9.89 dB | -0.00 dB |
| feedback_stage | Rin at 1 GHz | 65.7 ohm | 65.7 ohm | +0.0 % |
| feedback_stage | Rout at 1 GHz | 53.3 ohm | 53.3 ohm | +0.1 % |
| feedback_stage | 3 dB bandwidth | 49.8 GHz | 50.2 GHz | -0.8 % |
| darlington, schematic | S21 at 1 GHz | 16.4 dB | 16.2 dB | +0.2 dB |
| darlington, schematic | Rin at 1 GHz | 45.8 ohm | 46.4 ohm | -1.3 % |
| darlington, schematic | Rout at 1 GHz | 34.8 ohm | 34.2 ohm | +1.8 % |
| darlington, schematic | 3 dB bandwidth | 36.5 GHz | 33.9 GHz | +7.7 % |
| darlington, extracted | S21 at 1 GHz | 15.4 dB | 14.8 dB | +0.6 dB |
| darlington, extracted | Rin at 1 GHz | 55.9 ohm | 60.6 ohm | -7.8 % |
| darlington, extracted | Rout at 1 GHz | 41.4 ohm | 42.7 ohm | -3.0 % |
| darlington, extracted | 3 dB bandwidth | 12.7 GHz | 12.5 GHz | +1.6 % |

The drawn block's wiring takes 1.0 dB of S21 at tt_27 in the prediction
and 1.4 dB in ngspice, and about two thirds of the bandwidth in both. Most
of the bandwidth goes at the input, where the 27 ohm from the IN pin to
Q1's base and the 285 fF of IN, inb and b1 raise tau_in from 0.9 to
14.9 ps, and at OUT, where the 134 fF of wiring and Rf's wiring add 5.8 ps
to tau_out.

## 3 Differences by figure

Gain agrees within 0.3 dB on the schematic and reads 0.6 to 0.8 dB high on
the extracted netlist. Equation (3) leaves out the direct path through Rf,
which is of the schematic's size. On the extracted netlist Q2's emitter
path carries about 0.42 ohm more than the estimate, because klayout-pex
ties each emitter terminal to one finger (section 5), and e1 from Q1 to Q2
1.3 ohm more. How much of the residue each accounts for was not measured.

Input resistance reads 1 to 4 percent low on the schematic and 7 to 9
percent low on the extracted netlist, output resistance within 5 percent
on both. The analysis leaves out Q2's output resistance (the table has no
output conductance) and the direct path through Rf.

The Darlington's 3 dB bandwidth is now stated at every corner, and reads 5
to 14 percent high on the schematic and -2 to +7 percent on the extracted
netlist. Without Cmu2 across Q2's gain the prediction did not fall 3 dB by
100 GHz (the earlier runs of this section). Q2's collector-substrate
capacitance at OUT lowers it by about 4 percent at tt_27. The capacitance of the
resistor bodies at OUT (the kit's rppd model gives Rbias about 15 fF there
on the schematic) and the collector capacitance of the clamp Qsh are left
out, which is one reason the schematic reads high.

The predicted loop transmission with both ports terminated stays below 1 at
every frequency, so T(f) has no unity crossing and the phase margin is not
defined (`letloop compare` prints "none"). No phase margin is measured in
ngspice.

The simulated noise figure comes from the noise bench's own deck
(tb/noise.sp, with noiseless source and load resistors), so it is the
bench's figure. It is compared on the extracted netlist at the two
HBT-wcs corners at 125 C, where the prediction reads 0.33 and 0.32 dB low
(6.48 against 6.81 dB and 6.66 against 6.98 dB). The shares of F - 1 were
held against ngspice's own list of noise sources once, outside CI, on the
schematic at tt_27 (`noise v(p2) vsrc_ext dec 1 2e9 2e9 1` on the bench's
deck, run on 2026-12-25). The table below gives F - 1 by source. The
prediction reads 3.25 dB there against 3.56 dB.

| Source | Predicted | ngspice |
|---|---|---|
| Q1 rb (rbx and rbi) | 0.310 | 0.308 |
| Rf | 0.171 | 0.171 |
| Q1 collector shot | 0.160 | 0.159 |
| Q2, all sources but rbp | 0.195 | 0.193 |
| Q1 re | 0.089 | 0.089 |
| Rb | 0.085 | 0.086 |
| Re2 | 0.057 | 0.057 |
| Rs | 0.021 | 0.021 |
| Re1 | 0.017 | 0.017 |
| Q1 rbp | left out | 0.115 |
| Q2 rbp | left out | 0.042 |

Every source the analysis holds agrees within 2 percent. The difference is
the VBIC parasitic base resistance rbp, which ngspice lists with about 9
percent of the block's noise for Q1 and 3 percent for Q2. rbp lies between
the parasitic PNP's base and the collector, and how its noise reaches the
output in ngspice's VBIC was not found, so it is not added.

## 4 Corners

The Darlington is compared at the nine corners on the schematic netlist,
with no wiring in the prediction, and on the klayout-pex netlist that the
benches run, with the wiring estimate and no inductance. The tables below
give predicted and simulated figures. No figure misses its 1 dB or
20 percent allowance on either netlist.

| Corner | S21 dB | Rin ohm | Rout ohm | BW GHz |
|---|---|---|---|---|
| tt_27 | 16.4 / 16.2 | 45.8 / 46.4 | 34.8 / 34.2 | 36.5 / 33.9 |
| hbt_wcs_res_wcs_m40 | 16.7 / 16.6 | 49.6 / 50.2 | 38.0 / 37.3 | 33.3 / 31.7 |
| hbt_wcs_res_wcs_125 | 15.5 / 15.2 | 61.1 / 62.7 | 46.0 / 45.1 | 24.4 / 21.5 |
| hbt_wcs_res_bcs_m40 | 16.2 / 16.0 | 39.9 / 40.5 | 29.9 / 29.5 | 39.4 / 37.3 |
| hbt_wcs_res_bcs_125 | 15.1 / 14.9 | 48.2 / 49.0 | 35.7 / 35.0 | 29.1 / 25.8 |
| hbt_bcs_res_bcs_m40 | 16.8 / 16.7 | 35.3 / 35.8 | 26.8 / 26.5 | 54.1 / 50.9 |
| hbt_bcs_res_bcs_125 | 15.7 / 15.4 | 44.1 / 45.0 | 33.1 / 32.6 | 37.2 / 33.3 |
| hbt_bcs_res_wcs_m40 | 17.4 / 17.2 | 44.5 / 45.0 | 34.5 / 34.0 | 44.7 / 42.5 |
| hbt_bcs_res_wcs_125 | 16.0 / 15.7 | 56.6 / 58.7 | 43.0 / 42.6 | 30.6 / 27.2 |

On the extracted netlist the noise figure is also compared at the two
corners named in section 3.

| Corner | S21 dB | Rin ohm | Rout ohm | BW GHz | NF dB |
|---|---|---|---|---|---|
| tt_27 | 15.4 / 14.8 | 55.9 / 60.6 | 41.4 / 42.7 | 12.7 / 12.5 | |
| hbt_wcs_res_wcs_m40 | 15.8 / 15.2 | 60.0 / 64.8 | 44.9 / 46.2 | 11.9 / 11.9 | |
| hbt_wcs_res_wcs_125 | 14.6 / 13.8 | 71.8 / 78.1 | 52.9 / 53.3 | 10.4 / 9.76 | 6.48 / 6.81 |
| hbt_wcs_res_bcs_m40 | 15.2 / 14.6 | 49.5 / 53.8 | 36.2 / 37.6 | 13.3 / 13.3 | |
| hbt_wcs_res_bcs_125 | 14.2 / 13.5 | 58.1 / 63.0 | 42.1 / 42.9 | 11.7 / 11.1 | 6.66 / 6.98 |
| hbt_bcs_res_bcs_m40 | 15.8 / 15.2 | 44.9 / 49.0 | 33.3 / 34.8 | 15.1 / 15.3 | |
| hbt_bcs_res_bcs_125 | 14.7 / 14.0 | 54.0 / 58.8 | 39.4 / 40.6 | 13.1 / 12.6 | |
| hbt_bcs_res_wcs_m40 | 16.4 / 15.8 | 55.0 / 59.6 | 41.6 / 43.2 | 13.4 / 13.6 | |
| hbt_bcs_res_wcs_125 | 15.1 / 14.3 | 67.2 / 73.7 | 50.0 / 50.9 | 11.5 / 11.0 | |

The operating point is compared beside the figures, OUT and each
instance's Ic and Vce, with a miss where a current differs by more than 10
percent or a voltage by more than 50 mV. None misses. On the schematic
every Q1 current agrees within 0.5 percent and every Q1 Vce within 12 mV,
and Q2's current reads up to 5.0 percent high at the 125 C corners, where
ngspice rests OUT up to 19 mV above the servo's target. On the extracted
netlist Q1's Vce reads 12 to 35 mV high and the three Q2 devices differ
from each other by up to 8 percent, which the analysis, with one Q2 current,
cannot state. Q1 rests at 0.40 to 0.49 V of Vce at the four -40 C corners
of the extracted netlist in ngspice (0.47 to 0.54 V on the schematic),
inside the table that now reaches 0.3 V.

## 5 Wiring of the drawn block

`letloop wiring design/darlington.toml` draws the block in memory with the
layout writer, which records every metal shape it draws with its net and
every piece of a net's current path (a bar of metal, a stack of cuts, a
contact bar) between two nodes. The layer stack is read from the kit's ITF
file (libs.tech/parasitics/itf/sg13g2_typ.itf under PDK_ROOT): the height
of each level is the sum of the dielectrics below it, and the sheet and cut
resistances are its RPSQ and RPV. Nothing of the stack is typed into the
code, and a shape on a level that the stack does not hold is an error that
names the level.

A net's capacitance has three parts. The shapes are laid on one grid made
of all their edges, and each cell of a net's metal faces the first metal
below it: the same net adds nothing, another net couples across the
dielectric between them, and no metal leaves the substrate, each as a
parallel plate through the series of dielectrics. Each outer edge adds the
fringe term of the line-to-ground formula of C. P. Yuan and T. N. Trick
("A simple formula for the estimation of the capacitance of
two-dimensional interconnects in VLSI circuits", IEEE Electron Device
Letters, 1982), half of the two-edge term for every edge, towards whatever
lies below the cell just outside it. Facing side walls of two nets on one
level, at most 3 um apart, couple as a parallel plate of the metal's
thickness. Inside a MIM capacitor the top plate does not couple to the
bottom plate, because that is the device itself. A branch's resistance is
the nodal solution of the net's pieces between two groups of ends, each
group shorted (all of a device's terminals on the net, or the port's pin).
A resistor's end is its poly head, so its contact bar counts. A loop's
inductance is the shortest drawn path through its branches, each straight
run taken as a bar of rectangular section with F. W. Grover's formula
(Inductance Calculations, straight conductors of rectangular section),
L = mu0 l / 2 pi [ln(2 l / (w + t)) + 0.50049 + (w + t) / 3 l]. Mutual
inductance between the runs and with the return path is left out, so the
figure is the forward path's own inductance.

The description sets a budget on every branch and every loop, and
`letloop wiring` judges each one on the drawn figures at every run, with or
without `--check`. The budgets belong to the layout. They state what the
drawing is meant to reach and are never the specification's limits. The
keys and the rows of `signoff/pending` that hold a miss are given below.

| Entry | Key | Bound | Pending row |
|---|---|---|---|
| `[[branch]]` | `budget_ohm` | drawn resistance of the branch | `letloop:wiring:budget:BRANCH` |
| `[[loop]]` | `budget_ph` | drawn inductance of the loop | `letloop:wiring:budget:LOOP` |
| `[[loop]]` | `budget_ohm` (optional) | sum of the drawn resistance of the loop's branches | `letloop:wiring:budget:LOOP:route` |

A budget must be a finite number of at least zero. One that is missing or
not such a number is a load error that names the entry. The command prints every figure against
its budget and names the largest miss as a multiple of its budget. It fails
when a miss has no pending row or a pending budget row has nothing missing
under it.

`letloop wiring --check build/pex` holds the table against the klayout-pex
extraction. A net's capacitance is compared with the sum of every capacitor
on that net in klayout-pex's capacitor table, to the substrate and to
other nets. A branch's resistance is compared with the DC resistance that
ngspice measures on the full (not TICER-reduced) extracted netlist: the
net's resistors are copied into a deck, the extracted terminals of each end
are tied together by 0 V sources and 1 A is driven through. Unnamed
extracted nets and the instances of each device are matched to the
description by model, size and the nets they join. Agreement must be
within 20 percent on every net above 5 fF and every branch above 0.5 ohm,
and every miss stands in `signoff/pending` under `letloop:wiring:NAME`.
The comparison passes over the budget rows. `make test` runs the check
after the extraction.

The tables below were printed by `letloop wiring design/darlington.toml
--check build/pex` on 2026-12-25, outside CI, on the klayout-pex 0.11.1
extraction of the RF floorplan (Floorplan of the gain block). The estimate
counts the metal inside each npn13G2 cell (its strips and the emitter's
Metal1 fingers) on the net of the terminal it belongs to.

| Net | Estimated fF | Extracted fF | Difference % |
|---|---|---|---|
| IN | 47.37 | 41.90 | +13.1 |
| OUT | 50.74 | 60.60 | -16.3 |
| VCC | 474.69 | 523.74 | -9.4 |
| VSS | 874.28 | 886.97 | -1.4 |
| b1 | 16.99 | 21.53 | -21.1 (miss) |
| bias | 308.45 | 298.63 | +3.3 |
| c1 | 59.53 | 61.83 | -3.7 |
| cf | 79.14 | 89.93 | -12.0 |
| e1 | 64.66 | 76.22 | -15.2 |
| e2 | 98.78 | 121.97 | -19.0 |
| fa | 77.87 | 84.73 | -8.1 |
| fb | 80.82 | 88.31 | -8.5 |
| gi | 129.10 | 131.56 | -1.9 |
| inb | 104.20 | 92.82 | +12.3 |
| ka | 28.86 | 33.29 | -13.3 |
| kb | 25.27 | 29.52 | -14.4 |
| kc | 18.06 | 21.29 | -15.1 |
| kn | 28.33 | 30.66 | -7.6 |
| m1 | 104.53 | 115.89 | -9.8 |
| m2 | 38.06 | 40.23 | -5.4 |
| m3 | 33.87 | 35.74 | -5.2 |
| rd | 105.11 | 114.25 | -8.0 |
| rl | 188.56 | 133.09 | +41.7 (miss) |
| rm | 15.52 | 17.87 | -13.2 |
| sa | 36.92 | 38.22 | -3.4 |
| sd | 118.97 | 125.89 | -5.5 |
| sl | 134.76 | 99.34 | +35.7 (miss) |
| sm | 15.44 | 17.83 | -13.4 |
| t | 116.01 | 122.88 | -5.6 |

The branches, estimated and measured by ngspice on the extracted netlist,
are given below. Q1's and Q2's terminals, the pins and the point where the
wiring meets a capacitor's tab are the ends.

| Branch | Estimated ohm | Extracted ohm | Difference % |
|---|---|---|---|
| e2:Q2-Re2 | 0.15 | 0.59 | -74.8 (miss) |
| VSS:Re2-pin | 0.12 | 0.11 | +6.8 (both below 0.5 ohm) |
| OUT:pin-Q2 | 0.28 | 0.40 | -29.2 (both below 0.5 ohm) |
| OUT:Rbias-Q2 | 0.38 | 0.48 | -21.5 (both below 0.5 ohm) |
| OUT:pin-Rf | 2.99 | 2.91 | +2.7 |
| IN:pin-Rf | 3.55 | 3.60 | -1.4 |
| IN:pin-Cin | 0.01 | 0.11 | -91.2 (both below 0.5 ohm) |
| inb:Cin-Rs | 0.40 | 0.51 | -21.8 (miss) |
| b1:Rs-Q1 | 0.95 | 0.95 | -0.7 |
| e1:Q1-Q2 | 0.94 | 1.93 | -51.2 (miss) |
| e1:Q1-Re1 | 1.23 | 2.34 | -47.4 (miss) |
| c1:Rc1-Q1 | 1.31 | 1.78 | -26.3 (miss) |
| VCC:pin-Rbias | 0.33 | 0.35 | -4.2 (both below 0.5 ohm) |
| VCC:pin-Rc1 | 1.58 | 1.59 | -0.2 |

The loops are estimated from the same drawing and cannot be compared,
because the extraction holds no inductance.

| Loop | Branches | Length um | Inductance pH |
|---|---|---|---|
| q2_emitter | e2:Q2-Re2, VSS:Re2-pin | 27.3 | 11.0 |
| out | OUT:pin-Q2 | 19.4 | 6.1 |
| in | IN:pin-Cin, inb:Cin-Rs, b1:Rs-Q1 | 18.7 | 6.5 |

Eight rows miss. Four are the emitter and collector branches of Q1 and Q2.
klayout-pex ties each npn13G2 terminal to one point, and for the emitter
that point lies on one of the cell's ten Metal1 fingers. All of a device's
current then crosses that finger's Via1 cuts, 1.15 ohm from the terminal to
the emitter plate of each Q2 device (a nodal solve of the channel layout's
extraction outside CI), where ten fingers in parallel would give about a
tenth of that. Where the extraction puts Q1's collector terminal was not
traced. The channel layout hid these rows behind tens of ohms of track,
and the short wiring of the floorplan shows them. inb:Cin-Rs is 0.11 ohm
short of the extraction, which places Cin's terminal elsewhere on the plate
than the point where the estimate ends the branch. b1 misses by 4.5 fF, of
which klayout-pex puts 3.7 fF between the two poly heads of Rs and inb.
rl and sl are the Metal5 bottom plates of Cm and Cst. klayout-pex's
capacitor table gives each of those plates about 8 to 10 fF to the
substrate, against 32 fF for each same-size plate of Cin and Cbk, and the
estimate gives them all the same. The cause was not found.

The channel layout that came before the floorplan put 27 ohm and 0.65 nH
between the IN pin and Q1's base, 0.91 ohm and 86 pH in Q2's emitter
return, and 4.5 ohm between Q1's emitter and the Q2 bases (`letloop wiring`
at commit 92413b5). Floorplan of the gain block gives those figures beside
the present ones and what the change bought.

## 6 Emitter inductance

The loop of Q2's emitter return was 85.9 pH in the channel layout and is
11.0 pH in the RF floorplan (section 5). In the
analysis it is a pole of T at (Re2 + re2 + Rwire) / (2 pi L). The unit test
`fifty_picohenry_in_q2_emitter_lowers_the_bandwidth` (tests/drawn_block.rs)
adds 50 pH to the channel layout's wiring at tt_27, and the predicted
bandwidth falls from 12.66 to 11.93 GHz, 5.8 percent. The plan asks for a
fall of 10 to 30 percent, after the review's bench probe (12.9 to 10.5 GHz
with 50 pH between the VSS pin and ground), so the test stands as a miss in
signoff/pending (letloop:analysis:emitter_50ph).

The same case was run once in ngspice, outside CI, on the klayout-pex
netlist at tt_27 (2026-12-25), with the inductance in series with Q2's
emitters on new nodes as design review finding 6.1 asks: 150 pH in series
with each of the three emitters, or 50 pH for the three together. The
results are given below.

| Inductance | ngspice bandwidth | Fall | Predicted fall |
|---|---|---|---|
| none | 12.52 GHz | | |
| 50 pH | 11.41 GHz | 8.9 % | 5.8 % |
| 85.9 pH | 10.16 GHz | 18.9 % | 19 % |

The emitter form falls less than the review's probe, whose inductor at the
VSS pin also rang with the decoupling. The analysis's fall for 50 pH is 3
points short of ngspice's.

## 7 Loop gain

### 7.1 The bench

The loop-gain bench, tb/loopgain.sp, breaks the loop at Q1's base, where
the article breaks it, with Tian's double-injection probe. `letloop build
--loop-probe` writes the schematic with the probe as build/loop/darlington.spice,
and `letloop loop-probe DESIGN NETLIST --out FILE` puts the same probe into
the klayout-pex netlist. In both, Q1's base terminal moves to a new node,
loop_q1b, a zero-volt source vloop runs from there to the node of the base
net that the terminal was on (b1 on the schematic, one node of b1 on the
extraction), and a zero-amp source iloop injects into that node. The
converter fails on a netlist whose Q1 instance is missing or found twice
(views::probe, its unit tests). The netlists without a probe are unchanged,
and signoff's rebuilt check still compares the committed schematic.

The deck places three copies of the block, one for each termination: both
ports in 50 ohm, IN open, and OUT open. A first `ac` sweep drives every
vloop with 1 V, a second drives every iloop with 1 A, both from 10 MHz to
100 GHz at 40 points a decade (161 points), with ngspice's KLU solver.
`letloop measure loopgain` forms the return ratio by Middlebrook's general
feedback theorem, the form of Tian's method used here:

    Tv = (1 - v(loop_q1b)) / v(loop_q1b)         voltage injection
    Ti = (1 + i(vloop)) / (-i(vloop))             current injection
    -T = (Tv Ti - 1) / (Tv + Ti + 2)

-T is positive at mid-band and 1 - T = 1 + (-T). For a loop of gain A that
drives the break through Zs into a load Zd, this gives -A Zd / (Zd + Zs)
for any Zd and Zs, where either injection alone does not (unit test
return_ratio_of_a_bilateral_break).

The figures are the same code on both sides (analysis::loopgain). With both
ports terminated, |T| and the phase of -T at 0.1, 1, 3 and 10 GHz
(interpolated in log magnitude and in phase against log frequency, the phase
followed without a jump from 10 MHz) and the smallest |1 - T| over the
sweep with its frequency. With IN open and with OUT open, the first
frequency where |T| falls through 1 and the phase margin there, 180 degrees
plus the phase of -T. A loop with no such crossing is printed as absent
with the reason, and the comparison calls it "not compared".

The analysis gives -T from (9) in each termination with that termination's
own T_mid of (1) and its own time constants: each node resistance is
formed again with the open port's resistance infinite. It is sampled at
the same 161 frequencies. For the klayout-pex netlist the prediction
carries the drawn block's wiring, with the inductance at zero, as in
section 4. Blackman's relation for the predicted Rin and Rout of the
earlier sections still uses the open-port T_mid with the terminated time
constants; that was left as it was.

### 7.2 Hand check

The unit test hand_check_on_a_known_loop runs tb/loopgain.sp itself on a
test loop in place of the block: a transconductance of 100 mS into 200 ohm
and 0.4 pF (with the OUT port's 50 ohm across it when OUT is terminated),
a buffer, a second pole of 100 ohm and 0.1 pF, a buffer, and 500 ohm into
the base net, which Q1's side loads with 1 kohm (with the IN port's 50 ohm
across it when IN is terminated). Both sides of the break are finite, so
neither injection alone gives the loop. In all three terminations the
bench's magnitudes at the four frequencies, the smallest |1 - T| and the
unity crossing agree with the hand formula within 1 percent, and the
phases and margins within 1 degree. Further unit tests give a two-pole loop
of gain 6 whose crossing is solved by hand, a loop with no crossing, a loop
that crosses twice (the first fall is kept), and records that are cut
short, garbled, missing a column, on shifted frequencies or damaged in one
of the two files, each of which must fail.

### 7.3 Results

The tables below are those that `letloop compare --corners` printed on
2026-12-25 on this machine from the committed tables and the klayout-pex
extraction of the description as committed. The limits are 20 percent on
magnitudes, |1 - T| and crossing frequencies, and 10 degrees on phases and
margins.

Schematic netlist, both ports in 50 ohm:

```
corner                 t_mag_0g1       t_mag_1g        t_mag_3g        t_mag_10g       one_minus_t_min   misses
                          pred     sim    pred     sim    pred     sim    pred     sim     pred      sim
tt_27                    0.732   0.700   0.749   0.738   0.739   0.725   0.650   0.625    0.901    0.899
hbt_wcs_res_wcs_m40      0.689   0.667   0.700   0.691   0.690   0.679   0.600   0.579    0.908    0.902
hbt_wcs_res_wcs_125      0.532   0.478   0.540   0.523   0.529   0.509   0.437   0.404    0.923    0.931
hbt_wcs_res_bcs_m40      0.830   0.791   0.858   0.844   0.847   0.830   0.743   0.719    0.889    0.881
hbt_wcs_res_bcs_125      0.657   0.609   0.679   0.667   0.667   0.650   0.560   0.527    0.905    0.912
hbt_bcs_res_bcs_m40      0.960   0.914   0.993   0.977   0.985   0.967   0.902   0.877    0.879    0.866
hbt_bcs_res_bcs_125      0.734   0.670   0.760   0.741   0.750   0.729   0.661   0.626    0.901    0.906
hbt_bcs_res_wcs_m40      0.785   0.759   0.798   0.788   0.791   0.778   0.719   0.698    0.901    0.891
hbt_bcs_res_wcs_125      0.586   0.509   0.596   0.571   0.588   0.560   0.511   0.473    0.920    0.928
```

```
corner                 t_phase_0g1 deg   t_phase_1g deg  t_phase_3g deg  t_phase_10g deg   misses
                           pred      sim    pred     sim    pred     sim     pred      sim
tt_27                      12.4     11.5    -2.8    -3.4   -11.8   -13.5    -38.0    -42.5
hbt_wcs_res_wcs_m40        10.4      9.6    -3.2    -3.9   -12.5   -14.2    -39.7    -44.2
hbt_wcs_res_wcs_125        10.5     15.2    -4.1    -4.2   -15.3   -17.3    -47.1    -52.1
hbt_wcs_res_bcs_m40        14.8     12.8    -2.6    -3.2   -11.8   -13.5    -38.2    -42.5
hbt_wcs_res_bcs_125        15.0     14.7    -3.4    -4.0   -14.3   -16.4    -45.0    -50.2
hbt_bcs_res_bcs_m40        14.8     12.9    -1.7    -2.3    -9.2   -10.6    -30.8    -34.5
hbt_bcs_res_bcs_125        14.9     15.3    -2.5    -2.8   -11.6   -13.2    -37.5    -41.9
hbt_bcs_res_wcs_m40        10.5      9.8    -2.3    -2.8    -9.8   -11.3    -32.1    -36.1
hbt_bcs_res_wcs_125        10.5     17.4    -3.2    -2.8   -12.4   -13.9    -39.5    -43.7
```

Schematic netlist, IN open and OUT open:

```
corner                 in_open_unity GHz   in_open_margin deg  out_open_unity GHz  out_open_margin deg   misses
                            pred       sim      pred       sim      pred       sim       pred        sim
tt_27                       40.4      27.7      37.8      35.9      12.9      11.6      101.4      101.4 in_open_unity
hbt_wcs_res_wcs_m40         36.5      25.6      38.7      35.9      11.5      10.4      102.2      102.2 in_open_unity
hbt_wcs_res_wcs_125         27.3      18.9      46.2      45.7      7.18      6.09      110.7      114.7 in_open_unity
hbt_wcs_res_bcs_m40         41.4      29.0      36.3      34.3      14.7      13.4       98.4       97.1 in_open_unity
hbt_wcs_res_bcs_125         31.7      21.9      42.7      42.7      9.61      8.45      105.8      107.7 in_open_unity
hbt_bcs_res_bcs_m40         56.8      38.8      32.6      30.1      21.5      19.5       94.4       91.4 in_open_unity
hbt_bcs_res_bcs_125         42.0      28.7      39.6      39.0      13.2      11.6      102.5      103.9 in_open_unity
hbt_bcs_res_wcs_m40         49.4      33.9      35.4      32.2      16.5      14.8       98.6       97.4 in_open_unity
hbt_bcs_res_wcs_125         35.8      24.5      43.3      42.5      9.70      8.20      107.5      111.4 in_open_unity
```

klayout-pex netlist, both ports in 50 ohm:

```
corner                 t_mag_0g1       t_mag_1g        t_mag_3g        t_mag_10g       one_minus_t_min   misses
                          pred     sim    pred     sim    pred     sim    pred     sim     pred      sim
tt_27                    0.578   0.526   0.587   0.544   0.549   0.510   0.314   0.293    0.892    0.878
hbt_wcs_res_wcs_m40      0.549   0.504   0.554   0.516   0.515   0.481   0.288   0.270    0.899    0.885
hbt_wcs_res_wcs_125      0.436   0.378   0.439   0.405   0.405   0.372   0.215   0.191    0.907    0.905
hbt_wcs_res_bcs_m40      0.646   0.584   0.661   0.611   0.618   0.573   0.354   0.331    0.884    0.866
hbt_wcs_res_bcs_125      0.525   0.468   0.538   0.499   0.499   0.462   0.273   0.246    0.891    0.886
hbt_bcs_res_bcs_m40      0.729   0.654   0.747   0.685   0.705   0.650   0.429   0.405    0.877    0.856
hbt_bcs_res_bcs_125      0.579   0.507   0.594   0.546   0.557   0.512   0.324   0.296    0.886    0.878
hbt_bcs_res_wcs_m40      0.614   0.559   0.619   0.573   0.582   0.542   0.345   0.329    0.894    0.876
hbt_bcs_res_wcs_125      0.476   0.399   0.480   0.436   0.448   0.407   0.253   0.227    0.903    0.900
```

```
corner                 t_phase_0g1 deg   t_phase_1g deg  t_phase_3g deg  t_phase_10g deg   misses
                           pred      sim    pred     sim    pred     sim     pred      sim
tt_27                      11.2      9.3   -10.5   -11.3   -34.3   -36.1    -97.2   -103.9
hbt_wcs_res_wcs_m40         9.3      7.7   -11.1   -11.8   -35.2   -37.1    -98.9   -105.9
hbt_wcs_res_wcs_125         9.3     12.8   -12.2   -12.7   -38.7   -41.3   -107.7   -114.8
hbt_wcs_res_bcs_m40        13.4     10.4   -10.2   -11.0   -33.9   -35.7    -96.1   -103.2
hbt_wcs_res_bcs_125        13.6     12.2   -11.2   -12.1   -36.8   -39.5   -103.8   -111.1
hbt_bcs_res_bcs_m40        13.5     10.5    -9.2    -9.7   -31.0   -32.1    -89.3    -94.9
hbt_bcs_res_bcs_125        13.6     12.8   -10.2   -10.7   -33.9   -35.7    -97.2   -103.3
hbt_bcs_res_wcs_m40         9.4      7.8   -10.0   -10.5   -32.3   -33.5    -92.1    -97.7
hbt_bcs_res_wcs_125         9.3     14.8   -11.2   -11.1   -35.7   -37.5   -101.1   -107.1
```

klayout-pex netlist, IN open and OUT open:

```
corner                 in_open_unity GHz   in_open_margin deg  out_open_unity GHz  out_open_margin deg   misses
                            pred       sim      pred       sim      pred       sim       pred        sim
tt_27                       5.96      6.27      71.3      64.7      5.11      4.40       90.2       97.6
hbt_wcs_res_wcs_m40         5.56      5.89      72.3      65.5      4.69      4.06       91.7       98.7
hbt_wcs_res_wcs_125         4.42      4.58      78.2      73.1      3.31      2.60      104.7      116.2 out_open_unity out_open_margin
hbt_wcs_res_bcs_m40         6.56      6.85      68.4      61.6      5.65      4.93       87.1       93.6
hbt_wcs_res_bcs_125         5.37      5.55      73.3      67.5      4.20      3.46       98.2      107.3 out_open_unity
hbt_bcs_res_bcs_m40         7.59      8.00      66.7      59.8      7.04      6.29       80.0       85.9
hbt_bcs_res_bcs_125         6.09      6.35      71.5      65.7      5.21      4.38       91.2      100.4
hbt_bcs_res_wcs_m40         6.37      6.80      71.0      64.1      5.85      5.16       84.9       91.6
hbt_bcs_res_wcs_125         4.97      5.17      76.7      71.9      4.10      3.27       98.0      110.1 out_open_unity out_open_margin
```

With both ports terminated |T| stays below 1 at every corner (0.41 to 0.98
at 1 GHz in ngspice), so no crossing exists and the loop is judged by -T itself and by the
smallest |1 - T|, 0.86 to 0.93. Every magnitude, phase and |1 - T| of the
terminated loop agrees within its limit on both netlists. The prediction
is high in magnitude throughout, by 1 to 19 percent, most at 0.1 GHz at
125 C (0.476 against 0.399 on the extraction at hbt_bcs_res_wcs_125, near
the limit), and 4 to 7 degrees short in phase at 10 GHz. The largest phase difference is at 0.1 GHz at the 125 C
corners of the schematic (6.9 degrees at hbt_bcs_res_wcs_125), where Cin's
high-pass still turns the phase.

The two loops of Blackman's relation have a loop gain of 4.5 (IN open) and
2.5 (OUT open) at 1 GHz on the schematic at tt_27, against the hand
estimate near 6 of the plan. Their phase margins are 30 to 46 degrees with
IN open and above 90 degrees with OUT open on the schematic, and 60 to 73
and 86 to 116 degrees on the extraction. After extraction the IN-open
crossing falls from 18.9 to 38.8 GHz to 4.6 to 8.0 GHz, because the input
wiring's capacitance (section 5) sits on the IN node, which is no longer
held by 50 ohm.

Three rows miss and stand in signoff/pending:

- in_open_unity on the schematic, at all nine corners (worst
  hbt_bcs_res_bcs_m40, 56.8 GHz predicted, 38.8 GHz simulated). The
  margins agree, the crossing does not: at tt_27 (9) gives |T| of 3.72 at
  -55 degrees at 10 GHz where the bench gives 3.68 at -71 degrees, and
  1.54 at 30 GHz where the bench gives 0.87. With IN open the schematic's
  IN node holds no capacitance, so the loop reaches 30 GHz before it
  crosses. Q1's base then sees about 230 ohm (Rs, Rf and OUT's load), and
  tau_in takes Cpi1 bootstrapped by Q1's emitter load at DC, Re1 in
  parallel with Q2's input, about 240 ohm, which leaves 1.8 fF of Cpi1's
  53 fF. Near 30 GHz Q2's input capacitance (178 fF for the three devices,
  30 ohm at 30 GHz) takes that load down, and Cpi1 comes back. In a trial
  outside the product, with the bootstrap formed with 30 ohm and then
  10 ohm in place of 240 ohm at tt_27, the predicted IN-open crossing fell
  from 40.4 to 34.1 and 28.8 GHz (27.7 GHz in ngspice), and the terminated
  loop and the OUT-open crossing moved by 1 percent or less. A time
  constant of (9) cannot carry a capacitance whose bootstrap falls with
  frequency, so the trial was not kept, and the row stays listed.
- out_open_unity and out_open_margin on the klayout-pex netlist, at three
  and two corners (worst 3.31 against 2.60 GHz at hbt_wcs_res_wcs_125, and
  98.0 against 110.1 degrees at hbt_bcs_res_wcs_125). With OUT open, OUT's
  time constant sets the crossing, and the analysis leaves out two
  capacitances there: Qsh's collector (the clamp, an npn13G2 of Nx = 10)
  and the body capacitance of Rbias (the kit's rppd model gives about
  90 aF per um2 and 25 aF per um, near 8 fF at each end of each of the two
  10.5 um by 14.3 um devices).

To see what those capacitances cost, the bench was run once outside CI on
the probed schematic at tt_27 with Qsh removed, with Rbias as ideal
resistors of the same value (2 x 360.234 ohm, the tables' value at tt_27),
and with both. The figures are given below.

| Schematic at tt_27 | IN-open crossing | IN-open margin | OUT-open crossing | OUT-open margin |
|---|---|---|---|---|
| as drawn | 27.7 GHz | 35.9 deg | 11.6 GHz | 101.4 deg |
| without Qsh | 28.3 GHz | 36.5 deg | 12.7 GHz | 100.1 deg |
| Rbias ideal | 28.1 GHz | 36.4 deg | 12.3 GHz | 100.8 deg |
| both | 28.7 GHz | 37.1 deg | 13.5 GHz | 99.4 deg |
| predicted | 40.4 GHz | 37.8 deg | 12.9 GHz | 101.4 deg |

Without them the OUT-open crossing rises 16.6 percent, past the predicted
12.9 GHz, so on the schematic these two capacitances account for the
OUT-open difference, and they are the next terms that the analysis needs
at OUT. The same run was not made on the klayout-pex netlist, where the
rows miss. The IN-open
crossing moves by 3.5 percent only, so the IN-open miss does not come from
them.

## 8 Speed

`letloop speed` evaluates the description as it stands as one candidate of
a sizing search, each evaluation at all nine corners and every figure that
the comparison states (S21, Rin, Rout, bandwidth, noise figure, rest point
and the three loops of section 7), with the loop inductances in. It times
the analysis with the candidate drawn in memory each time and its wiring
estimated from the drawing, as the sizing step will evaluate it, and the
analysis alone with the wiring of one drawing. It then runs ngspice's sp
deck of the comparison (operating point and S-parameters from 50 MHz to
105.7 GHz) on the schematic at the nine corners, one after the other, and
reads each run back. Counts, not times, bound the run.

It was run once on 2026-12-25 at commit 3292aba on this machine, which
has 8 cores, pinned to one of them (`taskset -c 0 letloop speed
--analysis-count 200 --spice-count 3`), with nothing else running:

| Evaluation of one candidate at nine corners | Evaluations per second | Ratio to ngspice |
|---|---|---|
| analysis, drawn in memory each time | 10.6 | 60 |
| analysis, wiring of one drawing | 735 | 4185 |
| ngspice sp on the schematic | 0.176 | 1 |

The analysis itself takes about 1.4 ms for nine corners, and the drawing
and its wiring estimate take about 93 ms, so the drawing sets the pace of a
search that draws every candidate. ngspice's figure is for the schematic
netlist; on the klayout-pex netlist each sp run takes longer. Two shorter
runs on this machine while the command was written, with other jobs on
other cores, gave 12.5 and 14.2 evaluations a second with the drawing, so
the figure carries a spread of some 20 percent.
