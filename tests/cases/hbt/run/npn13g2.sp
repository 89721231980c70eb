* npn13G2 small-signal characterization, hbt_typ at 27 C

* ---------------------------------------------------------------------------
* npn13g2.sp : npn13G2 operating points and h21 sweeps
* ---------------------------------------------------------------------------
* Written by letloop characterize. Do not edit.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27

* emitter and substrate at ground
.param nx=1
xq          c    b    0    0    npn13G2 Nx={nx}

* collector held at Vce, base fed with a DC current and a unit AC current
vc          c    0    dc 1
ib          0    b    dc 1u ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=9

* Vectors made before the first analysis live in the const plot, so they
* survive destroy all, which keeps the plots of past points from piling up.
let device_nx = 0
let target = 0
let device_vce = 0
let failed_ops = 0
let solved = 0
let beta = 500

foreach nx 1 2
  alterparam nx = $nx
  reset

  * Started from its own junction estimates, op fails outright at a few
  * points of the hot corners, so every op starts with the junctions off.
  alter @q.xq.qnpn13g2[off] = 1
  let device_nx = $nx
  foreach vce 0.6 1.4
    alter vc dc = $vce
    let device_vce = $vce
    foreach per_emitter 1e-4 2.8e-3
      let target = $per_emitter * $nx

      * base current by fixed-point steps towards the target collector current
      * Every point starts from the same beta, as one left near Ib = 0 by
      * avalanche would hold the next point there. A failed op leaves an
      * empty plot, where the second let fails, so solved stays 0 and beta
      * keeps its last value.
      let beta = 500
      let failed_ops = 0
      repeat 20
        alter ib dc = target / beta
        op
        let solved = 0
        let solved = length(vc#branch)
        let failed_ops = failed_ops + 1 - solved
        let beta = -vc#branch / @ib[dc]
      end
      wrdata status.dat device_nx target device_vce failed_ops solved
      if solved
        wrdata op.dat device_nx target v(c) v(b) vc#branch @ib[dc] v(xq.t) @q.xq.qnpn13g2[temp] @q.xq.qnpn13g2[gm] @q.xq.qnpn13g2[gpi] @q.xq.qnpn13g2[gx] @q.xq.qnpn13g2[cbe] @q.xq.qnpn13g2[cbex] @q.xq.qnpn13g2[cbc] @q.xq.qnpn13g2[cbcx] @q.xq.qnpn13g2[cbep] @q.xq.qnpn13g2[cbcp] @xq:npn13g2_nx_vbic[cbeo] @xq:npn13g2_nx_vbic[cbco] @xq:npn13g2_nx_vbic[rbx] @xq:npn13g2_nx_vbic[re] @xq:npn13g2_nx_vbic[xrbx] @xq:npn13g2_nx_vbic[xre] @xq:npn13g2_nx_vbic[tnom] @c.xq.csub[capacitance]
        ac dec 20 4e9 4e11
        wrdata h21.dat mag(vc#branch)
      end
      destroy all
    end
  end
end

* ngspice -b exits with 1 when the last analysis failed. A failed op is
* recorded in status.dat, so the run ends with quit 0.
quit 0
.endc

.end
