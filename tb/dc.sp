* darlington operating point testbench

* ---------------------------------------------------------------------------
* dc.sp : supply current, rest point and HBT node voltages
* ---------------------------------------------------------------------------

xdut        in out vcc vss darlington

* supply and ground
vcc_ext     vcc  0    dc {vdd}
vss_ext     vss  0    dc 0

* 50 ohm terminations behind ideal DC blocks
rterm1_ext  p1   0    50
cblk1_ext   p1   in   1u
rterm2_ext  p2   0    50
cblk2_ext   out  p2   1u

* Replicas of Rbias (two segments) and Rf at the corner, for the output's
* ceiling. Their sizes must follow design/darlington.toml, which a unit
* test of the post checks.
vrbias_ext  rbt  0    dc 1
xrbias1_ext rbt  0    0    rppd w=10.5u l=14.295u
xrbias2_ext rbt  0    0    rppd w=10.5u l=14.295u
vrf_ext     rft  0    dc 1
xrf_ext     rft  0    0    rppd w=2u l=2.7u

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

* One mismatch sample at tt_27 found no operating point at the default gmin
* of 1e-12 S across the servo's 8 Mohm nodes; 1e-13 S finds it.
option gmin=1e-13

op
let rbias = -1 / i(vrbias_ext)
let rf = -1 / i(vrf_ext)

* the terminals of every HBT, core, clamp and servo
wrdata op.dat i(vcc_ext) rbias rf v(vcc) v(xdut.c1) v(xdut.b1) v(xdut.e1) v(out) v(xdut.e2) v(xdut.kn) v(vss) v(xdut.cf) v(xdut.sl) v(xdut.fa) v(xdut.rl) v(xdut.fb) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.t) v(xdut.ka) v(xdut.kb) v(xdut.sd) v(xdut.kc) v(xdut.rd) v(xdut.gi) v(xdut.bias)
.endc

.end
