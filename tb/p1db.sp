* darlington compression testbench

* ---------------------------------------------------------------------------
* p1db.sp : one tone at 2 GHz in 1 dB steps
* ---------------------------------------------------------------------------

xdut        in out vcc vss darlington

* supply and ground
vcc_ext     vcc  0    dc {vdd}
vss_ext     vss  0    dc 0

* The first hold, at first_dbm of available power, gives the small-signal
* gain. The ramp then starts at ramp_dbm and rises by 1 dB every hold of 12
* periods, up to -6 dBm, two steps past the latest 1 dB compression seen at
* the nine corners (-8 dBm). Each step falls on a zero of the tone, so
* the source has no jump, and the last 4 ns of every hold are measured.
.param first_dbm = -20
.param ramp_dbm  = -15
.param levels    = 11
.param hold      = 6n
.param first_v   = {sqrt(8 * 50 * 1e-3 * pwr(10, first_dbm / 10))}
.param ramp_v    = {sqrt(8 * 50 * 1e-3 * pwr(10, ramp_dbm / 10))}
.csparam stop     = {levels * hold}

bsrc_ext    src  0    v = (time < {hold} ? {first_v} : {ramp_v} * pwr(10, (floor(time / {hold}) - 1) / 20)) *
+                         sin(2 * pi * 2e9 * time)
rsrc_ext    src  p1   50
cblk1_ext   p1   in   1u
cblk2_ext   out  p2   1u
rload_ext   p2   0    50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* The RF floorplan's extracted netlist factors about ten times slower with
* the default sparse solver than the channel layout's did, and its operating
* point failed gmin and source stepping at a mismatch sample, so the run
* uses KLU.
option klu

* The step limit is half the output grid, and the run takes its steps at
* the limit. At the three corners of the bench-time study (CI budget,
* section 12) every 1 dB step of the source read 1 dB to 0.0001 dB, against
* the 0.01 dB that the post allows; linearize interpolates linearly, and a
* 10 ps limit lost 0.005 to 0.017 dB of the tone, varying with the steps.
tran 10p $&stop 0 5p

* the terminals of every HBT, core, clamp and servo
linearize v(src) v(p2) v(vcc) v(xdut.c1) v(xdut.b1) v(xdut.e1) v(out) v(xdut.e2) v(xdut.kn) v(vss) v(xdut.cf) v(xdut.sl) v(xdut.fa) v(xdut.rl) v(xdut.fb) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.t) v(xdut.ka) v(xdut.kb) v(xdut.sd) v(xdut.kc) v(xdut.rd) v(xdut.gi) v(xdut.bias)
wrdata p1db.dat v(src) v(p2) v(vcc) v(xdut.c1) v(xdut.b1) v(xdut.e1) v(out) v(xdut.e2) v(xdut.kn) v(vss) v(xdut.cf) v(xdut.sl) v(xdut.fa) v(xdut.rl) v(xdut.fb) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.t) v(xdut.ka) v(xdut.kb) v(xdut.sd) v(xdut.kc) v(xdut.rd) v(xdut.gi) v(xdut.bias)
.endc

.end
