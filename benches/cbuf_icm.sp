* cbuf_icm   phase margin of the input common-mode loop
* ---------------------------------------------------------------------------
* cbuf_icm.sp   output CMFB loop gain, Tian probe
* ---------------------------------------------------------------------------
.include cells/bias.spice
.include cells/cbuf_core.spice
.include cells/cbuf_bias.spice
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
* the buffer's two leaves, joined as cells/cbuf.spice joins them but for the
* CMFB line, which runs through the probe below
Xcore  vdd 0 ap an op on xp xn xn xp gates vd vcp ib_cbuf cmfb cbuf_core
Xbias  vdd 0 ib_cbuf inp inn ap an op on outp outn vc vd vcp cmfb vdd 0 cbuf_bias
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
* The probe sits in the line from the loop's node vc to the gates of MC1 and
* MC2 (node gates). The output CMFB stays closed, and the copy of MC that
* sets the second cascode gate stays on vc.
Vtian  vc gates dc 0 ac 0
Itian  0 vc dc 0 ac 0

.control
set num_threads=1
save v(vc) i(Vtian)

* Tian probe, voltage then current injection, combined by scripts/measure.py
alter @Vtian[acmag] = 1
ac dec 20 10 10g
wrdata cbuf_icm_vinj.txt v(vc) i(Vtian)
alter @Vtian[acmag] = 0
alter @Itian[acmag] = 1
ac dec 20 10 10g
wrdata cbuf_icm_iinj.txt v(vc) i(Vtian)
.endc
.end
