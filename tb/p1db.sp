* darlington compression testbench

* ---------------------------------------------------------------------------
* p1db.sp : one tone at 2 GHz in 1 dB steps
* ---------------------------------------------------------------------------

xdut        in out vcc vss darlington

* supply and ground
vcc_ext     vcc  0    dc {vdd}
vss_ext     vss  0    dc 0

* The available power starts at first_dbm and rises by 1 dB every hold of
* 12 periods. Each step falls on a zero of the tone, so the source has no
* jump, and the last 4 ns of every hold are measured.
.param first_dbm = -20
.param levels    = 20
.param hold      = 6n
.param first_v   = {sqrt(8 * 50 * 1e-3 * pwr(10, first_dbm / 10))}
.csparam stop     = {levels * hold}

bsrc_ext    src  0    v = {first_v} * pwr(10, floor(time / {hold}) / 20) * sin(2 * pi * 2e9 * time)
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

* The step limit is a quarter of the output grid because linearize
* interpolates linearly. At 10 ps that loses 0.005 to 0.017 dB of the 2 GHz
* tone, varying with the steps taken, which is more than the 0.01 dB the
* post allows on each 1 dB step of the source.
tran 10p $&stop 0 2.5p

* the terminals of every HBT, core, clamp and servo
linearize v(src) v(p2) v(vcc) v(xdut.c1) v(xdut.b1) v(xdut.e1) v(out) v(xdut.e2) v(xdut.kn) v(vss) v(xdut.cf) v(xdut.sl) v(xdut.fa) v(xdut.rl) v(xdut.fb) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.t) v(xdut.ka) v(xdut.kb) v(xdut.sd) v(xdut.kc) v(xdut.rd) v(xdut.gi) v(xdut.bias)
wrdata p1db.dat v(src) v(p2) v(vcc) v(xdut.c1) v(xdut.b1) v(xdut.e1) v(out) v(xdut.e2) v(xdut.kn) v(vss) v(xdut.cf) v(xdut.sl) v(xdut.fa) v(xdut.rl) v(xdut.fb) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.t) v(xdut.ka) v(xdut.kb) v(xdut.sd) v(xdut.kc) v(xdut.rd) v(xdut.gi) v(xdut.bias)
.endc

.end
