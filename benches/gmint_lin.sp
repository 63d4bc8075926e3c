* gmint_lin   second integrator's output current against its input
* ---------------------------------------------------------------------------
* gmint_lin.sp   DC sweep of v1, outputs held differentially
* ---------------------------------------------------------------------------
.include cells/bias.spice
.include cells/gmint.spice

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------

Vdd    vdd   0      {vdd}
Vbg    bg    0      1.2
XRbias bg    rsense 0 sky130_fd_pr__res_high_po w=1 l=368
Vsense rsense 0     0
Fcopy  vdd   ibias  Vsense 1
Xbias  vdd   0      ibias ib_cbuf ib_gm ib_dac ib_trim bias
Vcbuf  ib_cbuf vdd  0
Vdac   ib_dac vdd   0
Vtrim  ib_trim vdd  0

* ---------------------------------------------------------------------------
* Input at the first integrator's common mode, vdd/2
* ---------------------------------------------------------------------------

Vv1    v1    0      0
Bv1p   v1p   0      v = v(vdd) / 2 + v(v1) / 2
Bv1n   v1n   0      v = v(vdd) / 2 - v(v1) / 2
Xdut   vdd   0      v1p v1n gp gn ib_gm gmint
Vmeasp gp    v2p    0
Vmeasn gn    v2n    0

* Stiff differential hold on the outputs, as cbuf_lin holds the buffer's.
* The common mode stays with gmint's own loop.
Ghldp  v2p   0      v2p v2n 1
Ghldn  0     v2n    v2p v2n 1

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

.control
set num_threads=1
dc Vv1 -0.5 0.5 10m
let common = (v(v2p) + v(v2n)) / 2
wrdata gmint_lin.txt i(Vmeasp) i(Vmeasn) common
.endc
.end
