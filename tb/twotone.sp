* darlington two-tone testbench

* ---------------------------------------------------------------------------
* twotone.sp : third-order intermodulation at 2 GHz
* ---------------------------------------------------------------------------

xdut        in out vcc vss darlington

* supply and ground
vcc_ext     vcc  0    dc {vdd}
vss_ext     vss  0    dc 0

* Tones at 1.99 and 2.01 GHz lie on a 10 MHz grid, so every 100 ns span
* holds whole periods of the tones and of their products. Each tone is at
* tone_dbm of available power until 120 ns and 10 dB higher after it.
.param tone_dbm = -30
.param tone_v   = {sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))}
.param step_at  = 120n

bsrc_ext    src  0    v = {tone_v} * (time < {step_at} ? 1 : sqrt(10)) *
+                         (sin(2 * pi * 1.99e9 * time) + sin(2 * pi * 2.01e9 * time))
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

* Windows from 20 to 120 ns and from 125 to 225 ns. The step limit is
* 15 ps: at the three corners of the bench-time study (CI budget, section
* 12) OIP3 read 0.01 to 0.05 dB below the 10 ps limit in 62 percent of the
* steps.
tran 10p 225n 0 15p
linearize v(src) v(p2)
wrdata twotone.dat v(src) v(p2)
.endc

.end
