* darlington S-parameter testbench

* ---------------------------------------------------------------------------
* sp.sp : S-parameters from 0.05 to 30 GHz
* ---------------------------------------------------------------------------

xdut        in out vcc vss darlington

* supply and ground
vcc_ext     vcc  0    dc {vdd}
vss_ext     vss  0    dc 0

* 50 ohm ports behind ideal DC blocks
vport1_ext  p1   0    dc 0 ac 1 portnum 1 z0 50
cblk1_ext   p1   in   1u
vport2_ext  p2   0    dc 0 ac 0 portnum 2 z0 50
cblk2_ext   out  p2   1u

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

op

* A dec sweep stops at its last grid point below the stop frequency, so the
* stop is placed one step past 30 GHz to keep 30 GHz inside the data.
sp dec 40 50e6 31.6e9

wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
