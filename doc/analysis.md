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
| tau_in, tau_out | base node and output node time constants (Cmu1, Cpi1 bootstrapped, Cmu2) |
| tau_z1, tau_z2 | zero, because Rf has no Cmu across it here and the schematic has no inductance |

Cc1 holds Q1's collector at AC ground above 1/(2 pi Rc1 Cc1), 31 MHz at
tt_27 (509 ohm and 10.1 pF), so Cmu1 is taken to ground. S21 is twice the
article's A_CL, the gain from the source's open-circuit
voltage. Blackman's relation uses the loop transmission with the port in
question open, which is what the article's |T_mid| stands for there. The
operating point is solved from the bias stand-in down (Rd1, the diode stack,
Rb, Q1, Q2) with each HBT's Vbe and Ib from the table, and every device is
looked up again at the solution. A point outside the table is an error and
the analysis gives no figure.

The noise figure at 2 GHz adds shares of F - 1 referred to 290 K: Rf, Rb
and the output side against the source, and the series sources at Q1's base
(Rs, Re2, rb and re of Q1 and Q2, both collectors' shot noise) times
(1 + 50/Rf)^2. Correlation, Re1 and the noise of the bias node are left out.

The single-transistor stage of the amplifier lecture notes (section
"Single-stage feedback amplifier design") is predicted in
src/analysis/feedback_stage.rs by a nodal solve of the hybrid-pi model with
the same table.

HBT parameters come from tables/npn13g2.csv and resistor and capacitor
values from tables/passives.csv, both written by `letloop characterize` from
the kit's models. The HBT table holds Nx 1 to 10, 0.1 to 2.8 mA per emitter
and Vce of 0.6, 1.0 and 1.4 V at the five HBT corners. Lower Vce could not be
characterised at the top currents (the collector resistance alone drops
0.29 V at 2.8 mA for Nx of 1), and 1.6 V drives the bcs corner at -40 C into
avalanche.

## 2 Results at the typical corner

The table below was printed by `make compare` (`letloop compare` with the
three descriptions and `--corners`) on 2026-12-24 at commit e9f203c, on the
schematic netlists at tt_27. The comparison's own sweep runs from 50 MHz to
105.7 GHz, and the prediction searches for the 3 dB fall up to 100 GHz. A
figure that one side cannot state is "not compared", which counts as a miss
and stands in signoff/pending.

| Design | Figure | Predicted | ngspice | Difference |
|---|---|---|---|---|
| feedback_stage | S21 at 1 GHz | 9.89 dB | 9.89 dB | -0.00 dB |
| feedback_stage | Rin at 1 GHz | 65.7 ohm | 65.7 ohm | +0.0 % |
| feedback_stage | Rout at 1 GHz | 53.3 ohm | 53.3 ohm | +0.1 % |
| feedback_stage | 3 dB bandwidth | 49.5 GHz | 50.2 GHz | -1.4 % |
| darlington_active | S21 at 1 GHz | 16.0 dB | 16.0 dB | -0.06 dB |
| darlington_active | Rin at 1 GHz | 49.0 ohm | 50.8 ohm | -3.6 % |
| darlington_active | Rout at 1 GHz | 36.9 ohm | 35.8 ohm | +3.1 % |
| darlington_active | 3 dB bandwidth | no fall by 100 GHz | 37.8 GHz | not compared |
| darlington | every figure | none | 16.7 dB, 45.1 ohm, 31.1 ohm, 28.4 GHz | not compared |

The product description gives no prediction at tt_27. The stand-in bias was
trimmed on the klayout-pex netlist, whose e2 wiring adds about 1.2 ohm to
Re2. On the schematic that resistance is missing, Q2 draws more current and
OUT rests at 0.27 V, so Q2 saturates (Vce 0.24 V in ngspice, 0.15 V in the
analysis). The article's small-signal analysis does not hold there, and the
table stops at 0.6 V. The four misses stand in signoff/pending with both
figures. They close when the servo holds OUT at its target on the
schematic.

tests/cases/compare/darlington_active.toml is the same block with Rd1 drawn
at 15 um, so that OUT rests at 1.24 V and Q2 is active. It is compared in
every CI run. Gain and both port resistances agree within 0.06 dB and 4
percent, and its bandwidth is not compared.

## 3 Differences by figure

Gain agrees within 0.06 dB on both circuits. Equation (3) leaves out the
direct path through Rf, which is of that size. Its share of the residue was
not measured.

Input resistance reads 3.6 percent low and output resistance 3.1 percent
high on the Darlington. The analysis leaves out Q2's output resistance (the
table has no output conductance) and the direct path through Rf. Which of
them makes which part of the difference was not measured.

The 3 dB bandwidth of the feedback stage agrees within 1.4 percent. It is
the only bandwidth that is compared. On darlington_active ngspice gives
37.8 GHz, but the prediction does not fall 3 dB by 100 GHz. Its only poles
are fT of Q1 and Q2 (207 and 222 GHz) and the base and output nodes of
equation (9) (179 and 83 GHz), and with |T_mid| of 0.69 the predicted S21
rises to 16.3 dB at 50 GHz before it falls. These figures come from the
analysis at tt_27 on the committed tables. Which element the prediction
lacks (Cmu across Rf, Q1's collector node or the wiring of the drawn block)
was not found. On the product description ngspice gives 28.4 GHz with Q2
saturated.

The predicted loop transmission with both ports terminated stays below 1 at
every frequency, so T(f) has no unity crossing and the phase margin is not
defined (`letloop compare` prints "none"). No phase margin is measured in
ngspice.

The simulated noise figure comes from the noise bench's own deck
(tb/noise.sp, with noiseless source and load resistors), so it is the
bench's figure. For the product description at all nine corners it equalled
what `signoff sim signoff/darlington.toml noise --schematic` printed to the
bench's five digits (3.3233 dB at tt_27), in a run on 2026-12-24 at commit
e9f203c. The earlier deck left the load resistor noisy and read 0.03 dB
higher at tt_27. The prediction reads 0.42 to 0.51 dB below ngspice at the
three corners where one is made (2.87 against 3.38 dB at tt_27). The shares left
out are correlation, the bias node, Re1 and the output network beyond Rf.
ngspice's list of noise sources for darlington_active at tt_27 also holds a
source for rbp, the VBIC parasitic base resistance, which the table's rb
(rbx plus rbi) leaves out. How the difference splits among these was not
measured.

## 4 Corners

`--corners` prints predicted and simulated S21 at 1 GHz and the noise figure
at 2 GHz at the nine corners. In the run of section 2 the product
description gives no prediction at any corner. Q2 saturates on the
schematic at tt_27 and at the four HBT bcs corners, and rests between 0.45
and 0.6 V at the HBT wcs corners, below the table. ngspice spreads S21 by
7.9 dB and the noise figure by 2.2 dB over the nine corners, most of it from
the saturated bcs corners (9.1 to 9.8 dB).

On darlington_active the analysis predicts three corners (tt_27,
hbt_bcs_res_bcs_125, hbt_bcs_res_wcs_125), each within 0.06 dB of ngspice.
At the other six, Q2 or Q1 leaves the table (Vce above 1.4 V at the HBT wcs
corners, Q1 at 0.54 V at hbt_bcs_res_bcs_m40) or the diode stack needs less
current than the table holds. The predicted spread over those three corners
is 0.35 dB against 0.36 dB in ngspice. The spread over all nine corners
cannot be predicted until the servo holds the rest point inside the table.
