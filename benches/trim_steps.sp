* trim_steps   buffer output current along a path of trim codes
* ---------------------------------------------------------------------------
* trim_steps.sp   trim DAC through the buffer, shunt at zero
* ---------------------------------------------------------------------------
.include cells/bias.spice
.include cells/cbuf.spice
.include cells/gmint.spice
.include cells/fbdac.spice
.include cells/trimdac.spice

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------

Vdd    vdd   0      {vdd}
Vbg    bg    0      1.2
XRbias bg    rsense 0 sky130_fd_pr__res_high_po w=1 l=368
Vsense rsense 0     0
Fcopy  vdd   ibias  Vsense 1
Xbias  vdd   0      ibias ib_cbuf ib_gm ib_dac ib_trim bias

* ---------------------------------------------------------------------------
* Shunt, input resistors and trim DAC
* ---------------------------------------------------------------------------

Vshunt shunt 0      0
XRinp  shunt inp    0 sky130_fd_pr__res_high_po w=1 l=61.3
XRinn  0     inn    0 sky130_fd_pr__res_high_po w=1 l=61.3

* Codes 0 and 63, each bit alone and the carries, one code a volt of s.
* Sign-off runs ngspice in HSPICE compatibility mode, where a DC sweep
* solves a new operating point at every point, so each code costs a whole
* operating point and only the codes of the table are simulated.
Vpath  s     0      0
Bt0    t0    0      v = {vdd} * pwl(v(s), 0, 0, 1, 1, 2, 0, 3, 0, 4, 1, 5, 0, 6, 1, 7, 0, 8, 1, 9, 0, 10, 1, 11, 0, 12, 1, 13, 0, 14, 1, 15, 0, 16, 1, 17, 0, 18, 1)
Bt1    t1    0      v = {vdd} * pwl(v(s), 0, 0, 1, 0, 2, 1, 3, 0, 4, 1, 5, 0, 6, 1, 7, 0, 8, 1, 9, 0, 10, 1, 11, 0, 12, 1, 13, 0, 14, 1, 15, 0, 16, 1, 17, 0, 18, 1)
Bt2    t2    0      v = {vdd} * pwl(v(s), 0, 0, 1, 0, 2, 0, 3, 1, 4, 1, 5, 0, 6, 1, 7, 0, 8, 1, 9, 0, 10, 1, 11, 0, 12, 1, 13, 0, 14, 1, 15, 0, 16, 1, 17, 0, 18, 1)
Bt3    t3    0      v = {vdd} * pwl(v(s), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 1, 6, 1, 7, 0, 8, 0, 9, 1, 10, 1, 11, 0, 12, 0, 13, 1, 14, 1, 15, 0, 16, 0, 17, 1, 18, 1)
Bt4    t4    0      v = {vdd} * pwl(v(s), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 1, 8, 1, 9, 1, 10, 1, 11, 0, 12, 0, 13, 0, 14, 0, 15, 1, 16, 1, 17, 1, 18, 1)
Bt5    t5    0      v = {vdd} * pwl(v(s), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 0, 11, 1, 12, 1, 13, 1, 14, 1, 15, 1, 16, 1, 17, 1, 18, 1)
Xtrim  vdd   0      ib_trim t0 t1 t2 t3 t4 t5 inp inn trimdac

* ---------------------------------------------------------------------------
* Buffer and integrator load, as in cbuf_lin
* ---------------------------------------------------------------------------

Xdut   vdd   0      inp inn bufp bufn ib_cbuf vdd 0 cbuf
Vmeasp bufp  outp   0
Vmeasn bufn  outn   0
XC1a   outp  outn   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC1b   outn  outp   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Xgm    vdd   0      outn outp o2p o2n ib_gm gmint
Xdac   vdd   0      ib_dac vdd 0 outp outn o2n o2p fbdac
Eo2p   o2p   0      vdd 0 0.5
Eo2n   o2n   0      vdd 0 0.5
Ghldp  outp  0      outp outn 1
Ghldn  0     outn   outp outn 1

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

* Each line the position on the path, the supply, the bit lines and both
* output currents.
.control
set num_threads=1
save v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vmeasp) i(vmeasn)
dc Vpath 0 18 1
wrdata trim_steps.txt v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vmeasp) i(vmeasn)
.endc
.end
