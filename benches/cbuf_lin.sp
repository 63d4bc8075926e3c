* cbuf_lin   buffer linearity, DC sweep of the shunt
* ---------------------------------------------------------------------------
* cbuf_lin.sp   output current against shunt voltage, inn grounded
* ---------------------------------------------------------------------------
.include cells/bias.spice
.include cells/cbuf.spice
.include cells/gmint.spice
.include cells/fbdac.spice

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
Vdd    vdd 0 {vdd}
Vbg    bg  0      1.2
XRbias bg  rsense 0 sky130_fd_pr__res_high_po w=1 l=368
Vsense rsense 0   0
Fcopy  vdd ibias  Vsense 1
Xbias  vdd 0 ibias ib_cbuf ib_gm ib_dac ib_trim bias
Vtrim  ib_trim vdd 0

* ---------------------------------------------------------------------------
* Shunt and input resistors
* ---------------------------------------------------------------------------
* low-side shunt, inn at ground
Vshunt shunt 0   0
XRinp  shunt inp 0 sky130_fd_pr__res_high_po w=1 l=61.3
XRinn  0     inn 0 sky130_fd_pr__res_high_po w=1 l=61.3

* ---------------------------------------------------------------------------
* Buffer and integrator load
* ---------------------------------------------------------------------------
Xdut   vdd 0 inp inn bufp bufn ib_cbuf vdd 0 cbuf
Vmeasp bufp outp 0
Vmeasn bufn outn 0
XC1a   outp outn sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC1b   outn outp sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* next stage: the second integrator's input pair and the DAC's C1 outputs,
* wired as in the modulator (cbuf outp drives v1n); the DAC holds d high and
* the second integrator's nodes sit at mid-supply
Xgm    vdd 0 outn outp o2p o2n ib_gm gmint
Xdac   vdd 0 ib_dac vdd 0 outp outn o2n o2p fbdac
Eo2p   o2p 0 vdd 0 0.5
Eo2n   o2n 0 vdd 0 0.5

* Stiff differential hold on the outputs. It sinks the buffer's whole
* differential current at a few microvolts of v1 and leaves the common mode
* to the buffer's own CMFB.
Ghldp  outp 0 outp outn 1
Ghldn  0 outn outp outn 1

.control
set num_threads=1
save i(Vmeasp) i(Vmeasn)
dc Vshunt -0.06 0.06 5m
wrdata cbuf_lin.txt i(Vmeasp) i(Vmeasn)
.endc
.end
