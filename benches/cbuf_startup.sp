* cbuf_startup   buffer start-up after a supply ramp
* ---------------------------------------------------------------------------
* cbuf_startup.sp   input settling after a 1 us supply ramp
* ---------------------------------------------------------------------------
.include cells/bias.spice
.include cells/cbuf.spice
.include cells/gmint.spice
.include cells/fbdac.spice

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
Vdd    vdd 0 pwl(0 0 1u {vdd})
Vbg    bg  0      1.2
XRbias bg  rsense 0 sky130_fd_pr__res_high_po w=1 l=368
Vsense rsense 0   0
Fcopy  vdd ibias  Vsense 1
Xbias  vdd 0 ibias ib_cbuf ib_gm ib_dac ib_trim bias
Vtrim  ib_trim vdd 0

* The reference source cannot rise above its own supply. Without this clamp the
* ideal copy drives ibias to kilovolts while vdd is still low.
Dclamp ibias vdd dclamp
.model dclamp d

* ---------------------------------------------------------------------------
* Shunt and input resistors
* ---------------------------------------------------------------------------
XRinp  0 inp 0 sky130_fd_pr__res_high_po w=1 l=61.3
XRinn  0 inn 0 sky130_fd_pr__res_high_po w=1 l=61.3

* ---------------------------------------------------------------------------
* Buffer and integrator load
* ---------------------------------------------------------------------------
Xdut   vdd 0 inp inn outp outn ib_cbuf vdd 0 cbuf
XC1a   outp outn sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC1b   outn outp sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* next stage: the second integrator's input pair and the DAC's C1 outputs,
* wired as in the modulator (cbuf outp drives v1n); the second integrator's
* nodes sit at mid-supply
Xgm    vdd 0 outn outp o2p o2n ib_gm gmint
Xdac   vdd 0 ib_dac d db outp outn o2n o2p fbdac

* The DAC toggles at 1 MHz from the supply, as the loop drives it at mid-scale,
* so its current averages out instead of railing the open integrator.
Vsq    sq 0 pulse(0 1 0.5u 1n 1n 499n 1u)
Bd     dsrc  0 v=v(vdd)*v(sq)
Bdb    dbsrc 0 v=v(vdd)*(1-v(sq))
Rd     dsrc  d  1k
Rdb    dbsrc db 1k
Eo2p   o2p 0 vdd 0 0.5
Eo2n   o2n 0 vdd 0 0.5

* DC servo on the outputs, open above a nanohertz. It takes up the DAC's
* held current and the buffer's own offset at the integrator, so the buffer's
* inputs stay balanced, as they are on average in the modulator.
Eservo err 0 outp outn 1
Rservo err hold 1G
Cservo hold 0 1
Gservp outp 0 hold 0 1e-4
Gservn 0 outn hold 0 1e-4

.control
set num_threads=1
save v(inp) v(inn)
tran 10n 30u

* scripts/measure.py finds when the inputs are balanced and at their level
wrdata cbuf_startup.txt v(inp) v(inn)
.endc
.end
