* cbuf_startup   buffer start-up after a supply ramp
* ---------------------------------------------------------------------------
* cbuf_startup.sp   input settling after a supply ramp, C1 held apart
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

* The modulator's loop pulls v1 back with at most I1 (2.5 uA) through the
* DAC's duty cycle. Without this pull the open integrator keeps v1 near
* 0.55 V after the release, beyond its range, with the low node near its clamp.
Bloopp outp  0    i=2.5u*tanh((v(outp)-v(outn))/0.02)
Bloopn 0     outn i=2.5u*tanh((v(outp)-v(outn))/0.02)

* ---------------------------------------------------------------------------
* C1 nodes held apart
* ---------------------------------------------------------------------------
* Kit switches hold one C1 node at vss and the other at vdd until 5 us, when
* the bias is up at every corner, so the crossed pair starts from its latched
* state. side = 1 holds outp low, side = 0 outn.
Vrel   rel   0 pwl(0 1 5u 1 5.01u 0)
Vside  side  0 1
Bplo   gplo  0 v=v(vdd)*v(rel)*v(side)
Bphi   gphi  0 v=v(vdd)*(1-v(rel)*(1-v(side)))
Bnlo   gnlo  0 v=v(vdd)*v(rel)*(1-v(side))
Bnhi   gnhi  0 v=v(vdd)*(1-v(rel)*v(side))
Rplo   gplo  plo 1k
Rphi   gphi  phi 1k
Rnlo   gnlo  nlo 1k
Rnhi   gnhi  nhi 1k
XSplo  outp  plo  0   0   sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSphi  outp  phi  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSnlo  outn  nlo  0   0   sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSnhi  outn  nhi  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)

* scripts/measure.py finds when the inputs are balanced and at their level
tran 10n 30u
wrdata cbuf_startup_outp_low.txt v(inp) v(inn) v(outp) v(outn)

alter @Vside[dc] = 0
tran 10n 30u
wrdata cbuf_startup_outn_low.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
