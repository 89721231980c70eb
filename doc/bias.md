# Bias servo and start-up clamp

## 1 Servo

The servo holds OUT at 0.85 V by comparing a low-passed copy of OUT with a
fraction of VCC and driving Q1's base through Rb. Every device is an
npn13G2, an rhigh or rppd resistor or a cap_cmim capacitor, and each is a
typed entry of design/darlington.toml under the name used below. No sg13_lv
device is used, because every servo node sits more than 1.32 V from VCC or
from VSS at some point of the start-up run.

The sense node sd divides between OUT and VCC (313 squares of rhigh in
Rsa1 and Rsa2, 365 in Rsb), so that sd = OUT + 6/13 (VCC - OUT). The reference rd divides VCC
(Rra of 16 units over Rrb of 24) to 0.595 VCC. Both meet at OUT = 0.85 V,
and both are ratios of one resistor material, so the target holds over
temperature and resistor corner. The divider resistors are 2 um wide,
because rhigh's mismatch at 0.5 um width gave 27 mV of sigma on OUT.

The signal path is listed below.

| Stage | Devices | Role |
|---|---|---|
| Low-pass | Rfs1 and Rfs2 (8 Mohm in two halves) with Cst to VCC and Csb to VSS | sl, the sense, about 95 us |
| Integrator input | Rfr1 and Rfr2 (8 Mohm in two halves), Crl to VSS | rl, the reference side |
| Input followers | Qia, Qib (Nx 4) with Rfea, Rfeb | divide the base current through the 8 Mohm resistors by beta |
| Tail | Rtr into Qm3, Qm2, Qm1, mirrored by Qt (Nx 10) | (VCC - 3 Vbe) / Rtr, about 11 uA |
| Pair | Qa, Qb (Nx 4) with cascodes Qka (base sd) and Qkb (base rd) | Qa and Qb sit near one Vbe of Vce at every corner |
| Integrator | Rlb to gi, Rxb to Qkb, Cm (10 pF) from gi to rl | gi rests near 3 Vbe, because Rlb is twice Rtr |
| Output | Qf with Rpd, collector rail cf one Vbe below VCC (Qcd) | bias = gi - Vbe, fed to Q1's base through Rb |

OUT rising lifts sd, Qa takes more of the tail, gi and bias rise, and Q2
pulls OUT down again. Because gi rests near 3 Vbe, the servo starts near
the bias that Q1 and Q2 need and only corrects what is left.

Cm and the Rfr halves make the pair an integrator of sd - rd, and the Rfs
halves with Cst and Csb give the direct path through Qa a time constant
close to that of Rfr1, Rfr2 and Cm. The
loop therefore falls as 1/f from its low-frequency gain to its crossover,
and the external block's pole and zero at OUT cost the margin less than a
single lag would.

## 2 Start-up clamp

At power-up OUT follows VCC through Rbias while Q2 is still off. Qsh, an
npn13G2 with Nx of 10 from OUT to VSS, holds OUT down until the servo has
turned Q2 on. Its base kn divides OUT through Rkt (rppd) over Rkb (rhigh).
rhigh falls with temperature while rppd rises slowly, so the division falls
as Qsh's Vbe falls, and the clamp holds OUT near 1.1 to 1.3 V at every
corner. At rest OUT is 0.85 V and Qsh draws up to 0.45 mA at the hot
corners. Ck (1 pF) keeps the 2 GHz swing off kn. Qsh's collector adds its
capacitance to OUT, as one third of Q2's devices would.

Q1 must pass 1 mA of collector current while VCC is still low, because its
Vce at that current is VCC less 0.76 V (Rc1 and Re1). Cbk (15 pF) lifts
bias with the supply ramp, so that Q1 turns on before VCC reaches about
2 V. Cst to VCC starts sl near 0.6 VCC, and Qcd keeps the rail cf one Vbe
below VCC during the ramp, which holds the followers and cascodes near
1.5 V of Vce.

VCC must rise from 0 to 3.3 V in 1 us or longer. A faster ramp can
reverse-bias Qf's base-emitter junction beyond the kit's 1.6 V rating,
because Cbk lifts bias with the supply while Cm holds gi.

## 3 Saturation limit

The smallest Vce that any HBT may rest at is the one where Q2's fT at its
rest current density falls 10 % below its value at 1 V. The testbench
tb/char/ft_vce.sp holds one Nx = 10 device at 4.5 mA (a third of Q2's rest
current) with a DC loop on its base, steps Vce from 0.15 to 1.20 V in
10 mV steps and takes fT as f |h21| at 10 GHz with the collector shorted
for AC. At the typical corner and 27 C, fT is 236 GHz at 1 V and falls to
213 GHz at 0.322 V, which the row vce_min takes as its limit. The same
limit is 0.49 V at hbt_wcs and 125 C and 0.20 V at hbt_bcs and -40 C. fT
falls gradually below 1 V, so the limit moves by about 30 mV for each
percent of the chosen drop. f |h21| varies by 0.3 % between 5, 10 and
20 GHz, and a hand value from the model's operating point at 1 V (gm of
0.145 S, 77 fF at the base, 18.3 fF from base to collector and 8 ohm of
emitter and collector resistance) gives 235 GHz.

## 4 Figures

The own rows of signoff/darlington.toml hold the servo to the figures
below. Each names its bench.

| Row | Figure | Limit |
|---|---|---|
| out_rest, out_rest_mc | dc.out_error_mv, at every corner and 20 mismatch samples | 50 mV |
| vce_min | dc.hbt_vce_min_v | 0.322 V |
| vceil | dc.vceil_v, Vout + Ic2 (Rbias \|\| 50 \|\| Rf) | 1.45 V |
| servo_margin | servo_margin.pm_min_deg over 21 blocks from 100 pF to 1 uF | 45 degrees |
| servo_crossover | servo_margin.fc_max_khz | 100 kHz |
| servo_vce_startup | startup.servo_vce_on_max_v at 100 pF, 63.1 nF and 1 uF | 1.5 V |
| vce_startup_worst, startup_ring_worst, startup_state_worst | the start-up rows at 63.1 nF | as the specification's |

The dc bench takes Rbias and Rf for vceil from replicas of their kit
models at the corner, and takes Ic2 as Rbias's current, which leaves out
the clamp divider and the sense resistor (under 1 % at rest). The start-up
bench counts a servo or clamp HBT as conducting above 5 % of its rest
current where its Vbe exceeds its rest Vbe less Vt ln 20, which two diodes
of the bench at 100 uA and 5 uA give at the corner's temperature. The
servo_margin bench opens the loop in the netlist under test at Rb, the one
resistor from bias to Q1's base, closes it for DC with a 1 MH inductor and
drives it through a 1 F capacitor. Its 63.1 nF is the block of the worst
margin at tt_27 on the schematic.

## 5 Output node in the layout

S22 near 6 GHz depends on OUT's capacitance, and it is lowest at
hbt_wcs_res_wcs_125, where the loop gain is lowest. The first drawing of
the servo and clamp (commit 3cc910a) carried 271 fF of wiring on OUT,
against 181 fF in the stand-in's layout, and missed s22 at four corners.
Five changes took OUT's wiring to 144 fF:

1. Rfs and Rfr are drawn in two halves each. One 8 Mohm rhigh of 26.7 um
   segments stood 29 um tall. Every strap rises from the top of the device
   row to its track, so that one device made every strap of the block
   12 um longer.
2. The sense leg starts at OUT with Rsa1, two 6.5 um segments of 0.5 um
   rhigh (26 squares). The kit's rhigh model puts half of a body's area at
   each terminal (r3_cmc with a1 = a2), and Rsa2's 287 um of 1 um wide poly
   now sits behind Rsa1 and not at OUT.
3. Re2 sits between Q1 and Q2, and Rkt, Rsa1 and Qsh sit between Q2 and Rf.
   OUT's track ends at Rbias, e2's track ends at Q2, and e1's track runs
   over Re2.
4. OUT's track is the lowest one, so that its straps cross no other track.
   Only the straps of e2 and VSS within OUT's span cross it.
5. The collector strap of a long HBT cell is 5 um wide, or 0.9 mA/um for a
   Q2 device, and no longer half of the strip.

The steps were run one after another, each on its own klayout-pex netlist,
with an sp sweep from 0.1 to 6.1 GHz at hbt_wcs_res_wcs_125 outside CI
(2026-12-24). These are the largest S22 values:

| Layout | OUT wiring | S22 |
|---|---|---|
| Stand-in (c11c346) | 181 fF | -10.65 dB |
| First drawing of the servo and clamp (3cc910a) | 271 fF | -7.80 dB |
| Change 1 | 257 fF | -8.09 dB |
| Changes 1, 2, 3 with Qsh after Rbias, and 5 | 203 fF | -9.44 dB |
| All five | 144 fF | -10.86 dB |

Three other layouts, each with change 1, were extracted and not kept.
The clamp group between
Q1 and Q2 gave -8.12 dB. Re2 between Q1 and Q2 with the clamp after Rbias
gave -8.35 dB. The clamp group between Q1 and Q2 with Qsh at Nx 4 gave
-8.82 dB. Nx 4 lets the clamp rise to 1.42 V at hbt_wcs_res_wcs_125, in a
dc sweep of the schematic with Q1's bias held at VSS. Nx 8 gives 1.40 V
and Nx 10 gives 1.36 V at hbt_wcs_res_bcs_125, so Qsh stays at Nx 10.

The signoff run on the final layout (klayout-pex, 2026-12-24) gave s22 of
-10.78 dB at hbt_wcs_res_wcs_125 and s11_mc of -11.15 dB. In that
netlist, the servo's and clamp's nets couple 6.9 fF of wiring to OUT (kn
4.4 fF, the Rsa1 to Rsa2 node 2.4 fF) and 5.4 fF to IN (4.2 fF of it from
kn). Q1's base couples 6.6 fF to bias, the node that feeds it through Rb.
Qsh's own capacitance is in its model. The sp sweep above, with Qsh's
collector moved off OUT, gained 0.41 dB of S22 on the first drawing.
