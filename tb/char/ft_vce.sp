* npn13G2 fT against collector-emitter voltage

* ---------------------------------------------------------------------------
* ft_vce.sp : Q2 unit fT at constant collector current
* ---------------------------------------------------------------------------

* Run from build/char next to a .spiceinit that loads the PSP and r3_cmc
* OSDI models:  ngspice -b ../../tb/char/ft_vce.sp

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ

.param icol = 4.5m
.temp 27

* ===========================================================================
* device under test
* ===========================================================================

* One Nx=10 unit of Q2 at its share of the rest current.
x1          c    b    e    0    npn13G2 Nx=10
vce         c    0    dc 1.0
vemit       e    0    dc 0

* ===========================================================================
* collector current loop
* ===========================================================================

* The integrator node has no DC path except the loop current, so the
* operating point can only solve with the collector current at icol. The
* error is taken as a log ratio because a linear error made Newton overshoot
* into thermal runaway at 125 C. The 1 F capacitor and 1 H choke keep the
* loop out of the AC solution.
bloop       0    ctl  i = 1e-3*ln({icol}/max(-i(vce), 1e-15))
cint        ctl  0    1
ebias       bdc  0    ctl  0    1
lfeed       bdc  b    1
.nodeset    v(ctl)=0.7

* AC base current drive
iin         0    b    dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ===========================================================================
* sweep
* ===========================================================================

setplot new
set result = $curplot
let steps = 106
let vce_v    = vector(steps)
let ft_unity = vector(steps)
let ft_5g    = vector(steps)
let ft_10g   = vector(steps)
let ft_20g   = vector(steps)
let vbe_v    = vector(steps)
let ic_v     = vector(steps)

set step = 0
repeat $&steps
  let {$result}.vce_v[$step] = 0.15 + 0.01*$step
  let vcol = {$result}.vce_v[$step]
  alter vce dc = $&vcol
  op
  let {$result}.vbe_v[$step] = v(b)
  let {$result}.ic_v[$step]  = -i(vce)

  ac dec 100 1e9 2e12

  * The collector is held by vce, so h21 is its current per amp of base drive.
  let h21 = mag(i(vce))
  meas ac unity when h21=1
  meas ac h5 find h21 at=5e9
  meas ac h10 find h21 at=10e9
  meas ac h20 find h21 at=20e9
  let {$result}.ft_unity[$step] = unity
  let {$result}.ft_5g[$step]    = h5*5e9
  let {$result}.ft_10g[$step]   = h10*10e9
  let {$result}.ft_20g[$step]   = h20*20e9

  let next = $step + 1
  set step = "$&next"
end

* ===========================================================================
* output
* ===========================================================================

setplot $result
setscale vce_v
wrdata ft_vce.dat ft_10g ft_5g ft_20g ft_unity vbe_v ic_v
.endc

.end
