* cbuf_lin   buffer linearity, DC sweep of the shunt
* ---------------------------------------------------------------------------
* cbuf_lin.sp   output current against shunt voltage, inn grounded
* ---------------------------------------------------------------------------
.include cells/bias.spice
.include cells/cbuf.spice
.include cells/gmint.spice
.include cells/fbdac.spice
.include cells/tsushuntmod.spice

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
* Shunt, input switches and resistors
* ---------------------------------------------------------------------------
* low-side shunt, inn at ground, Sp and Sn closed as in use
Vshunt shunt 0   0
Vcal   cal   0   0
Xin    shunt 0 cal inp inn vdd 0 tsushuntmod_input

* chopper phase, swapped between the two sweeps
Ech    ch    0   vdd 0 1
Echb   chb   0   vdd 0 0

* ---------------------------------------------------------------------------
* Buffer and integrator load
* ---------------------------------------------------------------------------
Xdut   vdd 0 inp inn bufp bufn ib_cbuf ch chb cbuf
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
* differential current and leaves the common mode to the buffer's own CMFB.
* The loop holds the mean of v1 at I2 (2d - 1) / gm2, with d = 0.5 + Vin /
* 0.2 V, so the hold moves v1 by 2.42 uA x 10 / 13.3 uS = 1.82 V a volt of
* shunt. cbuf outp drives v1n.
Bhldp  outp 0 i = v(outp) - v(outn) + 1.82 * v(shunt)
Bhldn  0 outn i = v(outp) - v(outn) + 1.82 * v(shunt)

.control
set num_threads=1
save i(Vmeasp) i(Vmeasn)
dc Vshunt -0.06 0.06 5m
wrdata cbuf_lin.txt i(Vmeasp) i(Vmeasn)
alter ech gain=0
alter echb gain=1
dc Vshunt -0.06 0.06 5m
wrdata cbuf_lin_swapped.txt i(Vmeasp) i(Vmeasn)
.endc
.end
