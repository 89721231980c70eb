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

The table below was printed by `make compare` (`letloop compare` with both
descriptions and `--corners`) on 2026-12-24, on the schematic netlists at
tt_27, once the servo had replaced the bias stand-in. The comparison's own
sweep runs from 50 MHz to 105.7 GHz, and the prediction searches for the
3 dB fall up to 100 GHz. A figure that one side cannot state is "not
compared", which counts as a miss and stands in signoff/pending.

| Design | Figure | Predicted | ngspice | Difference |
|---|---|---|---|---|
| feedback_stage | S21 at 1 GHz | 9.89 dB | 9.89 dB | -0.00 dB |
| feedback_stage | Rin at 1 GHz | 65.7 ohm | 65.7 ohm | +0.0 % |
| feedback_stage | Rout at 1 GHz | 53.3 ohm | 53.3 ohm | +0.1 % |
| feedback_stage | 3 dB bandwidth | 49.5 GHz | 50.2 GHz | -1.4 % |
| darlington | S21 at 1 GHz | 16.4 dB | 16.2 dB | +0.20 dB |
| darlington | Rin at 1 GHz | 45.8 ohm | 46.5 ohm | -1.5 % |
| darlington | Rout at 1 GHz | 34.7 ohm | 34.2 ohm | +1.6 % |
| darlington | 3 dB bandwidth | no fall by 100 GHz | 26.0 GHz | not compared |

The analysis takes OUT at the servo's target of 0.85 V (vout_rest_v of the
description), which fixes Q2's current through Rbias. ngspice rests OUT at
0.853 V. The servo and clamp draw no share of the predicted supply current.

The case tests/cases/compare/darlington_active.toml, the block with the
stand-in's Rd1 drawn longer so that Q2 was active, was compared until the
servo held the product's rest point. It was removed with the stand-in,
because the analysis no longer models a diode bias.

## 3 Differences by figure

Gain agrees within 0.20 dB on both circuits. Equation (3) leaves out the
direct path through Rf, which is of that size. Its share of the residue was
not measured.

Input resistance reads 1.5 percent low and output resistance 1.6 percent
high on the Darlington. The analysis leaves out Q2's output resistance (the
table has no output conductance) and the direct path through Rf. Which of
them makes which part of the difference was not measured.

The 3 dB bandwidth of the feedback stage agrees within 1.4 percent. It is
the only bandwidth that is compared. On the Darlington ngspice gives
26.0 GHz, but the prediction does not fall 3 dB by 100 GHz. Its only poles
are fT of Q1 and Q2 and the base and output nodes of equation (9), and the
predicted S21 rises before it falls. Which element the prediction lacks
(Cmu across Rf, Q1's collector node or the wiring of the drawn block) was
not found.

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
higher at tt_27. With the servo in place the prediction reads 0.72 dB
below ngspice at tt_27 (2.84 against 3.56 dB) and 0.69 to 1.04 dB below at
the 125 C corners, in the run of section 2. The shares left
out are correlation, the bias node, Re1 and the output network beyond Rf.
ngspice's list of noise sources for the Darlington at tt_27 also holds a
source for rbp, the VBIC parasitic base resistance, which the table's rb
(rbx plus rbi) leaves out. How the difference splits among these was not
measured.

## 4 Corners

`--corners` prints predicted and simulated S21 at 1 GHz and the noise figure
at 2 GHz at the nine corners. In the run of section 2 the analysis predicts
the five corners at 27 C and 125 C, within 0.23 to 0.39 dB of ngspice on
S21, and reads the noise figure 0.7 to 1.0 dB low. At the four -40 C
corners Q1 rests at 0.47 to 0.54 V of Vce, below the table's 0.6 V, so no
prediction is made there. ngspice spreads S21 by 2.36 dB over the nine
corners, and the five predicted corners spread by 1.24 dB.
