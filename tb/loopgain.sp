* darlington loop-gain testbench

* ---------------------------------------------------------------------------
* loopgain.sp : return ratio at Q1's base by double injection
* ---------------------------------------------------------------------------
* The cell must carry the loop probe (letloop build --loop-probe, or
* letloop loop-probe on an extracted netlist): Q1's base moved to node
* loop_q1b, a zero-volt source vloop from there to the base net and a
* zero-amp source iloop from ground into the base net. The plain netlist
* has no probe, so the alter lines below fail on it.
*
* Three copies of the block run side by side, one for each termination:
* xboth with both ports in 50 ohm, xinopen with IN open and xoutopen with
* OUT open. The first sweep drives every vloop (voltage injection), the
* second every iloop (current injection); letloop measure loopgain forms
* the return ratio from the two.

xboth       in1  out1 vcc vss darlington
xinopen     in2  out2 vcc vss darlington
xoutopen    in3  out3 vcc vss darlington

* supply and ground
vcc_ext     vcc  0    dc {vdd}
vss_ext     vss  0    dc 0

* 50 ohm terminations behind ideal DC blocks
cblk1_ext   in1  t1   1u
rsrc1_ext   t1   0    50
cblk2_ext   out1 t2   1u
rload1_ext  t2   0    50
cblk3_ext   out2 t3   1u
rload2_ext  t3   0    50
cblk4_ext   in3  t4   1u
rsrc3_ext   t4   0    50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* KLU solves the three copies of the extracted netlist about four times as
* fast as the default sparse solver, with the same figures to six digits
* (hbt_wcs_res_bcs_125, 2026-12-25).
option klu

* 40 points a decade from 10 MHz to 100 GHz, 161 points
alter v.xboth.vloop acmag=1
alter v.xinopen.vloop acmag=1
alter v.xoutopen.vloop acmag=1
ac dec 40 10e6 100e9
wrdata loop_v.dat v(xboth.loop_q1b) v(xinopen.loop_q1b) v(xoutopen.loop_q1b)

alter v.xboth.vloop acmag=0
alter v.xinopen.vloop acmag=0
alter v.xoutopen.vloop acmag=0
alter i.xboth.iloop acmag=1
alter i.xinopen.iloop acmag=1
alter i.xoutopen.iloop acmag=1
ac dec 40 10e6 100e9
wrdata loop_i.dat i(v.xboth.vloop) i(v.xinopen.vloop) i(v.xoutopen.vloop)
.endc

.end
