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

* An HBT counts as conducting while its Vbe exceeds that of a replica of its
* own size carrying 1 mA at a Vce near 1.5 V. The replicas stand apart from
* the block, so the extracted netlist needs no device names.
iref1_ext   0    cr1  dc 1m
vlift1_ext  cr1  br1  dc 0.6
xqref1_ext  cr1  br1  0    0    npn13G2 Nx=1
iref2_ext   0    cr2  dc 1m
vlift2_ext  cr2  br2  dc 0.6
xqref2_ext  cr2  br2  0    0    npn13G2 Nx=2
iref10_ext  0    cr10 dc 1m
vlift10_ext cr10 br10 dc 0.6
xqref10_ext cr10 br10 0    0    npn13G2 Nx=10

* The blocks charge through about 300 ohm, so the run lasts 20 us plus
* 3000 time constants of one ohm and the block.
.csparam stop = {20u + 3000 * cblock_ext}
.csparam most = {(20u + 3000 * cblock_ext) / 4000}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Trapezoidal steps of up to a 4000th of the run failed to converge in the
* ramp at 125 C, so the stiff run uses Gear integration.
option method=gear

* The stop time and step go out with the operating point, so that the
* post can tell a transient cut short from a whole one.
op
wrdata startup_op.dat v(out) v(br1) v(br2) v(br10) stop most

* Q1 is c1, b1, e1, every Q2 is out, e1, e2, and the bias diodes are
* bias, d1 and d1, d2.
tran 1n $&stop 0 $&most
wrdata startup.dat v(vcc) v(out) v(xdut.c1) v(xdut.b1) v(xdut.e1) v(xdut.e2) v(xdut.bias) v(xdut.d1) v(xdut.d2)
.endc

.end
