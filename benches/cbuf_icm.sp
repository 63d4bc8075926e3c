* cbuf_icm   input common-mode loop phase margin
* ---------------------------------------------------------------------------
* cbuf_icm.sp   input common-mode loop gain, Tian probe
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
XRinp  0 inp 0 sky130_fd_pr__res_high_po w=1 l=61.3
XRinn  0 inn 0 sky130_fd_pr__res_high_po w=1 l=61.3

* ---------------------------------------------------------------------------
* Buffer and integrator load
* ---------------------------------------------------------------------------
Xdut   vdd 0 inp inn outp outn ib_cbuf cbuf
XC1a   outp outn sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC1b   outn outp sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* next stage: the second integrator's input pair and the DAC's C1 outputs,
* wired as in the modulator (cbuf outp drives v1n); the DAC holds d high and
* the second integrator's nodes sit at mid-supply
Xgm    vdd 0 outn outp o2p o2n ib_gm gmint
Xdac   vdd 0 ib_dac vdd 0 outp outn o2n o2p fbdac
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

* ---------------------------------------------------------------------------
* Loop break
* ---------------------------------------------------------------------------
* The input common-mode loop closes through the gates of MN1 and MN2, which are
* tied across to the fold nodes. Both gate lines are broken by matched probes
* driven in common mode, so the differential positive-feedback path stays out.
* MN1 and MN2 are switched off below and rebuilt here at the same size, so they
* must follow any change of W or L in the cell.
Vtian  xdut.fold2 gate1 dc 0 ac 0
Itian  0 xdut.fold2 dc 0 ac 0
Vtian2 xdut.fold1 gate2 dc 0 ac 0
Itian2 0 xdut.fold1 dc 0 ac 0
XMN1r  xdut.fold1 gate1 inp 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMN2r  xdut.fold2 gate2 inn 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

.control
set num_threads=1
save v(xdut.fold2) i(Vtian)
alter @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[m] = 1e-9
alter @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[m] = 1e-9

* Tian probe, voltage then current injection, combined by scripts/measure.py
alter @Vtian[acmag] = 1
alter @Vtian2[acmag] = 1
ac dec 20 1k 10g
wrdata cbuf_icm_vinj.txt v(xdut.fold2) i(Vtian)
alter @Vtian[acmag] = 0
alter @Vtian2[acmag] = 0
alter @Itian[acmag] = 1
alter @Itian2[acmag] = 1
ac dec 20 1k 10g
wrdata cbuf_icm_iinj.txt v(xdut.fold2) i(Vtian)
.endc
.end
