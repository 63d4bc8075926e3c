* trim_steps   buffer output current at every trim code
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

* the code as a voltage, one bit line each
Vcode  code  0      0
Bt0    t0    0      v = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
Bt1    t1    0      v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
Bt2    t2    0      v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
Bt3    t3    0      v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
Bt4    t4    0      v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
Bt5    t5    0      v = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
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

* One operating point a code, each line the code and both output currents.
.control
set num_threads=1
dc Vcode 0 63 1
wrdata trim_steps.txt v(code) i(vmeasp) i(vmeasn)
.endc
.end
