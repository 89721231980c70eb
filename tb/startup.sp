* darlington start-up testbench

* ---------------------------------------------------------------------------
* startup.sp : supply ramp with the external DC blocks at cblock_ext
* ---------------------------------------------------------------------------

xdut        in out vcc vss darlington

* The supply holds vdd for the operating point and ramps from 0 in the
* transient, which starts from its value at time 0.
vcc_ext     vcc  0    dc {vdd} pwl(0 0 1u {vdd})
vss_ext     vss  0    dc 0

* undriven ports
rsrc_ext    p1   0    50
cblk1_ext   p1   in   {cblock_ext}
cblk2_ext   out  p2   {cblock_ext}
rload_ext   p2   0    50

* An HBT counts as conducting 1 mA while its Vbe exceeds that of a replica
* of its own size carrying 1 mA at a Vce near 1.5 V. The replicas stand
* apart from the block, so the extracted netlist needs no device names.
iref1_ext   0    cr1  dc 1m
vlift1_ext  cr1  br1  dc 0.6
xqref1_ext  cr1  br1  0    0    npn13G2 Nx=1
iref4_ext   0    cr4  dc 1m
vlift4_ext  cr4  br4  dc 0.6
xqref4_ext  cr4  br4  0    0    npn13G2 Nx=4
iref10_ext  0    cr10 dc 1m
vlift10_ext cr10 br10 dc 0.6
xqref10_ext cr10 br10 0    0    npn13G2 Nx=10

* Two diodes at 100 uA and 5 uA give Vt ln 20 at the corner's temperature,
* the Vbe step below its rest value at which a servo or clamp HBT carries
* 5 percent of its rest current.
ihi_ext     0    dhi  dc 100u
xqhi_ext    dhi  dhi  0    0    npn13G2 Nx=1
ilo_ext     0    dlo  dc 5u
xqlo_ext    dlo  dlo  0    0    npn13G2 Nx=1

* The servo settles in about 200 us, and the blocks charge through about
* 300 ohm, so the run lasts 400 us plus 3000 time constants of one ohm and
* the block.
.csparam stop = {400u + 3000 * cblock_ext}
.csparam most = {(400u + 3000 * cblock_ext) / 4000}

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

* The stiff ramp failed to converge with trapezoidal steps at 125 C and
* with a relative tolerance of 1e-4 at hbt_bcs_res_bcs_125, so the
* transient uses Gear integration at 1e-5. The operating point keeps the
* default tolerance: at 1e-5 it failed gmin and source stepping at
* hbt_bcs_res_bcs_125 with 100 pF and 63.1 nF blocks once the extraction
* dropped its capacitors below 10 aF (CI budget, section 12).
option method=gear

* The stop time and step go out with the operating point, so that the
* post can tell a transient cut short from a whole one.
op
wrdata startup_op.dat v(br1) v(br4) v(br10) v(dhi) v(dlo) stop most v(vcc) v(xdut.c1) v(xdut.b1) v(xdut.e1) v(out) v(xdut.e2) v(xdut.kn) v(vss) v(xdut.cf) v(xdut.sl) v(xdut.fa) v(xdut.rl) v(xdut.fb) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.t) v(xdut.ka) v(xdut.kb) v(xdut.sd) v(xdut.kc) v(xdut.rd) v(xdut.gi) v(xdut.bias)

option reltol=1e-5
tran 1n $&stop 0 $&most
wrdata startup.dat v(vcc) v(xdut.c1) v(xdut.b1) v(xdut.e1) v(out) v(xdut.e2) v(xdut.kn) v(vss) v(xdut.cf) v(xdut.sl) v(xdut.fa) v(xdut.rl) v(xdut.fb) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.t) v(xdut.ka) v(xdut.kb) v(xdut.sd) v(xdut.kc) v(xdut.rd) v(xdut.gi) v(xdut.bias)
.endc

.end
