* ---------------------------------------------------------------------------
* tsushuntmod.spice   second-order CT delta-sigma modulator, top level
* ---------------------------------------------------------------------------
* Resistor current flows through Sp and Sn in use and through Sgp and Sgn
* during calibration, so all four switches stay far below the resistors.
.subckt tsushuntmod_input inp inn cal in_p in_n vdd vss

* switches, 15 Ohm or less at ss, -40 C, 1.62 V
XSp   inp   calb  rp   vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
XSn   inn   calb  rn   vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
XSgp  rp    calg  vss  vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
XSgn  rn    calg  vss  vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6

* input resistors, 20 kOhm
XRp   rp    in_p  vss sky130_fd_pr__res_high_po w=1 l=61.3
XRn   rn    in_n  vss sky130_fd_pr__res_high_po w=1 l=61.3

* switch drivers
Xcalg cal   vss vss vdd vdd calg  sky130_fd_sc_hd__buf_2
Xcalb cal   vss vss vdd vdd calb  sky130_fd_sc_hd__inv_2

* wire loads, estimated
Cw1   in_p  vss 50f
Cw2   in_n  vss 50f
Cw3   rp    vss 20f
Cw4   rn    vss 20f
.ends tsushuntmod_input

* v1 = v(v1p) - v(v1n) and v2 = v(v2p) - v(v2n) both rise with the shunt
* voltage; a one on bit pulls both down through fbdac.
.subckt tsushuntmod inp inn ibias clk trim5 trim4 trim3 trim2 trim1 trim0 cal bit vdd vss

Xin   inp inn cal in_p in_n vdd vss tsushuntmod_input

* ---------------------------------------------------------------------------
* Analog core
* ---------------------------------------------------------------------------

Xbias  vdd vss ibias ib_cbuf ib_gm ib_dac ib_trim bias
Xtrim  vdd vss ib_trim trim0 trim1 trim2 trim3 trim4 trim5 in_p in_n trimdac
* The chopper phase is tied to the rails until the chopper clock is built.
* A conb tie cell's poly resistors gave .noise a non-finite share in some
* mismatch samples.
Xcbuf  vdd vss in_p in_n v1n v1p ib_cbuf vdd vss cbuf
Xgm    vdd vss v1p v1n v2p v2n ib_gm gmint
Xcomp  vdd vss v2p v2n clkc q qb comp
Xdac   vdd vss ib_dac d db v1n v1p v2n v2p fbdac

* first integrator, 40 pF floating, antiparallel halves
XC1a  v1p   v1n   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC1b  v1n   v1p   sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* second integrator, 30 pF floating, antiparallel halves
XC2a  v2p   v2n   sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
XC2b  v2n   v2p   sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6

* ---------------------------------------------------------------------------
* Clock, retiming and DAC drivers
* ---------------------------------------------------------------------------

Xclkc  clk   vss vss vdd vdd clkc  sky130_fd_sc_hd__clkbuf_2
Xclkn  clk   vss vss vdd vdd clkn  sky130_fd_sc_hd__clkinv_2
Xret   clkn  q   vss vss vdd vdd bitq bitqn sky130_fd_sc_hd__dfxbp_1
Xdrvd  bitq  vss vss vdd vdd d     sky130_fd_sc_hd__buf_2
Xdrvdb bitqn vss vss vdd vdd db    sky130_fd_sc_hd__buf_2
Xdrvo  bitq  vss vss vdd vdd bit   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Wire loads, estimated
* ---------------------------------------------------------------------------

Cw1   v1p   vss 100f
Cw2   v1n   vss 100f
Cw3   v2p   vss 100f
Cw4   v2n   vss 100f
Cw5   d     vss 20f
Cw6   db    vss 20f
Cw7   clkc  vss 20f
Cw8   clkn  vss 20f
.ends tsushuntmod
