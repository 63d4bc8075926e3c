* cbuf_rin   buffer input resistance at 1 kHz
* ---------------------------------------------------------------------------
* cbuf_rin.sp   differential and common-mode input resistance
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
* Shunt, input resistors and drive
* ---------------------------------------------------------------------------
Vshunt shunt 0   0
XRinp  shunt pinp 0 sky130_fd_pr__res_high_po w=1 l=61.3
XRinn  shunt pinn 0 sky130_fd_pr__res_high_po w=1 l=61.3
Idrvp  0 pinp  dc 0 ac 1u
Idrvn  0 pinn  dc 0 ac 1u
Vamp   pinp inp 0
Vamn   pinn inn 0

* ---------------------------------------------------------------------------
* Buffer and integrator load
* ---------------------------------------------------------------------------
Xdut   vdd 0 inp inn outp outn ib_cbuf vdd 0 cbuf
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

.control
set num_threads=1
save v(inp) v(inn) i(Vamp) i(Vamn)

* Both drives at each shunt common mode go to the run folder, where
* scripts/measure.py solves them for the differential and common-mode
* impedance of the pins.
alter Vshunt dc = 0
alter @Idrvn[acmag] = -1u
ac lin 1 1k 1k
wrdata cbuf_rin_mid_dm.txt v(inp) v(inn) i(Vamp) i(Vamn)
alter @Idrvn[acmag] = 1u
ac lin 1 1k 1k
wrdata cbuf_rin_mid_cm.txt v(inp) v(inn) i(Vamp) i(Vamn)

alter Vshunt dc = -0.05
alter @Idrvn[acmag] = -1u
ac lin 1 1k 1k
wrdata cbuf_rin_neg_dm.txt v(inp) v(inn) i(Vamp) i(Vamn)
alter @Idrvn[acmag] = 1u
ac lin 1 1k 1k
wrdata cbuf_rin_neg_cm.txt v(inp) v(inn) i(Vamp) i(Vamn)

alter Vshunt dc = 0.05
alter @Idrvn[acmag] = -1u
ac lin 1 1k 1k
wrdata cbuf_rin_pos_dm.txt v(inp) v(inn) i(Vamp) i(Vamn)
alter @Idrvn[acmag] = 1u
ac lin 1 1k 1k
wrdata cbuf_rin_pos_cm.txt v(inp) v(inn) i(Vamp) i(Vamn)
.endc
.end
