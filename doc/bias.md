# Bias servo and start-up clamp

## 1 Servo

The servo holds OUT at 0.85 V by comparing a low-passed copy of OUT with a
fraction of VCC and driving Q1's base through Rb. Every device is an
npn13G2, an rhigh or rppd resistor or a cap_cmim capacitor, and each is a
typed entry of design/darlington.toml under the name used below. No sg13_lv
device is used, because every servo node sits more than 1.32 V from VCC or
from VSS at some point of the start-up run.

The sense node sd divides between OUT and VCC (Rsa of 12 rhigh units, Rsb
of 14), so that sd = OUT + 6/13 (VCC - OUT). The reference rd divides VCC
(Rra of 16 units over Rrb of 24) to 0.595 VCC. Both meet at OUT = 0.85 V,
and both are ratios of one resistor material, so the target holds over
temperature and resistor corner. The divider resistors are 2 um wide,
because rhigh's mismatch at 0.5 um width gave 27 mV of sigma on OUT.

The signal path is listed below.

| Stage | Devices | Role |
|---|---|---|
| Low-pass | Rfs (8 Mohm) with Cst to VCC and Csb to VSS | sl, the sense, about 95 us |
| Integrator input | Rfr (8 Mohm), Crl to VSS | rl, the reference side |
| Input followers | Qia, Qib (Nx 4) with Rfea, Rfeb | divide the base current through the 8 Mohm resistors by beta |
| Tail | Rtr into Qm3, Qm2, Qm1, mirrored by Qt (Nx 10) | (VCC - 3 Vbe) / Rtr, about 11 uA |
| Pair | Qa, Qb (Nx 4) with cascodes Qka (base sd) and Qkb (base rd) | Qa and Qb sit near one Vbe of Vce at every corner |
| Integrator | Rlb to gi, Rxb to Qkb, Cm (10 pF) from gi to rl | gi rests near 3 Vbe, because Rlb is twice Rtr |
| Output | Qf with Rpd, collector rail cf one Vbe below VCC (Qcd) | bias = gi - Vbe, fed to Q1's base through Rb |

OUT rising lifts sd, Qa takes more of the tail, gi and bias rise, and Q2
pulls OUT down again. Because gi rests near 3 Vbe, the servo starts near
the bias that Q1 and Q2 need and only corrects what is left.

Cm and Rfr make the pair an integrator of sd - rd, and Rfs with Cst and
Csb gives the direct path through Qa a time constant close to Rfr Cm. The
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
