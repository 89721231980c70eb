* kit resistors and capacitors at res_typ, cap_typ and 27 C

* -------------------------------------------------------------------------
* passives_typ_27.sp : kit passive values by operating point and AC
* -------------------------------------------------------------------------
* Written by passives_decks.py. Do not edit.

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

* resistors, 10uA each, current read back through a 0 V source
i1      0    p1   dc 10u
xr1_1  p1   m1   0 rppd w=0.5u l=1u
vm1     m1   0    0
i2      0    p2   dc 10u
xr2_1  p2   m2   0 rppd w=2u l=2.7u
vm2     m2   0    0
i3      0    p3   dc 10u
xr3_1  p3   m3   0 rppd w=2u l=2.7u
xr3_2  p3   m3   0 rppd w=2u l=2.7u
vm3     m3   0    0
i4      0    p4   dc 10u
xr4_1  p4   m4   0 rppd w=5u l=9.55u
vm4     m4   0    0
i5      0    p5   dc 10u
xr5_1  p5   m5   0 rppd w=10.5u l=14.295u
vm5     m5   0    0
i6      0    p6   dc 10u
xr6_1  p6   m6   0 rppd w=15u l=0.5u
vm6     m6   0    0
i7      0    p7   dc 10u
xr7_1  p7   m7   0 rsil w=16u l=0.5u
vm7     m7   0    0
i8      0    p8   dc 10u
xr8_1  p8   m8   0 rhigh w=0.5u l=0.96u
vm8     m8   0    0
i9      0    p9   dc 10u
xr9_1  p9   m9   0 rhigh w=2u l=10u
vm9     m9   0    0

* capacitors, 1 V AC at 0 V DC, C from Im(Y) at 100e6 Hz
vc1     c1   0    dc 0 ac 1
xc1_1  c1   0    cap_cmim w=58u l=58u
vc2     c2   0    dc 0 ac 1
xc2_1  c2   0    cap_cmim w=58u l=58u
xc2_2  c2   0    cap_cmim w=58u l=58u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let rppd_500_1000_1 = v(p1)/i(vm1)
let rppd_2000_2700_1 = v(p2)/i(vm2)
let rppd_2000_2700_2 = v(p3)/i(vm3)
let rppd_5000_9550_1 = v(p4)/i(vm4)
let rppd_10500_14295_1 = v(p5)/i(vm5)
let rppd_15000_500_1 = v(p6)/i(vm6)
let rsil_16000_500_1 = v(p7)/i(vm7)
let rhigh_500_960_1 = v(p8)/i(vm8)
let rhigh_2000_10000_1 = v(p9)/i(vm9)

ac lin 1 100e6 100e6
let cap_cmim_58000_58000_1 = imag(-i(vc1))/(2*pi*real(frequency))
let cap_cmim_58000_58000_2 = imag(-i(vc2))/(2*pi*real(frequency))

* resistances are carried over from the operating point
let rppd_500_1000_1 = op1.rppd_500_1000_1
let rppd_2000_2700_1 = op1.rppd_2000_2700_1
let rppd_2000_2700_2 = op1.rppd_2000_2700_2
let rppd_5000_9550_1 = op1.rppd_5000_9550_1
let rppd_10500_14295_1 = op1.rppd_10500_14295_1
let rppd_15000_500_1 = op1.rppd_15000_500_1
let rsil_16000_500_1 = op1.rsil_16000_500_1
let rhigh_500_960_1 = op1.rhigh_500_960_1
let rhigh_2000_10000_1 = op1.rhigh_2000_10000_1

wrdata passives_typ_27.dat rppd_500_1000_1 rppd_2000_2700_1 rppd_2000_2700_2 rppd_5000_9550_1 rppd_10500_14295_1 rppd_15000_500_1 rsil_16000_500_1 rhigh_500_960_1 rhigh_2000_10000_1 cap_cmim_58000_58000_1 cap_cmim_58000_58000_2
.endc

.end
