* darlington noise figure testbench

* ---------------------------------------------------------------------------
* noise.sp : input-referred noise around 2 GHz
* ---------------------------------------------------------------------------

xdut        in out vcc vss darlington

* supply and ground
vcc_ext     vcc  0    dc {vdd}
vss_ext     vss  0    dc 0

* The source and load resistors are noiseless, so the input-referred noise
* is the block's own and the figure is referred to a 290 K source at every
* corner temperature.
vsrc_ext    src  0    dc 0 ac 1
rsrc_ext    src  p1   50 noisy=0
cblk1_ext   p1   in   1u
cblk2_ext   out  p2   1u
rload_ext   p2   0    50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

noise v(p2) vsrc_ext dec 20 1e9 4e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc

.end
